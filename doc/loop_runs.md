# Loop runs

This page records every run of the whole loop bench (benches/loop.py), in the order made, with its command and what it printed. The rows of the specification that the transistor loop judges stay in signoff/pending until a transistor run completes and the bench returns to the sign-off configuration.

## 1. Behavioural loop

The behavioural models of this section and the bench's `--behavioural` option were removed once the transistor loop and the settling run replaced them. The runs below were made on the trees named with them.

The loop was first closed on behavioural blocks: the harmonic oscillator of circuits/behavioural/vco_beh.sp, the divider chain and modulator of circuits/behavioural/divider_beh.sv in d_cosim, the behavioural pump and filter, and the transistor PFD (circuits/pfd.sp on kit flip-flops). Command: `python3 -m benches.loop --behavioural bias,tank,divider,pump` (`make loop-behavioural`), typical corner, N = 19.6 in fractional mode, 40 reference cycles. These figures come from behavioural models and are not the specification's transistor rows.

| Run | Change before it | start phase (ps) | start frequency (ppm) | hold frequency (ppm) | hold phase (ps) | count errors | sign errors (judged) | wall time (s) |
|-----|------------------|------------------|-----------------------|----------------------|-----------------|--------------|----------------------|---------------|
| 1 | first run | -98.7 | -6.8 | 1213 | 835 | 0 | 0 (40) | 103 |
| 2 | quantisation about its mean, reference crossing delay | -51.0 | -4.7 | 349 | 12.0 | 0 | 2 (40) | 104 |
| 3 | PFD enabled after the modulator's start-up | -48.5 | -4.7 | 65.0 | 19.0 | 0 | 1 (39) | 105 |
| 4 | one pre-run, divider edges scaled to the corrected rate, start frequency measured in the main run before the loop closes | -48.5 | -10.2 | 61.1 | 19.5 | 0 | 1 (39) | 126 |
| 5 | the transistor loop's method: a pre-run places the reference, no frequency correction, the oscillator pre-warped for trap's phase error at the fixed step | -46.5 | -123.9 | 40.7 | 28.7 | 0 | 0 (39) | 289 |

Run 5 settles about +27 ps rather than zero. The behavioural plan takes the detector's zero as 0 ps, and no bench measures the zero of the transistor PFD with the behavioural pump. Run 4 made doc/plots/lock_beh_typ.png (`python3 -m benches.loop --behavioural bias,tank,divider,pump --plot`). Its vtune shows the fractional ripple of the modulator on C2, about 70 mV peak-to-peak with the five-cycle pattern of N = 19.6, inside the plan's 0.15 V a cycle.

The one wrong-sign cycle of run 3 had a raw error of 10.6 ps and a charge of -1.39 fC. The behavioural plan takes the detector zero as 0 ps, while the transistor PFD and pump bench measures it at 45.7 ps at typical, so a small error of either sign can be judged against the wrong zero. The notes in Loop bench design notes give the cause and fix of each change.

## 2. Transistor loop

Every block as transistors (bias_beta, bias_track, the tank with coil_pi, cap_bank, varactor and amp_detect, div2_quad, the MMD of div23_cell, retime_flop and cml2cmos, out_buffer, pfd, level_up, charge_pump, loop_filter and vtune_monitor), with mash111 in d_cosim driving the MMD through kit buffers. Command: `python3 -m benches.loop --corner typ` (`make loop40`). The tuning preset came from the oscillator with its real loads and bias (band code 14: 4.8714 GHz at 0.8 V and 4.9311 GHz at 1.7 V, 66.3 MHz/V), and the detector zero from the pump bench's sweep (45.67 ps).

| Attempt | Start | Outcome |
|---------|-------|---------|
| 1 | operating point of the whole loop, tank from .ic | no operating point (NaN), with every guess and option tried (Loop bench design notes, section 4) |
| 2 | supplies ramped from zero, core enabled at 500 ns | the tank did not start within 24 ns, because the core's mirror charges slowly |
| 3 | core enabled with the supplies, kick at 400 ns, 4 ps breakpoint source | the pre-run completed in about 10 minutes and measured 4.887 GHz (-2662 ppm) at vtune 1.231 V, at 220 steps a carrier cycle; the run was stopped there because its length made the 40-cycle run far longer than CI allows |
| 4 | as 3 with the breakpoint source removed | the pre-run completed at 36 steps a carrier cycle under gear integration and measured 4.839 GHz (-12432 ppm), an integration error, so the main run was stopped |

| 5 | as 4 with trap integration and trtol 0.3, outside the bench (the pre-run deck of attempt 4 edited by hand) | the power-up alone (380 ns, no kick) took 13 s, and power-up plus 24 ns took 249 s at 39 steps a carrier cycle, measuring 4.878 GHz at vtune 1.231 V. The tank's differential peak was 0.36 V and still growing 30 ns after the kick, against 0.54 V in the vco bench, so the first 40 cycles would see the oscillator's own amplitude and rate settle |

Attempts 1 to 5 never reached the 40 measured cycles. The method then changed, as the Loop bench design notes record in sections 4 and 8 to 11: a power-up session of 3 us with the tank at rest and the reference held low, an oscillating session started from its end state through .ic with trap at a fixed step of 1/(50 f), the tank kicked at 0.2 ns and the preset, MMD and modulator released at 6 ns, and a pre-run that places the reference from the first governed divider edges. The tuning preset is the oscillator bench's, with no correction.

