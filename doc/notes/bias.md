# Bias and output buffer design notes

These notes record what failed while bias_beta, bias_track and out_buffer were designed, why it failed and what was changed. The run named in each section is a named run of its bench, and its run folder was not kept.

## 1. Tracking bias settled late after the supply ramp

In the first cut of bias_track the servo amplifier had a 5 uA tail and drove the gates of 17 mirror devices of 72 um by 2 um plus a 3.75 pF MIM capacitor, about 11 pF in all. The MIM and the gate-source capacitance hold pg near vdd during the ramp, so the amplifier had to slew pg down by about 1 V, and the outputs reached 98% of their final value only 2.5 us after the start of a 1 us ramp (bias_typ_startup). The mirror devices were shortened to 36 um by 1 um, which the cascodes allow without losing output resistance, the MIM was cut to 1 pF and the tail was raised to 10 uA. The outputs now settle 0.98 us after the start of the ramp and 0.32 us after en rises at typical. The supply-to-output response shows no peaking up to 20 MHz at any corner or crossing.

## 2. Operating point failed with the disabled buffer

The bench's disabled out_buffer instance first had its inputs tied to vdd. With no tail current the emitter node of the switching pair floats one V_BE below vdd, and the operating point at the slow corner failed after gmin and source stepping (bias_slow_dc, time step too small in the npn13G2 of a diode load). The inputs are now driven at the tap level through 150 ohm, as in the IP, and the operating point converges at every corner. No convergence option was added.

## 3. Block benches on the tracking bias

The amp, monitor and bias benches first fed the mirrors of amp_detect, vtune_monitor and the disabled out_buffer from ideal 50 µA sources, which hide the spread of bias_track over the corners. Every case that prints a row now takes its reference from bias_beta and bias_track through `bias_lines()`. `tap_lines()` connects each it_* output that a block uses to its ib pin through a 0 V meter and loads every other output with a diode, as the bias bench does.

The disabled out_buffer of the operating-point case now takes it_buf, as it does in standby, so buf_off_ua is the buffer's own supply current with nothing subtracted. Both buffer cases load clk_p and clk_n with 200 fF a side. The monitor's supply_ua is its own supply current plus its it_mon reference, which keeps the meaning of the figure.

With bias_track and its output loads in the deck, the amplitude detector's 4000-cycle ramp took 586 s at typical instead of about 100 s (amp_typ_ramp of `python3 -m benches.amp --corner typ`, run folder not kept). The ramp and step cases print no row, so they keep an ideal reference, set to the it_amp current that an operating point of the detector on bias_track gives in the same run. The tank cases, which give amp_ok_running_v and amp_ok_core_off_v, run on bias_track with div2_quad and out_buffer on the taps.

The currents that the benches measured on the tracking bias are listed below (`python3 -m benches.amp`, `python3 -m benches.bias` and `python3 -m benches.monitor` at each corner on the tree of commit a60d265, run folders not kept).

| Figure | typ | slow | fast |
|--------|-----|------|------|
| it_amp into the detector (µA), amp bench | 50.22 | 42.53 | 59.13 |
| it_min_ua to it_max_ua, bias bench | 50.22 to 50.23 | 42.53 to 42.54 | 59.13 to 59.14 |
| buf_off_ua, disabled buffer on it_buf | 0.00005 | 0.0154 | 0.00001 |
| supply_ua of the monitor with its reference | 75.6 | 63.9 | 89.3 |
| buf_swing_mv into 200 fF a side | 889.9 | 805.5 | 968.3 |

## 4. Convergence record of the amp, monitor and bias benches

The amp and monitor benches were run once more at every corner with reltol divided by three and their steps and sweep spacing halved, by `make converge BENCH=... CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core, on the trees of commits 4a86673 to 336f6e7, which differ only in the checking script and the design notes, and the typical monitor run on the files of commit 0af2abc before they were committed), and compared with the clean-clone sign-off run of commit 6926654. The table gives the figures that the rows judge. amp_ok_core_off_v is an error whose ideal is zero, so its move is held to a tenth of the limit, and the other figures to a tenth of their margin in the CI run.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | amp_ok_running_v | amp_detect_running | 1.2 | 1.2 | 0 | 0.02 | yes |
| typ | amp_ok_core_off_v | amp_detect_off | 6.762e-08 | 6.762e-08 | 0 | 0.02 | yes |
| slow | amp_ok_running_v | amp_detect_running | 1.14 | 1.14 | 0 | 0.014 | yes |
| slow | amp_ok_core_off_v | amp_detect_off | 7.855e-07 | 7.855e-07 | 0 | 0.02 | yes |
| fast | amp_ok_running_v | amp_detect_running | 1.26 | 1.26 | 0 | 0.026 | yes |
| fast | amp_ok_core_off_v | amp_detect_off | 4.871e-08 | 4.871e-08 | 0 | 0.02 | yes |
| typ | thr_lo_v | monitor_low_window | 0.777 | 0.7769 | −0.0001 | 0.0077 | yes |
| slow | thr_lo_v | monitor_low_window | 0.7299 | 0.7299 | 0 | 0.00299 | yes |
| fast | thr_lo_v | monitor_low_window | 0.8223 | 0.8222 | −0.0001 | 0.00777 | yes |

The amp runs took 138, 149 and 149 core seconds at typ, slow and fast against 80, 83 and 89 in the CI run, and the monitor runs 33, 37 and 35 against 20, 19 and 21, each beside three other simulations.

The bias bench did not run under the check at first. Its pin sweep is a DC sweep of three levels (0.5, 1.0 and 1.5 V) whose first and last points the bench read by their index, and with the step halved the sweep gave five points, so the bench stopped on its own check ("pin sweep did not give three points") at typ, slow and fast, with no figure. The bench now reads the points at 0.5 and 1.5 V by their level (tests/test_bias_pins.py), and the check was run again at every corner on the tree of commit e89553f (`make converge BENCH=bias CORNER=... CI_RUN=FOLDER` on the sign-off folder of the clean-clone run of 6926654, not kept, 24 core seconds each against 15 in the CI run).

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | buf_swing_mv | buffer_swing | 889.2 | 889.3 | +0.1 | 28.92 | yes |
| slow | buf_swing_mv | buffer_swing | 804.9 | 804.9 | 0 | 20.49 | yes |
| fast | buf_swing_mv | buffer_swing | 967.5 | 967.5 | 0 | 36.75 | yes |
