import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LEAVES = {"comparator", "pair", "taildac", "coarsedac", "finedac"}
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SUPPLY = 1.2

# bench tank, as the decks have it
COIL_L = 550e-9
COIL_R = 2.76
TANK_C = 60.5e-12

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector", re.I)


class Run:
    def __init__(self, folder, code):
        self.folder = folder
        self.code = code
        self.log = (folder / "run.log").read_text(errors="replace")
        self.errors = [line for line in self.log.splitlines() if TROUBLE.search(line)]
        self.values = {}
        for line in self.log.splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    self.values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass

    @property
    def voided(self):
        return self.code != 0 or bool(self.errors)

    def __getitem__(self, name):
        assert not self.voided, f"{self.folder}: {(self.errors or ['exit %d' % self.code])[0]}"
        assert name in self.values, f"{self.folder}: no value printed for {name}"
        return self.values[name]


def deck_text(bench, swaps, params, edits=()):
    """The bench's own deck with its cells and bench models swapped for stand-ins.

    Every project leaf the deck includes must have a stand-in, so a deck that
    picks up a new cell fails here. The supply follows the deck, as signoff
    appends it, and the stand-ins' parameters come before the deck. Each edit
    replaces text that must occur exactly once in the deck.
    """
    path = ROOT / "benches" / f"{bench}.sp"
    text = path.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{bench}.sp holds {text.count(old)} copies of {old!r}"
        text = text.replace(old, new)
    lines = text.splitlines()
    head = [lines[0], ".temp 27", ".option seed=1", f".include {CASES / 'decks_stdcells.spice'}"]
    head += [f".param {name}={value}" for name, value in params.items()]
    included = set()
    body = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].lower() != ".include":
            if line.strip().lower() != ".end":
                body.append(line)
            continue
        target = (path.parent / words[1]).resolve()
        if not target.exists():
            target = (ROOT / words[1]).resolve()
        name = target.relative_to(ROOT).as_posix()
        if name in swaps:
            if swaps[name] not in included:
                included.add(swaps[name])
                body.append(f".include {CASES / swaps[name]}")
        elif name.startswith("spice/") and target.stem in LEAVES:
            raise AssertionError(f"{bench}.sp includes {name}, which has no stand-in")
        else:
            body.append(f".include {target}")
    # ngspice can lose track of a parameter that is defined twice, as vdd is, so spares follow as in sign-off
    tail = [f".param vdd={SUPPLY}", f".param vddd={SUPPLY}",
            ".param " + " ".join(f"spare{n}=0" for n in range(20)), ".end"]
    return "\n".join(head + body + tail) + "\n"


def run_deck(folder, bench, swaps, params, osdi=None, edits=()):
    folder.mkdir(parents=True, exist_ok=True)
    setup = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if osdi:
        setup.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(setup) + "\n")
    (folder / "run.sp").write_text(deck_text(bench, swaps, params, edits))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    return Run(folder, done.returncode)


# comparator

COMPARATOR_CELLS = {"spice/comparator.spice": "decks_comparator.spice"}
COMPARATOR = {"cmp_offset_low": "3m", "cmp_offset_high": "-7m", "cmp_rise_low": "2n", "cmp_fall_low": "1.2n",
              "cmp_rise_high": "0.8n", "cmp_fall_high": "3n", "cmp_top": 1, "cmp_half": "50u", "cmp_gm": "1m",
              "cmp_cap": "50f", "cmp_noise_r": "2k"}


def offset_search(offset, shift=0):
    """The deck's offset search on a comparator that decides high above offset, in V.

    Returns the estimate, the offset and the number of 10 ps checks. shift moves
    the estimate's cell by that many cells, as the planted edit below does.
    """
    low, high = -0.025, 0.025
    for _ in range(9):
        trial = (low + high) / 2
        low, high = (low, trial) if trial > offset else (trial, high)
    cell = high - low
    low, high = low + shift * cell, high + shift * cell
    estimate = (low + high) / 2
    checks, low_checked, high_checked = 0, False, False
    while not (low_checked and high_checked):
        checks += 1
        if not low_checked:
            if low > offset:
                low, high, high_checked = low - cell, low, True
            else:
                low_checked = True
        elif high > offset:
            high_checked = True
        else:
            low, high = high, high + cell
    return estimate, (low + high) / 2, checks


