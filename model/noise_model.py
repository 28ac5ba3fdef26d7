"""Errors and noise of the teatouchlock loop over long runs, on the bit-exact filter of loop_model."""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

import loop_model as lm

BOLTZMANN = 1.380649e-23
F_REF = lm.F_REF
F_TANK = lm.F_TANK
REFERENCE_JITTER_S = 2e-12
ONE_SECOND = 3_000_000
BANDWIDTH_HZ = 3e3
# A sinc2 of decimation M has a noise bandwidth of f_ref / (3 M) for white input,
# so M = 333 puts it at 3 kHz.
DECIMATION = int(round(F_REF / (3 * BANDWIDTH_HZ)))
SETTLE_CYCLES = 6000
# limit-cycle criterion: delay of the filter in reference cycles, and the divide ratio
CRITERION_DELAY = 1
DIVIDE = lm.TANK_PER_REF
# Gamma_rms^2 of a sinusoidal LC tank's impulse sensitivity function
ISF_RMS_SQUARED = 0.5


class ScalarFilter:
    """One wake of the loop filter and delta-sigma on plain integers, twin of loop_model.Filter.

    The long runs need millions of cycles of a single case, where numpy's
    per-call cost dominates, so this class repeats Filter.clock with Python ints.
    """

    def __init__(self, kp=lm.TRACK_KP, ki=lm.TRACK_KI):
        lm.check_shifts(kp, ki)
        self.kp, self.ki = kp, ki
        self.gear = lm.SEARCH
        self.count = 0
        self.cycle = 0
        self.started = False
        self.last_dec = False
        self.upward = False
        self.polarity = False
        self.span = lm.LONG_SPAN
        self.triangle = 0
        self.run = 0
        self.counts = lm.MID_SCALE
        self.accumulator = 0
        self.bs = 0
        self.lfsr = lm.LFSR_SEED
        self.wide = lm.WIDE_SEED
        self.dither = 0
        self.tracked = 0
        self.step = 0
        self.shifts = [tuple(int(value) for value in lm.step_shifts(kp, ki, step)) for step in range(3)]

    def clock(self, dec):
        """One clk_dlf edge on a decision (bool). Returns the delta-sigma word and bs."""
        search = self.gear == lm.SEARCH
        estimate = self.gear == lm.ESTIMATE
        crossing = search and self.started and dec != self.last_dec
        if crossing:
            self.polarity = dec if self.bs == 1 else not dec
        early = dec != self.polarity

        if self.gear == lm.TRACK:
            return self._track(dec, early)

        # search and estimate
        word = self.counts >> lm.FRACTION_BITS
        bs = (0 if self.upward else 1) if (search and not crossing) else int(early)
        count = self.count + 1
        position = count - lm.LEAD_CYCLES
        weight = 0 if position <= 0 else (position if position <= self.span else 2 * self.span - position)
        triangle = self.triangle + (weight if early else 0)
        done = estimate and count == lm.LEAD_CYCLES + 2 * self.span - 1
        if done:
            log_span = 5 if self.span == lm.LONG_SPAN else 4
            self.counts = min(triangle << (lm.INTEGRATOR_BITS - 2 * log_span), lm.INTEGRATOR_TOP)
            self.accumulator = lm.HALF
        self.triangle = triangle if estimate else 0
        if crossing:
            self.span = lm.SHORT_SPAN if self.cycle > lm.LATE_CROSSING else lm.LONG_SPAN
        if search and not crossing and count == lm.SEARCH_TURN:
            self.upward = not self.upward
        self.count = 0 if (crossing or done) else count & lm.COUNT_TOP
        if crossing:
            self.gear = lm.ESTIMATE
        elif done:
            self.gear = lm.TRACK
        self.started = True
        self.run = 1
        self.last_dec = dec
        self.cycle = min(self.cycle + 1, 255)
        self.bs = bs
        self.dither = 0
        self.tracked = 0
        self.step = 0
        return word, bs

    def _track(self, dec, early):
        step = (self.tracked >= lm.STEP_CYCLES[0]) + (self.tracked >= lm.STEP_CYCLES[1])
        kp, ki = self.shifts[step]
        increment = 1 << ki
        integrated = self.counts + increment if early else self.counts - increment
        integrated = min(max(integrated, 0), lm.INTEGRATOR_TOP)
        kick = 1 << kp
        word = (integrated >> lm.FRACTION_BITS) + (kick if early else -kick)
        word = min(max(word, 0), lm.WORD - 1)

        lfsr = lm.lfsr_next(self.lfsr)
        if step == 0:
            dither = lfsr >> (16 - lm.DITHER_BITS)
        else:
            self.wide = lm.xorshift_next(self.wide)
            dither = lm.wide_dither(self.wide)
        total = self.accumulator + word + dither
        bs = 1 if total >= lm.WORD else 0
        run = 1 if (dec != self.last_dec or not self.started) else min(self.run + 1, lm.RUN_TOP)

        self.counts = integrated
        self.accumulator += word - bs * lm.WORD
        self.triangle = 0
        self.last_dec = dec
        self.bs = bs
        self.lfsr = lfsr
        self.dither = dither
        self.step = step
        if step == 2 and run >= lm.STEP_BACK_RUN:
            self.started = True
            self.run = 0
            self.cycle = min(self.cycle + 1, 255)
            self.tracked = lm.STEP_CYCLES[0]
        elif step < 2 and run >= lm.RUN_LIMIT:
            self.gear = lm.SEARCH
            self.upward = False
            self.count = 0
            self.started = False
            self.run = 0
            self.cycle = 0
            self.tracked = 0
        else:
            self.started = True
            self.run = run
            self.cycle = min(self.cycle + 1, 255)
            self.tracked = min(self.tracked + 1, lm.STEP_CYCLES[-1])
        return word, bs

    def control_word(self):
        return self.counts >> lm.WORD_SHIFT


