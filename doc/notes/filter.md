# Loop filter design notes

loop_filter is a third-order passive filter of rppd and cap_cmim. The pump drives C2 and the zero branch R1 and C1 on its input, and R3 feeds vtune, where C3, the varactor and the monitor inputs form the last pole. Half of R1 is shorted by the boost switch, and the preset switches tie in, vtune and the top plate of C1 to vmid.

## 1. Element values

The drawn values are listed below with the values that the filter bench measures on the elements alone at 1 MHz (`python3 -m benches.filter --corner typ`, run folder not kept; C2 from `signoff sim signoff/echolock.toml filter --corner typ,slow,fast` after its change in section 9).

| Element | Drawn | Measured at typical | Reason |
|---------|-------|---------------------|--------|
| R1 | 2 × 6 kΩ rppd, 2 µm by 46.2 µm | 12.01 kΩ | sets the bandwidth with I_cp and K_vco |
| C1 | 4 × 17.5 pF cap_cmim, 108 µm square | 70.05 pF | zero at 0.19 MHz with R1 |
| C2 | 2.2 pF cap_cmim, 38.25 µm square | 2.201 pF | takes the pump charge of each cycle, and keeps a boosted kick inside the pump's range (section 9) |
| R3 | 10 kΩ rppd, 2 µm by 77.2 µm | 10.01 kΩ | ripple pole with the capacitance on vtune |
| C3 | 0.1 pF cap_cmim, 8.1 µm square | 0.0997 pF | with the varactor and monitor, 0.5 to 0.85 pF on vtune |

## 2. Phase margin measurement

The bench measures the transimpedance from in to vtune by AC analysis with the filter in its place in the IP: an idle charge pump on in, and the varactor and vtune_monitor on vtune, all biased from bias_beta and bias_track. A second copy with the varactor alone is compared with the exact third-order impedance of the measured elements (z_error_pct). The sweep is repeated at seven vtune points from 0.5 V to vdd − 0.5 V, and each point keeps its own varactor capacitance.

The up current of the pump is taken from a DC sweep of charge_pump on bias_track with the up switch held on, at each vtune. K_vco at each vtune is the local slope of a seven-point tuning curve on the band that the loop uses at each end of 2N (38.4 and 40.32), placed and read by the bench with the oscillator bench's decks (section 7). The open-loop gain is I_cp·Z·K_vco/(s·2N) with a delay of half a reference period for the hold. The bench prints the least margin of the fourteen points (pm_deg), where it falls (pm_vtune_v, pm_division) and the crossover there (pm_cross_mhz). Since section 7 this margin includes the oscillator's frequency lag.

Only the two ends of 2N are evaluated. A band between them has a gain K_vco/2N between those of the ends, because K_vco grows with the cube of the frequency on the same varactor while 2N grows with its first power.

## 3. Margin under 53° over the range

With R1 at 14 kΩ, C1 at 60 pF and C3 at 0.2 pF, the least margin was under the 53° that the loop budget asks over the spread, and under the 50° of the specification at slow. The figures below are from `python3 -m benches.filter` with the oscillator bench as it stood at commit c4f9c70 (at typical, slow and fast, run folders not kept).

| Corner | Least margin (deg) | vtune (V) | 2N | Crossover (MHz) |
|--------|--------------------|-----------|----|-----------------|
| typ | 50.50 | 0.75 | 40.32 | 1.48 |
| slow | 49.38 | 0.73 | 40.32 | 1.35 |
| fast | 51.25 | 0.50 | 38.4 | 1.57 |

Two causes were found. The pump's replica servo watches its output through a 20 kΩ and 1 pF low-pass, which loads in with about 1.15 pF behind 18 kΩ (fitted to the measured impedance at typical). Near crossover this acts as more C2 and lowers the ripple pole, and the fitted model puts about 5° of the loss on the pump and monitor loads. The varactor also gives 0.40 to 0.76 pF, more than the 0.3 pF that the first cut assumed, and the largest K_vco lies in the lower half of the range.

