#!/usr/bin/env python3
"""Behavioural model of the teatouchlock loop, bit for bit with rtl/loopfilter.sv and rtl/dsm.sv."""

import argparse
import sys

import numpy as np

F_REF = 3e6
F_TANK = 24e6
WORD = 1 << 16
# The integrator carries this many bits below the freq-word LSB.
FRACTION_BITS = 6
INTEGRATOR_TOP = (WORD << FRACTION_BITS) - 1
MID_SCALE = 1 << (15 + FRACTION_BITS)

# gears
CAPTURE, AVERAGE, REFINE, TRACK = range(4)
CAPTURE_CHANGES = 2
AVERAGE_CYCLES = 16
AVERAGE_KI = 11 + FRACTION_BITS
REFINE_CYCLES = 8
REFINE_KP = 12
REFINE_KI = 6 + FRACTION_BITS
FULL_SCALE_KP = 16
RUN_LIMIT = 24
TRACK_KP = 12
TRACK_KI = 0

# Reference periods from pd falling to the first comparator sample, with pd
# falling just after a clk_cmp edge (the slow case): two synchroniser edges,
# en, three cycles to the kick, five more until clk_cmp runs.
CYCLES_TO_FIRST_SAMPLE = 11
# The filter and delta-sigma update a quarter period after each sample.
DLF_DELAY = 0.25
RUN_US = 52.0
FINAL_CYCLES = 64
MEAN_CYCLES = 8
LOCK_LSB = 2.0
NOISE_SEED = 1


def saturating_step(value, up, shift, top):
    delta = np.left_shift(np.int64(1), shift)
    return np.clip(np.where(up, value + delta, value - delta), 0, top)


