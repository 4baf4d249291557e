* ============================================================================
* phase_select.sp    8:1 CML phase selector with a retimed clock gate
* ============================================================================

.subckt phase_select i_p i_n q_p q_n sel2 sel1 sel0 en rel out_p out_n
+ s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n ib vdd vss
*.PININFO i_p:I i_n:I q_p:I q_n:I sel2:I sel1:I sel0:I en:I rel:I out_p:O out_n:O s0_p:O s0_n:O s1_p:O s1_n:O s2_p:O s2_n:O s3_p:O s3_n:O ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Bias reference and enable
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; two 2.5 um fingers, 25 uA each
XMpass  ib     en     gate   vss  sg13_hv_nmos w=2u l=0.45u         ; carries no DC current
XMclamp gate   en_b   vss    vss  sg13_hv_nmos w=2u l=0.45u         ; holds every mirror off when disabled
XMinvp  en_b   en     vdd    vdd  sg13_hv_pmos w=2u l=0.45u
XMinvn  en_b   en     vss    vss  sg13_hv_nmos w=1u l=0.45u

* ----------------------------------------------------------------------------
* Band limit of the quadrature inputs
* ----------------------------------------------------------------------------

* The pole sits a tenth of the way to the fundamental, so each input reaches
* the summing pairs as a near-triangle whose crossings are symmetric. Square
* inputs would leave the interpolated phases on a flat step at zero.
XRfip   i_p    fi_p   vss    rppd w=1u l=7.6u                       ; 2 kohm
XRfin   i_n    fi_n   vss    rppd w=1u l=7.6u
XRfqp   q_p    fq_p   vss    rppd w=1u l=7.6u
XRfqn   q_n    fq_n   vss    rppd w=1u l=7.6u
XCfip   fi_p   vss    cap_cmim w=14.8u l=14.8u                      ; 0.33 pF, pole at 0.24 GHz
XCfin   fi_n   vss    cap_cmim w=14.8u l=14.8u
XCfqp   fq_p   vss    cap_cmim w=14.8u l=14.8u
XCfqn   fq_n   vss    cap_cmim w=14.8u l=14.8u

* ----------------------------------------------------------------------------
* Summing cells: I+I, I+Q, Q+Q and Q-I
* ----------------------------------------------------------------------------

* Every phase passes two identical pairs into one load, so all four sums have
* the same delay. The load pole stays near 20 ps because a slower one delays
* the trapezoid of an interpolated sum more than the triangle of a direct one.
XQ0a1   s0_n   fi_p   e0a    vss  npn13G2 Nx=1
XQ0a2   s0_p   fi_n   e0a    vss  npn13G2 Nx=1
XQ0b1   s0_n   fi_p   e0b    vss  npn13G2 Nx=1
XQ0b2   s0_p   fi_n   e0b    vss  npn13G2 Nx=1
XQ1a1   s1_n   fi_p   e1a    vss  npn13G2 Nx=1
XQ1a2   s1_p   fi_n   e1a    vss  npn13G2 Nx=1
XQ1b1   s1_n   fq_p   e1b    vss  npn13G2 Nx=1
XQ1b2   s1_p   fq_n   e1b    vss  npn13G2 Nx=1
XQ2a1   s2_n   fq_p   e2a    vss  npn13G2 Nx=1
XQ2a2   s2_p   fq_n   e2a    vss  npn13G2 Nx=1
XQ2b1   s2_n   fq_p   e2b    vss  npn13G2 Nx=1
XQ2b2   s2_p   fq_n   e2b    vss  npn13G2 Nx=1
XQ3a1   s3_n   fq_p   e3a    vss  npn13G2 Nx=1
XQ3a2   s3_p   fq_n   e3a    vss  npn13G2 Nx=1
XQ3b1   s3_n   fi_n   e3b    vss  npn13G2 Nx=1                      ; inverted I
XQ3b2   s3_p   fi_p   e3b    vss  npn13G2 Nx=1
XMt0a   e0a    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA, pairs stay near linear over the 40 mV input
XMt0b   e0b    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt1a   e1a    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt1b   e1b    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt2a   e2a    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt2b   e2b    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt3a   e3a    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMt3b   e3b    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XRs0p   vdd    s0_p   vss    rppd w=2u l=5.8u                       ; 750 ohm, 20 ps with the node
XRs0n   vdd    s0_n   vss    rppd w=2u l=5.8u
XRs1p   vdd    s1_p   vss    rppd w=2u l=5.8u
XRs1n   vdd    s1_n   vss    rppd w=2u l=5.8u
XRs2p   vdd    s2_p   vss    rppd w=2u l=5.8u
XRs2n   vdd    s2_n   vss    rppd w=2u l=5.8u
XRs3p   vdd    s3_p   vss    rppd w=2u l=5.8u
XRs3n   vdd    s3_n   vss    rppd w=2u l=5.8u

