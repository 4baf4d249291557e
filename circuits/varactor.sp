* ============================================================================
* varactor.sp    staggered hv pmos varactors, AC coupled
* ============================================================================

.subckt varactor tank_p tank_n vtune vdd vss
*.PININFO tank_p:B tank_n:B vtune:I vdd:B vss:B

* The gates of every pair sit on vtune, the differential virtual ground, and
* each well is coupled to one side of the tank and biased from its own
* stagger node. A pair loses capacitance as vtune rises past its stagger
* voltage less the threshold, so frequency rises with vtune. Only the
* varactor capacitance loads vtune, because the coupling capacitors sit on
* the well side.

* ----------------------------------------------------------------------------
* Pair 1, well at 0.48 vdd
* ----------------------------------------------------------------------------

XCcp1   tank_p  well_p1 cap_cmim w=19.3u l=19.3u                        ; 0.56 pF, 6x the pmos in inversion
XMp1    well_p1 vtune   well_p1 well_p1 sg13_hv_pmos w=39u l=0.5u ng=8  ; 5 um fingers for Q, 86 fF in inversion
XRwp1   well_p1 s1      vss     rppd w=0.5u l=78u                       ; 40 kohm, far above the well reactance
XCcn1   tank_n  well_n1 cap_cmim w=19.3u l=19.3u
XMn1    well_n1 vtune   well_n1 well_n1 sg13_hv_pmos w=39u l=0.5u ng=8
XRwn1   well_n1 s1      vss     rppd w=0.5u l=78u

* ----------------------------------------------------------------------------
* Pair 2, well at 0.65 vdd
* ----------------------------------------------------------------------------

XCcp2   tank_p  well_p2 cap_cmim w=19.3u l=19.3u
XMp2    well_p2 vtune   well_p2 well_p2 sg13_hv_pmos w=39u l=0.5u ng=8
XRwp2   well_p2 s2      vss     rppd w=0.5u l=78u
XCcn2   tank_n  well_n2 cap_cmim w=19.3u l=19.3u
XMn2    well_n2 vtune   well_n2 well_n2 sg13_hv_pmos w=39u l=0.5u ng=8
XRwn2   well_n2 s2      vss     rppd w=0.5u l=78u

* ----------------------------------------------------------------------------
* Pair 3, well at 0.83 vdd
* ----------------------------------------------------------------------------

XCcp3   tank_p  well_p3 cap_cmim w=19.3u l=19.3u
XMp3    well_p3 vtune   well_p3 well_p3 sg13_hv_pmos w=39u l=0.5u ng=8
XRwp3   well_p3 s3      vss     rppd w=0.5u l=78u
XCcn3   tank_n  well_n3 cap_cmim w=19.3u l=19.3u
XMn3    well_n3 vtune   well_n3 well_n3 sg13_hv_pmos w=39u l=0.5u ng=8
XRwn3   well_n3 s3      vss     rppd w=0.5u l=78u

* ----------------------------------------------------------------------------
* Pair 4, well at 1.00 vdd
* ----------------------------------------------------------------------------

XCcp4   tank_p  well_p4 cap_cmim w=19.3u l=19.3u
XMp4    well_p4 vtune   well_p4 well_p4 sg13_hv_pmos w=39u l=0.5u ng=8
XRwp4   well_p4 vdd     vss     rppd w=0.5u l=78u
XCcn4   tank_n  well_n4 cap_cmim w=19.3u l=19.3u
XMn4    well_n4 vtune   well_n4 well_n4 sg13_hv_pmos w=39u l=0.5u ng=8
XRwn4   well_n4 vdd     vss     rppd w=0.5u l=78u

* ----------------------------------------------------------------------------
* Stagger ladder
* ----------------------------------------------------------------------------

XRl3    vdd     s3      vss     rppd w=0.5u l=33.6u                     ; 17.3 kohm steps, 25 uA
XRl2    s3      s2      vss     rppd w=0.5u l=33.6u
XRl1    s2      s1      vss     rppd w=0.5u l=33.6u
XRl0    s1      vss     vss     rppd w=0.5u l=93.2u                     ; 48 kohm
XCs3    s3      vss     cap_cmim w=14u l=14u                            ; 0.3 pF, filters ladder noise
XCs2    s2      vss     cap_cmim w=14u l=14u
XCs1    s1      vss     cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Wire loads and well junctions
* ----------------------------------------------------------------------------

* Each well node carries an estimated 20 fF of nwell junction to the
* substrate, which the four-terminal pmos model leaves out.
Cw_well_p1  well_p1  vss   25f
Cw_well_n1  well_n1  vss   25f
Cw_well_p2  well_p2  vss   25f
Cw_well_n2  well_n2  vss   25f
Cw_well_p3  well_p3  vss   25f
Cw_well_n3  well_n3  vss   25f
Cw_well_p4  well_p4  vss   25f
Cw_well_n4  well_n4  vss   25f
Cw_vtune    vtune    vss   10f
Cw_s1       s1       vss   3f
Cw_s2       s2       vss   3f
Cw_s3       s3       vss   3f
Cw_tank_p   tank_p   vss   8f
Cw_tank_n   tank_n   vss   8f

.ends varactor
