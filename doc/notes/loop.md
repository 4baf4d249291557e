# Loop bench design notes

These notes record what failed while the whole loop was brought up in ngspice, why it failed and what was changed. Their run folders were not kept.

## 1. Accumulated quantisation sits about a constant

The first behavioural loop (run loop_beh_main) placed the reference on the divider edges net of the modulator's accumulated excess counted from reset, and the loop drifted by 800 ps over 40 cycles. The modulator's signal path delays the fraction by two cycles, so the accumulated excess of a settled MASH 1-1-1 sits about -2 times the fraction (about -1.8 input cycles at N 19.6) rather than about zero, while a locked loop centres the raw phase error. The quantisation is now taken about its long-run mean (measure.mean_excess), so a perfect lock reads zero.

## 2. Modulator start-up drives the pump

With the PFD enabled at the first governed divider edge, the first three moduli after reset carry a one-off excess of about 3.6 input cycles of integrated error. The pump integrated it and the net phase went from -51 ps to -116 ps before it turned (behavioural run). The PFD is now enabled at the divider edge, after the start-up, where the integrated quantisation equals its mean over the next 64 cycles (closing_edge), so the loop sees only the planted step. The next behavioural run started at -48.5 ps and held 19 ps and 65 ppm.

## 3. Reference edge placed one half edge late

The first 50 ps step came out as 99 ps. The reference crossing at vddl/2 lies half a 100 ps edge after the pulse source's delay, plus the 50 ohm and input delay. The pre-run now measures the crossing's delay after a known source edge and subtracts it.

## 4. No operating point for the whole loop

Every operating point of the whole transistor loop ended in NaN ("temperature limiting function received NaN"), with and without self-heating, with the divider's node guesses, with guesses taken from a converged power-up transient, with gmin and source stepping and with ngspice's transient operating point. A supply ramp from zero with gear integration settles the loop. Every transistor run therefore starts with a power-up session: the supplies ramp in 100 ns and the run goes on to 3 us at a 5 ns step under gear, with the tank at rest, the MMD and the modulator in reset, the PFD off and the filter preset to vmid. Its last point is written as an ascii raw file, and the oscillating session starts from it through .ic on every node except the coil, tank, core and tap nodes. That operating point needs dynamic gmin stepping and takes about 70 s, and KLU cannot be used for it, because it refuses .ic on the nodes between series rppd segments ("KLU mode cannot create a new element").

## 5. Core enable is slow

Enabling vco_core at the end of the power-up left the tank dead for over 20 ns (run loop_tr_pre0 with core_en). Its tail mirror holds several pF of gate, which the 50 uA reference charges at about 15 mV/ns from zero. The core is now enabled with the supplies, and the kick comes at the start of the oscillating session, long after the mirror has settled.

## 6. Breakpoints multiply the steps

A breakpoint source every 4 ps (50 steps a carrier cycle) gave 220 steps a cycle, because ngspice cuts the step after each breakpoint. It was removed. With XSPICE devices present ngspice sets trtol to 1, and the truncation error then sets the step while the tank runs.

## 7. Amplitude settles slowly after the kick

In the first transistor pre-runs the tank's differential peak fell to about 0.25 V after the kick and then grew slowly, because the core's tail mirror was still charging (Loop runs record, attempt 5). With the bias settled over the 3 us power-up, the kick brings the peak to 0.534 V at once, and it then falls slowly to 0.521 V at 30 ns while the rate falls by about 120 ppm (run e2_run, typical, preset released at 15 ns). The loop closes on this slow drift, and the start frequency error that the bench prints includes it.

## 8. Options do not change after stop and resume

A transient that is stopped with `stop when time > T` and resumed keeps its integration method and its maximum step, whatever `option` sets in between. An LC oscillator stopped at 100 ns and resumed after `option method=trap` and `option maxstep=4p` gave the same 5627 time points and the same frequency as the unbroken gear run. The power-up and the oscillating part are therefore two sessions joined by .ic (section 4), and not one session with two step limits.

## 9. Pump not settled when the loop closed

The first complete transistor run did not lock. For 16 cycles each reset pulse put about -0.4 pC on the filter whatever the sign of the phase error, because the pump's bias had not settled when the PFD was enabled 430 ns after the ramp: vbn's 10 pF was still charging from it_cp and the replica servo slewed its node rep until about 1.9 us, so the up current stayed near 100 uA while the down side dumped the output's charge. The preset had also left C1 136 mV below vmid. The loop now closes only after the 3 us power-up, where rep has settled to 1.2565 V (it is within 2 mV of that from 2.5 us, power-up deck p2 at typical), and the pump bench times the same start-up as a project row.

A running reference cut the power-up's long step at every edge, and 2 us of power-up took over 6 minutes. The reference is held low through the power-up, which then takes 34 s for 3 us.

## 10. Stop and resume fails in the transistor loop

The reference was first placed inside the main run: the run stopped after the first divider edges, and `alter` moved the reference and the PFD enable before `resume`. This worked on the behavioural loop and on an LC test deck, but every transistor run (typical, slow and fast) ended at the stop time with "Timestep too small", also with the stop moved to 34.3 ns and with no `alter` at all, while the same deck without the stop ran on. The reference is now placed by a pre-run that ends after the second governed divider edge and prints the placement, and the main run repeats the pre-run up to that point. The probe pulse that times the reference crossing is in series with the running clock, so both runs see the same sources until the pre-run's end.

## 11. Frequency preset from the oscillator bench

The tuning preset from the oscillator bench with its real loads and bias, at the same 50 steps a carrier cycle, put the loop's free-running rate within +96 ppm of the target 2 ns after the kick (run e2_run, typical). The pre-run no longer corrects vtune, which saves a second power-up and oscillating pre-run. The bench prints the start frequency error that this leaves.

## 12. Fractional-mode balance away from the bench's zero

