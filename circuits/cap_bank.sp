* ============================================================================
* cap_bank.sp    5-bit binary switched MIM bank
* ============================================================================

.subckt cap_bank tank_p tank_n b4 b3 b2 b1 b0 vdd vss
*.PININFO tank_p:B tank_n:B b4:I b3:I b2:I b1:I b0:I vdd:B vss:B

* Each bit is a capacitor pair with a differential hv switch between them.
* The switch nodes are biased from the inverted bit through 60 kohm, so an
* off switch sits at vdd with its junctions reverse biased. Switch widths
* give an off capacitance about equal to the bit capacitor, which keeps the
* branch Q near 80 while using the capacitance that the band centre needs.

* ----------------------------------------------------------------------------
* Bit 0, 60 fF a side
* ----------------------------------------------------------------------------

XCp0    tank_p  x0      cap_cmim w=6.3u l=6.3u                          ; 0.5% band step
XCn0    tank_n  y0      cap_cmim w=6.3u l=6.3u
XMs0    x0      b0      y0      vss     sg13_hv_nmos w=125u l=0.45u ng=25 ; 5 um fingers, 14 ohm on
XRx0    x0      bb0     vss     rppd w=0.5u l=118u                      ; far above the node reactance
XRy0    y0      bb0     vss     rppd w=0.5u l=118u
XMip0   bb0     b0      vdd     vdd     sg13_hv_pmos w=1u l=0.45u       ; bit inverter
XMin0   bb0     b0      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 1, 119 fF a side
* ----------------------------------------------------------------------------

XCp1    tank_p  x1      cap_cmim w=6.3u l=12.6u
XCn1    tank_n  y1      cap_cmim w=6.3u l=12.6u
XMs1    x1      b1      y1      vss     sg13_hv_nmos w=250u l=0.45u ng=50
XRx1    x1      bb1     vss     rppd w=0.5u l=118u
XRy1    y1      bb1     vss     rppd w=0.5u l=118u
XMip1   bb1     b1      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin1   bb1     b1      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 2, 238 fF a side
* ----------------------------------------------------------------------------

XCp2    tank_p  x2      cap_cmim w=12.6u l=12.6u
XCn2    tank_n  y2      cap_cmim w=12.6u l=12.6u
XMs2    x2      b2      y2      vss     sg13_hv_nmos w=500u l=0.45u ng=100
XRx2    x2      bb2     vss     rppd w=0.5u l=118u
XRy2    y2      bb2     vss     rppd w=0.5u l=118u
XMip2   bb2     b2      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin2   bb2     b2      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 3, 476 fF a side
* ----------------------------------------------------------------------------

XCp3    tank_p  x3      cap_cmim w=12.6u l=25.2u
XCn3    tank_n  y3      cap_cmim w=12.6u l=25.2u
XMs3    x3      b3      y3      vss     sg13_hv_nmos w=1000u l=0.45u ng=200
XRx3    x3      bb3     vss     rppd w=0.5u l=118u
XRy3    y3      bb3     vss     rppd w=0.5u l=118u
XMip3   bb3     b3      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin3   bb3     b3      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 4, 953 fF a side
* ----------------------------------------------------------------------------

XCp4    tank_p  x4      cap_cmim w=25.2u l=25.2u
XCn4    tank_n  y4      cap_cmim w=25.2u l=25.2u
XMs4    x4      b4      y4      vss     sg13_hv_nmos w=2000u l=0.45u ng=400
XRx4    x4      bb4     vss     rppd w=0.5u l=118u
XRy4    y4      bb4     vss     rppd w=0.5u l=118u
XMip4   bb4     b4      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin4   bb4     b4      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Band centre
* ----------------------------------------------------------------------------

XCfix   tank_p  tank_n  cap_cmim w=25u l=25u                            ; sets code 0 near 5.35 GHz

* ----------------------------------------------------------------------------
* Wire loads, bottom plates and switch routing
* ----------------------------------------------------------------------------

Cw_x0       x0       vss   2.5f
Cw_y0       y0       vss   2.5f
Cw_x1       x1       vss   5f
Cw_y1       y1       vss   5f
Cw_x2       x2       vss   10f
Cw_y2       y2       vss   10f
Cw_x3       x3       vss   20f
Cw_y3       y3       vss   20f
Cw_x4       x4       vss   40f
Cw_y4       y4       vss   40f
Cw_tank_p   tank_p   vss   10f
Cw_tank_n   tank_n   vss   10f

.ends cap_bank
