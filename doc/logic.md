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
| freq[15:0] | output | filter output word |
| coarse_q[4:0], tail_q[7:0] | output | latched codes for the DACs, cleared only by rst_n |
| charge | output | high for the first ref_clk low phase (about 83 ns) after every falling bs, recharges the fine-DAC switch nodes |

## Wake-up

pd is synchronised by two flops on the comparator clock. The first edge after that raises en and latches the pins. The kick fires three reference cycles later, and clk_cmp reaches the comparator five cycles after the kick. The loop clock is let through a quarter period after the first comparator edge. In the smoke test below, en rose 0.85 us after pd fell, the kick 1.00 us after en and the first clk_cmp edge 1.67 us after the kick. Both clock gates change only while their clock is low.

Every wake starts the integrator from mid-scale (0x8000) and the delta-sigma accumulator from zero. We never reuse an integrator held through power-down, because a value near full scale after an interrupted acquisition can slip cycles.

## Filter and gears

The integrator is 22 bits wide, 16 integer bits and 6 fraction bits, so one count is 1/64 of a freq LSB. It saturates at 0 and at 0xFFFF.FC and never wraps, and it starts from mid-scale (0x8000.00) at every wake, after reset and on re-acquisition. Each cycle the integrator moves by s x 2^ki counts, with s = +1 when dec is 1 and -1 when dec is 0. freq is the integer part of the new integrator plus s x 2^kp, saturated to 16 bits. The delta-sigma adds this same word to its 16-bit accumulator in the same cycle, and its carry is bs. When the averaging gear ends, the accumulator restarts at half scale (see below).

The loop wakes in the capture gear and steps through the others on fixed counts:

| gear | name | kp shift | integrator step | leaves after |
|---|---|---|---|---|
| 0 | capture | 16 | frozen | the second sign change of dec |
| 1 | averaging | 16 | 2^17 counts (2048 LSB) | 16 cycles |
| 2 | refine | 12 | 2^12 counts (64 LSB) | 8 cycles |
| 3 | tracking | kp pins | 2^ki counts | re-acquisition only |

A sign change is a decision that differs from the one before it, counted from the first decision of the wake. The decision that makes the second change is still handled in gear 0, and gear 1 starts with the next one. With a shift of 16, freq is either 0 or 0xFFFF, so bs follows dec (except the first 1 of a wake, because the accumulator starts at zero). Gear 1 therefore adds 2048 LSB for every 1 and takes it off for every 0. Starting from mid-scale, after 16 cycles the integrator holds 65536 times the mean of bs over those cycles, which is the needed density to about 1/16 of the span. For example, 6 ones in 16 leave it at 24576. Gear 2 then moves it by 64 LSB a cycle for 8 cycles, and gear 3 raises ready.

In gears 2 and 3 a run of 24 equal decisions sends the loop back to gear 0 and puts the integrator back to mid-scale. In that cycle freq is 0 or 0xFFFF as in capture. The run counter keeps counting across gear changes, so a run that starts in gear 1 counts as well.

The bench pins are kp = 12 and ki = 0. With this detector the tracking kp must be about 12 or more. After gear 2 the integrator is parked up to about 3300 LSB from its settled value, and the tracking integrator at 1/64 LSB a cycle cannot remove that in a 52 us run, so the proportional path must hold the error on its own (its holding range is 2^kp). The dither criterion, which is not in the model yet, was estimated in the design review (finding R11) to need a tracking kp of 7 or less. These two needs conflict, and the model must settle which one wins once the dither criterion is built.

## Behavioural model

model/loop_model.py is bit for bit with the filter and delta-sigma above. `filter_decisions` runs the filter alone on a given sequence of decisions, and `loop_model.py --decisions FILE` prints it in the trace format. The loop model adds an ideal oscillator whose phase gains density x fine step per reference period and loses one fine step for every cycle with bs set. The fine DAC switches a quarter period after the sample, so a new bs acts for the last three quarters of that period. The model can also add a Gaussian time noise at the sample (`--noise-ps`, seed 1).

The sweep covers 32 start phases over a whole cycle, 15 needed densities from 0.15 to 0.85 and fine steps of 200, 240 and 330 kHz, with tracking kp = 12 and ki = 0. The lock time counts from pd falling with the slow pd phase (11 reference cycles to the first sample). It ends at the first cycle from which every 8-cycle mean of the integer integrator stays within 2 LSB of its mean over the last 64 cycles of a 52 us run. The frequency error is the least-squares slope of the tank phase over the last 64 cycles, and the offset is the distance of the integrator (mean of the last 64 cycles) from 65536 x density.

