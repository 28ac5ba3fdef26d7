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
0 V. The logic now issues an 83 ns pulse on charge_b after every falling bs, and two PMOS devices pull
the nodes to vdda during it.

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

**The tracking integrator never settled in the behavioural model.** With kp = 7 and an integrator that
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
