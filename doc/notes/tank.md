# Tank design notes

## 1. Design

The oscillator tank is the coil model coil_pi with vco_core, cap_bank, varactor and amp_detect on the nets tank_p and tank_n. The coil is 0.6 nH differential, built from two half windings coupled with k = 0.4, with a series resistance that gives Q = 10 at 4.92 GHz and 20 fF to the substrate at each end. Its centre tap is tied to vdd, so the tank common mode sits at vdd. Because the coil resistance is fixed, the coil Q and the tank swing grow with frequency across the band codes.

vco_core is a cross-coupled pair of npn13G2 (Nx = 5). Each base is driven from the opposite collector through 294 fF and returns through 1 kΩ to a bias node at 0.81 vdd, made by a 4.75 kΩ and 20.25 kΩ divider with 1.9 pF to ground. The bias is set high enough that V_CE of the core devices stays under BVceo (1.6 V) over the whole cycle at every corner, and low enough that forward V_BC stays under 0.4 V at the default trim. The base sees about 5 kΩ of DC path to vdd and ground (the 1 kΩ plus the divider), so the base is not held from a stiff node and the V_CE limit is the rule that applies, not the relaxed V_CB limit of the architecture.

The tail is an sg13_hv_nmos mirror of the 50 µA drawn at ib, with a 3-bit trim. The tail, the three trim legs and the two follower sinks share one source node, and en switches that node to vss through XMen. The mirror gate stays at its bias through standby, so a restart needs no recharge of the 2900 µm of gate that the legs present. XMrep, a copy of XMen scaled to the 117 units of the default trim and always on, sits under the reference device so that the mirror ratio holds. The legs' channels form when en rises and draw their charge from the mirror gate, so a 0.73 pF capacitor (Cinj) from en to the gate returns most of that charge from the en edge. Two emitter followers (Nx = 1, 0.75 mA each) drive out_p and out_n. Their bases are AC coupled from the tank and held at 0.93 vdd, which places the taps about 1.0 V below vdd. The base and tap dividers stay on in standby, which costs about 0.2 mA, so the bases need no settling on restart. The table gives the trim settings, where the currents are nominal mirror ratios.

| trim2..0 | Tail current (mA) | Note |
|----------|-------------------|------|
| 000 | 3.5 | lowest |
| 011 | 4.62 | default, the ISF optimum at typical |
| 111 | 6.1 | highest |

cap_bank holds five binary pairs of cap_cmim (71 fF a side for bit 0) with an sg13_hv_nmos switch between the two capacitors of a pair. The switch nodes are biased through 60 kΩ from the inverted bit, so an on switch has its source and drain at vss and an off switch sits at vdd with its junctions reverse biased. The switches are wide enough that the off capacitance about equals the bit capacitor, which keeps the branch Q near 80. A fixed differential MIM capacitor of 0.83 pF sets the top of the range. The bank and the fixed capacitor were sized for 2% of margin beyond both ends of the output range at every corner (section 9).

varactor holds four pairs of sg13_hv_pmos in inversion mode. Their gates are tied to vtune, which is the differential virtual ground of every pair, and each well is coupled to one side of the tank through 0.56 pF and biased from its own stagger node at 0.48, 0.65, 0.83 and 1.00 vdd. A pair loses capacitance once vtune rises above its stagger voltage less about 0.6 V, so the frequency rises with vtune. The tank swing on the wells smooths the steps between pairs. Only the varactor capacitance loads vtune (0.40 pF at vtune 2.0 V to 0.71 pF at 0.5 V, typical), with no DC path from vtune.

amp_detect compares the peak of the tank, taken by two AC-coupled emitter followers into 1 pF, with a replica held at the same base bias. A 2 kΩ resistor at 25 µA sets most of the threshold. An sg13_hv_nmos differential pair with a mirror load makes the decision, and an sg13_hv inverter on vddl shifts it down to two sg13_lv inverters that drive amp_ok. The block draws 0.2 mA from vdd.

## 2. Results

The figures come from `python3 -m benches.vco --corner C` with a SIGNOFF_DIR of its own at each corner (run folders not kept), one ngspice process at a time (the default), the typical run alone and the slow and fast runs at the same time on an otherwise idle 8-core machine, on the tree of commit c4b4e12 (the widened bank of section 9). doc/plots/tuning_typ.png is drawn from a typical run's tuning.csv by the bench's own `write_plot`. Every point is biased by bias_beta and bias_track and loaded by div2_quad and out_buffer on the taps, with 200 fF on each clk_p/n and 100 fF on each clk_i and clk_q output. vtune is driven through 10 kΩ and 0.2 pF, and the trim is the default (011).

