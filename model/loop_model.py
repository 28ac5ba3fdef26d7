#!/usr/bin/env python3
"""Behavioural model of the teatouchlock loop, bit for bit with rtl/loopfilter.sv and rtl/dsm.sv."""

import argparse
import sys

import numpy as np

F_REF = 3e6
F_TANK = 24e6
TANK_PER_REF = 8

# words
DSM_BITS = 16
WORD = 1 << DSM_BITS
# The control word is the top WORD_BITS of the integrator; FRACTION_BITS below the
# delta-sigma LSB carry the small tracking integral steps.
WORD_BITS = 7
FRACTION_BITS = 6
INTEGRATOR_BITS = DSM_BITS + FRACTION_BITS
INTEGRATOR_TOP = (1 << INTEGRATOR_BITS) - 1
WORD_SHIFT = INTEGRATOR_BITS - WORD_BITS
MID_SCALE = 1 << (INTEGRATOR_BITS - 1)
HALF = WORD // 2

# gears
SEARCH, ESTIMATE, TRACK = range(3)
SEARCH_TURN = 15
LATE_CROSSING = 6
LEAD_CYCLES = 6
LONG_SPAN = 32
SHORT_SPAN = 16
COUNT_TOP = 127
# Tracking lowers its gains in two steps: ki by 4 after STEP_CYCLES[0] cycles, then
# kp by 4 and ki by 8 after STEP_CYCLES[1]. The slow last step no longer answers the
# beat of the bitstream's pattern near simple fractions of the density. Its slew is
# small, so a run of STEP_BACK_RUN equal decisions there sends it back to the middle
# step, where a frequency ramp is caught up with, instead of to the search.
STEP_CYCLES = (256, 2304)
KP_DROP = (0, 0, 4)
KI_DROP = (0, 4, 8)
RUN_LIMIT = 100
STEP_BACK_RUN = 150
RUN_TOP = 255
# The delta-sigma adds a dither u_k to its quantiser's input, which is the same as
# adding u_k - u_k-1 to its word, so the tank phase carries u_k x fine step / 2^16.
# The first step takes u from the top 12 bits of a 16-bit LFSR, 1/16 of a fine step
# wide, against the loop's own limit cycles. The later steps take the sum of two
# 15-bit fields of a 32-bit xorshift generator, triangular over a whole fine step,
# so the delta-sigma's own pattern near simple fractions turns into noise.
DITHER_BITS = 12
LFSR_SEED = 0xACE1
WIDE_SEED = 0x2545F491
WIDE_FIELD = 15

# tracking shifts of the bench and the datasheet: 1 word LSB and 1/64 of it
TRACK_KP = DSM_BITS - WORD_BITS
TRACK_KI = TRACK_KP + FRACTION_BITS - 6

# Reference periods from pd falling to the first comparator sample, with pd
# falling just after a clk_cmp edge (the slow case): two synchroniser edges,
# en, one cycle to the bank's new code, two of settle, one more to the kick,
# five more until clk_cmp runs.
CYCLES_TO_FIRST_SAMPLE = 12
# The filter and delta-sigma update a quarter period after each sample.
DLF_DELAY = 0.25
RUN_US = 52.0
SETTLED_CYCLES = 3000
SETTLED_WINDOW = 1000
FINAL_CYCLES = 64
LOCK_LSB = 2.0
NOISE_SEED = 1


def check_shifts(kp, ki):
    for name, value in (("kp", kp), ("ki", ki)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 15:
            raise ValueError(f"{name} is a 4-bit shift, got {value!r}")


def lfsr_next(state):
    """16-bit Fibonacci LFSR, taps 16, 14, 13 and 11."""
    feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) | feedback) & 0xFFFF


def xorshift_next(state):
    """32-bit xorshift generator, shifts 13, 17 and 5."""
    state = state ^ ((state << 13) & 0xFFFFFFFF)
    state = state ^ (state >> 17)
    return state ^ ((state << 5) & 0xFFFFFFFF)


def wide_dither(state):
    """Sum of the generator's top and bottom 15-bit fields, 0 to 2^16 - 2."""
    return (state >> (32 - WIDE_FIELD)) + (state & ((1 << WIDE_FIELD) - 1))


