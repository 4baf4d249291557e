* ============================================================================
* out_buffer.sp    CML clock buffer at the oscillator rate
* ============================================================================

.subckt out_buffer in_p in_n out_p out_n en ib vdd vss
*.PININFO in_p:I in_n:I out_p:O out_n:O en:I ib:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Xinvp  en_b  en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   ; logic only
Xinvn  en_b  en    vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1   ; logic only

* ----------------------------------------------------------------------------
* Switching pair and loads
* ----------------------------------------------------------------------------
* I R near 0.4 V gives about 0.8 V peak-to-peak differential before the
* 200 fF load pole, and keeps the collectors above the tap's highest base.
Xq1    out_n in_p  tail  vss  npn13G2      Nx=4                  ; 1.5 mA per emitter when fully steered
Xq2    out_p in_n  tail  vss  npn13G2      Nx=4                  ; 1.5 mA per emitter when fully steered
Xrl1   vdd   out_n vss        rppd         w=10u   l=2.3u b=0    ; 67 ohm load, pole near 9 GHz with 200 fF
Xrl2   vdd   out_p vss        rppd         w=10u   l=2.3u b=0    ; 67 ohm load, pole near 9 GHz with 200 fF

* ----------------------------------------------------------------------------
* Tail mirror, 6 mA from 50 uA
* ----------------------------------------------------------------------------
Xmr    ib    ib    vss   vss  sg13_hv_nmos w=16u   l=1u   ng=2   ; W/L 16, ib pin near 0.9 V
Xmt    tail  ib    vss   vss  sg13_hv_nmos w=1920u l=1u   ng=240 ; 120 times Xmr at its 8 um finger, Vdsat near 0.2 V
Xoff   ib    en_b  vss   vss  sg13_hv_nmos w=2u    l=0.5u ng=1   ; pulls the mirror off when disabled

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_tail  tail  vss  15f
Cw_out_p out_p vss  8f
Cw_out_n out_n vss  8f
Cw_ib    ib    vss  5f
Cw_en_b  en_b  vss  3f

.ends out_buffer
