# teatouchlock

teatouchlock is an analog/mixed-signal hard macro for IHP SG13G2 that reads touch-over-metal buttons
in a watch. It locks an off-chip eddy-current coil oscillator (550 nH, 60 pF, about 24 MHz) to eight
times a 3 MHz reference with a bang-bang digital PLL. A StrongARM comparator sub-samples the tank once
every eight oscillator cycles and acts as the phase detector. The loop filter finds a tank crossing,
estimates the density with the loop running as a sigma-delta, and then tracks with a bang-bang PI
whose 7-bit word a dithered first-order delta-sigma turns into a bitstream. The bitstream switches a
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
that are not met. Run A is `.ci/run` on a clean clone of commit df6e779 with an empty HOME, in a
cpuacct cgroup. It had not finished when this README was written: the figures below from run A are
the benches that had ended after 60 minutes, and its loop bench ran with its simulations reniced by
hand for the last 33 minutes, because the time-outs of that commit (loop 60 minutes) were too short
for the loaded machine. The time-outs were raised after it (loop 100, sequence 60, model 45, swing
40 minutes), and the rest of the table comes from run B, `signoff sim` of single benches on a working
copy with the same circuits, one corner at a time. Every bench simulates the extracted comparator,
pair and fine DAC and the schematics of the tail and coarse DACs.

| row | limit | figure (worst over corners and samples) | run | view |
|---|---|---|---|---|
| lock_time | at most 30 us | 35.00 us at ss_cold, not met (28.67 us tt, 19.33 us ff_hot) | A | whole loop |
| startup_margin | at least 2 | 3.59 at ss_cold, 30 samples | A | extracted pair |
| comparator_regeneration | at most 10 ns | 4.27 ns at ss_cold, 30 samples a corner | A | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.484 at ff_hot, 30 samples a corner | A | extracted fine DAC |
| analog_power | at most 360 uW | 343.9 uW at tt, tracking after ready | B | extracted core |
| powerdown_current | at most 1 uA | 0.280 uA at ff_hot | A | extracted core |
| function_typical | 0.12 to 0.30 | 0.219 at tt | A | whole loop |
| function_locked | at most 5 kHz | 2.59 kHz at ss_cold (1.38 tt, 1.47 ff_hot) | A | whole loop |
| model_agreement | at most 5 % of the fine span | 0.68 % at ff_hot (0.59 tt, 0.10 ss_cold) | A | model against the whole loop |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown bits | A | RTL in Icarus |
| tank_loading (stretch) | at most 5 % | 2.92 % at ss_cold | A | schematic banks |
| device_voltage_margin (own) | at least 0 V | 0.0078 V at ff_hot (0.125 tt, 0.211 ss_cold) | B | extracted fine DAC |
| sequence rows (own) | see signoff/pending | device margin -0.022 V at ff_hot; forward at most 0.20 V; vdda current -0.16 uA at ss_cold; first decision 51 kHz at ss_cold | B | whole macro |
| fine_step_agreement (own) | at most 2 % | 0.47 % at tt | B | extracted fine DAC |

resolution, dither_criterion, the flow rows and the four planted faults had not finished in run A;
their last figures from a finished CI are those of the previous design in doc/datasheet.md. The
planted faults are the fine DAC's MIM plates reversed (core LVS), the coarse DAC's LSB at twice its
area (coarse_step_ratio), the fine DAC's recharge-pulse resistor ten times too long, drawn and in the
schematic (fine_step_agreement), and the delta-sigma carry from the wrong bit (logic_bench).

A locked loop's response to a touch comes from `make step` (the model, a loop at density 0.4 and a
48 kHz step, 8 start phases). The loop does not re-acquire within the wake: it stays in tracking with
ready high, and 2 ms after the step the word is still 14 to 29 LSB from its target at fine steps of
330 to 200 kHz (build/step/results.txt). The next wake acquires from reset.

What is not met or not built stands in `signoff/pending`, which CI prints at the end of every run.

## CI run time

Run A used 421 CPU-minutes in its first 60 minutes of wall time on 8 cores (cpuacct cgroup), with the
loop bench, the sequence bench, the model and flow benches and the planted faults still to finish, so
the whole run exceeds the 200 CPU-minutes that a 2-core machine allows. The loop bench took 3220 to
3447 s a corner in it (trim 1087 to 1489 s), and finestep and power ran past their 30-minute
time-outs with about twenty simulations sharing the eight cores. The time-outs now come from that run
(loop 100, model 75, sequence, finestep, power and the drawn core's benches 60, flow 45, swing 40
minutes), and the whole-loop simulations ask for a higher scheduling priority, because they set the
wall time. Neither change was run through a whole CI in this session. This stands in signoff/pending.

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
`make step` runs the model's response to a touch, `make logic` the logic bench and reset test,
`make flow` the OpenROAD flow of the logic, and `make plots` makes the datasheet's plots from
signoff runs of the steps, loop and model benches (it installs matplotlib into build/venv).

## Integration notes

The macro has no oscillator output and no open-loop mode, so its user trims the coarse code from
ready and the bitstream alone. Wherever 27 MHz, nine times the reference, falls inside the coarse range
the loop locks there as well, with a density that looks just as plausible. The trim must therefore scan
down from code 31, take only the first group of consecutive codes that reach ready, and pick the code of
that group whose density is nearest 0.4. tests/test_loop_model.py runs the rule on the model with
27 MHz inside the coarse range, where it ends at 24 MHz.

The codes (coarse, tail, kp, ki) are latched at pd release. Every wake starts the filter from its reset
state, so a trim or a change of codes takes effect at the next wake. The coarse bank takes the new code
one reference cycle after the bias is enabled and keeps it through power-down, and rst_n switches every
coarse unit on, so the floating tank is never lifted by units turning off. The tracking pins are kp = 9 and
ki = 9 (one word LSB and 1/64 of it); the model's lock figures hold for those.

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

## Bench wall times

Single thread, one sample, while other runs shared the machine (finding R13 of the design review). The
table is from the design before the off level; in the CI run of df6e779 the loop bench took 3220 to
3447 s a corner and the sequence bench about 20 to 25 minutes a corner under signoff sim.

| bench | wall time |
|---|---|
| comparator, one corner, 30 samples | 390 to 460 s |
| startup, one sample | about 10 s |
| steps, one sample | about 9 to 12 s |
| finestep, one corner (six 7 us transients) | about 5 min |
| comparator_noise, one corner | about 1 min |
| dco_noise, one corner (three 5 us transients and two .noise) | about 2 min |
| model, one corner (finestep, comparator_noise and dco_noise decks, ten one-second model runs) | 634 to 655 s in CI of 6de6ab5, 379 to 486 s alone |
| logic (both Icarus benches) | about 20 s |
| flow (OpenROAD, two cores) | 717 s in CI of 6de6ab5 |
| loading, one sample | about 10 s |
| power (14 us transient) | about 5 min |
| powerdown (6 us transient, 1 ns step) | about 40 s |
| swing, one corner (eight 5 us transients) | 4.5 to 7 min |
| tail_lsb, one corner (dc sweeps) | 3 to 6 s |
| fineloss, one corner (five 6 us transients) | about 4 min |
| loop, one corner (trim and one or two 53 us wakes) | 725 to 810 s with two corners side by side, 1264 to 1473 s in CI of 6de6ab5 |
| signoff/core.toml, whole | 2079 s in CI of 6de6ab5, at lower priority beside the other configuration |
