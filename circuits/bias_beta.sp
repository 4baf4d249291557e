* ============================================================================
* bias_beta.sp    beta-multiplier reference with start-up
* ============================================================================

.subckt bias_beta en ib_out vdd vss
*.PININFO en:I ib_out:O vdd:B vss:B

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Xinvp  en_b  en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   ; logic only
Xinvn  en_b  en    vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1   ; logic only

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Xm2 has four times the W/L of Xm1, so I = 0.5/(uCox (W/L)1 Rs^2), near 20 uA.
Xm1    ng    ng    vss   vss  sg13_hv_nmos w=8u    l=2u   ng=2   ; W/L 4, Vov near 0.25 V
Xm2    pg    ng    ns    vss  sg13_hv_nmos w=32u   l=2u   ng=8   ; K = 4 against M1
Xrs    ns    vss   vss        rppd         w=1u    l=26u  b=0    ; 6.7 kohm sets the current
Xm3    pg    pg    vdd   vdd  sg13_hv_pmos w=20u   l=2u   ng=4   ; mirror diode, Vov near 0.3 V
Xm4    ng    pg    vdd   vdd  sg13_hv_pmos w=20u   l=2u   ng=4   ; copy into M1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With the core off, ng is low and the weak pull-up lifts sx, so Xms draws
* current from pg into ng. Running, Xnk holds sx near vss and Xms is off.
Xpw    sx    en_b  vdd   vdd  sg13_hv_pmos w=0.5u  l=20u  ng=1   ; about 1 uA pull-up
Xnk    sx    ng    vss   vss  sg13_hv_nmos w=2u    l=1u   ng=1   ; sinks far more than Xpw when running
Xnx    sx    en_b  vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1   ; start-up held off when disabled
Xms    pg    sx    ng    vss  sg13_hv_nmos w=1u    l=1u   ng=1   ; kick from pg into ng

* ----------------------------------------------------------------------------
* Disable switches
* ----------------------------------------------------------------------------
Xpen   pg    en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   ; PMOS gates to vdd
Xnen   ng    en_b  vss   vss  sg13_hv_nmos w=1u    l=0.5u ng=1   ; NMOS gates to vss

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
Xm5    ib_out pg   vdd   vdd  sg13_hv_pmos w=20u   l=2u   ng=4   ; 1:1 with Xm3, 20 uA into bias_track

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ng   ng    vss  5f
Cw_pg   pg    vss  8f
Cw_ns   ns    vss  3f
Cw_sx   sx    vss  2f
Cw_en_b en_b  vss  3f

.ends bias_beta
