import os
import subprocess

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
               "spice/finedac.spice": "decks_swing_fine.spice", "spice/taildac.spice": "decks_swing_tail.spice",
               "spice/bias.spice": "decks_swing_tail.spice", "spice/finepulse.spice": "decks_swing_tail.spice"}

# The swing grows with the code and bs, so the last case is the largest. The
# coarse bank is all on at code 31, so its worst comes from code 24 bs 1, and
# the fine bank's from code 31 bs 0.
RISING = {"pair_cm": 0.6, "pair_share": 0.6, "pair_amp": 0.3, "pair_amp_code": 0.01, "pair_amp_bs": 0.1,
          "pair_f0": "24Meg", "pair_tail": 0.15, "coarse_couple": 0.6, "fine_couple": 0.3, "pulse_charge": SUPPLY}

# Falling swing, largest at code 0 bs 0 and too small to count at code 31.
# tank_n takes the larger share, so N2 and P2 set the margins, and charge_b
# below ground puts the fine bank's recharge devices ahead of the coarse bank.
FALLING = {**RISING, "pair_cm": 0.65, "pair_share": 0.4, "pair_amp": 0.26, "pair_amp_code": -0.25 / 31,
           "pair_amp_bs": -0.01, "pair_tail": 0.1, "coarse_couple": 0.2, "fine_couple": 1.0, "pulse_charge": -0.2}


def swing_run(folder, cases):
    """The swing deck on the stand-ins, with the kit's lv MOS models for its observer devices.

    The kit line goes in through the pair's stand-in, because the observers
    are the only kit devices left. CASES joined with an absolute path is that
    path, so the swap can name a file in the run folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    pair = folder / "kit_pair.spice"
    pair.write_text(f"{kit_models()}\n.include {CASES / SWING_CELLS['spice/pair.spice']}\n")
    swaps = dict(SWING_CELLS, **{"spice/pair.spice": str(pair)})
    return run_deck(folder, "swing", swaps, cases, osdi=kit_osdi())


def amplitude(cases, code, fine):
    value = values(cases)
    return value["pair_amp"] + value["pair_amp_code"] * code + value["pair_amp_bs"] * fine


def stress(devices):
    """Largest drain-gate, gate-source, drain-source and junction voltage over a list of (d, g, s, b)."""
    dg = max(np.abs(d - g).max() for d, g, s, b in devices)
    gs = max(np.abs(g - s).max() for d, g, s, b in devices)
    ds = max(np.abs(d - s).max() for d, g, s, b in devices)
    db = max(max(np.abs(d - b).max(), np.abs(s - b).max()) for d, g, s, b in devices)
    return np.array([dg, gs, ds, db])


def swing_stress(cases, code, fine):
    """Each group's stress over one period of the stand-ins' waveforms, from the cells' own devices."""
    value = values(cases)
    swing = amplitude(cases, code, fine) * np.sin(np.linspace(0, 2 * np.pi, 4001))
    pos = value["pair_cm"] + value["pair_share"] * swing
    neg = value["pair_cm"] - (1 - value["pair_share"]) * swing
    tail = value["pair_tail"] + 0 * swing
    supply = SUPPLY + 0 * swing
    ground = 0 * swing
    kick = supply

    # switch, then both clamps, of every coarse unit
    coarse = []
    for bit in range(5):
        gate = supply * (code >> bit & 1)
        node = supply - gate
        top = node * (1 + value["coarse_couple"] * swing / (2 * SUPPLY))
        bottom = node * (1 - value["coarse_couple"] * swing / (2 * SUPPLY))
        coarse += [(top, gate, bottom, ground), (top, gate, ground, ground), (bottom, gate, ground, ground)]

    # switch, clamps and recharge devices
    bs = supply * fine
    node = supply - bs
    top = node * (1 + value["fine_couple"] * swing / (2 * SUPPLY))
    bottom = node * (1 - value["fine_couple"] * swing / (2 * SUPPLY))
    charge = value["pulse_charge"] + ground
    fine_devices = [(top, bs, bottom, ground), (top, bs, ground, ground), (bottom, bs, ground, ground),
                    (top, charge, supply, supply), (bottom, charge, supply, supply)]

    # NMOS, PMOS and kick
    pair = [(pos, neg, tail, ground), (neg, pos, tail, ground), (pos, neg, supply, supply),
            (neg, pos, supply, supply), (neg, kick, ground, ground)]
    return {"coarse": stress(coarse), "fine": stress(fine_devices), "pair": stress(pair)}


def swing_expected(cases):
    worst = {}
    for code in CODES:
        for fine in (0, 1):
            for group, figures in swing_stress(cases, code, fine).items():
                worst[group] = np.maximum(worst.get(group, 0), figures)
    expected = {"amplitude_v": max(amplitude(cases, code, fine) for code in CODES for fine in (0, 1))}
    least = []
    for group, figures in worst.items():
        limits = (GATE_LIMIT, GATE_LIMIT, DS_LIMIT, BULK_LIMIT)
        for kind, figure, limit in zip(("dg", "gs", "ds", "db"), figures, limits):
            expected[f"{group}_{kind}_v"] = figure
            expected[f"{group}_{kind}_margin_v"] = limit - figure
            least.append(limit - figure)
    expected["voltage_margin_v"] = min(least)
    return expected


def observer_sizes(name):
    for line in (ROOT / "benches" / "swing.sp").read_text().splitlines():
        if line.startswith(name + " "):
            return " ".join(line.split()[5:])
    raise AssertionError(f"swing.sp has no {name}")


