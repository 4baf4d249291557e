* ============================================================================
* charge_pump.sp    replica-biased current-steering charge pump
* ============================================================================

.subckt charge_pump up up_b dn dn_b en boost out ib vdd vss
*.PININFO up:I up_b:I dn:I dn_b:I en:I boost:I out:O ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Enable and boost logic
* ----------------------------------------------------------------------------
Xenp   en_b   en     vdd    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1   ; static logic
Xenn   en_b   en     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xbnp1  bst_n  boost  vdd    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1   ; nand of boost and en
Xbnp2  bst_n  en     vdd    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1
Xbnn1  bst_n  boost  bst_s  vss  sg13_hv_nmos w=2u    l=0.45u ng=1
Xbnn2  bst_s  en     vss    vss  sg13_hv_nmos w=2u    l=0.45u ng=1
Xbip   bst    bst_n  vdd    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1   ; static logic
Xbin   bst    bst_n  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
Xib    ib     ib     vss    vss  sg13_hv_nmos w=50u   l=2u    ng=5   ; 50 uA diode, pin near 0.8 V
Xvbn   vbn    en     ib     vss  sg13_hv_nmos w=4u    l=0.45u ng=1   ; pass switch, carries no DC
Xvbnof vbn    en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; clamps every mirror off
XCvbn  vbn    vss           cap_cmim     w=81.6u l=81.6u                ; 10 pF holds vbn against switch kicks

* PMOS bias for the amplifier tails
Xpbn   vpb    vbn    vss    vss  sg13_hv_nmos w=5u    l=2u    ng=1   ; 5 uA
Xpbd   vpb    vpb    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; diode
Xpbof  vpb    en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; off when en low

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* The long diodes put each gate a cascode's gate voltage plus about 0.4 V
* from its rail, so each source keeps just over its saturation voltage.
Xcnp   vcn    vpb    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; 5 uA
Xcnd   vcn    vcn    vss    vss  sg13_hv_nmos w=1u    l=4.5u  ng=1   ; near 1.3 V, pd_src near 0.4 V
XCvcn  vcn    vss           cap_cmim     w=25.8u l=25.8u                ; 1 pF against the cascode's source steps
Xcpn   vcp    vbn    vss    vss  sg13_hv_nmos w=5u    l=2u    ng=1   ; 5 uA
Xcpd   vcp    vcp    vdd    vdd  sg13_hv_pmos w=1u    l=2u    ng=1   ; near 1.0 V, pu_src near vdd - 0.4 V
XCvcp  vdd    vcp           cap_cmim     w=25.8u l=25.8u                ; 1 pF against the cascode's source steps

* ----------------------------------------------------------------------------
* Down current sources
* ----------------------------------------------------------------------------
Xdn1   pd_src vbn    vss    vss  sg13_hv_nmos w=440u  l=2u    ng=44  ; 0.44 mA, 8.8 x the diode
Xdn3   pd_x   vbn_x  vss    vss  sg13_hv_nmos w=1320u l=2u    ng=132 ; 1.32 mA more in boost
Xdc    pd     vcn    pd_src vss  sg13_hv_nmos w=64u   l=0.45u ng=8   ; cascode, hides the source drains from pd
* The boost sources hang on pd_src only in boost, so their drains do not
* load it otherwise.
Xdnx   pd_src bst    pd_x   vss  sg13_hv_nmos w=64u   l=0.45u ng=4   ; about 0.15 V at 1.32 mA
Xdnxc  pd_x   bst_n  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; holds pd_x when boost is off