def plain_bisection(offset):
    low, high = -0.025, 0.025
    for _ in range(9):
        trial = (low + high) / 2
        low, high = (low, trial) if trial > offset else (trial, high)
    return (low + high) / 2


def test_offset_search_reference():
    # 3 mV lies in the grid cell of 50 mV / 512 centred on 2.9785 mV
    assert plain_bisection(3e-3) == pytest.approx(2.978515625e-3, abs=1e-12)
    assert plain_bisection(-3e-3) == pytest.approx(-2.978515625e-3, abs=1e-12)
    estimate, offset, checks = offset_search(3e-3)
    assert estimate == offset == plain_bisection(3e-3) and checks == 2
    # three cells high walks down three times, two cells low walks up twice
    estimate, offset, checks = offset_search(3e-3, 3)
    assert estimate == pytest.approx(3.271484375e-3, abs=1e-12)
    assert offset == pytest.approx(plain_bisection(3e-3), abs=1e-12) and checks == 4
    estimate, offset, checks = offset_search(3e-3, -2)
    assert estimate == pytest.approx(2.783203125e-3, abs=1e-12)
    assert offset == pytest.approx(plain_bisection(3e-3), abs=1e-12) and checks == 4


def test_comparator_offsets_and_regeneration(tmp_path):
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, COMPARATOR)
    assert run["offset_mv_cm050"] == pytest.approx(3.0, abs=0.06)
    assert run["offset_mv_cm105"] == pytest.approx(-7.0, abs=0.06)
    assert run["regen_ns_cm050"] == pytest.approx(2.0, abs=0.02)
    assert run["regen_ns_cm105"] == pytest.approx(3.0, abs=0.02)
    assert run["regen_ns"] == pytest.approx(3.0, abs=0.02)
    for label, offset in (("cm050", 3e-3), ("cm105", -7e-3)):
        assert run[f"estimate_mv_{label}"] == pytest.approx(plain_bisection(offset) * 1e3, abs=1e-6)
        assert run[f"offset_mv_{label}"] == pytest.approx(plain_bisection(offset) * 1e3, abs=1e-6)
        assert run[f"checks_{label}"] == 2


def test_comparator_worst_in_the_other_order(tmp_path):
    # falling trial slowest at 0.5 V this time, and the offsets swap sign
    cases = dict(COMPARATOR, cmp_offset_low="-4m", cmp_offset_high="6m", cmp_rise_low="1n", cmp_fall_low="3.5n",
                 cmp_rise_high="2.5n", cmp_fall_high="0.6n")
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, cases)
    assert run["offset_mv_cm050"] == pytest.approx(-4.0, abs=0.06)
    assert run["offset_mv_cm105"] == pytest.approx(6.0, abs=0.06)
    assert run["regen_ns_cm050"] == pytest.approx(3.5, abs=0.02)
    assert run["regen_ns_cm105"] == pytest.approx(2.5, abs=0.02)
    assert run["regen_ns"] == pytest.approx(3.5, abs=0.02)
    for label, offset in (("cm050", -4e-3), ("cm105", 6e-3)):
        assert run[f"offset_mv_{label}"] == pytest.approx(plain_bisection(offset) * 1e3, abs=1e-6)
        assert run[f"checks_{label}"] == 2


# Deliberate test fault in a copy of the deck: the estimate's cell moved by three cells up at
# 0.5 V and two cells down at 1.05 V, as a threshold that differs at the estimate's tolerances.
SHIFTED_ESTIMATE = ("        let cell = high - low\n",
                    "        let cell = high - low\n"
                    "        let low = low + 3*cell - 5*cell*index\n"
                    "        let high = high + 3*cell - 5*cell*index\n"
                    "        let estimates[index] = (low + high)/2\n")


