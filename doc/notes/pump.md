# Detector, pump, filter and monitor design notes

These notes record what failed while pfd, level_up, charge_pump, loop_filter and vtune_monitor were designed, why it failed and what was changed. The run named in each section is a named run of its bench, and its run folder was not kept.

## 1. Operating point of the detector failed

The first transient of the PFD with both level shifters and the pump stopped at the operating point after gmin and source stepping (pump_try at typical). The run converged with the pump and filter removed but still failed with only the PFD and the shifters, so the kit flip-flops and the shifter latches were the cause. A `.nodeset` on the flop outputs, the pump inputs and both latch nodes is now part of `pump_lines`, and the operating point converges at every corner. No convergence option was added.

## 2. Level shifter swallowed the complement output

The first level_up took y and y_b from opposite latch nodes through three inverters each. At the slow corner y rose 1.0 ns and y_b fell 1.45 ns after the input, so y_b never fell inside a 0.8 ns PFD pulse and only half of each steering gate turned on (pump_slow_fine_20). The pump slope near zero was 27% of I_cp. Both outputs are now taken from the latch node whose falling edge is fast, and current limiters with a 1.2 V gate swing were added to the latch pull-ups.

## 3. Transmission-gate steering shared charge with the output

The steering switches were first transmission gates, because neither device alone keeps its overdrive over 0.5 V to vdd − 0.5 V. At mid range both halves are weak and dropped 0.27 V at 0.44 mA, and the 180 to 300 ps skew between y and y_b left pd connected only through a PMOS with 0.95 V of gate drive as a pulse started. pd dipped by 0.2 V and then drew about 60 fC back from the output, so the net charge at zero phase was −124 fC and the zero lay near +290 ps (pump_slow_fine_*). The switches are now a PMOS pair on the up side and an NMOS pair on the down side. A switch that loses its overdrive runs as a cascode where its source has headroom to spare. Each idle switch is driven from its output switch through a local inverter, so the output switch always closes first. The zero moved to +67 ps at slow.

## 4. Servo followed the ripple inside a cycle

With the servo pairs on the output node itself, the low impedance of the vbp diode passed the 80 mV step on C2 during a pulse straight to the up sources. The up current during a one-sided pulse fell to about 330 µA (one_slow). The servo now sees the output through a 100 kΩ and 1 pF low-pass, vbp and vbn carry 5 pF and 10 pF, and the replica was cut to an eighth so the servo stays stable with the heavier vbp node.

## 5. Short down sources broke the static match

The down sources were shortened from 2 µm to 1 µm to lighten pd. Their output conductance then needed more correction than the 2.5 µA servo tails can give, the replica node settled 50 mV above the output and the static mismatch at slow rose from 1.4% to 6.7% (cpdc_slow_up and cpdc_slow_dn). The 2 µm sources were restored.

## 6. Monitor showed no hysteresis

The comparators first had cross-coupled loads at 0.6 and then 0.9 of the diode loads. A ratio below one gives no hysteresis, and the 7 mV measured came only from the comparator delay on the ramp (monitor_typ). The ratio is now 1.5, which gives about 50 mV at typical.

## 7. One-sided pulses delivered too little charge

At typical the slope between ±500 ps was 300 µA against 405 µA through zero (pump_typ_wide_*). During a one-sided pulse the idle node carries only the other source, falls by about 44 mV on 5 pF, and pd follows it. When the second source then switches to the output, pd and the 1320 µm of boost source drains on it recharge from the output. The boost sources now reach pu and pd through switches that are open outside boost, and the idle capacitor was raised to 10 pF. The wide slope rose to 381 µA, but the slope through zero rose to 541 µA (pump_typ_gtest_*).

## 8. Operating point failed at fast with the boost switches

With the boost switches open, pu_x and pd_x had no DC path, and the operating point at the fast corner failed in gmin and source stepping (one_fast). A 1 µm clamp now holds each of them at its rail outside boost.

## 9. Open items

The pump slope through zero is 622 µA at slow and 498 µA at typical, against 446 µA of static current, while the slope between ±500 ps stays below it, so the gain error is 37% at slow, 31% at typical and 23% at fast against the 5% allowed. No flat step was found at any corner. The level shifter and pump need 1.29 ns at slow from a PFD edge to 90% of the down current, so the PFD pulse of 0.78 ns is 0.58 ns short of that time plus 100 ps.

## 10. Up current sags under pulsing

The loop found that its pump balances away from the bench's zero (Loop bench design notes, section 12), so the pump was started as the loop starts it: supplies ramped from zero, bias_beta and bias_track as in the loop, the pump enabled from the start and the PFD pulsing from the first reference cycle with the reference 500 ps ahead (`python3 -m benches.pump --startup`, run pump_typ_startup at typical). The up and down currents are read in every cycle, the up current alone while only up is on and the difference in the reset overlap, each as the mean over the middle fifth of its interval. Down reached 446 uA by 0.8 us. Up reached 473 to 477 uA until 2.1 us, passed the down current at 2.3 us and settled at 418 to 420 uA from 3.1 us, 6.7% below down, against 445.5 uA up and 446.0 uA down in the static sweep. In a longer run with internal probes (pump_typ_diag100, 6 us at a 100 ps step) the replica servo's node rep slewed to 1.42 V at 2.35 us and settled at 1.39 V by 3.1 us. The currents were within 2% only from 724 to 748 ns and from 2260 to 2348 ns, so startup_match_ns has no value. The same deck at a 20 ps step changed the currents by at most 0.36%. This is not mended yet. The servo pairs have 2.5 uA tails against the 55 uA of the vbp diode, so the servo's range against a steady disturbance is small, and the switch edges couple into vbp through the 320 um of up sources. Both are the first things to check.

The faster servo of section 11 did not change this case: up settled at 420.0 uA and down at 451.8 uA after 3.7 us (7.0% apart, run pump_typ_startup after the change, beside a sign-off run). In this case the reference leads by 500 ps in every cycle, so the pump pushes about 220 fC a cycle against the filter's preset for 4 us, which is not the state of a loop near lock; the loop's own figures are those of section 11.

## 11. Servo lagged the output during acquisition

A pump case under the modulator's pattern (`python3 -m benches.pump --fractional`, `make pump-fractional`) drives the detector for 40 reference cycles with the divider edges moved by the settled modulator's accumulated quantisation at N 19.6, at seven offsets, and the same runs without the pattern. At typical it put the fractional balance 15.0 ps late of the integer one (run pump_typ_frac, 44.6 ps integer, 59.7 ps fractional), too little to explain the loop's 60 ps. Cycles held at a constant error of -40 ps from the calibrated edge, with the servo's nodes probed, showed the cause (the deck that is now `python3 -m benches.pump --hold -40`, run at typical as diag_i0 before the change, and at +45 ps from the calibrated edge as diag_b40): while the pump delivers net charge, the output moves with the average current through R1, 170 mV in 40 cycles, and the servo's node rep followed it only slowly (100 mV behind out_f after 40 cycles), so the up current drifted with the output and the charge at a fixed error went from -43 to -80 fC. With the net charge near zero nothing drifted. In the loop the proportional path moves the output in the same way while it corrects, and the drift adds down charge; the loop's 10-cycle sums (Loop runs record, attempt 6) show about 12 to 24 fC a cycle more down charge than the fit through its first cycles.

The servo is now faster and has more range: its tails carry 5 uA instead of 2.5 uA, rep carries 3 pF instead of 10 pF, and the output reaches the servo through 20 kohm and 1 pF (20 ns) instead of 100 kohm. In the same -40 ps case at typical rep stays within 16.7 mV of out_f and the charge moves from -40.8 to -54.8 fC (`python3 -m benches.pump --hold -40`, run pump_typ_hold); at slow it stays within 27 mV and moves from -52 to -84 fC (the output falls 230 mV there), and at fast within 22 mV and from -33 to -43 fC (the same deck, runs diag_s1 and diag_f1). A faster servo with 10 uA tails and 5 pF rang (run diag_v3). The static sweep at typical is unchanged within its figures: mismatch 0.27%, zero 45.38 ps, gain through zero 29.5% above the wide slope (run pump_typ after the change), and the fractional case gives 45.3 ps integer and 60.8 ps fractional. The remaining drift at slow is not mended: it comes from the idle buffer and the servo's tracking error while the output ramps.

## 12. Reset pulse shorter than the shifter and the pump turn-on

The PFD pulse was 553 ps at typical, while the down shifter took 704 ps from the PFD edge to its output and the pump a further 254 ps to 90% of its current, so pulse_margin_ps was −506 ps (−573 ps at slow, −504 ps at fast). The shifter was measured alone with 100 fF on each output (run folder not kept). Table 1 gives its delays from the input edge to half of vdd.

Table 1 lists the level shifter delays in ps.

| Edge | typ | slow | fast |
|------|-----|------|------|
| y rising | 723 | 1099 | 503 |
| y falling | 1153 | 1690 | 830 |
| y_b falling | 541 | 839 | 366 |
| y_b rising | 940 | 1382 | 672 |

Each thick-oxide stage after the latch takes 130 to 200 ps. Stronger pull-downs (24 µm), stronger pull-ups and limiters (8 µm) and a smaller first inverter moved the y rising delay at typical by −53 to +195 ps, so the shifter was left as drawn and the reset path was lengthened instead.

