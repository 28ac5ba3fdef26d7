# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Comparator

**The NAND latch gave about 3.5 mV of hysteresis.** Driven straight from the StrongARM outputs, the
latch loaded them with a gate capacitance that depended on the state it held, and the falling trial at
tt decided wrongly. Two inverters now isolate the StrongARM outputs, and a NOR set-reset latch holds q.

**The offset reached 13 mV sigma at 1.05 V common mode.** A strong 4/0.13 tail pushed the input pair
into triode early in the integration, so the offset of the cross-coupled NMOS reached the input with a
gain of 1.4, and 2 of 30 samples at tt fell outside the search range. The tail is now 1/0.5 and the
cross-coupled NMOS 6/0.6. The gain is 0.97 and the sigma 5.6 mV; ss_cold slowed from 1.1 to 2.1 ns.

**ngspice control expressions.** `max(a, b)` is not a two-argument function, and a conditional
expression in `let` gave a wrong value. The bench takes `vecmax` of a vector built from both values.

**The comparator bench took 1.7 ms a time point.** A flip-flop load and 60 ns trials made each sample
slow. An inverter load and 25 ns trials brought it to about 35 s a sample.

## Oscillator

**A single wide PMOS finger showed a threshold 0.2 V too high at ss_cold.** The kit model's wide
single fingers gave Vsg of 0.79 V against 0.56 V, which the 1.08 V stack cannot afford. Fingers stay
under 4 um.

**A 7 um footer dropped 55 mV at full code.** It is now four 7 um fingers, 13 mV at full code.

**The first kick device drew 38 uA at tt** and upset the tail current reading. It is now 0.3u/6u.

**The free-running range sat at 27.34 MHz at code 0 with the pair at L = 0.5 um.** The pair moved to
L = 1 um, giving 27.05 MHz. The remaining 0.45 MHz against the plan is still open.

**Wide carry steps.** Every coarse bit carries the same bias-resistor parasitic, which costs a small
bit a larger share of its step, so the 15 to 16 carry was 0.776 pF against 0.733 pF for the LSB and
the ratio 0.4998 at tt. The low bits got 0.1 to 1.4 % more MIM area, for a ratio of 0.481.

**The amplitude fell from 0.57 V to 0.29 V over 8 us in the first whole-loop runs.** The codes are
latched at pd release, so a coarse bit that turns on at wake had its switch nodes at vdda, and through
the 1.25 Mohm bias resistors the 16-unit bit took about 30 us to discharge. Until then its switch is
half on and lossy. Small clamps gated by each bit now pull the nodes down within about 30 ns. The
open-loop trim runs had not shown it, because their codes are static from the operating point on.

**The fine DAC stayed half on after bs fell.** Its 250 kohm bias needs about 0.8 us to recharge the
switch nodes, longer than a reference period, and the nodes then swing around 0 V with the gate at
0 V. The logic first issued an 83 ns pulse on charge_b after every falling bs, and two PMOS devices
pull the nodes to vdda during it.

**The 83 ns recharge pulse made the fine step depend on the pattern.** While the pulse lasts, the
MIMs stay in the tank, a quarter of a reference period after every falling bs, so the tank followed
d + 0.25 min(d, 1 - d). The logic no longer gives the pulse. A leaf beside the fine DAC (finepulse)
makes it from bs and bs_b with a 40 kohm rhigh and a 100 fF MIM, 2.7 ns at ff_hot to 8.0 ns at
ss_cold. A 125 kohm bias with no pulse was tried in one transient at tt: the nodes still went below
0 V about 200 ns after each falling bs, and the static loss would have roughly doubled.

**The switch entered late on a rising bs.** It conducts only once its nodes fall below vdd less a
threshold. With 1 um clamps the step at density 0.25 was 1.8 % smaller than at 0.75 at ss_cold
(finestep, schematic). The clamps are now 4 um, which gave 0.47 %.

**The toggling step read wrong on a bs edge and on a drifting phase.** A window starting on a bs edge
gave 0.5 % of error on a synthetic tank, because linear phase interpolation fails in the cycle where
the frequency steps, so both window ends sit in the middle of a reference cycle. The kick of each
switching edge also depends on the tank phase at the edge, and single patterns at density 0.25
drifted by 1.9 kHz over three patterns at tt. Each toggling case now runs twice, a quarter tank
period apart, and finestep averages the two.

**The static code lines set the whole-loop run time.** Every kit transistor costs about 0.15 s of
wall time per simulated microsecond at the 0.2 ns step, and with gate steering the tail DAC needed 16
switches and 16 driver cells for its eight static bits. The tail DAC now switches its unit drains,
which needs neither complements nor gate steering.

**Bench pitfalls.** ngspice `let` vectors are lost at each new plot, so the benches keep state in
vectors made before the first analysis. `meas` printed extra `name = value` lines that signoff would
read, so they go to /dev/null where they are not wanted. `alterparam` with `reset` made the steps bench
twice as slow as `alter` on the sources.

## Logic and co-simulation

**ngspice crashed with a double free at the first `$fopen` of the logic trace.** The stock Verilator
shim of `vlnggen` frees its `VerilatedContext` when set-up returns, so the first file operation of the
model touched freed memory. `scripts/build_cosim.sh` repeats the `vlnggen` steps with a copy of the
shim that keeps the context alive, and stops with an error if the line it patches ever changes.

**The integrator woke at 0 instead of mid-scale under Verilator.** A reset held low from time zero
makes no edge, so the asynchronous clear never ran. The model is built with `--x-initial-edge`.

**`vlnggen` wrote a library named `.so`.** It names the library after the first `.v` file and ignores
`.sv` sources. The build script calls Verilator and the compiler itself.

