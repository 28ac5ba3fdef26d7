* bench reference stand-in, an ideal source that lets go as its output nears vdda

.subckt reference out vdda vref vssa params: current=40u
Bout vdda out I = current*0.5*(1 + tanh((v(vdda,out) - 0.1)/0.02))
.ends reference
