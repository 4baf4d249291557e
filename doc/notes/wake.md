# Wake realignment design notes

## 1. Design

On wake the divider is realigned in one reference cycle, without the loop. phase_sampler reads where the reference edge falls in the divider input period, in eighths of T_in (T_in = 2/f_vco, 416.7 ps at 4.8 GHz and 396.8 ps at 5.04 GHz). The reading is made once in lock, just before standby, and once on wake while the MMD is held in reset. phase_select then sends to the MMD the phase that restores the stored relation between the reference and the divider input, and the MMD's first clock edge after release is retimed in that phase. The selector, MMD and converter delays lie inside both readings, so they cancel.

### 1.1 phase_select

Four summing cells form I+I, I+Q, Q+Q and Q−I from div2_quad's outputs. Each cell has two identical differential pairs of 0.1 mA into one 750 Ω load, so the direct phases pass the same circuit as the interpolated ones. The inputs reach the pairs through 2 kΩ and 0.33 pF, a pole at 0.24 GHz, a tenth of the fundamental. The square outputs of div2_quad therefore arrive as near-triangles, whose crossings are symmetric, and the pairs stay close to linear over the 40 mV that remains. A sum of two square waves a quarter period apart would instead have a flat step at zero, where the crossing is set by offsets. The load pole after the sum is kept near 20 ps, because a slower pole delays the trapezoid of an interpolated sum more than the triangle of a direct one.

Eight selector pairs share a 1.3 kΩ load. Pair j takes sum j mod 4, with its inputs swapped for j of 4 and above, so the eight phases are spaced T_in/8 and phase j lags I by j·T_in/8. Each pair has its own 0.2 mA mirror. A tree of pass switches on sel[2:0] joins the selected mirror's gate to the bias and holds every other gate at ground. The tree carries no current, so it does not move the mirror ratio.

The selected phase drives the MMD's first cell through a CML AND gate, out = phase and g, and 0.3 mA followers as div2_quad drove it. g comes from three CML flops clocked by the selected phase. The first loads rel (1.2 V CMOS) on the rising edge of the phase, through the input stage of the retiming flop, and the other two load on the falling edge. g therefore changes only while the phase is low, and the first pulse after release is whole. While rel is low the AND holds the MMD's clock low. The first flop has a whole cycle to resolve, and the third sets the count from the reference edge to the first divider edge (section 5).

The table lists the ports.

| Port | Direction | Level | Description |
|------|-----------|-------|-------------|
| i_p, i_n, q_p, q_n | in | CML follower level | div2_quad outputs |
| sel2, sel1, sel0 | in | 2.5 V CMOS | selected phase, j·T_in/8 after I; change only while rel is low |
| en | in | 2.5 V CMOS | enable, as div2_quad |
| rel | in | 1.2 V CMOS | release request, retimed in the selected phase |
| out_p, out_n | out | CML follower level | gated phase to the MMD's ck |
| s0_p/n to s3_p/n | out | CML top level | I+I, I+Q, Q+Q and Q−I to phase_sampler |
| ib | in | 50 µA | it_sel of bias_track |

### 1.2 phase_sampler

Four CML latches track s0 to s3 while the reference is low and hold while it is high. The 1.2 V reference and enable steer each latch's 0.1 mA tail through thick-oxide switches, and the clocks are common to the four latches, so their delay is common to every bit and cancels between the two readings. The sums are the selector's own nodes, so the sector boundaries lie on the selector's phases. Each latch is read through a resistive divider into a comparator on vddl. The word settles about 0.9 ns after the reference edge at typical and later than 1.4 ns at the slow corner, and the logic reads it 2.4 ns after. The enable (1.2 V CMOS) switches off the latch clocks, the dividers and the comparators between readings.

Bit k is set when sum k is positive at the reference edge. The bits form a Johnson code, and the word is the sector, k for a reference edge between k·T_in/8 and (k+1)·T_in/8 after the rising crossing of I, plus the sampler's own delay. The table gives the code.

