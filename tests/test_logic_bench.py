import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import logic_vectors  # noqa: E402
import loop_model  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "dsm_carry_bit.patch"


# summary lines

def test_summary_known_answer():
    text = "# case cold_wake: 10 vectors, 3 mismatches\ncase_failures = 7\nfailures = 12\nvectors = 40\n"
    assert logic.summary(text, "failures") == 12
    assert logic.summary(text, "vectors") == 40


@pytest.mark.parametrize("text", ["vectors = 40\n", "failures = 1\nfailures = 1\n", "failures = 1x\n",
                                  "failures = -3\n", "failures =\n", ""])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.summary(text, "failures")


# wake-up model, counted in clk_cmp edges

def edges_until(model, condition, limit=400):
    """clk_cmp rising edges until condition holds, stepping the reference half a period at a time."""
    rises = 0
    for _ in range(limit):
        if condition():
            return rises
        before = model.cmp_free
        model.apply({"ref_clk": 1 - model.inputs["ref_clk"]})
        rises += model.cmp_free and not before
    raise AssertionError("never reached")


def test_wake_sequence_known_answer():
    model = logic_vectors.Logic()
    model.apply({"coarse": 21, "tail": 90, "kp": 9, "ki": 9})
    model.apply({"rst_n": 1})
    model.apply({"ref_clk": 1})
    model.apply({"ref_clk": 0})
    model.apply({"pd": 0})
    assert edges_until(model, lambda: model.en) == 3
    # the bank keeps every unit on from the reset until one cycle after en
    assert model.outputs()["coarse_q"] == 31 and model.outputs()["tail_q"] == 90
    assert model.outputs()["settle"] == 0
    assert edges_until(model, lambda: model.outputs()["settle"]) == 1
    assert model.outputs()["coarse_q"] == 21
    assert edges_until(model, lambda: not model.outputs()["settle"]) == 2
    assert model.kick == 0
    assert edges_until(model, lambda: model.kick) == 1
    assert edges_until(model, lambda: model.outputs()["clk_cmp"]) == 5
    # the loop edge follows the first clk_cmp rise half a reference period later
    assert model.loop_edge_next()
    assert model.apply({"ref_clk": 0}) == loop_model.MID_SCALE >> loop_model.FRACTION_BITS


def test_power_down_and_reset_clear():
    vectors = logic_vectors.Vectors()
    vectors.change(rst_n=1, coarse=7, tail=200)
    vectors.decisions = [1] * 20
    vectors.change(pd=0)
    vectors.until(lambda: len(vectors.decisions) < 15)
    out = vectors.logic.outputs()
    assert out["en"] == 1 and out["kick"] == 1 and out["bs"] == 1
    vectors.change(pd=1)
    out = vectors.logic.outputs()
    assert (out["en"], out["kick"], out["clk_cmp"], out["bs"], out["ready"]) == (0, 0, 0, 0, 0)
    assert out["freq"] == 64 and out["coarse_q"] == 7 and out["tail_q"] == 200
    vectors.change(rst_n=0)
    # a reset turns every coarse unit on and clears the other pins
    assert vectors.logic.outputs()["coarse_q"] == 31 and vectors.logic.outputs()["tail_q"] == 0
    assert vectors.logic.latched["coarse"] == 0


def test_reference_edge_with_pd_change_is_refused():
    with pytest.raises(ValueError):
        logic_vectors.Logic().apply({"ref_clk": 1, "pd": 0})


# testbench on small and garbled vector files

@pytest.fixture(scope="module")
def images(tmp_path_factory):
    for tool in ("iverilog", "vvp", "git"):
        assert shutil.which(tool), f"{tool} not found"
    work = tmp_path_factory.mktemp("logic")
    return work, logic.build(logic.LOGIC_TB, ROOT / "rtl", work / "logic_tb.vvp")


def short_vectors():
    vectors = logic_vectors.Vectors()
    vectors.case("short")
    vectors.change(rst_n=0, pd=1, coarse=3)
    vectors.cycles(2)
    vectors.change(rst_n=1)
    vectors.cycles(2)
    return vectors.text()


def test_short_vectors_run(images):
    work, image = images
    text, count = short_vectors()
    path = work / "short.txt"
    path.write_text(text)
    failures, report = logic.run_logic(image, path, count)
    assert failures >= 0
    assert report[-1] == f"# case short: {count} vectors, {failures} mismatches"


def garble_field(text):
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("v "))
    fields = lines[index].split()
    fields[5] = "q"
    lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


def partly_unknown(text):
    return text.replace("\nv 1 ", "\nv 1x ", 1)


def extra_field(text):
    lines = text.splitlines()
    lines[-2] += " 0"
    return "\n".join(lines) + "\n"


def no_end_line(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def wrong_end_count(text):
    lines = text.splitlines()
    lines[-1] = "end 3"
    return "\n".join(lines) + "\n"


def unknown_record(text):
    return text.replace("case short", "case short\nw 0 0", 1)


@pytest.mark.parametrize("garble", [garble_field, partly_unknown, extra_field, no_end_line, wrong_end_count,
                                    unknown_record])
def test_garbled_vectors_fail(images, garble):
    work, image = images
    text, count = short_vectors()
    path = work / f"{garble.__name__}.txt"
    changed = garble(text)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(logic.BenchError):
        logic.run_logic(image, path, count)


def test_unfinished_vectors_fail(images):
    work, image = images
    text, count = short_vectors()
    path = work / "short.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.run_logic(image, path, count + 1)


def test_missing_vector_file_fails(images):
    work, image = images
    with pytest.raises(logic.BenchError):
        logic.run_logic(image, work / "none.txt", 1)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.build(logic.LOGIC_TB, ROOT / "rtl", tmp_path / "tb.vvp")


def test_missing_rtl_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(tmp_path / "none"),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# planted fault on a copy of rtl/

def test_carry_bit_fault_is_caught(images, tmp_path):
    # A cold wake and the top saturation case, about a sixth of the bench's vectors, are enough to see the carry.
    work, image = images
    cases = logic_vectors.Vectors()
    for case in (logic_vectors.cold_wake, logic_vectors.saturation_top):
        case(cases)
    text, count = cases.text()
    vectors = work / "vectors.txt"
    vectors.write_text(text)
    clean, _ = logic.run_logic(image, vectors, count)
    assert clean == 0

    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    assert "total >= 19'sd32768" in (tmp_path / "rtl" / "dsm.sv").read_text()
    patched, report = logic.run_logic(logic.build(logic.LOGIC_TB, tmp_path / "rtl", tmp_path / "tb.vvp"),
                                      vectors, count)
    assert patched > clean
    assert any(line.startswith("# case saturation_top") and not line.endswith(" 0 mismatches")
               for line in report)