The time that the reset must cover barely moves across corners, because the shifter is thick-oxide on the 2.5 V supply. Thin-oxide delay cells run 0.7 times as long at fast and about 1.45 times as long at slow as at typical, so a chain of them long enough for fast would add several hundred ps at slow. The reset path therefore has an RC stage after the delay cell (sg13g2_inv_1, rppd, cmim, sg13g2_inv_1), which follows only the resistor and capacitor corners. With 10 kΩ the margin was +256 ps at typical and +415 ps at slow (5-point runs, run folders not kept) and +98 ps at fast (run folder not kept). The resistor was then cut to 9 kΩ, which the fast corner allows. Section 15 gives the figures of the sign-off bench.

## 13. Gain through zero

With the short reset, the overlap ended before both currents were on, so near zero the phase error moved the start of a pulse that was still rising. The slope through zero was 29.5% above the slope at ±500 ps at typical (run folder not kept). Once the overlap outlasts the shifter and the turn-on, the slope through zero and the wide slope agree within the figures of section 15. This is the first attempt on pump_gain_linearity, and no change to the pump itself was needed for the row.

Both slopes are now well below the static current (330 µA against 447 µA at typical). While the early side is on alone, its current steps the filter's C2, so the output rises by about 0.22 mV/ps of error. The late side's source node sits at its idle level until that side switches in, and it then takes its share of charge from the output. In the +500 ps run at typical (pump_typ_wide_01, run folder not kept) pd sat at 1.08 V in idle and rose to 1.16 V on the output while idle stayed within 30 mV of 1.24 V. The loss grows with the error, so it lowers the gain evenly and does not show in the linearity row. The filter bench takes the static current for its phase margin, so the loop sees about three quarters of the gain that bench assumes. A cascode between each source and its switches would hide the large source drain from the output. It is not built yet.

## 14. Bench on the tracking bias, and its run time

Every deck of the pump bench now takes the pump's ib from bias_track's it_cp through `Vicp_bias`, with bias_beta and the other tracking outputs on diode loads, as the loop does. The static decks and the start-up, fractional and hold cases use the same lines. At typical the pump then draws 447.3 µA up and 448.0 µA down against 445.4 and 446.0 µA from the ideal 50 µA source before. At slow the tracking bias gives 375 µA.

The 47 decks took 660 s on one core at typical before this change. Each deck now starts from the operating point of a shared deck, written as `.nodeset` lines, which replaces about 900 iterations of gmin stepping with about 15. Each deck runs 14 ns instead of 22 ns, one cycle that is not read and the cycle that is, and the maximum step is 20 ps instead of 10 ps. At the centre point this moved the charge by 0.13 fC and the measured error by 0.12 ps against a 10 ps step. Two shorter schemes were tried and dropped.

- Reading the first cycle after the operating point. At slow the +500 ps point gave 225 fC in its first cycle and 116 fC in its second (run folder not kept), so that cycle does not represent the pump.
- One deck that steps the error by 5 ps each cycle. The points were not independent: at typical the charge at −100 ps was −54.5 fC in the second cycle of its own deck and −66.1 fC after three cycles at that error in the stepped deck (run folder not kept).

The bench still runs for more than the 4 core-minutes a corner that was aimed for (section 15).

## 15. Figures after the change

The sign-off bench was run at each corner on one core (`python3 -m benches.pump --corner CORNER`, run folders not kept). Table 2 gives its figures.

Table 2 lists the pump bench figures at each corner.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| pfd_pulse_ps | 1250 | 1693 | 930 | |
| reset_pulse_ps (at the pump) | 1661 | 2259 | 1244 | |
| shifter_delay_ps | 704.3 | 1071 | 488.8 | |
| turn_on_ps | 157.0 | 185.4 | 312.3 | |
| pulse_margin_ps | 288.4 | 363.4 | 28.8 | at least 0, met |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | 2.22 | 2.52 | 1.89 | at most 5, met |
| zero_offset_ps | 64.3 | 96.3 | 44.9 | |
| kpd_ua | 330.1 | 294.7 | 375.6 | |
| icp_up_ua | 447.3 | 374.9 | 532.7 | |
| icp_dn_ua | 448.0 | 377.3 | 530.7 | |
| mismatch_max_pct | 0.27 | 0.89 | 0.75 | at most 2, met |
| leakage_na | 0.046 | 0.804 | 0.049 | at most 1, met |
| lv_max_v | 1.224 | 1.162 | 1.284 | |
| hv_max_v | 2.621 | 2.484 | 2.749 | |
| wall_time_s | 577 | 576 | 519 | |
| core_time_s | 573 | 577 | 519 | |

The fast corner sets the resistor: its turn-on is the longest and its margin is 29 ps. At slow the RC stage and the thin-oxide gates both run long, so the pulse there is 363 ps longer than the row needs. With the longer overlap the detector zero moved from 45.4 ps to 64.3 ps at typical, which the loop takes from zero_offset_ps when it places the reference. The runs took 9 to 10 minutes a corner on one core beside other simulations, against about 4 minutes aimed for.

The fractional case was run once at typical with five offsets instead of seven, to fit its 40-cycle decks into the time left (`python3 -m benches.pump --fractional --corner typ`, run folder not kept, 1889 s wall and 1890 s core). It printed int_zero_ps 63.72, frac_zero_ps 68.37 and frac_shift_ps 4.64. The fractional balance now lies 4.6 ps late of the integer one, against 15.5 ps before the change (section 11), and the integer balance over 40 cycles agrees with the bench's zero of 64.3 ps within 0.6 ps. The loop has not been run on the new detector.

The hold case was run once at typical (`python3 -m benches.pump --hold -40 --corner typ`, run folder not kept, 186 s wall and 187 s core). The charge at −40 ps from the calibrated edge went from −34.44 fC in the third cycle to −36.53 fC in the last, and rep ended 8.1 mV from out_f, against −40.8 to −54.8 fC and 16.7 mV before the change (section 11). The output fell 100 mV over the 40 cycles.

## 16. Tri-stated pump failed its operating point at fast

On the tracking bias, the static deck with the pump tri-stated failed its operating point at fast in gmin and source stepping (pump_fast_off, run folder not kept). With en low, idle, rep, out_f, pu and pd are held only by off devices at −40 °C. A `.nodeset` on those nodes and on the bias_beta core now converges at every corner. A guess of 1.3 V on the pump nodes alone converged and one of 1.3125 V did not, so the bias core is part of the guess.

## 17. Charge of a cycle followed the output's recent history

The whole transistor loop at N 19.6 showed cycles whose net pump charge had the wrong sign for their phase error. The detector, shifters and pump were therefore driven with the settled modulator's pattern for 40 cycles at three source offsets (−60, 0 and +60 ps), and the charge of every cycle from the third on was set against its phase error at the PFD pins (114 cycles). Table 3 gives the departure from one straight line through all of them, as phase at the fitted slope, for the design of section 15 and for each attempt below. The runs are at typical unless named otherwise, and their run folders were not kept.

Table 3 lists the charge against phase error under the modulator's pattern.

| Design | Slope (µA) | rms (fC) | Largest departure (ps) | Wrong-sign cycles |
|--------|------------|----------|------------------------|-------------------|
| Section 15 | 379.4 | 14.00 | 91.4 | 1 |
| Cascodes (section 18) | 389.0 | 13.84 | 86.6 | 0 |
| Slow servo (section 19) | 399.2 | 1.41 | 10.25 | 0 |
| Switches below the cascodes (section 20) | 415.7 | 0.93 | 5.58 | 0 |
| The same at slow | 353.8 | 0.88 | 6.53 | 0 |

The figures use the charge window of section 21. At a constant error of +190 ps the charge of section 15 went from 42 to 98 and back to 38 fC in 40 cycles while the output rose 140 mV and fell again, and the servo node rep lagged the output by about 10 cycles.

## 18. Cascodes alone did not help

A cascode was placed between each source and its switch pair (128 µm PMOS, 64 µm NMOS, gates from long diodes at 5 µA), so that the source drains no longer share charge with the output and the output conductance that the servo corrects is small. The static mismatch stayed within 0.4% at typical and 0.84% at slow, but the departure under the pattern was 86.6 ps (Table 3).

The cause was the servo. The replica's up and down currents differ by exactly the current that moves rep, and the main sources carry eight times that difference. With 3 pF on rep and the output seen through 20 ns, every kick of the pattern moved rep, and the main up current with it, for several cycles. With the output stepped by 100 mV and the pump idle (step_typ_c1, run folder not kept), vbp moved by 9 mV and rep took about 100 ns to follow.

## 19. Slow servo

The servo now sees the output through 500 kΩ and 2 pF (1 µs), rep carries 0.5 pF and vbp 1 pF. The cascodes make the pump's current nearly independent of the output over the middle of the range, so the servo only has to follow the level that the loop settles at. In the same step test vbp moves by at most 0.2 mV and the servo does not ring. The departure fell to 10.25 ps (Table 3).

What remained followed the output's level, about 0.05 fC/mV. Held at +170 ps from the source's zero, the charge went from 58.8 to 64.3 fC while the output rose 108 mV (run folder not kept). The switch gates cross their thresholds against pu and pd, and those follow the output, so the instants at which the switches turn on and off move with it. Most of the change was in the glitch at turn-off, where the up switch opens about 200 ps before the down switch.

