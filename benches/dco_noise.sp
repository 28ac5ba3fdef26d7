DCO noise (.noise estimate at a frozen operating point), tail current noise and frequency pushing
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include benches/lib/coil.spice

.param vdd=1.2 coarse_code=19 tail_code=108
.csparam supply={vdd}

* supplies and bench current
* Iref is a plain source and makes no noise, so the tail noise below leaves out the reference's own.
Vdda vdda 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 40u

* free-running oscillator, leaves only
* The fine DAC is off (bs low). Vtail senses the tail current.
Xcoil tank_p tank_n 0 coil
Xpair tank_p tank_n tail kick vdda 0 pair
Vtail tail tail_dac 0
Xtaildac tail_dac ibias t0 t1 t2 t3 t4 t5 t6 t7 en en_b vdda 0 taildac
Xcoarse tank_p tank_n c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 settle voff vdda 0 coarsedac
Xfine tank_p tank_n bs bs_b settle voff vdda 0 finedac

* static lines through 1 kohm
Ven en_src 0 {vdd}
Ren en_src en 1k
Venb en_b_src 0 0
Renb en_b_src en_b 1k
Vsettle settle_src 0 0
Rsettle settle_src settle 1k
Vbs bs_src 0 0
Rbs bs_src bs 1k
Vbsb bs_b_src 0 {vdd}
Rbsb bs_b_src bs_b 1k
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
* Vkick_hold lifts kick for the frozen operating point, where it stays high as in a running DCO.
Vkick kick_edge 0 pwl(0 0 50n 0 50.2n {vdd})
Vkick_hold kick_src kick_edge 0
Rkick kick_src kick_drv 1k
Xkick kick kick_drv vdda 0 sg13g2_buf_1

* noise probes, a test current across the tank and the tail current as 1 V per A
Itest tank_n tank_p dc 0 ac 1
Htail tail_sense 0 Vtail 1

* lone rhigh of the coarse bias size, for its resistance at this corner
Vrprobe rprobe 0 0.1
Xrprobe rprobe 0 0 rhigh w=0.5u l=423u

* temperature for the noise checks
Bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
let boltzmann = 1.380649e-23

* results, kept in the constant plot
* Each analysis makes its own plot, and destroy all drops it. Element assignments below
* write into these vectors from whichever plot is current.
let currents = vector(3)
let frequencies = vector(3)
let amplitudes = vector(3)
let tail_currents = vector(3)
let coarse_off = vector(5)
let kelvin_op = 0
let rhigh_resistance = 0
let coil_resistance = 0
let coil_inductance = 0
let tank_noise = 0
let coil_noise = 0
let coil_expected = 0
let rhigh_noise = 0
let rhigh_ratio = 0
let tail_1k = 0
let tail_10k = 0
let corner = 0
let tail_2f0 = 0

* free-running DCO at three bench currents
* Maximum step 0.4 ns. It reads every frequency about 6 kHz low against 0.2 ns and moves the
* pushing by under 1 %, at half the cost. The amplitude is settled by
* 3 us (checked against its peak over 3 to 3.5 us), so we measure over 4 to 5 us. The pushing
* runs move the bench current by 5 % either way, which moves every DAC unit alike.
let currents[0] = 40u
let currents[1] = 38u
let currents[2] = 42u
let run = 0
while run < 3
  alter iref dc = currents[run]
  save v(tank_p) v(tank_n) i(vtail)
  tran 0.4n 5u 0 0.4n
  let tank = v(tank_p) - v(tank_n)
  let bench = currents[run]

  * a failed meas keeps these zeros
  let tank_max = 0
  let tank_min = 0
  let tank_max_early = 0
  let first_crossing = 0
  let last_crossing = 0
  let tail_average = 0
  meas tran tank_max max tank from=4u to=5u
  meas tran tank_min min tank from=4u to=5u
  meas tran tank_max_early max tank from=3u to=3.5u
  meas tran first_crossing when tank=0 rise=1 from=4u
  meas tran last_crossing when tank=0 rise=21 from=4u
  meas tran tail_average avg i(vtail) from=4u to=5u

  let amplitude = (tank_max - tank_min)/2
  let valid = (amplitude gt 0.1)*(amplitude lt 2)
  if valid < 0.5
    echo "Error: no oscillation at $&bench A of bench current, amplitude $&amplitude V"
    quit 1
  end
  let valid = (tank_max lt 1.02*tank_max_early)*(tank_max_early gt 0)
  if valid < 0.5
    echo "Error: the amplitude still grows over the last 1.5 us at $&bench A"
    quit 1
  end
  let valid = (first_crossing gt 4u)*(last_crossing gt first_crossing + 0.5u)
  if valid < 0.5
    echo "Error: no frequency measured at $&bench A"
    quit 1
  end
  let valid = tail_average gt 10u
  if valid < 0.5
    echo "Error: the tail carries $&tail_average A at $&bench A"
    quit 1
  end
  let frequencies[run] = 20/(last_crossing - first_crossing)
  let amplitudes[run] = amplitude
  let tail_currents[run] = tail_average
  destroy all
  let run = run + 1
