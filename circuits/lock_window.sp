* ============================================================================
* lock_window.sp    divider edge outside a quarter-period window
* ============================================================================

.subckt lock_window ref div i_p i_n q_p q_n frac en outside ib vdd vddl vss
*.PININFO ref:I div:I i_p:I i_n:I q_p:I q_n:I frac:I en:I outside:O ib:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Bias reference and enable
* ----------------------------------------------------------------------------

XMref   ib      ib      vss     vss  sg13_hv_nmos w=5u l=0.5u ng=2      ; two 2.5 um fingers, 25 uA each, as in div2_quad
XMclamp ib      en_b    vss     vss  sg13_hv_nmos w=2u l=0.45u          ; takes it_win and holds both tails off when disabled
Xen     en_b    en                      vddl vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Phase receivers, I and Q
* ----------------------------------------------------------------------------

* The collector of the device on i_p falls as I rises, and five inversions
* follow, so ck0 follows the rising edge of I and ck2 the falling one. The
* window is counted on rising clock edges.
XQia    ci_a    i_p     ti      vss  npn13G2 Nx=1                       ; smallest device keeps the load on div2_quad low
XQib    ci_b    i_n     ti      vss  npn13G2 Nx=1
XRia    vdd     ci_a    vss     rppd w=1u l=23u                         ; 6 kohm, 0.6 V swing, about 90 ps with its load
XRib    vdd     ci_b    vss     rppd w=1u l=23u
XMti    ti      ib      vss     vss  sg13_hv_nmos w=10u l=0.5u ng=4     ; four 2.5 um fingers, 0.1 mA
XQqa    cq_a    q_p     tq      vss  npn13G2 Nx=1
XQqb    cq_b    q_n     tq      vss  npn13G2 Nx=1
XRqa    vdd     cq_a    vss     rppd w=1u l=23u
XRqb    vdd     cq_b    vss     rppd w=1u l=23u
XMtq    tq      ib      vss     vss  sg13_hv_nmos w=10u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Clock chains to 1.2 V
* ----------------------------------------------------------------------------

* Each collector is AC coupled into an inverter held at its own threshold by
* a feedback resistor, so no thin-oxide gate sees the 2.5 V levels.
XCc0    ci_a    g0      cap_cmim w=5.2u l=5.2u   ; 40 fF, bottom plate on the collector, 90% of the swing reaches g
XRf0    s0      g0      vss     rppd w=0.5u l=77u   ; 40 kohm, with the coupling cap a 1.6 ns high pass
XMsp0   s0      g0      vddl    vddl sg13_lv_pmos w=2u l=0.13u   ; gain of about ten at 2.5 GHz
XMsn0   s0      g0      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap0   a0      s0      vddl    vddl sg13_lv_pmos w=2u l=0.13u   ; same ratio, so it sits at its threshold too
XMan0   a0      s0      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMbp0   b0      a0      vddl    vddl sg13_lv_pmos w=2u l=0.13u   ; third gain stage, full swing at the slow corner
XMbn0   b0      a0      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh0     h0      b0      en          vddl vss  sg13g2_nand2_2   ; holds the clock low when disabled
Xk0     ck0     h0                  vddl vss  sg13g2_inv_4   ; twelve flops, half of them through one gate, and the clock wire

XCc1    cq_a    g1      cap_cmim w=5.2u l=5.2u
XRf1    s1      g1      vss     rppd w=0.5u l=77u
XMsp1   s1      g1      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn1   s1      g1      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap1   a1      s1      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan1   a1      s1      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMbp1   b1      a1      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMbn1   b1      a1      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh1     h1      b1      en          vddl vss  sg13g2_nand2_2
Xk1     ck1     h1                  vddl vss  sg13g2_inv_4

XCc2    ci_b    g2      cap_cmim w=5.2u l=5.2u
XRf2    s2      g2      vss     rppd w=0.5u l=77u
XMsp2   s2      g2      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn2   s2      g2      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap2   a2      s2      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan2   a2      s2      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMbp2   b2      a2      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMbn2   b2      a2      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh2     h2      b2      en          vddl vss  sg13g2_nand2_2
Xk2     ck2     h2                  vddl vss  sg13g2_inv_4

