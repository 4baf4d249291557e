# Lock window design notes

## 1. Design

lock_window decides, once every reference cycle, whether the divider edge came within a window about the reference edge. The window is counted in quarter periods of the divider input, T_in/4, on four sampling clocks taken from the I and Q phases of div2_quad, so it follows the oscillator period and not gate delays. lock_detect in the logic only counts the block's flags on ref_clk.

The ports are listed below.

| Port | Direction | Level | Description |
|------|-----------|-------|-------------|
| ref | in | 1.2 V CMOS | the IP's reference, rising edge used |
| div | in | 1.2 V CMOS | divider edge from cml2cmos, rising edge used |
| i_p, i_n, q_p, q_n | in | CML | div2_quad's I and Q phases |
| frac | in | 1.2 V CMOS | high for the fractional window |
| en | in | 1.2 V CMOS | low holds the block in reset with outside high and its clocks low |
| outside | out | 1.2 V CMOS | high when the last reference cycle's divider edge lay outside the window |
| ib | in | 50 µA | bias from it_win of bias_track |
| vdd, vddl, vss | supply | | 2.5 V, 1.2 V, ground |

Two npn13G2 pairs with 0.1 mA tails from ib receive I and Q into 6 kΩ loads. Each of the four collectors is AC coupled through 40 fF into a thin-oxide inverter that a 40 kΩ resistor holds at its own threshold, followed by two inverters of the same ratio, a NAND with en and an inverter that drives the clock. The four clocks ck0 to ck3 rise on the rising edge of I, of Q, and on their falling edges, so their rising edges form a grid with a spacing of T_in/4 (104 ps at 4.8 GHz and 99 ps at 5.04 GHz). Each flop samples between its own clock's rising edge and the opposite phase's falling edge (section 5.6), so the bench reads the grid of both edges (section 3).

The rising edges of ref and div set two kit flip-flops, ref_seen and div_seen, through identical input buffers and equal loads, so their clock-to-output delay is common to both. On every rising edge of its clock, each phase samples both flags in true single-phase clock flops. The next flop of the phase holds their exclusive OR, which is high for every grid edge that falls after one event and before the other, and three more flops record one, two and three such edges. Each of these flops computes its own logic in its first stage, so every path between flops is one clock-to-output delay within one phase and has a whole period (397 ps or more) for it. The four phases interleave, so their counts never differ by more than one. The block sets outside when the count reaches three in integer mode (three of the four one-edge flags) or ten in fractional mode (two of the four three-edge flags).

A count of K edges between two events at a distance d means d reaches (K − 1) quarters plus the part of a quarter between the first event and the next grid edge. The limit therefore lies between K − 1 and K quarter periods, and where in that range depends on the phase of I against the reference. The table gives the nominal ranges.

| Mode | Count | Limit | At 4.8 GHz (ps) | At 5.04 GHz (ps) |
|------|-------|-------|-----------------|------------------|
| integer | 3 | 2 to 3 quarters | 208 to 313 | 198 to 298 |
| fractional | 10 | 2 T_in + 1 to 2 quarters | 938 to 1042 | 893 to 992 |

The decision is loaded into a kit flip-flop on the falling edge of ref, and outside holds from that edge plus the flag delay until the next falling edge, so the logic samples it on the rising edge of ref_clk between. The same falling edge starts a reset of both seen flags and every count, which ends when the edge has passed five flops on ck0, four to five periods (1.6 to 2.1 ns) later. The seen flags clear at once and the counts on each clock edge, and the five periods give the two sampling stages time to empty before the counts are released. The reference must therefore stay high for at least the fractional window plus three periods (about 2.3 ns) and low for the reset plus the fractional window (up to 3.7 ns at the slow corner, where the reset ends 2.6 ns after the falling edge), which a 125 MHz reference of 50% duty meets with 0.3 ns to spare. A divider edge that never comes leaves the count running, so it is flagged.

Every thin-oxide device sits between vddl and vss, and the coupling capacitors keep the 2.5 V levels of the receivers off their gates. The npn pairs see their bases at the follower level of div2_quad and their collectors within 0.3 V of vdd.

## 2. Output timing and enable

