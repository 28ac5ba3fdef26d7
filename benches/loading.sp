* DCO bank and bias loss at mid coarse code
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice

.param coarse_code=16 tail_code=108 fine_on=0
.csparam coarse_code=coarse_code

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

* sense sources, pair, coarse bank and fine bank
VSP tank_p pair_p 0
VSN tank_n pair_n 0
VBP tank_p bank_p 0
VBN tank_n bank_n 0
VFP tank_p fine_p 0
VFN tank_n fine_n 0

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

* the dco leaves, pair and banks split at the sense sources
Xpair pair_p pair_n tail kick vdda 0 pair
Xtaildac tail ibias tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ en en_b vdda 0 taildac
Xcoarse bank_p bank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda 0 coarsedac
Xfine fine_p fine_n bs bs_b voff vdda 0 finedac

.control
set num_threads=1

* worse of the two fine states, as a share of the coil Rp at f0
let loss_worst = 0
let fine_worst = 0
let fine_state = 0
while fine_state < 2
  alterparam fine_on = $&fine_state
  reset
  ac lin 401 20meg 30meg
  let vd = v(tank_p) - v(tank_n)
  let ypair = (i(vsp) - i(vsn))/2/vd
  let yfine = (i(vfp) - i(vfn))/2/vd
  let ybank = (i(vbp) - i(vbn))/2/vd + yfine
  let w = 2*pi*frequency
  let ycoil = 1/(2.76 + j(w)*550n)
  let btot = imag(j(w)*60.5p + ycoil + ypair + ybank)
  let share = 100*real(ybank)/real(ycoil)
  let fine_share = 100*real(yfine)/real(ycoil)
* A failed meas keeps its old value, so each result starts at -1 and is checked.
  let f0 = -1
  let loss_now = -1
  meas ac f0 when btot=0 > /dev/null
  if f0 < 0
    echo "Error: no resonance between 20 and 30 MHz with fine_on $&fine_state"
  end
  let fine_now = -1
  meas ac loss_now find share at=$&f0 > /dev/null
  meas ac fine_now find fine_share at=$&f0 > /dev/null
  if loss_now < 0
    echo "Error: no loss figure at f0 with fine_on $&fine_state"
  end
  if fine_now < 0
    echo "Error: no fine-bank loss at f0 with fine_on $&fine_state"
  end
  echo "fine_on $&fine_state: f0 $&f0 loss $&loss_now % fine bank $&fine_now %"
  if loss_now > loss_worst
    let loss_worst = loss_now
  end
  if fine_now > fine_worst
    let fine_worst = fine_now
  end
  let fine_state = fine_state + 1
end

echo "rp_loss_pct = $&loss_worst"
echo "fine_loss_pct = $&fine_worst"
.endc
.end