def test_comparator_with_a_shifted_estimate_walks_back(tmp_path):
    # The 10 ps checks must walk back to the offset that a plain bisection finds.
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, COMPARATOR, edits=[SHIFTED_ESTIMATE])
    for label, offset, shift in (("cm050", 3e-3, 3), ("cm105", -7e-3, -2)):
        estimate, found, checks = offset_search(offset, shift)
        assert found == pytest.approx(plain_bisection(offset), abs=1e-12)
        assert run[f"estimate_mv_{label}"] == pytest.approx(estimate * 1e3, abs=1e-6)
        assert run[f"offset_mv_{label}"] == pytest.approx(found * 1e3, abs=1e-6)
        assert run[f"checks_{label}"] == checks == 4
    assert run["regen_ns"] == pytest.approx(3.0, abs=0.02)


def test_comparator_far_estimate_fails(tmp_path):
    # Deliberate test fault in a copy of the deck: the estimate nine cells high, beyond the checks' bound.
    old, new = SHIFTED_ESTIMATE
    edit = (old, new.replace("3*cell - 5*cell*index", "9*cell"))
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, COMPARATOR, edits=[edit])
    assert run.voided
    assert "Error: the 10 ps check did not settle within 8 trials" in run.log


@pytest.mark.parametrize("trial", ["    if step < 9\n      tran 10p 18n 0 100p\n", "    else\n      tran 10p 18n 0 10p\n"])
def test_comparator_trial_cut_short_fails(tmp_path, trial):
    # Deliberate test fault in a copy of the deck: offset trials end at 15 ns, before q is read.
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, COMPARATOR, edits=[(trial, trial.replace("18n", "15n"))])
    assert run.voided
    assert "with q still low" in run.log


def test_comparator_that_never_switches_fails(tmp_path):
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, dict(COMPARATOR, cmp_top=0))
    assert run.voided
    assert "Error: the offset search ran into the end of its 25 mV range" in run.log


def test_comparator_short_of_the_high_level_fails(tmp_path):
    # q tops out at 85 % of the supply, above the bisection's middle and below the 90 % mark
    run = run_deck(tmp_path, "comparator", COMPARATOR_CELLS, dict(COMPARATOR, cmp_top=0.85))
    assert run.voided
    assert "Error: q never reached the high level in the rising trial" in run.log


# linear tank: startup, loading and steps

BANKS = {"spice/taildac.spice": "decks_tail.spice", "spice/coarsedac.spice": "decks_coarse.spice",
         "spice/finedac.spice": "decks_fine.spice"}
LINEAR_CELLS = {"spice/pair.spice": "decks_pair_linear.spice", **BANKS}
LINEAR = {"pair_g": "1.5m", "pair_cm": 0.55, "pair_tail_r": "2k", "tail_unit": "2u", "coarse_r": "10k",
          "coarse_c": "2p", "coarse_unit": "0.5p", "fine_c": "0.8p", "fine_r_on": "20k", "fine_r_off": "1T",
          "fine_c_off": "1e-18",
          **{f"coarse_scale{bit}": 1 for bit in range(5)}}
SWITCH_ON = 1e-3
SWITCH_OFF = 1e12