**`{vddd}/2` inside `.control` failed under signoff.** Braces are not expanded in a control block.
The decks read the supply from `v(vddd)` there.

**The tracking integrator never settled in the behavioural model (first cut).** With kp = 7 and an integrator that
steps one freq LSB a cycle, the delta-sigma pattern moves the sampled phase by up to 0.08 cycle and
decides the decisions, so the integrator hunts over hundreds of cycles and the 8-cycle means never stay
within 2 LSB. Counting sign changes to step the gears did not help either, because the proportional
path makes a sign change every second cycle long before the integrator is near its value. The filter
now captures with a first-order loop, averages the decisions for 16 cycles, refines for 8 and parks the
integrator, which carries six fraction bits, in the tracking gear (doc/logic.md).

**A stray bs after the averaging gear.** The full-scale words of the capture and averaging gears leave
the delta-sigma accumulator just below its carry, so the first refine cycle added an extra bs, a whole
fine step of phase, and some wakes fell back to acquisition. The accumulator now restarts at half scale
when the averaging gear ends.

**The first output drivers cost 13 s of wall time per simulated microsecond.** The first cut drove
every line through a buffer and its complement through an inverter (38 cells, about 100 transistors).
Every line is now one kit inverter fed with the inverted value, and complements that no block uses are
left out.

## Whole loop

**The trim search stepped the wrong way.** A higher coarse code adds capacitance and lowers the
density, and the first search moved the code up when the density was too high. The search now steps by
the density error over the step ratio in the right direction, and checks the neighbour on the far side
of the aim.

**The power-down bench read 3 uA flowing back into vdda.** d_cosim starts its outputs at 0 before the
model first runs, and the first wrapper coding turned that into every line high, so the first
operating point had the oscillator enabled and every coarse bit on. After reset the coarse switch nodes
recharged through 1.25 Mohm and pumped the floating tank to 1.8 V, where the PMOS drain junctions
conducted into vdda. The wrapper now codes each output vector so that 0 is the reset level of its
lines, and the first operating point is the real power-down state (0.08 uA at ff_hot).

**The startup and loading benches could pass on a stale measure.** Both loop over the two fine
states, and a `meas` that finds nothing keeps its old value, so a failed second state would have
reported the first state's margin or loss. Each result now starts at -1 and the bench prints an error
when it is still negative, which voids the run.

## Loop filter, settled against 1 ms

The lock row is judged against the word's settled value, its mean over the last 1000 of 3000 cycles
of the same wake in the model, and every cycle's word must stay within 2 LSB of it. The first cut
parked its integrator in the tracking gear and met the row only on a window of the same run. These
are the recorded attempts at a filter that settles for real, all on the model's lock grid (556
cases at each fine step, doc/logic.md).

**Attempt 1: 9-bit word, sigma-delta estimate over 31 cycles, bang-bang tracking.** The search and
the estimate are as in doc/logic.md, with span 16 and tracking at one LSB (469 Hz) and 1/32 LSB.
Worst lock 399 us at 240 kHz, median 45 us, 299 of 556 cases over 30 us, 7.5 LSB from the settled
value at 30 us in the worst case. Cause: the estimate is up to 8.7 LSB off near densities of 1/3
and 2/3, where the bitstream of the sigma-delta is the same for every density within about
1/(3 span), and tracking at one LSB corrects with a time constant of hundreds of cycles, because the
delta-sigma pattern spreads the sampled phase over a whole fine step.

**Attempt 2: 9-bit word, estimate plus refine gears.** Refine gears in the delta-sigma mode with
proportional steps of 2 to 4 LSB and integral steps of 1/4 to 1 LSB moved the integrator by
several LSB while they pulled the phase back into the middle of the pattern (worst 948 us, 371 of
556 over 30 us). A detector that subtracts the decision the known delta-sigma pattern predicts
(the residue) made a linear loop, but it goes blind when the pattern stops moving: at a word near 0
or 1 the accumulator hardly changes and the residue is 0 whatever the phase, and near simple
fractions it has dead zones. Without dither the loop ran into a rail in 147 of 556 cases. With a
pseudo-random dither against that, no case settled to 2 LSB within the 1 ms run in the worst
case, 351 of 556 were over 30 us and the median was 78 us.

**Attempt 3: 7-bit word, span 32 with a 6-cycle lead, tracking at 1/64 LSB.** The estimate skips
the first 6 cycles after the crossing, where the phase is still settling from the search (at
density 0.8 it came back at only 0.2 fine steps a cycle, and an estimate without the lead was
4.4 LSB low). A crossing later than 6 cycles takes span 16 so the estimate ends in time. Worst lock
28.75 us at 200, 240 and 330 kHz, without noise and with 30 ps rms, worst distance after 30 us
2.0 LSB, window gap 1.05 LSB. The same filter with an 8-bit word left 3 cases at 200 kHz locking
at 35 us (window gap 2.05 LSB), so 7 bits is the word. This is the filter in the RTL.

**The run limit of 24 re-acquired constantly.** In tracking, a word one LSB off makes the phase
drift until the integrator catches up, which gives runs of 20 to 40 equal decisions. With the
first cut's limit of 24 the model fell back to the search 594 times over the grid at 240 kHz and
the 52 us frequency error reached 28 kHz. The limit is now 100.

