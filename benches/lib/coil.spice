* off-chip coil and capacitor, bench model
* Q of 30 at 24 MHz, so Rp is about 2.5 kohm and falls with f squared
.subckt coil tank_p tank_n vss params: inductance=550n
L1 tank_p coil_mid {inductance}
R1 coil_mid tank_n 2.76
C1 tank_p tank_n 60p

* pad and ESD
Cpad_p tank_p vss 1p
Cpad_n tank_n vss 1p
.ends coil
