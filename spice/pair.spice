* complementary cross-coupled pair with wake-up kick
.subckt pair tank_p tank_n tail kick vdda vssa

* NMOS pair, W/L 80 puts 90 uA near an inversion coefficient of 1.5 at ss_cold
* Drawn as four units of 5 fingers a device in ABBA rows, so every unit has
* one outer drain strip and the junction areas are those of that split.
XMN1 tank_p tank_n tail vssa sg13_lv_nmos w=80u l=1u ng=20 as=17.6p ad=17.6p ps=104.8u pd=104.8u
XMN2 tank_n tank_p tail vssa sg13_lv_nmos w=80u l=1u ng=20 as=17.6p ad=17.6p ps=104.8u pd=104.8u

* PMOS pair, W/L 300 for the same inversion level
* Fingers stay under 4 um because wide single fingers of this model show a
* threshold about 0.2 V higher, which the ss_cold stack cannot afford.
* Drawn as eight units of 10 fingers a device, with the sources outside.
XMP1 tank_p tank_n vdda vdda sg13_lv_pmos w=300u l=1u ng=80 as=66p ad=57p ps=395.2u pd=330.4u
XMP2 tank_n tank_p vdda vdda sg13_lv_pmos w=300u l=1u ng=80 as=66p ad=57p ps=395.2u pd=330.4u

* kick, a current step out of tank_n
* A rising kick starts v(tank_p)-v(tank_n) as a sine from its rising zero
* crossing. Long and narrow, so it sinks a few uA and loads the tank with
* its output resistance only. Off with kick low in power-down.
XKICK tank_n kick vssa vssa sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
