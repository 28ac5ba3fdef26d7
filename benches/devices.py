#!/usr/bin/env python3
"""Every MOS device's terminal voltages against the device budget, from a deck and its waveforms."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# device budget, 0.1 V inside the kit's 1.6 V gate and 1.5 V drain-source ratings
GATE_LIMIT = 1.5
DS_LIMIT = 1.4
FORWARD_LIMIT = 0.3
AVERAGE_S = 20e-12


class DeviceError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DeviceError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_deck(path, seen=None):
    """Subcircuits and top-level instance lines of a deck and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path} not found")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}, []
    seen.add(path.resolve())
    subckts, top, current = {}, [], None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0]
        if keyword == ".include":
            if len(words) != 2:
                raise DeviceError(f"{path}: cannot read {line!r}")
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            inner, inner_top = read_deck(target, seen)
            subckts.update(inner)
            top += inner_top
        elif keyword == ".subckt":
            if current is not None:
                raise DeviceError(f"{path}: nested .subckt {words[1]}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise DeviceError(f"{path}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".control":
            break
        elif keyword.startswith("x"):
            (current[2] if current is not None else top).append(words)
    if current is not None:
        raise DeviceError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts, top


def instance(words):
    """Instance name, its nodes and the subcircuit or model that it names."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise DeviceError(f"cannot read instance {' '.join(words)}")
    return words[0], plain[:-1], plain[-1]


def flatten(subckts, lines, prefix="", nets=None):
    """MOS devices below the given instance lines, with ngspice's hierarchical node names."""
    nets = nets or {}
    found = []
    for words in lines:
        name, nodes, model = instance(words)
        mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
        if model in MODELS:
            if len(mapped) != 4:
                raise DeviceError(f"{prefix}{name}: a MOS device needs four nodes")
            found.append(Device(prefix + name, MODELS[model], *mapped))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(mapped):
                raise DeviceError(f"{prefix}{name}: {len(mapped)} nodes for {model}, which has {len(ports)} ports")
            inner = dict(zip(ports, mapped))
            found += flatten(subckts, body, f"{prefix}{name}.", inner)
    return found


def devices_under(deck, top_instances):
    """Every MOS device below the named top-level instances of a deck."""
    subckts, top = read_deck(deck)
    chosen = [words for words in top if words[0] in top_instances]
    missing = set(top_instances) - {words[0] for words in chosen}
    if missing:
        raise DeviceError(f"{deck}: no instance {' '.join(sorted(missing))}")
    devices = flatten(subckts, chosen)
    if not devices:
        raise DeviceError(f"{deck}: no MOS device below {' '.join(top_instances)}")
    return devices


def nodes_of(devices):
    return sorted({node for device in devices for node in
                   (device.drain, device.gate, device.source, device.bulk) if node != "0"})


def read_raw(path):
    """Waveforms of an ngspice binary raw file, one real plot, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DeviceError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith(("\t", " ")):
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise DeviceError(f"{path}: no variable or point count in its header") from None
    if "complex" in fields.get("flags", ""):
        raise DeviceError(f"{path}: complex data")
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise DeviceError(f"{path}: cannot read variable line {line!r}")
        names.append(words[1].lower())
    body = data[marker + 8:]
    values = np.frombuffer(body[:len(body) // 8 * 8], dtype="<f8")
    if values.size < count * points or points < 2:
        raise DeviceError(f"{path}: {values.size} values for {count} variables of {points} points")
    table = values[:count * points].reshape(points, count)
    waves = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match.group(1) if match else name] = table[:, column]
    return waves


def averaged(time, wave, window=AVERAGE_S):
    """Each point's mean over the window that ends at it, from the piecewise-linear waveform.

    ngspice stores the event iterations of the co-simulated logic as points a
    fraction of a picosecond apart, and a logic line can jump there by a few
    hundred millivolts that no device ever sees. A mean over 20 ps leaves
    those out and keeps every real edge and overshoot, which last 50 ps or more.
    """
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    start = np.maximum(time - window, time[0])
    span = time - start
    before = np.interp(start, time, integral)
    mean = np.divide(integral - before, span, out=np.array(wave, dtype=float), where=span > 0)
    return mean


def stress(device, waves):
    """Largest gate, drain-source and forward junction voltages of one device over the waveforms."""
    def wave(node):
        if node == "0":
            return 0.0
        if node not in waves:
            raise DeviceError(f"{device.name}: node {node} is not in the waveforms")
        return waves[node]

    drain, gate, source, bulk = (wave(node) for node in (device.drain, device.gate, device.source, device.bulk))
    gate_v = np.max(np.maximum(np.maximum(np.abs(gate - source), np.abs(gate - drain)), np.abs(gate - bulk)))
    ds_v = np.max(np.abs(drain - source))
    sign = 1.0 if device.kind == "n" else -1.0
    forward_v = np.max(np.maximum(sign * (bulk - drain), sign * (bulk - source)))
    return float(gate_v), float(ds_v), float(forward_v)


def margins(devices, waves):
    """Each device's least voltage margin and its forward junction voltage, worst first."""
    if "time" not in waves:
        raise DeviceError("the waveforms have no time")
    time = waves["time"]
    needed = {node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
    waves = {node: averaged(time, waves[node]) for node in needed if node in waves}
    rows = []
    for device in devices:
        gate_v, ds_v, forward_v = stress(device, waves)
        margin = min(GATE_LIMIT - gate_v, DS_LIMIT - ds_v)
        rows.append({"device": device.name, "gate_v": gate_v, "ds_v": ds_v, "forward_v": forward_v,
                     "margin_v": margin})
    return sorted(rows, key=lambda row: min(row["margin_v"], FORWARD_LIMIT - row["forward_v"]))


def summary(rows):
    """The least voltage margin and the largest forward voltage over every device and run."""
    if not rows:
        raise DeviceError("no device to judge")
    worst_margin = min(rows, key=lambda row: row["margin_v"])
    worst_forward = max(rows, key=lambda row: row["forward_v"])
    return {"device_margin_v": worst_margin["margin_v"], "margin_device": worst_margin["device"],
            "forward_v": worst_forward["forward_v"], "forward_device": worst_forward["device"]}


def judge_folder(folder, top_instances, deck_name="run.sp"):
    """Every raw file of a run folder against the deck's devices; prints each case and the worst."""
    folder = Path(folder)
    raws = sorted(folder.glob("*.raw"))
    if not raws:
        raise DeviceError(f"{folder}: no raw files")
    devices = devices_under(folder / deck_name, top_instances)
    rows = []
    for raw in raws:
        case = margins(devices, read_raw(raw))
        worst = case[0]
        print(f"{raw.stem}: worst {worst['device']} gate {worst['gate_v']:.3f} V, drain-source "
              f"{worst['ds_v']:.3f} V, forward {worst['forward_v']:.3f} V")
        rows += case
    return summary(rows)


def main(argv):
    """A bench's post step: the run folder comes from signoff, the instances to judge from the command line."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DeviceError("SIGNOFF_DIR is not set")
    if len(argv) < 2:
        raise DeviceError("usage: devices.py INSTANCE [INSTANCE ...]")
    result = judge_folder(folder, [name.lower() for name in argv[1:]])
    print(f"least margin at {result['margin_device']}, largest forward voltage at {result['forward_device']}")
    print(f"device_margin_v = {result['device_margin_v']:.4f}")
    print(f"forward_v = {result['forward_v']:.4f}")
    print(f"device_voltage_margin_v = {min(result['device_margin_v'], FORWARD_LIMIT - result['forward_v']):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DeviceError, OSError) as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
