* bias, tail DAC and recharge pulse stand-ins for the swing deck
* The pair stand-in holds the tail, so the DAC and bias only load it with
* 1 Gohm. charge_b is held at pulse_charge.

.subckt bias ibias nbias en en_b vssa
Rbias ibias vssa 1k
Rnbias nbias vssa 1G
.ends

.subckt taildac tail nbias code0 code1 code2 code3 code4 code5 code6 code7 en vssa
Rtail tail vssa 1G
.ends

.subckt finepulse bs bs_b charge_b vdda vssa
Bcharge charge_b vssa V = pulse_charge
.ends
