* teatouchlock analog top, leaves and the level above only
.subckt teatouchlock_analog tank_p tank_n ibias clk_cmp kick en en_b settle bs bs_b
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 dec vdda vssa

Xdco tank_p tank_n ibias kick en en_b settle bs bs_b
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vdda vssa dco

Xcomparator tank_p tank_n clk_cmp dec vdda vssa comparator
.ends teatouchlock_analog