def number(text):
    """A SPICE number as the stand-ins' parameters write it (M is milli, so mega is Meg)."""
    text = str(text)
    if text.endswith("Meg"):
        return float(text[:-3]) * 1e6
    scale = {"T": 1e12, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def series(impedance, admittance):
    return 1 / (impedance + 1 / admittance)


def values(cases):
    return {name: number(text) for name, text in cases.items()}


def coarse_admittance(cases, frequency, code):
    value = values(cases)
    omega = 2 * math.pi * frequency
    total = 1 / value["coarse_r"] + 1j * omega * value["coarse_c"]
    for bit in range(5):
        switch = SWITCH_ON if code >> bit & 1 else SWITCH_OFF
        total += series(switch, 1j * omega * value["coarse_unit"] * 2 ** bit * value[f"coarse_scale{bit}"])
    return total


def fine_admittance(cases, frequency, fine_on):
    value = values(cases)
    omega = 2 * math.pi * frequency
    on = series(SWITCH_ON if fine_on else SWITCH_OFF, 1 / value["fine_r_on"] + 1j * omega * value["fine_c"])
    off = series(SWITCH_OFF if fine_on else SWITCH_ON, 1 / value["fine_r_off"] + 1j * omega * value["fine_c_off"])
    return on + off


def bank_admittance(cases, frequency, code, fine_on):
    return coarse_admittance(cases, frequency, code) + fine_admittance(cases, frequency, fine_on)


def coil_admittance(frequency):
    return 1 / (COIL_R + 2j * math.pi * frequency * COIL_L)


def pair_admittance(cases):
    return -number(cases["pair_g"]) + 1 / 200e6


def resonance(cases, code, fine_on):
    """Where the tank's susceptance crosses zero, by bisection."""
    def susceptance(frequency):
        return (coil_admittance(frequency) + 2j * math.pi * frequency * TANK_C
                + bank_admittance(cases, frequency, code, fine_on)).imag
    low, high = 1e6, 100e6
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if susceptance(middle) < 0 else (low, middle)
    return (low + high) / 2


def startup_expected(cases):
    states = []
    for fine_on in (0, 1):
        f0 = resonance(cases, 31, fine_on)
        load = coil_admittance(f0).real + bank_admittance(cases, f0, 31, fine_on).real
        states.append((-pair_admittance(cases) / load, f0, 1 / load))
    return min(states)


def test_startup_margin_of_a_known_conductance(tmp_path):
    run = run_deck(tmp_path, "startup", LINEAR_CELLS, LINEAR)
    margin, f0, load = startup_expected(LINEAR)
    # 1.5 mS against the coil's R C/L at 78.8 pF, 10 kohm and 20 kohm
    assert margin == pytest.approx(1.5e-3 / (COIL_R * 78.8e-12 / COIL_L + 1e-4 + 5e-5), rel=1e-3)
    assert run["margin"] == pytest.approx(margin, rel=1e-4)
    assert run["f0_mhz"] == pytest.approx(f0 / 1e6, abs=1e-3)
    assert run["rp_diff_ohm"] == pytest.approx(load, rel=1e-4)
    assert run["tail_ua"] == pytest.approx(216.0, rel=1e-4)
    assert run["tail_compliance_mv"] == pytest.approx(1200 - 216e-6 * 2e3 * 1e3, abs=0.1)
    assert run["tank_cm_v"] == pytest.approx(0.66, abs=1e-4)


def test_startup_worst_in_the_other_order(tmp_path):
    # loss with the fine DAC off now, so the margin, f0 and Rp all come from fine_on 0
    cases = dict(LINEAR, fine_r_on="1T", fine_r_off="10k")
    run = run_deck(tmp_path, "startup", LINEAR_CELLS, cases)
    margin, f0, load = startup_expected(cases)
    assert f0 == pytest.approx(resonance(cases, 31, 0))
    assert run["margin"] == pytest.approx(margin, rel=1e-4)
    assert run["f0_mhz"] == pytest.approx(f0 / 1e6, abs=1e-3)
    assert run["rp_diff_ohm"] == pytest.approx(load, rel=1e-4)


def test_startup_without_resonance_fails(tmp_path):
    run = run_deck(tmp_path, "startup", LINEAR_CELLS, dict(LINEAR, coarse_c="200p"))
    assert run.voided
    assert "Error: no resonance between 20 and 30 MHz with fine_on 0" in run.log


def test_startup_with_a_lossy_pair_fails(tmp_path):
    run = run_deck(tmp_path, "startup", LINEAR_CELLS, dict(LINEAR, pair_g="-1.5m"))
    assert run.voided
    assert "Error: no margin at f0 with fine_on 0" in run.log


def loading_expected(cases):
    shares = []
    for fine_on in (0, 1):
        f0 = resonance(cases, 16, fine_on)
        coil = coil_admittance(f0).real
        shares.append((100 * bank_admittance(cases, f0, 16, fine_on).real / coil,
                       100 * fine_admittance(cases, f0, fine_on).real / coil))
    return max(share for share, _ in shares), max(fine for _, fine in shares)


def test_loading_of_known_resistors(tmp_path):
    # The coil's Rp at resonance is L/(R C), with 71.3 pF at code 16 and the fine DAC on.
    run = run_deck(tmp_path, "loading", LINEAR_CELLS, LINEAR)
    loss, fine = loading_expected(LINEAR)
    assert fine == pytest.approx(100 * COIL_L / (COIL_R * 71.3e-12) / 20e3, rel=1e-3)
    assert loss == pytest.approx(fine * (1 + 20e3 / 10e3), rel=1e-3)
    assert run["rp_loss_pct"] == pytest.approx(loss, rel=1e-4)
    assert run["fine_loss_pct"] == pytest.approx(fine, rel=1e-4)


def test_loading_worst_in_the_other_order(tmp_path):
    cases = dict(LINEAR, fine_r_on="1T", fine_r_off="5k")
    run = run_deck(tmp_path, "loading", LINEAR_CELLS, cases)
    loss, fine = loading_expected(cases)
    assert fine == pytest.approx(100 * COIL_L / (COIL_R * 70.5e-12) / 5e3, rel=1e-3)
    assert run["rp_loss_pct"] == pytest.approx(loss, rel=1e-4)
    assert run["fine_loss_pct"] == pytest.approx(fine, rel=1e-4)


def test_loading_without_resonance_fails(tmp_path):
    run = run_deck(tmp_path, "loading", LINEAR_CELLS, dict(LINEAR, coarse_c="200p"))
    assert run.voided
    assert "Error: no resonance between 20 and 30 MHz with fine_on 0" in run.log


def steps_expected(cases):
    omega = 2 * math.pi * 24e6

    def frequency(code, fine_on):
        capacitance = bank_admittance(cases, 24e6, code, fine_on).imag / omega
        return math.sqrt(1 / (COIL_L * (TANK_C + capacitance)) - (COIL_R / COIL_L) ** 2) / (2 * math.pi)

    off = np.array([frequency(code, 0) for code in range(32)])
    on = np.array([frequency(code, 1) for code in range(32)])
    fine = off - on
    coarse = off[:-1] - off[1:]
    ratio = coarse / np.minimum(fine[:-1], fine[1:])
    return {"coarse_to_fine_max": ratio.max(), "f_code0_mhz": off[0] / 1e6, "f_code31_mhz": off[31] / 1e6,
            "fine_step_khz": fine.min() / 1e3, "fine_step_max_khz": fine.max() / 1e3,
            "coarse_step_max_khz": coarse.max() / 1e3, "coarse_step_min_khz": coarse.min() / 1e3}


@pytest.mark.parametrize("bump", [{"coarse_scale1": 1.3}, {"coarse_scale4": 1.05}], ids=["low_code", "high_code"])
def test_steps_of_known_capacitors(tmp_path, bump):
    # One bit too large makes the largest ratio at its carry, low in the code or high.
    cases = dict(LINEAR, **bump)
    run = run_deck(tmp_path, "steps", LINEAR_CELLS, cases)
    expected = steps_expected(cases)
    assert expected["coarse_to_fine_max"] > 1.0
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, rel=1e-4), name


