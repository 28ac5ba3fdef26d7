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
          |  tail DAC, footer <-- bias <-- ibias 10 uA        |
          |     ^ tail[7:0]      ^ coarse[4:0]     pd, rst_n, kp, ki
```

## Results

The comparator, the pair and the fine DAC are drawn (doc/layout_comparator.png, doc/layout_pair.png,
doc/layout_finedac.png) and every bench simulates their extracted netlists (capacitance only); the
tail DAC, bias, coarse DAC, fine-DAC pulse and logic drivers are schematic. The figures below come
from one run of `.ci/run` on a clean clone at commit 77e7a2d, which runs `signoff run` on
signoff/core.toml and signoff/teatouchlock.toml over the three corners and the 30 fixed-seed
mismatch samples where a row asks for them.

| row | limit | figure (worst over corners and samples) | view |
|---|---|---|---|
| lock_time | at most 30 us | 28.3 us at tt (19.3 us ss_cold, 26.7 us ff_hot) | extracted core, whole loop |
| startup_margin | at least 2 | 3.39, ss_cold sample 12 (30 values up to 3.56) | extracted pair, fingers merged |
| comparator_regeneration | at most 10 ns | 4.33 ns, ss_cold sample 22 (90 values from 2.47 ns) | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.484, ff_hot sample 27 (90 values from 0.480) | extracted fine DAC |
| analog_power | at most 360 uW | 308 uW at tt | extracted core |
| powerdown_current | at most 1 uA | 0.086 uA at ff_hot, no bs edge | extracted core |
| function_typical | 0.12 to 0.30 | 0.203 at tt | extracted core, whole loop |
| function_locked | at most 5 kHz | 0.83 kHz at tt (0.01 ss_cold, 0.18 ff_hot) | extracted core, whole loop |
| fine_step_agreement (the project's own) | at most 2 % | 0.42 % at ss_cold | extracted fine DAC |
| tank_loading (stretch) | at most 5 % | 2.93 % at ss_cold | extracted fine DAC |
| resolution, dither_criterion, model_agreement | | not built (no model bench yet) | |
| logic_bench, logic_reset, flow rows | | not built | |

The drawn core on its own (signoff/core.toml, Magic's extraction with every finger a device) passes
DRC and LVS for all three blocks and its three rows, 30 samples at tt or ss_cold: regeneration
3.02 ns, start-up margin 3.38, step ratio 0.483 (522 s in CI). The planted layout fault (the fine DAC's MIM
plates reversed) is caught by LVS.

Whole loop, from the same CI run (loop bench, kp = 9, ki = 9, tail code 90):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 22 | 21 | 23 |
| density at 24 MHz from the trim runs | 0.318 | 0.183 | 0.543 |
| lock time of the wake at the trim point | 19.7 us | not run | not run |
| lock time of the wake 0.4 % below it | 28.3 us | 19.3 us | 26.7 us |
| lock tolerance (2 LSB less the model's window gap) | 1.00 LSB | 0.75 LSB | 0.83 LSB |
| density of the wake 0.4 % below it | 0.531 | 0.391 | 0.781 |
| frequency error over the last 64 cycles | 0.83 kHz | 0.01 kHz | 0.18 kHz |
| wall time of the bench (trim) | 1172 s (237 s) | 1176 s (240 s) | 1252 s (333 s) |

The lock row counts LSB of the 7-bit control word (1/128 of the fine step) and judges every cycle's
word against the wake's last 64 cycles, less the gap between such a window and the 1 ms settled value
that the model proves on its lock grid at the corner's own fine step, without noise and with 5 ps of
random time error. The model alone locks every case of its grid by 28.75 us at 200, 240 and
330 kHz (doc/logic.md).

The wall times are above the 15 minutes a corner that the design aims for, with every CI simulation
sharing the eight cores. A 2 us slice of the wake costs about 10 s of wall time per simulated
microsecond on a lightly loaded machine, almost all of it in the evaluation of the kit's transistor
models (about 85 transistors at the 0.2 ns step). The whole `.ci/run` took 41 minutes, 1908 s of
it in `signoff run signoff/teatouchlock.toml`.

Each block's shortest bench was also run once at eleven crossed corners (`make crossed`, nominal,
outside CI): ss at 1.08 V and 85 C; ff at 1.32 V and -20 C and at 1.08 V and 85 C; sf and fs at
1.08 V, -20 C and 85 C; ss and ff with the resistors and MIM at the opposite extreme; tt with both
extremes. Nothing failed. The worst figures were a regeneration of 4.20 ns (ss with bcs passives), a
start-up margin of 2.91 (ss, 1.08 V, 85 C), a step ratio of 0.483 and a fine-step mismatch of
1.97 % (ss with bcs passives, limit 2 %).

What is not met or not built stands in `signoff/pending`, which CI prints at the end of every run.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind (with ngspice, Verilator,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` installed):

