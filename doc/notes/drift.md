# Temperature drift design notes

## 1. Design

The oscillator is calibrated once, at whatever temperature the part has, and then holds its band code while the loop follows the drift with vtune. The drift bench measures how far the tank moves at a fixed band code and a fixed vtune from −40 to 125 °C, and holds it against the tuning that the loop has left. Two project rows judge it. tuning_span_drift requires the tuning of the fixed code inside the lock window of vtune to hold one band step plus twice the drift, and monitor_window_drift requires that a vtune anywhere inside the acceptance window of vtune_monitor at calibration leaves at least the drift toward each end of the lock window. The lock window runs from 0.5 V plus the largest modulator kick on C2 to vdd − 0.5 V less it (echolock architecture, section 5, and plan review, DR-14).

Both rows are unmet at every corner. The tank falls by 6,600 to 7,100 ppm from −40 to 125 °C at a fixed code and vtune, against a band step of 5100 to 6900 ppm and a span of 13,900 to 14,900 ppm inside the lock window. Three changes of the varactor's stagger bias were tried (section 5). Each improved both rows without meeting them and spread K_vco far beyond the loop's design range, so the varactor and vtune_monitor are unchanged.

## 2. Method

`python3 -m benches.drift` runs at every corner of the sign-off configuration. It keeps the corner's process models and runs every deck at −40, 27 and 125 °C and at both supply ends, vdd 2.375 V with vddl 1.14 V and vdd 2.625 V with vddl 1.26 V. The header that signoff gives carries the corner's own temperature and supply, so the bench rewrites its `.temp` and supply lines in each deck and fails when it does not find exactly one of each.

The blocks that set the windows are measured first with short decks of their own, at every temperature and supply.

