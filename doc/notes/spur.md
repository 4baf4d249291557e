# Reference spur notes

The spur bench estimates the output's spurs from the ripple that the PFD, the level shifters and the charge pump leave on vtune while the loop sits at its balance, and from the oscillator's gain on the loop's own band. Every spur figure in these notes is an estimate from the simulated tuning ripple and the oscillator's static tuning gain through narrowband FM. No output spectrum is simulated.

## 1. Method

### 1.1 Deck

The decks are the pump bench's phase decks, imported from it, so they follow that bench's drive and bias. The PFD, both level_up shifters, charge_pump and loop_filter are on transistors, biased from bias_beta and bias_track. The reference comes from 50 Ω with 100 ps edges, and the PFD's divider pin is driven through cml2cmos from a source with the MMD output's levels, edges and load resistor. The bench changes three things in that deck:

- The filter is free. Its preset switches hold it at the lock vtune for the first 0.5 ns and then release it.
- vtune carries the oscillator's varactor, with its tank pins at vdd, and vtune_monitor, biased from bias_track's it_mon with a kit inverter on each output.
- The maximum time step is 100 ps (section 3.1).

The cells that these decks and the oscillator's decks use are bias_beta, bias_track, pfd, level_up, charge_pump, loop_filter, cml2cmos, varactor, vtune_monitor, vco_core, cap_bank, amp_detect, div2_quad and out_buffer.

### 1.2 Oscillator gain

The band is the one the loop bench uses. It is placed by the filter bench's search, as the band whose frequency at vdd/2 is nearest the target that the loop asks of its trap run at 50 steps a cycle (4.9 GHz raised by trap's slowing). One deck of the oscillator bench then reads two points on that band, 0.3 V apart and centred on the vtune that a gain of 65 MHz/V puts at 4.9 GHz. K_vco is the slope between the two points, and the lock vtune is where the line between them reaches 4.9 GHz.

### 1.3 Balance

The loop balances where the net pump charge of a cycle is zero. One cycle with the divider source on the reference edge gives the divider's path to its pin and the charge there, and the nominal pump current of 0.44 mA turns that charge into a guess at the balance. A second run of three cycles reads one cycle 30 ps early of the guess, after a cycle at the same offset, and one cycle 30 ps late of it. The balance is interpolated on the phase error at the PFD pins, because the divider's path moves by up to about 10 ps with the offset. The integer run must then deliver a mean charge within 5 ps of phase of zero at the measured slope, or it is rerun once from its own charge.

### 1.4 Runs and extraction

The runs are listed below.

| Run | Divider edges | Cycles run | Cycles read |
|-----|---------------|------------|-------------|
| integer | every 8 ns at the balance | 3 | 2 |
| fractional | the settled MASH 1-1-1 pattern at N = 19.6 about the integer balance | 12 | 10 (two patterns) |

The fractional pattern is the pump bench's accumulated quantisation with 64 moduli dropped, centred over whole patterns of 5 cycles. Over the 12 cycles run it repeats exactly, as −245, +327, +82, −163 and 0 ps.

vtune over the cycles read is resampled on a uniform grid of 1000 points a reference cycle, and a quadratic drift is fitted together with cosine and sine terms at the harmonics: of 125 MHz up to 375 MHz in the integer run, and of 25 MHz up to 375 MHz in the fractional run. The spur at offset f_m from the carrier, for a component of amplitude A on vtune, is

    spur (dBc) = 20 log10(K_vco · A / (2 f_m))

ref_spur_int_dbc and ref_spur_frac_dbc take the 125 MHz component of each run, and ref_spur_dbc, the figure of the reference_spur row, is the larger. frac_spur_max_dbc is the largest spur of the fractional run at 25, 50, 75 or 100 MHz, each at its own offset.

## 2. Results

The figures below are from `python3 -m benches.spur --corner CORNER` on the tree of commit fc71be1, one ngspice process at a time, on a shared machine with a load of six to seven (its run folders were not kept). They are without mismatch. The reference_spur row runs 8 mismatch samples under signoff.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| ref_spur_dbc | −88.80 | −94.23 | −84.68 |
| ref_spur_int_dbc | −88.80 | −96.58 | −84.68 |
| ref_spur_frac_dbc | −99.34 | −94.23 | −104.3 |
| frac_spur_max_dbc (at 25 MHz) | −33.23 | −35.40 | −31.44 |
| ripple_int_uv (125 MHz, integer) | 129.9 | 52.93 | 215.6 |
| ripple_frac_uv (125 MHz, fractional) | 38.63 | 69.39 | 22.44 |
| ripple_frac_spur_uv (25 MHz) | 15,610 | 12,130 | 19,800 |
| kvco_mhz_v | 69.82 | 70.04 | 67.67 |
| band_code, lock_vtune_v | 13, 1.014 | 6, 1.024 | 22, 1.044 |
| balance_ps (at the PFD pins) | 68.85 | 61.42 | 76.29 |
| balance_residual_ps | −0.29 | −3.26 | 1.03 |
| frac_lean_ps | 3.19 | 4.33 | 2.23 |
| kpd_ua (slope through the balance) | 411.3 | 337.5 | 472.5 |
| wall_time_s, core_time_s | 162, 163 | 226, 226 | 198, 199 |

