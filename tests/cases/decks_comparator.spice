* comparator stand-in for the deck tests
* q goes high at a clock edge when inp - inn exceeds the offset, and takes
* cmp_rise or cmp_fall to get there. Below 0.8 V of common mode the
* parameters ending in _low apply, above it those ending in _high. setb and
* resetb fall at cmp_half/cmp_cap each while the clock is high, and their
* difference moves by cmp_gm/2 per volt of input, through cmp_noise_r on
* each input for the input noise.

.subckt comparator inp inn clk q vdda vssa

* inputs through the noise resistors
Rnoisep inp gate_p {cmp_noise_r}
Rnoisen inn gate_n {cmp_noise_r}
Bclock high vssa V = 0.5*(1 + tanh(40*(v(clk,vssa) - 0.5*v(vdda,vssa))))

* integrating pair into setb and resetb, precharged while the clock is low
Bsinkp setb xset I = v(high)*(cmp_half + 0.5*cmp_gm*v(gate_p,gate_n))*0.5*(1 + tanh((v(setb,vssa) - 0.1)/0.02))
Bsinkn resetb xreset I = v(high)*(cmp_half - 0.5*cmp_gm*v(gate_p,gate_n))*0.5*(1 + tanh((v(resetb,vssa) - 0.1)/0.02))
Bprechargep vdda setb I = (1 - v(high))*v(vdda,setb)*0.01
Bprechargen vdda resetb I = (1 - v(high))*v(vdda,resetb)*0.01
Csetb setb vssa {cmp_cap}
Cresetb resetb vssa {cmp_cap}
Rsetp xset tail 1k
Rsetn xreset tail 1k
Rtail tail vssa 2k

* decision at the clock edge, offset by common mode
* The latch is analog on purpose. XSPICE flip-flops keep their state from one
* tran to the next, and the comparator deck runs a fresh tran for every trial.
Bdecide decide vssa V = 0.5*(1 + tanh((v(inp,inn) - (0.5*(v(inp,vssa) + v(inn,vssa)) < 0.8 ? cmp_offset_low : cmp_offset_high))/1u))
Bmaster vssa master I = 0.1*(1 - v(high))*(v(decide) - v(master))
Cmaster master vssa 0.1p
Bslave vssa slave I = 0.1*v(high)*(v(master) - v(slave))
Cslave slave vssa 0.1p
Rslave slave vssa 1T

* rise and fall delays, each a matched line
Bslave_copy slave_copy vssa V = v(slave)
Trise_low slave_copy vssa late_rise_low vssa Z0=50 TD={cmp_rise_low}
Rrise_low late_rise_low vssa 50
Tfall_low slave_copy vssa late_fall_low vssa Z0=50 TD={cmp_fall_low}
Rfall_low late_fall_low vssa 50
Trise_high slave_copy vssa late_rise_high vssa Z0=50 TD={cmp_rise_high}
Rrise_high late_rise_high vssa 50
Tfall_high slave_copy vssa late_fall_high vssa Z0=50 TD={cmp_fall_high}
Rfall_high late_fall_high vssa 50
Bout_low out_low vssa V = cmp_rise_low > cmp_fall_low ? min(v(late_rise_low), v(late_fall_low)) : max(v(late_rise_low), v(late_fall_low))
Bout_high out_high vssa V = cmp_rise_high > cmp_fall_high ? min(v(late_rise_high), v(late_fall_high)) : max(v(late_rise_high), v(late_fall_high))

* output, top level cmp_top of the supply
Bq q vssa V = cmp_top*v(vdda,vssa)*(0.5*(v(inp,vssa) + v(inn,vssa)) < 0.8 ? v(out_low) : v(out_high))
.ends comparator
