"""Parsing of the logic flow's timing report and route violations."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT = (CASES / "report.log").read_text()


def test_report_known_answer():
    figures, slack = flow.parse_report(REPORT)
    assert figures["slack_slow_ns"] == pytest.approx(0.3387)
    assert figures["slack_fast_ns"] == pytest.approx(0.1409)
    assert figures["cells"] == 175
    assert figures["cell_area_um2"] == pytest.approx(2145.8)
    assert slack["ss_n40C_1v60", "setup"] == pytest.approx(12.8234)
    assert len(slack) == 8


def test_negative_slack_at_one_file_sets_its_corner():
    text = REPORT.replace("slack ss_100C_1v60 setup 13.2403", "slack ss_100C_1v60 setup -0.0520")
    figures, _ = flow.parse_report(text)
    assert figures["slack_slow_ns"] == pytest.approx(-0.052)
    assert figures["slack_fast_ns"] == pytest.approx(0.1409)


@pytest.mark.parametrize("change", [
    ("slack ff_100C_1v95 hold 0.1620\n", ""),                                         # a corner missing
    ("report complete\n", ""),                                                         # cut short
    ("cells 175\n", "cells 175\nWarning: There are 3 unconstrained endpoints.\n"),    # a warning
    ("slack ss_n40C_1v60 hold 0.3387", "slack ss_n40C_1v60 hold nan"),                 # garbled
    ("cells 175\n", "slack ss_n40C_1v60 hold 0.5\ncells 175\n"),                       # twice
    ("cells 175\n", "cells 0\n"),                                                      # empty design
    ("slack ff_n40C_1v95 hold 0.1409", "slack ff_n40C_1v95 hold 1000000000000000019884624838656.0000"),  # untimed
])
def test_report_garbled_fails(change):
    old, new = change
    assert old in REPORT
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace(old, new))


def test_route_clean():
    assert flow.route_violations("", (CASES / "route_clean.json").read_text()) == 0


def test_route_counts_each_violation():
    drc = (CASES / "route_two_drc.rpt").read_text()
    assert flow.route_violations(drc, (CASES / "route_two.json").read_text()) == 2


@pytest.mark.parametrize("drc, metrics", [
    ("route_two_drc.rpt", "route_clean.json"),   # the report and the metrics disagree
    ("", "route_two.json"),
])
def test_route_disagreement_fails(drc, metrics):
    text = (CASES / drc).read_text() if drc else ""
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, (CASES / metrics).read_text())


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors__iter:0": 4}', '{"detailed', "",
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_route_metrics_garbled_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations("", metrics)
