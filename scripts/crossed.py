#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, outside CI (make crossed)."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossed"
CONFIG = ROOT / "signoff" / "teatouchlock.toml"
PARALLEL = 4

# name, process, vdda, temperature, resistors and MIM, vddd
PROCESS_CORNERS = [
    ("ss_hot", "ss", 1.08, 85, "wcs", 1.08),
    ("ff_cold", "ff", 1.32, -20, "bcs", 1.32),
    ("ff_low_hot", "ff", 1.08, 85, "bcs", 1.08),
    ("sf_cold", "sf", 1.08, -20, "typ", 1.08),
    ("sf_hot", "sf", 1.08, 85, "typ", 1.08),
    ("fs_cold", "fs", 1.08, -20, "typ", 1.08),
    ("fs_hot", "fs", 1.08, 85, "typ", 1.08),
    ("ss_cold_bcs", "ss", 1.08, -20, "bcs", 1.08),
    ("ff_hot_wcs", "ff", 1.32, 85, "wcs", 1.32),
    ("tt_wcs", "tt", 1.2, 27, "wcs", 1.2),
    ("tt_bcs", "tt", 1.2, 27, "bcs", 1.2),
]
# Split supplies, and ss at the high supply and cold, where the swing is largest.
SUPPLY_CORNERS = [
    ("analog_high", "tt", 1.32, 27, "typ", 1.08),
    ("digital_high", "tt", 1.08, 27, "typ", 1.32),
    ("ss_high_cold", "ss", 1.32, -20, "wcs", 1.32),
]
CORNERS = PROCESS_CORNERS + SUPPLY_CORNERS

# bench, figure, limit, sense, corners
BENCHES = [
    ("comparator", "regen_ns", 10.0, "max", PROCESS_CORNERS),
    ("comparator", "regen_ns", 10.0, "max", SUPPLY_CORNERS),
    ("startup", "margin", 2.0, "min", PROCESS_CORNERS),
    ("steps", "coarse_to_fine_max", 0.6, "max", PROCESS_CORNERS),
    ("finestep", "step_mismatch_pct", 2.0, "max", PROCESS_CORNERS),
    ("swing", "device_voltage_margin_v", 0.0, "min", SUPPLY_CORNERS),
    ("sequence", "device_margin_v", 0.0, "min", SUPPLY_CORNERS),
    ("sequence", "forward_v", 0.3, "max", SUPPLY_CORNERS),
    ("sequence", "vdda_least_ua", 0.0, "min", SUPPLY_CORNERS),
    ("sequence", "first_decision_error_khz", 5.0, "max", SUPPLY_CORNERS),
    ("powerdown", "analog_ua", 1.0, "max", SUPPLY_CORNERS),
]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def corner_block(name, process, vdd, temp, passives, vddd):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
             f"temp = {temp}"]
    if passives != "typ":
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    lines.append(f"params = {{vddd = {vddd}}}")
    return "\n".join(lines)


def write_config():
    """A models configuration with the project's cells and benches and the crossed corners only."""
    project = tomllib.loads(CONFIG.read_text())
    library = project["library"]
    text = ['kind = "models"', 'kit = "ihp-sg13g2"', "",
            "[models]", 'no_liberty = "crossed corners of the project\'s own benches, outside CI"', "",
            "[spice]", 'init = ["set num_threads=1"]', "", "[library]",
            "cells = [" + ", ".join(f'"{cell}"' for cell in library["cells"]) + "]",
            f'schematic = "{library["schematic"]}"', ""]
    for cell in project.get("cell", []):
        text.append("[[cell]]")
        for key, value in cell.items():
            text.append(f"{key} = {toml_value(value)}")
        text.append("")
    names = {bench for bench, *_ in BENCHES}
    for bench in project["bench"]:
        if bench["name"] in names:
            text.append("[[bench]]")
            text += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
            text.append("")
    for corner in CORNERS:
        text += [corner_block(*corner), ""]
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossed.toml"
    path.write_text("\n".join(text))
    return path


def run(config, bench, corner):
    log = OUT / f"{bench}.{corner}.log"
    # Runs of one bench side by side need folders of their own.
    result = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(OUT / "runs" / f"{bench}.{corner}"),
                             str(config), bench, "--corner", corner, "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def figure(text, bench, name):
    """The value printed as name in the bench's summary line, or None."""
    match = re.search(rf"^{bench} \S+:.*\b{name}=([-+0-9.eE]+)", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def main(argv):
    # --supply runs only the supply corners' benches, the device budget and sequences
    chosen = [entry for entry in BENCHES if "--supply" not in argv or entry[4] is SUPPLY_CORNERS]
    config = write_config()
    # longest first, so the short benches fill the cores at the end
    order = {"sequence": 0, "loop": 0, "swing": 1, "finestep": 1}
    jobs = sorted({(bench, corner[0]) for bench, _, _, _, corners in chosen for corner in corners},
                  key=lambda job: (order.get(job[0], 2), job))
    with ThreadPoolExecutor(PARALLEL) as pool:
        outputs = dict(zip(jobs, pool.map(lambda job: run(config, *job), jobs)))

    rows, failed = [], 0
    for bench, name, limit, sense, corners in chosen:
        for corner, *_ in corners:
            code, text = outputs[(bench, corner)]
            value = figure(text, bench, name)
            if value is None:
                verdict = "no value"
            elif (value <= limit) if sense == "max" else (value >= limit):
                verdict = "met"
            else:
                verdict = "missed"
            failed += verdict != "met"
            shown = "-" if value is None else f"{value:.4g}"
            rows.append(f"| {bench}.{name} | {corner} | {shown} | {sense} {limit:g} | {verdict} |")
    table = ["| figure | corner | value | limit | verdict |", "|---|---|---|---|---|"] + rows
    (OUT / "results.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"crossed corners: {len(rows) - failed} met, {failed} missed or without a value")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
