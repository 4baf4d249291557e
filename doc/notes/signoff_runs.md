# Sign-off run failures

## 1. Failures met and their fixes

Three sign-off runs of clean clones, and one pair of runs by hand, failed for the project's own reasons. The table below lists each cause with its fix.

| Run of commit | Failure | Cause | Fix |
|---------------|---------|-------|-----|
| 6396639 | divider bench stopped at every corner | its decks use bias_beta and bias_track, which its cell list in the sign-off configuration did not name, so ngspice met an unknown subcircuit | the cell list names both, and `spice.cells` now stops a bench with the names of the blocks missing from its sign-off netlist |
| 8b867c8 | divider bench timed out at fast | its 16-minute limit was three times its time alone (310 s), but the loaded run took 973 s | every bench's `minutes` is three times its time in a loaded sign-off run |
| 43745a6 | isf bench stopped at every corner | the new check took the empty cell list of the isf coil deck for every block | an empty list means no block, and only a missing list means all blocks; `signoff sim ... isf --corner typ` then met both phase-noise rows |
| fd318c1, two `make converge` runs by hand | both stopped in pip, and the venv that other runs were using was removed under them | the venv made by hand had no stamp, so both make runs, started a few seconds apart, ran the venv recipe, and each removed and rebuilt build/venv while the other installed into it | the recipe takes a lock on build/venv.lock and looks at the stamp again once it holds it, so a second make run waits and finds the venv made; two `make venv` started a second apart in a fresh clone then built it once and both passed |

## 2. Run time with one simulation a bench

Until commit e346ca8 every bench started four ngspice processes of its own while signoff ran one bench and corner on every core, so 20 to 30 simulations shared 8 cores. The clean clone of 77b151b took 32.6 minutes and 214 core-minutes. Benches now run one simulation at a time. The clean clone of 71d4c0a (`bash .ci/run` with an empty HOME, on 8 cores, with nothing else running) took 17.1 minutes of wall time and 71.9 core-minutes, of which the benches took 70.9. The core time fell with the wall time, so most of the earlier core time was contention of the oversubscribed host, not simulation. Table 1 lists the benches' core seconds a corner in that run.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| vco | 671 | 460 | 942 |
| pump | 216 | 197 | 129 |
| filter | 160 | 147 | 207 |
| isf | 137 | 149 | 171 |
| divider | 84 | 116 | 100 |
| amp | 81 | 85 | 91 |
| monitor | 21 | 20 | 21 |
| bias | 16 | 17 | 17 |

The vco bench at fast (943 s of wall time) now sets the run's wall time. Its limit is 60 minutes and the pump's 20 minutes, each over three times the longest corner here (1008 s and 232 s in the clean-clone run of commit 7e924e1).

## 3. Run time inside the CI budget

The oscillator bench now puts seven vtune points only on the bands of the three line rates and reads 16 cycles a point, and the filter bench places its own two bands instead of running the oscillator's band search (Tank design notes, sections 2 and 7; Loop filter design notes, section 7). The clean clone of 75f480a (`bash .ci/run` with an empty HOME, on 8 cores, with nothing else running) took 9.3 minutes of wall time, from 16:35:20 to 16:44:39. signoff's walltime report gave 48.6 core-minutes of benches, and the tests took 85 s, so the run took about 50 core-minutes against the 95 of the budget. Table 2 lists the benches' core seconds a corner in that run.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| vco | 224 | 198 | 334 |
| pump | 242 | 208 | 147 |
| filter | 98 | 99 | 120 |
| isf | 152 | 166 | 178 |
| divider | 105 | 134 | 118 |
| amp | 86 | 90 | 95 |
| monitor | 23 | 26 | 22 |
| bias | 16 | 18 | 16 |

Every bench fits its budget a corner: vco 6 core-minutes (5.6 at fast), isf 7, pump 4 and about 4 more for its fractional case at typical and slow (4.0 in all at typical), divider 3, amp 2, filter 2 (2.0 at fast), bias and monitor 1. The vco bench at fast sets the run's wall time. Its limit is 20 minutes and the filter's 10, each over three times the longest corner here.


## 4. Run time with the loop bench

