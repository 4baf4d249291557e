* loop_filter with its C2 line cut short, for the drift bench's parser
.subckt loop_filter in vtune vmid preset boost vdd vss
XR1a   in     r1_mid  vss  rppd  w=2u  l=46.2u b=0
XC2    in     vss
XR3    in     vtune   vss  rppd  w=2u  l=77.2u b=0
.ends loop_filter
