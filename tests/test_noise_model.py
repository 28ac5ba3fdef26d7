import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model as model  # noqa: E402
import noise_model as noise  # noqa: E402

CASE = Path(__file__).parent / "cases" / "filter_decisions.txt"


@pytest.mark.parametrize("kp, ki", [(model.TRACK_KP, model.TRACK_KI), (3, 15)])
def test_scalar_filter_is_the_vector_filter_on_the_decision_file(kp, ki):
    decisions = model.read_decisions(CASE)
    expected = model.filter_decisions(decisions, kp=kp, ki=ki)
    loop = noise.ScalarFilter(kp, ki)
    for k, dec in enumerate(decisions):
        word, bs = loop.clock(bool(dec))
        got = (word, bs, loop.gear, loop.counts, loop.control_word())
        want = (expected["dsm"][k], expected["bs"][k], expected["gear"][k], expected["counts"][k],
                expected["word"][k])
        assert got == want, f"cycle {k + 1}"


def test_scalar_filter_follows_noisy_wakes():
    trace = model.simulate(np.array([0.1, -0.3, 0.45]), np.array([0.3, 0.5, 0.77]), 240e3,
                           cycles=1500, noise_ps=20)
    for case in range(3):
        loop = noise.ScalarFilter()
        for k, dec in enumerate(trace["dec"][case]):
            _, bs = loop.clock(bool(dec))
            assert (bs, loop.gear, loop.control_word()) == (
                trace["bs"][case, k], trace["gear"][case, k], trace["word"][case, k]), (case, k)


def test_white_noise_variance_known_answer():
    sequence = noise.colored_noise(1 << 18, lambda f: np.full_like(f, 1e-2), np.random.default_rng(1))
    assert sequence.var() == pytest.approx(1e-2 * noise.F_REF / 2, rel=0.05)


def test_flicker_noise_falls_tenfold_a_decade():
    sequence = noise.colored_noise(1 << 20, lambda f: 1.0 / f, np.random.default_rng(2))
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2
    frequency = np.fft.rfftfreq(sequence.size, 1 / noise.F_REF)
    low = spectrum[(frequency > 900) & (frequency < 1100)].mean()
    high = spectrum[(frequency > 9000) & (frequency < 11000)].mean()
    assert low / high == pytest.approx(10, rel=0.25)


def test_colored_noise_refuses_a_negative_spectrum():
    with pytest.raises(ValueError):
        noise.colored_noise(1024, lambda f: -np.ones_like(f), np.random.default_rng(1))
    with pytest.raises(ValueError):
        noise.colored_noise(1, lambda f: f, np.random.default_rng(1))


def test_white_fm_known_answer():
    # 10 pA/rtHz into 80 pF at 0.5 V peak: 0.5 x 1e-22 / (4 pi^2 x (40 pC)^2)
    assert noise.white_fm_psd(1e-22, 80e-12, 0.5) == pytest.approx(7.916e-4, rel=1e-3)
    # half the amplitude, four times the noise
    assert noise.white_fm_psd(1e-22, 80e-12, 0.25) == pytest.approx(4 * 7.916e-4, rel=1e-3)


def test_phase_noise_known_answer():
    assert noise.phase_noise_dbc(1e3, 2e-2) == pytest.approx(-80.0)
    assert noise.phase_noise_dbc(1e4, 2e-2) == pytest.approx(-100.0)


def test_limit_cycle_bound_and_dither_at_240_khz():
    proportional = noise.proportional_step_hz(240e3)
    assert proportional == pytest.approx(1875.0)
    assert noise.dither_bound_s(proportional) == pytest.approx(30.07e-12, rel=1e-3)
    assert noise.dither_time_s(240e3) == pytest.approx(60.14e-12, rel=1e-3)
    # the later steps' triangular dither over a whole fine step: 2^16 / sqrt(24) of it
    assert noise.dither_time_s(240e3, 1) == pytest.approx(60.14e-12 * 16 / math.sqrt(2), rel=1e-3)
    # both scale with the fine step, so the ratio stays 2
    ratio = noise.dither_time_s(330e3) / noise.dither_bound_s(noise.proportional_step_hz(330e3))
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_sinc2_known_answers():
    assert np.allclose(noise.sinc2(np.ones(4000), 100), 1.0)
    assert np.allclose(noise.sinc2(np.tile([0, 1], 2000), 100), 0.5)
    assert np.allclose(noise.sinc2(np.tile([1, 0, 0, 0], 1000), 100), 0.25)
    with pytest.raises(ValueError):
        noise.sinc2(np.ones(150), 100)


