# Loop model design notes

The loop model is an edge-by-edge simulation of the synthesiser in the time domain, one reference cycle a step, in numpy and scipy. It takes every parameter from block simulations at the corner under sign-off, which the model bench makes with the other benches' own decks, and it gives the least phase margin, the integrated jitter estimate in fractional mode and the step response that the loop bench holds against the transistor settling run.

## 1. Model

### 1.1 Filter

The filter has three states, the voltage on C1 behind R1, the voltage on the pump node in (C2) and vtune (C3 with every capacitance on vtune). The pump current i_p drives in, and noise voltages e_r1 and e_r3 in series with R1 and R3 raise the in end of each resistor:

    C1 dv_c1/dt = i_r1
    C2 dv_in/dt = i_p − i_r1 − i_r3
    C3 dv_tune/dt = i_r3
    i_r1 = (v_in + e_r1 − v_c1)/R1,   i_r3 = (v_in + e_r3 − v_tune)/R3

No resistor returns to ground, so the state matrix has one eigenvalue at zero and the filter integrates the pump's charge. Between pump events the input is constant, and the states are advanced exactly in modal form, x(h) = V(e^{λh} z + φ1(λ, h) V⁻¹B u) with φ1 = (e^{λh} − 1)/λ, for any step length. The transimpedance v_tune/i_p for the phase margin is taken from the same state space.

### 1.2 Pump

The pump's net charge a cycle is its measured curve q(e) against the phase error e = t_div − t_ref at the PFD pins, held with its output at the level v_0 at which it was measured. The detector's zero moves with the output's level, so at an output level v the curve is read at e − s(v − v_0), with s the zero's slope against the level. The curve is linear between its points and carries on along its end slopes. The charge is delivered as a constant current over the error or over the time both switch gates conduct at zero error, whichever is longer. Boost scales the charge by the ratio of the boosted to the static current, and in standby the filter takes the measured leakage instead.

### 1.3 Oscillator

Each band is a table of frequency against vtune, linear between its points and on its end slopes outside them. The frequency follows an effective control

    v_eff = (1 − a) v_tune + a v_lag,   dv_lag/dt = (v_tune − v_lag)/τ

in which a share a of a vtune step reaches the frequency through one pole of time constant τ, as the varactor wells follow through their bias. The lag is a fourth state beside the filter's three.

### 1.4 Edge solution

The oscillator's phase ψ is counted in output cycles relative to the next divider edge. Over one reference cycle the table's segment at the cycle's start is frozen, f = F + K v_eff, so with the four states in modal form the phase after h seconds at constant pump current is an exact sum of φ1 and φ2 = (e^{λh} − 1 − λh)/λ² terms. The oscillator edge is the root of ψ(h) by Newton's method, whose slope is the frequency itself, and the divider edge reaches the PFD pin the divider's delay later. The reference edge of cycle k lies at k/f_ref plus its timing noise. The pump pulse runs between the two edges, and its own charge does not move the divider edge that ends it (about 1.5 mV on vtune by that edge, far under a femtosecond).

### 1.5 Modulator

The moduli come from a bit-exact twin of the MASH 1-1-1 RTL, which the logic bench checks against it. The modulus sent at divider edge k sets the period from edge k + 1 on (latency 1). The net phase error of a cycle is its error less the modulator's accumulated quantisation and less the detector's zero at the output's present level, as the loop bench reads its transistor runs.

### 1.6 Noise sources

Every noise source is an estimate, since ngspice's devices are silent in a transient. Each is drawn from a fixed seed as a sequence of one value a reference cycle, as listed below. The modulator is no random source: its moduli run through the pump's measured curve.

| Source | Drawn as | Rests on |
|--------|----------|----------|
| oscillator | accumulated timing deviation: white FM as a random walk and flicker FM shaped in frequency | ISF estimate of L(1 MHz) and the 1/f³ corner at the loop's band and level |
| reference | timing error of each edge: a 1/f part falling 10 dB a decade and a white floor | the datasheet condition of the crystal oscillator, −140 dBc/Hz at 10 kHz and −155 dBc/Hz |
| pump | random charge a cycle of variance S·t, both sources over their overlap | output current density S with one source on at 1 MHz, and the gate overlap t |
| resistors | filter state increments over each reference period from 4kTR of R1 and R3 | the exact discrete covariance at the corner's temperature |
| departure | white random charge of the departure's rms times the curve's gain | the rms departure of the pump's charge under the modulator's pattern from one line |

