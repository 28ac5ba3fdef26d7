* teatouchlock analog power, loop tracking
.include spice/comparator.spice
.include spice/pair.spice
.include spice/taildac.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/dco.spice
.include spice/analog_top.spice
.include benches/lib/coil.spice
.include benches/lib/reference.spice
.include benches/lib/logic.spice

.include benches/lib/board.spice
.include benches/lib/macro.spice
.param inductance=550n coarse_code=22 tail_code=108 kp_code=9 ki_code=9

* reset, then wake
Vrst rst_src 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.0002u 0)
Rpd pd_src pd 1k

.control
save v(tank_p) v(tank_n) v(ready) v(clk_cmp) v(vdda) i(vdda)
* A 0.4 ns maximum step reads the power 0.4 uW below a 0.2 ns step at tt. The lock
* comes one reference period earlier, so the window holds 20 periods instead of 19.
tran 0.4n 36u 0 0.4n

* whole reference periods of tracking, from the first clk_cmp edge after ready
* to the last one
let half = v(vdda)[0] / 2
let ready_at = -1
meas tran ready_at when v(ready)=half rise=1
if ready_at < 0
  echo "Error: ready never rose"
  quit 1
end
meas tran window_start when v(clk_cmp)=half rise=1 td=ready_at
meas tran window_end when v(clk_cmp)=half rise=last
let periods = (window_end - window_start) * 3e6
if periods < 5.5
  echo "Error: only $&periods reference periods of tracking before the end of the run"
  quit 1
end

* vdda carries the oscillator, DACs, comparator and the ibias reference
meas tran vdda_current avg i(vdda) from=window_start to=window_end
let analog_uw = -vdda_current * v(vdda)[0] * 1e6
let differential = v(tank_p) - v(tank_n)
meas tran swing_v max differential from=window_start to=window_end
let ready_us = ready_at * 1e6
echo "ready_at_us = $&ready_us"
echo "tracking_periods = $&periods"
echo "analog_uw = $&analog_uw"
echo "swing_v = $&swing_v"

* a quiet tank would pass the row on a fraction of the power
if swing_v < 0.1
  echo "Error: the tank swings $&swing_v V, so the oscillator is not running"
  quit 1
end
.endc
.end
