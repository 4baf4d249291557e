* echolock with the modulus pins missing from the logic instance
.subckt echolock ref_clk rst_n vdd vddl vss
Xctrl  ref_clk rst_n div_clk bias_en vco_en div_en buf_en cp_en pfd_en
+      trim2 trim1 trim0 b4 b3 b2 b1 b0 preset boost vmid mmd_rst vdd vddl vss echolock_ctrl
.ends echolock
