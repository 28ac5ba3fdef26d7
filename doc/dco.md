# Oscillator

The oscillator is a complementary cross-coupled pair on an off-chip tank. The PMOS pair sits on vdda and the NMOS pair on a tail node, which an 8-bit binary current DAC pulls down through a short power-down footer. The DAC units copy a simple mirror fed by the 10 uA bench current. A 5-bit coarse bank and a 1-bit fine bank of series MIM pairs with an NMOS switch between them set the frequency. The level above, `dco`, only connects the leaves.

## Leaves

| cell | main devices | why |
|---|---|---|
| pair | NMOS 80u/1u (20 fingers), PMOS 300u/1u (80 fingers) | gm/Id near 20 at 90 uA, which is an inversion coefficient of 1 to 2 at ss_cold. L = 1 um adds pair capacitance that the frequency plan counts. |
| pair, kick | NMOS 0.3u/6u from tank_n to vssa | a current step of a few uA when kick rises |
| taildac | footer 28u/0.13u, units 6.3u/0.7u, bit switches 1u to 64u at 0.13u | footer drop 13 mV at full code at ss_cold, units in weak inversion, about 2 mV across each bit switch by hand estimate |
| bias | diode 31.5u/0.7u (5 units), 22 um2 of gate | 1:5 into the DAC units |
| coarsedac | 2 x 1.5 pF MIM per unit, switch 22u/0.13u per unit, 1.25 Mohm rhigh per switch node | about 33 ohm per unit at ss_cold |
| finedac | 2 x 3.2 pF MIM, switch 24u/0.13u, 250 kohm rhigh, two 1u clamps, two 8u PMOS recharge devices | loss under 1 % of Rp in both states |

We keep PMOS fingers under 4 um. A single wide finger of the kit model shows a threshold about 0.2 V higher at ss_cold (Vsg 0.79 V against 0.56 V at 90 uA), and the ss_cold stack cannot afford it.

The tail DAC units share nbias on their gates, and each bit has a series switch in its drain, sized by hand for about 2 mV at the bit's full current (not simulated on its own; the compliance at ss_cold moved from 218 to 219 mV with the change). An earlier cut steered the unit gates between nbias and ground, which needed a complement line and two devices for every bit. With the static code lines driven by kit cells in the whole-loop run, those 24 extra transistors cost about a fifth of the run time, and the drain switch costs only a few mV of the 218 mV compliance at ss_cold. Each bit is one instance with its weight in fingers, so bits mismatch independently of each other.

The coarse switch nodes are biased through rhigh to the complement bit. An on unit has its nodes at 0 V and its gate at vdd. An off unit has its nodes at vdd and its gate at 0 V, so the coupled tank swing (about 0.4 V peak on each pin) neither turns it on nor forward-biases a junction. Note that the drain of an off switch then peaks at about vdd plus the pin swing (1.7 V at ff_hot) against a gate at 0 V, which is above the nominal rating of sg13_lv. This has not been checked against the kit's reliability rules.

The low coarse bits carry 0.1 to 1.4 % more MIM area. Every bit has the same two bias resistors, whose parasitic capacitance costs a small bit a larger share of its step. Without the correction the carry from code 15 to 16 was 0.776 pF against 0.733 pF for the LSB, and the worst step ratio at tt was 0.4998.

The coarse bank also has two small NMOS clamps per bit, gated by the bit, that pull the switch nodes of a unit that turns on to 0 V within about 30 ns. Through the 1.25 Mohm resistors alone the 16-unit bit takes about 30 us, and a unit whose nodes are still high is half on and lossy. That showed up in the first whole-loop runs as an amplitude that fell from 0.57 V to 0.29 V over 8 us after the codes were latched at pd release.

The fine bank uses 250 kohm, which alone would take about 0.8 us to recharge its off-state nodes after bs falls, longer than a reference period. Two 8 um PMOS devices pull the nodes to vdda during an 83 ns pulse on charge_b that the logic issues after every falling bs. Two small NMOS clamps, gated by bs, pull the switch nodes to 0 V at once when bs rises. They cost nothing in the on state because the switch nodes are a differential ground then. Note that the off-state nodes ride at vdda plus the pin swing, so the recharge devices' drain junctions open slightly on the swing peaks (about 1.6 V at tt); this small loss is not yet quantified.

## Ports

| cell | ports |
|---|---|
| dco | tank_p tank_n ibias kick en en_b bs bs_b charge_b coarse0..4 coarse0_b..4_b tail0..7 vdda vssa |
| pair | tank_p tank_n tail kick vdda vssa |
| taildac | tail nbias code0..7 en vssa |
| bias | ibias nbias en en_b vssa |
| coarsedac | tank_p tank_n coarse0..4 coarse0_b..4_b vssa |
| finedac | tank_p tank_n bs bs_b charge_b vdda vssa |

Every control input is a full-swing logic level from a kit standard cell, and every complement must come from its own cell.

| signal | polarity |
|---|---|
| en, en_b | en high runs the DAC footer and the mirror. en low opens the ibias path and grounds nbias. |
| kick | low in power-down, rises once on a clk_cmp rising edge and stays high until power-down. A rising kick starts v(tank_p) - v(tank_n) like a sine from its rising zero crossing. |
| bs | high switches the fine capacitor in and lowers the frequency |
| charge_b | low for about 83 ns after every falling bs, recharges the fine-bank switch nodes |
| coarse k | high switches 2^k units in and lowers the frequency |
| tail k | high adds 2^k units of 2 uA (nominal) |
| ibias | 10 uA sourced into the pin |

## Benches

The startup bench builds the dco from its leaves with sense sources between the tank and the pair and between the tank and the banks. An `.ac` with a differential test current gives the admittance of each. The margin is the negative differential conductance of the pair over the coil conductance (from its series model at f0) plus the real part of the banks' admittance. f0 is where the imaginary part of the coil, the 60.5 pF of external and pad capacitance and both admittances crosses zero. The bench runs both states of bs and keeps the lower margin.

The steps bench measures the dco admittance at 24 MHz for every coarse code with bs low and high, turns the capacitance into a frequency with the coil model, and divides each coarse step by the smaller of the two fine steps beside it. A zero-crossing search over 21 to 28 MHz gave the same ratio to 1e-4 at tt, so the single-frequency form is kept because it is twice as fast. The frequencies are small-signal values at the balanced point. A running oscillator sits about 1 % lower (24.39 MHz in a transient against 24.66 MHz from the admittance, code 19, tt) because the pair capacitance grows with the swing.

The loading bench takes the banks at code 16 and prints their loss as a share of the coil Rp at f0, in the worse bs state.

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

## Open points

- The tail current at code 90 is 164 uA at ss_cold, 224 uA at tt and 296 uA at ff_hot. The units sit at a drain voltage of 0.2 to 0.6 V against about 0.25 V on the diode, and at L = 0.7 um in weak inversion the drain-induced barrier lowering moves the current by that much. Longer units and diode (2 um or more) would cut it at the cost of area.
- The free-running range is about 0.45 MHz above the plan at code 0 (27.05 against 26.6 MHz). About 2.2 pF of fixed on-chip capacitance is missing, so the fine step exceeds 330 kHz at code 0 at ss_cold and the coarse step exceeds 155 kHz near code 0 at tt and ss_cold. 24 MHz is inside the range at every corner.
- Out-of-triode operation of the pair at the peak swing was not simulated. Power-down leakage is covered by the powerdown bench.
- The spread of the step ratio over 30 samples is about 1e-4. The samples load the kit's MIM mismatch library, but whether it varies cap_cmim has not been checked.
- The measurements in the three benches have no known-answer tests yet.
