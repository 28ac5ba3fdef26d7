* tail current DAC, 2 uA per LSB, with its mirror input and power-down footer
.subckt taildac tail ibias code0 code1 code2 code3 code4 code5 code6 code7 en en_b vdda vssa

* mirror input, 40 uA in, opened with en low
XSW ibias en nbias vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* diode, 24 DAC units wide, 423 um2 of gate
* The diode's flicker noise reaches the tail amplified by the unit ratio, so it
* set the tail noise at six units (18 times at code 108, 31.7 Hz of the model's
* resolution at tt). At 24 units and 40 uA it is amplified 4.5 times.
* The units sit at 0.2 to 0.6 V of drain against about 0.3 V on the diode and
* carry 1.2 times its current density at tt, so 40 uA gives 2 uA a unit.
XDIODE nbias nbias vssa vssa sg13_lv_nmos w=302.4u l=1.4u ng=24 as=61.24p ad=57.46p ps=347u pd=320.6u

* nbias to ground in power-down, slowly
* A tail cut at once leaves the tank ringing on the PMOS pair alone, and its
* peaks above vdda push charge back into the supply. The weak pull-down lets
* the tail current, and with it the swing, fall over a few microseconds.
XGND nbias en_b vssa vssa sg13_lv_nmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* footer, 13 mV at full code (510 uA) at ss_cold
* Four 7 um fingers, not one, because a single 7 um device drops 55 mV at
* full code. Leakage in power-down is set by the off DAC stack below it.
XFOOT tail hold dac vssa sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* footer gate, up within a few ns of en and down over about 2 us
* A diode from en left the gate a threshold short for the first microseconds
* of a wake, and the swing was still growing at the first decision. The PMOS
* pulls it to vdda while en_b is low, and when en falls the gate follows
* through the 2 Mohm alone.
XHOLD hold en_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRHOLD hold en vssa rhigh w=0.5u l=735u
XCHOLD hold vssa cap_cmim w=26u l=26u

* binary units, 12.6u/1.4u fingers, one fifth of the bias diode
* Weak inversion keeps the saturation voltage near 100 mV. The length is set by
* flicker noise: the tail current's 1/f noise moves the frequency through the
* pushing (about 1.2 kHz/uA), and at 0.7 um it alone cost 48 Hz rms in 3 kHz.
* Every bit is its own instance so bits mismatch independently.
XU0 d0 nbias vssa vssa sg13_lv_nmos w=12.6u l=1.4u ng=1 as=4.284p ad=4.284p ps=26.56u pd=26.56u
XU1 d1 nbias vssa vssa sg13_lv_nmos w=25.2u l=1.4u ng=2 as=8.568p ad=4.788p ps=53.12u pd=26.72u
XU2 d2 nbias vssa vssa sg13_lv_nmos w=50.4u l=1.4u ng=4 as=13.36p ad=9.576p ps=79.84u pd=53.44u
XU3 d3 nbias vssa vssa sg13_lv_nmos w=100.8u l=1.4u ng=8 as=22.94p ad=19.15p ps=133.3u pd=106.9u
XU4 d4 nbias vssa vssa sg13_lv_nmos w=201.6u l=1.4u ng=16 as=42.08p ad=38.3p ps=240.2u pd=213.8u
XU5 d5 nbias vssa vssa sg13_lv_nmos w=403.2u l=1.4u ng=32 as=80.38p ad=76.6p ps=454u pd=427.6u
XU6 d6 nbias vssa vssa sg13_lv_nmos w=806.4u l=1.4u ng=64 as=157p ad=153.2p ps=881.4u pd=855u
XU7 d7 nbias vssa vssa sg13_lv_nmos w=1612.8u l=1.4u ng=128 as=310.2p ad=306.4p ps=1736u pd=1710u

* bit switches in the drains, about 2 mV at each bit's full current
* A series switch needs no complement and no gate steering, which keeps the
* static code lines to one driver each. Widths scale with the bit current.
XS0 dac code0 d0 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1 dac code1 d1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2 dac code2 d2 vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 dac code3 d3 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4 dac code4 d4 vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=1.52p ps=13.06u pd=6.76u
XS5 dac code5 d5 vssa sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=24.12u pd=12.76u
XS6 dac code6 d6 vssa sg13_lv_nmos w=32u l=0.13u ng=8 as=7.84p ad=6.08p ps=44.24u pd=24.56u
XS7 dac code7 d7 vssa sg13_lv_nmos w=64u l=0.13u ng=16 as=15.04p ad=12.16p ps=84.48u pd=49.12u

* wire-load estimates
CWT tail vssa 30f
CWD dac vssa 150f
CWB nbias vssa 50f
CWI ibias vssa 30f
.ends
