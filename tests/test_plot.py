# ----------------------------------------------------------------------------
# test_plot.py -- datasheet plot readers and wake-up marks
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import plot  # noqa: E402
import macro  # noqa: E402
import wake_trace  # noqa: E402
from cellbench import BenchError  # noqa: E402
from segments import Waveforms  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plot"
BUILD = CASES / "sanctum_key"


@pytest.fixture
def build(tmp_path):
    return Path(shutil.copytree(BUILD, tmp_path / "sanctum_key"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def test_offsets_known_answer():
    offsets = plot.read_offsets(BUILD)
    assert offsets["typ"].draws[:4] == [-15.0, -5.0, 5.0, 15.0]
    assert offsets["typ"].sigma == pytest.approx(11.323, abs=1e-9)
    assert offsets["slow"].sigma == pytest.approx(13.587, abs=1e-9)
    assert offsets["fast"].draws[3] == pytest.approx(12.0)
    assert offsets["slow"].nominal == pytest.approx(0.1875)


def test_offsets_corners_in_both_orders():
    forward = plot.read_offsets(BUILD, ("typ", "slow", "fast"))
    backward = plot.read_offsets(BUILD, ("fast", "slow", "typ"))
    for corner in plot.CORNERS:
        assert forward[corner] == backward[corner]
    assert forward["fast"].sigma < forward["typ"].sigma < forward["slow"].sigma


def test_missing_draw_fails(build):
    edit(build / "spec/offset/slow/command.log", "mc17_mv = -18.0000\n", "")
    with pytest.raises(plot.PlotError, match="no line mc17_mv"):
        plot.read_offsets(build)


@pytest.mark.parametrize("line", ["mc05_mv = -18.0x", "mc05_mv -18.0000", "mc05_mv = nan", "mc05_mv ="])
def test_garbled_draw_fails(build, line):
    edit(build / "spec/offset/typ/command.log", "mc05_mv = -15.0000", line)
    with pytest.raises(plot.PlotError, match="line 5: garbled"):
        plot.read_offsets(build)


def test_repeated_line_fails(build):
    path = build / "spec/offset/fast/command.log"
    path.write_text(path.read_text() + "sigma_mv = 9.058\n")
    with pytest.raises(plot.PlotError, match="2 lines for sigma_mv"):
        plot.read_offsets(build)


def test_sigma_against_draws_fails(build):
    edit(build / "spec/offset/typ/command.log", "sigma_mv = 11.323", "sigma_mv = 22.646")
    with pytest.raises(plot.PlotError, match="the 40 draws give 11.3228"):
        plot.read_offsets(build)


def test_noise_known_answer_and_worst_in_both_orders():
    forward = plot.read_noise(BUILD, ("typ", "slow", "fast"))
    backward = plot.read_noise(BUILD, ("fast", "slow", "typ"))
    assert forward == backward
    assert forward["typ"] == (0.4, 0.3)
    assert forward["slow"] == (0.35, 0.25)
    schematic = {corner: values[0] for corner, values in forward.items()}
    assert plot.worst(schematic) == ("fast", 0.5)
    assert plot.worst(dict(reversed(list(schematic.items())))) == ("fast", 0.5)
    assert plot.worst({"typ": -0.1, "slow": 0.2}) == ("slow", 0.2)


def test_noise_missing_corner_and_line_fail(build):
    edit(build / "spec/noise/fast/command.log", "vn_in_extracted_mv = 0.4500\n", "")
    with pytest.raises(plot.PlotError, match="no line vn_in_extracted_mv"):
        plot.read_noise(build)
    (build / "spec/noise/slow/command.log").unlink()
    with pytest.raises(plot.MissingInput, match="slow/command.log is missing"):
        plot.read_noise(build)


def test_intra_hd_known_answer_in_both_orders():
    forward = plot.read_intra_hd(BUILD, ("typ", "slow", "fast"))
    backward = plot.read_intra_hd(BUILD, ("fast", "slow", "typ"))
    assert forward == backward
    assert forward["typ"] == {"low_cold": 2.0, "low_hot": 4.5, "high_cold": 1.5, "high_hot": 3.0}
    assert forward["slow"]["low_hot"] == 5.5


def test_intra_hd_out_of_range_fails(build):
    edit(build / "spec/model/fast/command.log", "intra_hd_high_hot_pct = 3.50", "intra_hd_high_hot_pct = 350")
    with pytest.raises(plot.PlotError, match="not a percentage"):
        plot.read_intra_hd(build)


def test_missing_model_logs_skip_with_message(build, tmp_path, capsys):
    shutil.rmtree(build / "spec/model")
    status = plot.main([str(build), "--only", "intra_hd", "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    assert status == 1
    assert "intra_hd.png skipped, an input is missing" in error
    assert "1 of 1 plots not written" in error
    assert not (tmp_path / "out" / "intra_hd.png").exists()


def test_missing_build_folder_fails(tmp_path, capsys):
    assert plot.main([str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "is not a folder" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Wake-up trace
# ----------------------------------------------------------------------------

@pytest.fixture
def plots(tmp_path):
    return Path(shutil.copytree(CASES / "plots", tmp_path / "plots"))


def test_trace_known_answer():
    trace = plot.read_trace(CASES / "plots" / "wake_slow.txt")
    assert trace.time[-1] == pytest.approx(3e-6)
    assert trace.vectors["v(xdut.vcm)"][3] == pytest.approx(0.45)
    assert trace.vectors["v(pd)"][2] == 0.0
    assert trace.figures["pd_release_us"] == pytest.approx(1.001)
    assert trace.figures["first_bit_us"] == pytest.approx(2.35)


def test_trace_garbled_row_fails(plots):
    edit(plots / "wake_slow.txt", " 2.350000000000e-06  0.000000000000e+00", " 2.350000000000e-06  0.0000x0000000e+00")
    with pytest.raises(plot.PlotError, match="line 6: garbled"):
        plot.read_trace(plots / "wake_slow.txt")


def test_trace_short_row_fails(plots):
    path = plots / "wake_slow.txt"
    path.write_text(path.read_text() + " 3.1e-06  0.0\n")
    with pytest.raises(plot.PlotError, match="line 8: garbled"):
        plot.read_trace(path)


def test_trace_missing_vector_and_log_fail(plots):
    edit(plots / "wake_slow.txt", "v(xdut.vcm)", "v(xdut.vref)")
    with pytest.raises(plot.PlotError, match="vectors missing: v\\(xdut.vcm\\)"):
        plot.read_trace(plots / "wake_slow.txt")
    edit(plots / "wake_slow.txt", "v(xdut.vref)", "v(xdut.vcm)")
    edit(plots / "wake_slow.log", "first_bit_us = 2.3500\n", "")
    with pytest.raises(plot.PlotError, match="no line first_bit_us"):
        plot.read_trace(plots / "wake_slow.txt")
    (plots / "wake_slow.log").unlink()
    with pytest.raises(plot.MissingInput):
        plot.read_trace(plots / "wake_slow.txt")


def test_trace_of_another_cell_fails(plots):
    edit(plots / "wake_slow.log", "addressed_cell = 0", "addressed_cell = 5")
    with pytest.raises(plot.PlotError, match="not those of cell 5"):
        plot.read_trace(plots / "wake_slow.txt")


# ----------------------------------------------------------------------------
# Wake-up marks
# ----------------------------------------------------------------------------

VDD = 1.08


def wake_waves(schedule, vcm_settles_us=1.8, decides_us=2.35):
    """PD falls at 1 us, VDDA_SW is up by 1.5 us, VCM settles at vcm_settles_us
    and the first cell decides at decides_us."""
    time = np.linspace(0, 8.15e-6, 81501)
    microseconds = time * 1e6
    first = macro.cell_path(schedule.order[0])
    pd = VDD * np.clip(1 - (microseconds - 1.0) / macro.EDGE, 0, 1)
    rail = VDD * np.clip((microseconds - 1.0) / 0.5, 0.02, 1)
    vcm = 0.45 * np.clip((microseconds - 1.0) / (vcm_settles_us - 1.0), 0, 1)
    up = VDD * np.clip((microseconds - decides_us) / 0.01 + 0.5, 0, 1)
    return Waveforms(time, {"v(pd)": pd, "v(xdut.vdda_sw)": rail, "v(xdut.vcm)": vcm,
                            f"v({first}.n3)": up, f"v({first}.n4)": np.zeros_like(time)})


def test_wake_marks_known_answer():
    schedule = macro.make_schedule([0, 0, 1] + [-1] * 61)
    assert schedule.order[0] == 2
    release, decided, settled = wake_trace.wake_marks(wake_waves(schedule), schedule, 8.15e-6, VDD, VDD)
    assert release == pytest.approx(1.001e-6, abs=1e-11)
    assert decided == pytest.approx(2.35e-6, abs=1e-10)
    assert settled == 2


def test_wake_marks_late_vcm_moves_the_first_bit():
    schedule = macro.make_schedule([1] * 64)
    waves = wake_waves(schedule, vcm_settles_us=2.5, decides_us=3.30)
    release, decided, settled = wake_trace.wake_marks(waves, schedule, 8.15e-6, VDD, VDD)
    assert settled == 3
    assert decided - release == pytest.approx(2.299e-6, abs=1e-10)


def test_wake_marks_unsettled_fails():
    schedule = macro.make_schedule([1] * 64)
    with pytest.raises(BenchError, match="had not settled"):
        wake_trace.wake_marks(wake_waves(schedule, vcm_settles_us=3.5), schedule, 8.15e-6, VDD, VDD)


def test_run_corner_reads_the_header(tmp_path):
    folder = tmp_path / "spec" / "macro" / "slow"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text("* slow\n.temp 0\n.param vdd=1.08\n.param vdd_logic=1.2\n")
    corner = wake_trace.run_corner(tmp_path, "slow")
    assert (corner.vdd, corner.vdd_logic, corner.temp) == (1.08, 1.2, 0.0)
    (folder / "header.spice").write_text("* slow\n.temp 0\n.param vdd=1.08\n")
    with pytest.raises(BenchError, match="vdd_logic"):
        wake_trace.run_corner(tmp_path, "slow")
    (folder / "cells.spice").unlink()
    with pytest.raises(BenchError, match="cells.spice is missing"):
        wake_trace.run_corner(tmp_path, "slow")
