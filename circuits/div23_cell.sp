* ============================================================================
* div23_cell.sp    CML 2/3 cell with reset, scalable current
* ============================================================================
*
* Pins (in order)
*   ck_p ck_n          clock, follower level (DC near vdd-0.85 V)
*   o_p o_n            output to the next cell's clock, follower level
*   modin_p modin_n    modulus control from the next cell, top level (DC near vdd)
*   modout_p modout_n  modulus control to the previous cell, top level
*   p_p p_n            modulus bit, top level
*   rst                2.5 V CMOS, active high
*   ib vdd vss         50 uA bias sink and supplies
*
* Only modin_n and p_n are sensed. The single-ended gates compare them with
* vref, so modin_p and p_p have no load. The last cell takes modin as true by
* holding modin_n at any follower-level net.
*
* Parameter ratio scales every tail and follower current from the 2.0 mA of
* the first cell, and every load keeps a 0.26 V swing, low enough to hold
* forward V_BC under 0.4 V through the edges.

.subckt div23_cell ck_p ck_n o_p o_n modin_p modin_n modout_p modout_n p_p p_n
+ rst ib vdd vss ratio=1
*.PININFO ck_p:I ck_n:I o_p:O o_n:O modin_p:I modin_n:I modout_p:O modout_n:O p_p:I p_n:I rst:I ib:I vdd:B vss:B

* Mirror fingers are 2.5 um wide everywhere (25 uA each) and come in pairs
* like the reference, so the counts are rounded and the loads follow them.
.param tail_fingers={2*floor(6.4*ratio+0.5)}
.param follower_fingers={2*floor(4.8*ratio+0.5)}
.param vref_fingers={2*max(1, floor(1.6*ratio+0.5))}
.param load_length={40e-6/tail_fingers - 0.13e-6}
.param vref_length={20e-6/vref_fingers - 0.13e-6}

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2             ; two 2.5 um fingers, 25 uA each

* The reset bases discharge into ib at release. Without this capacitor the
* tails ran about a third high for a nanosecond after release, and forward
* V_BC reached 0.42 V at the fast corner.
XCib    ib     vss    cap_cmim w=26u l=26u                                   ; 1 pF against the reset charge

* ----------------------------------------------------------------------------
* Reset drive
* ----------------------------------------------------------------------------

* The reset bases idle at the ib voltage rather than at 0 V, which would put
* up to 1.1 V of reverse V_BE on them at the slow corner. Asserted, they sit
* at vref, 0.5 V above the clock, and keep V_BC near 0.2 V.
XMri1p  rst_b  rst    vdd    vdd  sg13_hv_pmos w=0.5u l=2u                     ; slow rise, little kick through the next stage
XMri1n  rst_b  rst    vss    vss  sg13_hv_nmos w=0.5u l=0.45u
XMrbp   rst_base rst_b vref  vdd  sg13_hv_pmos w=0.5u l=0.45u
XMrbn   rst_base rst_b ib    vss  sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Gate threshold, half the swing below vdd
* ----------------------------------------------------------------------------

XMvr    vref   ib     vss    vss  sg13_hv_nmos w={2.5e-6*vref_fingers} l=0.5u ng={vref_fingers} ; a quarter of the tail current
XRvr    vdd    vref   vss    rppd w=1u l={vref_length}                      ; half the swing below vdd

* ----------------------------------------------------------------------------
* Prescaler master, n = not (o or s), transparent while ck is low
* ----------------------------------------------------------------------------

XMtpm   tpm    ib     vss    vss  sg13_hv_nmos w={2.5e-6*tail_fingers} l=0.5u ng={tail_fingers} ; 0.33, 0.15 and 0.1 mA at ratio 1, 0.5 and 0.3
XQcpm   dpm    ck_n   tpm    vss  npn13G2 Nx=1
XQhpm   hpm    ck_p   tpm    vss  npn13G2 Nx=1
XQpm1   n_p    oq_p   dpm    vss  npn13G2 Nx=1                              ; literal o
XQpm2   n_p    s_p    dpm    vss  npn13G2 Nx=1                              ; literal s
XQpm3   n_n    vref   dpm    vss  npn13G2 Nx=1
XQpm4   n_p    n_n    hpm    vss  npn13G2 Nx=1                              ; hold pair
XQpm5   n_n    n_p    hpm    vss  npn13G2 Nx=1
XRpm1   vdd    n_p    vss    rppd w=1u l={load_length}                      ; 0.26 V swing
XRpm2   vdd    n_n    vss    rppd w=1u l={load_length}

