* pair stand-in with no dc operating point
* A source across the tail asks for its own voltage plus 1 V, which no
* solution meets.

.subckt pair tank_p tank_n tail kick vdda vssa
Gnegative tank_p tank_n tank_p tank_n {-pair_g}
Ecommon mid vssa vdda vssa {pair_cm}
Rcommonp tank_p mid 100Meg
Rcommonn tank_n mid 100Meg
Btrap vssa tail V = v(vssa,tail) + 1
.ends
