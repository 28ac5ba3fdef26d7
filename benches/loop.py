#!/usr/bin/env python3
"""Whole-loop bench: coarse trim from the free-running frequency, then cold wakes from reset."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
from spice_run import ROOT, BenchError, corner, includes, ngspice, stdcells

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402

STEP_NS = 0.2
TAIL_CODE = 108
KP, KI = loop_model.TRACK_KP, loop_model.TRACK_KI
INDUCTANCE = 550e-9
STEP_DOWN = 0.996
DENSITY_AIM = 0.4
DENSITY_RANGE = (0.1, 0.9)
COARSE_TO_FINE_GUESS = 0.47
FIRST_CODE = 21
WAKE_US = 52.0
PD_RELEASE_US = 1.0
TRIM_US = 6.0
TRIM_WINDOW_US = 2.5
PARALLEL = 2
MODEL_PHASES = 32
LOCK_LSB = 2.0
# Random time error for the window proof, beside a noise-free run: the comparator's
# .noise estimate (2.4 to 3.3 ps over the corners) and 2 ps of reference jitter,
# rounded up.
WINDOW_NOISE_PS = 5.0

LEVELS_ABOVE = ["spice/dco.spice", "spice/analog_top.spice"]
BENCH_LIBRARY = ["benches/lib/coil.spice", "benches/lib/reference.spice"]
COSIM = "build/cosim/logic_cosim.so"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def common(env, inductance):
    kit = stdcells()
    return f"""
.include {env['header']}
.include {env['netlist']}
.include {kit}
{includes(LEVELS_ABOVE + BENCH_LIBRARY)}
.param inductance={inductance:.6e}
{includes(["benches/lib/board.spice"])}
"""


ANALOG = ("Xanalog tank_p tank_n ibias clk_cmp kick en en_b settle bs bs_b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 "
          "t0 t1 t2 t3 t4 t5 t6 t7 dec vdda 0 teatouchlock_analog")


def driver(line, source, level, strength=1):
    """One kit inverter fed with the inverse of the line, as the logic drives it."""
    return (f"V{line}_n {line}_n 0 {source}\n"
            f"X{line}_drv {line} {line}_n vddd 0 sg13g2_inv_{strength}")


def static_drivers(prefix, value, count, level, complement=False):
    """Static code lines through the 1.5 kohm output resistance of their driver, as in the logic library."""
    lines = []
    for index, bit in enumerate(bits(value, count)):
        names = [(f"{prefix}{index}", bit)]
        if complement:
            names.append((f"{prefix}b{index}", 1 - bit))
        for line, high in names:
            lines.append(f"V{line}_s {line}_s 0 {level * high}\nR{line} {line}_s {line} 1.5k")
    return "\n".join(lines)


def trim_deck(env, code, fine):
    """Open loop at one coarse code with the fine DAC held, kicked once, comparator clocked."""
    level = env["vddd"]
    return f"""* teatouchlock coarse trim, code {code}, fine {fine}
{common(env, INDUCTANCE)}
{ANALOG}

* control lines, inverted sources into kit inverters
{driver("en", f"pwl(0 {level} 0.2u {level} 0.2002u 0)", level)}
{driver("en_b", f"pwl(0 0 0.2u 0 0.2002u {level})", level)}
{driver("kick", f"pwl(0 {level} 1.333u {level} 1.3332u 0)", level)}
{driver("settle", level, level)}
{driver("clk_cmp", f"pulse({level} 0 1.333u 200p 200p 166.47n 333.333n)", level, 4)}
{driver("bs", level * (1 - fine), level, 4)}
{driver("bs_b", level * fine, level, 4)}
{static_drivers("c", code, 5, level, complement=True)}
{static_drivers("t", TAIL_CODE, 8, level)}

