* ============================================================================
* phase_sampler.sp    eight-sector phase word at the reference edge
* ============================================================================

.subckt phase_sampler s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n ref en
+ phase2 phase1 phase0 ib vdd vddl vss
*.PININFO s0_p:I s0_n:I s1_p:I s1_n:I s2_p:I s2_n:I s3_p:I s3_n:I ref:I en:I phase2:O phase1:O phase0:O ib:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; two 2.5 um fingers, 25 uA each

* ----------------------------------------------------------------------------
* Track and hold clocks, from the reference and the 1.2 V enable
* ----------------------------------------------------------------------------

* Both clocks stay low while disabled, so no latch draws current. The four
* latches share the clocks, so the clock delay is common to every bit and
* cancels between the lock and the wake readings.
Xen_b   en_b   en     vddl   vss  sg13g2_inv_1
Xck_h   ck_h   ref    en     vddl   vss  sg13g2_and2_2
Xck_t   ck_t   ref    en_b   vddl   vss  sg13g2_nor2_2
* ----------------------------------------------------------------------------
* Bit 0: sum 0 positive at the reference edge
* ----------------------------------------------------------------------------

XQt01   l0_n   s0_p   et0    vss  npn13G2 Nx=1                      ; tracks while ref is low
XQt02   l0_p   s0_n   et0    vss  npn13G2 Nx=1
XQh01   l0_n   l0_p   eh0    vss  npn13G2 Nx=1                      ; holds while ref is high
XQh02   l0_p   l0_n   eh0    vss  npn13G2 Nx=1
XMt0    et0    ck_t   tl0    vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; 1.2 V gate, the tail may sit near 0.4 V
XMh0    eh0    ck_h   tl0    vss  sg13_hv_nmos w=10u l=0.45u ng=2
XMl0    tl0    ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XRl0p   vdd    l0_p   vss    rppd w=1u l=10u                        ; 2.6 kohm, 0.26 V swing
XRl0n   vdd    l0_n   vss    rppd w=1u l=10u

* Divider to the comparator, about 0.4 of the latch level. The latch is read
* a few hundred picoseconds after the edge, so the divider may be slow.
XRd0pa  l0_p   d0_p   vss    rppd w=0.5u l=115u                     ; 60 kohm
XRd0pb  d0_p   z0     vss    rppd w=0.5u l=77u                      ; 40 kohm
XRd0na  l0_n   d0_n   vss    rppd w=0.5u l=115u
XRd0nb  d0_n   z0     vss    rppd w=0.5u l=77u
XMz0    z0     en     vss    vss  sg13_hv_nmos w=2u l=0.45u           ; no divider current while disabled
XMc01   na0    d0_p   cs0    vss  sg13_hv_nmos w=4u l=0.45u           ; thick oxide, the gates reach vdd while disabled
XMc02   nb0    d0_n   cs0    vss  sg13_hv_nmos w=4u l=0.45u
XMcs0   cs0    en     ct0    vss  sg13_hv_nmos w=2u l=0.45u
XMct0   ct0    ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XMp01   na0    na0    vddl   vddl sg13_lv_pmos w=2u l=0.13u         ; mirror load, 25 uA a side
XMp02   nb0    na0    vddl   vddl sg13_lv_pmos w=2u l=0.13u
Xb0     b0     nb0    vddl   vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bit 1: sum 1 positive at the reference edge
* ----------------------------------------------------------------------------

XQt11   l1_n   s1_p   et1    vss  npn13G2 Nx=1                      ; tracks while ref is low
XQt12   l1_p   s1_n   et1    vss  npn13G2 Nx=1
XQh11   l1_n   l1_p   eh1    vss  npn13G2 Nx=1                      ; holds while ref is high
XQh12   l1_p   l1_n   eh1    vss  npn13G2 Nx=1
XMt1    et1    ck_t   tl1    vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; 1.2 V gate, the tail may sit near 0.4 V
XMh1    eh1    ck_h   tl1    vss  sg13_hv_nmos w=10u l=0.45u ng=2
XMl1    tl1    ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XRl1p   vdd    l1_p   vss    rppd w=1u l=10u                        ; 2.6 kohm, 0.26 V swing
XRl1n   vdd    l1_n   vss    rppd w=1u l=10u

