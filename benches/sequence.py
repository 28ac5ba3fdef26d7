#!/usr/bin/env python3
"""Power-down, reset and wake sequences of the whole macro, with the logic in the deck."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import devices
import measure
from spice_run import ROOT, BenchError, corner, includes, ngspice, stdcells

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402

TAIL_CODE = 108
KP, KI = loop_model.TRACK_KP, loop_model.TRACK_KI
INDUCTANCE = 550e-9
WINDOW_NS = 100.0
SETTLED_US = 20.0
CYCLE_NS = 1e3 / 3.0
RECHARGE_NS = 30.0
ANALOG = ("Xanalog tank_p tank_n ibias clk_cmp kick en en_b settle bs bs_b c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 "
          "t0 t1 t2 t3 t4 t5 t6 t7 dec vdda 0 teatouchlock_analog")
LEVELS_ABOVE = ["spice/dco.spice", "spice/analog_top.spice"]
BENCH_LIBRARY = ["benches/lib/coil.spice", "benches/lib/reference.spice"]
COSIM = "build/cosim/logic_cosim.so"

# Each sequence is a list of (time in us, pin, level) events from a reset in power-down.
# The long one runs at a 0.5 ns step, which is fine for device voltages; the one whose
# frequency is compared runs at the loop bench's 0.2 ns.
LONG = {
    "step_ns": 0.5,
    "stop_us": 38.0,
    "coarse": [(0.0, 22), (17.5, 0), (26.5, 31)],
    "events": [
        # wake at code 22, then a power-down longer than any node needs to settle
        (1.0, "pd", 0), (7.0, "pd", 1),
        # reset in power-down, codes changed, wake at code 0
        (17.0, "rst_n", 0), (17.2, "rst_n", 1), (20.0, "pd", 0),
        # wake at code 31, then rst_n asserted while the loop runs
        (26.0, "pd", 1), (27.0, "pd", 0), (33.0, "rst_n", 0),
    ],
}
# After the reset every coarse unit is on, so the wake at code 23 turns bit 3 off.
TURN_OFF = {
    "step_ns": 0.2,
    "stop_us": 27.5,
    "coarse": [(0.0, 23)],
    "events": [(1.0, "pd", 0)],
    "turn_off_wake_us": 1.0,
}


def pwl(points, level, stop_us, edge_ns=0.2):
    """A PWL source from (time in us, 0 or 1) steps, each with its own edge."""
    text = [f"0 {level * points[0][1]}"]
    value = points[0][1]
    for at, new in points[1:]:
        if new == value:
            continue
        start = at * 1e3
        text.append(f"{start:.1f}n {level * value}")
        text.append(f"{start + edge_ns:.1f}n {level * new}")
        value = new
    text.append(f"{stop_us * 1e3:.1f}n {level * value}")
    return "pwl(" + " ".join(text) + ")"


def pin_sources(sequence, level):
    """pd, rst_n, coarse, tail and gain pins through 1 kohm, as from a driving chip."""
    lines = []
    steps = {"pd": [(0.0, 1)], "rst_n": [(0.0, 0), (0.2, 1)]}
    for at, pin, value in sequence["events"]:
        steps[pin].append((at, value))
    for pin in ("pd", "rst_n"):
        points = sorted(steps[pin], key=lambda point: point[0])
        lines.append(f"V{pin} {pin}_src 0 {pwl(points, level, sequence['stop_us'])}\nR{pin} {pin}_src {pin} 1k")
    for bit in range(5):
        points = [(at, (code >> bit) & 1) for at, code in sequence["coarse"]]
        lines.append(f"Vcoarse{bit} coarse{bit}_src 0 {pwl(points, level, sequence['stop_us'])}\n"
                     f"Rcoarse{bit} coarse{bit}_src coarse{bit} 1k")
    for name, value, count in (("tail", TAIL_CODE, 8), ("kp", KP, 4), ("ki", KI, 4)):
        for bit in range(count):
            lines.append(f"V{name}{bit} {name}{bit}_src 0 {level * ((value >> bit) & 1)}\n"
                         f"R{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return "\n".join(lines)


def sequence_deck(env, sequence, label, saved=None):
    """The deck of one sequence; without a list of nodes to save it is the netlist alone."""
    level = env["vddd"]
    logic = (ROOT / "benches/lib/logic.spice").read_text().replace("$ROOT", str(ROOT))
    step = sequence["step_ns"]
    return f"""* teatouchlock sequence {label}
.include {env['header']}
.include {env['netlist']}
.include {stdcells()}
{includes(LEVELS_ABOVE + BENCH_LIBRARY)}
.param inductance={INDUCTANCE:.6e}
{includes(["benches/lib/board.spice"])}
{logic}
{ANALOG}
Xlogic ref_clk pd rst_n dec coarse0 coarse1 coarse2 coarse3 coarse4
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 kp0 kp1 kp2 kp3 ki0 ki1 ki2 ki3
+ clk_cmp kick en en_b settle bs bs_b ready c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ t0 t1 t2 t3 t4 t5 t6 t7 vddd 0 logic

* reference clock, 6 MHz with 200 ps edges through 50 ohm
Vref_clk ref_clk_src 0 pulse(0 {level} 0 200p 200p 83.13n 166.667n)
Rref_clk ref_clk_src ref_clk 50