| Attempt | Corner, cycles | Change before it | Outcome |
|---------|----------------|------------------|---------|
| 6 | typ, 40 | the new method, reference placed 50 ps late against the divider edge itself | reached all 40 cycles (run loop_tr_main, 3407 s on one core) |
| 7 | slow and fast, 10 | as 6 | both reached their 10 cycles, then the analysis stopped on a 16-cycle window that a 10-cycle run does not have (mended); the figures below were read from their waveforms |
| 8 | typ, 40; slow and fast, 10 | reference placed 50 ps late against the lock position, the divider edge the detector's zero after the reference | see below |
| 9 | typ, 40 | the pump's replica servo made faster, with more range (Detector, pump, filter and monitor design notes, section 11) | reached all 40 cycles; figures below |
| 10 | typ, 40 | the IP netlist echolock.sp in the decks, the PFD reset through an RC stage, the oscillator core with its base bias at 0.81 vdd and its mirror biased through standby, the filter resized (R1 12 kohm, C1 70 pF, C3 0.1 pF), the divide-by-2 clock AC coupled | reached all 40 cycles; figures below |
| 11 | slow and fast, 10 | as 10 | both reached their 10 cycles; figures below |

Attempt 6 printed the figures below. The start phase error includes the detector's zero of 45.67 ps, because that run placed the reference against the divider edge itself.

| Figure | typ, attempt 6 | Row limit |
|--------|----------------|-----------|
| start_phase_error_ps | -94.90 | |
| start_freq_error_ppm | -9.3 | |
| hold_freq_error_ppm | 426.3 | at most 200, unmet |
| hold_phase_error_ps | 90.25 | at most 50, unmet |
| count_errors (periods) | 0 (43) | 0, met |
| sign_errors (judged) | 1 (39) | 0, unmet |
| moduli_mismatches | 0 | |
| power_mw | 56.06 | at most 75, met |

The loop corrected with the right sign from the first cycle, which the first complete run of the review did not, and the net phase error moved from -94.9 ps to +95.4 ps over the 40 cycles. It did not settle about the pump bench's zero. The pump charge summed over each run of 10 cycles was -434, -283, -87 and +131 fC at mean net errors of about -80, -20, +45 and +88 ps, so the charge in fractional mode balances about 60 ps to the late side of the bench's zero, and the loop was still swinging towards that point at cycle 40. The one wrong-sign cycle (cycle 20) had a raw error 20 ps late of the bench's zero and a charge of -7.9 fC, which is the right sign against the balance point of the run. Loop bench design notes, section 12, gives the cause.

The slow and fast runs of attempt 7 stopped before their count errors were printed, and their waveforms were not kept. Against the pump bench's zero (49.96 ps at slow, 40.05 ps at fast) slow had two wrong-sign cycles (raw errors 37.3 and 43.7 ps with +34.7 and +33.9 fC) and fast had one (77.2 ps with -10.1 fC), as the bench logged them.

Attempt 8 placed the reference against the lock position that the pump bench's zero defines, so its start phase errors are the planted 50 ps. The slow and fast runs of attempt 8 printed the figures below (`make loop10`, run folders not kept). They ran beside a sign-off run, which is in their wall times. charge_zero_ps is the raw error at which a straight line through each cycle's charge against its raw error crosses zero.

| Figure | slow, attempt 8 | fast, attempt 8 |
|--------|-----------------|-----------------|
| start_phase_error_ps | -48.83 | -48.12 |
| start_freq_error_ppm | -26.3 | -67.8 |
| count_errors (periods) | 0 (13) | 0 (13) |
| sign_errors (judged) | 2 (10) | 1 (10) |
| moduli_mismatches | 0 | 0 |
| detector zero from the pump bench (ps) | 49.96 | 40.05 |
| charge_zero_ps | -24.45 | 83.36 |
| power_mw | 44.99 | 70.25 |
| wall_time_s | 2335 | 2512 |

At slow the run's charges balance 74 ps early of the bench's zero, and the net phase error drifted from -48.8 to -57.5 ps over the 10 cycles, towards that balance. The two wrong-sign cycles had raw errors of +1.1 and -1.1 ps, about 49 ps early of the bench's zero, with +19.6 and +10.4 fC. At fast the balance lies 43 ps late of the bench's zero, the error moved from -48.1 to -9.2 ps, and the wrong-sign cycle had a raw error of 83.6 ps with -0.02 fC. Both runs show the cause of section 12 of Loop bench design notes with opposite signs at the two corners.

The typical run of attempt 8 did not finish: it ran beside a sign-off run and three other simulations and reached the 3600 s time-out of the bench's ngspice call. The loop's run now has a time-out of four hours.

Attempt 9 ran the typical loop with the faster servo (`python3 -m benches.loop --corner typ --plot`, run folder not kept, 3829 s beside a sign-off run). The figures were printed; the plot was not made, because the run used the system Python, which has no matplotlib.

| Figure | typ, attempt 9 | Row limit |
|--------|----------------|-----------|
| start_phase_error_ps | -49.24 | |
| start_freq_error_ppm | -9.1 | |
| hold_freq_error_ppm | 7.0 | at most 200, met in this run |
| hold_phase_error_ps | 55.54 | at most 50, unmet |
| count_errors (periods) | 0 (43) | 0, met |
| sign_errors (judged) | 1 (40) | 0, unmet |
| moduli_mismatches | 0 | |
| detector zero from the pump bench (ps) | 45.82 | |
| charge_zero_ps | 70.26 | |
| power_mw | 56.11 | at most 75, met in this run |
| wall_time_s | 3829 | |

The net phase error went from -49.2 ps through zero at cycle 13 to a peak of +61.1 ps at cycle 31 and was +47.7 ps at cycle 40; the mean of the last 8 cycles is 55.5 ps. The run's charges balance 24.4 ps late of the bench's zero, against 60 ps in attempt 6 and against the 15.5 ps that the pump's fractional case gives at typical (Detector, pump, filter and monitor design notes, section 11), so the loop overshot towards a balance point about 24 ps late and was turning back at cycle 40. The one wrong-sign cycle (cycle 15) had a raw error of 55.3 ps, 9.5 ps late of the bench's zero and 15 ps early of the run's balance, with -4.51 fC.

