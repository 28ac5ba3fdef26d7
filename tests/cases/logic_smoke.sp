* logic smoke test: wake from reset with a slow square wave on dec

.include $ROOT/benches/lib/logic.spice
.option method=gear

* supplies and reference
vddd vddd 0 {vddd}
vref ref_src 0 pulse(0 {vddd} 20n 100p 100p 83.233n 166.667n)
rref ref_src ref_clk 100
vrst rst_src 0 pwl(0 0 0.5u 0 0.5001u {vddd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vddd} 2u {vddd} 2.0001u 0)
rpd pd_src pd 1k
vdec dec_src 0 pulse(0 {vddd} 3u 100p 100p 2u 4u)
rdec dec_src dec 1k

* pins: coarse 19, tail 90, kp 9, ki 9
rco0 coarse0 vddd 1k
rco1 coarse1 vddd 1k
rco2 coarse2 0 1k
rco3 coarse3 0 1k
rco4 coarse4 vddd 1k
rta0 tail0 0 1k
rta1 tail1 vddd 1k
rta2 tail2 0 1k
rta3 tail3 vddd 1k
rta4 tail4 vddd 1k
rta5 tail5 0 1k
rta6 tail6 vddd 1k
rta7 tail7 0 1k
rkp0 kp0 vddd 1k
rkp1 kp1 0 1k
rkp2 kp2 0 1k
rkp3 kp3 vddd 1k
rki0 ki0 vddd 1k
rki1 ki1 0 1k
rki2 ki2 0 1k
rki3 ki3 vddd 1k

xlogic ref_clk pd rst_n dec coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b bs bs_b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vddd 0 logic

* loads
ccmp clk_cmp 0 20f
cbs bs 0 20f
cbsb bs_b 0 20f
ckick kick 0 5f

.control
set num_threads=1
save vddd clk_cmp kick en en_b bs bs_b c0 c1 c4 cb4 t1
tran 0.2n 20u 0 0.2n
let half = v(vddd)[0]/2
meas tran clk_cmp_first when v(clk_cmp)=half rise=1
meas tran kick_rise when v(kick)=half rise=1
meas tran en_rise when v(en)=half rise=1
meas tran bs_first when v(bs)=half rise=1
meas tran bs_b_first when v(bs_b)=half fall=1
meas tran c4_level find v(c4) at=19u
meas tran cb4_level find v(cb4) at=19u
meas tran en_b_level find v(en_b) at=19u
print clk_cmp_first kick_rise en_rise bs_first bs_b_first c4_level cb4_level en_b_level
.endc
.end