## 20. Switches below the cascodes

The switches were then placed between each source and two cascodes, one to the output and one to the idle node, so that the switches' common node sits on the source drain and does not follow the output. The charge no longer drifted with the output. Two changes made no difference and were dropped: the servo's low-pass fed from the idle node and 5 pF on the cascode gates.

The rest came from the pump's own capacitance on the output, which the current probe counts as pump charge while the output relaxes after each kick. Adding 150 fF times each cycle's output change to its charge took the departure of the form with the low-pass fed from the idle node from 10.7 to 6.2 ps. Narrower cascodes (64 and 32 µm), smaller follower pairs and a separate follower for the servo's low-pass cut that capacitance from 131 to 86 fF and gave 5.58 ps at typical and 6.53 ps at slow (Table 3). A wider up cascode made it worse. The largest departure is at the largest error of the pattern, where the up current is still rising 0.7 ns after it turns on.

This form was not adopted. With the pump tri-stated, the node between each open switch and its cut-off cascode is held by off devices alone, and the static deck's operating point failed at fast in gmin and source stepping (run folder not kept). Holding those nodes at the rails converged but raised the leakage at slow to 1.34 nA, and tying them to the output raised it to 1.41 nA, against the 1 nA row. Tying them to the source drains kept 0.90 nA but did not converge. The adopted pump is the form of section 19.

## 21. Charge window

The fractional case read a cycle's charge from half a period before to half a period after its edges. At slow the late side's turn-off ends more than half a period after the edges once the error passes about 370 ps, so about 70 fC of the turn-off glitch was counted in the next cycle, and the departure at slow read 165 ps instead of 6.53 ps. Both the fractional case and the sign-off bench's phase points now read from 2 ns before to 6 ns after the edges, and their decks run 2 ns longer.

## 22. Figures after the change

The adopted pump has the cascodes of section 18 and the servo of section 19. The sign-off bench was run at each corner with three jobs (`python3 -m benches.pump --corner CORNER`, run folders not kept). Table 4 gives its figures, with those of section 15 in brackets where they moved.

Table 4 lists the pump bench figures at each corner after the change.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| pfd_pulse_ps | 1249 | 1693 | 930.1 | |
| reset_pulse_ps (at the pump) | 1660 | 2258 | 1244 | |
| shifter_delay_ps | 704.2 | 1071 | 488.8 | |
| turn_on_ps | 110.9 (157.0) | 156.4 (185.4) | 85.3 (312.3) | |
| pulse_margin_ps | 363.8 (288.4) | 406.8 (363.4) | 280.8 (28.8) | at least 0, met |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | 2.57 | 3.72 | 2.42 | at most 5, met |
| zero_offset_ps | 59.2 (64.3) | 91.7 (96.3) | 42.0 (44.9) | |
| kpd_ua | 406.6 (330.1) | 350.8 (294.7) | 472.5 (375.6) | |
| icp_up_ua | 428.2 (447.3) | 363.1 (374.9) | 505.7 (532.7) | |
| icp_dn_ua | 429.9 (448.0) | 366.0 (377.3) | 505.5 (530.7) | |
| mismatch_max_pct | 0.40 | 0.84 | 0.42 | at most 2, met |
| leakage_na | 0.046 | 0.773 | 0.049 | at most 1, met |
| lv_max_v | 1.224 | 1.162 | 1.284 | |
| hv_max_v | 2.621 | 2.484 | 2.749 | |
| wall_time_s | 200 | 236 | 211 | |
| core_time_s | 539 | 651 | 570 | |

The detector gain is now 95% of the static current at typical, against 74% before, because the source drains no longer share charge with the output. The static current is about 4% lower, since each source now sits about 0.4 V above its rail instead of near the output. The turn-on is shorter and the fast corner's pulse margin grew from 29 to 281 ps, so the reset resistor of section 12 was left as it was. The decks of the phase points run 2 ns longer for the window of section 21, which adds about a minute a corner.

The fractional case was run once at typical (`python3 -m benches.pump --fractional --corner typ`, run folder not kept, 910 s wall and 2263 s core). It printed int_zero_ps 61.19, frac_zero_ps 64.51, frac_shift_ps 3.33, frac_slope_ua 401.6, frac_residual_ps 19.93 and frac_wrong_sign 0. Its offsets reach ±150 ps, so the output drifts further in the outer runs than in the ±60 ps runs of Table 3, and the level dependence of section 19 gives about twice the departure. A largest departure of at most 5 ps, which was aimed for then, was not met after four attempts. The fractional case was not run at slow or fast, the hold and start-up cases were not rerun, and neither the filter bench nor the loop was run on this pump before it left the tree (section 23).

## 23. Tri-stated operating point under the sign-off's tolerance

The pump of section 22 was merged and then taken back out, because the clean-clone sign-off run of commit c1953cf gave pump_leakage 52880 nA at typical. The leakage deck held the pump with en low, and under the sign-off's reltol of 1e-4 its DC sweep failed gmin and source stepping at every point and swung by about ±1 µA from point to point. With en low the source nodes, the cascode gates, the replica branch, the idle node and the servo and follower amplifiers' tails and mirror gates are held by off devices alone. The same deck at ngspice's default reltol read under 20 pA.

Two changes fixed it. The leakage row is now judged in standby, as the modes of the architecture define it: en high, both steering switches open, mirrors and servo biased. In that state every inner node has a DC path, because the sources run into the idle node through the idle switches. Power-down (en low) has its own case, and every node that en low leaves open has a keeper to the rail of its own source or of its amplifier's far side: the cascode gates (cascodes off), the source and replica nodes, rep, the idle node with pd, the four amplifier tails, the six mirror gates and the stack node of the boost gate. Each keeper is a 1 µm by 0.45 µm device that is off with en high. Keepers were added in three steps, with the decks run without any `.nodeset` at each corner under reltol 1e-4 (the standby and power-down static decks of benches/pump.py run alone at each corner with their `.nodeset` lines removed, on the tree just before commit e346ca8; the run folders were not kept, so only their outcome is recorded).

| Step | Keepers | Outcome |
|------|---------|---------|
| 1 | cascode gates, source and replica nodes, rep, idle | converged at slow and fast; at typical gmin and source stepping failed and the transient operating point gave −991 nA at 0.3 V |
| 2 | step 1, pd and the four amplifier tails | typical and slow converged; at fast one point of the sweep (0.7 V) fell back to the transient operating point and read −595 nA, with the mirror gates and the boost stack node jumping |
| 3 | step 2, the six mirror gates and the boost stack node | every deck converged at every corner in dynamic gmin stepping, with smooth sweeps |

The `.nodeset` lines of section 16 are no longer needed and were removed from the static decks. A bench run by hand now also puts the sign-off's [spice] options in its header, so it solves to the same tolerance as the sign-off run.

## 24. Phase sweep stepped in one transient

The 41 fine points and the two wide points were separate two-cycle decks, about 7 s each at typical, so the sweep alone took about 5 core-minutes a corner. They now run as one transient of 44 cycles, one offset a cycle after one unread cycle, with a source holding the pump output at vdd/2 so that every cycle sees the same output. The pump current into that source is read as before. The stepped deck took 105 to 126 s at typical and 113 s at slow beside other simulations.

Held and free outputs differ in the gain by about 6%. On the filter, each cycle's charge steps the output on C2 by up to 100 mV, and the share of it that sits on the pump's own output capacitance when the window closes, 6 ns later, is not counted. The filter bench measures its impedance with the idle pump attached, so the held gain is the one that belongs with it.

The pump remembers the charge of the last tens of cycles. Held at one error for eight cycles, a cycle's charge shrinks towards zero by about 0.5% a cycle, so a stepped sweep reads each point with the charges of the points before it in its history, and the order of the points matters. Table 4a compares the orders that were tried with separate decks and with the steady state. The separate decks are two-cycle decks read in their second cycle, with the output on the filter as in section 22 or held as in the stepped deck. The steady state is eight cycles held at each of five errors, 10 ps apart about the zero, read in the last cycle. The stepped and separate runs were `python3 -m benches.pump --corner CORNER --separate` on the tree of commit e346ca8 and short scripts on the same tree for the other orders, the held separate decks and the steady state, which were not kept.

Table 4a lists the phase sweep's figures by method and order.

| Method | kpd_ua typ | zero_offset_ps typ | gain_error_pct typ | kpd_ua slow | zero_offset_ps slow | gain_error_pct slow |
|--------|------------|--------------------|--------------------|-------------|---------------------|---------------------|
| Separate, on the filter | 406.6 | 59.08 | 2.59 | 350.7 | 91.52 | 3.72 |
| Separate, held | 437.5 | 57.61 | 2.58 | 377.3 | 89.22 | 3.62 |
| Stepped, held, early to late | 432.3 | 56.52 | 0.34 | 376.0 | 86.72 | 2.39 |
| Stepped, held, pairs early to late | 427.6 | 57.05 | −0.33 | | | |
| Stepped, held, alternating about the centre | 441.4 | 55.39 | 2.50 | | | |
| Stepped, held, late to early | 426.6 | 58.22 | −0.90 | 365.0 | 89.00 | −0.56 |
| Steady state, held (over ±20 ps) | 421 | 57.5 | | 348.5 | 89.2 | |

