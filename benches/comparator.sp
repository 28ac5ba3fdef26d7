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
save v(clk) v(q)
setplot const
let mid_level = 0.5*supply
let high_level = 0.9*supply
let low_level = 0.1*supply
let offsets = vector(2)
let estimates = vector(2)
let bisection_trials = vector(2)
let search_restarts = vector(2)
let regen_rise = vector(2)
let regen_fall = vector(2)
let index = 0

foreach cm 0.5 1.05
  alter vcm dc = $cm

  * offset search, q preset low
  * A trial stops 8 ns after its edge. A decision not made by then reads as 0, which can only
  * happen far inside the 0.1 mV resolution of the search.
  alter @vpresetp[pulse] = [ -0.025 0 5.5n 0.5n 0.5n 1 2 ]
  alter @vpresetn[pulse] = [ 0.025 0 5.5n 0.5n 0.5n 1 2 ]

  * coarse estimate
  * Seven trials at a 100 ps maximum step cost about as much as 1.3 at 10 ps. Their estimate
  * came up to 1.8 mV off the 10 ps offset at 1.05 V, so it only chooses which trials are run.
  * At 500 ps one ff_hot sample stopped on a time step too small.
  let low = -0.025
  let high = 0.025
  repeat 7
    let trial = (low + high)/2
    let half = trial/2
    let minus_half = -trial/2
    alter vtrialp dc = $&half
    alter vtrialn dc = $&minus_half
    tran 10p 18n 0 100p
    let q_late = -1
    meas tran q_late find v(q) at=17.9n
    if q_late < -0.5
      echo "Error: coarse trial at $&trial V gave no value of q"
      quit 1
    end
    set q_value = "$&q_late"
    destroy all
    setplot const
    if $q_value > mid_level
      let high = trial
    else
      let low = trial
    end
  end
  let estimate = (low + high)/2
  let estimates[index] = estimate

  * bisection, 9 steps over 25 mV either side
  * The steps are those of a plain bisection at a 10 ps step. A step more than the margin from
  * the estimate takes its side from the estimate, and an end of the final interval set that
  * way is then tried as well. If that trial disagrees, the search starts again and tries every
  * step. Either way the offset is the one a plain bisection finds.
  let margin = 2m
  let low = -0.025
  let high = 0.025
  let low_tried = 1
  let high_tried = 1
  let step = 0
  let trials = 0
  let restarts = 0
  while step < 9 | low_tried = 0 | high_tried = 0
    let end_check = 0
    if step < 9
      let step = step + 1
      let trial = (low + high)/2
    else
      if low_tried = 0
        let end_check = 1
        let trial = low
      else
        let end_check = 2
        let trial = high
      end
    end
    let taken = 0
    if end_check = 0
      if trial > estimate + margin
        let high = trial
        let high_tried = 0
        let taken = 1
      end
      if trial < estimate - margin
        let low = trial
        let low_tried = 0
        let taken = 1
      end
    end
    if taken = 0
      let half = trial/2
      let minus_half = -trial/2
      alter vtrialp dc = $&half
      alter vtrialn dc = $&minus_half
      tran 10p 18n 0 10p
      let q_late = -1
      meas tran q_late find v(q) at=17.9n
      if q_late < -0.5
        echo "Error: bisection trial at $&trial V gave no value of q"
        quit 1
      end
      set q_value = "$&q_late"
      destroy all
      setplot const
      let trials = trials + 1
      let decided_high = 0
      if $q_value > mid_level
        let decided_high = 1
      end
      if (end_check = 1 & decided_high = 1) | (end_check = 2 & decided_high = 0)
        let margin = 1
        let low = -0.025
        let high = 0.025
        let low_tried = 1
        let high_tried = 1
        let step = 0
        let restarts = restarts + 1
      else
        if decided_high = 1
          let high = trial
          let high_tried = 1
        else
          let low = trial
          let low_tried = 1
        end
      end
    end
  end
  let offset = (low + high)/2
  let offsets[index] = offset
  let bisection_trials[index] = trials
  let search_restarts[index] = restarts
  if abs(offset) > 0.024
    echo "Error: the offset search ran into the end of its 25 mV range"
    quit 1
  end

  * 1 mV above the offset, q preset low, must rise
  alter @vpresetp[pulse] = [ -0.025 0 5.5n 0.5n 0.5n 1 2 ]
  alter @vpresetn[pulse] = [ 0.025 0 5.5n 0.5n 0.5n 1 2 ]
  let half = (offset + 1m)/2
  let minus_half = -half
  alter vtrialp dc = $&half
  alter vtrialn dc = $&minus_half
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
let coarse_mv_cm050 = estimates[0]*1e3
let coarse_mv_cm105 = estimates[1]*1e3
let trials_cm050 = bisection_trials[0]
let trials_cm105 = bisection_trials[1]
let restarts_cm050 = search_restarts[0]
let restarts_cm105 = search_restarts[1]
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
print coarse_mv_cm050 coarse_mv_cm105 trials_cm050 trials_cm105 restarts_cm050 restarts_cm105
print offset_mv_cm050 offset_mv_cm105 regen_ns_cm050 regen_ns_cm105 regen_ns
.endc

.end
