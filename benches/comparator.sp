comparator regeneration 1 mV beyond its own offset

.include ../spice/comparator.spice

.param vdd=1.2
.csparam supply={vdd}

* supply and clock
* Two clock edges a trial: the first one (1 ns) decides a large preset input so the latch starts
* from a known state, and the second one (10 ns) is the trial itself.
Vdd vdd 0 {vdd}
Vclock clock_source 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 25n {vdd})
Xclockbuffer clk clock_source vdd 0 sg13g2_buf_4

* inputs through 500 ohm
* Each side is the common mode plus a preset step that ends at 6 ns, while the clock is low,
* plus the trial value.
Vcm cm 0 dc 0.5
Vpresetp presetp cm pulse(-0.025 0 5.5n 0.5n 0.5n 1 2)
Vtrialp inp_source presetp dc 0
Rsourcep inp_source inp 500
Vpresetn presetn cm pulse(0.025 0 5.5n 0.5n 0.5n 1 2)
Vtrialn inn_source presetn dc 0
Rsourcen inn_source inn 500

* device under test and its next stage
Xdut inp inn clk q vdd 0 comparator
Xnext q_next q vdd 0 sg13g2_inv_1

.option method=gear

.control
* Every trial is a fresh tran on the same netlist with no reset, so the mismatch draw made when
* the deck was read holds for all of them. Results are copied into the const plot before the
* trial plots are destroyed.
setplot const
let mid_level = 0.5*supply
let high_level = 0.9*supply
let low_level = 0.1*supply
let offsets = vector(2)
let estimates = vector(2)
let offset_checks = vector(2)
let regen_rise = vector(2)
let regen_fall = vector(2)
let index = 0

