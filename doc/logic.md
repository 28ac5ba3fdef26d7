# Loop logic

The loop logic is synthesisable SystemVerilog in rtl/, one module a file, under the top `teatouchlock_logic`. A divider makes the 3 MHz comparator clock from the 6 MHz reference, and a copy half a reference period later (90 degrees at 3 MHz) clocks the loop filter and the delta-sigma. The filter reads the comparator decision a quarter period after each sample, so bs changes a quarter period after the sample that caused it.

## Ports

| port | direction | description |
|---|---|---|
| ref_clk | input | 6 MHz reference |
| pd | input | power-down, active high, asynchronous |
| rst_n | input | reset, active low, asynchronous assert |
| dec | input | comparator decision, 1 when the tank was ahead of the sample (too fast) |
| coarse[4:0], tail[7:0], kp[3:0], ki[3:0] | input | codes and tracking shifts, latched at pd release |
| clk_cmp | output | 3 MHz comparator clock, low in power-down |
| kick | output | rises once per wake on a clk_cmp rising edge, low in power-down |
| en | output | bias and footer enable, active high |
| bs | output | bitstream, 1 adds the fine capacitor; 0 in power-down |
| ready | output | the loop has reached the tracking gear |
| freq[6:0] | output | control word, the integrator's top seven bits (1/128 of the fine step a LSB) |
| settle | output | high for two reference cycles after the coarse bank takes a new code at a wake, low otherwise |
| coarse_q[4:0] | output | the coarse bank's code, all ones after rst_n, updated only one cycle after en rises |
| tail_q[7:0] | output | latched tail code, cleared only by rst_n |

## Wake-up

pd is synchronised by two flops on the comparator clock. The first edge after that raises en and latches the pins. One reference cycle later the coarse bank takes the latched coarse code, and settle is high for the two cycles after that, while the units that turn off bring their switch nodes to the off level. The kick fires one cycle after settle falls, four cycles after en, and clk_cmp reaches the comparator five cycles after the kick. The loop clock is let through a quarter period after the first comparator edge. Both clock gates change only while their clock is low.

The coarse bank is a register of its own because of the tank. The tank has no DC path but the tail, so a unit that turns off while the tail is off lifts a floating tank pin through its MIMs, by up to 0.9 times the off level with the whole bank. The bank therefore takes a new code only while en is high, it keeps its code through power-down, and rst_n sets every unit on. Turning units on only pulls switch nodes down, and the PMOS pair holds the pins from below even with the tail off.

en and kick are also gated by sleep_n (rst_n and not pd), so they are low at once in reset and power-down, even when pd was high before rst_n fell and the flops behind them have not seen a clear yet.

Every wake starts the filter from its reset state, the integrator at mid-scale and the delta-sigma accumulator at zero. We never reuse an integrator held through power-down, because a value near full scale after an interrupted acquisition can slip cycles.

## Filter and gears

The filter has three gears: a search for a tank crossing, an estimate of the density by the loop running as a sigma-delta, and tracking with a bang-bang PI. The control word is the integrator's top seven bits, so one LSB is 1/128 of the fine step (1.9 kHz at 240 kHz). The integrator is 22 bits wide, which leaves 15 bits below the word for the small tracking integral steps. The delta-sigma takes the integrator's top 16 bits plus the proportional step, adds a dither at its quantiser, and its carry is bs.

| gear | bs | integrator | leaves after |
|---|---|---|---|
| 0 search | held at 1, and at 0 after 15 cycles | held | the decision changes |
| 1 estimate | the decision (after polarity) | loaded with the estimate at the end | 6 + 2 span - 1 cycles |
| 2 tracking | delta-sigma carry | steps by 2^ki counts, fewer in the later steps | a run of 100 equal decisions in the first two steps |

Tracking runs in three steps, counted in tracking cycles from the end of the estimate. The pins kp and ki set the first step, and the later steps lower them, never below 0.

| step | tracking cycles | proportional shift | integral shift | dither at the quantiser | a run of equal decisions |
|---|---|---|---|---|---|
| 0 | 0 to 255 | kp | ki | top 12 bits of a 16-bit LFSR | of 100 falls back to the search |
| 1 | 256 to 2303 | kp | ki - 4 | sum of two 15-bit fields of a 32-bit xorshift generator | of 100 falls back to the search |
| 2 | from 2304 | kp - 4 | ki - 8 | the same | of 150 goes back to step 1 |

