* DCO coarse and fine frequency steps
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/dco.spice

.param coarse_code=0 tail_code=108 fine_on=0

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

* differential test current for the .ac, no common mode
IAC tank_n tank_p dc 0 ac 1

* sense sources at the dco pins
VSP tank_p dco_p 0
VSN tank_n dco_n 0

* control bits, bench sources into kit cells
* Each bit source drives a buffer and an inverter through 1 kohm, so the
* blocks see real cell outputs and the complement comes from a real cell.
VEN en_in 0 {vdd}
REN en_in en_drv 1k
XBEN en en_drv vddd 0 sg13g2_buf_1
XIEN en_b en_drv vddd 0 sg13g2_inv_1
XBSETTLE settle settle_drv vddd 0 sg13g2_buf_1
VSETTLE settle_in 0 0
RSETTLE settle_in settle_drv 1k
VKICK kick_in 0 {vdd}
RKICK kick_in kick_drv 1k
XBKICK kick kick_drv vddd 0 sg13g2_buf_1
VBS bs_in 0 {vdd*fine_on}
RBS bs_in bs_drv 1k
XBBS bs bs_drv vddd 0 sg13g2_buf_1
XIBS bs_b bs_drv vddd 0 sg13g2_inv_1

VC0 c0_in 0 {vdd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
VC1 c1_in 0 {vdd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
VC2 c2_in 0 {vdd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
VC3 c3_in 0 {vdd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
VC4 c4_in 0 {vdd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
RC0 c0_in c0_drv 1k
RC1 c1_in c1_drv 1k
RC2 c2_in c2_drv 1k
RC3 c3_in c3_drv 1k
RC4 c4_in c4_drv 1k
XBC0 coarse0 c0_drv vddd 0 sg13g2_buf_1
XBC1 coarse1 c1_drv vddd 0 sg13g2_buf_1
XBC2 coarse2 c2_drv vddd 0 sg13g2_buf_1
XBC3 coarse3 c3_drv vddd 0 sg13g2_buf_1
XBC4 coarse4 c4_drv vddd 0 sg13g2_buf_1
XIC0 coarse0_b c0_drv vddd 0 sg13g2_inv_1
XIC1 coarse1_b c1_drv vddd 0 sg13g2_inv_1
XIC2 coarse2_b c2_drv vddd 0 sg13g2_inv_1
XIC3 coarse3_b c3_drv vddd 0 sg13g2_inv_1
XIC4 coarse4_b c4_drv vddd 0 sg13g2_inv_1

VT0 t0_in 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
VT1 t1_in 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
VT2 t2_in 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
VT3 t3_in 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
VT4 t4_in 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
VT5 t5_in 0 {vdd*(floor(tail_code/32)-2*floor(tail_code/64))}
VT6 t6_in 0 {vdd*(floor(tail_code/64)-2*floor(tail_code/128))}
VT7 t7_in 0 {vdd*(floor(tail_code/128)-2*floor(tail_code/256))}
RT0 t0_in t0_drv 1k
RT1 t1_in t1_drv 1k
RT2 t2_in t2_drv 1k
RT3 t3_in t3_drv 1k
RT4 t4_in t4_drv 1k
RT5 t5_in t5_drv 1k
RT6 t6_in t6_drv 1k
RT7 t7_in t7_drv 1k
XBT0 tail0 t0_drv vddd 0 sg13g2_buf_1
XBT1 tail1 t1_drv vddd 0 sg13g2_buf_1
XBT2 tail2 t2_drv vddd 0 sg13g2_buf_1
XBT3 tail3 t3_drv vddd 0 sg13g2_buf_1
XBT4 tail4 t4_drv vddd 0 sg13g2_buf_1
XBT5 tail5 t5_drv vddd 0 sg13g2_buf_1
XBT6 tail6 t6_drv vddd 0 sg13g2_buf_1
XBT7 tail7 t7_drv vddd 0 sg13g2_buf_1

Xdco dco_p dco_n ibias kick en en_b settle bs bs_b
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ vdda 0 dco

.control
set num_threads=1
* ngspice sets the circuit up afresh for every analysis, so no operating point
* can start from the last one, and from zero half of them fail the direct Newton
* start. We go straight to gmin stepping and let it step by up to 1000 at a
* time: about 37 iterations a point at tt in place of 120 to 165, the same point.
option noopiter gminfactor=1000

* only what the figures read, because keeping every node in 64 plots took as
* long as the analyses themselves
save v(tank_p) v(tank_n) i(vsp) i(vsn) v(vdda)

* free-running frequency per code and fine state
* The dco capacitance is taken from its admittance at 24 MHz and turned
* into a frequency with the coil and external capacitor. It is the
* small-signal value at the balanced point, so a running oscillator sits
* about 1 % lower because the pair capacitance grows with swing.
* frequencies live in the constants plot, so they survive each reset
let f_off = vector(32)*0
let f_on = vector(32)*0
let code = 0
let bit = 0
let fine_state = 0

* bits are set by alter, which needs no reload of the deck
op
let supply = v(vdda)
set supply = $&supply
while code < 32
  set code = $&code
  let fine_state = 0
  while fine_state < 2
    let bit = 0
    while bit < 5
      let level = $supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      alter vc$&bit $&level
      let bit = bit + 1
    end
    let level = $supply*fine_state
    alter vbs $&level
    ac lin 1 24meg 24meg
    let vd = v(tank_p) - v(tank_n)
    let ydco = (i(vsp) - i(vsn))/2/vd
    let cdco = imag(ydco)/(2*pi*24meg)
    let fx = sqrt(1/(550n*(60.5p + cdco)) - (2.76/550n)^2)/(2*pi)
    if fine_state = 0
      let f_off[$code] = fx
    else
      let f_on[$code] = fx
    end
    let fine_state = fine_state + 1
  end
  let code = code + 1
end

* steps, each coarse step against the smaller of its two fine steps
let fine = f_off - f_on
let coarse = f_off[0,30] - f_off[1,31]
let fine_lo = fine[0,30]
let fine_hi = fine[1,31]
let fine_ref = (fine_lo + fine_hi - abs(fine_lo - fine_hi))/2
let ratio = coarse/fine_ref
print f_off f_on fine
print coarse ratio

let ratio_max = vecmax(ratio)
let f_code0_mhz = f_off[0]/1e6
let f_code31_mhz = f_off[31]/1e6
let fine_min_khz = vecmin(fine)/1e3
let fine_max_khz = vecmax(fine)/1e3
let coarse_max_khz = vecmax(coarse)/1e3
let coarse_min_khz = vecmin(coarse)/1e3
echo "coarse_to_fine_max = $&ratio_max"
echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code31_mhz = $&f_code31_mhz"
echo "fine_step_khz = $&fine_min_khz"
echo "fine_step_max_khz = $&fine_max_khz"
echo "coarse_step_max_khz = $&coarse_max_khz"
echo "coarse_step_min_khz = $&coarse_min_khz"
.endc
.end
