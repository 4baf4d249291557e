* vmid_source cut short: a switch with three terminals
.subckt vmid_source en vmid vdd vss
Xsw_p  top    en_b   vdd    sg13_hv_pmos w=160u  l=0.45u ng=16
Xr_top top    vmid   vss    rppd  w=10u  l=38.5u b=0
.ends vmid_source
