* ============================================================================
* amp_detect.sp    tank peak detector and comparator
* ============================================================================

.subckt amp_detect tank_p tank_n amp_ok ib vdd vddl vss
*.PININFO tank_p:I tank_n:I amp_ok:O ib:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XMref   ib      ib      vss     vss     sg13_hv_nmos w=20u l=1u ng=2    ; mirror unit, 50 uA
XMpk    low     ib      vss     vss     sg13_hv_nmos w=10u l=1u         ; 25 uA detector sink
XMrs    ref     ib      vss     vss     sg13_hv_nmos w=10u l=1u         ; 25 uA replica sink
XMtail  tail    ib      vss     vss     sg13_hv_nmos w=20u l=1u ng=2    ; 50 uA comparator tail

* ----------------------------------------------------------------------------
* Peak detector against a matched replica
* ----------------------------------------------------------------------------

* Detector and replica bases share one bias at 0.88 vdd, the detector through
* coupling capacitors, so forward V_BC stays near kA - 0.3 V. The rectified
* peak settles about 45 mV below the true peak, which adds to the threshold.
XRdtop  vdd     dbias   vss     rppd w=0.5u l=11.8u                     ; 6 kohm
XRdbot  dbias   vss     vss     rppd w=0.5u l=86u                       ; 44 kohm, 50 uA
XCdbias dbias   vss     cap_cmim w=18u l=18u                            ; 0.5 pF
XCdp    tank_p  dp      cap_cmim w=8u l=8u                              ; 96 fF, 15x the detector input
XCdn    tank_n  dn      cap_cmim w=8u l=8u
XRdp    dp      dbias   vss     rppd w=0.5u l=19.5u                     ; 10 kohm
XRdn    dn      dbias   vss     rppd w=0.5u l=19.5u
XRrb    rbase   dbias   vss     rppd w=0.5u l=19.5u                     ; matches the detector base path
XQdp    vdd     dp      peak    vss     npn13G2 Nx=1                    ; same density as the replica
XQdn    vdd     dn      peak    vss     npn13G2 Nx=1
XQrp    vdd     rbase   ref     vss     npn13G2 Nx=1
XQrn    vdd     rbase   ref     vss     npn13G2 Nx=1
XChold  peak    vss     cap_cmim w=26u l=26u                            ; 1 pF, 2.5 mV droop a cycle
XRth    peak    low     vss     rppd w=0.5u l=3.75u                     ; 2 kohm, 50 mV at 25 uA

* ----------------------------------------------------------------------------
* Comparator, high when low is above ref
* ----------------------------------------------------------------------------

XM1     d1      low     tail    vss     sg13_hv_nmos w=10u l=0.5u ng=2  ; input pair
XM2     cmp     ref     tail    vss     sg13_hv_nmos w=10u l=0.5u ng=2
XM3     d1      d1      vdd     vdd     sg13_hv_pmos w=4u l=0.5u        ; mirror load
XM4     cmp     d1      vdd     vdd     sg13_hv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Level shift to vddl and output buffer
* ----------------------------------------------------------------------------

XMi1p   cmp_b   cmp     vdd     vdd     sg13_hv_pmos w=1u l=0.45u       ; restores the comparator low level
XMi1n   cmp_b   cmp     vss     vss     sg13_hv_nmos w=1u l=0.45u
XMi2p   lvl     cmp_b   vddl    vddl    sg13_hv_pmos w=2u l=0.45u       ; 2.5 V input, 1.2 V output
XMi2n   lvl     cmp_b   vss     vss     sg13_hv_nmos w=1u l=0.45u
XMi3p   lvl_b   lvl     vddl    vddl    sg13_lv_pmos w=1u l=0.13u
XMi3n   lvl_b   lvl     vss     vss     sg13_lv_nmos w=0.5u l=0.13u
XMi4p   amp_ok  lvl_b   vddl    vddl    sg13_lv_pmos w=2u l=0.13u       ; drives the logic input
XMi4n   amp_ok  lvl_b   vss     vss     sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_tank_p   tank_p   vss   4f
Cw_tank_n   tank_n   vss   4f
Cw_peak     peak     vss   3f
Cw_dp       dp       vss   2f
Cw_dn       dn       vss   2f
Cw_rbase    rbase    vss   2f
Cw_dbias    dbias    vss   2f
Cw_low      low      vss   3f
Cw_ref      ref      vss   3f
Cw_tail     tail     vss   3f
Cw_d1       d1       vss   2f
Cw_cmp      cmp      vss   2f
Cw_cmp_b    cmp_b    vss   2f
Cw_lvl      lvl      vss   2f
Cw_lvl_b    lvl_b    vss   2f
Cw_amp_ok   amp_ok   vss   5f

.ends amp_detect
