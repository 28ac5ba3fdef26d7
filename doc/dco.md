# Oscillator

The oscillator is a complementary cross-coupled pair on an off-chip tank. The PMOS pair sits on vdda and the NMOS pair on a tail node, which an 8-bit binary current DAC pulls down through a short power-down footer. The DAC units copy a simple mirror fed by the 40 uA bench current. A 5-bit coarse bank and a 1-bit fine bank of series MIM pairs with an NMOS switch between them set the frequency. The level above, `dco`, only connects the leaves.

## Leaves

| cell | main devices | why |
|---|---|---|
| pair | NMOS 80u/1u (20 fingers), PMOS 300u/1u (80 fingers) | gm/Id near 20 at 90 uA, which is an inversion coefficient of 1 to 2 at ss_cold. L = 1 um adds pair capacitance that the frequency plan counts. |
| pair, kick | NMOS 0.3u/6u from tank_n to vssa | a current step of a few uA when kick rises |
| taildac | footer 28u/0.13u, units 6.3u/0.7u, bit switches 1u to 64u at 0.13u | footer drop 13 mV at full code at ss_cold, units in weak inversion, about 2 mV across each bit switch by hand estimate |
| bias | diode 31.5u/0.7u (5 units), 22 um2 of gate | 1:5 into the DAC units |
| coarsedac | 2 x 1.5 pF MIM per unit, switch 22u/0.13u per unit, 1.25 Mohm rhigh per switch node | about 33 ohm per unit at ss_cold |
| finedac | 2 x 3.2 pF MIM, switch 24u/0.13u, 250 kohm rhigh, two 4u clamps, two 8u PMOS recharge devices | loss under 1 % of Rp in both states, a step that does not depend on the bs pattern |
| finepulse | 40 kohm rhigh and 100 fF MIM, NAND of 1u devices | a recharge pulse of 2.7 to 8.0 ns after every falling bs |

We keep PMOS fingers under 4 um. A single wide finger of the kit model shows a threshold about 0.2 V higher at ss_cold (Vsg 0.79 V against 0.56 V at 90 uA), and the ss_cold stack cannot afford it.

The tail DAC units share nbias on their gates, and each bit has a series switch in its drain, sized by hand for about 2 mV at the bit's full current (not simulated on its own; the compliance at ss_cold moved from 218 to 219 mV with the change). An earlier cut steered the unit gates between nbias and ground, which needed a complement line and two devices for every bit. With the static code lines driven by kit cells in the whole-loop run, those 24 extra transistors cost about a fifth of the run time, and the drain switch costs only a few mV of the 218 mV compliance at ss_cold. Each bit is one instance with its weight in fingers, so bits mismatch independently of each other.

The coarse switch nodes are biased through rhigh to the complement bit. An on unit has its nodes at 0 V and its gate at vdd. An off unit has its nodes at vdd and its gate at 0 V, so the coupled tank swing (about 0.4 V peak on each pin) neither turns it on nor forward-biases a junction. Note that the drain of an off switch then peaks at about vdd plus the pin swing (1.7 V at ff_hot) against a gate at 0 V, which is above the nominal rating of sg13_lv. The swing bench reads 1.70 V drain to gate on the switch and drain to source on its clamp at ff_hot, against the kit's 1.6 V and 1.5 V, so this is not met (signoff/pending).

The low coarse bits carry 0.1 to 1.4 % more MIM area. Every bit has the same two bias resistors, whose parasitic capacitance costs a small bit a larger share of its step. Without the correction the carry from code 15 to 16 was 0.776 pF against 0.733 pF for the LSB, and the worst step ratio at tt was 0.4998.

The coarse bank also has two small NMOS clamps per bit, gated by the bit, that pull the switch nodes of a unit that turns on to 0 V within about 30 ns. Through the 1.25 Mohm resistors alone the 16-unit bit takes about 30 us, and a unit whose nodes are still high is half on and lossy. That showed up in the first whole-loop runs as an amplitude that fell from 0.57 V to 0.29 V over 8 us after the codes were latched at pd release.