Attempt 10 ran the typical loop on the blocks as mended for the review of the first loop (`python3 -m benches.loop --corner typ --plot` from a clean export of commit 08a4589, run folder not kept, 3403 s wall and 3504 core seconds, beside six other simulations). The pump bench of that export took its detector zero from a line fit, because the zero fell outside its narrow sweep; the pump bench as corrected afterwards gives 64.3 ps at typical, 1.9 ps from the 66.18 ps this run used, so the hold phase against the corrected zero is about 32.8 ps. doc/plots/lock_tr_typ.png is this run's lock transient.

| Figure | typ, attempt 10 | Row limit |
|--------|-----------------|-----------|
| start_phase_error_ps | -50.34 | |
| start_freq_error_ppm | 56.7 | |
| hold_freq_error_ppm | 9.6 | at most 200, met in this run |
| hold_phase_error_ps | 30.91 | at most 50, met in this run |
| count_errors (periods) | 0 (43) | 0, met |
| sign_errors (judged) | 4 (40) | 0, unmet |
| moduli_mismatches | 0 | |
| detector zero from the pump bench (ps) | 66.18 | |
| charge_zero_ps | 81.36 | |
| power_mw | 56.54 | at most 75, met in this run |
| wall_time_s | 3403 | |

The net phase error rose from -50.3 ps through zero at cycle 17 to a peak of +35.9 ps at cycle 33 and was +23.3 ps at cycle 39, so the overshoot fell from 61 ps (attempt 9) to 36 ps and the run's charges balance 15 ps late of the bench's zero, against 24 ps in attempt 9. The pump's fractional case gives 4.6 ps for the same offset on the new reset path (Detector, pump, filter and monitor design notes), so most of the remaining 15 ps is not the pump's response to the modulator's pattern. Three of the four wrong-sign cycles (cycles 3, 8 and 13) fall five cycles apart, the period of the modulator's pattern at N = 19.6, with raw errors of 100.6, 111.9 and 130.6 ps (34 to 64 ps late of the zero) and charges of -3.4, -9.9 and -9.1 fC. The fourth (cycle 20) had 77.0 ps and -4.35 fC, between the bench's zero and the run's balance. A cycle that delivers down charge while the divider is 34 to 64 ps late points at charge left on the pump's nodes by the cycle before at that place in the pattern, which the pump bench's independent points cannot show; its cause is not found yet.

Attempt 11 ran 10 cycles at slow and fast on the same tree as attempt 10 (`python3 -m benches.loop --corner slow` and `--corner fast` from a clean export of commit 6396639, run folders not kept). Both ran beside two sign-off runs, which is in their wall times.

| Figure | slow, attempt 11 | fast, attempt 11 |
|--------|------------------|------------------|
| start_phase_error_ps | -49.08 | -49.25 |
| start_freq_error_ppm | 14.2 | -8.8 |
| count_errors (periods) | 0 (13) | 0 (13) |
| sign_errors (judged) | 2 (10) | 2 (10) |
| moduli_mismatches | 0 | 0 |
| detector zero from the pump bench (ps) | 92.70 | 45.23 |
| charge_zero_ps | 117.61 | 87.52 |
| power_mw | 45.34 | 70.80 |
| wall_time_s | 4226 | 4762 |

The net error moved from -49.1 to -32.8 ps at slow and from -49.3 to -22.8 ps at fast over the 10 cycles, with the right sign, against -57.5 and -9.2 ps in attempt 8. The 10-cycle runs are too short for the hold rows, which are judged at typical over 40 cycles. At both corners the wrong-sign cycles are cycles 3 and 8: slow had raw errors of 128.8 and 143.1 ps (36 to 50 ps late of the zero) with -58.1 and -66.7 fC, and fast 83.7 and 101.4 ps with -10.4 and -16.0 fC. With cycles 3, 8 and 13 of attempt 10, every wrong-sign cycle but one falls at the same place in the modulator's five-cycle pattern at all three corners, and the charge there has about the size that the measured error gives, with the opposite sign. That points at the edge the PFD acts on at that place in the pattern differing from the divider edge the bench measures at half of vddl (a runt or a second crossing of div_clk, for example), rather than at the pump. The loop decks save no PFD node, so the next run must probe the PFD's up and dn and div_clk at full resolution around cycles 3 and 8.

Two runs joined by initial conditions on every node with `uic` do not work, because the kit HBT's internal nodes start at 0 V and the first time point fails. Without `uic`, the operating point from .ic on every node except the coil, tank, core and tap nodes converges with gmin stepping, which is what attempts 6 to 8 use.

The 40-cycle typical run takes about 57 minutes on one core of this machine, about 91,000 fixed steps at 20 to 38 ms a step depending on the load, and a 10-cycle run at slow or fast took 30 to 40 minutes beside other runs. That is longer than the 30 minutes that CI allows one bench, so the loop runs are the make targets `loop40` (typical, 40 cycles) and `loop10` (slow and fast, 10 cycles) and are recorded here, and their rows stay in signoff/pending.

## 3. Run time

Two ways to shorten the transistor run were tried at typical with 10 cycles, from the same tree (commit 0167180, `python3 -m benches.loop --corner typ --cycles 10` with each change, run folders not kept, both beside five to seven other simulations).

Table 3 compares the run at 25 steps a carrier cycle with the run at 50.

| Figure | 50 steps | 25 steps |
|--------|----------|----------|
| start_freq_error_ppm | 56.7 | 1474.5 |
| start_phase_error_ps | -50.34 | -77.71 |
| count_errors (periods) | 0 (13) | 0 (13) |
| sign_errors (judged) | 2 (10) | 0 (10) |
| wall_time_s | 1901 | 1621 |
| core_time_s | 2011 | 1707 |