The loop bench joined the sign-off run with its two runs at every corner (Loop bench design notes, sections 14 to 16). The clean clone of a42cc08 (`bash .ci/run` with an empty HOME, on 8 cores, with nothing else running) took 26.1 minutes of wall time, from 21:25:04 to 21:51:08. signoff's walltime report gave 103.3 core-minutes of benches, and the tests took 64 s, so the run took about 104 core-minutes against the 220 allowed. On two cores that is about 52 minutes of benches, against CI's 120. Table 3 lists the benches' core seconds a corner in that run.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| loop | 1257 | 1214 | 1480 |
| vco | 171 | 159 | 260 |
| pump | 191 | 172 | 109 |
| isf | 106 | 123 | 134 |
| divider | 81 | 104 | 96 |
| filter | 66 | 75 | 95 |
| amp | 67 | 73 | 72 |
| monitor | 16 | 18 | 20 |
| bias | 15 | 14 | 13 |

The loop bench sets the run's wall time. At fast it took 24.7 core-minutes, about 14 for the transistor run with its preset, power-up and detector zero, and 11 for the settling run with its fit and its own zero, of which the run itself took about 8 (from the run folders' times). Its limit is 110 minutes, over four times its longest corner.

## 5. Run time with the matched drive, the spur bench and the two loop runs side by side

The clean clone of commit cc0ce1a passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, with every open item in signoff/pending. It took 59.9 minutes of wall time, and signoff's walltime report added up to 406.4 core-minutes, against CI's aim of about 30 minutes and 220 core-minutes. On a 2-core machine it would not finish within CI's 120 minutes. Table 5 lists the core seconds of each bench.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| loop | 4072 | 3975 | 4443 |
| pump | 1495 | 1440 | 1554 |
| vco | 579 | 523 | 838 |
| isf | 377 | 403 | 446 |
| filter | 251 | 290 | 330 |
| divider | 263 | 307 | 283 |
| amp | 184 | 209 | 219 |
| monitor | 54 | 59 | 62 |
| bias | 36 | 33 | 37 |
| spur, 8 mismatch samples at typical | 191 to 212 each, 1620 in all | | |

Two causes are mixed in these figures. The benches that did not change ran about 2.5 times their core time of section 4 (vco 579, 523 and 838 core seconds against 219, 192 and 329), with eleven simulations on eight cores for most of the run, because each loop bench adds a second process. The rest is work added in this change: the loop bench's settling run drives its divider pin through the transistor cml2cmos (about three times its earlier points), both loop runs measure the pump's lean as well as its zero, the pump bench sweeps the zero at three output levels and runs its fractional case at every corner, and the spur bench runs 8 samples. The loop bench's two runs took 2100 and 1972 core seconds at typical side by side, and its wall time was 2674, 2619 and 2920 s at typ, slow and fast, which set the run's wall time. The cuts measured so far are in the Loop bench design notes, sections 21 to 23, and the Detector, pump, filter and monitor design notes, section 38.

## 6. Run time with KLU and the shorter decks

The clean clone of commit d9226d4 (KLU in the loop's transistor sessions, the settling run at a 200 ps longest step with 40 ps between its comb's corners, the loop's zero decks at reltol 1e-3, the pump's outer-level zeros from their leading points; Loop bench design notes, section 24, and Detector, pump, filter and monitor design notes, section 39) passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 39 of 54 spec items passed, with every open item in signoff/pending. It ran from 10:11 to about 10:58, about 47 minutes of wall time, of which the sign-off run took 2655 s, and signoff's walltime report added up to 317.0 core-minutes. Table 6 lists the core seconds of each bench.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| loop | 2808 | 2760 | 3133 |
| pump | 1179 | 1152 | 1242 |
| vco | 427 | 412 | 751 |
| isf | 329 | 336 | 456 |
| filter | 243 | 284 | 328 |
| divider | 273 | 337 | 315 |
| amp | 224 | 217 | 231 |
| monitor | 53 | 59 | 57 |
| bias | 32 | 40 | 43 |
| spur, 8 mismatch samples at typical | 151 to 176 each, 1297 in all | | |