The bench first measures both vtune ends (0.5 V and vdd − 0.5 V) of the bands that the frequency guess places in the output range, and widens that window while a band at its edge still reaches into 4.8 to 5.04 GHz. Code 0 at vdd − 0.5 V and code 31 at 0.5 V are measured for the range figures. The overlap and the band steps are taken from the ends of adjacent bands that reach into the output range. The bands nearest 4.8, 4.92 and 5.04 GHz at vdd/2, placed by the mean of their ends, then get five more points, seven in all, evenly spaced from 0.5 V to vdd − 0.5 V. These are the bands of the three line rates, and K_vco is the slope between neighbouring points of these bands only. The band nearest 4.92 GHz among them gives the swing, the current, the tank capacitance and the vtune step (section 10). The stress figures are the worst over every point, V_CE included, and cover the core pair, the tap followers and the detector devices. Each point is read over 10 cycles after 6 settling cycles, through the steps that trap took (sections 3 and 8). The table lists the results at the three corners.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| fmin_ghz | 4.428 | 4.217 | 4.663 |
| fmax_ghz | 5.397 | 5.169 | 5.637 |
| overlap_min_pct | 70.45 | 62.1 | 75.95 |
| band_step_max_pct | 0.6165 | 0.7181 | 0.5324 |
| band_step_min_pct | 0.5475 | 0.6303 | 0.4599 |
| kvco_min_mhz_v | 55.3 | 53.62 | 56.59 |
| kvco_max_mhz_v | 75.77 | 75.43 | 76.18 |
| tank_cap_ff | 1730 | 1733 | 1728 |
| tank_cap_top_ff | 1438 | 1566 | 1318 |
| tank_room_ff | 210.6 | 81.11 | 331 |
| kvco_share_2ns | 0.8735 | 0.879 | 0.8635 |
| kvco_share_50ns | 0.9237 | 0.9155 | 0.9244 |
| amplitude_v | 0.5363 | 0.4326 | 0.6484 |
| core_current_ma | 4.777 | 3.835 | 5.909 |
| tap_dc_below_vdd_v | 1.012 | 0.954 | 1.052 |
| tap_swing_v | 0.3809 | 0.2809 | 0.4908 |
| amplitude_min_v | 0.4256 | 0.2923 | 0.5688 |
| amplitude_max_v | 0.628 | 0.4975 | 0.8359 |
| amp_ok_end_min_v | 1.2 | 1.14 | 1.26 |
| ib_pin_min_v | 0.8359 | 0.8145 | 0.8281 |
| ib_pin_max_v | 0.8479 | 0.8271 | 0.8414 |
| vce_max_v | 1.453 | 1.392 | 1.517 |
| vbc_fwd_max_v | 0.133 | 0.05781 | 0.277 |
| vcb_max_v | 1.095 | 0.9955 | 1.295 |
| vbe_rev_max_v | −0.2033 | −0.239 | −0.06716 |
| base_path_ohm | 4983 | 5742 | 4379 |
| lv_pair_max_v | 1.2 | 1.288 | 1.26 |
| hv_pair_max_v | 2.715 | 2.547 | 2.905 |
| emitter_peak_ma_per_nx | 1.665 | 1.236 | 2.258 |
| restart_ns | 8.52 | 13.37 | 6.606 |
| wall_time_s | 201 | 186 | 314 |
| core_time_s | 202 | 187 | 314 |

The bands in range were 8 to 18 at typical, 1 to 10 at slow and 15 to 29 at fast, and the bands with seven points 17, 13 and 9, then 9, 6 and 2, then 27, 22 and 17. K_vco falls with vtune inside a band, with a ripple of a few percent where the stagger pairs hand over, and it falls from the band at 5.04 GHz to the band at 4.8 GHz. The figures of each band with seven points are printed as kvco_bandNN_min_mhz_v and kvco_bandNN_max_mhz_v, and the points are in tuning.csv in the run's vco_C_table folder.

## 3. Start at amplitude