The departure is not random on transistors: it follows the modulator's pattern. It is carried as a white charge of the same rms, which neither follows the pattern nor folds it, because the held curve near the zero does not hold the pump's behaviour under the pattern.

## 2. Parameters

The model bench (`python3 -m benches.model --corner NAME`) measures every parameter at the corner under sign-off, one simulation at a time, and writes them to model_NAME.toml in its run folder. The loop bench's comparison reads a plant file instead (section 5). Every deck is one that another bench builds or one that this bench runs for the pump's and the filter's rows, listed below with the figure taken from it. The pump's decks hold its output at vdd/2, where the pump's rows are defined, and the case under the modulator's pattern presets the filter to the loop's level, the vtune at which the loop's band gives 2N = 39.2. The model moves the zero from vdd/2 to any level along its measured slope.

| Parameter | Deck | Taken as |
|-----------|------|----------|
| bands: loop's band | the settling run's seven tuning points, 0.5 V to vdd − 0.5 V | frequency at each point |
| bands: 2N = 38.4 and 40.32 | the oscillator bench's band deck at 0.5 V, vdd/2 and vdd − 0.5 V, on the bands its code search picks | frequency at each point |
| lag_share, lag_tau | the settling run's vtune step on the loop's band, read at 2 and 50 ns | one-pole fit of the two shares |
| r1, c1, r3 | the filter's element deck at 1 MHz | drawn elements alone |
| c2, c3 | the filter's impedance deck at its middle vtune point, vdd/2, with the idle pump, the varactor and the monitor | third-order impedance of the drawn R1, C1 and R3 fitted to the measured one |
| pump_error, pump_charge | the pump's held sweep at vdd/2, its 41 points from +100 ps to −100 ps of the calibrated edge | each cycle's error at the PFD pins, with its charge on the points' line through the measured zero (section 7.1) |
| zero_slope | the pump's sweeps at 0.5 V and vdd − 0.5 V, five points about the zero at vdd/2 | least-squares slope of the zero at three levels |
| departure_rms | the pump's case under the pattern with the filter at the loop's level, its three offsets within ±60 ps | rms departure from one line, as phase at its slope |
| icp, icp_boost | the pump's static decks held up and down, boost off and on | mean of up and down at vdd/2 |
| pump_noise_density | a .noise deck of the pump with one source on, output held at vdd/2 | mean of up alone and down alone at 1 MHz |
| pump_on_time | the held sweep's cycle at the calibrated edge | time both switch gates are past vdd/2 |
| leakage | the pump's standby deck | current into the filter at vdd/2, with its sign |
| divider_delay | the held sweep's cycles within ±60 ps of the zero | MMD output edge at its source to div_clk at the PFD pin, through cml2cmos |
| pn_1mhz_dbc, corner_1f3 | the ISF bench's extraction at the default trim, on the loop's band at the loop's level | estimates |
| reference noise | none | the datasheet condition of the reference (echolock architecture, section 5) |

The reference noise is written as constants, because the reference is no block of the IP and the datasheet states its condition. The bands of 2N = 38.4 and 40.32 take three points each. On the loop's band at every corner, its seven-point table and the same table cut to 0.5 V, vdd/2 and vdd − 0.5 V gave least margins at 2N = 39.2 within 0.25 deg of each other and no point more than 0.6 deg apart, so three points serve the margin. The loop's band keeps seven, because the step response starts from the settling run's preset, which must give 2N·f_ref on the model's table as it does on the settling run's.

The divider's delay is taken from the MMD output's edge at its source, as the settling run's behavioural divider places it, so the chain of div2_quad and the MMD cells is not in it. A constant delay moves only the output's phase at lock, and the step response does not depend on it.

## 3. Measurement cost