def saturation_expected(folder, cases):
    """Each device's margin at its own peak, where vds is least and vgs largest, with vdss from a kit op.

    The deck's devices copy the pair's node voltages, so the same devices
    biased by sources at the peak give the vdss the deck reads there.
    """
    value = values(cases)
    share = value["pair_share"]
    cm = value["pair_cm"]
    tail = value["pair_tail"]
    nmos = observer_sizes("XSN1")
    pmos = observer_sizes("XSP1")
    lines = ["* observer devices at the peaks", kit_models(), ".temp 27"]
    margins = {}
    index = 0
    for code in CODES:
        for fine in (0, 1):
            swing = amplitude(cases, code, fine)
            peaks = {"n1": (cm - share * swing, cm + (1 - share) * swing),
                     "n2": (cm - (1 - share) * swing, cm + share * swing),
                     "p1": (cm + share * swing, cm - (1 - share) * swing),
                     "p2": (cm + (1 - share) * swing, cm - share * swing)}
            for device, (drain, gate) in peaks.items():
                if device[0] == "n":
                    lines.append(f"XM{index} d{index} g{index} s{index} 0 sg13_lv_nmos {nmos}")
                    lines.append(f"VS{index} s{index} 0 {tail}")
                    margins[index] = (device, drain - tail)
                else:
                    lines.append(f"XM{index} d{index} g{index} s{index} s{index} sg13_lv_pmos {pmos}")
                    lines.append(f"VS{index} s{index} 0 {SUPPLY}")
                    margins[index] = (device, SUPPLY - drain)
                lines.append(f"VD{index} d{index} 0 {drain}")
                lines.append(f"VG{index} g{index} 0 {gate}")
                index += 1
    lines += [".control", "set num_threads=1", "op"]
    for index, (device, _) in margins.items():
        kind = "nmos" if device[0] == "n" else "pmos"
        lines += [f"let out = @n.xm{index}.nsg13_lv_{kind}[vdss]", f'echo "vdss{index} = $&out"']
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit_osdi()}\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    run = Run(folder, done.returncode)
    worst = {"n": 1e3, "p": 1e3}
    for index, (device, headroom) in margins.items():
        margin = headroom - abs(run[f"vdss{index}"])
        worst[device[0]] = min(worst[device[0]], margin)
    return {"pair_nmos_sat_margin_mv": worst["n"] * 1e3, "pair_pmos_sat_margin_mv": worst["p"] * 1e3}


@pytest.fixture(scope="module")
def rising(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing_rising")
    return swing_run(folder / "deck", RISING), saturation_expected(folder / "op", RISING)


@pytest.fixture(scope="module")
def falling(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing_falling")
    return swing_run(folder / "deck", FALLING), saturation_expected(folder / "op", FALLING)


def test_swing_voltages_of_a_known_tank(rising):
    run, _ = rising
    expected = swing_expected(RISING)
    # code 31 bs 1 swings 0.71 V, and the coarse bank's worst is S + 0.6*0.64/2 from code 24 bs 1
    assert expected["amplitude_v"] == pytest.approx(0.71)
    assert expected["coarse_ds_v"] == pytest.approx(SUPPLY + 0.6 * 0.64 / 2)
    assert expected["fine_ds_v"] == pytest.approx(SUPPLY + 0.3 * 0.61 / 2)
    assert expected["voltage_margin_v"] == pytest.approx(DS_LIMIT - expected["coarse_ds_v"])
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, abs=1e-3), name
    assert "largest swing at coarse 31 bs 1" in run.log


def test_swing_saturation_margins_in_triode(rising):
    # At code 31 bs 1, N1's drain falls to 0.174 V against 0.15 V on the tail
    # while its gate reaches 0.884 V, so it is deep in triode. P1 mirrors it
    # with 0.174 V across it and 0.884 V on its gate.
    run, expected = rising
    assert expected["pair_nmos_sat_margin_mv"] < -150
    assert expected["pair_pmos_sat_margin_mv"] < -150
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, abs=1.0), name


def test_swing_worst_in_the_other_order(falling):
    # The silent code 31 voids the run, so the figures are read from the log as printed.
    run, _ = falling
    expected = swing_expected(FALLING)
    assert expected["amplitude_v"] == pytest.approx(0.26)
    assert expected["fine_dg_v"] == pytest.approx(SUPPLY + 1.0 * 0.26 / 2 + 0.2)
    assert expected["voltage_margin_v"] == pytest.approx(GATE_LIMIT - expected["fine_dg_v"])
    for name, value in expected.items():
        assert run.values[name] == pytest.approx(value, abs=1e-3), name
    assert "largest swing at coarse 0 bs 0" in run.log


def test_swing_saturation_margins_in_saturation(falling):
    # At code 0 bs 0, N2 has 0.4 V across it and 0.65 V on its gate, and P2
    # the same, so with thresholds of 0.2 to 0.36 V both stay saturated.
    run, expected = falling
    assert expected["pair_nmos_sat_margin_mv"] > 30
    assert expected["pair_pmos_sat_margin_mv"] > 30
    for name, value in expected.items():
        assert run.values[name] == pytest.approx(value, abs=1.0), name


def test_swing_without_oscillation_fails(falling):
    run, _ = falling
    assert run.voided
    assert "Error: no oscillation at coarse 31 bs 0" in run.log
    assert "Error: no oscillation at coarse 31 bs 1" in run.log
    assert "Error: no oscillation at coarse 24" not in run.log


# tail DAC step

TAIL_CELLS = {"spice/pair.spice": "decks_taillsb_pair.spice", "spice/taildac.spice": "decks_taillsb_cells.spice",
              "spice/bias.spice": "decks_taillsb_cells.spice"}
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