| Sector | b0 b1 b2 b3 | phase[2:0] |
|--------|-------------|------------|
| 0 | 1 0 0 0 | 0 |
| 1 | 1 1 0 0 | 1 |
| 2 | 1 1 1 0 | 2 |
| 3 | 1 1 1 1 | 3 |
| 4 | 0 1 1 1 | 4 |
| 5 | 0 0 1 1 | 5 |
| 6 | 0 0 0 1 | 6 |
| 7 | 0 0 0 0 | 7 |

phase2 = not b0, phase1 = b0 xnor b2, and phase0 = (b0 xor b1) xnor (b2 xor b3), in kit cells. The table lists the ports.

| Port | Direction | Level | Description |
|------|-----------|-------|-------------|
| s0_p/n to s3_p/n | in | CML top level | sums from phase_select |
| ref | in | 1.2 V CMOS | reference |
| en | in | 1.2 V CMOS | enable |
| phase2, phase1, phase0 | out | 1.2 V CMOS | sector word, read 2.4 ns after the reference edge while enabled |
| ib | in | 50 µA | it_smp of bias_track |

### 1.3 Selection, reset and release

With the lock word s_L read while sel = 0 and the wake word s_W, the logic sets sel = (s_W − s_L) mod 8. The MMD is reset with its clock held low by the gate. div23_cell's reset steers the tails of both slave latches, so o and s go low without a clock, and a held-low o keeps the next cell's masters open, so n and m settle to the reset state in every cell. The bench closes the gate at scattered points of the count, so that the cells stop in different states before the reset acts, and no cell then sees a clock edge until the release. The logic sets sel, releases the reset while the gate is still closed, and raises rel a fixed delay after a reference edge. The first divider edge should then come N input cycles after that reference edge (19 at 4.8 GHz, 20 at 5.04 GHz), on the next reference edge. Section 5 shows that this count holds at one rate and not the other. mmd.sp and div23_cell.sp are unchanged, so the divider bench was not rerun.

## 2. Eight phases, not four

The plan first had phase_select as a 4:1 selector of I, Q and their complements, spaced T_in/4. That cannot meet the 60 ps row. Each reading places the reference edge in one of eight sectors, T_in/8 wide, so the shift that restores the stored relation is known as a whole number Δ of eighths, with up to an eighth of uncertainty from the two readings together. With four phases an odd Δ must be rounded to a neighbouring quarter, which adds up to another eighth, so the error reaches T_in/4, 104.2 ps at 4.8 GHz and 99.2 ps at 5.04 GHz. Even with the lock reading at the middle of its sector it is 3·T_in/16, 78.1 ps at 4.8 GHz. With eight phases spaced T_in/8 on the sector boundaries the shift is exactly Δ eighths and the error stays within one eighth, 52.1 ps at 4.8 GHz and 49.6 ps at 5.04 GHz, plus the departure of the phases from the T_in/8 grid. The table gives the bounds.

| Selector | Bound | 4.8 GHz (ps) | 5.04 GHz (ps) |
|----------|-------|--------------|---------------|
| four phases | T_in/4 | 104.2 | 99.2 |
| four phases, lock reading mid-sector | 3·T_in/16 | 78.1 | 74.4 |
| eight phases | T_in/8 | 52.1 | 49.6 |

A departure d of the interpolated phases from the grid widens every other sector by 2d, and the bound grows by as much, so the grid is measured in the bench (grid_error_max_ps).

## 3. Bench

