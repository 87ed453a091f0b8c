# -----------------------------------------------------------------------------
# test_draw.py -- unit tests of the threshold-shift generator
# -----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "draw"
SCRIPT = ROOT / "mismatch" / "draw.py"

spec = importlib.util.spec_from_file_location("draw", SCRIPT)
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

# Kit figures typed in from the SG13G2 ngspice mismatch library (V um)
A_NMOS = 3.9e-3
A_PMOS = 2.2e-3

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def key(model, gate, end, other_end):
    return draw.Key(model, gate, tuple(sorted((end, other_end))))


KEY_A = key(NMOS, "inp", "outn", "tail")
KEY_B = key(NMOS, "inn", "outp", "tail")
KEY_T = key(NMOS, "bias", "tail", "vss")
KEY_C = key(PMOS, "outn", "outn", "vdd")
KEY_D = key(PMOS, "outn", "outp", "vdd")


@pytest.fixture(scope="module")
def pair():
    return draw.CellDraw(CASES / "pair_schematic.spice", "pair")


def edited(tmp_path, old, new, name="edited.spice"):
    text = (CASES / "pair_extracted.spice").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Kit coefficients and sigma
# -----------------------------------------------------------------------------

def test_kit_coefficients():
    coefficients = draw.kit_coefficients()
    assert coefficients[NMOS] == pytest.approx(A_NMOS, rel=1e-9)
    assert coefficients[PMOS] == pytest.approx(A_PMOS, rel=1e-9)


def test_sigma_is_pelgrom_of_total_width(pair):
    sigma = pair.sigma()
    assert set(sigma) == {KEY_A, KEY_B, KEY_T, KEY_C, KEY_D}
    assert sigma[KEY_A] == pytest.approx(A_NMOS / math.sqrt(0.6 * 0.45), rel=1e-9)
    assert sigma[KEY_T] == pytest.approx(A_NMOS / math.sqrt(0.5 * 1.0), rel=1e-9)
    assert sigma[KEY_C] == pytest.approx(A_PMOS / math.sqrt(0.6 * 0.5), rel=1e-9)


def test_shift_is_sigma_times_normal(pair):
    shifts = pair.shifts("mc07", 3)
    for item, sigma in pair.sigma().items():
        assert shifts[item] == pytest.approx(sigma * draw.normal("mc07", 3, item), rel=1e-12)


def test_spice_numbers():
    cases = {"0.3u": 0.3e-6, "300N": 300e-9, "1meg": 1e6, "2k": 2e3, "5m": 5e-3,
             "1.5f": 1.5e-15, "3p": 3e-12, "1e-6": 1e-6, "-2.5E-3": -2.5e-3, ".5u": 0.5e-6}
    for text, value in cases.items():
        assert draw.spice_number(text) == pytest.approx(value, rel=1e-12)
    for text in ("0.3x", "u", "{w}", "0.3uu", ""):
        with pytest.raises(draw.DrawError):
            draw.spice_number(text)


# -----------------------------------------------------------------------------
# Normal numbers
# -----------------------------------------------------------------------------

def test_normal_statistics():
    values = [draw.normal(f"mc{run:02d}", index, KEY_A)
              for run in range(1, 41) for index in range(500)]
    assert abs(statistics.fmean(values)) < 0.03
    assert statistics.stdev(values) == pytest.approx(1.0, abs=0.03)
    inside = sum(abs(value) < 1 for value in values) / len(values)
    assert inside == pytest.approx(0.6827, abs=0.015)


def test_normal_repeatable_and_distinct():
    value = draw.normal("mc07", 0, KEY_A)
    assert draw.normal("MC07", 0, KEY_A) == value
    assert draw.normal("mc07", 0, KEY_A, seed=draw.SEED) == value
    assert draw.normal("mc08", 0, KEY_A) != value
    assert draw.normal("mc07", 1, KEY_A) != value
    assert draw.normal("mc07", 0, KEY_B) != value
    assert draw.normal("mc07", 0, KEY_A, seed=draw.SEED + 1) != value


def test_normal_bad_draw():
    with pytest.raises(draw.DrawError):
        draw.normal("", 0, KEY_A)
    with pytest.raises(draw.DrawError):
        draw.normal("mc07", -1, KEY_A)