def test_steps_with_the_fine_polarity_swapped_goes_negative(tmp_path):
    # The fine capacitor hangs on bs_b, so every step and ratio is negative, which fails a lone max.
    cases = dict(LINEAR, fine_c="1e-18", fine_c_off="0.8p")
    run = run_deck(tmp_path, "steps", LINEAR_CELLS, cases)
    assert run["fine_step_khz"] < 0
    assert run["coarse_to_fine_max"] < 0


def test_steps_without_an_operating_point_fails(tmp_path):
    # gmin stepping is the deck's only route to each point, so a failed one must void the run
    run = run_deck(tmp_path, "steps", dict(LINEAR_CELLS, **{"spice/pair.spice": "decks_pair_no_op.spice"}), LINEAR)
    assert run.voided
    assert "ac simulation(s) aborted" in run.log


# driven tank: power and powerdown

MACRO_CELLS = {"spice/comparator.spice": "decks_comparator.spice", "spice/pair.spice": "decks_pair_driven.spice",
               **BANKS, "benches/lib/reference.spice": "decks_reference.spice",
               "benches/lib/logic.spice": "decks_logic.spice"}
DRIVEN = {**LINEAR, **COMPARATOR, "cmp_half": 0, "cmp_gm": 0, "pair_drive": "0.2m", "pair_f0": "24Meg", "pair_push": 0,
          "pair_tail_nominal": "216u", "pair_r": "20k", "pair_cm_r": "100Meg", "pair_leak_r": "2.4Meg",
          "fine_c": "1e-18", "fine_r_on": "1T", "logic_ungated": 0, "logic_ready_at": "20u"}


