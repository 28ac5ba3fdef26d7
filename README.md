# teatouchlock

teatouchlock is an analog/mixed-signal hard macro for IHP SG13G2 that reads touch-over-metal buttons
in a watch. It locks an off-chip eddy-current coil oscillator (550 nH, 60 pF, about 24 MHz) to eight
times a 3 MHz reference with a bang-bang digital PLL. A StrongARM comparator sub-samples the tank once
every eight oscillator cycles and acts as the phase detector. The loop filter finds a tank crossing,
estimates the density with the loop running as a sigma-delta, and then tracks with a bang-bang PI
whose 7-bit word a dithered first-order delta-sigma turns into a bitstream. Once the word has
settled, the PI lowers its gains in two steps and the dither widens to a whole fine step. The bitstream switches a
1.6 pF fine capacitor across the tank. The bitstream density is the coil frequency, so a finger over the metal shows up as a
change in density. The watch duty-cycles the macro through its power-down pin.

```
 ref_clk 6 MHz --> divider --> clk_cmp 3 MHz ------------------+
                      +------> clk_dlf 3 MHz, 90 deg later      |
                                     |                          v
  coil 550 nH || 60 pF       +--------------+  dec   +-----------------+
 tank_p --+------------------|  comparator  |------->|  loop filter    |--> freq[6:0]
 tank_n --+                  +--------------+        |  search, PI     |
          |  +------+  +------------+  +---------+   |  delta-sigma    |--> bs
          +--| pair |  | coarse DAC |  | fine DAC|<--|                 |--> ready
          |  +--+---+  +-----^------+  +---------+   +--------^--------+
          |  tail DAC, footer <-- bias <-- ibias 40 uA        |
          |     ^ tail[7:0]      ^ coarse[4:0]     pd, rst_n, kp, ki
```

## Results

doc/datasheet.md has the results table with each figure's run and view, the plots and the limits
that are not met. Run A is `.ci/run` on a clean clone of commit 318796d with an empty HOME, in a
cpuacct cgroup. Run D is `signoff sim` of the model, loop, flow and logic benches, one run a corner,
on the tree of commit 4064a02, which adds the tracking steps; its loop bench reads the same figures
as run A. Every bench simulates the extracted comparator, pair and fine DAC and the schematics of
the tail and coarse DACs.

| row | limit | figure (worst over corners and samples) | run | view |
|---|---|---|---|---|
| lock_time | at most 30 us | 29.33 us at tt (23.33 us ss_cold, 20.33 us ff_hot) | A | whole loop |
| startup_margin | at least 2 | 3.60 at ss_cold, 30 samples | A | extracted pair |
| comparator_regeneration | at most 10 ns | 4.27 ns at ss_cold, 30 samples a corner | A | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.483 at ss_cold, 30 samples a corner | A | extracted fine DAC |
| analog_power | at most 360 uW | 343.7 uW at tt, tracking after ready | A | extracted core |
| powerdown_current | at most 1 uA | 0.281 uA at ff_hot, after a reset (tail code 0, every coarse unit on) | A | extracted core |
| resolution | at most 41 Hz rms | 32.43 Hz at ss_cold, worst of twelve densities | D | model from block simulations |
| function_typical | 0.12 to 0.30 | 0.219 at tt | A | whole loop |
| function_locked | at most 5 kHz | 1.44 kHz at tt | A | whole loop |
| model_agreement | at most 5 % of the fine span | 0.88 % at ff_hot | A | model against the whole loop |
| dither_criterion | at least 1 | 1.96, in tracking step 0 | D | model |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | D | RTL in Icarus |
| tank_loading (stretch) | at most 5 % | 2.92 % at ss_cold | A | schematic banks |
| device_voltage_margin (own) | at least 0 V | 0.0093 V at ff_hot | A | extracted fine DAC |
| sequence rows (own) | see signoff/pending | device margin -0.022 V at ff_hot; forward at most 0.202 V; vdda current -0.161 uA at ss_cold; first decision 14.3 kHz at ss_cold | A | whole macro |
| fine_step_agreement (own) | at most 2 % | 0.58 % | A | extracted fine DAC |

The flow rows stopped in run A on an output constraint missing for the settle line. With it added,
`signoff sim signoff/teatouchlock.toml flow` routes the logic with no violation, and with the
tracking steps (run D) with 16.80 ns of setup and 0.123 ns of hold slack at the worse corner.
The planted faults are the fine DAC's MIM plates reversed (core LVS, caught), the coarse DAC's LSB at
twice its area (coarse_step_ratio, caught), the delta-sigma's carry compared with half its threshold
(logic_bench, caught), and the fine DAC's recharge-pulse resistor ten times too long, drawn and in the schematic,
which fine_step_agreement no longer catches (signoff/pending).

A locked loop's response to a touch comes from `make step` (the model, a loop at density 0.4 and a
48 kHz step, 8 start phases). The loop does not re-acquire within the wake: it stays in tracking with
ready high, and 2 ms after the step the word is still 19 to 31 LSB from its target at fine steps of
330 to 200 kHz (build/step/results.txt). The next wake acquires from reset. A gradual touch is
followed within the wake, with a lag of 21 Hz rms for a 48 kHz ramp over 200 ms and 114 to 142 Hz
rms for ramps over 100 to 20 ms, because the last tracking step slews slowly (`make ramp`, model).

What is not met or not built stands in `signoff/pending`, which CI prints at the end of every run.

## CI run time