Halving the steps saved only 15%, because the coarser step needs more Newton iterations a step and the power-up, the pre-run's operating point and the pump's zero sweep do not shrink. The oscillator ran 1474 ppm away from the preset taken at the same step, so the loop started far from lock and its sign and hold figures are not comparable. The loop stays at 50 steps.

In the 50-step run the power-up ended 2.2 minutes after the start, the pre-run took 7.3 minutes (its operating point from .ic and 35 ns of oscillation) and the run session 21.8 minutes for 128 ns, of which the first 40 ns repeat the pre-run. Placing the reference inside the run session, with ngspice's `stop when`, `alter` of the reference and PFD enable sources and `resume`, would save the pre-run. It works on small decks, but in the loop deck the first step after `resume` fails with a time step too small at xip.xmmd.xcell0.rst_b, with or without an `alter` (decks stopped at 10 ns and resumed to 14 ns, not kept). The cause is not known, so the loop keeps its separate pre-run.

A 40-cycle typical run therefore still takes about an hour on one core beside other work, and a 10-cycle run about half an hour, against the 30 minutes that CI aims at in all.

## 4. Cause of the wrong-sign cycles

The pump current of attempt 10 (its run loop_tr_main) was integrated in 0.5 ns slices of each reference cycle. Every cycle carries two large pulses of opposite sign, about +50 to +200 fC 0.5 to 1.0 ns after the reference edge and about -65 to -90 fC 2.5 to 3.0 ns after it, whatever the phase error. They are the turn-on and turn-off of the steering switches. The up switch's gate (y_b of level_up, one inverter after the driver) leads the down switch's gate (y, two inverters) by about 200 ps at both edges, so either source alone drives the output for about that time (pump bench deck at zero offset, `python3 -m benches.pump --corner typ`, run folder not kept). PFD up and down rise about 0.35 ns after their edges and reset at about 1.6 ns, and the shifters stretch the pulse at the pump to about 1.7 ns, because their falling edge takes 1.1 ns against 0.6 ns for the rising one.

The net charge of a cycle is the small difference of those pulses and of the phase error's own charge, and it depends on the cycle's history. Under the settled modulator's pattern (pump.fractional_deck, 40 cycles at offsets of -60, 0 and +60 ps, run folder not kept), the charge against the error has a line-fit residual of 14.1 fC rms and 34.9 fC at most, and the same place in the five-cycle pattern gave -0.4 fC early in the run and -16 to -23 fC later. With a constant error of +190 ps the charge a cycle went from 42 to 98 fC and back to 38 fC over 40 cycles while the output rose 140 mV and fell again (run folder not kept). The replica servo's node followed the output about 10 cycles late, and the idle buffer 5 to 10 cycles late. At the pump's 0.4 fC/ps a residual of 14 fC is about 35 ps of phase, which is the 34 to 64 ps by which the wrong-sign cycles lay late of the detector's zero. A transmission-gate splitter in level_up that brought the switch skew within 2 to 30 ps at every corner left the residual at 15.1 fC, so the skew is not the main cause. The pump's output-voltage dependence with its slow tracking is. A cascoded pump that cuts the departure to 10 to 20 ps is recorded in Detector, pump, filter and monitor design notes, section 17, and is not in the tree yet.

Once the oscillator bench read its frequencies through the trapezoidal warp at 30 steps a cycle, the loop's preset aims at the tank frequency that trap shows as the target at the loop's own 50 steps. A 10-cycle typical run on that tree (commit 53152e6, `python3 -m benches.loop --corner typ --cycles 10`, run folder not kept, beside other simulations) started 95.3 ppm from the target against 56.7 ppm in the 50-step run of Table 3, with a start phase of -51.07 ps, no count error in 13 periods, 2 wrong-sign cycles of 10 (cycles 3 and 8 again, at 99.0 and 108.9 ps raw), 56.55 mW, 1541 s of wall time and 1620 core seconds.

## 5. Attempt 12: the cascoded pump in the loop

Attempt 12 ran the typical loop for 10 cycles on the tree with the cascoded pump of Detector, pump, filter and monitor design notes, section 17, and the loop's charge window from 2 ns before each edge (`python3 -m benches.loop --corner typ --cycles 10` from a clean export of commit 621b8a8, run folder not kept, beside a sign-off run). That pump is not in the tree now. Table 4 compares it with the 10-cycle run on the pump in the tree (the run of commit 53152e6 above).

| Figure | pump in the tree (commit 53152e6) | cascoded pump (attempt 12) |
|--------|-----------------------------------|----------------------------|
| start_phase_error_ps | -51.07 | -50.77 |
| start_freq_error_ppm | 95.3 | 83.0 |
| count_errors (periods) | 0 (13) | 0 (13) |
| sign_errors (judged) | 2 (10) | 0 (10) |
| detector zero from the pump bench (ps) | 66.18 | 60.67 |
| charge_zero_ps | 91.26 | 77.69 |
| power_mw | 56.55 | 56.54 |
| wall_time_s, core_time_s | 1541, 1620 | 2830, 1978 |

The cycles 3 and 8 that had the wrong sign on every earlier run now have the right sign. Ten cycles are too few for the hold rows, which are judged at typical over 40 cycles.

The behavioural plan's pre-warp of the harmonic oscillator now uses the same trapezoidal warp function as the oscillator bench, tan(πfh)/(πh), in place of its own (πfh)/atan(πfh), which differed by about 4 ppm at 50 steps. The behavioural typical run afterwards (`python3 -m benches.loop --corner typ --behavioural bias,tank,divider,pump`, run folder not kept) gave a start frequency error of -119.7 ppm against -124.1 ppm before the change. The other figures were a hold frequency error of 43.4 ppm, a hold phase error of 27.19 ps, no count errors and 1 wrong-sign cycle. These are behavioural figures, not the transistor rows.