**Search.** With bs held at 1 the tank runs slow by (1 - d) fine steps and the sampled phase moves down, with bs at 0 it moves up by d fine steps. The first change of decision marks a crossing. Either crossing will do, because the lock phase does not matter to the sensor, so the filter sets a polarity bit that makes the crossing it met the stable one. Moving down, a decision that rises has met the falling crossing (polarity 1). If nothing changes in 15 cycles the density is above about 0.5 and the phase is moving too slowly, so the search turns round. With a fine step of at least 200 kHz (0.067 cycle) either direction covers half a cycle within 15 cycles when its speed is at least half a fine step.

**Estimate.** From the crossing on, bs is the decision itself, so the tank phase and the comparator form a first-order sigma-delta whose input is the density d. We skip 6 cycles while the phase settles from the search, then weight bs with a triangle of 2 span - 1 cycles (weights 1, 2 .. span .. 2, 1). The weights add up to span^2, so the weighted count is the density in units of 1/span^2, and it loads the integrator directly. The span is 32 when the crossing came within 6 cycles of the first decision and 16 otherwise, so the estimate always ends before 29 us. The delta-sigma accumulator restarts at half scale.

The estimate error of a first-order sigma-delta under a triangle window is bounded by the phase excursion over span, and it is largest near simple fractions (1/3, 2/3), where the bitstream is the same for every density within about 1/(3 span). Over the model's grid it is within 1.3 LSB of the word at span 32.

**Tracking.** Each cycle the integrator moves by 2^ki counts towards the decision and the delta-sigma word is the integer part plus or minus 2^kp. The bench pins are kp = 9 and ki = 9, a proportional step of one word LSB and an integral step of 1/64 LSB. With this step a word that is off by less than one LSB is held by the proportional path alone, and the decisions lean by the error over kp, so the integrator converges with a time constant of about 64 cycles. A wake that ends within 256 tracking cycles, such as the 52 us wake of the loop bench, runs in step 0 alone.

The dither u(k) is added to the quantiser's input, which is the same as adding u(k) - u(k-1) to the word, so the tank phase carries u(k) x fine step / 2^16 and the bitstream carries the dither high-pass. The accumulator is signed, so a dither a whole fine step wide never wraps or clips it.

The proportional step is capped by the limit-cycle criterion of the reference paper (Section III-C, equation (11)): the random time error at the sample must be at least (1 + D) N beta K_DCO / (sqrt(3) f^2), with D = 1, N = 8 and beta K_DCO the proportional step in Hz. One word LSB at 240 kHz needs 30 ps. We do not rely on the comparator for it. In step 0 the dither is uniform over 1/16 of a fine step (25 ps rms per 100 kHz of fine step). Both the bound and the dither scale with the fine step, and their ratio is 32 times the dither width, so the dither alone gives a margin of 2 at every corner. Step 1 keeps the proportional step with a dither 11 times wider (in rms), and step 2 also has a 16 times smaller proportional step, so their margins are far larger (22.7 and 362 at tt in the model bench).

**Near simple fractions.** Every bit moves the tank phase by a whole fine step, so the phase at the k-th sample can only take the values k d modulo a fine step, with d the density, whatever bits the logic chooses (and a quarter step more after a set bit, which acts for three quarters of its period). Near a fraction p/q these values form a lattice of 1/q of a fine step, which slides by d - p/q fine steps a cycle. The bang-bang detector cannot see the phase move between two lattice points, so a fast loop holds one point at the crossing until it slides away and then moves to the next. The word then swings at q |d - p/q| x 3 MHz, inside the 3 kHz band for |d - p/q| below about 0.001/q, and with step 0 alone the model bench read 72.06 Hz at tt beside 2/3 (density 0.66637). A wider dither in the logic does not help, because it only chooses other lattice points. Step 2 is slow enough not to answer that swing, and its wide dither turns the delta-sigma's own pattern near a simple fraction into noise instead of the same tone. The resolution row is therefore read in step 2, which a wake reaches 2304 tracking cycles (about 0.8 ms) after ready rises.

The slow step has a price. Its integral step of 2 counts moves the frequency by about 0.35 MHz/s at most at 240 kHz of fine step, so it follows a finger that moves the frequency by 48 kHz over 140 ms or more. A faster ramp makes the decisions run, and a run of 150 sends the loop back to step 1, which catches up and steps down again 2048 cycles later. `make ramp` runs the model through a ramp of 48 kHz (density 0.3 to 0.5 at 240 kHz) and compares the 3 kHz sinc2 reading with that of the true density. Over 20, 50, 100 and 200 ms it reads 142, 124, 114 and 21 Hz rms off (511, 482, 412 and 79 Hz at the peak). The same model held in step 0 reads 7 to 8 Hz rms off at each of them. The lag is 0.2 to 0.3 % of the touch, and the next wake starts in step 0 again.