def colored_noise(cycles, psd, rng, rate=F_REF):
    """Gaussian sequence at the given rate whose one-sided spectrum is psd(f), zero at DC."""
    if cycles < 2:
        raise ValueError("need at least two samples")
    white = rng.standard_normal(cycles)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(cycles, 1 / rate)
    density = np.asarray(psd(frequency[1:]), dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("spectrum must be finite and not negative")
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density * rate / 2)
    return np.fft.irfft(spectrum * shape, n=cycles)


def white_fm_psd(tank_noise_a2, tank_capacitance, amplitude):
    """One-sided frequency-noise density (Hz^2/Hz) of the tank's equivalent noise current.

    From the impulse sensitivity function: L(df) = Gamma^2 in^2 / (2 q^2 (2 pi df)^2),
    so S_phi = 2 L and S_nu = df^2 S_phi = Gamma^2 in^2 / (4 pi^2 q^2), with q the
    tank's peak charge.
    """
    charge = tank_capacitance * amplitude
    return ISF_RMS_SQUARED * tank_noise_a2 / (4 * math.pi ** 2 * charge ** 2)


def phase_noise_dbc(offset_hz, white_fm, flicker_fm_at_1k=0.0):
    """L(offset) in dBc/Hz from the frequency-noise density: S_nu / (2 offset^2)."""
    s_nu = white_fm + flicker_fm_at_1k * 1e3 / offset_hz
    return 10 * math.log10(s_nu / (2 * offset_hz ** 2))


def dither_bound_s(proportional_hz, f_dco=F_TANK, delay=CRITERION_DELAY, divide=DIVIDE):
    """Limit-cycle bound on the random time error, the reference paper's equation (11).

    Rebuilt from its variables (the text copy is garbled there): the rms time error
    must reach (1 + D) N beta K_DCO / (sqrt(3) f_dco^2), with beta K_DCO the
    proportional step in Hz.
    """
    return (1 + delay) * divide * proportional_hz / (math.sqrt(3) * f_dco ** 2)


def proportional_step_hz(fine_step_hz, kp=lm.TRACK_KP):
    return fine_step_hz * (1 << kp) / lm.WORD


def dither_time_s(fine_step_hz, step=0):
    """rms time error that the delta-sigma's dither leaves at the sample in a tracking step.

    A dither u(k) at the quantiser leaves u(k) / 2^16 of a fine step's phase in the
    tank. The first step's u is uniform over 2^12 values, the later steps' the sum
    of two uniform 15-bit fields.
    """
    phase = fine_step_hz / F_REF / F_TANK / lm.WORD
    if step == 0:
        return (1 << lm.DITHER_BITS) * phase / math.sqrt(12)
    return math.sqrt(2) * (1 << lm.WIDE_FIELD) * phase / math.sqrt(12)


