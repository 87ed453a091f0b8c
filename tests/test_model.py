# ----------------------------------------------------------------------------
# test_model.py -- measurement code of the model bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "mismatch"))

import draw  # noqa: E402
import model  # noqa: E402
from cellbench import BenchError, Corner, SCHEMATIC  # noqa: E402


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def test_cell_has_eleven_pairs_and_five_selfs():
    cell_draw = draw.CellDraw(SCHEMATIC, "sk_bitcell")
    names = {key: device.name for key, device in cell_draw.devices.items()}
    pairs, selfs = model.device_classes(list(cell_draw.devices))
    assert sorted(names[key] for key in selfs) == ["xm1", "xmi1", "xmi2", "xml", "xmt"]
    found = {frozenset((names[a], names[b])) for a, b in pairs}
    assert len(found) == 11
    assert frozenset(("xma", "xmb")) in found
    assert frozenset(("xmq3", "xmqb3")) in found


def test_device_without_mirror_fails():
    lone = draw.Key("sg13_lv_nmos", "inp", ("n1", "tail"))
    with pytest.raises(BenchError, match="mirror"):
        model.device_classes([lone])


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("center", [0.0, 0.175e-3, -10.1234e-3])
def test_grid_holds_the_start_and_resolves_the_step(center):
    full = model.full_range(center)
    assert full.count == 12
    assert (full.high - full.low) / 2 ** full.count == pytest.approx(model.STEP)
    assert (-center - full.low) / model.STEP == pytest.approx(2 ** 11)


@pytest.mark.parametrize("offset_mv", [7.31, -7.31])
def test_search_inside_the_window(fake, offset_mv):
    cell, corner = fake
    cell["threshold"] = -offset_mv * 1e-3
    found = model.search(corner, "probe", [], offset_mv * 1e-3 + 0.5e-3, model.NARROW_HALF)
    assert found == pytest.approx(offset_mv * 1e-3, abs=model.STEP / 2)
    assert model.COUNTS["searches"] == 1 and model.COUNTS["widened"] == 0
    assert not model.NOTES


def test_search_outside_the_window_takes_the_full_range(fake):
    cell, corner = fake
    cell["threshold"] = 40.01e-3
    found = model.search(corner, "probe", [], 0.0, model.NARROW_HALF)
    assert found == pytest.approx(-40.01e-3, abs=model.STEP / 2)
    assert model.COUNTS["widened"] == 1
    assert model.NOTES


def test_nonlinear():
    assert not model.nonlinear(-1.0, -0.95)
    assert model.nonlinear(-0.1, -0.05)
    assert model.nonlinear(-0.05, -0.1)


def test_point_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n.temp 27\n.param vdd=1.2\n.param vdd_logic=1.2\n")
    corner = Corner("typ", 1.2, 1.2, 27, header, tmp_path, tmp_path)
    moved = model.at_point(corner, "low_hot", 1.08, 85.0)
    text = moved.header.read_text()
    assert ".temp 85\n" in text and ".param vdd=1.08\n" in text and ".param vdd_logic=1.08\n" in text
    assert (moved.vdd, moved.vdd_logic, moved.temp) == (1.08, 1.08, 85.0)
    header.write_text(".lib x mos_tt\n.param vdd=1.2\n.param vdd_logic=1.2\n")
    with pytest.raises(BenchError, match="temp"):
        model.at_point(corner, "again", 1.08, 85.0)


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

