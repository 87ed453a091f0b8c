# ----------------------------------------------------------------------------
# test_segments.py -- raw files, restart sources and waveform measures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import segments  # noqa: E402
from cellbench import BenchError  # noqa: E402


def write_raw(path, names, rows, points=None, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_raw_file_reads_back(tmp_path):
    rows = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]]
    names, values = segments.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(B)"], rows))
    assert names == ["time", "v(a)", "v(b)"]
    assert values.tolist() == rows


def test_raw_file_cut_short_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], cut=8)
    with pytest.raises(BenchError, match="cut short"):
        segments.read_raw(path)


def test_raw_file_with_wrong_counts_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0]], points=None)
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(BenchError, match="incomplete header"):
        segments.read_raw(path)


def test_text_and_missing_files_fail(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(BenchError, match="not a binary raw"):
        segments.read_raw(tmp_path / "a.raw")
    with pytest.raises(BenchError, match="cannot read"):
        segments.read_raw(tmp_path / "missing.raw")


# ----------------------------------------------------------------------------
# Restart
# ----------------------------------------------------------------------------

def test_source_is_shifted_to_the_segment_start():
    source = segments.Source("vclk", "clkin", [(0.0, 0.0), (1e-6, 0.0), (1.002e-6, 1.2), (2e-6, 1.2)])
    words = source.line(1.001e-6).replace("\n+", "").split()
    assert words[:3] == ["vclk", "clkin", "0"]
    assert " ".join(words[3:]) == "pwl(0.0000000u 0.6 0.0010000u 1.2 0.9990000u 1.2)"


def test_only_cells_inside_a_segment_are_paced():
    cells = [("x.a", "ca", 0.0, 2e-6), ("x.b", "cb", 2e-6, 3e-6), ("x.a", "ca", 4e-6, 5e-6),
             ("x.c", "cc", 5e-6, 6e-6)]
    assert segments.active_cells(cells, 1e-6, 4.5e-6) == [("x.a", "ca"), ("x.b", "cb")]
    assert segments.active_cells(cells, 3e-6, 4e-6) == []


def test_first_point_lines_go_to_the_first_segment_alone():
    run = segments.Transient(Path("."), "test", "v1 a 0 1", [], [], [], 1.2, [],
                             first_point=["optran 1 1 1 1n 2u 1u"])
    first = segments.segment_deck(run, 0.0, 1e-6, {}, 1)
    later = segments.segment_deck(run, 1e-6, 2e-6, {"b": 0.5}, 1)
    assert first.count("optran 1 1 1 1n 2u 1u") == 1
    assert first.index("optran") < first.index("\ntran ")
    assert "optran" not in later
    assert ".ic v(b)=0.5" in later


def test_each_pace_gets_its_own_pacer():
    paces = [segments.Pace([(100.0, 110.0)], 0.2, (("latch", "high", 0.3, -0.3, 0.2),), "pace", 0.75),
             segments.Pace([(600.0, 610.0)], 0.15, (), "pacefall")]
    run = segments.Transient(Path("."), "test", "v1 a 0 1", [], paces, [("x.c", "clkc", 0.0, 1e-6)], 1.2, [])
    deck = segments.segment_deck(run, 0.0, 1e-6, {}, 1)
    assert deck.count("* time-step pacer, bench only") == 2
    assert "bpace_latch0 0 pace_latch" in deck and "pacefall_latch" not in deck
    assert "max(v(x.c.n3),v(x.c.n4)))-0.9000)" in deck
    assert "vpacefall_env pacefall_env 0 pwl(0.0000n 0\n+ 599.8000n 0 600.0000n 1" in deck


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

TIME = np.array([0.0, 1.0, 1.5, 4.0, 5.0])


def test_crossing_of_a_ramp():
    wave = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    assert segments.crossing(TIME, wave, 2.0, 0.0) == pytest.approx(2.0)
    assert segments.crossing(TIME, wave, 2.0, 2.5) is None
    assert segments.crossing(TIME, wave, 2.0, 0.0, rising=False) is None
    assert segments.crossing(TIME, 5.0 - wave, 2.0, 0.0, rising=False) == pytest.approx(3.0)


def test_crossings_either_way_inside_the_span():
    wave = np.array([0.0, 4.0, 0.0, 4.0, 0.0])
    assert segments.crossings(TIME, wave, 2.0, 0.0, 5.0) == pytest.approx([0.5, 1.25, 2.75, 4.5])
    assert segments.crossings(TIME, wave, 2.0, 1.0, 4.0) == pytest.approx([1.25, 2.75])
    assert segments.crossings(TIME, wave, 5.0, 0.0, 5.0) == []


def test_average_on_uneven_points():
    assert segments.average(TIME, TIME.copy(), 0.0, 5.0) == pytest.approx(2.5)
    assert segments.average(TIME, 2 * TIME, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(BenchError, match="outside"):
        segments.average(TIME, TIME, 1.0, 6.0)


def test_maximum_picks_the_larger_in_either_order():
    assert segments.maximum(TIME, np.array([0, 3, 1, 2, 9.0]), 0.5, 4.5) == 3
    assert segments.maximum(TIME, np.array([0, 1, 3, 2, 9.0]), 0.5, 4.5) == 3
    with pytest.raises(BenchError, match="no point"):
        segments.maximum(TIME, TIME, 2.0, 3.0)


def test_value_outside_the_run_fails():
    assert segments.value_at(TIME, TIME, 2.0) == pytest.approx(2.0)
    with pytest.raises(BenchError, match="outside"):
        segments.value_at(TIME, TIME, 5.5)


# ----------------------------------------------------------------------------
# Restart after a stop
# ----------------------------------------------------------------------------

RUN = segments.Transient(Path("."), "test", "", [], [], [], 1.2, [])


def fake_pieces(stops):
    """A run_piece stand-in that stops once at each time in stops (absolute s)."""
    calls = []

    def run_piece(run, label, start, stop, initial, refine, statistics):
        calls.append((start, stop, refine))
        stopped = [time for time in stops if start < time < stop]
        reached = min(stopped) if stopped else stop
        if stopped:
            stops.remove(reached)
        times = np.linspace(0.0, reached - start, 50)
        values = np.column_stack([times, np.full(50, 0.5)])
        return segments.Piece(start, stop, "", ["time", "v(a)"], values, not stopped, "stopped" if stopped else "")

    return run_piece, calls


def test_a_stop_is_run_on_finer_for_a_short_span(monkeypatch):
    run_piece, calls = fake_pieces([3e-6])
    monkeypatch.setattr(segments, "run_piece", run_piece)
    statistics = segments.Statistics()
    pieces = segments.run_segment(RUN, 0, 0.0, 8e-6, {}, statistics)
    assert [refine for _, _, refine in calls] == [1.0, 0.5, 1.0]
    assert calls[1][0] < 3e-6 - segments.BACK_OFF + 1e-12
    assert calls[1][1] == pytest.approx(calls[1][0] + segments.BACK_OFF + segments.REFINED_SPAN)
    assert calls[2] == (calls[1][1], 8e-6, 1.0)
    assert pieces[0].stop == calls[1][0] and pieces[-1].stop == 8e-6
    assert statistics.reruns == 1 and statistics.segments == 1


def test_a_stop_at_every_refinement_fails(monkeypatch):
    run_piece, _ = fake_pieces([3e-6, 3e-6 - 1e-9, 3e-6 - 2e-9])
    monkeypatch.setattr(segments, "run_piece", run_piece)
    with pytest.raises(BenchError, match="every step refinement"):
        segments.run_segment(RUN, 0, 0.0, 8e-6, {}, segments.Statistics())