These are the results of `python3 model/loop_model.py` (model only, without and with `--noise-ps 15`):

| fine step | noise | worst lock | median lock | never locked | re-acquisitions | worst frequency error | largest offset |
|---|---|---|---|---|---|---|---|
| 200 kHz | none | unbounded | 16.08 us | 6 of 480 | 23 | 2.43 kHz | 3276 LSB |
| 240 kHz | none | unbounded | 15.75 us | 1 of 480 | 14 | 0.51 kHz | 3276 LSB |
| 330 kHz | none | 30.42 us | 15.08 us | 0 of 480 | 18 | 0.74 kHz | 3276 LSB |
| 200 kHz | 15 ps rms | unbounded | 16.08 us | 6 of 480 | 23 | 1.94 kHz | 3276 LSB |
| 240 kHz | 15 ps rms | unbounded | 15.75 us | 1 of 480 | 16 | 0.67 kHz | 3276 LSB |
| 330 kHz | 15 ps rms | 30.42 us | 15.08 us | 0 of 480 | 17 | 0.85 kHz | 3276 LSB |

Every case ends in tracking. The cases that do not lock, and the worst one at 330 kHz, all fall back to gear 0 at least once. Without them the worst lock time is 29.08 us at 200 kHz, 26.42 us at 240 kHz and 22.75 us at 330 kHz.

Without the accumulator restart the results were worse. In gears 0 and 1 the word is 0xFFFF for every 1, so the accumulator loses one count per carry and sits just below full scale when gear 2 starts. The first refine word then carried at once, and an extra bs moved the phase by a whole fine step (0.11 cycle at 330 kHz) just as the gain dropped. With the integrator parked 2000 to 3300 LSB off, tracking at kp = 12 pulls the phase back at only (4096 - offset)/65536 of a fine step per cycle, so a run of 24 equal decisions formed first and the loop fell back to gear 0 (14 to 23 cases at each fine step, and 6, 1 and 0 cases that never locked). The accumulator therefore restarts at half scale (0x8000) when gear 1 ends, in the RTL and the model alike.

With the restart, `python3 model/loop_model.py` gives the table below (model only).

| fine step | noise | worst lock | median lock | never locked | re-acquisitions | worst frequency error | largest offset |
|---|---|---|---|---|---|---|---|
| 200 kHz | none | unbounded | 16.08 us | 1 of 480 | 1 | 1.36 kHz | 3020 LSB |
| 240 kHz | none | 26.42 us | 15.75 us | 0 of 480 | 0 | 0.48 kHz | 3020 LSB |
| 330 kHz | none | 22.75 us | 15.08 us | 0 of 480 | 0 | 0.70 kHz | 3020 LSB |
| 200 kHz | 15 ps rms | 29.42 us | 16.08 us | 0 of 480 | 0 | 0.48 kHz | 3020 LSB |
| 240 kHz | 15 ps rms | 26.42 us | 15.58 us | 0 of 480 | 0 | 0.72 kHz | 3020 LSB |
| 330 kHz | 15 ps rms | 22.75 us | 15.08 us | 0 of 480 | 0 | 0.75 kHz | 3020 LSB |

The one case that still fails without noise has density 0.75 and start phase -0.5 at 200 kHz. Its samples land exactly on the crossing, so the averaging gear saw 13 ones in 16 and parked the integrator 4096 LSB high, beyond what kp = 12 holds. The worst lock at 200 kHz with noise, 29.42 us, leaves almost no margin against the 30 us row.

Note that the lock rule is met here because the tracking integrator hardly moves, not because it has reached its settled value. After gear 2 it is parked up to about 3000 LSB (11 kHz at 240 kHz fine step) from 65536 x density and creeps towards it at most 1/64 LSB a cycle, so the truly settled value is reached only after many milliseconds. The frequency and the bitstream density are right meanwhile, because the proportional path carries the difference.

## Earlier schedules

Before the gears above, the loop shifted down one gear after a number of sign changes, with tracking at kp = 7 and ki = 0. These model runs used 16 start phases and 8 densities (0.15 to 0.85) at each fine step, except the first, which used 32 phases and 15 densities. None locked every case.

| attempt | schedule | worst lock time | cases that never locked |
|---|---|---|---|
| 1 | kp 13 down to 7, integral step 2^10 down to 2^-3 LSB, one shift per gear, 1 or 2 sign changes each | unbounded | 450 to 462 of 480 at each step |
| 2 | 288 tables: first integral step 2^11 to 2^13 LSB, kp 1 to 3 above the integral shift (at least 7), last step 2^-1 or 2^-2 LSB, 1 or 2 shifts per gear, 1 or 2 sign changes | unbounded in every table | at least 159 of 384 |
| 3 | 72 tables ending at an integral step of 2^2 to 2^6 LSB and going straight to tracking | unbounded in every table | at least 159 of 384 |

