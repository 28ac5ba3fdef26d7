import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_model as model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "filter_decisions.txt"
HEADER = "# cycle dec dsm dither step bs gear counts word"


def build(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = tmp_path / "filter_tb.vvp"
    sources = [ROOT / "tests" / "filter_tb.sv", ROOT / "rtl" / "loopfilter.sv", ROOT / "rtl" / "dsm.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    return image


def run_rtl(image, decisions_path, count, kp, ki):
    result = subprocess.run(["vvp", "-n", str(image), f"+decisions={decisions_path}",
                             f"+count={count}", f"+kp={kp}", f"+ki={ki}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines and lines[0] == HEADER, result.stdout
    rows = [[int(field) for field in line.split()] for line in lines[1:]]
    assert all(len(row) == 9 for row in rows)
    return rows


@pytest.mark.parametrize("kp, ki", [(model.TRACK_KP, model.TRACK_KI), (3, 15)])
def test_rtl_matches_model(tmp_path, kp, ki):
    decisions = model.read_decisions(CASE)
    rows = run_rtl(build(tmp_path), CASE, len(decisions), kp, ki)
    expected = model.filter_decisions(decisions, kp=kp, ki=ki)
    assert len(rows) == len(decisions)
    for k, row in enumerate(rows):
        want = [k + 1, decisions[k], expected["dsm"][k], expected["dither"][k], expected["step"][k],
                expected["bs"][k], expected["gear"][k], expected["counts"][k], expected["word"][k]]
        assert row == want, f"cycle {k + 1}"
    # the sequence passes every gear and every tracking step, and falls back three times
    gears = expected["gear"]
    assert set(gears) == {model.SEARCH, model.ESTIMATE, model.TRACK}
    assert set(expected["step"]) == {0, 1, 2}
    assert sum(1 for a, b in zip(gears, gears[1:]) if a == model.TRACK and b == model.SEARCH) == 3
    if ki == 15:
        assert max(expected["counts"]) == model.INTEGRATOR_TOP and min(expected["counts"]) == 0


def test_short_decision_file_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1\n0\n1\n")
    result = subprocess.run(["vvp", "-n", str(build(tmp_path)), f"+decisions={short}",
                             "+count=5", "+kp=9", "+ki=9"], capture_output=True, text=True)
    assert result.returncode != 0