The tank starts at a zero crossing with the coil at its peak current. During the operating point a current source across the tank drives the peak winding current I = A/(ω·L) through the coil, where A is the guessed differential peak, and the source ramps to zero over a quarter of the first time step. Every capacitor starts at its balanced value, so the coil current then charges the tank as it would at a zero crossing. The amplitude settles within the 6 settling cycles to within about 1%, because the tank time constant is about 3 cycles. `initial_conditions` keeps the older form for other benches, which holds tank_p and tank_n at vdd ± I·R through .ic, where R is the series resistance of one half winding.

All points of a band run in one ngspice session. Each point is run after `reset` and `alter` of the vtune and start sources, so every point gets its own operating point with the varactor wells settled. Without the reset, the operating point of the second point started from the end of the first transient and needed source stepping. The sessions use the sparse solver, because with KLU the first operating point of band 10 at slow failed after gmin and source stepping (vco_slow_c10_2p_0.500), while the sparse solver converges there. The typical run of section 2 was made with KLU before that change, which moves a transient by well under 1 ppm.

The band decks run under trap with a longest step of 1/30 of the guessed period. The trapezoidal rule turns a harmonic oscillator by 2·atan(ωh/2) a step instead of ωh, so the rate it shows is slow by about 3.3/n² at n steps a cycle (0.37% at 30 steps, 0.13% at 50). At a fixed step the tank's own frequency comes back through f = tan(π·f_shown·h)/(π·h). Under the sign-off's reltol the step control takes shorter steps than the longest (section 8), so the bench now finds the f whose turns 2·atan(π·f·h) over the steps actually taken add up to a whole turn a cycle, which is the same formula at a fixed step. Table 1 gives the same three points of band 14 at typical at several step counts (`vco.simulate` with the step count set in the module, beside other runs, run folders not kept). Runs before this change, the table of section 2 among them, printed the rate as shown at 50 steps, which reads every frequency about 0.13% low. At 25 steps the fifth point of band 20 at fast (vtune 1.854 V) stopped with a time step too small 61 ps into its transient (run folder not kept), while 30 and 35 steps ran it, so the bench uses 30.

Table 1 lists the frequency in GHz of band 14 at typical as shown and after the correction, with the core seconds of the three points.

| Steps a cycle | vtune 0.5 V shown | corrected | vtune 1.25 V shown | corrected | vtune 2.0 V shown | corrected | Core s |
|---------------|-------------------|-----------|--------------------|-----------|-------------------|-----------|--------|
| 25            | 4.83324           | 4.85859   | 4.88373            | 4.90938   | 4.93071           | 4.95659   | 30     |
| 30            |                   | 4.85873   |                    | 4.90953   |                   | 4.95673   | 29     |
| 35            | 4.84582           | 4.85882   | 4.89646            | 4.90961   | 4.94356           | 4.95683   | 38     |
| 50            | 4.85254           | 4.85892   | 4.90327            | 4.90973   | 4.95043           | 4.95695   | 47     |
| 100           | 4.85739           | 4.85899   | 4.90820            | 4.90981   | 4.95539           | 4.95703   | 80     |

At 30 steps the corrected frequencies are within 55 ppm of the corrected figures at 100 steps, the slope within 0.05%, and the swing and V_CE within 0.3%. The 30-step row was run after the correction moved into the bench, which prints only the corrected figure. Table 1 was run before the bench read 6 and 10 cycles and before the bank of section 9.

The bench's read of 10 cycles after 6 settling cycles was compared with a read of 30 cycles after 8 and with 30 after 8 at 100 steps a cycle, all under reltol 1e-4 and through the steps taken, on the seven points of the band nearest 4.92 GHz (`make vco-read-check CORNER=C CODE=N`, run folders not kept, on the tree of section 2). Table 2 gives the worst departure from the 100-step read.

| Corner, band | Bench read (ppm) | 30 cycles (ppm) | Bench K_vco between points (%) | Core s |
|--------------|------------------|-----------------|--------------------------------|--------|
| typ, 13 | 18.3 | 27.6 | 0.62 | 171 |
| slow, 6 | 46.7 | 31.5 | 0.39 | 167 |
| fast, 22 | 67.5 | 74.3 | 0.85 | 221 |

The short read is as close to the fine read as the long one, within 70 ppm, against a band step of 4600 to 7200 ppm and a range margin of 20,000 ppm, so the bench uses it.