```
make loop      # the whole loop at tt: trim, both cold wakes, lock time and densities
.ci/run        # everything: build, unit tests, signoff on every configuration, pending list
```

`make layout extract` builds the drawn blocks' GDS and their extracted netlists, `make test` runs
the unit tests alone, `make signoff` runs `signoff run signoff/teatouchlock.toml`, and `make
crossed` runs each block's shortest bench at the crossed corners (build/crossed/results.md).

## Integration notes

The macro has no oscillator output and no open-loop mode, so its user trims the coarse code from
ready and the bitstream alone. Wherever 27 MHz, nine times the reference, falls inside the coarse range
the loop locks there as well, with a density that looks just as plausible. The trim must therefore scan
down from code 31, take only the first group of consecutive codes that reach ready, and pick the code of
that group whose density is nearest 0.4. This rule is not yet tested on the model.

The codes (coarse, tail, kp, ki) are latched at pd release. Every wake starts the filter from its reset
state, so a trim or a change of codes takes effect at the next wake. The tracking pins are kp = 9 and
ki = 9 (one word LSB and 1/64 of it); the model's lock figures hold for those.

## Sign-off

The project's sign-off is the `signoff` command, a tool that this project needs and does not contain.
It judges the two configurations in `signoff/`, each including a locked copy of its limits:
teatouchlock.toml holds the specification's table, with the drawn blocks simulated from their
extracted netlists, and core.toml holds the drawn comparator, pair and fine DAC to DRC, LVS and one
row each. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block: comparator, pair, taildac, bias, coarsedac, finedac, finepulse; dco and analog_top only connect them |
| layout/ | one klayout.db script a drawn block (comparator, pair, finedac), building the GDS into build/gds |
| rtl/ | the loop logic in SystemVerilog: divider, sequencer, loopfilter, dsm and the top |
| benches/ | ngspice decks (comparator, comparator_noise, startup, steps, finestep, loading, power, powerdown), the loop bench and its measurements, the bench coil, reference and logic wrapper |
| model/ | the behavioural loop model, bit for bit with the RTL |
| scripts/ | the d_cosim build, the finger merge of the extracted netlists, the crossed-corner runs and the layout pictures |
| tests/ | unit tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design documents, the design review table, the design notes and the layout pictures |
| signoff/ | the two configurations, the locked limits and the pending list |

## Bench wall times

Single thread, one sample, while other runs shared the machine (finding R13 of the design review).

| bench | wall time |
|---|---|
| comparator, one corner, 30 samples | 390 to 460 s |
| startup, one sample | about 10 s |
| steps, one sample | about 24 s |
| finestep, one corner (six 7 us transients) | about 5 min |
| comparator_noise, one corner | about 1 min |
| loading, one sample | about 10 s |
| power (14 us transient) | about 5 min |
| powerdown (6 us transient, 1 ns step) | about 40 s |
| loop, one corner (trim and one or two 53 us wakes) | 1172 to 1252 s in CI |
| signoff/core.toml, whole | 522 s in CI |
