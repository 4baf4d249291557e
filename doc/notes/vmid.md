# Preset source design notes

vmid_source makes the filter's preset level inside the IP. It is a divider of two matched 1 kΩ rppd units between a pmos switch on vdd and an nmos switch on vss, so its level is vdd/2 by matching alone and follows vdd. The logic asserts vmid_en together with the filter's preset, and the divider then drives vmid, which the preset switches of loop_filter tie to the pump's output, to vtune and to the top plate of C1. With vmid_en low both switches are open, the block draws only leakage, and a small clamp holds vmid at vss so that every preset switch stays off. The level is the middle of the tuning range because the band search counts at the preset and the closed-loop check reads vtune_monitor's windows at 0.8 V and vdd − 0.8 V.

## 1. Ports

The block's ports are listed below.

| Port | Direction | Level | Description |
|------|-----------|-------|-------------|
| en | in | vdd CMOS | vmid_en from the logic, asserted with the filter's preset |
| vmid | out | vdd/2 | preset level to loop_filter's vmid pin, held at vss when en is low |
| vdd, vss | supply | | 2.5 V and ground |

The block needs no bias, so bias_track has no output for it.

## 2. Design

The preset has to bring C1 (70 pF) within 10 mV of its final level in under 500 ns from any level the pump can leave, so that it settles inside the oscillator's start and amplitude check, before the first count of the band search. That needs about 0.9 kΩ in all between the divider's midpoint and C1's plate at slow, where the switches are weakest. The preset switch of C1 was widened for it (section 4), and the divider's Thévenin resistance of 0.5 kΩ takes the rest.

A buffer was weighed first and not used. A class-AB follower pair (an nmos source follower for pulling up and a pmos one for pulling down, each biased by a replica diode) needs the nmos gate one V_GS above vdd/2 and the pmos gate one V_SG below it. With the wells on the rails, body effect puts these at 1.12 V (nmos, 20/1 µm at 50 µA) and 1.42 V (pmos, 40/1 µm) at typical (a scratch .op deck of the two diodes with their sources at vdd/2, not kept), which leaves no headroom for the bias sources on 2.5 V. A single-stage amplifier into 70 pF slews at its tail current over C1, 0.7 V/µs at 50 µA, several times too slow. A divider of 1 kΩ units has no offset, no bias and no stability question behind the switch, and its 1.2 mA flows only while the preset is asserted, which is the band search and the closed-loop check. In lock the block draws leakage alone, so the power row is unchanged.

The devices and their reasons are given below. The netlist carries the same reasons beside each device.

| Device | Size | Reason |
|--------|------|--------|
| Xr_top, Xr_bot | rppd 10 × 38.5 µm, 1 kΩ each | Thévenin 0.5 kΩ, 0.12 mA/µm of width |
| Xsw_p | sg13_hv_pmos 160/0.45 µm, 16 fingers | about 40 Ω, equal to the nmos at typical so the level sits at vdd/2 |
| Xsw_n | sg13_hv_nmos 40/0.45 µm, 4 fingers | about 40 Ω |
| Xinvp, Xinvn | 4/0.45 and 2/0.45 µm | enable inverter, switches the 160 µm gate in under 1 ns |
| Xclamp | sg13_hv_nmos 1/1 µm | holds vmid at vss when off, sinking only the top switch's leakage |

Estimated wire loads of 10 fF on each divider end, 20 fF on vmid (the route to the filter's preset switches) and 5 fF on the inverted enable are in the netlist.

## 3. Bench

The vmid bench (`python3 -m benches.vmid --corner C`, or `signoff sim signoff/echolock.toml vmid --corner C`) places vmid_source and loop_filter on transistors with bias_beta and bias_track (an nmos diode on each output of bias_track that no block of the deck uses), the tri-stated charge pump (steering switches open, mirrors and servo biased on it_cp) on the filter's input, and the varactor and vtune_monitor on vtune, as the filter's own decks load it. The filter's input, vtune, C1's plate and the middle of R1 are placed by .ic at the start level, the preset and vmid_en are asserted together from the logic through 1 kΩ at 20 ns, held for 1.5 µs and released again. Three transients start the filter at 0 V (power-up), 0.5 V and vdd − 0.5 V (a search rerun after a rate change). The bench prints the level at the end of the preset and its ratio to vdd (worst of the three runs from one half), the worst settling time of vtune and C1's plate into 10 mV of their values at the end of the preset, the block's supply current with the preset held and before it (the operating point, en low), and the largest voltage across any terminal pair of the block's and the filter's MOS devices over the whole run. It takes 16 to 19 core seconds a corner, and its time-out is 3 minutes.

The project rows on it are vmid_level (vmid.ratio, 0.48 to 0.52) and vmid_settle (vmid.settle_ns, at most 500 ns).

## 4. The preset switch of C1

With the filter's preset switches as first drawn (C1's switch 4/1 µm nmos and 8/1 µm pmos) and an ideal source at vdd/2, C1's plate took 1.04 to 1.25 µs at typical and 1.57 to 1.75 µs at slow to settle within 10 mV, so no source could meet the 500 ns row. The switch was widened and made mostly nmos, as the table below records. Each row is a scratch run of the vmid deck or of the pump's standby sweep (`benches.pump.static_deck` in standby mode, the deck behind pump_leakage), on the tree of this change before its commit, scripts not kept. Near vdd/2 both devices have about the same overdrive, while the pmos drain leaks from its well into C1 at about 4 pA per µm of width at slow against about 0.01 pA per µm for the nmos (single devices at 0.5 V to vdd − 0.5 V with the source at vdd/2), so the pmos width sets the filter's leakage.

