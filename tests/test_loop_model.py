import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model as model  # noqa: E402

LEAD = model.LEAD_CYCLES
LONG_WINDOW = 2 * model.LONG_SPAN - 1
THREE_EIGHTHS = [1, 0, 0, 1, 0, 1, 0, 0]


def crossing_then(pattern, first=(0, 0, 1)):
    """Two low decisions, a rise (the crossing), then the pattern repeated."""
    return list(first) + pattern


def test_search_holds_then_turns():
    out = model.filter_decisions([0] * 20)
    assert out["gear"] == [model.SEARCH] * 20
    assert out["bs"] == [1] * model.SEARCH_TURN + [0] * (20 - model.SEARCH_TURN)


def test_crossing_sets_the_polarity_from_the_motion():
    # moving down (bs = 1), the decision rises at the falling crossing: polarity 1
    down = model.filter_decisions([0, 0, 1, 1, 0])
    assert down["gear"][2] == model.ESTIMATE
    assert down["bs"][2:] == [0, 0, 1]
    # after the turn, moving up, a rising decision is the rising crossing: polarity 0
    up = model.filter_decisions([0] * 16 + [1, 1, 0])
    assert up["gear"][16] == model.ESTIMATE
    assert up["bs"][16:] == [1, 1, 0]


def test_estimate_known_answer():
    decisions = crossing_then(THREE_EIGHTHS * 12)
    out = model.filter_decisions(decisions)
    done = 2 + LEAD + LONG_WINDOW
    assert out["gear"][done - 1] == model.ESTIMATE and out["gear"][done] == model.TRACK
    # bs follows the decision, inverted by polarity 1
    assert out["bs"][3:11] == [1 - d for d in THREE_EIGHTHS]
    # a period-8 pattern of five early decisions in eight fills any window exactly
    assert out["word"][done] == 5 * 2 ** model.WORD_BITS // 8
    assert out["counts"][done] == 640 << 12
    flipped = model.filter_decisions(crossing_then([1 - d for d in THREE_EIGHTHS] * 12))
    assert flipped["word"][done] == 3 * 2 ** model.WORD_BITS // 8


def test_late_crossing_takes_the_short_window():
    decisions = [0] * 10 + [1] + THREE_EIGHTHS * 8
    out = model.filter_decisions(decisions)
    short = 10 + LEAD + 2 * model.SHORT_SPAN - 1
    assert out["gear"][short - 1] == model.ESTIMATE and out["gear"][short] == model.TRACK


def test_tracking_steps():
    decisions = crossing_then(THREE_EIGHTHS * 12)
    done = 2 + LEAD + LONG_WINDOW
    out = model.filter_decisions(decisions, kp=9, ki=9)
    before = out["counts"][done]
    lfsr, last = model.LFSR_SEED, 0
    # polarity 1, so decision 1 means late: the integrator steps down
    for k in range(done + 1, done + 9):
        late = decisions[k] == 1
        step = -(1 << 9) if late else 1 << 9
        assert out["counts"][k] - before == step
        lfsr = int(model.lfsr_next(lfsr))
        integer = out["counts"][k] >> model.FRACTION_BITS
        assert out["dsm"][k] == integer + (-(1 << 9) if late else 1 << 9)
        assert out["dither"][k] == lfsr >> (16 - model.DITHER_BITS)
        assert out["step"][k] == 0
        before = out["counts"][k]


def steady_tracking(cycles):
    """A wake whose decisions alternate once it tracks, so the integrator steps up and down."""
    lead = crossing_then(THREE_EIGHTHS * 12)
    return lead, lead + [k % 2 for k in range(cycles)]


def test_gains_step_down_after_256_and_2304_cycles():
    lead, decisions = steady_tracking(2400)
    out = model.filter_decisions(decisions, kp=9, ki=9)
    first = out["gear"].index(model.TRACK) + 1
    steps = out["step"][first:]
    assert steps[:256] == [0] * 256
    assert steps[256:2304] == [1] * 2048
    assert set(steps[2304:]) == {2}
    counts = np.array(out["counts"])
    # integrator steps of 2^9, 2^5 and 2^1 counts
    for index, size in ((first + 100, 1 << 9), (first + 1000, 1 << 5), (first + 2350, 1 << 1)):
        assert abs(counts[index] - counts[index - 1]) == size
    # the proportional kick falls from 2^9 to 2^5 in the last step
    for index, kick in ((first + 1000, 1 << 9), (first + 2350, 1 << 5)):
        integer = counts[index] >> model.FRACTION_BITS
        assert abs(out["dsm"][index] - integer) == kick


def test_step_shifts_stop_at_zero():
    assert model.step_shifts(9, 9, 2) == (5, 1)
    assert model.step_shifts(3, 5, 2) == (0, 0)
    assert model.step_shifts(3, 5, 1) == (3, 1)


