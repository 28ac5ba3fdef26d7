* tail DAC and mirror stand-in, with named noise sources
* The tail DAC sinks tail_unit a code step at 40 uA of bench current, scaled
* with the bench current, and nothing with en low. The bias input opens with en low.
* Every switch is a B source of 1 mohm on and 1 Tohm off. The devices that
* dco_noise reads by name are noise currents of the OpenVAF stand-in: each
* tail DAC device adds tail_flicker/f to the tail, and each bias device
* bias_flicker/f into the 10 kohm diode, which reaches the tail amplified by
* the DAC's transconductance. tail_white is the only white noise, and with
* tail_follow at 0 the tail stops following the bench current.

.model standin_tail_flicker standin_noise flicker={tail_flicker}
.model standin_bias_flicker standin_noise flicker={bias_flicker}
.model standin_white standin_noise white={tail_white}

.subckt noise_tail d s
Nsg13_lv_nmos d s standin_tail_flicker
.ends

.subckt noise_bias d s
Nsg13_lv_nmos d s standin_bias_flicker
.ends

* 40 uA into 2.5 kohm gives 0.1 V on nbias, which the DAC takes as one unit

.subckt taildac tail ibias code0 code1 code2 code3 code4 code5 code6 code7 en en_b vdda vssa
Bswitch ibias diode I = v(ibias,diode)*(1k*0.5*(1 + tanh(40*(v(en,vssa) - 0.6))) + 1p)
Rdiode diode vssa 2.5k noisy=0
Bnbias nbias vssa V = v(diode,vssa)*0.5*(1 + tanh(40*(v(en,vssa) - 0.6)))
XDIODE diode vssa noise_bias
XSW diode vssa noise_bias
XGND diode vssa noise_bias
Btail tail vssa I = tail_unit*(1 - tail_follow + tail_follow*v(nbias,vssa)/0.1)*0.5*(1 + tanh(40*(v(en,vssa) - 0.6)))
+ *0.5*(1*(1 + tanh(40*(v(code0,vssa) - 0.6))) + 2*(1 + tanh(40*(v(code1,vssa) - 0.6))) + 4*(1 + tanh(40*(v(code2,vssa) - 0.6))) + 8*(1 + tanh(40*(v(code3,vssa) - 0.6)))
+ + 16*(1 + tanh(40*(v(code4,vssa) - 0.6))) + 32*(1 + tanh(40*(v(code5,vssa) - 0.6))) + 64*(1 + tanh(40*(v(code6,vssa) - 0.6))) + 128*(1 + tanh(40*(v(code7,vssa) - 0.6))))
XU0 tail vssa noise_tail
XU1 tail vssa noise_tail
XU2 tail vssa noise_tail
XU3 tail vssa noise_tail
XU4 tail vssa noise_tail
XU5 tail vssa noise_tail
XU6 tail vssa noise_tail
XU7 tail vssa noise_tail
XS0 tail vssa noise_tail
XS1 tail vssa noise_tail
XS2 tail vssa noise_tail
XS3 tail vssa noise_tail
XS4 tail vssa noise_tail
XS5 tail vssa noise_tail
XS6 tail vssa noise_tail
XS7 tail vssa noise_tail
XFOOT tail vssa noise_tail
Nwhite tail vssa standin_white
.ends
