* ============================================================================
* vco_core.sp    cross-coupled HBT core, trimmed tail, follower taps
* ============================================================================

.subckt vco_core tank_p tank_n out_p out_n en trim2 trim1 trim0 ib vdd vss
*.PININFO tank_p:B tank_n:B out_p:O out_n:O en:I trim2:I trim1:I trim0:I ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Mirror reference
* ----------------------------------------------------------------------------

* The mirror gate stays biased through standby, and en opens only the common
* source of the tail, trim and follower legs. The gate carries about 2900 um
* of thick-oxide gate, which 50 uA would take over 200 ns to recharge.
XMref   ib      ib      ref_src vss     sg13_hv_nmos w=20u l=1u ng=2    ; mirror unit, 0.25 V overdrive at 50 uA
XMrep   ref_src vdd     vss     vss     sg13_hv_nmos w=17u l=0.45u ng=2 ; XMen scaled to the default trim's 117 units

* The legs' channels form when en rises and draw their charge from the gate.
* Cinj returns most of it from the en edge, so the tail starts near its
* current instead of waiting for 50 uA to refill the gate.
XCinj   en      ib      cap_cmim w=22u l=22u                        ; 0.73 pF, trimmed on the restart bench

* ----------------------------------------------------------------------------
* Tail, 3.5 mA plus 0.37, 0.75 and 1.5 mA trim steps
* ----------------------------------------------------------------------------

XMen    src     en      vss     vss     sg13_hv_nmos w=2000u l=0.45u ng=200 ; about 10 mV at the default trim
XMtail  emit    ib      src     vss     sg13_hv_nmos w=1320u l=1u ng=132 ; 66 units, 3.5 mA with the drain at 1.2 V
XMtrim0 t0      ib      src     vss     sg13_hv_nmos w=140u l=1u ng=14  ; 7 units
XMtrim1 t1      ib      src     vss     sg13_hv_nmos w=280u l=1u ng=28  ; 14 units
XMtrim2 t2      ib      src     vss     sg13_hv_nmos w=560u l=1u ng=56  ; 28 units
XMsw0   emit    trim0   t0      vss     sg13_hv_nmos w=40u l=0.45u ng=4 ; under 50 mV drop
XMsw1   emit    trim1   t1      vss     sg13_hv_nmos w=80u l=0.45u ng=8
XMsw2   emit    trim2   t2      vss     sg13_hv_nmos w=160u l=0.45u ng=16

* ----------------------------------------------------------------------------
* Cross-coupled pair, bases AC coupled from the opposite collector
* ----------------------------------------------------------------------------

XQp     tank_p  base_p  emit    vss     npn13G2 Nx=5                    ; peak current under 3 mA per emitter at the top trim code
XQn     tank_n  base_n  emit    vss     npn13G2 Nx=5
XCcp    tank_n  base_p  cap_cmim w=14u l=14u                            ; 294 fF, about 8x the base capacitance
XCcn    tank_p  base_n  cap_cmim w=14u l=14u
XRbp    base_p  bias    vss     rppd w=1u l=3.6u                        ; 1 kohm
XRbn    base_n  bias    vss     rppd w=1u l=3.6u

* Base bias at 0.81 vdd holds V_CE under BVceo over the cycle at the fast
* corner, where the swing and V_BE are largest.
XRtop   vdd     bias    vss     rppd w=0.5u l=9.1u                      ; 4.75 kohm
XRbot   bias    vss     vss     rppd w=0.5u l=38.9u                     ; 20.25 kohm
XCbias  bias    vss     cap_cmim w=36u l=36u                            ; 1.9 pF, AC ground for the bases

* ----------------------------------------------------------------------------
* Emitter-follower taps, 0.75 mA each
* ----------------------------------------------------------------------------

* The follower bases are AC coupled and held at 0.93 vdd, so forward V_BC
* stays below 0.4 V at the largest tank swing of the top band.
XCtp    tank_p  tap_p   cap_cmim w=12u l=12u                            ; 216 fF, 20x the follower input
XCtn    tank_n  tap_n   cap_cmim w=12u l=12u
XRtp    tap_p   tbias   vss     rppd w=0.5u l=7.7u                      ; 4 kohm, corner well below 1 GHz
XRtn    tap_n   tbias   vss     rppd w=0.5u l=7.7u
XRttop  vdd     tbias   vss     rppd w=1u l=6.5u                        ; 1.75 kohm
XRtbot  tbias   vss     vss     rppd w=0.5u l=45u                       ; 23.3 kohm
XCtbias tbias   vss     cap_cmim w=26u l=26u                            ; 1 pF, AC ground for the tap bases
XQfp    vdd     tap_p   out_p   vss     npn13G2 Nx=1                    ; 0.75 mA in one emitter unit
XQfn    vdd     tap_n   out_n   vss     npn13G2 Nx=1
XMfp    out_p   ib      src     vss     sg13_hv_nmos w=300u l=1u ng=30  ; 15 units
XMfn    out_n   ib      src     vss     sg13_hv_nmos w=300u l=1u ng=30

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_tank_p   tank_p   vss   6f
Cw_tank_n   tank_n   vss   6f
Cw_base_p   base_p   vss   4f
Cw_base_n   base_n   vss   4f
Cw_emit     emit     vss   15f
Cw_src      src      vss   15f
Cw_ref_src  ref_src  vss   2f
Cw_ib       ib       vss   20f
Cw_bias     bias     vss   5f
Cw_out_p    out_p    vss   5f
Cw_out_n    out_n    vss   5f
Cw_tap_p    tap_p    vss   3f
Cw_tap_n    tap_n    vss   3f
Cw_tbias    tbias    vss   3f
Cw_t0       t0       vss   3f
Cw_t1       t1       vss   3f
Cw_t2       t2       vss   3f

.ends vco_core
