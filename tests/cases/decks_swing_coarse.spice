* coarse bank stand-in, switch nodes as known functions of the tank
* An off unit's nodes sit at its coarse_b line plus coarse_couple of half the
* differential swing, in phase with their own tank pin. An on unit's nodes sit
* at 0 V. The decoded code goes out on swing_code for the pair stand-in. Bit
* 0's switch is a device stand-in for the device budget.

.subckt coarsedac tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa
Rvoff voff vssa 1G
Bp0 sw_p0 vssa V = v(coarse0_b,vssa)*(1 + coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bn0 sw_n0 vssa V = v(coarse0_b,vssa)*(1 - coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bp1 sw_p1 vssa V = v(coarse1_b,vssa)*(1 + coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bn1 sw_n1 vssa V = v(coarse1_b,vssa)*(1 - coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bp2 sw_p2 vssa V = v(coarse2_b,vssa)*(1 + coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bn2 sw_n2 vssa V = v(coarse2_b,vssa)*(1 - coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bp3 sw_p3 vssa V = v(coarse3_b,vssa)*(1 + coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bn3 sw_n3 vssa V = v(coarse3_b,vssa)*(1 - coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bp4 sw_p4 vssa V = v(coarse4_b,vssa)*(1 + coarse_couple*v(tank_p,tank_n)/(2*vdd))
Bn4 sw_n4 vssa V = v(coarse4_b,vssa)*(1 - coarse_couple*v(tank_p,tank_n)/(2*vdd))
XSWITCH0 sw_p0 coarse0 sw_n0 vssa sg13_lv_nmos w=1u l=0.13u
Bcode swing_code 0 V = 0.5*((1 + tanh(40*(v(coarse0,vssa) - 0.6))) + 2*(1 + tanh(40*(v(coarse1,vssa) - 0.6)))
+ + 4*(1 + tanh(40*(v(coarse2,vssa) - 0.6))) + 8*(1 + tanh(40*(v(coarse3,vssa) - 0.6))) + 16*(1 + tanh(40*(v(coarse4,vssa) - 0.6))))
.ends