def test_shift_independent_of_other_devices(pair):
    other = draw.CellDraw(CASES / "pair_reordered.spice", "pair")
    assert len(other.devices) == len(pair.devices) + 1
    first = pair.shifts("macro", 17)
    second = other.shifts("macro", 17)
    for item in first:
        assert second[item] == first[item]


# -----------------------------------------------------------------------------
# Extracted pieces
# -----------------------------------------------------------------------------

def test_extracted_pieces_get_key_shift(pair):
    pieces = pair.match(CASES / "pair_extracted.spice")
    names = {item: sorted(piece.name for piece in found) for item, found in pieces.items()}
    assert names == {KEY_A: ["x0", "x1"], KEY_B: ["x2", "x3"], KEY_T: ["xmt"],
                     KEY_C: ["x5"], KEY_D: ["x6"]}

    shifts = pair.shifts("mc07", 0)
    assigned = {name: (model, shift) for name, model, shift
                in pair.assign("mc07", 0, CASES / "pair_extracted.spice")}
    assert assigned == {
        "x0": (NMOS, shifts[KEY_A]), "x1": (NMOS, shifts[KEY_A]),
        "x2": (NMOS, shifts[KEY_B]), "x3": (NMOS, shifts[KEY_B]),
        "xmt": (NMOS, shifts[KEY_T]), "x5": (PMOS, shifts[KEY_C]),
        "x6": (PMOS, shifts[KEY_D]),
    }


def test_extracted_subcell_pieces(pair):
    shifts = pair.shifts("mc01", 0)
    assigned = {name: shift for name, _, shift
                in pair.assign("mc01", 0, CASES / "pair_hierarchy.spice")}
    assert assigned["xcore.x0"] == shifts[KEY_A]
    assert assigned["xcore.x1"] == shifts[KEY_A]
    assert assigned["xcore.x2"] == shifts[KEY_B]


def test_width_within_tolerance_passes(pair, tmp_path):
    path = edited(tmp_path, "X1 OUTN__3 INP tail__2 VSS sg13_lv_nmos w=300n",
                  "X1 OUTN__3 INP tail__2 VSS sg13_lv_nmos w=305n")
    assert len(pair.match(path)[KEY_A]) == 2


def test_shorted_dummy_is_dropped(pair, tmp_path):
    path = edited(tmp_path, "X7 ", "X8 VSS VSS VSS__2 VSS sg13_lv_nmos w=0.3u l=0.45u\nX7 ")
    pieces = pair.match(path)
    assert all("x8" not in [piece.name for piece in found] for found in pieces.values())


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_unmatched_transistor_fails(pair, tmp_path):
    path = edited(tmp_path, "X7 ", "X8 tail VSS tail__3 VSS sg13_lv_nmos w=0.3u l=0.45u\nX7 ")
    with pytest.raises(draw.DrawError, match="matches no key"):
        pair.match(path)


def test_dummy_with_one_open_end_fails(pair, tmp_path):
    path = edited(tmp_path, "X7 ", "X8 VSS VSS tail VSS sg13_lv_nmos w=0.3u l=0.45u\nX7 ")
    with pytest.raises(draw.DrawError, match="matches no key"):
        pair.match(path)


def test_missing_key_fails(pair, tmp_path):
    path = edited(tmp_path, "XMT tail BIAS VSS VSS sg13_lv_nmos\n+ w=0.5u\n+ l=1u\n", "")
    with pytest.raises(draw.DrawError, match="no piece"):
        pair.match(path)


def test_width_sum_off_fails(pair, tmp_path):
    path = edited(tmp_path, "X1 OUTN__3 INP tail__2 VSS sg13_lv_nmos w=300n",
                  "X1 OUTN__3 INP tail__2 VSS sg13_lv_nmos w=307n")
    with pytest.raises(draw.DrawError, match="sum to"):
        pair.match(path)


def test_multiplier_counts_in_width(pair, tmp_path):
    path = edited(tmp_path, "w=0.15u l=0.5u m=4", "w=0.15u l=0.5u m=2")
    with pytest.raises(draw.DrawError, match="sum to"):
        pair.match(path)