Early to late, the cycles near the zero follow about 20 cycles of down charge and read the zero 1.1 and 2.5 ps early. Late to early, they follow fewer and smaller up charges, because the zero lies 40 to 90 ps late of the calibrated edge, and the zero agrees with the separate decks and the steady state within 0.7 ps at both corners. Its gain at zero lies 1.3% and 4.7% above the steady slope, against 3.9% and 8.3% for the separate decks, which read the second cycle after the operating point. The bench takes the late-to-early order, because the zero is what the loop's phase rows are measured from.

The gain error is where the methods disagree most. Late to early it reads −0.90 and −0.56%, against 2.58 and 3.62% from the separate decks, since in the stepped deck the wide points follow 41 cycles of other errors and in a separate deck one cycle at their own. Both are within the 5% row with at least 1.4 points to spare. The loop's own zero (zero_offset_ps in benches/pump.py) is now taken from the same 43-cycle sweep, in place of a nine-point sweep about the calibrated edge whose zero lay outside it and came from a line fit.

## 25. Departure under the modulator's pattern in the sign-off bench

The fractional case of section 22 ran five offsets of 40 cycles each, with and without the pattern, in ten decks (about 31 core-minutes at typical). It is now part of the sign-off bench at typical and slow, in one transient: two cycles that only clear the flops, then eight cycles at each offset from the detector zero that the sweep has just measured, in the order −60, 0, +60, −150 and +150 ps. The settled pattern at N 19.6 repeats every five cycles, so each offset sees every step of it at least once. The transient runs on the real filter, because the output's movement under the pattern is part of what the pump remembers. The bench fits one line through charge against error for the 24 cycles within ±60 ps, the loop's range in lock, and another through all 40, and prints each cycle's departure from its line as phase at the line's slope, rms and largest.

Table 5 lists the figures of the case in the sign-off bench, with the sweep from late to early (`python3 -m benches.pump --corner CORNER`, one simulation at a time, on the tree of commit 1fac742). The row holds the rms over ±60 ps at 5 ps at most at typical and slow, and this first attempt met it. The first run of the case, centred on the zero of the early-to-late sweep, gave 1.911 and 2.347 ps rms.

| Figure | typ | slow |
|--------|-----|------|
| frac_departure_rms_ps | 1.892 | 2.327 |
| frac_departure_max_ps | 3.941 | 4.449 |
| frac_departure_rms_wide_ps (±150 ps) | 2.737 | 3.345 |
| frac_departure_max_wide_ps (±150 ps) | 7.500 | 9.487 |
| frac_slope_ua | 398.6 | 341.9 |
| frac_line_zero_ps | 63.53 | 94.78 |
| frac_wrong_sign | 0 | 0 |

The departures are below the 10.25 ps and 19.93 ps of section 22, which were largest departures over 114 cycles and over offsets of ±150 ps each run from its own operating point. The line's zero lies 7 to 8 ps later than the sweep's zero, since the pattern's largest errors reach 320 ps and the fit leans on them.

## 26. Figures after the change

The pump is the form of section 19 with the keepers of section 23. Table 6 gives the sign-off bench's figures at each corner from the runs of Table 5 and the same command at fast, three corners side by side with other simulations.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| pulse_margin_ps | 369.1 | 412.7 | 285.4 | at least 0, met |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | −0.90 | −0.56 | −0.80 | at most 5, met |
| zero_offset_ps | 58.22 | 89.00 | 40.81 | |
| kpd_ua | 426.6 | 365.0 | 500.7 | |
| icp_up_ua | 428.2 | 363.1 | 505.7 | |
| icp_dn_ua | 429.9 | 366.0 | 505.5 | |
| mismatch_max_pct | 0.40 | 0.88 | 0.41 | at most 2, met |
| leakage_na (standby) | 0.0002 | 0.671 | 0.0042 | at most 1, met |
| leakage_off_na (power-down) | 0.0017 | 0.981 | 0.0042 | |
| frac_departure_rms_ps | 1.892 | 2.327 | not run | at most 5, met |
| turn_on_ps | 98.8 | 140.7 | 74.0 | |
| lv_max_v | 1.224 | 1.162 | 1.284 | |
| hv_max_v | 2.621 | 2.484 | 2.749 | |
| wall_time_s, core_time_s | 247, 248 | 217, 217 | 149, 149 | |

At typical the four static sweeps, the operating point and the calibration take about 20 s, the 44-cycle sweep about 120 s and the 42-cycle fractional transient about 110 s.

The hold case was rerun on the new pump at typical (`python3 -m benches.pump --hold -40 --corner typ`, on the tree of this section, 112 s). At −40 ps from the calibrated edge, about −97 ps from the detector zero, the charge went from −41.22 fC in the third cycle to −44.86 fC in the last while the output fell about 100 mV, and rep ended 25.2 mV from out_f. That gap was already 24.9 mV at the operating point, so it is the servo's own offset and not a lag, and the static match row, which includes it, is met.

The start-up case was rerun at typical (`python3 -m benches.pump --startup --corner typ`, on the tree of commit 3e6e5ab, 1288 core seconds). Up and down stay within 2% of each other from 844 ns after the supply ramp to the end of the record, and after 4 µs the pump delivered 395.8 µA up and 393.9 µA down, against 420.0 and 451.8 µA, 7.0% apart, on the pump of section 15 (section 10). Slow and fast were not run.

In the clean-clone sign-off run of commit 71d4c0a (`bash .ci/run`, one simulation at a time) the pump bench took 216, 198 and 129 core seconds at typ, slow and fast, the fractional case included at typ and slow, and printed the figures of Table 6.

## 27. Matched drive of the steering switches

The up switch takes y_b of its shifter and the down switch takes y of its own, and both shifters see the same input edge at the same moment, so the two switch gates cross together only if each shifter's path to y_b and its path to y take the same time on each edge. In the shifter of section 12, y had one thick-oxide stage more than y_b, and the up switch turned on 136 to 256 ps before the down switch and off 152 to 297 ps before it. Each cycle then left a packet of each sign, whose residue moved the detector zero with the output level.

The shifter now has these parts.

- Input buffers on vddl. A light inverter loads the PFD output, and two strong inverters drive the sources src_p and src_q of the pull-downs, src_q at the input's polarity and src_p at the opposite one.
- Common-gate pull-downs. Each thick pull-down has its gate on vc, one body-affected threshold above vddl (a diode from vc to vddl fed through 145 kΩ from vdd, with 0.6 pF on vc), and its source on its inverter. A low source gives it 1.8 to 2.1 V of gate drive, where a gate-driven device gets vddl, and a source at vddl turns it off, so no thin device sees more than vddl and its own edge overshoot.
- Cross-coupled pull-ups, each behind a limiter that is weak while its own side is pulled down.
- Two thick stages from each latch node, y_b from lat_p and y from lat_q. Each path then has one rising and one falling stage, so a shift of the PMOS to NMOS strength at a corner moves both paths alike. The latch's rising node follows its falling node by about 80 ps. The first stages have equal PMOS and NMOS widths, and their low threshold and weak rise hold back the path from the falling node by as much.
- The y_b driver is 0.85 times the y driver. The up switch's gate turns its switch on later in its swing than the down switch's, and the weaker driver loads its weak first stage less.

Every shifter output in the pump now sees the same gates: a 32 µm PMOS, a 16 µm NMOS and a 12/4 µm inverter. The up switch's gate gained a 16 µm NMOS dummy and the down switch's gate a 32 µm PMOS dummy, and the dummies on up and dn_b were completed to the same set, so both shifters carry the same load on both outputs.

The PFD's reset no longer has the delay cell, and its RC stage is 4.5 kΩ with the same 58 fF instead of 9 kΩ. The fast corner sets the resistor, since the drive's on-delay there falls less than the thin-oxide reset path does.

## 28. Cross-coupled first stages did not pull the paths together

The first matched form took y_b and y through two stages each from the two latch nodes of the old latch, with a cross-coupled inverter pair between the first stages. The latch's rising node followed its falling node by 376 ps at typical, and the skews were −288 ps on and +275 ps off. A keeper can only move the later path once the earlier path's stage overpowers both it and the later path's own stage, which still holds the old state, so the pair added hysteresis and no alignment. Stronger pull-ups with wider limiters made the latch slower (skews −207 and +196 ps). The pair was dropped.

## 29. Mirror-assisted latch matched but slower

A current mirror from each input pushed the rising latch node up while the other input pulled the falling node down, with a series device that cut the mirror's branch once the latch had flipped. The rising node still followed by 167 ps at typical, because the mirror's diode node had to swing about 1.25 V first. With first stages of equal PMOS and NMOS widths the skews were within 23 ps at every corner, but the on-delays were 733, 1122 and 509 ps at typ, slow and fast, against 704, 1071 and 489 ps before, so the form was kept only as a fallback.

These and the figures of sections 28, 30 and 31 come from three-cycle phase decks of benches/pump.py with trial copies of the shifter, the PFD and the pump at each corner. The script and its run folders were not kept.

## 30. Gate-driven pull-downs limited the speed

