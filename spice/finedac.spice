* 1-bit fine capacitor bank, 1.6 pF differential, with its recharge pulse
.subckt finedac tank_p tank_n bs bs_b settle voff vdda vssa

* series MIM pair, 3.2 pF each, bottom plate on the tank pin
XCP sw_p tank_p cap_cmim w=46.14u l=46.14u
XCN sw_n tank_n cap_cmim w=46.14u l=46.14u

* switch, 30 ohm at ss_cold, 0.5 % of Rp when on
XS sw_p bs sw_n vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* clamps, pull the nodes to 0 V within about 2 ns of a rising bs
* The switch conducts only once its nodes fall below vdd less a threshold,
* so a slow clamp keeps the capacitor out after every rising bs.
XDP sw_p bs vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDN sw_n bs vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* switch-node bias, 250 kohm to a line at voff (bs low) or 0 V (bs high)
* No DC current flows in either state. The line and the last part of each
* recharge take their charge from voff, so a toggling bs pulls voff down a
* little.
XRP sw_p line vssa rhigh w=0.5u l=84.6u
XRN sw_n line vssa rhigh w=0.5u l=84.6u
XBP line bs voff vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBN line bs vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bs delayed by an RC, tau about 75 ns at tt
* Resistor and capacitor are drawn as two mirrored halves each.
XRDA bs delay vssa rhigh w=0.5u l=50u
XRDB delay late vssa rhigh w=0.5u l=50u
XCDA late vssa cap_cmim w=11.31u l=11.31u
XCDB late vssa cap_cmim w=11.31u l=11.31u

* charge_b low while bs_b is high and the delayed bs still is
XNA charge_b bs_b mid vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB mid late vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA charge_b bs_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB charge_b late vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* follower gate, one Vgs of a diode during the pulse, 0 V otherwise
XPL gate charge_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDL gate gate vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGL gate charge_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* recharge followers from vdda, one-sided clamps at about 0.2 V
* A node that is let go at a random tank phase keeps a charge offset of up
* to the pin swing, and a short clamp to voff would leave it at voff plus
* twice the swing (about 1.67 V at ff_hot by hand). Holding the node's
* lowest point at 0.2 V for at least a tank period (57 ns at ff_hot to
* 144 ns at ss_cold) leaves it at the clamp level plus the swing, near voff,
* whatever the phase.
XFP vdda gate sw_p vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XFN vdda gate sw_n vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* settle rail, about one PMOS gate voltage above voff while settle is high
* When the tail starts, the tank's common mode falls by 0.3 to 0.5 V and the
* off nodes follow it through the MIMs. The bias resistors alone would take
* the charge back from voff, which the string cannot supply, so the nodes are
* lifted from vdda under settle instead, and voff drives only gates. The rail
* takes 1.5 to 4.5 uA from settle and falls to 0 V through XRK when settle falls.
* XRS is kept small because its channel charge, drawn as settle rises, pulls
* the rail below ground (to -0.17 V at ff_hot with a 0.5/4 um device).
XRS rail vssa settle vdda sg13_lv_pmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRF vssa voff rail vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRK rail voff vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* settle followers, nodes within 0.1 V of voff by the end of settle
XSP vdda rail sw_p vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN vdda rail sw_n vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
