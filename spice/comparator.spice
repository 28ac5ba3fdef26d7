* StrongARM latched comparator with a NOR set-reset latch

.subckt comparator inp inn clk q vdda vssa

* input pair
* NMOS because the tank common mode reaches down to 0.5 V at ss_cold. L = 0.4 um keeps the
* threshold low (reverse short-channel effect). Kept small on purpose at 1.2 um2 a device: its
* noise is random time error that the loop needs as dither, and its larger offset (about 5 mV
* sigma) only moves the lock phase.
XM1 xset inp tail vssa sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2 xreset inn tail vssa sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* clocked tail
* Narrow and long on purpose. At 1.05 V common mode a strong tail drives the pair into triode
* early in the integration, and the offset of XM4 and XM5 then reaches the input amplified. With
* a 4/0.13 tail, 10 mV on the gate of XM4 read as 14 mV at the input, and with this one as 10 mV.
* At 0.5 V the pair itself limits the current.
XM3 tail clk vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled NMOS
* 3.6 um2 each, because their offset reaches the input with a gain near 1 at high common mode.
XM4 setb resetb xset vssa sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM5 resetb setb xreset vssa sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* cross-coupled PMOS
* Their offset reaches the input divided by 3 or more, so L = 0.2 um is enough.
XM6 setb resetb vdda vdda sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 resetb setb vdda vdda sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge, clk low
* xset and xreset are reset too, so no charge from the last decision is left to shift the next.
* Minimum width, because the channel charge and the speed of these devices kick the precharged
* nodes above vdda at every clock edge: at 1 um they reached 1.62 V at ff_hot.
XM8 setb clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 resetb clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 xset clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 xreset clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
* They isolate setb and resetb from the latch. A NAND latch on setb and resetb loaded them with
* gate capacitance that depended on the held state, which showed as about 3.5 mV of hysteresis.
XM12 set setb vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XM13 set setb vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XM14 reset resetb vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XM15 reset resetb vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u

* set-reset latch, q = nor(reset, qb)
* Standard-cell sizes, with the series PMOS doubled in width.
XM16 pq reset vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u
XM17 q qb pq vdda sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u
XM18 q reset vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XM19 q qb vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u

* qb = nor(set, q)
XM20 pqb set vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u
XM21 qb q pqb vdda sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.16u pd=5.16u
XM22 qb set vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XM23 qb q vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u

.ends comparator
