# Oscillator

The oscillator is a complementary cross-coupled pair on an off-chip tank. The PMOS pair sits on vdda and the NMOS pair on a tail node, which an 8-bit binary current DAC pulls down through a short power-down footer. The DAC units copy a simple mirror fed by the 40 uA bench current. A 5-bit coarse bank and a 1-bit fine bank of series MIM pairs with an NMOS switch between them set the frequency. The level above, `dco`, only connects the leaves.

## Leaves

| cell | main devices | why |
|---|---|---|
| pair | NMOS 80u/1u (20 fingers), PMOS 300u/1u (80 fingers) | gm/Id near 20 at 90 uA, which is an inversion coefficient of 1 to 2 at ss_cold. L = 1 um adds pair capacitance that the frequency plan counts. |
| pair, kick | NMOS 0.3u/6u from tank_n to vssa | a current step of a few uA when kick rises |
| taildac | footer 28u/0.13u, units 12.6u/1.4u, bit switches 1u to 64u at 0.13u, mirror diode of 24 units (302.4u/1.4u, 423 um2 of gate) | footer drop 13 mV at full code at ss_cold, units in weak inversion, the diode's flicker noise amplified 4.5 times into the tail at code 108 |
| taildac, power-down | input switch 8u/0.13u, nbias pull-down 0.3u/8u, footer gate held by a 2u PMOS and let down through 2 Mohm and 1 pF | the tail current and the swing fade over a few microseconds after en falls |
| coarsedac | 2 x 1.5 pF MIM per unit, switch 22u/0.13u per unit, 1.25 Mohm rhigh per switch node to a bias line per bit | about 33 ohm per unit at ss_cold, off nodes at voff |
| coarsedac, off level | 2 x 5.5 Mohm rhigh with an NMOS and a PMOS diode around voff, 2 pF MIM | about 0.13 uA at ff_hot, voff at 0.585 V (ss_cold) to 0.79 V (ss, 1.32 V, -20 C) |
| coarsedac, settle path | per unit a 0.5u/2.6u PMOS limiter, a bit switch, NMOS and PMOS followers per node | about 5 uA a unit from vdda, only while settle is high |
| finedac | 2 x 3.2 pF MIM, switch 24u/0.13u, two 4u clamps, 250 kohm rhigh to a bias line at voff or 0 V, two 8u NMOS recharge followers, an RC delay of 100 kohm and 2 x 190 fF with a NAND | loss about 1.5 % of Rp while toggling, a step that does not depend on the bs pattern |
| finedac, settle path | a 0.3u/1.2u PMOS from settle and a 2u/0.5u PMOS follower on voff make a rail, two 1u/0.5u NMOS followers from vdda lift the nodes from it, a 0.5u/8u NMOS grounds the rail after settle | the off nodes near voff before the kick, 1.5 to 4.5 uA from the settle line while it is high |

We keep PMOS fingers under 4 um. A single wide finger of the kit model shows a threshold about 0.2 V higher at ss_cold (Vsg 0.79 V against 0.56 V at 90 uA), and the ss_cold stack cannot afford it.

The tail DAC units share nbias on their gates, and each bit has a series switch in its drain, sized by hand for about 2 mV at the bit's full current (not simulated on its own). Each bit is one instance with its weight in fingers, so bits mismatch independently of each other. The mirror's diode sits in the same leaf, because its matching to the units needs it inside the unit array once the DAC is drawn. The footer's gate is pulled to vdda by a PMOS while en_b is low and falls through 2 Mohm and a 1 pF MIM when en falls, and a weak device grounds nbias. A tail cut at once left the tank ringing on the PMOS pair, whose peaks above vdda returned charge to the supply (design notes).

### Off level

An off switch node of either bank sits at voff, about 0.55 x vdda, and rides the pin swing of up to 0.47 V a pin on top of it. The swing then stays inside the device budget, never opens a junction, and never turns the switch on. voff comes from an always-on string inside the coarse DAC, two 5.5 Mohm rhigh resistors with an NMOS and a PMOS diode between them, and a 2 pF MIM. It draws about 0.13 uA at ff_hot and is held through power-down and reset. Nothing draws DC current from it: each bit's 1.25 Mohm bias resistors return to a line that a small inverter supplied from voff holds at voff while the bit is off and at 0 V while it is on.

