* ============================================================================
* settle_osc.sp    carrier-free oscillator phase for the settling run
* ============================================================================

* theta is the oscillator's phase in carrier cycles, net of fp times the
* time, so the divider's edges are where fp * time + v(theta) reaches each
* cycle count. The table holds nine points of the measured tuning curve,
* with its end slopes carried to the rails. A share of the frequency
* follows vtune through one pole, as the varactor wells do.
.subckt settle_osc vtune theta share=0 tau=1n fp=4.9e9
+ v0=0 v1=0.5 v2=0.75 v3=1 v4=1.25 v5=1.5 v6=1.75 v7=2 v8=2.5
+ f0=4.9e9 f1=4.9e9 f2=4.9e9 f3=4.9e9 f4=4.9e9 f5=4.9e9 f6=4.9e9 f7=4.9e9 f8=4.9e9

* lag of the frequency behind vtune
Bin   lag_in 0 v = v(vtune)
Rlag  lag_in lag {tau / 1p}
Clag  lag    0   1p
Bctl  ctl    0   v = (1 - {share}) * v(vtune) + {share} * v(lag)

* phase, 1 V a cycle
Bint  0 theta i = 1n * (pwl(v(ctl), {v0}, {f0}, {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4},
+                              {v5}, {f5}, {v6}, {f6}, {v7}, {f7}, {v8}, {f8}) - {fp})
Cint  theta  0   1n
Rint  theta  0   1e12                                                       ; 1000 s, a DC path only
.ends settle_osc
