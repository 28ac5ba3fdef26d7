* tail bias mirror input, 40 uA in, 2 uA per DAC unit
.subckt bias ibias nbias en en_b vssa

* input switch, opens the ibias path with en low
XSW ibias en nbias vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* diode, 24 DAC units wide, 423 um2 of gate
* The diode's flicker noise reaches the tail amplified by the unit ratio, so it
* set the tail noise at six units (18 times at code 108, 31.7 Hz of the model's
* resolution at tt). At 24 units and 40 uA it is amplified 4.5 times.
* The units sit at 0.2 to 0.6 V of drain against about 0.3 V on the diode and
* carry 1.2 times its current density at tt, so 40 uA gives 2 uA a unit.
XDIODE nbias nbias vssa vssa sg13_lv_nmos w=302.4u l=1.4u ng=24 as=61.24p ad=57.46p ps=347u pd=320.6u

* nbias to ground in power-down
XGND nbias en_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire-load estimates
CWB nbias vssa 50f
CWI ibias vssa 30f
.ends