def test_length_off_fails(pair, tmp_path):
    path = edited(tmp_path, "X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos w=0.6u l=0.5u",
                  "X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos w=0.6u l=0.6u")
    with pytest.raises(draw.DrawError, match="L ="):
        pair.match(path)


def test_duplicate_key_fails():
    with pytest.raises(draw.DrawError, match="share the key"):
        draw.CellDraw(CASES / "duplicate_key.spice", "twin")


def test_missing_file_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="cannot read"):
        draw.CellDraw(tmp_path / "absent.spice", "pair")


def test_missing_cell_fails():
    with pytest.raises(draw.DrawError, match="no .subckt"):
        draw.CellDraw(CASES / "pair_schematic.spice", "absent")


def test_garbled_line_fails():
    with pytest.raises(draw.DrawError, match="no w="):
        draw.CellDraw(CASES / "no_width.spice", "garbled")


def test_unitless_width_fails(pair, tmp_path):
    path = edited(tmp_path, "X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos w=0.6u",
                  "X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos w=0.6")
    with pytest.raises(draw.DrawError, match="out of range"):
        pair.match(path)


def test_foreign_model_fails():
    with pytest.raises(draw.DrawError, match="not a kit MOS"):
        draw.CellDraw(CASES / "nokit_model.spice", "foreign")


def test_undrawn_kit_mos_fails(pair, tmp_path):
    path = edited(tmp_path, "X6 VDD OUTN OUTP__2 VDD sg13_lv_pmos",
                  "X6 VDD OUTN OUTP__2 VDD sg13_hv_pmos")
    with pytest.raises(draw.DrawError, match="no threshold mismatch"):
        pair.match(path)


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(draw.DrawError, match="PDK_ROOT"):
        draw.kit_coefficients()


def test_kit_file_missing_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="cannot read"):
        draw.kit_coefficients(tmp_path)


def fake_kit(tmp_path, nmos_value):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(
        f".param sg13g2_lv_nmos_delvto_mm  = {nmos_value}\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text(
        "+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)'\n"
        "+ delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), 1)'\n")
    return tmp_path


def test_fake_kit_is_read(tmp_path):
    coefficients = draw.kit_coefficients(fake_kit(tmp_path, "7.8m"))
    assert coefficients[NMOS] == pytest.approx(2 * A_NMOS, rel=1e-12)


def test_garbled_coefficient_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="cannot parse"):
        draw.kit_coefficients(fake_kit(tmp_path, "{0.0039*x}"))


# -----------------------------------------------------------------------------
# Alter lines
# -----------------------------------------------------------------------------

def test_alter_lines_name_paths_and_models(pair):
    shifts = pair.shifts("macro", 17)
    lines = pair.alters("macro", 17, "xdut.xcol.xcell17", CASES / "pair_extracted.spice")
    assert len(lines) == 7

    pattern = re.compile(r"alter (@n\.\S+\[delvto\]) = (\S+)")
    parsed = dict(pattern.fullmatch(line).groups() for line in lines)
    assert float(parsed["@n.xdut.xcol.xcell17.x0.nsg13_lv_nmos[delvto]"]) == \
        pytest.approx(shifts[KEY_A], rel=1e-8)
    assert float(parsed["@n.xdut.xcol.xcell17.xmt.nsg13_lv_nmos[delvto]"]) == \
        pytest.approx(shifts[KEY_T], rel=1e-8)
    assert float(parsed["@n.xdut.xcol.xcell17.x6.nsg13_lv_pmos[delvto]"]) == \
        pytest.approx(shifts[KEY_D], rel=1e-8)
    assert not any("x6.nsg13_lv_nmos" in line or "x0.nsg13_lv_pmos" in line for line in lines)


def test_alter_line_format():
    assert draw.alter_line("XDUT", "XMa", PMOS, -0.0123456789) == \
        "alter @n.xdut.xma.nsg13_lv_pmos[delvto] = -1.234567890e-02"
    with pytest.raises(draw.DrawError):
        draw.alter_line("dut", "xma", NMOS, 0.01)
    with pytest.raises(draw.DrawError):
        draw.alter_line("xdut", "xma", "nokit_nmos", 0.01)


