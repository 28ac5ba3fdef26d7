* Loop logic as a d_cosim model with kit standard cells on its outputs

* Needs build/cosim/logic_cosim.so from scripts/build_cosim.sh and the parameter vddd.
* Bit 0 of every bus is its least significant bit (coarse0, tail0, kp0, ki0, c0, t0).
.subckt logic ref_clk pd rst_n dec
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b bs bs_b charge_b
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vddd vssd

* input bridges
* d_cosim takes each packed vector most significant bit first, so the lists run from the top bit down.
abridge_in [ref_clk pd rst_n dec coarse4 coarse3 coarse2 coarse1 coarse0 tail7 tail6 tail5 tail4 tail3 tail2 tail1 tail0 kp3 kp2 kp1 kp0 ki3 ki2 ki1 ki0]
+ [d_ref_clk d_pd d_rst_n d_dec d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_tail7 d_tail6 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_kp3 d_kp2 d_kp1 d_kp0 d_ki3 d_ki2 d_ki1 d_ki0] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* RTL
* The complements come first because that is the order Verilator gives the two output vectors.
acosim [d_ref_clk d_pd d_rst_n d_dec d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_tail7 d_tail6 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0 d_kp3 d_kp2 d_kp1 d_kp0 d_ki3 d_ki2 d_ki1 d_ki0]
+ [d_charge_b d_en_b d_bs_b d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0
+ d_clk_cmp d_kick d_en d_bs d_ready d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] logic_rtl
.model logic_rtl d_cosim(simulation="$ROOT/build/cosim/logic_cosim.so" delay=100p)

* output bridges
* Every a_ node is the inverter input, the inverse of the line it is named
* after. d_cosim starts its outputs at 0, which both bridges turn into the
* reset level of the line (low for the lines, high for the complements), so
* the first operating point is the power-down state after reset.
abridge_out [d_clk_cmp d_kick d_en d_bs d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_clk_cmp a_kick a_en a_bs a_c4 a_c3 a_c2 a_c1 a_c0 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] logic_out
.model logic_out dac_bridge(out_low={vddd} out_high=0 out_undef={vddd/2} t_rise=100p t_fall=100p)
abridge_complement [d_charge_b d_en_b d_bs_b d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [a_charge_b a_en_b a_bs_b a_cb4 a_cb3 a_cb2 a_cb1 a_cb0] logic_complement
.model logic_complement dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* output drivers
* One kit inverter a line, x4 on clk_cmp, bs and bs_b and x1 on the rest. Each
* complement has its own inverter, so an unused one can be deleted.
xclk_cmp clk_cmp a_clk_cmp vddd vssd sg13g2_inv_4
xbs bs a_bs vddd vssd sg13g2_inv_4
xbs_b bs_b a_bs_b vddd vssd sg13g2_inv_4
xkick kick a_kick vddd vssd sg13g2_inv_1
xen en a_en vddd vssd sg13g2_inv_1
xen_b en_b a_en_b vddd vssd sg13g2_inv_1
xcharge_b charge_b a_charge_b vddd vssd sg13g2_inv_1
xc0 c0 a_c0 vddd vssd sg13g2_inv_1
xc1 c1 a_c1 vddd vssd sg13g2_inv_1
xc2 c2 a_c2 vddd vssd sg13g2_inv_1
xc3 c3 a_c3 vddd vssd sg13g2_inv_1
xc4 c4 a_c4 vddd vssd sg13g2_inv_1
xcb0 cb0 a_cb0 vddd vssd sg13g2_inv_1
xcb1 cb1 a_cb1 vddd vssd sg13g2_inv_1
xcb2 cb2 a_cb2 vddd vssd sg13g2_inv_1
xcb3 cb3 a_cb3 vddd vssd sg13g2_inv_1
xcb4 cb4 a_cb4 vddd vssd sg13g2_inv_1
xt0 t0 a_t0 vddd vssd sg13g2_inv_1
xt1 t1 a_t1 vddd vssd sg13g2_inv_1
xt2 t2 a_t2 vddd vssd sg13g2_inv_1
xt3 t3 a_t3 vddd vssd sg13g2_inv_1
xt4 t4 a_t4 vddd vssd sg13g2_inv_1
xt5 t5 a_t5 vddd vssd sg13g2_inv_1
xt6 t6 a_t6 vddd vssd sg13g2_inv_1
xt7 t7 a_t7 vddd vssd sg13g2_inv_1
.ends logic
