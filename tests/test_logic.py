# ----------------------------------------------------------------------------
# test_logic.py -- logic bench output parsing and one full run
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

OUTPUT = """\
seed 52817, 4 devices
cells at count 15: 330
count_0 = 390
count_7 = 45
count_8 = 40
count_15 = 330
masked_votes = 55
threshold_votes = 26
failures = 3
logic_tb.sv:531: $finish called at 14812500000 (1ps)
"""


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    values = logic.figures(OUTPUT, logic.LOGIC_FIGURES)
    assert values == {"failures": 3, "count_0": 390, "count_7": 45, "count_8": 40,
                      "count_15": 330, "masked_votes": 55, "threshold_votes": 26}


def test_figures_take_only_the_named_line():
    assert logic.figures("count_15 = 330\ncount_1 = 2\n", ["count_1"]) == {"count_1": 2}
    assert logic.figures("count_1 = 2\ncount_15 = 330\n", ["count_15"]) == {"count_15": 330}


def test_figures_missing_line_fails():
    text = OUTPUT.replace("failures = 3\n", "")
    with pytest.raises(BenchError, match="no 'failures ='"):
        logic.figures(text, logic.LOGIC_FIGURES)


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1", "failures = 1.5",
                                  "failures = x"])
def test_figures_garbled_line_fails(line):
    text = OUTPUT.replace("failures = 3", line)
    with pytest.raises(BenchError, match="garbled"):
        logic.figures(text, logic.LOGIC_FIGURES)


def test_figures_repeated_line_fails():
    with pytest.raises(BenchError, match="2 times"):
        logic.figures(OUTPUT + "failures = 0\n", logic.LOGIC_FIGURES)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on the PATH"):
        logic.tool("iverilog")


@pytest.mark.parametrize("script, message", [("print('failures = 0')", None),
                                             ("import sys; sys.exit(2)", "exited with 2"),
                                             ("print('ERROR: cannot open')", "reported")])
def test_run_fails_on_exit_code_or_error_line(tmp_path, script, message):
    command = [sys.executable, "-c", script]
    if message is None:
        assert logic.run(command, tmp_path / "run.log").strip() == "failures = 0"
    else:
        with pytest.raises(BenchError, match=message):
            logic.run(command, tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Full run
# ----------------------------------------------------------------------------

def bench(tmp_path, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_bench_passes_with_coverage(tmp_path):
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(line.startswith("note:") or re.fullmatch(r"\w+ = \d+", line) for line in lines)
    values = logic.figures(result.stdout, logic.LOGIC_FIGURES + logic.RESET_FIGURES)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert min(values[name] for name in ("count_0", "count_7", "count_8", "count_15")) > 0
    assert values["masked_votes"] > 0 and values["threshold_votes"] > 0
    assert values["reset_checks"] > 0
    for name in ("logic_tb.log", "reset_tb.log", "logic_tb_compile.log", "reset_tb_compile.log"):
        assert (tmp_path / name).is_file()


def test_bench_without_icarus_fails(tmp_path):
    result = bench(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog is not on the PATH" in result.stderr