* ----------------------------------------------------------------------------
* Up current sources
* ----------------------------------------------------------------------------
Xup1   pu_src vbp    vdd    vdd  sg13_hv_pmos w=320u  l=0.5u  ng=32  ; 0.44 mA, 8 x the servo diode
Xup3   pu_x   vbp_x  vdd    vdd  sg13_hv_pmos w=960u  l=0.5u  ng=96  ; 1.32 mA more in boost
Xuc    pu     vcp    pu_src vdd  sg13_hv_pmos w=128u  l=0.45u ng=16  ; cascode, 0.38 V to saturate at 0.44 mA
Xupx   pu_src bst_n  pu_x   vdd  sg13_hv_pmos w=128u  l=0.45u ng=8   ; about 0.15 V at 1.32 mA
Xupxc  pu_x   bst    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; holds pu_x when boost is off
Xvbpof vbp    en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; off when en low

* ----------------------------------------------------------------------------
* Boost gate switches
* ----------------------------------------------------------------------------
Xbpn   vbp_x  bst    vbp    vss  sg13_hv_nmos w=2u    l=0.45u ng=1   ; static gate connection
Xbpp   vbp_x  bst_n  vbp    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1
Xbpof  vbp_x  bst    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; extra sources off
Xbnn   vbn_x  bst    vbn    vss  sg13_hv_nmos w=2u    l=0.45u ng=1   ; static gate connection
Xbnp   vbn_x  bst_n  vbn    vdd  sg13_hv_pmos w=2u    l=0.45u ng=1
Xbnof  vbn_x  bst_n  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; extra sources off

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* PMOS on the up side and NMOS on the down side. Where a switch loses its
* overdrive at one end of the range it runs as a cascode, and the source
* below it has the headroom to spare there.
Xuo    out    up_b   pu     vdd  sg13_hv_pmos w=32u   l=0.45u ng=4   ; under 0.2 V at 0.44 mA and vdd - 0.5 V
Xui    idle   up     pu     vdd  sg13_hv_pmos w=24u   l=0.45u ng=4   ; 24 um puts the detector zero about 5 ps earlier
Xdo    out    dn     pd     vss  sg13_hv_nmos w=16u   l=0.45u ng=2   ; under 0.2 V at 0.44 mA and 0.5 V
Xdi    idle   dn_b   pd     vss  sg13_hv_nmos w=16u   l=0.45u ng=2   ; idle side, same size

* Each idle switch takes the other output of its own shifter. The two
* outputs cross within a few ps on both edges, so the current changes sides
* where the gates cross and pu and pd hold their level. Through a local
* inverter the idle switch closed only after its output switch had opened,
* and the charge that pu and pd gave up in that gap moved with the output.

* Every shifter output sees the same gates: 32 um PMOS, 16 um NMOS and a
* 12/4 um inverter's gates, so both shifters and both of their outputs
* switch alike.
Xubl   vss    up_b   vss    vss  sg13_hv_nmos w=16u   l=0.45u ng=2   ; gate load only
Xubip  vdd    up_b   vdd    vdd  sg13_hv_pmos w=12u   l=0.45u ng=2   ; gate load only
Xubin  vss    up_b   vss    vss  sg13_hv_nmos w=4u    l=0.45u ng=1   ; gate load only
Xupl   vdd    up     vdd    vdd  sg13_hv_pmos w=8u    l=0.45u ng=1   ; gate load only, with Xui 32 um
Xupn   vss    up     vss    vss  sg13_hv_nmos w=16u   l=0.45u ng=2   ; gate load only
Xupip  vdd    up     vdd    vdd  sg13_hv_pmos w=12u   l=0.45u ng=2   ; gate load only
Xupin  vss    up     vss    vss  sg13_hv_nmos w=4u    l=0.45u ng=1   ; gate load only
Xdnl   vdd    dn     vdd    vdd  sg13_hv_pmos w=32u   l=0.45u ng=4   ; gate load only
Xdnip  vdd    dn     vdd    vdd  sg13_hv_pmos w=12u   l=0.45u ng=2   ; gate load only
Xdnin  vss    dn     vss    vss  sg13_hv_nmos w=4u    l=0.45u ng=1   ; gate load only
Xdbp   vdd    dn_b   vdd    vdd  sg13_hv_pmos w=32u   l=0.45u ng=4   ; gate load only
Xdbip  vdd    dn_b   vdd    vdd  sg13_hv_pmos w=12u   l=0.45u ng=2   ; gate load only
Xdbin  vss    dn_b   vss    vss  sg13_hv_nmos w=4u    l=0.45u ng=1   ; gate load only