A corner's measurement took about 20 core-minutes in the runs of section 4, against the 2 core-minutes aimed for, and now takes about 10 with the pump's and the filter's rows in it (section 8). The table below lists the core seconds of each part at each corner, from the runs of section 4 (three corners side by side, one simulation each at a time).

| Part | slow | typ | fast |
|------|------|-----|------|
| band search, three targets | 72 | 73 | 96 |
| loop's band, seven points and the vtune step | 113 | 122 | 174 |
| three points on each band of 38.4 and 40.32 | 40 | 42 | 53 |
| filter elements and impedance | 8 | 5 | 6 |
| pump: operating point, calibration and held sweep | 141 | 120 | 128 |
| pump: departure under the modulator | 129 | 116 | 110 |
| pump: zero at 0.5 V and vdd − 0.5 V | 348 | 347 | 377 |
| pump: static and standby decks | 16 | 14 | 30 |
| pump: output noise | 4 | 5 | 3 |
| oscillator: ISF extraction | 351 | 315 | 359 |
| measurement in all | 1223 | 1160 | 1338 |
| model runs (margin, jitter at two fractions, speed) | 81 | 94 | 78 |
| bench in all (core_time_s) | 1304 | 1254 | 1416 |

Two parts take more than half of the time. The ISF extraction runs the ISF bench's 36 kicks with a zero-charge reference and 16 noise points, which it sets for itself. The oscillator's share is under 0.17 ps of every total, so an estimate 3 dB worse would raise the slow total from 1.140 to 1.152 ps, and far fewer kicks and points would serve the model. The zero at two more levels ran 28 cycles at each level after its own operating point, as the pump bench did. It now runs five points about the zero at vdd/2, which read the zero within 0.8 ps of a pump held at it for 12 cycles (Detector, pump, filter and monitor design notes, section 42). With the zero's slope set to zero, the jitter estimate's modulator share moved by under 0.0012 ps and the step response by at most 1.2% of its peak at every corner, so the slope matters little to the model's figures, but the parameter file must hold a measured value. Without these two parts the measurement would take about 9 core-minutes a corner, most of it the band search, the loop's band and the pump's held sweep and departure.

## 4. Figures

The figures below were printed by `python3 -m benches.model --corner slow --plot`, `--corner typ` and `--corner fast`, run side by side on one tree (their run folders were not kept). The phase margin is the least over 2N = 38.4 and 40.32, every band whose table reaches it and seven vtune points from 0.5 V to vdd − 0.5 V, with the oscillator's lag.

| Figure | slow | typ | fast |
|--------|------|-----|------|
| phase_margin_deg | 54.29 | 55.96 | 57.03 |
| margin without the lag (deg) | 56.92 | 59.16 | 60.68 |
| margin_band | 2 | 9 | 17 |
| margin_vtune_v | 0.5 | 0.5 | 0.5 |
| margin_division | 40.32 | 40.32 | 40.32 |
| margin_cross_mhz | 1.327 | 1.400 | 1.367 |
| model_speed_cycles_per_s | 34,980 | 35,870 | 32,400 |
| wall_time_s | 1300 | 1251 | 1411 |
| core_time_s | 1304 | 1254 | 1416 |

The jitter figures are estimates, integrated from 10 kHz to 20 MHz over 131,072 reference cycles after 8,192 cycles of settling, seed 1. Each share is the run with that source and the modulator less the modulator's run alone, and the total is one run with every source. The bench prints the shares of the worse fraction (jitter_SOURCE_est_ps). The table below gives both fractions.

| Estimate (ps rms) | slow, N 19.2 | slow, N 20.16 | typ, N 19.2 | typ, N 20.16 | fast, N 19.2 | fast, N 20.16 |
|-------------------|------|------|------|------|------|------|
| band | 10 | 2 | 17 | 9 | 27 | 17 |
| total | 0.998 | 1.140 | 1.068 | 1.062 | 0.996 | 1.067 |
| modulator | 0.501 | 0.616 | 0.735 | 0.716 | 0.788 | 0.851 |
| departure | 0.294 | 0.329 | 0.427 | 0.432 | 0.387 | 0.406 |
| pump | 0.788 | 0.884 | 0.632 | 0.639 | 0.462 | 0.486 |
| oscillator | 0.193 | 0.165 | 0.133 | 0.125 | 0.100 | 0.090 |
| reference | 0.062 | 0.067 | 0.066 | 0.067 | 0.066 | 0.069 |
| resistors | 0.043 | 0.049 | 0.036 | 0.036 | 0.028 | 0.029 |

