# Flow report parsing tests
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent.parent / "cases/flow"


def slacks(name):
    return run.parse_slacks((CASES / name).read_text())


def test_met_slacks_read_exactly():
    assert slacks("slack_met.rpt") == {"setup": 1.0844, "hold": 0.3671}


def test_negative_slack_keeps_its_sign():
    assert slacks("slack_negative.rpt") == {"setup": -0.2315, "hold": 0.0120}


@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_no_hold.rpt", "slack_unconstrained.rpt"])
def test_bad_slack_report_raises(name):
    with pytest.raises(run.FlowError):
        slacks(name)


def test_violations_counted():
    assert run.count_violations(CASES / "drc_three.rpt") == 3


def test_clean_report_counts_zero():
    assert run.count_violations(CASES / "drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["drc_truncated.rpt", "slack_met.rpt", "drc_missing.rpt"])
def test_bad_violation_report_raises(name):
    with pytest.raises(run.FlowError):
        run.count_violations(CASES / name)


def test_route_metric_read(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 269, "detailedroute__route__drc_errors": 4}')
    assert run.route_metric(metrics) == 4


def test_missing_route_metric_raises(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 269}')
    with pytest.raises(run.FlowError):
        run.route_metric(metrics)
