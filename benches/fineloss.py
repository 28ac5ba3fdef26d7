"""Tank loss from bs toggling, from the transients written by benches/fineloss.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from finestep import StepError, read_wave

REF_S = 1 / 3e6
PATTERN_S = 2 * REF_S
START_S = 3e-6
WINDOW_S = 4 * PATTERN_S
COIL_H = 550e-9
COIL_OHM = 2.76
CASES = ("off", "on", "toggle_shift0", "toggle_shift1", "cal")


class LossError(StepError):
    pass


def read_resistance(path):
    """The calibration resistance in ohms, one number on one line."""
    text = Path(path).read_text().split()
    if len(text) != 1:
        raise LossError(f"{path}: expected one number, got {len(text)} fields")
    try:
        value = float(text[0])
    except ValueError:
        raise LossError(f"{path}: not a number: {text[0]}") from None
    if not value > 0:
        raise LossError(f"{path}: resistance {value:.4g} ohm is not positive")
    return value


def peak(times, values, index):
    """Extreme of the parabola through three samples around index."""
    t0, t1, t2 = times[index - 1:index + 2]
    v0, v1, v2 = values[index - 1:index + 2]
    # Fit in local time so that uneven steps are handled.
    x0, x2 = t0 - t1, t2 - t1
    denominator = x0 * x2 * (x0 - x2)
    a = (x2 * (v0 - v1) - x0 * (v2 - v1)) / denominator
    b = (x0 * x0 * (v2 - v1) - x2 * x2 * (v0 - v1)) / denominator
    if a == 0:
        return v1
    x = -b / (2 * a)
    if not x0 <= x <= x2:
        return v1
    return v1 + b * x + a * x * x


def amplitude(times, values, start, stop):
    """Time-weighted mean of the half peak-to-peak voltage of every whole cycle in [start, stop].

    Cycles run from one rising zero crossing to the next. The toggling case has
    two frequencies, so each cycle counts by its length.
    """
    rising = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = -values[rising] / (values[rising + 1] - values[rising])
    crossings = times[rising] + fraction * (times[rising + 1] - times[rising])
    inside = np.where((crossings >= start) & (crossings <= stop))[0]
    if len(inside) < 3:
        raise LossError(f"fewer than three rising zero crossings between {start:.4g} and {stop:.4g} s")
    total = 0.0
    weight = 0.0
    for first, last in zip(inside[:-1], inside[1:]):
        lo = rising[first] + 1
        hi = rising[last] + 1
        if hi - lo < 4:
            raise LossError(f"a cycle at {crossings[first]:.4g} s has fewer than four samples")
        segment = values[lo:hi]
        top = peak(times, values, lo + max(1, min(int(np.argmax(segment)), hi - lo - 2)))
        bottom = peak(times, values, lo + max(1, min(int(np.argmin(segment)), hi - lo - 2)))
        length = crossings[last] - crossings[first]
        total += (top - bottom) / 2 * length
        weight += length
    return total / weight, (len(inside) - 1) / (crossings[inside[-1]] - crossings[inside[0]])


def loss(amplitudes, frequency_off, cal_ohm):
    """Extra loss of the toggling case as a share of the coil's Rp, averaged over time.

    In a current-limited oscillator a small extra conductance lowers the
    amplitude in proportion, and the calibration case measures that
    proportion with a known resistor across the tank. The toggling case is
    compared with the mean of the two static cases, because it spends half
    its time in each.
    """
    missing = [case for case in ("off", "on", "toggle", "cal") if case not in amplitudes]
    if missing:
        raise LossError(f"no amplitude for {missing}")
    omega = 2 * math.pi * frequency_off
    rp = ((omega * COIL_H) ** 2 + COIL_OHM ** 2) / COIL_OHM
    cal_drop = amplitudes["off"] - amplitudes["cal"]
    if not cal_drop > 0:
        raise LossError(f"the calibration resistor raised the amplitude by {-cal_drop:.4g} V")
    reference = (amplitudes["off"] + amplitudes["on"]) / 2
    share = (reference - amplitudes["toggle"]) / cal_drop * rp / cal_ohm
    sensitivity = cal_drop / amplitudes["off"] / (rp / cal_ohm)
    energy = share / rp * reference ** 2 / 2 * PATTERN_S
    return {"rp_ohm": rp, "share": share, "sensitivity": sensitivity, "energy": energy}


def measure(folder):
    """Amplitudes of every case, their drift across the window, and the loss from them."""
    amplitudes = {}
    drifts = []
    frequency_off = None
    middle = START_S + WINDOW_S / 2
    for case in CASES:
        times, values = read_wave(Path(folder) / f"fineloss_{case}.txt")
        value, frequency = amplitude(times, values, START_S, START_S + WINDOW_S)
        early, _ = amplitude(times, values, START_S, middle)
        late, _ = amplitude(times, values, middle, START_S + WINDOW_S)
        amplitudes[case] = value
        drifts.append(abs(late / early - 1))
        if case == "off":
            frequency_off = frequency
    amplitudes["toggle"] = (amplitudes.pop("toggle_shift0") + amplitudes.pop("toggle_shift1")) / 2
    cal_ohm = read_resistance(Path(folder) / "fineloss_rcal.txt")
    return amplitudes, max(drifts), frequency_off, loss(amplitudes, frequency_off, cal_ohm)


def main(folder):
    amplitudes, drift, frequency_off, result = measure(folder)
    print(f"f_off_mhz = {frequency_off / 1e6:.6f}")
    print(f"amp_off_mv = {amplitudes['off'] * 1e3:.3f}")
    print(f"amp_on_mv = {amplitudes['on'] * 1e3:.3f}")
    print(f"amp_toggle_mv = {amplitudes['toggle'] * 1e3:.3f}")
    print(f"amp_cal_mv = {amplitudes['cal'] * 1e3:.3f}")
    print(f"amp_drift_pct = {drift * 100:.4f}")
    print(f"rp_coil_ohm = {result['rp_ohm']:.1f}")
    print(f"cal_sensitivity = {result['sensitivity']:.4f}")
    print(f"toggle_loss_pct = {result['share'] * 100:.4f}")
    print(f"toggle_energy_pj = {result['energy'] * 1e12:.4f}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        main(folder)
    except (OSError, StepError) as error:
        print(f"fineloss: {error}", file=sys.stderr)
        sys.exit(1)