## 4. Restart

Standby opens only the common source of the tail legs, so the mirror gate, the base bias and the tap bias stay where they run. The restart deck starts with the bias running and en low, drives en from a 100 ps edge through 1 kΩ, and stops when amp_ok crosses vddl/2. The time is taken from en crossing vdd/2 at the core pin. A charge of 0.1 fC across the tank at enable stands in for its noise, which is about 60 µV against a kT/C noise of a few tens of microvolts. The deck runs at 50 steps a cycle, on the band end in range with the least swing. The restart_ns figure in section 2 is the result, against the 0.2 µs that the relock budget of the architecture gives to the oscillator's start and amplitude check.

The restart stays monotonic in current and swing. Runs of the same deck at 25 steps a cycle for 40 ns without the amp_ok stop showed the tail current rising to its settled value within about 20 ns at typical (code 16, vtune 2.0 V) and fast (code 0, vtune 2.125 V), with no overshoot of the swing, V_CE or forward V_BC.

## 5. Design failures

### 5.1 First cut at 8.1 GHz

The first cut oscillated at 8.1 GHz with a 1.07 V differential peak at code 16 (run vco_typ_c16_v1.250). The bank and varactor had been sized for about 0.9 pF of fixed tank capacitance that the devices do not provide. The admittance of the tank at 4.92 GHz with the core disabled showed only 0.32 pF at code 0. The bank switches were widened until their off capacitance about equals the bit capacitor, the bit capacitors were scaled to a 0.5% step, and a fixed differential MIM capacitor was added to bring code 0 to 5.34 GHz.

### 5.2 Tap followers forward biased

With the follower bases on the tank and the collectors on vdd, forward V_BC equals the single-ended tank peak, 0.44 V at code 0 at typical (run vco_typ_c00_v2.000). The follower bases are now AC coupled and held at 0.93 vdd, which gives 0.18 V at typical. The detector followers in amp_detect had the same fault and use the same fix at 0.88 vdd, with the replica bases on the same bias.

### 5.3 Thin-oxide varactor

sg13_lv_pmos was rejected for the varactor. Its capacitance falls from inversion to a minimum near zero gate bias and rises again in accumulation, so a 1.5 V tuning range crosses the minimum and the gain changes sign. Any stagger voltage also leaves a terminal pair of 1.5 V or more at one end of the tuning range, over the 1.32 V rule. sg13_hv_pmos has no accumulation rise in the kit model, but its Q at 5 GHz in depletion is only 9 to 16 and depends on the finger width (Q in inversion 16 at 10 µm fingers and 82 at 1 µm, Q in depletion the reverse). Fingers of about 5 µm were kept, and the varactor adds about 1.3 kΩ of differential loss at vtune 2.0 V.

### 5.4 Varactor loaded vtune with 3 pF

The first varactor coupled its gates to the tank through 1.5 pF and fed them from vtune through 40 kΩ. Below the RF band vtune then saw both coupling capacitors, 3.0 pF at typical in an AC analysis at 1 MHz, against about 0.3 pF allowed for in the loop filter. The pairs were turned round so that the gates sit on vtune and the wells carry the coupling capacitors and the stagger bias. vtune now sees 0.40 to 0.71 pF.

### 5.5 Top trim code over the device rules

With the bases held at 0.76 vdd, Nx = 4 and a 3.0 to 6.5 mA trim, trim code 7 at code 0 at the fast corner gave forward V_BC of 0.48 V in the core and 4.0 mA peak per emitter (run vco_fast_c00_v2.125). The base bias was lowered to 0.70 vdd, the core devices went to Nx = 5 and the trim was recentred to 3.5 to 6.1 mA, after which the same point gives 0.33 V and 2.9 mA.

### 5.6 amp_ok read during detector settling

At the slow corner 14 points of the first sweep showed amp_ok low inside the measurement window, although every run ended with amp_ok high (runs vco_slow_c26 to c31). The detector needs a few nanoseconds after the start at amplitude, which is longer than the 8 settling cycles. The vco bench now reads amp_ok at the end of each run, and the amp bench measures the delay.

### 5.7 Core V_CE over BVceo

