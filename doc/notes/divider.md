# Divider chain design notes

## 1. Operating point ends in NaN

The combined deck of div2_quad and the MMD failed its operating point with "The temperature limiting function received NaN" and "trouble with xdiv2.xqca" (runs mmd1_typ and the first divider_f504_typ). The same deck converged once every HBT had selft=0, so the self-heating node of the kit's VBIC model was the trigger, and each block alone converged only by chance. The fix is a `.nodeset` on every bias pin, latch output, emitter node and tail, which `divider_lines` emits for the supply it is given. A kit cell on div_clk (sg13g2_inv_1 or sg13g2_dfrbp_1) broke the operating point again until the converter's CMOS nodes and the flop outputs were set as well. The slow and fast corners still failed with the clock taps at their DC level (run divider_f504_slow), because the divide-by-2 then sits at its metastable point. The bench therefore started the tap sines at their peak (phase 90 and 270 degrees), and the guess held the chain in reset with ck_p high, so every latch had one consistent state, with the emitter levels moved by 1.5 mV/K. The slow corner still failed until the load flop's D was tied low (bisection runs bis_noflop_slow and bis_dlow_slow), because its guessed Q = 0 then matches the state it would capture. Starting from `.ic` with `uic` instead failed at the first timepoint, since the HBTs' internal nodes then start at 0 V. The typical 5.35 GHz run then failed the same way (divider_f535_typ), so the bench solved the operating point once without the load flop and handed every node voltage to the real run as a `.nodeset`. With the clock AC coupled (section 8) the divide-by-2 always starts at its balanced point, whatever the tap phase, so the taps now start at their DC level. The bias blocks ended the operating point in NaN when they joined the deck with no guess (run divider_typ_op), so their own operating point is solved first into the chain's mirrors and given as a `.nodeset`. With that guess the whole deck converges through gmin stepping, or at the fast corner through ngspice's transient operating point, in 21 to 30 s, while the pre-solve and the guided solve together took about 55 s. The bench therefore tries the guess first and falls back to the pre-solve only when no transient starts.

## 2. Slow start of the mirrors

Started from zero with `uic`, the cells did not divide for the first 8 ns, and the clock inputs were clamped together through forward-biased collector junctions (run cellt_2.2_typ). The 50 uA reference was charging about 2 pF of mirror gate at L = 1 um. The mirrors now use L = 0.5 um, a quarter of the gate area.

## 3. Mirror ratio error

At L = 0.5 um the retiming flop's tail carried 79 uA instead of 100 uA, and the divide-by-2 tails 630 uA instead of 800 uA (run rt_typ), because their fingers were wider than the reference's. Every mirror finger is now 2.5 um wide, like the two fingers of the reference, and counts come in pairs. Single and odd finger counts also ran about 25% high, which put vref 36 mV below its target.

## 4. Plusarg with a path

The sequencer's `+moduli=PATH` in `sim_args` stopped ngspice with "Undefined parameter [work]", because text after `=` was parsed as an expression. The plusarg is now `+moduliPATH`, read with the format `moduli%s`.

## 5. Forward V_BC

The first full bench printed vbc_fwd_max_v = 0.540 on the retiming flop's master data pair and 0.414 on the divide-by-2 clock pair at a 0.7 V tap swing. The divide-by-2 now runs 0.7 mA tails into 375 ohm loads for a 0.26 V swing, which brought its clock pair to 0.404 V. Nx = 3 in its upper pairs did not move that figure, and the fast corner prints 0.422 V, so the clock pair stayed about 5% over the rule at a 0.7 V tap swing until the clock was AC coupled (section 8). The retiming flop's figure came from its input node, which a 50 ps edge on d lifted 0.35 V above vdd through the switch's gate-drain capacitance (run rtt_typ). A smaller switch fed through 20 kohm brought it to 0.36 V. With the reset transistors driven from 0 V to vdd, the next run printed 0.644 V on them, 0.34 V from the reset steering and the rest from the release, when the rising inverter output kicked the reset base above vdd. The reset bases are now driven between the ib voltage and vref by a slow first inverter, which brought the figure to 0.22 V on the cell (run mmd5_typ). The gate transistors of the slower cells then led at 0.438 V through their edges, so every cell load was cut to a 0.26 V swing.

## 6. Reverse V_BE on the reset transistors

With rst at 0 V the reset transistors of the slow cells held 0.956 V of reverse V_BE at typical (first divider run), and the tail nodes rise at 125 °C. Idling the bases at the ib voltage removed the reverse bias (0.66 V worst in the next run, on a clock pair).

