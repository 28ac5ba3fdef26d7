* pair stand-in that holds the tail at pair_tail
* The tank pins hang on 10 kohm from vdda, and pair_push runs from tank_p to
* tank_n through the coil to unbalance the core.

.subckt pair tank_p tank_n tail kick vdda vssa
Rp tank_p vdda 10k
Rn tank_n vdda 10k
Ipush tank_p tank_n {pair_push}
Btail tail vssa V = pair_tail
Rkick kick vssa 1G
.ends