## 6. Attempt 13: the cascoded pump with its keepers at every corner

Attempt 13 ran the loop for 10 cycles at each corner on the pump of Detector, pump, filter and monitor design notes, sections 23 to 26 (`python3 -m benches.loop --corner CORNER --cycles 10` on the tree of commit 3e6e5ab, three corners side by side with other simulations, run folders outside the tree, not kept). The run is the existing method, with its planted step of about 50 ps and its pre-run, not the ten cycles started in lock on which the typical hold rows are now judged. The detector zero came from the pump's stepped sweep from early to late, which reads 1 to 2.5 ps early (Detector, pump, filter and monitor design notes, section 24).

Table 5 lists the figures of attempt 13.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| start_phase_error_ps | −35.42 | −45.56 | −29.46 |
| start_freq_error_ppm | −708.9 | −162.7 | −1006.8 |
| hold_freq_error_ppm (last 8 cycles) | 932.9 | 490.1 | 1125.3 |
| hold_phase_error_ps | 4.41 | 28.54 | 21.68 |
| count_errors (periods) | 0 (13) | 0 (13) | 0 (13) |
| sign_errors (judged) | 0 (9) | 0 (10) | 0 (10) |
| detector zero (ps) | 56.52 | 86.72 | 39.32 |
| charge_zero_ps | 82.66 | 127.92 | 40.41 |
| power_mw | 56.54 | 45.34 | 70.78 |
| wall_time_s, core_time_s | 901, 971 | 906, 968 | 1097, 1187 |

No cycle had the wrong sign at any corner, against 2 in 10 at slow and at fast on the pump before the cascodes (attempt 11), and no divider period was miscounted.

The start frequency errors are 700 to 1000 ppm larger than in attempt 12 (+83 ppm at typical), and that is not the pump. A bench run by hand now puts the sign-off's reltol of 1e-4 in its decks, as signoff always has. The oscillator decks from which the loop takes its preset then take about 37 steps a cycle instead of the 30 that their frequency is unwarped for, because the step control shortens the step below its maximum. The band 14 deck of this run read 4.895725 GHz at reltol 1e-4 and 4.891621 GHz at 1e-3 (839 ppm apart), while the loop's own decks set reltol 1e-3. The preset therefore aims at the wrong tank, and the same skew is in the oscillator bench's figures under every sign-off run (Tank design notes, section 8).

## 7. Ten cycles started in lock

The transistor run now starts in lock with no planted step, and its reference is placed inside the run session. A placer in d_cosim (circuits/behavioural/ref_place.sv, in one Icarus image with the modulator, circuits/behavioural/loop_cosim.sv) sends one probe pulse through the reference's dac_bridge and 50 Ω source to time its path to the PFD pin, reads the first two governed divider edges, and starts the reference at the lock position from them with 100 ps edges. It enables the PFD half a reference period before the closing edge, and raises a done flag after the cycles asked for, on which the transient stops. The preset comes from three oscillator points at 0.8 V, vdd/2 and vdd − 0.8 V with the blocks' loads and bias_track, through a quadratic. The detector zero is measured by the pump's sweep with its output at that preset, since it moves by about −100 ps/V with the output's level (71.53 ps at 1.1107 V against 58.22 ps at 1.25 V at typical).

Attempt 14 was the first typical run of this method (`python3 -m benches.loop --corner typ --no-settle`, run folder not kept), with the zero at vdd/2. Its stop condition read a vector that the save list left out, so the run went to its time bound and the figures were read afterwards from its waves with the bench's own analysis. It placed the first cycle 1.72 ps from lock and printed 225.1 ppm, 13.43 ps, no count error and 1 wrong-sign cycle in 9 judged. The loop's own balance (the zero of a line through charge against raw error over the ten cycles) lay at 85.90 ps, 27.7 ps late of the zero it was placed from.

Attempt 15 is the same bench with the zero measured at the preset (`python3 -m benches.loop --corner CORNER --no-settle`, on the tree of this section, one run a corner side by side with other simulations, run folders not kept). Table 6 lists its figures.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| band code, preset vtune (V) | 13, 1.111 | 6, 1.116 | 22, 1.145 |
| detector zero at the preset (ps) | 71.53 | 95.44 | 55.56 |
| start_phase_error_ps | 1.733 | 2.279 | 1.354 |
| start_freq_error_ppm | −61.73 | −120.7 | −16.45 |
| hold_freq_error_ppm (last 8 cycles) | 164.1 | 210.9 | 150.0 |
| hold_phase_error_ps (last 4 cycles) | 10.45 | 12.43 | 9.82 |
| count_errors (periods) | 0 (13) | 0 (13) | 0 (13) |
| sign_errors (judged) | 1 (9) | 1 (9) | 1 (9) |
| charge_zero_ps | 85.85 | 118.9 | 71.38 |
| power_mw | 56.53 | 45.33 | 70.77 |
| wall_time_s, core_time_s | 647, 646 | 650, 647 | 782, 780 |

At typical the hold rows are met (164.1 ppm against 200, 10.45 ps against 50), power is 56.53 mW against 75, and no divider period was miscounted at any corner. Every corner has one wrong-sign cycle, always cycle 5, where the modulator's pattern puts the raw error 5 to 8 ps late of the zero (77.7, 103.6 and 60.6 ps) and the pump delivered −2.5 to −4.4 fC. Cycle 0 has the same place in the pattern and lies within the 5 ps that are not judged. The loop balances 14 to 23 ps late of the detector zero measured at its own level, so errors between the two have the wrong sign. About 5 ps of it is the modulator's pattern, which the pump bench's fractional case puts late of the static zero (frac_line_zero_ps against zero_offset_ps, Detector, pump, filter and monitor design notes, section 25). The rest is not explained yet. The net phase drifts late by about 1.2 ps a cycle over the ten cycles, which is the hold frequency error, as the loop moves towards that balance.