A unit that turns on is pulled to 0 V by two small clamps gated by its bit, within about 30 ns. A unit that turns off only does so at a wake, one cycle after en, while the tail runs (see the loop logic's wake-up). For the two cycles of settle that follow, each off unit gets about 5 uA from vdda through a long PMOS limiter and a bit switch, and an NMOS follower per node lifts the node to voff. Its gate sits one replica gate voltage above voff, taken from the string's NMOS diode, so the node stops at the level. A PMOS follower per node at the same density holds the units that stay off, and the bias lines float for those 667 ns. In a wake from all units on to code 0 every node ended within 6.3 mV of voff at the end of settle at tt, ss_cold, ff_hot and at ss, 1.32 V, -20 C, with the pins' common mode lifted by 39 to 90 mV at the CI corners (scratch deck on the schematic, not a project bench).

The fine DAC moves its nodes between 0 V and voff after every bs edge. With bs high the switch and two 4 um clamps hold both nodes at 0 V. After a falling bs an RC of 100 kohm and 380 fF and a NAND make a pulse of 57 ns (ff_hot) to 144 ns (ss_cold), during which two 8 um NMOS followers from vdda hold the nodes' lowest point at about 0.2 V. A node released at a random tank phase then lands near the clamp level plus the swing, close to voff, and its 250 kohm bias to a line at voff does the rest. A short clamp to voff itself would leave a node at voff plus twice the swing when released at a peak (about 1.67 V at ff_hot). The recharge's last part and the line come from voff, so a toggling bs pulls voff down to about 0.52 V at tt (signoff/pending).

When the tail starts at a wake the tank's common mode falls (from 1.19 to 0.78 V at tt) and the fine DAC's off nodes follow it down through the MIMs, to about 0.29 V. During settle a rail one PMOS gate voltage above voff and two NMOS followers from vdda lift them back, so voff only drives gates. bs is low throughout settle in every wake. In the sequence bench this took the first-decision error at ss_cold from 50.9 to 15.4 kHz. What is left is the tank's own start-up, whose frequency still falls by 70 to 100 kHz/us when the first decision comes five cycles after the kick (design notes).

The low coarse bits carry 0.1 to 1.4 % more MIM area. Every bit has the same two bias resistors, whose parasitic capacitance costs a small bit a larger share of its step. Without the correction the carry from code 15 to 16 was 0.776 pF against 0.733 pF for the LSB, and the worst step ratio at tt was 0.4998.

## Ports

| cell | ports |
|---|---|
| dco | tank_p tank_n ibias kick en en_b settle bs bs_b coarse0..4 coarse0_b..4_b tail0..7 vdda vssa |
| pair | tank_p tank_n tail kick vdda vssa |
| taildac | tail ibias code0..7 en en_b vdda vssa |
| coarsedac | tank_p tank_n coarse0..4 coarse0_b..4_b settle voff vdda vssa |
| finedac | tank_p tank_n bs bs_b settle voff vdda vssa |

Every control input is a full-swing logic level from a kit standard cell, and every complement must come from its own cell.

| signal | polarity |
|---|---|
| en, en_b | en high runs the DAC footer and the mirror. en low opens the ibias path, and the footer and nbias fall over a few microseconds. |
| kick | low in power-down, rises once on a clk_cmp rising edge and stays high until power-down. A rising kick starts v(tank_p) - v(tank_n) like a sine from its rising zero crossing. |
| settle | high for the two reference cycles after the bank takes a new code at a wake, brings the units that turned off to voff |
| bs | high switches the fine capacitor in and lowers the frequency |
| coarse k | high switches 2^k units in and lowers the frequency; changes only while en is high, or to 1 at a reset |
| tail k | high adds 2^k units of 2 uA (nominal) |
| ibias | 40 uA sourced into the pin |
| voff | internal to the dco, from the coarse DAC to the fine DAC |

## Benches

The startup bench builds the dco from its leaves with sense sources between the tank and the pair and between the tank and the banks. An `.ac` with a differential test current gives the admittance of each. The margin is the negative differential conductance of the pair over the coil conductance (from its series model at f0) plus the real part of the banks' admittance. f0 is where the imaginary part of the coil, the 60.5 pF of external and pad capacitance and both admittances crosses zero. The bench runs both states of bs and keeps the lower margin.

The steps bench measures the dco admittance at 24 MHz for every coarse code with bs low and high, turns the capacitance into a frequency with the coil model, and divides each coarse step by the smaller of the two fine steps beside it. A zero-crossing search over 21 to 28 MHz gave the same ratio to 1e-4 at tt, so the single-frequency form is kept because it is twice as fast. The frequencies are small-signal values at the balanced point. A running oscillator sits about 1 % lower (24.39 MHz in a transient against 24.66 MHz from the admittance, code 19, tt) because the pair capacitance grows with the swing.

The loading bench takes the banks at code 16 and prints their loss as a share of the coil Rp at f0, in the worse bs state. It also prints the fine bank's own share (fine_loss_pct), through a sense source of its own.

The finestep bench runs the dco free at coarse code 19 and tail code 108, with bs and bs_b from kit inverters and the static lines through 1 kohm. bs follows a 3 MHz pattern as the delta-sigma would clock it: 1000 repeated for density 0.25, 1110 for 0.75, and static 0 and 1. `benches/finestep.py` takes the mean frequency over three whole patterns from the tank phase, which it interpolates between rising zero crossings. The window starts 2.8 us after the kick and both of its ends sit in the middle of a reference cycle, where the frequency is steady. The step at density d is the frequency with bs static 0 less the toggling frequency, over d. Each toggling case is run twice, with the pattern a quarter tank period (10.4 ns) later in the second run, and the two are averaged. The switching kick depends on the tank phase at the bs edge, and a free-running tank walks through that phase only slowly. In a run at tt with the earlier 1 um clamps, the mean frequency of single patterns at density 0.25 drifted by 1.9 kHz over three patterns in one run, which alone would be 3 % of the step, and by 1.3 kHz the other way in the other. The bench prints both toggling steps, the static step and their mismatch (the difference over the smaller of the two toggling steps), which must stay within 2 %.

## Results

Schematic, `signoff sim signoff/teatouchlock.toml BENCH --corner C`, nominal unless a sample count is given. These runs were made with the first cut of the tail DAC (gate steering), without the coarse clamps and the fine recharge devices, and before the off level; they are kept as a record of the first cut. The startup bench at ss_cold with the drain-switched tail DAC gave a margin of 3.45 and 219 mV of compliance, and the steps bench at tt gave 0.4816; the CI run of `signoff run` gives the current figures.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| startup.margin | 3.90 | 3.47, 30 samples 3.38 to 3.63 | 4.24 | at least 2 at ss_cold |
| startup.tail_compliance_mv | 419 | 218, 30 samples 212 to 222 | 631 | |
| startup.tail_ua | 224 | 164, 30 samples 158 to 175 | 296 | |
| startup.tank_cm_v | 0.78 | 0.61 | 0.96 | |
| steps.coarse_to_fine_max | 0.481, 30 samples 0.4807 to 0.4813 | 0.483, 30 samples 0.4825 to 0.4829 | 0.479, 30 samples 0.4791 to 0.4817 | at most 0.6 |
| steps.f_code0_mhz | 27.05 | 27.07 | 27.03 | |
| steps.f_code31_mhz | 23.14 | 22.85 | 23.45 | |
| steps.fine_step_khz (smallest) | 211 | 223 | 198 | |
| steps.coarse_step_max_khz | 158 | 175 | 142 | |
| loading.rp_loss_pct | 2.52 | 2.96 | 2.79 | at most 5 (stretch) |

A transient of the dco at tt with the tank, code 19 and tail code 90 (kick at 200 ns, 4 us, maximum step 0.2 ns) reached a steady differential amplitude of 0.74 V peak within 2 us, with the tank common mode at 0.84 V and 242 uA from vdda (290 uW, plus 12 uW of ibias). The first rising zero crossing came 40 ps after the kick edge. It took 23 s of wall time per simulated microsecond with 30 kit cells driving the static bits, and 8 s per microsecond with the bits fed from sources.

### Fine DAC

The fine DAC's figures with the recharge pulse inside and the off level, schematic and extracted, from `signoff sim signoff/teatouchlock.toml BENCH --corner C` on a working copy during its redesign (nominal unless noted). The datasheet gives the figures of the final CI run.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| finestep.step_mismatch_pct, schematic | 0.37 | 0.16 (own deck) | 0.43 (own deck) | at most 2 |
| finestep.step_mismatch_pct, extracted | 0.47 | not run | not run | at most 2 |
| finestep.pulse_ns, extracted | 86.0 | not run | not run | |
| fineloss, schematic | 1.54 % | not run | 1.43 % | 1 % planned |
| steps.coarse_to_fine_max, 30 samples, schematic | 0.4804 to 0.4822 | not run | not run | at most 0.6 |

The toggling loss is over the 1 % that the plan gave the fine DAC. Holding each node's lowest point at 0.2 V leaves about half C times the swing squared on each MIM at every falling bs, 0.49 pJ more than the old recharge to vdda (signoff/pending).

## Pair layout

The pair is drawn by `layout/pair.py`. Each PMOS device is eight units of ten 3.75 um fingers in four rows, and each NMOS device four units of five 4 um fingers in two rows, both as ABBA over BAAB, so the centroids of the two devices of each pair coincide. Metal2 straps on every unit carry source and drain, and two Metal3 lines a column run to the tank_p and tank_n bars in Metal2 between the two arrays. An n-well tap ring surrounds the PMOS array and substrate taps run on three sides of the NMOS array. The kick device sits beside the right substrate tap with its drain on Metal2 to the tank_n bar. The junction areas in spice/pair.spice are the totals of the drawn fingers.

![pair layout](layout_pair.png)

The cell is 65.0 by 41.4 um (2693 um2), with no DRC error and an LVS match of five devices and six ports. Magic extracts 299 fF of wiring, about 122 fF of it differential between the tank pins, and every finger as a device of its own (201 devices). The whole loop simulates the netlist with its parallel fingers merged back into five devices (`scripts/merge_fingers.py`), which keeps every extracted capacitor. Im(Ypair)/omega at f0 is 1.95 pF at tt, 1.86 pF at ss_cold and 2.02 pF at ff_hot on the extracted view, well inside the 4 pF budget. On the extracted view the startup bench gives margins of 3.88 (tt), 3.45 (ss_cold) and 4.09 (ff_hot) at nominal and 3.38 to 3.57 over 30 samples at ss_cold, within 0.01 of the schematic. No dummy fingers are drawn at the row ends.

## Fine DAC layout

The fine DAC is drawn by `layout/finedac.py` with the kit's PCells (`make layout` builds build/gds/finedac.gds). The two MIMs sit side by side with the switch, clamps, recharge followers and bias resistors below them, mirrored about the switch's axis. The delay resistor and capacitor are drawn as two mirrored halves, and the pulse logic shared by both sides sits in one row below the substrate tap. Each top plate goes down a via stack to Metal2, and the bottom plates carry the tank pins on Metal5, so their substrate parasitic lands on the tank, where the capacitance is large anyway. sw_p, sw_n, charge_b, gate, late, line and every port are labelled, so benches can probe them on the extracted view.

![fine DAC layout](layout_finedac.png)

The settle path sits in a row of its own below the delay resistor, reached by Metal3 drops. The drawn cell is 105.5 by 84.1 um (8870 um2). It has no DRC errors in the kit's deck and matches its schematic in LVS (27 devices, 8 ports). The extracted netlist holds 146.6 fF of wiring, 8.8 fF from sw_p and 8.4 fF from sw_n to vssa and 2.7 fF between the two switch nodes.

## Open points

- The tail current at code 108, with the tail held at its balanced voltage, is 169 uA at ss_cold, 217 uA at tt and 268 uA at ff_hot (tail_lsb bench, 1.55, 1.985 and 2.45 uA a step). The units sit at a drain voltage of 0.2 to 0.6 V against about 0.3 V on the diode, and in weak inversion the drain-induced barrier lowering moves the current by that much even at L = 1.4 um. A plain, uncascoded tail and a simple mirror leave no cure, so the spread stands in signoff/pending and tail code 108 is chosen with it.
- The free-running range is about 0.45 MHz above the plan at code 0 (27.05 against 26.6 MHz). About 2.2 pF of fixed on-chip capacitance is missing, so the fine step exceeds 330 kHz at code 0 and the coarse step exceeds 155 kHz near code 0 at tt and ss_cold. 24 MHz is inside the range at every corner.
- The pair is in triode at the peak swing at every corner and coarse code, as a complementary pair at this amplitude must be. Its devices are held to the device budget instead (swing and sequence benches).
- The fine DAC's toggling loss and the droop of voff under a toggling bs stand in signoff/pending.
- The spread of the step ratio over 30 samples is about 1e-4. The samples load the kit's MIM mismatch library, but whether it varies cap_cmim has not been checked.