The margin on the −45 dBc row is 43.8, 49.2 and 39.7 dB at typical, slow and fast, so the ripple pole stays where it is. frac_lean_ps is the shift of the fractional balance from the integer one that the fractional run's mean charge implies.

The level shifter with common-gate pull-downs and two matched stages from each latch node, and the PFD reset with an RC stage in place of its delay cell, are in the tree of the table. With the earlier shifter and reset the integer ripple at typical was 3.08 mV at 125 MHz, the balance 92.5 ps and the reference spur −61.31 dBc, and with the new shifter alone 217 µV, 71.0 ps and −84.34 dBc (the same command on those trees).

Two of signoff's mismatch samples at typical, run with `signoff sim signoff/echolock.toml spur --corner typ --samples 2` on the same tree and the same bench entry as the sign-off configuration now holds, gave ref_spur_dbc of −89.20 and −88.45 dBc. Their integer ripple was 58 and 136 µV, their balance 40.0 and 67.6 ps, frac_spur_max_dbc −33.1 dBc in both, and each took 179 to 199 core seconds beside the other.

The reference_spur_corners row judges the nominal run at slow and fast, where the oscillator's gain and the drive's skew are at their ends. `signoff sim signoff/echolock.toml spur --corner slow` and `--corner fast` on the tree of commit 78c1d9f gave −85.56 and −89.47 dBc, and the clean-clone sign-off run of 0f08360 the same, 40.6 and 44.5 dB inside the −45 dBc limit (Sign-off run failures, section 9). The same commands' mismatch samples gave −90.91 to −78.92 dBc at slow and −90.65 to −77.85 dBc at fast; the reference_spur row judges its samples at typical only.

## 3. Checks

### 3.1 Time step

`python3 -m benches.spur --corner typ --step-check` runs both modes again at a maximum step of 50 ps. On the tree of the table the 125 MHz component moved by 2.2% in the integer run and by 3.6% in the fractional run, 0.19 and 0.32 dB, and the spur at 25 MHz by 0.02 dB. The 125 MHz components are now 130 and 39 µV, a hundredth of the 25 MHz one, so the solver's error weighs more on them than it did on the 3 mV of the earlier shifter, where the same check moved them by 0.04 and 0.08%. The check took 120 core seconds more than the bench alone.

### 3.2 Read windows

A 23-cycle fractional run with the first pattern repeated, on the tree before the shifter change, was read over several windows. Two cycles not read and ten read gave the 25 MHz and 125 MHz components within 0.7% and 0.3% of windows that start 8 and 13 cycles in. One pattern read (5 cycles) was 6 to 11% off at 25 MHz, because the quadratic drift and a single period of 25 MHz are far from orthogonal. The same run at 50 ps and at 100 ps of maximum step agreed within 0.3% at 25 MHz and 0.06% at 125 MHz.

In a 30-cycle integer run on the earlier divider drive and shifter, the 125 MHz component of each cycle was within 0.7% of its value 28 cycles later from the second cycle on, so one cycle not read is enough.

### 3.3 Solver tolerance

At reltol 1e-3 the integer run's phase error at the pins read 3.25 ps late and its 125 MHz component 4.8% high, and the fractional components 2 to 5% high, against the sign-off's 1e-4, although the runs took 40% less time. The decks keep 1e-4.

### 3.4 Tests

tests/test_spur.py checks the spur arithmetic against the spectrum of a carrier frequency-modulated by a known tone, and that a factor of 2 in amplitude, K_vco or offset moves it by 6.02 dB. It checks the harmonic fit on uneven time steps with a drift of 50 mV under tones of 0.4 to 2.5 mV, that a drift alone reads as no tone, that the fit without detrending reads a ramp as a tone, and the fractional components on 25 MHz. It checks the fractional pick with unequal spurs in both orders, that it ranks by level rather than amplitude and skips the reference and its harmonics, the balance and lock-point arithmetic with known lines, a wrong sign, flat points and garbled or missing input, and that the deck fails when the pump bench's phase deck no longer holds what the bench replaces.

## 4. Limits of the estimate

