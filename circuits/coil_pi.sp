* ============================================================================
* coil_pi.sp    centre-tapped tank coil, Q 10 at 4.92 GHz
* ============================================================================
* The coil is not a drawn block, so its model uses ideal L, R and C.

.subckt coil_pi p n ct vss
*.PININFO p:B n:B ct:B vss:B

* Half windings, 0.6 nH differential with k = 0.4 between the halves
Lp      p   mp   0.2143n
Rp      mp  ct   0.9273        ; omega*L/Q for Q 10 at 4.92 GHz
Ln      ct  mn   0.2143n
Rn      mn  n    0.9273
Kpn     Lp  Ln   0.4

* Winding capacitance to substrate
Cp      p   vss  20f
Cn      n   vss  20f

.ends coil_pi