def test_wide_dither_spans_a_fine_step():
    # the generator's published first output from seed 2463534242
    assert model.xorshift_next(2463534242) == 723471715
    state, values = model.WIDE_SEED, []
    for _ in range(100_000):
        state = model.xorshift_next(state)
        values.append(model.wide_dither(state))
    values = np.array(values)
    assert values.min() >= 0 and values.max() <= model.WORD - 2
    # triangular: mean half a word, rms a word over sqrt(24)
    assert values.mean() == pytest.approx(model.WORD / 2, rel=0.01)
    assert values.std() == pytest.approx(model.WORD / np.sqrt(24), rel=0.02)


def test_wide_dither_reaches_the_delta_sigma_after_256_cycles():
    lead, decisions = steady_tracking(300)
    out = model.filter_decisions(decisions)
    first = out["gear"].index(model.TRACK) + 1 + 256
    state = model.WIDE_SEED
    for k in range(first, first + 20):
        state = model.xorshift_next(state)
        assert out["dither"][k] == model.wide_dither(state)


def test_run_of_100_falls_back():
    lead = crossing_then(THREE_EIGHTHS * 12)
    almost = model.filter_decisions(lead + [1] * (model.RUN_LIMIT - 1))
    assert almost["gear"][-1] == model.TRACK
    out = model.filter_decisions(lead + [1] * model.RUN_LIMIT)
    assert out["gear"][-1] == model.SEARCH
    # in the last step a run of 150 steps back to the middle step, where 100 more fall back
    # the steady part ends on a 0, so the run starts with the added decisions
    _, settled = steady_tracking(2401)
    slow = model.filter_decisions(settled + [1] * 150)
    assert slow["step"][-2:] == [2, 2] and slow["gear"][-1] == model.TRACK
    back = model.filter_decisions(settled + [1] * 151)
    assert back["step"][-1] == 1 and back["gear"][-1] == model.TRACK
    assert model.filter_decisions(settled + [1] * 249)["gear"][-1] == model.TRACK
    assert model.filter_decisions(settled + [1] * 250)["gear"][-1] == model.SEARCH
    # a long run while estimating is no fall-back
    estimating = model.filter_decisions([0, 0, 1] + [1] * 60)
    assert estimating["gear"][-1] == model.ESTIMATE


def test_saturates_at_both_ends():
    lead = crossing_then(THREE_EIGHTHS * 12)
    top = model.filter_decisions(lead + [0] * 70, kp=3, ki=15)
    assert max(top["counts"]) == model.INTEGRATOR_TOP
    assert top["dsm"][-1] == model.WORD - 1
    bottom = model.filter_decisions(lead + [1] * 90, kp=3, ki=15)
    assert min(bottom["counts"]) == 0
    assert bottom["dsm"][-1] == 0


def test_simulate_agrees_with_filter_on_its_own_decisions():
    for phase, density in ((0.3, 0.37), (-0.45, 0.8)):
        trace = model.simulate(phase, density, 240e3, cycles=150)
        out = model.filter_decisions(trace["dec"].tolist())
        for name in ("counts", "word", "dsm", "bs", "gear"):
            assert trace[name].tolist() == out[name]


def test_wake_reaches_the_density():
    trace = model.simulate(0.1, 0.37, 240e3, cycles=300)
    assert trace["gear"][-1] == model.TRACK
    assert abs(trace["word"][-64:].mean() - 0.37 * 2 ** model.WORD_BITS) < 1.5


def test_lfsr_is_maximal():
    state, seen = model.LFSR_SEED, set()
    while state not in seen:
        seen.add(state)
        state = int(model.lfsr_next(state))
    assert len(seen) == 65535 and state == model.LFSR_SEED


def test_noise_is_seeded():
    first = model.simulate(0.0, 0.4, 240e3, cycles=40, noise_ps=15.0)
    second = model.simulate(0.0, 0.4, 240e3, cycles=40, noise_ps=15.0)
    assert np.array_equal(first["dec"], second["dec"])
    # far from the crossing, 15 ps (0.00036 cycle) cannot flip a decision
    quiet = model.simulate(0.25, 0.5, 240e3, cycles=1)
    noisy = model.simulate(0.25, 0.5, 240e3, cycles=1, noise_ps=15.0)
    assert quiet["dec"][0] == noisy["dec"][0] == 1


def test_lock_cycle_known_answers():
    # a step: locked from the first cycle at the final value
    step = np.r_[np.full(50, 100.0), np.full(100, 10.0)]
    assert model.lock_cycle(step, 10.0)[0] == 50
    # a word 2.8 LSB off its reference never locks, 1.9 LSB off locks at once
    assert model.lock_cycle(np.full(100, 12.8), 10.0)[0] == -1
    assert model.lock_cycle(np.full(100, 11.9), 10.0)[0] == 0
    # hunting 8 LSB either side until cycle 60: an 8-cycle mean would hide it
    hunting = np.r_[10.0 + 8.0 * (-1.0) ** np.arange(60), np.full(40, 10.0)]
    assert model.lock_cycle(hunting, 10.0)[0] == 60
    # settles early, then leaves: never locked
    late = np.r_[np.full(100, 10.0), np.full(50, 100.0)]
    assert model.lock_cycle(late, 10.0)[0] == -1


