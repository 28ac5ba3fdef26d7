"""ngspice runs for the command benches, at the corner that signoff sets."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
    }


def includes(names):
    return "\n".join(f".include {ROOT / name}" for name in names)


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS


def block_deck(path, env, cells):
    """A plain bench deck made ready for a command bench's own run.

    The deck's copies of the library cells give way to signoff's netlist, other
    includes get absolute paths, and the supply comes from the corner.
    """
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    cell_files = {f"spice/{cell}.spice" for cell in cells}
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"{path}: cannot read {line!r}")
            if words[1] in cell_files:
                continue
            line = f".include {ROOT / words[1]}"
        elif words and words[0].lower() == ".param":
            line = re.sub(r"\bvddd?\s*=\s*[^\s]+", "", line)
            if not line.split()[1:]:
                continue
        body.append(line)
    head = [lines[0], f".include {env['header']}", f".include {env['netlist']}", f".include {stdcells()}",
            f".param vdd={env['vdd']} vddd={env['vddd']}"]
    return "\n".join(head + body) + "\n"


def raise_priority():
    """A higher scheduling priority where the user may take one (root in CI), else none."""
    try:
        os.nice(-5)
    except OSError:
        pass


def ngspice(folder, deck, urgent=False):
    """Runs a deck in its own folder; any error line, abort or time-step failure is a failed run.

    An urgent run (the whole-loop wakes, which set CI's wall time) asks for a higher
    scheduling priority than the other simulations sharing the machine.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                preexec_fn=raise_priority if urgent else None)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder}: {(bad or ['exit %d' % result.returncode])[0]}")
    return folder


def printed(folder, names):
    """Figures that a deck printed as name = value in its log, every name required."""
    found = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{folder}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{folder}: no value printed for {' '.join(missing)}")
    return found