With the bases at 0.70 vdd, V_CE of each core device sat at about 0.3 vdd + V_BE at DC (1.58 V at typical, 1.65 V at fast) and peaked at 1.78 V over the cycle at fast, code 0, vtune 2.125 V, with bias_track and the real loads (one point of the vco bench on the earlier core, vco_fast_c00_v2.125), against BVceo of 1.6 V. Each base returned through 1 kΩ to a divider of 6.25 kΩ Thevenin, so the base was not held from a stiff node either. The forward V_BC of the core at that point was only 0.01 V, so the bias was raised to 0.81 vdd. The emitters rise with it, and the worst V_CE at fast is now 1.52 V, with forward V_BC of 0.25 V (section 2).

### 5.8 Tail mirror restarted slowly

en used to clamp the mirror gate to ground and, on enable, connect it to the reference through a pass switch. The gate carries about 2900 µm of 1 µm thick-oxide gate, several picofarads, so the 50 µA from bias_track slewed it for about 100 ns and then settled it with a time constant of 35 to 40 ns. In the loop's pre-runs the core current was still rising 300 ns after the supply ramp. The gate is now biased through standby and only the legs' common source is switched.

### 5.9 Enable switch in the tail drain moved the bands

The first fix opened the drains instead, with a sg13_hv_nmos switch between the emitters and the tail legs. At fast, code 0, vtune 2.125 V (bias_track, stand-in tap loads, one point of the vco bench for each form of vco_core) the frequency was 5.579 GHz with the drains shorted, 5.516 GHz with a 1200 µm switch, whose capacitance loads the emitter node, and 5.533 GHz with 240 µm, which also cut the swing from 0.806 V to 0.758 V. Narrower switches lost more swing (0.592 V at 40 µm). A 1.1% shift of every band would have left tuning_high with almost no margin at slow. The switch was moved to the common source, where the emitter node keeps its old load.

### 5.10 Drain switch overshot on restart

With the gate biased and the drains open, the legs sit in triode with their full channel charge. When en closed the 1200 µm drain switch, the channels pinched off and returned charge to the gate, which drove the tail to 11 mA at fast, code 0 (twice its settled 5.5 mA). The swing reached 1.49 V, forward V_BC 0.75 V and V_CE 1.78 V, and the excess decayed with the mirror's 35 ns time constant (restart deck of the vco bench run for 80 ns without the amp_ok stop, 25 steps a cycle). The source switch has no such overshoot.

### 5.11 Source switch starved the tail on restart

With the switch in the common source and no charge returned, the channels formed when en rose and drew their charge from the gate. At typical, code 16, vtune 2.0 V, the tail current fell to 0.24 mA and then grew by only about 60 µA/ns while 50 µA refilled the gate, and the tank started about 36 ns after enable (restart deck run for 40 ns without the amp_ok stop). A capacitor from en to the gate now returns the charge from the en edge. 1.0 pF overshot the settled current by about 30% (5.8 mA against 4.5 mA), and 0.73 pF gives a monotonic rise to the settled current within about 20 ns at typical and fast.

### 5.12 Range with no room for the drawn bank

The first bank reached 5.108 GHz at slow and 4.744 GHz at fast, 1.3% and 1.2% beyond the output range, so a few tens of fF of wiring on the tank would have lost the top of the range at slow. The bank's bits were made 20% larger and the fixed capacitor 12% smaller (section 9).

### 5.13 Frequencies read high under the sign-off's tolerance

The bench unwarped every frequency for its longest step while the step control took shorter ones, and read up to several hundred ppm high. It now reads through the steps taken (section 8).

## 6. What moved

The core change moves the oscillator's operating point, so the trim optimum from the ISF bench must be taken again. The table compares the core before these changes (base bias at 0.70 vdd, gate-switched mirror) with the present one at one point a corner, the band nearest 4.92 GHz at the middle vtune, with bias_track and the real loads. Each pair comes from one point of the vco bench's band deck with the earlier and the present vco_core included in turn (run folders not kept).

| Corner, band, vtune | Core | f (GHz) | Differential peak (V) | Core current (mA) | Tap swing (V) | Worst V_CE (V) |
|---------------------|------|---------|-----------------------|-------------------|---------------|----------------|
| typ, 13, 1.25 V | before | 4.92591 | 0.5459 | 4.608 | 0.387 | 1.690 |
| typ, 13, 1.25 V | present | 4.92769 | 0.5393 | 4.649 | 0.382 | 1.443 |
| fast, 24, 1.3125 V | before | 4.92458 | 0.6600 | 5.566 | 0.500 | 1.757 |
| fast, 24, 1.3125 V | present | 4.92558 | 0.6528 | 5.607 | 0.495 | 1.498 |