* ----------------------------------------------------------------------------
* Replica branch
* ----------------------------------------------------------------------------
Xrup   rpu_s  vbp    vdd    vdd  sg13_hv_pmos w=40u   l=0.5u  ng=4   ; eighth of the up source
Xruc   rpu    vcp    rpu_s  vdd  sg13_hv_pmos w=16u   l=0.45u ng=2   ; eighth of the cascode
Xrus   rep    en_b   rpu    vdd  sg13_hv_pmos w=4u    l=0.45u ng=1   ; eighth of a closed switch
Xrds   rep    en     rpd    vss  sg13_hv_nmos w=2u    l=0.45u ng=1   ; eighth of a closed switch
Xrdc   rpd    vcn    rpd_s  vss  sg13_hv_nmos w=8u    l=0.45u ng=1   ; eighth of the cascode
Xrdn   rpd_s  vbn    vss    vss  sg13_hv_nmos w=55u   l=2u    ng=11  ; eighth of the down source
* The replica's mismatch current is what moves rep, and the main sources
* carry eight times it, so rep carries little more than its devices.
XCrep  rep    vss           cap_cmim     w=18.3u l=18.3u                ; 0.5 pF, settles without ringing with 1 pF on vbp

* The servo follows the output through a 1 us low-pass. A faster servo
* moved vbp with every kick of the modulator's pattern, and the charge of
* the next cycles with it. The cascodes make the slow servo enough.
XRflt  out    out_f  vss    rppd  w=0.5u l=980u b=0                   ; 500 kohm, gate load only
XCflt  out_f  vss           cap_cmim     w=36.5u l=36.5u                ; 2 pF

* ----------------------------------------------------------------------------
* Replica servo amplifier
* ----------------------------------------------------------------------------
* NMOS and PMOS pairs in parallel cover the output range. Each pair adds
* no current to the diode at balance, so the crossover leaves no offset.
Xsd    vbp    vbp    vdd    vdd  sg13_hv_pmos w=40u   l=0.5u  ng=4   ; eighth of the up source
XCvbp  vdd    vbp           cap_cmim     w=25.8u l=25.8u                ; 1 pF, the cascodes keep switch kicks off vbp
Xsfix  vbp    vbn    vss    vss  sg13_hv_nmos w=55u   l=2u    ng=11  ; 55 uA nominal diode current
Xsnt   sn_t   vbn    vss    vss  sg13_hv_nmos w=5u    l=2u    ng=1   ; 5 uA tail sets the servo bandwidth and range
Xsn1   sn_1   rep    sn_t   vss  sg13_hv_nmos w=10u   l=1u    ng=2   ; weak inversion pair
Xsn2   vbp    out_f  sn_t   vss  sg13_hv_nmos w=10u   l=1u    ng=2
Xsnm1  sn_1   sn_1   vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; mirror load
Xsnm2  vbp    sn_1   vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1
Xspt   sp_t   vpb    vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1   ; 5 uA tail sets the servo bandwidth and range
Xsp1   sp_1   rep    sp_t   vdd  sg13_hv_pmos w=20u   l=1u    ng=2   ; weak inversion pair
Xsp2   sp_2   out_f  sp_t   vdd  sg13_hv_pmos w=20u   l=1u    ng=2
Xspm1  sp_1   sp_1   vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1   ; folds sp_1 onto vbp
Xspm2  vbp    sp_1   vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1
Xspm3  sp_2   sp_2   vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1   ; folds sp_2 twice
Xspm4  sp_q   sp_2   vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1
Xspm5  sp_q   sp_q   vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1
Xspm6  vbp    sp_q   vdd    vdd  sg13_hv_pmos w=5u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Idle node buffer
* ----------------------------------------------------------------------------
Xbnt   bn_t   vbn    vss    vss  sg13_hv_nmos w=20u   l=2u    ng=2   ; 20 uA tail
Xbn1   bn_1   out    bn_t   vss  sg13_hv_nmos w=10u   l=1u    ng=2   ; unity-gain follower pair
Xbn2   idle   idle   bn_t   vss  sg13_hv_nmos w=10u   l=1u    ng=2
Xbnm1  bn_1   bn_1   vdd    vdd  sg13_hv_pmos w=10u   l=1u    ng=2   ; mirror load
Xbnm2  idle   bn_1   vdd    vdd  sg13_hv_pmos w=10u   l=1u    ng=2
Xbpt   bp_t   vpb    vdd    vdd  sg13_hv_pmos w=20u   l=1u    ng=4   ; 20 uA tail
Xbp1   bp_1   out    bp_t   vdd  sg13_hv_pmos w=20u   l=1u    ng=2   ; low-range follower pair
Xbp2   idle   idle   bp_t   vdd  sg13_hv_pmos w=20u   l=1u    ng=2
Xbpm1  bp_1   bp_1   vss    vss  sg13_hv_nmos w=5u    l=1u    ng=1   ; mirror load
Xbpm2  idle   bp_1   vss    vss  sg13_hv_nmos w=5u    l=1u    ng=1
XCidle idle   vss           cap_cmim     w=81.6u l=81.6u                ; 10 pF absorbs one-sided pulses