def model_text(drop=None, garble=False):
    lines = [f"offset {point} {cell} {0.1 * point + cell:.3f}" for point in range(5) for cell in range(64)]
    lines += ["enroll 000000000000000f 00000000000000ff"]
    lines += [f"use {point} 0 000000000000000e 00000000000000ff" for point in range(1, 5)]
    lines += ["end"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if garble:
        lines[3] = "offset 0 3 x.y"
    return "\n".join(lines)


def test_read_instance():
    instance = model.read_instance(model_text())
    assert instance.key == 0xF and instance.mask == 0xFF
    assert instance.offsets[2][5] == pytest.approx(5.2)
    assert instance.uses[4] == [(0xE, 0xFF)]


@pytest.mark.parametrize("drop", ["end", "enroll", "use 3", "offset 4 63"])
def test_read_instance_missing_line(drop):
    with pytest.raises(BenchError):
        model.read_instance(model_text(drop=drop))


def test_read_instance_garbled_line():
    with pytest.raises(BenchError, match="unreadable"):
        model.read_instance(model_text(garble=True))


def instance(key, mask, used, offsets=None):
    offsets = offsets or {point: [0.0] * 64 for point in range(5)}
    return model.Instance(offsets, key, mask, {point: [(value, mask)] for point, value in used.items()})


def test_intra_distance_counts_the_kept_bits():
    first = instance(0b0101, 0b1111, {1: 0b0100, 2: 0b0101})
    second = instance(0b11, 0b11, {1: 0b11, 2: 0b00})
    assert model.intra_distance([first, second], 1) == pytest.approx((1 / 4 + 0) / 2)
    assert model.intra_distance([second, first], 2) == pytest.approx((2 / 2 + 0) / 2)


def test_intra_distance_without_steady_bits_fails():
    with pytest.raises(BenchError, match="steady"):
        model.intra_distance([instance(0, 0, {1: 0})], 1)


def test_inter_distance_on_common_bits():
    first = instance(0b1010, 0b1110, {})
    second = instance(0b0110, 0b0111, {})
    # common steady bits 0b0110, of which bit 3 of the keys differs: 1 of 2
    assert model.inter_distance([first, second]) == pytest.approx(0.5)
    assert model.inter_distance([second, first]) == pytest.approx(0.5)


def test_drift_rms():
    offsets = {point: [1.0] * 64 for point in range(5)}
    offsets[3] = [1.0 + (3.0 if cell % 2 else -3.0) for cell in range(64)]
    assert model.drift([instance(0, 1, {}, offsets)], 3) == pytest.approx(3.0)
    assert model.drift([instance(0, 1, {}, offsets)], 1) == 0.0


def test_worst_picks_the_largest_in_both_orders():
    assert model.worst([0.2, 0.7, 0.1]) == 0.7
    assert model.worst([0.7, 0.2]) == model.worst([0.2, 0.7])
    with pytest.raises(BenchError):
        model.worst([])


# ----------------------------------------------------------------------------
# Model against its equations
# ----------------------------------------------------------------------------

def test_model_offsets_follow_the_equations(tmp_path):
    keys = [draw.Key("sg13_lv_nmos", "inp", ("n1", "tail")), draw.Key("sg13_lv_nmos", "inn", ("n2", "tail"))]
    names = {keys[0]: "xma", keys[1]: "xmb"}
    sigmas = {key: 10e-3 for key in keys}
    points = []
    for index, (name, vdd, temp) in enumerate(model.POINTS):
        point = model.Point(name, vdd, temp, v0=0.1e-3 * index, noise=0.4e-3)
        point.sensitivity = {keys[0]: -1.0 - 0.1 * index, keys[1]: 1.0}
        points.append(point)
    model.parameter_file(tmp_path / "parameters.txt", "typ", keys, names, sigmas, points)
    cells = [{keys[0]: 1e-3 * cell, keys[1]: -0.5e-3 * cell} for cell in range(64)]
    model.mismatch_file(tmp_path / "mismatch.txt", keys, cells)
    image = model.compile_model(tmp_path)
    result = model.run_model(image, tmp_path, "probe", tmp_path / "parameters.txt", tmp_path / "mismatch.txt", 7, 1)
    for index in range(5):
        for cell in (0, 9, 63):
            expected = 0.1 * index + (-1.0 - 0.1 * index) * cell - 0.5 * cell
            assert result.offsets[index][cell] == pytest.approx(expected, abs=1e-4)
    # enrolled at point 0: cells 1 to 63 are far negative, cell 0 sits at +0 mV
    assert result.key & ~1 == 0
    assert math.isfinite(model.drift([result], 4))