jitter_frac_est_ps is therefore 1.140 ps at slow (N 20.16), 1.068 ps at typical (N 19.2) and 1.067 ps at fast (N 20.16), all estimates. The phase noise by source at slow and N 20.16 (doc/plots/phase_noise_sources_slow.png) was written by the slow run above.

The measured parameters behind these figures are listed below.

| Parameter | slow | typ | fast |
|-----------|------|-----|------|
| loop's band, preset (V) | 6, 1.0234 | 14, 1.4454 | 23, 1.4066 |
| lag share, time constant (ns) | 0.121, 135.5 | 0.130, 94.6 | 0.143, 82.6 |
| R1, R3 (kΩ) | 13.47, 11.23 | 12.01, 10.01 | 10.72, 8.93 |
| C1, fitted C2, fitted C3 (pF) | 77.08, 2.769, 0.646 | 70.05, 2.545, 0.588 | 63.04, 2.378, 0.593 |
| detector zero at the level (ps), its slope (ps/V) | 8.09, +14.28 | 10.44, −4.08 | 12.57, −5.51 |
| pump gain of the held points (µA) | 378.6 | 451.5 | 517.9 |
| departure (ps rms) | 1.597 | 2.089 | 1.899 |
| static, boosted current (µA) | 364.4, 1196 | 429.2, 1512 | 505.7, 1853 |
| output noise, one source on at 1 MHz (A²/Hz) | 2.22e-21 | 2.30e-21 | 2.27e-21 |
| gate overlap at zero error (ps) | 1186 | 848 | 611 |
| standby leakage (nA) | +0.525 | +0.00003 | +0.00002 |
| divider delay through cml2cmos (ps) | 380.1 | 259.8 | 183.1 |
| L(1 MHz) estimate (dBc/Hz), 1/f³ corner (kHz) | −112.24, 290.7 | −114.68, 372.0 | −117.27, 416.2 |

The fitted C2 holds the idle pump's load on in, which comes from the replica servo's input (Loop filter design notes, section 3), and the fitted C3 the drawn C3, the varactor and the monitor. The third-order impedance with the fitted values lies within 2.73% of the measured one from 100 kHz to 50 MHz at every corner.

## 5. Step response

The loop bench holds the model against the settling run through the model bench's response. It runs the model with noise off from every filter state at the settling run's preset, and with the first divider edge late of its lock position by the settling run's first net phase error. The moduli are those of the settling run from its closing edge on, the edge that the loop bench's closing rule picks, with the modulator's accumulated quantisation there. The response is the net phase error of every cycle. On the typical test corner from 50 ps late it crosses zero after 23 cycles, undershoots to −12.2 ps at cycle 36, and from cycle 38 on every 16-cycle mean lies within 10 ps of zero, about the pump's lean under the pattern.

The comparison runs on the settling run's own plant. The settling run writes a record in full precision (its `--record` file): the band table, lag and preset of its fit, the pump's curve as its points' line through the zero, the switch gates' overlap and the divider's delay, all from the zero's sweep that places the run, and every cycle's net phase error. The loop bench adds one filter AC deck at the preset for R1, C1, R3 and the fitted C2 and C3, and writes the plant to plant_CORNER.toml, which the parameter reader checks as a plant file. A plant file leaves out what a noiseless response out of standby and boost does not read (the reference's noise, the departure, the static and boosted currents, the pump's noise, the leakage and the oscillator's phase noise), and the model stops if a run asks for boost or standby on it. It also leaves out the zero's slope, so the plant's zero stays at its value at the preset. The pump's output moves by up to 45 to 61 mV from the preset over the response, and at the pump_zero_slope row's limit of 30 ps/V that would move the zero by at most 2.7 to 3.7% of the response's peak, which the bench prints as loop.model_zero_hold_pct. With the slopes that the pump bench measures (−2.8, 11.6 and −5.7 ps/V at typ, slow and fast) it is at most 1.1%, and section 3 found the response moving by at most 1.2% of its peak with the slope set to zero. The comparison's own deck takes 3 to 5 core seconds, against the model bench's whole measurement of 620 to 760 s a corner that it ran before.

