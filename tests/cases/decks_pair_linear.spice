* pair stand-in, a plain negative conductance across the tank

.subckt pair tank_p tank_n tail kick vdda vssa
Gnegative tank_p tank_n tank_p tank_n {-pair_g}
Ecommon mid vssa vdda vssa {pair_cm}
Rcommonp tank_p mid 100Meg
Rcommonn tank_n mid 100Meg
Rtail vdda tail {pair_tail_r}
.ends
