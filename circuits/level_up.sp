* ============================================================================
* level_up.sp    1.2 V to 2.5 V level shifter with matched complement
* ============================================================================

.subckt level_up a y y_b vdd vddl vss
*.PININFO a:I y:O y_b:O vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Input buffers on vddl
* ----------------------------------------------------------------------------
Xi1p   a_b    a      vddl   vddl   sg13_lv_pmos  w=6u    l=0.13u ng=2   ; light load on the PFD output
Xi1n   a_b    a      vss    vss    sg13_lv_nmos  w=3u    l=0.13u ng=1
Xi2p   src_q  a_b    vddl   vddl   sg13_lv_pmos  w=24u   l=0.13u ng=6   ; sinks the q pull-down current
Xi2n   src_q  a_b    vss    vss    sg13_lv_nmos  w=12u   l=0.13u ng=3
Xi3p   a_t    a_b    vddl   vddl   sg13_lv_pmos  w=6u    l=0.13u ng=2
Xi3n   a_t    a_b    vss    vss    sg13_lv_nmos  w=3u    l=0.13u ng=1
Xi4p   src_p  a_t    vddl   vddl   sg13_lv_pmos  w=24u   l=0.13u ng=6   ; sinks the p pull-down current
Xi4n   src_p  a_t    vss    vss    sg13_lv_nmos  w=12u   l=0.13u ng=3

* ----------------------------------------------------------------------------
* Common-gate pull-downs
* ----------------------------------------------------------------------------
* The pull-downs are driven at their sources by the vddl inverters, with
* their gates held one body-affected threshold above vddl. A low source gives
* them about 1.8 V of gate drive instead of the 1.2 V of a gate-driven
* device, and a source at vddl turns them off, so no thin device ever sees
* more than vddl.
XRb    vdd    vc     vss    rppd          w=0.5u  l=280u  b=0            ; 145 kohm, about 3 uA
Xbd    vc     vc     vddl   vss    sg13_hv_nmos  w=4u    l=0.45u ng=1   ; diode, vc near vddl + 0.9 V
XCvc   vc     vss           cap_cmim      w=20u   l=20u                  ; 0.6 pF holds vc against the edges
Xpdp   lat_p  vc     src_p  vss    sg13_hv_nmos  w=24u   l=0.45u ng=4   ; leaks about 6 x the diode current when off
Xpdq   lat_q  vc     src_q  vss    sg13_hv_nmos  w=24u   l=0.45u ng=4

* ----------------------------------------------------------------------------
* Cross-coupled pull-ups
* ----------------------------------------------------------------------------
* Each limiter is weak while its own side is pulled down, because its gate
* then sits at vddl.
Xpup   lat_p  lat_q  lim_p  vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1
Xpuq   lat_q  lat_p  lim_q  vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1
Xlmp   lim_p  src_q  vdd    vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1   ; current limiter
Xlmq   lim_q  src_p  vdd    vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Output chains
* ----------------------------------------------------------------------------
* Two stages from each latch node, so each path has one rising and one
* falling stage. The latch's falling node moves about 80 ps before its
* rising node, so the first stages have equal widths: their low threshold
* and weak rise hold back the path from the falling node by as much.
Xs1pp  drv_p  lat_p  vdd    vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1   ; skewed, see above
Xs1pn  drv_p  lat_p  vss    vss    sg13_hv_nmos  w=8u    l=0.45u ng=1
Xs1qp  drv_q  lat_q  vdd    vdd    sg13_hv_pmos  w=8u    l=0.45u ng=1
Xs1qn  drv_q  lat_q  vss    vss    sg13_hv_nmos  w=8u    l=0.45u ng=1
* y_b drives the up switch and y the down switch. The up switch's gate
* turns on later in its swing than the down switch's gate, and the y_b
* driver is 0.85 x the y driver because its weak first stage then rises
* faster.
Xybp   y_b    drv_p  vdd    vdd    sg13_hv_pmos  w=36u   l=0.45u ng=6   ; about 0.15 pF of gates
Xybn   y_b    drv_p  vss    vss    sg13_hv_nmos  w=12u   l=0.45u ng=2
Xyp    y      drv_q  vdd    vdd    sg13_hv_pmos  w=42u   l=0.45u ng=7   ; about 0.15 pF of gates
Xyn    y      drv_q  vss    vss    sg13_hv_nmos  w=14u   l=0.45u ng=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ab    a_b    vss  1f
Cw_at    a_t    vss  1f
Cw_srcp  src_p  vss  2f
Cw_srcq  src_q  vss  2f
Cw_vc    vc     vss  2f
Cw_latp  lat_p  vss  3f
Cw_latq  lat_q  vss  3f
Cw_limp  lim_p  vss  1f
Cw_limq  lim_q  vss  1f
Cw_drvp  drv_p  vss  3f
Cw_drvq  drv_q  vss  3f
Cw_y     y      vss  20f
Cw_yb    y_b    vss  20f

.ends level_up