## 6. Limits of the estimates

The pump's noise enters the model as a white charge each cycle, of variance S·t for the density S with one source on at 1 MHz over the gate overlap t. The density falls with frequency: at slow it is 2.70 and 1.75 × 10⁻²¹ A²/Hz at 1 MHz for up and down alone, 1.52 and 0.60 × 10⁻²² A²/Hz at 100 MHz, and 1.16 × 10⁻²¹ A²/Hz with both on at 1 MHz, because the noise that the two sources share from the bias cancels in the overlap. A charge gathered over about a nanosecond is governed by the density up to about a gigahertz, so the share is an upper estimate. With the mean of the two densities at 100 MHz in its place, the pump's share at slow and N 20.16 falls from 0.884 to 0.193 ps, and with half the both-on density at 1 MHz to 0.450 ps.

The departure under the modulator follows the pattern on transistors, and it is carried as a white charge of the same rms. The oscillator's noise is estimated on the loop's band at the loop's level and used at both fractions, scaled to the output frequency. The reference is the datasheet's condition, not a measurement.

## 7. Design failures

### 7.1 Modulator share from the held sweep's own points

The first runs wrote the held sweep's 25 points as the pump curve. The modulator's share at N 20.16 came to 0.846, 1.974 and 8.661 ps at slow, typical and fast, and the totals to 1.269, 2.142 and 8.688 ps. The points step by 296 to 861 µA from one to the next at fast about a mean of 518 µA, A pump bench sweep at typical, held at vdd/2 and solved to its tighter tolerance, steps by 335 to 496 µA, so the steps do not come from the looser tolerance alone. The model carries the curve on along its end segments, and the modulator's errors reach several hundred picoseconds, far outside the sweep's −20 to +100 ps, so two end segments of 309 and 466 µA against a mean of 518 µA made a bent pump that folded the modulator's quantisation into the band. The curve is now the points' least-squares line within 100 ps of the zero, the span over which the margin takes the pump's gain, moved to pass through the measured zero. The points lie 0.87 to 1.20 ps rms from it, under the departure of 1.6 to 2.1 ps rms that the model carries for the pump's nonlinearity. The modulator's share fell to 0.616, 0.716 and 0.851 ps, near the 0.75 ps that the jitter budget gives the modulator through a linear pump (echolock architecture, section 5).

### 7.2 Agreement with the settling run at typical, first attempt

The loop bench's comparison was run once by hand at typical before it joined the sign-off run: `loop.model_agreement` on the settling run's record from the clean-clone sign-off run of 38ea03d's tree (band 13, preset 1.0111 V, first net error −50.33 ps), with `measure` run at that band and level (1114 core seconds, run folder not kept). The largest difference over the 256 cycles was 23.20% of the settling run's peak (11.7 ps at the last cycle), against the 20% of model_agreement. Over the step itself the two agree within 6 ps for the first 30 cycles, with the model a little faster (it crosses zero at about cycle 26, the settling run at about 40 and then only briefly). The difference is in the settled level: the settling run drifts to a mean of −8.2 ps over its last 64 cycles, while the model settles at +1.0 ps, about its pump's lean. The settling run's own settled figures carry several ps of numerical spread with its time steps (Loop bench design notes, section 22), and the model carries no slow offset of the pump or the servo, so which side the 9 ps belong to has not been traced. model_agreement stays in signoff/pending with this figure as its first attempt.

### 7.3 Agreement on the converged settling run, second attempt