The word width follows from two bounds. The proportional step is one word LSB, and the estimate together with tracking must land every cycle's word within 2 LSB of its settled value by 30 us. With a 9-bit word the sigma-delta estimate is up to 5 LSB off near 1/3 and 2/3, and tracking at one LSB cannot remove that in time. At 8 bits the model still finds cases that lock only at 35 us. Seven bits is the widest word that locks in the model at every phase and density (doc/design_notes.md has the three attempts).

**Re-acquisition.** A run of 100 equal decisions in steps 0 and 1 sends the filter back to the search. The tracking transient itself gives runs of 20 to 40 decisions while the integrator converges, so a shorter limit re-acquires needlessly. A touch within a wake is not re-acquired, though. It moves the frequency by about 48 kHz (25 LSB), far beyond what tracking can pull in, so the phase slips a cycle every few tens of reference periods and the decisions come in runs of about 30 of alternating sign, which never reach 100. In the model (`make step`, a loop locked at density 0.4 and a 48 kHz step) the word is still 19 to 31 LSB from its target 2 ms later at 330, 240 and 200 kHz. Every wake acquires from reset, so the reading of the next wake is right. A slip rule that was tried for this is described in doc/design_notes.md.

All words saturate and never wrap.

## Behavioural model

model/loop_model.py is bit for bit with the filter and delta-sigma above. `filter_decisions` runs the filter alone on a given sequence of decisions, and `loop_model.py --decisions FILE` prints it in the trace format. The loop model adds an ideal oscillator whose phase gains density x fine step per reference period and loses one fine step for every cycle with bs set. The fine DAC switches a quarter period after the sample, so a new bs acts for the last three quarters of that period. The model can also add a Gaussian time noise at the sample (`--noise-ps`, seed 1).

The lock grid has 32 start phases over a whole cycle at 17 densities from 0.1 to 0.9, plus densities 1/4, 1/2 and 3/4 at start phases of -0.03, -0.01, 0.01 and 0.03 cycle, where the sampled phases fall on a lattice of about 0.02 cycle (556 cases). Each case runs for 3000 cycles (1 ms). The settled value is the word's mean over the last 1000 cycles, which lie in tracking steps 1 and 2, where the integrator has stopped moving: its mean over cycles 4000 to 5000 lies within 0.03 LSB of the one over cycles 2000 to 3000 in every case at 200, 243, 262 and 330 kHz (5 ps rms). The lock time counts from pd falling (12 reference cycles to the first sample, the slow pd phase) to the first cycle after which every cycle's word stays within 2 LSB of it. The window gap is the distance between the word's mean over the last 64 cycles of a 52 us wake and the settled value. The loop bench proves its own lock tolerance with this grid at its corner's fine step.

These are the results of `python3 model/loop_model.py` with the pins at kp = 9 and ki = 9 (model only, with and without `--noise-ps 5`).

| fine step | noise | worst lock | median lock | worst distance after 30 us | window gap | settled value against 128 x density | frequency error at 52 us |
|---|---|---|---|---|---|---|---|
| 200 kHz | none | 29.08 us | 24.08 us | 1.00 LSB | 1.000 LSB | 1.00 LSB | 2.52 kHz |
| 240 kHz | none | 29.08 us | 24.42 us | 1.00 LSB | 1.000 LSB | 1.00 LSB | 3.03 kHz |
| 330 kHz | none | 29.08 us | 27.75 us | 1.00 LSB | 1.000 LSB | 1.00 LSB | 4.17 kHz |
| 200 kHz | 5 ps rms | 29.08 us | 24.08 us | 2.00 LSB | 1.168 LSB | 1.00 LSB | 2.71 kHz |
| 240 kHz | 5 ps rms | 29.08 us | 24.08 us | 1.00 LSB | 1.000 LSB | 1.00 LSB | 3.25 kHz |
| 330 kHz | 5 ps rms | 29.08 us | 27.75 us | 1.00 LSB | 1.000 LSB | 1.00 LSB | 4.46 kHz |

At 30 ps rms the figures are the same. The lock time counts only from the first cycle of the tracking gear, because the word of the earlier gears can equal its final value by chance.

No case of this grid falls back to the search. A finer scan does find some (`make scan`, the model on the same grid with densities from 0.1 to 0.9 in steps of 0.005, 5164 cases a fine step, no noise): 7 cases at 200 kHz (0.14 %), 16 at 240 kHz (0.31 %) and 2 at 330 kHz (0.04 %) reach the run limit in tracking, go back to the search and lock only at 76 to 95 us. The same scan on the design with its tracking steps gave the same cases and lock times. These rare cases are in signoff/pending. The worst lock time of the grid is the same at every fine step because it is set by the slowest search and the estimate's fixed length. The settled value lies within one LSB of 128 x density in every case, so the integrator has really converged and is not held by the bits below the word. The integer word reads on average half an LSB below the integrator, and an integrator that settles just below a whole LSB, as the quiet last step does at densities 0.5 and 0.75, reads a whole LSB below.