| Quantity | Deck | Worst case taken |
|----------|------|------------------|
| I_cp | bias_beta and bias_track with it_cp into charge_pump's mirror, the pump held up and then down, the output forced to 0.5 V, vdd/2 and vdd − 0.5 V, each point read after a 2 µs hold | largest of either sign |
| C2 | loop_filter's XC2, read from the netlist in use, as the kit's cap_cmim alone, AC admittance at 1 MHz | the C2 of the same temperature |
| Kick | 2·T_in·I_cp/C2 with T_in = 2/4.8 GHz, the longest modulus step | largest over temperature at each supply |
| Acceptance window | vtune_monitor on bias_track, vtune ramped at 62.5 mV/µs (the monitor bench's rate) up through vtune_hi's threshold and down through vtune_lo's, read at the flags' rising edges | lowest vtune_lo and highest vtune_hi trip point over temperature at each supply |

The fixed code is the one whose frequency at vdd/2, 27 °C and the corner's supply is nearest 4.92 GHz, measured on three codes about the bench's frequency guess and on its two neighbours. The larger step to a neighbour at that point is the band step. The tank is the oscillator bench's band deck, with bias_beta and bias_track, div2_quad and out_buffer on the taps with their loads, the default trim and vtune through 10 kΩ and 0.2 pF, read over 10 cycles after 6 through the steps that trap took (Tank design notes, sections 2 and 3). At each supply it runs at four fixed vtunes, the two ends of the lock window and the two edges of the acceptance window, at each of the three temperatures. The bench fails when the fixed code does not reach 4.92 GHz inside the lock window at 27 °C.

The figures are defined below, every frequency change in ppm of the frequency it starts from.

| Figure | Definition |
|--------|------------|
| up_ppm, down_ppm | largest rise and largest fall of frequency at a fixed vtune between any two of the three temperatures, over the four vtunes and both supplies |
| fixed_code_ppm | the larger of the two |
| band_step_ppm | larger of the steps from the fixed code to its two neighbours at vdd/2, 27 °C and the corner's supply |
| span_ppm | tuning between the ends of the lock window, least over temperature and supply |
| span_margin_ppm | span_ppm − (band_step_ppm + 2 × fixed_code_ppm), the tuning_span_drift row |
| left_low_ppm, left_high_ppm | tuning from the acceptance window's lower edge down to the lock window's lower end, and from its upper edge up to the upper end, least over temperature and supply |
| left_margin_ppm | least over supply of left_low less that supply's up drift and left_high less its down drift, the monitor_window_drift row |

A rise of frequency at a fixed vtune is followed by lowering vtune, so the upward drift is held against the tuning left toward the low end. The margin takes the least tuning left over the calibration temperature and the largest drift over every vtune of the window, so it is never larger than the margin of any single calibration.

## 3. Results

The table gives the bench's figures at each corner on the schematic (`signoff sim signoff/echolock.toml drift --corner C` on the tree of commit d9eb6c7, one simulation at a time in each run, typical and slow side by side and fast alone).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| code | 13 | 6 | 21 |
| up_ppm | 6821 | 7113 | 6624 |
| down_ppm | 6775 | 7063 | 6580 |
| fixed_code_ppm | 6821 | 7113 | 6624 |
| band_step_ppm | 5885 | 6876 | 5120 |
| span_ppm | 14490 | 14860 | 13890 |
| span_margin_ppm | −5041 | −6244 | −4478 |
| left_low_ppm | 1050 | 1372 | 538.2 |
| left_high_ppm | 860.1 | 1157 | 484 |
| left_margin_ppm | −5915 | −5906 | −6096 |
| kick_2375mv_v | 0.1552 | 0.1275 | 0.1926 |
| lock_low_2375mv_v | 0.6552 | 0.6275 | 0.6926 |
| lock_high_2375mv_v | 1.72 | 1.748 | 1.682 |
| accept_low_2375mv_v | 0.7303 | 0.7297 | 0.7308 |
| accept_high_2375mv_v | 1.644 | 1.645 | 1.644 |
| kick_2625mv_v | 0.1722 | 0.1415 | 0.2136 |
| lock_low_2625mv_v | 0.6722 | 0.6415 | 0.7136 |
| lock_high_2625mv_v | 1.953 | 1.984 | 1.911 |
| accept_low_2625mv_v | 0.8099 | 0.8094 | 0.8103 |
| accept_high_2625mv_v | 1.814 | 1.815 | 1.814 |
| icp_max_ua | 454.5 | 410.9 | 507.8 |
| c2_min_pf | 2.2 | 2.42 | 1.981 |
| wall_time_s | 150 | 145 | 167 |
| core_time_s | 149 | 144 | 165 |

The drift has the same sign and about the same size everywhere in the window, so the tank falls with temperature as a whole. The lock window is narrowest at fast and 2.375 V (0.69 to 1.68 V), where the kick is largest, and the acceptance window sits 40 to 140 mV inside it. The span is least at 125 °C and 2.375 V at every corner, and about 2,300 ppm wider at 2.625 V.

## 4. Margins to the rows

The rows are held at 0 ppm. Every figure below is from the runs of section 3.

| Row | Figure | Limit | typ | slow | fast | Least |
|-----|--------|-------|-----|------|------|-------|
| tuning_span_drift | drift.span_margin_ppm | at least 0 ppm | −5041 | −6244 | −4478 | −6244 at slow |
| monitor_window_drift | drift.left_margin_ppm | at least 0 ppm | −5915 | −5906 | −6096 | −6096 at fast |

To hold the drift, the span inside the lock window would have to be 18,400 to 21,100 ppm, 1.3 to 1.4 times its present size, and the tuning left beyond each edge of the acceptance window would have to be 6,600 to 7,100 ppm, against 480 to 1,370 ppm now.

## 5. Design failures

### 5.1 Drift of the tank at a fixed vtune

The first run of the bench at typical (`python3 -m benches.drift --corner typ` with ECHOLOCK_JOBS=2 on the tree of commit e5ff21d) gave a fall of 5,800 ppm from −40 to 125 °C at the bottom of the lock window and 6,800 ppm at its top, at 2.375 V. The threshold of the sg13_hv_pmos varactors falls with temperature, so each pair's transition moves up in vtune and the tank gains capacitance at a fixed vtune. That is not the only cause: where no pair is in transition (section 5.2), about 4,700 ppm of the fall remains, from the rest of the tank and the depleted varactors, which were not split further.

To split the two, each stagger node of a copy of the varactor was driven from its own source (a test netlist in the run folder, not kept), at typical, code 13, 2.375 V and five vtunes from 0.655 to 1.72 V. Lowering one node by 0.1 V raised the frequency by up to 7,500, 9,800, 12,700 and 13,800 ppm/V for pairs 1 to 4 at the vtunes where each pair is in transition, and by under 1,100 ppm/V elsewhere. The drift at 125 °C is cancelled to within 700 ppm at every vtune by lowering all four nodes by 0.27 V, and at −40 °C by raising them by 0.17 V, about −2.6 mV/K for every pair. Pair 4 carries the whole of the top of the window.

### 5.2 Attempt 1: stagger nodes from a falling reference, top pair lowered

The ladder was replaced by a reference node xref at about 1.96 V and −3.3 mV/K, made by two stacked V_BE multipliers of npn13G2 (Nx = 8, 1.43 V_BE each, so that each V_CE stays near 1.0 V) fed from a pmos mirror of a resistor reference. Each stagger node mixed vdd, xref and ground through rppd. Pair 4 cannot stay on vdd with such a slope, because a node that falls by 2.6 mV/K must sit 0.17 V below its −40 °C value at 27 °C and stay below vdd at 2.375 V, so the four nodes were set near 1.14, 1.51, 1.88 and 2.15 V at 27 °C and 2.5 V, with slopes of −1.9, −2.5, −2.4 and −2.1 mV/K.

At typical (`python3 -m benches.drift --corner typ`, 142 core seconds) the drift at the bottom of the window fell from 5,800 to about 500 ppm, but at the top it stayed at 4,700 ppm, and span_margin_ppm was −1431 and left_margin_ppm −4963. With pair 4's transition near 1.55 V, the top of the window has no pair in transition at 125 °C (4.9498 GHz at 1.644 V and 4.9500 GHz at 1.720 V), so the fall of the rest of the tank is not taken back there. The oscillator bench at typical (`python3 -m benches.vco --corner typ`) gave K_vco from 0.88 to 101 MHz/V against 55.3 to 75.8 MHz/V, with the range and stress rows met (fmin 4.432, fmax 5.406 GHz, overlap 70.6%).

### 5.3 Attempt 2: top pair near vdd

With the same reference, the nodes were moved to about 1.19, 1.62, 2.03 and 2.33 V at 27 °C and 2.5 V. Pair 4 then takes only a third of xref's slope (−1.1 mV/K), and the other pairs −2.0, −2.7 and −3.0 mV/K. At typical the drift at the bottom of the window was 570 ppm and at the top 4,800 ppm, span_margin_ppm −1038 and left_margin_ppm −3954. This is the best figure of the three attempts. K_vco at typical was 33.7 to 90.5 MHz/V, with fmin 4.428, fmax 5.404 GHz and overlap 72.0%, so the loop's phase margin, which rests on K_vco within ±25% of 65 MHz/V, would have to be taken again.

### 5.4 Attempt 3: even stagger

The nodes were spaced evenly at about 1.19, 1.58, 1.96 and 2.33 V (design values at 27 °C and 2.5 V) to bring back a flat K_vco, with pair 3 on xref itself. At typical the drift was 4,896 ppm at the top of the window, span_margin_ppm −1614 and left_margin_ppm −4094. Its oscillator bench run is not reported, because the netlist was restored while that run's last decks may have been starting.

### 5.5 What was kept

Every attempt left about 4,800 ppm of drift at the top of the lock window. A well bias that falls by 2.6 mV/K from vdd at −40 °C cannot be made by resistors between vdd, ground and a V_BE-based node at 2.375 V, and a top pair placed low enough to take such a slope leaves the top of the window without tuning when hot. The attempts made both rows better but spread K_vco to 34 to 91 MHz/V at best, so they were not kept, and varactor.sp is as it was. A well bias for pair 4 that is at vdd at −40 °C and falls from there (a current that starts near −40 °C, for example from an npn whose base sits at a fixed share of vdd, drawn through a resistor from vdd) is the change still to be tried, together with a check of the loop's phase margin at the new K_vco.

### 5.6 Acceptance window not resized

vtune_monitor was not resized. Sized from the drift of section 3, its window would have to lie 6,600 to 7,100 ppm inside each end of the lock window, which leaves 630 to 850 ppm of tuning between its edges against a band step of 5,100 to 6,900 ppm. The closed-loop check of the band search would then reject most targets on every code (plan review, DR-3), so the thresholds stay at 0.32 and 0.68 of vdd and monitor_low_window is unchanged.

### 5.7 Pump operating point at −40 °C

The pump's current was first read from DC analyses with the bias bench's npn13G2 diode loads on the unused bias_track outputs. At typical, −40 °C and 2.625 V the operating point fell back to ngspice's transient op under the sign-off's reltol, with the diode loads' emitter resistors warning of voltages past their model's range, and with hv nmos diodes in their place it still did so under a third of that reltol. The unused outputs now go into hv nmos diodes, as in the oscillator bench, and each point is read at the end of a 2 µs hold from its own operating point, which a transient may take from the transient op. The held currents agree with the `op` currents to the printed digit where both converge (454.54 µA at typical, −40 °C, 2.625 V).

## 6. Run time

The runs of section 3 took 149, 144 and 165 core seconds at typical, slow and fast, one simulation at a time. The bench's time-out is 12 minutes, at least three times the longest corner. Under its convergence check the pump deck at typical, −40 °C and 2.625 V starts its holds from the transient op and takes about twice its usual 4.6 s.

## 7. Convergence record

Every deck of the bench was run once more with reltol divided by three (1e-4 to 3.3e-5) and its steps halved: each band deck's step and longest step (60 steps a cycle), the monitor ramp's longest step and each pump hold's step. The C2 deck reads one frequency, so it has no spacing to halve. At typical and slow the check ran as `python3 -m benches.converge drift --corner C --base run`, which runs the bench through `signoff sim` on one core untightened and then tightened, on the tree of commit d29e14d. Slow holds the least span margin. Fast holds the least left margin, and there the same command failed: the tightened band deck of code 23, one of the code search's points at 27 °C and 2.625 V, lost both its operating point and the transient op, with a time step too small in the core npn13G2 at the first time point, while the same deck runs at the sign-off's reltol. The fast check was therefore run by hand with the fixed code held at 21, the code that the bench picks there, as `python3 -m benches.drift --corner fast --code 21` with and without ECHOLOCK_TIGHTEN=1, each with a run folder of its own, on the tree of commit d9eb6c7.

The table lists the two figures that the rows judge. A tenth of the margin is taken by its size, because both rows are unmet and the command's own verdict column reads "no" for a negative margin whatever the move.

| Corner | Figure | Row | Base | Tightened | Move | Tenth of the margin | Inside |
|--------|--------|-----|------|-----------|------|---------------------|--------|
| typ | span_margin_ppm | tuning_span_drift | −5041 | −5151 | −110 | 504 | yes |
| typ | left_margin_ppm | monitor_window_drift | −5915 | −5962 | −47 | 592 | yes |
| slow | span_margin_ppm | tuning_span_drift | −6244 | −6313 | −69 | 624 | yes |
| slow | left_margin_ppm | monitor_window_drift | −5906 | −5940 | −34 | 591 | yes |
| fast | span_margin_ppm | tuning_span_drift | −4478 | −4605 | −127 | 448 | yes |
| fast | left_margin_ppm | monitor_window_drift | −6096 | −6162 | −66 | 610 | yes |

The drift itself moved by +48, +32 and +64 ppm at typ, slow and fast, the band step by under 6 ppm and the window edges by at most 1 mV. The tightened runs took 189, 189 and 205 core seconds against 133, 137 and 153 untightened. The bench keeps its setting. The failure of the tightened code-search deck at fast is not fixed and stays listed here.
