import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import long_wake  # noqa: E402
import measure  # noqa: E402


def trace(word):
    word = np.asarray(word, dtype=float)
    return {"cycle": np.arange(1, len(word) + 1), "word": word}


# a wake that still drifts at the end of the lock window

def drifting(cycles=3000, window_end=156, early=40.0, late=38.0):
    word = np.full(cycles, late)
    word[:window_end] = early
    return word


def test_window_above_the_settled_word_reads_positive():
    figures = long_wake.long_figures(trace(drifting()), 156)
    assert figures["window_word"] == pytest.approx(40.0)
    assert figures["settled_word"] == pytest.approx(38.0)
    assert figures["window_error_lsb"] == pytest.approx(2.0)


def test_window_below_the_settled_word_reads_negative():
    figures = long_wake.long_figures(trace(drifting(early=36.0)), 156)
    assert figures["window_error_lsb"] == pytest.approx(-2.0)


def test_window_is_the_last_64_cycles_up_to_its_end():
    word = np.full(3000, 38.0)
    word[92:156] = 42.0
    assert long_wake.long_figures(trace(word), 156)["window_word"] == pytest.approx(42.0)
    assert long_wake.long_figures(trace(word), 157)["window_word"] == pytest.approx(42.0 - 4.0 / 64)


def test_settled_word_is_the_last_thousand_cycles():
    word = np.full(3000, 38.0)
    word[-1000:] = 39.0
    word[-1001] = 100.0
    assert long_wake.long_figures(trace(word), 156)["settled_word"] == pytest.approx(39.0)


def test_short_trace_fails():
    with pytest.raises(measure.MeasureError):
        long_wake.long_figures(trace(np.full(1100, 38.0)), 156)


def test_missing_cycles_in_the_window_fail():
    data = trace(np.full(3000, 38.0))
    data["cycle"] = np.delete(np.arange(1, 3002), 120)
    with pytest.raises(measure.MeasureError):
        long_wake.long_figures(data, 156)
