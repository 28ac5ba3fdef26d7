* pair stand-in that drives the tank at a set frequency
* Once kick is high a sine current of pair_drive peak runs across the tank at
* pair_f0, moved by pair_push per ampere of tail current away from
* pair_tail_nominal. The tank's own admittance then sets the amplitude, and
* pair_r is the only noise the pair adds at the frozen point.

.subckt pair tank_p tank_n tail kick vdda vssa
Vsense vdda top 0
Rtail top tail {pair_tail_r}
Bdrive tank_n tank_p I = pair_drive*0.5*(1 + tanh(40*(v(kick,vssa) - 0.6)))
+ *sin(2*pi*(pair_f0 + pair_push*(i(Vsense) - pair_tail_nominal))*time)
Rloss tank_p tank_n {pair_r}
Ecommon mid vssa vdda vssa {pair_cm}
Rcommonp tank_p mid {pair_cm_r}
Rcommonn tank_n mid {pair_cm_r}
Rleak vdda vssa {pair_leak_r}
.ends