def tracking_step(tracked):
    """Gain step (0, 1 or 2) after this many tracking cycles."""
    return (np.asarray(tracked) >= STEP_CYCLES[0]).astype(np.int64) + (np.asarray(tracked) >= STEP_CYCLES[1])


def step_shifts(kp, ki, step):
    """The pins' shifts lowered for a gain step, never below 0."""
    step = np.asarray(step)
    return (np.maximum(kp - np.take(KP_DROP, step), 0), np.maximum(ki - np.take(KI_DROP, step), 0))


def triangle_weight(count, span):
    """Weight of the count-th estimate cycle; the weights add up to span^2.

    The first LEAD_CYCLES cycles after the crossing get no weight, so the
    sigma-delta settles before the window opens.
    """
    position = count - LEAD_CYCLES
    return np.where(position <= 0, 0, np.where(position <= span, position, 2 * span - position))


class Filter:
    """Loop filter and delta-sigma state for a batch of cases.

    The wake searches for a crossing with the fine DAC held (bs = 1 for SEARCH_TURN
    cycles, then bs = 0), locks to whichever crossing it meets by choosing the
    decision's polarity, and runs the loop as a sigma-delta through the fine DAC
    (bs = decision). After LEAD_CYCLES it estimates the density from bs over
    2 span - 1 cycles under a triangular window, loads the integrator with it and
    tracks with the bang-bang PI and the dithered delta-sigma, at the pin shifts
    first and then at the lower gains of the later steps.
    """

    def __init__(self, cases, kp=TRACK_KP, ki=TRACK_KI):
        check_shifts(kp, ki)
        self.kp, self.ki = kp, ki
        self.gear = np.full(cases, SEARCH, dtype=np.int64)
        self.count = np.zeros(cases, dtype=np.int64)
        self.cycle = np.zeros(cases, dtype=np.int64)
        self.started = np.zeros(cases, dtype=bool)
        self.last_dec = np.zeros(cases, dtype=bool)
        self.upward = np.zeros(cases, dtype=bool)
        self.polarity = np.zeros(cases, dtype=bool)
        self.span = np.full(cases, LONG_SPAN, dtype=np.int64)
        self.triangle = np.zeros(cases, dtype=np.int64)
        self.run = np.zeros(cases, dtype=np.int64)
        self.counts = np.full(cases, MID_SCALE, dtype=np.int64)
        self.accumulator = np.zeros(cases, dtype=np.int64)
        self.bs = np.zeros(cases, dtype=np.int64)
        self.lfsr = np.full(cases, LFSR_SEED, dtype=np.int64)
        self.wide = np.full(cases, WIDE_SEED, dtype=np.int64)
        self.dither = np.zeros(cases, dtype=np.int64)
        self.tracked = np.zeros(cases, dtype=np.int64)
        self.step = np.zeros(cases, dtype=np.int64)

    def clock(self, dec):
        """One clk_dlf edge. Returns the delta-sigma input word and bs."""
        dec = np.asarray(dec, dtype=bool)
        gear = self.gear
        search, estimate, track = gear == SEARCH, gear == ESTIMATE, gear == TRACK

        # crossing found while searching: the phase moved down with bs = 1
        crossing = search & self.started & (dec != self.last_dec)
        polarity = np.where(crossing, np.where(self.bs == 1, dec, ~dec), self.polarity)
        early = dec ^ polarity

        # tracking: bang-bang PI at the step's shifts, saturating
        step = tracking_step(self.tracked)
        kp, ki = step_shifts(self.kp, self.ki, step)
        increment = np.left_shift(np.int64(1), ki)
        integrated = np.clip(np.where(early, self.counts + increment, self.counts - increment), 0, INTEGRATOR_TOP)
        kick = np.left_shift(np.int64(1), kp)
        whole = self.counts >> FRACTION_BITS
        word = np.where(track, np.clip(np.where(early, (integrated >> FRACTION_BITS) + kick,
                                                (integrated >> FRACTION_BITS) - kick), 0, WORD - 1), whole)

        # delta-sigma with the dither at its quantiser
        lfsr = lfsr_next(self.lfsr)
        wide = xorshift_next(self.wide)
        dither = np.where(track, np.where(step == 0, lfsr >> (16 - DITHER_BITS), wide_dither(wide)), 0)
        total = self.accumulator + word + dither
        carry = (total >= WORD).astype(np.int64)

        # bs: held while searching, the decision itself while estimating
        held = np.where(self.upward, 0, 1)
        bs = np.where(track, carry, np.where(search & ~crossing, held, early.astype(np.int64)))

        # estimate under a triangular window
        weight = triangle_weight(self.count + 1, self.span)
        triangle = self.triangle + weight * early
        estimate_done = estimate & (self.count + 1 == LEAD_CYCLES + 2 * self.span - 1)
        log_span = np.where(self.span == LONG_SPAN, 5, 4)
        estimated = triangle << (INTEGRATOR_BITS - 2 * log_span)

        # runs of equal decisions in tracking send the loop back to the search, or
        # in the last step back to the middle one
        change = dec != self.last_dec
        run = np.where(change | ~self.started | ~track, 1, np.minimum(self.run + 1, RUN_TOP))
        step_back = track & (step == 2) & (run >= STEP_BACK_RUN)
        fall_back = track & (step < 2) & (run >= RUN_LIMIT)

        # state
        self.counts = np.where(track, integrated, np.where(estimate_done, np.minimum(estimated, INTEGRATOR_TOP),
                                                           self.counts))
        self.accumulator = np.where(track, self.accumulator + word - carry * WORD,
                                    np.where(estimate_done, HALF, self.accumulator))
        self.triangle = np.where(estimate, triangle, 0)
        self.span = np.where(crossing, np.where(self.cycle > LATE_CROSSING, SHORT_SPAN, LONG_SPAN), self.span)
        self.polarity = polarity
        self.upward = np.where(search & ~crossing & (self.count + 1 == SEARCH_TURN), ~self.upward,
                               np.where(fall_back, False, self.upward))
        self.count = np.where(crossing | estimate_done | fall_back, 0,
                              np.where(search | estimate, (self.count + 1) & COUNT_TOP, self.count))
        self.gear = np.where(fall_back, SEARCH, np.where(crossing, ESTIMATE,
                                                          np.where(estimate_done, TRACK, gear)))
        self.started = np.where(fall_back, False, True)
        self.run = np.where(fall_back | step_back, 0, run)
        self.last_dec = dec
        self.cycle = np.where(fall_back, 0, np.minimum(self.cycle + 1, 255))
        self.bs = bs
        self.lfsr = np.where(track, lfsr, self.lfsr)
        self.wide = np.where(track & (step > 0), wide, self.wide)
        self.dither = dither
        self.step = np.where(track, step, 0)
        self.tracked = np.where(step_back, STEP_CYCLES[0],
                                np.where(track & ~fall_back, np.minimum(self.tracked + 1, STEP_CYCLES[-1]), 0))
        return word, bs

    def control_word(self):
        return self.counts >> WORD_SHIFT

    def record(self):
        return {"counts": self.counts.copy(), "word": self.control_word(), "gear": self.gear.copy(),
                "dither": self.dither.copy(), "step": self.step.copy()}