outside changes only on the falling edge of ref, after the flag delay of section 4, and the logic reads it on the next rising edge of ref_clk, about 4 ns later. A divider edge more than about 1.7 ns before the reference edge, or after the falling edge of ref, falls inside the reset and is not seen. The count of that cycle then runs to its limit, and the cycle is flagged, as it should be for an edge so far outside either window.

With en low the output flop is held reset, outside is high, the clocks are held low and the receiver tails are off. After en rises the receivers restart and the AC-coupled chains recover their thresholds, and the clocks run without a gap from up to about 3.7 ns later (clock_start_ns of section 4), so lock_detect should ignore the flags of the first two reference cycles after enabling the block.

## 3. Window bench

The window bench (`python3 -m benches.window`) runs div2_quad and lock_window on bias_beta and bias_track, which feed it_div2 and it_win, with every other bias output in the bias bench's diode load. div2_quad is driven as in the divider bench, from a sine at vdd − 0.95 V behind 150 Ω, at 4.8 GHz with 0.35 V a side and then at 5.04 GHz with 0.15 V a side, with a phase-continuous rate step and a 0.5 ns amplitude ramp. Each of its four outputs carries 140 fF, the 100 fF of the clk_i and clk_q ports plus an estimated 40 fF for the MMD path and the phase sampler. ref is a 1.2 V source with 100 ps edges behind 50 Ω at 125 MHz, and div a 1.2 V source with 60 ps edges (about the 40 ps 20–80% edge of cml2cmos) behind 200 Ω, high for 2 ns. en rises at 0.5 ns, and ref starts high so that its first falling edge, at 7 ns, resets the block once the clocks run. The first trial's reference edge comes at 10 ns. The block starts disabled because at the slow corner the operating point failed with the clock chains at their thresholds.

The bench runs one trial a reference cycle, two at each rate, as listed below. Each offset lies at least 0.4 of a quarter period inside its side of the count boundary, so its flag is known whatever the phase of I against the reference. Each trial's flag must be the expected one, and each count read from the flags a, b and c must lie within the grid edges found between the two seen flags, allowing the sampling instant 50 ps either side of the clocks' mid-rail crossing.

| Trial | Rate (GHz) | Mode | Offset of div (quarter periods) | Expected flag |
|-------|------------|------|---------------------------------|---------------|
| 1 | 4.80 | integer | −1.6 | low |
| 2 | 4.80 | fractional | +10.5 | high |
| 3 | 5.04 | integer | +3.5 | high |
| 4 | 5.04 | fractional | −8.6 | low |

The limits come from the block's own waveforms rather than from a search over offsets. A search would run one offset a reference cycle, about 30 core seconds at 3.9 s for each ns of this deck at typical, and six steps for each of the eight limits at four phases would take about 190 trials, near 100 core minutes a corner. Instead the bench reads the edges of the four sampling clocks at mid-rail, which form the grid, and the delay from each pin to its seen flag. A flop's sampling instant lies between its own clock's rising edge and the opposite phase's falling edge (section 5.6), so the bench reads both the rising and the falling grid and keeps the worse span of the two. The two sampling flops of a phase are identical, see the same clock and take the same rising edge of their flags, so their sampling aperture is common to both events and leaves the count unchanged. Over every start edge of each rate's record from 2.5 ns after the first reset, and from 1 ns after the end of the rate step (about 150 edges a rate), the inner limit is the least span of K − 1 grid spacings and the outer limit the largest span of K spacings, both moved by the skew of the two paths: a ref path slower than the div path by s moves the late limits out by s and the early limits in by s. The outer limit is the supremum of the offsets that leave outside low. Because the record holds every phase of I against the reference, the quantisation spread of section 1 is inside both figures. The trials check the count and the flag against this reading at each rate, mode and side.

## 4. Results