end
alter iref dc = 40u
let valid = (tail_currents[2] gt tail_currents[0])*(tail_currents[0] gt tail_currents[1])
if valid < 0.5
  echo "Error: the tail current does not follow the bench current"
  quit 1
end
let oscillation = frequencies[0]
set oscillation = "$&oscillation"

* frozen operating point
* Kick is lifted so its device conducts as in a running DCO. The pair sits at its balanced dc
* point, where both halves conduct and their transconductance is several times what the tank
* needs. While oscillating each half conducts for part of the cycle only, so the pair's part of
* the tank noise is an estimate at a frozen point and not its cyclostationary average.
alter vkick_hold dc = $&supply
delete all
op
let kelvin_op[0] = v(kelvin)
let rhigh_resistance[0] = abs(0.1/i(vrprobe))
let coil_resistance[0] = @r.xcoil.r1[resistance]
let coil_inductance[0] = @l.xcoil.l1[inductance]
let coarse_off[0] = v(xcoarse.sw_p0) gt supply/2
let coarse_off[1] = v(xcoarse.sw_p1) gt supply/2
let coarse_off[2] = v(xcoarse.sw_p2) gt supply/2
let coarse_off[3] = v(xcoarse.sw_p3) gt supply/2
let coarse_off[4] = v(xcoarse.sw_p4) gt supply/2
let offset = abs(v(tank_p) - v(tank_n))
let tail_dc = i(vtail)
let kick_dc = v(kick)
let valid = (offset lt 10m)*(tail_dc gt 10u)*(kick_dc gt supply/2)
if valid < 0.5
  echo "Error: bad frozen point, tank offset $&offset V, tail $&tail_dc A, kick $&kick_dc V"
  quit 1
end
destroy all
let off_count = mean(coarse_off)*5
if off_count < 0.5
  echo "Error: no coarse bit is off, so the rhigh check has nothing to see"
  quit 1
end

* equivalent noise current across the tank
* With a test current across the tank as the input, ngspice's input-referred noise is the noise
* current across the tank whatever the gain of the pair, which is negative at this point.
delete all
noise v(tank_p, tank_n) itest lin 1 $oscillation $oscillation 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let tank_noise[0] = inoise_spectrum
let coil_noise[0] = onoise_r.xcoil.r1/gain

* coil against its own loss
* The coil's series resistor, seen across the tank, gives 4kT R/|R + jwL|^2. A ratio away from
* one means the input referral is not what we think.
let reactance = 2*pi*frequency*coil_inductance
let coil_expected[0] = sqrt(4*boltzmann*kelvin_op*coil_resistance/(coil_resistance^2 + reactance^2))

* coarse bias resistors
* Some kit models are silent in .noise. An off bit couples both its rhigh through its MIMs, and
* each reaches the tank as half its current, so we expect 2 x (4kT/R)/4 for each off bit. The
* resistors of an on bit are shunted by its switch and clamps.
let rhigh_p = vector(5)
let rhigh_n = vector(5)
let rhigh_p[0] = onoise_n.xcoarse.xrp0.nr1
let rhigh_n[0] = onoise_n.xcoarse.xrn0.nr1
let rhigh_p[1] = onoise_n.xcoarse.xrp1.nr1
let rhigh_n[1] = onoise_n.xcoarse.xrn1.nr1
let rhigh_p[2] = onoise_n.xcoarse.xrp2.nr1
let rhigh_n[2] = onoise_n.xcoarse.xrn2.nr1
let rhigh_p[3] = onoise_n.xcoarse.xrp3.nr1
let rhigh_n[3] = onoise_n.xcoarse.xrn3.nr1
let rhigh_p[4] = onoise_n.xcoarse.xrp4.nr1
let rhigh_n[4] = onoise_n.xcoarse.xrn4.nr1
let rhigh_power = (rhigh_p^2 + rhigh_n^2)/gain^2
let rhigh_noise[0] = sqrt(mean(rhigh_power)*5)
let rhigh_expected = off_count*2*(4*boltzmann*kelvin_op/rhigh_resistance)/4
let rhigh_ratio[0] = mean(coarse_off*rhigh_power)*5/rhigh_expected
destroy all

