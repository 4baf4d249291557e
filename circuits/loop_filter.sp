* ============================================================================
* loop_filter.sp    third-order passive loop filter with preset and boost
* ============================================================================

.subckt loop_filter in vtune vmid preset boost vdd vss
*.PININFO in:I vtune:O vmid:I preset:I boost:I vdd:B vss:B

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
Xprp   preset_b preset vdd  vdd  sg13_hv_pmos w=2u    l=0.45u ng=1   ; static logic
Xprn   preset_b preset vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1
Xbsp   boost_b  boost  vdd  vdd  sg13_hv_pmos w=2u    l=0.45u ng=1   ; static logic
Xbsn   boost_b  boost  vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Zero branch, R1 and C1
* ----------------------------------------------------------------------------
* The pump's servo low-pass puts about 1.15 pF behind 18 kohm on in, which
* acts as more C2 near crossover. R1 is 12 kohm to hold the phase margin
* with it, and C1 is 70 pF so the zero stays at 0.19 MHz.
XR1a   in     r1_mid  vss  rppd  w=2u  l=46.2u b=0                   ; 6 kohm, first half of R1
XR1b   r1_mid r1_top  vss  rppd  w=2u  l=46.2u b=0                   ; 6 kohm, shorted in boost
XC1a   r1_top vss          cap_cmim  w=108u   l=108u                  ; 17.5 pF quarter of C1
XC1b   r1_top vss          cap_cmim  w=108u   l=108u                  ; 17.5 pF quarter of C1
XC1c   r1_top vss          cap_cmim  w=108u   l=108u                  ; 17.5 pF quarter of C1
XC1d   r1_top vss          cap_cmim  w=108u   l=108u                  ; 17.5 pF quarter of C1

* ----------------------------------------------------------------------------
* Ripple poles, C2, R3 and C3
* ----------------------------------------------------------------------------
XC2    in     vss          cap_cmim  w=38.25u l=38.25u                ; 2.2 pF, keeps a boosted kick inside the pump's range at fast
XR3    in     vtune   vss  rppd  w=2u  l=77.2u b=0                   ; 10 kohm
XC3    vtune  vss          cap_cmim  w=8.1u   l=8.1u                  ; 0.1 pF, the varactor and monitor add 0.5 to 0.85 pF

* ----------------------------------------------------------------------------
* Boost switch across half of R1
* ----------------------------------------------------------------------------
Xbsw_n r1_mid boost   r1_top vss sg13_hv_nmos w=20u   l=0.45u ng=2   ; about 200 ohm against 6 kohm
Xbsw_p r1_mid boost_b r1_top vdd sg13_hv_pmos w=60u   l=0.45u ng=6

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
* C1 is also preset at its own plate, so the preset settles in a few
* hundred nanoseconds instead of through R1. Long, narrow gates keep the
* off leakage on the filter well under 1 nA at 125 C.
Xpin_n in     preset   vmid  vss sg13_hv_nmos w=2u    l=1u    ng=1   ; few kohm, leakage first
Xpin_p in     preset_b vmid  vdd sg13_hv_pmos w=4u    l=1u    ng=1
Xptu_n vtune  preset   vmid  vss sg13_hv_nmos w=1u    l=1u    ng=1   ; vtune carries only C3 and the varactor
Xptu_p vtune  preset_b vmid  vdd sg13_hv_pmos w=2u    l=1u    ng=1
* The C1 switch is mostly nmos. The pmos drain leaks from its well into
* C1 in proportion to its width (about 4 pA/um at slow), the nmos hundreds
* of times less, and near vdd/2 both have about the same overdrive.
Xpc1_n r1_top preset   vmid  vss sg13_hv_nmos w=64u   l=0.5u  ng=4   ; about 0.4 kohm, C1 within 10 mV in 0.41 us at slow
Xpc1_p r1_top preset_b vmid  vdd sg13_hv_pmos w=16u   l=0.5u  ng=2   ; keeps the switch on near either rail

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_in    in       vss  20f
Cw_vtune vtune    vss  10f
Cw_r1mid r1_mid   vss  5f
Cw_r1top r1_top   vss  10f
Cw_vmid  vmid     vss  10f
Cw_pre   preset_b vss  2f
Cw_bst   boost_b  vss  2f

.ends loop_filter
