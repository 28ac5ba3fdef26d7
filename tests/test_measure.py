import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


# lock time, every cycle's word against the mean of the last 64

def settling(cycles, start, final=40.0, step=-3.0):
    """A word ramping by step per cycle until it reaches final at cycle start, then flat."""
    values = final - step * (start - np.arange(cycles))
    values[start:] = final
    return values


def test_lock_cycle_of_a_ramp():
    assert measure.lock_cycle(settling(160, 50), 2.0) == 50


def test_lock_cycle_moves_with_the_ramp():
    assert measure.lock_cycle(settling(160, 90), 2.0) == 90
    assert measure.lock_cycle(settling(160, 25), 2.0) == 25


def test_lock_cycle_ignores_sign_of_error():
    assert measure.lock_cycle(settling(160, 50, step=3.0), 2.0) == 50


def test_hunting_word_is_not_locked_until_it_stops():
    # 8 LSB either side of its target: an 8-cycle mean would read as locked
    values = np.full(160, 40.0)
    values[:70] += 8.0 * (-1.0) ** np.arange(70)
    assert measure.lock_cycle(values, 2.0) == 70


def test_word_off_by_2_8_is_out_and_1_toggle_is_in():
    values = np.full(160, 40.0)
    values[30] = 42.8
    assert measure.lock_cycle(values, 2.0) == 31
    toggling = 40.0 + np.tile([0.0, 1.0], 80)
    assert measure.lock_cycle(toggling, 1.0) == 0


def test_tolerance_less_window_gap_is_tighter():
    values = np.full(160, 40.0)
    values[50] = 41.5
    assert measure.lock_cycle(values, 2.0) == 0
    assert measure.lock_cycle(values, 1.0) == 51


def test_word_counts_only_while_tracking():
    # the reset word may equal the final one: the lock waits for the filter to track
    values = np.full(160, 64.0)
    tracking = np.r_[np.zeros(40, dtype=int), np.ones(120, dtype=int)]
    assert measure.lock_cycle(values, 2.0) == 0
    assert measure.lock_cycle(values, 2.0, tracking=tracking) == 40
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle(values, 2.0, tracking=tracking[:100])
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle(values, 2.0, tracking=tracking * 2)


def test_late_excursion_counts():
    values = settling(160, 40)
    values[60:68] += 40
    assert measure.lock_cycle(values, 2.0) == 68


def test_unsettled_word_is_no_lock():
    values = np.arange(160, dtype=float) * 0.3
    assert measure.lock_cycle(values, 2.0) is None