* ----------------------------------------------------------------------------
* Selector pairs, phase j = sum (j mod 4), inverted for j of 4 and above
* ----------------------------------------------------------------------------

XQm01   m_n    s0_p   em0    vss  npn13G2 Nx=1                      ; bare pairs limit the sum within 15 ps of its crossing
XQm02   m_p    s0_n   em0    vss  npn13G2 Nx=1
XQm11   m_n    s1_p   em1    vss  npn13G2 Nx=1
XQm12   m_p    s1_n   em1    vss  npn13G2 Nx=1
XQm21   m_n    s2_p   em2    vss  npn13G2 Nx=1
XQm22   m_p    s2_n   em2    vss  npn13G2 Nx=1
XQm31   m_n    s3_p   em3    vss  npn13G2 Nx=1
XQm32   m_p    s3_n   em3    vss  npn13G2 Nx=1
XQm41   m_n    s0_n   em4    vss  npn13G2 Nx=1
XQm42   m_p    s0_p   em4    vss  npn13G2 Nx=1
XQm51   m_n    s1_n   em5    vss  npn13G2 Nx=1
XQm52   m_p    s1_p   em5    vss  npn13G2 Nx=1
XQm61   m_n    s2_n   em6    vss  npn13G2 Nx=1
XQm62   m_p    s2_p   em6    vss  npn13G2 Nx=1
XQm71   m_n    s3_n   em7    vss  npn13G2 Nx=1
XQm72   m_p    s3_p   em7    vss  npn13G2 Nx=1
XRmp    vdd    m_p    vss    rppd w=1u l=5u                         ; 1.3 kohm, 0.26 V swing
XRmn    vdd    m_n    vss    rppd w=1u l=5u

* Each pair has its own 0.2 mA mirror, whose gate a tree of pass switches on
* sel joins to the bias while every other gate is held at ground. The tree
* carries no DC current, so it cannot move the mirror ratio, and the pass
* switches see 1.6 V of gate drive at the mirrors' 0.9 V.
XMm0    em0    g0     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8   ; eight fingers, 0.2 mA
XMm1    em1    g1     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm2    em2    g2     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm3    em3    g3     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm4    em4    g4     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm5    em5    g5     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm6    em6    g6     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8
XMm7    em7    g7     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8

* Top of the tree, sel2
XMpa0   a0     sel2_b gate   vss  sg13_hv_nmos w=2u l=0.45u         ; charges eight fingers of gate in about 0.3 ns
XMda0   a0     sel2   vss    vss  sg13_hv_nmos w=1u l=0.45u         ; holds an unselected branch at ground
XMpa1   a1     sel2   gate   vss  sg13_hv_nmos w=2u l=0.45u
XMda1   a1     sel2_b vss    vss  sg13_hv_nmos w=1u l=0.45u

* Middle, sel1
XMpb0   b0     sel1_b a0     vss  sg13_hv_nmos w=2u l=0.45u
XMdb0   b0     sel1   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpb1   b1     sel1   a0     vss  sg13_hv_nmos w=2u l=0.45u
XMdb1   b1     sel1_b vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpb2   b2     sel1_b a1     vss  sg13_hv_nmos w=2u l=0.45u
XMdb2   b2     sel1   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpb3   b3     sel1   a1     vss  sg13_hv_nmos w=2u l=0.45u
XMdb3   b3     sel1_b vss    vss  sg13_hv_nmos w=1u l=0.45u

* Mirror gates, sel0
XMpg0   g0     sel0_b b0     vss  sg13_hv_nmos w=2u l=0.45u
XMdg0   g0     sel0   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg1   g1     sel0   b0     vss  sg13_hv_nmos w=2u l=0.45u
XMdg1   g1     sel0_b vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg2   g2     sel0_b b1     vss  sg13_hv_nmos w=2u l=0.45u
XMdg2   g2     sel0   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg3   g3     sel0   b1     vss  sg13_hv_nmos w=2u l=0.45u
XMdg3   g3     sel0_b vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg4   g4     sel0_b b2     vss  sg13_hv_nmos w=2u l=0.45u
XMdg4   g4     sel0   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg5   g5     sel0   b2     vss  sg13_hv_nmos w=2u l=0.45u
XMdg5   g5     sel0_b vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg6   g6     sel0_b b3     vss  sg13_hv_nmos w=2u l=0.45u
XMdg6   g6     sel0   vss    vss  sg13_hv_nmos w=1u l=0.45u
XMpg7   g7     sel0   b3     vss  sg13_hv_nmos w=2u l=0.45u
XMdg7   g7     sel0_b vss    vss  sg13_hv_nmos w=1u l=0.45u

