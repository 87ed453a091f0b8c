# ----------------------------------------------------------------------------
# test_flow.py -- flow report readers
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SDC = ROOT / "flow" / "sk_averager" / "sk_averager.sdc"
FAST_LIBERTY = Path("platforms") / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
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


# ----------------------------------------------------------------------------
# BIT constraint
# ----------------------------------------------------------------------------

PATH_ROW = re.compile(r"\s*(-?[\d.]+)\s+(-?[\d.]+)\s+(?:[v^]\s+)?"
                      r"(clock \S+ \((?:rise|fall) edge\)|input external delay)\s*$")


def bit_in_check(check, folder):
    """Launch edge, external delay and capture edge of bit_in's worst path, ideal clock."""
    flow_home = os.environ.get("FLOW_HOME")
    sta = shutil.which("sta")
    if not flow_home or sta is None:
        pytest.fail("the BIT constraint needs OpenSTA (sta) and FLOW_HOME")
    script = folder / f"{check}.tcl"
    script.write_text(f"""read_liberty {Path(flow_home) / FAST_LIBERTY}
read_verilog {CASES / "bit_path.v"}
link_design sk_averager
read_sdc {SDC}
report_checks -from [get_ports bit_in] -path_delay {check} -format full_clock_expanded
""")
    result = subprocess.run([sta, "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [PATH_ROW.match(line) for line in result.stdout.splitlines()]
    rows = [(row.group(3), float(row.group(1)), float(row.group(2))) for row in rows if row]
    assert len(rows) == 3, result.stdout
    return rows


def macro_delays():
    """The SDC's named macro delays (ns), each set once."""
    values = {}
    for name in ("macro_decision_max", "macro_decision_to_bit", "macro_addr_to_bit_min"):
        found = re.findall(rf"^set\s+{name}\s+([\d.]+)\s*$", SDC.read_text(), re.M)
        assert len(found) == 1, f"{name} is set {len(found)} times"
        values[name] = float(found[0])
        assert values[name] > 0
    return values


def test_bit_in_setup_counts_from_the_falling_edge(tmp_path):
    # ADDR leaves at 500 ns, the cell is clocked at 1000 ns and decides within
    # the late-cell bound, and BIT is captured at the next falling edge.
    delays = macro_delays()
    launch, delay, capture = bit_in_check("max", tmp_path)
    assert launch == ("clock clk (fall edge)", 500.0, 500.0)
    assert delay[0] == "input external delay"
    assert delay[1] == pytest.approx(500 + delays["macro_decision_max"] + delays["macro_decision_to_bit"],
                                     abs=0.01)
    assert capture[0] == "clock clk' (rise edge)" and capture[2] == 1500.0


def test_bit_in_hold_is_checked_at_the_same_falling_edge(tmp_path):
    # Before the tree is built ADDR leaves at the ideal edge, so BIT may change
    # as early as the macro's ADDR to BIT after the edge that captures it.
    delays = macro_delays()
    launch, delay, capture = bit_in_check("min", tmp_path)
    assert launch == ("clock clk (fall edge)", 500.0, 500.0)
    assert delay[0] == "input external delay"
    assert delay[1] == pytest.approx(delays["macro_addr_to_bit_min"], abs=0.01)
    assert capture[0] == "clock clk' (rise edge)" and capture[2] == 500.0
