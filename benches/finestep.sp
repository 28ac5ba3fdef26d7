* DCO fine step from toggling bs patterns
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/dco.spice

* bs is high in the first ones of every four reference cycles, and the
* pattern starts shift quarter tank periods late
.param coarse_code=19 tail_code=108 ones=1 shift=0
.param tref=333.333n edge=100p quarter=10.4n

* The model bench needs no static-high case and sets this to 0.
.csparam static_on=1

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

* bs pattern at 3 MHz into kit inverters, as the logic drives bs and bs_b
* The static cases hold both levels of the pulse at the same value.
VBS bs_in 0 pulse({vdd*ternary_fcn(ones > 3, 0, 1)} {vdd*ternary_fcn(ones > 0, 0, 1)}
+ {tref + shift*quarter} {edge} {edge} {ones*tref - edge} {4*tref})
VBSB bs_b_in 0 pulse({vdd*ternary_fcn(ones > 3, 1, 0)} {vdd*ternary_fcn(ones > 0, 1, 0)}
+ {tref + shift*quarter} {edge} {edge} {ones*tref - edge} {4*tref})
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

* one transient per case, the tank voltage written for benches/finestep.py
* Densities 0.25 and 0.75 run twice, with the pattern a quarter tank period
* apart, and the script averages the two.
* Every case starts from rest and runs the whole start-up, because a toggling
* case's frequency depends on the tank phase at the bs edges (1 to 4 kHz between
* the two shifts at tt) and the start-up sets that phase. Each transient ends
* 67 ns, one and a half tank periods, after the window that the script reads.
* The maximum step is 0.4 ns. The trapezoidal rule then reads every case about
* 6 kHz low, which cancels in the steps, and the mismatch moves by 0.1 % against
* a 0.2 ns step, for half the run time.
alterparam ones = 0
alterparam shift = 0
reset
tran 0.4n 6.9u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata finestep_ones0_shift0.txt vd

if static_on > 0.5
  alterparam ones = 4
  reset
  tran 0.4n 6.9u 0 0.4n
  let vd = v(tank_p) - v(tank_n)
  wrdata finestep_ones4_shift0.txt vd
end

alterparam ones = 1
reset
tran 0.4n 6.9u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata finestep_ones1_shift0.txt vd

alterparam shift = 1
reset
tran 0.4n 6.9u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata finestep_ones1_shift1.txt vd

* the second recharge pulse on charge_b, taken at half the bs swing
* Density 0.75 leaves one reference period of bs low, so a pulse that runs
* too long is still cut off and measured there.
alterparam ones = 3
save v(bs) v(xdco.xfine.charge_b)
reset
tran 0.4n 6.9u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata finestep_ones3_shift1.txt vd
meas tran bs_top max v(bs) > /dev/null
let half = bs_top/2
meas tran pulse_start when v(xdco.xfine.charge_b)=half fall=2 > /dev/null
meas tran pulse_end when v(xdco.xfine.charge_b)=half rise=2 > /dev/null
let pulse_ns = (pulse_end - pulse_start)*1e9
echo "pulse_ns = $&pulse_ns"

alterparam shift = 0
reset
tran 0.4n 6.9u 0 0.4n
let vd = v(tank_p) - v(tank_n)
wrdata finestep_ones3_shift0.txt vd
.endc
.end