The loop bench fell from 66 to 74 core-minutes a corner to 46 to 52, and the pump bench from about 25 to about 20. Its transistor runs took 1543, 1505 and 1820 core seconds and its settling runs 1264, 1254 and 1313 at typ, slow and fast, against 1191 and 948 at typical beside two other simulations (Loop bench design notes, section 24). The benches that did not change ran about three times their core time of section 4 (amp 224, 217 and 231 core seconds against 67, 73 and 72; isf 329 to 456 against 106 to 134), and their wall times exceeded their core times by up to 37%, with the load average at 11 on 8 cores, because the three loop benches each add a second process. The core times themselves follow the host rather than the load: the amp bench of a42cc08 later took 185 s at typical alone on an idle machine (Loop bench design notes, section 25). The budget is missed on this host: the run is the second recorded attempt on CI's time, and the item stays in signoff/pending.

## 7. Run time with C2 at 2.2 pF, the third attempt

The clean clone of commit 38ea03d, run without the loop model's first files (commit 1998653, whose tests needed files that had not landed yet, so the tree was 38ea03d's change on d84d4cd, commit 6857373 of the clone), passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 40 of 54 spec items passed, with every open item in signoff/pending. It took 45.5 minutes of wall time, of which the sign-off run took 2570 s, and signoff's walltime report added up to 302.5 core-minutes. Table 7 lists the core seconds of each bench.

| Bench | typ | slow | fast |
|-------|-----|------|------|
| loop | 2575 | 2528 | 2887 |
| pump | 1095 | 1066 | 1156 |
| vco | 533 | 490 | 750 |
| isf | 317 | 395 | 383 |
| filter | 243 | 283 | 280 |
| divider | 227 | 271 | 296 |
| amp | 186 | 216 | 230 |
| monitor | 48 | 51 | 44 |
| bias | 33 | 40 | 44 |
| spur, 8 mismatch samples at typical | 177 to 194 each, 1484 in all | | |

No bench was shortened for this run: the three ways tried (Loop bench design notes, section 25) gained 3% or nothing. The loop bench started 6.7 minutes into the sign-off run, after the spur samples and the oscillator benches, and its fast corner ended last, 2122 s later. The amp bench of a42cc08 took 185 s at typical alone on this host against 67 s in the run of section 4, so the same work costs about 2.8 times the core time it did then. If every bench scaled as the amp bench did, this run would take about 110 core-minutes on the host of section 4; only the amp bench was timed on both. This is the third recorded attempt on CI's time, and the budget of about 30 minutes and 220 core-minutes on 8 cores stays missed on this host, with this run as the best figure.

## 8. Run time with the model bench

The clean clone of commit 3c4dea9, the first with the model bench and the loop bench's comparison with the model, passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 42 of 54 spec items passed (phase_margin and jitter now among them), with every open item in signoff/pending. It took 66.5 minutes of wall time, of which the sign-off run took 3753 s, and signoff's walltime report added up to 448.3 core-minutes. The model bench took 1510, 1497 and 1690 core seconds at typ, slow and fast, and started first, ahead of the spur samples. The loop bench took 3699, 3731 and 4145 core seconds and 2843, 2854 and 2960 s of wall time, because it now measures the model's parameters (about 1200 to 1280 s of wall time a corner) once the settling run ends, beside the transistor run's last minutes. Its printed model_core_s (2488 to 2874 s) counts the transistor run's process too when that process ended inside the window, so the wall times are the better guide. The loop bench started 16.5 minutes into the run and ended last. CI's time stays unmet (signoff/pending, ci_time).

## 9. Run time with the settling run converged

The clean clone of commit 0f08360, whose settling run runs at reltol 1e-4/3 with a 25 ps longest step and a 10 ps comb and whose loop bench holds the model against that run's own plant, passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 44 of 55 spec items passed (model_agreement and reference_spur_corners now among them), with every open item in signoff/pending. It took 1834 s (30.6 minutes) of wall time, of which the sign-off run took 1740 s and the tests 74 s, and signoff's walltime report added up to 12188 core seconds (203.1 core-minutes). The amp bench took 73 core seconds at typical in the run, and 66 by `signoff sim signoff/echolock.toml amp --corner typ` alone on the same host just before it; this host is therefore about 2.8 times as fast as the host of section 8, where the same bench took 185.