Cutting C2 to make room for the pump load would raise the kick on in each cycle, so C2 was kept at 2.0 pF. R1 was cut to 12 kΩ, which moves the crossover back towards the geometric mean of the zero and the ripple pole, and C1 was raised to 70 pF so the zero stays at 0.19 MHz and the settling tail keeps its 0.84 µs time constant. C3 was cut to 0.1 pF, because the varactor and the monitor already give at least 0.5 pF on vtune. The values were chosen on the fitted model with the measured K_vco, I_cp and varactor capacitance of all three corners, and confirmed by the bench (this is the first recorded attempt on filter_phase_margin).

The change costs some bandwidth and ripple rejection. The comparison below is computed from the measured elements and the capacitance on vtune at typical and vdd/2.

| Quantity | Before | After |
|----------|--------|-------|
| Crossover over the range at typical (MHz) | 1.28 to 1.50 | 1.13 to 1.36 |
| Zero (MHz) | 0.19 | 0.19 |
| Kick on C2 | unchanged | unchanged |
| Reference rejection from in to vtune at 125 MHz (dB) | −16.3 | −15.2 |
| MIM area of C1 (µm²) | 40,000 | 46,700 |

A pump servo low-pass with less capacitance behind more resistance (for example 100 kΩ and 0.2 pF, the same 20 ns) would return most of the lost margin, and R1 could then go back towards 14 kΩ.

## 4. Results

The table gives the bench's figures on the resized filter, with the oscillator bench on bias_track and its real loads, from the tree of commit a60d265 (`ECHOLOCK_JOBS=1 python3 -m benches.filter --corner CORNER`, run folder not kept).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| pm_deg (least margin, deg) | 55.92 | 54.46 | 57.16 |
| pm_vtune_v (V) | 0.75 | 0.50 | 0.77 |
| pm_division | 40.32 | 40.32 | 40.32 |
| pm_cross_mhz | 1.352 | 1.257 | 1.383 |
| bw_min_mhz to bw_max_mhz | 1.128 to 1.364 | 0.976 to 1.271 | 1.190 to 1.457 |
| kvco_min_mhz to kvco_max_mhz | 55.65 to 74.73 | 51.75 to 76.07 | 57.26 to 71.75 |
| icp_min_ua to icp_max_ua | 432.8 to 449.9 | 365.4 to 376.2 | 511.9 to 537.5 |
| cvar_min_ff to cvar_max_ff | 399.1 to 706.7 | 413.5 to 664.0 | 402.5 to 758.5 |
| z_error_pct | 4.755 | 2.973 | 6.966 |
| wall_time_s, core_time_s | 347, 342 | 299, 300 | 385, 385 |

Two earlier runs at fast, on the trees of commits 13f8425 and 2601539, stopped without a margin. The oscillator bench's tuning curve of band 30 failed its transient operating point at vtune 2.125 V (time step too small in the core npn), and a diagnostic run with the top point moved to 2.1 V stopped on band 19 at 1.854 V (run folder not kept). The run above on the later tree converged at every point.

A corner takes 300 to 385 s on one core on a shared machine, more than the 2 core-minutes planned. The two code searches and the two seven-point tuning curves of the oscillator, with the real loads and bias_track, take all but about 20 s of it.

z_error_pct is largest at 100 MHz at the low end of vtune, where the varactor no longer behaves as a plain capacitance. Within 10 MHz the bare filter agrees with the exact impedance within about 2%.

## 5. Margin with the pump's measured gain

The loop sees the pump's net charge per second of phase error, not its static current. The bench now measures that gain itself at vdd/2 with the pump bench's phase decks (PFD, shifters and pump on the tracking bias, five points over ±100 ps about the zero) and scales the static up current at every vtune by its share there. pm_deg is the least margin with that gain, and pm_static_deg the least margin with the static current, as before.

At typical (`python3 -m benches.filter --corner typ` with ECHOLOCK_JOBS=2, from the tree of commit 4864c52, run folder not kept) the gain was 329.6 µA, 73.7% of the static up current, and the least margin rose from 56.09 deg with the static current to 59.2 deg with the measured gain, at vtune 0.75 V and 2N 40.32, because the lower gain moves the crossover towards the zero. The crossover then lies at 0.86 to 1.03 MHz over the range, below the 1.5 MHz of the frequency plan. The bench took 236 s of wall time and 279 core seconds. Slow and fast were not run with this change on the pump in the tree.

