* ============================================================================
* bias_track.sp    supply-tracking tail and pump current mirror
* ============================================================================

.subckt bias_track en ib_in it_vco it_amp it_div2 it_d23a it_d23b it_d23c it_d23d it_rta it_rtb it_rtc it_rtd it_c2c it_cp it_mon it_buf it_sel it_smp it_win vdd vss
*.PININFO en:I ib_in:I it_vco:O it_amp:O it_div2:O it_d23a:O it_d23b:O it_d23c:O it_d23d:O it_rta:O it_rtb:O it_rtc:O it_rtd:O it_c2c:O it_cp:O it_mon:O it_buf:O it_sel:O it_smp:O it_win:O vdd:B vss:B

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Xinvp  en_b  en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   ; logic only
Xinvn  en_b  en    vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1   ; logic only

* ----------------------------------------------------------------------------
* Reference input from bias_beta
* ----------------------------------------------------------------------------
Xnin   ib_in ib_in vss   vss  sg13_hv_nmos w=8u    l=2u   ng=2   ; 20 uA diode, pin near 1 V
Xntail ot    ib_in vss   vss  sg13_hv_nmos w=4u    l=2u   ng=1   ; 10 uA amplifier tail, sets the start-up slew
Xnkeep vcasc ib_in vss   vss  sg13_hv_nmos w=2u    l=2u   ng=1   ; 5 uA keeps vcasc pulled down at start-up

* ----------------------------------------------------------------------------
* Supply divider, k = 0.6
* ----------------------------------------------------------------------------
* Ten equal units, four above and six below vref, so k is set by matching only
Xra1   vdd   ra1   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xra2   ra1   ra2   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xra3   ra2   ra3   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xra4   ra3   vref  vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb1   vref  rb1   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb2   rb1   rb2   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb3   rb2   rb3   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb4   rb3   rb4   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb5   rb4   rb5   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit
Xrb6   rb5   vss   vss        rppd         w=1u    l=116u b=0    ; 30 kohm unit

* ----------------------------------------------------------------------------
* Servo amplifier
* ----------------------------------------------------------------------------
* Loads run at the mirror's current density, so the balanced output sits at
* the level pg needs and the systematic offset stays small.
Xa1    od    vr    ot    vss  sg13_hv_nmos w=2.4u  l=2.4u ng=1   ; feedback input, Vov near 0.25 V
Xa2    pg    vref  ot    vss  sg13_hv_nmos w=2.4u  l=2.4u ng=1   ; reference input
Xl1    od    od    vdd   vdd  sg13_hv_pmos w=7.2u  l=2u   ng=1   ; mirror load diode
Xl2    pg    od    vdd   vdd  sg13_hv_pmos w=7.2u  l=2u   ng=1   ; mirror load output
* Gate capacitance of 20 mirror devices plus this MIM is the dominant pole.
Xcomp  vdd   pg    cap_cmim w=26u l=26u                          ; 1 pF, pg referred to vdd

* ----------------------------------------------------------------------------
* Master leg into R_track, I = k vdd / R_track
* ----------------------------------------------------------------------------
Xpm    sm    pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4   ; unit mirror device, 50 uA
Xcm    vr    vcasc sm    vdd  sg13_hv_pmos w=48u   l=1u   ng=8   ; unit cascode
Xrt    vr    vss   vss        rppd         w=1u    l=116u b=0    ; R_track, one divider unit

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Xpcb runs at five times the mirror's current density, which leaves about
* 0.35 V across each lower mirror device.
Xpc    sc    pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4   ; unit mirror device
Xcs    ncd   vcasc sc    vdd  sg13_hv_pmos w=48u   l=1u   ng=8   ; unit cascode
Xncd   ncd   ncd   vss   vss  sg13_hv_nmos w=8u    l=2u   ng=2   ; 50 uA diode
Xnc2   vcasc ncd   vss   vss  sg13_hv_nmos w=8u    l=2u   ng=2   ; 1:1 sink from Xpcb
Xpcb   vcasc vcasc vdd   vdd  sg13_hv_pmos w=7.2u  l=1u   ng=1   ; W/L of the unit over 5

* ----------------------------------------------------------------------------
* Disable switch
* ----------------------------------------------------------------------------
Xpen   pg    en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   ; mirror gates to vdd

* ----------------------------------------------------------------------------
* Outputs, 50 uA each
* ----------------------------------------------------------------------------
* One unit mirror device and one unit cascode per output
Xp_vco   s_vco   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_vco   it_vco  vcasc s_vco   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_amp   s_amp   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_amp   it_amp  vcasc s_amp   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_div2  s_div2  pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_div2  it_div2 vcasc s_div2  vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_d23a  s_d23a  pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_d23a  it_d23a vcasc s_d23a  vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_d23b  s_d23b  pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_d23b  it_d23b vcasc s_d23b  vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_d23c  s_d23c  pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_d23c  it_d23c vcasc s_d23c  vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_d23d  s_d23d  pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_d23d  it_d23d vcasc s_d23d  vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_rta   s_rta   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_rta   it_rta  vcasc s_rta   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_rtb   s_rtb   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_rtb   it_rtb  vcasc s_rtb   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_rtc   s_rtc   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_rtc   it_rtc  vcasc s_rtc   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_rtd   s_rtd   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_rtd   it_rtd  vcasc s_rtd   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_c2c   s_c2c   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_c2c   it_c2c  vcasc s_c2c   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_cp    s_cp    pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_cp    it_cp   vcasc s_cp    vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_mon   s_mon   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_mon   it_mon  vcasc s_mon   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_buf   s_buf   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_buf   it_buf  vcasc s_buf   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_sel   s_sel   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_sel   it_sel  vcasc s_sel   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_smp   s_smp   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_smp   it_smp  vcasc s_smp   vdd  sg13_hv_pmos w=48u   l=1u   ng=8
Xp_win   s_win   pg    vdd   vdd  sg13_hv_pmos w=36u   l=1u   ng=4
Xc_win   it_win  vcasc s_win   vdd  sg13_hv_pmos w=48u   l=1u   ng=8

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pg    pg    vss  25f
Cw_vcasc vcasc vss  25f
Cw_vr    vr    vss  5f
Cw_vref  vref  vss  5f
Cw_od    od    vss  3f
Cw_ot    ot    vss  3f
Cw_sm    sm    vss  3f
Cw_sc    sc    vss  3f
Cw_ncd   ncd   vss  3f
Cw_ib_in ib_in vss  5f
Cw_en_b  en_b  vss  3f
Cw_s_vco   s_vco   vss  3f
Cw_s_amp   s_amp   vss  3f
Cw_s_div2  s_div2  vss  3f
Cw_s_d23a  s_d23a  vss  3f
Cw_s_d23b  s_d23b  vss  3f
Cw_s_d23c  s_d23c  vss  3f
Cw_s_d23d  s_d23d  vss  3f
Cw_s_rta   s_rta   vss  3f
Cw_s_rtb   s_rtb   vss  3f
Cw_s_rtc   s_rtc   vss  3f
Cw_s_rtd   s_rtd   vss  3f
Cw_s_c2c   s_c2c   vss  3f
Cw_s_cp    s_cp    vss  3f
Cw_s_mon   s_mon   vss  3f
Cw_s_buf   s_buf   vss  3f
Cw_s_sel   s_sel   vss  3f
Cw_s_smp   s_smp   vss  3f
Cw_s_win   s_win   vss  3f

.ends bias_track