**30 ps of random time error re-acquired one case.** The loop bench first proved its window with a
30 ps noise run. At the fine step of ff_hot (214 kHz) one of 556 cases (density 0.9, start phase
-0.125) then met a run of 100 equal decisions while tracking and fell back to the search, which
put the model's worst lock at 94 us and its window gap at 1.84 LSB. The design's own random time
error is the comparator's .noise estimate (2.4 to 3.3 ps) and 2 ps of reference jitter, and at 5,
10 and 20 ps the worst lock at 214, 234 and 254 kHz is 28.75 us with a window gap of at most
1.31 LSB. The bench now proves its window at 0 and 5 ps.

**A noise-free settled value can be a limit cycle.** Without random time error the bang-bang loop
can hold a word offset by the proportional path alone, with decisions that average exactly one
half, and the 1 ms mean is then not the density. Tracking therefore adds a differenced LFSR dither
to the delta-sigma word, which makes the sampled phase random by 1/16 of a fine step and meets the
limit-cycle criterion with a margin of 2 by itself. The model's settled values lie within one LSB
of 128 x density in every case.

**A touch makes the locked loop slip cycles until the next wake.** The model's step response
(`make step`) showed that after a -0.4 % inductance step (48 kHz, 0.2 of a 240 kHz fine step) the
loop never left the tracking gear. The frequency error is far beyond what tracking can pull in, so
the phase slips a cycle about every 60 reference periods, and the decisions come in runs of about 30
of alternating sign, never the 100 that send the filter back to the search. After 2 ms the word was
still 14 to 29 LSB from its target. A slip rule was tried: two runs of at least 16 equal decisions in
a row also sent the filter back to the search. It re-acquired that one step within 56 to 77 us and
left the lock grid untouched, but a review of the change on the model found that it fell back again
and again in lock within one word LSB of density 1/2, where the pattern beats slowly (up to 38 times
in 4 ms without any noise), that the short runs at every crossing defeat it for most other steps
(12 to 19 of about 50 steps of 10 to 90 kHz took more than 150 us), and that steps above about
94 kHz slip faster than runs of 16 at any fine step. The rule was withdrawn. Every wake still
acquires from reset, so the reading of the wake after a touch is right.

## Model of errors and noise

**The tail current's flicker noise set the resolution.** The first run of the model bench at tt
gave 47.7 Hz rms in 3 kHz at density 0.4, almost all from the tail current's 1/f noise (0.42 nA per
root Hz at 1 kHz) moving the frequency through the pushing of about -1.2 kHz/uA. The bias diode
dominated it, because its noise reaches the 90 units of code 90 amplified 18 times. The units and the
diode now have 1.4 um instead of 0.7 um with twice the width, which leaves the ratio, the headroom
and the current as they were and brought the tail noise to 0.24 nA per root Hz and the resolution at
0.4 to 33.3 Hz (model bench, tt).

**Near simple fractions the resolution stays above 41 Hz.** At densities 0.25 and 0.5 the same run
gave about 48 to 50 Hz. With quantisation alone the loop gives 2.4 to 2.8 Hz at any density, and the
DCO's own frequency noise through the same sinc2 is about 25 Hz at every density. Near simple
fractions the sampled phases sit on a lattice of about 0.02 cycle (finding V5 of the design review),
the phase detector has little gain for errors smaller than that, and the loop's phase wanders
(5.4 mcycle rms after a 333-cycle mean at 0.25 against 2.7 at 0.4). That tracking error adds about
40 Hz at 0.25, and it would show in any decimator of 3 kHz bandwidth. Two more attempts were made on
the model. A larger dither (1/8, 1/4 and 1/2 of a fine step instead of 1/16) left density 0.25 at
47.2 to 47.9 Hz with 20 Hz of white frequency noise (46.6 Hz at 1/16), and the largest one broke the
lock grid with over 1100 re-acquisitions. White frequency noise alone of 10, 15 and 20 Hz in 3 kHz
gave 34, 39 and 47 Hz at density 0.25 against 19, 24 and 28 Hz at 0.4, so no tail DAC sizing alone
can meet 41 Hz at every density with the tail noise as it was. The fourth attempt, below, cut that
noise at its source.

**The tail step was 2.4 uA instead of 2 uA.** Tail code 90 gave 216.6 uA at tt with the bias diode
five units wide at 10 uA. The units sit at 0.2 to 0.6 V of drain against about 0.3 V on the diode,
and at L = 1.4 um that drain voltage still raises their current by about a fifth. The diode is now
sized for it (1.2 units per 2 uA of input), and the tail code is 108 for about the same current.
The tail_lsb bench, with the tail held at its balanced voltage, reads 1.985 uA a step at tt, but
1.55 uA at ss_cold and 2.45 uA at ff_hot, where that voltage is 213 and 640 mV. An uncascoded unit
follows its drain, so the step holds at tt only.

**Attempt 4: the bias diode set the tail noise.** The diode's flicker current reaches the tail
multiplied by the unit ratio, so with N units on and a diode of M units its share of the tail noise
power goes as N^2/M against N for the units themselves. At six units and code 108 that is 1944 against
108, and the model bench at tt gave 47.8 Hz at density 0.25 with 31.7 Hz of it from the tail. The diode
is now 24 units wide and takes 40 uA at the ibias pin. The dco_noise deck read 0.12 nA per root Hz at
1 kHz instead of about 0.24, and the model bench at tt (signoff sim on the schematic tail and bias)
gave 34.9 Hz at density 0.25, 22.1 Hz at 0.4 and 33.6 Hz at 0.5, the worst of its five densities,
and 35.9 Hz at ss_cold and 32.6 Hz at ff_hot (one run each). It costs 36 uW of the reference's
current, and the power bench read 344.1 uW at tt against 360 uW. Longer units would have cut their
own noise as well, but by our estimate (not simulated) four times their gate area on nbias would
have taken about 4 us to charge from 10 uA at every wake.