lock_correction has now been missed on attempts 10, 11, 14 and 15 and met on attempt 13, which carried a planted step, so it stays in signoff/pending with its best figure of this method, 1 wrong-sign cycle in 9 at every corner.

## 8. Attempt 16: forty cycles started in lock

`make loop40` was run once on the tree of section 7 (`python3 -m benches.loop --corner typ --cycles 40 --no-settle --plot`, run folder not kept, beside the settling runs). It took 1339 s wall and 1334 core seconds, against about an hour for the earlier method with its pre-run. It placed the first cycle 1.73 ps from lock, counted no divider error in 43 periods, and drew 56.49 mW. Its last 8 cycles held 26.24 ppm and its last 4 cycles 32.61 ps net of the quantisation from the 71.53 ps zero. One cycle of 39 judged had the wrong sign, cycle 5 as in the 10-cycle runs, and none after it. The net phase rose from 1.7 ps to about 31 ps over the first 30 cycles and stayed there within 3 ps, and the line through charge against raw error crossed zero at 85.56 ps. The lock transient in doc/plots/lock_tr_typ.png is this run.

## 9. Settling run

The settling run of Loop bench design notes, section 16, was run at each corner on the band that the transistor run's preset chooses (`python3 -m benches.settle --corner CORNER --code CODE`, with `--plot` at typical, on the tree of this section, the three corners side by side, run folders not kept). Each fits its oscillator, measures the detector zero at its preset, and runs 256 reference cycles after the loop closes. Table 7 lists the figures.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| band code, preset vtune (V) | 13, 1.011 | 6, 1.023 | 22, 1.035 |
| K_vco at the preset (MHz/V) | 66.06 | 68.73 | 69.18 |
| lagging share, time constant (ns) | 0.1296, 95.42 | 0.1212, 135.5 | 0.1411, 82.53 |
| detector zero at the preset (ps) | 81.68 | 104.5 | 65.62 |
| settle_start_phase_error_ps | −50.14 | −50.62 | −49.85 |
| settle_freq_error_ppm (last 128 cycles) | 2.525 | 1.069 | 1.915 |
| settle_phase_error_ps (last 16 cycles) | 3.748 | 3.994 | 7.616 |
| settle_time_us | 0.596 | 0.204 | 0.436 |
| largest divider edge departure (ps) | 0.616 | 0.745 | 0.230 |
| wall_time_s, core_time_s | 536, 535 | 480, 479 | 608, 606 |

Both settled rows are met at every corner. At typical the phase error rose from −50 ps through zero at about 0.2 us, overshot by about 12 ps at 0.45 us and settled within 5 ps of the zero by 1.3 us (doc/plots/lock_settle_typ.png). The windows hold from 0.2 to 0.6 us after the loop closes, and the phase settles 4 to 8 ps late of the detector zero, as the transistor runs also balance late of it (section 7). The run itself took 6 to 7 minutes of each total, the fit and the zero about 3.

Before these runs, a typical run with the reference placed 100 ps late of lock by a half-edge slip in the placement (`python3 -m benches.settle --corner typ` on an earlier tree, run folder not kept) printed 5.26 ppm, 7.36 ps and 0.596 us, and the first runs on d_cosim lost a reference edge (Loop bench design notes, section 16).

## 10. Attempt 17: started at the expected balance, the two runs side by side

Attempt 17 ran the loop bench once at typical as the sign-off runs it (`python3 -m benches.loop --corner typ` on the tree of commit 44afbb5, run folders not kept), with the matched switch drive and the shorter PFD reset in the tree (Detector, pump, filter and monitor design notes, sections 27 and 32). The ten cycles started at the detector zero plus the pump's lean (Loop bench design notes, section 17), the settling run drove the PFD's div pin through cml2cmos (section 18), and the two runs ran side by side as two processes (section 19), beside four to six other simulations of the machine. Table 8 lists the figures.

| Figure | Value |
|--------|-------|
| band code, preset vtune (V), K_vco (MHz/V) | 13, 1.111, 67.46 |
| detector_zero_ps at the preset | 60.85 |
| pump_lean_ps | 3.686 |
| charge_zero_ps | 61.55 |
| balance_ps (balance_raw_ps) | −2.987 (0.700) |
| start_phase_error_ps | 5.416 |
| start_freq_error_ppm | −61.66 |
| hold_freq_error_ppm (last 8 cycles) | 114.2 |
| hold_phase_error_ps (last 4 cycles) | 12.40 |
| count_errors (periods) | 0 (13) |
| sign_errors (judged) | 0 (10) |
| power_mw | 57.0 |
| settling run: detector zero at 1.011 V (ps) | 71.04 |
| settle_start_phase_error_ps | −49.87 |
| settle_freq_error_ppm (last 128 cycles) | 3.202 |
| settle_phase_error_ps (last 16 cycles) | 4.276 |
| settle_time_us | 0.476 |
| largest divider edge departure in the settling run (ps) | 0.253 |
| transistor_wall_s, transistor_core_s | 1678, 1675 |
| settle_wall_s, settle_core_s | 1585, 1584 |
| wall_time_s, core_time_s | 1678, 3260 |

The loop balanced 2.99 ps early of the zero plus the lean, and 0.70 ps late of the zero alone. No cycle had the wrong sign, against one in nine at every corner in attempt 15. The net phase still rose, from 5.4 ps to 12 to 14 ps over the ten cycles, because the oscillator started 61.7 ppm slow of the target (about 0.5 ps a reference cycle) and the loop had not yet taken that up. The hold rows, the power row and both settled rows are met.

