* 5-bit coarse capacitor bank, 0.75 pF differential per unit, off nodes at voff
.subckt coarsedac tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa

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

* off level, always on, held through power-down
* voff sits between an NMOS and a PMOS diode, four follower units each, so
* rep_n and rep_p are voff plus and minus one gate voltage at the followers'
* own current density. The string takes about 0.13 uA at ff_hot.
XRT vdda rep_n vssa rhigh w=0.5u l=1860u
XMRN rep_n rep_n voff vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP rep_p rep_p voff vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB rep_p vssa vssa rhigh w=0.5u l=1860u
XCV voff vssa cap_cmim w=36.5u l=36.5u

* settle inverter
XIN settle_b settle vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP settle_b settle vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica boost while settle is high
* The string alone carries tens of nA, too little for the followers to
* finish within settle. The boost goes through both diodes, so voff stays
* at the midpoint of the string.
XBP boost_n settle_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRBN boost_n rep_n vssa rhigh w=0.5u l=14u
XRBP rep_p boost_p vssa rhigh w=0.5u l=14u
XBN boost_p settle vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* follower gate rails, at the replicas while settle is high, off otherwise
* Outside settle the followers must be off at the gate, because a follower
* at its rail conducts on every trough or peak of the node swing.
XGNP gate_n settle_b rep_n vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNN gate_n settle_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGPN gate_p settle rep_p vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP gate_p settle vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fast path under settle, per unit
* The limiter, 0.5/2.6 um with its gate at ground, sets about 5 uA a unit
* (4.6 at ss_cold, 6.2 at ff_hot), which the running tail takes out of the
* pins. A limiter switched at its gate would pull its channel charge out of
* the feed node and forward-bias the follower drains, so the bit switches
* below it.
* The feed node is grounded while the bit is on, and the MIM holds the limit
* node, because the bit switch's channel charge otherwise lifts both past
* vdda when a unit turns on.
* The PMOS followers hold the nodes of a unit that stays off, which the NMOS
* followers' subthreshold current would push up.
XL0 limit0 vssa vdda vdda sg13_lv_pmos w=0.5u l=2.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE0 limit0 vdda cap_cmim w=4.5u l=4.5u
XE0 feed0 coarse0 limit0 vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0 feed0 coarse0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFP0 feed0 gate_n sw_p0 vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN0 feed0 gate_n sw_n0 vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP0 vssa gate_p sw_p0 vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN0 vssa gate_p sw_n0 vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1 limit1 vssa vdda vdda sg13_lv_pmos w=0.5u l=2.6u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE1 limit1 vdda cap_cmim w=4.5u l=4.5u m=2
XE1 feed1 coarse1 limit1 vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1 feed1 coarse1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFP1 feed1 gate_n sw_p1 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN1 feed1 gate_n sw_n1 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP1 vssa gate_p sw_p1 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN1 vssa gate_p sw_n1 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 limit2 vssa vdda vdda sg13_lv_pmos w=0.5u l=2.6u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE2 limit2 vdda cap_cmim w=4.5u l=4.5u m=4
XE2 feed2 coarse2 limit2 vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2 feed2 coarse2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFP2 feed2 gate_n sw_p2 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN2 feed2 gate_n sw_n2 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP2 vssa gate_p sw_p2 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN2 vssa gate_p sw_n2 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 limit3 vssa vdda vdda sg13_lv_pmos w=0.5u l=2.6u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE3 limit3 vdda cap_cmim w=4.5u l=4.5u m=8
XE3 feed3 coarse3 limit3 vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3 feed3 coarse3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFP3 feed3 gate_n sw_p3 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN3 feed3 gate_n sw_n3 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP3 vssa gate_p sw_p3 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN3 vssa gate_p sw_n3 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 limit4 vssa vdda vdda sg13_lv_pmos w=0.5u l=2.6u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE4 limit4 vdda cap_cmim w=4.5u l=4.5u m=16
XE4 feed4 coarse4 limit4 vdda sg13_lv_pmos w=1u l=0.3u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG4 feed4 coarse4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFP4 feed4 gate_n sw_p4 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN4 feed4 gate_n sw_n4 vssa sg13_lv_nmos w=1u l=0.5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKP4 vssa gate_p sw_p4 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN4 vssa gate_p sw_n4 vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias lines, voff for an off unit, 0 V for an on unit
* The lines float while settle is high, so nodes still below voff take
* their charge from the fast path and not through the resistors from voff.
XOS line_supply settle voff vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP0 line0 coarse0 line_supply vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON0 line0 coarse0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOP1 line1 coarse1 line_supply vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON1 line1 coarse1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOP2 line2 coarse2 line_supply vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON2 line2 coarse2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOP3 line3 coarse3 line_supply vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON3 line3 coarse3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOP4 line4 coarse4 line_supply vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON4 line4 coarse4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch-node bias, 1.25 Mohm to the bit's line
* An off unit's nodes sit at voff with the gate at 0 V, so the pin swing on
* top of them stays inside the device budget and never turns the switch on.
XRP0 sw_p0 line0 vssa rhigh w=0.5u l=423u
XRN0 sw_n0 line0 vssa rhigh w=0.5u l=423u
XRP1 sw_p1 line1 vssa rhigh w=0.5u l=423u
XRN1 sw_n1 line1 vssa rhigh w=0.5u l=423u
XRP2 sw_p2 line2 vssa rhigh w=0.5u l=423u
XRN2 sw_n2 line2 vssa rhigh w=0.5u l=423u
XRP3 sw_p3 line3 vssa rhigh w=0.5u l=423u
XRN3 sw_n3 line3 vssa rhigh w=0.5u l=423u
XRP4 sw_p4 line4 vssa rhigh w=0.5u l=423u
XRN4 sw_n4 line4 vssa rhigh w=0.5u l=423u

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
CWF0 feed0 vssa 7f
CWL0 line0 vssa 5f
CWE0 limit0 vssa 3f
CWF1 feed1 vssa 9f
CWL1 line1 vssa 5f
CWE1 limit1 vssa 4f
CWF2 feed2 vssa 13f
CWL2 line2 vssa 5f
CWE2 limit2 vssa 6f
CWF3 feed3 vssa 21f
CWL3 line3 vssa 5f
CWE3 limit3 vssa 10f
CWF4 feed4 vssa 37f
CWL4 line4 vssa 5f
CWE4 limit4 vssa 18f
CWGN gate_n vssa 30f
CWGP gate_p vssa 30f
CWV voff vssa 20f
.ends
