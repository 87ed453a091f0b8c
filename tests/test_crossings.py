# ----------------------------------------------------------------------------
# test_crossings.py -- set-up and judging of the crossing runs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellbench  # noqa: E402
import crossings  # noqa: E402
from cellbench import BenchError  # noqa: E402

SECTIONS = {
    "MOSlv": ["mos_tt", "mos_ss", "mos_ff"],
    "MOShv": ["mos_tt", "mos_ss", "mos_ff"],
    "RES": ["res_typ", "res_bcs", "res_wcs"],
    "CAP": ["cap_typ", "cap_bcs", "cap_wcs"],
    "HBT": ["hbt_typ", "hbt_bcs", "hbt_wcs"],
    "DIO": ["dio_tt", "dio_ss", "dio_ff"],
}
SS_BCS = crossings.Crossing("ss_bcs", "passives against transistors", "ss", "bcs", 1.2, 1.2, 27)
TT_APART = crossings.Crossing("vdda_high", "supplies apart", "tt", "typ", 1.32, 1.08, 27)


# ----------------------------------------------------------------------------
# Stand-in kit
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    models = tmp_path / crossings.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name, sections in SECTIONS.items():
        text = "".join(f".LIB {section}\n* models\n.ENDL {section}\n\n" for section in sections)
        (models / f"corner{name}.lib").write_text(text)
    (models / "sg13g2_bondpad.lib").write_text("* pads\n")
    osdi = tmp_path / crossings.KIT / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir()
    (osdi / "psp103.osdi").write_text("")
    return tmp_path


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_crosses_passives_with_transistors(kit):
    lines = crossings.header(SS_BCS, kit).splitlines()
    models = kit / crossings.KIT / "libs.tech" / "ngspice" / "models"
    assert lines[0] == "* ss_bcs"
    assert f".lib {models}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {models}/cornerMOShv.lib mos_ss" in lines
    assert f".lib {models}/cornerRES.lib res_bcs" in lines
    assert f".lib {models}/cornerCAP.lib cap_bcs" in lines
    assert f".lib {models}/cornerHBT.lib hbt_bcs" in lines
    assert f".lib {models}/cornerDIO.lib dio_ss" in lines
    assert ".temp 27" in lines
    assert ".option seed=1" in lines


def test_header_gives_both_supplies_apart(kit):
    lines = crossings.header(TT_APART, kit, options="reltol=1e-4").splitlines()
    assert ".param vdd=1.32" in lines
    assert ".param vdd_logic=1.08" in lines
    assert ".option seed=1 reltol=1e-4" in lines
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in lines)


def test_header_with_vdd_absent(kit):
    absent = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "vdd_absent")
    lines = crossings.header(absent, kit).splitlines()
    assert ".param vdd=1.32" in lines
    assert ".param vdd_logic=0" in lines
    assert ".temp 85" in lines


def test_header_includes_standard_cells(kit):
    cells = kit / "stdcell.spice"
    cells.write_text("* cells\n")
    text = crossings.header(SS_BCS, kit, ["$PDK_ROOT/stdcell.spice"])
    assert text.rstrip().endswith(f'.include "{cells}"')
    with pytest.raises(BenchError, match="is missing"):
        crossings.header(SS_BCS, kit, ["$PDK_ROOT/none.spice"])


def test_header_fails_without_the_kit(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        crossings.header(SS_BCS, tmp_path / "nokit")


def test_header_fails_on_an_unknown_corner_library(kit):
    odd = crossings.Crossing("odd", "odd", "ss", "nominal", 1.2, 1.2, 27)
    with pytest.raises(BenchError, match="no section res_nominal"):
        crossings.header(odd, kit)


def test_startup_loads_osdi_on_one_thread(kit, tmp_path):
    lines = crossings.startup(kit).splitlines()
    assert "set num_threads=1" in lines
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in lines)
    with pytest.raises(BenchError, match="no OSDI"):
        crossings.startup(tmp_path / "nokit")


# ----------------------------------------------------------------------------
# Crossings and environment
# ----------------------------------------------------------------------------

def test_crossings_stay_within_the_ranges():
    for crossing in crossings.CROSSINGS:
        assert 1.08 <= crossing.vdd <= 1.32
        assert crossing.vdd_logic == 0 or 1.08 <= crossing.vdd_logic <= 1.32
        assert 0 <= crossing.temp <= 85
    names = [crossing.name for crossing in crossings.CROSSINGS]
    assert len(set(names)) == len(names)


def test_only_the_deck_runs_with_vdd_absent():
    for crossing in crossings.CROSSINGS:
        expected = ("pd",) if crossing.vdd_logic == 0 else ("noise", "late", "pd")
        assert crossing.benches == expected


