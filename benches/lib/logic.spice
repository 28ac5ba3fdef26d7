* Loop logic as a d_cosim model with kit standard cells on its outputs

* Needs build/cosim/logic_cosim.so from scripts/build_cosim.sh and the parameter vddd.
* Bit 0 of every bus is its least significant bit (coarse0, tail0, kp0, ki0, c0, t0).
.subckt logic ref_clk pd rst_n dec
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b settle bs bs_b ready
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
+ [d_en_b d_bs_b d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0
+ d_clk_cmp d_kick d_en d_bs d_ready d_settle d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] logic_rtl
.model logic_rtl d_cosim(simulation="$ROOT/build/cosim/logic_cosim.so" delay=100p)

* output bridges
* Every a_ node is the inverter input, the inverse of the line it is named
* after. d_cosim starts its outputs at 0, which both bridges turn into the
* reset level of the line (low for the lines, high for the complements), so
* the first operating point is the power-down state after reset.
abridge_out [d_clk_cmp d_kick d_en d_settle d_bs d_ready]
+ [a_clk_cmp a_kick a_en a_settle a_bs a_ready] logic_out
.model logic_out dac_bridge(out_low={vddd} out_high=0 out_undef={vddd/2} t_rise=100p t_fall=100p)
abridge_complement [d_en_b d_bs_b]
+ [a_en_b a_bs_b] logic_complement
.model logic_complement dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* output drivers
* One kit inverter a switching line, x4 on clk_cmp, bs and bs_b and x1 on the rest.
xclk_cmp clk_cmp a_clk_cmp vddd vssd sg13g2_inv_4
xbs bs a_bs vddd vssd sg13g2_inv_4
xbs_b bs_b a_bs_b vddd vssd sg13g2_inv_4
xkick kick a_kick vddd vssd sg13g2_inv_1
xen en a_en vddd vssd sg13g2_inv_1
xsettle settle a_settle vddd vssd sg13g2_inv_1
xready ready a_ready vddd vssd sg13g2_inv_1
xen_b en_b a_en_b vddd vssd sg13g2_inv_1

* static code lines
* The coarse and tail codes hold still from pd release on, so each is fed
* through the output resistance of the x1 inverter that drives it (1.8 kohm
* pulling up, 1.0 kohm pulling down at tt) instead of the cell itself. Kit
* transistors set the whole-loop run time and 18 cells were a third of it.
abridge_code [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [s_t7 s_t6 s_t5 s_t4 s_t3 s_t2 s_t1 s_t0] logic_complement
* The coarse vectors carry the inverse code, because the bank resets to all units on.
abridge_coarse [d_c4 d_c3 d_c2 d_c1 d_c0]
+ [s_c4 s_c3 s_c2 s_c1 s_c0] logic_out
abridge_coarse_b [d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [s_cb4 s_cb3 s_cb2 s_cb1 s_cb0] logic_complement
rc0 s_c0 c0 1.5k
rc1 s_c1 c1 1.5k
rc2 s_c2 c2 1.5k
rc3 s_c3 c3 1.5k
rc4 s_c4 c4 1.5k
rcb0 s_cb0 cb0 1.5k
rcb1 s_cb1 cb1 1.5k
rcb2 s_cb2 cb2 1.5k
rcb3 s_cb3 cb3 1.5k
rcb4 s_cb4 cb4 1.5k
rt0 s_t0 t0 1.5k
rt1 s_t1 t1 1.5k
rt2 s_t2 t2 1.5k
rt3 s_t3 t3 1.5k
rt4 s_t4 t4 1.5k
rt5 s_t5 t5 1.5k
rt6 s_t6 t6 1.5k
rt7 s_t7 t7 1.5k
.ends logic
