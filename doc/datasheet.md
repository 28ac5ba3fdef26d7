# teatouchlock datasheet

teatouchlock turns the frequency of an off-chip eddy-current coil near 24 MHz into a bitstream. The coil and its 60 pF capacitor form the tank of an on-chip cross-coupled oscillator, and a bang-bang digital PLL locks that oscillator to eight times a 3 MHz reference by switching a 1.6 pF fine capacitor across the tank with the bitstream bs. The density of bs is the coil's frequency in units of the fine step (about 240 kHz), so a finger over the metal, which lowers the inductance, shows up as a higher density. The macro is meant for a watch that reads touch-over-metal buttons and duty-cycles it through its power-down pin.

A StrongARM comparator samples the tank once every eight oscillator cycles and acts as the phase detector. The loop logic first looks for a tank crossing, then estimates the density with the loop running as a sigma-delta, and then tracks with a bang-bang PI filter whose 7-bit control word a dithered first-order delta-sigma turns into bs. A 5-bit coarse capacitor DAC sets the range and an 8-bit tail current DAC the oscillator's current. doc/logic.md describes the logic and doc/dco.md and doc/comparator.md the circuits.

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

The codes are latched when pd falls, and every wake starts the loop from its reset state. pd is synchronised to the 3 MHz comparator clock, and en rises on the first clock edge after that, which enables the bias and the tail. One reference cycle later the coarse bank takes the new code, and for the next two cycles the units that turn off are brought to their off level. The oscillator is kicked one cycle after that, four cycles after en, and the comparator clock starts five cycles after the kick, so the first decision comes about 4 us after pd falls. ready rises when the density estimate has loaded the integrator, 20 to 29 us after pd falls, and the control word is within 2 LSB of its settled value within 30 us at every corner. The density of bs over 64 reference cycles (21 us) after that is the reading. A wake of 52 us therefore gives one reading, and the watch can power the macro down again after it.

When pd rises the tail current and the swing fade out over a few microseconds, so the tank's stored energy does not flow back into vdda. The coarse bank keeps its code through power-down, and rst_n switches every coarse unit on; neither lifts the floating tank. Every device stays inside 1.5 V from gate to any other terminal, 1.4 V from drain to source and 0.3 V of forward junction voltage through wakes, power-down, resets and code changes (sequence bench), except where signoff/pending says otherwise.

A touch during a wake moves the frequency by about 48 kHz, which is 19 to 31 LSB of the control word at fine steps of 330 to 200 kHz. The loop does not re-acquire it within the wake. It stays in tracking with ready high, and 2 ms after the step its word is still 14 to 29 LSB from the new target (model, `make step`, density 0.4, 8 start phases), so the reading of that wake is wrong. The next wake acquires from reset and reads the touch correctly. A wake should therefore be no longer than one reading.

## Trim

The macro has no oscillator output, so its user trims the coarse code from ready and bs alone. Where 27 MHz, nine times the reference, falls inside the coarse range the loop locks there as well. The trim therefore scans down from code 31, takes the first group of consecutive codes that reach ready, and picks the code of that group whose density is nearest 0.4. tests/test_loop_model.py runs this rule on the model with 27 MHz inside the range: it ends at 24 MHz, and the same rule scanning upwards from code 0 ends at 27 MHz.

![DCO frequency against coarse code](ds_coarse.png)

The plot shows the free-running frequency with the fine capacitor off at every coarse code (steps bench, nominal sample, extracted pair and fine DAC, run B). 24 MHz lies between codes 19 and 25 at the three corners, and the loop bench's trim picks codes 21 to 23 (run A; code 22 at tt in run B).

## Results

Every figure names its run and its view. The runs are:

- A: `.ci/run` on a clean clone of commit 8a5f56d. It runs `signoff run` on signoff/teatouchlock.toml and signoff/core.toml, every row at its corners and its 30 fixed-seed mismatch samples, and took 44.7 minutes. That design had the bias diode five units wide at 10 uA and tail code 90.
- B: `signoff sim` of single benches on the present design, which also made the plots (bias diode 24 units wide at 40 uA, tail code 108), one corner at a time, with the extracted comparator, pair and fine DAC and the other blocks' schematics, nominal sample unless samples are named. Rows that B did not rerun keep their run A figure; they are the comparator, the logic and the flow, which do not depend on the bias, and the loading stretch row.