def filter_decisions(decisions, kp=TRACK_KP, ki=TRACK_KI):
    """Run the filter on one sequence of decisions from a wake.

    Returns per cycle the integrator counts, the control word, the delta-sigma
    input word and its dither, bs, gear and the tracking step after the clk_dlf
    edge that read each decision.
    """
    decisions = [int(d) for d in decisions]
    if not decisions or any(d not in (0, 1) for d in decisions):
        raise ValueError("decisions must be a non-empty sequence of 0 and 1")
    loop = Filter(1, kp=kp, ki=ki)
    names = ("counts", "word", "gear", "dither", "step")
    out = {name: [] for name in ("dsm", "bs") + names}
    for dec in decisions:
        dsm, bs = loop.clock(np.array([dec]))
        state = loop.record()
        out["dsm"].append(int(dsm[0]))
        out["bs"].append(int(bs[0]))
        for name in names:
            out[name].append(int(state[name][0]))
    return out


def simulate(start_phase, density, fine_step_hz, kp=TRACK_KP, ki=TRACK_KI, cycles=None,
             noise_ps=0.0, seed=NOISE_SEED, step_cycle=None, density_after=None):
    """Run the loop from the first comparator sample with an ideal oscillator.

    start_phase is the tank phase at that sample in cycles (0 is the rising zero
    crossing) and density the fine-DAC duty that puts the tank at exactly
    8 x f_ref. Arguments broadcast against each other. noise_ps is the rms of a
    Gaussian time noise added at each sample. With step_cycle, the density moves
    to density_after from that cycle on (an inductance step of a locked loop). Returns arrays of shape
    (cases, cycles): counts, word, dsm, bs, dec, gear, step, and phase (the tank
    phase at each sample, without the noise).
    """
    start_phase, density, fine_step_hz = np.broadcast_arrays(
        np.asarray(start_phase, dtype=float), np.asarray(density, dtype=float),
        np.asarray(fine_step_hz, dtype=float))
    if np.any(~np.isfinite(start_phase)) or np.any(~np.isfinite(density)):
        raise ValueError("start phase and density must be finite")
    if np.any((density < 0) | (density > 1)):
        raise ValueError("density must lie in 0 to 1")
    if np.any(~(fine_step_hz > 0)):
        raise ValueError("fine step must be positive")
    if not (noise_ps >= 0 and np.isfinite(noise_ps)):
        raise ValueError("noise must be a finite rms time")
    if cycles is None:
        cycles = run_cycles()

    shape = start_phase.shape
    step = (fine_step_hz / F_REF).ravel()
    # phase gained per reference period with the fine capacitor off
    drift = density.ravel() * step
    if step_cycle is not None:
        if density_after is None or not 0 <= density_after <= 1 or step_cycle < 0:
            raise ValueError("a step needs a cycle and a density after it in 0 to 1")
        drift_after = density_after * step
    phase = start_phase.ravel().copy()
    cases = phase.size
    noise = np.random.default_rng(seed)
    noise_cycles = noise_ps * 1e-12 * F_TANK
    loop = Filter(cases, kp=kp, ki=ki)
    bs = np.zeros(cases, dtype=np.int64)

    names = ("counts", "word", "dsm", "bs", "dec", "gear", "step")
    out = {name: np.zeros((cases, cycles), dtype=np.int64) for name in names}
    out["phase"] = np.zeros((cases, cycles))

    for k in range(cycles):
        if step_cycle is not None and k == step_cycle:
            drift = drift_after
        out["phase"][:, k] = phase
        sample = phase
        if noise_cycles:
            sample = phase + noise_cycles * noise.standard_normal(cases)
        dec = np.mod(sample, 1.0) < 0.5

        dsm, bs_new = loop.clock(dec)

        # The fine DAC switches a quarter period after the sample.
        phase = phase + drift - step * (DLF_DELAY * bs + (1 - DLF_DELAY) * bs_new)
        bs = bs_new

        state = loop.record()
        out["counts"][:, k] = state["counts"]
        out["word"][:, k] = state["word"]
        out["gear"][:, k] = state["gear"]
        out["step"][:, k] = state["step"]
        out["dsm"][:, k] = dsm
        out["bs"][:, k] = bs
        out["dec"][:, k] = dec

    return {name: value.reshape(shape + (cycles,)) for name, value in out.items()}


