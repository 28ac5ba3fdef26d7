* digitally controlled oscillator, leaves only
.subckt dco tank_p tank_n ibias kick en en_b settle bs bs_b
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ vdda vssa

Xpair tank_p tank_n tail kick vdda vssa pair
Xtaildac tail ibias tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ en en_b vdda vssa taildac
Xcoarse tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda vssa coarsedac
Xfine tank_p tank_n bs bs_b settle voff vdda vssa finedac
.ends
