# Comparator

The comparator is the phase detector of the loop. It samples the differential tank voltage on every rising edge of the 3 MHz comparator clock, and q tells which side of the zero crossing the tank was on. q is 1 when v(inp) is above v(inn) at the rising edge of clk, and it holds that decision until the next rising edge.

## Circuit

The core is a StrongARM latch. While clk is low, four PMOS switches precharge both latch outputs (setb, resetb) and both drains of the input pair (xset, xreset) to vdda, and the clocked tail is off, so the block draws nothing but leakage. When clk rises, the input pair discharges xset and xreset at rates set by the input difference, the cross-coupled NMOS pair turns on, and the cross-coupled inverters regenerate. The side whose input is higher pulls its output low, so a higher inp pulls setb low.

Two inverters take setb and resetb to a NOR set-reset latch. The inverters are needed because a NAND latch driven straight from setb and resetb loads the two outputs with gate capacitance that depends on the held state of q. An earlier version of this circuit with such a latch showed about 3.5 mV of hysteresis on the regeneration bench at tt with no mismatch, and its falling trial gave the wrong decision. With the inverters, both outputs see the same load whatever q holds.

The input pair is NMOS because the tank common mode runs from about 0.5 V at ss_cold to about 1.05 V at ff_hot. At 0.5 V and ss_cold the pair sits near threshold, so we use L = 0.4 um, which has a lower threshold than minimum length in this kit. The pair is deliberately small (see Noise below). Its noise is random time error, which the dither criterion counts in the loop's favour, and the larger offset that comes with a small pair only moves the lock phase, by about 0.1 ns for 10 mV at the tank's zero-crossing slope.

| device | W / L (um) | fingers | reason |
|---|---|---|---|
| XM1, XM2 input pair | 3 / 0.4 | 1 | threshold low enough for 0.5 V common mode, kept at 1.2 um2 each for noise |
| XM3 tail | 1 / 0.5 | 1 | weak on purpose, see below |
| XM4, XM5 cross-coupled NMOS | 6 / 0.6 | 2 | their offset reaches the input with a gain near 1 at 1.05 V |
| XM6, XM7 cross-coupled PMOS | 2 / 0.2 | 1 | their offset reaches the input divided by 3 or more |
| XM8 to XM11 precharge | 1 / 0.13 | 1 | resets both outputs and both drains of the pair |
| XM12 to XM15 output inverters | 1.12 and 0.74 / 0.13 | 1 | standard-cell sizes |
| XM16 to XM23 NOR latch | 2.24 and 0.74 / 0.13 | 1 | series PMOS doubled |

The high common mode sets the tail and the cross-coupled NMOS. At 1.05 V a strong tail drives the input pair into triode early in the integration, and the offset of XM4 and XM5 then reaches the input amplified. In the first cut (a 4/0.13 tail and 2/0.2 cross-coupled NMOS) 10 mV on the gate of XM4 read as 14 mV at the input, and the offset spread at 1.05 V was about three times that at 0.5 V (30 samples at tt, two of them beyond the 25 mV search range). The weak tail and larger XM4 and XM5 bring that gain to about 1 and cut the spread of those devices by three. At 0.5 V common mode the input pair limits the current by itself, so the weak tail costs little speed there.

The file carries junction areas on every device. It has no wire-load capacitors, because every bench of the drawn comparator simulates its extracted view.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | tank_p and tank_n |
| clk | input | comparator clock, 3 MHz, decides on the rising edge |
| q | output | decision, 1 when inp was above inn |
| vdda, vssa | supply | |

## Layout

`layout/comparator.py` draws the cell with the kit's PCells and plain metal, and `make layout` builds it into build/gds/comparator.gds. The cell is 36.2 by 20.1 um. The NMOS devices stand in one row above a substrate tap strip (vssa) and the PMOS devices in one row below an n-well tap strip (vdda), with a routing channel of one Metal3 track per net between the rows. NMOS terminals reach their tracks on Metal2 from below and PMOS terminals on Metal4 from above, so the two rows never compete for a column. Sources on vssa and vdda run straight to the tap strips on Metal1. Every gate gets a poly head on the channel side, contacted beside its device.