**The pair is in triode at the peak swing, and the off switches see too much voltage.** The swing
bench watches copies of the pair devices driven from the tank, tail and supply nodes. At every corner
and coarse code the pair's drain-source voltage falls 320 to 554 mV below saturation at the peak. A
complementary pair leaves triode only for a differential swing under about its threshold, which our
noise budget cannot afford, so this part of the plan is not met. The same bench reads 1.70 V drain to
gate on an off coarse switch and drain to source on its clamp at ff_hot, and 1.56 V on a fine-DAC
clamp, over the kit's 1.6 V and 1.5 V. The off units' nodes sit at vdda through rhigh and ride the
swing on top of it. A trial copy with those nodes at about vdda/2 brought the coarse figures to
1.04 V with the same amplitude, but it needs a gated mid-supply bias and is not in the design yet.

**The fine DAC's toggling loss is three times the small-signal estimate.** The fineloss bench
compares the tank amplitude with bs toggling at 1010 against bs held low and high, calibrated with
100 kohm across the tank. Toggling costs 0.83 % of Rp at tt, 0.82 % at ss_cold and 0.93 % at ff_hot,
averaged over time, against 0.26 % from the earlier small-signal deck. The figure holds the bs edges'
charge sharing as well as the recharge pulse, so it bounds the pulse's own share. It is well inside
the start-up margin and the loading budget.

**The start-up deck could take a transient operating point.** Once, on the extracted pair at ss_cold,
the operating point with the fine DAC on failed gmin and source stepping, and ngspice fell back to a
transient solution whose currents were wrong, with no error. The deck now switches that fallback off
(`optran`) and voids the run when the operating point or the .ac fails. The case was not reproduced
with the present netlists, so we do not know whether the old figures at that sample were wrong.

**The dither criterion was computed, not measured.** The model bench took the dither's time error
from its width, so the margin came out 2.0 by construction. It now takes every term from the one
second run at density 0.4: the phase that the run's own dither words leave in the tank, and the
comparator, reference and DCO errors drawn in it, over the tracking cycles. The figure is still 2.0,
because the LFSR's words are uniform, and a dither that lost bits would now show.

**One case of the lock grid re-acquires at 213 kHz.** With the bias at 40 uA the loop bench at
ff_hot took a fine step of 213.0 kHz from its trim runs, and its window proof (the model's lock
grid at that step with 5 ps of random time error) had one case, density 0.1 at start phase 0.47,
fall back to the search and lock at 95.4 us. The transistor wake locked at 24.0 us. The same grid
over 195 to 334 kHz in 1 kHz steps showed no other case, so it is rare, but the lock row does not
hold for every start phase in the model there. It stands in signoff/pending.

**Beside simple fractions the loop beat inside the band.** The model bench took the worst of
densities 0.25, 1/3, 0.4, 0.4922 and 0.5, where the bitstream's pattern either never slips or beats
far outside 3 kHz. At 0.0003 beside 1/4, 1/3, 1/2, 2/3 and 3/4 it read 72.06 Hz at tt, 77.75 Hz at
ss_cold and 66.91 Hz at ff_hot (signoff sim of the model bench, one corner a run, before the change
below). Every bit moves the tank phase by a whole fine step, so the sampled phase can only sit on a
lattice of 1/q of a fine step near p/q, and the lattice slides by the density's distance from p/q
each cycle. The bang-bang detector cannot see the phase move between lattice points, so the loop
holds one point at the crossing, lets it slide and then jumps, and the word swings at q times that
distance times 3 MHz. The attempts below ran on scratch copies of the model's scalar filter (not
kept), one million cycles at tt's fine step with the tail noise and pushing of the dco_noise deck,
a white frequency noise of 0.016 Hz^2/Hz in place of the deck's, and 3.4 ps at the sample.

- Attempt 1, a wider dither. A dither at the quantiser of 14, 15 and 16 bits read 71.9, 69.5 and
  67.1 Hz at 0.33363 and 65.1, 69.1 and 77.5 Hz at 0.4997, and random numbers in place of the LFSR
  did no better (72.1 Hz at 0.4997 with 16 bits). A logic dither only picks other lattice points.
  Gaussian time noise at the sample did break the beat, but only at the scale of the lattice: 300 ps
  rms read 30.6 and 37.3 Hz at 0.4997 and 0.33363, and 1 ns read 30.7 and 27.7 Hz, against the
  comparator's 3 ps.
- Attempt 2, one step to slow gains. After 300 tracking cycles kp fell to 6 and ki to 1, 2 or 3,
  with a 15-bit dither. At one seed the worst density read 32.4 to 37 Hz, but over three seeds and
  start phases runs of 100 equal decisions sent the loop back to the search, up to 82 Hz at density
  0.5. The integrator was still up to 90 delta-sigma LSB from its value when the gain fell, against a
  proportional step of 64, and a dither half a fine step wide leaves the delta-sigma almost
  deterministic when a lattice point sits at the edge of its window.
- Attempt 3, two steps and a whole-step dither (kept). ki falls by 4 after 256 tracking cycles, and
  kp by 4 and ki by 8 after 2304, with the sum of two 15-bit fields of a xorshift generator as the
  dither. Over 13 densities and three seeds it read at most 33.3 Hz at ss_cold's fine step and
  28.6 Hz at ff_hot's, with no re-acquisition, and a scan of 0.0001 to 0.0007 either side of ten
  fractions at tt read at most 33.4 Hz.