| C1 switch, nmos and pmos | Source | Settle at slow (ns) | pump_leakage at slow (nA) |
|--------------------------|--------|---------------------|---------------------------|
| 4/1 and 8/1 µm (as drawn before) | ideal vdd/2 | 1748 | 0.671 |
| 16/0.5 and 32/0.5 µm | ideal vdd/2 | 308 | not run |
| 16/0.5 and 32/0.5 µm | divider, 1 kΩ units | 506 | not run |
| 32/0.5 and 64/0.5 µm | divider, 1 kΩ units | 398.7 | 0.900 |
| 32/0.5 and 64/0.5 µm, 4 and 8 fingers | divider, 1 kΩ units | 396 | 0.895 |
| 64/1 and 128/1 µm, 4 and 8 fingers | divider, 1 kΩ units | 413 | 1.152 |
| 64/0.5 and 16/0.5 µm, 4 and 2 fingers (kept) | divider, 1 kΩ units | 408 | 0.702 |

The kept switch leaves pump_leakage at 0.702 nA at slow against 0.671 nA in the clean-clone sign-off run of d748981, and 0.0002 nA at typical and 0.0044 nA at fast against 0.0002 and 0.0042. The switches of the filter's input and of vtune are unchanged. The wider switch adds an estimated 0.1 pF at most of junction and overlap capacitance on C1's plate, under 0.2% of C1, so the filter's margin was not run again.

## 5. Results

The figures below are from `signoff sim signoff/echolock.toml vmid --corner C` at typ and slow (the untightened runs of section 9) and `python3 -m benches.vmid --corner fast`, on the tree of commit 75eaa81, run folders not kept. The bench printed the same figures on the tree of commit d600bc4, before its bias loads changed (section 6).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| level_v (V) | 1.2506 | 1.1901 | 1.3128 |
| ratio | 0.5002 | 0.5011 | 0.5001 |
| settle_ns, worst start | 282.8 (vdd − 0.5 V) | 410.9 (vdd − 0.5 V) | 198.0 (vdd − 0.5 V) |
| settle_ns from 0 V | 258.0 | 357.3 | 189.6 |
| current_ua, preset held | 1192 | 995.6 | 1415 |
| current_off_ua, en low | 0.00001 | 0.0024 | 0.00003 |
| hv_pair_max_v | 2.589 | 2.451 | 2.737 |

