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

* The collector of the device on i_n rises with I, so ck0 follows the rising
* edge of I and ck2 the falling one. Only rising clock edges are used,
* so the duty cycle of the chains does not enter the window.
XQia    ci_a    i_p     ti      vss  npn13G2 Nx=1                       ; smallest device keeps the load on div2_quad low
XQib    ci_b    i_n     ti      vss  npn13G2 Nx=1
XRia    vdd     ci_a    vss     rppd w=1u l=11.5u                       ; 3 kohm, 0.3 V swing, about 45 ps with its load
XRib    vdd     ci_b    vss     rppd w=1u l=11.5u
XMti    ti      ib      vss     vss  sg13_hv_nmos w=10u l=0.5u ng=4     ; four 2.5 um fingers, 0.1 mA
XQqa    cq_a    q_p     tq      vss  npn13G2 Nx=1
XQqb    cq_b    q_n     tq      vss  npn13G2 Nx=1
XRqa    vdd     cq_a    vss     rppd w=1u l=11.5u
XRqb    vdd     cq_b    vss     rppd w=1u l=11.5u
XMtq    tq      ib      vss     vss  sg13_hv_nmos w=10u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Clock chains to 1.2 V
* ----------------------------------------------------------------------------

* Each collector is AC coupled into an inverter held at its own threshold by
* a feedback resistor, so no thin-oxide gate sees the 2.5 V levels.
XCc0    ci_b    g0      cap_cmim w=5.2u l=5.2u   ; 40 fF, bottom plate on the collector, 90% of the swing reaches g
XRf0    s0      g0      vss     rppd w=0.5u l=77u   ; 40 kohm, with the coupling cap a 1.6 ns high pass
XMsp0   s0      g0      vddl    vddl sg13_lv_pmos w=2u l=0.13u   ; gain of about ten at 2.5 GHz from 0.27 V at g
XMsn0   s0      g0      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap0   a0      s0      vddl    vddl sg13_lv_pmos w=2u l=0.13u   ; same ratio, so it sits at its threshold too
XMan0   a0      s0      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh0     h0      a0      en          vddl vss  sg13g2_nand2_1   ; holds the clock low when disabled
Xk0     ck0     h0                  vddl vss  sg13g2_inv_2   ; five flops and the clock wire

XCc1    cq_b    g1      cap_cmim w=5.2u l=5.2u
XRf1    s1      g1      vss     rppd w=0.5u l=77u
XMsp1   s1      g1      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn1   s1      g1      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap1   a1      s1      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan1   a1      s1      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh1     h1      a1      en          vddl vss  sg13g2_nand2_1
Xk1     ck1     h1                  vddl vss  sg13g2_inv_2

XCc2    ci_a    g2      cap_cmim w=5.2u l=5.2u
XRf2    s2      g2      vss     rppd w=0.5u l=77u
XMsp2   s2      g2      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn2   s2      g2      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap2   a2      s2      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan2   a2      s2      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh2     h2      a2      en          vddl vss  sg13g2_nand2_1
Xk2     ck2     h2                  vddl vss  sg13g2_inv_2

XCc3    cq_a    g3      cap_cmim w=5.2u l=5.2u
XRf3    s3      g3      vss     rppd w=0.5u l=77u
XMsp3   s3      g3      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMsn3   s3      g3      vss     vss  sg13_lv_nmos w=1u l=0.13u
XMap3   a3      s3      vddl    vddl sg13_lv_pmos w=2u l=0.13u
XMan3   a3      s3      vss     vss  sg13_lv_nmos w=1u l=0.13u
Xh3     h3      a3      en          vddl vss  sg13g2_nand2_1
Xk3     ck3     h3                  vddl vss  sg13g2_inv_2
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

