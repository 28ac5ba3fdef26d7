* fine bank stand-in, ideal parts behind B-source switches of 1 mohm and 1 Tohm

* fine_c and fine_r_on across the tank with bs high, fine_c_off and fine_r_off with bs low
.subckt finedac tank_p tank_n bs bs_b settle voff vdda vssa
Bon tank_p on I = v(tank_p,on)*(1k*0.5*(1 + tanh(40*(v(bs,vssa) - 0.6))) + 1p)
Ron on tank_n {fine_r_on}
Con on tank_n {fine_c}
Boff tank_p off I = v(tank_p,off)*(1k*0.5*(1 + tanh(40*(v(bs_b,vssa) - 0.6))) + 1p)
Roff off tank_n {fine_r_off}
Coff off tank_n {fine_c_off}
.ends