A cascoded pump with a slow replica servo (Detector, pump, filter and monitor design notes, section 17) raised the gain to 93 to 96% of the static current, and with it the bench gave 61.02, 59.58 and 61.65 deg (`python3 -m benches.filter --corner CORNER` on that pump, run folders not kept). That pump is not in the tree, for the reason given there.

## 6. Margin on the cascoded pump

The cascoded pump with its slow servo is now in the tree (Detector, pump, filter and monitor design notes, sections 23 to 26), and the gain is measured on the pump bench's stepped sweep with the output held, which reads the charge that the filter's impedance, measured with the idle pump attached, should be given. The bench was run at every corner on the tree of commit e346ca8 with the hand-run header of commit 3e6e5ab (`python3 -m benches.filter --corner CORNER` with ECHOLOCK_JOBS=2, three corners side by side), and the clean-clone sign-off run of commit 71d4c0a printed the same margins, gains and bandwidths (its times are in Sign-off run failures, section 2).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| kpd_ua (gain at vdd/2) | 440.3 | 379.4 | 512.9 |
| kpd_share_pct (of the static up current) | 102.8 | 104.5 | 101.4 |
| pm_deg (least margin, measured gain) | 60.09 | 58.50 | 60.98 |
| pm_static_deg (least margin, static current) | 60.41 | 59.13 | 61.09 |
| pm_vtune_v, pm_division | 0.75, 40.32 | 0.50, 40.32 | 0.77, 40.32 |
| bw_min_mhz to bw_max_mhz | 1.130 to 1.382 | 1.002 to 1.323 | 1.188 to 1.429 |
| kvco_min_mhz to kvco_max_mhz | 55.70 to 73.87 | 51.36 to 74.91 | 55.42 to 71.66 |
| wall_time_s, core_time_s | 185, 178 | 173, 164 | 227, 230 |

The gain is now about the static current, against 74% on the pump of section 5, so the crossover is back at 1.0 to 1.4 MHz, near the 1.5 MHz of the frequency plan, and the least margin is 58.5 deg at slow. The static-current margin moved from 56.09, 54.46 and 57.16 deg to 60.41, 59.13 and 61.09 deg which points to the pump's output load: the servo's low-pass is now 500 kΩ with 2 pF in place of 20 kΩ with 1 pF, so it should no longer act as extra C2 near crossover (section 3). No run separated that from the other changes of the tree. The bench still spends most of its time in the oscillator's band search and tuning curves.

## 7. Margin with the oscillator's frequency lag

Every bit of the bank was made 20% larger and its fixed capacitor smaller (Tank design notes, section 9), so the bands of the two ends of 2N moved. The bench no longer runs the oscillator bench's code search. For each end of 2N it places the band whose frequency at vdd/2 is nearest 2N × 125 MHz (4.8 and 5.04 GHz). The search starts at the oscillator bench's frequency guess, reads the vdd/2 point of that band in the oscillator bench's band deck, and moves by the number of band steps that the guess puts between the reading and the target. A reading within a quarter of the guessed band step (about 0.15%) is taken as the nearest, because a neighbour could then be nearer only with a step under half the guessed one. Otherwise the neighbour on the target's side is read, and the search ends when that neighbour is no nearer. The search fails after six readings, on two bands out of order, or on a target more than one band step beyond the end of the bank. The second band starts from the guess scaled by the first band's reading. The other six vtune points of both bands are then read in one batch, and the vdd/2 reading is reused as the middle point of the curve.

