# Comparator

The comparator is the phase detector of the loop. It samples the differential tank voltage on every rising edge of the 3 MHz comparator clock, and q tells which side of the zero crossing the tank was on. q is 1 when v(inp) is above v(inn) at the rising edge of clk, and it holds that decision until the next rising edge.

## Circuit

The core is a StrongARM latch. While clk is low, four PMOS switches precharge both latch outputs (setb, resetb) and both drains of the input pair (xset, xreset) to vdda, and the clocked tail is off, so the block draws nothing but leakage. When clk rises, the input pair discharges xset and xreset at rates set by the input difference, the cross-coupled NMOS pair turns on, and the cross-coupled inverters regenerate. The side whose input is higher pulls its output low, so a higher inp pulls setb low.

Two inverters take setb and resetb to a NOR set-reset latch. The inverters are needed because a NAND latch driven straight from setb and resetb loads the two outputs with gate capacitance that depends on the held state of q. An earlier version of this circuit with such a latch showed about 3.5 mV of hysteresis on the regeneration bench at tt with no mismatch, and its falling trial gave the wrong decision. With the inverters, both outputs see the same load whatever q holds.

The input pair is NMOS because the tank common mode runs from about 0.5 V at ss_cold to about 1.05 V at ff_hot. At 0.5 V and ss_cold the pair sits near threshold, so we use L = 0.4 um, which has a lower threshold than minimum length in this kit, and make the devices wide.

| device | W / L (um) | fingers | reason |
|---|---|---|---|
| XM1, XM2 input pair | 6 / 0.4 | 2 | threshold low enough for 0.5 V common mode, 2.4 um2 each for a few mV of offset |
| XM3 tail | 1 / 0.5 | 1 | weak on purpose, see below |
| XM4, XM5 cross-coupled NMOS | 6 / 0.6 | 2 | their offset reaches the input with a gain near 1 at 1.05 V |
| XM6, XM7 cross-coupled PMOS | 2 / 0.2 | 1 | their offset reaches the input divided by 3 or more |
| XM8 to XM11 precharge | 1 / 0.13 | 1 | resets both outputs and both drains of the pair |
| XM12 to XM15 output inverters | 1.12 and 0.74 / 0.13 | 1 | standard-cell sizes |
| XM16 to XM23 NOR latch | 2.24 and 0.74 / 0.13 | 1 | series PMOS doubled |

The high common mode sets the tail and the cross-coupled NMOS. At 1.05 V a strong tail drives the input pair into triode early in the integration, and the offset of XM4 and XM5 then reaches the input amplified. In the first cut (a 4/0.13 tail and 2/0.2 cross-coupled NMOS) 10 mV on the gate of XM4 read as 14 mV at the input, and the offset spread at 1.05 V was about three times that at 0.5 V (30 samples at tt, two of them beyond the 25 mV search range). The weak tail and larger XM4 and XM5 bring that gain to about 1 and cut the spread of those devices by three. At 0.5 V common mode the input pair limits the current by itself, so the weak tail costs little speed there.

The file carries junction areas on every device and wire-load estimates (1 to 3 fF a net) as plain capacitors, which an extracted view will replace.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | tank_p and tank_n |
| clk | input | comparator clock, 3 MHz, decides on the rising edge |
| q | output | decision, 1 when inp was above inn |
| vdda, vssa | supply | |

## Testbench

The regeneration bench is a plain deck. The clock comes from a PWL source with 100 ps edges through an sg13g2_buf_4, the inputs come through 500 ohm each, and q drives an sg13g2_inv_1. Each trial is one transient with two clock edges. The first edge decides a 50 mV preset input, so the latch starts from a known state, and the input then steps to the trial value while the clock is low. The second edge is the trial.

For each input common mode (0.5 V and 1.05 V) the deck finds the offset by a 9-step bisection over plus and minus 25 mV (0.1 mV resolution), with q preset to 0. It then runs two more trials, 1 mV above the offset with q preset to 0 and 1 mV below it with q preset to 1, and times each from the 50 % point of the second rising edge of clk to q at 90 % (rising) or 10 % (falling) of vdd. The worse of the two is the figure for that common mode. The bench fails if a trial gives no value or no clock edge, if the preset leaves q in the wrong state, if q never reaches the level, or if the offset lands at the end of the search range.

Every trial repeats `tran` on the same netlist without `reset`, so a mismatch sample stays the same for the whole search. On the first cut, a copy of the ss_cold deck with a 5 mV source added in series with inp read an offset of -5.03 mV at both common modes, which confirms the sign and scale of the search. That copy was run once and is not kept as a test.

## Results

Every row below comes from the schematic, with `signoff sim signoff/teatouchlock.toml comparator --corner CORNER`, first with `--samples 0` (no mismatch) and then with the default 30 mismatch samples. Times are in ns and offsets in mV. The limit on regen_ns is 10 ns at every corner and in every mismatch sample.

| corner | regen_ns, no mismatch | regen_ns, worst of 30 | offset sigma at 0.5 V | offset sigma at 1.05 V | offset range, both common modes |
|---|---|---|---|---|---|
| tt | 1.37 | 1.43 | 4.0 | 5.6 | -10.7 to 11.0 |
| ss_cold | 2.02 | 2.07 | 3.9 | 6.4 | -12.8 to 13.5 |
| ff_hot | 1.32 | 1.37 | 4.2 | 5.7 | -12.3 to 9.2 |

The slowest case is always the 0.5 V common mode, where the input pair is near threshold. With 30 samples the bench takes about 7 minutes a corner on two cores.

## Noise

The bench does not measure noise, because ngspice devices are silent in a transient. A noise figure for the model will be an estimate from `.noise` at the operating point the latch passes through while it integrates (clk high, inputs balanced), with the input-referred density integrated over a bandwidth of about one over twice the integration time read from the transient.
