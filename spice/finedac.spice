* 1-bit fine capacitor bank, 1.6 pF differential
.subckt finedac tank_p tank_n bs bs_b charge_b vdda vssa

* series MIM pair, 3.2 pF each, bottom plate on the tank pin
XCP sw_p tank_p cap_cmim w=46.14u l=46.14u
XCN sw_n tank_n cap_cmim w=46.14u l=46.14u

* switch, 30 ohm at ss_cold, 0.5 % of Rp when on
XS sw_p bs sw_n vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* switch-node bias, 250 kohm to bs_b, 0.5 % of Rp when off
* Nodes of an off switch sit at vdd. On a rising bs they are pulled to 0 V
* by the small clamps below, which load nothing in the on state because
* the switch nodes are a differential ground then. The resistors alone would
* take about 0.8 us to recharge the nodes after a falling bs, and a half-off
* switch in the meantime loads the tank hard enough to stop the oscillator.
XRP sw_p bs_b vssa rhigh w=0.5u l=84.6u
XRN sw_n bs_b vssa rhigh w=0.5u l=84.6u
XDP sw_p bs vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN sw_n bs vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* recharge after a falling bs, 83 ns pulse on charge_b
* About 200 ohm, so the nodes reach vdda within a few ns and the MIMs, tied to
* vdda for the pulse, cost well under 1 % of Rp averaged over a reference period.
XUP sw_p charge_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=1.52p ps=13.06u pd=6.76u
XUN sw_n charge_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.12p ad=1.52p ps=13.06u pd=6.76u

* wire-load estimates, MIM bottom plate and routing
CWP sw_p vssa 10f
CWN sw_n vssa 10f
CWTP tank_p vssa 30f
CWTN tank_n vssa 30f
.ends