The fine bank is one unit of the same kind, 1.6 pF differential, with 250 kohm on each switch node (0.5 % of Rp when off). With bs high the switch and two 4 um clamps hold both nodes at 0 V. The clamps cost nothing there, because the switch nodes are a differential ground. With bs low the nodes sit at vdda through the resistors to bs_b, so the coupled pin swing neither turns the switch on nor opens a junction to the substrate.

The resistors alone would take about 0.8 us to lift the nodes after bs falls, longer than a reference period, and a half-off switch loads the tank hard in the meantime. Two 8 um PMOS devices therefore pull the nodes to vdda during a short pulse on charge_b after every falling bs. The pulse is made inside the dco by `finepulse` from bs and bs_b alone. An RC of 40 kohm and 100 fF delays bs, and a NAND of bs_b and the delayed bs holds charge_b low until the delayed bs has fallen. The pulse lasts 2.7 ns at ff_hot, 4.7 ns at tt and 8.0 ns at ss_cold. In a short transient of the fine DAC alone with its pins held at 0.78 V, which is not a project bench, the nodes passed 0.6 V within 0.8 to 2.6 ns of the falling bs.

The pulse must stay short because the MIMs, tied to vdda through the PMOS devices, stay in the tank while it lasts. An earlier cut held them there for 83 ns after every falling bs, so the tank followed d + 0.25 min(d, 1 - d) instead of the density d (finding V3 of the design review). The clamps matter for the same reason on the other edge. The switch conducts only once its nodes have fallen below vdd less a threshold, so with 1 um clamps the capacitor entered the tank late after every rising bs, and at ss_cold the step at density 0.25 came out 1.8 % smaller than at 0.75. With 4 um clamps the nodes fell below 0.6 V within 1 to 1.9 ns in the same transient.

Note that the off-state nodes ride at vdda plus the pin swing, so the recharge devices' drain junctions open slightly on the swing peaks (about 1.6 V at tt). This small loss is not in the small-signal loss figures below.

## Ports

| cell | ports |
|---|---|
| dco | tank_p tank_n ibias kick en en_b bs bs_b coarse0..4 coarse0_b..4_b tail0..7 vdda vssa |
| pair | tank_p tank_n tail kick vdda vssa |
| taildac | tail nbias code0..7 en vssa |
| bias | ibias nbias en en_b vssa |
| coarsedac | tank_p tank_n coarse0..4 coarse0_b..4_b vssa |
| finedac | tank_p tank_n bs bs_b charge_b vdda vssa |
| finepulse | bs bs_b charge_b vdda vssa |

Every control input is a full-swing logic level from a kit standard cell, and every complement must come from its own cell.

| signal | polarity |
|---|---|
| en, en_b | en high runs the DAC footer and the mirror. en low opens the ibias path and grounds nbias. |
| kick | low in power-down, rises once on a clk_cmp rising edge and stays high until power-down. A rising kick starts v(tank_p) - v(tank_n) like a sine from its rising zero crossing. |
| bs | high switches the fine capacitor in and lowers the frequency |
| charge_b | made inside the dco by finepulse, low for a few ns after every falling bs, recharges the fine-bank switch nodes |
| coarse k | high switches 2^k units in and lowers the frequency |
| tail k | high adds 2^k units of 2 uA (nominal) |
| ibias | 40 uA sourced into the pin |

## Benches

The startup bench builds the dco from its leaves with sense sources between the tank and the pair and between the tank and the banks. An `.ac` with a differential test current gives the admittance of each. The margin is the negative differential conductance of the pair over the coil conductance (from its series model at f0) plus the real part of the banks' admittance. f0 is where the imaginary part of the coil, the 60.5 pF of external and pad capacitance and both admittances crosses zero. The bench runs both states of bs and keeps the lower margin.

The steps bench measures the dco admittance at 24 MHz for every coarse code with bs low and high, turns the capacitance into a frequency with the coil model, and divides each coarse step by the smaller of the two fine steps beside it. A zero-crossing search over 21 to 28 MHz gave the same ratio to 1e-4 at tt, so the single-frequency form is kept because it is twice as fast. The frequencies are small-signal values at the balanced point. A running oscillator sits about 1 % lower (24.39 MHz in a transient against 24.66 MHz from the admittance, code 19, tt) because the pair capacitance grows with the swing.

