Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked
concrete cases by hand. A second reading of the plan and the specification added cases S1 to S3.
After the first landing, the loop section of the plan was revised and reviewed again (V1 to V8).
W1 to W5 were found later by simulation, in the model bench, the logic benches and the model's step
response. The changes made for them were reviewed in the same way, by a reviewer who had no part in
them and got the specification, the plan and the changes, and that review gave X1 to X6. Y1 to Y8
were found afterwards by new benches (swing, tail_lsb, fineloss), the loop bench, the known-answer tests of the
decks and by reading the model bench; they were not given to an outside reviewer. Z1 to Z10 came from
a review of the built macro and of the plan to make it placeable, by reviewers who had no part in
either.
Every finding is kept below with the test or run that covers it. "Exists" says whether that test is
built and run in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R1
     - The tank common mode is vdda less the PMOS source-gate voltage, about 0.55 V at ss_cold and
       1.0 V at ff_hot. A PMOS-input comparator benched at 0.5 to 0.7 V passes and then fails at ff_hot.
     - high
     - NMOS input pair of L 0.3 to 0.5 um, benched at both ends of the real range.
     - comparator bench at 0.5 and 1.05 V common mode, every corner and sample
     - yes
   * - R2
     - A pair sized for gm/Id of 15 at L = 10 um adds 20 to 30 pF, so 24 MHz is out of reach at every code.
     - high
     - At most 4 pF for the pair with its wiring, and a frequency plan that counts it.
     - steps bench prints the free-running frequency at codes 0 and 31; the loop run's trim at every corner
     - yes
   * - R3
     - With thresholds at ss and -20 C the stack needs about 1.06 V of 1.08 V, so the tail DAC falls
       into triode.
     - high
     - Tail units in weak inversion, pair at an inversion coefficient of 1 to 2, footer at most 15 mV.
     - startup bench prints the tail compliance at ss_cold; lock row at ss_cold
     - yes
   * - R4
     - Start-up margin near 2.0 instead of 2.5 once MIM at wcs, switch loss, fine-DAC bias and mirror
       mismatch are counted.
     - high
     - Rp,diff budgeted at 1.9 kohm, tail code 90, coarse switch Q of 200, weak fine-DAC bias.
     - startup bench at ss_cold, code 31, 30 samples, bs in its worse state; loading bench at mid code
     - yes
   * - R5
     - The power-down row could neither pass nor be measured (clamped tail, a 10 uA ideal reference,
       uncut DAC units, a free-running delta-sigma toggling bs).
     - high
     - Series footer as the only cut, kit PMOS reference from vdda, ibias path opened, clk_dlf gated,
       bs forced to 0.
     - powerdown bench at ff_hot from a transient with the logic in the deck, printing the bs edges
     - yes
   * - R6
     - The wake steps the tank common mode by about -0.5 V, which couples into the coarse switch nodes.
     - medium
     - None in the plan. The lock row starts every corner from a real power-down operating point.
     - loop bench, cold wake after reset
     - yes
   * - R7
     - Acquisition from a bad start phase takes about 35 us, and one transistor run sees one phase.
     - high
     - A search for either crossing, a sigma-delta estimate and saturating words (doc/logic.md).
     - lock_time at every corner; the loop bench runs the model's lock grid (start phase over a whole
       cycle) at the fine step of its own trim runs at every corner
     - yes
   * - R8
     - A -0.4 % inductance step is a large-signal event at tracking gains and takes about 0.9 ms to settle.
     - high
     - CI runs are cold wakes with the inductance already stepped. A long run of equal decisions
       re-enters acquisition. The long step response is a make target.
     - function_typical, function_locked and model_agreement from the cold wakes; the logic bench's
       re-acquisition and slip cases; `make step`, the model's response to a touch (see W1)
     - yes
   * - R9
     - Centred trims and the step push the density to 1, and a wrapping PI sum drives the loop away.
     - high
     - Trim to the density nearest 0.4, ratio below 0.5, saturating words, one maximum time step of
       0.2 ns in trim and loop, and a bench that fails if a density leaves 0.1 to 0.9.
     - loop bench range check; saturation cases of every word in the logic bench
     - yes
   * - R10
     - State held through power-down is trusted without a check.
     - medium
     - Every wake starts the integrator from mid-scale (see S2), and the pins are latched at pd release.
     - logic bench cases for pd during the search and the estimate and pins changed while running
     - yes
   * - R11
     - The dither criterion fails by 6 to 15 times at kp of 11 or 12 with the plan's noise.
     - high
     - Only random time error counts. Tracking kp of one word LSB, and a differenced LFSR dither on
       the delta-sigma word that meets the criterion with a margin of 2 by itself.
     - dither_criterion from the model bench at every corner (margin 2.0 at tt, measured since Y7)
     - yes
   * - R12
     - Decision quantisation is 8 to 16 Hz in 3 kHz, not under 5 Hz.
     - low
     - Budget corrected, root sum square near 36 Hz.
     - resolution from the model bench at every corner, printing each contribution (see W3 and W4)
     - yes
   * - R13
     - The CI time budget left out build, trim and the model's block simulations.
     - medium
     - Cold wakes of about 52 us, a short trim search, long runs as make targets.
     - wall time of each bench printed by CI and kept in the README
     - yes
   * - S1
     - At tracking gains the integrator can still be moving slowly when the gears end, so the mean of
       the last 64 cycles is not the settled value and the lock row passes early.
     - high
     - Fixed with V1: the row is judged against the settled value of a 1 ms wake in the model, and
       the loop bench against its own window less the gap that the model proves.
     - the loop bench's model run at its corner's fine step (exists); a 1 ms transistor run as a make
       target (not built)
     - partly
   * - S2
     - A wake that reuses an integrator held near full scale after an interrupted acquisition can slip
       cycles and miss 30 us.
     - high
     - Fixed. Every wake starts the integrator from mid-scale and the held value is never reused.
     - loop bench wakes from reset; logic bench cases of a wake after pd in the search and in the
       estimate
     - yes
   * - S3
     - The user cannot measure the free-running frequency, so a scan upwards from code 0 can accept a
       lock at 27 MHz, nine times the reference.
     - high
     - The user trim is to scan down from code 31, take only the first group of codes that
       lock, and pick the density nearest 0.4 (integration notes of the README).
     - tests/test_loop_model.py: the rule on the model with 27 MHz inside the coarse range ends at
       24 MHz, and the same rule scanning upwards ends at 27 MHz
     - yes
   * - V1
     - The lock row passes on a parked integrator. In the tracking gear the first cut's integrator
       moved 1/64 LSB a cycle, parked up to 3,020 LSB from its settled value.
     - high
     - The row counts LSB of the control word against its settled value. New filter: search for
       either crossing, sigma-delta estimate under a triangular window, bang-bang tracking, 7-bit word.
     - the model's lock grid at 200, 240 and 330 kHz against the 1 ms settled value (worst 28.75 us);
       the loop bench's model run at its own fine step, and its lock measure on every cycle's word
     - yes
   * - V2
     - Tracking kp of 12 breaks the dither criterion about 25 times over, and the loop falls into
       deterministic limit cycles.
     - high
     - The tracking proportional step is one word LSB. A differenced LFSR dither on the delta-sigma word
       makes the sampled phase random by 1/16 of a fine step, twice the bound at every fine step.
     - dither_criterion from the model bench with the comparator's .noise estimate
     - yes
   * - V3
     - The fine DAC's 83 ns recharge pulse keeps the MIMs in the tank for a quarter period after every
       falling bs, so the step depends on the pattern.
     - high
     - The pulse is made in the macro from bs and lasts a few ns (finepulse leaf), and the logic gives
       no charge line.
     - the finestep bench's toggling transients at densities 0.25 and 0.75, within 2 %
       (fine_step_agreement), and the fine step the model uses
     - yes
   * - V4
     - The lock test stacks the window error on the 2 LSB, and an 8-cycle mean hides a word hunting
       8 LSB either side.
     - high
     - Every cycle's word within 2 LSB less the window gap that the model proves at the corner's fine
       step, counted only while the filter tracks.
     - measure known-answer tests (a hunting word, a word 2.8 LSB off, a word that never settles)
     - yes
   * - V5
     - At densities 1/4, 1/2 and 3/4 the sampled phases fall on a 0.02-cycle lattice, and a decision
       does not change until about 350 Hz of error.
     - medium
     - A 7-bit word (1.9 kHz at 240 kHz), and those densities at mid-lattice start phases in the grid.
     - the model's lock grid
     - yes
   * - V6
     - The drawn core had no locked limits.
     - high
     - signoff/core.toml includes the locked core limits.
     - signoff run signoff/core.toml in CI
     - yes
   * - V7
     - The 15-minute loop budget had no means behind it.
     - medium
     - The static code lines are fed through the driver's output resistance, the drawn pair's 201
       fingers are merged into five devices for the whole loop, and a 2 us slice was measured.
     - the loop bench's printed wall time in CI
     - yes
   * - V8
     - The trapezoidal error was quoted as 1 kHz; it is 1.8 kHz at 0.2 ns and 24 MHz.
     - low
     - Corrected. It is the same in trim and wake, so the density is unaffected.
     - model_agreement from the loop bench's own trim runs (0.98 % at tt)
     - yes
   * - W1
     - A touch (-0.4 % inductance, 0.2 of the fine step) makes the locked loop slip cycles until the
       next wake. The decisions come in runs of about 30 of alternating sign and never reach the run
       limit of 100.
     - high
     - None in the logic yet (see X1 to X3). Every wake acquires from reset, so the next reading is
       right, and the datasheet asks for wakes of one reading.
     - `make step` (README), and an expected-failure test in tests/test_loop_model.py; listed in
       signoff/pending
     - yes
   * - W2
     - With pd high before rst_n falls, en and kick stay unknown in Icarus until the first clk_cmp
       edge, which the divider withholds in reset.
     - medium
     - en and kick are gated by sleep_n.
     - logic_reset (reset test in every order of rst_n and pd), logic_bench
     - yes
   * - W3
     - The tail current's flicker noise through the pushing (-1.2 kHz/uA) gave 47.7 Hz rms in 3 kHz at
       density 0.4, over the 41 Hz of the resolution row.
     - high
     - Tail DAC units and bias diode at 1.4 um instead of 0.7 um: 33.3 Hz at 0.4. Then the diode at
       24 units and 40 uA, which cuts its share of the tail noise (22.1 Hz at 0.4, tt).
     - resolution from the model bench, with the dco_noise deck's tail noise and pushing
     - yes
   * - W4
     - Near simple fractions of the fine step (densities 0.25 and 0.5) the sampled phases sit on a
       0.02-cycle lattice, the loop's phase wanders within it once the DCO wanders, and the tracking
       error adds about 40 Hz in 3 kHz, about 50 Hz rms in all.
     - high
     - A larger dither did not help, and the excess stays. The fourth attempt cut the DCO's own noise
       instead (bias diode of 24 units at 40 uA, see doc/design_notes.md): 34.9 Hz at tt, 35.9 Hz at
       ss_cold and 32.6 Hz at ff_hot in the model bench (signoff sim, one corner each).
     - resolution from the model bench, worst of its twelve densities
     - yes
   * - W5
     - Densities 0.0003 beside simple fractions: the pattern's slow slip returns through the
       detector as an in-band tone, 72 to 78 Hz rms.
     - high
     - Tracking steps down to slow gains and a whole-step dither.
     - model bench resolution, twelve densities
     - yes
   * - X1
     - The slip rule tried for W1 (two runs of 16 in a row send the filter back to the search) fell
       back again and again in lock within one word LSB of density 1/2, up to 38 times in 4 ms
       without noise, where the pattern beats slowly.
     - high
     - The rule was withdrawn.
     - a model run at density 0.4922 in the model bench's resolution runs (the re-acquisitions are
       printed)
     - yes
   * - X2
     - The same rule was defeated by the short runs at every crossing: 12 to 19 of about 50 steps of
       10 to 90 kHz took more than 150 us to re-acquire.
     - high
     - Withdrawn with X1.
     - none while no rule is in the logic
     - no
   * - X3
     - Steps above about 94 kHz give runs shorter than 16 at any fine step and slip unnoticed.
     - high
     - Withdrawn with X1. A detector that does not depend on run length is needed.
     - none while no rule is in the logic
     - no
   * - X4
     - One seed at three densities did not bound the resolution row.
     - medium
     - The model bench takes the worst of five densities, one of them a word LSB from 1/2, and prints
       the re-acquisitions in its runs.
     - resolution from the model bench
     - yes
   * - X5
     - The excess near simple fractions was put down to the sinc2. It is the loop's tracking error
       (W4), and the figure printed as the tail flicker's share holds about 24 Hz of it.
     - medium
     - Corrected in doc/design_notes.md and signoff/pending.
     - resolution from the model bench
     - yes
   * - X6
     - At tt, tail code 90 gives 216.6 uA at dc (221.8 uA oscillating), a step of about 2.4 uA against
       the specified 2 uA.
     - low
     - The bias diode is sized for the units' higher drain voltage (1.2 units per 2 uA of input) and
       the tail code is 108. The step is 1.985 uA at tt, 1.55 uA at ss_cold and 2.45 uA at ff_hot,
       because the uncascoded units follow the tail voltage (212 to 640 mV).
     - tail_lsb bench (signoff sim, not in CI because the specification gives no tolerance)
     - no
   * - Y1
     - An off coarse switch sees 1.70 V drain to gate and its clamp 1.70 V drain to source at ff_hot,
       and a fine-DAC clamp 1.56 V, over the kit's 1.6 V and 1.5 V for sg13_lv devices.
     - high
     - None yet. A mid-supply bias of the off units, gated in power-down, brought the coarse figures
       to 1.04 V in a trial copy; the drawn fine DAC needs stacked clamps.
     - swing bench (signoff sim), listed in signoff/pending
     - no
   * - Y2
     - The pair is in triode at the peak swing at every corner and code (-320 to -554 mV of margin),
       against the plan.
     - medium
     - None. Out of triode needs a swing of about 0.15 V, which the noise budget cannot afford.
     - swing bench (signoff sim), listed in signoff/pending
     - no
   * - Y3
     - The start-up deck's operating point could fall back to a transient solution and print wrong
       currents with no error (seen once on the extracted pair, not reproduced since).
     - medium
     - The fallback is switched off and a failed operating point voids the run.
     - startup_margin at every corner and sample, and a deck test with a pair that has no dc solution
     - yes
   * - Y4
     - The fine DAC's loss while its recharge pulse lasts came from a small-signal deck and left out
       the drain junctions.
     - low
     - Measured on transients: toggling at 1010 costs 0.83 to 0.93 % of Rp averaged, within the
       loading budget.
     - fineloss bench (signoff sim) and tests/test_fineloss.py
     - no
   * - Y5
     - The power deck printed a figure with the tank not oscillating.
     - medium
     - The deck voids the run below 0.1 V of swing.
     - tests/test_decks.py, a still tank
     - yes
   * - Y6
     - The power-down deck printed bs edges and clk_cmp but judged neither, so a macro still clocking
       in power-down passed on its current.
     - medium
     - The deck voids the run on any bs edge or clk_cmp above half the supply.
     - tests/test_decks.py, clocks left running
     - yes
   * - Y7
     - dither_criterion was 2.0 by construction, because the dither's time error came from its width.
     - medium
     - The model bench takes every term from its one-second run at density 0.4, the dither from the
       run's own dither words.
     - dither_criterion from the model bench, tests/test_noise_model.py
     - yes
   * - Y8
     - At a fine step of 213.0 kHz with 5 ps of random time error, one case of the model's lock grid
       (density 0.1, start phase 0.47) reaches the run limit, goes back to the search and locks at
       95.4 us.
     - medium
     - None yet. No other fine step from 195 to 334 kHz in 1 kHz steps shows it.
     - the loop bench's window proof at its corner (model_lock_time_us), listed in signoff/pending
     - yes
   * - Z1
     - A reset in power-down cleared the latched coarse code while the tank floated. The units that
       turned off pumped the tank to 1.74 V at ff_hot with 1.4 uA flowing back into vdda, and the
       power-down bench, which holds pd from t = 0 at the reset codes, never saw it.
     - high
     - The bank is a register of its own that turns every unit on at a reset and takes a new code
       only while en is high. The off level is held by an always-on source.
     - sequence bench, reset in power-down then a wake at code 0, rows sequence_device_margin,
       sequence_forward_junction and sequence_vdda_current at every corner
     - yes
   * - Z2
     - A coarse unit that turns off at a wake recharged through 1.25 Mohm and stayed half on for
       microseconds: 39 kHz of error at the first decision at tt, and every trim step that scans down
       from code 31 wakes this way.
     - high
     - A settle path brings every off unit to voff within the two cycles of settle, before the kick.
     - sequence bench, wake at code 23 after a reset (bit 3 turning off), row first_decision_error
       at every corner
     - yes
   * - Z3
     - The power row was read at kp 12 and ki 0 during the search, not with the tracking pins after
       ready.
     - medium
     - The power bench runs kp = ki = 9 and averages vdda from the first clk_cmp edge after ready to
       the last one, over whole reference periods.
     - analog_power at tt, tests/test_decks.py (ready time, a late ready, too few periods)
     - yes
   * - Z4
     - The tail step spreads from 1.55 to 2.45 uA over the corners, because the uncascoded units
       follow the tail node.
     - medium
     - None in the circuit, which the specification asks to be a plain tail with a simple mirror;
       an open item with its figures.
     - tail_lsb bench at every corner (signoff sim), tail-lsb-spread in signoff/pending
     - yes
   * - Z5
     - The plan asked the pair to leave triode at its peak, which a complementary pair at this
       amplitude cannot.
     - low
     - The requirement is withdrawn; the pair's devices are held to the device budget.
     - device_voltage_margin (swing bench) and the sequence bench
     - yes
   * - Z6
     - An off level that moves while the tank floats, or rst_n falling with the loop running at
       code 31, lifts the floating pins by about 0.9 times the level.
     - high
     - The level is held through power-down and reset, codes reach the bank only while the tail
       runs, and a reset only turns units on.
     - sequence bench, wake at code 0 after a long power-down and rst_n asserted while running at
       code 31
     - yes
   * - Z7
     - A static fast path to the off level would load the tank by 1/(2R) and take tank_loading from
       2.5 to about 11 %.
     - medium
     - The fast path acts only while settle is high; the static bias stays at 1.25 Mohm a node.
     - tank_loading at mid code, first_decision_error
     - yes
   * - Z8
     - CI's CPU time was not budgeted and exceeded 200 minutes.
     - high
     - Cheaper benches (comparator offset search, steps, finestep); the measured figure stands in the
       README and, while over 200 minutes, in signoff/pending.
     - the README's CPU and wall figures of a clean-clone CI run
     - yes
   * - Z9
     - The merges and the drawing orphaned the planted faults on finepulse, the coarse DAC's
       schematic and the fine DAC's old layout.
     - high
     - The fine-pulse fault is planted again in layout/finedac.py (with the schematic resistor it
       must match), the MIM-plate fault in the redrawn script; the coarse-LSB fault stays on the
       coarse DAC's schematic until that block is drawn.
     - signoff's faults check in both configurations
     - yes
   * - Z10
     - A 1 % density tolerance for two channels is finer than the 1/64 step of a 64-sample density.
     - medium
     - Judge pulling on the settled word and frequency error over start phases and both kick
       polarities.
     - the two-channel bench, not built
     - no
