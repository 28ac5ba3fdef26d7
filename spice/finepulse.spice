* fine-DAC recharge pulse after every falling bs
.subckt finepulse bs bs_b charge_b vdda vssa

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
