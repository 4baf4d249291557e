* ============================================================================
* div2_quad.sp    CML divide-by-2 with quadrature outputs
* ============================================================================

.subckt div2_quad ck_p ck_n i_p i_n q_p q_n en ib vdd vss
*.PININFO ck_p:I ck_n:I i_p:O i_n:O q_p:O q_n:O en:I ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Bias reference and enable
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; two 2.5 um fingers, 25 uA each
XMpass  ib     en     gate   vss  sg13_hv_nmos w=2u l=0.45u         ; carries no DC current
XMclamp gate   en_b   vss    vss  sg13_hv_nmos w=2u l=0.45u         ; holds every mirror off when disabled
XMinvp  en_b   en     vdd    vdd  sg13_hv_pmos w=2u l=0.45u         ; enable inverter
XMinvn  en_b   en     vss    vss  sg13_hv_nmos w=1u l=0.45u

* ----------------------------------------------------------------------------
* Clock coupling and bias
* ----------------------------------------------------------------------------

* The taps are AC coupled and the clock pairs biased one Vbe plus 0.25 V below
* vdd, because at the taps' own level the clock pairs reached 0.4 V of forward
* V_BC in the first cycle after the latches start balanced.
XCcp    kp     ck_p   cap_cmim w=22u l=22u                          ; 0.73 pF, bottom plate on the tap side
XCcn    kn     ck_n   cap_cmim w=22u l=22u
XRkp    kp     vck    vss    rppd w=1u l=7.6u                       ; 2 kohm, 1.5 ns with the coupling cap
XRkn    kn     vck    vss    rppd w=1u l=7.6u
XQbias  vdd    vdd    rb     vss  npn13G2 Nx=1                      ; tracks the upper pairs' Vbe
XRbias  rb     vck    vss    rppd w=1u l=9.5u                       ; 2.5 kohm, 0.25 V at 0.1 mA
XMbias  vck    gate   vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; four 2.5 um fingers, 0.1 mA
XCbias  vdd    vck    cap_cmim w=18u l=18u                          ; 0.5 pF, holds vck to vdd

* ----------------------------------------------------------------------------
* Master latch, transparent while ck_n is high (I phase)
* ----------------------------------------------------------------------------

XMta    ta     gate   vss    vss  sg13_hv_nmos w=70u l=0.5u ng=28   ; 28 fingers, 0.7 mA
XQca    da     kn     ta     vss  npn13G2 Nx=2                      ; clock pair, 0.35 mA per emitter
XQcha   ha     kp     ta     vss  npn13G2 Nx=2
XQda1   ma_n   sb_n   da     vss  npn13G2 Nx=3                      ; inverting feedback from the slave
XQda2   ma_p   sb_p   da     vss  npn13G2 Nx=3
XQha1   ma_n   ma_p   ha     vss  npn13G2 Nx=3                      ; hold pair
XQha2   ma_p   ma_n   ha     vss  npn13G2 Nx=3
XRa1    vdd    ma_p   vss    rppd w=2u l=2.7u                       ; 375 ohm, 0.26 V swing keeps V_BC under 0.4 V at a 0.7 V tap swing
XRa2    vdd    ma_n   vss    rppd w=2u l=2.7u

* ----------------------------------------------------------------------------
* Slave latch, transparent while ck_p is high (Q phase)
* ----------------------------------------------------------------------------

XMtb    tb     gate   vss    vss  sg13_hv_nmos w=70u l=0.5u ng=28
XQcb    db     kp     tb     vss  npn13G2 Nx=2
XQchb   hb     kn     tb     vss  npn13G2 Nx=2
XQdb1   sb_n   ma_p   db     vss  npn13G2 Nx=3
XQdb2   sb_p   ma_n   db     vss  npn13G2 Nx=3
XQhb1   sb_n   sb_p   hb     vss  npn13G2 Nx=3
XQhb2   sb_p   sb_n   hb     vss  npn13G2 Nx=3
XRb1    vdd    sb_p   vss    rppd w=2u l=2.7u
XRb2    vdd    sb_n   vss    rppd w=2u l=2.7u

* ----------------------------------------------------------------------------
* Emitter followers to the clock level of the taps
* ----------------------------------------------------------------------------

* The I followers also carry the MMD's first cell, so the Q followers get the
* same current to keep the two phases' edges matched.
XQfi1   vdd    ma_p   i_p    vss  npn13G2 Nx=1                      ; 0.3 mA
XQfi2   vdd    ma_n   i_n    vss  npn13G2 Nx=1
XQfq1   vdd    sb_p   q_p    vss  npn13G2 Nx=1
XQfq2   vdd    sb_n   q_n    vss  npn13G2 Nx=1
XMfi1   i_p    gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12   ; 12 fingers, 0.3 mA each
XMfi2   i_n    gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12
XMfq1   q_p    gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12
XMfq2   q_n    gate   vss    vss  sg13_hv_nmos w=30u l=0.5u ng=12

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_ma_p ma_p   vss    4f
Cw_ma_n ma_n   vss    4f
Cw_sb_p sb_p   vss    4f
Cw_sb_n sb_n   vss    4f
Cw_ta   ta     vss    3f
Cw_tb   tb     vss    3f
Cw_da   da     vss    2f
Cw_ha   ha     vss    2f
Cw_db   db     vss    2f
Cw_hb   hb     vss    2f
Cw_gate gate   vss    10f
Cw_ckp  ck_p   vss    30f                                           ; coupling cap bottom plate
Cw_ckn  ck_n   vss    30f
Cw_kp   kp     vss    6f
Cw_kn   kn     vss    6f
Cw_vck  vck    vss    3f

.ends div2_quad
