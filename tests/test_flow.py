from pathlib import Path

import pytest

from tolvex import MeasurementError
from tolvex.flow import ROUTE_FIGURES, flow_folder, read_metrics, read_slack, violations, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def test_known_report_gives_its_slack():
    assert read_slack(CASES / "timing_slow.rpt") == (6.9487, 0.4225)
    assert read_slack(CASES / "timing_fast.rpt") == (7.4572, 0.1431)


def test_negative_slack_is_read_with_its_sign():
    assert read_slack(CASES / "timing_hold_violated.rpt") == (7.4572, -0.0569)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    reports = {"slow": "timing_slow.rpt", "fast": "timing_fast.rpt"}
    corners = {corner: read_slack(CASES / reports[corner]) for corner in order}
    assert worst_slack(corners) == (6.9487, 0.1431)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_a_violated_corner_sets_the_worst_slack(order):
    reports = {"slow": "timing_slow.rpt", "fast": "timing_hold_violated.rpt"}
    corners = {corner: read_slack(CASES / reports[corner]) for corner in order}
    assert worst_slack(corners) == (6.9487, -0.0569)


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        worst_slack({})


@pytest.mark.parametrize("name", ["missing.rpt", "timing_no_hold.rpt", "timing_garbled.rpt", "timing_untimed.rpt",
                                  "timing_unconstrained.rpt"])
def test_missing_or_garbled_report_fails(name):
    with pytest.raises(MeasurementError):
        read_slack(CASES / name)


def test_a_slack_given_twice_fails(tmp_path):
    report = tmp_path / "twice.rpt"
    report.write_text("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")
    with pytest.raises(MeasurementError):
        read_slack(report)


def test_clean_route_has_no_violations():
    assert violations(read_metrics(CASES / "route_clean.json", ROUTE_FIGURES), CASES / "route_drc_clean.rpt") == 0


def test_route_and_antenna_violations_add_up():
    metrics = read_metrics(CASES / "route_violations.json", ROUTE_FIGURES)
    assert violations(metrics, CASES / "route_drc_violations.rpt") == 3


def test_drc_report_against_its_metric():
    with pytest.raises(MeasurementError):
        violations(read_metrics(CASES / "route_clean.json", ROUTE_FIGURES), CASES / "route_drc_violations.rpt")
    with pytest.raises(MeasurementError):
        violations(read_metrics(CASES / "route_clean.json", ROUTE_FIGURES), CASES / "missing.rpt")


@pytest.mark.parametrize("name", ["route_no_antenna.json", "missing.json", "timing_slow.rpt"])
def test_missing_or_garbled_metrics_fail(name):
    with pytest.raises(MeasurementError):
        read_metrics(CASES / name, ROUTE_FIGURES)


def test_a_count_that_is_not_whole_fails():
    metrics = {"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(MeasurementError):
        violations(metrics, CASES / "route_drc_clean.rpt")


def test_flow_folder_follows_signoff():
    assert flow_folder({"SIGNOFF_DIR": "/tmp/run"}) == Path("/tmp/run/flow")
    assert flow_folder({}).parts[-2:] == ("build", "flow")
