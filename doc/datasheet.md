# teatouchlock datasheet

teatouchlock turns the frequency of an off-chip eddy-current coil near 24 MHz into a bitstream. The coil and its 60 pF capacitor form the tank of an on-chip cross-coupled oscillator, and a bang-bang digital PLL locks that oscillator to eight times a 3 MHz reference by switching a 1.6 pF fine capacitor across the tank with the bitstream bs. The density of bs is the coil's frequency in units of the fine step (about 240 kHz), so a finger over the metal, which lowers the inductance, shows up as a higher density. The macro is meant for a watch that reads touch-over-metal buttons and duty-cycles it through its power-down pin.

A StrongARM comparator samples the tank once every eight oscillator cycles and acts as the phase detector. The loop logic first looks for a tank crossing, then estimates the density with the loop running as a sigma-delta, and then tracks with a bang-bang PI filter whose 7-bit control word a dithered first-order delta-sigma turns into bs. Once the word has settled, the filter lowers its gains in two steps. A 5-bit coarse capacitor DAC sets the range and an 8-bit tail current DAC the oscillator's current. doc/logic.md describes the logic and doc/dco.md and doc/comparator.md the circuits.

## Ports

| pin | direction | description |
|---|---|---|
| tank_p, tank_n | analog | coil and 60 pF capacitor, with pads |
| ibias | input | 40 uA bias current sourced into the pin |
| ref_clk | input | 6 MHz reference |
| pd | input | power-down, active high |
| rst_n | input | reset, active low |
| coarse[4:0] | input | coarse capacitor code, latched at pd release |
| tail[7:0] | input | tail current code, 2 uA a step at tt (1.55 uA at ss_cold, 2.45 uA at ff_hot), latched at pd release |
| kp[3:0], ki[3:0] | input | tracking shifts, latched at pd release (9 and 9) |
| bs | output | bitstream, the sensor output, 0 in power-down |
| ready | output | the loop is tracking |
| freq[6:0] | output | control word, 1/128 of the fine step a step |
| vdda, vssa | supply | analog supply and ground |
| vddd, vssd | supply | logic supply and ground, vssd at 0 V |

## Operating conditions

| quantity | value |
|---|---|
| vdda, vddd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| coil | 550 nH with a Q of 30 (Rp about 2.5 kohm) across 60 pF |
| reference | 6 MHz |
| bias current | 40 uA, with at most about 9 pA per root Hz of noise at 1 kHz |
| tail code | 108 (217 uA at tt, 169 uA at ss_cold and 268 uA at ff_hot, tail_lsb bench) |
| tracking shifts | kp = 9, ki = 9 |

The bias current reaches the tail 4.5 times amplified at tail code 108. The dco_noise bench puts the tail's own noise at 0.12 nA per root Hz at 1 kHz (tt, run B, an estimate from .noise), so a bias source of 9 pA per root Hz adds about 10 % to that noise power. The benches feed a noiseless bench source.

## Wake-up

The codes are latched when pd falls, and every wake starts the loop from its reset state. pd is synchronised to the 3 MHz comparator clock, and en rises on the first clock edge after that, which enables the bias and the tail. One reference cycle later the coarse bank takes the new code, and for the next two cycles the units that turn off are brought to their off level. The oscillator is kicked one cycle after that, four cycles after en, and the comparator clock starts five cycles after the kick, so the first decision comes about 4 us after pd falls. ready rises when the density estimate has loaded the integrator, 20 to 29 us after pd falls, and the control word is within 2 LSB of its settled value within 30 us at every corner (lock_time in the results table). The density of bs over 64 reference cycles (21 us) after that is the reading. A wake of 52 us therefore gives one reading, and the watch can power the macro down again after it. A longer wake lowers the tracking gains 256 and 2304 tracking cycles after ready, and bs reaches the resolution row's figure in 3 kHz from the second of these steps on, about 0.8 ms after ready (doc/logic.md, Near simple fractions).

When pd rises the tail current and the swing fade out over a few microseconds, so the tank's stored energy does not flow back into vdda. The coarse bank keeps its code through power-down, and rst_n switches every coarse unit on; neither lifts the floating tank. The power-down current in the results table and under Supply corners is measured after a reset, with tail code 0 and every coarse unit on. A power-down after a wake keeps the latched codes (tail code 108 in the benches) and draws more; the power-down bench does not measure that state. Every device stays inside 1.5 V from gate to any other terminal, 1.4 V from drain to source and 0.3 V of forward junction voltage through wakes, power-down, resets and code changes (sequence bench), except where signoff/pending says otherwise.