The slow step cannot follow a fast finger. With the run limit of 100 kept in step 2, a ramp of
48 kHz over 100 ms sent the loop back to the search 71 times and read 176 Hz rms off. A run of 150
in step 2 now sends it back to step 1 instead (the longest run in step 2 was 92 over ten densities
and two seeds without a ramp), and `make ramp` reads 142, 124, 114 and 21 Hz rms off for ramps over
20, 50, 100 and 200 ms, against 7 to 8 Hz with step 0 throughout. A detector of leaning decisions
(three quarters of a 64- or 128-cycle block) caught ramps sooner but stepped back 100 to 380 times
a second without one and raised the resolution to 45 Hz, so it was dropped. The model bench with
the steps reads 30.80 Hz at tt, 32.43 Hz at ss_cold and 29.11 Hz at ff_hot, worst over its twelve
densities (signoff sim of the model bench on commit 4064a02, one run a corner), and the 52 us wakes
of the loop bench, which end in step 0, read the same lock times as before (29.33, 23.33 and
20.33 us in the same runs of the loop bench).

## Logic benches

**en and kick were unknown after reset with pd high first.** The sequencer's flops clear on the
falling edge of sleep_n (rst_n and not pd). With pd already high when rst_n fell, sleep_n had no
falling edge, and Icarus left en and kick unknown until the first clk_cmp edge, which the divider
withholds while rst_n is low. The reset test counted 18 unknown bits and the logic bench 28
mismatches. Both outputs are now gated by sleep_n as well. Gating loop_clear_n the same way was tried
first, and it removed the falling edge that clears the filter, so the filter never cleared.

## Static code lines

**The static code lines cost a third of the whole-loop run time.** The 18 coarse and tail lines
were each driven by a kit inverter (36 transistors). They hold still from pd release on, so the
logic library now feeds each of them from its bridge through 1.5 kohm, the output resistance of
sg13g2_inv_1, with the bridge's 100 ps edge. Every line that switches during a wake keeps its cell.

## Drawn core

**The pair's gate contacts were drawn at via size.** 0.19 um poly contacts gave 201 errors each of
Cnt.a, CntB.a and CntB.a1. They are 0.16 um now.

**The pair's well taps broke NBL.b.** Every ntap1 PCell brings its own nBuLay, and strips 0.6 um
apart need 1.5 um. They are 2.2 um apart now and bridged in Metal1.

**Two of the pair's column lines nearly met between the tank bars.** The NMOS tank_p lines and the
PMOS tank_n lines both cross the bars, and the first offsets put two of them 0.3 um apart. The
script now asserts the clearance.

**Magic extracts every finger as a device.** The drawn pair came out as 201 devices instead of five,
which would have made the whole-loop transient several times slower for the same circuit.
scripts/merge_fingers.py merges fingers with the same gate, bulk, source-drain pair, width and
length into one multi-finger device with the summed width and junctions, and keeps every
capacitor. The whole-loop configuration simulates the merged netlists, and signoff/core.toml judges
Magic's own. At tt the startup bench reads 22.942 MHz on the merged pair against 22.927 MHz on
Magic's, 0.07 % apart.

**The comparator's q coupled into resetb.** In the first track order q ran beside resetb with 2.5 fF
between them, carrying the held decision into the next one. q and qb moved to the far side of the
channel (0.29 fF).

**A one-sided comparator layout shifted the offset by 10 mV.** With every unit placed left to right
and its gate contact on one side, setb carried 18.1 fF against 20.9 fF on resetb, and the
extracted offset at ff_hot and 1.05 V ran from -21.6 to 1.6 mV over 30 samples. Mirror-symmetric
rows with tracks nested around setb and resetb brought the centre to about +4 mV.

**The regeneration bench took a decided-low q for a missing value.** On the extracted view q sits a
few microvolts below 0 V after deciding low, down to -23 uV at ss_cold, and the guard read every
negative value as the -1 placeholder. The guard now fails below -0.5 V only.

**The comparator's noise at the balanced point read thirty times high.** With clk high and balanced
inputs the operating point is the latch's metastable point, where the input pair is in deep triode
with a gain of 0.05. The noise deck now holds setb and resetb at vdda, the bias of the integration
phase, and reads the differential current.

**A noisier comparator does not reach 30 ps.** Its noise is close to kT/C of the integrating nodes.
The input pair went from 6/0.4 to 3/0.4 um (2.7 to 3.4 ps at tt on the schematic), and 1.5/0.4 and
0.6/0.4 um would give only 4.3 and 5.2 ps while their offset nears the bench's 25 mV search range.
The extracted wiring of about 11 fF on xset and xreset lengthens the integration and takes back
most of the gain (2.4 to 3.3 ps over the corners, extracted). The loop therefore takes its random
time error from the delta-sigma dither (see above).

**The fine DAC's bent rhigh read 1.18 um long.** With one bend and l = 42.3 um, LVS read 85.78 um
against 84.6 um. The legs are 41.71 um now.

## Device limits and sequences

**The old bank broke the device budget in every sequence.** The sequence bench ran once on the design
of aa092fa, before the off level, with the extracted comparator, pair and fine DAC (signoff sim, one
run a corner). At ff_hot the bit 0 clamp saw 1.99 V from drain to source, a junction opened by
0.29 V, 24.9 uA flowed back into vdda over 100 ns, and the tank reached 1.76 V when rst_n fell with
the loop running at code 31. The wake at code 23 after code 31 put its first decision 30.6 kHz away
from the tank's frequency 20 us later. At tt the same runs gave -0.40 V of margin (1.80 V on the
pair when the reset lifted the tank), 0.60 V of forward junction voltage, -15.8 uA and 26.0 kHz.
The swing bench at tt on the same coarse bank read 1.99 V on the bit 4 clamp with bs toggling.

