comparator input-referred noise (.noise estimate) and the time error it gives at the tank zero crossing
.include spice/comparator.spice
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include benches/lib/coil.spice

.param vdd=1.2 coarse_code=19 tail_code=108
.csparam supply={vdd}

* supplies and bench current
Vdda vdda 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 40u

* free-running oscillator, leaves only
* The leaves are placed one by one instead of the dco level, so the deck does not follow changes
* in the dco's port list. Fine DAC off (bs low).
Xcoil tank_p tank_n 0 coil
Xpair tank_p tank_n tail kick vdda 0 pair
Xtaildac tail ibias t0 t1 t2 t3 t4 t5 t6 t7 en en_b vdda 0 taildac
Xcoarse tank_p tank_n c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 settle voff vdda 0 coarsedac
Xfine tank_p tank_n bs bs_b settle voff vdda 0 finedac

* static lines through 1 kohm
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb en_b_src 0 0
Renb en_b_src en_b 1k
Vbs bs_src 0 0
Rbs bs_src bs 1k
Vbsb bs_b_src 0 {vdd}
Rbsb bs_b_src bs_b 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Vc0 c0_src 0 {vdd*(floor(coarse_code/1)-2*floor(coarse_code/2))}
Vc1 c1_src 0 {vdd*(floor(coarse_code/2)-2*floor(coarse_code/4))}
Vc2 c2_src 0 {vdd*(floor(coarse_code/4)-2*floor(coarse_code/8))}
Vc3 c3_src 0 {vdd*(floor(coarse_code/8)-2*floor(coarse_code/16))}
Vc4 c4_src 0 {vdd*(floor(coarse_code/16)-2*floor(coarse_code/32))}
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k
Vcb0 cb0_src 0 {vdd*(1-floor(coarse_code/1)+2*floor(coarse_code/2))}
Vcb1 cb1_src 0 {vdd*(1-floor(coarse_code/2)+2*floor(coarse_code/4))}
Vcb2 cb2_src 0 {vdd*(1-floor(coarse_code/4)+2*floor(coarse_code/8))}
Vcb3 cb3_src 0 {vdd*(1-floor(coarse_code/8)+2*floor(coarse_code/16))}
Vcb4 cb4_src 0 {vdd*(1-floor(coarse_code/16)+2*floor(coarse_code/32))}
Rcb0 cb0_src cb0 1k
Rcb1 cb1_src cb1 1k
Rcb2 cb2_src cb2 1k
Rcb3 cb3_src cb3 1k
Rcb4 cb4_src cb4 1k
Vt0 t0_src 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
Vt1 t1_src 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
Vt2 t2_src 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
Vt3 t3_src 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
Vt4 t4_src 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
Vt5 t5_src 0 {vdd*(floor(tail_code/32)-2*floor(tail_code/64))}
Vt6 t6_src 0 {vdd*(floor(tail_code/64)-2*floor(tail_code/128))}
Vt7 t7_src 0 {vdd*(floor(tail_code/128)-2*floor(tail_code/256))}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k
Rt7 t7_src t7 1k

* kick, one rising edge through a kit cell
Vkick kick_src 0 pwl(0 0 50n 0 50.2n {vdd})
Rkick kick_src kick_drv 1k
Xkick kick kick_drv vdda 0 sg13g2_buf_1

* comparators, left out of the oscillator's run
* Neither comparator loads the tank, and in the 5 us run they took 43 % of the time. The deck
* puts them in with alterparam and reset once the oscillator has been measured.
.param with_comparators=0
.if (with_comparators == 1)

* comparator for the integration time
* Same clock path and load as the regeneration bench, 1 mV apart so it decides.
Vclock clock_source 0 pwl(0 0 1n 0 1.1n {vdd})
Xclockbuffer clk clock_source vdda 0 sg13g2_buf_4
Vcm cm 0 dc 0.75
Vtrialp inp cm dc 0.5m
Vtrialn inn cm dc -0.5m
Xdut inp inn clk q vdda 0 comparator
Xnext q_next q vdda 0 sg13g2_inv_1

* comparator frozen at the start of its decision
* At the dc point with clk high and balanced inputs the latch sits at its metastable point, where
* the input pair is in deep triode and its gain to setb and resetb is about 0.05, so that point
* overstates the input noise density about thirty times. We hold setb and resetb at vdda instead, as they are while the pair
* integrates, and read the pair's differential drain current through the holding sources. The
* connections reach inner nets of the instance by their flattened names.
Vclock_high clk_high 0 {vdd}
Vcm_frozen cm_frozen 0 dc 0.75
Vdiff diff 0 dc 0 ac 1
Ep inp_frozen cm_frozen diff 0 0.5
En inn_frozen cm_frozen diff 0 -0.5
Xfrozen inp_frozen inn_frozen clk_high q_frozen vdda 0 comparator
Xnext_frozen q_next_frozen q_frozen vdda 0 sg13g2_inv_1
Vholdp vdda xfrozen.setb 0
Vholdn vdda xfrozen.resetb 0
Hsensep sense_p 0 vholdp 1k
Hsensen sense_n 0 vholdn 1k

.endif

* temperature for the noise floor check
Bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
let boltzmann = 1.380649e-23