The frequency rises by 0.02 to 0.04%, the swing falls by about 1.2% and the core current rises by under 1%, so the range and K_vco stay where they were within the band step. The slow corner was not compared. The higher base bias leaves less room for forward V_BC at the top trim codes. Trim 111 at fast, code 0, vtune 2.125 V gives a 1.16 V differential peak, 8.0 mA, forward V_BC of 0.58 V and V_CE of 1.58 V (run trim7_fast_c00, run folder not kept), so codes above the default must be checked against the V_BC rule before the ISF optimum moves to one of them.

## 7. Integration

The API in benches/vco.py places the tank on nets tank_p, tank_n, out_p, out_n, vtune, ib_vco, ib_amp and amp_ok, with en on vdd unless the caller names another net. `tank_lines` and `bias_lines` keep their stand-in defaults for callers that name no loads, and `tank_lines(code, loads="blocks")` with `bias_lines("track", loads="blocks")` gives the real loads and bias. `simulate`, `tuning_curve`, `code_for` and `frequency` now default to the real loads and bias (`loads="blocks"`, `bias="track"`), and both remain optional arguments.

A point costs about 4.5 core seconds at 16 cycles and 9 to 12 s at 38 cycles, of which bias_track and the loading blocks take about half. Seven points on each of the 10 to 15 bands in range took 12 to 18 core-minutes a corner, against the 6 that the CI budget gives this bench. The bench now puts seven points only on the bands of the three line rates and reads 16 cycles a point (section 3), so the runs of section 2 took 202, 187 and 314 core seconds at typical, slow and fast. At fast the 17 bands' ends took about 160 s, the 15 inner points 68 s, the vtune step 59 s and the restart 13 s.

## 8. Step control at the sign-off's tolerance

The oscillator bench read each frequency through the trapezoidal warp for a step of 1/(30 f), its longest step. Under the sign-off's reltol of 1e-4, which signoff puts in every deck and a bench run by hand also takes, the step control shortens the step below that longest. The band 14 deck at typical and vtune 1.25 V took a median of 36.7 steps a cycle and read 4.895725 GHz, against 30.1 steps and 4.891621 GHz at reltol 1e-3, 839 ppm apart. The unwarp for 30 steps then over-corrected, so the oscillator figures of the earlier sign-off runs were high by up to several hundred ppm, most at fast, where the decks take about 40 steps a cycle, and a loop preset taken from these decks at reltol 1e-4 missed by 700 to 1000 ppm.

The fix is in the read. The bench takes the tank's frequency from the steps actually taken in the measured window (section 3), and keeps the sign-off's reltol. On the old bank, band 14 at typical read 4.858880, 4.909682 and 4.956901 GHz at vtune 0.5, 1.25 and 2.0 V this way at 30 steps, against 4.858991, 4.909812 and 4.957027 GHz at 100 steps, within 26 ppm, where the fixed-step unwarp read 4.862964, 4.913682 and 4.960370 GHz (run folders not kept).

## 9. Range margin and room for the bank's wiring

On the earlier bank the top of the range at slow was 5.108 GHz, 1.3% above 5.04 GHz, and the bottom at fast 4.744 GHz, 1.2% below 4.8 GHz. The drawn bank's wiring adds capacitance on the tank and lowers every band, so the top at slow had almost no room. Every bit's capacitors and switch were made 20% larger and the fixed capacitor 12% smaller (25 µm to 23.5 µm square). Two project rows now hold the schematic 2% beyond both ends at every corner, tuning_low_margin (at most 4.704 GHz) and tuning_high_margin (at least 5.141 GHz). Table 3 gives the ends before and after, with the earlier bank read through the steps taken (run folders not kept).

| Corner | Earlier top (GHz) | Top (GHz) | Earlier bottom (GHz) | Bottom (GHz) |
|--------|-------------------|-----------|----------------------|--------------|
| typ | 5.3401 | 5.3965 | 4.5068 | 4.4276 |
| slow | 5.1080 | 5.1689 | 4.2933 | 4.2167 |
| fast | 5.5867 | 5.6372 | 4.7445 | 4.6629 |