XCc3    cq_b    g3      cap_cmim w=5.2u l=5.2u
XRf3    s3      g3      vss     rppd w=0.5u l=77u
XMsp3   s3      g3      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn3   s3      g3      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap3   a3      s3      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan3   a3      s3      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMbp3   b3      a3      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMbn3   b3      a3      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh3     h3      b3      en          vddl vss  sg13g2_nand2_2
Xk3     ck3     h3                  vddl vss  sg13g2_inv_4
* ----------------------------------------------------------------------------
* Edges seen since the last reset
* ----------------------------------------------------------------------------

* ref and div take identical paths to their flops, so the kit flops' clock to
* output delay is common to both and leaves the window.
Xtie    hi                              vddl vss  sg13g2_tiehi
Xbr     ref_in  ref                     vddl vss  sg13g2_buf_1
Xbd     div_in  div                     vddl vss  sg13g2_buf_1
Xba     ref_rs  ref                     vddl vss  sg13g2_buf_1      ; reset and output timing, kept off ref_in
Xbm     div_rs  div                     vddl vss  sg13g2_buf_1      ; matches the load of Xba on div
Xsr     ref_seen ref_seen_n ref_in hi rst_b  vddl vss  sg13g2_dfrbp_1
Xsd     div_seen div_seen_n div_in hi rst_b  vddl vss  sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Quarter-period count between the two edges
* ----------------------------------------------------------------------------

* Each phase samples both seen flags on its rising edge in a flop of the
* true single-phase kind. The next flop of the phase holds their exclusive
* OR, which is high for every grid edge that falls after one event and before
* the other. Flags a, b and c of the phase record one, two and three such
* edges. Every first stage computes its own logic, so each path between flops
* is a clock-to-output delay within one phase, with a whole period for it.
* Every first stage also waits for the opposite phase, because a neighbour's
* new output otherwise pulled its node down while it evaluated and left
* flags set at the slow corner. The four phases interleave, so their counts
* never differ by more than one.

