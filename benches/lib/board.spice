* bench board: supplies, ibias reference and coil
* The deck sets the parameter inductance.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref 0 {vdd}
Xref ibias vdda vref 0 reference
Xcoil tank_p tank_n 0 coil inductance={inductance}
