import importlib.util
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", FLOW)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_corner_slacks_are_read_by_corner_and_check(tmp_path):
    path = write(tmp_path, "6_corners.rpt", "slow setup_slack_ns 1.07\nslow hold_slack_ns 0.27\n"
                                            "fast setup_slack_ns 1.62\nfast hold_slack_ns -0.12\n")
    slacks = flow.corner_slacks(path)
    assert slacks["slow", "setup"] == 1.07 and slacks["slow", "hold"] == 0.27
    assert slacks["fast", "setup"] == 1.62 and slacks["fast", "hold"] == -0.12


def test_corner_slacks_in_either_order_keep_their_corner(tmp_path):
    path = write(tmp_path, "6_corners.rpt", "fast hold_slack_ns 0.5\nfast setup_slack_ns 2.0\n"
                                            "slow hold_slack_ns 0.1\nslow setup_slack_ns 1.0\n")
    slacks = flow.corner_slacks(path)
    assert slacks["slow", "hold"] == 0.1 and slacks["fast", "hold"] == 0.5
    assert slacks["slow", "setup"] == 1.0 and slacks["fast", "setup"] == 2.0


@pytest.mark.parametrize("text", [
    "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.1\nfast setup_slack_ns 2.0\n",
    "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.1\nfast setup_slack_ns 2.0\nfast hold_slack_ns nan ns\n",
    "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.1\nfast setup_slack_ns 2.0\nfast hold_slack_ns x\n",
    "slow setup_slack_ns 1.0\nslow hold_slack_ns 0.1\nfast setup_slack_ns 2.0\nfast hold_slack_ns nan\n",
])
def test_a_missing_or_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(write(tmp_path, "6_corners.rpt", text))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(tmp_path / "absent.rpt")


def test_open_nets_are_read_and_a_garbled_report_fails(tmp_path):
    assert flow.open_nets(write(tmp_path, "a.rpt", "open_nets 3\n")) == 3
    with pytest.raises(flow.FlowError):
        flow.open_nets(write(tmp_path, "b.rpt", "open nets: 3\n"))
    with pytest.raises(flow.FlowError):
        flow.open_nets(tmp_path / "absent.rpt")


def test_power_is_the_total_column_in_mw():
    text = ("Group                  Internal  Switching    Leakage      Total\n"
            "Sequential             6.61e-04   2.46e-05   1.36e-06   6.87e-04  53.3%\n"
            "Total                  1.03e-03   2.54e-04   4.48e-06   1.29e-03 100.0%\n")
    assert flow.power_mw(text) == pytest.approx(1.29)
    with pytest.raises(flow.FlowError):
        flow.power_mw("Group Internal\nSequential 1 2 3 4\n")


def test_a_metric_that_is_missing_or_not_a_number_fails(tmp_path):
    assert flow.metric({"a": 2}, "a", "x.json") == 2.0
    with pytest.raises(flow.FlowError):
        flow.metric({"a": 2}, "b", "x.json")
    with pytest.raises(flow.FlowError):
        flow.metric({"a": "N/A"}, "a", "x.json")
    with pytest.raises(flow.FlowError):
        flow.read_json(write(tmp_path, "bad.json", "{not json"))
    with pytest.raises(flow.FlowError):
        flow.read_json(tmp_path / "absent.json")
