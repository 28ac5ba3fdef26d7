import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

FINGERS = """* pair, extracted by Magic
.subckt pair a b tail vssa
X0 a b tail vssa sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 tail b a vssa sg13_lv_nmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 b a tail vssa sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
Cw0 a b 6.5e-14
.ends pair
"""


def devices(lines):
    return [line.split() for line in lines if line and line.startswith("XM")]


def field(words, name):
    return next(word.split("=", 1)[1] for word in words if word.startswith(name + "="))


def test_parallel_fingers_merge_with_swapped_junctions():
    merged = merge_fingers.merge(FINGERS.splitlines())
    first, second = devices(merged)
    # X0 and X1 share gate b and the pair {a, tail}; X1's drain is tail, so its as/ad swap
    assert first[1:6] == ["a", "b", "tail", "vssa", "sg13_lv_nmos"]
    assert field(first, "w") == "8u" and field(first, "ng") == "2"
    assert field(first, "ad") == "1.52p" and field(first, "as") == "1.86p"
    assert field(first, "pd") == "8.76u" and field(first, "ps") == "11.68u"
    # a different gate stays a device of its own
    assert second[1:4] == ["b", "a", "tail"] and field(second, "ng") == "1"
    assert "Cw0 a b 6.5e-14" in merged and merged[-1] == ".ends pair"


def test_merge_in_both_orders_gives_the_same_totals():
    lines = FINGERS.splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    one, two = devices(merge_fingers.merge(lines))[0], devices(merge_fingers.merge(swapped))[0]
    assert field(one, "w") == field(two, "w") == "8u"
    assert sorted([field(one, "ad"), field(one, "as")]) == sorted([field(two, "ad"), field(two, "as")])


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b c d sg13_lv_nmos w=4u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b c d sg13_lv_nmos w=4x l=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b c sg13_lv_nmos w=4u l=1u"])


def test_command_fails_on_missing_or_empty_input(tmp_path):
    script = ROOT / "scripts" / "merge_fingers.py"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for source in (tmp_path / "absent.spice", empty):
        result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")],
                                capture_output=True, text=True)
        assert result.returncode != 0