def test_resolution_of_a_square_wave_in_density():
    # density 0.25 and 0.75 in blocks of 15000 cycles: a 100 Hz square wave of 0.25 fine steps
    block = 15000
    low = np.tile([1, 0, 0, 0], block // 4)
    high = np.tile([1, 1, 1, 0], block // 4)
    bits = np.concatenate([low, high] * 20)
    value = noise.resolution_hz(bits, 240e3, settle=0)
    assert value == pytest.approx(0.25 * 240e3, rel=0.05)


def test_resolution_refuses_a_short_run():
    with pytest.raises(ValueError):
        noise.resolution_hz(np.ones(5000), 240e3)


def test_loop_tracks_white_frequency_noise():
    # With strong white FM the tracked frequency noise dominates: sqrt(S x 3 kHz)
    run = noise.run_noisy(0.4, 240e3, 300_000, 1, white_fm=1.0)
    assert np.all(run.gear[noise.SETTLE_CYCLES:] == model.TRACK)
    assert noise.resolution_hz(run.bits, 240e3) == pytest.approx(math.sqrt(3e3), rel=0.2)


def test_quiet_loop_holds_its_density():
    bits = noise.run_noisy(0.4, 240e3, 60_000, 1).bits
    assert bits[noise.SETTLE_CYCLES:].mean() == pytest.approx(0.4, abs=0.005)
    with pytest.raises(ValueError):
        noise.run_noisy(1.2, 240e3, 1000, 1)
    with pytest.raises(ValueError):
        noise.run_noisy(0.4, 240e3, 1000, 1, comparator_s=-1e-12)


def test_random_time_error_of_a_run():
    run = noise.run_noisy(0.4, 240e3, 60_000, 1, comparator_s=10e-12, white_fm=4.0)
    # each step's dither has the rms of its formula, the first from its 256 cycles alone
    first = noise.random_time_error(run, 240e3, 0)
    assert first["dither"] == pytest.approx(noise.dither_time_s(240e3, 0), rel=0.1)
    last = noise.random_time_error(run, 240e3, 2)
    assert last["dither"] == pytest.approx(noise.dither_time_s(240e3, 2), rel=0.03)
    assert last["dither"] > 10 * first["dither"]
    terms = last
    assert terms["sample"] == pytest.approx(10e-12, rel=0.03)
    # sqrt(4 / 6 MHz) of a tank cycle a period, 0.034 ps
    assert terms["dco"] == pytest.approx(math.sqrt(4 / 6e6) / noise.F_TANK, rel=0.03)
    assert terms["total"] == pytest.approx(math.sqrt(terms["dither"] ** 2 + terms["sample"] ** 2
                                                     + terms["dco"] ** 2))
    # the dither term follows the fine step that this run was given
    assert noise.random_time_error(run, 480e3, 2)["dither"] == pytest.approx(2 * terms["dither"])


def test_random_time_error_needs_tracking_cycles():
    run = noise.run_noisy(0.4, 240e3, 200, 1)
    with pytest.raises(ValueError):
        noise.random_time_error(run, 240e3)
    # a run that never reaches the last step cannot judge it
    with pytest.raises(ValueError):
        noise.random_time_error(noise.run_noisy(0.4, 240e3, 2000, 1), 240e3, 2)


def test_reading_error_known_answers():
    quarter = np.tile([1, 0, 0, 0], 2000)
    assert noise.reading_error_hz(quarter, np.full(8000, 0.25), 240e3, decimation=100) == pytest.approx((0, 0))
    # a reading 0.05 of a fine step low, 12 kHz at 240 kHz, and the same above it
    assert noise.reading_error_hz(quarter, np.full(8000, 0.3), 240e3, decimation=100)[0] == pytest.approx(12e3)
    assert noise.reading_error_hz(quarter, np.full(8000, 0.2), 240e3, decimation=100)[1] == pytest.approx(12e3)
    with pytest.raises(ValueError):
        noise.reading_error_hz(quarter, np.full(7999, 0.25), 240e3, decimation=100)
    with pytest.raises(ValueError):
        noise.reading_error_hz(quarter[:150], np.full(150, 0.25), 240e3, decimation=100)


def test_the_last_step_lags_a_fast_ramp():
    # 48 kHz over 200 ms is within the last step's slew, over 20 ms it is not
    slow, _ = noise.ramp_error_hz(200, 240e3)
    fast, _ = noise.ramp_error_hz(20, 240e3)
    assert slow < 40 and fast > 80
    with pytest.raises(ValueError):
        noise.ramp_error_hz(20, 240e3, density=0.9)
    with pytest.raises(ValueError):
        noise.ramp_error_hz(0, 240e3)
