* complementary cross-coupled pair with wake-up kick
.subckt pair tank_p tank_n tail kick vdda vssa

* NMOS pair, W/L 80 puts 90 uA near an inversion coefficient of 1.5 at ss_cold
XMN1 tank_p tank_n tail vssa sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XMN2 tank_n tank_p tail vssa sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* PMOS pair, W/L 300 for the same inversion level
* Fingers stay under 4 um because wide single fingers of this model show a
* threshold about 0.2 V higher, which the ss_cold stack cannot afford.
XMP1 tank_p tank_n vdda vdda sg13_lv_pmos w=300u l=1u ng=80 as=58.12p ad=57p ps=338.5u pd=330.4u
XMP2 tank_n tank_p vdda vdda sg13_lv_pmos w=300u l=1u ng=80 as=58.12p ad=57p ps=338.5u pd=330.4u

* kick, a current step out of tank_n
* A rising kick starts v(tank_p)-v(tank_n) as a sine from its rising zero
* crossing. Long and narrow, so it sinks a few uA and loads the tank with
* its output resistance only. Off with kick low in power-down.
XKICK tank_n kick vssa vssa sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire-load estimates
CWP tank_p vssa 40f
CWN tank_n vssa 40f
CWT tail vssa 20f
.ends
