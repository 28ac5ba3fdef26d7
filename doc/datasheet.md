# teatouchlock datasheet

teatouchlock turns the frequency of an off-chip eddy-current coil near 24 MHz into a bitstream. The coil and its 60 pF capacitor form the tank of an on-chip cross-coupled oscillator, and a bang-bang digital PLL locks that oscillator to eight times a 3 MHz reference by switching a 1.6 pF fine capacitor across the tank with the bitstream bs. The density of bs is the coil's frequency in units of the fine step (about 240 kHz), so a finger over the metal, which lowers the inductance, shows up as a higher density. The macro is meant for a watch that reads touch-over-metal buttons and duty-cycles it through its power-down pin.

A StrongARM comparator samples the tank once every eight oscillator cycles and acts as the phase detector. The loop logic first looks for a tank crossing, then estimates the density with the loop running as a sigma-delta, and then tracks with a bang-bang PI filter whose 7-bit control word a dithered first-order delta-sigma turns into bs. A 5-bit coarse capacitor DAC sets the range and an 8-bit tail current DAC the oscillator's current. doc/logic.md describes the logic and doc/dco.md and doc/comparator.md the circuits.

## Ports

| pin | direction | description |
|---|---|---|
| tank_p, tank_n | analog | coil and 60 pF capacitor, with pads |
| ibias | input | 10 uA bias current sourced into the pin |
| ref_clk | input | 6 MHz reference |
| pd | input | power-down, active high |
| rst_n | input | reset, active low |
| coarse[4:0] | input | coarse capacitor code, latched at pd release |
| tail[7:0] | input | tail current code, 2 uA a step by design (2.4 uA measured at tt), latched at pd release |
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
| bias current | 10 uA |
| tail code | 90 (180 uA by design, 217 uA measured at tt) |
| tracking shifts | kp = 9, ki = 9 |

## Wake-up

The codes are latched when pd falls, and every wake starts the loop from its reset state. pd is synchronised to the 3 MHz comparator clock, and en rises on the first clock edge after that, which enables the bias and the tail. The oscillator is kicked three reference cycles later and the comparator clock starts five cycles after the kick, so the first decision comes about 3.7 us after pd falls. ready rises when the density estimate has loaded the integrator, 20 to 29 us after pd falls, and the control word is within 2 LSB of its settled value within 30 us at every corner. The density of bs over 64 reference cycles (21 us) after that is the reading. A wake of 52 us therefore gives one reading, and the watch can power the macro down again after it.

A touch during a wake moves the frequency by about 48 kHz, far beyond the tracking range. The loop then slips cycles until the macro is powered down, and ready stays high (model, `make step`), so the reading of that wake is wrong. The next wake acquires from reset and reads the touch correctly. A wake should therefore be no longer than one reading.

## Trim

The macro has no oscillator output, so its user trims the coarse code from ready and bs alone. Where 27 MHz, nine times the reference, falls inside the coarse range the loop locks there as well. The trim therefore scans down from code 31, takes the first group of consecutive codes that reach ready, and picks the code of that group whose density is nearest 0.4. tests/test_loop_model.py runs this rule on the model with 27 MHz inside the range: it ends at 24 MHz, and the same rule scanning upwards from code 0 ends at 27 MHz.

![DCO frequency against coarse code](ds_coarse.png)

The plot shows the free-running frequency with the fine capacitor off at every coarse code (steps bench, nominal sample, extracted pair and fine DAC, run B). 24 MHz lies between codes 19 and 25 at the three corners, and the loop bench's trim picks codes 21 to 23 (run A).

## Results

Every figure names its run and its view. The runs are:

- A: `.ci/run` on a clean clone of commit 8a5f56d, which holds this design. It runs `signoff run` on signoff/teatouchlock.toml and signoff/core.toml, every row at its corners and its 30 fixed-seed mismatch samples, and took 44.7 minutes.
- B: `signoff sim` of single benches at single corners, nominal sample, for the plots. The loop bench's run in B had a slip rule in the logic that has since been withdrawn. It never fired in that run (no fall-back in its trace), so the logic as it stands gives the same wake.