def tank_admittance(cases, frequency, code, fine_on):
    value = values(cases)
    return (coil_admittance(frequency) + 2j * math.pi * frequency * TANK_C + bank_admittance(cases, frequency, code, fine_on)
            + 1 / value["pair_r"] + 1 / (2 * value["pair_cm_r"]))


def test_power_of_a_known_tail(tmp_path):
    # 216 uA of tail, 40 uA of reference and 0.5 uA of leakage from 1.2 V
    run = run_deck(tmp_path, "power", MACRO_CELLS, DRIVEN)
    assert run["analog_uw"] == pytest.approx(1.2 * (216 + 40 + 0.5), rel=1e-3)
    swing = 0.2e-3 / abs(tank_admittance(DRIVEN, 24e6, 22, 0))
    # the 0.4 ns step moves the driven tank's resonance, and so its swing, by about 0.5 %
    assert run["swing_v"] == pytest.approx(swing, rel=1e-2)


def test_power_waits_for_ready(tmp_path):
    run = run_deck(tmp_path, "power", MACRO_CELLS, dict(DRIVEN, logic_ready_at="12u"))
    assert run["ready_at_us"] == pytest.approx(12, abs=0.01)
    late = run_deck(tmp_path / "late", "power", MACRO_CELLS, dict(DRIVEN, logic_ready_at="40u"))
    assert late.voided
    assert "Error: ready never rose" in late.log


def test_power_needs_whole_periods_of_tracking(tmp_path):
    run = run_deck(tmp_path, "power", MACRO_CELLS, dict(DRIVEN, logic_ready_at="35u"))
    assert run.voided
    assert "reference periods of tracking" in run.log


def test_power_of_a_quiet_tank_fails(tmp_path):
    run = run_deck(tmp_path, "power", MACRO_CELLS, dict(DRIVEN, pair_drive=0))
    assert run.voided
    assert "Error: the tank swings" in run.log


def test_power_with_a_cell_missing_fails(tmp_path):
    run = run_deck(tmp_path, "power", dict(MACRO_CELLS, **{"spice/pair.spice": "decks_empty.spice"}), DRIVEN)
    assert run.voided
    assert "unknown subckt" in run.log


def test_powerdown_of_a_known_leak(tmp_path):
    # 2.4 Mohm from vdda is all that is left with pd high
    run = run_deck(tmp_path, "powerdown", MACRO_CELLS, DRIVEN)
    assert run["analog_ua"] == pytest.approx(0.5, rel=1e-3)
    assert run["bs_edges"] == 0
    assert run["clk_cmp_max_v"] == pytest.approx(0, abs=1e-3)


def test_powerdown_with_a_cell_missing_fails(tmp_path):
    run = run_deck(tmp_path, "powerdown", dict(MACRO_CELLS, **{"benches/lib/logic.spice": "decks_empty.spice"}), DRIVEN)
    assert run.voided
    assert "unknown subckt" in run.log