Table 9 lists the two longest benches; the rest are in the run's walltime report, which `.ci/run` prints.

| Bench | typ | slow | fast |
|---|---|---|---|
| loop, wall s (core s) | 1660 (2042) | 1668 (2029) | 1740 (2240) |
| of which the settling run, wall s (core s) | 1639 (1374) | 1648 (1378) | 1708 (1442) |
| of which the transistor run, wall s (core s) | 907 (665) | 903 (648) | 1068 (794) |
| model, wall s (core s) | 762 (555) | 810 (584) | 827 (628) |

The loop bench's two runs go side by side, and its settling run, now about 1.7 times its earlier length (Loop bench design notes, section 26), sets its wall time and the run's: the loop bench at fast ended last. The model comparison took 3 core seconds a corner, since it runs on the settling run's own plant and no longer measures the model's parameters after that run. Scaled by the amp bench to a host where it takes 115 core seconds, the run is about 354 core-minutes and 53 minutes against the budget of about 230 core-minutes and 30 minutes, and on 2 cores the benches alone would take about 102 minutes on this host. CI's time stays unmet (signoff/pending, ci_time), with this run as the best figure.

The vco bench at fast took 436 s of wall time in this run, over a third of its 20-minute limit, so its limit is now 25 minutes; every other bench's limit is over three times its longest corner here.

## 10. The same run with the vco bench's new limit

The clean clone of commit 67a8dbe, which raised the vco bench's limit and changed nothing that a bench runs, passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 44 of 55 spec items passed, with every open item in signoff/pending and every figure the same as in section 9. It took 2033 s (33.9 minutes) of wall time, of which the sign-off run took 1925 s, and 13370 core seconds (222.8 core-minutes). The amp bench took 79 core seconds at typical in the run, the loop bench 1852, 1835 and 1924 s of wall time at typ, slow and fast, the model bench 892 to 939 s, and the vco bench at fast 453 s, inside a third of its 25 minutes. The two runs differ by 10% in core time on one host with the same work, which is the spread to allow for between single runs.

## 11. Run time with one set of pump decks a corner

The clean clone of commit 412684d, in which the model bench runs the pump's and the filter's decks once a corner and prints their rows, and the loop bench's two runs share one preset and one zero sweep, passed `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF OPEN, 45 of 56 spec items passed, with every open item in signoff/pending. It took 1728 s (28.8 minutes) of wall time: about 19 s to install and make the venv, 79 s for the tests (645 passed) and 1630 s for the sign-off run. signoff's walltime report added up to 10273 core seconds (171.2 core-minutes) of benches. The amp bench took 68 core seconds at typical in the run, and 68 by `signoff sim signoff/echolock.toml amp --corner typ` alone on the idle host just before it, the yardstick for this host.

Table 11 gives every bench's core seconds a corner in the sign-off run of 6926654 (section 10's tree, before the change) and in this one. The spur bench's eight mismatch samples at typical took 647 and 572 core seconds in all.

| Bench | typ, before / now | slow, before / now | fast, before / now |
|---|---|---|---|
| loop | 2151 / 1927 | 2119 / 1880 | 2350 / 2099 |
| model | 592 / 609 | 604 / 638 | 650 / 705 |
| pump | 432 / none | 419 / none | 466 / none |
| filter | 93 / none | 102 / none | 114 / none |
| vco | 212 / 194 | 195 / 173 | 327 / 284 |
| isf | 123 / 122 | 162 / 141 | 152 / 141 |
| divider | 103 / 87 | 151 / 113 | 127 / 104 |
| amp | 80 / 68 | 83 / 72 | 89 / 79 |
| spur | samples only / samples only | 90 / 84 | 79 / 87 |
| bias | 15 / 14 | 15 / 13 | 15 / 14 |
| monitor | 20 / 17 | 19 / 17 | 21 / 19 |