**A reset in power-down turned units off with nothing holding the tank.** The logic cleared the
latched coarse code on rst_n, so units turned off with the tail off and their nodes rose through the
MIMs onto floating pins. The bank is now a register of its own that takes a new code only one cycle
after en rises, keeps it through power-down, and turns every unit on at a reset. Units that turn on
only pull their nodes down, and the PMOS pair holds the pins from below with the tail off. A wake
after a reset therefore always turns units off, under settle, with the tail running.

**Cutting the tail at once pushed charge back into vdda.** With the off level in place the sequence
bench still read -0.77 uA over 100 ns at ff_hot, 0.2 us after pd rose. The tank went on ringing on
the PMOS pair alone, and its peaks above vdda returned charge to the supply. The footer's gate now
falls through 2 Mohm and 1 pF, and nbias through a 0.3/8 um pull-down, so the tail current and the
swing die away over a few microseconds. The same bench then read +0.47 uA at ff_hot. A diode from en
still lifts the footer's gate within nanoseconds at a wake.

**The comparator's precharged nodes rose 0.3 V above vdda.** At ff_hot setb and resetb reached
1.62 V, which puts 1.62 V from gate to bulk on the NMOS devices they drive and opens the precharge
devices' drain junctions by 0.30 V. Two kicks caused it. At the rising clock edge the channel charge
of the 1 um precharge devices goes into the nodes, and at the falling edge the side that was low is
recharged in about 150 ps and couples through XM5 and XM7 into the side that was held high. In a
standalone transient of the schematic at ff_hot with the tank's own swing on the inputs (not a
project bench), wider precharge devices made it worse (1.48 V on setb at 4 um), longer ones
overcharged xset (1.73 V), and 13.5 fF of MIM on setb and resetb took off only 30 mV. Minimum-width
precharge devices (0.3 um) gave 1.51 V, and they are in the design, schematic and layout. The
regeneration at ss_cold is unchanged (4.20 to 4.24 ns over three samples, extracted).

**The coarse bank's off nodes sit at voff, made inside the coarse DAC.** An always-on string of two
5.5 Mohm rhigh resistors with an NMOS and a PMOS diode around voff holds it at 0.585 to 0.79 V over
the corners for about 0.13 uA at ff_hot. The diodes are replicas of the followers of the settle path,
so they also give the followers' gate levels. Three faults of the first cut showed up in wake decks
(scratch decks on the schematic, not project benches): switching the current limiter at its gate
pulled its channel charge out of the feed node and put -0.32 V on a follower drain, so the limiter's
gate is tied to ground and a bit switch sits below it; and a unit turning on lifted both nodes to
1.53 V at ff_hot until the feed node was grounded while the bit is on and a 30 fF MIM held the limit
node. The bank grew from 15 to 71 MOS devices.

**A short clamp to voff cannot hold the fine DAC's nodes inside the budget.** A node released at a
random tank phase carries a charge offset of up to the pin swing, so a short clamp to voff leaves it
at voff plus twice the swing when released at a peak (about 1.67 V at ff_hot by hand). The fine DAC
now holds each node's lowest point at about 0.2 V for at least one tank period with NMOS followers
from vdda, so it lands near the clamp level plus the swing whatever the phase. The pulse is 57 ns
(ff_hot) to 144 ns (ss_cold) long. The price is loss: about half C times the swing squared stays on
each MIM at every falling bs, and the fineloss bench reads 1.54 % of Rp at tt and 1.43 % at ff_hot
against 0.83 % for the old recharge to vdda (schematic). No circuit was found that meets the loss,
the budget at every phase and no current from voff together, and the loss stands in signoff/pending.

**The fine DAC's recharge pulls voff down.** The last part of each recharge and the fine DAC's bias
line come from voff, which the string holds only through megaohms. With bs toggling voff fell from
0.65 to 0.54 V at code 31 (scratch deck) and to 0.524 V in the sequence bench at tt, below the 0.55 V
the plan gave as the low end. The nodes still stay inside the device budget there, and the frequency
with bs low moved only 1.0 kHz between 8 and 26.5 us while voff settled (sequence bench, tt).

**The fine DAC's off nodes were still low at the first decision.** When the tail starts at a wake,
the tank's common mode falls by about 0.4 V (1.19 to 0.78 V at tt) and the fine DAC's off nodes
follow it through the MIMs, to 0.29 V at tt. Their 250 kohm bias then takes the charge back from
voff, which the string holds only through megaohms, so voff itself fell to 0.53 V and the nodes
stood at 0.55 V (tt) and 0.28 V (ss_cold) in the reference period before the first decision
(sequence bench, extracted fine DAC, before the change). At ss_cold the pin swing took them below 0
V, and the tank started more slowly.

The fine DAC now has a settle port and a settle path of five devices in a row of its own below the
delay resistor. A 0.3/1.2 um PMOS fed from settle and a 2/0.5 um PMOS follower with its gate on voff
hold a rail at about one PMOS gate voltage above voff while settle is high, and two 1/0.5 um NMOS
followers from vdda lift the nodes from that rail. A 0.5/8 um NMOS with its gate on voff pulls the
rail to 0 V when settle falls, so voff drives only gates. In a scratch deck of the schematic with
the coarse DAC and the pins stepped down as at the tail's start (not a project bench), the nodes
were 64 mV above voff at the end of settle at tt, 21 mV above at ss_cold and 99 mV above at ff_hot.

| corner | first_decision_error before | after | sequence_device_margin after | forward after |
|---|---|---|---|---|
| ss_cold | 50.9 kHz | 15.44 kHz | +0.181 V | 0.174 V |
| tt | 13.1 kHz | 8.65 kHz | +0.071 V | 0.192 V |
| ff_hot | 0.88 kHz | 1.642 kHz | -0.022 V | 0.202 V |