The frequency follows a vtune step only in part at once, because the varactor's wells are coupled to the tank and biased through 40 kΩ (Tank design notes, section 10). The bench runs the oscillator bench's step deck on each of its two bands, from the third to the fifth vtune point (1.0 to 1.5 V at typical) with 3 ns read after the step. The share of the static step reached over the 1 ns window centred 2 ns after the step is read against the frequency before the step and the static frequency at the upper vtune, and the lagging share a is one less that share. The step deck drives vtune through 100 Ω, which reads 60 to 150 ppm below the band deck's 10 kΩ, so the static frequency at the upper vtune is the band deck's point there moved by the offset that the step deck reads before its step. Against a static run of its own behind 100 Ω (`python3 -m benches.filter --corner C` on an earlier form of the bench that had one, run folders not kept), this moves the lagging share by 0.06, 0.51 and 0.03 points on the 38.4 band and 0.01, 0.07 and 0 on the 40.32 band at typical, slow and fast, and saves a static run of about 4 s a band. The tail of the response holds several time constants, so K_vco is modelled as K_vco·(1 − a + a/(1 + sτ)) and the margin at each point is the least over 76 values of τ spaced evenly in log from 3 ns to 3 µs. Each band's share is applied at all seven of its vtune points. The bench prints this least margin as pm_deg, with τ there as pm_tau_ns, and the least margin without the lag as pm_lag_free_deg (the pm_deg of section 6). pm_static_deg is still the margin with the static up current and no lag. bw_min_mhz and bw_max_mhz are the crossovers without the lag, while pm_cross_mhz is the crossover at the point of least margin with the lag at its τ. A lagging share outside 0 to 1 stops the bench.

The figures below are from `python3 -m benches.filter --corner CORNER`, with a SIGNOFF_DIR of its own at each corner, one ngspice process at a time (the default), the three corners run at the same time on an otherwise idle machine, with the filter bench of this section, three points in the pump's gain sweep, and the oscillator bench's frequency guess fitted at each corner (run folders not kept).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| band_38, band_40 | 17, 9 | 10, 2 | 27, 17 |
| lag_share_pct_38, lag_share_pct_40 | 12.79, 12.32 | 12.77, 11.72 | 14.34, 13.25 |
| pm_deg (least margin with the lag, deg) | 57.04 | 55.62 | 57.27 |
| pm_tau_ns | 119.4 | 99.34 | 131.0 |
| pm_vtune_v, pm_division | 0.50, 38.4 | 0.50, 40.32 | 0.50, 38.4 |
| pm_cross_mhz | 1.232 | 1.279 | 1.164 |
| pm_lag_free_deg | 60.16 | 58.41 | 60.98 |
| pm_static_deg | 60.42 | 58.98 | 61.08 |
| bw_min_mhz to bw_max_mhz | 1.130 to 1.375 | 0.992 to 1.333 | 1.199 to 1.440 |
| kvco_min_mhz to kvco_max_mhz | 56.01 to 73.84 | 51.05 to 75.71 | 56.85 to 72.32 |
| kpd_ua, kpd_share_pct | 437.9, 102.3 | 377.8, 104.1 | 512.4, 101.3 |
| icp_min_ua to icp_max_ua | 426.5 to 429.5 | 360.6 to 363.5 | 503.8 to 507.8 |
| core_time_s | 95 | 104 | 120 |

The pump's gain from three points of its sweep (−100, 0 and +100 ps about the zero) is 0.26 to 0.55% below the five-point fit of the earlier runs, read from the same records, and moves the margin by under 0.1 deg.

The lag lowers the least margin by 3.1, 2.8 and 3.7 deg at typical, slow and fast, and the least margin is 55.6 deg at slow, above the 50 deg of filter_phase_margin at every corner. The τ of least margin, 99 to 131 ns, lies near 1/(2π·f_c), where the lag's phase at crossover is largest. At typical and fast the least point moves from 2N 40.32 to 38.4 at vtune 0.5 V, where the band has the larger lagging share. At typical the two ends of 2N are 0.03 deg apart.

Without the lag, the margins moved by at most 0.16 deg against section 6 (60.09, 58.50 and 60.98 deg) and fall at the same points, 0.75, 0.50 and 0.77 V at 2N 40.32. K_vco on the new bands moved by at most 1.4 MHz/V (the lower end at fast, from 55.42 to 56.85 MHz/V), and the crossovers by at most 0.015 MHz. This is expected with the same varactor at the same frequencies, because the tank capacitance at a given frequency is set by the coil, although the bands now have other codes. Section 6 did not print its bands. The pump gain is the same as in section 6, as expected with the pump unchanged.