Both rows are mirror images about one vertical axis, with the set side on the left and the reset side on the right, and the tail device XM3 on the axis. The matched devices are split into two units each whose centroids fall on the axis: the input pair (XM1, XM2, two 1.5 um units each), the cross-coupled NMOS (XM4, XM5, two 3 um units) and the cross-coupled PMOS (XM6, XM7, two 1 um units). LVS merges the units back into the schematic's devices. The tracks are nested around setb and resetb (tail, inp, set, xset, setb, resetb, xreset, reset, inn, then clk and the latch nets), so each net of a matched pair has its partner's mirror neighbour.

![comparator layout](layout_comparator.png)

The picture is generated from the built GDS by `scripts/layout_png.py`.

On a working analog configuration holding the comparator alone (`signoff run CONFIG --only drc,lvs,pex`), DRC gives no violation, LVS matches 23 devices and 6 ports, and Magic extracts 86.8 fF of wiring capacitance (capacitance only). The matched nets come out close: xset 10.7 fF and xreset 10.8 fF, setb 21.9 fF and resetb 21.1 fF, set 6.5 fF and reset 5.8 fF.

The symmetry was not there in the first layout, which placed every unit left to right with its gate contact on the right. There q ran beside resetb with 2.5 fF between them, which couples the held decision into the next one. With q moved away, setb still carried 18.1 fF against 20.9 fF on resetb, and at ff_hot that layout's extracted offset at 1.05 V ran from -21.6 to 1.6 mV over 30 samples, 10 mV off centre and close to the bench's 25 mV search range. The mirrored rows and nested tracks brought the centre to about +4 mV.

| port | label |
|---|---|
| inp, inn, clk, q | Metal3, left end of the net's track |
| vdda | Metal1, n-well tap strip |
| vssa | Metal1, substrate tap strip |

## Testbench

The regeneration bench is a plain deck. The clock comes from a PWL source with 100 ps edges through an sg13g2_buf_4, the inputs come through 500 ohm each, and q drives an sg13g2_inv_1. Each trial is one transient with two clock edges. The first edge decides a 50 mV preset input, so the latch starts from a known state, and the input then steps to the trial value while the clock is low. The second edge is the trial.

For each input common mode (0.5 V and 1.05 V) the deck first estimates the offset by a 9-step bisection over plus and minus 25 mV (0.1 mV resolution), with q preset to 0, at loose step settings (reltol 1e-4, trtol 1, at most 100 ps). It then tries both ends of the estimate's 0.1 mV cell at a 10 ps step and moves the cell one step towards any end that disagrees, which lands on the offset that a 10 ps bisection finds at about half the cost. Two more trials follow, 1 mV above the offset with q preset to 0 and 1 mV below it with q preset to 1, and each is timed from the 50 % point of the second rising edge of clk to q at 90 % (rising) or 10 % (falling) of vdd. The worse of the two is the figure for that common mode. Every trial stops once q has passed its level after the trial edge. The bench fails if a trial gives no value or no clock edge, if the preset leaves q in the wrong state, if q never reaches the level, if a trial ends before 17.9 ns with q still low, if the check has not settled within 8 trials, or if the offset lands at the end of the search range.

Every trial repeats `tran` on the same netlist without `reset`, so a mismatch sample stays the same for the whole search. On the first cut, a copy of the ss_cold deck with a 5 mV source added in series with inp read an offset of -5.03 mV at both common modes, which confirms the sign and scale of the search. That copy was run once and is not kept as a test.

## Results

The drawn comparator (final sizes, XM1 and XM2 at 3/0.4) was extracted (capacitance only) and run with `signoff sim CONFIG comparator --corner tt,ss_cold,ff_hot -j 2` on a working analog configuration holding the comparator alone, 30 mismatch samples a corner. Those runs used a copy of the regeneration bench with the guard on the bisection's q read relaxed (see below), and nothing else changed. Times are in ns and offsets in mV. The limit on regen_ns is 10 ns at every corner and in every mismatch sample.

