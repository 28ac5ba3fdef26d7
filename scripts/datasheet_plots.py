#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/ds_*.png) from the outputs of signoff runs of the steps, loop and model benches."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)
DPI = 80


class PlotError(RuntimeError):
    pass


def printed_vector(log, name):
    """A vector from an ngspice 'print' table in a log: index and value columns under the name's heading."""
    text = Path(log).read_text(errors="replace").splitlines()
    values = {}
    inside = False
    for line in text:
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "Index" and name in fields:
            column = fields.index(name)
            inside = True
            continue
        if inside and fields and re.fullmatch(r"\d+", fields[0]) and len(fields) > column:
            values[int(fields[0])] = float(fields[column])
        elif inside and fields and not fields[0].startswith("-"):
            inside = False
    if not values:
        raise PlotError(f"{log}: no printed vector {name}")
    return np.array([values[index] for index in sorted(values)])


def coarse_plot(steps_logs, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, log in steps_logs.items():
        f_off = printed_vector(log, "f_off")
        if f_off.size != 32:
            raise PlotError(f"{log}: {f_off.size} codes, not 32")
        ax.plot(np.arange(32), f_off / 1e6, marker=".", label=corner)
    ax.axhline(24.0, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("coarse code")
    ax.set_ylabel("free-running frequency, fine off (MHz)")
    ax.set_title("DCO against coarse code (steps bench, extracted core)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def envelope(time, voltage, period=1 / 24e6):
    """Peak of |v| over each tank period."""
    edges = np.arange(time[0], time[-1], period)
    index = np.searchsorted(time, edges)
    peaks = np.maximum.reduceat(np.abs(voltage), index[:-1]) if index.size > 1 else np.array([])
    return edges[:-1], peaks


def wake_plot(wake_dir, out, pd_release_us=1.0):
    wake = np.loadtxt(Path(wake_dir) / "wake.txt")
    if wake.ndim != 2 or wake.shape[1] != 3:
        raise PlotError(f"{wake_dir}/wake.txt: expected time, tank and clock columns")
    trace = measure.read_trace(Path(wake_dir) / "logic_trace.txt")
    time_us = (trace["cycle"] + 1) * measure.CYCLE_US
    bits = np.asarray(trace["bs"], dtype=float)
    running = np.convolve(bits, np.ones(64) / 64, mode="full")[:bits.size]

    fig, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    start, peaks = envelope(wake[:, 0], wake[:, 1])
    axes[0].plot(start * 1e6 - pd_release_us, peaks, linewidth=0.8)
    axes[0].set_ylabel("tank peak (V)")
    axes[1].step(time_us, trace["word"], where="post", linewidth=0.8)
    axes[1].set_ylabel("control word")
    axes[2].plot(time_us, running, linewidth=0.8)
    axes[2].set_ylabel("bs, 64-cycle mean")
    axes[2].set_xlabel("time from pd release (us)")
    axes[0].set_title("cold wake (loop bench, extracted core)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def noise_plot(model_dir, out):
    spectrum = np.loadtxt(Path(model_dir) / "model_spectrum.txt")
    bandwidth = np.loadtxt(Path(model_dir) / "model_bandwidth.txt")
    if spectrum.ndim != 2 or bandwidth.ndim != 2:
        raise PlotError(f"{model_dir}: model curves are missing or garbled")
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    keep = spectrum[:, 0] > 0
    left.loglog(spectrum[keep, 0], np.sqrt(spectrum[keep, 1]), linewidth=0.6)
    left.axvline(3e3, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("output noise (Hz/rtHz)")
    left.set_title("bitstream x fine step (model)")
    right.loglog(bandwidth[:, 0], bandwidth[:, 1], marker="o")
    right.axhline(41, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("sinc2 noise bandwidth (Hz)")
    right.set_ylabel("resolution (Hz rms)")
    right.set_title("resolution against bandwidth (model)")
    for ax in (left, right):
        ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", nargs=3, metavar="LOG", required=True,
                        help="run.log of the steps bench at tt, ss_cold and ff_hot")
    parser.add_argument("--wake", required=True, help="folder of a loop bench wake (wake.txt, logic_trace.txt)")
    parser.add_argument("--model", required=True, help="run folder of the model bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        coarse_plot(dict(zip(CORNERS, args.steps)), out / "ds_coarse.png")
        wake_plot(args.wake, out / "ds_wake.png")
        noise_plot(args.model, out / "ds_noise.png")
    except (PlotError, OSError, ValueError, measure.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