- K_vco is static. About 12 to 14% of a vtune step reaches the frequency only through the varactor wells' bias, with time constants of 30 ns and more (Loop filter design notes, section 7), so at 25 MHz and above the gain is about 12% lower and every spur figure reads about 1 dB high.
- The varactor's capacitance on vtune is that of its small-signal operating point with the tank at rest, as in the filter bench, and not its average over the tank's swing.
- The loop's own response is left out. Its crossover of 1.0 to 1.4 MHz lies far below 25 MHz.
- The settled pattern at 39322/65536 repeats every 5 cycles only in stretches, and moves to other 5-cycle sequences with the same sum. The fractional figures are those of the first stretch, and in the loop the spur's power spreads over lines about 25 MHz.

## 5. Fractional spur at 25 MHz

At N = 19.6 the modulator's quantisation moves the divider edge by −245 to +327 ps in a pattern of 5 cycles, so the pump puts −86 to +110 fC a cycle on C2 at slow and −116 to +151 fC at fast. The ripple pole, R3 with the 0.5 to 0.85 pF on vtune, lies at 19 to 32 MHz and passes 25 MHz almost unattenuated, so vtune carries 12 to 20 mV at 25 MHz and the spur at 25 MHz offset is −31.4 to −35.4 dBc. This is the quantisation itself and not a flaw of the pump. The specification has no row on it, and it lies above the 20 MHz end of the jitter row's band, so no row sees it. Lowering the ripple pole would reduce it, at a cost in phase margin. The datasheet must state it.

## 6. Failures met

### 6.1 Divider path moved with the offset

The first balance took the divider's path from the source to the pin as one delay and stopped when two points differed by more than 5 ps. Through cml2cmos they differed by 10.7 ps at typical between offsets 100 ps apart. The balance's source offset is now interpolated against the phase error read at the pins.

### 6.2 Balance guess outside the bracket

The first guess at the balance subtracted the divider's path from a source offset that already held it, and put the bracket about 260 ps early, so the integer run started 5.5 ps off and had to be rerun. The guess now moves the source by the charge at the nominal current alone, and the integer run started within 3.3 ps of the balance at every corner.

### 6.3 Run time

A run takes 2.7 to 3.8 core-minutes on a loaded machine, against an aim of 2. About half of it is the fractional run's 12 cycles at about 5.3 s a cycle, and the oscillator's three decks take about 30 s. Shorter fractional reads were not accurate enough (section 3.2), and the looser solver tolerance moved the figures by up to 5% (section 3.3). The 8 samples of the reference_spur row therefore take about 25 core-minutes at one corner.

## 7. Convergence record

Every deck of the bench was run once more with reltol divided by three and its steps halved, by `make converge BENCH=spur CORNER=...` (benches/converge.py, through `signoff sim` at one core with no mismatch sample). The pump's phase decks took reltol 3.3e-5 in place of 1e-4 and a step and longest step of 1 and 50 ps in place of 2 and 100 ps, and the oscillator's band decks, which place the band, the lock vtune and K_vco, took the same tightening. Slow is the corner of least margin, at −85.56 dBc against −45 dBc, and it was compared with the clean-clone sign-off run of commit 6926654 (its sign-off folder given as CI_RUN, not kept). The sign-off run takes typical only with its 8 mismatch samples, so typical was run without mismatch twice on the tree of commit 4a86673, once as built and once tightened (`make converge BENCH=spur CORNER=typ BASE=run`). The table gives the figure that the rows judge, with the allowed move at a tenth of its margin in the base run. The spur figures are estimates from the simulated tuning ripple.

| Corner | Figure | Row | Base | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|------|-----------|------|--------------|--------|
| typ | ref_spur_dbc | reference_spur | −89.45 | −89.27 | +0.18 | 4.445 | yes |
| slow | ref_spur_dbc | reference_spur_corners | −85.56 | −85.56 | 0 | 4.056 | yes |

The reference spur is the fractional run's ripple at 125 MHz at both corners, and it moved by 0.18 dB at most. The integer run's spur moved more, by 1.16 dB at typical (39.2 to 44.8 µV of ripple), and it lies 7.6 to 9.8 dB below the fractional one, so it does not set the figure. The fractional spur at 25 MHz moved by 0.02 dB or less. The balance that places the runs moved by 0.9 ps at typical and 1.7 ps at slow, and every integer run landed within 1.9 ps of its balance, inside the 5 ps at which the bench reruns it.

At slow the tightened run took 105 core seconds (wall 105 s, beside three other simulations, on the tree of commit 772164c), against 90 core seconds in the CI run. At typical the run as built took 66 core seconds and the tightened run 93 (wall 66 and 94 s, one after the other, beside three other simulations). The bench keeps its setting.
