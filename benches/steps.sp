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

* control bits, static through the bench: each line is a source behind the
* 1.5 kohm output resistance of the kit cell that drives it, and a complement
* follows its bit through a controlled source, so that alter sets both. The
* kit cells themselves (26 of them) made each operating point about six times
* slower and moved no figure by more than 0.05 % (tt, one sample).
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
