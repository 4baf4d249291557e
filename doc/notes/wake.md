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

`python3 -m benches.wake` runs one transient a rate at each corner, 4.8 GHz at modulus 19 and 5.04 GHz at modulus 20, so the reference sits near 126 MHz. div2_quad, phase_select, phase_sampler, the MMD with its retiming flops and cml2cmos are transistors on bias_beta and bias_track (it_div2, it_sel, it_smp and the MMD's outputs). The unused outputs of bias_track go into hv nmos diodes, because the npn diode loads of the bias bench put NaN in their thermal nodes in the first Newton steps and stopped the operating point at the fast corner. The taps come from a sine behind 150 Ω, 0.35 V a side at 4.8 GHz and 0.15 V at 5.04 GHz, as in the divider bench. I and Q carry 100 fF a side for clk_i and clk_q and 20 fF a side for the lock window, beside the selector. div_clk drives a kit flop and 20 fF. The reference is a 1.2 V source with 100 ps edges behind 50 Ω. The modulus is held by sources on p3 to p0.

The logic around the blocks is a model in d_cosim (tests/cases/wake_logic.sv). It reads the word 2.4 ns after a reference edge, sets sel, switches the sampler on and off, holds and releases the MMD reset, and raises rel 0.32 ns after a reference edge, as the logic's clock-to-output. Its outputs to 2.5 V pins (sel2 to sel0, the MMD reset) are at vdd with 100 ps edges, and rel and the sampler enable come through kit buffers on vddl.

A first short run releases the MMD once and finds its first divider edge. Its delay from the release edge sets the schedule of the main run, because at the slow corner it exceeds a reference period by more than two input cycles. The latest first edge expected after a release is that delay, or a reference period if longer, plus one input cycle for the lag of the selected phase and a count one longer than the first run's. The main run repeats the first run's start, places the lock edge one reference period after the first divider edge, reads the lock word there and keeps the divider edge's offset from it. It then makes eight releases, each with a reading and a release edge 10 input cycles apart, the reference stepped by T_in/32 from −4/32 to +3/32 of T_in about the lock position, which covers two sectors and their boundary whatever the lock position. Before each reading the logic closes the gate at a scattered point of the count (0.31 to 3.27 ns after the previous divider edge) and resets the cells, and the reading follows the latest expected edge by the scatter, 0.6 ns for the reset and a 1.2 ns guard for the sampler's enable. The record ends 0.6 ns after the last release's latest expected edge. The error of a release is its first divider edge less the release edge, one reference period and the lock offset, so a wrong count shows as a whole input cycle.

The operating point is tried from the bias guess, then from the bias and block guesses together, then from an operating point solved without the load flop (section 4.1). Last, the deck's operating point is solved at 27 °C without the load flop and used as the guess at the corner's own temperature, because at the fast corner (−40 °C) every other guess ended in NaN in div2_quad's bias HBT.

The table lists the printed figures.

| Figure | Meaning |
|--------|---------|
| align_max_ps | worst release error over both rates (row wake_alignment, at most 60 ps) |
| align_max_4800_ps, align_max_5040_ps | worst release error at each rate |
| grid_error_max_ps | largest departure of the eight phases from a T_in/8 grid, at the sums in lock |
| gate_margin_min_ps | least distance from a release request to the rising edge on which the first gate flop loads |
| vbc_fwd_max_v | worst forward V_BC of every npn in the deck |
| sel_ma, smp_ma | supply current of phase_select, and of phase_sampler on vdd and vddl, averaged after the lock edge |

Every release's word, selection, error and gate margin is logged. A missing cell, an unknown corner, a missing logic model, a garbled logic record, a reference edge count that differs from the schedule, or a release with no divider edge before the next reading (or before the end of the record, for the last release) stops the bench with no figure, naming the release.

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

The runs below were `signoff sim signoff/echolock.toml wake --corner typ`, `--corner slow` and `--corner fast` on the tree of commit 3d33be8, with ECHOLOCK_JOBS unset, so each corner ran its two rates in turn on one core. The three corners ran side by side. The row wake_alignment is missed at typical and slow and not measured at fast.

The table gives the printed figures.

| Figure | typ | slow |
|--------|-----|------|
| align_max_ps | 452.7 | 4616.1 |
| align_max_4800_ps | 452.7 | 4616.1 |
| align_max_5040_ps | 27.9 | 3627.1 |
| grid_error_max_ps | 14.3 | 14.6 |
| gate_margin_min_ps | 76.9 | 7.4 |
| vbc_fwd_max_v | 0.382 | 0.338 |
| sel_ma | 2.765 | 2.275 |
| smp_ma | 0.218 | 0.140 |
| wall_time_s | 1786 | 2125 |
| core_time_s | 1772 | 2107 |

At typical, 5.04 GHz, every word followed the reference (6 for the steps −4/32 to −2/32, 7 for −1/32 to +1/32, 0 for +2/32 and +3/32, lock word 7), every count was right, and the errors ran from −27.9 to +22.5 ps in a sawtooth of T_in/32 steps, with at least 139.6 ps from every release request to the flop's edge. That is the design working as intended, 27.9 ps against the 49.6 ps bound and the 60 ps row.

At typical, 4.8 GHz, every word was right (5, 6 and 7 about lock word 6) and the first divider edge came one input cycle late at every release, with errors of T_in − 3.3 ps to T_in + 36.0 ps (413.4 to 452.7 ps). This is the count fault of section 4.4. The wrong words of the earlier typical run, read while the late edge still held the sampler off, are gone with the schedule of section 3.

At the slow corner, 4.8 GHz, the first run's edge came 8.869 ns after its release edge, 2.28 input cycles past a reference period, and every release's first edge now lies inside the record. The old record ended 0.6 ns after a reference period from the last release edge, so a first edge two cycles late fell outside it, which is why the earlier slow run stopped. The words were 4, 3, 5, 5, 5, 5, 6 and 6 about lock word 5. Release 0 gave its first edge 11 input cycles late (4616.1 ps), releases 1 to 5 and 7 about two cycles late (767.7 to 860.8 ps) and release 6 about one cycle late (485.8 ps). The release requests lay 0.945 to 0.982 and 0.097 to 0.208 of a cycle after the first gate flop's rising edge, with as little as 7.4 ps to it, so at this corner the request arrives at the flop's sampling edge and the count depends on how the flop resolves. The first edge of release 0, eleven cycles late, came after such a request (0.945 of a cycle). That edge came 3.2 ns after the latest edge that the schedule allows for, so the gate closed and the sampler was switched on late before the next reading, and release 1 read 3, the unresolved word of section 4.2.

At the slow corner, 5.04 GHz, the first run's edge came 0.6 of an input cycle past a reference period (8.177 ns), and every release's first edge again lay inside the record. The words were 5, 3, 5, 6, 6, 6, 6 and 7 about lock word 6. Release 0 gave its first edge about nine input cycles late (3627.1 ps), after which release 1 read the unresolved word 3 as at 4.8 GHz (326.1 ps). Releases 2 to 6 came one input cycle late, with errors of T_in − 30.8 ps to T_in + 27.8 ps, and release 7 came 286.7 ps early, which is neither a whole cycle nor within the bound and was not explained.

At the fast corner no operating point was found, so the bench stopped before its first run after 12.5 minutes (749 core seconds of user and system time). With the spare outputs on nmos diodes the trouble moved from the npn diode loads to div2_quad's bias HBT (xdiv2.xqbias). Every guess failed there: the bias guess, the bias and block guesses, the solve without the load flop, and the deck's operating point solved at 27 °C. That warm solve converged, through true gmin stepping, but the deck at −40 °C still failed from it. By hand, on the same tree, the deck also failed from the typical corner's solution, and a deck without the logic, the selector and the sampler (the MMD on I as in the divider bench) failed as well, although the divider bench converges at fast with npn diode loads on its spare outputs. The cause was not found.

phase_select draws 2.77 mA at typical against the 1.0 mA of the plan's block table, in the four summing cells (0.8 mA), the selector and its followers (0.4 mA), the gate's input stage, three flops and AND (1.0 mA) and the output followers (0.6 mA). phase_sampler's 0.22 mA is an average with the sampler switched off between readings. The phase grid departs from T_in/8 by up to 14.3 ps at typical, and the interpolated phases lie early. With the row at 60 ps and an eighth of T_in at 49.6 to 52.1 ps, the grid leaves 8 to 10 ps, so the band limit needs a second pole or a slower first one before the design can meet the row at every corner even with the count right.

The bench took 1772 core seconds at typical, against 1704 before, and 2107 at slow, so the cost was not brought down. Eight releases in place of nine and 10 input cycles in place of 12 from a reading to its release shortened the schedule, but the room now left for a late first edge (a reference period and 2.3 input cycles at typical, 4.8 GHz) lengthened it about as much. Each rate also spends about a minute on the bias guess, which fails at typical and slow before the bias and block guesses converge. The [[bench]] entry's minutes is set to 110, three times the slow run's 35.4 minutes, the longest of the three.

### 5.1 What is left

The count from the release edge to the first divider edge must be made independent of the delays, or measured. The readings fix the delay only modulo T_in. One way is for the sampler to read the MMD's first-cell state at the reference edge in lock as well, which gives the whole cycles, and for the logic to choose between two and three gate flops on wake. Neither is built, and the row stays missed until it is. At the slow corner the release request also reaches the first gate flop within 7.4 ps of its sampling edge at 4.8 GHz, which the same change must move. The operating point at the fast corner, the convergence check of section 6, the phase grid and the run time are open too. The three recorded attempts on the count were the rising-edge first flop (section 4.3), the third flop (section 4.3) and the held longer modulus, which failed at once.

## 6. Convergence

The convergence check of the wake deck (reltol divided by three, steps halved, `python3 -m benches.converge wake --corner typ --base run`) was not run. At about 14 core-minutes a rate for the base run, the halved step and tighter reltol would take over an hour of one core a rate, more than the time left after the corner runs of section 5. The time step (T_vco/50) and reltol (1e-3) are therefore unchanged, and the schedule was the only part of the bench's time that was changed (section 5).

## 7. Integration

The IP netlist (circuits/echolock.sp, Xsel and Xsmp) holds the nets below between echolock_ctrl, phase_select, phase_sampler and the MMD, whose reset is the net mmd_rst (div_rst below). div2_quad's i_p/i_n no longer drive the MMD's ck directly: they go to phase_select, clk_i_p/n, and the lock window, and phase_select's out_p/out_n drive the MMD's ck_p/ck_n. phase_select takes it_sel and phase_sampler it_smp from bias_track.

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