The band step grew from 0.39 to 0.59% to 0.46 to 0.72%, and the least overlap fell from 67.9 to 62.1% at slow, still twice the 30% row.

The tank's differential capacitance is the capacitance that resonates coil_pi at the measured frequency, counting the winding resistance and the coil's own capacitance to the substrate. It is 1.73 pF on the band nearest 4.92 GHz at vdd/2 at every corner and 1.32 to 1.57 pF at the top of the range (tank_cap_ff and tank_cap_top_ff in section 2). Added differential capacitance C_w lowers the top of the range to f_top·(C_top/(C_top + C_w))^½. The bench prints the room before the top falls to 5.04 GHz as tank_room_ff, which is 81 fF at slow, 211 fF at typical and 331 fF at fast. The drawn bank may therefore add at most 81 fF of differential capacitance on the tank (162 fF from each tank node to ground) while the tuning_high row holds at slow, and its budget is set at 60 fF differential, which keeps the slow top at about 5.07 GHz. Wiring capacitance only widens the bottom of the range, so tuning_low holds with any wiring. The 2% project row on the schematic leaves room for only 17 fF, so it is judged on the schematic bank alone, and the drawn bank is judged against the specification's rows. Capacitance on a bit's switch nodes raises the off state of that bit and counts against the same budget.

## 10. Frequency response to a vtune step

The varactor's gates sit on vtune and its wells are coupled to the tank and biased through 40 kΩ from the stagger ladder, so a step on vtune is coupled onto the wells and relaxes back through the bias network. Part of the frequency step therefore arrives late. The bench measures this on the band nearest 4.92 GHz at vdd/2 at every corner. One deck runs the static point at the upper vtune, then a second run from its own operating point at the lower vtune, which steps to the upper one with a 50 ps edge through 100 Ω and runs on for 52.5 ns. The steps span two of the seven vtune points (1.0 to 1.5 V at typical). The share of the static step is taken from the frequency over a 1 ns window centred 2 ns after the step (kvco_share_2ns) and over a 5 ns window centred 50 ns after it (kvco_share_50ns). Both references are read behind the same 100 Ω, because the lower source impedance alone moves the read by −60 to −144 ppm against the band deck's 10 kΩ, about a quarter of the lag at 50 ns. Table 4 gives the shares of the runs of section 2, with the 1 ns windows at the other times from the bench's log.

| Time after the step | 1 ns | 2 ns | 5 ns | 15 ns | 25 ns | 35 ns | 50 ns |
|---------------------|------|------|------|-------|-------|-------|-------|
| typ, band 13 (%) | 86.9 | 87.4 | 88.0 | 89.2 | 90.4 | 91.4 | 92.4 |
| slow, band 6 (%) | 88.1 | 87.9 | 87.9 | 89.1 | 89.7 | 90.6 | 91.6 |
| fast, band 22 (%) | 85.6 | 86.4 | 87.2 | 88.8 | 90.1 | 91.2 | 92.4 |

About 12 to 14% of K_vco arrives late, and the step is still 8% short after 50 ns, so the tail holds more than one time constant. A stiffer well bias would cost tank Q, because the bias resistors load the tank through the coupling capacitors, so the lag is kept and modelled. The filter bench measures the lagging share on its own bands and takes its phase margin with the lag at the time constant that gives the least margin (Loop filter design notes, section 7).

## 11. Convergence record