def test_short_trace_or_bad_tolerance_fails():
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle(np.zeros(40), 2.0)
    for tolerance in (0.0, -1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.lock_cycle(np.zeros(100), tolerance)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle(np.r_[np.zeros(99), np.nan], 2.0)


def test_final_slope_known_answer():
    values = np.r_[np.zeros(100), 0.25 * np.arange(64)]
    assert measure.final_slope(values) == pytest.approx(0.25)
    assert measure.final_slope(-values) == pytest.approx(-0.25)


# density

def test_density_of_last_64():
    bits = np.r_[np.ones(100, dtype=int), np.tile([1, 0, 0, 0], 16)]
    assert measure.density(bits) == pytest.approx(0.25)


def test_density_rejects_non_bits():
    with pytest.raises(measure.MeasureError):
        measure.density(np.r_[np.zeros(63, dtype=int), 2])


# frequency error

def sine_run(f_tank, phase=0.1, cycles=64, ref_hz=3e6, points_per_cycle=40):
    span = (cycles + 2) / ref_hz
    time = np.arange(0, span, 1 / (f_tank * points_per_cycle))
    voltage = 0.4 * np.sin(2 * np.pi * (f_tank * time + phase))
    instants = (np.arange(cycles) + 1) / ref_hz
    return time, voltage, instants


@pytest.mark.parametrize("offset_hz", [10e3, -10e3, 2.5e3])
def test_frequency_error_known_offset(offset_hz):
    time, voltage, instants = sine_run(24e6 + offset_hz)
    assert measure.frequency_error_hz(time, voltage, instants) == pytest.approx(offset_hz, abs=300)


def test_frequency_error_uses_rising_crossings():
    time = np.linspace(0, 1, 11)
    voltage = np.array([-1, 1, 1, -1, -1, 1, 1, -1, -1, 1, 1], dtype=float)
    assert measure.rising_crossings(time, voltage) == pytest.approx([0.05, 0.45, 0.85])


def test_frequency_error_needs_crossings_around_samples():
    time, voltage, instants = sine_run(24e6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_hz(time, voltage, instants + 1e-3)


# trim

def test_trim_density_known_answer():
    assert measure.trim_density(24.1e6, 23.85e6) == pytest.approx(0.4)


def test_trim_density_rejects_swapped_fine_states():
    with pytest.raises(measure.MeasureError):
        measure.trim_density(23.85e6, 24.1e6)


def test_nearest_code_both_orders():
    assert measure.nearest_code({18: 0.15, 19: 0.62, 20: 0.37}) == 20
    assert measure.nearest_code({20: 0.37, 19: 0.62, 18: 0.15}) == 20


def test_worst_both_orders():
    assert measure.worst([12.0, 27.0]) == 27.0
    assert measure.worst([27.0, 12.0]) == 27.0
    assert measure.worst([0.3, -4.0], larger_is_worse=False) == -4.0


def test_worst_refuses_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        measure.worst([12.0, None])


# trace files

def test_read_trace_case():
    trace = measure.read_trace(CASES / "trace_small.txt")
    assert list(trace["cycle"]) == [0, 1, 2]
    assert list(trace["word"]) == [64, 64, 47]


def test_read_trace_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_trace(CASES / "trace_garbled.txt")


def test_read_trace_missing_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_trace(tmp_path / "absent.txt")


# loop figures

def wake(lock_us, density, error_hz, drift=0.0):
    return {"lock_us": lock_us, "density": density, "error_hz": error_hz, "drift": drift}


def test_loop_figures_known_answer():
    figures = measure.loop_figures({"stepped": wake(14.0, 0.45, -3000.0), "at_trim": wake(21.0, 0.25, 1000.0)})
    assert figures["density_step"] == pytest.approx(0.20)
    assert figures["lock_time_us"] == 21.0
    assert figures["freq_error_khz"] == pytest.approx(3.0)
    assert figures["density_stepped"] == 0.45 and figures["density_at_trim"] == 0.25


def test_loop_figures_both_orders():
    first = measure.loop_figures({"at_trim": wake(9.0, 0.3, 10.0), "stepped": wake(12.0, 0.5, -20.0)})
    second = measure.loop_figures({"stepped": wake(12.0, 0.5, -20.0), "at_trim": wake(9.0, 0.3, 10.0)})
    assert first == second
    assert first["lock_time_us"] == 12.0 and first["density_step"] == pytest.approx(0.2)


def test_loop_figures_without_trim_wake():
    figures = measure.loop_figures({"stepped": wake(18.0, 0.6, 500.0)})
    assert "density_step" not in figures and figures["lock_time_us"] == 18.0


def test_loop_figures_refuse_unknown_wake():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures({"step": wake(1.0, 0.5, 0.0)})


def test_loop_figures_refuse_unlocked_wake():
    with pytest.raises(measure.MeasureError):
        measure.loop_figures({"stepped": wake(float("inf"), 0.5, 0.0)})


def test_densities_outside():
    wakes = {"stepped": wake(1.0, 0.95, 0.0), "at_trim": wake(1.0, 0.4, 0.0)}
    assert measure.densities_outside(wakes, 0.1, 0.9) == ["stepped"]


def test_model_error_known_answer_both_orders():
    assert measure.model_error_pct(0.30, 0.32) == pytest.approx(2.0)
    assert measure.model_error_pct(0.32, 0.30) == pytest.approx(2.0)
    assert measure.model_error_pct(0.5, 0.25) == pytest.approx(25.0)


@pytest.mark.parametrize("pair", [(None, 0.3), (0.3, float("nan")), (1.2, 0.3), (0.3, -0.1)])
def test_model_error_refuses_garbled_density(pair):
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(*pair)


def test_stepped_frequencies_rise_as_one_over_root_inductance():
    off, on = measure.stepped_frequencies(24.2e6, 23.96e6, 550e-9, 550e-9 * 0.996)
    assert off == pytest.approx(24.2e6 / np.sqrt(0.996))
    assert on == pytest.approx(23.96e6 / np.sqrt(0.996))
    # a lower inductance raises both, by 0.2 %
    assert off - 24.2e6 == pytest.approx(48.5e3, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.stepped_frequencies(24.2e6, 23.96e6, 550e-9, 0.0)