A touch during a wake moves the frequency by about 48 kHz, which is 19 to 31 LSB of the control word at fine steps of 330 to 200 kHz. The loop does not re-acquire a sudden touch within the wake. It stays in tracking with ready high, and 2 ms after the step its word is still 19 to 31 LSB from the new target (model, `make step`, density 0.4, 8 start phases), so the reading of that wake is wrong. The next wake acquires from reset and reads the touch correctly. A wake should therefore be no longer than one reading. A finger that moves the frequency gradually is followed within the wake, but the last tracking step slews at about 0.35 MHz/s at most (at 240 kHz of fine step), so a 48 kHz ramp over 200 ms reads 21 Hz rms from the true value through the 3 kHz sinc2, and ramps over 100, 50 and 20 ms read 114, 124 and 142 Hz rms off, 0.2 to 0.3 % of the touch (model, `make ramp`).

## Trim

The macro has no oscillator output, so its user trims the coarse code from ready and bs alone. Where 27 MHz, nine times the reference, falls inside the coarse range the loop locks there as well. The trim therefore scans down from code 31, takes the first group of consecutive codes that reach ready, and picks the code of that group whose density is nearest 0.4. tests/test_loop_model.py runs this rule on the model with 27 MHz inside the range: it ends at 24 MHz, and the same rule scanning upwards from code 0 ends at 27 MHz.

A trim holds at the supply and temperature where it was made, and is repeated when either changes. A held code moves the density a long way over the operating range: a code trimmed at 27 C and 1.2 V can leave a fast part near density 0 at 85 C and 1.32 V, where some wakes fall back to the search and lock later than 30 us. The benches trim at each operating corner.

![DCO frequency against coarse code](ds_coarse.png)

The plot shows the free-running frequency with the fine capacitor off at every coarse code (steps bench, nominal sample, extracted pair and fine DAC, run B). 24 MHz lies between codes 19 and 25 at the three corners, and the loop bench's trim picks codes 21 to 23 (run A; code 22 at tt in run B).

## Results

Every figure names its run and its view. The runs are:

- A: `.ci/run` on a clean clone of commit 318796d (the off level, the merged leaves, the fine DAC with its settle path), which runs `signoff run` on signoff/teatouchlock.toml and signoff/core.toml, with every row at its corners and 30 fixed-seed mismatch samples where it asks for them. Its flow rows stopped on a constraint missing for the settle output (fixed after it), and its fault stage did not catch the long recharge delay (signoff/pending).
- B: `signoff sim` of single benches on a working copy with the same circuits, one corner at a time, nominal sample.
- C: the previous CI run on the design before the off level (commit 8a5f56d, 44.7 minutes), for rows that A had not reached. The plots are from that design too.
- D: `signoff sim` of the model, loop, flow and logic benches, one run a corner, nominal sample, on the tree of commit 4064a02, which adds the tracking steps. Its loop bench ends every wake in step 0 and reads the same lock, frequency and agreement figures as A.

| row | limit | figure (worst over corners and samples) | run | view |
|---|---|---|---|---|
| lock_time | at most 30 us | 29.33 us at tt (23.33 us ss_cold, 20.33 us ff_hot) | A | whole loop, extracted core |
| startup_margin | at least 2 | 3.60, ss_cold, 30 samples | A | extracted pair |
| comparator_regeneration | at most 10 ns | 4.27 ns at ss_cold, 30 samples a corner (2.44 ns best) | A | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.483 at ss_cold, 30 samples a corner (0.480 best) | A | extracted pair and fine DAC |
| analog_power | at most 360 uW | 343.7 uW at tt, kp = ki = 9, whole reference periods after ready | A | extracted core |
| powerdown_current | at most 1 uA | 0.281 uA at ff_hot, after a reset (tail code 0, every coarse unit on) | A | extracted core |
| resolution | at most 41 Hz rms | 32.43 Hz at ss_cold (29.11 Hz best), worst of twelve densities | D | model from block simulations |
| function_typical | 0.12 to 0.30 | 0.219 at tt | A | whole loop, extracted core |
| function_locked | at most 5 kHz | 1.44 kHz at tt (0.59 kHz best) | A | whole loop, extracted core |
| model_agreement | at most 5 % of the fine span | 0.88 % at ff_hot (0.10 % best) | A | model against the whole loop |
| dither_criterion | at least 1 | 1.96 at every corner, in tracking step 0 (22.7 and 362 in steps 1 and 2) | D | model |
| logic_bench | 0 failures | 0 | D | RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | D | RTL in Icarus |
| flow rows | 0 violations, slack at least 0 | 0; setup 16.80 and 18.64 ns, hold 0.290 and 0.123 ns (slow and fast) | D | routed logic |
| fine_step_agreement (own) | at most 2 % | 0.58 % worst over the corners | A | extracted fine DAC |
| device_voltage_margin (own) | at least 0 V | 0.0093 V worst, at ff_hot | A | extracted fine DAC, DCO |
| sequence_device_margin (own) | at least 0 V | -0.022 V at ff_hot, not met (0.071 V tt, 0.181 V ss_cold) | A | whole macro |
| sequence_forward_junction (own) | at most 0.3 V | 0.202 V at ff_hot (0.192 V tt, 0.174 V ss_cold) | A | whole macro |
| sequence_vdda_current (own) | at least 0 uA | -0.161 uA at ss_cold, not met (0.054 uA tt, 0.278 uA ff_hot) | A | whole macro |
| first_decision_error (own) | at most 5 kHz | 14.3 kHz at ss_cold, not met (7.9 kHz tt, 1.6 kHz ff_hot) | A | whole macro |
| tank_loading (stretch) | at most 5 % | 2.92 % at ss_cold | A | schematic banks |
| resolution_stretch | at most 20.5 Hz rms | 32.43 Hz, not met | D | model |

