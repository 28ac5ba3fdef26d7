#!/usr/bin/env python3
"""The 1 ms record: one cold wake of 1 ms at the trimmed code, logic in the deck.

It checks the lock row's window against the settled value of the same wake: the
control word's mean over the last 64 cycles that the 52 us wake records (the
window that lock_time and freq_error read) against its mean over the last 1000
reference cycles of the 1 ms wake, and both against the model's settled value at
the trim's fine step and density. The first 52 us of this wake are the same
simulation as the loop bench's wake at the trim point, so the window is read
from this run. A long record, run by make long-wake, never by CI.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loop
import measure
from loop import loop_model
from spice_run import BenchError, corner, ngspice

LONG_US = 1000.0
SETTLED_WINDOW = loop_model.SETTLED_WINDOW
LOCK_WINDOW = 64


def window_rows(cycles, last_cycle, count=LOCK_WINDOW):
    """Row indices of the count cycles that end at last_cycle."""
    cycles = np.asarray(cycles)
    keep = np.flatnonzero((cycles > last_cycle - count) & (cycles <= last_cycle))
    if len(keep) != count:
        raise measure.MeasureError(f"the trace holds {len(keep)} of the {count} cycles up to cycle {last_cycle}")
    return keep


def long_figures(trace, window_last_cycle, settled=SETTLED_WINDOW):
    """Window mean, settled mean and their difference, in word LSB."""
    word = np.asarray(trace["word"], dtype=float)
    if len(word) < settled + window_last_cycle:
        raise measure.MeasureError(f"only {len(word)} cycles, {settled + window_last_cycle} needed")
    window = float(word[window_rows(trace["cycle"], window_last_cycle)].mean())
    long_mean = float(word[-settled:].mean())
    return {"window_word": window, "settled_word": long_mean, "window_error_lsb": window - long_mean}


def model_settled(density, fine_hz, phases=32):
    """The model's settled word at this density and fine step, mean and spread over start phases."""
    start = np.arange(phases) / phases - 0.5
    trace = loop_model.simulate(start, density, fine_hz, cycles=loop_model.SETTLED_CYCLES)
    settled = loop_model.settled_value(trace["word"].astype(float))
    return float(settled.mean()), float(settled.max() - settled.min())


def main():
    env = corner()
    start = time.monotonic()
    with ThreadPoolExecutor(loop.PARALLEL) as pool:
        code, found = loop.trim(env, pool)
    f_off, f_on, density = found[code]
    print(f"trim_code = {code}")
    print(f"trim_density = {density:.4f}")
    print(f"fine_step_khz = {(f_off - f_on) / 1e3:.2f}", flush=True)
    folder = ngspice(env["folder"] / "long_wake",
                     loop.wake_deck(env, code, loop.INDUCTANCE, wake_us=LONG_US, waveform=False))
    trace = measure.read_trace(folder / "logic_trace.txt")
    # the 52 us wake records cycles 1 to 156 (loop bench, CI run of df6e779)
    last = int(round(loop.WAKE_US / measure.CYCLE_US))
    figures = long_figures(trace, last)
    model_mean, model_spread = model_settled(density, f_off - f_on)
    print(f"window_last_cycle = {last}")
    print(f"window_word = {figures['window_word']:.3f}")
    print(f"settled_word = {figures['settled_word']:.3f}")
    print(f"window_error_lsb = {figures['window_error_lsb']:.3f}")
    print(f"model_settled_word = {model_mean:.3f}")
    print(f"model_settled_spread_lsb = {model_spread:.3f}")
    print(f"model_error_lsb = {model_mean - figures['settled_word']:.3f}")
    print(f"ready_last = {int(trace['ready'][-1])}")
    print(f"wall_total_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"long wake failed: {error}", file=sys.stderr)
        sys.exit(1)
