* the macro with its logic, reference clock and static pins
* The deck sets the parameters coarse_code, tail_code, kp_code and ki_code.
Xanalog tank_p tank_n ibias clk_cmp kick en en_b settle bs bs_b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 dec vdda 0 teatouchlock_analog
Xlogic ref_clk pd rst_n dec coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b settle bs bs_b ready c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vddd 0 logic

* reference clock, 6 MHz with 200 ps edges through 50 ohm
Vref_clk ref_clk_src 0 pulse(0 {vddd} 0 200p 200p 83.13n 166.667n)
Rref_clk ref_clk_src ref_clk 50

* static pins through 1 kohm
Vcoarse0 coarse0_src 0 {vddd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
Rcoarse0 coarse0_src coarse0 1k
Vcoarse1 coarse1_src 0 {vddd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
Rcoarse1 coarse1_src coarse1 1k
Vcoarse2 coarse2_src 0 {vddd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
Rcoarse2 coarse2_src coarse2 1k
Vcoarse3 coarse3_src 0 {vddd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
Rcoarse3 coarse3_src coarse3 1k
Vcoarse4 coarse4_src 0 {vddd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
Rcoarse4 coarse4_src coarse4 1k
Vtail0 tail0_src 0 {vddd*(floor(tail_code/1)-2*floor(tail_code/2))}
Rtail0 tail0_src tail0 1k
Vtail1 tail1_src 0 {vddd*(floor(tail_code/2)-2*floor(tail_code/4))}
Rtail1 tail1_src tail1 1k
Vtail2 tail2_src 0 {vddd*(floor(tail_code/4)-2*floor(tail_code/8))}
Rtail2 tail2_src tail2 1k
Vtail3 tail3_src 0 {vddd*(floor(tail_code/8)-2*floor(tail_code/16))}
Rtail3 tail3_src tail3 1k
Vtail4 tail4_src 0 {vddd*(floor(tail_code/16)-2*floor(tail_code/32))}
Rtail4 tail4_src tail4 1k
Vtail5 tail5_src 0 {vddd*(floor(tail_code/32)-2*floor(tail_code/64))}
Rtail5 tail5_src tail5 1k
Vtail6 tail6_src 0 {vddd*(floor(tail_code/64)-2*floor(tail_code/128))}
Rtail6 tail6_src tail6 1k
Vtail7 tail7_src 0 {vddd*(floor(tail_code/128)-2*floor(tail_code/256))}
Rtail7 tail7_src tail7 1k
Vkp0 kp0_src 0 {vddd*(floor(kp_code/1)-2*floor(kp_code/2))}
Rkp0 kp0_src kp0 1k
Vkp1 kp1_src 0 {vddd*(floor(kp_code/2)-2*floor(kp_code/4))}
Rkp1 kp1_src kp1 1k
Vkp2 kp2_src 0 {vddd*(floor(kp_code/4)-2*floor(kp_code/8))}
Rkp2 kp2_src kp2 1k
Vkp3 kp3_src 0 {vddd*(floor(kp_code/8)-2*floor(kp_code/16))}
Rkp3 kp3_src kp3 1k
Vki0 ki0_src 0 {vddd*(floor(ki_code/1)-2*floor(ki_code/2))}
Rki0 ki0_src ki0 1k
Vki1 ki1_src 0 {vddd*(floor(ki_code/2)-2*floor(ki_code/4))}
Rki1 ki1_src ki1 1k
Vki2 ki2_src 0 {vddd*(floor(ki_code/4)-2*floor(ki_code/8))}
Rki2 ki2_src ki2 1k
Vki3 ki3_src 0 {vddd*(floor(ki_code/8)-2*floor(ki_code/16))}
Rki3 ki3_src ki3 1k