The figures before are those of signoff/pending. The figures after come from `signoff sim
signoff/teatouchlock.toml sequence` on the working copy of this change, one run a corner, with the
extracted comparator, pair and fine DAC and the coarse and tail DACs on their schematics. The
ss_cold and tt runs were made with the first feed device (0.5/4 um) and were not repeated with the
final one, which only moves the rail during settle. The swing bench at tt reads a
device_voltage_margin of +0.126 V with the final fine DAC (settle low throughout). At tt the margin
is 2 mV below the run before the change (+0.073 V), at the comparator's latch output (1.329 against
1.327 V from drain to source), which the fine DAC does not touch.

**The first settle feed kicked the rail below ground.** The first cut fed the rail through a 0.5/4
um PMOS, whose channel charge, drawn as settle rose, took the rail to -0.17 V. With settle at 1.31 V
that put 1.47 V from drain to source on the feed device at ff_hot (sequence bench, margin -0.075 V,
first_decision_error 0.011 kHz). A 0.3/1.2 um feed has a fifth of the channel area, and in the
scratch deck the rail dipped by 21 mV instead of 240 mV at ff_hot, for a rail 0.1 V higher.

**The rest of the first-decision error is the tank's own start-up.** The comparator clock starts
five cycles after the kick, and in the reference period before the first decision the tank frequency
is still falling, by about 70 kHz/us at tt and 100 kHz/us at ss_cold, with the amplitude up to 3 %
below its final value and the tail node up to 15 mV above it. Three attempts on the fine DAC's nodes
were made in scratch copies of the bench's wake before the change, stopped at 5 us and compared with
the late frequency of the bench's run before the change (not project runs):

| attempt | tt | ss_cold |
|---|---|---|
| ideal switch holding the nodes at voff while settle is high | 8.5 kHz | 13.6 kHz |
| the same at voff less 0.1 V, to allow for the common mode rising at the kick | 9.0 kHz | 13.9 kHz |
| the same held until 4.2 us, after the kick | 34 kHz | not run |

The level of the nodes before the kick therefore no longer matters within 0.1 V, and holding them
into the running tank is worse, because a node released at a random tank phase keeps the pin's phase
as an offset. More cycles between the kick and the first decision would give the tank longer to
settle. That belongs to the wake-up sequencer and was not tried.

**The planted long delay could not be drawn alone.** signoff's extraction refuses a layout whose
resistor is ten times the schematic's, so tests/faults/finedac_long_delay.patch lengthens the
schematic resistor with the drawn one, and the extracted view carries the long delay. Under it the
finestep bench voided its runs, because its pulse measurement at density 0.25 found no pulse end
before the next rising bs. The pulse is now measured at density 0.75, where the next rising bs cuts
it off. In a copy with the fault, finestep.py on the written waveforms read 3.75 % at tt, 4.51 % at
ff_hot and 1.42 % at ss_cold.

## CI run time

**The loaded CI run killed benches that had run in time before.** In the CI run of df6e779 about
twenty simulations shared eight cores, the loop bench took 54 to 57 minutes a corner, and finestep,
power and the model bench ran past their time-outs of 30 minutes. The coarse DAC's 71 devices and the
fine DAC's 14 roughly doubled the cost of a whole-loop step. The time-outs now come from that run, and
the whole-loop simulations ask for a higher scheduling priority, because they are the longest chain.
The run had used 436 CPU-minutes after 62 minutes of wall time, against a budget of 200.

**The DCO benches run at a 0.4 ns maximum step.** Most of CI's CPU time went into DCO transients at
a 0.2 ns step. At 0.4 ns the trapezoidal rule still takes about a hundred points a tank period and
reads every tank frequency about 6 kHz low, at tt and ff_hot alike, and that shift is the same with
the fine DAC on and off, so it cancels in every step. We compared both steps with `signoff sim -j 1`
on the working copy (extracted pair and fine DAC, schematic tail and coarse DACs), on eight cores
shared with other runs at a load of 4 to 6. A cut was kept only where every figure of the bench
moved by less than a tenth of its margin to its limit. For the fineloss bench that limit is the
planned 1 % of Rp, and for the pushing it is the resolution row, which the pushing reaches through
the tail current's flicker.

| bench, corner | figure | 0.2 ns | 0.4 ns | CPU seconds, 0.2 / 0.4 ns |
|---|---|---|---|---|
| finestep, tt | step_mismatch_pct (at most 2) | 0.604 | 0.507 | 871 / 426 |
| finestep, ff_hot | step_mismatch_pct | 0.649 | 0.579 | 867 / 445 |
| swing, tt | device_voltage_margin_v (at least 0) | 0.1249 | 0.1254 | 609 / 274 |
| swing, ff_hot | device_voltage_margin_v | 0.0078 | 0.0079 | 507 / 261 |
| fineloss, tt | toggle_loss_pct | 1.4917 | 1.4921 | 569 / 314 |
| fineloss, ff_hot | toggle_loss_pct | 1.4093 | 1.3942 | 641 / 346 |
| dco_noise, tt | push_hz_per_ua | -1284.1 | -1274.0 | 239 / 137 |
| dco_noise, ff_hot | push_hz_per_ua | -1158.7 | -1159.0 | 304 / 163 |
| power, tt | analog_uw (at most 360) | 344.04 | 343.61 | 1142 / 721 |

