"""Fine-DAC step from the toggling transients written by benches/finestep.sp."""

import os
import sys
from pathlib import Path

import numpy as np

REF_S = 1 / 3e6
PATTERN_S = 4 * REF_S
START_S = 2 * PATTERN_S + REF_S / 2
WINDOW_S = 3 * PATTERN_S
CASES = {0: "static 0", 4: "static 1", 1: "density 0.25", 3: "density 0.75"}
SHIFTS = {0: (0,), 4: (0,), 1: (0, 1), 3: (0, 1)}


class StepError(ValueError):
    pass


def read_wave(path):
    """Time and differential tank voltage from an ngspice wrdata file (two columns)."""
    times = []
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise StepError(f"{path}:{number}: expected time and value, got {len(fields)} fields")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise StepError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(times) < 2:
        raise StepError(f"{path}: no waveform")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise StepError(f"{path}: time does not increase")
    return times, np.array(values)


def mean_frequency(times, values, start, stop):
    """Mean frequency over [start, stop] from the tank phase at both ends.

    The phase counts rising zero crossings and interpolates linearly between
    them, so a window of whole bs patterns gives the pattern's mean frequency.
    Both ends must sit in the middle of a reference cycle, where the frequency
    is steady, because the interpolation is exact only there.
    """
    rising = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(rising) < 3:
        raise StepError("fewer than three rising zero crossings")
    fraction = -values[rising] / (values[rising + 1] - values[rising])
    crossings = times[rising] + fraction * (times[rising + 1] - times[rising])
    if crossings[0] >= start or crossings[-1] <= stop:
        raise StepError(f"crossings from {crossings[0]:.4g} to {crossings[-1]:.4g} s do not cover "
                        f"the window {start:.4g} to {stop:.4g} s")

    def phase(instant):
        index = np.searchsorted(crossings, instant) - 1
        return index + (instant - crossings[index]) / (crossings[index + 1] - crossings[index])

    return (phase(stop) - phase(start)) / (stop - start)


def cases(static=True):
    """The cases to read, keyed by ones in four; without static, bs high throughout is left out."""
    return [ones for ones in CASES if static or ones != 4]


def steps(frequencies, static=True):
    """Fine steps in Hz from the mean frequencies of the cases, keyed by ones in four."""
    missing = [ones for ones in cases(static) if ones not in frequencies]
    if missing:
        raise StepError(f"no frequency for ones = {missing}")
    off = frequencies[0]
    result = {
        "density_025": (off - frequencies[1]) / 0.25,
        "density_075": (off - frequencies[3]) / 0.75,
    }
    if static:
        result["static"] = off - frequencies[4]
    for name, value in result.items():
        if not value > 0:
            raise StepError(f"fine step {name} is {value:.4g} Hz, not positive")
    low, high = sorted((result["density_025"], result["density_075"]))
    result["mismatch_pct"] = 100 * (high - low) / low
    return result


def measure(folder, static=True):
    """Mean frequency of each case and the fine steps from them."""
    # Each toggling case is the mean of two runs whose bs edges lie a quarter
    # tank period apart. The switching kick depends on the tank phase at the
    # edge, and a free-running tank walks through that phase only slowly.
    frequencies = {}
    for ones in cases(static):
        runs = []
        for shift in SHIFTS[ones]:
            times, values = read_wave(Path(folder) / f"finestep_ones{ones}_shift{shift}.txt")
            runs.append(mean_frequency(times, values, START_S, START_S + WINDOW_S))
        frequencies[ones] = sum(runs) / len(runs)
    return frequencies, steps(frequencies, static)


def main(folder):
    frequencies, result = measure(folder)
    print(f"f_off_mhz = {frequencies[0] / 1e6:.6f}")
    print(f"f_on_mhz = {frequencies[4] / 1e6:.6f}")
    print(f"f_025_mhz = {frequencies[1] / 1e6:.6f}")
    print(f"f_075_mhz = {frequencies[3] / 1e6:.6f}")
    print(f"step_static_khz = {result['static'] / 1e3:.3f}")
    print(f"step_025_khz = {result['density_025'] / 1e3:.3f}")
    print(f"step_075_khz = {result['density_075'] / 1e3:.3f}")
    print(f"step_mismatch_pct = {result['mismatch_pct']:.3f}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        main(folder)
    except (OSError, StepError) as error:
        print(f"finestep: {error}", file=sys.stderr)
        sys.exit(1)
