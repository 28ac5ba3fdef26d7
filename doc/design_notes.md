# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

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
decides the decisions, so the integrator hunts by about 0.2 LSB a cycle over hundreds of cycles and
the 8-cycle means never stay within 2 LSB. The integrator now carries fraction bits below the freq LSB
(see doc/logic.md for the chosen width and the attempts).

**The first output drivers cost 13 s of wall time per simulated microsecond.** Each kit transistor
costs about 0.13 s per microsecond at a 0.2 ns step, and the first cut drove every line through a
buffer and its complement through an inverter (38 cells, about 100 transistors). Every line is now one
kit inverter fed with the inverted value, and complements that no block uses are left out.