* Each phase samples both seen flags on its rising edge. x is high on every
* edge that falls after one event and before the other, and ta, tb and tc
* record one, two and three such edges of that phase. The four phases
* interleave, so their counts never differ by more than one. Every path
* between flops stays within one phase and has a whole period.
* phase 0
XMr0a   r0_s1   ref_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u   ; input stage, transparent while the clock is low
XMr0b   r0_x    ck0     r0_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr0c   r0_x    ref_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u   ; half width, the node only has to fall before the edge
XMr0d   r0_y    ck0     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u   ; precharge while the clock is low
XMr0e   r0_y    r0_x    r0_s2   vss  sg13_lv_nmos w=1u l=0.13u   ; series pair sized for the falling q edge
XMr0f   r0_s2   ck0     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMr0g   r0_n    r0_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u   ; output latch, holds while the clock is low
XMr0h   r0_n    ck0     r0_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr0i   r0_s3   r0_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMr0j   r0      r0_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u   ; static output
XMr0k   r0      r0_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMd0a   d0_s1   div_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0b   d0_x    ck0     d0_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0c   d0_x    div_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMd0d   d0_y    ck0     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd0e   d0_y    d0_x    d0_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd0f   d0_s2   ck0     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMd0g   d0_n    d0_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd0h   d0_n    ck0     d0_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0i   d0_s3   d0_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMd0j   d0      d0_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd0k   d0      d0_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xx0     x0     r0     d0                    vddl vss  sg13g2_xor2_1
Xu0a    t0a_d  t0a    x0     rst_b           vddl vss  sg13g2_o21ai_1
XMt0aa   t0a_s1   t0a_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0ab   t0a_x    ck0     t0a_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0ac   t0a_x    t0a_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt0ad   t0a_y    ck0     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0ae   t0a_y    t0a_x    t0a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt0af   t0a_s2   ck0     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt0ag   t0a_n   t0a_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0ah   t0a_n   ck0     t0a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ai   t0a_s3   t0a_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0aj   t0a_b   t0a_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0ak   t0a_b   t0a_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw0a    t0a    t0a_b                          vddl vss  sg13g2_inv_1
Xv0b    t0b_s  t0a    x0     t0b           vddl vss  sg13g2_a21o_1
Xu0b    t0b_d  t0b_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt0ba   t0b_s1   t0b_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0bb   t0b_x    ck0     t0b_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0bc   t0b_x    t0b_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt0bd   t0b_y    ck0     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0be   t0b_y    t0b_x    t0b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt0bf   t0b_s2   ck0     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt0bg   t0b_n   t0b_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0bh   t0b_n   ck0     t0b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bi   t0b_s3   t0b_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0bj   t0b_b   t0b_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0bk   t0b_b   t0b_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw0b    t0b    t0b_b                          vddl vss  sg13g2_inv_1
Xv0c    t0c_s  t0b    x0     t0c           vddl vss  sg13g2_a21o_1
Xu0c    t0c_d  t0c_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt0ca   t0c_s1   t0c_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0cb   t0c_x    ck0     t0c_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0cc   t0c_x    t0c_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt0cd   t0c_y    ck0     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt0ce   t0c_y    t0c_x    t0c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt0cf   t0c_s2   ck0     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt0cg   t0c_n   t0c_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0ch   t0c_n   ck0     t0c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0ci   t0c_s3   t0c_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt0cj   t0c_b   t0c_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt0ck   t0c_b   t0c_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw0c    t0c    t0c_b                          vddl vss  sg13g2_inv_1

* phase 1
XMr1a   r1_s1   ref_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1b   r1_x    ck1     r1_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1c   r1_x    ref_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMr1d   r1_y    ck1     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr1e   r1_y    r1_x    r1_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr1f   r1_s2   ck1     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMr1g   r1_n    r1_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr1h   r1_n    ck1     r1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1i   r1_s3   r1_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMr1j   r1      r1_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr1k   r1      r1_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMd1a   d1_s1   div_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1b   d1_x    ck1     d1_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1c   d1_x    div_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMd1d   d1_y    ck1     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd1e   d1_y    d1_x    d1_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd1f   d1_s2   ck1     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMd1g   d1_n    d1_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd1h   d1_n    ck1     d1_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1i   d1_s3   d1_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMd1j   d1      d1_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd1k   d1      d1_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xx1     x1     r1     d1                    vddl vss  sg13g2_xor2_1
Xu1a    t1a_d  t1a    x1     rst_b           vddl vss  sg13g2_o21ai_1
XMt1aa   t1a_s1   t1a_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ab   t1a_x    ck1     t1a_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ac   t1a_x    t1a_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt1ad   t1a_y    ck1     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ae   t1a_y    t1a_x    t1a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1af   t1a_s2   ck1     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt1ag   t1a_n   t1a_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1ah   t1a_n   ck1     t1a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ai   t1a_s3   t1a_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1aj   t1a_b   t1a_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1ak   t1a_b   t1a_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw1a    t1a    t1a_b                          vddl vss  sg13g2_inv_1
Xv1b    t1b_s  t1a    x1     t1b           vddl vss  sg13g2_a21o_1
Xu1b    t1b_d  t1b_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt1ba   t1b_s1   t1b_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1bb   t1b_x    ck1     t1b_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1bc   t1b_x    t1b_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt1bd   t1b_y    ck1     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1be   t1b_y    t1b_x    t1b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1bf   t1b_s2   ck1     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt1bg   t1b_n   t1b_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1bh   t1b_n   ck1     t1b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bi   t1b_s3   t1b_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1bj   t1b_b   t1b_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1bk   t1b_b   t1b_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw1b    t1b    t1b_b                          vddl vss  sg13g2_inv_1
Xv1c    t1c_s  t1b    x1     t1c           vddl vss  sg13g2_a21o_1
Xu1c    t1c_d  t1c_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt1ca   t1c_s1   t1c_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1cb   t1c_x    ck1     t1c_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1cc   t1c_x    t1c_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt1cd   t1c_y    ck1     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt1ce   t1c_y    t1c_x    t1c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt1cf   t1c_s2   ck1     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt1cg   t1c_n   t1c_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1ch   t1c_n   ck1     t1c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1ci   t1c_s3   t1c_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt1cj   t1c_b   t1c_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt1ck   t1c_b   t1c_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw1c    t1c    t1c_b                          vddl vss  sg13g2_inv_1