* Divider to the comparator, about 0.4 of the latch level. The latch is read
* a few hundred picoseconds after the edge, so the divider may be slow.
XRd1pa  l1_p   d1_p   vss    rppd w=0.5u l=115u                     ; 60 kohm
XRd1pb  d1_p   z1     vss    rppd w=0.5u l=77u                      ; 40 kohm
XRd1na  l1_n   d1_n   vss    rppd w=0.5u l=115u
XRd1nb  d1_n   z1     vss    rppd w=0.5u l=77u
XMz1    z1     en     vss    vss  sg13_hv_nmos w=2u l=0.45u           ; no divider current while disabled
XMc11   na1    d1_p   cs1    vss  sg13_hv_nmos w=4u l=0.45u           ; thick oxide, the gates reach vdd while disabled
XMc12   nb1    d1_n   cs1    vss  sg13_hv_nmos w=4u l=0.45u
XMcs1   cs1    en     ct1    vss  sg13_hv_nmos w=2u l=0.45u
XMct1   ct1    ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XMp11   na1    na1    vddl   vddl sg13_lv_pmos w=2u l=0.13u         ; mirror load, 25 uA a side
XMp12   nb1    na1    vddl   vddl sg13_lv_pmos w=2u l=0.13u
Xb1     b1     nb1    vddl   vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bit 2: sum 2 positive at the reference edge
* ----------------------------------------------------------------------------

XQt21   l2_n   s2_p   et2    vss  npn13G2 Nx=1                      ; tracks while ref is low
XQt22   l2_p   s2_n   et2    vss  npn13G2 Nx=1
XQh21   l2_n   l2_p   eh2    vss  npn13G2 Nx=1                      ; holds while ref is high
XQh22   l2_p   l2_n   eh2    vss  npn13G2 Nx=1
XMt2    et2    ck_t   tl2    vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; 1.2 V gate, the tail may sit near 0.4 V
XMh2    eh2    ck_h   tl2    vss  sg13_hv_nmos w=10u l=0.45u ng=2
XMl2    tl2    ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XRl2p   vdd    l2_p   vss    rppd w=1u l=10u                        ; 2.6 kohm, 0.26 V swing
XRl2n   vdd    l2_n   vss    rppd w=1u l=10u

* Divider to the comparator, about 0.4 of the latch level. The latch is read
* a few hundred picoseconds after the edge, so the divider may be slow.
XRd2pa  l2_p   d2_p   vss    rppd w=0.5u l=115u                     ; 60 kohm
XRd2pb  d2_p   z2     vss    rppd w=0.5u l=77u                      ; 40 kohm
XRd2na  l2_n   d2_n   vss    rppd w=0.5u l=115u
XRd2nb  d2_n   z2     vss    rppd w=0.5u l=77u
XMz2    z2     en     vss    vss  sg13_hv_nmos w=2u l=0.45u           ; no divider current while disabled
XMc21   na2    d2_p   cs2    vss  sg13_hv_nmos w=4u l=0.45u           ; thick oxide, the gates reach vdd while disabled
XMc22   nb2    d2_n   cs2    vss  sg13_hv_nmos w=4u l=0.45u
XMcs2   cs2    en     ct2    vss  sg13_hv_nmos w=2u l=0.45u
XMct2   ct2    ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XMp21   na2    na2    vddl   vddl sg13_lv_pmos w=2u l=0.13u         ; mirror load, 25 uA a side
XMp22   nb2    na2    vddl   vddl sg13_lv_pmos w=2u l=0.13u
Xb2     b2     nb2    vddl   vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bit 3: sum 3 positive at the reference edge
* ----------------------------------------------------------------------------

