* ibias reference, bench: a kit PMOS current source from vdda
* The diode side sits on its own supply, so only the output device is counted with vdda.
* With the ibias path opened in power-down the output device falls into triode and only leaks.
.subckt reference out vdda vref vssa params: current=10u
Iref ref_gate vssa {current}
XMref ref_gate ref_gate vref vref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout out ref_gate vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends reference