## 7. Converter delay

The first cml2cmos took 342 ps from the CML crossing to div_clk. The mirror output rose slowly into a balanced first inverter. A smaller mirror and a first inverter with a strong pull-down brought the rising edge to 240 ps alone (run c2ct_typ). A wider input pair behind a larger shift capacitor was slower, because the followers slew the capacitor at 0.1 mA.

## 8. Clock coupling of the divide-by-2

The taps reach the clock pairs of div2_quad through 0.73 pF cap_cmim capacitors, with the bottom plate on the tap side, and each clock base returns to vck through 2 kohm. vck is set one Vbe plus 0.25 V below vdd by a diode-connected npn13G2 and 2.5 kohm carrying 0.1 mA from the cell's own mirror, and 0.5 pF holds it to vdd. It therefore follows the emitter level of the upper pairs over supply and temperature, and the clock pairs no longer depend on the DC level of the taps. The cost is 0.1 mA and about 30 fF more on each tap.

The clock pair's 0.404 V at typical was not reached in steady division. In a deck of div2_quad alone (run d2_typdiv2_quad, 5.04 GHz, 0.35 V a side) it came in the first half cycle after the operating point, where the latches sit balanced at 2.36 V, so both upper bases are 0.13 V below their high level while the clock pair is fully on. In steady division the same deck gave 0.263 V. The chain starts from this balanced state whenever it is enabled with the clock running, so the first cycle counts, and lowering the clock bias covers both cases.

The forward V_BC figures of each attempt are given below. Each is vbc_fwd_max_v, the worst over every divider npn, from `python3 -m benches.divider --corner CORNER` (run folders not kept), with the divide-by-2 clock pair's own figure in parentheses where it was read from the run log. The figures before the change come from the sign-off run of the previous bench, where the clock pair was the worst device at typical and fast.

| Attempt | Change | typ (V) | slow (V) | fast (V) |
|---------|--------|---------|----------|----------|
| Before | taps DC coupled at vdd − 0.95 V | 0.403 | 0.391 | 0.424 |
| 1 | clock AC coupled, vck one Vbe plus 0.25 V below vdd | 0.370 (0.229) | 0.345 | 0.419 (0.199) |
| 2 | as 1, with 1 pF on ib of every 2/3 cell | 0.352 (0.229) | 0.325 (0.255) | 0.376 (0.199) |

After the first attempt the worst device at the fast corner was the end-of-cycle slave of the third 2/3 cell (xmmd.xcell2.xqss2 and its hold pair), 1 ns after the MMD release. The bench had by then moved from ideal 50 uA bias sources to bias_track, whose currents run about 17% high at the fast corner. At release the reset bases discharge from vref into ib, the gate of every mirror in the cell, and the tails ran about a third high for a nanosecond. The cell's output swing then reached 0.42 V against 0.32 V in steady division (run probe_fast). A 1 pF capacitor on ib absorbs that charge, and in a 4 ns run at the fast corner the cells fell below the divide-by-2's own 0.372 V (runs s_base and s_cap). With it the worst device at every corner is the master data pair of a retiming flop, and the divide-by-2's worst is its hold pair (0.337, 0.297 and 0.372 V at typical, slow and fast). Division at 5.04 GHz with the smallest swing held at every corner, and the quadrature error stayed at 2.98 degrees at typical against 2.97 before the change (run t_short, 5.04 GHz at the largest swing) and 4.19 at slow against 4.22 (run old/divider_slow, the previous divide-by-2 on the same bench). The quadrature error is set by the MMD's load on the I phase.

## 9. Bench cases and run time

The bench runs one transient a corner, with the chain on bias_beta and bias_track and loaded by a kit flop on div_clk. The modulus sequencer in d_cosim stands in for the modulator. The taps come from a sine behind 150 ohm, whose rate steps with continuous phase between two segments, as the table below gives.

| Segment | Rate (GHz) | Tap amplitude (V peak a side) | Periods (modulus) |
|---------|------------|-------------------------------|-------------------|
| 1 | 4.80 | 0.35 | 16, 23 |
| 2 | 5.04 | 0.15 | 24, 17 |