The loading bench takes the banks at code 16 and prints their loss as a share of the coil Rp at f0, in the worse bs state. It also prints the fine bank's own share (fine_loss_pct), through a sense source of its own.

The finestep bench runs the dco free at coarse code 19 and tail code 108, with bs and bs_b from kit inverters and the static lines through 1 kohm. bs follows a 3 MHz pattern as the delta-sigma would clock it: 1000 repeated for density 0.25, 1110 for 0.75, and static 0 and 1. `benches/finestep.py` takes the mean frequency over three whole patterns from the tank phase, which it interpolates between rising zero crossings. The window starts 2.8 us after the kick and both of its ends sit in the middle of a reference cycle, where the frequency is steady. The step at density d is the frequency with bs static 0 less the toggling frequency, over d. Each toggling case is run twice, with the pattern a quarter tank period (10.4 ns) later in the second run, and the two are averaged. The switching kick depends on the tank phase at the bs edge, and a free-running tank walks through that phase only slowly. In a run at tt with the earlier 1 um clamps, the mean frequency of single patterns at density 0.25 drifted by 1.9 kHz over three patterns in one run, which alone would be 3 % of the step, and by 1.3 kHz the other way in the other. The bench prints both toggling steps, the static step and their mismatch (the difference over the smaller of the two toggling steps), which must stay within 2 %.

## Results

Schematic, `signoff sim signoff/teatouchlock.toml BENCH --corner C`, nominal unless a sample count is given. These runs were made with the first cut of the tail DAC (gate steering) and without the coarse clamps and the fine recharge devices. The startup bench at ss_cold with the drain-switched tail DAC gave a margin of 3.45 and 219 mV of compliance, and the steps bench at tt gave 0.4816; the CI run of `signoff run` gives the current figures.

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

The fine DAC with its local recharge pulse, from `signoff sim CONFIG BENCH --corner C` on working copies of the two configurations. The schematic runs use `signoff/teatouchlock.toml` with the finestep bench added (post script `python3 benches/finestep.py`) and finepulse listed as a cell. The extracted runs use a kind-analog configuration that holds the drawn fine DAC alone (capacitance only, finepulse and the other leaves as schematics). Every finestep and loading figure is one nominal run.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| finestep.step_static_khz, schematic | 243.8 | 263.0 | 226.3 | |
| finestep.step_025_khz, schematic | 242.5 | 261.9 | 224.3 | |
| finestep.step_075_khz, schematic | 243.6 | 263.1 | 225.2 | |
| finestep.step_mismatch_pct, schematic | 0.45 | 0.47 | 0.41 | at most 2 |
| finestep.step_static_khz, extracted | 242.6 | 261.9 | 225.1 | |
| finestep.step_mismatch_pct, extracted | 0.69 | 0.49 | 0.53 | at most 2 |
| finestep.pulse_ns, schematic | 4.65 | 8.00 | 2.73 | |
| loading.fine_loss_pct, worse state, schematic | 0.48 | 0.52 | 0.78 | |
| loading.rp_loss_pct, schematic | 2.50 | 2.93 | 2.77 | at most 5 (stretch) |
| steps.coarse_to_fine_max, 30 samples, schematic | 0.4799 to 0.4824 | not run | not run | at most 0.6 |
| steps.coarse_to_fine_max, 30 samples, extracted | 0.4820 to 0.4842 | 0.4834 to 0.4841 | 0.4813 to 0.4848 | at most 0.6 |
| startup.margin, 30 samples, schematic | not run | 3.38 to 3.56 | not run | at least 2 |

The loss while charge_b is low comes from a separate small-signal run of the fine DAC alone with its pins held at 0.78 V, which is not a project bench: 7.2 % of Rp at tt, 10.9 % at ss_cold and 4.5 % at ff_hot. One pulse in every reference period therefore adds at most 0.1 % (tt), 0.26 % (ss_cold) and 0.04 % (ff_hot) to the off-state figures above, so the fine DAC stays below 1 % of Rp averaged over a reference period in either state. The coil Rp of the loading bench is taken at f0, which lies between 24.3 and 25.0 MHz at code 16.

