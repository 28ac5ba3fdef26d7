* tail DAC and mirror stand-in with a known step, bow and one wrong code
* The DAC sinks tail_unit per code at 40 uA of bench current and 0.4 V on the
* tail, scaled by 1 + tail_slope per volt away from 0.4 V. On top of the line
* it adds tail_bow LSB times c(255 - c)/127.5^2, peaking at mid scale, and
* tail_glitch LSB at code tail_glitch_code alone. tail_line_r loads each code
* line to ground.

.subckt taildac tail ibias code0 code1 code2 code3 code4 code5 code6 code7 en en_b vdda vssa
Rdiode ibias vssa 2.5k
Bnbias nbias vssa V = v(ibias,vssa)
Bcode c vssa V = 0.5*((1 + tanh(40*(v(code0,vssa) - 0.6))) + 2*(1 + tanh(40*(v(code1,vssa) - 0.6)))
+ + 4*(1 + tanh(40*(v(code2,vssa) - 0.6))) + 8*(1 + tanh(40*(v(code3,vssa) - 0.6)))
+ + 16*(1 + tanh(40*(v(code4,vssa) - 0.6))) + 32*(1 + tanh(40*(v(code5,vssa) - 0.6)))
+ + 64*(1 + tanh(40*(v(code6,vssa) - 0.6))) + 128*(1 + tanh(40*(v(code7,vssa) - 0.6))))
Btail tail vssa I = tail_unit*v(nbias,vssa)/0.1*(1 + tail_slope*(v(tail,vssa) - 0.4))
+ *(v(c,vssa) + tail_bow*v(c,vssa)*(255 - v(c,vssa))/16256.25 + tail_glitch*exp(-100*(v(c,vssa) - tail_glitch_code)^2))
Rload0 code0 vssa {tail_line_r}
Rload1 code1 vssa {tail_line_r}
Rload2 code2 vssa {tail_line_r}
Rload3 code3 vssa {tail_line_r}
Rload4 code4 vssa {tail_line_r}
Rload5 code5 vssa {tail_line_r}
Rload6 code6 vssa {tail_line_r}
Rload7 code7 vssa {tail_line_r}
.ends