The first attempt's offset came from the settling run's tolerance, not from the model (Loop bench design notes, section 26). On the settling run at reltol 1e-4/3 with a 25 ps longest step and a 10 ps comb, and on that run's own plant, the largest difference was 5.79, 5.64 and 6.63% of the settling run's peak at typ, slow and fast (`python3 -m benches.loop --corner CORNER --agreement`, three corners side by side, run folders not kept), against the 20% of model_agreement. The largest differences were 2.89 ps at cycle 22 at typical and 2.82 ps at cycle 27 at slow, on the step's rise, and 3.31 ps at cycle 100 at fast, in the settled cycles (doc/plots/model_agreement_typ.png). At 1e-4 with a 50 ps step and a 20 ps comb the same comparison read 7.17% at typical and 6.10% at slow. model_agreement left signoff/pending with this attempt.


## 8. One set of decks with the pump's and the filter's rows

The pump bench, the filter bench and the model bench ran the same pump decks at every corner. The model bench now runs them once and prints the pump's and the filter's rows from them (as model.pump_NAME and model.filter_NAME) beside the model's parameters (Detector, pump, filter and monitor design notes, section 42, and Loop filter design notes, section 10). The pump's held sweep, static decks and noise deck now hold the output at vdd/2, where the pump's rows are defined, instead of at the loop's level, and the held sweep is the pump's whole sweep of 41 points at reltol 1e-4 instead of its 25 leading points at 1e-3. The case under the modulator's pattern runs at the loop's level at 1e-4, where it ran at 1e-3.

Table 8.1 gives the core seconds of each part, from `signoff sim signoff/echolock.toml model --corner slow` and `python3 -m benches.loop --model --corner typ` and `--corner fast` with a SIGNOFF_DIR of each, side by side on commit a27f5a9's tree with up to eight other simulations on the host (run folders not kept).

| Part | slow | typ | fast |
|------|------|-----|------|
| band search, three targets | 26 | 28 | 38 |
| loop's band, seven points and the vtune step | 42 | 52 | 75 |
| three points on each band of 38.4 and 40.32 | 18 | 17 | 24 |
| pump: static, kick, held sweep, drive, outer zeros and the pattern case | 317 | 302 | 327 |
| pump: output noise | 2 | 1 | 1 |
| filter: impedance at seven points, oscillator decks on two bands | 64 | 62 | 79 |
| oscillator: ISF extraction | 127 | 105 | 133 |
| measurement in all | 596 | 569 | 677 |
| bench in all (core_time_s) | 622 | 597 | 701 |
| pump, filter and model benches in the sign-off run of 6926654 | 1125 | 1117 | 1230 |

Table 8.2 compares the model's figures with the same run of 6926654. The jitter figures are estimates.

| Figure | typ, 6926654 | typ, now | slow, 6926654 | slow, now | fast, 6926654 | fast, now |
|--------|------|------|------|------|------|------|
| phase_margin_deg | 55.96 | 56.08 | 54.29 | 54.78 | 57.03 | 57.12 |
| pump gain of the held points (µA) | 451.5 | 437.9 | 378.6 | 373.6 | 517.9 | 511.0 |
| departure (ps rms) | 2.089 | 1.580 | 1.597 | 1.532 | 1.899 | 1.127 |
| jitter_frac_est_ps | 1.068 | 1.013 | 1.140 | 1.140 | 1.067 | 1.004 |
| its modulator share | 0.735 | 0.702 | 0.616 | 0.617 | 0.851 | 0.838 |
| its departure share | 0.427 | 0.319 | 0.329 | 0.313 | 0.406 | 0.239 |
| its pump share | 0.632 | 0.642 | 0.884 | 0.889 | 0.486 | 0.488 |

The phase margin moved by up to 0.49 deg at slow, because the gain is now taken at vdd/2 and from the whole sweep, and a lower gain moves the crossover towards the filter's zero. The filter's own margin row took its gain at vdd/2 before and moved by under 0.1 deg. The departure moved with the tolerance: the pattern case at typical at 1.4454 V gave 1.578 ps rms at 1e-4 against 2.089 at 1e-3, so the earlier figure was not converged. The jitter estimate at slow, which the jitter row judges, is unchanged at 1.140 ps, and the others fell by 0.06 ps with the departure's share.