def test_readback_picks_largest_shift(pair):
    lines, vector, expected = pair.readback("mc07", 0, "xdut")
    shifts = pair.shifts("mc07", 0)
    largest = max(shifts, key=lambda item: abs(shifts[item]))
    assert expected == pytest.approx(shifts[largest], rel=1e-8)
    assert vector == f"@n.xdut.{pair.devices[largest].name}.n{largest.model}[delvto]"
    assert f"print {vector}" in lines


def test_check_readback():
    vector = "@n.xdut.xma.nsg13_lv_nmos[delvto]"
    log = f"some line\n{vector} = 1.2345678900e-02\n"
    assert draw.check_readback(log, vector, 0.0123456789) == pytest.approx(0.0123456789)
    with pytest.raises(draw.DrawError, match="expected"):
        draw.check_readback(f"{vector} = 0.000000e+00\n", vector, 0.0123456789)
    with pytest.raises(draw.DrawError, match="no readback"):
        draw.check_readback("some line\n", vector, 0.0123456789)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def test_command_alters(pair):
    result = run_script("--schematic", CASES / "pair_schematic.spice", "--cell", "pair",
                        "--netlist", CASES / "pair_extracted.spice",
                        "--draw", "mc07", "--index", "0", "--path", "xdut")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == pair.alters("mc07", 0, "xdut",
                                                     CASES / "pair_extracted.spice")


def test_command_list(pair):
    result = run_script("--schematic", CASES / "pair_schematic.spice", "--cell", "pair",
                        "--draw", "mc07", "--list")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert len(rows) == 6
    assert "sigma_mV" in rows[0]
    row = next(line for line in rows if line.startswith(str(KEY_A)))
    assert f"{pair.sigma()[KEY_A] * 1e3:.4f}" in row


def test_command_failures(tmp_path):
    result = run_script("--schematic", tmp_path / "absent.spice", "--cell", "pair",
                        "--draw", "mc07", "--path", "xdut")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "Traceback" not in result.stderr

    result = run_script("--schematic", CASES / "pair_schematic.spice", "--cell", "pair",
                        "--netlist", CASES / "nokit_model.spice",
                        "--draw", "mc07", "--path", "xdut")
    assert result.returncode != 0
    assert "no .subckt pair" in result.stderr and "Traceback" not in result.stderr


# -----------------------------------------------------------------------------
# Known answer through ngspice
# -----------------------------------------------------------------------------

def test_ngspice_shift_matches_gate_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice"

    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {models}/osdi/{name}.osdi\n"
                  for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))

    cell = draw.CellDraw(CASES / "one_nmos.spice", "one_nmos")
    (device,) = cell.devices.values()
    alter = draw.alter_line("xdut", device.name, device.model, 0.010)
    readback, vector, expected = draw.readback_lines("xdut", device.name, device.model, 0.010)

    deck = "\n".join([
        "* delvto known answer",
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        f".lib {models}/models/cornerMOShv.lib mos_tt",
        f".lib {models}/models/cornerRES.lib res_typ",
        f".lib {models}/models/cornerCAP.lib cap_typ",
        f".lib {models}/models/cornerDIO.lib dio_tt",
        ".temp 27",
        f".include {CASES / 'one_nmos.spice'}",
        "xdut d g 0 0 one_nmos",
        "vd d 0 1.2",
        "vg g 0 0.6",
        ".control",
        "op", "let id_nominal = -i(vd)", "print id_nominal",
        "alter vg dc = 0.59",
        "op", "let id_gate = -i(vd)", "print id_gate",
        "alter vg dc = 0.6",
        alter,
        "op", "let id_shift = -i(vd)", "print id_shift",
        *readback,
        ".endc",
        ".end",
    ])
    (tmp_path / "known.spice").write_text(deck + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "known.spice"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=30)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    current = {name: float(value) for name, value
               in re.findall(r"^(id_\w+) = (\S+)", log, re.MULTILINE)}
    assert set(current) == {"id_nominal", "id_gate", "id_shift"}, log
    gate_step = current["id_nominal"] - current["id_gate"]
    shift_step = current["id_nominal"] - current["id_shift"]
    assert gate_step > 0
    assert shift_step / gate_step == pytest.approx(1.0, abs=0.05)

    assert draw.check_readback(log, vector, expected) == pytest.approx(0.010, rel=1e-9)
