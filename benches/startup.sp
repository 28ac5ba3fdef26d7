* DCO start-up margin at full-scale coarse code
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice

.param coarse_code=31 tail_code=108 fine_on=0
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

* sense sources, pair and banks
VSP tank_p pair_p 0
VSN tank_n pair_n 0
VBP tank_p bank_p 0
VBN tank_n bank_n 0

* control bits, static through the bench: each line is a source behind the
* 1.5 kohm output resistance of the kit cell that drives it, and a complement
* follows its bit through a controlled source, as in the steps bench.
VEN en_in 0 {vdd}
EEN en_s 0 en_in 0 1
REN en_s en 1.5k
EENB en_b_s 0 vddd en_in 1
RENB en_b_s en_b 1.5k
VSETTLE settle_s 0 0
RSETTLE settle_s settle 1.5k
VKICK kick_s 0 {vdd}
RKICK kick_s kick 1.5k
VBS bs_in 0 {vdd*fine_on}
EBS bs_s 0 bs_in 0 1
RBS bs_s bs 1.5k
EBSB bs_b_s 0 vddd bs_in 1
RBSB bs_b_s bs_b 1.5k

VC0 c0_in 0 {vdd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
VC1 c1_in 0 {vdd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
VC2 c2_in 0 {vdd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
VC3 c3_in 0 {vdd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
VC4 c4_in 0 {vdd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
EC0 c0_s 0 c0_in 0 1
RC0 c0_s coarse0 1.5k
ECB0 cb0_s 0 vddd c0_in 1
RCB0 cb0_s coarse0_b 1.5k
EC1 c1_s 0 c1_in 0 1
RC1 c1_s coarse1 1.5k
ECB1 cb1_s 0 vddd c1_in 1
RCB1 cb1_s coarse1_b 1.5k
EC2 c2_s 0 c2_in 0 1
RC2 c2_s coarse2 1.5k
ECB2 cb2_s 0 vddd c2_in 1
RCB2 cb2_s coarse2_b 1.5k
EC3 c3_s 0 c3_in 0 1
RC3 c3_s coarse3 1.5k
ECB3 cb3_s 0 vddd c3_in 1
RCB3 cb3_s coarse3_b 1.5k
EC4 c4_s 0 c4_in 0 1
RC4 c4_s coarse4 1.5k
ECB4 cb4_s 0 vddd c4_in 1
RCB4 cb4_s coarse4_b 1.5k

VT0 t0_s 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
RT0 t0_s tail0 1.5k
VT1 t1_s 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
RT1 t1_s tail1 1.5k
VT2 t2_s 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
RT2 t2_s tail2 1.5k
VT3 t3_s 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
RT3 t3_s tail3 1.5k
VT4 t4_s 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
RT4 t4_s tail4 1.5k
VT5 t5_s 0 {vdd*(floor(tail_code/32)-2*floor(tail_code/64))}
RT5 t5_s tail5 1.5k
VT6 t6_s 0 {vdd*(floor(tail_code/64)-2*floor(tail_code/128))}
RT6 t6_s tail6 1.5k
VT7 t7_s 0 {vdd*(floor(tail_code/128)-2*floor(tail_code/256))}
RT7 t7_s tail7 1.5k

* the dco leaves, pair and banks split at the sense sources
Xpair pair_p pair_n tail kick vdda 0 pair
Xtaildac tail ibias tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ en en_b vdda 0 taildac
Xcoarse bank_p bank_n coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b settle voff vdda 0 coarsedac
Xfine bank_p bank_n bs bs_b settle voff vdda 0 finedac

.control
set num_threads=1
let margin_worst = 1e9
let fine_state = 0
while fine_state < 2
  alterparam fine_on = $&fine_state
  reset

* A failed op must void the run. ngspice would otherwise take the end of a
* short transient as the operating point and say so only in a note, so the
* transient fallback is turned off and every analysis checks sim_status.
  optran 1 1 1 0 10u 0
  op
  if $sim_status > 0
    echo "Error: no dc operating point with fine_on $&fine_state"
    quit 1
  end

  let tail_mv = v(tail)*1000
  let tail_ua = -i(vdda)*1e6
  let cm_v = (v(tank_p) + v(tank_n))/2
  set tail_mv = $&tail_mv
  set tail_ua = $&tail_ua
  set cm_v = $&cm_v
  ac lin 401 20meg 30meg
  if $sim_status > 0
    echo "Error: no ac operating point with fine_on $&fine_state"
    quit 1
  end

* admittances at the pins, pair and banks
  let vd = v(tank_p) - v(tank_n)
  let ypair = (i(vsp) - i(vsn))/2/vd
  let ybank = (i(vbp) - i(vbn))/2/vd
  let w = 2*pi*frequency
  let ycoil = 1/(2.76 + j(w)*550n)
  let yext = j(w)*60.5p + ycoil
  let btot = imag(yext + ypair + ybank)
  let gpair = real(ypair)
  let gload = real(ycoil) + real(ybank)
  let ratio = -gpair/gload
* A failed meas keeps its old value, so each result starts at -1 and is checked.
  let f0 = -1
  let margin_now = -1
  let gp = -1
  let gl = -1
  meas ac f0 when btot=0 > /dev/null
  if f0 < 0
    echo "Error: no resonance between 20 and 30 MHz with fine_on $&fine_state"
  end
  meas ac margin_now find ratio at=$&f0 > /dev/null
  meas ac gp find gpair at=$&f0 > /dev/null
  meas ac gl find gload at=$&f0 > /dev/null
  if margin_now < 0
    echo "Error: no margin at f0 with fine_on $&fine_state"
  end
  echo "fine_on $&fine_state: f0 $&f0 gpair $&gp gload $&gl margin $&margin_now"
  if margin_now < margin_worst
    let margin_worst = margin_now
    let f0_mhz = f0/1e6
    let rp_diff = 1/gl
    set margin_worst = $&margin_worst
    set f0_mhz = $&f0_mhz
    set rp_diff = $&rp_diff
  end
  let fine_state = fine_state + 1
end

echo "margin = $margin_worst"
echo "rp_diff_ohm = $rp_diff"
echo "f0_mhz = $f0_mhz"
echo "tail_compliance_mv = $tail_mv"
echo "tail_ua = $tail_ua"
echo "tank_cm_v = $cm_v"
.endc
.end
