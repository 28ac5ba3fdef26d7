* DCO device voltages against the device budget, running at full swing
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/dco.spice

.param coarse_code=0 tail_code=108 fine_on=0 toggle=0 edge=100p

* supplies and bench current
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
IREF vref ibias 40u

* tank, coil with its series loss, external capacitor, pads
LCOIL tank_p coil 550n
RCOIL coil tank_n 2.76
CEXT tank_p tank_n 60p
CPADP tank_p 0 1p
CPADN tank_n 0 1p

* bs through kit cells, as the logic drives bs and bs_b
* Toggling, bs alternates every reference period from 1 us on, density 0.5.
VBS bs_mid 0 {vddd*fine_on}
VBSTOGGLE bs_in bs_mid pulse(0 {vddd*toggle} 1u {edge} {edge} 333.2n 666.7n)
RBS bs_in bs_drv 1k
XBBS bs bs_drv vddd 0 sg13g2_buf_1
XIBS bs_b bs_drv vddd 0 sg13g2_inv_1

* kick, one edge through a kit cell
VKICK kick_in 0 pwl(0 0 50n 0 {50n + edge} {vddd})
RKICK kick_in kick_drv 1k
XKICK kick kick_drv vddd 0 sg13g2_buf_1

* static lines through 1 kohm, as the driving cells hold them
VEN en_in 0 {vddd}
REN en_in en 1k
VSETTLE settle_in 0 0
RSETTLE settle_in settle 1k
VENB en_b_in 0 0
RENB en_b_in en_b 1k
VC0 c0_in 0 {vddd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
VC1 c1_in 0 {vddd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
VC2 c2_in 0 {vddd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
VC3 c3_in 0 {vddd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
VC4 c4_in 0 {vddd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
RC0 c0_in coarse0 1k
RC1 c1_in coarse1 1k
RC2 c2_in coarse2 1k
RC3 c3_in coarse3 1k
RC4 c4_in coarse4 1k
VCB0 cb0_in 0 {vddd*(1-floor(coarse_code/1)+2*floor(coarse_code/2))}
VCB1 cb1_in 0 {vddd*(1-floor(coarse_code/2)+2*floor(coarse_code/4))}
VCB2 cb2_in 0 {vddd*(1-floor(coarse_code/4)+2*floor(coarse_code/8))}
VCB3 cb3_in 0 {vddd*(1-floor(coarse_code/8)+2*floor(coarse_code/16))}
VCB4 cb4_in 0 {vddd*(1-floor(coarse_code/16)+2*floor(coarse_code/32))}
RCB0 cb0_in coarse0_b 1k
RCB1 cb1_in coarse1_b 1k
RCB2 cb2_in coarse2_b 1k
RCB3 cb3_in coarse3_b 1k
RCB4 cb4_in coarse4_b 1k
VT0 t0_in 0 {vddd*(floor(tail_code/1)-2*floor(tail_code/2))}
VT1 t1_in 0 {vddd*(floor(tail_code/2)-2*floor(tail_code/4))}
VT2 t2_in 0 {vddd*(floor(tail_code/4)-2*floor(tail_code/8))}
VT3 t3_in 0 {vddd*(floor(tail_code/8)-2*floor(tail_code/16))}
VT4 t4_in 0 {vddd*(floor(tail_code/16)-2*floor(tail_code/32))}
VT5 t5_in 0 {vddd*(floor(tail_code/32)-2*floor(tail_code/64))}
VT6 t6_in 0 {vddd*(floor(tail_code/64)-2*floor(tail_code/128))}
VT7 t7_in 0 {vddd*(floor(tail_code/128)-2*floor(tail_code/256))}
RT0 t0_in tail0 1k
RT1 t1_in tail1 1k
RT2 t2_in tail2 1k
RT3 t3_in tail3 1k
RT4 t4_in tail4 1k
RT5 t5_in tail5 1k
RT6 t6_in tail6 1k
RT7 t7_in tail7 1k

Xdco tank_p tank_n ibias kick en en_b settle bs bs_b
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ vdda 0 dco

.control
set num_threads=1

* Every case writes its node voltages, and benches/devices.py holds each MOS
* device below xdco to the budget over the whole transient, kick included.
* Cases 1 to 3 are code 0, which has the largest swing, with bs low, high and
* toggling, and cases 4 and 5 code 31, the most units on, with bs low and high.
* The maximum step is 0.4 ns. It reads the least margin within 0.5 mV of a
* 0.2 ns step at tt and ff_hot, and halves the run and the raw files.
foreach case 1 2 3 4 5
  if $case = 1
    alterparam coarse_code = 0
    alterparam fine_on = 0
    alterparam toggle = 0
  end
  if $case = 2
    alterparam coarse_code = 0
    alterparam fine_on = 1
    alterparam toggle = 0
  end
  if $case = 3
    alterparam coarse_code = 0
    alterparam fine_on = 0
    alterparam toggle = 1
  end
  if $case = 4
    alterparam coarse_code = 31
    alterparam fine_on = 0
    alterparam toggle = 0
  end
  if $case = 5
    alterparam coarse_code = 31
    alterparam fine_on = 1
    alterparam toggle = 0
  end
  reset
  save all
  tran 0.4n 5u 0 0.4n

* steady window, the last microsecond, against the one before
  let steady = time ge 4u
  let before = (time ge 3u)*(time lt 4u)
  let vd = v(tank_p) - v(tank_n)
  let amplitude = vecmax(abs(vd)*steady)
  let drift = abs(amplitude/vecmax(abs(vd)*before) - 1)
  echo "case $case: amplitude $&amplitude V"
  if amplitude < 0.05
    echo "Error: no oscillation in case $case"
  end
  if drift > 0.02
    echo "Error: amplitude still moving in case $case"
  end
  write swing_{$case}.raw
  destroy all
end
.endc
.end
