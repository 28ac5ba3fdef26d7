#!/usr/bin/env python3
"""Model bench: block simulations at the corner, then the loop model over one second and the lock grid."""

import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

import finestep
from spice_run import BenchError, block_deck, corner, ngspice, printed

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402
import noise_model  # noqa: E402

BLOCKS = ["comparator", "pair", "taildac", "coarsedac", "finedac"]
INDUCTANCE = 550e-9
DENSITY_AIM = 0.4
# The resolution row takes the worst of these: the aim, simple fractions, a density
# one word LSB from 1/2, and densities 0.0003 beside simple fractions, where the
# bitstream's pattern slips once every few hundred microseconds and its beat falls
# inside the 3 kHz band.
DENSITIES = (0.25, 1 / 3, DENSITY_AIM, 0.4922, 0.5,
             0.2003, 0.2503, 0.33363, 0.4997, 0.5003, 0.66637, 0.7497)
SEED = 1
BANDWIDTHS_HZ = (300, 1000, 3000, 10000, 30000)
PARALLEL = 2
STATIC_ON = ".csparam static_on=1"
MODEL_PROCESSES = 3

COMPARATOR_FIGURES = ["amplitude_v", "frequency_mhz", "slope_mv_per_ns", "time_ps"]
DCO_FIGURES = ["tank_noise_pa", "coil_share", "tail_noise_na_1k", "tail_noise_na_10k", "tail_noise_pa_2f0",
               "push_hz_per_ua", "amplitude_v", "frequency_mhz"]
# The switching pair multiplies the tail current by a square wave, whose fundamental
# carries tail noise near 2 f0 to f0 with a power gain of (2/pi)^2. The frozen
# operating point of the deck cannot show it, so we add it here.
SWITCHING_GAIN = (2 / math.pi) ** 2


def fine_step_run(env):
    # The loop model takes its fine step from the toggling cases alone, so the
    # deck's static-high transient is switched off here.
    deck = block_deck("benches/finestep.sp", env, BLOCKS)
    if STATIC_ON not in deck:
        raise BenchError(f"benches/finestep.sp has no line {STATIC_ON!r}")
    deck = deck.replace(STATIC_ON, ".csparam static_on=0")
    folder = ngspice(env["folder"] / "finestep", deck)
    frequencies, steps = finestep.measure(folder, static=False)
    return {"f_off": frequencies[0], "step_025": steps["density_025"],
            "step_075": steps["density_075"], "mismatch_pct": steps["mismatch_pct"]}


def comparator_run(env):
    folder = ngspice(env["folder"] / "comparator_noise", block_deck("benches/comparator_noise.sp", env, BLOCKS))
    return printed(folder, COMPARATOR_FIGURES)


def dco_run(env):
    folder = ngspice(env["folder"] / "dco_noise", block_deck("benches/dco_noise.sp", env, BLOCKS))
    return printed(folder, DCO_FIGURES)


class TailFm:
    """Frequency noise of the tail current through the pushing (Hz^2/Hz), a / f + b fitted at 1 and 10 kHz."""

    def __init__(self, dco):
        at_1k = (dco["tail_noise_na_1k"] * 1e-9) ** 2
        at_10k = (dco["tail_noise_na_10k"] * 1e-9) ** 2
        self.flicker = max(at_1k - at_10k, 0.0) / (1 / 1e3 - 1 / 1e4)
        self.white = max(at_10k - self.flicker / 1e4, 0.0)
        self.push = dco["push_hz_per_ua"] * 1e6

    def __call__(self, f):
        return self.push ** 2 * (self.flicker / f + self.white)


def sources(blocks):
    """Noise sources of the model, from the block simulations at this corner."""
    dco = blocks["dco"]
    capacitance = 1 / ((2 * math.pi * dco["frequency_mhz"] * 1e6) ** 2 * INDUCTANCE)
    tank_a2 = (dco["tank_noise_pa"] ** 2 + SWITCHING_GAIN * dco["tail_noise_pa_2f0"] ** 2) * 1e-24
    white = noise_model.white_fm_psd(tank_a2, capacitance, dco["amplitude_v"])
    tail = TailFm(dco)
    tail_at_1k = tail(1e3)
    return {
        "comparator": {"comparator_s": blocks["comparator"]["time_ps"] * 1e-12},
        "reference": {"reference_s": noise_model.REFERENCE_JITTER_S},
        "dco_white": {"white_fm": white},
        "dco_tail": {"flicker_fm": tail},
    }, {"capacitance": capacitance, "white_fm": white, "tail_fm_1k": tail_at_1k}


def noisy_resolution(density, fine, source):
    run = noise_model.run_noisy(density, fine, noise_model.ONE_SECOND, SEED, **source)
    gear = run.gear
    falls = int(np.sum((gear[1:] == loop_model.SEARCH) & (gear[:-1] == loop_model.TRACK)))
    backs = int(np.sum((run.step[1:] == 1) & (run.step[:-1] == 2)))
    random = [noise_model.random_time_error(run, fine, step) for step in range(len(loop_model.STEP_CYCLES) + 1)]
    return noise_model.resolution_hz(run.bits, fine), (falls, backs), run.bits, random