A thick NMOS with vddl on its gate carries 59, 30 and 108 µA/µm at typ, slow and fast (Vds = vdd), against 337, 221 and 469 µA/µm with vdd on its gate, so every latch with gate-driven pull-downs flipped slowly, and slowest at slow. A thin NMOS under a thick cascode whose gate sits at vddl carries 52, 27 and 92 µA/µm, since the cascode still sees only vddl, and with it the on-delays stayed near 700 ps at typical. The common-gate pull-downs of section 27 cut the on-delay at typical from 733 to 535 ps.

## 31. First-stage ratio and the up driver

The first stages' PMOS to NMOS ratio sets the difference of the two skews, and the ratio of the two drivers sets their mean. Table 7 lists the trials at typical on the common-gate latch.

Table 7 lists the skews at typical by first-stage ratio and y_b driver scale.

| First-stage ratio | y_b driver scale | skew on (ps) | skew off (ps) |
|-------------------|------------------|--------------|---------------|
| 1.0 | 1.0 (smaller latch) | 54 | −27 |
| 1.6 | 1.0 | −74 | 99 |
| 1.2 | 1.0 | −10 | 54 |
| 1.0 | 1.15 | 65 | 9 |
| 1.0 | 0.85 | 17 | −7 |

A larger y_b driver made the up path slower, not faster, because its weak first stage then drives a larger gate. The last row was adopted, and it held both skews within 20 ps at slow and fast.

## 32. Shorter reset

With the faster drive the pulse margin was 502, 677 and 347 ps at typ, slow and fast (section 33 gives the run). Table 8 lists the PFD pulse of the reset paths that were tried, from the same trial decks.

Table 8 lists the PFD pulse in ps by reset path.

| Reset path | typ | slow | fast |
|------------|-----|------|------|
| delay cell and 9 kΩ (before) | 1236 | 1672 | 919 |
| delay cell and 3 kΩ | | 1328 | 673 |
| 5 kΩ, no delay cell | 908 | 1256 | 663 |
| 7 kΩ, no delay cell | | 1372 | 745 |
| 4.5 kΩ, no delay cell (adopted) | 884 | 1229 | 643 |

The delay cell is thin-oxide and runs about twice as long at slow as at fast, while the RC stage varies by about 1.5 times, so moving the delay into the RC stage shortened the slow pulse by about 70 ps at the same fast pulse. The slow pulse still exceeds what the row needs by about 230 ps, because the remaining flops and gates of the reset path scale with the corner more than the drive does. The overlap at the switch gates at slow is 1189 ps, so the aim of 700 ps was not reached. It would need an on-delay near 450 ps at slow, against 758 ps.

## 33. Figures after the change

The sign-off bench was run at each corner on the tree of commit 322c9a2 (`ECHOLOCK_JOBS=1 python3 -m benches.pump --corner CORNER`, three corners side by side). Table 9 gives the drive's figures and the pump rows. The delays run from each PFD output edge at vddl/2 to its switch gate at vdd/2 (cp_up_b for up, cp_dn for down), skew is up less down, and the gate overlap is the time both switch gates are past vdd/2 in the cycle at zero offset. reset_pulse_ps now prints the same overlap, where it was read on the dummy gate cp_up before. drive_power_uw is both shifters' mean supply power over one reference cycle, from a deck in which they have supply sources of their own. The same measure gave 931, 816 and 1084 µW for the shifters of section 12 at typ, slow and fast.

Table 9 lists the pump bench figures at each corner with the matched drive and the shorter reset.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| drive_up_on_ps | 534.8 | 757.6 | 395.7 | |
| drive_dn_on_ps | 514.4 | 739.3 | 376.2 | |
| drive_up_off_ps | 494.2 | 709.1 | 360.8 | |
| drive_dn_off_ps | 502.8 | 713.6 | 372.2 | |
| skew_on_ps | 20.4 | 18.35 | 19.58 | |
| skew_off_ps | −8.62 | −4.51 | −11.45 | |
| pfd_pulse_ps | 887.1 | 1237 | 643.3 | |
| gate_overlap_ps | 846.5 | 1189 | 608.3 | |
| gate_overlap_margin_ps | 644.7 | 943.1 | 431.8 | |
| shifter_delay_ps (worst on-delay) | 535.1 | 757.6 | 395.7 | |
| turn_on_ps | 101.8 | 145.6 | 76.5 | |
| pulse_margin_ps | 150.2 | 234.0 | 71.0 | at least 0, met |
| drive_power_uw | 1419 | 1227 | 1670 | |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | −0.16 | −0.26 | −1.00 | at most 5, met |
| mismatch_max_pct | 0.40 | 0.88 | 0.41 | at most 2, met |
| leakage_na (standby) | 0.0002 | 0.671 | 0.0042 | at most 1, met |
| leakage_off_na (power-down) | 0.0017 | 0.981 | 0.0042 | |
| frac_departure_rms_ps | 2.066 | 1.820 | 2.018 | at most 5 at typ and slow, met |
| zero_offset_ps | 48.55 | 50.47 | 50.80 | |
| zero_slope_ps_per_v | −64.2 | −43.3 | −70.0 | |
| lv_max_v | 1.250 | 1.185 | 1.310 | |
| hv_max_v | 2.615 | 2.486 | 2.740 | |
| core_time_s | 1172 | 1069 | 1287 | |

lv_max_v now also covers the inverters that drive the pull-downs' sources. At fast it is 1.31 V, within the thin devices' 1.32 V, and the shifter's input node already reached 1.29 V on the PFD buffer's overshoot before the change. The same command on the old reset path (the tree of commit 489e50b with the bench of commit eb7519b) gave the same drive figures with overlaps of 1197, 1632 and 884 ps and pulse margins of 502, 677 and 347 ps. The detector zero now lies at 49 to 51 ps at every corner, against 41 to 89 ps before, and its slope with the output level is −43 to −70 ps/V against about −100 ps/V.

## 34. Loop's divider edge, zero against the output level and both boost states

### 34.1 Divider edge from the MMD through cml2cmos

The phase decks of the pump bench drive the PFD's divider pin as the loop does. cml2cmos, biased from bias_track's it_c2c, converts a differential source that copies the MMD's output (mc0 of cell 0) and drives div_clk. Each side of the source is a PWL ramp behind cell 0's load resistor, with the MMD's 10 fF wire load on the converter pin, and the converter starts from the divider bench's guess for its nodes. The source and the converter are written by `divider_drive_lines` in benches/pump.py, which takes the times of the rising edges, so the settling run drives its own divider pin the same way. The calibration still places the divider edge on the reference edge at the PFD pins. The start-up case keeps its kit inverter on the divider pin, because any change to its deck would cost a rerun of the 22-minute case.

Table 10 lists the MMD output that the source copies at each corner. The levels and the high time are means over the divider bench's deck (its `deck()` with both sides of mc0 recorded, one run a corner). The source impedance is the 3.2 µm rppd load from a one-resistor operating point at the corner. The source ramps were set so that the 20-80% edges at the converter pin match those of the divider deck within 1 ps. Levels are given below vdd.

| Corner | p high (V) | p low (V) | n high (V) | n low (V) | Rise at pin, ramp (ps) | Fall at pin, ramp (ps) | High time (ps) | Load (Ω) |
|--------|------------|-----------|------------|-----------|------------------------|------------------------|----------------|----------|
| typ | 0.013 | 0.267 | 0.001 | 0.258 | 69.0, 115 | 42.9, 70 | 403 | 893 |
| slow | 0.021 | 0.247 | 0.004 | 0.234 | 94.9, 159 | 65.5, 109 | 398 | 987 |
| fast | 0.008 | 0.290 | 0.000 | 0.284 | 49.8, 82 | 33.9, 55 | 406 | 808 |

In the divider deck each side of mc0 carries about 90 mV peak to peak of clock feedthrough, which the source leaves out. The converter's delay from the differential crossing to vddl/2 is 247, 364 and 172 ps from this source, in a check deck with one kit flop as its load, against 279, 416 and 191 ps in the divider deck. The delay only moves the calibrated source offset, because the bench reads every phase error at the PFD pins. The div_clk edge at the PFD pin is 25.7 ps (20-80%) against 29.4 ps from the kit inverter, and an eight-cycle held deck took 54 s with the converter against 52 s with the inverter.

### 34.2 Zero against the output level

The bench prints the detector zero with the output held at vdd/2 (zero_offset_ps), at 0.5 V (zero_low_ps) and at vdd − 0.5 V (zero_high_ps), and the least-squares slope of the three against the output level (zero_slope_ps_per_v). Each outer level has its own operating point and takes a sweep of 41 points, 5 ps apart, about the zero at vdd/2, from late to early as the fine sweep. A zero outside that sweep is swept once more about the line's zero.

A 21-point sweep over ±50 ps was tried first to save time. At typical it read the zero at 0.5 V 1.7 ps late (122.49 against 120.8 ps, after a second sweep, since the zero lay outside the first) and at vdd − 0.5 V 1.4 ps early (19.03 against 20.41 ps). Both exceed the 1 ps allowed, so the outer levels keep the full length.

### 34.3 Both boost states and the modulator's kick

Two more static decks hold the pump up and down with boost on. The bench prints the boosted currents at vdd/2 and their largest mismatch over 0.5 V to vdd − 0.5 V, and logs the current against output voltage in both states. Table 11 gives part of that log at typical.