* phase 2
XMr2a   r2_s1   ref_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2b   r2_x    ck2     r2_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2c   r2_x    ref_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMr2d   r2_y    ck2     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr2e   r2_y    r2_x    r2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr2f   r2_s2   ck2     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMr2g   r2_n    r2_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr2h   r2_n    ck2     r2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2i   r2_s3   r2_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMr2j   r2      r2_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr2k   r2      r2_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMd2a   d2_s1   div_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2b   d2_x    ck2     d2_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2c   d2_x    div_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMd2d   d2_y    ck2     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd2e   d2_y    d2_x    d2_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd2f   d2_s2   ck2     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMd2g   d2_n    d2_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd2h   d2_n    ck2     d2_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2i   d2_s3   d2_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMd2j   d2      d2_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd2k   d2      d2_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xx2     x2     r2     d2                    vddl vss  sg13g2_xor2_1
Xu2a    t2a_d  t2a    x2     rst_b           vddl vss  sg13g2_o21ai_1
XMt2aa   t2a_s1   t2a_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ab   t2a_x    ck2     t2a_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ac   t2a_x    t2a_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt2ad   t2a_y    ck2     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ae   t2a_y    t2a_x    t2a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2af   t2a_s2   ck2     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt2ag   t2a_n   t2a_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2ah   t2a_n   ck2     t2a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ai   t2a_s3   t2a_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2aj   t2a_b   t2a_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2ak   t2a_b   t2a_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw2a    t2a    t2a_b                          vddl vss  sg13g2_inv_1
Xv2b    t2b_s  t2a    x2     t2b           vddl vss  sg13g2_a21o_1
Xu2b    t2b_d  t2b_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt2ba   t2b_s1   t2b_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2bb   t2b_x    ck2     t2b_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2bc   t2b_x    t2b_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt2bd   t2b_y    ck2     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2be   t2b_y    t2b_x    t2b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2bf   t2b_s2   ck2     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt2bg   t2b_n   t2b_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2bh   t2b_n   ck2     t2b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bi   t2b_s3   t2b_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2bj   t2b_b   t2b_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2bk   t2b_b   t2b_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw2b    t2b    t2b_b                          vddl vss  sg13g2_inv_1
Xv2c    t2c_s  t2b    x2     t2c           vddl vss  sg13g2_a21o_1
Xu2c    t2c_d  t2c_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt2ca   t2c_s1   t2c_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2cb   t2c_x    ck2     t2c_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2cc   t2c_x    t2c_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt2cd   t2c_y    ck2     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt2ce   t2c_y    t2c_x    t2c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt2cf   t2c_s2   ck2     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt2cg   t2c_n   t2c_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2ch   t2c_n   ck2     t2c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2ci   t2c_s3   t2c_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt2cj   t2c_b   t2c_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt2ck   t2c_b   t2c_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw2c    t2c    t2c_b                          vddl vss  sg13g2_inv_1