The two runs took about the same time, so the bench's wall time is its longer run's, about half its core time. Each run took two to three times its time in attempts 15 and 9 (647 and 536 s). The transistor run spent 1.4 minutes on its power-up, 9.5 on the zero and the lean (the pump's fractional case alone 4.6) and 16.4 on its run session. The settling run spent 18.5 minutes on its 256 cycles through the converter, against 6 to 7 minutes with the kit buffer. The rest is the machine's load: both runs were timed beside other engineers' simulations.

A settling run at typical made earlier with the converter (`python3 -m benches.settle --corner typ --code 13`, run folder not kept) settled 16.5 ps early of its 92.91 ps zero, so no window held. The level shifters were replaced in the tree while its zero was swept, so the zero and the run did not see the same drive, and the run is no figure of either design.

## 11. Run time: the zero and the lean from shorter pump decks

The loop bench now takes the transistor run's detector zero and lean, and the settling run's zero, from the leading cycles of the pump bench's held sweep and fractional case (Loop bench design notes, section 21). Its decks are otherwise those of attempt 17. The bench was run once at typical and once at fast (`python3 -m benches.loop --corner typ` and `--corner fast`, on the tree of commit 5bbd9ca with attempt 17's circuits, the two corners side by side, four to five other simulations on the machine, run folders not kept). Table 9 lists the figures against attempt 17.

| Figure | attempt 17, typ | typ | fast |
|--------|-----------------|-----|------|
| band code, preset vtune (V), K_vco (MHz/V) | 13, 1.111, 67.46 | 13, 1.111, 67.46 | 22, 1.145, 66.24 |
| detector_zero_ps at the preset | 60.85 | 60.85 | 66.18 |
| pump_lean_ps | 3.686 | 3.686 | 3.582 |
| charge_zero_ps | 61.55 | 61.55 | 67.57 |
| balance_ps (balance_raw_ps) | −2.987 (0.700) | −2.986 (0.700) | −2.193 (1.389) |
| start_phase_error_ps | 5.416 | 5.416 | 4.951 |
| start_freq_error_ppm | −61.66 | −61.66 | −16.37 |
| hold_freq_error_ppm (last 8 cycles) | 114.2 | 114.2 | 77.24 |
| hold_phase_error_ps (last 4 cycles) | 12.40 | 12.40 | 10.24 |
| count_errors (periods) | 0 (13) | 0 (13) | 0 (13) |
| sign_errors (judged) | 0 (10) | 0 (10) | 0 (9) |
| power_mw | 57.0 | 57.0 | 71.35 |
| settling run: detector zero at its preset (ps) | 71.04 at 1.011 V | 71.04 at 1.011 V | 76.75 at 1.035 V |
| settle_start_phase_error_ps | −49.87 | −49.87 | −49.92 |
| settle_freq_error_ppm (last 128 cycles) | 3.202 | 3.202 | 2.004 |
| settle_phase_error_ps (last 16 cycles) | 4.276 | 4.276 | 2.467 |
| settle_time_us | 0.476 | 0.476 | 0.172 |
| zero and lean decks, wall (s) | 572 | 411 | 442 |
| settling run's zero decks, wall (s) | 288 | 240 | 228 |
| run session, wall (s) | 983 | 1272 | 1536 |
| settling run's 256 cycles, wall (s) | 1113 | 1344 | 1358 |
| transistor_wall_s, transistor_core_s | 1678, 1675 | 1792, 1785 | 2114, 2107 |
| settle_wall_s, settle_core_s | 1585, 1584 | 1760, 1756 | 1859, 1853 |
| wall_time_s, core_time_s | 1678, 3260 | 1800, 3542 | 2114, 3961 |

At typical every figure is attempt 17's. The zero is the same to 1e-14 ps, the lean moved by 0.0004 ps, and the settling run, whose zero and placement did not change, printed exactly its figures. The leading decks cut the zero and the lean from 572 to 411 s of wall time and the settling run's zero from 288 to 240 s. The bench as a whole still took longer than attempt 17, because the decks that did not change ran 21 to 29% slower on the more loaded machine (the run session 1272 s against 983 s, the settling run 1344 s against 1113 s). At equal load the change saves about 210 core seconds in the transistor run and about 110 in the settling run, a tenth of the bench, so the bench stays well above the 30 core-minutes and 18 minutes of wall time that CI gives it.

At fast the hold rows, the power row and both settled rows are met, no divider period was miscounted and no judged cycle had the wrong sign. The fast run was the slower of the two, with a run session of 1536 s. The pump's circuit changed after commit 5bbd9ca (the idle steering switches' drive), and the bench has not been run on it.

## 12. Slow corner on the idle switches' new drive

The loop bench was run once at slow on the pump whose idle switches take the other output of their own shifter (`python3 -m benches.loop --corner slow` on the tree of commit cc4825c, beside five to seven other simulations, run folders not kept). Table 10 lists its figures. The detector zero at the preset fell from the 60 to 70 ps of attempt 17 to 7.14 ps, the loop balanced 0.02 ps early of the zero plus the lean, and no cycle had the wrong sign.

