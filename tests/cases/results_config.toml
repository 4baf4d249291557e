# Rows for the results table tests
[[spec]]
name   = "monitor_low_window"
figure = "monitor.thr_lo_v"
about  = "vtune_lo threshold about 0.8 V"

[[spec]]
name   = "pump_gain_linearity"
figure = "pump.gain_error_pct"
about  = "gain through zero against +-500 ps"

[[spec]]
name    = "reference_spur"
figure  = "spur.ref_spur_dbc"
max     = -45
unit    = "dBc"
about   = "reference spur at the output"
samples = 3