The first typical run with a settled pump (attempt 6 in the Loop runs record) corrected with the right sign from the first cycle but did not hold: 426 ppm and 90 ps after 40 cycles. A fit of each cycle's pump charge against its raw error gives 0.46 to 0.48 fC/ps, close to I_cp, but the charge summed over the modulator's pattern balances about 60 ps to the late side of the pump bench's zero (45.67 ps). The loop therefore saw a step of about 155 ps, not 50 ps, and was still swinging towards the balance point at cycle 40. In fractional mode the raw error swings by about ±300 ps every cycle. The pump's start-up case shows the up current 6.7% below the down current after 4 us of pulses (Detector, pump, filter and monitor design notes, section 10). Over a reset overlap of about 0.9 ns that is about 27 fC a cycle, which alone moves the balance by about 60 ps. The static bench starts its three cycles from an operating point and does not see the sag. The reset pulse is also short of the up path's turn-on (the pump_reset_pulse row misses by 508 ps at typical). This is not mended yet. The mend is in the PFD's reset delay and the pump's replica servo, and the bench's zero must then agree with the balance of a fractional run. The first mend is in the pump's replica servo (Detector, pump, filter and monitor design notes, section 11): with it the typical run's balance moved from 60 ps to 24 ps late of the bench's zero and the run held 7.0 ppm and 55.5 ps (attempt 9 in the Loop runs record). The rest of the offset is the fractional balance of the pump's own nonlinearity (15.5 ps in the pump's fractional case) and what is left of the servo's lag, and the reset pulse is still short.

## 13. Loop decks built on the IP netlist

The transistor decks no longer assemble the top level from the other benches' deck text. Each session instantiates circuits/echolock.sp as Xip on the IP's own ports, and defines the logic boundary echolock_ctrl itself. The stand-in ties the block enables, the band code and the trim to vdd or vss through zero-volt sources, holds the release sources of the PFD enable, the MMD reset and the preset, supplies vmid, and carries mash111 in d_cosim. Around Xip the bench drives ref_clk through 50 ohm and rst_n through 1 kohm, holds standby and the bus inputs at vss, and loads each clock output with the load of the port table. Nodes inside the IP are probed by hierarchical name (xip.vtune, xip.div_clk, xip.xctrl.p_raw3), the kick is applied between xip.tank_p and xip.tank_n, and the pump current is read through the zero-volt source inside the netlist as i(v.xip.vicp).

The device inventory of the flattened pre-run decks (ngspice `inventory`) is given below for the deck of the previous bench and the new one. The power-up decks have the same counts without the kick's current source and the reference's probe source.

| Device | Previous deck | echolock deck |
|--------|---------------|---------------|
| PSP103 MOSFET | 476 | 476 |
| VBIC HBT | 200 | 200 |
| r3_cmc resistor | 149 | 149 |
| Resistor | 454 | 454 |
| Capacitor | 533 | 533 |
| Inductor and coupling | 2 and 1 | 2 and 1 |
| Current source | 1 | 1 |
| adc_bridge, dac_bridge, d_cosim | 1 each | 1 each |
| Voltage source | 14 | 25 |

Only the voltage sources differ. Two meters that no figure reads were dropped (the coil's centre-tap meter and the meter on the pump's bias), and the stand-in ties 13 control pins (five enables, five band bits and three trim bits) to the supplies where the previous deck wired them straight to vdd or vss. The boost source became the tie of boost. The run session therefore holds 1035 nodes by .ic against 1023, the 13 tie nodes less the pump's bias meter node.

Both benches were run at typical up to the end of the pre-run, with ECHOLOCK_JOBS=1 and the leaf cells taken from one copy of the committed circuits through $SIGNOFF_NETLIST. The previous bench ran as a copy of its committed module that stops after the pre-run (run folder not kept), and the new one as `python3 -m benches.loop --corner typ --prerun-only` (run folder not kept). Both chose code 14 with K_vco 66.3 MHz/V and a detector zero of 45.82 ps. The power-up end states agree on all 1062 nodes that both decks have, within 0.58 uV (the largest difference is on a node inside the PFD). The pre-run measures are listed below.

| Measure | Previous deck | echolock deck |
|---------|---------------|---------------|
| ref_offset | 50.149 ps | 50.149 ps |
| origin | 12.236111521 ns | 12.236101521 ns |
| ref_index | 3 | 3 |
| ref_delay | 36.190139497 ns | 36.190129497 ns |
| enable_at | 40.236111521 ns | 40.236101521 ns |
| run_end | 368.23611152 ns | 368.23610152 ns |

The divider edges, and with them the placement, moved by 10 fs. The bench's wall and core times to the end of the pre-run were 507 s and 606 s for the previous deck and 555 s and 636 s for the new one, on a host shared with other runs. A 20 ns oscillating run from the new pre-run deck with the main run's saves (run folder not kept, 272 s) wrote every column of the waveform file, and the tank ran at 4.9001 GHz with a 0.528 V peak.

The new power-up log carries six OSDI debug warnings (V(i2,c) above vmax) on rppd segments inside the MMD cells, which the previous log does not have. They appear at the top of the log, and the end states agree, so they were not traced further.

## 14. Reference placed inside the run session

The separate pre-run repeated the first 40 ns of every run, about 6.7 of the 30 core-minutes of a 10-cycle typical run, because stop and resume fails in the loop deck (section 10). The run session now places the reference itself. ref_place (circuits/behavioural/ref_place.sv), a small module in d_cosim, sends one probe pulse at 2 ns to time its own path to the reference pin, watches the first two governed divider edges at the PFD pin after the release, takes the origin of the divider's edge grid from them net of the modulator's quantisation, and starts the reference clock so that every reference crossing leads its divider edge by the detector's zero. It enables the PFD half a reference period before the closing edge and raises a done flag after the cycles asked for, which the deck's `stop when` watches, so the session needs no predicted stop time. The bridges' delays and the module's own output delay lie in the probe's path and in the divider edges alike, so they cancel. Check decks with a pulse source for the divider and a kit buffer on it (short scripts, not kept) put the reference 0.45 to 0.94 ps from the offset asked for, about the adc_bridge's resolution of one time step at a 4 ps step.

Icarus runs one simulation a process. With ref_place as a second ivlng d_cosim instance beside the modulator, ngspice printed "This VVP simulation has already run and can not be reused" and one of them never ran, and a small deck with both ended in a segmentation fault. The modulator and the placer are therefore one image (circuits/behavioural/loop_cosim.sv), instantiated at the top of the deck with its outputs on the stand-in's p_raw nodes and on xip.pfd_en. The stand-in keeps the modulus bits' kit buffers. The power-up session carries the modulator alone, with the reference held low.

The tuning preset takes three points on the band (0.8 V, vdd/2 and vdd − 0.8 V) and a quadratic through them. On band 13 at typical the curve's two halves differ by 4.5% in slope (30.61 and 29.26 MHz), which a straight line between the ends would turn into about 0.7 MHz (140 ppm) of preset error.

The first typical run of this method lost its stop condition: the deck's save list left out place_done, so `stop when` printed "no such node" at every step and the run went on to its time bound (attempt 14 in the Loop runs record, section 7). The stop node is now saved with the waves.

## 15. Detector zero at the loop's level

The pump bench measures the detector zero with the output held at vdd/2, while the loop runs at its preset, about 1.11 V on the transistor oscillator and 1.01 V on the carrier-free one at typical. The zero moves with the output's level, 58.22 ps at 1.25 V, 71.53 ps at 1.1107 V and 81.68 ps at 1.0111 V (`zero_offset_ps` in benches/pump.py, run by hand, 107 s each, run folders not kept), because the switch gates turn on and off against nodes that follow the output (Detector, pump, filter and monitor design notes, section 19). With the zero from vdd/2 the typical 10-cycle run placed the reference 13 ps early of the pump's balance and printed 225.1 ppm (attempt 14). Both loop runs now measure the zero with the output at their own preset.

## 16. Settling run

The settling run closes the loop on the transistor PFD, level shifters, pump and filter, with bias_beta, bias_track, the varactor and vtune_monitor as loads, around a behavioural oscillator and divider (circuits/behavioural/settle_osc.sp and benches/settle.py). The oscillator has no carrier. Its phase is a node, integrated from the measured tuning curve on the loop's band, with a share of the frequency that follows vtune through one pole as the vco bench's step deck shows. The divider's output is a function of that phase, rising at each cycle count of the modulator's twin, into the transistor cml2cmos on the PFD's div pin (section 18). The reference is a pulse source behind 50 ohm with 100 ps edges. The phase of the carrier-free oscillator is known before the loop closes, so the reference, the PFD enable and the preset release are placed from it, with the reference 50 ps late of lock. A short deck with the PFD held first times the divider's path through the converter and the reference's path to the PFD pins. The behavioural divider has no chain delay. A constant delay in the feedback path moves only the oscillator's phase at lock, not the phase error at the PFD, and adds about 0.04 degrees of loop phase at 1 MHz for 100 ps. A fit of it on the transistor chain, driven by sine taps at the loop's rate, found no operating point at fast, with the oscillator's tap level and with the divider bench's (settling bench runs at fast, run folders not kept), so it was left out (signoff/pending, settle_divider_delay).

Table 16 lists what the bench fits at each corner, with no cache.

| Fit | Deck | Use |
|-----|------|-----|
| tuning curve, seven points 0.5 V to vdd − 0.5 V | vco_core, tank and loads, bias_track | phase table, preset, K_vco |
| lagging share and time constant | vtune step of the same band, shares at 2 ns and 50 ns | pole on the oscillator's control |
| paths to the PFD pins | the run's own deck, PFD held, 8 cycles | reference placement |
| detector zero at the preset | the pump's stepped sweep | phase error and placement |

The first settling run put the divider and ref_place in d_cosim, in one Icarus image, on XSPICE's d_osc. At typical the reference lost its falling edge 13 cycles after the loop closed, the PFD saw no reference for one cycle, the pump delivered −786 fC, and the loop slipped cycles before it settled again (`python3 -m benches.settle --corner typ`, run folder not kept). The likely cause is that d_cosim cannot take back a step (its source says that it has no support for abandoning the current time step): when ngspice rejects a time step after the co-simulator has moved on, the event that the co-simulator posted in that step goes with the step, and the co-simulator does not post it again. The transistor loop runs at a fixed 4 ps step and lost no edge in any run here, while the settling run's step varies with the pump's activity. The settling run therefore has no event-driven part at all.

A B-source sets no breakpoints. In the path deck at typical, at a maximum step of 50 ps and a reltol of 1e-3, the buffer's edge at the PFD pin moved by up to 16.5 ps from its due time at 1e-4 and 20 ps still by 0.9 ps, while a 10 ps maximum step held it within 0.1 ps at four times the steps. The run folders of these path decks were not kept. A voltage source with corners every 20 ps within 150 ps of each edge's expected time at the pin now sets the breakpoints. With the PFD held, the buffer's path then spreads by less than 0.1 ps (run folder not kept). The comb of the path deck was first centred on the divider's phase instead of the pin, and at slow, where the buffer takes 157 ps, the edges fell past it and the path spread by 1.76 ps (`python3 -m benches.settle --corner slow`, run folder not kept). It is now centred 150 ps late, about the buffer's delay. In the typical run it moved by about 1 ps between the edges before the PFD is enabled and those after (`python3 -m benches.settle --corner typ`, run folder not kept), because the PFD flop's clock pin loads the buffer differently in reset, so the run checks every divider edge against its phase within 2 ps, and the phase node against the table's integral over the saved control within 0.5 ps. Section 18 gives the comb for the converter that has since replaced the buffer.

## 17. Ten cycles started at the loop's expected balance

The transistor run now places each reference crossing ahead of its divider edge by the detector zero plus the pump's lean, both from one call of the pump bench with the output at the loop's preset (`zero_and_lean_ps` in benches/pump.py). The zero is the held sweep's. The lean is the zero of the line through charge against error under the settled modulator's pattern, less the held zero. A loop in fractional mode balances where the charge over the pattern nets to zero, not where one held cycle does, and the pump bench measures that point on the pump alone before the run. The loop's own line zero is known only after its run, and benches share no results, so it cannot place the run. The zero plus the lean is therefore the honest start of a held loop: if the loop balances where the pump does, the ten cycles have nothing to drift towards, and the hold figures are those of a held loop. The phase errors, the hold figures and the sign of each correction stay net of the detector zero alone, as the rows are defined, so start_phase_error_ps now reads about the lean.

The bench prints the balance figures listed in Table 17.

| Figure | Definition |
|--------|------------|
| charge_zero_ps | raw error at which the line through each cycle's charge against its raw error crosses zero |
| detector_zero_ps | zero of the held sweep at the preset |
| pump_lean_ps | the pump bench's line zero under the pattern less detector_zero_ps |
| balance_ps | charge_zero_ps − detector_zero_ps − pump_lean_ps |
| balance_raw_ps | charge_zero_ps − detector_zero_ps |

The line's slope must have the sign of the tuning gain, or the bench fails (measure.charge_zero). closing_edge, which both loop runs use to choose the divider edge at which the PFD is enabled, is now in benches/measure.py, so the settling run no longer imports the loop bench.

## 18. Settling run's divider edge through cml2cmos

The settling run drives the PFD's div pin through the transistor cml2cmos, as the MMD does in the IP and as the pump bench now does for its zero. Each side of the MMD's output is a B-source following the oscillator's phase, with the levels, the 0 to 100% ramps of a rising and a falling side, the high time and cell 0's load resistor that the pump bench takes from the divider bench at each corner (`divider_output` in benches/pump.py), and the MMD's 10 fF wire load on each converter pin. The output rises at each cycle count of the modulator's twin and stays high for about 400 ps, as the MMD's does. The converter takes its bias from bias_track's it_c2c and its starting guesses from the divider bench.

Table 18 lists the divider's path from its phase to div_clk from the path deck with the PFD held (`python3 -m benches.settle --corner CORNER`, run folders not kept). Every path spread by less than the 0.5 ps that the bench allows.

| Corner | Drive | Comb, from each edge's phase (ps) | Path (ps) |
|--------|-------|-----------------------------------|-----------|
| typ | kit buffer, before | 0 to 300 | 128.40 |
| typ | cml2cmos | −150 to 700 | 259.62 |
| typ | cml2cmos | −100 to 700 | 259.82 |
| slow | cml2cmos | −150 to 700 | 380.00 |

A B-source's pwl carries its end segments on outside its corners. The first path deck with the converter found the p side at −2.07 V and the n side at 9.71 V at its operating point, extrapolated from the first edge's ramps back to zero phase, and the transient failed at its first point in the converter's follower. Each side now has flat corners at both ends at its rest level.

The comb of breakpoints must also cover the converter's input ramp. At typical, with the comb about the pin alone (110 to 410 ps after each edge's phase), the path read 262.13 ps and spread by 1.54 ps over 8 cycles, against 259.66 ps at a 5 ps maximum step with no comb. A comb from 100 ps ahead of the phase to 460 ps read 259.81 ps with a spread of 0.04 ps, and 259.68 ps with the comb moved 9 ps against the edges (path decks run by hand, run folders not kept). The comb now runs from 100 ps ahead of each edge's phase to 100 ps past its settled time at the pin in the run, and to 700 ps in the path deck. A first typical run with the comb from 150 ps ahead to 150 ps past the pin took 1665 s beside six other simulations, about three times the run with the kit buffer, with 86,140 time points.

