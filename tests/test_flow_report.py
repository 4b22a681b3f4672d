import json

import pytest

from corlex import flow_report

SESSION = """[INFO ORD-0030] Using 2 thread(s).
worst slack max 4.5712
worst slack min 0.1302
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.42e-05   1.20e-08   2.49e-08   1.42e-05  75.4%
Clock                  1.99e-06   2.46e-06   4.06e-09   4.46e-06  23.7%
----------------------------------------------------------------
Total                  1.62e-05   2.59e-06   5.76e-08   1.89e-05 100.0%
                          85.9%      13.8%       0.3%
"""


def test_known_session():
    assert flow_report.parse_slacks(SESSION) == (4.5712, 0.1302)
    assert flow_report.parse_power_uw(SESSION) == pytest.approx(18.9, rel=1e-9)


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -0.2500\nworst slack min -0.0100\n"
    assert flow_report.parse_slacks(text) == (-0.25, -0.01)


@pytest.mark.parametrize("slow, fast", [((3.0, 0.4), (5.0, 0.9)), ((5.0, 0.9), (3.0, 0.4))])
def test_worst_of_slow_and_fast_in_either_order(slow, fast):
    assert flow_report.worst_slacks(slow, fast) == (3.0, 0.4)


def test_setup_and_hold_worst_can_come_from_different_corners():
    assert flow_report.worst_slacks((3.0, 0.9), (5.0, 0.4)) == (3.0, 0.4)


def test_route_violations():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 106, "detailedroute__route__drc_errors": 3})
    assert flow_report.parse_route_violations(text) == 3


@pytest.mark.parametrize(
    "text",
    [
        "worst slack max 4.5712\n",
        "worst slack max INF\nworst slack min 0.1302\n",
        "worst slack max 4.57x2\nworst slack min 0.1302\n",
        "worst slack max 4.5712\nworst slack max 4.5712\nworst slack min 0.1302\n",
        "",
    ],
)
def test_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        flow_report.parse_slacks(text)


@pytest.mark.parametrize(
    "text",
    [
        "worst slack max 4.5712\n",
        "Total                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%\n",
        "Total                  1.62e-05   2.59e-06\n",
        "Total                  1.62e-05   2.59e-06   5.76e-08   nan 100.0%\n",
    ],
)
def test_garbled_power_fails(text):
    with pytest.raises(ValueError):
        flow_report.parse_power_uw(text)


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": "0"}', '{"other": 0}', "{", ""])
def test_garbled_route_metrics_fail(text):
    with pytest.raises((ValueError, KeyError)):
        flow_report.parse_route_violations(text)


def test_missing_report_fails_and_prints_nothing(tmp_path, capsys):
    session = tmp_path / "slow.rpt"
    session.write_text(SESSION)
    route = tmp_path / "route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    args = ["--slow", str(session), "--power", str(session), "--route", str(route)]
    with pytest.raises(FileNotFoundError):
        flow_report.main(args + ["--fast", str(tmp_path / "fast.rpt")])
    assert capsys.readouterr().out == ""


def test_whole_report(tmp_path, capsys):
    slow = tmp_path / "slow.rpt"
    slow.write_text(SESSION)
    fast = tmp_path / "fast.rpt"
    fast.write_text("worst slack max 9.0\nworst slack min 0.05\n")
    route = tmp_path / "route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    flow_report.main(["--slow", str(slow), "--fast", str(fast), "--power", str(slow), "--route", str(route)])
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 4.5712",
        "hold_slack_ns = 0.0500",
        "route_violations = 0",
        "power_uw = 18.900",
    ]
