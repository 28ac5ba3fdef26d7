* tail DAC and mirror stand-in for the swing deck
* The pair stand-in holds the tail, so the DAC and bias only load it with
* 1 Gohm.

.subckt taildac tail ibias code0 code1 code2 code3 code4 code5 code6 code7 en en_b vdda vssa
Rbias ibias vssa 1k
Rnbias nbias vssa 1G
Rtail tail vssa 1G
.ends