The run times of the decks at fast, from the file times in the run folders, were 41 s for the filter's own decks (impedance, pump sweep and the pump's three gain decks), 10 s for the two vdd/2 readings, 56 s for the six more points on each band and 17 s for the two vtune steps. The first runs of this section, with two vdd/2 readings a band at fast, a static run in each step deck and five gain points, took 107, 113 and 146 core seconds.

## 8. NaN in the temperature limiting of the impedance deck

The impedance deck (filter_typ_ac of `python3 -m benches.filter --corner typ`) printed "The temperature limiting function received NaN" once, during the Newton iterations of its first operating point and before ngspice's dynamic gmin stepping converged it. Every operating point of the deck, at the element point and at the seven vtune points, needs gmin stepping. The message is printed once a process, so the later points cannot show it.

The message comes from the self-heating network of ngspice's VBIC model. The only VBIC devices in the deck are the npn13G2 diode loads (Xql0 to Xql14) that stand for the other blocks' ib pins on the unused outputs of bias_track, and the deck holds no pfd or level_up. The trace was made on the deck of the bench at typical and on edited copies of it, each run alone with `ngspice -b deck.sp` beside the bench's .spiceinit on the tree of commit ece77d6 (run folders not kept). It went as follows:

- With selft=0 on every diode load, the operating point printed no NaN.
- With self-heating left on one load only (Xql0, Xql1, Xql2, Xql3 or Xql14 in turn), the NaN was printed each time, so every load gets it on its own.
- A .nodeset on the loads' pin, emitter and thermal nodes did not avoid it, nor one on the top-level nodes and every node of the bias cells, the pump and the loads together.
- A .nodeset of every node from the converged operating point avoided it, and the point then converged without gmin stepping.

The cause is therefore the first Newton steps from the all-zero start, which drive the loads' junctions so far that their dissipated power, and with it their thermal node, is not a number. ngspice discards that iterate, and gmin stepping then converges to the same point as a start from the solution.

To read the effect, each vtune point was run in a deck of its own, started from a .nodeset of every node of its own converged operating point. None of these printed the NaN or needed gmin stepping, while the operating point of each from zero printed it at every vtune. The table below gives the largest departure of their impedance from that of the bench's deck over 10 kHz to 100 MHz at typical.

| vtune (V) | In the IP, \|ΔZ\|/\|Z\| | Bare filter, \|ΔZ\|/\|Z\| | Phase in the IP (deg) |
|-----------|--------------------------|----------------------------|-----------------------|
| 0.50      | 4.8e-11                  | 2.9e-11                    | 7.5e-10               |
| 0.75      | 4.9e-11                  | 9.7e-11                    | 1.0e-09               |
| 1.00      | 5.7e-11                  | 4.0e-11                    | 2.0e-09               |
| 1.25      | 2.3e-11                  | 3.2e-11                    | 8.1e-10               |
| 1.50      | 3.7e-11                  | 2.3e-11                    | 1.9e-09               |
| 1.75      | 8.3e-11                  | 5.4e-11                    | 2.7e-09               |
| 2.00      | 1.6e-11                  | 8.1e-11                    | 7.1e-10               |

The NaN has no effect on the impedance, and the deck is left as it is. A guess of every node would need an operating point of its own, which starts from zero and prints the same message.

## 9. C2 at 2.2 pF

C2 was raised from 2.0 to 2.2 pF (38.25 µm square) so that the largest modulator kick with boost on stays inside the pump's matched range at fast (Detector, pump, filter and monitor design notes, sections 40 and 41). The ripple pole moves from about 6.6 to 6.0 MHz. The filter bench (`signoff sim signoff/echolock.toml filter --corner typ,slow,fast` on a copy of the tree with the change, run folders not kept) gave the least margins below, against the clean-clone sign-off run of commit d9226d4 with C2 at 2.0 pF.

| Corner | least margin, C2 2.0 pF (deg) | least margin, C2 2.2 pF (deg) |
|--------|-------------------------------|-------------------------------|
| typ | 57.03 | 56.19 |
| slow | 55.68 | 54.73 |
| fast | 57.27 | 56.61 |

The margin lost is under 1 deg at every corner, as the pole's move predicted, and filter_phase_margin stays met by 4.7 deg at slow. The spur bench at typical (four of its mismatch samples) gave a reference spur of -92.1 to -87.1 dBc on the new C2.