## 9. Convergence record

### 8.1 Pump noise deck

The pump's noise deck (`pump_noise_deck`) was run alone at the level of the loop band's preset in the CI run (1.4454 V at typical and 1.0234 V at slow), once as built and once with reltol divided by three and 10 points a decade in place of 5 in each of its three noise sweeps, by `make converge BENCH=pump-noise CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, in one process, on the tree of commit 4a86673). The runs took 2 core seconds each. Slow is the only corner of the jitter rows. The densities moved by under one part in 10⁹, and the run as built read the same densities as the clean-clone sign-off run of commit 6926654 logged (2.699 and 1.748 × 10⁻²¹ A²/Hz up and down alone at 1 MHz at slow). The model reads the density at 1 MHz, which is a point of both sweeps, and a noise analysis is linear about its operating point, so the sweep spacing does not enter and the tighter reltol moves only the last digits of the operating point. The table gives the jitter estimate at slow with the pump's share scaled by the root of the density's ratio and the other shares as the CI run found them.

| Corner | Figure | Row | As built | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----------|-----------|------|--------------|--------|
| slow | pump_noise_density (A²/Hz) | | 2.2236 × 10⁻²¹ | 2.2236 × 10⁻²¹ | 1 × 10⁻³¹ | | |
| slow | jitter_frac_est_ps | jitter | 1.140 | 1.140 | 2 × 10⁻¹¹ | 0.086 | yes |
| slow | jitter_frac_est_ps | jitter_stretch | 1.140 | 1.140 | 2 × 10⁻¹¹ | 0.036 | yes |

The jitter figures in the table are estimates.

The ISF bench's own noise decks were tightened with that bench (ISF extractor and phase-noise estimate, section 9).

### 8.2 Model bench

The whole model bench was then run tightened at slow and typical, by `make converge BENCH=model CORNER=...` (through `signoff sim` at one core), so that every deck it runs for the model's parameters was tightened together: the band tables and lag, the filter's AC deck, the pump's held curve, departure, zeros at the outer levels, static currents and noise, and the ISF extraction with its noise points. The table gives the figures that the rows judge, against the clean-clone sign-off run of commit 6926654. The jitter figures are estimates.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | phase_margin_deg | phase_margin | 55.96 | 56.13 | +0.17 | 0.596 | yes |
| slow | phase_margin_deg | phase_margin | 54.29 | 54.06 | −0.23 | 0.429 | yes |
| slow | jitter_frac_est_ps | jitter | 1.14 | 1.142 | +0.002 | 0.086 | yes |
| slow | jitter_frac_est_ps | jitter_stretch | 1.14 | 1.142 | +0.002 | 0.036 | yes |

The jitter figures in the table are estimates.

Among the jitter estimate's shares at slow the departure moved most, from 0.329 to 0.337 ps, and the modulator's from 0.616 to 0.621 ps. The tightened runs took 746 core seconds at typical and 862 at slow (wall 747 and 963 s, beside three other simulations, typical on the tree of commit 51ca4fb and slow on that of 4a86673), against 592 and 604 core seconds in the CI run. signoff sim exited 1 at slow because the model's lock-time rows print no figure yet, while the bench itself ended normally. The bench keeps its setting.

The model bench with the pump's and the filter's rows in it (section 8) was checked the same way at slow and typ on the tree of commit fd318c1 (`make converge BENCH=model CORNER=... CI_RUN=...`, against that bench's own runs of section 8 as built, one core each beside four other simulations). Every judged figure moved by less than its allowed move. The largest moves against their allowance were the detector zero's slope (−0.74 ps/V at slow and +0.47 at typ, against 3), the pump's gain linearity (+0.31 and +0.29 points, against 0.5), the zero at vdd/2 (+0.71 and +0.40 ps, against 2.5), the phase margin (−0.16 and 0.00 deg, against 0.48 and 0.61), the filter's margin (−0.07 and −0.06 deg) and the jitter estimate at slow (+0.005 ps, against 0.086 for the jitter row and 0.036 for its stretch goal). The tightened runs took 936 and 857 core seconds.