* ----------------------------------------------------------------------------
* Power-down keepers
* ----------------------------------------------------------------------------
* With en low every source, cascode and replica node is held by off devices
* alone, and the operating point then fails under a tight reltol. Each
* keeper puts its node on the rail of its source. They are off with en high,
* so standby, with only the steering switches open, does not see them.
Xkvcn  vcn    en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; cascodes off
Xkvcp  vcp    en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkpds  pd_src en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; source nodes on their rails
Xkpus  pu_src en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkrds  rpd_s  en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xkrus  rpu_s  en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkrd   rpd    en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; replica switch nodes
Xkru   rpu    en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkrep  rep    en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; servo input low, pairs off
Xkidle idle   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; idle, pu and pd high, down switch reverse biased
Xkpd   pd     en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; the idle switch passes pd only to a threshold below
Xksnt  sn_t   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; amplifier tails on the far rail, pairs off
Xkbnt  bn_t   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkspt  sp_t   en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xkbpt  bp_t   en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xksn1  sn_1   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   ; mirror gates on their rails
Xkspq  sp_q   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xkbn1  bn_1   en     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1
Xksp1  sp_1   en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xksp2  sp_2   en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xkbp1  bp_1   en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xkbst  bst_s  en_b   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   ; nand stack node

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pu    pu     vss  10f
Cw_pus   pu_src vss  30f
Cw_pds   pd_src vss  30f
Cw_vcp   vcp    vss  5f
Cw_vcn   vcn    vss  5f
Cw_rpus  rpu_s  vss  2f
Cw_rpds  rpd_s  vss  2f
Cw_pd    pd     vss  10f
Cw_pux   pu_x   vss  10f
Cw_pdx   pd_x   vss  10f
Cw_out   out    vss  20f
Cw_idle  idle   vss  20f
Cw_vbp   vbp    vss  20f
Cw_vbpx  vbp_x  vss  20f
Cw_vbn   vbn    vss  20f
Cw_vbnx  vbn_x  vss  20f
Cw_rep   rep    vss  5f
Cw_rpu   rpu    vss  5f
Cw_rpd   rpd    vss  5f
Cw_outf  out_f  vss  2f
Cw_vpb   vpb    vss  3f
Cw_sn1   sn_1   vss  2f
Cw_sp1   sp_1   vss  2f
Cw_sp2   sp_2   vss  2f
Cw_spq   sp_q   vss  2f
Cw_bn1   bn_1   vss  2f
Cw_bp1   bp_1   vss  2f

.ends charge_pump
