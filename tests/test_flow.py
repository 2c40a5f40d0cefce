"""Tests of the flow figures"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """violation type: Metal Spacing
\tsrcs: net:bit_index\\[2\\]
\tbbox = (27.9000, 11.9600) - (28.0200, 12.1900) on Layer met1
violation type: Short
\tsrcs: net:count\\[2\\] net:sync\\[1\\]
\tbbox = (29.6000, 47.7000) - (29.7400, 47.8550) on Layer met1
violation type: Short
\tsrcs: net:count\\[2\\] net:sync\\[1\\]
\tbbox = (29.6000, 47.7000) - (29.7400, 47.8400) on Layer met1
"""


def write_route(folder, report, metrics):
    if report is not None:
        (folder / "5_route_drc.rpt").write_text(report)
    if metrics is not None:
        (folder / "5_2_route.json").write_text(metrics)


# Route violations
def test_counts_listed_violations(tmp_path):
    write_route(tmp_path, REPORT, json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(tmp_path, tmp_path) == 3


def test_empty_report_is_zero(tmp_path):
    write_route(tmp_path, "", json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.route_violations(tmp_path, tmp_path) == 0


@pytest.mark.parametrize("counted", [0, 2, 6, None, "3", 3.0, True])
def test_disagreeing_count_fails(counted):
    with pytest.raises(flow.FlowError):
        flow.count_violations(REPORT, counted)


@pytest.mark.parametrize("report, metrics", [
    (None, json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", None),
    ("", "{\"detailedroute__route__drc_errors\": "),
    ("", "[0]"),
    ("", json.dumps({"globalroute__antenna_diodes_count": 0})),
])
def test_missing_or_garbled_route_fails(tmp_path, report, metrics):
    write_route(tmp_path, report, metrics)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


# Slack
def test_reads_slack_line():
    text = "read_sdc x.sdc\nslack: setup 449.087180154452 hold 0.10934\nexit\n"
    assert flow.read_slack(text, "slow") == (pytest.approx(449.087180154452), pytest.approx(0.10934))


def test_reads_negative_slack():
    assert flow.read_slack("slack: setup -1.5 hold -0.25\n", "fast") == (-1.5, -0.25)


@pytest.mark.parametrize("text", [
    "",
    "slack: setup 1.0\n",
    "slack: setup one hold 0.2\n",
    "slack: setup 1.0 hold 0.2\nslack: setup 2.0 hold 0.3\n",
    "slack: setup 1e+30 hold 0.2\n",
    "slack: setup 1.0 hold -1e+30\n",
    "slack: setup nan hold 0.2\n",
    "slack: setup 1.0 hold inf\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text, "slow")


@pytest.mark.parametrize("slacks", [
    {"slow": (2.0, 0.5), "fast": (3.0, 0.1)},
    {"fast": (3.0, 0.1), "slow": (2.0, 0.5)},
])
def test_worst_slack_in_both_orders(slacks):
    assert flow.worst_slack(slacks) == (2.0, 0.1)


def test_worst_slack_takes_each_check_apart():
    assert flow.worst_slack({"slow": (0.4, 3.0), "fast": (5.0, -0.2)}) == (0.4, -0.2)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})