XQt31   l3_n   s3_p   et3    vss  npn13G2 Nx=1                      ; tracks while ref is low
XQt32   l3_p   s3_n   et3    vss  npn13G2 Nx=1
XQh31   l3_n   l3_p   eh3    vss  npn13G2 Nx=1                      ; holds while ref is high
XQh32   l3_p   l3_n   eh3    vss  npn13G2 Nx=1
XMt3    et3    ck_t   tl3    vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; 1.2 V gate, the tail may sit near 0.4 V
XMh3    eh3    ck_h   tl3    vss  sg13_hv_nmos w=10u l=0.45u ng=2
XMl3    tl3    ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XRl3p   vdd    l3_p   vss    rppd w=1u l=10u                        ; 2.6 kohm, 0.26 V swing
XRl3n   vdd    l3_n   vss    rppd w=1u l=10u

* Divider to the comparator, about 0.4 of the latch level. The latch is read
* a few hundred picoseconds after the edge, so the divider may be slow.
XRd3pa  l3_p   d3_p   vss    rppd w=0.5u l=115u                     ; 60 kohm
XRd3pb  d3_p   z3     vss    rppd w=0.5u l=77u                      ; 40 kohm
XRd3na  l3_n   d3_n   vss    rppd w=0.5u l=115u
XRd3nb  d3_n   z3     vss    rppd w=0.5u l=77u
XMz3    z3     en     vss    vss  sg13_hv_nmos w=2u l=0.45u           ; no divider current while disabled
XMc31   na3    d3_p   cs3    vss  sg13_hv_nmos w=4u l=0.45u           ; thick oxide, the gates reach vdd while disabled
XMc32   nb3    d3_n   cs3    vss  sg13_hv_nmos w=4u l=0.45u
XMcs3   cs3    en     ct3    vss  sg13_hv_nmos w=2u l=0.45u
XMct3   ct3    ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XMp31   na3    na3    vddl   vddl sg13_lv_pmos w=2u l=0.13u         ; mirror load, 25 uA a side
XMp32   nb3    na3    vddl   vddl sg13_lv_pmos w=2u l=0.13u
Xb3     b3     nb3    vddl   vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Word, sector k of eight after the rising crossing of I
* ----------------------------------------------------------------------------

* The bits form a Johnson code around the period. phase2 = not b0,
* phase1 = b0 xnor b2, phase0 = (b0 xor b1) xnor (b2 xor b3).
Xp2     phase2 b0     vddl   vss  sg13g2_inv_1
Xp1     phase1 b0     b2     vddl   vss  sg13g2_xnor2_1
Xx01    x01    b0     b1     vddl   vss  sg13g2_xor2_1
Xx23    x23    b2     b3     vddl   vss  sg13g2_xor2_1
Xp0     phase0 x01    x23    vddl   vss  sg13g2_xnor2_1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_ckh  ck_h   vss    10f                                           ; four switches apart
Cw_ckt  ck_t   vss    10f
Cw_l0p  l0_p   vss    3f
Cw_l0n  l0_n   vss    3f
Cw_d0p  d0_p   vss    2f
Cw_d0n  d0_n   vss    2f
Cw_l1p  l1_p   vss    3f
Cw_l1n  l1_n   vss    3f
Cw_d1p  d1_p   vss    2f
Cw_d1n  d1_n   vss    2f
Cw_l2p  l2_p   vss    3f
Cw_l2n  l2_n   vss    3f
Cw_d2p  d2_p   vss    2f
Cw_d2n  d2_n   vss    2f
Cw_l3p  l3_p   vss    3f
Cw_l3n  l3_n   vss    3f
Cw_d3p  d3_p   vss    2f
Cw_d3n  d3_n   vss    2f

.ends phase_sampler