## Model of errors and noise

model/noise_model.py runs the same filter over long wakes. Its ScalarFilter repeats Filter.clock on plain integers, because a single case of a million cycles is slow in numpy, and tests/test_noise_model.py holds the two equal on the RTL's decision file and on noisy wakes. The oscillator is the ideal one above with three kinds of noise. The comparator's time error and the reference jitter are added to each sample. The DCO's white frequency noise comes from the tank's equivalent noise current through the impulse sensitivity function of a sinusoidal LC tank, S = Gamma^2 i^2 / (4 pi^2 q^2) with Gamma^2 = 1/2 and q the tank's peak charge, and the tail current's noise (a/f + b from its values at 1 and 10 kHz) moves the frequency through the measured pushing. Each reference period the tank phase gains the frequency noise's mean over the period.

The model bench (benches/model.py) takes every parameter from its own block simulations at the corner: the fine step and free-running frequency from benches/finestep.sp, the comparator's time error from benches/comparator_noise.sp, and the tank noise, tail noise and pushing from benches/dco_noise.sp. The reference jitter is a stated 2 ps. It runs one second (3 million cycles, seed 1) with all sources at twelve densities, and at 0.4 with no noise and with each source alone, decimates bs with a sinc2 of decimation 333 (noise bandwidth f_ref / 3M, 3 kHz) after the first 2 ms and prints the rms of the decimated frequency. The densities are 0.25, 1/3, 0.4, 0.4922 and 0.5, and 0.2003, 0.2503, 0.33363, 0.4997, 0.5003, 0.66637 and 0.7497, which lie 0.0003 beside simple fractions, where the lattice above beats inside the band. The resolution row takes the worst density. Its figure is that of tracking step 2, which every run reaches within 1 ms. On the tree with the tracking steps (signoff sim of the model bench, one run a corner) the worst density read 30.80 Hz at tt (0.25), 32.43 Hz at ss_cold (0.25) and 29.11 Hz at ff_hot (0.25), against 72.06, 77.75 and 66.91 Hz at 0.0003 beside 1/3 or 2/3 with step 0 alone. The run with no noise is the delta-sigma's quantisation with its dither. The dither margin is the rms of the random time error at the sample over the limit-cycle bound of the reference paper's Section III-C, equation (11), rebuilt from its variables as (1 + D) N beta K_DCO / (sqrt(3) f^2) with D = 1, N = 8 and the step's proportional step in Hz. Every term of that error comes from the one-second run at density 0.4 with all sources, over the cycles of one tracking step: the phase that the run's own dither leaves in the tank (step times u(k) / 2^16), the comparator and reference errors drawn at each sample, and the tank phase that the DCO's noise adds over one reference period. The row takes the worst step, which is step 0 with its 256 cycles. Note that the dither term counts the dither as if it reached the detector, which near a simple fraction it does not (see Near simple fractions above). The bench also runs the lock grid at its fine step, without noise and with its random time error.

## RTL against the model

tests/filter_tb.sv runs loopfilter and dsm on the decisions in tests/cases/filter_decisions.txt (4150 cycles from four model wakes with runs of equal decisions between and after them, generated by tests/cases/make_filter_decisions.py). They pass through every gear and every tracking step, a late crossing with the short window, a step back from step 2 and three re-acquisitions, and at ki = 15 both rails. tests/test_filter_rtl.py builds it with Icarus Verilog and compares the delta-sigma word and dither, the tracking step, bs, gear, integrator and control word with `filter_decisions` on every cycle, at kp = 9, ki = 9 and at kp = 3, ki = 15. Both matched on every cycle.

## Logic bench and reset test

The bench `logic` (benches/logic.py) checks the whole top in Icarus. model/logic_vectors.py drives loop_model's filter and a small model of the divider and sequencer through named cases and writes one vector a quarter reference period, with the inputs and every output expected then. benches/logic_tb.sv applies them to teatouchlock_logic, compares clk_cmp, kick, en, bs, ready, freq, coarse_q and tail_q (and the internal integrator and delta-sigma word) and prints `failures`. The cases are a cold wake from reset, pd asserted in the search and in the estimate and released again, pins changed while running, both rails of the integrator and of the delta-sigma word, a run of 100 equal decisions, a wake through every tracking step with a step back from the last, ref_clk held low and held high for a while, and a reset while running.

