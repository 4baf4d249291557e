* ============================================================================
* level_up.sp    1.2 V to 2.5 V level shifter with complement
* ============================================================================

.subckt level_up a y y_b vdd vddl vss
*.PININFO a:I y:O y_b:O vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Input inverter on vddl
* ----------------------------------------------------------------------------
Xinp   a_b   a     vddl  vddl  sg13_lv_pmos  w=3u    l=0.13u ng=1   ; drives one pull-down gate
Xinn   a_b   a     vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------
Xpdp   lat_p a     vss   vss   sg13_hv_nmos  w=12u   l=0.45u ng=2   ; 1.14 V gate must overpower the pull-up
Xpdq   lat_q a_b   vss   vss   sg13_hv_nmos  w=12u   l=0.45u ng=2
Xpup   lat_p lat_q lim_p vdd   sg13_hv_pmos  w=4u    l=0.45u ng=1   ; cross-coupled pull-ups
Xpuq   lat_q lat_p lim_q vdd   sg13_hv_pmos  w=4u    l=0.45u ng=1
* The limiters see a 1.2 V gate swing. The side being pulled down has its
* limiter gate high and weak, the side being pulled up has it at 0 V and
* strong, so the latch flips fast both ways.
Xlmp   lim_p a     vdd   vdd   sg13_hv_pmos  w=4u    l=0.45u ng=1   ; current limiter
Xlmq   lim_q a_b   vdd   vdd   sg13_hv_pmos  w=4u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* Both outputs are taken from lat_p, whose falling edge is the fast one.
Xs1p   drv    lat_p vdd   vdd   sg13_hv_pmos  w=12u   l=0.45u ng=2   ; fans out to both output paths
Xs1n   drv    lat_p vss   vss   sg13_hv_nmos  w=4u    l=0.45u ng=1
Xybp   y_b    drv   vdd   vdd   sg13_hv_pmos  w=30u   l=0.45u ng=3   ; about 0.1 pF of switch gates
Xybn   y_b    drv   vss   vss   sg13_hv_nmos  w=10u   l=0.45u ng=1
Xs2p   drv_b  drv   vdd   vdd   sg13_hv_pmos  w=9u    l=0.45u ng=1   ; extra stage for y
Xs2n   drv_b  drv   vss   vss   sg13_hv_nmos  w=3u    l=0.45u ng=1
Xyp    y      drv_b vdd   vdd   sg13_hv_pmos  w=30u   l=0.45u ng=3   ; about 0.1 pF of switch gates
Xyn    y      drv_b vss   vss   sg13_hv_nmos  w=10u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ab    a_b    vss  1f
Cw_latp  lat_p  vss  2f
Cw_latq  lat_q  vss  2f
Cw_limp  lim_p  vss  1f
Cw_limq  lim_q  vss  1f
Cw_drv   drv    vss  5f
Cw_drvb  drv_b  vss  3f
Cw_y     y      vss  20f
Cw_yb    y_b    vss  20f

.ends level_up