The path deck logs "The temperature limiting function received NaN" during its operating point with and without the converter, and gmin stepping then completes.

## 19. Two runs side by side

The loop bench takes the band preset first (three oscillator points), then starts its transistor run (`python3 -m benches.loop --no-settle --preset CODE VTUNE KVCO`) and its settling run (`python3 -m benches.settle --code CODE`) as two processes at once. Each run makes its own block measurements in its own run folders, and its log lines are passed on with the run's name. The core seconds of each run are the resource use of its process and of every simulation it waited for, read when the process is reaped, and the preset's are counted to the transistor run. The bench prints transistor_wall_s, transistor_core_s, settle_wall_s and settle_core_s beside its own wall_time_s and core_time_s. Under the sign-off run every other bench runs one simulation at a time, and this bench runs two.

## 20. First run started at the expected balance

The loop bench was run once at typical with the changes of sections 17 to 19 (`python3 -m benches.loop --corner typ`, attempt 17 of Loop runs, section 10). The loop balanced 2.99 ps early of the detector zero plus the lean (balance_ps −2.987, balance_raw_ps 0.700, lean 3.69 ps on a zero of 60.85 ps), and no cycle of ten had the wrong sign. It held 114.2 ppm and 12.40 ps over its last cycles, still drifting late by about 1 ps a cycle, which is now the oscillator's start 61.7 ppm slow of the target rather than the balance. The settling run met both settled rows (3.20 ppm, 4.28 ps, 0.476 us) through the converter. The bench took 1678 s of wall time and 3260 core seconds, its transistor run 1675 and its settling run 1584, beside other simulations. The settling run through the converter costs about three times its run with the kit buffer, so the two runs now take about as long as each other.

## 21. Run time of the loop bench