The mismatch moved by 0.07 to 0.1 %, against about 1 % between the two bs shifts of one
density (1.12 % and 0.09 % at tt), which the bench averages away. The swing bench's raw files
shrink from 605 MB to 305 MB at ff_hot. The pushing moved by under 1 %, which by our estimate moves
the model's resolution by about 0.2 Hz against a margin of 5.1 Hz at ss_cold (the model bench was
not rerun). The tank noise, amplitude and tail noise of the dco_noise bench agree to four
digits. The power bench saves only 37 %, and its lock came one reference period earlier at
0.4 ns (28.75 us against 29.08 us), so its window held 20 reference periods instead of 19.

**The model bench skips the static-high fine step.** Its fine step is the mean of the steps at
densities 0.25 and 0.75, which need bs low throughout but never bs high throughout, so the model
sets `static_on` of the finestep deck to 0 and runs five transients instead of six. The finestep
bench itself keeps all six, because it also prints the static step.

The sequence, loop and comparator noise benches still run at 0.2 ns. The loop bench may change only
against whole runs at tt before and after, which take about an hour each.

**The whole loop stays at 0.2 ns.** One tt run of the loop bench at a 0.4 ns maximum step (signoff sim on a copy of the working tree before the fine DAC's settle path) took 34 CPU-minutes and 17 minutes of wall time. Against the loop bench at 0.2 ns in the CI run of df6e779, the trim frequencies read 5.5 kHz lower and the trim code stayed 22, the lock moved from 28.67 to 28.33 us, the frequency error from 1.38 to 1.80 kHz (at the trim point) and from -0.67 to -1.68 kHz (stepped), the stepped density from 0.516 to 0.500, and the model agreement from 0.59 to 1.56 %. Every figure stayed inside its limit, but the frequency error and the model agreement moved by more than a tenth of their margins, and we had no repeat of either step to tell a numerical move from a one-decision change of the wake. The lock rows therefore keep the 0.2 ns step, and the loop remains the largest share of CI's CPU time.

**The lock at ss_cold moved past 30 us with the new trim code.** With the off level the ss_cold trim
picks code 20, whose fine step of 257 kHz gives the model's window proof a gap of 1.609 LSB with 5 ps
of random time error, so the wake had to hold within 0.391 LSB of its final mean. Its word stayed at
104 from ready and moved to 105 at cycle 104, which put the lock at 35.0 us. The same grid with the kick
one cycle earlier gives 1.594 LSB, so the extra wake cycle is not the cause. After the fine DAC's settle path the ss_cold fine step reads 256.97 kHz, the same grid's gap is 1.000 LSB, and the wake locks at 23.33 us with a tolerance of 1.000 LSB (CI run of 318796d). The gap moves by 0.6 LSB for 0.3 kHz of fine step because it is the worst of 556 noisy wakes, each on one seeded draw, so the row is met with little to spare (signoff/pending).

**The flow bench stopped on the settle output.** The settle line was added to the logic without an output delay in flow/constraint.sdc, and the flow bench refuses any unconstrained port but the forwarded comparator clock, so all five flow rows gave no value in two CI runs (df6e779 and 318796d). settle now has the output delay of the other analog loads, a quarter comparator period before the next sample.

**The fine step no longer sees a long recharge pulse.** With the fine DAC's settle path, the planted fault that makes the recharge-pulse resistor ten times too long moved fine_step_agreement only to 1.86 % at tt and 2.00 % at ff_hot (fault stage of the CI run of 318796d), against 3.75 and 4.51 % before. A copy of the faulty tt run at the old 0.2 ns step read 1.88 %, so the change of step is not the cause. The fault stands in signoff/pending.

## Comparator bench cost

**The offset search spent most of the comparator row's CPU time on 10 ps trials.** The row runs 180
samples a CI run. The search now bisects nine times with the step left to the error tolerances
(reltol 1e-4, trtol 1, at most 100 ps), which costs under half of a 10 ps trial, and then tries the
ends of that cell at 10 ps, moving it one step towards an end that disagrees. The offset is therefore
the one a 10 ps bisection finds, and the regeneration trials, which keep 10 ps, still see 1 mV of
overdrive. Every trial stops once q has passed its level. Note that the 10 ps threshold is not the
converged one. At 1.05 V the tolerance trials lay up to 0.2 mV from it, and on ff_hot sample 4 a
5 ps bisection agreed with them, but with tolerance-stepped regeneration trials the figure moved by
up to 1.95 %. The table gives CPU-seconds a sample for six samples a corner on the working copy
(extracted comparator) at a load average of 5 to 9 on eight cores. The first pair of columns is
`signoff sim -j 1 signoff/teatouchlock.toml comparator --samples 6`, run at different times for
the two decks. The second pair ran the same netlists through ngspice with both decks side by side,
so both saw the same load. All 18 samples kept their offsets and regeneration times to the printed
digits, and so did two samples of the drawn core at tt (ngspice alone, 40.4 against 23.9 CPU-seconds
a sample).

| corner | signoff sim, old deck | signoff sim, new deck | side by side, old deck | side by side, new deck |
| --- | --- | --- | --- | --- |
| tt | 32.2 | 21.0 | 34.4 | 21.7 |
| ss_cold | 32.0 | 22.0 | 30.7 | 21.1 |
| ff_hot | 24.9 | 21.7 | 30.8 | 20.5 |

**The noise bench carried both comparators through its 5 us oscillator run**, where they took 43 %
of the time at tt without loading the tank. They now sit behind a parameter that alterparam and
reset turn on after that run. At tt the bench took 115 CPU-seconds against 175 (`signoff sim`), and
its printed figures were unchanged at tt and ss_cold and moved in the sixth significant digit at
ff_hot.