def run_cycles(run_us=RUN_US):
    return int(round(run_us * 1e-6 * F_REF)) - CYCLES_TO_FIRST_SAMPLE


def settled_value(word, window=SETTLED_WINDOW):
    """Mean of the control word over the last window cycles of a long wake, in word LSB."""
    trace = np.atleast_2d(np.asarray(word, dtype=float))
    if trace.shape[1] < window:
        raise ValueError("trace shorter than the settling window")
    return trace[:, -window:].mean(axis=1)


def lock_cycle(word, reference, tracking=None, limit=LOCK_LSB):
    """First cycle from which the filter tracks and every cycle's word stays within limit of the reference.

    word has one row per case and one column per cycle, reference one value per
    case, both in word LSB, and tracking (optional) flags the cycles in the
    tracking gear. Returns -1 where even the last cycle is out.
    """
    trace = np.atleast_2d(np.asarray(word, dtype=float))
    reference = np.asarray(reference, dtype=float).reshape(-1, 1)
    if trace.shape[1] < 1 or reference.shape[0] != trace.shape[0]:
        raise ValueError("one reference value per trace row is needed")
    if not (np.all(np.isfinite(trace)) and np.all(np.isfinite(reference))):
        raise ValueError("trace holds a value that is not finite")
    bad = np.abs(trace - reference) > limit
    if tracking is not None:
        tracking = np.atleast_2d(np.asarray(tracking))
        if tracking.shape != trace.shape:
            raise ValueError("one tracking flag per trace cycle is needed")
        bad |= ~tracking.astype(bool)
    cycles = trace.shape[1]
    last_bad = np.where(bad.any(axis=1), cycles - 1 - np.argmax(bad[:, ::-1], axis=1), -1)
    return np.where(last_bad == cycles - 1, -1, last_bad + 1)