Attempt 17 at typical (Loop runs, section 10) took 1678 s of wall time and 3260 core seconds, against about 30 core-minutes a corner and about 18 minutes of wall time that CI can give the bench. Table 21 lists where its time went, from the run folders of that run (wall seconds of each deck, beside four to six other simulations).

| Run | Deck | Wall (s) |
|-----|------|----------|
| bench | band choice, three one-point oscillator decks, and the three-point preset deck | 38 |
| transistor | power-up | 84 |
| transistor | operating point and calibration of the pump's phase decks | 23 |
| transistor | held sweep, 44 cycles | 274 |
| transistor | fractional case, 42 cycles | 275 |
| transistor | run session, 31,669 points at the fixed 4.08 ps step over 128.7 ns | 983 |
| settling | seven-point tuning curve and vtune step | 147 |
| settling | path deck, PFD held, 8 cycles | 37 |
| settling | operating point, calibration and held sweep at 1.011 V | 288 |
| settling | run, 79,992 points over 2.098 us | 1113 |

The transistor run's core seconds exceed the sum of its decks by about 280 s. The Icarus side of d_cosim costs under a second of it (section 25), and the rest was not traced. In the path deck, which has the run's circuit, ngspice solves 2954 equations, takes 2.7 Newton iterations a point and spends 83% of its time loading the devices, so the time of a deck follows its points. In the settling run, 29,832 points lie at the 50 ps maximum step and cover 1.49 us of the 2.10 us. Each 20 ps interval of the comb takes four or five points, because ngspice cuts the step to a tenth of the interval at every breakpoint, and the comb spans 510 ps of every cycle.

The zero and the lean that the loop takes from the pump are now measured by `loop_zero_and_lean_ps` in benches/pump.py, and the settling run's zero by `loop_zero_ps`. Both run the pump bench's own decks, cut short. The held sweep runs from late to early and the zero lies 40 to 90 ps late of the calibrated edge, so only its first 25 points are run (+100 ps to −20 ps about the calibrated edge). Points after them do not act on them, so they are the same transient as the pump bench's and cross the zero in the same place. When fewer than five points lie early of the zero, the whole sweep is run. The fractional case keeps its first three offsets (−60, 0 and +60 ps), which are the only ones its line zero is fitted to, with the pattern of the whole case. At typical with the output held at 1.1107 V, on one tree, the whole decks and the cut ones gave the same zero (60.8516 ps) and leans of 3.6868 and 3.6864 ps, and took 677 and 438 s of wall time and 607 and 397 core seconds (function calls run by hand, side by side, run folders not kept). The held sweep went from 302 to 185 s and the fractional case from 350 to 229 s.

Four other levers were measured and left out.

- A larger maximum step in the settling run (200 ps) or a wider comb spacing (30 ps) moved its settled figures by far more than their noise allows (section 22).
- A comb spacing of 40 ps moved the converter's path by 0.37 ps in the path deck (260.18 ps against 259.82 ps, spread 0.24 ps against 0.04 ps). A spacing of 30 ps moved it by 0.01 ps, and a 5 ps maximum step with no comb read 259.67 ps (path decks at typical, run by hand, run folders not kept).
- Fewer settling cycles move the last window. Read from the first cycles of attempt 17's own record, the settled figures are 3.20 ppm and 4.28 ps after 256 cycles, 0.17 ppm and 6.04 ps after 240, 4.54 ppm and 6.10 ps after 224, and 7.91 ppm and 7.55 ps after 192, because the net phase still wanders by several ps over the last 128 cycles.
- The two runs measure their zeros at levels 0.1 V apart, where the zero differs by about 10 ps, so neither can take the other's. The transistor run's preset takes three oscillator points and the settling run's table seven others, so one deck for both saves one point.

## 22. Settled figures move with the settling run's time steps

The settling run at typical was run again from attempt 17's fit, paths and zero with one change to its time steps at a time (benches/settle.py with the constants changed, run by hand on the tree of attempt 17's circuits, run folders not kept). Table 22 lists what each printed against attempt 17's run.

| Deck | Points (rejected) | settle_freq_error_ppm | settle_phase_error_ps | settle_time_us | largest divider edge departure (ps) |
|------|-------------------|-----------------------|-----------------------|----------------|-------------------------------------|
| attempt 17: 50 ps maximum step, 20 ps comb | 79,992 | 3.202 | 4.276 | 0.476 | 0.253 |
| 200 ps maximum step | 58,901 (6,107) | 3.156 | 2.807 | 0.172 | 0.228 |
| 30 ps comb | 69,797 (5,690) | 1.460 | 0.235 | 0.188 | 0.403 |
| both | 48,669 (6,271) | 2.128 | 0.054 | 0.180 | 0.436 |

Every deck started within 0.12 ps of attempt 17 (−49.87 ps), and the net phase stayed within about 2 ps of attempt 17's course through the first 0.5 us. After it, the courses drifted apart by up to about 7 ps in single cycles, and the settled phase moved by up to 4.2 ps and the frequency by up to 1.7 ppm, while the converter's path in the path deck moved by 0.01 ps or less. These run decks took 3.3 to 3.7 Newton iterations a point, against 2.7 in the path deck, and rejected 8 to 11% of their points, so the decks with fewer points saved far less time than points. The likely cause is the pump's net charge a cycle, which the loop nulls. At the pump's slope of about 0.44 fC/ps, 4 ps is about 1.8 fC out of the 100 to 200 fC that each cycle moves under the modulator's pattern, which is within what trap at a reltol of 1e-3 resolves when the steps through the pump's switching change. The settled rows therefore carry a numerical spread of several ps and ppm at typical, inside their limits of 10 ps and 10 ppm, and the settle time moves with whichever window is marginal. The deck keeps its 50 ps maximum step and 20 ps comb, so its figures stay those of attempt 17's deck.

## 23. Bench time after the shorter zero decks

The loop bench with the zero and lean of section 21 was run at typical and at fast side by side (`python3 -m benches.loop --corner typ` and `--corner fast`, Loop runs, section 11, run folders not kept). At typical it printed every figure of attempt 17, with the lean 0.0004 ps apart, and took 1800 s of wall time and 3542 core seconds, against 1678 and 3260, because the run session and the settling run, unchanged, ran 21 to 29% slower beside the other simulations of the machine. At fast it took 2114 s and 3961 core seconds. The run session and the settling run's 256 cycles take about two thirds of the bench's core seconds, and neither can be shortened without changing what its figures are (sections 21 and 22, and Loop runs, section 3), so the bench stays well above the 30 core-minutes a corner and 18 minutes of wall time that CI gives it.

## 24. KLU, a longer settling step and the loop's zero decks at the runs' tolerance

CI's time was far outside its budget with the bench of section 23 (Sign-off run failures, section 5), so the loop bench's decks were timed again with one change at a time, each from a deck of the clean-clone sign-off run of commit cc0ce1a at typical, edited and run by hand with `ngspice -b deck.sp` beside one to three other simulations (scratch folders, not kept).