The step comes 4 oscillator cycles into the period of 24, and the amplitude ramps over 0.5 ns. The sequence reaches both ends of each rate's modulus range and sets and clears every modulus bit: 16 to 23 sets p2 to p0, 23 to 24 sets p3 and clears the others, and 24 to 17 clears p3 and sets p0. The word held through reset governs the first period after the release, so every period from the first divider edge on is judged against the modulus sent. The modulus bits arrive 1.4 ns after div_clk. The largest swing runs at the low rate end, where the clock pairs see it least attenuated, and the smallest at the high rate end, where division is hardest. The previous bench also ran 5.35 GHz at the smallest swing with moduli up to 31, and 5.04 GHz at the largest swing with the modulus bits 0.1 ns after div_clk. Those cases are no longer run, so fmax_ok_ghz now reports the higher of the two rates at which every period was right.

A period's length is taken between the places of its two divider edges on the oscillator record, in cycles, and it must lie within 0.4 cycle of twice the modulus. The first slow-corner run of this bench counted 33, 45, 49, 34 and 48 oscillator crossings between edges against 32, 46, 48, 34 and 48, because two divider edges fell within 0.01 cycle of an oscillator crossing and moved one cycle between neighbouring periods. Their lengths on the record were 32.02, 45.98, 48.12, 33.98 and 48.00 cycles. The 0.12 cycle in the third period is the chain delay, about 0.5 ns, counted at the new rate.

The old bench took 1471 to 1714 s a corner in CI. A short run at typical (run t_short, five moduli at 5.04 GHz, the sign-off reltol of 1e-4) spent 287 s in 255 oscillator cycles of transient, about 1.1 s a cycle. It took 20,524 timepoints for 12,770 fixed steps, at 3.7 Newton iterations each, and loading the device models took 70% of the time. The operating point took 41 s, 12 s for the pre-solve without the load flop and 29 s of gmin stepping in the run itself. The two runs of the old bench held about 1,500 oscillator cycles, so most of the cost was the modulus sequences. The cuts were, in order of effect:

- four periods instead of 34 moduli, in one transient of 42.8 ns,
- reltol 1e-3 in the deck, which took the five-period typical run from 418 to 278 core seconds with the same count, forward V_BC (0.370 V), converter delay (281.9 ps) and quadrature error (2.99 degrees), and a divide-by-2 current 1.5% apart,
- the operating point from the bias guess alone, with the pre-solve kept as a fallback (section 1).

The final runs, made one after another with `ECHOLOCK_JOBS=1 python3 -m benches.divider --corner CORNER` (run folders not kept), took the times below. At the fast corner the guess gave no operating point, and the fallback cost about 60 s of it.

| Corner | Wall time (s) | Core time (s) |
|--------|---------------|---------------|
| typ | 192 | 193 |
| slow | 260 | 259 |
| fast | 310 | 309 |

The bench's unused bias_track outputs now end in the bias bench's own diode loads (an npn13G2 diode with a small rppd, through `bias.diode_load`), and the bias blocks come from `bias.bias_lines`, instead of lines of its own with nmos diodes. At typical the figures did not move: vbc_fwd_max_v 0.352 V, quadrature error 2.98 degrees, no count error, 202 core seconds (`python3 -m benches.divider --corner typ`, run folder not kept). Slow and fast were not rerun for this change.

## 10. Convergence record

The bench's transient was run once more with its reltol of 1e-3 divided by three and its step and longest step halved (100 steps a cycle of the faster rate in place of 50), by `make converge BENCH=divider CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core, on the tree of commit 4a86673), and compared with the clean-clone sign-off run of commit 6926654. The operating-point decks took the same reltol. Fast is the corner of least margin, with 24 mV left to divider_forward_vbc, and typical the other corner run. The table gives the figures that the rows judge. The count may not move, and the forward V_BC may move by a tenth of its margin in the CI run.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | count_errors | divider_count | 0 | 0 | 0 | 0 | yes |
| typ | vbc_fwd_max_v | divider_forward_vbc | 0.352 | 0.352 | 0 | 0.0048 | yes |
| fast | count_errors | divider_count | 0 | 0 | 0 | 0 | yes |
| fast | vbc_fwd_max_v | divider_forward_vbc | 0.376 | 0.376 | 0 | 0.0024 | yes |

The bench prints V_BC to the millivolt, which is under half of the 2.4 mV allowed at fast. Of the other figures the quadrature error moved by 0.01 deg and the converter's edge by 0.2 ps at fast, and every period's count of oscillator cycles by 0.001 cycle or less. At fast the tightened deck found no operating point from the guess (ngspice's transient op stopped on a time step too small at q.xql0), where the CI run found one, and the bench took its fallback without the load flop, as the final runs of section 9 did at fast. The tightened runs took 173 core seconds at typical and 198 at fast (wall 175 and 200 s, beside three other simulations), against 103 and 127 core seconds in the CI run. The bench keeps its setting.