def resolution_runs(fine, noise):
    """One second of the loop for each source alone and for all of them; rms frequency error in 3 kHz.

    A re-acquisition or a step back in a run stays in it, and the row sees its error.
    """
    everything = {key: value for source in noise.values() for key, value in source.items()}
    cases = {"quantisation": (DENSITY_AIM, {})}
    cases.update({name: (DENSITY_AIM, source) for name, source in noise.items()})
    cases.update({density: (density, everything) for density in DENSITIES})
    # The runs are independent Python loops, so they share the bench's processes.
    with ProcessPoolExecutor(MODEL_PROCESSES) as pool:
        runs = {key: pool.submit(noisy_resolution, density, fine, source)
                for key, (density, source) in cases.items()}
        done = {key: run.result() for key, run in runs.items()}
    contributions = {key: done[key][0] for key in ["quantisation"] + list(noise)}
    totals = {density: done[density][0] for density in DENSITIES}
    falls = sum(done[density][1][0] for density in DENSITIES)
    backs = sum(done[density][1][1] for density in DENSITIES)
    return contributions, totals, done[DENSITY_AIM][2], (falls, backs), done[DENSITY_AIM][3]


def density_tag(density):
    """Five decimals of the density, so 0.2503 and 0.25 get names of their own."""
    return f"{round(density * 1e5):05d}"


def write_curves(folder, bits, fine):
    """Spectrum and resolution against bandwidth of the run at the aim, for the datasheet's plot."""
    frequency, psd = noise_model.bitstream_spectrum(bits, fine)
    keep = (frequency > 0) & (frequency <= 1.5e6)
    np.savetxt(folder / "model_spectrum.txt", np.c_[frequency[keep], psd[keep]],
               header="frequency_hz psd_hz2_per_hz (model, one second, all sources)")
    rows = []
    for bandwidth in BANDWIDTHS_HZ:
        decimation = max(1, int(round(noise_model.F_REF / (3 * bandwidth))))
        rows.append((bandwidth, noise_model.resolution_hz(bits, fine, decimation=decimation)))
    np.savetxt(folder / "model_bandwidth.txt", rows, header="bandwidth_hz resolution_hz (sinc2, model)")


def main():
    env = corner()
    start = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {"fine": pool.submit(fine_step_run, env), "comparator": pool.submit(comparator_run, env),
                "dco": pool.submit(dco_run, env)}
        blocks = {name: run.result() for name, run in runs.items()}
    simulated = time.monotonic()

    fine_block = blocks["fine"]
    fine = (fine_block["step_025"] + fine_block["step_075"]) / 2
    noise, derived = sources(blocks)
    print("# noise figures are estimates from .noise at a frozen operating point")
    print(f"fine_step_khz = {fine / 1e3:.3f}")
    print(f"free_running_mhz = {fine_block['f_off'] / 1e6:.5f}")
    print(f"step_025_khz = {fine_block['step_025'] / 1e3:.3f}")
    print(f"step_075_khz = {fine_block['step_075'] / 1e3:.3f}")
    print(f"step_mismatch_pct = {fine_block['mismatch_pct']:.3f}")
    print(f"comparator_time_ps = {blocks['comparator']['time_ps']:.3f}")
    print(f"reference_jitter_ps = {noise_model.REFERENCE_JITTER_S * 1e12:.1f}")
    print(f"tank_noise_pa = {blocks['dco']['tank_noise_pa']:.3f}")
    print(f"dco_white_fm_hz2 = {derived['white_fm']:.4g}")
    print(f"dco_tail_fm_1k_hz2 = {derived['tail_fm_1k']:.4g}")
    print(f"phase_noise_1k_dbc = {noise_model.phase_noise_dbc(1e3, derived['white_fm'], derived['tail_fm_1k']):.1f}")

    # one second at each density
    contributions, totals, aim_bits, (falls, backs), random = resolution_runs(fine, noise)
    print(f"resolution_reacquisitions = {falls}")
    print(f"resolution_step_backs = {backs}")
    quantisation = contributions["quantisation"]
    print(f"resolution_quantisation_hz = {quantisation:.2f}")
    for name in noise:
        share = math.sqrt(max(contributions[name] ** 2 - quantisation ** 2, 0.0))
        print(f"resolution_{name}_hz = {share:.2f}")
    for density, value in totals.items():
        print(f"resolution_at_{density_tag(density)}_hz = {value:.2f}")
    print(f"resolution_hz = {max(totals.values()):.2f}")
    write_curves(env["folder"], aim_bits, fine)

    # limit-cycle criterion in each tracking step at its gains, from the run at the
    # aim with every source; the row takes the worst step
    margins = []
    for step, terms in enumerate(random):
        kp, _ = loop_model.step_shifts(loop_model.TRACK_KP, loop_model.TRACK_KI, step)
        bound = noise_model.dither_bound_s(noise_model.proportional_step_hz(fine, int(kp)))
        margins.append(terms["total"] / bound)
        print(f"limit_cycle_bound_ps_step{step} = {bound * 1e12:.2f}")
        print(f"dither_time_ps_step{step} = {terms['dither'] * 1e12:.2f}")
        print(f"sample_time_ps_step{step} = {terms['sample'] * 1e12:.2f}")
        print(f"dco_time_ps_step{step} = {terms['dco'] * 1e12:.3f}")
        print(f"random_time_ps_step{step} = {terms['total'] * 1e12:.2f}")
        print(f"dither_margin_step{step} = {margins[-1]:.3f}")
    print(f"dither_margin = {min(margins):.3f}")

    # lock grid at this corner's fine step, without noise and with the random time error
    physical = math.hypot(noise["comparator"]["comparator_s"], noise["reference"]["reference_s"])
    grid = [loop_model.sweep([fine], noise_ps=noise_ps)[fine] for noise_ps in (0.0, physical * 1e12)]
    print(f"lock_time_us = {max(result['worst_us'] for result in grid):.2f}")
    print(f"window_gap_lsb = {max(result['window_gap_lsb'] for result in grid):.3f}")
    print(f"wall_blocks_s = {simulated - start:.0f}")
    print(f"wall_total_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, finestep.StepError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