let coil_ratio = coil_noise/coil_expected
let valid = (coil_ratio gt 0.9)*(coil_ratio lt 1.1)*(tank_noise gt coil_noise)*(tank_noise lt 1n)
if valid < 0.5
  echo "Error: tank noise $&tank_noise A/rtHz against the coil's $&coil_noise A/rtHz, coil ratio $&coil_ratio"
  quit 1
end
let valid = (rhigh_ratio gt 0.5)*(rhigh_ratio lt 1.5)
if valid < 0.5
  echo "Error: the coarse rhigh resistors give $&rhigh_ratio of their expected noise"
  quit 1
end

* tail current noise
* At the balanced point this noise is common mode and does not reach the tank above. It reaches
* the phase through pushing, and the switching pair mixes noise near twice the oscillation
* frequency into the tank, which a frozen point cannot show, so the tail noise is printed on its own.
delete all
noise v(tail_sense) itest dec 10 10 100meg 1
setplot noise1
let at_1k = 20
let at_10k = 30
let valid = (abs(frequency[at_1k]/1k - 1) lt 1u)*(abs(frequency[at_10k]/10k - 1) lt 1u)
if valid < 0.5
  echo "Error: the tail noise sweep misses 1 kHz or 10 kHz"
  quit 1
end
let tail_1k[0] = onoise_spectrum[at_1k]
let tail_10k[0] = onoise_spectrum[at_10k]

* flicker corner of the tail DAC and bias mirror
* Where their flicker makes half the tail current noise, interpolated in log frequency.
let flicker = 0*frequency
foreach device xu0 xu1 xu2 xu3 xu4 xu5 xu6 xu7 xs0 xs1 xs2 xs3 xs4 xs5 xs6 xs7 xfoot
  let flicker = flicker + onoise_n.xtaildac.{$device}.nsg13_lv_nmos_flicker^2
end
foreach device xdiode xsw xgnd
  let flicker = flicker + onoise_n.xtaildac.{$device}.nsg13_lv_nmos_flicker^2
end
let share = flicker/onoise_spectrum^2
let points = length(frequency)
let index = 0
while index < points
  if share[index] < 0.5
    break
  end
  let index = index + 1
end
let valid = (index gt 0)*(index lt points)
if valid < 0.5
  echo "Error: no flicker corner in the tail noise sweep"
  quit 1
end
let above = share[index - 1]
let below = share[index]
let step = log10(frequency[index]/frequency[index - 1])
let corner[0] = frequency[index - 1]*10^(step*(above - 0.5)/(above - below))
destroy all
let valid = (tail_10k lt tail_1k)*(tail_10k gt 0)
if valid < 0.5
  echo "Error: the tail noise does not fall from 1 to 10 kHz, $&tail_1k and $&tail_10k A/rtHz"
  quit 1
end

* tail current noise at twice the oscillation frequency
let twice = 2*oscillation
set twice = "$&twice"
delete all
noise v(tail_sense) itest lin 1 $twice $twice
setplot noise1
let tail_2f0[0] = onoise_spectrum
destroy all
let valid = (tail_2f0 gt 0)*(tail_2f0 lt 1u)
if valid < 0.5
  echo "Error: tail noise of $&tail_2f0 A/rtHz at twice the oscillation frequency"
  quit 1
end

* figures
let tank_noise_pa = tank_noise*1e12
let coil_share = (coil_noise/tank_noise)^2
let rhigh_noise_pa = rhigh_noise*1e12
let tail_noise_na_1k = tail_1k*1e9
let tail_noise_na_10k = tail_10k*1e9
let tail_corner_khz = corner/1e3
let tail_noise_pa_2f0 = tail_2f0*1e12
let push_hz_per_ua = (frequencies[2] - frequencies[1])/(tail_currents[2] - tail_currents[1])*1e-6
let amplitude_v = amplitudes[0]
let frequency_mhz = oscillation/1e6
let tank_capacitance_pf = 1e12/((2*pi*oscillation)^2*coil_inductance)
let tail_current_ua = tail_currents[0]*1e6
let frequency_low_mhz = frequencies[1]/1e6
let frequency_high_mhz = frequencies[2]/1e6
let tail_low_ua = tail_currents[1]*1e6
let tail_high_ua = tail_currents[2]*1e6
echo "noise figures below are estimates from .noise at a frozen operating point"
print tank_noise_pa coil_share coil_ratio rhigh_noise_pa rhigh_ratio
print tail_noise_na_1k tail_noise_na_10k tail_corner_khz tail_noise_pa_2f0
print amplitude_v frequency_mhz tank_capacitance_pf tail_current_ua push_hz_per_ua
print frequency_low_mhz tail_low_ua frequency_high_mhz tail_high_ua
.endc

.end
