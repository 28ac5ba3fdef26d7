* tail DAC and mirror stand-in
* The tail DAC sinks tail_unit a code step at 40 uA of bench current, scaled
* with the bench current, and nothing with en low. The bias input opens with en low.
* Every switch is a B source of 1 mohm on and 1 Tohm off.

* 40 uA into 2.5 kohm gives 0.1 V on nbias, which the DAC takes as one unit

.subckt taildac tail ibias code0 code1 code2 code3 code4 code5 code6 code7 en en_b vdda vssa
Bswitch ibias diode I = v(ibias,diode)*(1k*0.5*(1 + tanh(40*(v(en,vssa) - 0.6))) + 1p)
Rdiode diode vssa 2.5k
Bnbias nbias vssa V = v(diode,vssa)*0.5*(1 + tanh(40*(v(en,vssa) - 0.6)))
Btail tail vssa I = tail_unit*v(nbias,vssa)/0.1*0.5*(1 + tanh(40*(v(en,vssa) - 0.6)))
+ *0.5*(1*(1 + tanh(40*(v(code0,vssa) - 0.6))) + 2*(1 + tanh(40*(v(code1,vssa) - 0.6))) + 4*(1 + tanh(40*(v(code2,vssa) - 0.6))) + 8*(1 + tanh(40*(v(code3,vssa) - 0.6)))
+ + 16*(1 + tanh(40*(v(code4,vssa) - 0.6))) + 32*(1 + tanh(40*(v(code5,vssa) - 0.6))) + 64*(1 + tanh(40*(v(code6,vssa) - 0.6))) + 128*(1 + tanh(40*(v(code7,vssa) - 0.6))))
.ends