.control
set num_threads=1
save v(tank_p) v(tank_n)
tran {STEP_NS}n {TRIM_US}u 0 {STEP_NS}n
let differential = v(tank_p) - v(tank_n)
set wr_singlescale
wrdata trim.txt differential
.endc
.end
"""


WAVEFORM = "save v(tank_p) v(tank_n) v(clk_cmp)"
WRITE = """let differential = v(tank_p) - v(tank_n)
set wr_singlescale
wrdata wake.txt differential v(clk_cmp)"""


def wake_deck(env, code, inductance, wake_us=WAKE_US, waveform=True):
    """A cold wake; without the waveform only the logic's trace is kept (the long record)."""
    level = env["vddd"]
    pd_ns = PD_RELEASE_US * 1e3
    stop_us = PD_RELEASE_US + wake_us
    logic = (ROOT / "benches/lib/logic.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""* teatouchlock cold wake, code {code}, inductance {inductance:.4e}
{common(env, inductance)}
{logic}
{includes(["benches/lib/macro.spice"])}
.param coarse_code={code} tail_code={TAIL_CODE} kp_code={KP} ki_code={KI}

* reset, then a wake from the power-down operating point
Vrst rst_src 0 pwl(0 0 200n 0 200.2n {level})
Rrst rst_src rst_n 1k
Vpd pd_src 0 pwl(0 {level} {pd_ns}n {level} {pd_ns + 0.2}n 0)
Rpd pd_src pd 1k

.control
set num_threads=1
{WAVEFORM if waveform else "save v(clk_cmp)"}
tran {STEP_NS}n {stop_us}u 0 {STEP_NS}n
{WRITE if waveform else ""}
.endc
.end
"""


def columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count:
        raise BenchError(f"{path}: expected {count} columns")
    return data.T


def free_running_hz(folder):
    time, differential = columns(folder / "trim.txt", 2)
    keep = time >= (TRIM_US - TRIM_WINDOW_US) * 1e-6
    crossings = measure.rising_crossings(time[keep], differential[keep])
    if len(crossings) < 20:
        raise BenchError(f"{folder}: the oscillator did not start ({len(crossings)} crossings)")
    cycles = np.arange(len(crossings))
    return float(np.polyfit(crossings, cycles, 1)[0])


def trim(env, pool):
    """Coarse code whose density at 24 MHz is nearest the aim, from free-running frequencies."""
    found = {}

    def measure_code(code):
        runs = [pool.submit(lambda fine=fine: free_running_hz(
            ngspice(env["folder"] / f"trim_{code:02d}_{fine}", trim_deck(env, code, fine), urgent=True)))
                for fine in (0, 1)]
        f_off, f_on = (run.result() for run in runs)
        found[code] = (f_off, f_on, measure.trim_density(f_off, f_on))
        print(f"trim code {code}: {f_off / 1e6:.5f} MHz fine off, {f_on / 1e6:.5f} MHz fine on, "
              f"density {found[code][2]:.3f}", flush=True)
        return found[code][2]

    code = FIRST_CODE
    first = measure_code(code)
    # a higher code adds capacitance, so the density falls by about the step ratio a code
    code = int(np.clip(code + round((first - DENSITY_AIM) / COARSE_TO_FINE_GUESS), 0, 31))
    for _ in range(4):
        if code not in found:
            measure_code(code)
        neighbour = code + (1 if found[code][2] > DENSITY_AIM else -1)
        if 0 <= neighbour <= 31 and neighbour not in found:
            measure_code(neighbour)
        best = measure.nearest_code({key: value[2] for key, value in found.items()}, DENSITY_AIM)
        if best == code:
            break
        code = best
    return code, found


def window_proof(fine_hz):
    """The model's lock grid at this corner's fine step: worst window gap and lock time over two noise levels."""
    gap, lock = 0.0, 0.0
    for noise in (0.0, WINDOW_NOISE_PS):
        result = loop_model.sweep([fine_hz], noise_ps=noise)[fine_hz]
        gap = max(gap, result["window_gap_lsb"])
        lock = max(lock, result["worst_us"])
    return gap, lock


def model_stepped_density(f_off, f_on, inductance):
    """The model's 64-cycle bitstream average at the end of the stepped wake, mean over start phases.

    The model gets the trim runs' free-running frequencies moved to the stepped
    inductance, and the static fine step between them.
    """
    off, on = measure.stepped_frequencies(f_off, f_on, INDUCTANCE, inductance)
    density = measure.trim_density(off, on)
    if not 0 <= density <= 1:
        raise BenchError(f"the stepped wake's density {density:.3f} is outside 0 to 1 in the model")
    phases = np.arange(MODEL_PHASES) / MODEL_PHASES - 0.5
    trace = loop_model.simulate(phases, density, off - on, cycles=loop_model.run_cycles(WAKE_US))
    averages = trace["bs"][:, -64:].mean(axis=1)
    return float(averages.mean()), float(averages.max() - averages.min())


def wake_run(env, code, inductance, label):
    return ngspice(env["folder"] / f"wake_{label}", wake_deck(env, code, inductance), urgent=True)


def wake_figures(env, folder, label, tolerance):
    trace = measure.read_trace(folder / "logic_trace.txt")
    time, differential, clock = columns(folder / "wake.txt", 3)
    lock = measure.lock_cycle(trace["word"], tolerance, tracking=trace["ready"])
    # A wake that never settles is reported at its full length, which the row refuses.
    cycles = trace["cycle"][-1] + 1 if lock is None else trace["cycle"][lock] + 1
    lock_us = cycles * measure.CYCLE_US
    bs_density = measure.density(trace["bs"])
    drift = measure.final_slope(trace["word"])

    # sampling instants: the last 64 rising edges of clk_cmp
    instants = measure.rising_crossings(time, clock - env["vddd"] / 2)[-64:]
    error_hz = measure.frequency_error_hz(time, differential, instants)
    print(f"wake {label}: lock {lock_us:.2f} us{' (never settled)' if lock is None else ''}, "
          f"density {bs_density:.4f}, frequency error {error_hz / 1e3:.3f} kHz, "
          f"word drift {drift:.4f} LSB a cycle, ready {int(trace['ready'][-1])}", flush=True)
    return {"lock_us": lock_us, "density": bs_density, "error_hz": error_hz, "drift": drift}


def main():
    env = corner()
    if not (ROOT / COSIM).exists():
        raise BenchError(f"{COSIM} is not built (make cosim)")
    start = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        code, found = trim(env, pool)
        trimmed = time.monotonic()
        print(f"trim_code = {code}")
        print(f"trim_density = {found[code][2]:.4f}")
        # wake names must not collide with the figure density_step
        labels = {"stepped": INDUCTANCE * STEP_DOWN}
        if env["name"] == "tt":
            labels["at_trim"] = INDUCTANCE
        runs = {label: pool.submit(wake_run, env, code, inductance, label)
                for label, inductance in labels.items()}

        # the model's proof of the window runs while the wakes simulate
        fine_hz = found[code][0] - found[code][1]
        gap, model_lock = window_proof(fine_hz)
        tolerance = LOCK_LSB - gap
        print(f"model_window_gap_lsb = {gap:.3f}")
        print(f"model_lock_time_us = {model_lock:.2f}")
        print(f"lock_tolerance_lsb = {tolerance:.3f}", flush=True)
        folders = {label: run.result() for label, run in runs.items()}
        if tolerance <= 0:
            raise BenchError(f"the model's window gap of {gap:.3f} LSB leaves no lock tolerance")
        results = {label: wake_figures(env, folder, label, tolerance) for label, folder in folders.items()}

    for name, value in measure.loop_figures(results).items():
        print(f"{name} = {value:.4f}")

    # the model against the transistor loop on the stepped wake
    model_density, spread = model_stepped_density(found[code][0], found[code][1], labels["stepped"])
    print(f"model_density_stepped = {model_density:.4f}")
    print(f"model_density_spread = {spread:.4f}")
    print(f"model_error_pct = {measure.model_error_pct(model_density, results['stepped']['density']):.2f}")

    # wall time, recorded for the CI budget and gating nothing
    print(f"wall_trim_s = {trimmed - start:.0f}")
    print(f"wall_total_s = {time.monotonic() - start:.0f}")

    outside = measure.densities_outside(results, *DENSITY_RANGE)
    if outside:
        raise BenchError(f"density outside {DENSITY_RANGE} in wake {' '.join(outside)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
