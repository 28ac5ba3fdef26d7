#!/usr/bin/env python3
"""Flow bench: ORFS on the loop logic, then slacks at each Liberty corner alone."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "teatouchlock_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCKS = {"ref_clk", "clk_cmp_free", "clk_dlf_free", "clk_cmp"}
SECTIONS = ("clocks", "check_setup", "setup", "hold", "worst")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# The forwarded comparator clock is an output with no data check of its own.
FORWARDED = "clk_cmp"
FORWARDED_WARNINGS = ("missing set_output_delay", "unconstrained endpoint")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def sections(text):
    """The slack script's output, split at its '== name' markers."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise FlowError(f"section {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    for name in SECTIONS + ("end",):
        if name not in found:
            raise FlowError(f"section {name} missing")
    return found


def clocks(lines):
    names = set()
    for line in lines:
        words = line.split()
        if not words or words[0] == "Clock" or set(line.strip()) == {"-"}:
            continue
        if len(words) < 4:
            raise FlowError(f"clock line not read: {line!r}")
        for word in words[1:4]:
            number(word, f"clock {words[0]}")
        names.add(words[0])
    return names


def setup_problems(lines):
    """check_setup's warnings, less the forwarded clock's own."""
    problems = []
    warning = None
    items = []

    def close():
        if warning is None:
            return
        count = int(re.search(r"There (?:is|are) (\d+)", warning).group(1))
        if count != len(items):
            raise FlowError(f"'{warning}' lists {len(items)} items")
        forwarded = items == [FORWARDED] and any(w in warning for w in FORWARDED_WARNINGS)
        if not forwarded:
            problems.append(f"{warning} {' '.join(items)}")

    for line in lines:
        if not line.strip():
            continue
        if line.startswith("Warning: "):
            close()
            if not re.match(r"Warning: There (?:is|are) \d+ ", line):
                raise FlowError(f"check_setup line not read: {line!r}")
            warning, items = line[len("Warning: "):], []
        elif line.startswith("  ") and warning is not None:
            items.append(line.strip())
        else:
            raise FlowError(f"check_setup line not read: {line!r}")
    close()
    return problems


def group_slacks(lines):
    """Path group to worst slack, from report_checks -format slack_only."""
    slacks = {}
    for line in lines:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        words = line.split()
        if words == ["Group", "Slack"]:
            continue
        if len(words) < 2:
            raise FlowError(f"slack line not read: {line!r}")
        group = " ".join(words[:-1])
        slacks[group] = number(words[-1], f"slack of {group}")
    if not slacks:
        raise FlowError("no path group has a slack")
    return slacks


def worst(slacks):
    return min(slacks.values())


def reported_worst(lines):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"worst slack line not read: {line!r}")
        found[match.group(1)] = number(match.group(2), "worst slack")
    if set(found) != {"max", "min"}:
        raise FlowError("worst slack max or min missing")
    return found["max"], found["min"]


def corner_slacks(text):
    """(setup, hold) in ns from one corner's slack script output."""
    parts = sections(text)
    missing = CLOCKS - clocks(parts["clocks"])
    if missing:
        raise FlowError(f"clocks missing: {' '.join(sorted(missing))}")
    problems = setup_problems(parts["check_setup"])
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))
    setup = worst(group_slacks(parts["setup"]))
    hold = worst(group_slacks(parts["hold"]))

    # the groups must account for the timer's own worst
    setup_reported, hold_reported = reported_worst(parts["worst"])
    if abs(setup - setup_reported) > 1e-3 or abs(hold - hold_reported) > 1e-3:
        raise FlowError(f"group slacks {setup} and {hold} against worst {setup_reported} and {hold_reported}")
    return setup, hold


def route_violations(metrics_text, drc_report_text):
    """Detailed-route violations from the route metrics, checked against the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics not read: {error}") from None
    if ROUTE_METRIC not in metrics:
        raise FlowError(f"{ROUTE_METRIC} missing from the route metrics")
    count = metrics[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is {count!r}")
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text()


def run_slack(corner, results, run):
    flow_home = Path(os.environ["FLOW_HOME"])
    env = dict(
        os.environ,
        SLACK_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        SLACK_ODB=str(results / "6_final.odb"),
        SLACK_SDC=str(ROOT / "flow" / "constraint.sdc"),
        SLACK_SPEF=str(results / "6_final.spef"),
        SLACK_PATHS=str(run / f"paths_{corner}.rpt"),
    )
    for key in ("SLACK_ODB", "SLACK_SPEF", "SLACK_LIBERTY"):
        if not Path(env[key]).is_file():
            raise FlowError(f"{env[key]} missing")
    done = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "slack.tcl")],
        env=env, capture_output=True, text=True)
    (run / f"slack_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"slack script at {corner} exited with {done.returncode}")
    return corner_slacks(done.stdout)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run / "orfs"

    start = time.monotonic()
    done = subprocess.run(["bash", str(ROOT / "scripts" / "flow.sh"), str(work)])
    wall = time.monotonic() - start
    if done.returncode != 0:
        raise FlowError(f"flow exited with {done.returncode}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(
        read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"),
        read(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"))
    slacks = {corner: run_slack(corner, results, run) for corner in LIBERTY}

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