| corner | regen_ns, worst of 30 | regen_ns, best of 30 | offset mean and sigma at 0.5 V | offset mean and sigma at 1.05 V | offset range, both common modes |
|---|---|---|---|---|---|
| tt | 3.02 | 2.71 | 0.9, 5.5 | 4.1, 6.8 | -9.7 to 16.7 |
| ss_cold | 4.50 | 4.10 | 0.7, 5.4 | 4.4, 7.7 | -11.4 to 19.9 |
| ff_hot | 2.73 | 2.54 | 1.2, 5.5 | 4.7, 6.5 | -7.9 to 17.2 |

The slowest case is always the 0.5 V common mode, where the input pair is near threshold. The largest offset, 19.9 mV at ss_cold, stays inside the bench's 25 mV search range. The mean of about 4 mV at 1.05 V is systematic and comes from what is left of the wiring asymmetry. It only shifts the lock phase.

The regeneration bench reads q at the end of every bisection trial and treats a negative value as a missing one. On the extracted view a q that has decided low sits a few microvolts below 0 V (down to -23 uV at ss_cold), which the bench reported as "gave no value of q" in every ss_cold sample and half the tt samples. The copy used for the table guards against the sentinel (-1) instead, with `q_late < -0.5` and `q_start < -0.5`.

The schematic with the first sizes (XM1 and XM2 at 6/0.4, two fingers, with wire-load estimates) gave the figures below, from `signoff sim signoff/teatouchlock.toml comparator --corner CORNER`, first with `--samples 0` and then with 30 mismatch samples.

| corner | regen_ns, no mismatch | regen_ns, worst of 30 | offset sigma at 0.5 V | offset sigma at 1.05 V | offset range, both common modes |
|---|---|---|---|---|---|
| tt | 1.37 | 1.43 | 4.0 | 5.6 | -10.7 to 11.0 |
| ss_cold | 2.02 | 2.07 | 3.9 | 6.4 | -12.8 to 13.5 |
| ff_hot | 1.32 | 1.37 | 4.2 | 5.7 | -12.3 to 9.2 |

The drawn comparator is about twice as slow, from its smaller input pair and 87 fF of extracted wiring, and still well inside the limit.

## Noise

ngspice devices are silent in a transient and ngspice has no periodic noise analysis, so the comparator's noise is an estimate from `.noise`, and every noise figure here is labelled so. `benches/comparator_noise.sp` makes the estimate and turns it into the random time error that the loop sees at the tank's zero crossing. It runs at one corner with `signoff sim CONFIG comparator_noise --corner CORNER` and prints `name = value` lines, of which `vn_uv` (input-referred rms noise, uV) and `time_ps` (rms time error, ps) are the ones the model needs.

The deck does three things at the same corner.

1. It runs the oscillator's leaves (pair, tail DAC, bias, coarse DAC at code 19, fine DAC off, the bench coil) free for 5 us at a 0.2 ns maximum step, from one kick edge, and takes the differential amplitude A, the frequency f and the tank common mode at the zero crossings from the last microsecond. The slope at the zero crossing is 2 pi f A. The deck fails if the amplitude is under 0.1 V or still grows by more than 2 % over the last 1.5 us.
2. It clocks a comparator at that common mode with 1 mV of input and reads the integration time, from the 50 % point of clk to the moment the mean of setb and resetb has fallen 0.35 V below vdda. That is a little before the cross-coupled PMOS turn on and regeneration takes over, so the window errs short and the noise high. Integrating white noise for a time T has a noise bandwidth of 1/(2T), so the noise is integrated from 1 kHz to 1/(2T). Below 1 kHz the flicker noise is a slow drift of the offset, which the loop follows.
3. It runs `.noise` on a second comparator with clk high and balanced inputs at the same common mode, with setb and resetb held at vdda by bench sources and the differential current through those sources as the output.

The held outputs need a word. With clk high and balanced inputs the dc solution is the latch's metastable point, where xset and xreset sit about 20 mV above the tail node. The input pair is then in deep triode and its gain to setb and resetb is about 0.05, so the input-referred density there comes out about thirty times too high (0.2 uV/rtHz against 6.4 nV/rtHz at tt, first sizes, 0.75 V common mode). Holding setb and resetb at vdda gives the operating point of the integration phase instead: the pair saturated at its integration current, XM4 and XM5 as cascodes, and the PMOS latch off.

The deck checks that the devices make noise. The white floor of the input-referred density must be at least half the channel noise of two saturated devices at the measured transconductance, 2 x 4kT x (2/3) / gm. It reads 1.2 to 1.7 times that figure in every run below. The rest comes from the tail and the cascodes.