{pin_sources(sequence, level)}

""" + ("" if saved is None else f"""
.control
set num_threads=1
save {' '.join(saved)} i(vdda)
tran {step}n {sequence['stop_us']}u 0 {step}n
write {label}.raw
.endc
""") + ".end\n"


def least_window_current(time, current, window_s):
    """The least mean of a current over any window of the given length, on a non-uniform time grid."""
    if len(time) < 2 or time[-1] - time[0] < window_s:
        raise BenchError("the run is shorter than one current window")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    ends = time[time >= time[0] + window_s]
    before = np.interp(ends - window_s, time, charge)
    after = np.interp(ends, time, charge)
    return float(np.min((after - before) / window_s))


def tank_frequency(time, differential, start, stop):
    """Frequency from the rising zero crossings of the tank between two instants."""
    keep = (time >= start) & (time <= stop)
    crossings = measure.rising_crossings(time[keep], differential[keep])
    if len(crossings) < 4:
        raise BenchError(f"only {len(crossings)} tank crossings between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.polyfit(crossings, np.arange(len(crossings)), 1)[0])


def low_runs(time, high):
    """(start, end) of every stretch where a logic signal is low, from a boolean waveform."""
    edges = np.diff(high.astype(int))
    starts = list(time[1:][edges < 0])
    ends = list(time[1:][edges > 0])
    if not high[0]:
        starts.insert(0, time[0])
    if not high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def first_decision_error(waves, wake_us, level):
    """Tank frequency in the reference period before the first decision of a wake, less its
    value in the first stretch of bs low that lasts most of a period from 20 us later on.

    bs only changes at the loop clock, so a low stretch lasts whole reference
    periods. The recharge pulse after a falling bs is left out of the window.
    """
    time = waves["time"]
    differential = waves["tank_p"] - waves["tank_n"]
    edges = measure.rising_crossings(time, waves["clk_cmp"] - level / 2)
    edges = edges[edges > wake_us * 1e-6]
    if len(edges) < 3:
        raise BenchError("the comparator clock did not start after the wake")
    period = CYCLE_NS * 1e-9
    first = edges[0]
    high = waves["bs"] > level / 2
    if high[(time >= first - period) & (time <= first)].any():
        raise BenchError("bs is not low before the first decision")
    early = tank_frequency(time, differential, first - period, first)
    for start, end in low_runs(time, high):
        start = max(start + RECHARGE_NS * 1e-9, first + SETTLED_US * 1e-6)
        if end - start >= 0.8 * period:
            late = tank_frequency(time, differential, start, end)
            return early - late, first, start
    raise BenchError(f"no reference period with bs low found {SETTLED_US} us after the first decision")


def judge(env, folder, label, devices_found):
    waves = devices.read_raw(folder / f"{label}.raw")
    rows = devices.margins(devices_found, waves)
    supply = -waves["i(vdda)"] if "i(vdda)" in waves else -waves["vdda#branch"]
    least_ua = least_window_current(waves["time"], supply, WINDOW_NS * 1e-9) * 1e6
    worst = rows[0]
    print(f"{label}: worst {worst['device']} gate {worst['gate_v']:.3f} V, drain-source {worst['ds_v']:.3f} V, "
          f"forward {worst['forward_v']:.3f} V; least vdda current over {WINDOW_NS:.0f} ns {least_ua:.3f} uA; "
          f"tank pins {waves['tank_p'].min():.3f} to {waves['tank_p'].max():.3f} V", flush=True)
    return waves, rows, least_ua


def main():
    env = corner()
    if not (ROOT / COSIM).exists():
        raise BenchError(f"{COSIM} is not built (make cosim)")
    runs = {"long": LONG, "turn_off": TURN_OFF}

    # the devices of the simulated netlist, extracted leaves included, and their nodes
    netlist = env["folder"] / "devices.sp"
    netlist.write_text(sequence_deck(env, LONG, "devices"))
    found = devices.devices_under(netlist, ["xanalog"])
    saved = devices.nodes_of(found) + ["tank_p", "tank_n", "clk_cmp", "bs"]

    with ThreadPoolExecutor(len(runs)) as pool:
        folders = {label: pool.submit(ngspice, env["folder"] / label, sequence_deck(env, sequence, label, saved))
                   for label, sequence in runs.items()}
        folders = {label: run.result() for label, run in folders.items()}

    rows, currents = [], []
    for label, folder in folders.items():
        waves, case, least_ua = judge(env, folder, label, found)
        rows += case
        currents.append(least_ua)
        if label == "turn_off":
            error_hz, first, late = first_decision_error(waves, TURN_OFF["turn_off_wake_us"], env["vddd"])
            print(f"first decision at {first * 1e6:.3f} us, compared with {late * 1e6:.3f} us")

    result = devices.summary(rows)
    print(f"least margin at {result['margin_device']}, largest forward voltage at {result['forward_device']}")
    print(f"device_margin_v = {result['device_margin_v']:.4f}")
    print(f"forward_v = {result['forward_v']:.4f}")
    print(f"vdda_least_ua = {min(currents):.4f}")
    print(f"first_decision_error_khz = {abs(error_hz) / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, devices.DeviceError, measure.MeasureError, OSError) as error:
        print(f"sequence bench failed: {error}", file=sys.stderr)
        sys.exit(1)