* ----------------------------------------------------------------------------
* Prescaler slave, o = n, transparent while ck is high
* ----------------------------------------------------------------------------

XMtps   tps    ib     vss    vss  sg13_hv_nmos w={2.5e-6*tail_fingers} l=0.5u ng={tail_fingers}
XQcps   dps    ck_p   tps    vss  npn13G2 Nx=1
XQhps   hps    ck_n   tps    vss  npn13G2 Nx=1
XQps1   oq_n   n_p    dps    vss  npn13G2 Nx=1
XQps2   oq_p   n_n    dps    vss  npn13G2 Nx=1
XQps3   oq_n   oq_p   hps    vss  npn13G2 Nx=1                              ; hold pair
XQps4   oq_p   oq_n   hps    vss  npn13G2 Nx=1
XQpsr   oq_p   rst_base tps    vss  npn13G2 Nx=1                            ; reset steers the tail, o low
XRps1   vdd    oq_p   vss    rppd w=1u l={load_length}
XRps2   vdd    oq_n   vss    rppd w=1u l={load_length}

* ----------------------------------------------------------------------------
* End-of-cycle master, m = modin and o, transparent while ck is low
* ----------------------------------------------------------------------------

XMtem   tem    ib     vss    vss  sg13_hv_nmos w={2.5e-6*tail_fingers} l=0.5u ng={tail_fingers}
XQcem   dem    ck_n   tem    vss  npn13G2 Nx=1
XQhem   hem    ck_p   tem    vss  npn13G2 Nx=1
XQem1   modout_p modin_n dem vss  npn13G2 Nx=1                              ; literal not modin
XQem2   modout_p oq_n   dem  vss  npn13G2 Nx=1                              ; literal not o
XQem3   modout_n vref   dem  vss  npn13G2 Nx=1
XQem4   modout_p modout_n hem vss npn13G2 Nx=1                              ; hold pair
XQem5   modout_n modout_p hem vss npn13G2 Nx=1
XRem1   vdd    modout_p vss  rppd w=1u l={load_length}
XRem2   vdd    modout_n vss  rppd w=1u l={load_length}

* ----------------------------------------------------------------------------
* End-of-cycle slave, s = m and p, transparent while ck is high
* ----------------------------------------------------------------------------

XMtss   tss    ib     vss    vss  sg13_hv_nmos w={2.5e-6*tail_fingers} l=0.5u ng={tail_fingers}
XQcss   dss    ck_p   tss    vss  npn13G2 Nx=1
XQhss   hss    ck_n   tss    vss  npn13G2 Nx=1
XQss1   s_p    modout_n dss  vss  npn13G2 Nx=1                              ; literal not m
XQss2   s_p    p_n    dss    vss  npn13G2 Nx=1                              ; literal not p
XQss3   s_n    vref   dss    vss  npn13G2 Nx=1
XQss4   s_p    s_n    hss    vss  npn13G2 Nx=1                              ; hold pair
XQss5   s_n    s_p    hss    vss  npn13G2 Nx=1
XQssr   s_p    rst_base tss    vss  npn13G2 Nx=1                            ; reset steers the tail, s low
XRss1   vdd    s_p    vss    rppd w=1u l={load_length}
XRss2   vdd    s_n    vss    rppd w=1u l={load_length}

* ----------------------------------------------------------------------------
* Output followers to the next cell's clock level
* ----------------------------------------------------------------------------

XQfo1   vdd    oq_p   o_p    vss  npn13G2 Nx=1                              ; 0.25, 0.13 and 0.08 mA
XQfo2   vdd    oq_n   o_n    vss  npn13G2 Nx=1
XMfo1   o_p    ib     vss    vss  sg13_hv_nmos w={2.5e-6*follower_fingers} l=0.5u ng={follower_fingers}
XMfo2   o_n    ib     vss    vss  sg13_hv_nmos w={2.5e-6*follower_fingers} l=0.5u ng={follower_fingers}

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_n_p  n_p    vss    3f
Cw_n_n  n_n    vss    3f
Cw_oq_p oq_p   vss    4f
Cw_oq_n oq_n   vss    4f
Cw_mo_p modout_p vss  3f
Cw_mo_n modout_n vss  4f
Cw_s_p  s_p    vss    3f
Cw_s_n  s_n    vss    2f
Cw_vref vref   vss    4f
Cw_rst  rst_base vss  4f
Cw_ib   ib     vss    8f

.ends div23_cell