- **KLU in the run session.** The first 12 ns of the run session took 206 s with the sparse solver and 123 s with `.option klu`, with the same points (2982) and the tank voltage within 3 nV, the divider pin within 5 fV and vtune within 0.4 nV of the sparse run. KLU had stopped the session before ("KLU mode cannot create a new element"), because an `.ic` asked for a matrix element that KLU's fixed pattern lacks. A search over the 1070 `.ic` nodes, one group of decks at a time, found 30 such nodes, all in the resistor ladders of vtune_monitor and bias_track, and each joins only rppd terminals; why the resistor's model leaves such a node without the element was not traced. `spice.klu_refused` finds them from the netlists, and the session leaves their `.ic` out, so they take their voltage from their neighbours through the resistors.
- **KLU in the power-up.** 54 s against 71 s, with the end state within 1.4 nV on all 5237 nodes.
- **The settling run.** Over its first 0.3 us (37 cycles), the deck of section 22 took 175 s; with KLU 164 s; with a 200 ps longest step 148 s; with KLU, a 200 ps step and 40 ps between the comb's corners 90 s. The last moved the divider edges at the PFD pin by at most 1.13 ps against the first and vtune by at most 1.45 mV, with no drift over the 37 cycles. Section 22 found that the settled figures carry a numerical spread of several ps and ppm whichever steps are taken, so the deck now takes the faster steps; the run's own check holds every divider edge within 2 ps of the oscillator's phase.
- **The loop's zero decks.** The held sweep and the fractional case that give the loop its zero and lean now run at reltol 1e-3, the tolerance of the loop runs themselves. At typical the zero moved from 10.385 to 10.364 ps and the line's zero under the pattern from 9.929 to 9.686 ps, and the decks took 114 and 120 s against 145 and 167 s. A 100 ps longest step in the same decks moved the zero to 1.24 ps and was left out; the pump's decks keep their 20 ps step.

With all four, `python3 -m benches.loop --corner typ` (working tree before the commit that brought them in, run folders in a scratch folder, not kept, beside the pump bench) printed the figures below, against the sign-off run of cc0ce1a.

| Figure | this run | cc0ce1a |
|--------|----------|---------|
| hold_freq_error_ppm | 123.8 | 122.6 |
| hold_phase_error_ps | 8.57 | 8.74 |
| sign_errors (of judged cycles) | 0 of 9 | 0 of 9 |
| balance_ps | -1.125 | -1.37 |
| pump_lean_ps | -0.677 | -0.46 |
| settle_freq_error_ppm | 5.137 | 5.011 |
| settle_phase_error_ps | 7.638 | 7.292 |
| settle_time_us | 0.14 | 0.18 |
| largest divider edge departure in the settling run (ps) | 1.11 | 0.23 |
| transistor run, core seconds | 1191 | 2100 |
| settling run, core seconds | 948 | 1972 |

The run session took 883 s of wall time and the settling run 684 s, against 1901 and 1861 s in the sign-off run.

## 25. Run time: what did not shorten the bench

Three more ways to shorten the loop bench were tried or traced from the decks of the clean-clone sign-off run of d9226d4 (Sign-off run failures, section 6). None shortened it, and none landed.

- **The co-simulator's share.** Section 21 found about 280 s of the run session's core time outside its decks, and the Icarus side of d_cosim was the first suspect. The run session at typical was run again by hand and its threads read from /proc after 90 s: the main ngspice thread had used 89.4 s and the Icarus thread 0.05 s. The modulator and the placer cost nothing measurable, so a compiled co-simulator would not shorten the run.
- **Looser absolute tolerances.** The first 24 ns of the same session with `abstol=1e-10 vntol=1e-5` added to the run's options took 204 s of core time against 210 s without them (both run side by side beside eight other simulations, 5925 points each), a gain of 3% that was not worth a change of the run's accuracy.
- **The pump's lean beside the run.** The lean under the modulator's pattern takes about 3.7 minutes at fast before the run session starts, and the settling run ends about 7 minutes before the transistor run. The lean cannot move after the session, because the placer puts the reference crossing at the detector zero plus the lean ahead of each divider edge, so the run needs it before it starts.

On this host the benches also run slower than they did for section 21. The amp bench of commit a42cc08, the commit timed in Sign-off run failures, section 4, took 185 s at typical by `signoff sim signoff/echolock.toml amp --corner typ` on an idle machine, against 67 s in that run, and the same bench of today's tree took 190 s. The core times of Sign-off run failures, sections 5 and 6, are therefore about 2.8 times those that the same work took when section 4 was measured.

## 26. Settled balance with the settling run's tolerance

In the clean-clone sign-off run of 3c4dea9 the settling run at typical, at reltol 1e-3 with a 200 ps longest step and 40 ps between the comb's corners, settled to a mean net phase error of −8.2 ps over its last 64 cycles, while the model settled at +1.0 ps, and model_agreement read 23.20%. The same run at reltol 1e-4 with a 50 ps step and a 20 ps comb settled at −0.22 ps. The cause is the one that section 22 suspected: the loop nulls the pump's net charge a cycle, a few fC against the 100 to 200 fC that each cycle moves under the modulator's pattern, and at reltol 1e-3 trap resolves that charge only to a few fC, which the loop integrates into a settled offset of several ps. Section 24's faster steps were judged against a spread that was itself mostly this numerical error.

Each setting was checked as the convergence rule asks, with reltol divided by three and the longest step and the comb's spacing halved together (`python3 -m benches.settle --corner typ --code 13 --tight`, and `python3 -m benches.loop --corner CORNER --agreement` for the runs of the setting itself, run folders not kept). The first row ran on the tree of commit 0668516 and the second on that of a0df1c3 (Loop runs record, section 15). Table 26 lists the figures at typical.

| Setting (reltol, longest step, comb) | settle_freq_error_ppm | settle_phase_error_ps | model_error_pct | largest course difference to the next row (ps) | core seconds |
|---|---|---|---|---|---|
| 1e-4, 50 ps, 20 ps | 2.912 | 0.520 | 7.17 | 0.91 | 1094 |
| 3.3e-5, 25 ps, 10 ps | 2.693 | 1.221 | 5.79 | not kept | 1728 to 1867 |
| 1.1e-5, 12.5 ps, 5 ps | 2.628 | 1.568 | 5.19 | | 2027 |

At 1e-4, 50 ps and 20 ps the settled rows moved by 0.22 ppm and 0.70 ps, inside a tenth of their margins (0.71 ppm and 0.95 ps), but model_agreement moved by 1.38 points against a tenth of its margin of 1.28, so the run takes the second setting. Its own check is the third row. The third row moved the second setting's figures by 0.07 ppm, 0.35 ps and 0.60 points, inside a tenth of their margins (0.73 ppm, 0.88 ps and 1.42 points). At fast, the corner of least margin for all three figures, the same check on band 22 moved settle_freq_error_ppm from 3.222 to 3.192, settle_phase_error_ps from 3.580 to 3.827 and model_error_pct from 6.63 to 7.16, inside a tenth of their margins (0.68 ppm, 0.64 ps and 1.34 points). The two checks ran side by side on the tree of commit 78c1d9f, one core each, with `--record` and then `python3 -m benches.loop --corner CORNER --compare RECORD` (run folders not kept); the fast one took 2079 core seconds. The second setting's own runs kept no record, so the course difference from its row to the third is not given.

The second setting costs about 1.7 times the first, and the settling run now takes 1808 to 1908 core seconds a corner beside four other simulations, longer than the transistor run, so it sets the loop bench's wall time.

A breakpoint can be written twice at one time in the run's waves. At fast, the first run at 1e-4 stopped on its check that the oscillator's phase rises through the run, because the two points at 1.393348 us differed by 1e-11 cycles of phase and no time. The check and the edge times now keep the later of two points at one time.

## 27. One preset and one zero sweep for both runs

The loop bench takes the band preset and the detector zero once, before either run starts, and both runs start from them. The preset is the transistor run's own (section 14): three oscillator points on the band, the quadratic through them, and the vtune at which it reaches the tank frequency that trap shows as the target at the run's fixed step of 1/(50 f). The zero comes from the leading points of the pump's held sweep at that vtune (section 21). The transistor run is given the band, vtune, K_vco, zero and the sweep's source shift, and runs only its fractional case for the lean. The settling run is given the band, vtune and zero, and the model's comparison takes the pump's part of its plant from the same sweep. Each value goes on the child's command line as the shortest text that reads back as the same double, so both runs start from exactly the numbers that the bench found. The bench refuses a settling record whose band or preset is not its own, or that carries a pump of its own.