* Complements of the select bits
XMs2p   sel2_b sel2   vdd    vdd  sg13_hv_pmos w=1u l=0.45u         ; static, sel changes only while the gate is closed
XMs2n   sel2_b sel2   vss    vss  sg13_hv_nmos w=0.5u l=0.45u
XMs1p   sel1_b sel1   vdd    vdd  sg13_hv_pmos w=1u l=0.45u
XMs1n   sel1_b sel1   vss    vss  sg13_hv_nmos w=0.5u l=0.45u
XMs0p   sel0_b sel0   vdd    vdd  sg13_hv_pmos w=1u l=0.45u
XMs0n   sel0_b sel0   vss    vss  sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Followers to the gate and its flop
* ----------------------------------------------------------------------------

XQmf1   vdd    m_p    mf_p   vss  npn13G2 Nx=1                      ; 0.1 mA
XQmf2   vdd    m_n    mf_n   vss  npn13G2 Nx=1
XMmf1   mf_p   gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XMmf2   mf_n   gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Clock gate, out = m and g
* ----------------------------------------------------------------------------

* Three flops retime rel. The first loads on the rising edge of the selected
* phase and the others on the falling edge, so g changes while the phase is
* low and the first pulse after release is whole. The third flop adds the
* cycle that brings the first divider edge onto the next reference edge, and
* the first has a whole cycle to resolve.
XRgd    rel    rgate  vss    rppd w=0.5u l=38u                      ; 20 kohm, slows the gate edge as in the retiming flop
XMsw    rin    rgate  rsw    vss  sg13_hv_nmos w=6u l=0.45u
XMtin   rsw    gate   vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XRin    vdd    rin    vss    rppd w=1u l=23u                        ; 6 kohm
XMthr   rthr   gate   vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XRthr   vdd    rthr   vss    rppd w=1u l=9.5u                       ; 2.5 kohm, midway between the input's states

* First flop, master open while the phase is low
XMt1m   t1m    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XQc1m   d1m    mf_n   t1m    vss  npn13G2 Nx=1
XQh1m   h1m    mf_p   t1m    vss  npn13G2 Nx=1
XQd1m1  g1m_n  rthr   d1m    vss  npn13G2 Nx=1
XQd1m2  g1m_p  rin    d1m    vss  npn13G2 Nx=1
XQk1m1  g1m_n  g1m_p  h1m    vss  npn13G2 Nx=1
XQk1m2  g1m_p  g1m_n  h1m    vss  npn13G2 Nx=1
XR1m1   vdd    g1m_p  vss    rppd w=1u l=11.5u                      ; 3 kohm, 0.3 V swing
XR1m2   vdd    g1m_n  vss    rppd w=1u l=11.5u

XMt1s   t1s    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQc1s   d1s    mf_p   t1s    vss  npn13G2 Nx=1
XQh1s   h1s    mf_n   t1s    vss  npn13G2 Nx=1
XQd1s1  g1_n   g1m_p  d1s    vss  npn13G2 Nx=1
XQd1s2  g1_p   g1m_n  d1s    vss  npn13G2 Nx=1
XQk1s1  g1_n   g1_p   h1s    vss  npn13G2 Nx=1
XQk1s2  g1_p   g1_n   h1s    vss  npn13G2 Nx=1
XR1s1   vdd    g1_p   vss    rppd w=1u l=11.5u
XR1s2   vdd    g1_n   vss    rppd w=1u l=11.5u

* Second flop, master open while the phase is high
XMt2m   t2m    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQc2m   d2m    mf_p   t2m    vss  npn13G2 Nx=1
XQh2m   h2m    mf_n   t2m    vss  npn13G2 Nx=1
XQd2m1  g2m_n  g1_p   d2m    vss  npn13G2 Nx=1
XQd2m2  g2m_p  g1_n   d2m    vss  npn13G2 Nx=1
XQk2m1  g2m_n  g2m_p  h2m    vss  npn13G2 Nx=1
XQk2m2  g2m_p  g2m_n  h2m    vss  npn13G2 Nx=1
XR2m1   vdd    g2m_p  vss    rppd w=1u l=11.5u
XR2m2   vdd    g2m_n  vss    rppd w=1u l=11.5u

XMt2s   t2s    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQc2s   d2s    mf_n   t2s    vss  npn13G2 Nx=1
XQh2s   h2s    mf_p   t2s    vss  npn13G2 Nx=1
XQd2s1  g2_n   g2m_p  d2s    vss  npn13G2 Nx=1
XQd2s2  g2_p   g2m_n  d2s    vss  npn13G2 Nx=1
XQk2s1  g2_n   g2_p   h2s    vss  npn13G2 Nx=1
XQk2s2  g2_p   g2_n   h2s    vss  npn13G2 Nx=1
XR2s1   vdd    g2_p   vss    rppd w=1u l=11.5u
XR2s2   vdd    g2_n   vss    rppd w=1u l=11.5u

