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

Four CML latches track s0 to s3 while the reference is low and hold while it is high. The 1.2 V reference and enable steer each latch's 0.1 mA tail through thick-oxide switches, and the clocks are common to the four latches, so their delay is common to every bit and cancels between the two readings. The sums are the selector's own nodes, so the sector boundaries lie on the selector's phases. Each latch is read through a resistive divider into a comparator on vddl. The word settles about 0.9 ns after the reference edge, and the logic reads it 1.4 ns after. The enable (1.2 V CMOS) switches off the latch clocks, the dividers and the comparators between readings.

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
| phase2, phase1, phase0 | out | 1.2 V CMOS | sector word, valid 1.4 ns after the reference edge while enabled |
| ib | in | 50 µA | it_smp of bias_track |

### 1.3 Selection, reset and release

With the lock word s_L read while sel = 0 and the wake word s_W, the logic sets sel = (s_W − s_L) mod 8. The MMD is reset with its clock held low by the gate. div23_cell's reset steers the tails of both slave latches, so o and s go low without a clock, and a held-low o keeps the next cell's masters open, so n and m settle to the reset state in every cell. The bench closes the gate at scattered points of the count, so that the cells stop in different states before the reset acts, and no cell then sees a clock edge until the release. The logic releases the reset while the gate is still closed, sets sel, and raises rel a fixed delay after a reference edge. The first divider edge then comes 19 input cycles after that reference edge at 4.8 GHz (modulus 19) and 20 at 5.04 GHz, which is the next reference edge. mmd.sp and div23_cell.sp are unchanged.

## 2. Eight phases, not four

The plan first had phase_select as a 4:1 selector of I, Q and their complements, spaced T_in/4. That cannot meet the 60 ps row. Each reading places the reference edge in one of eight sectors, T_in/8 wide, so the shift that restores the stored relation is known as a whole number Δ of eighths, with up to an eighth of uncertainty from the two readings together. With four phases an odd Δ must be rounded to a neighbouring quarter, which adds up to another eighth, so the error reaches T_in/4, 104.2 ps at 4.8 GHz and 99.2 ps at 5.04 GHz. Even with the lock reading at the middle of its sector it is 3·T_in/16, 78.1 ps at 4.8 GHz. With eight phases spaced T_in/8 on the sector boundaries the shift is exactly Δ eighths and the error stays within one eighth, 52.1 ps at 4.8 GHz and 49.6 ps at 5.04 GHz, plus the departure of the phases from the T_in/8 grid. The table gives the bounds.

| Selector | Bound | 4.8 GHz (ps) | 5.04 GHz (ps) |
|----------|-------|--------------|---------------|
| four phases | T_in/4 | 104.2 | 99.2 |
| four phases, lock reading mid-sector | 3·T_in/16 | 78.1 | 74.4 |
| eight phases | T_in/8 | 52.1 | 49.6 |

A departure d of the interpolated phases from the grid widens every other sector by 2d, and the bound grows by as much, so the grid is measured in the bench (grid_error_max_ps).