Until now the two runs sat about 0.1 V apart, at 1.1107 V and 1.0111 V at typical in the clean-clone sign-off run of 6926654, because trap at 50 steps a cycle runs the transistor oscillator about 1316 ppm slow of its tank, while the settling run's table held the tank's own frequencies. One sweep can serve both runs only at one level, so the settling run's oscillator now holds the fit's table as trap shows it at the transistor run's step, atan(πfh)/(πh) for each point's frequency f with h = 1/(50 × 4.9 GHz). That table crosses the target at the transistor run's level. The fit itself keeps the tank's frequencies, and so does the model bench, which reads it. The warp lowers the settling oscillator's slope by 0.39%. In that sign-off run the zeros at the two levels differed by 0.46 to 1.16 ps (10.36 and 10.89 ps at typical).

The preset points do not put the settling oscillator exactly on the target at the shared preset (24.6 ppm above it at typical). The settling run therefore places its reference against the closing divider edge alone, and starts with that frequency error beside its 50 ps step, as the transistor run starts with its own. The check that every divider edge before the closing one lay within 1 fs of lock cannot hold off the target and was dropped. The run instead refuses a preset at which its oscillator departs from the target by more than 1000 ppm. The model starts from the same table and preset, so it carries the same frequency error.

### 27.1 The fit at the preset

The settling run's oscillator is the fit, and the model takes its plant from the same fit, so an error in the fit moves both alike and the agreement row cannot catch it (Plan review, DR-29). The bench therefore reads, with no new deck, the settling run's table at the shared preset and the quadratic through the transistor run's three preset points at the same vtune, both as trap shows them at the run's step. Table 27a lists the figures that it prints.

| Figure | Definition |
|--------|------------|
| fit_freq_ghz | rate of the settling run's oscillator at the preset, on the line between the fit's two points about it |
| points_freq_ghz | rate of the preset points' quadratic at the preset, the target by construction |
| fit_freq_error_ppm | fit_freq_ghz against points_freq_ghz, held by loop_fit_frequency |
| fit_kvco_mhz_per_v | slope of the fit's line about the preset |
| points_kvco_mhz_per_v | slope of the preset points' quadratic at the preset |
| fit_kvco_error_pct | fit_kvco_mhz_per_v against points_kvco_mhz_per_v, printed only |

The row loop_fit_frequency holds fit_freq_error_ppm within ±152 ppm at every corner, the resolution of the preset points' reading. Each oscillator point is read over 10 cycles after 6 settling cycles through the steps that trap took, and that read lies within 18.3, 46.7 and 67.5 ppm of a read over 30 cycles at 100 steps a cycle at typ, slow and fast (Tank design notes, section 3, Table 2). The quadratic through three equally spaced points weights their errors by its Lagrange basis, whose magnitudes add up to at most 1.25 anywhere between the outer points. The fit's line weights the errors of its two points by at most 1 in all. With every point off by the worst read of 67.5 ppm, in the signs that part the two readings most, the fit and the preset points differ by up to 2.25 × 67.5 = 151.9 ppm, so the limit is 152 ppm. The warp is the same for both readings and adds nothing.

