* kit standard cells as ideal gates for the deck tests
* Each output is a tanh of the input about half the supply behind 100 ohm.

.subckt sg13g2_buf_1 X A VDD VSS
Bout out VSS V = 0.5*v(VDD,VSS)*(1 + tanh(40*(v(A,VSS) - 0.5*v(VDD,VSS))))
Rout out X 100
.ends

.subckt sg13g2_buf_4 X A VDD VSS
Bout out VSS V = 0.5*v(VDD,VSS)*(1 + tanh(40*(v(A,VSS) - 0.5*v(VDD,VSS))))
Rout out X 100
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
Bout out VSS V = 0.5*v(VDD,VSS)*(1 - tanh(40*(v(A,VSS) - 0.5*v(VDD,VSS))))
Rout out Y 100
.ends

.subckt sg13g2_inv_4 Y A VDD VSS
Bout out VSS V = 0.5*v(VDD,VSS)*(1 - tanh(40*(v(A,VSS) - 0.5*v(VDD,VSS))))
Rout out Y 100
.ends
