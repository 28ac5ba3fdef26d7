* ibias reference, bench: a kit PMOS current source from vdda
* The diode side sits on its own supply, so only the output device is counted with vdda.
* With the ibias path opened in power-down the output device falls into triode and only leaks.
.subckt reference out vdda vref vssa params: current=40u
Iref ref_gate vssa {current}
XMref ref_gate ref_gate vref vref sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=24.12u pd=12.76u
XMout out ref_gate vdda vdda sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=24.12u pd=12.76u
.ends reference
