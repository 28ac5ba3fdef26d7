import os
import subprocess
import sys

import numpy as np
import pytest

from test_decks import CASES, ROOT, SUPPLY, Run, run_deck, values

KIT = os.path.join("ihp-sg13g2", "libs.tech", "ngspice")
CODES = (0, 19, 24, 31)
GATE_LIMIT = 1.6
DS_LIMIT = 1.5
BULK_LIMIT = 1.6


def kit_folder():
    # PDK_ROOT unset is a KeyError, so the swing tests fail rather than skip
    return os.path.join(os.environ["PDK_ROOT"], KIT)


def kit_models():
    return f".lib {os.path.join(kit_folder(), 'models', 'cornerMOSlv.lib')} mos_tt"


def kit_osdi():
    return os.path.join(kit_folder(), "osdi", "psp103.osdi")


# swing

SWING_CELLS = {"spice/pair.spice": "decks_swing_pair.spice", "spice/coarsedac.spice": "decks_swing_coarse.spice",
               "spice/finedac.spice": "decks_swing_fine.spice", "spice/taildac.spice": "decks_swing_tail.spice"}

# A constant sinusoid of 0.5 V differential on the tank in every case. The
# coarse stand-in's off nodes sit at the complement line plus coarse_couple of
# half the swing, and the fine stand-in's at bs_b plus fine_couple of it, each
# with one switch stand-in whose gate is its code line.
SWING = {"pair_cm": 0.6, "pair_share": 0.5, "pair_amp": 0.5, "pair_amp_code": 0, "pair_amp_bs": 0,
         "pair_f0": "24Meg", "pair_tail": 0.15, "coarse_couple": 0.6, "fine_couple": 1.0}


def swing_run(folder, cases):
    return run_deck(folder, "swing", SWING_CELLS, cases)


def judged(run):
    sys.path.insert(0, str(ROOT / "benches"))
    import devices
    return devices.judge_folder(run.folder, ["xdco"])


def test_swing_writes_every_case_and_the_fine_switch_is_worst(tmp_path):
    run = swing_run(tmp_path, SWING)
    assert not run.voided, run.errors
    assert sorted(path.name for path in tmp_path.glob("*.raw")) == [f"swing_{case}.raw" for case in range(1, 6)]
    result = judged(run)
    # bs low: the fine switch's gate at 0 V and its drain at 1.2 + 1.0 x 0.25 V
    assert result["margin_device"] == "xdco.xfine.xswitch"
    assert result["device_margin_v"] == pytest.approx(1.5 - (SUPPLY + 0.25), abs=2e-3)
    assert result["forward_v"] == pytest.approx(0.0, abs=1e-6)


def test_swing_worst_in_the_other_order(tmp_path):
    # a weaker fine coupling leaves the coarse switch of bit 0 at code 0 as the worst
    run = swing_run(tmp_path, dict(SWING, fine_couple=0.2))
    result = judged(run)
    assert result["margin_device"] == "xdco.xcoarse.xswitch0"
    assert result["device_margin_v"] == pytest.approx(1.5 - (SUPPLY + 0.6 * 0.25), abs=2e-3)


def test_swing_without_oscillation_fails(tmp_path):
    run = swing_run(tmp_path, dict(SWING, pair_amp=0))
    assert run.voided
    assert "Error: no oscillation in case 1" in run.log


# tail DAC step

TAIL_CELLS = {"spice/pair.spice": "decks_taillsb_pair.spice", "spice/taildac.spice": "decks_taillsb_cells.spice"}
TAIL = {"pair_tail": 0.45, "pair_push": 0, "tail_unit": "2u", "tail_slope": 0.5, "tail_bow": 1,
        "tail_glitch": 1.2, "tail_glitch_code": 40, "tail_line_r": "1T"}
HOLDS = {"": None, "_250mv": 0.25, "_600mv": 0.6}


