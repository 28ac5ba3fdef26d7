#!/usr/bin/env python3
"""Logic bench: the whole top against the model's vectors, and the reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import logic_vectors  # noqa: E402

RTL = ("divider.sv", "sequencer.sv", "loopfilter.sv", "dsm.sv", "teatouchlock_logic.sv")
LOGIC_TB = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "benches" / "reset_tb.sv"
FIRST_ASSERTIONS = ("rst_n", "pd", "both")
TOOLS = ("iverilog", "vvp")


class BenchError(Exception):
    pass


def summary(text, name):
    """The value of the one line 'name = N' in a testbench's output."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} summary lines '{name} = N' in the testbench output")
    return int(values[0])


def build(testbench, rtl, image):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    sources = [Path(testbench)] + [Path(rtl) / name for name in RTL]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {Path(testbench).name}:\n{result.stderr}")
    return image


def simulate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp {Path(image).name} {' '.join(plusargs)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_logic(image, vectors, count):
    """Returns the mismatch count and the testbench's report lines."""
    text = simulate(image, f"+vectors={vectors}")
    done = summary(text, "vectors")
    if done != count:
        raise BenchError(f"the testbench ran {done} of {count} vectors")
    report = [line for line in text.splitlines() if line.startswith(("# case", "mismatch:"))]
    return summary(text, "failures"), report


def run_reset(image):
    """Returns the unknown output bits over every first assertion and the report lines."""
    unknown = 0
    report = []
    for first in FIRST_ASSERTIONS:
        text = simulate(image, f"+first={first}")
        if summary(text, "checks") < 1:
            raise BenchError(f"the reset test checked nothing (first assertion {first})")
        count = summary(text, "unknown_outputs")
        unknown += count
        report.append(f"# reset test, first assertion {first}: {count} unknown output bits")
        report += [f"#   {line}" for line in text.splitlines() if line.startswith("unknown:")]
    return unknown, report


def bench(rtl, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    logic_image = build(LOGIC_TB, rtl, work / "logic_tb.vvp")
    reset_image = build(RESET_TB, rtl, work / "reset_tb.vvp")
    text, count = logic_vectors.generate()
    vectors = work / "logic_vectors.txt"
    vectors.write_text(text)
    failures, logic_report = run_logic(logic_image, vectors, count)
    unknown, reset_report = run_reset(reset_image)
    return failures, unknown, logic_report + reset_report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.out is None:
        print("error: set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 2

    try:
        failures, unknown, report = bench(args.rtl, args.out)
    except (BenchError, OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