A bias of 125 kohm with no pulse was tried in one transient at tt (density 0.25, 1 um clamps, not a project bench). The oscillator kept its amplitude, but the switch nodes still swung below 0 V about 200 ns after each falling bs and stood at only 0.58 V on average after 300 ns. The static loss of 125 kohm would also be about twice the figure above, which is 0.78 % at ff_hot with 250 kohm, so that option was not pursued.

## Pair layout

The pair is drawn by `layout/pair.py`. Each PMOS device is eight units of ten 3.75 um fingers in four rows, and each NMOS device four units of five 4 um fingers in two rows, both as ABBA over BAAB, so the centroids of the two devices of each pair coincide. Metal2 straps on every unit carry source and drain, and two Metal3 lines a column run to the tank_p and tank_n bars in Metal2 between the two arrays. An n-well tap ring surrounds the PMOS array and substrate taps run on three sides of the NMOS array. The kick device sits beside the right substrate tap with its drain on Metal2 to the tank_n bar. The junction areas in spice/pair.spice are the totals of the drawn fingers.

![pair layout](layout_pair.png)

The cell is 65.0 by 41.4 um (2693 um2), with no DRC error and an LVS match of five devices and six ports. Magic extracts 299 fF of wiring, about 122 fF of it differential between the tank pins, and every finger as a device of its own (201 devices). The whole loop simulates the netlist with its parallel fingers merged back into five devices (`scripts/merge_fingers.py`), which keeps every extracted capacitor. Im(Ypair)/omega at f0 is 1.95 pF at tt, 1.86 pF at ss_cold and 2.02 pF at ff_hot on the extracted view, well inside the 4 pF budget. On the extracted view the startup bench gives margins of 3.88 (tt), 3.45 (ss_cold) and 4.09 (ff_hot) at nominal and 3.38 to 3.57 over 30 samples at ss_cold, within 0.01 of the schematic. No dummy fingers are drawn at the row ends.

## Fine DAC layout

The fine DAC is drawn by `layout/finedac.py` with the kit's PCells (`make layout` builds build/gds/finedac.gds). The two MIMs sit side by side and everything else lies in a strip below them, mirrored about the vertical axis of the switch. Only the switch itself is not mirrored, because its four fingers give three source and drain strips to sw_p and two to sw_n. Each top plate goes down a via stack beside the inner corner of its MIM to Metal2. The bottom plates carry the tank pins on Metal5, so their substrate parasitic (about 21 fF each) lands on the tank, where the capacitance is large anyway. The bias resistors are rhigh with one bend, two legs of 41.71 um and a bend of 1.18 um, which the LVS deck counts as the schematic's 84.6 um. bs reaches the switch and both clamps through one poly ring, bs_b crosses the centre on Metal2, charge_b and vdda on Metal3, and a ptap strip along the bottom carries vssa.

![fine DAC layout](layout_finedac.png)

The drawn cell is 6410 um2. It has no DRC errors in the kit's deck and matches its schematic in LVS (`signoff run` with `--only drc,lvs,pex` on the working configuration). The extracted netlist adds about 8 fF from each switch node to vssa and 2.7 fF between the two switch nodes.

## Open points

- The tail current at code 108, with the tail held at its balanced voltage, is 169 uA at ss_cold, 217 uA at tt and 268 uA at ff_hot (tail_lsb bench, 1.55, 1.985 and 2.45 uA a step). The units sit at a drain voltage of 0.2 to 0.6 V against about 0.3 V on the diode, and in weak inversion the drain-induced barrier lowering moves the current by that much even at L = 1.4 um.
- The free-running range is about 0.45 MHz above the plan at code 0 (27.05 against 26.6 MHz). About 2.2 pF of fixed on-chip capacitance is missing, so the fine step exceeds 330 kHz at code 0 at ss_cold and the coarse step exceeds 155 kHz near code 0 at tt and ss_cold. 24 MHz is inside the range at every corner.
- The pair is in triode at the peak swing at every corner and coarse code, 320 to 554 mV below saturation (swing bench), against the plan (signoff/pending). Power-down leakage is covered by the powerdown bench.
- The spread of the step ratio over 30 samples is about 1e-4. The samples load the kit's MIM mismatch library, but whether it varies cap_cmim has not been checked.
- The measurements in the three benches have no known-answer tests yet.