def test_environment_is_read_by_the_benches(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = cellbench.corner_from_environment(crossings.environment(TT_APART, tmp_path))
    assert (corner.name, corner.vdd, corner.vdd_logic, corner.temp) == ("vdda_high", 1.32, 1.08, 27)
    assert corner.folder == tmp_path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def drawn_cell(root, extraction_age):
    """A drawn leaf with its layout, and its extraction made extraction_age s after it (None: none)."""
    layout = root / "build" / "layout" / "cell.gds"
    layout.parent.mkdir(parents=True)
    layout.write_text("layout")
    if extraction_age is not None:
        netlist = root / "build" / "signoff" / "cell" / "netlists" / "cell.spice"
        netlist.parent.mkdir(parents=True)
        netlist.write_text("* extracted")
        stamp = layout.stat().st_mtime + extraction_age
        os.utime(netlist, (stamp, stamp))
    return {"name": "cell", "layout": "build/layout/cell.gds"}


def test_drawn_leaf_is_taken_extracted(tmp_path):
    cell = drawn_cell(tmp_path, 10)
    assert crossings.extracted(cell, tmp_path) == tmp_path / "build/signoff/cell/netlists/cell.spice"


@pytest.mark.parametrize("age", [None, -10])
def test_missing_or_stale_extraction_fails(tmp_path, age):
    cell = drawn_cell(tmp_path, age)
    with pytest.raises(BenchError, match="no extraction of cell newer than"):
        crossings.extracted(cell, tmp_path)


def test_deck_body_drops_title_and_end(tmp_path):
    (tmp_path / "part.spice").write_text("* part\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("power-down title\n.include part.spice\nv1 a 0 {vdd}\n.end\n")
    lines = crossings.deck_body(deck).splitlines()
    assert lines == [f".include {tmp_path / 'part.spice'}", "v1 a 0 {vdd}"]


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include spice/none.spice\n.end\n")
    with pytest.raises(BenchError, match="is missing"):
        crossings.deck_body(deck)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

NOISE_OUTPUT = """note: noise is an estimate from .noise at the decision point; vn_in_mv is the schematic's
vn_in_mv = 0.3960
vn_in_extracted_mv = 0.3100
window_ns = 59.60
decision_common_v = 0.4739
gm_id = 29.01
"""


def test_figures_are_read():
    values = crossings.read_figures(NOISE_OUTPUT, crossings.figure_names("noise"))
    assert values == {"vn_in_mv": 0.396, "vn_in_extracted_mv": 0.31, "window_ns": 59.6, "decision_common_v": 0.4739, "gm_id": 29.01}


def test_ngspice_measures_are_read():
    text = "vdda_na             =  4.99699e+00\nvdda_avg            =  -4.99e-09 from=  2.0e-06 to=  8.0e-06\n"
    assert crossings.read_figures(text, ["vdda_na"]) == {"vdda_na": pytest.approx(4.99699)}


def test_missing_figure_fails():
    text = NOISE_OUTPUT.replace("gm_id = 29.01\n", "")
    with pytest.raises(BenchError, match="printed no gm_id"):
        crossings.read_figures(text, crossings.figure_names("noise"))


@pytest.mark.parametrize("garbled", ["vn_in_mv = 0.39x6", "vn_in_mv = failed", "vn_in_mv = nan"])
def test_garbled_figure_fails(garbled):
    text = NOISE_OUTPUT.replace("vn_in_mv = 0.3960", garbled)
    with pytest.raises(BenchError):
        crossings.read_figures(text, crossings.figure_names("noise"))


def figure(name):
    return next(item for item in crossings.FIGURES if item.name == name)


@pytest.mark.parametrize("name, inside, outside", [
    ("vn_in_mv", 0.79, 0.81),
    ("vdda_na", 49.9, 50.1),
    ("late_decision_ns", 449.0, 451.0),
    ("window_ns", 499.9, 500.0),
])
def test_limits(name, inside, outside):
    assert not crossings.misses(figure(name), inside)
    assert crossings.misses(figure(name), outside)


def test_reported_figures_never_miss():
    assert not crossings.misses(figure("vdd_na"), 1e6)
    assert not crossings.misses(figure("gm_id"), -1e6)


# ----------------------------------------------------------------------------
# Runs and page
# ----------------------------------------------------------------------------

def stand_in_setup(kit, command):
    bench = {"command": command, "cell": []}
    return crossings.Setup(kit, {}, {"noise": bench, "offset": bench})


def test_bench_that_prints_no_figure_fails(kit, tmp_path):
    setup = stand_in_setup(kit, "echo vn_in_mv = 0.4; echo vn_in_extracted_mv = 0.3")
    run = crossings.run_one(TT_APART, "noise", setup, tmp_path / "runs")
    assert "printed no window_ns" in run.error
    assert (tmp_path / "runs" / "vdda_high" / "noise" / "header.spice").is_file()


def test_bench_that_exits_non_zero_fails(kit, tmp_path):
    setup = stand_in_setup(kit, "echo 'noise bench failed: no decision' >&2; exit 3")
    run = crossings.run_one(TT_APART, "noise", setup, tmp_path / "runs")
    assert run.error == "exited 3: noise bench failed: no decision"


def test_failed_run_and_miss_are_listed(tmp_path):
    failed = crossings.Run(SS_BCS, "noise", tmp_path, error="exited 1: no decision")
    late = crossings.Run(SS_BCS, "late", tmp_path, values={"late_shift_mv": 30.0, "late_decision_ns": 460.0})
    pd = crossings.Run(SS_BCS, "pd", tmp_path, values={"vdda_na": 5.0, "vdd_na": 12.0, "vdda_sw_mv": 0.8,
                                                       "bit_max": 0.0})
    text, found = crossings.page([failed, late, pd], "make crossings", "commit 0000000", "python3 benches/noise.py")
    assert len(found) == 2
    assert "ss_bcs, noise bench: the run failed (exited 1: no decision)." in found
    assert "ss_bcs, late-cell trial: Decision at +3 mV, pair 4 sigma slow is 460.0 ns, over the limit of 450 ns (project)." in found
    assert "benches/crossings.py" in text.splitlines()[2]
    assert "failed" in text and "460.0 (miss)" in text


def test_small_figures_keep_three_significant_digits():
    assert figure("vdda_na").shown(0.00381806) == "0.00382"
    assert figure("vdda_na").shown(4.74544) == "4.75"
    assert figure("vdd_na").shown(10.6397) == "10.6"
    assert figure("vdd_na").shown(-0.0436641) == "-0.0437"
    assert figure("bit_max").shown(3.53963e-06) == "3.54"
    assert figure("vn_in_mv").shown(0.5003) == "0.500"
