# teatouchlock

teatouchlock is an analog/mixed-signal hard macro for IHP SG13G2 that reads touch-over-metal buttons
in a watch. It locks an off-chip eddy-current coil oscillator (550 nH, 60 pF, about 24 MHz) to eight
times a 3 MHz reference with a bang-bang digital PLL. A StrongARM comparator sub-samples the tank once
every eight oscillator cycles and acts as the phase detector, a PI loop filter and a first-order
delta-sigma turn its decisions into a bitstream, and the bitstream switches a 1.6 pF fine capacitor
across the tank. The bitstream density is the coil frequency, so a finger over the metal shows up as a
change in density. The watch duty-cycles the macro through its power-down pin.

```
 ref_clk 6 MHz --> divider --> clk_cmp 3 MHz ------------------+
                      +------> clk_dlf 3 MHz, 90 deg later      |
                                     |                          v
  coil 550 nH || 60 pF       +--------------+  dec   +-----------------+
 tank_p --+------------------|  comparator  |------->|  loop filter    |--> freq[15:0]
 tank_n --+                  +--------------+        |  gears, PI      |
          |  +------+  +------------+  +---------+   |  delta-sigma    |--> bs
          +--| pair |  | coarse DAC |  | fine DAC|<--|                 |--> ready
          |  +--+---+  +-----^------+  +---------+   +--------^--------+
          |  tail DAC, footer <-- bias <-- ibias 10 uA        |
          |     ^ tail[7:0]      ^ coarse[4:0]     pd, rst_n, kp, ki
```

## Results

Every figure below is from the schematic (no block is drawn yet). Unless a row says otherwise it
comes from one CI run of `.ci/run`, which runs `signoff run signoff/teatouchlock.toml` over every
corner and the 30 fixed-seed mismatch samples where a row asks for them.

| row | limit | figure (worst over corners and samples) |
|---|---|---|
| comparator_regeneration | at most 10 ns | 2.07 ns, ss_cold sample 22 (90 values from 1.29 to 2.07 ns) |
| startup_margin | at least 2 | 3.32, ss_cold sample 14 (30 values from 3.32 to 3.59) |
| coarse_step_ratio | at most 0.6 | 0.483, ss_cold sample 10 (90 values from 0.480 to 0.483) |
| analog_power | at most 360 uW | 304 uW at tt |
| powerdown_current | at most 1 uA | 0.084 uA at ff_hot, no bs edge |
| lock_time | at most 30 us | 19.3 us at ff_hot (14.3 us tt, 18.0 us ss_cold) |
| function_typical | 0.12 to 0.30 | 0.188 at tt |
| function_locked | at most 5 kHz | 0.074 kHz at ss_cold (0.043 tt, 0.029 ff_hot) |
| tank_loading (stretch) | at most 5 % | 2.95 % at ss_cold |
| resolution, dither_criterion, model_agreement | | not built (no model yet) |
| logic_bench, logic_reset, flow rows | | not built |

Whole loop, from the same CI run (loop bench, kp = 12, ki = 0, tail code 90):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 22 | 20 | 23 |
| density at 24 MHz from the trim runs | 0.271 | 0.617 | 0.485 |
| lock time of the wake at the trim point | 14.3 us | not run | not run |
| lock time of the wake 0.4 % below it | 14.0 us | 18.0 us | 19.3 us |
| density of the wake at the trim point | 0.219 | not run | not run |
| density of the wake 0.4 % below it | 0.406 | 0.766 | 0.625 |
| frequency error over the last 64 cycles | 0.04 kHz | 0.07 kHz | 0.03 kHz |
| wall time of the bench (trim) | 1599 s (370 s) | 1565 s (372 s) | 1708 s (550 s) |

The lock time is met because the filter parks its integrator in the tracking gear and the
proportional path holds the rest, not because the integrator has reached its settled value; the
design review table (finding S1) gives the details. The wall times were taken with every CI
simulation sharing the eight cores. They are above the 15 minutes a corner that the design aims for,
because every kit transistor (about 100 in the loop, 40 of them in the driver cells of the logic)
costs about 0.15 s per simulated microsecond at the 0.2 ns step.

What is not met or not built stands in `signoff/pending`, which CI prints at the end of every run.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (with ngspice, Verilator,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` installed):

```
make loop      # the whole loop at tt: trim, both cold wakes, lock time and densities
.ci/run        # everything: build, unit tests, signoff on every configuration, pending list
```

`make test` runs the unit tests alone, and `make signoff` runs `signoff run signoff/teatouchlock.toml`.

## Integration notes

The macro has no oscillator output and no open-loop mode, so its user trims the coarse code from
ready and the bitstream alone. Wherever 27 MHz, nine times the reference, falls inside the coarse range
the loop locks there as well, with a density that looks just as plausible. The trim must therefore scan
down from code 31, take only the first group of consecutive codes that reach ready, and pick the code of
that group whose density is nearest 0.4. This rule is not yet tested on the model.

The codes (coarse, tail, kp, ki) are latched at pd release. Every wake starts the loop from mid-scale,
so a trim or a change of codes takes effect at the next wake.

## Sign-off

The project's sign-off is the `signoff` command, a tool that this project needs and does not contain.
It judges the configuration in `signoff/`, whose limits file is the locked copy of the specification's
table. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block: comparator, pair, taildac, bias, coarsedac, finedac; dco and analog_top only connect them |
| rtl/ | the loop logic in SystemVerilog: divider, sequencer, loopfilter, dsm and the top |
| benches/ | ngspice decks (comparator, startup, steps, loading, power, powerdown), the loop bench and its measurements, the bench coil, reference and logic wrapper |
| model/ | the behavioural loop model, bit for bit with the RTL |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design documents, the design review table and the design notes |
| signoff/ | the configuration, the locked limits and the pending list |

## Bench wall times

Single thread, one sample, while other runs shared the machine (finding R13 of the design review).
The whole `signoff run` in CI took 1978 s on eight cores, of which the loop benches are the critical
path.

| bench | wall time |
|---|---|
| comparator, one corner, 30 samples | 390 to 460 s |
| startup, one sample | about 10 s |
| steps, one sample | about 24 s |
| loading, one sample | about 10 s |
| power (14 us transient) | about 5 min |
| powerdown (6 us transient, 1 ns step) | about 40 s |
| loop, one corner (trim and one or two 52 us wakes) | 1565 to 1708 s in CI |