The pump and filter benches are gone, and the model bench, which now holds their rows, costs about what it cost before, since its own pump decks went and its outer zeros take five points instead of 28. The loop bench's settling run took 1434 to 1506 s of wall time, against 1639 to 1708 s in section 9, and still sets the run's wall time. The loop's zero decks now run at reltol 1e-3/3 with a 10 ps longest step (Loop bench design notes, section 28), which the bench's time takes in.

Scaled by the amp bench to a host where it takes 115 core seconds, the run is about 48.7 minutes and 290 core-minutes against the budget of about 30 minutes and 230 core-minutes, so ci_time stays in signoff/pending with this run as its figure. The wall time is the loop bench's, whose settling run alone is about 24 minutes here and about 41 on that host.

A planted fault reruns its row at every corner that the row has, on the job's cores divided by the number of faults, after the main run. With four faults on 8 cores each gets two cores. A fault on a row of the model bench reruns that bench at three corners, 609 to 705 core seconds each, about 22 minutes of wall time on two cores here and 37 on the 115-second host. A fault on the jitter row, which is judged at slow alone, reruns one corner, about 11 minutes here. A fault on a row of the bias, monitor, amp or divider bench costs 13 to 113 core seconds a corner, and one on a loop row would rerun two simulations of about 1600 s at each of three corners. The faults still to come are therefore aimed at rows of the short benches or at the jitter row at slow, and none at a loop row. No bench's time needs the configuration's patience: each bench's limit is over three times its longest corner here (the loop bench 1630 s against 180 minutes, the model bench 925 s against 75).

The two-core case is a risk that this run does not settle. The benches' 10273 core seconds would take at least 86 minutes on two cores of this host and about 145 on the 115-second host, past CI's stop at 120 minutes, before any fault's rerun, because the loop bench's two runs alone fill both cores for about 27 minutes a corner.

## 12. Run time with the wake, window, drift and preset benches

The clean clone of commit dfecb5c, with the wake, window, drift and vmid benches and with phase_select, phase_sampler, lock_window and vmid_source in the IP netlist, ran `bash .ci/run` with an empty HOME on 8 cores and ended SIGNOFF FAIL: 49 of 65 spec items passed, and every failing item was in signoff/pending except divider_forward_vbc and divider_count at fast. The divider bench's operating point at fast failed there through gmin and source stepping, with a spare bias_track output's npn diode load named in the trouble, after the three new outputs joined bias_track (the run of d748981 had converged). Commit 9098d48 adds 1e12 ohm from every node to ground in the divider deck, and `signoff sim signoff/echolock.toml divider` then gave the same figures at typ, slow and fast as the runs of dfecb5c and d748981 (fast: forward V_BC 0.376 V, quadrature error 2.04 degrees, converter delay 211.3 ps, no count error). The whole CI was not run again on that commit.

The sign-off run took 3294 s (54.9 minutes) of wall time, and the benches' own core times add up to about 19,800 core seconds (330 core-minutes) without the two failed runs (the wake bench at fast stopped without an operating point after about 12 minutes, and the divider at fast after about 2). The amp bench took 75 core seconds at typical. Table 12 gives the benches that changed.

| Bench | typ | slow | fast |
|---|---|---|---|
| loop | 3281 | 3071 | 3651 |
| model | 700 | 745 | 822 |
| wake | 1727 | 1972 | failed |
| window | 202 | 209 | 259 |
| drift | 141 | 131 | 146 |
| vmid | 19 | 17 | 18 |
| divider | 127 | 154 | failed |

The loop bench's core time rose from about 1900 to 2100 s a corner to 3071 to 3651 s, because the transistor run now carries lock_window's 720 thin-oxide devices clocked at four times the divider input's rate and phase_select in the MMD's clock path (Loop bench design notes, section 30), and the wake bench adds about 30 core-minutes a corner. The wake bench at slow, started about 15 minutes into the run behind the loop, model and block benches, set the run's wall time. Scaled by the amp bench to a host where it takes 115 core seconds, the run is about 84 minutes and 505 core-minutes against about 30 minutes and 230 core-minutes, and on two cores of this host the benches alone would take about 165 minutes, past CI's stop at 120 minutes. The ci_time row stays in signoff/pending with this run as its figure. The next cuts are the lock window's clock chains in the transistor loop and the wake bench's schedule (Wake realignment design notes, section 5).
