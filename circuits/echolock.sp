* ============================================================================
* echolock.sp    fractional-N clock synthesiser, IP top level
* ============================================================================
* The logic is the subcircuit echolock_ctrl, which this file does not define.
* Its outputs toward the 2.5 V blocks (enables, trim, band, preset, vmid_en,
* boost, mmd_rst and sel) are at vdd level on this boundary.

.subckt echolock ref_clk rst_n standby
+ paddr5 paddr4 paddr3 paddr2 paddr1 paddr0 psel penable pwrite
+ pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+ pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0
+ prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8
+ prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0
+ pready lock fault clk_p clk_n clk_i_p clk_i_n clk_q_p clk_q_n vdd vddl vss
*.PININFO ref_clk:I rst_n:I standby:I paddr5:I paddr4:I paddr3:I paddr2:I paddr1:I paddr0:I psel:I penable:I pwrite:I pwdata15:I pwdata14:I pwdata13:I pwdata12:I pwdata11:I pwdata10:I pwdata9:I pwdata8:I pwdata7:I pwdata6:I pwdata5:I pwdata4:I pwdata3:I pwdata2:I pwdata1:I pwdata0:I prdata15:O prdata14:O prdata13:O prdata12:O prdata11:O prdata10:O prdata9:O prdata8:O prdata7:O prdata6:O prdata5:O prdata4:O prdata3:O prdata2:O prdata1:O prdata0:O pready:O lock:O fault:O clk_p:O clk_n:O clk_i_p:O clk_i_n:O clk_q_p:O clk_q_n:O vdd:B vddl:B vss:B

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Xbias_beta  bias_en ib_track vdd vss bias_beta
Xbias_track bias_en ib_track it_vco it_amp it_div2 it_d23a it_d23b it_d23c it_d23d
+           it_rta it_rtb it_rtc it_rtd it_c2c it_cp it_mon it_buf it_sel it_smp it_win vdd vss bias_track

* ----------------------------------------------------------------------------
* Tank and core
* ----------------------------------------------------------------------------

Xcoil  tank_p tank_n vdd vss coil_pi
Xcore  tank_p tank_n out_p out_n vco_en trim2 trim1 trim0 it_vco vdd vss vco_core
Xbank  tank_p tank_n b4 b3 b2 b1 b0 vdd vss cap_bank
Xvar   tank_p tank_n vtune vdd vss varactor
Xdet   tank_p tank_n amp_ok it_amp vdd vddl vss amp_detect

* ----------------------------------------------------------------------------
* Output buffer and quadrature divider
* ----------------------------------------------------------------------------

Xbuf   out_p out_n clk_p clk_n buf_en it_buf vdd vss out_buffer
Xdiv2  out_p out_n clk_i_p clk_i_n clk_q_p clk_q_n div_en it_div2 vdd vss div2_quad

* ----------------------------------------------------------------------------
* Wake realignment and lock window
* ----------------------------------------------------------------------------

* sel picks one of eight phases T_in/8 apart (0 is I), and rel opens the
* MMD's clock gate in the selected phase
Xsel   clk_i_p clk_i_n clk_q_p clk_q_n sel2 sel1 sel0 sel_en rel mmd_ck_p mmd_ck_n
+      s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n it_sel vdd vss phase_select
Xsmp   s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n ref_clk smp_en phase2 phase1 phase0
+      it_smp vdd vddl vss phase_sampler
Xwin   ref_clk div_clk clk_i_p clk_i_n clk_q_p clk_q_n win_frac win_en outside
+      it_win vdd vddl vss lock_window

* ----------------------------------------------------------------------------
* Multi-modulus divider, clocked by the selected phase
* ----------------------------------------------------------------------------

Xmmd   mmd_ck_p mmd_ck_n p3 p2 p1 p0 mmd_rst div_clk it_d23a it_d23b it_d23c it_d23d
+      it_rta it_rtb it_rtc it_rtd it_c2c vdd vddl vss mmd

* ----------------------------------------------------------------------------
* Detector, level shifters, pump and filter
* ----------------------------------------------------------------------------

Xpfd   ref_clk div_clk pfd_en pfd_up pfd_dn vddl vss pfd
Xlu_up pfd_up cp_up cp_up_b vdd vddl vss level_up
Xlu_dn pfd_dn cp_dn cp_dn_b vdd vddl vss level_up
Xcp    cp_up cp_up_b cp_dn cp_dn_b cp_en boost cp_out it_cp vdd vss charge_pump
Xlf    pump_out vtune vmid preset boost vdd vss loop_filter
Xvmid  vmid_en vmid vdd vss vmid_source
Xmon   vtune vtune_hi vtune_lo it_mon vdd vddl vss vtune_monitor

* Zero-volt meter of the pump current, positive into the filter. Benches read
* it as i(v.xip.vicp). Short it before layout versus schematic.
Vicp   cp_out pump_out 0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

Xctrl  ref_clk rst_n standby div_clk amp_ok vtune_hi vtune_lo
+      paddr5 paddr4 paddr3 paddr2 paddr1 paddr0 psel penable pwrite
+      pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8
+      pwdata7 pwdata6 pwdata5 pwdata4 pwdata3 pwdata2 pwdata1 pwdata0
+      prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8
+      prdata7 prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0
+      pready lock fault
+      bias_en vco_en div_en buf_en cp_en pfd_en trim2 trim1 trim0 b4 b3 b2 b1 b0
+      preset vmid_en boost mmd_rst p3 p2 p1 p0
+      sel2 sel1 sel0 sel_en rel smp_en phase2 phase1 phase0 win_frac win_en outside
+      vdd vddl vss echolock_ctrl

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_tank_p  tank_p   vss 10f
Cw_tank_n  tank_n   vss 10f
Cw_amp_ok  amp_ok   vss 5f
Cw_div_clk div_clk  vss 10f
Cw_hi      vtune_hi vss 5f
Cw_lo      vtune_lo vss 5f
Cw_phase2  phase2   vss 5f
Cw_phase1  phase1   vss 5f
Cw_phase0  phase0   vss 5f
Cw_outside outside  vss 5f

.ends echolock
