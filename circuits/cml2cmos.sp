* ============================================================================
* cml2cmos.sp    MMD output to 1.2 V CMOS
* ============================================================================

.subckt cml2cmos in_p in_n out ib vdd vddl vss
*.PININFO in_p:I in_n:I out:O ib:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

XMref   ib     ib     vss    vss  sg13_hv_nmos w=5u l=0.5u ng=2     ; two 2.5 um fingers, 25 uA each

* ----------------------------------------------------------------------------
* Level shift to about 1.0 V
* ----------------------------------------------------------------------------

* The shift resistor carries the follower current and its capacitor passes
* the edges, so the gates see about 80% of the step at once.
XQfp    vdd    in_p   fol_p    vss  npn13G2 Nx=1                    ; 0.1 mA
XQfn    vdd    in_n   fol_n    vss  npn13G2 Nx=1
XRsp    fol_p  gp     vss    rppd w=1u l=21u                        ; 5.5 kohm, 0.55 V drop
XRsn    fol_n  gn     vss    rppd w=1u l=21u
XCsp    fol_p  gp     cap_cmim w=8u l=8u                            ; 96 fF
XCsn    fol_n  gn     cap_cmim w=8u l=8u
XMsp    gp     ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4    ; 0.1 mA
XMsn    gn     ib     vss    vss  sg13_hv_nmos w=10u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Comparator with a 1.2 V mirror load
* ----------------------------------------------------------------------------

XMtail  cs     ib     vss    vss  sg13_hv_nmos w=20u l=0.5u ng=8    ; 0.2 mA
XMin1   na     gp     cs     vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; small gate against the shift capacitor
XMin2   nb     gn     cs     vss  sg13_hv_nmos w=10u l=0.45u ng=2
XMld1   na     na     vddl   vddl sg13_lv_pmos w=4u l=0.13u
XMld2   nb     na     vddl   vddl sg13_lv_pmos w=4u l=0.13u

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

XMi1p   nc     nb     vddl   vddl sg13_lv_pmos w=2u l=0.13u
XMi1n   nc     nb     vss    vss  sg13_lv_nmos w=2u l=0.13u         ; strong pull-down trips early on the rising edge of nb
XMi2p   out    nc     vddl   vddl sg13_lv_pmos w=6u l=0.13u         ; 20 fF within 50 ps
XMi2n   out    nc     vss    vss  sg13_lv_nmos w=3u l=0.13u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_gp   gp     vss    3f
Cw_gn   gn     vss    3f
Cw_na   na     vss    2f
Cw_nb   nb     vss    2f
Cw_nc   nc     vss    2f
Cw_cs   cs     vss    2f

.ends cml2cmos
