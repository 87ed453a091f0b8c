# ----------------------------------------------------------------------------
# test_layout_offset.py -- unit tests of the layout-offset bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cellbench  # noqa: E402
import layout_offset  # noqa: E402
from cellbench import BenchError  # noqa: E402


def subcircuit(path, *cells):
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


@pytest.fixture
def periphery(tmp_path):
    return {"sk_divider": subcircuit(tmp_path / "divider.spice", "sk_divider"),
            "sk_levelshift": subcircuit(tmp_path / "shift.spice", "sk_levelshift")}


# ----------------------------------------------------------------------------
# Netlist of the trial
# ----------------------------------------------------------------------------

def test_netlist_includes_cell_and_periphery(tmp_path, periphery):
    cell = subcircuit(tmp_path / "cell.spice", "sk_bitcell")
    target = cellbench.with_bitcell(tmp_path / "run", "cells", cell, periphery)
    lines = target.read_text().splitlines()
    assert lines == [f".include {path.resolve()}" for path in [cell, *periphery.values()]]


def test_missing_cell_fails(tmp_path, periphery):
    cell = subcircuit(tmp_path / "cell.spice", "sk_other")
    with pytest.raises(BenchError, match="0 times"):
        cellbench.with_bitcell(tmp_path / "run", "cells", cell, periphery)


def test_cell_defined_twice_fails(tmp_path, periphery):
    cell = subcircuit(tmp_path / "cell.spice", "sk_bitcell", "sk_bitcell")
    with pytest.raises(BenchError, match="2 times"):
        cellbench.with_bitcell(tmp_path / "run", "cells", cell, periphery)


def test_missing_file_fails(tmp_path, periphery):
    with pytest.raises(BenchError, match="cannot read"):
        cellbench.with_bitcell(tmp_path / "run", "cells", tmp_path / "absent.spice", periphery)


def test_missing_periphery_fails(tmp_path, periphery):
    cell = subcircuit(tmp_path / "cell.spice", "sk_bitcell")
    periphery["sk_divider"] = subcircuit(tmp_path / "divider.spice", "sk_levelshift")
    with pytest.raises(BenchError, match="sk_divider"):
        cellbench.with_bitcell(tmp_path / "run", "cells", cell, periphery)


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_added_offset_is_extracted_minus_schematic():
    assert layout_offset.added_offset(0.2e-3, -0.3e-3) == pytest.approx(-0.5e-3)