* Third flop, as the second
XMt3m   t3m    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQc3m   d3m    mf_p   t3m    vss  npn13G2 Nx=1
XQh3m   h3m    mf_n   t3m    vss  npn13G2 Nx=1
XQd3m1  g3m_n  g2_p   d3m    vss  npn13G2 Nx=1
XQd3m2  g3m_p  g2_n   d3m    vss  npn13G2 Nx=1
XQk3m1  g3m_n  g3m_p  h3m    vss  npn13G2 Nx=1
XQk3m2  g3m_p  g3m_n  h3m    vss  npn13G2 Nx=1
XR3m1   vdd    g3m_p  vss    rppd w=1u l=11.5u
XR3m2   vdd    g3m_n  vss    rppd w=1u l=11.5u

XMt3s   t3s    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQc3s   d3s    mf_n   t3s    vss  npn13G2 Nx=1
XQh3s   h3s    mf_p   t3s    vss  npn13G2 Nx=1
XQd3s1  g_n    g3m_p  d3s    vss  npn13G2 Nx=1
XQd3s2  g_p    g3m_n  d3s    vss  npn13G2 Nx=1
XQk3s1  g_n    g_p    h3s    vss  npn13G2 Nx=1
XQk3s2  g_p    g_n    h3s    vss  npn13G2 Nx=1
XR3s1   vdd    g_p    vss    rppd w=1u l=11.5u
XR3s2   vdd    g_n    vss    rppd w=1u l=11.5u

XQl1    x      mf_p   ea     vss  npn13G2 Nx=1                      ; phase on the lower pair, one Vbe below the gate
XQl2    a_p    mf_n   ea     vss  npn13G2 Nx=1
XQu1    a_n    g_p    x      vss  npn13G2 Nx=1                      ; g at the flop's own level
XQu2    a_p    g_n    x      vss  npn13G2 Nx=1
XMta    ea     gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12   ; 0.3 mA
XRap    vdd    a_p    vss    rppd w=2u l=6.7u                       ; 870 ohm, 0.26 V swing
XRan    vdd    a_n    vss    rppd w=2u l=6.7u

* ----------------------------------------------------------------------------
* Output followers to the MMD's first cell
* ----------------------------------------------------------------------------

XQo1    vdd    a_p    out_p  vss  npn13G2 Nx=1                      ; 0.3 mA, as the divide-by-2 drove the cell
XQo2    vdd    a_n    out_n  vss  npn13G2 Nx=1
XMo1    out_p  gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12
XMo2    out_n  gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_fip  fi_p   vss    4f
Cw_fin  fi_n   vss    4f
Cw_fqp  fq_p   vss    4f
Cw_fqn  fq_n   vss    4f
Cw_s0p  s0_p   vss    5f                                            ; to the selector and the sampler
Cw_s0n  s0_n   vss    5f
Cw_s1p  s1_p   vss    5f
Cw_s1n  s1_n   vss    5f
Cw_s2p  s2_p   vss    5f
Cw_s2n  s2_n   vss    5f
Cw_s3p  s3_p   vss    5f
Cw_s3n  s3_n   vss    5f
Cw_mp   m_p    vss    8f                                            ; eight collectors
Cw_mn   m_n    vss    8f
Cw_mfp  mf_p   vss    4f
Cw_mfn  mf_n   vss    4f
Cw_x    x      vss    2f
Cw_ea   ea     vss    2f
Cw_ap   a_p    vss    3f
Cw_an   a_n    vss    3f
Cw_g0    g0     vss    2f
Cw_g1    g1     vss    2f
Cw_g2    g2     vss    2f
Cw_g3    g3     vss    2f
Cw_g4    g4     vss    2f
Cw_g5    g5     vss    2f
Cw_g6    g6     vss    2f
Cw_g7    g7     vss    2f
Cw_gate gate   vss    15f
Cw_gp   g_p    vss    3f
Cw_gn   g_n    vss    3f
Cw_g1mp g1m_p  vss    3f
Cw_g1mn g1m_n  vss    3f
Cw_g1p  g1_p   vss    3f
Cw_g1n  g1_n   vss    3f
Cw_g2mp g2m_p  vss    3f
Cw_g2mn g2m_n  vss    3f
Cw_g2p  g2_p   vss    3f
Cw_g2n  g2_n   vss    3f
Cw_g3mp g3m_p  vss    3f
Cw_g3mn g3m_n  vss    3f
Cw_rin  rin    vss    3f
Cw_rthr rthr   vss    3f
Cw_rgat rgate  vss    2f

.ends phase_select