Every noise figure below is an estimate from `.noise`. The runs with the first sizes (XM1 and XM2 6/0.4, two fingers) are schematic runs of the full deck. The tt run still had the wire-load capacitors in the subcircuit, the other two did not.

| corner | A (V) | f (MHz) | common mode (V) | slope (mV/ns) | T (ns) | white (nV/rtHz) | vn (uV) | time error (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.734 | 24.41 | 0.833 | 112.6 | 0.242 | 7.44 | 297 | 2.64 |
| ss_cold | 0.665 | 24.29 | 0.704 | 101.5 | 0.329 | 7.04 | 244 | 2.41 |
| ff_hot | 0.775 | 24.52 | 0.978 | 119.4 | 0.163 | 11.77 | 525 | 4.40 |

The drawn comparator with the final sizes (XM1 and XM2 at 3/0.4), extracted and run with `signoff sim CONFIG comparator_noise --corner CORNER` on a working copy of the models configuration that gives the comparator its layout key, gives the figures below. These are the ones the model should take.

| corner | A (V) | f (MHz) | common mode (V) | slope (mV/ns) | T (ns) | white (nV/rtHz) | vn (uV) | time error (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.734 | 24.41 | 0.833 | 112.6 | 0.328 | 9.16 | 311 | 2.76 |
| ss_cold | 0.665 | 24.29 | 0.704 | 101.5 | 0.541 | 8.60 | 244 | 2.40 |
| ff_hot | 0.775 | 24.52 | 0.978 | 119.4 | 0.253 | 10.93 | 399 | 3.34 |

The smaller pair raised the white density, but the extracted wiring (about 11 fF on each of xset and xreset, against the 1 fF estimate) lengthened the integration time by about a third, so the drawn comparator comes out about as noisy as the first schematic. The window's end is a judgment call. Ending it 0.3 V or 0.5 V below vdda instead of 0.35 V moves T by -8 % and +28 % at tt, and the noise by the inverse square root of that.

### A noisier comparator

The dither criterion caps the tracking proportional step at about 6.2e13 times the random time error, so a noisier comparator would let the loop filter's word be coarser. We aimed at 30 ps at every corner. That is out of reach by an order of magnitude. The integrated noise of a StrongARM latch is close to kT/C of the nodes it integrates on, scaled by 4 gamma / ((gm/Id) x dV), where dV is the drop over the integration window. 30 ps at a slope of 100 mV/ns means 3 mV rms, about ten times the estimate, which would need roughly a hundred times less capacitance on xset and setb than the devices, the precharge switches and the wiring leave there.

Shrinking the input pair was tried with a shortened copy of the deck (schematic, tt, no mismatch, a 0.3 us oscillator run, so the common mode was 0.78 V instead of 0.83 V). The time errors use the full deck's tt slope of 112.6 mV/ns.

| attempt | XM1, XM2 | XM4, XM5 | T (ns) | vn (uV) | time error (ps) |
|---|---|---|---|---|---|
| first sizes | 6/0.4, two fingers | 6/0.6, two fingers | 0.228 | 306 | 2.7 |
| A | 3/0.4 | 6/0.6, two fingers | 0.226 | 387 | 3.4 |
| B | 3/0.4 | 3/0.6 | 0.223 | 396 | 3.5 |
| C | 1.5/0.4 | 3/0.6 | 0.241 | 488 | 4.3 |
| D | 0.6/0.4 | 1.5/0.6 | 0.326 | 585 | 5.2 |

Halving XM4 and XM5 adds almost no noise but raises the offset at 1.05 V, where they dominate it. By area scaling alone the input pair's offset sigma would grow to about 8 mV in C and 12 mV in D, on top of XM4 and XM5, and the drawn comparator already reaches 19.9 mV of the regeneration bench's 25 mV search range with attempt A. C and D were therefore not drawn or run with mismatch. We kept attempt A, which doubles the input pair's offset variance and added about 25 % to the noise on the schematic. Even the smallest pair stays far below 10 ps, so the loop's word must be sized for a time error of about 2.4 to 3.3 ps, not the 10 ps the budget assumed.