def lock_time_us(word, reference, tracking=None, **kwargs):
    """Lock time from pd falling in microseconds, inf where the run never locks."""
    cycle = lock_cycle(word, reference, tracking=tracking, **kwargs)
    time = (CYCLES_TO_FIRST_SAMPLE + cycle + DLF_DELAY) / F_REF * 1e6
    return np.where(cycle < 0, np.inf, time)


def frequency_error_hz(phase, cycles=FINAL_CYCLES):
    """Least-squares slope of the sampled tank phase over the last cycles, in Hz."""
    phase = np.atleast_2d(np.asarray(phase, dtype=float))
    if phase.shape[1] < max(cycles, 2):
        raise ValueError("trace shorter than the fit window")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds a value that is not finite")
    window = phase[:, -cycles:]
    k = np.arange(cycles) - (cycles - 1) / 2
    slope = (window - window.mean(axis=1, keepdims=True)) @ k / (k @ k)
    return slope * F_REF


def lock_grid(phases=32, densities=17):
    """Start phases over a whole cycle at densities 0.1 to 0.9, plus 1/4, 1/2 and 3/4 at mid-lattice phases.

    At those three densities the sampled phases fall on a lattice of about 0.02
    cycle, so we add start phases in the middle of it.
    """
    phase, density = np.meshgrid(np.arange(phases) / phases - 0.5, np.linspace(0.1, 0.9, densities),
                                 indexing="ij")
    lattice_phase, lattice_density = np.meshgrid([-0.03, -0.01, 0.01, 0.03], [0.25, 0.5, 0.75],
                                                 indexing="ij")
    return np.r_[phase.ravel(), lattice_phase.ravel()], np.r_[density.ravel(), lattice_density.ravel()]


def sweep(fine_steps_hz=(200e3, 240e3, 330e3), phases=32, densities=17, kp=TRACK_KP, ki=TRACK_KI,
          noise_ps=0.0, seed=NOISE_SEED):
    """The lock grid at each fine step, judged against the settled value of the same wake."""
    results = {}
    window_end = run_cycles()
    lock_end = int(round(30e-6 * F_REF)) - CYCLES_TO_FIRST_SAMPLE
    for fine in fine_steps_hz:
        phase, density = lock_grid(phases, densities)
        trace = simulate(phase, density, fine, kp=kp, ki=ki, cycles=SETTLED_CYCLES,
                         noise_ps=noise_ps, seed=seed)
        word = trace["word"].astype(float)
        settled = settled_value(word)
        times = lock_time_us(word, settled, tracking=trace["gear"] == TRACK)
        distance = np.abs(word[:, lock_end:] - settled[:, None]).max(axis=1)
        window = word[:, window_end - FINAL_CYCLES:window_end].mean(axis=1)
        gap = np.abs(window - settled)
        truth = density * (1 << WORD_BITS)
        error = frequency_error_hz(trace["phase"][:, :window_end])
        fell = (trace["gear"][:, 1:] == SEARCH) & (trace["gear"][:, :-1] == TRACK)
        falls = np.sum(fell)
        worst = int(np.argmax(times))
        results[fine] = {
            "worst_us": float(times[worst]),
            "worst_phase": float(phase[worst]),
            "worst_density": float(density[worst]),
            "median_us": float(np.median(times)),
            "over_30us": int(np.sum(times > 30.0)),
            "cases": int(times.size),
            "distance_lsb": float(distance.max()),
            "window_gap_lsb": float(gap.max()),
            "settled_offset_lsb": float(np.abs(settled - truth).max()),
            "error_khz": float(np.max(np.abs(error))) / 1e3,
            "reacquisitions": int(falls),
            "fell_back_cases": int(np.sum(fell.any(axis=1))),
        }
    return results