* oscillator amplitude, frequency and common mode
* Maximum step 0.2 ns, as in every bench that measures a frequency. The amplitude has settled
* by 3 us (checked below against its peak over 3 to 3.5 us), so we measure over 4 to 5 us.
save v(tank_p) v(tank_n)
tran 0.2n 5u 0 0.2n
let tank = v(tank_p) - v(tank_n)
let tank_mid = (v(tank_p) + v(tank_n))/2
meas tran tank_max max tank from=4u to=5u
meas tran tank_min min tank from=4u to=5u
meas tran tank_max_early max tank from=3u to=3.5u
meas tran first_crossing when tank=0 rise=1 from=4u
meas tran last_crossing when tank=0 rise=21 from=4u
meas tran cm_first find tank_mid when tank=0 rise=1 from=4u
meas tran cm_mid find tank_mid when tank=0 fall=10 from=4u
meas tran cm_last find tank_mid when tank=0 rise=21 from=4u
let amplitude = (tank_max - tank_min)/2
let frequency = 20/(last_crossing - first_crossing)
let slope = 2*pi*frequency*amplitude
let common_mode = (cm_first + cm_mid + cm_last)/3
let growth = tank_max/tank_max_early
set common_mode = "$&common_mode"
set amplitude = "$&amplitude"
set frequency = "$&frequency"
set slope = "$&slope"
set growth = "$&growth"
destroy all
if $amplitude < 0.1
  echo "Error: the oscillator did not start, amplitude $amplitude V"
  quit 1
end
if $growth > 1.02
  echo "Error: the amplitude still grows by $growth over the last 1.5 us"
  quit 1
end

* comparators in
alterparam with_comparators=1
reset

* integration time of the latch
* Input noise counts while the pair integrates onto xset and xreset, and then onto setb and resetb
* through the cross-coupled NMOS. The latch takes over once setb and resetb have fallen a PMOS
* threshold below vdda and XM6 and XM7 conduct. We end the window where their mean has fallen by
* 0.35 V, a little short of that threshold, which errs towards a short window and more noise.
alter vcm dc = $common_mode
save v(clk) v(xdut.setb) v(xdut.resetb)
tran 10p 8n 0 10p
let output_mid = (v(xdut.setb) + v(xdut.resetb))/2
let clock_level = supply/2
let latch_level = supply - 0.35
meas tran clock_edge when v(clk)=clock_level rise=1
meas tran latch_start when output_mid=latch_level fall=1

* other window ends, for the record
let level_300mv = supply - 0.3
let level_500mv = supply - 0.5
meas tran latch_300mv when output_mid=level_300mv fall=1
meas tran latch_500mv when output_mid=level_500mv fall=1
let integration = latch_start - clock_edge
set integration = "$&integration"
destroy all
if $integration < 50p
  echo "Error: no integration window, $integration s"
  quit 1
end

* input-referred noise over the integration bandwidth
* Integrating white noise for a time T has a noise bandwidth of 1/(2T), so the sweep ends there.
* It starts at 1 kHz because slower flicker noise only moves the offset, which the loop follows.
let bandwidth = 1/(2*$integration)
set bandwidth = "$&bandwidth"
alter vcm_frozen dc = $common_mode
delete all
save i(vholdp) v(xfrozen.tail) v(xfrozen.xset) v(kelvin)
op
let pair_current = i(vholdp)
let source = v(xfrozen.tail)
let pair_drain = v(xfrozen.xset)
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
set pair_current = "$&pair_current"
set source = "$&source"
set pair_drain = "$&pair_drain"
destroy all
if $pair_current < 1u
  echo "Error: the frozen pair carries $pair_current A"
  quit 1
end

delete all
noise v(sense_p, sense_n) vdiff dec 20 1k $bandwidth 1
setplot noise1
let points = length(frequency)
let gain = onoise_spectrum[points - 1]/inoise_spectrum[points - 1]
let white = inoise_spectrum[points - 1]
set gain = "$&gain"
set white = "$&white"
setplot noise2
let vn = inoise_total
let gain = $gain
let white = $white

* devices must make noise
* Some kit models are silent or negative in .noise. The white floor is held against the
* channel noise of two saturated devices at the measured transconductance, 2*4kT*(2/3)/gm.
let gm = gain/1000
let expected = sqrt(2*4*boltzmann*$kelvin*(2/3)/gm)
let floor_ratio = white/expected
if floor_ratio < 0.5
  echo "Error: the white noise floor is $&floor_ratio of the pair's channel noise"
  quit 1
end

* time error at the tank's zero-crossing slope
let vn_uv = vn*1e6
let white_nv = white*1e9
let time_ps = vn/$slope*1e12
let amplitude_v = $amplitude
let frequency_mhz = $frequency/1e6
let common_mode_v = $common_mode
let slope_mv_per_ns = $slope*1e-6
let integration_ns = $integration*1e9
let bandwidth_mhz = $bandwidth/1e6
let pair_current_ua = $pair_current*1e6
let gm_ms = gm*1e3
echo "noise figures below are estimates from .noise at a frozen operating point"
print amplitude_v frequency_mhz common_mode_v slope_mv_per_ns
let source_v = $source
let pair_drain_v = $pair_drain
print integration_ns bandwidth_mhz pair_current_ua gm_ms source_v pair_drain_v
print white_nv floor_ratio vn_uv time_ps
.endc

.end