| Output (V) | Up (µA) | Down (µA) | Up, boost (µA) | Down, boost (µA) |
|------------|---------|-----------|----------------|------------------|
| 0.5 | 426.5 | 427.3 | 1449 | 1448 |
| 0.9 | 427.9 | 429.6 | 1443 | 1613 |
| 1.3 | 428.3 | 430.0 | 1418 | 1628 |
| 1.7 | 428.5 | 430.1 | 1302 | 1630 |
| 2.0 | 429.5 | 430.1 | 1032 | 1631 |

The kick on C2 is the charge of the largest phase error of the settled MASH 1-1-1 pattern at the largest current over 0.5 V to vdd − 0.5 V in each state, on the capacitance at the pump output. The phase error is the largest departure from its mean of the accumulated quantisation over 16384 cycles after the first 64, at every N from 19.20 to 20.16 in steps of 0.01 (fractions of 0.20 to 0.99 on N_int 19 and 0 to 0.16 on 20). It is 823.6 ps at N 19.20, 1.977 divider input periods. Many fractions reach the same 1.977 periods, and N 19.20 has the longest period of the span. The capacitance is read from an AC deck of loop_filter alone at the corner, held at vdd/2 for DC through 1 GΩ, as the imaginary part of the input admittance at 1 GHz over ω. There C2's reactance is under 1% of R1 and R3. It reads 2.047, 2.246 and 1.848 pF at typ, slow and fast (0.3% lower with boost on), 4% above it at 100 MHz, where R3's branch still adds, and 0.3% below it at 3 GHz. boost_window_v is the span of vtune inside which a boosted kick stays within 0.5 V to vdd − 0.5 V, (vdd − 0.5 − kick_boost_v) − (0.5 + kick_boost_v).

### 34.4 Figures

Table 12 gives the bench's figures at each corner (`python3 -m benches.pump --corner CORNER`, on the circuits of commit bee2eb9 with the level shifter as it stood before the matched-stage shifter of commit 489e50b, two corners at once). Their run folders were not kept. Figures of Table 6 are in brackets where they moved. The drive's own figures on this shifter (delays, skews, pulse margin and stress) are not repeated, since section 33 gives them on the matched drive.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| zero_offset_ps | 56.28 (58.22) | 86.69 (89.00) | 43.48 (40.81) | |
| zero_low_ps (0.5 V) | 120.8 | 150.8 | 102.3 | |
| zero_high_ps (vdd − 0.5 V) | 20.41 | 88.39 | −18.11 | |
| zero_slope_ps_per_v | −66.91 | −45.41 | −74.12 | |
| frac_line_zero_ps | 60.71 (63.53) | 92.26 (94.78) | 47.18 | |
| frac_lean_ps | 4.421 | 5.568 | 3.705 | |
| frac_departure_rms_ps | 2.004 (1.892) | 2.192 (2.327) | 2.133 | at most 5 at typ and slow, met |
| frac_departure_max_ps | 4.349 | 4.341 | 4.970 | |
| frac_wrong_sign | 0 | 0 | 0 | |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | 0.16 (−0.90) | 0.11 (−0.56) | −0.71 (−0.80) | at most 5, met |
| kpd_ua | 432.1 (426.6) | 367.6 (365.0) | 501.8 (500.7) | |
| icp_up_ua, icp_dn_ua | 428.2, 429.9 | 363.1, 366.0 | 505.7, 505.5 | |
| mismatch_max_pct | 0.40 | 0.88 | 0.41 | at most 2, met |
| icp_max_ua | 430.1 | 366.1 | 507.8 | |
| icp_boost_up_ua, icp_boost_dn_ua | 1423, 1627 | 1091, 1295 | 1758, 1955 | |
| boost_mismatch_max_pct | 45.02 | 53.19 | 37.28 | |
| icp_boost_max_ua | 1631 | 1309 | 1957 | |
| leakage_na (standby) | 0.0002 | 0.671 | 0.0042 | at most 1, met |
| c2_pf | 2.047 | 2.246 | 1.848 | |
| kick_error_ps | 823.6 | 823.6 | 823.6 | |
| kick_v | 0.173 | 0.134 | 0.226 | |
| kick_boost_v | 0.658 | 0.481 | 0.875 | |
| boost_window_v | 0.183 | 0.413 | −0.126 | |
| wall_time_s, core_time_s | 1018, 1019 | 918, 918 | 1200, 1200 | |

The core times were taken on a machine with five to six other simulations running, where the same held deck took about 6.5 s a cycle against about 2.7 s in the runs of section 26. The bench now runs about 170 cycles of phase decks a corner (the fine sweep, two level sweeps and the fractional case), which at section 26's rate comes to about 8 core-minutes with the static, AC and calibration decks. That figure is an estimate, since the bench was not timed on an idle machine.

### 34.5 Design failures

Detector zero outside its aim. With the loop's edge the zero moved by −1.9, −2.3 and +2.7 ps at typ, slow and fast, so the inverter's edge of section 26 was close to the loop's. The zero still lies 43 to 87 ps late and moves by −45 to −74 ps/V with the output level, against ±25 ps and ±30 ps/V in the architecture's loop budget (section 5). The cause is the skewed drive found in the review of the pump's drive and the loop's balance (R-22), whose switch gates cross 140 to 300 ps apart. The fix is the matched drive of section 27, and section 33 gives the zero and its slope on it.

Boosted sources leave their range. With boost on, each side falls off towards its own end of the range, up by 29% from 0.5 V to 2.0 V at typical and down by 11% from 2.0 V to 0.5 V, and the two differ by up to 45, 53 and 37% at typ, slow and fast. The cascodes and steering switches are sized for 0.44 mA (their netlist notes), and boost puts four times that through them. The fix belongs to the pump: cascodes and switches sized for the boosted current, or their own boost devices, so that the boosted match is known before boost is used in the model.

Boost window negative at fast. The boosted kick of 0.875 V at fast (1957 µA on 1.841 pF) leaves a window of −0.125 V, so a boosted kick cannot stay inside 0.5 V to vdd − 0.5 V anywhere on vtune. Boost on wake is allowed only where this window is positive (the architecture, section 5), so it may not be used at fast as the pump stands. The fix is a smaller boost ratio or a current limited to about 1.5 mA at fast, which the pump's boost devices of the previous paragraph can give.

## 35. Idle switches on the shifters' other outputs

Each idle steering switch now takes its gate from the other output of its own shifter: the up idle switch from up (y of the up shifter) and the down idle switch from dn_b (y_b of the down shifter). Those are the matched outputs of section 27, whose edges cross within a few ps, so on both edges the source current passes from one switch to the other where their two gates cross, and pu and pd stay at their level through the change. The local inverters that drove the idle switches are gone. Their gates stay on every shifter output as gate loads, so each output still sees a 32 µm PMOS, a 16 µm NMOS and a 12/4 µm inverter's gates. The up idle switch is 24 µm wide instead of 32 µm, and an 8 µm PMOS gate load on up makes up its load. Standby and power-down see the same gate levels as before (the idle switch closed, the output switch open), so the pump's DC paths and keepers are unchanged.

The cause was found with a current probe in each output switch's drain, in trial decks of five cycles near the zero with the output held at 0.5 V, vdd/2 and vdd − 0.5 V. Table 13 gives each side's charge in the cycle at 35.5 ps of error at typical, on the pump of section 33.

Table 13 lists each output switch's charge against the output level, at typical.

| Output level | Up (fC) | Down (fC) | Net (fC) |
|--------------|---------|-----------|----------|
| 0.5 V | 334.8 | −366.0 | −31.2 |
| 1.25 V | 336.8 | −343.0 | −6.2 |
| 2.0 V | 343.4 | −333.9 | 9.4 |

The down side carried 32 fC of the change and the up side 9 fC. Integrated through the cycle, the down switch gave 38 fC more at 0.5 V than at vdd/2 at its turn-off and 14 fC less at its turn-on. Through a local inverter the idle switch closed only after the output switch had opened, and in that gap the down source drew its current from pd's own capacitance. pd followed the falling gate down from its level, 0.44 V at an output of 0.5 V and 1.08 V at vdd/2, to 0.26 to 0.38 V, and later recharged from the idle node. The charge that pd gave up therefore grew with its level, which follows the output while the down switch is in triode. The up side did the same above vdd/2, where pu leaves its cascode level of about 1.6 V and follows the output (2.11 V at an output of 2.0 V).

With the idle switches on the other outputs, the same probe gave 375.8, 376.4 and 369.5 fC up and −371.0, −366.9 and −366.4 fC down at the three levels.

## 36. Trials on the zero and its slope

Table 14 lists the trial forms, from the same five-cycle decks with trial copies of the pump and the shifter. The zero is that of the line through the last four cycles, which read the zero of section 33 within 0.1 ps at vdd/2 and within 5 ps at the outer levels against the bench. The script and its run folders were not kept.

Table 14 lists the detector zero in ps at the three output levels and its slope in ps/V, by trial form.