def check_shifts(kp, ki):
    for name, value in (("kp", kp), ("ki", ki)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 15:
            raise ValueError(f"{name} is a 4-bit shift, got {value!r}")


class Filter:
    """Loop filter and delta-sigma state for a batch of cases."""

    def __init__(self, cases, kp=TRACK_KP, ki=TRACK_KI):
        check_shifts(kp, ki)
        self.kp_table = np.array([FULL_SCALE_KP, FULL_SCALE_KP, REFINE_KP, kp])
        self.ki_table = np.array([0, AVERAGE_KI, REFINE_KI, ki])
        self.counts = np.full(cases, MID_SCALE, dtype=np.int64)
        self.accumulator = np.zeros(cases, dtype=np.int64)
        self.gear = np.zeros(cases, dtype=np.int64)
        self.count = np.zeros(cases, dtype=np.int64)
        self.run = np.zeros(cases, dtype=np.int64)
        self.last_dec = np.zeros(cases, dtype=bool)

    def clock(self, dec):
        """One clk_dlf edge. Returns the new freq word and bs."""
        dec = np.asarray(dec, dtype=bool)
        gear = self.gear
        change = (self.run != 0) & (dec != self.last_dec)
        fall_back = (gear >= REFINE) & ~change & (self.run >= RUN_LIMIT - 1)

        # integrator and freq
        stepped = saturating_step(self.counts, dec, self.ki_table[gear], INTEGRATOR_TOP)
        stepped = np.where(gear == CAPTURE, self.counts, stepped)
        self.counts = np.where(fall_back, MID_SCALE, stepped)
        kp_now = np.where(fall_back, FULL_SCALE_KP, self.kp_table[gear])
        freq = saturating_step(self.counts >> FRACTION_BITS, dec, kp_now, WORD - 1)

        # delta-sigma, the carry is bs
        total = self.accumulator + freq
        bs = total >> 16
        self.accumulator = total & (WORD - 1)
        # the accumulator restarts at half scale when the averaging gear ends
        recentre = ~fall_back & (gear == AVERAGE) & (self.count == AVERAGE_CYCLES - 1)
        self.accumulator = np.where(recentre, WORD // 2, self.accumulator)

        # gear schedule
        self.run = np.where(change | (self.run == 0), 1, np.minimum(self.run + 1, 31))
        limit = np.select([gear == CAPTURE, gear == AVERAGE, gear == REFINE],
                          [CAPTURE_CHANGES - 1, AVERAGE_CYCLES - 1, REFINE_CYCLES - 1], -1)
        counting = np.where(gear == CAPTURE, change, gear != TRACK)
        advance = counting & (self.count == limit)
        self.gear = np.where(fall_back, CAPTURE, np.where(advance, gear + 1, gear))
        self.count = np.where(fall_back | advance, 0,
                              np.where(counting, self.count + 1, self.count))
        self.last_dec = dec
        return freq, bs

    def record(self):
        return {"counts": self.counts.copy(), "integrator": self.counts >> FRACTION_BITS,
                "gear": self.gear.copy()}


def filter_decisions(decisions, kp=TRACK_KP, ki=TRACK_KI):
    """Run the filter on one sequence of decisions from a wake.

    Returns per cycle the raw integrator counts, its integer part, freq, bs and
    gear after the clk_dlf edge that read each decision.
    """
    decisions = [int(d) for d in decisions]
    if not decisions or any(d not in (0, 1) for d in decisions):
        raise ValueError("decisions must be a non-empty sequence of 0 and 1")
    loop = Filter(1, kp=kp, ki=ki)
    out = {name: [] for name in ("counts", "integrator", "freq", "bs", "gear")}
    for dec in decisions:
        freq, bs = loop.clock(np.array([dec]))
        state = loop.record()
        out["freq"].append(int(freq[0]))
        out["bs"].append(int(bs[0]))
        for name in ("counts", "integrator", "gear"):
            out[name].append(int(state[name][0]))
    return out


def simulate(start_phase, density, fine_step_hz, kp=TRACK_KP, ki=TRACK_KI, cycles=None,
             noise_ps=0.0, seed=NOISE_SEED):
    """Run the loop from the first comparator sample with an ideal oscillator.

    start_phase is the tank phase at that sample in cycles (0 is the rising zero
    crossing, the stable point) and density the fine-DAC duty that puts the tank
    at exactly 8 x f_ref. Arguments broadcast against each other. noise_ps is the
    rms of a Gaussian time noise added at each sample. Returns arrays of shape
    (cases, cycles): counts, integrator, freq, bs, dec, gear, and phase (the tank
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
    phase = start_phase.ravel().copy()
    cases = phase.size
    noise = np.random.default_rng(seed)
    noise_cycles = noise_ps * 1e-12 * F_TANK
    loop = Filter(cases, kp=kp, ki=ki)
    bs = np.zeros(cases, dtype=np.int64)

    names = ("counts", "integrator", "freq", "bs", "dec", "gear")
    out = {name: np.zeros((cases, cycles), dtype=np.int64) for name in names}
    out["phase"] = np.zeros((cases, cycles))

    for k in range(cycles):
        out["phase"][:, k] = phase
        sample = phase
        if noise_cycles:
            sample = phase + noise_cycles * noise.standard_normal(cases)
        dec = np.mod(sample, 1.0) < 0.5

        freq, bs_new = loop.clock(dec)

        # The fine DAC switches a quarter period after the sample.
        phase = phase + drift - step * (DLF_DELAY * bs + (1 - DLF_DELAY) * bs_new)
        bs = bs_new

        state = loop.record()
        out["counts"][:, k] = state["counts"]
        out["integrator"][:, k] = state["integrator"]
        out["gear"][:, k] = state["gear"]
        out["freq"][:, k] = freq
        out["bs"][:, k] = bs
        out["dec"][:, k] = dec

    return {name: value.reshape(shape + (cycles,)) for name, value in out.items()}


def run_cycles(run_us=RUN_US):
    return int(round(run_us * 1e-6 * F_REF)) - CYCLES_TO_FIRST_SAMPLE


def lock_cycle(integrator, final_cycles=FINAL_CYCLES, mean_cycles=MEAN_CYCLES,
               limit=LOCK_LSB):
    """First cycle from which every mean over mean_cycles stays within limit of the final value.

    integrator has one row per case and one column per cycle, in freq LSB. The
    final value is the mean over the last final_cycles. Returns the index of the
    first cycle of the first good window, or -1 where even the last window is out.
    """
    trace = np.atleast_2d(np.asarray(integrator, dtype=float))
    if trace.shape[1] < final_cycles or trace.shape[1] < mean_cycles:
        raise ValueError("trace shorter than the averaging windows")
    if not np.all(np.isfinite(trace)):
        raise ValueError("trace holds a value that is not finite")
    final = trace[:, -final_cycles:].mean(axis=1, keepdims=True)
    kernel = np.ones(mean_cycles) / mean_cycles
    means = np.array([np.convolve(row, kernel, mode="valid") for row in trace])
    bad = np.abs(means - final) > limit
    windows = means.shape[1]
    last_bad = np.where(bad.any(axis=1),
                        windows - 1 - np.argmax(bad[:, ::-1], axis=1), -1)
    return np.where(last_bad == windows - 1, -1, last_bad + 1)


def lock_time_us(integrator, **kwargs):
    """Lock time from pd falling in microseconds, inf where the run never locks."""
    cycle = lock_cycle(integrator, **kwargs)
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


def grid(phases, densities):
    phase = np.arange(phases) / phases - 0.5
    density = np.linspace(0.15, 0.85, densities)
    return np.meshgrid(phase, density, indexing="ij")


def sweep(fine_steps_hz=(200e3, 240e3, 330e3), phases=32, densities=15, kp=TRACK_KP,
          ki=TRACK_KI, noise_ps=0.0, seed=NOISE_SEED):
    results = {}
    for fine in fine_steps_hz:
        p, d = grid(phases, densities)
        trace = simulate(p, d, fine, kp=kp, ki=ki, noise_ps=noise_ps, seed=seed)
        integrator = trace["integrator"].reshape(-1, trace["integrator"].shape[-1])
        times = lock_time_us(integrator).reshape(p.shape)
        error = frequency_error_hz(trace["phase"].reshape(-1, integrator.shape[-1]))
        final = trace["counts"][..., -FINAL_CYCLES:].mean(axis=-1) / 2.0 ** FRACTION_BITS
        offset = np.abs(final - d * WORD)
        worst = np.unravel_index(np.argmax(times), times.shape)
        falls = np.sum((trace["gear"][..., 1:] == CAPTURE) & (trace["gear"][..., :-1] >= REFINE))
        results[fine] = {
            "worst_us": float(times[worst]),
            "worst_phase": float(p[worst]),
            "worst_density": float(d[worst]),
            "median_us": float(np.median(times)),
            "unlocked": int(np.sum(~np.isfinite(times))),
            "error_khz": float(np.max(np.abs(error))) / 1e3,
            "offset_lsb": float(np.max(offset)),
            "reacquisitions": int(falls),
            "not_tracking": int(np.sum(trace["gear"][..., -1] != TRACK)),
        }
    return results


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
    parser.add_argument("--densities", type=int, default=15)
    parser.add_argument("--noise-ps", type=float, default=0.0,
                        help="rms time noise at the comparator sample")
    parser.add_argument("--seed", type=int, default=NOISE_SEED)
    parser.add_argument("--decisions", help="run the filter alone on a file of decisions")
    args = parser.parse_args(argv)
    if not (0 <= args.kp <= 15 and 0 <= args.ki <= 15):
        parser.error("kp and ki are 4-bit shifts")
    if args.phases < 1 or args.densities < 2:
        parser.error("need at least one phase and two densities")
    if not (args.noise_ps >= 0 and np.isfinite(args.noise_ps)):
        parser.error("noise must be a finite rms time")

    if args.decisions:
        decisions = read_decisions(args.decisions)
        out = filter_decisions(decisions, kp=args.kp, ki=args.ki)
        print("# cycle dec integrator freq bs gear counts")
        for k, dec in enumerate(decisions):
            print(k + 1, dec, out["integrator"][k], out["freq"][k], out["bs"][k],
                  out["gear"][k], out["counts"][k])
        return 0

    results = sweep(phases=args.phases, densities=args.densities, kp=args.kp, ki=args.ki,
                    noise_ps=args.noise_ps, seed=args.seed)
    for fine, r in results.items():
        tag = f"{fine / 1e3:.0f}k"
        print(f"lock_time_us_{tag} = {r['worst_us']:.2f}")
        print(f"lock_time_median_us_{tag} = {r['median_us']:.2f}")
        print(f"unlocked_cases_{tag} = {r['unlocked']}")
        print(f"freq_error_khz_{tag} = {r['error_khz']:.3f}")
        print(f"final_offset_lsb_{tag} = {r['offset_lsb']:.1f}")
        print(f"reacquisitions_{tag} = {r['reacquisitions']}")
        print(f"not_tracking_{tag} = {r['not_tracking']}")
        print(f"# {tag}: worst at start phase {r['worst_phase']:+.3f} cycle, "
              f"density {r['worst_density']:.3f}")
    worst = max(r["worst_us"] for r in results.values())
    print(f"lock_time_us = {worst:.2f}")
    return 0 if np.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
