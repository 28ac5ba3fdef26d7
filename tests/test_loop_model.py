import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model as model  # noqa: E402

CAPTURE = [1, 0, 1]
THREE_EIGHTHS = [1, 0, 0, 1, 0, 1, 0, 0] * 2


def test_capture_is_full_scale_with_a_frozen_integrator():
    out = model.filter_decisions([1, 1, 0, 0, 0])
    assert out["counts"] == [model.MID_SCALE] * 5
    assert out["freq"] == [65535, 65535, 0, 0, 0]
    assert out["gear"] == [0] * 5
    # the accumulator starts from zero, so the first full-scale word gives no carry
    assert out["bs"] == [0, 1, 0, 0, 0]


def test_averaging_gear_known_answer():
    out = model.filter_decisions(CAPTURE + THREE_EIGHTHS)
    assert out["gear"][:3] == [0, 0, 1]
    assert out["gear"][-2:] == [1, 2]
    # bs follows dec in the averaging gear, density 3/8 leaves 65536 x 3/8
    assert out["bs"][3:] == THREE_EIGHTHS
    assert out["integrator"][-1] == 24576
    assert out["counts"][-1] == 24576 << model.FRACTION_BITS
    # the complement pattern lands on the other side of mid-scale
    flipped = model.filter_decisions([0, 1, 0] + [1 - d for d in THREE_EIGHTHS])
    assert flipped["integrator"][-1] == 40960


def test_refine_and_tracking_steps():
    out = model.filter_decisions(CAPTURE + THREE_EIGHTHS + [1] * 8 + [1, 0])
    refine = out["integrator"][19:27]
    assert refine == [24576 + 64 * (k + 1) for k in range(8)]
    assert out["freq"][19] == 24576 + 64 + 4096
    assert out["gear"][26] == 3
    # tracking at kp = 12, ki = 0: one count of 1/64 LSB a cycle
    assert out["counts"][27] - out["counts"][26] == 1
    assert out["counts"][28] - out["counts"][27] == -1
    assert out["freq"][27] == out["integrator"][27] + 4096
    assert out["freq"][28] == out["integrator"][28] - 4096


def test_run_of_24_reacquires_from_mid_scale():
    lead = CAPTURE + THREE_EIGHTHS + [1, 0] * 4 + [1, 0]
    almost = model.filter_decisions(lead + [0] * 22)
    assert almost["gear"][-1] == 3
    out = model.filter_decisions(lead + [0] * 23)
    assert out["gear"][-1] == 0
    assert out["counts"][-1] == model.MID_SCALE
    assert out["freq"][-1] == 0
    # a long run in the averaging gear is not a fall-back
    averaging = model.filter_decisions(CAPTURE + [1] * 16)
    assert averaging["gear"][-1] == 2


def test_saturates_at_both_ends():
    top = model.filter_decisions(CAPTURE + [1] * 16 + [1, 0])
    assert max(top["counts"]) == model.INTEGRATOR_TOP
    assert top["counts"][18] == model.INTEGRATOR_TOP
    assert top["freq"][19] == 65535
    assert top["counts"][20] == model.INTEGRATOR_TOP - (1 << 12)
    bottom = model.filter_decisions([0, 1, 0] + [0] * 16 + [0, 0])
    assert bottom["counts"][18] == 0
    assert bottom["counts"][19:] == [0, 0]
    assert bottom["freq"][19:] == [0, 0]
    assert model.saturating_step(np.int64(model.INTEGRATOR_TOP - 5), True, 17,
                                 model.INTEGRATOR_TOP) == model.INTEGRATOR_TOP
    assert model.saturating_step(np.int64(5), False, 17, model.INTEGRATOR_TOP) == 0


def test_simulate_agrees_with_filter_on_its_own_decisions():
    trace = model.simulate(0.3, 0.37, 240e3, cycles=120)
    out = model.filter_decisions(trace["dec"].tolist())
    for name in ("counts", "integrator", "freq", "bs", "gear"):
        assert trace[name].tolist() == out[name]


def test_noise_is_seeded():
    first = model.simulate(0.0, 0.4, 240e3, cycles=40, noise_ps=15.0)
    second = model.simulate(0.0, 0.4, 240e3, cycles=40, noise_ps=15.0)
    assert np.array_equal(first["dec"], second["dec"])
    # far from the crossing, 15 ps (0.00036 cycle) cannot flip a decision
    quiet = model.simulate(0.25, 0.5, 240e3, cycles=1)
    noisy = model.simulate(0.25, 0.5, 240e3, cycles=1, noise_ps=15.0)
    assert quiet["dec"][0] == noisy["dec"][0] == 1


def test_lock_cycle_of_a_step():
    trace = np.r_[np.full(50, 100.0), np.zeros(100)]
    assert model.lock_cycle(trace)[0] == 50
    # settled early, then leaves: never locked
    late = np.r_[np.zeros(100), np.full(50, 100.0)]
    assert model.lock_cycle(late)[0] == -1


def test_worst_lock_time_in_both_orders():
    fast = np.r_[np.full(10, 100.0), np.zeros(140)]
    slow = np.r_[np.full(40, 100.0), np.zeros(110)]
    for rows in ([fast, slow], [slow, fast]):
        times = model.lock_time_us(np.array(rows))
        assert times.max() == pytest.approx((model.CYCLES_TO_FIRST_SAMPLE + 40.25) / 3.0)


def test_frequency_error_known_answer():
    # 0.001 cycle a reference period is 3 kHz, the sign follows the phase
    ramp = 0.001 * np.arange(100)
    wobble = 0.02 * (np.arange(100) % 2)
    errors = model.frequency_error_hz(np.array([ramp, -ramp, ramp + wobble]))
    assert errors[0] == pytest.approx(3000.0)
    assert errors[1] == pytest.approx(-3000.0)
    assert abs(errors[2] - 3000.0) < 100.0


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        model.simulate(0.0, 1.5, 240e3, cycles=4)
    with pytest.raises(ValueError):
        model.simulate(float("nan"), 0.5, 240e3, cycles=4)
    with pytest.raises(ValueError):
        model.simulate(0.0, 0.5, 240e3, cycles=4, noise_ps=-1.0)
    with pytest.raises(ValueError):
        model.simulate(0.0, 0.5, 240e3, cycles=4, kp=16)
    with pytest.raises(ValueError):
        model.filter_decisions([1, 0, 2])
    with pytest.raises(ValueError):
        model.filter_decisions([])
    with pytest.raises(ValueError):
        model.lock_cycle(np.zeros(10))
    with pytest.raises(ValueError):
        model.lock_cycle(np.r_[np.zeros(100), np.nan])
    with pytest.raises(ValueError):
        model.frequency_error_hz(np.zeros(10))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n0\nx\n")
    with pytest.raises(ValueError):
        model.read_decisions(garbled)
    script = Path(model.__file__)
    for args in (["--phases", "x"], ["--kp", "16"], ["--decisions", str(garbled)],
                 ["--decisions", str(tmp_path / "missing.txt")]):
        result = subprocess.run([sys.executable, str(script)] + args,
                                capture_output=True, text=True)
        assert result.returncode != 0, args
