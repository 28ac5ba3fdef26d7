import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# slacks of one corner

def test_known_slacks_keep_their_sign():
    assert flow.corner_slacks(case("flow_slack_known.txt")) == (17.5606, -0.0420)


def test_setup_and_hold_come_from_their_own_sections():
    setup, hold = flow.corner_slacks(case("flow_slack_known.txt"))
    assert setup > 17.0 and hold < 0.0


def test_worst_group_in_both_orders():
    lines = flow.sections(case("flow_slack_known.txt"))["hold"]
    header, groups = lines[:2], lines[2:]
    assert flow.worst(flow.group_slacks(header + groups)) == -0.0420
    assert flow.worst(flow.group_slacks(header + groups[::-1])) == -0.0420


def test_group_names_with_spaces():
    slacks = flow.group_slacks(flow.sections(case("flow_slack_known.txt"))["setup"])
    assert slacks["path delay"] == 17.5606
    assert slacks["gated clock"] == 165.4234


@pytest.mark.parametrize("name", [
    "flow_slack_no_hold.txt",
    "flow_slack_garbled.txt",
    "flow_slack_unconstrained.txt",
    "flow_slack_no_clock.txt",
    "flow_slack_worst_disagrees.txt",
])
def test_bad_slack_output_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_empty_output_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


def test_not_a_number_fails():
    with pytest.raises(flow.FlowError):
        flow.group_slacks(["Group Slack", "clk_cmp nan"])


def test_only_the_forwarded_clock_may_go_unconstrained():
    lines = ["Warning: There is 1 unconstrained endpoint.", "  bs"]
    assert flow.setup_problems(lines) == ["There is 1 unconstrained endpoint. bs"]
    assert flow.setup_problems(["Warning: There is 1 unconstrained endpoint.", "  clk_cmp"]) == []


def test_unclocked_register_is_a_problem():
    lines = ["Warning: There is 1 unclocked register/latch pin.", "  sequencer.en$_DFFE_PN0P_/CLK"]
    assert len(flow.setup_problems(lines)) == 1


def test_warning_count_must_match_its_items():
    with pytest.raises(flow.FlowError):
        flow.setup_problems(["Warning: There are 2 unconstrained endpoints.", "  clk_cmp"])


# route violations

def test_clean_route():
    assert flow.route_violations(case("flow_route_clean.json"), "") == 0


def test_route_with_violations():
    assert flow.route_violations(case("flow_route_two.json"), case("flow_route_two_drc.rpt")) == 2


def test_route_count_against_report():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.json"), case("flow_route_two_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_two.json"), "")


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name), "")