This bound leaves out how far each interpolant departs from the curve between its points, which the points alone cannot show. Against the seven points of the sign-off run of 6926654, the quadratic through its three points departs by up to 153 ppm inside its span at fast (at 1.042 and 1.583 V), while at the preset the two readings differed by 24.8, −20.3 and 90.5 ppm at typ, slow and fast (recomputed from the five places of that run's logs). A right fit can therefore come close to the limit on a band whose curve bends more between the preset points.

A fit read wrong moves the figure by far more. Left at the tank's frequencies without the warp, the settling oscillator reads about 1316 ppm high. Points unwarped for their longest step of a 30th of a period while the step control took shorter ones, as the oscillator bench once read them, read 839 ppm high on band 14 at typical (Tank design notes, section 8), and about 1250 ppm high at 37 steps a cycle. A neighbouring band reads 4600 to 7200 ppm off. How far the rate moves with the wrong loads was not measured here, and the row catches any load error that moves it by more than 152 ppm. tests/test_loop_shared.py holds the first two cases and a 460 ppm shift against the row's own limit.

The slope difference is printed and not held. The fit's segments on band 13 at typical run from 60.1 to 69.3 MHz/V, and neighbouring segments differ by up to 11% (60.8 against 68.6 MHz/V about 1.5 V), because the varactor's four staggered pairs bend the curve (Tank design notes, section 1). The quadratic through points 0.45 V apart smooths these bends, and the line between points 0.25 V apart follows one of them, so the two slopes at the preset differed by −2.09, +1.53 and −4.29% at typ, slow and fast in the sign-off run of 6926654, and by −2.07, +1.85 and −4.55% in the runs of section 27.3, with the fit right. The read resolves the slope between neighbouring points to 0.39 to 0.85% (Tank design notes, Table 2), so no limit at that resolution would pass a right fit, while the wrong steps named above move the slope by less than 1%.

### 27.2 The comparison's core seconds

model_core_s was the bench's core seconds, its own and those of every process it had reaped, after the comparison less before it, so a run reaped inside that window added its whole run. The comparison now counts the CPU time of its own thread and of the processes reaped while it runs, and the bench reaps no run while the comparison runs. A finished run is first waited for without being reaped, its wall time is read, and it is reaped once the comparison has ended.

### 27.3 Runs

The bench was run at typical, fast and slow on the tree of commit c24bd29 (`signoff sim signoff/echolock.toml loop --corner CORNER -j 2 --out build/...`, one after the other, beside three to four simulations of other work on the host, run folders not kept). Table 27b lists what it printed against the same corners of the clean-clone sign-off run of 6926654.

| Figure | typ, this run | typ, 6926654 | fast, this run | fast, 6926654 | slow, this run | slow, 6926654 |
|--------|---------------|--------------|----------------|---------------|----------------|---------------|
| fit_freq_error_ppm | +24.61 | not printed | +96.77 | not printed | −23.60 | not printed |
| fit_kvco_error_pct | −2.074 | not printed | −4.548 | not printed | +1.853 | not printed |
| settle_preset_vtune_v | 1.111 | 1.011 | 1.145 | 1.035 | 1.116 | 1.023 |
| settle_kvco_mhz_per_v | 65.80 | 66.06 | 62.97 | 69.18 | 68.46 | 68.73 |
| settle_detector_zero_ps | 10.36 | 10.89 | 12.61 | 13.07 | 6.934 | 8.091 |
| settle_freq_error_ppm | 2.106 | 2.693 | 1.045 | 3.222 | 2.85 | 1.987 |
| settle_phase_error_ps | 0.6723 | 1.221 | 2.811 | 3.58 | 1.384 | 1.212 |
| settle_time_us | 0.196 | 0.18 | 0.244 | 0.18 | 0.188 | 0.188 |
| model_error_pct | 6.588 | 5.788 | 4.536 | 6.63 | 5.474 | 5.641 |
| start_freq_error_ppm | −61.35 | −61.42 | −16.07 | −16.04 | −120.8 | −120.8 |
| hold_freq_error_ppm | 125.6 | 125.6 | 89.27 | 89.27 | 175.8 | 175.8 |
| hold_phase_error_ps | 8.562 | 8.566 | 8.631 | 8.63 | 11.84 | 11.84 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| detector_zero_ps | 10.36 | 10.36 | 12.61 | 12.61 | 6.934 | 6.934 |
| pump_lean_ps | −0.7136 | −0.7136 | 1.385 | 1.385 | −0.06232 | −0.06232 |
| balance_ps | −1.057 | −1.057 | −0.2195 | −0.2198 | 0.02686 | 0.02693 |
| power_mw | 56.9 | 56.9 | 71.24 | 71.24 | 45.63 | 45.63 |

The transistor run printed the same figures as in the sign-off run at every corner, within 0.01 ps of hold phase, 0.07 ppm of start frequency and 0.0003 ps of balance, because its preset, zero and lean are the same and only the filter's preset voltage is now written in full precision. The settling run's figures moved because the run now sits 0.1 V higher and starts off the target. At typical settle_freq_error_ppm moved by 0.59 ppm, settle_phase_error_ps by 0.55 ps and model_error_pct by 0.80 points, each inside a tenth of its margin (0.73 ppm, 0.88 ps and 1.42 points), the spread that the convergence rule allows (section 26). The net phase course differed from the sign-off run's by up to 3.9 ps (cycle 29), and it settled to a mean of −0.21 ps over its last 64 cycles against +0.38 ps.

At fast three figures moved by more than that spread. settle_freq_error_ppm moved by 2.18 ppm, settle_phase_error_ps by 0.77 ps and model_error_pct by 2.09 points, against a tenth of their margins of 0.68 ppm, 0.64 ps and 1.34 points, all three towards their ideal. The settling run at fast now sits on the fit's line from 1.042 to 1.312 V, whose slope as the run's step shows it is 62.97 MHz/V, where it sat on the line below at 69.18 MHz/V, and it starts 96.8 ppm above the target. Its net phase course differed from the sign-off run's by up to 13.9 ps (cycle 28), and it settled to a mean of 1.79 ps over its last 64 cycles against 2.59 ps. The rows stay met, each farther from its limit, and the model followed the run within 4.54% of its peak. These moves are the change of the settling run's level and slope, not numerical spread, and they make the settling run hold the loop where the transistor run holds it.

At slow, where the convergence check was not made, settle_freq_error_ppm moved by 0.86 ppm away from its ideal, just past a tenth of its margin (0.80 ppm), while settle_phase_error_ps moved by 0.17 ps and model_error_pct by 0.17 points. The settling run there sits 0.09 V higher on a line of 68.46 MHz/V against 68.73 MHz/V and starts 23.6 ppm below the target. Its course differed from the sign-off run's by up to 2.9 ps (cycle 33), and it settled to a mean of 0.70 ps over its last 64 cycles against 0.41 ps. Whether the 0.86 ppm is the level or the run's numerical spread at slow was not traced.

Table 27c lists the time of the runs.

| Part, wall / core (s) | typ, this run | typ, 6926654 | fast, this run | fast, 6926654 | slow, this run | slow, 6926654 |
|-----------------------|---------------|--------------|----------------|---------------|----------------|---------------|
| preset and zero sweep, in the bench | 69 / 69 | with the runs | 83 / 83 | with the runs | 70 / 70 | with the runs |
| transistor run | 523 / 519 | 971 / 695 | 669 / 659 | 1138 / 836 | 490 / 487 | 952 / 684 |
| settling run | 1227 / 1223 | 1768 / 1453 | 1301 / 1293 | 1803 / 1512 | 1144 / 1143 | 1719 / 1432 |
| comparison | 3 / 3 | 3 / 3 | 3 / 3 | 2 / 2 | 3 / 3 | 3 / 3 |
| bench | 1299 / 1815 | 1793 / 2151 | 1388 / 2037 | 1838 / 2350 | 1218 / 1702 | 1744 / 2119 |

The transistor run's figures of the sign-off run count the preset (21 to 29 core seconds) and that run's own zero sweep, and the settling run's count its own sweep. The amp bench took 70 core seconds at typical on this host between these runs (`signoff sim signoff/echolock.toml amp --corner typ`), against 80 in the sign-off run, where the loop bench ran beside seven other benches on 8 cores, so the two sets of times are not a like-for-like measure of the change. At typical the settling run's chain from the preset's end to the start of its run took 127 s here (fit, path deck and the shared sweep before them) and 244 s in the sign-off run (fit, path deck and its own sweep).

The settling run sets the bench's wall time. Its chain holds the same decks as before, with the zero sweep ahead of its fit instead of after its path deck, so it is not longer. The transistor run sheds its own sweep and starts after the shared one. The bench runs one zero sweep a corner instead of two.

## 28. Convergence record with the placement decks tightened

Section 26 tightened the settling run's own decks and kept the decks that place it as built. The convergence rule asks that the preset points be tightened with the run that they place, so `make converge BENCH=loop CORNER=...` (benches/converge.py) runs `python3 -m benches.settle --corner CORNER --code N --tight --record R` on the band of the CI run, with every deck that places the run tightened as well (the tuning table's band deck and the vtune step deck, and the pump's operating point, calibration and zero sweep), and then `python3 -m benches.loop --corner CORNER --compare R` with the filter's AC deck tightened too. The figures were compared with the clean-clone sign-off run of commit 6926654 (its sign-off folder given as CI_RUN, not kept) at typ (band 13) and fast (band 22), one core each beside three other simulations, on the tree of commit 51ca4fb. The three figures are errors whose ideal is zero, so each may move by a tenth of its limit. The table lists both runs.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | model_error_pct | model_agreement | 5.788 | 5.219 | −0.569 | 2 | yes |
| typ | settle_freq_error_ppm | lock_settled_frequency | 2.693 | 2.618 | −0.075 | 1 | yes |
| typ | settle_phase_error_ps | lock_settled_phase | 1.221 | 1.113 | −0.108 | 1 | yes |
| fast | model_error_pct | model_agreement | 6.63 | 3.873 | −2.757 | 2 | no |
| fast | settle_freq_error_ppm | lock_settled_frequency | 3.222 | 3.059 | −0.163 | 1 | yes |
| fast | settle_phase_error_ps | lock_settled_phase | 3.58 | 1.429 | −2.151 | 1 | no |

The runs took 2031 core seconds at typ and 2096 at fast, against 1453 and 1512 for the settling run in the CI run. At fast the settled phase and the agreement moved by more than the rule allows, and by more than a tenth of their margins too. The detector zero that places the run moved from 13.07 to 15.52 ps.

Three more settling runs at fast were made at the run's own setting (no --tight), each with one group of placement decks tightened and the others named in ECHOLOCK_TIGHTEN_OWN, so that they ran as built, and each followed by the comparison untightened (shell scripts calling `python3 -m benches.settle` and `python3 -m benches.loop --compare` with ECHOLOCK_TIGHTEN and ECHOLOCK_TIGHTEN_OWN set, not kept, nor their run folders). The table lists them beside the check above.

| Decks tightened | Detector zero (ps) | settle_freq_error_ppm | settle_phase_error_ps | model_error_pct | Settling run (core s) |
|-----------------|--------------------|-----------------------|-----------------------|-----------------|-----------------------|
| none | 13.07 | 3.222 | 3.580 | 6.63 | 1323 |
| the oscillator's band and step decks | 13.09 | 3.174 | 3.645 | 6.47 | 1351 |
| the pump's operating point, calibration and zero sweep | 15.50 | 3.148 | 1.117 | 4.17 | 1362 |
| every deck, with --tight | 15.52 | 3.059 | 1.429 | 3.87 | 2092 |

The run with nothing tightened repeats the CI figures exactly, and the oscillator's decks move every figure by less than a tenth of its limit. The pump's placement decks are the loop's own zero decks (`pump.loop_zero_sweep`), which run at pump.LOOP_RELTOL of 1e-3 with a 20 ps longest step. Tightened to 3.3e-4 and 10 ps they moved the zero by 2.43 ps at fast, and settle_phase_error_ps is read from that zero, so it moved by about as much. The sweep's segment slopes narrowed from 292 to 828 µA to 481 to 565 µA, and its points fell from 1.15 to 0.54 ps rms off their line. LOOP_RELTOL had been checked at typical only, where its zero moved by 0.02 ps against 1e-4 (Detector, pump, filter and monitor design notes), and at typical the check above moved the zero by 0.46 ps (10.89 to 11.35 ps).

The setting with those decks at 3.3e-4 and 10 ps (the third row) was checked in turn at fast, with the settling run's --tight, every other deck tightened once and the pump's placement decks twice, to 1.1e-4 and 5 ps (ECHOLOCK_TIGHTEN_TWICE). It moved the zero by 0.11 ps to 15.61 ps, settle_freq_error_ppm by −0.087 to 3.061, settle_phase_error_ps by +0.228 to 1.345 and model_error_pct by −0.094 to 4.07, each inside a tenth of its limit and of its margin. The check took 2249 core seconds.

The loop's zero decks therefore need reltol 3.3e-4 and a 10 ps longest step in CI. They are defined in benches/pump.py and also give the transistor run its zero and lean (loop.balance_ps and loop.hold_phase_error_ps read from them) and the model bench its pump curve, so the change reaches three benches. It was not made here. The tighter zero sweep took 85 s against 46 s at fast, beside three other simulations, so it adds about 40 core seconds to each of the settling run and the transistor run's preset at every corner, about 4 core-minutes a sign-off run before the lean deck and the model bench's decks are counted. The transistor run's figures were not checked with the tighter zero.

The loop's zero decks now run at reltol 1e-3/3 with a 10 ps longest step (`pump.LOOP_RELTOL` and `pump.LOOP_MAX_STEP`). In the clean-clone sign-off run of 412684d, the first with this setting and with the shared preset and zero of section 27, the bench printed the figures below beside those of the runs of section 27.3 (the zero decks at 1e-3 and 20 ps). The transistor run's figures moved with the zero that places it, which moved by 0.30, 0.73 and 2.36 ps at typ, slow and fast, and every loop row stays met.

| Figure | typ, 27.3 | typ, 412684d | slow, 27.3 | slow, 412684d | fast, 27.3 | fast, 412684d |
|--------|------|------|------|------|------|------|
| detector_zero_ps | 10.36 | 10.66 | 6.934 | 7.668 | 12.61 | 14.97 |
| settle_freq_error_ppm | 2.106 | 2.104 | 2.85 | 2.801 | 1.045 | 1.02 |
| settle_phase_error_ps | 0.6723 | 0.3925 | 1.384 | 0.6449 | 2.811 | 0.4386 |
| model_error_pct | 6.588 | 6.419 | 5.474 | 7.274 | 4.536 | 5.435 |
| hold_freq_error_ppm | 125.6 | 123.4 | 175.8 | 175.5 | 89.27 | 85.24 |
| hold_phase_error_ps | 8.562 | 8.641 | 11.84 | 11.17 | 8.631 | 6.877 |
| balance_ps | −1.057 | −1.541 | 0.02686 | −0.05175 | −0.2195 | −1.05 |
| fit_freq_error_ppm | +24.61 | +24.61 | −23.60 | −23.60 | +96.77 | +96.77 |

## 29. Preset from vmid_source, and the run session placed at the lock voltage

The IP netlist now holds vmid_source on the filter's vmid, and the logic boundary carries its enable, vmid_en, in place of vmid. The stand-in drives vmid_en through 1 kΩ as it drives the preset. The power-up ramps the preset and vmid_en with the supplies, so the filter is preset to vdd/2 by the IP's own source, and the pump's servo settles there. The run session takes the power-up's end state with every node of the filter (C1's plate and its MIM inner nodes, the middle of R1, the pump's output and vtune) placed by .ic at the lock voltage, and starts with the preset and vmid_en low. The pump, the monitor, vmid_source and the preset's own nodes are left out of the held state, so the run's operating point solves them with the filter at the lock voltage (benches/loop.py, FILTER_NETS and LEVEL_NODES). The filter cannot be placed at the lock voltage at t = 0 of the power-up instead, because the supplies start from zero and the charge would run out through the preset pmos switches' drain junctions, whose wells sit on vdd. The release of the preset at RELEASE is gone with it, so the run no longer carries the preset switches' charge at that edge.

Against a power-up that presets the filter to the lock voltage through a forced vmid, as before, the operating point put every pump node that follows the output within 0.5 mV of that power-up's end, and the servo's output within 0.07 mV. The servo's 1 µs low-pass sat 67 mV short of the output at the end of that 3 µs power-up, so the earlier runs started with it still following the preset, and the run session now starts with it settled (Preset source design notes, section 7). At typical the run's start moved by 26 ppm and 1.1 ps against a run of the branch's base tree, the hold figures improved to 106.9 ppm and 6.28 ps, the balance moved by −1.87 ps to −3.412 ps, and the count, sign, preset and fit figures did not move (that note's section 8 lists every figure beside the clean-clone sign-off run of d748981).