def harmonic_density(f_fine_off, f_fine_on, harmonic):
    """Density that holds the tank at harmonic x f_ref, from the free-running frequencies."""
    if not f_fine_off > f_fine_on:
        raise ValueError("the fine DAC must lower the frequency")
    return (f_fine_off - harmonic * F_REF) / (f_fine_off - f_fine_on)


def reaches_ready(density, fine_step_hz, phases=8):
    """True where the model's wake ends tracking at every start phase.

    A density outside 0 to 1 never locks, because the fine DAC cannot reach the target.
    """
    if not 0 < density < 1:
        return False
    start = np.arange(phases) / phases - 0.5
    trace = simulate(start, density, fine_step_hz)
    return bool(np.all(trace["gear"][:, -FINAL_CYCLES:] == TRACK))


def user_trim(f_fine_off, f_fine_on, harmonics=(7, 8, 9), aim=0.4):
    """The integration notes' trim: scan down from the top code, keep the first group that reaches ready.

    The user sees only ready and the bitstream, so a code locks at whichever
    harmonic its range holds. Returns (code, harmonic, density) of the code of the
    first consecutive group of ready codes whose density is nearest the aim.
    """
    codes = len(f_fine_off)
    if codes < 1 or len(f_fine_on) != codes:
        raise ValueError("one pair of frequencies per code is needed")
    group = []
    for code in range(codes - 1, -1, -1):
        found = None
        for harmonic in harmonics:
            density = harmonic_density(f_fine_off[code], f_fine_on[code], harmonic)
            if reaches_ready(density, f_fine_off[code] - f_fine_on[code]):
                found = (code, harmonic, density)
        if found:
            group.append(found)
        elif group:
            break
    if not group:
        raise ValueError("no code reaches ready")
    return min(group, key=lambda entry: (abs(entry[2] - aim), -entry[2]))


def step_response(density, density_after, fine_step_hz, step_us=1000.0, run_us=3000.0, phases=8):
    """A locked loop's response to a density step: time from the step to tracking again and to lock.

    Lock is every cycle's word within 2 LSB of the settled value of the run's
    last SETTLED_WINDOW cycles. Returns the worst over start phases, in us.
    """
    cycles = int(round(run_us * 1e-6 * F_REF))
    step_cycle = int(round(step_us * 1e-6 * F_REF))
    if not 0 < step_cycle < cycles - SETTLED_WINDOW:
        raise ValueError("the step must come before the settling window")
    start = np.arange(phases) / phases - 0.5
    trace = simulate(start, density, fine_step_hz, cycles=cycles, step_cycle=step_cycle,
                     density_after=density_after)
    word = trace["word"].astype(float)
    after = word[:, step_cycle:]
    tracking = trace["gear"][:, step_cycle:] == TRACK
    lock = lock_cycle(after, settled_value(word), tracking=tracking)
    left = np.where(tracking.all(axis=1), -1, np.argmax(~tracking, axis=1))
    back = np.array([np.argmax(tracking[case, max(left[case], 0):]) + max(left[case], 0)
                     for case in range(phases)])
    to_us = lambda cycle: float(cycle / F_REF * 1e6)  # noqa: E731
    final = float(np.abs(settled_value(word) - density_after * (1 << WORD_BITS)).max())
    return {
        "left_after_us": np.inf if np.any(left < 0) else to_us(left.max()),
        "ready_us": np.inf if np.any(left < 0) else to_us(back.max()),
        "lock_us": np.inf if np.any(lock < 0) or final > LOCK_LSB else to_us(lock.max()),
        "final_lsb": final,
    }