benches/reset_tb.sv holds rst_n and pd in every order of assertion and release, toggles pd during reset, and does each with ref_clk running, stopped low and stopped high. It checks every output bit for X or Z after each ref_clk edge and each change of rst_n or pd, from the first reset on, and prints `unknown_outputs`. It runs three times, with rst_n, pd or both asserted first.

| figure | value | run |
|---|---|---|
| logic.failures | 0 of 46,533 vectors | benches/logic.py on this tree |
| logic.unknown_outputs | 0 | same run |
| failures with tests/faults/dsm_carry_bit.patch (carry at 2^15) | 23,017 | the same bench on a patched copy of rtl/ |

## Co-simulation

scripts/build_cosim.sh builds the RTL with Verilator into build/cosim/logic_cosim.so for ngspice's d_cosim. It follows the steps of ngspice's vlnggen script with two changes. The stock shim frees its VerilatedContext when setup returns, so the first $fopen of the model crashed ngspice with a double free. Our build copies the shim and keeps the context alive. Verilator also needs `--x-initial-edge`, because otherwise a reset held low from time zero never clears the flops and the filter wakes from zero.

benches/cosim/logic_cosim.sv wraps the top with one packed input vector and two packed output vectors, because vlnggen hands the ports over in its own order. The shim builds each bit mask from an int, so no vector may be wider than 32 bits. On every clk_dlf rising edge after pd release the wrapper appends a line to logic_trace.txt in the run folder: the cycle count since pd release, the dec read at that edge, and the control word, bs, gear, ready and the raw 22-bit integrator counts that the edge produced. The header is `# cycle dec word bs gear ready counts` and every column is an integer. The loop clock starts about ten cycles after pd release, and until then the rows show the reset values.

benches/lib/logic.spice holds the subcircuit `logic` for the benches:

```
logic ref_clk pd rst_n dec coarse0..coarse4 tail0..tail7 kp0..kp3 ki0..ki3
      clk_cmp kick en en_b bs bs_b c0..c4 cb0..cb4 t0..t7 vddd vssd
```

Bit 0 is the least significant bit of every bus. Inputs pass adc_bridge thresholds at vddd/2, so the deck must define the parameter vddd (every corner does). Every line that switches during a wake (clk_cmp, kick, en, en_b, bs, bs_b) passes through dac_bridge with 100 ps edges into exactly one kit inverter on vddd and vssd, sg13g2_inv_4 for clk_cmp, bs and bs_b and sg13g2_inv_1 for the rest. The coarse and tail code lines hold still from pd release on, so each of them is fed from its bridge through 1.5 kohm, the output resistance of sg13g2_inv_1 (1.8 kohm pulling up and 1.0 kohm pulling down at tt), with the same 100 ps edge. The tail DAC needs no complements, so there are none for tail_q, and ready drives no block and has no driver. The adc_bridge delay is 10 ps and the d_cosim output delay is 100 ps. Note that dac_bridge drives its levels against ground, so vssd must be at 0 V.

d_cosim starts its outputs at 0 before the model first runs, and the first operating point is solved with those values. The wrapper therefore codes each output vector so that 0 is the reset level of its lines: `lines` carries the line values and its bridge inverts them, and `complements_n` carries the inverse of each complement line (en_b, bs_b and cb0..cb4). An earlier coding started with every line high, so the first operating point had the oscillator running and every coarse bit on. The coarse switch nodes then recharged through their 1.25 Mohm resistors after reset and pumped the floating tank to 1.8 V, and the power-down bench read 3 uA flowing back into vdda.

tests/cases/logic_smoke.sp wakes the logic from reset with a slow square wave on dec. We run it directly in ngspice for 20 us at a 0.2 ns maximum step (tt, one thread, kp pins at 7). With the gears above it took 148 s of wall time. en rose at 2.85 us, the kick at 3.85 us on a clk_cmp edge and clk_cmp started at 5.52 us. bs first rose at 7.60 us, because the first full-scale word of a wake gives no carry. ready was high at 19 us, and the static lines and their complements settled at the levels of the pins. The trace file held 43 loop cycles, and `filter_decisions` on its dec column gave the same integrator, counts, freq, bs and gear on every one. That run predates the charge line, the delta-sigma restart and the present output coding; the deck has since been updated to the new port list and was not run again.

Earlier runs measured the cost of the output cells the same way. With a buffer and an inverter on most lines (102 transistors) a 20 us run took 260 s. With one inverter a line it took 153 s, or 7.7 s per simulated microsecond, while other simulations shared the machine.