* phase 0
XMr0a   r0_s1   ref_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; input stage, transparent while the clock is low
XMr0b   r0_x    ck0     r0_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr0p   r0_x    ck2     r0_v0   vss  sg13_lv_nmos w=0.6u l=0.13u   ; opposite phase; the node cannot fall while the flop evaluates
XMr0c   r0_v0   ref_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr0d   r0_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMr0e   r0_y    r0_x    r0_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMr0f   r0_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMr0g   r0_n    r0_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMr0h   r0_n    ck0     r0_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr0i   r0_s3   r0_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr0j   r0      r0_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMr0k   r0      r0_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMr0m   r0_b    r0       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; static complement, later than the internal node
XMr0o   r0_b    r0       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMd0a   d0_s1   div_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0b   d0_x    ck0     d0_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0p   d0_x    ck2     d0_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0c   d0_v0   div_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0d   d0_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0e   d0_y    d0_x    d0_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd0f   d0_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMd0g   d0_n    d0_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd0h   d0_n    ck0     d0_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0i   d0_s3   d0_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0j   d0      d0_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd0k   d0      d0_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMd0m   d0_b    d0       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0o   d0_b    d0       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMx0a1  x0_u1   r0_b    vddl    vddl sg13_lv_pmos w=1.2u l=0.13u   ; first stage is the inverse of r xor d, both flags set
XMx0a2  x0_s1   d0_b    x0_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx0a3  x0_u2   r0      vddl    vddl sg13_lv_pmos w=1.2u l=0.13u   ; or neither flag set
XMx0a4  x0_s1   d0      x0_u2   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx0b   x0_x    ck0     x0_s1   vddl sg13_lv_pmos w=1.2u l=0.13u   ; wider for the series stack
XMx0p   x0_x    ck2     x0_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0c1  x0_v0   r0      x0_v1   vss  sg13_lv_nmos w=0.6u l=0.13u   ; pulls down for exactly one flag set
XMx0c2  x0_v1   d0_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0c3  x0_v0   r0_b    x0_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0c4  x0_v2   d0      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0d   x0_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMx0e   x0_y    x0_x    x0_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMx0f   x0_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMx0g   x0_n    x0_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMx0h   x0_n    ck0     x0_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0i   x0_s3   x0_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx0j   x0      x0_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMx0k   x0      x0_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt0aa1  t0a_u1   t0a     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u   ; first stage is the inverse of (own or s) and rst_b
XMt0aa2  t0a_s1   x0      t0a_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0aa3  t0a_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; reset forces the first stage high
XMt0ab   t0a_x    ck0     t0a_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ap   t0a_x    ck2     t0a_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ac1  t0a_v0   rst_b   t0a_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ac2  t0a_v1   t0a     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ac3  t0a_v1   x0      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ad   t0a_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMt0ae   t0a_y    t0a_x    t0a_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMt0af   t0a_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt0ag   t0a_n    t0a_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMt0ah   t0a_n    ck0     t0a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ai   t0a_s3   t0a_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0aj   t0a     t0a_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMt0ak   t0a     t0a_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt0ba1  t0b_u1   t0b     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u   ; first stage is the inverse of (own or below and s) and rst_b
XMt0ba2  t0b_s1   t0a     t0b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ba3  t0b_s1   x0      t0b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ba4  t0b_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0bb   t0b_x    ck0     t0b_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0bp   t0b_x    ck2     t0b_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bc1  t0b_v0   rst_b   t0b_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bc2  t0b_v1   t0b     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bc3  t0b_v1   t0a     t0b_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bc4  t0b_v2   x0      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bd   t0b_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMt0be   t0b_y    t0b_x    t0b_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMt0bf   t0b_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt0bg   t0b_n    t0b_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMt0bh   t0b_n    ck0     t0b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bi   t0b_s3   t0b_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bj   t0b     t0b_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMt0bk   t0b     t0b_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt0ca1  t0c_u1   t0c     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ca2  t0c_s1   t0b     t0c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ca3  t0c_s1   x0      t0c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0ca4  t0c_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0cb   t0c_x    ck0     t0c_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt0cp   t0c_x    ck2     t0c_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cc1  t0c_v0   rst_b   t0c_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cc2  t0c_v1   t0c     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cc3  t0c_v1   t0b     t0c_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cc4  t0c_v2   x0      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cd   t0c_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0ce   t0c_y    t0c_x    t0c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt0cf   t0c_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt0cg   t0c_n    t0c_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt0ch   t0c_n    ck0     t0c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ci   t0c_s3   t0c_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cj   t0c     t0c_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt0ck   t0c     t0c_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* phase 1
XMr1a   r1_s1   ref_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1b   r1_x    ck1     r1_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1p   r1_x    ck3     r1_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1c   r1_v0   ref_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1d   r1_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1e   r1_y    r1_x    r1_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr1f   r1_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMr1g   r1_n    r1_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr1h   r1_n    ck1     r1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1i   r1_s3   r1_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1j   r1      r1_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr1k   r1      r1_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMr1m   r1_b    r1       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1o   r1_b    r1       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMd1a   d1_s1   div_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1b   d1_x    ck1     d1_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1p   d1_x    ck3     d1_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1c   d1_v0   div_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1d   d1_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1e   d1_y    d1_x    d1_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd1f   d1_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMd1g   d1_n    d1_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd1h   d1_n    ck1     d1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1i   d1_s3   d1_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1j   d1      d1_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd1k   d1      d1_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMd1m   d1_b    d1       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1o   d1_b    d1       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMx1a1  x1_u1   r1_b    vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx1a2  x1_s1   d1_b    x1_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx1a3  x1_u2   r1      vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx1a4  x1_s1   d1      x1_u2   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx1b   x1_x    ck1     x1_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx1p   x1_x    ck3     x1_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1c1  x1_v0   r1      x1_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1c2  x1_v1   d1_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1c3  x1_v0   r1_b    x1_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1c4  x1_v2   d1      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1d   x1_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMx1e   x1_y    x1_x    x1_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMx1f   x1_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMx1g   x1_n    x1_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx1h   x1_n    ck1     x1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1i   x1_s3   x1_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx1j   x1      x1_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx1k   x1      x1_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt1aa1  t1a_u1   t1a     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1aa2  t1a_s1   x1      t1a_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1aa3  t1a_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ab   t1a_x    ck1     t1a_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ap   t1a_x    ck3     t1a_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ac1  t1a_v0   rst_b   t1a_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ac2  t1a_v1   t1a     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ac3  t1a_v1   x1      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ad   t1a_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ae   t1a_y    t1a_x    t1a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1af   t1a_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt1ag   t1a_n    t1a_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1ah   t1a_n    ck1     t1a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ai   t1a_s3   t1a_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1aj   t1a     t1a_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1ak   t1a     t1a_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt1ba1  t1b_u1   t1b     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ba2  t1b_s1   t1a     t1b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ba3  t1b_s1   x1      t1b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ba4  t1b_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1bb   t1b_x    ck1     t1b_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1bp   t1b_x    ck3     t1b_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bc1  t1b_v0   rst_b   t1b_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bc2  t1b_v1   t1b     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bc3  t1b_v1   t1a     t1b_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bc4  t1b_v2   x1      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bd   t1b_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1be   t1b_y    t1b_x    t1b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1bf   t1b_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt1bg   t1b_n    t1b_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1bh   t1b_n    ck1     t1b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bi   t1b_s3   t1b_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bj   t1b     t1b_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1bk   t1b     t1b_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt1ca1  t1c_u1   t1c     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ca2  t1c_s1   t1b     t1c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ca3  t1c_s1   x1      t1c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1ca4  t1c_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1cb   t1c_x    ck1     t1c_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt1cp   t1c_x    ck3     t1c_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cc1  t1c_v0   rst_b   t1c_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cc2  t1c_v1   t1c     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cc3  t1c_v1   t1b     t1c_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cc4  t1c_v2   x1      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cd   t1c_y    ck1     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ce   t1c_y    t1c_x    t1c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1cf   t1c_s2   ck1     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt1cg   t1c_n    t1c_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1ch   t1c_n    ck1     t1c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ci   t1c_s3   t1c_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cj   t1c     t1c_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt1ck   t1c     t1c_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* phase 2
XMr2a   r2_s1   ref_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2b   r2_x    ck2     r2_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2p   r2_x    ck0     r2_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2c   r2_v0   ref_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2d   r2_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2e   r2_y    r2_x    r2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr2f   r2_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMr2g   r2_n    r2_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr2h   r2_n    ck2     r2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2i   r2_s3   r2_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2j   r2      r2_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr2k   r2      r2_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMr2m   r2_b    r2       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2o   r2_b    r2       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMd2a   d2_s1   div_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2b   d2_x    ck2     d2_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2p   d2_x    ck0     d2_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2c   d2_v0   div_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2d   d2_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2e   d2_y    d2_x    d2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd2f   d2_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMd2g   d2_n    d2_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd2h   d2_n    ck2     d2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2i   d2_s3   d2_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2j   d2      d2_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd2k   d2      d2_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMd2m   d2_b    d2       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2o   d2_b    d2       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMx2a1  x2_u1   r2_b    vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx2a2  x2_s1   d2_b    x2_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx2a3  x2_u2   r2      vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx2a4  x2_s1   d2      x2_u2   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx2b   x2_x    ck2     x2_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx2p   x2_x    ck0     x2_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2c1  x2_v0   r2      x2_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2c2  x2_v1   d2_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2c3  x2_v0   r2_b    x2_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2c4  x2_v2   d2      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2d   x2_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMx2e   x2_y    x2_x    x2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMx2f   x2_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMx2g   x2_n    x2_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx2h   x2_n    ck2     x2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2i   x2_s3   x2_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx2j   x2      x2_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx2k   x2      x2_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt2aa1  t2a_u1   t2a     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2aa2  t2a_s1   x2      t2a_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2aa3  t2a_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ab   t2a_x    ck2     t2a_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ap   t2a_x    ck0     t2a_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ac1  t2a_v0   rst_b   t2a_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ac2  t2a_v1   t2a     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ac3  t2a_v1   x2      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ad   t2a_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ae   t2a_y    t2a_x    t2a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2af   t2a_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt2ag   t2a_n    t2a_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2ah   t2a_n    ck2     t2a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ai   t2a_s3   t2a_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2aj   t2a     t2a_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2ak   t2a     t2a_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt2ba1  t2b_u1   t2b     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ba2  t2b_s1   t2a     t2b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ba3  t2b_s1   x2      t2b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ba4  t2b_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2bb   t2b_x    ck2     t2b_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2bp   t2b_x    ck0     t2b_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bc1  t2b_v0   rst_b   t2b_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bc2  t2b_v1   t2b     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bc3  t2b_v1   t2a     t2b_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bc4  t2b_v2   x2      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bd   t2b_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2be   t2b_y    t2b_x    t2b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2bf   t2b_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt2bg   t2b_n    t2b_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2bh   t2b_n    ck2     t2b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bi   t2b_s3   t2b_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bj   t2b     t2b_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2bk   t2b     t2b_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt2ca1  t2c_u1   t2c     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ca2  t2c_s1   t2b     t2c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ca3  t2c_s1   x2      t2c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2ca4  t2c_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2cb   t2c_x    ck2     t2c_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt2cp   t2c_x    ck0     t2c_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cc1  t2c_v0   rst_b   t2c_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cc2  t2c_v1   t2c     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cc3  t2c_v1   t2b     t2c_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cc4  t2c_v2   x2      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cd   t2c_y    ck2     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ce   t2c_y    t2c_x    t2c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2cf   t2c_s2   ck2     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt2cg   t2c_n    t2c_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2ch   t2c_n    ck2     t2c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ci   t2c_s3   t2c_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cj   t2c     t2c_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt2ck   t2c     t2c_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* phase 3
XMr3a   r3_s1   ref_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3b   r3_x    ck3     r3_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3p   r3_x    ck1     r3_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3c   r3_v0   ref_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3d   r3_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3e   r3_y    r3_x    r3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr3f   r3_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMr3g   r3_n    r3_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr3h   r3_n    ck3     r3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3i   r3_s3   r3_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3j   r3      r3_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMr3k   r3      r3_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMr3m   r3_b    r3       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3o   r3_b    r3       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMd3a   d3_s1   div_seen vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3b   d3_x    ck3     d3_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3p   d3_x    ck1     d3_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3c   d3_v0   div_seen vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3d   d3_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3e   d3_y    d3_x    d3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd3f   d3_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMd3g   d3_n    d3_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd3h   d3_n    ck3     d3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3i   d3_s3   d3_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3j   d3      d3_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMd3k   d3      d3_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMd3m   d3_b    d3       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3o   d3_b    d3       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMx3a1  x3_u1   r3_b    vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx3a2  x3_s1   d3_b    x3_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx3a3  x3_u2   r3      vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMx3a4  x3_s1   d3      x3_u2   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx3b   x3_x    ck3     x3_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMx3p   x3_x    ck1     x3_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3c1  x3_v0   r3      x3_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3c2  x3_v1   d3_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3c3  x3_v0   r3_b    x3_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3c4  x3_v2   d3      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3d   x3_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMx3e   x3_y    x3_x    x3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMx3f   x3_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMx3g   x3_n    x3_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx3h   x3_n    ck3     x3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3i   x3_s3   x3_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMx3j   x3      x3_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMx3k   x3      x3_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt3aa1  t3a_u1   t3a     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3aa2  t3a_s1   x3      t3a_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3aa3  t3a_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ab   t3a_x    ck3     t3a_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ap   t3a_x    ck1     t3a_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ac1  t3a_v0   rst_b   t3a_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ac2  t3a_v1   t3a     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ac3  t3a_v1   x3      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ad   t3a_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ae   t3a_y    t3a_x    t3a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3af   t3a_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt3ag   t3a_n    t3a_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3ah   t3a_n    ck3     t3a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ai   t3a_s3   t3a_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3aj   t3a     t3a_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3ak   t3a     t3a_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt3ba1  t3b_u1   t3b     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ba2  t3b_s1   t3a     t3b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ba3  t3b_s1   x3      t3b_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ba4  t3b_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3bb   t3b_x    ck3     t3b_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3bp   t3b_x    ck1     t3b_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bc1  t3b_v0   rst_b   t3b_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bc2  t3b_v1   t3b     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bc3  t3b_v1   t3a     t3b_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bc4  t3b_v2   x3      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bd   t3b_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3be   t3b_y    t3b_x    t3b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3bf   t3b_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt3bg   t3b_n    t3b_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3bh   t3b_n    ck3     t3b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bi   t3b_s3   t3b_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bj   t3b     t3b_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3bk   t3b     t3b_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMt3ca1  t3c_u1   t3c     vddl    vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ca2  t3c_s1   t3b     t3c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ca3  t3c_s1   x3      t3c_u1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3ca4  t3c_s1   rst_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3cb   t3c_x    ck3     t3c_s1   vddl sg13_lv_pmos w=1.2u l=0.13u
XMt3cp   t3c_x    ck1     t3c_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cc1  t3c_v0   rst_b   t3c_v1   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cc2  t3c_v1   t3c     vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cc3  t3c_v1   t3b     t3c_v2   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cc4  t3c_v2   x3      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cd   t3c_y    ck3     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ce   t3c_y    t3c_x    t3c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3cf   t3c_s2   ck3     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMt3cg   t3c_n    t3c_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3ch   t3c_n    ck3     t3c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ci   t3c_s3   t3c_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cj   t3c     t3c_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMt3ck   t3c     t3c_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Window decision
* ----------------------------------------------------------------------------

