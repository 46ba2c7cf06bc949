import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "flow_report", Path(__file__).resolve().parent.parent / "flow" / "report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)

TIMING = """\
slack slow setup 997.999939 data[6]$_DFFE_PN0P_/RESET_B
slack slow setup 99.563599 reset_sync[1]$_DFF_PN0_/RESET_B
slack slow hold 0.535658 step[3]$_DFFE_PN0P_/RESET_B
slack fast setup 249.353271 code[5]
slack fast hold 0.182692 step[3]$_DFFE_PN0P_/RESET_B
slack fast hold 0.131272 data[3]$_DFFE_PN0P_/D
power typ 2.75e-6 5.3e-7 5.0e-8 3.33e-6
"""


def test_known_report():
    worst, power = flow_report.parse_sta(TIMING)
    assert worst["setup"] == (pytest.approx(99.563599), "slow", "reset_sync[1]$_DFF_PN0_/RESET_B")
    assert worst["hold"] == (pytest.approx(0.131272), "fast", "data[3]$_DFFE_PN0P_/D")
    assert power == pytest.approx(3.33e-6)


def test_negative_slack_stays_negative():
    text = TIMING.replace("slack fast hold 0.131272", "slack fast hold -0.131272")
    worst, _ = flow_report.parse_sta(text)
    assert worst["hold"][0] == pytest.approx(-0.131272)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(first, second):
    lines = [
        f"slack {first} setup 5.0 a",
        f"slack {second} setup 2.0 b",
        f"slack {first} hold 0.3 c",
        f"slack {second} hold 0.7 d",
        "power typ 1e-6 1e-6 1e-7 2.1e-6",
    ]
    worst, _ = flow_report.parse_sta("\n".join(lines))
    assert worst["setup"][:2] == (2.0, second)
    assert worst["hold"][:2] == (0.3, first)


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("slack fast hold", "slack ff hold"),
    TIMING.replace("0.131272", "nan"),
    TIMING.replace("0.131272", "0.13x"),
    TIMING + "worst slack 3.0\n",
    "\n".join(line for line in TIMING.splitlines() if "fast setup" not in line),
    "\n".join(line for line in TIMING.splitlines() if not line.startswith("power")),
    TIMING.replace("3.33e-6", "3.33e-3"),
    TIMING + "power typ 1e-6 1e-6 1e-7 2.1e-6\n",
])
def test_garbled_or_missing_timing_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_sta(text)


def test_route_violations():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow_report.route_violations(metrics, "") == 0
    metrics = json.dumps({"detailedroute__route__drc_errors": 3})
    assert flow_report.route_violations(metrics, "violation type: Short\n") == 3


@pytest.mark.parametrize("metrics, drc", [
    ("{", ""),
    (json.dumps({"detailedroute__route__drc_errors__iter:3": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    (json.dumps({"detailedroute__route__drc_errors": -1}), ""),
    (json.dumps({"detailedroute__route__drc_errors": 0}), "violation type: Short\n"),
    (json.dumps({"detailedroute__route__drc_errors": 2}), ""),
])
def test_garbled_route_metrics_fail(metrics, drc):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(metrics, drc)


def write_inputs(folder, timing=TIMING):
    (folder / "timing.rpt").write_text(timing)
    (folder / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (folder / "route_drc.rpt").write_text("")
    return ["--timing", str(folder / "timing.rpt"), "--route-metrics", str(folder / "route.json"),
            "--route-drc", str(folder / "route_drc.rpt")]


def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main(write_inputs(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_ns = 99.5636",
        "hold_slack_ns = 0.1313",
        "route_violations = 0",
        "logic_power_uw = 3.3300",
    ]


def test_main_fails_on_missing_report(tmp_path, capsys):
    arguments = write_inputs(tmp_path)
    (tmp_path / "route_drc.rpt").unlink()
    assert flow_report.main(arguments) == 1
    assert capsys.readouterr().out == ""
