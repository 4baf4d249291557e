* ============================================================================
* vmid_source.sp    switched rppd divider, the filter's preset level
* ============================================================================

.subckt vmid_source en vmid vdd vss
*.PININFO en:I vmid:O vdd:B vss:B

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Xinvp  en_b   en     vdd    vdd  sg13_hv_pmos w=4u    l=0.45u ng=1   ; drives the 160 um top switch in under 1 ns
Xinvn  en_b   en     vss    vss  sg13_hv_nmos w=2u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* C1 is preset through a few hundred ohms of switch, so the source must be
* a few hundred ohms as well. A divider that low draws about 1.2 mA, but
* only while the preset is asserted. It needs no bias and no compensation
* into 70 pF, and it has no offset, so the level is vdd/2 by matching alone.
Xsw_p  top    en_b   vdd    vdd  sg13_hv_pmos w=160u  l=0.45u ng=16  ; about 40 ohm, equal to the bottom switch at typ
Xr_top top    vmid   vss    rppd  w=10u  l=38.5u b=0                 ; 1 kohm, 0.12 mA/um
Xr_bot vmid   bot    vss    rppd  w=10u  l=38.5u b=0                 ; 1 kohm, matched unit
Xsw_n  bot    en     vss    vss  sg13_hv_nmos w=40u   l=0.45u ng=4   ; about 40 ohm

* ----------------------------------------------------------------------------
* Off clamp
* ----------------------------------------------------------------------------
* Left floating, vmid rose to 2.35 V on the top switch's leakage at slow,
* where the preset pmos switches are barely off and put up to 1 nA into
* the filter. Held at vss, every preset switch is off by at least its
* threshold.
Xclamp vmid   en_b   vss    vss  sg13_hv_nmos w=1u    l=1u    ng=1   ; sinks only the top switch's leakage

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_top   top    vss  10f
Cw_bot   bot    vss  10f
Cw_vmid  vmid   vss  20f                                             ; route to the filter's preset switches
Cw_en_b  en_b   vss  5f

.ends vmid_source