* Integer mode: three or more quarter edges between the events, which is
* three of the four ta flags. Fractional mode: ten or more, which is two of
* the four tc flags, since every phase then holds at least two.
Xg1     ab      t0a     t1a             vddl vss  sg13g2_and2_1
Xg2     cd      t2a     t3a             vddl vss  sg13g2_and2_1
Xg3     ab_or   t0a     t1a             vddl vss  sg13g2_or2_1
Xg4     cd_or   t2a     t3a             vddl vss  sg13g2_or2_1
Xg5     int_in  ab      cd_or   cd      ab_or   vddl vss  sg13g2_a22oi_1
Xf1     ef_or   t0c     t1c             vddl vss  sg13g2_or2_1
Xf2     gh_or   t2c     t3c             vddl vss  sg13g2_or2_1
Xf3     pairs_n ef_or   gh_or           vddl vss  sg13g2_nand2_1
Xf4     ef_n    t0c     t1c             vddl vss  sg13g2_nand2_1
Xf5     gh_n    t2c     t3c             vddl vss  sg13g2_nand2_1
Xf6     frac_in pairs_n ef_n    gh_n    vddl vss  sg13g2_and3_1
Xmux    inside  int_in  frac_in frac    vddl vss  sg13g2_mux2_1

* ----------------------------------------------------------------------------
* Output and reset on the reference's falling edge
* ----------------------------------------------------------------------------

