import json

import pytest

from doowell import flow

POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.33e-05   1.98e-05   8.08e-11   1.13e-04  30.3%
Total                  2.13e-04   1.60e-04   3.35e-10   3.73e-04 100.0%
                          57.2%      42.8%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.48e-04   2.95e-05   1.55e-06   1.79e-04  30.7%
Total                  3.41e-04   2.37e-04   4.43e-06   5.83e-04 100.0%
                          58.5%      40.8%       0.8%
"""


def test_leakage_is_read_at_the_fast_corner():
    assert flow.leakage_w(POWER) == pytest.approx(4.43e-6)
    assert flow.leakage_w(POWER, "slow") == pytest.approx(3.35e-10)


@pytest.mark.parametrize("text", ["", POWER.replace("Corner: fast", "Corner: typ"),
                                  POWER.replace("Total                  3.41e-04", "Sum 3.41e-04")])
def test_a_power_report_without_the_fast_total_fails(text):
    with pytest.raises(flow.FlowError):
        flow.leakage_w(text)


def test_timing_lines_are_read_and_a_failed_run_fails():
    text = "check_setup\nsetup_slack_ns 0.3460\nhold_slack_ns -0.0100\n"
    assert flow.parse_timing(text, 0, "slow") == {"setup_slack_ns": 0.346, "hold_slack_ns": -0.01}
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, 1, "slow")
    with pytest.raises(flow.FlowError):
        flow.parse_timing("setup_slack_ns 0.3\n", 0, "slow")
    with pytest.raises(flow.FlowError):
        flow.parse_timing("setup_slack_ns INF\nhold_slack_ns 0.1\n", 0, "slow")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text + "[ERROR STA-0001] no liberty\n", 0, "slow")


def test_route_violations_add_drc_and_antenna_counts(tmp_path):
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    (tmp_path / "5_2_route.json").write_text(json.dumps(metrics))
    assert flow.route_violations(tmp_path, tmp_path) == 3
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "missing", tmp_path)


def test_a_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment()