Run E is `.ci/run` on a clean clone of commit a16d2ab (the tracking steps) with an empty HOME, in a
cpuacct cgroup, on 8 cores with nothing else running. It took 2275 s of wall time and 267
CPU-minutes and ended with exit 0. That is over the 200 CPU-minutes that a 2-core machine allows,
which stands in signoff/pending. Three later runs with the same set-up, on commits that changed only
documents (5fd1e03, a879d42, e20dac2), took 1637, 1582 and 1587 s and 192.3, 187.8 and 187.6
CPU-minutes; what made run E 40 % dearer was not traced, so the budget is not shown to hold. The longest chains were the macro's configuration, 2242 s with the
loop bench at 1136 to 1206 s a corner, and the drawn core's configuration, 1809 s at a lower
priority beside it. Run A took 4016 s and 435 CPU-minutes with one long simulation outside the
cgroup sharing the machine. The time-outs (loop 100, model 75, sequence, finestep, power and the
drawn core's benches 60, flow 45, swing 40 minutes) come from an earlier, more loaded run.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (with ngspice, Verilator,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` installed):

```
make loop      # the whole loop at tt: trim, both cold wakes, lock time and densities
.ci/run        # everything: build, unit tests, signoff on every configuration, pending list
```

`make layout extract` builds the drawn blocks' GDS and their extracted netlists, `make test` runs
the unit tests alone, `make signoff` runs `signoff run signoff/teatouchlock.toml`, `make
crossed` runs each block's shortest bench at the crossed corners (build/crossed/results.md), and
`make crossed-supply` runs only the supply corners (vdda 1.32 V with vddd 1.08 V, the reverse, and ss
at 1.32 V and -20 C) for the comparator, swing, sequence and power-down benches. `make scan` runs the
model's lock grid in density steps of 0.005 for the rate of wakes that fall back to the search.
`make step` runs the model's response to a touch, `make ramp` the model's reading while a finger
ramps the frequency, `make logic` the logic bench and reset test,
`make flow` the OpenROAD flow of the logic, and `make plots` makes the datasheet's plots from
signoff runs of the steps, loop and model benches (it installs matplotlib into build/venv).

## Integration notes

The macro has no oscillator output and no open-loop mode, so its user trims the coarse code from
ready and the bitstream alone. Wherever 27 MHz, nine times the reference, falls inside the coarse range
the loop locks there as well, with a density that looks just as plausible. The trim must therefore scan
down from code 31, take only the first group of consecutive codes that reach ready, and pick the code of
that group whose density is nearest 0.4. tests/test_loop_model.py runs the rule on the model with
27 MHz inside the coarse range, where it ends at 24 MHz. A trim holds at the supply and temperature where it
was made, and is repeated when either changes: a code trimmed at 27 C and 1.2 V can leave a fast part
near density 0 at 85 C and 1.32 V, where some wakes fall back to the search and lock later than 30 us.
The benches trim at each operating corner.

The codes (coarse, tail, kp, ki) are latched at pd release. Every wake starts the filter from its reset
state, so a trim or a change of codes takes effect at the next wake. The coarse bank takes the new code
one reference cycle after the bias is enabled and keeps it through power-down, and rst_n switches every
coarse unit on, so the floating tank is never lifted by units turning off. The power-down current in
the results table is measured after a reset (tail code 0, every coarse unit on); a power-down after a
wake keeps the latched tail code and draws more, a state the power-down bench does not measure. The
tracking pins are kp = 9 and ki = 9 (one word LSB and 1/64 of it); the model's lock figures hold for
those.

## Sign-off

The project's sign-off is the `signoff` command, a tool that this project needs and does not contain.
It judges the two configurations in `signoff/`, each including a locked copy of its limits:
teatouchlock.toml holds the specification's table and the project's own rows, with the drawn blocks
simulated from their extracted netlists, and core.toml holds the five analog leaves to DRC, LVS and
one row each. The comparator, pair and fine DAC are drawn; the coarse DAC and the tail DAC are not yet,
and their core rows stand in signoff/pending. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block: comparator, pair, taildac (with its mirror), coarsedac (with the off level), finedac (with its recharge pulse); dco and analog_top only connect them |
| layout/ | one klayout.db script a drawn block (comparator, pair, finedac), building the GDS into build/gds |
| rtl/ | the loop logic in SystemVerilog: divider, sequencer, loopfilter, dsm and the top |
| benches/ | ngspice decks (comparator, comparator_noise, dco_noise, startup, steps, finestep, loading, power, powerdown, swing, tail_lsb, fineloss), the loop, sequence and model benches and their measurements, the device budget of every MOS device from the simulated netlist (devices.py), the logic bench and reset test, the flow bench, the bench coil, reference and logic wrapper |
| model/ | the behavioural loop model, bit for bit with the RTL, its noise model and the logic bench's vectors |
| flow/ | the OpenROAD flow's configuration and constraints for the logic |
| scripts/ | the d_cosim build, the finger merge of the extracted netlists, the crossed-corner runs, the flow, the layout pictures and the datasheet's plots |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design documents, the design review table, the design notes and the layout pictures |
| signoff/ | the two configurations, the locked limits and the pending list |

## Bench run times

CPU time of one run under `signoff sim -j 1`, measured with /usr/bin/time while four to eight other
simulations shared the eight cores, so an idle machine runs each in about half of it.

| bench | CPU time |
|---|---|
| comparator, one sample | 21 to 22 s |
| startup, one sample | about 5 s |
| steps, one sample | about 8 to 12 s |
| finestep, one corner (six 6.9 us transients) | 430 to 450 s |
| swing, one corner (five 5 us transients) | 260 to 275 s |
| fineloss, one corner | 310 to 350 s |
| dco_noise, one corner | 140 to 160 s |
| power (36 us) | about 720 s |
| sequence, one corner | about 1260 s |
| model, one corner | 1808 s before its finestep and noise decks were made cheaper, not measured since |
| loop, tt | about 40 minutes of wall time in run A with its two wakes side by side |