The figures below come from `signoff sim signoff/echolock.toml window --corner CORNER -j 1 --samples 0` on the tree of commit d51c83d, the typical and slow runs as the untightened base runs of the convergence check of section 7, and the fast run alone (run folders not kept). Every trial's count and flag were right at every corner.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| Integer, least limit (ps) | 176.2 | 172.7 | 180.6 |
| Integer, largest limit (ps) | 337.5 | 340.2 | 332.7 |
| Fractional, least limit less 2 T_in (ps) | 74.2 | 71.9 | 79.4 |
| Fractional, largest limit less 2 T_in (ps) | 231.2 | 233 | 227 |
| Integer late, inner, 4.80 GHz (ps) | 205.8 | 203.5 | 208.4 |
| Integer late, outer, 4.80 GHz (ps) | 337.5 | 340.2 | 332.7 |
| Integer late, inner, 5.04 GHz (ps) | 195.7 | 192.5 | 198.3 |
| Integer late, outer, 5.04 GHz (ps) | 321.8 | 324.2 | 317.3 |
| Fractional late, inner, 4.80 GHz (ps) | 933 | 929.8 | 935.9 |
| Fractional late, outer, 4.80 GHz (ps) | 1064.5 | 1066.3 | 1060.3 |
| Fractional late, inner, 5.04 GHz (ps) | 887.3 | 885.4 | 890.8 |
| Fractional late, outer, 5.04 GHz (ps) | 1014.2 | 1016.6 | 1009.8 |
| Integer early, inner, 4.80 GHz (ps) | 185.1 | 183.4 | 189.6 |
| Integer early, outer, 4.80 GHz (ps) | 316.8 | 320.2 | 313.8 |
| Integer early, inner, 5.04 GHz (ps) | 176.2 | 172.7 | 180.6 |
| Integer early, outer, 5.04 GHz (ps) | 302.4 | 304.4 | 299.6 |
| Fractional early, inner, 4.80 GHz (ps) | 912.4 | 909.8 | 917.1 |
| Fractional early, outer, 4.80 GHz (ps) | 1043.9 | 1046.3 | 1041.5 |
| Fractional early, inner, 5.04 GHz (ps) | 867.8 | 865.6 | 873.1 |
| Fractional early, outer, 5.04 GHz (ps) | 994.7 | 996.8 | 992.1 |
| Flag delay after the falling edge of ref (ps) | 358 | 487.9 | 261 |
| Clocks running after en (ns) | 2.22 | 3.43 | 1.47 |
| vdd current (mA) | 0.201 | 0.17 | 0.24 |
| vddl current (mA) | 1.804 | 1.527 | 2.049 |
| Worst forward V_BC, div2_quad and lock_window (V) | 0.327 | 0.295 | 0.372 |
| Core time (s) | 192 | 188 | 227 |

The margins to the rows are listed below. The least is the integer window's outer limit at the slow corner, 9.8 ps inside 350 ps, set by the 4.8 GHz grid, whose rising edges are spaced unevenly there (section 5.9).

| Row | Limit | typ | slow | fast | Least margin |
|-----|-------|-----|------|------|--------------|
| lock_window_integer_inner | at least 150 ps | 176.2 | 172.7 | 180.6 | 22.7 ps at slow |
| lock_window_integer_outer | at most 350 ps | 337.5 | 340.2 | 332.7 | 9.8 ps at slow |
| lock_window_fractional_inner | at least 50 ps | 74.2 | 71.9 | 79.4 | 21.9 ps at slow |
| lock_window_fractional_outer | at most 300 ps | 231.2 | 233.0 | 227.0 | 67.0 ps at slow |

Each phase input loads div2_quad with 9.6 to 10.2 fF at 2.5 GHz, read as the imaginary part of the input admittance of the block alone on an ideal 50 µA bias with the pair at balance (an AC deck run by hand at each corner, not kept), which is the largest load a side. The supply currents are over the architecture's 0.5 mA for the block, most of it the vddl current of the four clock chains, whose first stages sit at their thresholds, and of 29 flops at 2.5 GHz. The worst forward V_BC is on div2_quad's own devices, and the block's pairs stay reverse biased.

## 5. Design failures

Each failure below was found on a run of the window bench or of a deck of the block alone with ideal phase sources at the named corner (run folders not kept).

### 5.1 Clock chains without gain

The first receivers fed a self-biased inverter of 0.6/0.3 µm and a kit NAND. At typical its output swung only 0.49 to 0.72 V from 0.22 V at its input, and no clock toggled. The self-biased inverter is now 2/1 µm and is followed by a second inverter of the same ratio, which sits at its own threshold too, so the chain reaches full swing.

