* ============================================================================
* mmd.sp    multi-modulus divider, 16 to 31
* ============================================================================
*
* Timing rule. out rises once per divider period, and the period between two
* rising edges is P = 16 + 8 p3 + 4 p2 + 2 p1 + p0 cycles of ck. The modulus
* present on p3..p0 after rising edge k of out governs the period from edge
* k+1 to edge k+2 (one period of latency). The retiming flops load it on the
* falling edge of the last cell's output, about 7 ck cycles before edge k+1,
* so p3..p0 must settle within 9 ck cycles of edge k (3.3 ns at 5.35 GHz).
*
* The last cell takes modin as true: its modin_n sits on the clock net, which
* stays far below the cell's gate threshold.
*
* rst (2.5 V CMOS) holds every cell's output low and out low. The first
* rising edge of out comes about 17 ck cycles after rst falls, and the count
* can move by one with the phase of the release against ck.

.subckt mmd ck_p ck_n p3 p2 p1 p0 rst out it_d23a it_d23b it_d23c it_d23d
+ it_rta it_rtb it_rtc it_rtd it_c2c vdd vddl vss
*.PININFO ck_p:I ck_n:I p3:I p2:I p1:I p0:I rst:I out:O it_d23a:I it_d23b:I it_d23c:I it_d23d:I it_rta:I it_rtb:I it_rtc:I it_rtd:I it_c2c:I vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* 2/3 cells, fastest first
* ----------------------------------------------------------------------------

Xcell0  ck_p ck_n o0_p o0_n mc1_p mc1_n mc0_p mc0_n pq0_p pq0_n rst it_d23a vdd vss div23_cell ratio=1
Xcell1  o0_p o0_n o1_p o1_n mc2_p mc2_n mc1_p mc1_n pq1_p pq1_n rst it_d23b vdd vss div23_cell ratio=0.5
Xcell2  o1_p o1_n o2_p o2_n mc3_p mc3_n mc2_p mc2_n pq2_p pq2_n rst it_d23c vdd vss div23_cell ratio=0.3
Xcell3  o2_p o2_n o3_p o3_n o2_p o2_n mc3_p mc3_n pq3_p pq3_n rst it_d23d vdd vss div23_cell ratio=0.3

* ----------------------------------------------------------------------------
* Modulus retiming, loaded on the falling edge of o3
* ----------------------------------------------------------------------------

Xflop0  p0 o3_n o3_p pq0_p pq0_n it_rta vdd vss retime_flop
Xflop1  p1 o3_n o3_p pq1_p pq1_n it_rtb vdd vss retime_flop
Xflop2  p2 o3_n o3_p pq2_p pq2_n it_rtc vdd vss retime_flop
Xflop3  p3 o3_n o3_p pq3_p pq3_n it_rtd vdd vss retime_flop

* ----------------------------------------------------------------------------
* Output to the 1.2 V domain
* ----------------------------------------------------------------------------

Xc2c    mc0_p mc0_n out it_c2c vdd vddl vss cml2cmos

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_o0_p  o0_p  vss 6f
Cw_o0_n  o0_n  vss 6f
Cw_o1_p  o1_p  vss 6f
Cw_o1_n  o1_n  vss 6f
Cw_o2_p  o2_p  vss 6f
Cw_o2_n  o2_n  vss 6f
Cw_o3_p  o3_p  vss 15f
Cw_o3_n  o3_n  vss 15f
Cw_mc0_p mc0_p vss 10f
Cw_mc0_n mc0_n vss 10f
Cw_mc1_n mc1_n vss 5f
Cw_mc2_n mc2_n vss 5f
Cw_mc3_n mc3_n vss 5f
Cw_pq0_n pq0_n vss 8f
Cw_pq1_n pq1_n vss 8f
Cw_pq2_n pq2_n vss 8f
Cw_pq3_n pq3_n vss 8f
Cw_rst   rst   vss 20f

.ends mmd
