# ----------------------------------------------------------------------------
# test_column_offset.py -- netlist and search code of the column bench
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import column_offset  # noqa: E402
import offset  # noqa: E402
from cellbench import BenchError, Corner  # noqa: E402

VDD = 1.2


def corner(tmp_path):
    return Corner("typ", VDD, VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

SCHEMATIC = """.subckt sk_bitcell CLK INP INN Q QB VDD VSS
XMa n1 INP tail VSS sg13_lv_nmos w=0.3u l=0.45u ng=1 m=1
XMb n2 INN tail VSS sg13_lv_nmos w=0.3u l=0.45u ng=1 m=1
XM1 tail CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""

COLUMN = """* sk_column, extracted by Magic
.subckt sk_column CLKC0 CLKC1 Q0 Q1 VCM VDDA_SW VSS
X0 xcell0_n1 VCM xcell0_tail VSS sg13_lv_nmos w=0.15u l=0.45u
X1 xcell0_tail VCM xcell0_n1 VSS sg13_lv_nmos w=0.15u l=0.45u
X2 xcell0_n2 VCM xcell0_tail VSS sg13_lv_nmos w=0.15u l=0.45u
X3 xcell0_tail VCM xcell0_n2 VSS sg13_lv_nmos w=0.15u l=0.45u
X4 xcell1_n1 VCM xcell1_tail VSS sg13_lv_nmos w=0.15u l=0.45u
X5 xcell1_tail VCM xcell1_n1 VSS sg13_lv_nmos w=0.15u l=0.45u
X6 xcell1_tail CLKC1 xcell1_n1 VSS sg13_lv_nmos w=0.5u l=0.13u
X7 xcell1_n1 VSS cap_cmim l=1.2u w=1.2u
X8 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.45u
Cw0 xcell0_n1 VSS 1e-16
.ends
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_schematic_input_is_the_inp_device(tmp_path):
    device = column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", SCHEMATIC))
    assert device.name == "xma"
    assert device.width == pytest.approx(0.3e-6)
    assert device.length == pytest.approx(0.45e-6)


def test_schematic_without_one_inp_device_fails(tmp_path):
    text = SCHEMATIC.replace("XMa n1 INP", "XMa n1 INN")
    with pytest.raises(BenchError, match="not one"):
        column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", text))


@pytest.mark.parametrize("cell, names", [(0, ["x0", "x1"]), (1, ["x4", "x5"])])
def test_input_pieces_of_one_column_cell(tmp_path, cell, names):
    reference = column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", SCHEMATIC))
    netlist = write(tmp_path, "cells.spice", COLUMN)
    drain = column_offset.column_net(cell, "n1")
    assert column_offset.input_pieces(netlist, "sk_column", "vcm", drain, reference) == names


def test_input_pieces_must_add_up_to_the_schematic_width(tmp_path):
    reference = column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", SCHEMATIC))
    text = COLUMN.replace("X1 xcell0_tail VCM xcell0_n1", "X1 xcell0_tail VCM xcell0_other")
    netlist = write(tmp_path, "cells.spice", text)
    with pytest.raises(BenchError, match="add up to"):
        column_offset.input_pieces(netlist, "sk_column", "vcm", "xcell0_n1", reference)


def test_input_pieces_must_have_the_schematic_length(tmp_path):
    reference = column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", SCHEMATIC))
    text = COLUMN.replace("X0 xcell0_n1 VCM xcell0_tail VSS sg13_lv_nmos w=0.15u l=0.45u",
                          "X0 xcell0_n1 VCM xcell0_tail VSS sg13_lv_nmos w=0.15u l=0.5u")
    netlist = write(tmp_path, "cells.spice", text)
    with pytest.raises(BenchError, match="L = 0.5"):
        column_offset.input_pieces(netlist, "sk_column", "vcm", "xcell0_n1", reference)


def test_missing_cell_has_no_input_pieces(tmp_path):
    reference = column_offset.schematic_input(write(tmp_path, "sk_bitcell.spice", SCHEMATIC))
    netlist = write(tmp_path, "cells.spice", COLUMN)
    with pytest.raises(BenchError, match="no sg13_lv_nmos"):
        column_offset.input_pieces(netlist, "sk_column", "vcm", "xcell7_n1", reference)


LATCHES = """* sk_column, extracted by Magic
.subckt sk_column CLKC0 CLKC1 Q0 Q1 VCM VDDA_SW VSS
X0 Q0 qb0 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X1 VDDA_SW Q0 qb0 VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X2 Q1 qb1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X3 qb1 Q1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X4 net_9_1 net_2_7 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X5 net_2_7 net_9_1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X6 VDDA_SW net_5_4 net_1_3 VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X7 net_5_4 net_1_3 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X8 xcell0_n3 xcell0_n4 xcell0_tp VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X9 xcell0_n4 xcell0_n3 xcell0_tp VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X10 Q0 xcell0_sn VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u
X11 xcell0_n3 xcell0_n4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X12 xcell0_n4 xcell0_n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_latch_pairs_are_the_cross_coupled_pull_ups(tmp_path):
    netlist = write(tmp_path, "cells.spice", LATCHES)
    assert column_offset.latch_pairs(netlist) == [("net_1_3", "net_5_4"), ("net_2_7", "net_9_1"),
                                                  ("q0", "qb0"), ("q1", "qb1")]


def test_dummy_latches_are_the_unnamed_pairs(tmp_path):
    netlist = write(tmp_path, "cells.spice", LATCHES)
    assert column_offset.dummy_latches(netlist, cells=2) == [("net_1_3", "net_5_4"), ("net_2_7", "net_9_1")]


@pytest.mark.parametrize("edits", [
    {"X6 VDDA_SW net_5_4 net_1_3": "X6 VDDA_SW net_5_4 net_1_8"},
    {"X2 Q1 qb1": "X2 Q1 net_3_3"},
    {"X3 qb1 Q1": "X3 qb1 net_6_6"},
    {"X8 xcell0_n3 xcell0_n4 xcell0_tp": "X8 xcell0_n3 xcell0_n4 VDDA_SW",
     "X9 xcell0_n4 xcell0_n3 xcell0_tp": "X9 xcell0_n4 xcell0_n3 VDDA_SW"},
])
def test_dummy_latches_fail_on_a_missing_or_stray_pair(tmp_path, edits):
    text = LATCHES
    for old, new in edits.items():
        assert old in text
        text = text.replace(old, new)
    netlist = write(tmp_path, "cells.spice", text)
    with pytest.raises(BenchError, match="output latches"):
        column_offset.dummy_latches(netlist, cells=2)


def test_flat_probes_touch_only_the_named_cell():
    text = "v(xcolumn.xcell3.n1) v(xcolumn.xcell31_n1) v(xcolumn.xcell3.n4) v(clkc)"
    assert column_offset.flat_probes(text, "xcolumn.xcell3") == \
        "v(xcolumn.xcell3_n1) v(xcolumn.xcell31_n1) v(xcolumn.xcell3_n4) v(clkc)"


# ----------------------------------------------------------------------------
# Trial circuits
# ----------------------------------------------------------------------------

def test_column_ports_clock_one_cell():
    ports = column_offset.column_ports(5)
    assert len(ports) == 2 * column_offset.CELLS + 3
    assert ports[5] == "clkc"
    assert ports[:column_offset.CELLS].count("clkc") == 1
    assert set(ports[:column_offset.CELLS]) == {"clkc", "0"}
    assert ports[column_offset.CELLS:column_offset.CELLS + 2] == ["q0", "q1"]
    assert ports[-3:] == ["vcm", "vdda", "0"]


def test_column_circuit_replaces_the_cell(tmp_path):
    cell = 31
    dummies = [("net_1_3", "net_5_4"), ("net_2_7", "net_9_1")]
    text = column_offset.column_circuit(corner(tmp_path), "middle", cell, dummies)
    assert "xdut" not in text and "sk_bitcell" not in text
    assert not re.search(r"(?m)^v[pn] ", text)
    instance = re.search(r"(?ms)^xcolumn\n(.*?)\+ sk_column$", text)
    nodes = instance[1].replace("+", " ").split()
    assert nodes == column_offset.column_ports(cell)
    assert f"xload  bit q{cell} 0 " in text
    assert "v(xcolumn.xcell31_n1)" in text and "v(xcolumn.xcell31_n4)" in text
    assert "v(xcolumn.xcell31." not in text
    assert len(re.findall(r"(?m)^\.ic v\(q\d+\)=0 v\(xcolumn\.qb\d+\)=1\.2$", text)) == column_offset.CELLS
    assert ".ic v(xcolumn.net_1_3)=0 v(xcolumn.net_5_4)=1.2\n" in text
    assert ".ic v(xcolumn.net_2_7)=0 v(xcolumn.net_9_1)=1.2\n" in text


def test_isolated_circuit_ties_both_inputs_to_vcm(tmp_path):
    text = column_offset.isolated_circuit(corner(tmp_path), "isolated")
    assert re.search(r"(?m)^vp +inp vcm dc 0$", text)
    assert re.search(r"(?m)^vn +vcm inn dc 0$", text)
    assert "v(xdut.n1)" in text


def test_replaced_needs_exactly_one_occurrence():
    assert column_offset.replaced("a b c", "b", "x") == "a x c"
    with pytest.raises(BenchError, match="0 times"):
        column_offset.replaced("a b c", "d", "x")
    with pytest.raises(BenchError, match="2 times"):
        column_offset.replaced("a b b", "b", "x")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_grid_has_the_offset_bench_step_and_points():
    span = column_offset.HIGH_END - column_offset.LOW_END
    assert span / 2 ** column_offset.BISECTIONS == pytest.approx(offset.STEP)
    middle = (column_offset.HIGH_END + column_offset.LOW_END) / 2
    assert middle == pytest.approx((offset.HIGH_END + offset.LOW_END) / 2)


def shifted_cell_trials(offset_v, vdd=VDD):
    """Trial rows of an ideal cell of this offset whose INP devices are shifted by -vm."""
    def row(vm):
        one = offset_v - (-vm) > 0
        return [vm, vdd if one else 0.0, vdd if one else 0.0, 0.0 if one else vdd, 1e-8, 5e-8]

    low, high = column_offset.LOW_END, column_offset.HIGH_END
    rows = [row(low), row(high)]
    for _ in range(column_offset.BISECTIONS):
        middle = (low + high) / 2
        rows.append(row(middle))
        if rows[-1][1] > vdd / 2:
            high = middle
        else:
            low = middle
    return rows


@pytest.mark.parametrize("offset_v", [0.15e-3, -0.4e-3, 3.3e-3, -11.9e-3])
def test_shift_search_reads_the_offset(offset_v):
    trials = offset.read_trials(shifted_cell_trials(offset_v), VDD)
    search = offset.bisect(trials, column_offset.LOW_END, column_offset.HIGH_END, column_offset.BISECTIONS)
    assert search.offset == pytest.approx(offset_v, abs=offset.STEP / 2)


def test_offset_beyond_the_range_fails():
    trials = offset.read_trials(shifted_cell_trials(20e-3), VDD)
    with pytest.raises(BenchError, match="low end"):
        offset.bisect(trials, column_offset.LOW_END, column_offset.HIGH_END, column_offset.BISECTIONS)


def test_control_shifts_every_piece_and_reads_them_back(tmp_path):
    probes = column_offset.Probes("clkc", "q0", "xcolumn.xcell0_n3", "xcolumn.xcell0_n4")
    vectors = ["@n.xcolumn.x1.nsg13_lv_nmos[delvto]", "@n.xcolumn.x2.nsg13_lv_nmos[delvto]"]
    shifted = column_offset.shift_probes(probes, vectors)
    assert shifted.apply[0] == "let shift = -vm"
    readback = [f"print {vector}" for vector in vectors]
    control = offset.search_control(corner(tmp_path), [], readback, 0.0, 0.1e-3, None, shifted,
                                    full=column_offset.FULL)
    trials = control.count("echo trial")
    assert trials >= 4 and control.count("let shift = -vm") == trials
    for vector in vectors:
        assert control.count(f"alter {vector} = shift") == trials
        assert re.search(rf"(?m)^print {re.escape(vector)}$", control)
    assert f"let count = {column_offset.BISECTIONS}" in control
    assert "v(q0)" in control and "stop when v(xcolumn.xcell0_n3)" in control


def test_added_offset_is_column_minus_isolated():
    assert column_offset.added_offset(0.3e-3, 0.15e-3) == pytest.approx(0.15e-3)
    assert column_offset.added_offset(-0.2e-3, 0.1e-3) == pytest.approx(-0.3e-3)
