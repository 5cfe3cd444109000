from pathlib import Path

import pytest

from farsight import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_one_corner():
    assert flow.read_slacks(case("flow_timing_slow.log")) == (1.6445, 0.4320)
    assert flow.read_slacks(case("flow_timing_fast.log")) == (1.8545, 0.1502)


def test_worst_over_corners_in_either_order():
    slow = flow.read_slacks(case("flow_timing_slow.log"))
    fast = flow.read_slacks(case("flow_timing_fast.log"))
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (1.6445, 0.1502)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (1.6445, 0.1502)
    assert flow.worst_slacks({"a": (-0.3, 0.2), "b": (0.5, -0.1)}) == (-0.3, -0.1)
    assert flow.worst_slacks({"b": (0.5, -0.1), "a": (-0.3, 0.2)}) == (-0.3, -0.1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slacks({})


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.read_slacks(case("flow_timing_no_hold.log"))


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError, match="max or min"):
        flow.read_slacks("")


def test_unconstrained_design_fails():
    text = case("flow_timing_unconstrained.log")
    with pytest.raises(flow.FlowError, match="nothing was timed"):
        flow.read_slacks(text)
    with pytest.raises(flow.FlowError, match="missing set_input_delay"):
        flow.check_log(text, strict=True)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_slacks("worst slack max 1.2.3\nworst slack min 0.1\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_slacks("worst slack max 1.0\nworst slack min 0.1\nworst slack max 0.5\n")


def test_sdc_warning_fails_timing_only():
    text = case("flow_timing_bad_sdc.log")
    flow.check_log(text)
    with pytest.raises(flow.FlowError, match="NOPE"):
        flow.check_log(text, strict=True)
    with pytest.raises(flow.FlowError, match="DRT-0073"):
        flow.check_log("[INFO DRT-0001] start\n[ERROR DRT-0073] no access point\n")


def test_route_violations():
    assert flow.count_violations(case("flow_drc_15.rpt")) == 15
    assert flow.count_violations("") == 0
    assert flow.count_violations("\n\n") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="line 7"):
        flow.count_violations(case("flow_drc_garbled.rpt"))
    with pytest.raises(flow.FlowError, match="before any violation"):
        flow.count_violations("\tsrcs: net:CLK\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "5_route_drc.rpt")
