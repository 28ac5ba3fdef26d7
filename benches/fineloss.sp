* DCO tank loss with bs toggling at its densest pattern
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/dco.spice

* bs takes bs_first in the first and bs_second in the second reference cycle
* of every two, from the second cycle on, shift quarter tank periods late.
* With 1 and 0 every second cycle ends in a falling bs and its recharge pulse.
.param coarse_code=19 tail_code=108 bs_first=0 bs_second=0 shift=0 cal=0
.param tref=333.333n edge=100p quarter=10.4n rcal=100k

* supplies and bench current
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 40u

* tank, coil with its series loss, external capacitor, pads
LCOIL tank_p coil 550n
RCOIL coil tank_n 2.76
CEXT tank_p tank_n 60p
CPADP tank_p 0 1p
CPADN tank_n 0 1p

* known extra loss for the calibration case, about 2.5 % of Rp
.if (cal == 1)
RCAL tank_p tank_n {rcal}
.endif

* bs pattern into kit inverters, as the logic drives bs and bs_b
VBS bs_in 0 pulse({vdd*(1-bs_second)} {vdd*(1-bs_first)}
+ {tref + shift*quarter} {edge} {edge} {tref - edge} {2*tref})
VBSB bs_b_in 0 pulse({vdd*bs_second} {vdd*bs_first}
+ {tref + shift*quarter} {edge} {edge} {tref - edge} {2*tref})
RBS bs_in bs_drv 1k
RBSB bs_b_in bs_b_drv 1k
XBS bs bs_drv vddd 0 sg13g2_inv_4
XBSB bs_b bs_b_drv vddd 0 sg13g2_inv_4

* kick, one edge through a kit cell
VKICK kick_in 0 pwl(0 0 50n 0 {50n + edge} {vdd})
RKICK kick_in kick_drv 1k
XKICK kick kick_drv vddd 0 sg13g2_buf_1

* static lines through 1 kohm, as the driving cells hold them
VEN en_in 0 {vdd}
REN en_in en 1k
VENB en_b_in 0 0
RENB en_b_in en_b 1k
VSETTLE settle_in 0 0
RSETTLE settle_in settle 1k
VC0 c0_in 0 {vdd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
VC1 c1_in 0 {vdd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
VC2 c2_in 0 {vdd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
VC3 c3_in 0 {vdd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
VC4 c4_in 0 {vdd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
RC0 c0_in coarse0 1k
RC1 c1_in coarse1 1k
RC2 c2_in coarse2 1k
RC3 c3_in coarse3 1k
RC4 c4_in coarse4 1k
VCB0 cb0_in 0 {vdd*(1-floor(coarse_code/1)+2*floor(coarse_code/2))}
VCB1 cb1_in 0 {vdd*(1-floor(coarse_code/2)+2*floor(coarse_code/4))}
VCB2 cb2_in 0 {vdd*(1-floor(coarse_code/4)+2*floor(coarse_code/8))}
VCB3 cb3_in 0 {vdd*(1-floor(coarse_code/8)+2*floor(coarse_code/16))}
VCB4 cb4_in 0 {vdd*(1-floor(coarse_code/16)+2*floor(coarse_code/32))}
RCB0 cb0_in coarse0_b 1k
RCB1 cb1_in coarse1_b 1k
RCB2 cb2_in coarse2_b 1k
RCB3 cb3_in coarse3_b 1k
RCB4 cb4_in coarse4_b 1k
VT0 t0_in 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
VT1 t1_in 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
VT2 t2_in 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
VT3 t3_in 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
VT4 t4_in 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
VT5 t5_in 0 {vdd*(floor(tail_code/32)-2*floor(tail_code/64))}
VT6 t6_in 0 {vdd*(floor(tail_code/64)-2*floor(tail_code/128))}
VT7 t7_in 0 {vdd*(floor(tail_code/128)-2*floor(tail_code/256))}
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
save v(tank_p) v(tank_n)

* one transient per case, the tank voltage written for benches/fineloss.py
* The toggling case runs twice with its edges a quarter tank period apart,
* because the loss at an edge depends on the tank phase there.
alterparam bs_first = 0
alterparam bs_second = 0
reset
tran 0.4n 6u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata fineloss_off.txt vd

alterparam bs_first = 1
alterparam bs_second = 1
reset
tran 0.4n 6u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata fineloss_on.txt vd

alterparam bs_second = 0
reset
tran 0.4n 6u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata fineloss_toggle_shift0.txt vd

alterparam shift = 1
reset
tran 0.4n 6u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata fineloss_toggle_shift1.txt vd

alterparam bs_first = 0
alterparam shift = 0
alterparam cal = 1
reset
tran 0.4n 6u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata fineloss_cal.txt vd
let rcal_ohm = @rcal[resistance]
echo "$&rcal_ohm" > fineloss_rcal.txt
.endc
.end
