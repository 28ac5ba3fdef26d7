* fine bank stand-in, switch nodes as known functions of the tank
* With bs low the nodes sit at bs_b plus fine_couple of half the differential
* swing, and with bs high at 0 V. The bs state goes out on swing_bs. The
* switch is a device stand-in for the device budget.

.subckt finedac tank_p tank_n bs bs_b settle voff vdda vssa
Bp sw_p vssa V = v(bs_b,vssa)*(1 + fine_couple*v(tank_p,tank_n)/(2*vdd))
Bn sw_n vssa V = v(bs_b,vssa)*(1 - fine_couple*v(tank_p,tank_n)/(2*vdd))
XSWITCH sw_p bs sw_n vssa sg13_lv_nmos w=1u l=0.13u
Bbs swing_bs 0 V = 0.5*(1 + tanh(40*(v(bs,vssa) - 0.6)))
.ends
