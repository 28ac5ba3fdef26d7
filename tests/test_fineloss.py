import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fineloss  # noqa: E402

F_OFF = 24e6
CAL_OHM = 100e3
RP = ((2 * math.pi * F_OFF * fineloss.COIL_H) ** 2 + fineloss.COIL_OHM ** 2) / fineloss.COIL_OHM


def write_cases(folder, share, sensitivity=0.85, off=0.600, on=0.590, cal_text="100000\n"):
    """Sines of the amplitudes that a loss of share (of Rp) would leave, on an uneven time step."""
    cal = off * (1 - sensitivity * RP / CAL_OHM)
    toggle = (off + on) / 2 - share * (off - cal) * CAL_OHM / RP
    rng = np.random.default_rng(1)
    cases = {"off": (off, F_OFF, 0.3), "on": (on, 0.99 * F_OFF, 1.0), "toggle_shift0": (toggle, 0.995 * F_OFF, 0.1),
             "toggle_shift1": (toggle, 0.995 * F_OFF, 2.0), "cal": (cal, F_OFF, 0.7)}
    for name, (amplitude, frequency, phase) in cases.items():
        times = np.cumsum(rng.uniform(0.05e-9, 0.2e-9, size=40000))
        values = amplitude * np.sin(2 * math.pi * frequency * times + phase)
        np.savetxt(folder / f"fineloss_{name}.txt", np.column_stack([times, values]))
    (folder / "fineloss_rcal.txt").write_text(cal_text)


@pytest.mark.parametrize("share", [0.003, 0.006])
def test_known_loss(tmp_path, share):
    write_cases(tmp_path, share)
    amplitudes, drift, frequency, result = fineloss.measure(tmp_path)
    assert result["share"] == pytest.approx(share, rel=0.02)
    assert result["sensitivity"] == pytest.approx(0.85, rel=0.01)
    assert frequency == pytest.approx(F_OFF, rel=1e-4)
    assert drift < 1e-3


def test_toggling_above_the_static_mean_reads_negative(tmp_path):
    write_cases(tmp_path, -0.003)
    assert fineloss.measure(tmp_path)[3]["share"] == pytest.approx(-0.003, rel=0.02)


def test_garbled_or_missing_input_fails(tmp_path):
    write_cases(tmp_path, 0.003, cal_text="-100000\n")
    with pytest.raises(fineloss.LossError):
        fineloss.measure(tmp_path)
    write_cases(tmp_path, 0.003)
    with open(tmp_path / "fineloss_on.txt", "a") as handle:
        handle.write("1e-5 0.1 0.2\n")
    with pytest.raises(fineloss.StepError):
        fineloss.measure(tmp_path)
    write_cases(tmp_path, 0.003)
    (tmp_path / "fineloss_cal.txt").unlink()
    with pytest.raises(OSError):
        fineloss.measure(tmp_path)
