* ============================================================================
* pfd.sp    tri-state phase-frequency detector, delayed reset
* ============================================================================

.subckt pfd ref div en up dn vddl vss
*.PININFO ref:I div:I en:I up:O dn:O vddl:B vss:B

* ----------------------------------------------------------------------------
* Detector flops
* ----------------------------------------------------------------------------
Xtie   d_hi                          vddl vss  sg13g2_tiehi
Xffu   q_up   q_up_n  ref  d_hi rst_b  vddl vss  sg13g2_dfrbp_1
Xffd   q_dn   q_dn_n  div  d_hi rst_b  vddl vss  sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* The reset must outlast the drive's on-delay and the pump turn-on, which
* are thick-oxide and follow the corners less than thin-oxide gates do, so
* the delay beyond the gates themselves is an RC stage of rppd and cmim.
Xboth  both_n  q_up  q_dn            vddl vss  sg13g2_nand2_1
Xrcin  rc_in   both_n                vddl vss  sg13g2_inv_1
XRrc   rc_in   rc_mid  vss  rppd  w=0.5u l=8.65u b=0                      ; 4.5 kohm, set by the fast corner
XCrc   rc_mid  vss           cap_cmim  w=6.2u l=6.2u                      ; 58 fF, with XRrc about 0.25 ns to half swing
Xrcout both_d2 rc_mid                vddl vss  sg13g2_inv_1
Xgate  rst_b   both_d2 en            vddl vss  sg13g2_and2_1

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
Xbup   up     q_up                   vddl vss  sg13g2_buf_2
Xbdn   dn     q_dn                   vddl vss  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_qup   q_up    vss  2f
Cw_qdn   q_dn    vss  2f
Cw_both  both_n  vss  1f
Cw_rcin  rc_in   vss  1f
Cw_rcmid rc_mid  vss  1f
Cw_dly2  both_d2 vss  1f
Cw_rst   rst_b   vss  3f
Cw_up    up      vss  5f
Cw_dn    dn      vss  5f

.ends pfd