def test_powerdown_counts_every_bs_edge(tmp_path):
    # bs follows the 6 MHz ref_clk, 33 rising and 33 falling edges from 0.5 to 6 us
    run = run_deck(tmp_path, "powerdown", MACRO_CELLS, dict(DRIVEN, logic_ungated=1))
    assert run.values["bs_edges"] == pytest.approx(66, abs=1e-6)
    assert run.values["clk_cmp_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert run.values["analog_ua"] == pytest.approx(0.5, rel=1e-3)
    assert run.voided
    assert "Error: bs moved" in run.log


# comparator noise

NOISE_CELLS = {"spice/comparator.spice": "decks_comparator.spice", "spice/pair.spice": "decks_pair_driven.spice",
               **BANKS}
COMPARATOR_NOISE = {**DRIVEN, "cmp_half": "50u", "cmp_gm": "1m", "cmp_cap": "50f", "cmp_noise_r": "2k"}


def comparator_noise_expected(cases):
    value = values(cases)
    amplitude = value["pair_drive"] / abs(tank_admittance(cases, value["pair_f0"], 19, 0))
    slope = 2 * math.pi * value["pair_f0"] * amplitude
    integration = 0.35 * value["cmp_cap"] / value["cmp_half"]
    bandwidth = 1 / (2 * integration)
    white = math.sqrt(2 * 4 * BOLTZMANN * KELVIN * value["cmp_noise_r"])
    noise = white * math.sqrt(bandwidth - 1e3)
    return {"amplitude_v": amplitude, "frequency_mhz": value["pair_f0"] / 1e6, "common_mode_v": 0.55 * SUPPLY,
            "slope_mv_per_ns": slope * 1e-6, "integration_ns": integration * 1e9, "bandwidth_mhz": bandwidth / 1e6,
            "pair_current_ua": value["cmp_half"] * 1e6, "gm_ms": value["cmp_gm"] * 1e3,
            "source_v": 2 * value["cmp_half"] * 2e3, "pair_drain_v": 2 * value["cmp_half"] * 2e3 + value["cmp_half"] * 1e3,
            "white_nv": white * 1e9, "floor_ratio": math.sqrt(1.5 * value["cmp_noise_r"] * value["cmp_gm"]),
            "vn_uv": noise * 1e6, "time_ps": noise / slope * 1e12}


def test_comparator_noise_of_a_known_resistor(tmp_path):
    # 2 kohm on each input is 8.14 nV/rtHz, integrated to 1.43 GHz, over the slope of 0.153 V at 24 MHz
    run = run_deck(tmp_path, "comparator_noise", NOISE_CELLS, COMPARATOR_NOISE)
    expected = comparator_noise_expected(COMPARATOR_NOISE)
    assert expected["white_nv"] == pytest.approx(8.14, abs=0.01)
    # The tran's amplitude came out 0.12 % above the phasor figure, so its figures get 0.3 %.
    loose = {"amplitude_v": 3e-3, "slope_mv_per_ns": 3e-3, "integration_ns": 0.005, "bandwidth_mhz": 0.02,
             "vn_uv": 0.01, "time_ps": 0.01}
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, rel=loose.get(name, 1e-3)), name


def test_comparator_noise_without_oscillation_fails(tmp_path):
    run = run_deck(tmp_path, "comparator_noise", NOISE_CELLS, dict(COMPARATOR_NOISE, pair_drive=0))
    assert run.voided
    assert "Error: the oscillator did not start" in run.log


def test_comparator_noise_with_a_silent_pair_fails(tmp_path):
    # 1 mohm on each input is all but silent, far below the channel noise of 1 mS
    run = run_deck(tmp_path, "comparator_noise", NOISE_CELLS, dict(COMPARATOR_NOISE, cmp_noise_r="1m"))
    assert run.voided
    assert "Error: the white noise floor is" in run.log


# DCO noise

DCO_NOISE_CELLS = {"spice/pair.spice": "decks_pair_driven.spice", "spice/taildac.spice": "decks_tail_noise.spice",
                   "spice/coarsedac.spice": "decks_coarse_rhigh.spice", "spice/finedac.spice": "decks_fine.spice"}
DCO_NOISE = {**DRIVEN, "pair_push": -1.5e9, "tail_flicker": 1e-19, "bias_flicker": 1.6e-20, "tail_white": 1e-22,
             "tail_follow": 1, "rhigh_sheet": 2000, "rhigh_loud": 1}
RHIGH = 2000 * 423 / 0.5