| row | limit | figure (run A, worst over corners and samples) | view |
|---|---|---|---|
| lock_time | at most 30 us | 28.3 us at tt (19.3 us ss_cold, 23.3 us ff_hot) | whole loop, extracted core |
| startup_margin | at least 2 | 3.57, ss_cold sample 13 (30 values up to 3.67) | extracted pair |
| comparator_regeneration | at most 10 ns | 4.33 ns, ss_cold sample 22 (90 values from 2.47 ns) | extracted comparator |
| coarse_step_ratio | at most 0.6 | 0.484, ff_hot sample 27 (90 values from 0.480) | extracted pair and fine DAC |
| analog_power | at most 360 uW | 304.5 uW at tt | extracted core |
| powerdown_current | at most 1 uA | 0.086 uA at ff_hot | extracted core |
| resolution | at most 41 Hz rms | 50.6 Hz at tt (47.8 Hz ss_cold and ff_hot), not met | model from block simulations |
| function_typical | 0.12 to 0.30 | 0.219 at tt | whole loop, extracted core |
| function_locked | at most 5 kHz | 1.46 kHz at tt (0.39 kHz ss_cold, 1.38 kHz ff_hot) | whole loop, extracted core |
| model_agreement | at most 5 % of the fine span | 2.25 % at ss_cold (0.98 % tt, 0.20 % ff_hot) | model against the whole loop |
| dither_criterion | at least 1 | 2.00 at every corner | model |
| logic_bench | 0 failures | 0 in 28,661 vectors | RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | RTL in Icarus |
| flow_routing | 0 violations | 0 | routed logic, stock OpenROAD flow |
| flow setup and hold slack, slow | at least 0 ns | 16.69 ns and 0.287 ns | routed logic with its parasitics |
| flow setup and hold slack, fast | at least 0 ns | 18.60 ns and 0.122 ns | routed logic with its parasitics |
| fine_step_agreement (the project's own) | at most 2 % | 0.60 % at ss_cold (0.08 % tt, 0.11 % ff_hot) | extracted fine DAC, in the model bench |
| tank_loading (stretch) | at most 5 % | 2.93 % at ss_cold | extracted fine DAC |
| resolution_stretch | at most 20.5 Hz rms | 50.6 Hz, not met | model |

The drawn core on its own (signoff/core.toml in run A, Magic's extraction with every finger a device) passes DRC and LVS for all three blocks and its rows over 30 samples: regeneration 3.02 ns, start-up margin 3.57 and step ratio 0.483. The planted faults are caught: the fine DAC's MIM plates reversed by LVS, the coarse DAC's LSB at twice its area by coarse_step_ratio, and the delta-sigma carry from the wrong bit by logic_bench.

The model bench (benches/model.py) runs its own block simulations at each corner: the fine step from toggling transients at densities 0.25 and 0.75, the comparator's input-referred noise from .noise turned into time error at the tank slope, and the DCO's noise from .noise at a frozen operating point with the tail current's flicker through the measured pushing. Both noise figures are estimates from .noise. The model then runs the loop, bit for bit with the RTL, for one second at each of densities 0.25, 1/3, 0.4, 0.4922 and 0.5 and decimates bs with a sinc2 of decimation 333, whose noise bandwidth is 3 kHz.

| model figure at tt (run A) | value |
|---|---|
| fine step, mean of densities 0.25 and 0.75 | 242.6 kHz |
| comparator time error (estimate from .noise) | 2.76 ps rms |
| reference jitter (stated) | 2 ps rms |
| tank noise current (estimate from .noise) | 6.19 pA per root Hz |
| DCO phase noise at 1 kHz (estimate) | -73.3 dBc/Hz |
| resolution from quantisation alone, density 0.4 | 2.6 Hz rms |
| added by the DCO's white noise, density 0.4 | 5.5 Hz rms |
| added by the tail current's flicker, density 0.4 | 33.0 Hz rms |
| added by comparator and reference | below 0.01 Hz rms |
| resolution at densities 0.25, 1/3, 0.4, 0.4922 and 0.5 | 50.6, 46.6, 33.5, 24.2 and 48.2 Hz rms |
| dither margin (random time error over the limit-cycle bound) | 2.0 |
| worst lock time over the model's grid, window gap | 28.75 us, 1.0 LSB |

![Output noise and resolution against bandwidth](ds_noise.png)

The left plot is the spectrum of bs times the fine step from the one-second run at density 0.4 (model, run B, the same figures as in run A). The in-band floor is the DCO's frequency noise, mostly the tail current's flicker, with the loop's tracking error, and the first-order shaped noise of the loop rises above about 10 kHz. The right plot is the resolution of the same run against the sinc2's noise bandwidth.

![A cold wake](ds_wake.png)

The wake above is the loop bench's wake with the inductance 0.4 % below the trim point at tt (run B, extracted core). The tank's amplitude has settled 3 us after pd falls. The control word is loaded at the end of the estimate, 28 us after pd falls, and then tracks within one LSB. The bottom trace is the 64-cycle mean of bs.

## Layout

The comparator, the cross-coupled pair and the fine DAC are drawn with klayout.db scripts in layout/ and pass DRC and LVS in signoff/core.toml. The pictures are doc/layout_comparator.png, doc/layout_pair.png and doc/layout_finedac.png. The tail DAC, bias, coarse DAC, the fine DAC's pulse leaf and the logic are not drawn.

## Limits not met

| row or item | figure | reason |
|---|---|---|
| resolution | 50.6 Hz rms in 3 kHz at tt (limit 41), 31 to 34 Hz at density 0.4 | near simple fractions of the fine step the loop's phase wanders on the lattice of sampled phases and adds about 40 Hz of tracking error to the DCO's own 25 Hz; three attempts are recorded in doc/design_notes.md |
| resolution_stretch | same (stretch limit 20.5) | as above |
| loop bench wall time | 27 to 28 minutes a corner in run A, 15.6 to 18.7 alone | the kit's transistor models at a 0.2 ns step, with every CI simulation sharing eight cores |
| touch within a wake | not re-acquired until the next wake | runs of slipped cycles never reach the run limit (doc/logic.md) |
| tail step | about 2.4 uA at tt instead of 2 uA | code 90 gives 216.6 uA at dc |

signoff/pending lists every open item, including checks that were not made (coarse switch stress, the pair out of triode at every corner, a 1 ms transistor run).