| row | limit | figure (worst over corners and samples) | run | view |
|---|---|---|---|---|
| lock_time | at most 30 us | 28.3 us at tt (24.0 us ss_cold, 24.0 us ff_hot) | B | whole loop, extracted core |
| startup_margin | at least 2 | 3.60, ss_cold, 30 samples from 3.60 to 3.64 | B | extracted pair |
| comparator_regeneration | at most 10 ns | 4.33 ns, ss_cold sample 22 (90 values from 2.47 ns) | A | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.484, ff_hot sample 27 (30 values from 0.480) | B | extracted pair and fine DAC |
| analog_power | at most 360 uW | 344.1 uW at tt | B | extracted core |
| powerdown_current | at most 1 uA | 0.109 uA at ff_hot | B | extracted core |
| resolution | at most 41 Hz rms | 35.9 Hz at ss_cold (34.9 Hz tt, 32.6 Hz ff_hot), worst of five densities | B | model from block simulations |
| function_typical | 0.12 to 0.30 | 0.203 at tt | B | whole loop, extracted core |
| function_locked | at most 5 kHz | 1.20 kHz at ss_cold (1.14 kHz tt, 0.14 kHz ff_hot) | B | whole loop, extracted core |
| model_agreement | at most 5 % of the fine span | 1.56 % at ff_hot (0.98 % tt, 0.39 % ss_cold) | B | model against the whole loop |
| dither_criterion | at least 1 | 2.00 at every corner | B | model |
| logic_bench | 0 failures | 0 in 28,661 vectors | A | RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | A | RTL in Icarus |
| flow_routing | 0 violations | 0 | A | routed logic, stock OpenROAD flow |
| flow setup and hold slack, slow | at least 0 ns | 16.69 ns and 0.287 ns | A | routed logic with its parasitics |
| flow setup and hold slack, fast | at least 0 ns | 18.60 ns and 0.122 ns | A | routed logic with its parasitics |
| fine_step_agreement (the project's own) | at most 2 % | 0.63 % at ss_cold (0.18 % tt, 0.03 % ff_hot) | B | extracted fine DAC, finestep deck as the model bench runs it |
| tank_loading (stretch) | at most 5 % | 2.93 % at ss_cold | A | extracted fine DAC |
| resolution_stretch | at most 20.5 Hz rms | 35.9 Hz, not met | B | model |

The drawn core on its own (signoff/core.toml in run A, Magic's extraction with every finger a device) passes DRC and LVS for all three blocks and its rows over 30 samples: regeneration 3.02 ns, start-up margin 3.57 and step ratio 0.483. Four planted faults are in CI: the fine DAC's MIM plates reversed (caught by LVS in run A), the coarse DAC's LSB at twice its area (coarse_step_ratio, run A), the delta-sigma carry from the wrong bit (logic_bench, run A), and the fine DAC's recharge-pulse resistor drawn ten times too long, which stretches the pulse to 40.6 ns and makes the fine step at density 0.25 5.8 % larger than at 0.75 (finestep bench at tt, signoff sim on the design just before the bias went to 40 uA, which the pulse does not depend on), against the 2 % of fine_step_agreement.

Three benches are not rows and run under `signoff sim` only. The tail_lsb bench holds the tail at its balanced voltage and reads 1.985 uA a step at tt, 1.55 uA at ss_cold and 2.45 uA at ff_hot, with the INL within 1.01 LSB and the DNL within 0.03 LSB. The fineloss bench reads the tank loss of bs toggling at 1010 as 0.83 % of Rp at tt, 0.82 % at ss_cold and 0.93 % at ff_hot, averaged over time. The swing bench reads the device voltages and the pair's saturation at the steady swing; its figures are under Limits not met.

The model bench (benches/model.py) runs its own block simulations at each corner: the fine step from toggling transients at densities 0.25 and 0.75, the comparator's input-referred noise from .noise turned into time error at the tank slope, and the DCO's noise from .noise at a frozen operating point with the tail current's flicker through the measured pushing. Both noise figures are estimates from .noise. The model then runs the loop, bit for bit with the RTL, for one second at each of densities 0.25, 1/3, 0.4, 0.4922 and 0.5 and decimates bs with a sinc2 of decimation 333, whose noise bandwidth is 3 kHz.

| model figure at tt (run B) | value |
|---|---|
| fine step, mean of densities 0.25 and 0.75 | 242.3 kHz |
| comparator time error (estimate from .noise) | 2.75 ps rms |
| reference jitter (stated) | 2 ps rms |
| tank noise current (estimate from .noise) | 6.21 pA per root Hz |
| DCO phase noise at 1 kHz (estimate) | -79.2 dBc/Hz |
| resolution from quantisation alone, density 0.4 | 2.6 Hz rms |
| added by the DCO's white noise, density 0.4 | 7.0 Hz rms |
| added by the tail current's flicker, density 0.4 | 22.3 Hz rms |
| added by comparator and reference | below 0.01 Hz rms |
| resolution at densities 0.25, 1/3, 0.4, 0.4922 and 0.5 | 34.9, 32.0, 22.1, 12.9 and 33.6 Hz rms |
| random time error at the sample: dither, comparator and reference, DCO | 60.7, 3.4 and 0.5 ps rms |
| dither margin (random time error over the limit-cycle bound of 30.4 ps) | 2.0 |
| worst lock time over the model's grid, window gap | 28.75 us, 1.0 LSB |

![Output noise and resolution against bandwidth](ds_noise.png)

The left plot is the spectrum of bs times the fine step from the one-second run at density 0.4 (model, run B at tt). The in-band floor is the DCO's frequency noise, mostly the tail current's flicker, with the loop's tracking error, and the first-order shaped noise of the loop rises above about 10 kHz. The right plot is the resolution of the same run against the sinc2's noise bandwidth.

![A cold wake](ds_wake.png)

The wake above is the loop bench's wake with the inductance 0.4 % below the trim point at tt (run B, extracted core). The tank's amplitude has settled 3 us after pd falls. The control word is loaded at the end of the estimate, 28 us after pd falls, and then tracks within one LSB. The bottom trace is the 64-cycle mean of bs.

## Layout

The comparator, the cross-coupled pair and the fine DAC with its recharge pulse are drawn with klayout.db scripts in layout/ and pass DRC and LVS in signoff/core.toml. The pictures are doc/layout_comparator.png, doc/layout_pair.png and doc/layout_finedac.png. The tail DAC with its mirror, the coarse DAC and the logic are not drawn yet, and their rows in signoff/core.toml stand in signoff/pending.

## Limits not met

| row or item | figure | reason |
|---|---|---|
| resolution_stretch | 35.9 Hz rms in 3 kHz at ss_cold (stretch limit 20.5) | the tail current's flicker through the pushing and the loop's tracking error near simple fractions of the fine step |
| device voltages | 1.70 V drain to gate on an off coarse switch and drain to source on its clamp at ff_hot, 1.56 V drain to source on a fine-DAC clamp, against 1.6 V and 1.5 V | the off units' nodes sit at vdda and ride the tank swing (swing bench, run B) |
| pair out of triode at the peak swing | -320 to -554 mV of margin at every corner and coarse code | a complementary pair leaves triode only below about 0.15 V of swing (swing bench, run B) |
| loop bench wall time | 27 to 28 minutes a corner in run A, 15.6 to 18.7 alone | the kit's transistor models at a 0.2 ns step, with every CI simulation sharing eight cores |
| touch within a wake | not re-acquired until the next wake | runs of slipped cycles never reach the run limit (doc/logic.md) |
| lock in the model's grid | one case of 556 locks at 95.4 us at a fine step of 213.0 kHz with 5 ps of noise (loop bench's window proof at ff_hot, run B) | it reaches the run limit at density 0.1 and goes back to the search |

signoff/pending lists every open item with its reason, including a check that was not made (a 1 ms transistor run).
