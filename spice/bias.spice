* tail bias mirror input, 10 uA in, 2 uA per DAC unit
.subckt bias ibias nbias en en_b vssa

* input switch, opens the ibias path with en low
XSW ibias en nbias vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* diode, five DAC units wide, 88 um2 of gate
* Its flicker noise reaches the tail 18 times amplified at code 90, so its area
* matters more than any unit's.
XDIODE nbias nbias vssa vssa sg13_lv_nmos w=63u l=1.4u ng=5 as=13.86p ad=13.86p ps=80u pd=80u

* nbias to ground in power-down
XGND nbias en_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire-load estimates
CWB nbias vssa 50f
CWI ibias vssa 30f
.ends
