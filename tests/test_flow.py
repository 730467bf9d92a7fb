"""Flow figure parsing tests."""

import pathlib

import pytest

from akaspike import flow

CASES = pathlib.Path(__file__).parent / "cases"

TIMING = """\
Startpoint: running$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
            77.5915   slack (MET)
corner slack setup 77.5915
corner slack hold 0.3891
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = {final}.
"""


def test_slacks_are_read_in_order():
    assert flow.parse_slacks(TIMING) == pytest.approx((77.5915, 0.3891))


def test_negative_slack_is_kept():
    text = TIMING.replace("hold 0.3891", "hold -0.0420")
    assert flow.parse_slacks(text)[1] == pytest.approx(-0.042)


def test_missing_slack_raises():
    text = TIMING.replace("corner slack hold 0.3891\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(TIMING.replace("setup 77.5915", "setup 77.59.15"))
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(TIMING.replace("setup 77.5915", "setup nan"))


def test_repeated_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(TIMING + "corner slack setup 1.0\n")


def test_untimed_design_raises():
    # OpenSTA gives 1e30 when no path reaches an endpoint
    text = TIMING.replace("setup 77.5915", "setup 1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_violations_are_counted():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.parse_violations(report, ROUTE_LOG.format(final=3)) == 3


def test_clean_route_gives_zero():
    assert flow.parse_violations("", ROUTE_LOG.format(final=0)) == 0


def test_report_and_log_must_agree():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_violations(report, ROUTE_LOG.format(final=0))
    with pytest.raises(flow.FlowError):
        flow.parse_violations("", ROUTE_LOG.format(final=2))


def test_garbled_report_raises():
    report = (CASES / "flow_route_drc.rpt").read_text() + "Segmentation fault\n"
    with pytest.raises(flow.FlowError):
        flow.parse_violations(report, ROUTE_LOG.format(final=3))


def test_log_without_count_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_violations("", "[INFO DRT-0195] Start detailed routing.\n")


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


def test_main_fails_without_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 2
