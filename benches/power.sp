* teatouchlock analog power, loop running
.include spice/comparator.spice
.include spice/pair.spice
.include spice/taildac.spice
.include spice/bias.spice
.include spice/coarsedac.spice
.include spice/finedac.spice
.include spice/finepulse.spice
.include spice/dco.spice
.include spice/analog_top.spice
.include benches/lib/coil.spice
.include benches/lib/reference.spice
.include benches/lib/logic.spice

.include benches/lib/board.spice
.include benches/lib/macro.spice
.param inductance=550n coarse_code=22 tail_code=108 kp_code=12 ki_code=0

* reset, then wake
Vrst rst_src 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.0002u 0)
Rpd pd_src pd 1k

.control
save v(tank_p) v(tank_n) v(bs) v(vdda) i(vdda)
tran 0.2n 14u 0 0.2n

* vdda carries the oscillator, DACs, comparator and the ibias reference
meas tran vdda_current avg i(vdda) from=10u to=14u
let analog_uw = -vdda_current * v(vdda)[0] * 1e6
let differential = v(tank_p) - v(tank_n)
meas tran swing_v max differential from=12u to=14u
echo "analog_uw = $&analog_uw"
echo "swing_v = $&swing_v"

* a quiet tank would pass the row on a fraction of the power
if swing_v < 0.1
  echo "Error: the tank swings $&swing_v V, so the oscillator is not running"
  quit 1
end
.endc
.end