Every deck of the bench was run once more with reltol divided by three and its steps halved, by `make converge BENCH=vco CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core). The header's reltol fell from 1e-4 to 3.3e-5, each band, step and restart run's step and longest step were halved (60 steps a cycle at the longest for the band decks), and the base path's DC sweep took half its step. The oscillator decks that place the preset points are the same band decks, so they were tightened with the runs they place. The figures were compared with the clean-clone sign-off run of commit 6926654. Slow holds the two least margins of the bench's rows, tuning_high_margin (28 MHz) and tank_thin_oxide (32 mV), and fast holds the least margins of tuning_low_margin, tank_vce and tank_forward_vbc, so all three corners were run. Table 5 lists each figure that a row judges, with the allowed move at a tenth of its margin in the CI run.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | fmin_ghz | tuning_low_margin | 4.428 | 4.427 | −0.001 | 0.0276 | yes |
| typ | fmin_ghz | tuning_low | 4.428 | 4.427 | −0.001 | 0.0372 | yes |
| typ | fmax_ghz | tuning_high_margin | 5.397 | 5.397 | 0 | 0.0256 | yes |
| typ | fmax_ghz | tuning_high | 5.397 | 5.397 | 0 | 0.0357 | yes |
| typ | overlap_min_pct | band_overlap | 70.45 | 70.4 | −0.05 | 4.045 | yes |
| typ | vce_max_v | tank_vce | 1.453 | 1.453 | 0 | 0.0147 | yes |
| typ | vbc_fwd_max_v | tank_forward_vbc | 0.133 | 0.1334 | +0.0004 | 0.0267 | yes |
| typ | vcb_max_v | tank_vcb | 1.095 | 1.095 | 0 | 0.1905 | yes |
| typ | lv_pair_max_v | tank_thin_oxide | 1.2 | 1.2 | 0 | 0.012 | yes |
| typ | restart_ns | vco_restart | 8.52 | 8.51 | −0.01 | 19.15 | yes |
| slow | fmin_ghz | tuning_low_margin | 4.217 | 4.217 | 0 | 0.0487 | yes |
| slow | fmin_ghz | tuning_low | 4.217 | 4.217 | 0 | 0.0583 | yes |
| slow | fmax_ghz | tuning_high_margin | 5.169 | 5.169 | 0 | 0.0028 | yes |
| slow | fmax_ghz | tuning_high | 5.169 | 5.169 | 0 | 0.0129 | yes |
| slow | overlap_min_pct | band_overlap | 62.11 | 62.07 | −0.04 | 3.211 | yes |
| slow | vce_max_v | tank_vce | 1.392 | 1.392 | 0 | 0.0208 | yes |
| slow | vbc_fwd_max_v | tank_forward_vbc | 0.05781 | 0.05842 | +0.00061 | 0.03422 | yes |
| slow | vcb_max_v | tank_vcb | 0.9955 | 0.9951 | −0.0004 | 0.2005 | yes |
| slow | lv_pair_max_v | tank_thin_oxide | 1.288 | 1.288 | 0 | 0.0032 | yes |
| slow | restart_ns | vco_restart | 13.37 | 13.36 | −0.01 | 18.66 | yes |
| fast | fmin_ghz | tuning_low_margin | 4.663 | 4.663 | 0 | 0.0041 | yes |
| fast | fmin_ghz | tuning_low | 4.663 | 4.663 | 0 | 0.0137 | yes |
| fast | fmax_ghz | tuning_high_margin | 5.637 | 5.638 | +0.001 | 0.0496 | yes |
| fast | fmax_ghz | tuning_high | 5.637 | 5.638 | +0.001 | 0.0597 | yes |
| fast | overlap_min_pct | band_overlap | 75.94 | 75.91 | −0.03 | 4.594 | yes |
| fast | vce_max_v | tank_vce | 1.517 | 1.517 | 0 | 0.0083 | yes |
| fast | vbc_fwd_max_v | tank_forward_vbc | 0.277 | 0.276 | −0.001 | 0.0123 | yes |
| fast | vcb_max_v | tank_vcb | 1.295 | 1.294 | −0.001 | 0.1705 | yes |
| fast | lv_pair_max_v | tank_thin_oxide | 1.26 | 1.26 | 0 | 0.006 | yes |
| fast | restart_ns | vco_restart | 6.606 | 6.6 | −0.006 | 19.34 | yes |

The bench prints four significant digits, so a move under the last digit reads as zero. In the runs' tuning tables, which give five decimals, the top of the range at slow went from 5.16887 to 5.16906 GHz, 0.19 MHz against the 2.8 MHz allowed by tuning_high_margin, and the bottom at fast from 4.66299 to 4.66303 GHz, 0.04 MHz against the 4.1 MHz allowed by tuning_low_margin. For every other figure the allowed move is at least three times the last printed digit.

The tightened runs took 232, 249 and 369 core seconds at typ, slow and fast (wall 233, 251 and 372 s, each beside three other simulations), against 212, 195 and 327 core seconds in the CI run, whose host ran about eight simulations at once. The typical and slow runs were started from the files of commit 0af2abc before they were committed, and the fast run ran on the tree of commit 4a86673, whose decks are the same. The bench keeps its setting.
