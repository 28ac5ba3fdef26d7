import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import devices  # noqa: E402
import sequence  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# netlist

def test_devices_of_one_top_instance_with_hierarchical_nodes():
    found = devices.devices_under(CASES / "devices_deck.sp", ["xtop"])
    named = {device.name: device for device in found}
    assert set(named) == {"xtop.xleaf.xn1", "xtop.xleaf.xp1", "xtop.xn2"}
    nmos = named["xtop.xleaf.xn1"]
    assert (nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("n", "xtop.inner", "pin_a", "0", "0")
    pmos = named["xtop.xleaf.xp1"]
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("p", "xtop.inner", "pin_a", "vdda", "vdda")
    # the global ground stays itself inside a subcircuit
    assert named["xtop.xn2"].source == "0"
    assert devices.nodes_of(found) == ["pin_a", "pin_b", "vdda", "xtop.inner"]


def test_missing_instance_and_missing_deck_fail(tmp_path):
    with pytest.raises(devices.DeviceError, match="no instance"):
        devices.devices_under(CASES / "devices_deck.sp", ["xnone"])
    with pytest.raises(devices.DeviceError, match="not found"):
        devices.devices_under(tmp_path / "none.sp", ["xtop"])


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt leaf a b\nXN1 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends\nXtop n1 leaf\n.end\n")
    with pytest.raises(devices.DeviceError, match="1 nodes for leaf"):
        devices.devices_under(deck, ["xtop"])


def test_unterminated_subcircuit_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* open\n.subckt leaf a b\nXN1 a b 0 0 sg13_lv_nmos w=1u l=1u\nXtop n1 n2 leaf\n")
    with pytest.raises(devices.DeviceError, match="no .ends"):
        devices.devices_under(deck, ["xtop"])


# voltages against the budget

def waves_for(**nodes):
    time = np.linspace(0, 1e-6, 101)
    return {"time": time, **{name: np.broadcast_to(np.asarray(value, dtype=float), time.shape)
                             for name, value in nodes.items()}}


def nmos(name="xn", drain="d", gate="g", source="s", bulk="b"):
    return devices.Device(name, "n", drain, gate, source, bulk)


def pmos(name="xp", drain="d", gate="g", source="s", bulk="b"):
    return devices.Device(name, "p", drain, gate, source, bulk)


def test_gate_to_drain_sets_the_margin():
    # 1.7 V from gate to drain is 0.2 V past the 1.5 V budget
    gate, ds, forward = devices.stress(nmos(), waves_for(d=1.7, g=0.0, s=0.5, b=0.0))
    assert gate == pytest.approx(1.7)
    assert ds == pytest.approx(1.2)
    assert forward == pytest.approx(-0.5)
    row = devices.margins([nmos()], waves_for(d=1.7, g=0.0, s=0.5, b=0.0))[0]
    assert row["margin_v"] == pytest.approx(-0.2)


def test_drain_to_source_budget_is_tighter_than_the_gate_budget():
    row = devices.margins([nmos()], waves_for(d=1.45, g=0.2, s=0.0, b=0.0))[0]
    assert row["margin_v"] == pytest.approx(1.4 - 1.45)


def test_peak_of_a_swing_counts_not_its_mean():
    time = np.linspace(0, 1e-6, 1001)
    swing = 0.7 + 0.47 * np.sin(2 * np.pi * 24e6 * time)
    waves = {"time": time, "d": swing, "g": np.zeros_like(time), "s": np.zeros_like(time), "b": np.zeros_like(time)}
    gate, ds, forward = devices.stress(nmos(), waves)
    assert gate == pytest.approx(1.17, abs=2e-3)
    assert ds == pytest.approx(1.17, abs=2e-3)
    # the source sits at the bulk, so no junction is forward-biased
    assert forward == pytest.approx(0.0)


def test_forward_junction_sign_of_each_kind():
    # a drain 0.35 V below the bulk opens an NMOS junction and reverse-biases a PMOS one
    waves = waves_for(d=-0.35, g=0.0, s=0.0, b=0.0)
    assert devices.stress(nmos(), waves)[2] == pytest.approx(0.35)
    assert devices.stress(pmos(), waves)[2] == pytest.approx(0.0)
    waves = waves_for(d=1.55, g=1.2, s=1.2, b=1.2)
    assert devices.stress(pmos(), waves)[2] == pytest.approx(0.35)
    assert devices.stress(nmos(), waves)[2] == pytest.approx(0.0)


def test_ground_node_and_missing_node():
    assert devices.stress(nmos(source="0", bulk="0"), waves_for(d=1.0, g=1.0))[1] == pytest.approx(1.0)
    with pytest.raises(devices.DeviceError, match="not in the waveforms"):
        devices.stress(nmos(), waves_for(d=1.0, g=1.0, s=0.0))


def test_summary_takes_the_worst_in_either_order():
    low = {"device": "low", "margin_v": -0.1, "forward_v": 0.05}
    high = {"device": "high", "margin_v": 0.3, "forward_v": 0.4}
    for rows in ([low, high], [high, low]):
        result = devices.summary(rows)
        assert (result["margin_device"], result["device_margin_v"]) == ("low", -0.1)
        assert (result["forward_device"], result["forward_v"]) == ("high", 0.4)
    with pytest.raises(devices.DeviceError):
        devices.summary([])


# raw files

def run_ngspice(folder, deck):
    (folder / "raw.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "raw.sp"], cwd=folder, check=True, capture_output=True)


def test_raw_file_of_a_known_divider(tmp_path):
    run_ngspice(tmp_path, "* divider\n.subckt half a\nR1 a m 1k\nR2 m 0 1k\n.ends\nXh in half\n"
                          "V1 in 0 pwl(0 0 10n 1)\n.control\nsave in xh.m i(v1)\ntran 1n 10n\n"
                          "write out.raw\n.endc\n.end\n")
    waves = devices.read_raw(tmp_path / "out.raw")
    assert waves["xh.m"][-1] == pytest.approx(0.5)
    assert waves["in"][-1] == pytest.approx(1.0)
    assert waves["i(v1)"][-1] == pytest.approx(-0.5e-3)


def test_truncated_and_text_raw_files_fail(tmp_path):
    run_ngspice(tmp_path, "* divider\nR1 in m 1k\nR2 m 0 1k\nV1 in 0 1\n.control\ntran 1n 10n\n"
                          "write out.raw\n.endc\n.end\n")
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-100])
    with pytest.raises(devices.DeviceError, match="values for"):
        devices.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(devices.DeviceError, match="not a binary raw file"):
        devices.read_raw(tmp_path / "text.raw")


