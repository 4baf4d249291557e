* ============================================================================
* retime_flop.sp    CML flop with a 1.2 V CMOS data input
* ============================================================================

.subckt retime_flop d ck_p ck_n q_p q_n ib vdd vss
*.PININFO d:I ck_p:I ck_n:I q_p:O q_n:O ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; two 2.5 um fingers, 25 uA each

* ----------------------------------------------------------------------------
* CMOS input to a top-level CML pair
* ----------------------------------------------------------------------------

* d switches 50 uA through the 6 kohm load, and a fixed current through the
* threshold load sets the level between, with at least 0.1 V of margin to
* either state. A fast d edge through the switch's gate-drain capacitance
* lifted in 0.35 V above vdd, so the switch is small and its gate is fed
* through a resistor.
XRgate  d      gate   vss    rppd w=0.5u l=38u                      ; 20 kohm, slows the gate edge
XMsw    in     gate   sw     vss  sg13_hv_nmos w=6u l=0.45u         ; 0.35 V left for the tail at d = 1.14 V
XMtin   sw     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XRin    vdd    in     vss    rppd w=1u l=23u                        ; 6 kohm
XMthr   thr    ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; 50 uA
XRthr   vdd    thr    vss    rppd w=1u l=9.5u                       ; 2.5 kohm, the mirror runs high at this drain voltage

* ----------------------------------------------------------------------------
* Master, transparent while ck is low
* ----------------------------------------------------------------------------

XMtm    tm     ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XQcm    dm     ck_n   tm     vss  npn13G2 Nx=1
XQhm    hm     ck_p   tm     vss  npn13G2 Nx=1
XQdm1   mq_n   thr    dm     vss  npn13G2 Nx=1
XQdm2   mq_p   in     dm     vss  npn13G2 Nx=1
XQhm1   mq_n   mq_p   hm     vss  npn13G2 Nx=1                      ; hold pair
XQhm2   mq_p   mq_n   hm     vss  npn13G2 Nx=1
XRm1    vdd    mq_p   vss    rppd w=1u l=11.5u                      ; 3 kohm, 0.3 V swing
XRm2    vdd    mq_n   vss    rppd w=1u l=11.5u

* ----------------------------------------------------------------------------
* Slave, transparent while ck is high
* ----------------------------------------------------------------------------

XMts    ts     ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4
XQcs    ds     ck_p   ts     vss  npn13G2 Nx=1
XQhs    hs     ck_n   ts     vss  npn13G2 Nx=1
XQds1   q_n    mq_p   ds     vss  npn13G2 Nx=1
XQds2   q_p    mq_n   ds     vss  npn13G2 Nx=1
XQhs1   q_n    q_p    hs     vss  npn13G2 Nx=1                      ; hold pair
XQhs2   q_p    q_n    hs     vss  npn13G2 Nx=1
XRs1    vdd    q_p    vss    rppd w=1u l=11.5u
XRs2    vdd    q_n    vss    rppd w=1u l=11.5u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_in   in     vss    3f
Cw_thr  thr    vss    3f
Cw_sw   sw     vss    2f
Cw_gate gate   vss    2f
Cw_mq_p mq_p   vss    3f
Cw_mq_n mq_n   vss    3f
Cw_ib   ib     vss    5f

.ends retime_flop
