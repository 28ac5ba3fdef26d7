* loop logic stand-in
* en follows pd inverted, and clk_cmp and bs follow ref_clk while en is high,
* or always with logic_ungated at 1. The static lines copy the coarse and tail
* pins through 1.5 kohm, as the real wrapper's do.

.subckt logic ref_clk pd rst_n dec
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b settle bs bs_b ready
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vddd vssd
Bawake awake vssd V = 0.5*(1 - tanh(40*(v(pd,vssd) - 0.5*v(vddd,vssd))))
Bclock clock vssd V = 0.5*(1 + tanh(40*(v(ref_clk,vssd) - 0.5*v(vddd,vssd))))
Ben en vssd V = v(vddd,vssd)*v(awake)
Ben_b en_b vssd V = v(vddd,vssd)*(1 - v(awake))
Bkick kick vssd V = v(vddd,vssd)*v(awake)
Bsettle settle vssd V = 0
Bready ready vssd V = v(vddd,vssd)*v(awake)*0.5*(1 + tanh(1e8*(time - logic_ready_at)))
Bclk_cmp clk_cmp vssd V = v(vddd,vssd)*v(clock)*max(v(awake), logic_ungated)
Bbs bs vssd V = v(vddd,vssd)*v(clock)*max(v(awake), logic_ungated)
Bbs_b bs_b vssd V = v(vddd,vssd)*(1 - v(clock)*max(v(awake), logic_ungated))

Bc0 s_c0 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(coarse0,vssd) - 0.5*v(vddd,vssd))))
Rc0 s_c0 c0 1.5k
Bcb0 s_cb0 vssd V = v(vddd,vssd)*0.5*(1 - tanh(40*(v(coarse0,vssd) - 0.5*v(vddd,vssd))))
Rcb0 s_cb0 cb0 1.5k
Bc1 s_c1 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(coarse1,vssd) - 0.5*v(vddd,vssd))))
Rc1 s_c1 c1 1.5k
Bcb1 s_cb1 vssd V = v(vddd,vssd)*0.5*(1 - tanh(40*(v(coarse1,vssd) - 0.5*v(vddd,vssd))))
Rcb1 s_cb1 cb1 1.5k
Bc2 s_c2 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(coarse2,vssd) - 0.5*v(vddd,vssd))))
Rc2 s_c2 c2 1.5k
Bcb2 s_cb2 vssd V = v(vddd,vssd)*0.5*(1 - tanh(40*(v(coarse2,vssd) - 0.5*v(vddd,vssd))))
Rcb2 s_cb2 cb2 1.5k
Bc3 s_c3 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(coarse3,vssd) - 0.5*v(vddd,vssd))))
Rc3 s_c3 c3 1.5k
Bcb3 s_cb3 vssd V = v(vddd,vssd)*0.5*(1 - tanh(40*(v(coarse3,vssd) - 0.5*v(vddd,vssd))))
Rcb3 s_cb3 cb3 1.5k
Bc4 s_c4 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(coarse4,vssd) - 0.5*v(vddd,vssd))))
Rc4 s_c4 c4 1.5k
Bcb4 s_cb4 vssd V = v(vddd,vssd)*0.5*(1 - tanh(40*(v(coarse4,vssd) - 0.5*v(vddd,vssd))))
Rcb4 s_cb4 cb4 1.5k
Bt0 s_t0 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail0,vssd) - 0.5*v(vddd,vssd))))
Rt0 s_t0 t0 1.5k
Bt1 s_t1 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail1,vssd) - 0.5*v(vddd,vssd))))
Rt1 s_t1 t1 1.5k
Bt2 s_t2 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail2,vssd) - 0.5*v(vddd,vssd))))
Rt2 s_t2 t2 1.5k
Bt3 s_t3 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail3,vssd) - 0.5*v(vddd,vssd))))
Rt3 s_t3 t3 1.5k
Bt4 s_t4 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail4,vssd) - 0.5*v(vddd,vssd))))
Rt4 s_t4 t4 1.5k
Bt5 s_t5 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail5,vssd) - 0.5*v(vddd,vssd))))
Rt5 s_t5 t5 1.5k
Bt6 s_t6 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail6,vssd) - 0.5*v(vddd,vssd))))
Rt6 s_t6 t6 1.5k
Bt7 s_t7 vssd V = v(vddd,vssd)*0.5*(1 + tanh(40*(v(tail7,vssd) - 0.5*v(vddd,vssd))))
Rt7 s_t7 t7 1.5k
.ends logic
