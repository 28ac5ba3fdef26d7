#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger devices.

Magic writes every finger as a device of its own, which makes the drawn pair 201
devices instead of five and the whole-loop transient several times slower. Fingers
with the same model, length, width, gate, bulk and source-drain pair become one
device with ng fingers and the summed width and junctions. Capacitors and every
other line pass unchanged.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text, where):
    found = {}
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"{where}: parameter without a value: {field!r}")
        key, raw = field.split("=", 1)
        found[key.lower()] = raw
    for key in ("w", "l"):
        if key not in found:
            raise NetlistError(f"{where}: device without {key}")
    return found


def merge(lines):
    """The netlist lines with parallel fingers merged; devices keep the place of their first finger."""
    out, groups = [], {}
    for number, line in enumerate(lines, 1):
        match = MOS.match(line.strip())
        if not match:
            if line.strip().lower().startswith("x") and "mos" in line.lower():
                raise NetlistError(f"line {number}: device line not understood: {line.strip()!r}")
            out.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        found = parameters(rest, f"line {number}")
        if "ng" in found or "m" in found:
            raise NetlistError(f"line {number}: already a multi-finger device")
        key = (model.lower(), gate, bulk, frozenset((drain, source)), found["l"], found["w"],
               found.get("pre_layout", ""))
        group = groups.get(key)
        if group is None:
            group = {"drain": drain, "source": source, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                     "line": len(out)}
            groups[key] = group
            out.append(None)
        swapped = drain != group["drain"]
        for name in SUMMED:
            raw = found.get(name, "0")
            if swapped and name in ("ad", "as", "pd", "ps"):
                raw = found.get({"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name], "0")
            group["sums"][name] += value(raw, f"line {number}")
        group["count"] += 1

    for index, (key, group) in enumerate(groups.items()):
        model, gate, bulk, _, length, _, pre_layout = key
        sums = group["sums"]
        text = (f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                f"w={sums['w'] * 1e6:.6g}u l={length} ng={group['count']} "
                f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
                f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u")
        if pre_layout:
            text += f" pre_layout={pre_layout}"
        out[group["line"]] = text
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* parallel fingers merged by scripts/merge_fingers.py\n" + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line.strip()))
    after = sum(1 for line in merged if MOS.match(line.strip()))
    print(f"merge_fingers: {source.name}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