## 30. Selector, sampler and lock window in the IP

The IP netlist now clocks the MMD from phase_select's gated output, with phase_sampler on the selector's sums and lock_window on I, Q, ref_clk and div_clk (Wake realignment design notes, Lock window design notes). The stand-in logic holds sel at 0 (the I phase), keeps the selector enabled, raises rel 0.5 ns after the MMD's reset falls at RELEASE + 1 ns, so that the gate opens in the selected phase as on wake, holds the sampler off, and runs the lock window in fractional mode through the whole session. The power-up holds rel low, so the MMD's clock stays low until the release.

The table compares the loop bench at typical on the tree of 135ef71 (`signoff sim signoff/echolock.toml loop --corner typ`, while other benches ran on the host) with the clean-clone sign-off run of d748981 and with the run after the preset change of section 29.

| Figure | d748981 (CI) | section 29 | 135ef71 |
|--------|--------------|------------|---------|
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 56.9 | 56.9 | 67.23 |
| hold_freq_error_ppm | 123.4 | 106.9 | 103.7 |
| hold_phase_error_ps | 8.641 | 6.28 | 4.123 |
| balance_ps | −1.541 | −3.412 | −6.44 |
| start_phase_error_ps | 1.18 | −0.04 | −2.171 |
| start_freq_error_ppm | −61.3 | −33.21 | −35.48 |
| settle_freq_error_ppm | 2.104 | 1.998 | 2.041 |
| settle_phase_error_ps | 0.3925 | 0.322 | 0.3449 |
| model_error_pct | 6.419 | 7.03 | 7.038 |
| fit_freq_error_ppm | 24.61 | 27.76 | 26.81 |
| transistor run, core seconds | 660 | not kept | 1596 |

Power rose by 10.3 mW, of which phase_select's 2.77 mA at typical (wake bench) is 6.9 mW and lock_window's 0.2 mA on vdd and 1.8 mA on vddl (window bench) about 2.7 mW. The balance moved by 3 ps toward its −10 ps limit. lock_window's buffers now load div_clk beside the PFD, while the pump decks that measure the detector zero drive the PFD from cml2cmos without them, so a share of the move is the converter's slower edge. It was not split further, and slow and fast were not run with these blocks before the sign-off run. The transistor run took 2.4 times its earlier core time, most of it in lock_window's 720 thin-oxide devices clocked at four times the divider input's rate, so the loop bench's wall time is now set by the transistor run as much as by the settling run.

In the clean-clone sign-off run of dfecb5c, with the same netlists, every loop row was met at every corner. The balance read −6.44, −9.277 and −4.245 ps at typ, slow and fast, against −1.541, −0.052 and −1.05 ps in the run of d748981, so at slow it sits 0.72 ps inside its −10 ps limit. Splitting the move between the converter's load and the selector, and the balance's convergence record at slow with these blocks, are still to be done. Power read 67.23 mW at typical (53.87 at slow and 84.15 at fast, where no row applies).
