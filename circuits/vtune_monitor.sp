* ============================================================================
* vtune_monitor.sp    window comparators on the tuning voltage
* ============================================================================

.subckt vtune_monitor vtune vtune_hi vtune_lo ib vdd vddl vss
*.PININFO vtune:I vtune_hi:O vtune_lo:O ib:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
Xib    ib     ib     vss    vss  sg13_hv_nmos w=50u   l=2u    ng=5   ; 50 uA diode, pin near 0.8 V
Xpbn   vpb    ib     vss    vss  sg13_hv_nmos w=5u    l=2u    ng=1   ; 5 uA into the PMOS bias
Xpbd   vpb    vpb    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; diode

* ----------------------------------------------------------------------------
* Threshold divider
* ----------------------------------------------------------------------------
* Taps at 0.32 and 0.68 of vdd give 0.8 V and vdd - 0.8 V at 2.5 V. Units
* of 20 kohm, eight above, nine between and eight below.
Xrt1   vdd    rt1    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt2   rt1    rt2    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt3   rt2    rt3    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt4   rt3    rt4    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt5   rt4    rt5    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt6   rt5    rt6    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt7   rt6    rt7    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrt8   rt7    thr_hi vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm1   thr_hi rm1    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm2   rm1    rm2    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm3   rm2    rm3    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm4   rm3    rm4    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm5   rm4    rm5    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm6   rm5    rm6    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm7   rm6    rm7    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm8   rm7    rm8    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrm9   rm8    thr_lo vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb1   thr_lo rb1    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb2   rb1    rb2    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb3   rb2    rb3    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb4   rb3    rb4    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb5   rb4    rb5    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb6   rb5    rb6    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb7   rb6    rb7    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
Xrb8   rb7    vss    vss    rppd  w=0.5u l=39.3u b=0                 ; 20 kohm unit
XCthh  thr_hi vss           cap_cmim  w=10u l=10u                     ; 0.15 pF filters supply noise on the tap
XCthl  thr_lo vss           cap_cmim  w=10u l=10u                     ; 0.15 pF filters supply noise on the tap

* ----------------------------------------------------------------------------
* High comparator, NMOS pair
* ----------------------------------------------------------------------------
* The cross-coupled loads are 1.5 times the diodes, and that excess sets
* the hysteresis.
Xht    h_t    ib     vss    vss  sg13_hv_nmos w=5u    l=2u    ng=1   ; 5 uA tail
Xh1    h_1    vtune  h_t    vss  sg13_hv_nmos w=10u   l=1u    ng=1   ; input pair
Xh2    h_2    thr_hi h_t    vss  sg13_hv_nmos w=10u   l=1u    ng=1
Xh3    h_1    h_1    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; diode loads
Xh4    h_2    h_2    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1
Xh5    h_1    h_2    vdd    vdd  sg13_hv_pmos w=7.5u  l=1u    ng=1   ; positive feedback
Xh6    h_2    h_1    vdd    vdd  sg13_hv_pmos w=7.5u  l=1u    ng=1
Xh7    h_out  h_1    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; output stage
Xh8    h_m    h_2    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1
Xh9    h_m    h_m    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1
Xh10   h_out  h_m    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Low comparator, PMOS pair
* ----------------------------------------------------------------------------
Xlt    l_t    vpb    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; 5 uA tail
Xl1    l_1    vtune  l_t    vdd  sg13_hv_pmos w=20u   l=1u    ng=2   ; input pair
Xl2    l_2    thr_lo l_t    vdd  sg13_hv_pmos w=20u   l=1u    ng=2
Xl3    l_1    l_1    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1   ; diode loads
Xl4    l_2    l_2    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1
Xl5    l_1    l_2    vss    vss  sg13_hv_nmos w=3u    l=1u    ng=1   ; positive feedback
Xl6    l_2    l_1    vss    vss  sg13_hv_nmos w=3u    l=1u    ng=1
Xl7    l_out  l_2    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1   ; output stage
Xl8    l_m    l_1    vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1
Xl9    l_m    l_m    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1
Xl10   l_out  l_m    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Level shift down to vddl
* ----------------------------------------------------------------------------
* Thick-oxide inverters on vddl take the 2.5 V comparator outputs, so no
* thin gate sees more than 1.26 V.
Xhsp   hi_n   h_out  vddl   vddl sg13_hv_pmos w=4u    l=0.45u ng=1   ; 2.5 V gate input
Xhsn   hi_n   h_out  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xhop   vtune_hi hi_n vddl   vddl sg13_lv_pmos w=2u    l=0.13u ng=1   ; output driver
Xhon   vtune_hi hi_n vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1
Xlsp   lo_n   l_out  vddl   vddl sg13_hv_pmos w=4u    l=0.45u ng=1   ; 2.5 V gate input
Xlsn   lo_n   l_out  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xlop   vtune_lo lo_n vddl   vddl sg13_lv_pmos w=2u    l=0.13u ng=1   ; output driver
Xlon   vtune_lo lo_n vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_vtune vtune  vss  10f
Cw_h1    h_1    vss  2f
Cw_h2    h_2    vss  2f
Cw_hm    h_m    vss  2f
Cw_hout  h_out  vss  3f
Cw_l1    l_1    vss  2f
Cw_l2    l_2    vss  2f
Cw_lm    l_m    vss  2f
Cw_lout  l_out  vss  3f
Cw_hin   hi_n   vss  2f
Cw_lin   lo_n   vss  2f
Cw_vpb   vpb    vss  2f

.ends vtune_monitor