The power row is read in tracking step 0. bs toggles no more often in the later steps (model: `noise_model.run_noisy` without noise, 30,000 cycles, seed 1, 243 kHz of fine step: 0.44 toggles a cycle in steps 0 and 2 at density 0.22, 0.99 against 0.80 at 0.5), so the fine DAC draws no more there.

Before the off level (commit aa092fa), the sequence bench at ff_hot read -0.587 V of device margin, 0.294 V of forward junction voltage, -24.9 uA back into vdda over 100 ns and 30.6 kHz at the first decision, and at tt -0.400 V, 0.600 V, -15.8 uA and 26.0 kHz (run B on that design).

The drawn core on its own (signoff/core.toml in run A, Magic's extraction with every finger a device) passed DRC, LVS and extraction for the comparator, pair and fine DAC, and ended SIGNOFF OPEN: its three rows are met on the extracted leaves but read the undrawn tail and coarse DACs as schematics. The coarse DAC and the tail DAC are not drawn, and their core rows stand in signoff/pending. Four planted faults are in CI: the fine DAC's MIM plates reversed (LVS), the coarse DAC's LSB at twice its area (coarse_step_ratio), the delta-sigma's carry compared with half its threshold (logic_bench), and the fine DAC's recharge-pulse resistor ten times too long, drawn and in the schematic, which put fine_step_agreement at 3.75 % at tt and 4.51 % at ff_hot before the fine DAC's settle path and at only 1.86 to 2.00 % after it (run A), so it is no longer caught (signoff/pending).

Three benches run under `signoff sim` only. The tail_lsb bench holds the tail at its balanced voltage and reads 1.985 uA a step at tt, 1.55 uA at ss_cold and 2.45 uA at ff_hot. The fineloss bench reads the tank loss of bs toggling at 1010 as 1.54 % of Rp at tt and 1.43 % at ff_hot (schematic, run B). The swing bench holds every MOS device of the DCO to the device budget over five 5 us transients (codes 0 and 31, bs low, high and toggling) and is the device_voltage_margin row.

The plots below are from run C, on the design before the off level and before the tracking steps; the model bench had not finished in run A.

The model bench (benches/model.py) runs its own block simulations at each corner: the fine step from toggling transients at densities 0.25 and 0.75, the comparator's input-referred noise from .noise turned into time error at the tank slope, and the DCO's noise from .noise at a frozen operating point with the tail current's flicker through the measured pushing. Both noise figures are estimates from .noise. The model then runs the loop, bit for bit with the RTL, for one second at each of twelve densities and decimates bs from 2 ms on, in the last tracking step, with a sinc2 of decimation 333, whose noise bandwidth is 3 kHz. The densities are 0.25, 1/3, 0.4, 0.4922 and 0.5, and 0.2003, 0.2503, 0.33363, 0.4997, 0.5003, 0.66637 and 0.7497, which lie 0.0003 beside simple fractions.

| model figure at tt (run D) | value |
|---|---|
| fine step, mean of densities 0.25 and 0.75 | 243.0 kHz |
| comparator time error (estimate from .noise) | 2.95 ps rms |
| reference jitter (stated) | 2 ps rms |
| tank noise current (estimate from .noise) | 6.21 pA per root Hz |
| DCO phase noise at 1 kHz (estimate) | -79.3 dBc/Hz |
| resolution from quantisation and dither alone, density 0.4 | 20.9 Hz rms |
| added by the DCO's white noise, density 0.4 | 2.8 Hz rms |
| added by the tail current's flicker, density 0.4 | 15.1 Hz rms |
| added by comparator and reference | below 0.01 Hz rms |
| resolution at densities 0.25, 1/3, 0.4, 0.4922 and 0.5 | 30.8, 29.4, 25.7, 23.8 and 29.7 Hz rms |
| resolution at 0.2003, 0.2503, 0.33363, 0.4997, 0.5003, 0.66637 and 0.7497 | 26.3, 27.4, 30.4, 26.8, 27.3, 30.1 and 27.2 Hz rms |
| random time error at the sample in step 0: dither, comparator and reference, DCO | 59.6, 3.3 and 0.5 ps rms |
| dither margin in step 0 (random time error over the limit-cycle bound of 30.5 ps) | 1.96 |
| worst lock time over the model's grid, window gap | 29.08 us, 1.0 LSB |

The shares are taken from the total in quadrature, so with the dither's noise in the first line the DCO's shares come out smaller than the 7.0 and 22.3 Hz of the design before the tracking steps, whose quantisation alone gave 2.6 Hz.

![Output noise and resolution against bandwidth](ds_noise.png)

The left plot is the spectrum of bs times the fine step from the one-second run at density 0.4 (model, run B at tt). The in-band floor is the DCO's frequency noise, mostly the tail current's flicker, with the loop's tracking error, and the first-order shaped noise of the loop rises above about 10 kHz. The right plot is the resolution of the same run against the sinc2's noise bandwidth.

![A cold wake](ds_wake.png)

The wake above is the loop bench's wake with the inductance 0.4 % below the trim point at tt (run B, extracted core). The tank's amplitude has settled 3 us after pd falls. The control word is loaded at the end of the estimate, 28 us after pd falls, and then tracks within one LSB. The bottom trace is the 64-cycle mean of bs.

### Supply corners

`make crossed-supply` on a working copy with the same circuits as commit 82eec03 (signoff sim, one nominal run a bench and corner, extracted comparator, pair and fine DAC). analog_high is tt and 27 C with vdda 1.32 V and vddd 1.08 V, digital_high the reverse, and ss_high_cold is ss at 1.32 V and -20 C with wcs passives, where the swing is largest.

| figure | analog_high | digital_high | ss_high_cold | limit |
|---|---|---|---|---|
| comparator.regen_ns | 2.77 | 2.79 | 3.80 | at most 10 |
| swing.device_voltage_margin_v | 0.027 | 0.160 | 0.005 | at least 0 |
| sequence.device_margin_v | -0.053, missed | 0.051 | -0.077, missed | at least 0 |
| sequence.forward_v | 0.210 | 0.174 | 0.216 | at most 0.3 |
| sequence.vdda_least_ua | 0.352 | 0.044 | -0.154, missed | at least 0 |
| sequence.first_decision_error_khz | 13.4, missed | 16.0, missed | 10.6, missed | at most 5 |
| powerdown.analog_ua | 0.359 | 0.048 | 0.035 | at most 1 |

## Layout

The comparator, the cross-coupled pair and the fine DAC with its recharge pulse are drawn with klayout.db scripts in layout/ and pass DRC and LVS in signoff/core.toml. The pictures are doc/layout_comparator.png, doc/layout_pair.png and doc/layout_finedac.png. The tail DAC with its mirror, the coarse DAC and the logic are not drawn yet, and their rows in signoff/core.toml stand in signoff/pending.

## Limits not met

| row or item | figure | reason |
|---|---|---|
| sequence rows | see the table above | the comparator's precharged nodes 0.2 V above vdda at ff_hot, the tank's own start-up still moving its frequency at the first decision (after the fine DAC's settle path), a small back-flow into vdda at ss_cold |
| fine DAC toggling loss | 1.54 % of Rp at tt (fineloss bench, run B) | the recharge holds each node's lowest point at 0.2 V, which leaves energy on the MIMs |
| voff under a toggling bs | 0.524 V at tt | the fine DAC's recharge and bias line take their last charge from voff |
| tail step | 1.55 to 2.45 uA over the corners | an uncascoded tail, as the specification asks |
| resolution_stretch | at most 20.5 Hz rms | 32.43 Hz, not met (run D) | the DCO's flicker and the last tracking step's dither |
| CI run time | 267 CPU-minutes (.ci/run on a clean clone of a16d2ab), 187.6 in the later run of e20dac2 | see the README |
| touch within a wake | not re-acquired until the next wake | runs of slipped cycles never reach the run limit (doc/logic.md) |
| power-down after a wake | not measured | the power-down bench starts from a reset (tail code 0); the latched tail code after a wake draws more |
| lock in the model's grid | 0.04 to 0.31 % of wakes fall back to the search (make scan) | the run limit is reached in tracking at a few densities |

signoff/pending lists every open item with its reason, including checks that were not made (the crossed supply corners, a 1 ms transistor run).
