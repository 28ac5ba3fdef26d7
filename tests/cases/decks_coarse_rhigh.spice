* coarse bank stand-in with the rhigh bias resistors that dco_noise reads by name
* Each bit is a series pair of ideal capacitors, 2 x coarse_unit x 2^k a side,
* across a B-source switch (1 mohm on, 1 Tohm off), and its switch nodes sit on
* the complement line through two rhigh stand-ins. rhigh is a resistor of
* rhigh_sheet ohm a square from the OpenVAF stand-in, with rhigh_loud times
* its thermal noise.

.model standin_rhigh standin_resistor

.subckt rhigh 1 2 bn params: w=0.5u l=1u
NR1 1 2 standin_rhigh r={rhigh_sheet*l/w} loud={rhigh_loud}
.ends

.subckt coarsedac tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa
Rvoff voff vssa 1G
CP0 sw_p0 tank_p {2*1*coarse_unit}
CN0 sw_n0 tank_n {2*1*coarse_unit}
Bswitch0 sw_p0 sw_n0 I = v(sw_p0,sw_n0)*(1k*0.5*(1 + tanh(40*(v(coarse0,vssa) - 0.6))) + 1p)
XRP0 sw_p0 coarse0_b vssa rhigh w=0.5u l=423u
XRN0 sw_n0 coarse0_b vssa rhigh w=0.5u l=423u
CP1 sw_p1 tank_p {2*2*coarse_unit}
CN1 sw_n1 tank_n {2*2*coarse_unit}
Bswitch1 sw_p1 sw_n1 I = v(sw_p1,sw_n1)*(1k*0.5*(1 + tanh(40*(v(coarse1,vssa) - 0.6))) + 1p)
XRP1 sw_p1 coarse1_b vssa rhigh w=0.5u l=423u
XRN1 sw_n1 coarse1_b vssa rhigh w=0.5u l=423u
CP2 sw_p2 tank_p {2*4*coarse_unit}
CN2 sw_n2 tank_n {2*4*coarse_unit}
Bswitch2 sw_p2 sw_n2 I = v(sw_p2,sw_n2)*(1k*0.5*(1 + tanh(40*(v(coarse2,vssa) - 0.6))) + 1p)
XRP2 sw_p2 coarse2_b vssa rhigh w=0.5u l=423u
XRN2 sw_n2 coarse2_b vssa rhigh w=0.5u l=423u
CP3 sw_p3 tank_p {2*8*coarse_unit}
CN3 sw_n3 tank_n {2*8*coarse_unit}
Bswitch3 sw_p3 sw_n3 I = v(sw_p3,sw_n3)*(1k*0.5*(1 + tanh(40*(v(coarse3,vssa) - 0.6))) + 1p)
XRP3 sw_p3 coarse3_b vssa rhigh w=0.5u l=423u
XRN3 sw_n3 coarse3_b vssa rhigh w=0.5u l=423u
CP4 sw_p4 tank_p {2*16*coarse_unit}
CN4 sw_n4 tank_n {2*16*coarse_unit}
Bswitch4 sw_p4 sw_n4 I = v(sw_p4,sw_n4)*(1k*0.5*(1 + tanh(40*(v(coarse4,vssa) - 0.6))) + 1p)
XRP4 sw_p4 coarse4_b vssa rhigh w=0.5u l=423u
XRN4 sw_n4 coarse4_b vssa rhigh w=0.5u l=423u
.ends