### 5.2 Operating point

The flops' dynamic nodes have no DC path while the clocks stand still, and gmin and source stepping both failed with NaN node voltages at typical. The deck sets `.option rshunt=1e9`, a 1 GΩ shunt on every node, which moves no node by a measurable amount in a 40 ns run. The slow corner then failed again with the clock chains resting at their thresholds, where the chains have their full gain. The bench now holds en low until 0.5 ns, which holds every clock low, and the operating point converges at every corner. A 10 ps longest step stopped the transient in div2_quad's first cycle, so the deck keeps the divider bench's 50 steps a cycle of the faster rate.

### 5.3 Skew between the ref and div paths

ref_seen first rose 49 ps later after ref than div_seen after div at typical, because ref's input buffer also drove the reset inverter and the delay resistor. The reset path now has its own buffer on ref, and a matching buffer loads div. The skew is now about 10 ps, and the bench reads it at every trial.

### 5.4 Clock swing at the slow corner

With a kit NAND2_1 and INV_2 driving five flops, the clocks reached only 0.92 V of 1.14 V at the slow corner, and the counts failed. The clock drivers became NAND2_2 and INV_4, which reached 1.08 V. Once each clock also drove the opposite phase's gates of section 5.6 and the reset flops of section 5.8, it fell to 0.77 V, because the chain's two inverters left too little swing and a distorted duty cycle. The receiver loads went from 3 to 6 kΩ and a third inverter of the same ratio joined the chain, and the clocks now reach 0.97 to 1.11 V at the slow corner.

### 5.5 Logic between flops too slow

The first count stage took each phase's two samples through a kit XOR2 and then an O21AI or an A21O and a NAND2 into the next flop. At the slow corner that path took about 380 ps of the 397 ps period, the counts read 0 and 4 where 3 and 10 were due, and two trials were flagged against their count. Each flop's first stage now computes its own logic (the exclusive OR, and "own flag, or the flag below and x", gated by the reset), so every path between flops is one clock-to-output delay.

### 5.6 Hold race between flops of one phase

A flop's first stage, which pulls its node down while the clock is high, then saw its neighbour's new output a clock-to-output delay after the edge and stopped its own evaluation half way. At the slow corner all three flags of one phase were set on one edge, the count read 4 with three phases empty, and the integer trial at 3.5 quarters was not flagged. Every first stage now also has an nmos gated by the opposite phase in its pull-down, so it only evaluates while its own clock is low.

### 5.7 Reset needs running clocks

The counts are cleared synchronously, so a reset while the clocks stand still leaves them in their power-up state, and the first trial after enabling read a count of 12. At the slow corner the clocks gave one edge 0.9 ns after en and then stopped until about 3.7 ns, while the AC-coupled chains recovered from the tails' turn-on, so a first reset at 4 ns still found the reset flops in their power-up state and did not start. The bench now makes its first reset 6.5 ns after en and checks that the clocks have run without a gap for five periods before it. lock_detect should ignore the flags of the first two reference cycles after the block is enabled.

### 5.8 Reset length

The reset first ended after an rppd and cap_cmim delay of 40 kΩ and 50 fF. It lasted 1.4 ns at typical but 2.3 ns at the slow corner, where it ended 2.86 ns after the falling edge of ref. The first trial's divider edge, 0.17 ns before the reference edge, then came as the reset released, and neither seen flag was set. No single delay could meet both ends, because the counts need three periods after the flags clear at the slow corner and the reset must be over 2.7 ns after the falling edge for the earliest edge of the fractional window. The reset now ends after five flops on ck0, so its length is counted in periods like the window itself. Its first form drove the reset net from an A21OI_1, whose rising edge took 0.35 ns into the first stages of twelve flops at the slow corner, and it ended 2.7 ns after the falling edge, as the first trial's divider edge arrived. The gate now drives the net through an INV_1 and an INV_4, its input is the inverted ref without the buffer that delayed it, and at the slow corner the reset ends 2.6 ns after the falling edge.

### 5.9 Unequal clock loads