def read_decisions(path):
    """Decisions, one 0 or 1 a line, with // comments and blank lines allowed."""
    decisions = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("//")[0].strip()
            if not text:
                continue
            if text not in ("0", "1"):
                raise ValueError(f"{path}:{number}: not a decision: {line.strip()!r}")
            decisions.append(int(text))
    if not decisions:
        raise ValueError(f"{path}: no decisions")
    return decisions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kp", type=int, default=TRACK_KP)
    parser.add_argument("--ki", type=int, default=TRACK_KI)
    parser.add_argument("--phases", type=int, default=32)
    parser.add_argument("--densities", type=int, default=17)
    parser.add_argument("--fine-khz", type=float, nargs="+", default=[200.0, 240.0, 330.0])
    parser.add_argument("--noise-ps", type=float, default=0.0,
                        help="rms time noise at the comparator sample")
    parser.add_argument("--seed", type=int, default=NOISE_SEED)
    parser.add_argument("--decisions", help="run the filter alone on a file of decisions")
    parser.add_argument("--step", nargs=2, type=float, metavar=("DENSITY", "KHZ"),
                        help="response of a loop locked at DENSITY to a tank frequency step of KHZ, "
                             "at each fine step")
    args = parser.parse_args(argv)
    if not (0 <= args.kp <= 15 and 0 <= args.ki <= 15):
        parser.error("kp and ki are 4-bit shifts")
    if args.phases < 1 or args.densities < 2:
        parser.error("need at least one phase and two densities")
    if not (args.noise_ps >= 0 and np.isfinite(args.noise_ps)):
        parser.error("noise must be a finite rms time")
    if any(not (fine > 0 and np.isfinite(fine)) for fine in args.fine_khz):
        parser.error("fine steps must be positive")

    if args.decisions:
        decisions = read_decisions(args.decisions)
        out = filter_decisions(decisions, kp=args.kp, ki=args.ki)
        print("# cycle dec dsm bs gear counts word")
        for k, dec in enumerate(decisions):
            print(k + 1, dec, out["dsm"][k], out["bs"][k], out["gear"][k], out["counts"][k], out["word"][k])
        return 0

    if args.step:
        for fine in args.fine_khz:
            result = step_response(args.step[0], args.step[0] + args.step[1] / fine, fine * 1e3)
            tag = f"{fine:.0f}k"
            print(f"step_leaves_tracking_us_{tag} = {result['left_after_us']:.1f}")
            print(f"step_ready_us_{tag} = {result['ready_us']:.1f}")
            print(f"step_lock_us_{tag} = {result['lock_us']:.1f}")
            print(f"step_final_error_lsb_{tag} = {result['final_lsb']:.1f}")
        return 0

    results = sweep([fine * 1e3 for fine in args.fine_khz], phases=args.phases,
                    densities=args.densities, kp=args.kp, ki=args.ki, noise_ps=args.noise_ps,
                    seed=args.seed)
    for fine, r in results.items():
        tag = f"{fine / 1e3:.0f}k"
        print(f"lock_time_us_{tag} = {r['worst_us']:.2f}")
        print(f"lock_time_median_us_{tag} = {r['median_us']:.2f}")
        print(f"over_30us_{tag} = {r['over_30us']}")
        print(f"distance_at_30us_lsb_{tag} = {r['distance_lsb']:.2f}")
        print(f"window_gap_lsb_{tag} = {r['window_gap_lsb']:.3f}")
        print(f"settled_offset_lsb_{tag} = {r['settled_offset_lsb']:.3f}")
        print(f"freq_error_khz_{tag} = {r['error_khz']:.3f}")
        print(f"reacquisitions_{tag} = {r['reacquisitions']}")
        print(f"fell_back_cases_{tag} = {r['fell_back_cases']}")
        print(f"# {tag}: {r['cases']} cases, worst at start phase {r['worst_phase']:+.3f} cycle, "
              f"density {r['worst_density']:.3f}")
    worst = max(r["worst_us"] for r in results.values())
    print(f"lock_time_us = {worst:.2f}")
    print(f"window_gap_lsb = {max(r['window_gap_lsb'] for r in results.values()):.3f}")
    return 0 if np.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
