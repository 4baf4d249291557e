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
* Bit 0, 71 fF a side
* ----------------------------------------------------------------------------

XCp0    tank_p  x0      cap_cmim w=6.9u l=6.9u                          ; 0.6% band step, range 2% past 4.8 and 5.04 GHz
XCn0    tank_n  y0      cap_cmim w=6.9u l=6.9u
XMs0    x0      b0      y0      vss     sg13_hv_nmos w=150u l=0.45u ng=30 ; 5 um fingers, 12 ohm on
XRx0    x0      bb0     vss     rppd w=0.5u l=118u                      ; far above the node reactance
XRy0    y0      bb0     vss     rppd w=0.5u l=118u
XMip0   bb0     b0      vdd     vdd     sg13_hv_pmos w=1u l=0.45u       ; bit inverter
XMin0   bb0     b0      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 1, 143 fF a side
* ----------------------------------------------------------------------------

XCp1    tank_p  x1      cap_cmim w=6.9u l=13.8u
XCn1    tank_n  y1      cap_cmim w=6.9u l=13.8u
XMs1    x1      b1      y1      vss     sg13_hv_nmos w=300u l=0.45u ng=60
XRx1    x1      bb1     vss     rppd w=0.5u l=118u
XRy1    y1      bb1     vss     rppd w=0.5u l=118u
XMip1   bb1     b1      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin1   bb1     b1      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 2, 286 fF a side
* ----------------------------------------------------------------------------

XCp2    tank_p  x2      cap_cmim w=13.8u l=13.8u
XCn2    tank_n  y2      cap_cmim w=13.8u l=13.8u
XMs2    x2      b2      y2      vss     sg13_hv_nmos w=600u l=0.45u ng=120
XRx2    x2      bb2     vss     rppd w=0.5u l=118u
XRy2    y2      bb2     vss     rppd w=0.5u l=118u
XMip2   bb2     b2      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin2   bb2     b2      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 3, 571 fF a side
* ----------------------------------------------------------------------------

XCp3    tank_p  x3      cap_cmim w=13.8u l=27.6u
XCn3    tank_n  y3      cap_cmim w=13.8u l=27.6u
XMs3    x3      b3      y3      vss     sg13_hv_nmos w=1200u l=0.45u ng=240
XRx3    x3      bb3     vss     rppd w=0.5u l=118u
XRy3    y3      bb3     vss     rppd w=0.5u l=118u
XMip3   bb3     b3      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin3   bb3     b3      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Bit 4, 1143 fF a side
* ----------------------------------------------------------------------------

XCp4    tank_p  x4      cap_cmim w=27.6u l=27.6u
XCn4    tank_n  y4      cap_cmim w=27.6u l=27.6u
XMs4    x4      b4      y4      vss     sg13_hv_nmos w=2400u l=0.45u ng=480
XRx4    x4      bb4     vss     rppd w=0.5u l=118u
XRy4    y4      bb4     vss     rppd w=0.5u l=118u
XMip4   bb4     b4      vdd     vdd     sg13_hv_pmos w=1u l=0.45u
XMin4   bb4     b4      vss     vss     sg13_hv_nmos w=0.5u l=0.45u

* ----------------------------------------------------------------------------
* Band centre
* ----------------------------------------------------------------------------

XCfix   tank_p  tank_n  cap_cmim w=23.5u l=23.5u                        ; sets code 0 near 5.40 GHz

* ----------------------------------------------------------------------------
* Wire loads, bottom plates and switch routing
* ----------------------------------------------------------------------------

Cw_x0       x0       vss   3f
Cw_y0       y0       vss   3f
Cw_x1       x1       vss   6f
Cw_y1       y1       vss   6f
Cw_x2       x2       vss   12f
Cw_y2       y2       vss   12f
Cw_x3       x3       vss   24f
Cw_y3       y3       vss   24f
Cw_x4       x4       vss   48f
Cw_y4       y4       vss   48f
Cw_tank_p   tank_p   vss   10f
Cw_tank_n   tank_n   vss   10f

.ends cap_bank
