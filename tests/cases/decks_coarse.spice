* coarse bank stand-in, ideal capacitors behind ideal switches
* Every switch is a B source of 1 mohm on and 1 Tohm off, because ngspice's own
* switch dropped out of the .ac here.

* bit k adds coarse_unit * 2^k * coarse_scalek across the tank
.subckt coarsedac tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa
Rvoff voff vssa 1G
Rfixed tank_p tank_n {coarse_r}
Cfixed tank_p tank_n {coarse_c}
Bswitch0 tank_p a0 I = v(tank_p,a0)*(1k*0.5*(1 + tanh(40*(v(coarse0,vssa) - 0.6))) + 1p)
C0 a0 tank_n {coarse_unit*coarse_scale0}
Bswitch1 tank_p a1 I = v(tank_p,a1)*(1k*0.5*(1 + tanh(40*(v(coarse1,vssa) - 0.6))) + 1p)
C1 a1 tank_n {2*coarse_unit*coarse_scale1}
Bswitch2 tank_p a2 I = v(tank_p,a2)*(1k*0.5*(1 + tanh(40*(v(coarse2,vssa) - 0.6))) + 1p)
C2 a2 tank_n {4*coarse_unit*coarse_scale2}
Bswitch3 tank_p a3 I = v(tank_p,a3)*(1k*0.5*(1 + tanh(40*(v(coarse3,vssa) - 0.6))) + 1p)
C3 a3 tank_n {8*coarse_unit*coarse_scale3}
Bswitch4 tank_p a4 I = v(tank_p,a4)*(1k*0.5*(1 + tanh(40*(v(coarse4,vssa) - 0.6))) + 1p)
C4 a4 tank_n {16*coarse_unit*coarse_scale4}
.ends