def test_lock_waits_for_tracking():
    word = np.full((1, 100), 64.0)
    tracking = np.r_[np.zeros(30, dtype=bool), np.ones(70, dtype=bool)][None, :]
    assert model.lock_cycle(word, [64.0])[0] == 0
    assert model.lock_cycle(word, [64.0], tracking=tracking)[0] == 30
    with pytest.raises(ValueError):
        model.lock_cycle(word, [64.0], tracking=tracking[:, :50])


def test_settled_value_is_the_tail_mean():
    trace = np.r_[np.zeros(2000), np.full(1000, 7.0)]
    assert model.settled_value(trace)[0] == pytest.approx(7.0)
    with pytest.raises(ValueError):
        model.settled_value(np.zeros(10))


def test_worst_lock_time_in_both_orders():
    fast = np.r_[np.full(10, 100.0), np.zeros(140)]
    slow = np.r_[np.full(40, 100.0), np.zeros(110)]
    for rows in ([fast, slow], [slow, fast]):
        times = model.lock_time_us(np.array(rows), np.zeros(2))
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
        model.lock_cycle(np.zeros((2, 10)), np.zeros(3))
    with pytest.raises(ValueError):
        model.lock_cycle(np.r_[np.zeros(100), np.nan], 0.0)
    with pytest.raises(ValueError):
        model.frequency_error_hz(np.zeros(10))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n0\nx\n")
    with pytest.raises(ValueError):
        model.read_decisions(garbled)
    script = Path(model.__file__)
    for args in (["--phases", "x"], ["--kp", "16"], ["--decisions", str(garbled)],
                 ["--decisions", str(tmp_path / "missing.txt")], ["--fine-khz", "-1"]):
        result = subprocess.run([sys.executable, str(script)] + args,
                                capture_output=True, text=True)
        assert result.returncode != 0, args


def coarse_table(top_hz=27.3e6, bottom_hz=22.6e6, fine_hz=240e3, inductance=550e-9):
    """Free-running frequencies of 32 codes, evenly spaced in capacitance, with the fine DAC off and on."""
    capacitance = lambda f: 1 / ((2 * np.pi * f) ** 2 * inductance)  # noqa: E731
    codes = np.linspace(capacitance(top_hz), capacitance(bottom_hz), 32)
    fine = 2 * fine_hz / 24e6 * capacitance(24e6)
    frequency = lambda c: 1 / (2 * np.pi * np.sqrt(inductance * c))  # noqa: E731
    return frequency(codes), frequency(codes + fine)


def test_user_trim_scanning_down_ends_at_24_mhz_with_27_mhz_in_range():
    f_off, f_on = coarse_table()
    assert f_off[0] > 27e6 > f_on[3]
    code, harmonic, density = model.user_trim(f_off, f_on)
    assert harmonic == 8
    assert abs(density - 0.4) < 0.3
    assert f_on[code] < 24e6 < f_off[code]


def test_same_rule_scanning_up_would_end_at_27_mhz():
    # The hazard the rule avoids: codes given in reverse order are scanned from code 0 upwards.
    f_off, f_on = coarse_table()
    code, harmonic, _ = model.user_trim(f_off[::-1], f_on[::-1])
    assert harmonic == 9


def test_user_trim_without_27_mhz_and_without_any_lock():
    f_off, f_on = coarse_table(top_hz=26.6e6)
    assert model.user_trim(f_off, f_on)[1] == 8
    with pytest.raises(ValueError):
        model.user_trim(f_off[:5], f_off[:5] - 100e3)
    with pytest.raises(ValueError):
        model.user_trim(f_off, f_on[:3])


def test_harmonic_density_known_answer_and_swapped_states():
    assert model.harmonic_density(24.1e6, 23.85e6, 8) == pytest.approx(0.4)
    assert model.harmonic_density(27.1e6, 26.85e6, 9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        model.harmonic_density(23.85e6, 24.1e6, 8)


@pytest.mark.xfail(strict=True, reason="listed miss: a touch within a wake is not re-acquired until the "
                   "next wake (signoff/pending, touch-reacquisition)")
def test_touch_step_is_reacquired():
    # -0.4 % inductance: 48 kHz, 0.2 of a 240 kHz fine step; the loop slips cycles
    # in runs of about 30 decisions, which never reach the run limit
    result = model.step_response(0.4, 0.6, 240e3, step_us=300.0, run_us=1000.0, phases=4)
    assert np.isfinite(result["ready_us"]) and result["ready_us"] < 150
    assert result["final_lsb"] < model.LOCK_LSB


def test_small_step_is_tracked_without_a_search():
    result = model.step_response(0.4, 0.405, 240e3, step_us=300.0, run_us=1000.0, phases=4)
    assert result["left_after_us"] == np.inf
    assert result["final_lsb"] < model.LOCK_LSB