The filter's own leakage with vmid_source off was read by a DC sweep of the filter's input from 0.5 V to vdd − 0.5 V, with the preset off and a second filter beside it whose vmid is tied to its own input, so that its preset switches carry no channel current (scratch deck on the tree of commit 967fae6, not kept). At slow the filter on vmid_source took 0.07 to 0.45 nA (into the filter, from the pmos switches' wells), against 0.28 to 0.66 nA for the filter whose vmid follows its input, and both took under 0.01 nA at typical and fast. Held at vss, vmid draws the nmos switches' leakage out of the filter and so offsets part of the pmos junctions' leakage into it, and switched off the source adds no leakage of its own to the filter.

vmid_level is met with 0.019 of margin at slow and vmid_settle with 89 ns at slow, the corner of least margin for both. The worst start is vdd − 0.5 V at every corner. The largest pair, on the filter's preset inverter or the divider's top switch, exceeds vdd by up to 0.11 V during the edges and stays well inside the 3.6 V rule.

## 6. Design failures

Each failure below was met while the block and its bench were built, with its cause and fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| The preset took 1.1 µs at typical and 1.75 µs at slow with an ideal source | C1's preset switch, 4/1 and 8/1 µm, is about 5 kΩ at slow against 70 pF | the switch widened (section 4) |
| The widened switch raised pump_leakage from 0.671 to 0.900 nA at slow | the pmos drain leaks from its well into C1 in proportion to its width, and fingers and a longer gate did not reduce it | a mostly nmos switch, 0.702 nA |
| With vmid_en low, vmid floated to 2.35 V at slow and 0.6 to 1.0 nA flowed into the filter | the top switch's leakage charged vmid until the preset pmos switches, gates at vdd, were barely off | the clamp holds vmid at vss |
| The level sat at 1.235 V at typical (ratio 0.494) | the 100 µm top pmos had about 25 Ω more than the bottom nmos | top switch 160 µm, ratio 0.5002 |
| The first slow run from 0 V failed in its operating point (ngspice's transient op failed at a diode load of bias_track) | the Newton steps from the all-zero start, with the pump's output held at 0 V and no guess for its boost nodes | the pump's own guesses for pu_x and pd_x as .nodeset, and later the loads of the last row |
| The off current read after the release swung by ±1.1 µA | trap ringing of the supply meter's current after the switches open | the off current is read at the operating point, en low, before the preset |
| The convergence check's tightened run at slow failed in its operating point from 0.5 V, with NaN on every node | the npn diode loads that bias.tap_lines puts on bias_track's unused outputs put NaN in their thermal nodes in the first Newton steps (Loop filter design notes, section 8), and at reltol 3.3e-5 gmin and source stepping no longer recovered | nmos diode loads on the unused outputs, as the oscillator bench uses, with no figure moved |

## 7. Loop decks started at the lock voltage

The IP netlist now holds vmid_source on the filter's vmid, and echolock_ctrl drives vmid_en in place of vmid. The loop bench's logic stand-in drives vmid_en through 1 kΩ as it drives the preset. The loop's power-up ramps vmid_en with the supplies, so vmid_source presets the filter to vdd/2 as the IP does. The filter cannot be given its lock voltage at t = 0 of the power-up, because the supplies start from zero and the preset pmos switches' wells sit on vdd, so the charge would run out through their drain junctions. The run session therefore starts from the power-up's end state with every filter node (C1's plate and its MIM inner nodes, the middle of R1, the pump's output and vtune) placed by .ic at the lock voltage plan['vtune'], and with the preset and vmid_en low from its first point. The pump, the monitor, vmid_source, vmid and the preset's own nodes are left out of the held state, so the run's operating point solves them with the filter at the lock voltage.

This was checked against a power-up that presets the filter to the lock voltage through a forced vmid, as the loop did before (scratch script at typ on band 13 at 1.110723 V, two power-ups of 29 s side by side and one run-session operating point of 33 s, not kept). Every pump node that follows the output (pd, pu, idle and the replica's cascodes) came within 0.5 mV of that power-up's end, and the servo's output vbp within 0.07 mV. The servo's 1 µs low-pass node (out_f) and the replica node sat 67 mV lower at the end of that power-up than at the operating point, because 3 µs after the ramp the low-pass had not yet followed the filter's preset, so the run session now starts with the servo settled, where it used to start about 6% short of it. One node of the monitor's low comparator (l_m, a diode node carrying no current) differs by 0.34 V, with the same flags. The settling run places its filter the same way, by .ic at the preset with the preset switches open and vmid_source off, in place of an ideal vmid through the closed preset switches, and its path deck gave the same paths as before (259.68 and 0.15 ps against 259.69 and 0.15 ps, scratch run of `settle.place_paths` at typ).

## 8. Typical loop run

The loop bench was run once at typical with this change (`signoff sim signoff/echolock.toml loop --corner typ` on the tree of commit a544c1e, whose later commits change only the vmid bench, its tests and a comment), and once on the branch's base tree, commit edd70a4, exported with `git archive` and run the same way, both beside no other simulation of this work. The base tree differs from the clean-clone sign-off run of d748981 by bias_track's four extra outputs, which moved the oscillator's preset points by up to 11 kHz. The table sets every printed figure of the three runs side by side.

| Figure | CI, d748981 | Base tree, edd70a4 | This change, a544c1e |
|--------|------|------|------|
| model_error_pct | 6.419 | 6.478 | 7.03 |
| model_zero_hold_pct | 3.117 | 3.122 | 3.12 |
| model_wall_s | 2 | 3 | 3 |
| model_core_s | 2 | 3 | 3 |
| fit_freq_ghz | 4.9 | 4.9 | 4.9 |
| points_freq_ghz | 4.9 | 4.9 | 4.9 |
| fit_freq_error_ppm | 24.61 | 27.76 | 27.76 |
| fit_kvco_mhz_per_v | 65.8 | 65.85 | 65.85 |
| points_kvco_mhz_per_v | 67.19 | 67.18 | 67.18 |
| fit_kvco_error_pct | -2.074 | -1.987 | -1.987 |
| settle_freq_error_ppm | 2.104 | 2.024 | 1.998 |
| settle_phase_error_ps | 0.3925 | 0.3341 | 0.322 |
| settle_time_us | 0.188 | 0.196 | 0.196 |
| settle_kvco_mhz_per_v | 65.8 | 65.85 | 65.85 |
| settle_lag_share | 0.1296 | 0.1294 | 0.1294 |
| settle_lag_tau_ns | 95.42 | 95.34 | 95.34 |
| settle_preset_vtune_v | 1.111 | 1.111 | 1.111 |
| settle_start_phase_error_ps | -49.94 | -49.94 | -50 |
| settle_detector_zero_ps | 10.66 | 10.66 | 10.66 |
| settle_wall_s | 1653 | 1359 | 1318 |
| settle_core_s | 1385 | 1352 | 1305 |
| start_phase_error_ps | 1.18 | 1.088 | -0.04178 |
| start_freq_error_ppm | -61.3 | -59.23 | -33.21 |
| hold_freq_error_ppm | 123.4 | 121.9 | 106.9 |
| hold_phase_error_ps | 8.641 | 8.451 | 6.28 |
| count_errors | 0 | 0 | 0 |
| counted_periods | 13 | 13 | 13 |
| sign_errors | 0 | 0 | 0 |
| judged_cycles | 9 | 9 | 8 |
| moduli_mismatches | 0 | 0 | 0 |
| charge_zero_ps | 8.589 | 8.589 | 6.677 |
| detector_zero_ps | 10.66 | 10.66 | 10.66 |
| pump_lean_ps | -0.5316 | -0.5319 | -0.5731 |
| balance_ps | -1.541 | -1.54 | -3.412 |
| balance_raw_ps | -2.072 | -2.072 | -3.985 |
| preset_vtune_v | 1.111 | 1.111 | 1.111 |
| kvco_mhz_per_v | 67.46 | 67.45 | 67.45 |
| band_code | 13 | 13 | 13 |
| power_mw | 56.9 | 56.9 | 56.9 |
| transistor_wall_s | 899 | 617 | 617 |
| transistor_core_s | 660 | 607 | 602 |
| shared_wall_s | 136 | 124 | 117 |
| shared_core_s | 135 | 124 | 117 |
| wall_time_s | 1791 | 1486 | 1438 |
| core_time_s | 2182 | 2087 | 2027 |

Against the base tree, the count and sign figures, the preset points, K_vco, the fit and loop_fit_frequency, the detector zero and the power are unchanged. The start moved by 26 ppm in frequency (−59.23 to −33.21 ppm) and by 1.1 ps in phase, about 1.9 mV of vtune at 67.45 MHz/V. The run now starts with the filter exactly at the lock voltage and with no release of the preset at 6 ns, where the base run's filter ended its power-up 0.2 to 0.6 mV below the lock voltage and then took the preset switches' charge at their release. The two causes were not separated by a run of their own. From that start the hold figures improved (lock_typical_frequency 121.9 to 106.9 ppm against 200, lock_typical_phase 8.451 to 6.28 ps against 50), and the balance moved by −1.87 ps to −3.412 ps, a fifth of the ±10 ps row, with one cycle fewer judged, because cycle 5's raw error came within 5 ps of the zero. The pump's lean moved by 0.04 ps, and C1's switch is the only change in the deck it comes from. The settling run's figures moved by under 0.03 ppm and 0.02 ps, and model_agreement by 0.55 points to 7.03% against 20%. Every loop row stays met.

## 9. Convergence record

The vmid deck was run with reltol divided by three (3.3e-5), its step and longest step halved (50 ps and 0.5 ns) by `python3 -m benches.converge vmid --corner C --base run`, the module behind `make converge BENCH=vmid CORNER=C BASE=run`, which runs the bench through `signoff sim` untightened and tightened at one core. No CI run of the bench exists yet, so the base is the untightened run on the same tree (commit 75eaa81 with only the notes uncommitted). Slow is the corner of least margin for both rows, and typical the other corner run. The table gives both rows' figures and the allowed move, a tenth of the margin in the base run.

| Corner | Figure | Row | Base | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|------|-----------|------|--------------|--------|
| typ | ratio | vmid_level | 0.5002 | 0.5002 | 0 | 0.00198 | yes |
| typ | settle_ns | vmid_settle | 282.8 | 282.8 | 0 | 21.7 | yes |
| slow | ratio | vmid_level | 0.5011 | 0.5011 | 0 | 0.00189 | yes |
| slow | settle_ns | vmid_settle | 410.9 | 410.9 | 0 | 8.91 | yes |

Every printed figure, and each start's settling time and level in the bench's log to 0.1 ns and 0.01 mV, was the same in both runs, so the moves are under the printed precision. The tightened runs took 30 and 31 core seconds against 17 and 19, and the bench keeps its setting.