| Form | Corner | 0.5 V | vdd/2 | vdd − 0.5 V | Slope |
|------|--------|-------|-------|-------------|-------|
| Section 33 | typ | 108.9 | 48.4 | 14.9 | −62.6 |
| Up switches' wells on pu | typ | 70.5 | −22.3 | −26.8 | −64.8 |
| Final drivers 1.5 times as wide | typ | 222.1 | 146.6 | 102.6 | −79.7 |
| Local inverters skewed (up 6/12 µm, down 24/2 µm) | typ | 107.3 | 45.5 | 15.4 | −61.3 |
| Idle switches on the other outputs, inverters kept | typ | 24.8 | 14.0 | 27.6 | 1.9 |
| The same | slow | 29.5 | 19.7 | 53.2 | 17.2 |
| The same | fast | 25.2 | 15.2 | 18.6 | −4.1 |
| Inverters replaced by gate loads | typ | | 12.2 | | |
| The same, up idle switch 24 µm | typ | 16.9 | 7.7 | 14.2 | −1.8 |
| The same | slow | 16.7 | 2.2 | 32.8 | 11.7 |
| The same | fast | 17.6 | 12.6 | 11.2 | −4.0 |
| The same, down idle switch 20 µm | typ | | 8.0 | | |
| Adopted, with the 8 µm gate load on up | typ | | 10.1 | | |

The up switches' wells on pu remove their body effect, so pu sits lower and the up side conducts longer. That moved the zero by 70 ps but left the slope, because the down side's turn-off was untouched. Wider final drivers loaded the first stages and slowed the paths unequally (skews of 64.5 ps on and −71.2 ps off). Skewing the local inverters shortened the gap at turn-off too little to matter. A narrower up idle switch takes the current later as its gate falls and gives it up earlier as its gate rises, so the up side conducts longer. 24 µm moved the zero 4.5 ps earlier at typical, and at slow the gate loads and the narrower switch together moved it 17.5 ps. A 20 µm down idle switch as well changed the zero by 0.3 ps and was not kept.

## 37. Figures after the change

The sign-off bench was run at each corner on the tree of commit 41b3843 (`ECHOLOCK_JOBS=1 python3 -m benches.pump --corner CORNER`, three corners side by side). The same netlist had been run once before as a trial copy, with the same figures. This is the second attempt on the zero and slope rows after section 33, and it met both at every corner with every other pump row. Table 15 gives the figures, with those of Table 9 in brackets where they moved.

Table 15 lists the pump bench figures at each corner with the idle switches on the shifters' other outputs.

| Figure | typ | slow | fast | Row limit |
|--------|-----|------|------|-----------|
| zero_offset_ps | 9.92 (48.55) | 6.39 (50.47) | 14.35 (50.80) | within ±25, met |
| zero_low_ps (0.5 V) | 22.32 (113.7) | 25.75 (114.2) | 21.11 (108.9) | |
| zero_high_ps (vdd − 0.5 V) | 18.12 (17.5) | 41.66 (54.7) | 11.92 (−4.8) | |
| zero_slope_ps_per_v | −2.80 (−64.2) | 11.57 (−43.3) | −5.66 (−70.0) | within ±30, met |
| drive_up_on_ps | 537.8 (534.8) | 761.3 (757.6) | 398.5 (395.7) | |
| drive_dn_on_ps | 515.7 (514.4) | 741.4 (739.3) | 377.0 (376.2) | |
| drive_up_off_ps | 495.1 (494.2) | 710.3 (709.1) | 361.3 (360.8) | |
| drive_dn_off_ps | 504.5 (502.8) | 715.6 (713.6) | 373.6 (372.2) | |
| skew_on_ps | 22.02 (20.4) | 19.82 (18.35) | 21.50 (19.58) | within ±30, met |
| skew_off_ps | −9.38 (−8.62) | −5.26 (−4.51) | −12.29 (−11.45) | within ±30, met |
| gate_overlap_ps | 844.4 (846.5) | 1186 (1189) | 606.1 (608.3) | |
| gate_overlap_margin_ps | 682.7 (644.7) | 992.8 (943.1) | 460.1 (431.8) | at least 0, met |
| turn_on_ps | 61.7 (101.8) | 93.5 (145.6) | 46.0 (76.5) | |
| pulse_margin_ps | 187.3 (150.2) | 282.5 (234.0) | 98.8 (71.0) | at least 0, met |
| drive_power_uw | 1390 (1419) | 1203 (1227) | 1636 (1670) | |
| flat_steps | 0 | 0 | 0 | 0, met |
| gain_error_pct | 1.13 (−0.16) | 1.29 (−0.26) | 0.70 (−1.00) | at most 5, met |
| kpd_ua | 436.8 | 372.6 | 509.8 | |
| mismatch_max_pct | 0.40 | 0.88 | 0.41 | at most 2, met |
| leakage_na (standby) | 0.0002 | 0.671 | 0.0042 | at most 1, met |
| leakage_off_na (power-down) | 0.0017 | 0.981 | 0.0042 | |
| frac_departure_rms_ps | 1.278 (2.066) | 1.494 (1.820) | 1.251 (2.018) | at most 5 at typ and slow, met |
| frac_line_zero_ps | 9.04 | 6.02 | 13.78 | |
| frac_lean_ps | −0.88 | −0.36 | −0.57 | |
| frac_wrong_sign | 0 | 0 | 0 | |
| lv_max_v | 1.250 | 1.185 | 1.310 | |
| hv_max_v | 2.617 | 2.486 | 2.741 | |
| core_time_s | 1189 | 1267 | 1352 | |

The static currents, the boosted figures and the kick are those of section 34, since the static decks set all four switch gates and see the same levels as before. The turn-on is 30 to 52 ps shorter, because the idle switch now opens as the output switch closes instead of one inverter delay later, and the pulse and overlap margins grew by as much. The zero at vdd − 0.5 V at slow, 41.66 ps, is the largest at any level and corner. It lies outside ±25 ps, but the row holds the zero at vdd/2 and the slope over the three levels. The fractional line's zero lies within 0.9 ps of the sweep's zero at every corner.

## 38. Outer-level sweep length on the new pump

With the zero at every level now within about 35 ps of the zero at vdd/2, the two outer sweeps were tried again at 21 points (−50 to +50 ps about the zero at vdd/2) to save the bench's time (`python3 -m benches.pump --corner typ` on the tree of commit cc4825c with LEVEL_POINTS at 21, its run folder not kept). They read 18.30 ps at 0.5 V and 15.86 ps at vdd − 0.5 V, 4.0 and 2.3 ps from the full sweeps of Table 15, and a slope of −1.63 ps/V against −2.80 ps/V. The bench took 1022 core seconds against 1189, so the saving was 14% of the bench for up to 4 ps on a zero. The full length was kept.

## 39. Outer levels from their leading points

The sweeps of the zero at 0.5 V and vdd - 0.5 V run from late to early about the zero at vdd/2, and points after the zero do not act on the points before it, as for the loop's held sweep (Loop bench design notes, section 21). Each now runs its first 28 points (+100 ps to -35 ps about the zero at vdd/2) and takes the zero from them when at least five points lie early of it, and runs the whole 41 points otherwise. The outer zeros of section 37 lie -2.5 to +35 ps from the zero at vdd/2, all inside the leading points with five to spare. `python3 -m benches.pump --corner typ` on the working tree with this change (run folders in a scratch folder, not kept) printed every figure of the sign-off run of cc0ce1a unchanged (zero 9.919 ps, 22.32 ps at 0.5 V, 18.12 ps at vdd - 0.5 V, slope -2.80 ps/V, fractional departure 1.278 ps rms), and took 1076 core seconds against 1495 in that sign-off run; each outer sweep took 187 to 195 s.

## 40. Boost rule at fast: a trial with C2 at 2.2 pF

At fast the largest modulator kick on C2 with boost on was 0.875 V, so no vtune keeps it inside 0.5 V to vdd - 0.5 V (section 34). The boosted current sees C2 alone over the 824 ps of the largest phase error, because R1 with C1 (about 420 ns in boost), R3 with C3 and the servo's low-pass are far slower, so the kick scales with 1/C2. As the second attempt on the row, C2 was drawn at 38.25 um square (2.2 pF) in a scratch copy of commit d9226d4, and the pump bench's static and kick decks alone were run (`pump.static_figures` and `pump.kick_figures` at fast, typ and slow, run folders in the scratch folder, not kept).

| Corner | C2 (pF) | boosted current (uA) | kick with boost (V) | boost_window_v |
|--------|---------|----------------------|---------------------|----------------|
| fast | 2.028 | 1956.8 | 0.798 | 0.030 |
| typ | 2.247 | 1631.1 | 0.600 | 0.301 |
| slow | 2.466 | 1308.8 | 0.438 | 0.499 |

The row would be met at every corner, at fast by 30 mV. The change has not landed: the filter's phase margin (about 1 deg less is expected from the ripple pole moving from about 6.6 to 6.0 MHz), the spur and both loop runs have not been run with it, and the forty-cycle run would need to be repeated. The row stays in signoff/pending with the figure of the landed tree (-0.126 V at fast).

## 41. C2 at 2.2 pF landed

As the third attempt on the boost rule at fast, the trial of section 40 was run through the benches it had not been run through, on a copy of commit d84d4cd with C2 at 2.2 pF, and then landed. Each bench ran by `signoff sim signoff/echolock.toml BENCH --corner ...` (run folders not kept), beside the other two.

- **Filter.** The least phase margin is 56.19, 54.73 and 56.61 deg at typ, slow and fast, against 57.03, 55.68 and 57.27 in the clean-clone sign-off run of d9226d4 (Loop filter design notes, section 9).
- **Spur.** Four mismatch samples at typical gave a reference spur of -92.1 to -87.1 dBc.
- **Loop.** Every loop row was met at typ and slow. The table gives the figures beside those of the sign-off run of d9226d4.

