* teatouchlock power-down current with the logic running from ref_clk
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
.param inductance=550n coarse_code=22 tail_code=108 kp_code=12 ki_code=0

* reset pulse, pd held high throughout
Vrst rst_src 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst rst_src rst_n 1k
Vpd pd_src 0 {vddd}
Rpd pd_src pd 1k

.control
save v(bs) v(clk_cmp) v(vdda) i(vdda)
tran 1n 6u 0 1n

* vdda and the reference; the logic sits on vddd
meas tran vdda_current avg i(vdda) from=3u to=6u
let analog_ua = -vdda_current * 1e6

* bs edges once reset has been released, 0 expected
let high = (v(bs) gt (v(vdda)[0] / 2)) * (time gt 0.5u)
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let bs_edges = mean(abs(step)) * (points - 1)
meas tran clk_cmp_max max v(clk_cmp) from=1u to=6u
echo "analog_ua = $&analog_ua"
echo "bs_edges = $&bs_edges"
echo "clk_cmp_max_v = $&clk_cmp_max"

* the row counts a still macro only
let half = v(vdda)[0] / 2
if bs_edges > 0.5
  echo "Error: bs moved $&bs_edges times in power-down"
  quit 1
end
if clk_cmp_max > half
  echo "Error: clk_cmp reached $&clk_cmp_max V in power-down"
  quit 1
end
.endc
.end