# sequence measures

def test_least_window_current_finds_a_short_back_flow():
    time = np.linspace(0, 2e-6, 2001)
    current = np.full_like(time, 5e-6)
    current[(time > 1.0e-6) & (time < 1.05e-6)] = -15e-6
    # 50 ns of -15 uA inside a 100 ns window of 5 uA elsewhere averages -5 uA
    assert sequence.least_window_current(time, current, 100e-9) == pytest.approx(-5e-6, abs=0.3e-6)
    assert sequence.least_window_current(time, np.full_like(time, 2e-6), 100e-9) == pytest.approx(2e-6)


def test_least_window_current_needs_a_long_enough_run():
    time = np.linspace(0, 50e-9, 11)
    with pytest.raises(BenchError):
        sequence.least_window_current(time, np.ones_like(time), 100e-9)


def synthetic_wake(early_hz, late_hz, first_s, bs_busy=True):
    """A tank that runs at early_hz until 5 us after the first decision and at late_hz after."""
    time = np.arange(0, first_s + 25e-6, 0.2e-9)
    change = first_s + 5e-6
    phase = np.where(time < change, early_hz * time, early_hz * change + late_hz * (time - change))
    differential = 0.8 * np.sin(2 * np.pi * phase)
    period = 1e-6 / 3
    clock = (np.mod(time - first_s, period) < period / 2) & (time >= first_s - 1e-12)
    # bs high in alternate periods from the first decision on, low throughout when not busy
    bs = (np.mod(np.floor((time - first_s) / period), 2) == 0) & (time > first_s) & bs_busy
    return {"time": time, "tank_p": differential / 2, "tank_n": -differential / 2,
            "clk_cmp": 1.2 * clock, "bs": 1.2 * bs}


def test_first_decision_error_of_a_known_shift():
    waves = synthetic_wake(24.04e6, 24.0e6, 3e-6)
    error, first, late = sequence.first_decision_error(waves, 1.0, 1.2)
    assert error == pytest.approx(40e3, abs=300)
    assert first == pytest.approx(3e-6, abs=1e-9)
    assert late >= first + 20e-6 - 1e-9


def test_first_decision_error_keeps_its_sign():
    waves = synthetic_wake(23.99e6, 24.0e6, 3e-6)
    assert sequence.first_decision_error(waves, 1.0, 1.2)[0] == pytest.approx(-10e3, abs=300)


def test_first_decision_error_needs_a_quiet_period():
    waves = synthetic_wake(24.0e6, 24.0e6, 3e-6)
    waves["bs"] = np.where(waves["time"] > 3.1e-6, 1.2, 0.0)
    with pytest.raises(BenchError, match="bs low found"):
        sequence.first_decision_error(waves, 1.0, 1.2)


def test_first_decision_error_needs_bs_low_before_the_first_decision():
    waves = synthetic_wake(24.0e6, 24.0e6, 3e-6)
    waves["bs"] = np.where(waves["time"] > 2.8e-6, 1.2, 0.0)
    with pytest.raises(BenchError, match="before the first decision"):
        sequence.first_decision_error(waves, 1.0, 1.2)


def test_first_decision_error_needs_a_clock():
    waves = synthetic_wake(24.0e6, 24.0e6, 3e-6)
    waves["clk_cmp"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="did not start"):
        sequence.first_decision_error(waves, 1.0, 1.2)
