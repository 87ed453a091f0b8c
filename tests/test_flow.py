# ----------------------------------------------------------------------------
# test_flow.py -- flow report readers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def metrics(name):
    return flow.read_metrics(CASES / name)


# ----------------------------------------------------------------------------
# Slack by corner
# ----------------------------------------------------------------------------

def test_worst_corner_is_picked_in_both_orders():
    # The same slacks with the corners swapped: the worst must follow its corner.
    setup, corners = flow.worst_slack(metrics("finish_slow_first.json"), "setup")
    assert setup == -0.125
    assert corners == {"slow": -0.125, "fast": 2.5}
    hold, corners = flow.worst_slack(metrics("finish_slow_first.json"), "hold")
    assert hold == 0.0625
    assert corners == {"slow": 0.375, "fast": 0.0625}

    setup, corners = flow.worst_slack(metrics("finish_fast_first.json"), "setup")
    assert setup == -0.125
    assert corners == {"slow": 2.5, "fast": -0.125}
    hold, corners = flow.worst_slack(metrics("finish_fast_first.json"), "hold")
    assert hold == 0.0625
    assert corners == {"slow": 0.0625, "fast": 0.375}


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="corner:fast is missing"):
        flow.worst_slack(metrics("finish_no_fast.json"), "setup")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack(metrics("finish_garbled.json"), "hold")


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.worst_slack(metrics("finish_unconstrained.json"), "setup")


def test_corners_against_flow_worst():
    with pytest.raises(flow.FlowError, match="flow's own worst"):
        flow.worst_slack(metrics("finish_disagrees.json"), "hold")


def test_cut_and_missing_metrics_fail():
    with pytest.raises(flow.FlowError, match="not valid JSON"):
        metrics("finish_cut.json")
    with pytest.raises(flow.FlowError, match="cannot read"):
        metrics("missing.json")


# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

def test_drc_markers_are_counted():
    assert flow.drc_violations(CASES / "drc_two.rpt") == 2
    assert flow.drc_violations(CASES / "drc_none.rpt") == 0


def test_garbled_and_missing_drc_reports_fail():
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.drc_violations(CASES / "drc_garbled.rpt")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.drc_violations(CASES / "missing.rpt")


def test_route_violations_take_the_last_antenna_check():
    found = flow.route_violations(metrics("route_two.json"), CASES / "drc_two.rpt",
                                  CASES / "antenna_one.log")
    assert found == (2, 1)
    found = flow.route_violations(metrics("route_clean.json"), CASES / "drc_none.rpt",
                                  CASES / "antenna_none.log")
    assert found == (0, 0)


def test_reports_that_disagree_with_metrics_fail():
    with pytest.raises(flow.FlowError, match="holds 0 violations"):
        flow.route_violations(metrics("route_two.json"), CASES / "drc_none.rpt",
                              CASES / "antenna_one.log")
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.route_violations(metrics("route_clean.json"), CASES / "drc_none.rpt",
                              CASES / "antenna_one.log")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(metrics("route_clean.json"), CASES / "drc_none.rpt",
                              CASES / "missing.log")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def test_run_folder_follows_signoff():
    assert flow.run_folder({"SIGNOFF_DIR": "/tmp/run"}) == Path("/tmp/run")
    assert flow.run_folder({}) == ROOT / "build" / "flow"


def test_missing_flow_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no OpenROAD flow Makefile"):
        flow.run_flow(tmp_path, {"FLOW_HOME": str(tmp_path / "nokit")})
    with pytest.raises(flow.FlowError, match="no OpenROAD flow Makefile"):
        flow.run_flow(tmp_path, {})


def test_failing_make_fails(tmp_path):
    fake = tmp_path / "fake"
    fake.mkdir()
    (fake / "Makefile").write_text("all:\n\t@echo stage failed\n\t@exit 3\n")
    with pytest.raises(flow.FlowError, match=r"make exited 2(.|\n)*stage failed"):
        flow.run_flow(tmp_path, {"FLOW_HOME": str(fake)})
    assert "stage failed" in (tmp_path / "flow.log").read_text()
