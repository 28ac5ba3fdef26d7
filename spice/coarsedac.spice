* 5-bit coarse capacitor bank, 0.75 pF differential per unit
.subckt coarsedac tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa

* off level, always on
XRTOP vdda voff vssa rhigh w=0.5u l=3000u
XRBOT voff vssa vssa rhigh w=0.5u l=3600u

* series MIM pairs, 1.5 pF each, bottom plate on the tank pin
* The bottom plate takes the substrate parasitic, where the tank
* capacitance is large anyway, and keeps it off the switch nodes.
* The low bits get 0.1 to 1.4 % more MIM area because each bit carries the
* same bias-resistor parasitic, which costs a small bit a larger share of
* its step and widens the carry steps (0.776 against 0.733 pF at 15 to 16).
XCP0 sw_p0 tank_p cap_cmim w=31.79u l=31.79u m=1
XCN0 sw_n0 tank_n cap_cmim w=31.79u l=31.79u m=1
XCP1 sw_p1 tank_p cap_cmim w=31.68u l=31.68u m=2
XCN1 sw_n1 tank_n cap_cmim w=31.68u l=31.68u m=2
XCP2 sw_p2 tank_p cap_cmim w=31.62u l=31.62u m=4
XCN2 sw_n2 tank_n cap_cmim w=31.62u l=31.62u m=4
XCP3 sw_p3 tank_p cap_cmim w=31.59u l=31.59u m=8
XCN3 sw_n3 tank_n cap_cmim w=31.59u l=31.59u m=8
XCP4 sw_p4 tank_p cap_cmim w=31.57u l=31.57u m=16
XCN4 sw_n4 tank_n cap_cmim w=31.57u l=31.57u m=16

* switches, 22 um per unit, about 33 ohm and a Q near 300 at ss_cold
XS0 sw_p0 coarse0 sw_n0 vssa sg13_lv_nmos l=0.13u w=22u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u
XS1 sw_p1 coarse1 sw_n1 vssa sg13_lv_nmos l=0.13u w=44u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
XS2 sw_p2 coarse2 sw_n2 vssa sg13_lv_nmos l=0.13u w=88u ng=16 as=18.37p ad=16.72p ps=105.7u pd=94.08u
XS3 sw_p3 coarse3 sw_n3 vssa sg13_lv_nmos l=0.13u w=176u ng=32 as=35.09p ad=33.44p ps=199.8u pd=188.2u
XS4 sw_p4 coarse4 sw_n4 vssa sg13_lv_nmos l=0.13u w=352u ng=64 as=68.53p ad=66.88p ps=387.9u pd=376.3u

* clamps, pull the nodes of a unit that turns on to 0 V within 30 ns
* The resistors alone take up to 30 us on the 16-unit bit, and a switch whose
* nodes are still high is half on and lossy. An on unit's nodes are a
* differential ground, so the clamps load nothing there.
XDP0 sw_p0 coarse0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN0 sw_n0 coarse0 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1 sw_p1 coarse1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1 sw_n1 coarse1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP2 sw_p2 coarse2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2 sw_n2 coarse2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP3 sw_p3 coarse3 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN3 sw_n3 coarse3 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP4 sw_p4 coarse4 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN4 sw_n4 coarse4 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch-node bias, 1.25 Mohm to the complement bit
* An on unit sits at 0 V with its gate at vdd. An off unit sits at vdd
* with its gate at 0 V, so the coupled tank swing can neither turn it on
* nor forward-bias its junctions.
XRP0 sw_p0 coarse0_b vssa rhigh w=0.5u l=423u
XRN0 sw_n0 coarse0_b vssa rhigh w=0.5u l=423u
XRP1 sw_p1 coarse1_b vssa rhigh w=0.5u l=423u
XRN1 sw_n1 coarse1_b vssa rhigh w=0.5u l=423u
XRP2 sw_p2 coarse2_b vssa rhigh w=0.5u l=423u
XRN2 sw_n2 coarse2_b vssa rhigh w=0.5u l=423u
XRP3 sw_p3 coarse3_b vssa rhigh w=0.5u l=423u
XRN3 sw_n3 coarse3_b vssa rhigh w=0.5u l=423u
XRP4 sw_p4 coarse4_b vssa rhigh w=0.5u l=423u
XRN4 sw_n4 coarse4_b vssa rhigh w=0.5u l=423u

* wire-load estimates, MIM bottom plate and routing
CWP0 sw_p0 vssa 5f
CWN0 sw_n0 vssa 5f
CWP1 sw_p1 vssa 10f
CWN1 sw_n1 vssa 10f
CWP2 sw_p2 vssa 20f
CWN2 sw_n2 vssa 20f
CWP3 sw_p3 vssa 40f
CWN3 sw_n3 vssa 40f
CWP4 sw_p4 vssa 80f
CWN4 sw_n4 vssa 80f
CWTP tank_p vssa 340f
CWTN tank_n vssa 340f
.ends