* phase 3
XMr3a   r3_s1   ref_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3b   r3_x    ck3     r3_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3c   r3_x    ref_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMr3d   r3_y    ck3     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMr3e   r3_y    r3_x    r3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMr3f   r3_s2   ck3     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMr3g   r3_n    r3_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr3h   r3_n    ck3     r3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3i   r3_s3   r3_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMr3j   r3      r3_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMr3k   r3      r3_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
XMd3a   d3_s1   div_seen vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3b   d3_x    ck3     d3_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3c   d3_x    div_seen vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMd3d   d3_y    ck3     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMd3e   d3_y    d3_x    d3_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMd3f   d3_s2   ck3     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMd3g   d3_n    d3_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd3h   d3_n    ck3     d3_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3i   d3_s3   d3_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMd3j   d3      d3_n    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMd3k   d3      d3_n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xx3     x3     r3     d3                    vddl vss  sg13g2_xor2_1
Xu3a    t3a_d  t3a    x3     rst_b           vddl vss  sg13g2_o21ai_1
XMt3aa   t3a_s1   t3a_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ab   t3a_x    ck3     t3a_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ac   t3a_x    t3a_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt3ad   t3a_y    ck3     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ae   t3a_y    t3a_x    t3a_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3af   t3a_s2   ck3     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt3ag   t3a_n   t3a_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3ah   t3a_n   ck3     t3a_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ai   t3a_s3   t3a_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3aj   t3a_b   t3a_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3ak   t3a_b   t3a_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw3a    t3a    t3a_b                          vddl vss  sg13g2_inv_1
Xv3b    t3b_s  t3a    x3     t3b           vddl vss  sg13g2_a21o_1
Xu3b    t3b_d  t3b_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt3ba   t3b_s1   t3b_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3bb   t3b_x    ck3     t3b_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3bc   t3b_x    t3b_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt3bd   t3b_y    ck3     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3be   t3b_y    t3b_x    t3b_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3bf   t3b_s2   ck3     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt3bg   t3b_n   t3b_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3bh   t3b_n   ck3     t3b_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bi   t3b_s3   t3b_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3bj   t3b_b   t3b_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3bk   t3b_b   t3b_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw3b    t3b    t3b_b                          vddl vss  sg13g2_inv_1
Xv3c    t3c_s  t3b    x3     t3c           vddl vss  sg13g2_a21o_1
Xu3c    t3c_d  t3c_s  rst_b                   vddl vss  sg13g2_nand2_1
XMt3ca   t3c_s1   t3c_d   vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3cb   t3c_x    ck3     t3c_s1   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3cc   t3c_x    t3c_d   vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMt3cd   t3c_y    ck3     vddl   vddl sg13_lv_pmos w=0.6u l=0.13u
XMt3ce   t3c_y    t3c_x    t3c_s2   vss  sg13_lv_nmos w=1u l=0.13u
XMt3cf   t3c_s2   ck3     vss    vss  sg13_lv_nmos w=1u l=0.13u
XMt3cg   t3c_n   t3c_y    vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3ch   t3c_n   ck3     t3c_s3   vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3ci   t3c_s3   t3c_y    vss    vss  sg13_lv_nmos w=0.6u l=0.13u
XMt3cj   t3c_b   t3c_n   vddl   vddl sg13_lv_pmos w=1u l=0.13u
XMt3ck   t3c_b   t3c_n   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
Xw3c    t3c    t3c_b                          vddl vss  sg13g2_inv_1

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
* so the logic reads it on the rising edge between. The reset then clears
* the seen flags and the counts for about 1.4 ns, which is at least two
* periods after the seen flags fall at the slow corner.
Xrb     ref_b   ref_rs                  vddl vss  sg13g2_inv_1
Xout    in_q    out_q   ref_b   inside  en      vddl vss  sg13g2_dfrbp_1
Xob     outside out_q                   vddl vss  sg13g2_buf_2
Xrd     ref_bd  ref_b                   vddl vss  sg13g2_buf_1
XRrc    ref_rs  rc_mid  vss     rppd w=0.5u l=77u                       ; 40 kohm
XCrc    rc_mid  vss     cap_cmim w=5.8u l=5.8u                          ; 50 fF, with XRrc 1.4 ns to the inverter's threshold
Xrc1    rc_b    rc_mid                  vddl vss  sg13g2_inv_1
Xrc2    rc      rc_b                    vddl vss  sg13g2_inv_1
Xrst    rst_b   ref_bd  rc      en_b    vddl vss  sg13g2_a21oi_1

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