The sign changes that shifted those gears came every second cycle from the proportional limit cycle, not from the integrator settling. The gears ran down before the integrator had converged and left it several hundred LSB off, which kp = 7 could not hold. There is also a floor on the worst case. When the first decisions fall just past the unstable crossing and the density is 0.15, the phase moves at only 0.15 of the fine step per reference period, so at 200 kHz the half cycle alone takes 50 loop cycles.

## RTL against the model

tests/filter_tb.sv runs loopfilter and dsm on the decisions in tests/cases/filter_decisions.txt (159 cycles that pass through every gear, both rails and two re-acquisitions). tests/test_filter_rtl.py builds it with Icarus Verilog and compares integrator, freq, bs and gear with `filter_decisions` on every cycle, at kp = 12, ki = 0 and at kp = 3, ki = 15. Both matched on every cycle.

## Co-simulation

scripts/build_cosim.sh builds the RTL with Verilator into build/cosim/logic_cosim.so for ngspice's d_cosim. It follows the steps of ngspice's vlnggen script with two changes. The stock shim frees its VerilatedContext when setup returns, so the first $fopen of the model crashed ngspice with a double free. Our build copies the shim and keeps the context alive. Verilator also needs `--x-initial-edge`, because otherwise a reset held low from time zero never clears the flops and the filter wakes from zero.

benches/cosim/logic_cosim.sv wraps the top with one packed input vector and two packed output vectors, because vlnggen hands the ports over in its own order. The shim builds each bit mask from an int, so no vector may be wider than 32 bits. On every clk_dlf rising edge after pd release the wrapper appends a line to logic_trace.txt in the run folder: the cycle count since pd release, the dec read at that edge, and the integrator (integer part in freq LSB), freq, bs, gear, ready and the raw 22-bit integrator counts that the edge produced. The header is `# cycle dec integrator freq bs gear ready counts` and every column is an integer. The loop clock starts about ten cycles after pd release, and until then the rows show the reset values.

benches/lib/logic.spice holds the subcircuit `logic` for the benches:

```
logic ref_clk pd rst_n dec coarse0..coarse4 tail0..tail7 kp0..kp3 ki0..ki3
      clk_cmp kick en en_b bs bs_b charge_b c0..c4 cb0..cb4 t0..t7 vddd vssd
```

Bit 0 is the least significant bit of every bus. Inputs pass adc_bridge thresholds at vddd/2, so the deck must define the parameter vddd (every corner does). Every output line passes through dac_bridge with 100 ps edges into exactly one kit inverter on vddd and vssd. clk_cmp, bs and bs_b use sg13g2_inv_4 and the other lines sg13g2_inv_1. The tail DAC needs no complements, so there are none for tail_q, and ready drives no block and has no driver. The adc_bridge delay is 10 ps and the d_cosim output delay is 100 ps. Note that dac_bridge drives its levels against ground, so vssd must be at 0 V.

d_cosim starts its outputs at 0 before the model first runs, and the first operating point is solved with those values. The wrapper therefore codes each output vector so that 0 is the reset level of its lines: `lines` carries the line values and its bridge inverts them, and `complements_n` carries the inverse of each complement line (en_b, bs_b, cb0..cb4 and charge_b). An earlier coding started with every line high, so the first operating point had the oscillator running and every coarse bit on. The coarse switch nodes then recharged through their 1.25 Mohm resistors after reset and pumped the floating tank to 1.8 V, and the power-down bench read 3 uA flowing back into vdda.

tests/cases/logic_smoke.sp wakes the logic from reset with a slow square wave on dec. We run it directly in ngspice for 20 us at a 0.2 ns maximum step (tt, one thread, kp pins at 7). With the gears above it took 148 s of wall time. en rose at 2.85 us, the kick at 3.85 us on a clk_cmp edge and clk_cmp started at 5.52 us. bs first rose at 7.60 us, because the first full-scale word of a wake gives no carry. ready was high at 19 us, and the static lines and their complements settled at the levels of the pins. The trace file held 43 loop cycles, and `filter_decisions` on its dec column gave the same integrator, counts, freq, bs and gear on every one. That run predates the charge line, the delta-sigma restart and the present output coding; the deck has since been updated to the new port list and was not run again.

Earlier runs measured the cost of the output cells the same way. With a buffer and an inverter on most lines (102 transistors) a 20 us run took 260 s. With one inverter a line it took 153 s, or 7.7 s per simulated microsecond, while other simulations shared the machine.