The reset flops of section 5.8 load ck0 with 14 µm of gate and ck2 with 3 µm more than the other clocks. At the slow corner the rising grid's spacings became 120, 89, 107 and 100 ps at 4.8 GHz, where the falling grid stayed within 101 to 107 ps. Dummy gates that gave every clock the same load left all four clocks at the swing that ck0 had had, and at the slow corner every trial then failed its count (run window_slow of the bench). The dummies were removed. The unequal spacing is part of the measured grid and of the limits, and the clock chain's swing at the slow corner (0.97 V of 1.14 V on ck0) is the design's weakest point; a stronger last stage for each clock is the next change.

## 6. Run time

The bench runs one transient of 42 ns a corner, after a small operating-point deck of the bias blocks alone, and took 192, 188 and 227 core seconds at typical, slow and fast in the runs of section 4, each alone on one core. That is 5 to 26% over the 3 core minutes a corner aimed at, and the [[bench]] entry allows 15 minutes, more than three times the longest. The deck costs about 4 s for each ns at typical, most of it in the block's 718 thin-oxide devices, so each reference cycle of 8 ns costs about 30 core seconds. A search of each limit by offsets would have cost about 100 core minutes a corner, which is why the limits are read from the grid (section 3).

## 7. Convergence record

The bench was run with every deck's reltol divided by three and its step and longest step halved (100 steps a cycle of the faster rate in place of 50), by `python3 -m benches.converge window --corner CORNER --base run` (the Makefile's converge target without its venv step), which runs the bench through `signoff sim` tightened and then untightened, on the tree of commit d51c83d (run folders not kept). The limits are read from the grid and the skew, so no offset spacing enters. Slow is the corner of least margin and typical the other corner run. The table gives the figures that the rows judge.

| Corner | Figure | Row | Base | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|------|-----------|------|--------------|--------|
| typ | int_inner_ps | lock_window_integer_inner | 176.2 | 177.1 | +0.9 | 2.62 | yes |
| typ | int_outer_ps | lock_window_integer_outer | 337.5 | 337.1 | −0.4 | 1.25 | yes |
| typ | frac_inner_margin_ps | lock_window_fractional_inner | 74.2 | 75.2 | +1.0 | 2.42 | yes |
| typ | frac_outer_margin_ps | lock_window_fractional_outer | 231.2 | 230.5 | −0.7 | 6.88 | yes |
| slow | int_inner_ps | lock_window_integer_inner | 172.7 | 172.7 | 0 | 2.27 | yes |
| slow | int_outer_ps | lock_window_integer_outer | 340.2 | 340.2 | 0 | 0.98 | yes |
| slow | frac_inner_margin_ps | lock_window_fractional_inner | 71.9 | 72.0 | +0.1 | 2.19 | yes |
| slow | frac_outer_margin_ps | lock_window_fractional_outer | 233.0 | 233.0 | 0 | 6.70 | yes |

The count of every trial stayed right in both runs at both corners, and the other limits moved by 1.2 ps or less. The tightened runs took 344 s at typical and 356 s at slow. The bench keeps its setting.

## 8. Place in the IP netlist

The block is placed in circuits/echolock.sp as Xwin, with the connections below, and it is one of the leaf cells of the loop and model benches. In the transistor loop the stand-in logic holds frac and en high, so the window runs in fractional mode through the whole run session, as in lock.

| Pin | Net in the IP | Note |
|-----|---------------|------|
| ref | ref_clk | two kit BUF_1 inputs |
| div | div_clk | the cml2cmos output, two kit BUF_1 inputs beside the PFD |
| i_p, i_n | clk_i_p, clk_i_n | one npn13G2 base and wire a side |
| q_p, q_n | clk_q_p, clk_q_n | one npn13G2 base and wire a side |
| frac | win_frac, a 1.2 V output of echolock_ctrl, high in fractional mode | |
| en | win_en, a 1.2 V output of echolock_ctrl, high while the loop runs | the flags of the first two reference cycles after it rises are not valid |
| outside | outside, a 1.2 V input of echolock_ctrl, read by lock_detect on the rising edge of ref_clk | |
| ib | it_win of bias_track | 50 µA |
| vdd, vddl, vss | vdd, vddl, vss | |