@pytest.fixture(scope="module")
def noise_osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    done = subprocess.run(["openvaf", str(CASES / "decks_noise.va"), "-o", str(folder / "decks_noise.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "decks_noise.osdi"


def rhigh_bank_admittance(cases, frequency, code):
    """Series capacitor pairs across their switches, each switch node on rhigh to a quiet line."""
    value = values(cases)
    omega = 2 * math.pi * frequency
    total = 0
    for bit in range(5):
        switch = 1 / (1e3 + 1e-12) if code >> bit & 1 else 1e12
        middle = 1 / (1 / switch + 1 / (2 * RHIGH))
        total += 1 / (2 / (1j * omega * 2 * 2 ** bit * value["coarse_unit"]) + middle)
    return total


def dco_noise_expected(cases):
    value = values(cases)
    f0 = value["pair_f0"]
    thermal = 4 * BOLTZMANN * KELVIN
    tank = (coil_admittance(f0) + 2j * math.pi * f0 * TANK_C + rhigh_bank_admittance(cases, f0, 19)
            + fine_admittance(cases, f0, 0) + 1 / value["pair_r"] + 1 / (2 * value["pair_cm_r"]))
    coil = thermal * coil_admittance(f0).real
    rhigh = 2 * 2 * (thermal / RHIGH) / 4
    total = coil + rhigh + thermal * (1 / value["pair_r"] + 1 / (2 * value["pair_cm_r"]))

    # flicker of 17 tail devices, and of 3 bias devices through 2.5 kohm and the DAC's 216 uA per 0.1 V
    flicker = 17 * value["tail_flicker"] + 3 * value["bias_flicker"] * (216e-6 / 0.1 * 2.5e3) ** 2
    white = value["tail_white"]
    grid = 10 ** (1 + np.arange(71) / 10)
    share = (flicker / grid) / (flicker / grid + white)
    index = int(np.argmax(share < 0.5))
    above, below = share[index - 1], share[index]
    corner = grid[index - 1] * 10 ** (0.1 * (above - 0.5) / (above - below))
    return {"tank_noise_pa": math.sqrt(total) * 1e12, "coil_share": coil / total, "coil_ratio": 1.0,
            "rhigh_noise_pa": math.sqrt(rhigh) * 1e12, "rhigh_ratio": 1.0,
            "tail_noise_na_1k": math.sqrt(flicker / 1e3 + white) * 1e9,
            "tail_noise_na_10k": math.sqrt(flicker / 1e4 + white) * 1e9, "tail_corner_khz": corner / 1e3,
            "tail_noise_pa_2f0": math.sqrt(flicker / (2 * f0) + white) * 1e12,
            "push_hz_per_ua": value["pair_push"] * 1e-6, "amplitude_v": value["pair_drive"] / abs(tank),
            "frequency_mhz": f0 / 1e6, "tank_capacitance_pf": 1e12 / ((2 * math.pi * f0) ** 2 * COIL_L),
            "tail_current_ua": 216, "frequency_low_mhz": (f0 + value["pair_push"] * -10.8e-6) / 1e6,
            "tail_low_ua": 205.2, "frequency_high_mhz": (f0 + value["pair_push"] * 10.8e-6) / 1e6,
            "tail_high_ua": 226.8}


def test_dco_noise_of_known_sources(tmp_path, noise_osdi):
    run = run_deck(tmp_path, "dco_noise", DCO_NOISE_CELLS, DCO_NOISE, osdi=noise_osdi)
    expected = dco_noise_expected(DCO_NOISE)
    # flicker over white crosses at 3.1e-18 / 1e-22, 31 kHz, which the deck's tenth-decade grid bends a little
    assert expected["tail_corner_khz"] == pytest.approx(31.0, rel=0.02)
    loose = {"amplitude_v": 1e-2}  # the 0.4 ns step reads the driven tank about 0.4 % high
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, rel=loose.get(name, 1e-3)), name


def test_dco_noise_with_silent_rhigh_fails(tmp_path, noise_osdi):
    run = run_deck(tmp_path, "dco_noise", DCO_NOISE_CELLS, dict(DCO_NOISE, rhigh_loud=0), osdi=noise_osdi)
    assert run.voided
    assert "Error: the coarse rhigh resistors give" in run.log


def test_dco_noise_with_a_fixed_tail_fails(tmp_path, noise_osdi):
    run = run_deck(tmp_path, "dco_noise", DCO_NOISE_CELLS, dict(DCO_NOISE, tail_follow=0), osdi=noise_osdi)
    assert run.voided
    assert "Error: the tail current does not follow the bench current" in run.log


def test_startup_without_an_operating_point_fails(tmp_path):
    run = run_deck(tmp_path, "startup", dict(LINEAR_CELLS, **{"spice/pair.spice": "decks_pair_no_op.spice"}), LINEAR)
    assert run.voided
    assert "Error: no dc operating point with fine_on 0" in run.log