def tail_expected(cases):
    value = values(cases)
    codes = np.arange(256)
    expected = {"tail_balanced_mv": value["pair_tail"] * 1e3}
    for suffix, hold in HOLDS.items():
        hold = value["pair_tail"] if hold is None else hold
        unit = value["tail_unit"] * (1 + value["tail_slope"] * (hold - 0.4))
        current = unit * (codes + value["tail_bow"] * codes * (255 - codes) / 127.5 ** 2
                          + value["tail_glitch"] * (codes == value["tail_glitch_code"]))
        slope, offset = np.polyfit(codes, current, 1)
        inl = (current - offset - slope * codes) / slope
        dnl = np.diff(current) / slope - 1
        expected[f"lsb{suffix}_ua"] = slope * 1e6
        expected[f"inl{suffix}_lsb"] = np.abs(inl).max()
        expected[f"dnl{suffix}_lsb"] = np.abs(dnl).max()
        expected[f"code108{suffix}_ua"] = current[108] * 1e6
    return expected


def check_tail(run, expected):
    for name, value in expected.items():
        tolerance = 1e-3 if name.endswith("_lsb") else value * 1e-4
        assert run[name] == pytest.approx(value, abs=tolerance), name


def test_tail_step_of_a_known_dac(tmp_path):
    # 2 uA a code at 0.4 V and 0.5 per volt is 2.05 uA at the 0.45 V hold.
    # The bow reads -0.66 LSB at both ends and -0.14 LSB at code 40, which
    # stands 1.2 LSB above it, so the INL and DNL worst sit at code 40.
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, TAIL)
    expected = tail_expected(TAIL)
    assert expected["lsb_ua"] == pytest.approx(2.05, rel=1e-3)
    assert expected["code108_ua"] == pytest.approx(2.05 * (108 + 108 * 147 / 127.5 ** 2), rel=1e-6)
    assert expected["inl_lsb"] == pytest.approx(1.2 - 0.14, abs=0.02)
    assert expected["dnl_lsb"] == pytest.approx(1.2, abs=0.02)
    assert expected["lsb_250mv_ua"] == pytest.approx(1.85, rel=1e-3)
    assert expected["lsb_600mv_ua"] == pytest.approx(2.2, rel=1e-3)
    check_tail(run, expected)


def test_tail_worst_in_the_other_order(tmp_path):
    # Code 200 sits 0.6 LSB low on a bow of -3 LSB, so the INL worst is at the ends and the DNL worst is at code 200.
    cases = dict(TAIL, tail_bow=-3, tail_glitch=-0.6, tail_glitch_code=200, pair_tail=0.35)
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, cases)
    expected = tail_expected(cases)
    assert expected["inl_lsb"] == pytest.approx(3 * 0.664, abs=0.02)
    assert expected["dnl_lsb"] == pytest.approx(0.6, abs=0.05)
    check_tail(run, expected)


def test_tail_with_an_unbalanced_core_fails(tmp_path):
    # 1 mA through the coil's 2.76 ohm
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, dict(TAIL, pair_push="1m"))
    assert run.voided
    assert "Error: oscillator core not balanced" in run.log


def test_tail_with_the_hold_out_of_range_fails(tmp_path):
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, dict(TAIL, pair_tail=0.95))
    assert run.voided
    assert "Error: balanced tail voltage" in run.log


def test_tail_falling_with_the_code_fails(tmp_path):
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, dict(TAIL, tail_unit="-2u"))
    assert run.voided
    assert "Error: tail current does not rise with the code in case 2" in run.log


def test_tail_with_loaded_code_lines_fails(tmp_path):
    # 1 kohm against the deck's 1 kohm halves every line, so code 108 reads as 54
    run = run_deck(tmp_path, "tail_lsb", TAIL_CELLS, dict(TAIL, tail_line_r="1k"))
    assert run.voided
    assert "Error: code 108 decoded as" in run.log