| Figure | slow |
|--------|------|
| band code, preset vtune (V), K_vco (MHz/V) | 6, 1.116, 67.48 |
| detector_zero_ps at the preset | 7.142 |
| pump_lean_ps | −0.251 |
| charge_zero_ps | 6.871 |
| balance_ps (balance_raw_ps) | −0.021 (−0.272) |
| start_phase_error_ps | 2.048 |
| start_freq_error_ppm | −121.2 |
| hold_freq_error_ppm (last 8 cycles) | 174.3 |
| hold_phase_error_ps (last 4 cycles) | 11.63 |
| count_errors (periods) | 0 (13) |
| sign_errors (judged) | 0 (9) |
| power_mw | 45.63 |
| settling run: detector zero at its preset (ps) | 8.272 at 1.023 V |
| settle_start_phase_error_ps | −49.98 |
| settle_freq_error_ppm (last 128 cycles) | 1.608 |
| settle_phase_error_ps (last 16 cycles) | 0.639 |
| settle_time_us | 0.188 |
| transistor_wall_s, transistor_core_s | 1689, 1681 |
| settle_wall_s, settle_core_s | 1574, 1569 |
| wall_time_s, core_time_s | 1689, 3251 |

With attempt 17 at typical and the run of section 11 at fast, both on the earlier idle-switch drive, every corner has now run the ten cycles with no wrong-sign cycle and a balance within 3 ps of the zero plus the lean.

## 13. Attempt 18: forty cycles on the idle switches' new drive

Attempt 18 is `make loop40` on the tree of commit 41b3843, the pump with the matched drive and its idle switches on the shifters' other outputs, beside five to seven other simulations. The run itself took 65 minutes of wall time and 64.5 core-minutes. The target then stopped in its plot, because the Python it ran under had no matplotlib, before it printed its figures. Its finished run folders were read again by the bench's own analysis through a wrapper that returns a run's folder when the deck written is identical to the one that ran there, so no deck was run twice (the wrapper and the run folders were not kept). Table 11 lists the figures beside those of attempt 16 on the earlier pump.

| Figure | attempt 16 | attempt 18 |
|--------|------------|------------|
| detector_zero_ps at the preset | 71.53 | 10.39 |
| pump_lean_ps | not measured | −0.456 |
| charge_zero_ps | | 8.100 |
| balance_ps (balance_raw_ps) | | −1.829 (−2.285) |
| start_phase_error_ps | | 1.271 |
| start_freq_error_ppm | | −61.77 |
| hold_freq_error_ppm (last 8 cycles) | 26.24 | 1.294 |
| hold_phase_error_ps (last 4 cycles) | 32.61 | 14.81 |
| count_errors (periods) | 0 | 0 (43) |
| sign_errors (judged) | 1 (39) | 0 (39) |
| power_mw | 56.49 | 56.87 |

The net phase rose from 1.3 ps to about 14 ps over the first 20 cycles while the loop took up the oscillator's start 61.8 ppm slow of the target, and then held between 13 and 17 ps, with the mean frequency of the last 8 cycles within 1.3 ppm. No cycle in 39 had the wrong sign. doc/plots/lock_tr_typ.png is this run's plot.

## 14. Attempt 19: forty cycles with C2 at 2.2 pF

Attempt 19 is the command of `make loop40` (`python3 -m benches.loop --corner typ --cycles 40 --no-settle --plot`) on the tree of commit 38ea03d without the loop model's files, with C2 at 2.2 pF (Detector, pump, filter and monitor design notes, section 41), beside two to three other simulations. It took 46 minutes of wall time and 2757 core seconds (run folder not kept). Table 12 lists its figures beside those of attempt 18.

| Figure | attempt 18 | attempt 19 |
|--------|------------|------------|
| detector_zero_ps at the preset | 10.39 | 10.36 |
| pump_lean_ps | −0.456 | −0.714 |
| charge_zero_ps | 8.100 | 8.159 |
| balance_ps (balance_raw_ps) | −1.829 (−2.285) | −1.492 (−2.205) |
| start_phase_error_ps | 1.271 | 1.000 |
| start_freq_error_ppm | −61.77 | −61.42 |
| hold_freq_error_ppm (last 8 cycles) | 1.294 | 0.423 |
| hold_phase_error_ps (last 4 cycles) | 14.81 | 14.97 |
| count_errors (periods) | 0 (43) | 0 (43) |
| sign_errors (judged) | 0 (39) | 0 (39) |
| power_mw | 56.87 | 56.87 |

The larger C2 left the forty-cycle figures within a fraction of a ppm and ps of attempt 18, with no wrong-sign cycle in 39. doc/plots/lock_tr_typ.png is now this run's plot.

## 15. The settling run converged, and the model's comparison on its plant

The settling run now runs at reltol 1e-4/3 with a 25 ps longest step and a 10 ps comb (Loop bench design notes, section 26), and the loop bench holds the model against it on the run's own plant (Loop model design notes, section 5). `python3 -m benches.loop --corner CORNER --agreement`, which runs the band preset, the settling run and the comparison without the transistor run, was run at the three corners side by side on the tree of commit a0df1c3 (run folders not kept). Table 13 lists what each printed.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| band code, preset (V) | 13, 1.0111 | 6, 1.0234 | 22, 1.0354 |
| settle_start_phase_error_ps | −49.93 | −49.93 | −49.91 |
| settle_detector_zero_ps | 10.89 | 8.09 | 13.07 |
| settle_freq_error_ppm (last 128 cycles) | 2.693 | 1.987 | 3.222 |
| settle_phase_error_ps (last 16 cycles) | 1.221 | 1.212 | 3.580 |
| settle_time_us | 0.180 | 0.188 | 0.180 |
| model_error_pct | 5.788 | 5.641 | 6.630 |
| model_zero_hold_pct | 3.167 | 2.719 | 3.657 |
| settling run, core seconds | 1867 | 1809 | 1908 |
| comparison, core seconds | 5 | 5 | 4 |

doc/plots/lock_settle_typ.png and doc/plots/model_agreement_typ.png are the typical run's plots, which `make run` writes from its loop bench at typical (or `python3 -m benches.loop --corner typ --agreement --plot` by hand).