foreach cm 0.5 1.05
  alter vcm dc = $cm

  * offset search, q preset low
  * A trial ends 8 ns after its edge, or as soon as q has risen past the middle after that edge.
  * presetp is within 2 mV of cm only once the preset step has ended, so the stop cannot fire in
  * the preset cycle. A decision not made by 8 ns reads as 0, which can only happen far inside
  * the 0.1 mV resolution of the search.
  * Every stop ends 0.1 ns before its tran does. A stop met at the end of a tran stayed pending
  * and cut the next tran off after its first point.
  alter @vpresetp[pulse] = [ -0.025 0 5.5n 0.5n 0.5n 1 2 ]
  alter @vpresetn[pulse] = [ 0.025 0 5.5n 0.5n 0.5n 1 2 ]
  let preset_done = $cm - 2m
  delete all
  save v(clk) v(q) v(presetp)
  stop when v(presetp) > $&preset_done when v(clk) > $&mid_level when v(q) > $&mid_level when time < 17.9n

  * estimate, 9 bisection steps over 25 mV either side
  * These trials take their steps from the error tolerances (reltol 1e-4, trtol 1, at most
  * 100 ps) and cost under half of a 10 ps trial. Their threshold lay within 0.2 mV of the 10 ps
  * one, and on ff_hot sample 4 at 1.05 V it was the 5 ps threshold, 0.2 mV from the 10 ps one.
  *
  * check at 10 ps
  * The regeneration trials run at 10 ps and see the 10 ps threshold, so the ends of the
  * estimate's cell are tried at 10 ps as well. The cell moves one step at a time towards an end
  * that disagrees, until its low end decides low and its high end high. That is the cell a
  * 10 ps bisection finds, for a decision that is monotonic in the input.
  * The loop holds no comment lines. One inside its if blocks made ngspice 45 crash or corrupt its
  * heap in most runs of the deck tests.
  option reltol=1e-4 trtol=1
  let low = -0.025
  let high = 0.025
  let step = 0
  let checks = 0
  let low_checked = 0
  let high_checked = 0
  while step < 9 | low_checked = 0 | high_checked = 0
    if step < 9
      let trial = (low + high)/2
    else
      if low_checked = 0
        let trial = low
      else
        let trial = high
      end
    end
    let half = trial/2
    let minus_half = -trial/2
    alter vtrialp dc = $&half
    alter vtrialn dc = $&minus_half
    let q_late = -1
    let trial_end = -1
    if step < 9
      tran 10p 18n 0 100p
    else
      tran 10p 18n 0 10p
    end
    let points = length(time)
    let q_late = v(q)[points - 1]
    let trial_end = time[points - 1]
    if q_late < -0.5
      echo "Error: offset trial at $&trial V gave no value of q"
      quit 1
    end
    set q_value = "$&q_late"
    set end_value = "$&trial_end"
    destroy all
    setplot const
    let decided_high = 0
    if $q_value > mid_level
      let decided_high = 1
    else
      if $end_value < 17.9n
        echo "Error: offset trial at $&trial V ended at $end_value s with q still low"
        quit 1
      end
    end

    if step < 9
      let step = step + 1
      if decided_high = 1
        let high = trial
      else
        let low = trial
      end
      if step = 9
        let estimate = (low + high)/2
        let estimates[index] = estimate
        if abs(estimate) > 0.024
          echo "Error: the offset search ran into the end of its 25 mV range"
          quit 1
        end
        let cell = high - low
        option reltol=1e-3 trtol=7
      end
    else
      let checks = checks + 1
      if low_checked = 0
        if decided_high = 1
          let high = low
          let low = low - cell
          let high_checked = 1
        else
          let low_checked = 1
        end
      else
        if decided_high = 1
          let high_checked = 1
        else
          let low = high
          let high = high + cell
        end
      end
      if checks > 7 & (low_checked = 0 | high_checked = 0)
        echo "Error: the 10 ps check did not settle within 8 trials"
        quit 1
      end
    end
  end
  let offset = (low + high)/2
  let offsets[index] = offset
  let offset_checks[index] = checks
  if abs(offset) > 0.024
    echo "Error: the offset search ran into the end of its 25 mV range"
    quit 1
  end

  * 1 mV above the offset, q preset low, must rise
  * The regeneration trials keep the 10 ps maximum step and stop once q has passed its level.
  alter @vpresetp[pulse] = [ -0.025 0 5.5n 0.5n 0.5n 1 2 ]
  alter @vpresetn[pulse] = [ 0.025 0 5.5n 0.5n 0.5n 1 2 ]
  let half = (offset + 1m)/2
  let minus_half = -half
  alter vtrialp dc = $&half
  alter vtrialn dc = $&minus_half
  delete all
  save v(clk) v(q) v(presetp)
  stop when v(presetp) > $&preset_done when v(clk) > $&mid_level when v(q) > $&high_level when time < 24.9n
  tran 10p 25n 0 10p
  let q_start = -1
  let clock_edge = -1
  let q_done = -1
  meas tran q_start find v(q) at=9.9n
  meas tran clock_edge when v(clk)=$&mid_level rise=2
  meas tran q_done when v(q)=$&high_level rise=1 from=$&clock_edge
  if q_start < -0.5 | clock_edge < 0
    echo "Error: the rising trial gave no start level or no clock edge"
    quit 1
  end
  if q_start > low_level
    echo "Error: the preset cycle left q high before the rising trial"
    quit 1
  end
  if q_done < 0
    echo "Error: q never reached the high level in the rising trial"
    quit 1
  end
  set rise_time = "$&q_done"
  set rise_edge = "$&clock_edge"
  destroy all
  setplot const
  let regen_rise[index] = ($rise_time - $rise_edge)*1e9

  * 1 mV below the offset, q preset high, must fall
  alter @vpresetp[pulse] = [ 0.025 0 5.5n 0.5n 0.5n 1 2 ]
  alter @vpresetn[pulse] = [ -0.025 0 5.5n 0.5n 0.5n 1 2 ]
  let half = (offset - 1m)/2
  let minus_half = -half
  alter vtrialp dc = $&half
  alter vtrialn dc = $&minus_half
  let preset_done = $cm + 2m
  delete all
  save v(clk) v(q) v(presetp)
  stop when v(presetp) < $&preset_done when v(clk) > $&mid_level when v(q) < $&low_level when time < 24.9n
  tran 10p 25n 0 10p
  let q_start = -1
  let clock_edge = -1
  let q_done = -1
  meas tran q_start find v(q) at=9.9n
  meas tran clock_edge when v(clk)=$&mid_level rise=2
  meas tran q_done when v(q)=$&low_level fall=1 from=$&clock_edge
  if q_start < -0.5 | clock_edge < 0
    echo "Error: the falling trial gave no start level or no clock edge"
    quit 1
  end
  if q_start < high_level
    echo "Error: the preset cycle left q low before the falling trial"
    quit 1
  end
  if q_done < 0
    echo "Error: q never reached the low level in the falling trial"
    quit 1
  end
  set fall_time = "$&q_done"
  set fall_edge = "$&clock_edge"
  destroy all
  setplot const
  let regen_fall[index] = ($fall_time - $fall_edge)*1e9

  let index = index + 1
end

* worst of the two polarities at each common mode
let offset_mv_cm050 = offsets[0]*1e3
let offset_mv_cm105 = offsets[1]*1e3
let estimate_mv_cm050 = estimates[0]*1e3
let estimate_mv_cm105 = estimates[1]*1e3
let checks_cm050 = offset_checks[0]
let checks_cm105 = offset_checks[1]
let pair = vector(2)
let pair[0] = regen_rise[0]
let pair[1] = regen_fall[0]
let regen_ns_cm050 = vecmax(pair)
let pair[0] = regen_rise[1]
let pair[1] = regen_fall[1]
let regen_ns_cm105 = vecmax(pair)
let pair[0] = regen_ns_cm050
let pair[1] = regen_ns_cm105
let regen_ns = vecmax(pair)
print regen_rise regen_fall
print estimate_mv_cm050 estimate_mv_cm105 checks_cm050 checks_cm105
print offset_mv_cm050 offset_mv_cm105 regen_ns_cm050 regen_ns_cm105 regen_ns
.endc

.end