| Figure | typ, C2 2.2 pF | typ, d9226d4 | slow, C2 2.2 pF | slow, d9226d4 |
|--------|----------------|--------------|-----------------|---------------|
| hold_freq_error_ppm | 125.6 | 123.8 | 175.8 | 174.2 |
| hold_phase_error_ps | 8.566 | 8.57 | 11.84 | 11.87 |
| sign_errors | 0 of 9 | 0 of 9 | 0 of 9 | 0 of 9 |
| balance_ps | -1.057 | -1.125 | 0.027 | -0.055 |
| settle_freq_error_ppm | 4.189 | 5.137 | 0.729 | 0.979 |
| settle_phase_error_ps | 7.622 | 7.638 | 4.187 | 4.311 |
| power_mw | 56.9 | 56.9 | | |

With the kicks of section 40 (0.798, 0.600 and 0.438 V at fast, typ and slow with boost on) boost_window_v is 0.030, 0.301 and 0.499 V, so the rule allows boost at every corner, at fast inside a vtune span of 30 mV. That span is far less than a band step, so the logic can use boost at fast only where vtune sits within 15 mV of vdd/2. The boosted sources still need resizing before the logic asserts boost at all (section 34).

## 42. The pump's decks in the model bench

The pump's decks now run once a corner, inside the model bench, which prints the pump's rows (as model.pump_NAME) beside the loop model's pump parameters taken from the same records (Loop model design notes, section 8). The pump bench's script stays for runs by hand (`python3 -m benches.pump`, `make pump-startup`, `make pump-fractional`) and is no longer a bench of the sign-off run. Two of its decks changed on the way.

The zero at 0.5 V and at vdd − 0.5 V is now read from five points 5 ps apart about the zero at vdd/2, late to early, and a sweep of 9 and then 21 points about the line's zero runs only where the five do not bracket it. In the runs below all six outer sweeps bracketed the zero on their first five points. The zeros read 5.7 to 9.8 ps earlier than the 28 leading points of section 39, which reach the zero only after about 17 cycles of up to 40 fC each. The pump remembers that charge, as section 38 found, and the loop in lock carries none. To check that the five points are not read too soon after the operating point, the same five points were run after 12 cycles held at the zero at slow (a script calling `pump.sweep` by hand, run folders not kept): the charge in the held cycles fell from 0.78 to −0.14 fC at vdd − 0.5 V and stayed within 0.15 fC at 0.5 V, and the zeros read 36.82 and 16.09 ps against 36.00 and 16.00 ps without the held cycles. Five points therefore read the zero within 0.8 ps of a settled pump.

The case under the modulator's pattern now presets the filter to the loop's tuning voltage on its band at N 19.6 (the settling run's fit, 1.023, 1.445 and 1.407 V at slow, typ and fast), about the zero there, moved from vdd/2 along the zero's measured slope, since that is where the pump works in fractional mode. The model takes its departure from this case.

Table 42 compares the rows and the figures that moved with the clean-clone sign-off run of 6926654. The new figures come from `signoff sim signoff/echolock.toml model --corner slow` and `python3 -m benches.loop --model --corner typ` and `--corner fast` with a SIGNOFF_DIR of each, the three side by side on commit a27f5a9's tree (run folders not kept). Every other pump figure, among them all the static, drive, skew, overlap, zero and kick figures, is the same to the last printed digit, since its decks did not change.

| Figure | typ, 6926654 | typ, now | slow, 6926654 | slow, now | fast, 6926654 | fast, now |
|--------|------|------|------|------|------|------|
| zero at 0.5 V (ps) | 22.32 | 15.23 | 25.75 | 16.00 | 21.11 | 15.25 |
| zero at vdd − 0.5 V (ps) | 18.12 | 10.92 | 41.66 | 36.00 | 11.92 | 8.03 |
| zero_slope_ps_per_v | −2.80 | −2.88 | 11.57 | 14.55 | −5.66 | −4.44 |
| frac_departure_rms_ps | 1.212 | 1.580 | 1.531 | 1.532 | 1.214 | 1.127 |
| level of the pattern case (V) | 1.250 | 1.445 | 1.188 | 1.023 | 1.313 | 1.407 |

The slope moved by 3.0 ps/V at slow, because the long sweep's memory lifted the zero at 0.5 V more than at vdd − 0.5 V there. That is more than the spread of one reading, and the new figure is the one that holds for a pump carrying no net charge. The row stays met with 15.5 ps/V of margin. The departure at typical moved with the case's level: the same deck at 1.4454 V gave 1.578 ps rms (a script calling `pump.fractional` by hand, run folder not kept), against 1.212 ps at vdd/2. The row stays met with 3.4 ps of margin at its worst corner. The pump's decks took 302, 317 and 327 core seconds at typ, slow and fast in these runs, against 432, 419 and 466 for the pump bench in the sign-off run of 6926654, most of the saving in the outer zeros.

## 43. Convergence record

Every deck of the bench was run once more with reltol divided by three and its steps and sweep spacing halved, by `make converge BENCH=pump CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core), and compared with the clean-clone sign-off run of commit 6926654. The transients' reltol of 1e-4 fell to 3.3e-5 and their step and longest step from 2 and 20 ps to 1 and 10 ps (the held sweep, the outer-level sweeps, the drive, the calibration and the fractional run). The static decks' DC sweeps of the output took 12.5 mV steps in place of 25 mV, and the operating points took the tighter reltol. The C2 deck is one AC point and has no spacing to halve. Fast is the corner of least margin, with 30 mV of boost window and 99 ps of reset pulse margin, and it holds the least margins of the zero, skew-off and gate-overlap rows as well.

The zero, slope, skew, gain, match, leakage and departure figures are errors whose ideal is zero, so a move is held to a tenth of the row's limit, and the flat-step count may not move. Every move of these figures is also inside a tenth of its margin, the stricter test, where the largest share is the gain error at typical, which moved 0.29 points against 0.39. Table 16 gives the figures that the rows judge.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | mismatch_max_pct | pump_match | 0.4028 | 0.4028 | 0 | 0.2 | yes |
| typ | leakage_na | pump_leakage | 0.0002131 | 0.0002138 | +7e-07 | 0.1 | yes |
| typ | boost_window_v | pump_boost_rule | 0.3008 | 0.3008 | 0 | 0.03008 | yes |
| typ | flat_steps | pump_flat_steps | 0 | 0 | 0 | 0 | yes |
| typ | gain_error_pct | pump_gain_linearity | 1.133 | 1.421 | +0.288 | 0.5 | yes |
| typ | zero_offset_ps | pump_zero | 9.919 | 10.32 | +0.401 | 2.5 | yes |
| typ | skew_on_ps | pump_skew_on | 22.02 | 22.03 | +0.01 | 3 | yes |
| typ | skew_off_ps | pump_skew_off | −9.383 | −9.287 | +0.096 | 3 | yes |
| typ | gate_overlap_margin_ps | pump_gate_overlap | 682.7 | 681.9 | −0.8 | 68.27 | yes |
| typ | pulse_margin_ps | pump_reset_pulse | 187.3 | 186.8 | −0.5 | 18.73 | yes |
| typ | zero_slope_ps_per_v | pump_zero_slope | −2.8 | −2.921 | −0.121 | 3 | yes |
| typ | frac_departure_rms_ps | pump_frac_departure | 1.212 | 1.326 | +0.114 | 0.5 | yes |
| fast | mismatch_max_pct | pump_match | 0.4121 | 0.412 | −0.0001 | 0.2 | yes |
| fast | leakage_na | pump_leakage | 0.004174 | 0.004174 | 0 | 0.1 | yes |
| fast | boost_window_v | pump_boost_rule | 0.03008 | 0.03008 | 0 | 0.003008 | yes |
| fast | flat_steps | pump_flat_steps | 0 | 0 | 0 | 0 | yes |
| fast | gain_error_pct | pump_gain_linearity | 0.6962 | 0.6568 | −0.0394 | 0.5 | yes |
| fast | zero_offset_ps | pump_zero | 14.35 | 14.72 | +0.37 | 2.5 | yes |
| fast | skew_on_ps | pump_skew_on | 21.5 | 21.67 | +0.17 | 3 | yes |
| fast | skew_off_ps | pump_skew_off | −12.29 | −12.13 | +0.16 | 3 | yes |
| fast | gate_overlap_margin_ps | pump_gate_overlap | 460.1 | 459.3 | −0.8 | 46.01 | yes |
| fast | pulse_margin_ps | pump_reset_pulse | 98.78 | 97.82 | −0.96 | 9.878 | yes |
| fast | zero_slope_ps_per_v | pump_zero_slope | −5.655 | −5.433 | +0.222 | 3 | yes |
| fast | frac_departure_rms_ps | pump_frac_departure | 1.214 | 1.157 | −0.057 | 0.5 | yes |

The tightened runs took 630 core seconds at typical and 660 at fast (wall 632 and 662 s, each beside three other simulations), against 432 and 466 core seconds in the CI run. The fast run was started from the files of commit 0af2abc before they were committed, and the typical run ran on the tree of commit 772164c. The bench keeps its setting.