class NoisyRun(NamedTuple):
    """A long wake, per cycle: bs, gear, the tracking step (-1 outside tracking), the dither and the
    random tank-phase errors (cycles)."""
    bits: np.ndarray
    gear: np.ndarray
    step: np.ndarray
    dither: np.ndarray
    sample: np.ndarray
    wander: np.ndarray


def random_time_error(run, fine_step_hz, step=0, minimum_cycles=lm.STEP_CYCLES[0]):
    """rms random time error (s) at the phase detector over the run's cycles in one tracking step.

    The dither term is the phase that the dither of this run leaves in the tank,
    step x u(k) / 2^16, the sample term the comparator and reference errors drawn
    at each sample, and the DCO term the tank phase that its noise adds over one
    reference period. The first step lasts STEP_CYCLES[0] cycles a wake, which is
    the least that is measured.
    """
    tracking = run.step == step
    if np.count_nonzero(tracking) < minimum_cycles:
        raise ValueError(f"too few cycles in tracking step {step} to measure the random time error")
    step = fine_step_hz / F_REF
    terms = {
        "dither": float(np.std(run.dither[tracking] * step / lm.WORD)) / F_TANK,
        "sample": float(np.std(run.sample[tracking])) / F_TANK,
        "dco": float(np.std(run.wander[tracking])) / F_TANK,
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def run_noisy(density, fine_step_hz, cycles, seed, comparator_s=0.0, reference_s=0.0,
              white_fm=0.0, flicker_fm=None, start_phase=0.1, kp=lm.TRACK_KP, ki=lm.TRACK_KI):
    """One wake of cycles reference periods with the block noise, as a NoisyRun.

    comparator_s and reference_s are rms time errors at each sample, white_fm the
    DCO's one-sided white frequency noise (Hz^2/Hz) and flicker_fm a function of f
    giving the rest of its frequency noise (the tail current's flicker through the
    pushing).
    """
    if not 0 <= density <= 1:
        raise ValueError("density must lie in 0 to 1")
    if not fine_step_hz > 0 or cycles < 1:
        raise ValueError("need a positive fine step and at least one cycle")
    if min(comparator_s, reference_s, white_fm) < 0:
        raise ValueError("noise levels must not be negative")
    rng = np.random.default_rng(seed)
    step = fine_step_hz / F_REF
    drift = density * step
    sample_noise = math.hypot(comparator_s, reference_s) * F_TANK * rng.standard_normal(cycles)
    # tank phase (cycles) gained by the DCO's frequency noise over each reference period
    walk = math.sqrt(white_fm / (2 * F_REF)) * rng.standard_normal(cycles)
    if flicker_fm is not None:
        walk += colored_noise(cycles, flicker_fm, rng) / F_REF

    loop = ScalarFilter(kp, ki)
    bs_out = np.zeros(cycles, dtype=np.int8)
    gear_out = np.zeros(cycles, dtype=np.int8)
    step_out = np.zeros(cycles, dtype=np.int8)
    dither_out = np.zeros(cycles, dtype=np.int32)
    phase = start_phase
    bs = 0
    late = 1 - lm.DLF_DELAY
    noise = sample_noise.tolist()
    wander = walk.tolist()
    for k in range(cycles):
        sample = phase + noise[k]
        dec = sample - math.floor(sample) < 0.5
        tracking = loop.gear == lm.TRACK
        _, bs_new = loop.clock(dec)
        phase += drift - step * (lm.DLF_DELAY * bs + late * bs_new) + wander[k]
        bs = bs_new
        bs_out[k] = bs
        gear_out[k] = loop.gear
        step_out[k] = loop.step if tracking else -1
        dither_out[k] = loop.dither
    return NoisyRun(bs_out, gear_out, step_out, dither_out, sample_noise, walk)


def sinc2(bits, decimation=DECIMATION):
    """Sinc2 decimation of a bitstream: a triangle of 2 M - 1 taps, every M-th output, unit DC gain."""
    bits = np.asarray(bits, dtype=float)
    if decimation < 1 or bits.size < 2 * decimation:
        raise ValueError("bitstream shorter than two decimation periods")
    box = np.ones(decimation) / decimation
    filtered = np.convolve(np.convolve(bits, box, mode="valid"), box, mode="valid")
    return filtered[::decimation]


def resolution_hz(bits, fine_step_hz, decimation=DECIMATION, settle=SETTLE_CYCLES):
    """rms frequency error of the decimated bitstream after the settling cycles, in Hz."""
    bits = np.asarray(bits)
    if bits.size <= settle + 4 * decimation:
        raise ValueError("run too short for the settling time and the decimation")
    samples = sinc2(bits[settle:], decimation) * fine_step_hz
    return float(np.std(samples))


def bitstream_spectrum(bits, fine_step_hz, segment=1 << 16, settle=SETTLE_CYCLES):
    """One-sided spectrum of the frequency estimate bs x fine step (Hz^2/Hz), Hann-windowed Welch."""
    data = (np.asarray(bits[settle:], dtype=float) - np.mean(bits[settle:])) * fine_step_hz
    if data.size < segment:
        raise ValueError("run shorter than one spectrum segment")
    window = np.hanning(segment)
    scale = 2 / (F_REF * np.sum(window ** 2))
    count = 0
    total = np.zeros(segment // 2 + 1)
    for start in range(0, data.size - segment + 1, segment // 2):
        piece = data[start:start + segment]
        total += np.abs(np.fft.rfft(window * (piece - piece.mean()))) ** 2
        count += 1
    return np.fft.rfftfreq(segment, 1 / F_REF), total * scale / count


def ramp_error_hz(ramp_ms, fine_step_hz, density=0.3, swing=0.2, settle_ms=2.0, after_ms=10.0, start_phase=0.1):
    """rms and peak error (Hz) of the sinc2 reading while the density ramps by swing over ramp_ms.

    The loop wakes at density, has settle_ms to reach its last tracking step, and is
    read from the start of the ramp to after_ms past its end, against the sinc2 of
    the true density. No noise is added.
    """
    if not (ramp_ms > 0 and settle_ms > 0 and after_ms > 0):
        raise ValueError("ramp, settling and after times must be positive")
    if not (0 <= density <= 1 and 0 <= density + swing <= 1):
        raise ValueError("the ramp must stay within densities 0 to 1")
    start = int(round(settle_ms * 1e-3 * F_REF))
    length = int(round(ramp_ms * 1e-3 * F_REF))
    cycles = start + length + int(round(after_ms * 1e-3 * F_REF))
    target = np.full(cycles, density + swing)
    target[:start] = density
    target[start:start + length] = density + swing * np.arange(length) / length
    step = fine_step_hz / F_REF
    loop = ScalarFilter()
    bits = np.zeros(cycles)
    phase, bs = start_phase, 0
    for k, value in enumerate(target.tolist()):
        _, bs_new = loop.clock(phase - math.floor(phase) < 0.5)
        phase += value * step - step * (lm.DLF_DELAY * bs + (1 - lm.DLF_DELAY) * bs_new)
        bs = bs_new
        bits[k] = bs
    return reading_error_hz(bits[start:], target[start:], fine_step_hz)


def reading_error_hz(bits, density, fine_step_hz, decimation=DECIMATION):
    """rms and peak (Hz) of the sinc2 reading of bits less the sinc2 of the true density, cycle by cycle."""
    bits = np.asarray(bits, dtype=float)
    density = np.asarray(density, dtype=float)
    if bits.shape != density.shape:
        raise ValueError("one true density per bit is needed")
    error = (sinc2(bits, decimation) - sinc2(density, decimation)) * fine_step_hz
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop's reading while a finger ramps the density (model)")
    parser.add_argument("--ramp-ms", type=float, nargs="+", required=True)
    parser.add_argument("--fine-khz", type=float, default=240.0)
    parser.add_argument("--swing", type=float, default=0.2, help="density change over the ramp")
    args = parser.parse_args(argv)
    for ramp_ms in args.ramp_ms:
        rms, peak = ramp_error_hz(ramp_ms, args.fine_khz * 1e3, swing=args.swing)
        tag = f"{ramp_ms:g}ms"
        print(f"ramp_error_rms_hz_{tag} = {rms:.1f}")
        print(f"ramp_error_peak_hz_{tag} = {peak:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