* outside is loaded on the falling edge of ref and holds until the next one,
* so the logic reads it on the rising edge between. The reset then clears the
* seen flags and, on each clock edge, the counts. It ends when ref's falling
* edge has passed five flops on ck0, four to five periods later, because an
* rppd and cap_cmim delay ran from 1.4 ns at typical to 2.3 ns at the slow
* corner and left early divider edges unseen.
Xrb     ref_b   ref_rs                  vddl vss  sg13g2_inv_1
Xout    in_q    out_q   ref_b   inside  en      vddl vss  sg13g2_dfrbp_1
Xob     outside out_q                   vddl vss  sg13g2_buf_2
XMw1a   w1_s1   ref_b   vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; input stage, transparent while the clock is low
XMw1b   w1_x    ck0     w1_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMw1p   w1_x    ck2     w1_v0   vss  sg13_lv_nmos w=0.6u l=0.13u   ; opposite phase; the node cannot fall while the flop evaluates
XMw1c   w1_v0   ref_b   vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw1d   w1_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMw1e   w1_y    w1_x    w1_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMw1f   w1_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMw1g   w1_n    w1_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMw1h   w1_n    ck0     w1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw1i   w1_s3   w1_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw1j   w1      w1_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMw1k   w1      w1_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMw2a   w2_s1   w1      vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw2b   w2_x    ck0     w2_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMw2p   w2_x    ck2     w2_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw2c   w2_v0   w1      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw2d   w2_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw2e   w2_y    w2_x    w2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMw2f   w2_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMw2g   w2_n    w2_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw2h   w2_n    ck0     w2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw2i   w2_s3   w2_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw2j   w2      w2_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw2k   w2      w2_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMw3a   w3_s1   w2      vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw3b   w3_x    ck0     w3_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMw3p   w3_x    ck2     w3_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw3c   w3_v0   w2      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw3d   w3_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw3e   w3_y    w3_x    w3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMw3f   w3_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMw3g   w3_n    w3_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw3h   w3_n    ck0     w3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw3i   w3_s3   w3_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw3j   w3      w3_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw3k   w3      w3_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMw4a   w4_s1   w3      vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw4b   w4_x    ck0     w4_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMw4p   w4_x    ck2     w4_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw4c   w4_v0   w3      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw4d   w4_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw4e   w4_y    w4_x    w4_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMw4f   w4_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMw4g   w4_n    w4_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw4h   w4_n    ck0     w4_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw4i   w4_s3   w4_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw4j   w4      w4_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw4k   w4      w4_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMw5a   w5_s1   w4      vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw5b   w5_x    ck0     w5_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMw5p   w5_x    ck2     w5_v0   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw5c   w5_v0   w4      vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw5d   w5_y    ck0     vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw5e   w5_y    w5_x    w5_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMw5f   w5_s2   ck0     vss     vss  sg13_lv_nmos w=1u l=0.13u
XMw5g   w5_n    w5_y    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw5h   w5_n    ck0     w5_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMw5i   w5_s3   w5_y    vss     vss  sg13_lv_nmos w=0.6u l=0.13u
XMw5j   w5      w5_n    vddl    vddl sg13_lv_pmos w=1u l=0.13u
XMw5k   w5      w5_n    vss     vss  sg13_lv_nmos w=0.5u l=0.13u
XMw5m   w5_b    w5       vddl    vddl sg13_lv_pmos w=0.6u l=0.13u
XMw5o   w5_b    w5       vss     vss  sg13_lv_nmos w=0.3u l=0.13u
Xrst    rst_raw ref_b   w5_b    en_b    vddl vss  sg13g2_a21oi_1
Xrs1    rst_mid rst_raw                 vddl vss  sg13g2_inv_1
Xrs2    rst_b   rst_mid                 vddl vss  sg13g2_inv_4      ; first stages of twelve flops and two kit resets

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_ip   i_p     vss     3f
Cw_in   i_n     vss     3f
Cw_qp   q_p     vss     3f
Cw_qn   q_n     vss     3f
Cw_cia  ci_a    vss     3f
Cw_cib  ci_b    vss     3f
Cw_cqa  cq_a    vss     3f
Cw_cqb  cq_b    vss     3f
Cw_ck0  ck0     vss     10f
Cw_ck1  ck1     vss     10f
Cw_ck2  ck2     vss     10f
Cw_ck3  ck3     vss     10f
Cw_rs   ref_seen vss    5f
Cw_ds   div_seen vss    5f
Cw_rst  rst_b   vss     8f
Cw_ref  ref     vss     3f
Cw_div  div     vss     3f

.ends lock_window