## 10. Filter rows in the model bench

The filter's figures are now printed by the model bench (as model.filter_NAME), from decks that the bench runs once a corner for the loop model as well: the impedance deck at the seven vtune points, whose middle point (vdd/2) also gives the model's fitted C2 and C3, the oscillator decks of section 7 on the two bands, and the pump's decks (Detector, pump, filter and monitor design notes, section 42). The filter no longer runs pump decks of its own. The pump's up and down currents at each vtune come from the pump's static sweeps held up and down, and its phase gain from the pump's held sweep at vdd/2 as the model takes it: the least-squares line through the held points within 100 ps of the zero, 41 points, in place of three points 100 ps apart about the calibrated edge. The open loop, the margin, the lag and the least margin are computed by the loop model's margin module alone, with its one error type, so the filter's row and the model's phase margin share their arithmetic.

Table 10 gives the figures that moved against the clean-clone sign-off run of 6926654, from the runs of Table 42 of those notes (commit a27f5a9's tree).

| Figure | typ, 6926654 | typ, now | slow, 6926654 | slow, now | fast, 6926654 | fast, now |
|--------|------|------|------|------|------|------|
| kpd_ua | 438.5 | 437.9 | 376.1 | 373.6 | 512.5 | 511.0 |
| pm_deg | 56.19 | 56.21 | 54.73 | 54.82 | 56.61 | 56.63 |

The gain moved by 0.1 to 0.7% and the least margin by 0.02 to 0.09 deg, under a tenth of the row's margin at every corner. The first run of the model bench with these rows, at typical, stopped in the band gains with a NameError, because the lag share's check had moved to the margin module and was no longer imported here. The import was restored, and every figure above comes from the runs after it.

## 11. Convergence record

Every deck of the bench was run once more with reltol divided by three and its steps and sweep spacing halved, by `make converge BENCH=filter CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core), and compared with the clean-clone sign-off run of commit 6926654. The impedance deck's AC sweeps took 80 points a decade in place of 40, while its element reading at 1 MHz is one point and has no spacing to halve. The pump deck's DC sweeps took 25 mV steps in place of 50 mV, and the pump's gain decks and the oscillator's band and step decks, which place the bands and the lag, took reltol 3.3e-5 and half their step and longest step. Slow is the corner of least margin and typical the other corner run. The table gives the figure that the row judges, with the allowed move at a tenth of its margin in the CI run.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | pm_deg | filter_phase_margin | 56.19 | 56.11 | −0.08 | 0.619 | yes |
| slow | pm_deg | filter_phase_margin | 54.73 | 54.66 | −0.07 | 0.473 | yes |

At typical the point of least margin moved from 0.75 V at 2N 40.32 to 0.5 V at 2N 38.4, because the two points lie 0.03 deg apart in the CI run (56.22 and 56.19 deg), and the least margin moved by 0.08 deg. The gain moved by 1.8 µA (0.4%) and the lagging shares by up to 0.4 points. The tightened runs took 108 core seconds at typical and 129 at slow (wall 108 and 129 s, each beside three other simulations, on the tree of commit 772164c), against 93 and 102 core seconds in the CI run. The bench keeps its setting.

## 12. Preset switch of C1

The preset switch on C1's plate was 4/1 µm nmos and 8/1 µm pmos, and with an ideal vmid it brought C1 within 10 mV of vdd/2 in 1.04 to 1.25 µs at typical and 1.57 to 1.75 µs at slow, against the 500 ns that the preset has before the band search's first count. It is now 64/0.5 µm nmos in 4 fingers and 16/0.5 µm pmos in 2 fingers. With vmid_source the preset settles in 283 ns at typical and 411 ns at slow. The pmos is kept narrow because its drain leaks from its well into C1 in proportion to its width, and pump_leakage at slow moves from 0.671 to 0.702 nA with it. The filter's other switches, its elements and its fitted C2 and C3 in the loop bench's comparison (2.5692 and 0.6192 pF against 2.5693 and 0.6193 pF at typical) are unchanged. The design and its runs are in the Preset source design notes, sections 4 and 5.
