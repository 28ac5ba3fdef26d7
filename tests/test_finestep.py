import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import finestep  # noqa: E402

F_OFF = 24.4e6
STEP = 240e3
STOP_S = finestep.START_S + finestep.WINDOW_S + 0.2e-6
# finestep.py reads the window alone, so the waveforms begin 0.2 us ahead of it
FIRST_S = finestep.START_S - 0.2e-6


def tank(ones, step=STEP, linger=0.0, time_step=0.2e-9):
    """Tank voltage whose frequency drops by step while bs is high.

    linger keeps the capacitor in for that share of a reference period after
    every falling bs, as a slow recharge would.
    """
    times = np.arange(FIRST_S, STOP_S, time_step / 4)
    slot = np.floor(times / finestep.REF_S).astype(int) % 4
    inside = (times % finestep.REF_S) / finestep.REF_S
    bs = (slot < ones).astype(float)
    if 0 < ones < 4:
        bs[(slot == ones) & (inside < linger)] = 1.0
    frequency = F_OFF - step * bs
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(times))))
    values = 0.7 * np.sin(2 * np.pi * phase + 0.3)
    return times[::4], values[::4]


def write_cases(folder, step=STEP, linger=0.0, swap=False):
    for ones in finestep.CASES:
        drawn = 4 - ones if swap and ones in (0, 4) else ones
        times, values = tank(drawn, step, linger)
        for shift in finestep.SHIFTS[ones]:
            np.savetxt(folder / f"finestep_ones{ones}_shift{shift}.txt", np.column_stack((times, values)))


def run_main(folder):
    return subprocess.run([sys.executable, str(Path(finestep.__file__)), str(folder)],
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# frequency of a pattern

def test_mean_frequency_of_a_steady_tone():
    times, values = tank(0)
    found = finestep.mean_frequency(times, values, finestep.START_S, finestep.START_S + finestep.WINDOW_S)
    assert found == pytest.approx(F_OFF, abs=5.0)


def test_mean_frequency_of_each_density():
    for ones in (1, 3, 4):
        times, values = tank(ones)
        found = finestep.mean_frequency(times, values, finestep.START_S,
                                        finestep.START_S + finestep.WINDOW_S)
        assert found == pytest.approx(F_OFF - STEP * ones / 4, abs=20.0)


def test_mean_frequency_at_the_bench_step():
    for ones in (0, 1, 3, 4):
        times, values = tank(ones, time_step=0.4e-9)
        found = finestep.mean_frequency(times, values, finestep.START_S,
                                        finestep.START_S + finestep.WINDOW_S)
        assert found == pytest.approx(F_OFF - STEP * ones / 4, abs=20.0)


def test_window_outside_the_waveform_fails():
    times, values = tank(1)
    with pytest.raises(finestep.StepError):
        finestep.mean_frequency(times, values, finestep.START_S, 2 * STOP_S)


def test_flat_waveform_fails():
    times = np.arange(0, STOP_S, 0.2e-9)
    with pytest.raises(finestep.StepError):
        finestep.mean_frequency(times, np.full_like(times, 0.1), 1e-6, 2e-6)


# steps from the four cases

def test_known_steps_agree(tmp_path):
    write_cases(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_off_mhz"] == pytest.approx(24.4, abs=1e-5)
    assert values["step_static_khz"] == pytest.approx(240.0, abs=0.1)
    assert values["step_025_khz"] == pytest.approx(240.0, abs=0.2)
    assert values["step_075_khz"] == pytest.approx(240.0, abs=0.2)
    assert values["step_mismatch_pct"] < 0.1


def test_half_step_is_seen(tmp_path):
    write_cases(tmp_path, step=STEP / 2)
    values = figures(run_main(tmp_path).stdout)
    assert values["step_025_khz"] == pytest.approx(120.0, abs=0.2)
    assert values["step_075_khz"] == pytest.approx(120.0, abs=0.2)


def test_lingering_capacitor_gives_known_mismatch(tmp_path):
    # d + 0.25 min(d, 1 - d): 1.25 steps at 0.25 and 1.0833 at 0.75
    write_cases(tmp_path, linger=0.25)
    values = figures(run_main(tmp_path).stdout)
    assert values["step_025_khz"] == pytest.approx(300.0, abs=0.5)
    assert values["step_075_khz"] == pytest.approx(260.0, abs=0.5)
    assert values["step_mismatch_pct"] == pytest.approx(15.38, abs=0.2)


def test_shifted_runs_are_averaged(tmp_path):
    write_cases(tmp_path)
    times, values = tank(1, step=1.2 * STEP)
    np.savetxt(tmp_path / "finestep_ones1_shift1.txt", np.column_stack((times, values)))
    values = figures(run_main(tmp_path).stdout)
    assert values["step_025_khz"] == pytest.approx(264.0, abs=0.3)


def test_mismatch_is_the_same_in_both_orders():
    low = finestep.steps({0: 24.4e6, 4: 24.16e6, 1: 24.4e6 - 0.25 * 230e3, 3: 24.4e6 - 0.75 * 250e3})
    high = finestep.steps({0: 24.4e6, 4: 24.16e6, 1: 24.4e6 - 0.25 * 250e3, 3: 24.4e6 - 0.75 * 230e3})
    assert low["mismatch_pct"] == pytest.approx(100 * 20 / 230)
    assert high["mismatch_pct"] == pytest.approx(low["mismatch_pct"])


def test_swapped_fine_states_fail(tmp_path):
    write_cases(tmp_path, swap=True)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "not positive" in result.stderr


def test_missing_case_fails(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "finestep_ones3_shift1.txt").unlink()
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "finestep_ones3_shift1.txt" in result.stderr


def test_garbled_line_fails(tmp_path):
    write_cases(tmp_path)
    path = tmp_path / "finestep_ones1_shift0.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1.2e-7 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert ":101:" in result.stderr


def test_truncated_waveform_fails(tmp_path):
    write_cases(tmp_path)
    path = tmp_path / "finestep_ones4_shift0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "do not cover" in result.stderr


def test_missing_case_in_steps_fails():
    with pytest.raises(finestep.StepError):
        finestep.steps({0: 24.4e6, 4: 24.16e6, 1: 24.34e6})


# the model bench's cases, without bs high throughout

def test_toggling_steps_without_the_static_case(tmp_path):
    write_cases(tmp_path, linger=0.25)
    (tmp_path / "finestep_ones4_shift0.txt").unlink()
    frequencies, result = finestep.measure(tmp_path, static=False)
    assert 4 not in frequencies and "static" not in result
    assert result["density_025"] == pytest.approx(300e3, abs=500)
    assert result["density_075"] == pytest.approx(260e3, abs=500)
    assert result["mismatch_pct"] == pytest.approx(15.38, abs=0.2)


def test_static_case_still_needed_by_the_bench(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "finestep_ones4_shift0.txt").unlink()
    with pytest.raises(OSError):
        finestep.measure(tmp_path)


def test_missing_toggling_case_fails_without_static():
    with pytest.raises(finestep.StepError):
        finestep.steps({0: 24.4e6, 1: 24.34e6}, static=False)


def test_deck_has_the_switch_that_the_model_bench_turns_off():
    deck = (Path(finestep.__file__).parent / "finestep.sp").read_text()
    assert deck.count(".csparam static_on=1") == 1
    guarded = deck.split("if static_on > 0.5", 1)[1].split("\nend\n", 1)[0]
    assert "alterparam ones = 4" in guarded and "wrdata finestep_ones4_shift0.txt" in guarded
