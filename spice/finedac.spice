* 1-bit fine capacitor bank, 1.6 pF differential
.subckt finedac tank_p tank_n bs bs_b voff vdda vssa

* series MIM pair, 3.2 pF each, bottom plate on the tank pin
XCP sw_p tank_p cap_cmim w=46.14u l=46.14u
XCN sw_n tank_n cap_cmim w=46.14u l=46.14u

* switch, 30 ohm at ss_cold, 0.5 % of Rp when on
XS sw_p bs sw_n vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* switch-node bias, 250 kohm to bs_b, 0.5 % of Rp when off
XRP sw_p bs_b vssa rhigh w=0.5u l=84.6u
XRN sw_n bs_b vssa rhigh w=0.5u l=84.6u

* clamps, pull the nodes to 0 V within about 2 ns of a rising bs
* The switch conducts only once its nodes fall below vdd less a threshold,
* so a slow clamp keeps the capacitor out after every rising bs. With 1 um
* clamps that lateness made the step at density 0.25 2 % smaller than at
* 0.75 at ss_cold. They load nothing in the on state because the switch
* nodes are a differential ground then.
XDP sw_p bs vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDN sw_n bs vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* recharge after a falling bs, a few ns on charge_b
* The resistors alone would take about 0.8 us to lift the nodes after a
* falling bs, and a half-off switch loads the tank hard meanwhile. The
* pulse is kept short because the MIMs stay in the tank while it lasts,
* which would make the step depend on the bs pattern.
XUP sw_p charge_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XUN sw_n charge_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bs delayed by an RC, tau about 4 ns
* The pulse lasts about one tau (2.7 to 8.0 ns over the corners), long enough for
* the recharge devices to lift the switch nodes past the pin swing and short
* enough that the MIMs add no pattern-dependent step.
XRD bs late vssa rhigh w=0.5u l=14.7u
XCD late vssa cap_cmim w=8.16u l=8.16u

* charge_b low while bs_b is high and the delayed bs still is
* 1 um devices are plenty for the two 8 um recharge gates, about 40 fF.
XNA charge_b bs_b mid vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB mid late vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA charge_b bs_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB charge_b late vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire-load estimates, charge_b runs to both halves of the fine DAC
CWC charge_b vssa 10f
CWL late vssa 2f
.ends
