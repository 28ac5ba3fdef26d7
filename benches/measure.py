"""Measurements of the whole-loop run: trim choice, lock time, density and frequency error."""

import numpy as np

REF_HZ = 3e6
CYCLE_US = 1e6 / REF_HZ
TANK_PER_REF = 8


class MeasureError(ValueError):
    pass


def read_trace(path):
    """Per-cycle logic trace: one row per clk_dlf edge after pd release.

    Columns are named in a '#' header line. Every row must have every column as an integer.
    """
    names = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                names = text.lstrip("#").split()
                continue
            if names is None:
                raise MeasureError(f"{path}:{number}: data before the header line")
            fields = text.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                rows.append([int(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not an integer row: {text!r}") from None
    if names is None or not rows:
        raise MeasureError(f"{path}: no trace rows")
    table = np.array(rows, dtype=np.int64)
    return {name: table[:, index] for index, name in enumerate(names)}


def final_value(word, last=64):
    word = np.asarray(word, dtype=float)
    if len(word) < last:
        raise MeasureError(f"only {len(word)} cycles, {last} needed for the final value")
    if not np.all(np.isfinite(word)):
        raise MeasureError("the word holds a value that is not finite")
    return word[-last:].mean()


def final_slope(word, last=64):
    """Least-squares slope of the word over the final window, in LSB a cycle."""
    word = np.asarray(word, dtype=float)
    final_value(word, last)
    return float(np.polyfit(np.arange(last), word[-last:], 1)[0])


def lock_cycle(word, tolerance, tracking=None, last=64):
    """First cycle from which the filter tracks and every cycle's word stays within tolerance of the final value.

    The final value is the mean over the last cycles, and tracking (one flag a cycle, the ready
    column) may be left out for a word that is valid throughout. None if the last cycle is still
    outside.
    """
    if not 0 < tolerance < np.inf:
        raise MeasureError(f"tolerance must be a positive number of LSB, got {tolerance}")
    word = np.asarray(word, dtype=float)
    final = final_value(word, last)
    outside = np.abs(word - final) > tolerance
    if tracking is not None:
        tracking = np.asarray(tracking)
        if tracking.shape != word.shape or np.any((tracking != 0) & (tracking != 1)):
            raise MeasureError("tracking must hold one 0 or 1 for every cycle of the word")
        outside |= tracking == 0
    outside = np.nonzero(outside)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(word) - 1:
        return None
    return int(outside[-1]) + 1


def density(bits, last=64):
    bits = np.asarray(bits)
    if len(bits) < last:
        raise MeasureError(f"only {len(bits)} cycles, {last} needed for the density")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bitstream holds values other than 0 and 1")
    return float(bits[-last:].mean())


def rising_crossings(time, voltage):
    """Times where the voltage rises through zero, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or len(time) < 2:
        raise MeasureError("time and voltage must be equal, non-empty arrays")
    index = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    share = -voltage[index] / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def sampled_phase(crossings, instants):
    """Tank phase in cycles at each sampling instant, counted from the first crossing."""
    crossings = np.asarray(crossings, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(crossings) < 2:
        raise MeasureError("fewer than two tank crossings")
    if instants.min() < crossings[0] or instants.max() >= crossings[-1]:
        raise MeasureError("a sampling instant lies outside the crossings")
    index = np.searchsorted(crossings, instants, side="right") - 1
    share = (instants - crossings[index]) / (crossings[index + 1] - crossings[index])
    return index + share


def frequency_error_hz(time, differential, instants, ref_hz=REF_HZ):
    """Least-squares slope of the tank phase at the sampling instants, less 8 times the reference."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) < 2:
        raise MeasureError("fewer than two sampling instants")
    phase = sampled_phase(rising_crossings(time, differential), instants)
    slope = np.polyfit(instants - instants[0], phase, 1)[0]
    return slope - TANK_PER_REF * ref_hz


def trim_density(f_fine_off, f_fine_on, target_hz=TANK_PER_REF * REF_HZ):
    """Density that would hold the tank at the target, from the two free-running frequencies."""
    if not f_fine_off > f_fine_on:
        raise MeasureError(f"fine DAC does not lower the frequency ({f_fine_off} to {f_fine_on} Hz)")
    return (f_fine_off - target_hz) / (f_fine_off - f_fine_on)


def nearest_code(densities, aim=0.4):
    """The coarse code whose density is nearest the aim; on a tie the higher density wins."""
    if not densities:
        raise MeasureError("no trimmed codes")
    return min(densities, key=lambda code: (abs(densities[code] - aim), -densities[code]))


def stepped_frequencies(f_fine_off, f_fine_on, trim_inductance, inductance):
    """Free-running frequencies of the trim runs moved to another inductance, as 1 / sqrt(L)."""
    if not (trim_inductance > 0 and inductance > 0):
        raise MeasureError("inductances must be positive")
    scale = float(np.sqrt(trim_inductance / inductance))
    return f_fine_off * scale, f_fine_on * scale


def model_error_pct(model_density, loop_density):
    """Distance between the model's and the transistor loop's bitstream averages, in % of the fine span."""
    values = [model_density, loop_density]
    if any(value is None or not np.isfinite(value) or not 0 <= value <= 1 for value in values):
        raise MeasureError(f"a density is missing or outside 0 to 1 among {values}")
    return 100 * abs(model_density - loop_density)


def worst(values, larger_is_worse=True):
    values = list(values)
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise MeasureError(f"a figure is missing among {values}")
    return max(values) if larger_is_worse else min(values)


def loop_figures(wakes):
    """Figures of one corner's cold wakes, keyed 'stepped' and, at tt, 'at_trim'.

    Each wake holds lock_us, density, error_hz and drift. The lock time and the frequency error are
    the worst of the wakes, and density_step is the stepped wake's density less the trimmed one's.
    """
    if "stepped" not in wakes or set(wakes) - {"stepped", "at_trim"}:
        raise MeasureError(f"unexpected wakes {sorted(wakes)}")
    figures = {}
    for label, wake in wakes.items():
        figures[f"density_{label}"] = wake["density"]
        figures[f"drift_lsb_per_cycle_{label}"] = wake["drift"]
    figures["lock_time_us"] = worst(wake["lock_us"] for wake in wakes.values())
    figures["freq_error_khz"] = worst(abs(wake["error_hz"]) / 1e3 for wake in wakes.values())
    if "at_trim" in wakes:
        figures["density_step"] = wakes["stepped"]["density"] - wakes["at_trim"]["density"]
    return figures


def densities_outside(wakes, low, high):
    return sorted(label for label, wake in wakes.items() if not low <= wake["density"] <= high)
