"""Tests of urtide.flow, the readers of bench flow: known reports with known counts, the
worst slack picked in both orders of the corners, and missing or garbled reports that
must raise."""

from pathlib import Path

import pytest

from urtide import flow

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- slack

def test_slack_known_values():
    assert flow.parse_slack((CASES / "flow_sta_slow.txt").read_text(), "slow") == (0.43, 0.3203)
    assert flow.parse_slack((CASES / "flow_sta_fast.txt").read_text(), "fast") == (1.3064, 0.1034)


def test_slack_negative_value_keeps_its_sign():
    text = "urtide_worst_slack slow setup -0.2500\nurtide_worst_slack slow hold 0.0100\n"
    assert flow.parse_slack(text, "slow") == (-0.25, 0.01)


def test_worst_slack_both_orders():
    # setup worst at slow, hold worst at fast; either order of the corners
    a = {"slow": (0.43, 0.32), "fast": (1.31, 0.10)}
    b = {"fast": (1.31, 0.10), "slow": (0.43, 0.32)}
    assert flow.worst_slack(a, ["slow", "fast"]) == (0.43, 0.10)
    assert flow.worst_slack(b, ["fast", "slow"]) == (0.43, 0.10)
    # and the other way round: setup worst at fast, hold worst at slow
    c = {"slow": (0.90, -0.05), "fast": (-0.20, 0.30)}
    assert flow.worst_slack(c, ["slow", "fast"]) == (-0.20, -0.05)
    assert flow.worst_slack(dict(reversed(list(c.items()))), ["fast", "slow"]) == (-0.20, -0.05)


def test_worst_slack_needs_every_corner():
    with pytest.raises(flow.FlowReportError):
        flow.worst_slack({"slow": (0.4, 0.3)}, ["slow", "fast"])


@pytest.mark.parametrize("text", [
    "",                                                            # no slack lines
    "urtide_worst_slack slow setup 0.43\n",                        # hold missing
    "urtide_worst_slack slow setup 0.43\nurtide_worst_slack slow hold INF\n",
    "urtide_worst_slack slow setup 0.43\nurtide_worst_slack slow hold 1e+30\n",
    "urtide_worst_slack slow setup 0.43\nurtide_worst_slack slow hold abc\n",
    "urtide_worst_slack slow setup 0.43\nurtide_worst_slack slow hold\n",
    "urtide_worst_slack slow setup 0.43\nurtide_worst_slack slow setup 0.5\n"
    "urtide_worst_slack slow hold 0.1\n",                          # a duplicate
    "urtide_worst_slack fast setup 0.43\nurtide_worst_slack fast hold 0.1\n",  # other corner
])
def test_slack_garbled_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.parse_slack(text, "slow")


# ---------------------------------------------------------------- router DRC

def test_drc_known_count_against_log():
    assert flow.count_drc((CASES / "flow_drc_two.rpt").read_text()) == 2
    # the log's last 'Number of violations' (2), not the first iteration's 390
    assert flow.route_drc(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.txt") == 2


def test_drc_empty_report_is_zero_only_if_the_log_says_so(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    log0 = tmp_path / "route.log"
    log0.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_drc(empty, log0) == 0
    with pytest.raises(flow.FlowReportError):
        flow.route_drc(empty, CASES / "flow_route_two.txt")  # the log says 2


def test_drc_missing_report_or_log_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.route_drc(tmp_path / "none.rpt", CASES / "flow_route_two.txt")
    log = tmp_path / "route.log"
    log.write_text("no router summary here\n")
    with pytest.raises(flow.FlowReportError):
        flow.route_drc(CASES / "flow_drc_two.rpt", log)


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: a b\n",                        # ends inside an entry
    "violation type: Short\nviolation type: Short\n"
    "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n",              # entry without bbox
    "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n",              # bbox outside an entry
    "Segmentation fault\n",                                        # not a report
])
def test_drc_garbled_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.count_drc(text)


# ---------------------------------------------------------------- antennas

def test_antenna_known_count_against_log():
    assert flow.count_antenna_nets((CASES / "flow_antenna_one.txt").read_text()) == 1
    # the last 'Found N net violations' (1, the final check), not the repair's 3
    assert flow.route_antennas(CASES / "flow_antenna_one.txt", CASES / "flow_route_two.txt") == 1


def test_antenna_empty_report_against_log(tmp_path):
    empty = tmp_path / "drt_antennas.log"
    empty.write_text("")
    with pytest.raises(flow.FlowReportError):
        flow.route_antennas(empty, CASES / "flow_route_two.txt")  # the log says 1
    log0 = tmp_path / "route.log"
    log0.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.route_antennas(empty, log0) == 0


def test_antenna_missing_or_garbled_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.route_antennas(tmp_path / "none.log", CASES / "flow_route_two.txt")
    with pytest.raises(flow.FlowReportError):
        flow.count_antenna_nets("[1]  Metal3:\n  PAR:  412.50*  Ratio:  200.00  (Area)\n")