`python3 -m benches.wake` runs one transient a rate at each corner, 4.8 GHz at modulus 19 and 5.04 GHz at modulus 20, so the reference sits near 126 MHz. div2_quad, phase_select, phase_sampler, the MMD with its retiming flops and cml2cmos are transistors on bias_beta and bias_track (it_div2, it_sel, it_smp and the MMD's outputs). The taps come from a sine behind 150 Ω, 0.35 V a side at 4.8 GHz and 0.15 V at 5.04 GHz, as in the divider bench. I and Q carry 100 fF a side for clk_i and clk_q and 20 fF a side for the lock window, beside the selector. div_clk drives a kit flop and 20 fF. The reference is a 1.2 V source with 100 ps edges behind 50 Ω. The modulus is held by sources on p3 to p0.

The logic around the blocks is a model in d_cosim (tests/cases/wake_logic.sv). It reads the word 2.4 ns after a reference edge, sets sel, switches the sampler on and off, holds and releases the MMD reset, and raises rel 0.32 ns after a reference edge, as the logic's clock-to-output. Its outputs to 2.5 V pins (sel2 to sel0, the MMD reset) are at vdd with 100 ps edges, and rel and the sampler enable come through kit buffers on vddl.

A first short run releases the MMD once and finds its first divider edge. The main run repeats that start, places the lock edge one reference period after the first divider edge, reads the lock word there and keeps the divider edge's offset from it. It then makes nine releases, each with a reading and a release edge 12 input cycles apart, the reference stepped by T_in/32 from −4/32 to +4/32 of T_in about the lock position, which covers two sectors and their boundary whatever the lock position. Before each reading the logic closes the gate at a scattered point of the count (0.31 to 3.27 ns after the previous divider edge) and resets the cells. The error of a release is its first divider edge less the release edge, one reference period and the lock offset, so a wrong count shows as a whole input cycle.

The table lists the printed figures.

| Figure | Meaning |
|--------|---------|
| align_max_ps | worst release error over both rates (row wake_alignment, at most 60 ps) |
| align_max_4800_ps, align_max_5040_ps | worst release error at each rate |
| grid_error_max_ps | largest departure of the eight phases from a T_in/8 grid, at the sums in lock |
| gate_margin_min_ps | least distance from a release request to the rising edge on which the first gate flop loads |
| vbc_fwd_max_v | worst forward V_BC of every npn in the deck |
| sel_ma, smp_ma | supply current of phase_select, and of phase_sampler on vdd and vddl, averaged after the lock edge |

Every release's word, selection, error and gate margin is logged. A missing cell, an unknown corner, a missing logic model, a garbled logic record, a reference edge count that differs from the schedule, or a release with no divider edge after it stops the bench with no figure.

## 4. Design failures

The runs below were made with the bench's own functions at one corner and one rate on working trees between commits d0b1ced and 9ae99c4, in the order given, with run folders not kept. Each names what it showed and what was changed.

### 4.1 No operating point

The first full deck failed its operating point at typical through gmin stepping, source stepping and ngspice's transient operating point, ending in NaN on every node (wake_typ_f480_start). Solved alone on ideal 50 µA sources, the selector and the sampler converged, and with their node voltages as a `.nodeset` the full deck did too. The bench therefore solves the two blocks alone first. Their inputs in that solve are unequal, because with equal inputs every latch of the clock gate sits balanced and that solve failed once the gate had more than one flop. At some corners and rates the full deck then converged from the bias guess alone and failed with the blocks' guess, and at others the reverse, so the bench tries the bias guess, then both, and last the divider bench's solve without the load flop. The main run starts from the guess that the first run used, so that both start from the same state.

### 4.2 Every word read as 3

The first complete runs at typical read the lock word and all nine wake words as 3 at both rates, so sel stayed 0 and the error moved by T_in/32 with every step (wake_typ_f480 and wake_typ_f504). 3 is the word of four set bits, which the readout shows while it is switched on and has not yet resolved. The latch resolved within 0.5 ns of the reference edge, but the divider and comparator of the readout took another 0.4 ns, and the logic read the word 0.6 ns after the edge. The read moved to 1.4 ns, which gave the right words at typical. At the slow corner the words were still wrong at 1.4 ns (3 and 5 where 6, 7 and 0 were due, wake_slow_f504), so the read is now 2.4 ns after the edge, with the reference held high for 3.0 ns in the bench so that the latches hold until then.

### 4.3 First divider edge a cycle early

With correct words at typical and one gate flop on the falling edge of the selected phase, the first divider edge came 18 input cycles after the release edge at both rates, where 19 and 20 were due. At 5.04 GHz two releases fell 0.10 to 0.13 of a cycle before the flop's edge and were taken a cycle later (wake_typ_f504, requests 0.69 to 0.90 of a cycle after a falling edge). Holding a longer modulus through reset did not help: the retiming flops keep the word loaded before the reset, so the longer period came one period late and moved the lock edge off the divider edge. The gate's first flop now loads on the rising edge of the selected phase, which put every request 0.41 to 0.58 of a cycle after that edge at typical, 5.04 GHz, with at least 154 ps to it, and a second flop on the falling edge kept the gate's edges in the low phase. The first divider edge then came 19 input cycles after the release edge at 5.04 GHz, one short of 20, with the fractional error from −3 to −41 ps (wake_typ_f504, two flops). A third flop on the falling edge adds that cycle, which moved the first edge of the first run by 0.400 ns, one input cycle at 5.04 GHz (typical).

### 4.4 The count moves with the corner

At the slow corner, 5.04 GHz, with two flops and the 1.4 ns read, the requests lay 0.75 to 0.91 of a cycle after the flop's edge, against 0.41 to 0.58 at typical, and the releases that were read right came 20 cycles after the release edge, one more than at typical (errors −6.5 to +25.7 ps, wake_slow_f504). The whole number of cycles from the release edge to the first divider edge is set by the delay from the reference edge to the gate flop plus the delay from the selected phase to div_clk, counted in input cycles, because the readings fix only that sum modulo T_in. The delay moves by about a third of a cycle between typical and slow, so no fixed count of flops or modulus serves every corner with these delays. Section 5 gives what the final runs show.

## 5. Results

The final runs were `signoff sim signoff/echolock.toml wake --corner typ` and `--corner slow` on the tree of commit 9ae99c4, and `--corner fast` on the tree of commit 967f935, which differs in the bench's 1.2 ns guard before a reading and in comments. Typical and fast ran with ECHOLOCK_JOBS=2, so their two rates ran side by side, and slow ran alongside typical, each rate in turn. The row wake_alignment is missed at typical and not measured at slow and fast.

Only the typical run printed figures. At the slow corner the 4.8 GHz run's last release gave no divider edge before the end of the record, so the bench stopped with no figure. At the fast corner no operating point was found from either guess or from the solve without the load flop (trouble in the npn diode load of a spare bias_track output, as in section 4.1), so the bench stopped before its first run. The table gives the typical figures.

| Figure | typ |
|--------|-----|
| align_max_ps | 583.4 |
| align_max_4800_ps | 583.4 |
| align_max_5040_ps | 40.0 |
| grid_error_max_ps | 14.4 |
| gate_margin_min_ps | 21.6 |
| vbc_fwd_max_v | 0.381 |
| sel_ma | 2.771 |
| smp_ma | 0.168 |
| wall_time_s | 883 |
| core_time_s | 1704 |

The slow 4.8 GHz run's logic record, read from its run folder, held lock word 5 and wake words 4, 3, 5, 5, 3, 5, 3, 6 and 3. The words 3 are the unresolved readout of section 4.2, which the short guard of that tree let through, and the others follow the reference. The slow 5.04 GHz run, read from its folder with the bench's analysis, likewise has no divider edge after its last release edge. Why the last release of each slow run gives no edge within the record was not found.

At typical, 5.04 GHz, every word followed the reference (6 for the steps −4/32 to −1/32, 7 for 0 and +1/32, 0 for +2/32 to +4/32, lock word 7), every count was right, and the errors ran from −40.0 to +22.6 ps in a sawtooth of T_in/32 steps, with at least 145 ps from every release request to the flop's edge. That is the design working as intended, 40.0 ps against the 49.6 ps bound and the 60 ps row.

At typical, 4.8 GHz, the first divider edge came one input cycle late at every release. Where the word was right (releases 0, 2, 4 and 6, words 5 and 6 about lock word 6) the error was T_in plus −29 to −3 ps. The releases whose gate closed latest after the previous divider edge read 3, 2 and 1 where 5 to 7 were due. The late count follows from section 4.4: the delay from the reference edge through the gate and from the selected phase to div_clk is a different number of input cycles at the two rates, so the third flop that brought 5.04 GHz onto its count put 4.8 GHz one cycle past it. The wrong words came from the bench, which scheduled each reading from the expected divider edge with 0.5 ns to spare, so a late edge delayed the sampler's enable until after the reading. The guard is now 1.2 ns (commit 967f935). The worst forward V_BC is on the data pair of the gate's first flop, which the rel edge drives through 20 kΩ as in the retiming flop.

The phase grid departs from T_in/8 by up to 14.4 ps at typical, more than the 5 to 9 ps of the first runs with one gate flop, and the interpolated phases lie early. With the row at 60 ps and an eighth of T_in at 49.6 to 52.1 ps, the grid leaves 8 to 10 ps, so the band limit needs a second pole or a slower first one before the design can meet the row at every corner even with the count right.

phase_select draws 2.77 mA at typical against the 1.0 mA of the plan's block table, in the four summing cells (0.8 mA), the selector and its followers (0.4 mA), the gate's input stage, three flops and AND (1.0 mA) and the output followers (0.6 mA). phase_sampler's 0.17 mA is an average with the sampler switched off between readings.

The bench took 1704 core seconds at typical for both rates, about seven times the budget of 4 core-minutes a corner, because each rate needs its first run, a lock period and nine releases of about 15 ns each at a 4 ps step. The [[bench]] entry's minutes is set to 100, three times the longest corner run one simulation at a time.

### 5.1 What is left

The count from the release edge to the first divider edge must be made independent of the delays, or measured. The readings fix the delay only modulo T_in. One way is for the sampler to read the MMD's first-cell state at the reference edge in lock as well, which gives the whole cycles, and for the logic to choose between two and three gate flops on wake. Neither is built, and the row stays missed until it is. The operating point at the fast corner, the convergence check of section 6, the phase grid and the run time are open too. The three recorded attempts on the count were the rising-edge first flop (section 4.3), the third flop (section 4.3) and the held longer modulus, which failed at once.

## 6. Convergence

The convergence check of the wake deck (reltol divided by three, steps halved, `make converge BENCH=wake CORNER=...`) was not run: the final corner runs took the time left. benches/converge.py can take the bench as it stands, through `signoff sim`, with BASE=run or with CI_RUN set to a sign-off folder that holds a wake run.

## 7. Integration

The IP netlist needs the nets below between echolock_ctrl, phase_select, phase_sampler and the MMD. div2_quad's i_p/i_n no longer drive the MMD's ck directly: they go to phase_select, clk_i_p/n, and the lock window, and phase_select's out_p/out_n drive the MMD's ck_p/ck_n. phase_select takes it_sel and phase_sampler it_smp from bias_track.

| Net | From | To | Level | Use |
|-----|------|----|-------|-----|
| sel[2:0] | logic, through level_up | phase_select sel2 to sel0 | 2.5 V CMOS | phase j·T_in/8 after I; 0 in lock; changes only while rel is low |
| sel_en | logic, through level_up, or vdd | phase_select en | 2.5 V CMOS | selector enable; high whenever the divider runs |
| rel | logic | phase_select rel | 1.2 V CMOS | release request; low closes the gate and stops the MMD's clock low; raised 0.32 ns after a reference edge in the bench |
| smp_en | logic | phase_sampler en | 1.2 V CMOS | sampler enable, high from before a reading until the word is read |
| phase[2:0] | phase_sampler | logic | 1.2 V CMOS | sector word, read 2.4 ns after the reference edge |
| div_rst | logic, through level_up | mmd rst | 2.5 V CMOS | held high while the gate is closed, released before rel rises |
| s0_p/n to s3_p/n | phase_select | phase_sampler | CML | sums, internal to the two blocks |
| ref_clk | port | phase_sampler ref | 1.2 V CMOS | the reference, as at the PFD |

The logic's wake sequence is: rel low (the gate closes on the next falling edge of the selected phase), div_rst high, smp_en high, a reading, sel = (word − lock word) mod 8, smp_en low, div_rst low, and rel high after the next reference edge. In lock, before standby, the logic reads the lock word with sel at 0.
