# ----------------------------------------------------------------------------
# test_search.py -- windowed offset searches, replay and first estimates
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "mismatch"))

import cellbench  # noqa: E402
import draw  # noqa: E402
import model  # noqa: E402
import offset  # noqa: E402
from cellbench import BenchError, Corner  # noqa: E402

VDD = 1.2
STEP = offset.STEP


# ----------------------------------------------------------------------------
# Searches of the ideal cell
# ----------------------------------------------------------------------------

def search(fake, threshold, guess, reach, slope=None, decides=True):
    cell, corner = fake
    cell["threshold"], cell["decides"] = threshold, decides
    return offset.run_search(corner, "probe", [], guess=guess, reach=reach, slope=slope,
                             counts=dict.fromkeys(offset.COUNTS, 0))


@pytest.mark.parametrize("threshold", [1.03e-3, -1.03e-3, 40.007e-3])
def test_search_near_its_guess(fake, threshold):
    found = search(fake, threshold, -threshold + 0.02e-3, offset.NEAR_REACH)
    assert found.offset == pytest.approx(-threshold, abs=STEP / 2)
    assert not found.widened and found.trials <= 7


def test_analog_read_narrows_the_window(fake):
    slope = offset.Slope()
    slope.samples = [(26.0 + time, 4e3) for time in range(0, 10, 2)]
    wide = search(fake, 1.03e-3, -1.06e-3, offset.WIDE_REACH)
    narrow = search(fake, 1.03e-3, -1.06e-3, offset.WIDE_REACH, slope)
    assert narrow.offset == wide.offset == pytest.approx(-1.03e-3, abs=STEP / 2)
    assert narrow.trials < wide.trials


def test_later_windows_find_a_threshold_beyond_the_first(fake):
    found = search(fake, 1.9e-3, -1.0e-3, 0.3e-3)
    assert found.offset == pytest.approx(-1.9e-3, abs=STEP / 2)
    assert not found.widened and found.trials > 2 + found.window.count


def test_full_range_beyond_every_window(fake):
    found = search(fake, -60.0e-3, 0.0, 0.1e-3)
    assert found.offset == pytest.approx(60.0e-3, abs=STEP / 2)
    assert found.widened
    assert offset.NOTES


def test_cell_that_never_reads_one_fails(fake):
    with pytest.raises(BenchError, match="low end and 1 at the high end"):
        search(fake, 0.2, 0.0, 0.1e-3)


def test_cell_that_never_decides_fails(fake):
    with pytest.raises(BenchError, match="unresolved"):
        search(fake, 0.0, 0.0, 0.1e-3, decides=False)


def test_model_search_on_its_own_grid(fake):
    cell, corner = fake
    cell["threshold"] = -3.11e-3
    found = model.search(corner, "probe", [], 3.0e-3, model.NARROW_HALF, slope=offset.Slope(model.SLOPE_NEAR))
    assert found == pytest.approx(3.11e-3, abs=model.STEP / 2)


def test_search_counts_its_work(fake):
    cell, corner = fake
    cell["threshold"] = 1.03e-3
    counts = dict.fromkeys(offset.COUNTS, 0)
    found = offset.run_search(corner, "probe", [], guess=-1.0e-3, reach=offset.NEAR_REACH, counts=counts)
    assert counts["searches"] == 1 and counts["trials"] == found.trials
    assert counts["newton_iterations"] > 0 and counts["time_points"] > 0


# ----------------------------------------------------------------------------
# Replay of a search
# ----------------------------------------------------------------------------

def row(vd, threshold):
    return (vd, vd > threshold, 5e-8)


def ideal(threshold, centre, count):
    """Trials and windows of the search's control flow on an ideal cell."""
    full = offset.FULL
    first = row(centre, threshold)
    trials, windows, near = [first], [], centre
    for tries in range(offset.MAX_WINDOWS + 1):
        far = near - 2 ** count * STEP if first[1] else near + 2 ** count * STEP
        if tries == offset.MAX_WINDOWS or not full.low <= far <= full.high:
            windows.append(full)
            low, high = full.low, full.high
            trials += [row(low, threshold), row(high, threshold)]
            count = full.count
            break
        windows.append(offset.Window(min(near, far), max(near, far), count))
        trials.append(row(far, threshold))
        if trials[-1][1] != first[1]:
            low, high = min(near, far), max(near, far)
            break
        near, count = far, count + 1
    for _ in range(count):
        middle = (low + high) / 2
        trials.append(row(middle, threshold))
        low, high = (low, middle) if trials[-1][1] else (middle, high)
    return trials, windows


def grid(vd):
    return offset.LOW_END + round((vd - offset.LOW_END) / STEP) * STEP


@pytest.mark.parametrize("threshold, centre, count", [
    (1.03e-3, grid(1.0e-3), 3), (1.03e-3, grid(1.1e-3), 3), (-7.3e-3, grid(-7.0e-3), 2), (5e-3, grid(0.0), 2)])
def test_replay_reads_the_threshold(threshold, centre, count):
    trials, windows = ideal(threshold, centre, count)
    found = offset.replay(trials, windows)
    assert found.offset == pytest.approx(-threshold, abs=STEP / 2)
    assert found.trials == len(trials)


def test_replay_of_a_widened_search():
    trials, windows = ideal(-60e-3, grid(0.0), 1)
    assert windows[-1] == offset.FULL
    found = offset.replay(trials, windows)
    assert found.widened and found.offset == pytest.approx(60e-3, abs=STEP / 2)


def test_replay_fails_when_a_far_end_is_moved():
    trials, windows = ideal(1.03e-3, grid(1.0e-3), 2)
    trials[1] = (trials[1][0] + STEP, *trials[1][1:])
    with pytest.raises(BenchError, match="ends of the window"):
        offset.replay(trials, windows)


def test_replay_fails_on_a_window_running_away_from_the_threshold():
    trials, windows = ideal(1.03e-3, grid(1.0e-3), 2)
    first = trials[0]
    trials[0] = (first[0], not first[1], first[2])
    with pytest.raises(BenchError, match="runs away"):
        offset.replay(trials, windows)


def test_replay_fails_on_a_window_after_the_threshold_was_held():
    trials, windows = ideal(1.03e-3, grid(1.0e-3), 3)
    extra = offset.Window(windows[0].high, windows[0].high + 16 * STEP, 4)
    with pytest.raises(BenchError, match="after the one that holds"):
        offset.replay(trials, [windows[0], extra])


def test_replay_fails_when_the_last_window_never_changes_its_read():
    trials, windows = ideal(5e-3, grid(0.0), 2)
    with pytest.raises(BenchError, match="low end and 1 at the high end"):
        offset.replay(trials[:2], windows[:1])


def test_replay_fails_on_a_missing_bisection_trial():
    trials, windows = ideal(1.03e-3, grid(1.0e-3), 3)
    with pytest.raises(BenchError, match="expected"):
        offset.replay(trials[:-1], windows)


def test_bisect_takes_the_ends_in_either_order():
    trials, _ = ideal(1.03e-3, grid(1.0e-3) - 4 * STEP, 3)
    window = offset.Window(grid(1.0e-3) - 4 * STEP, grid(1.0e-3) + 4 * STEP, 3)
    swapped = [trials[1], trials[0], *trials[2:]]
    assert offset.bisect(trials, window.low, window.high, 3).offset == \
        offset.bisect(swapped, window.low, window.high, 3).offset


# ----------------------------------------------------------------------------
# Window lines
# ----------------------------------------------------------------------------

def test_windows_on_the_grid_are_read():
    low = grid(1.0e-3)
    windows = offset.read_windows([[low, low + 8 * STEP, 3], [offset.LOW_END, offset.HIGH_END, 14]])
    assert windows[0] == offset.Window(pytest.approx(low), pytest.approx(low + 8 * STEP), 3)
    assert windows[1] == offset.FULL


@pytest.mark.parametrize("rows, message", [
    ([[grid(1e-3) + STEP / 3, grid(1e-3) + 8 * STEP + STEP / 3, 3]], "off the grid"),
    ([[grid(1e-3), grid(1e-3) + 7 * STEP, 3]], "off the grid"),
    ([[grid(1e-3), grid(1e-3) + 8 * STEP, 2.5]], "bisections"),
    ([[offset.HIGH_END - 4 * STEP, offset.HIGH_END + 4 * STEP, 3]], "outside the range"),
    ([[grid(1e-3), grid(1e-3) + 8 * STEP]], "2 values"),
    ([], "0 windows"),
])
def test_bad_windows_fail(rows, message):
    with pytest.raises(BenchError, match=message):
        offset.read_windows(rows)


# ----------------------------------------------------------------------------
# Control section
# ----------------------------------------------------------------------------

def corner(tmp_path):
    return Corner("typ", VDD, VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_control_starts_on_the_grid_and_stops_at_the_decision(tmp_path):
    control = offset.search_control(corner(tmp_path), ["alter x"], ["print y"], 1.0e-3, 0.1e-3)
    centre = float(control.split("let centre = ")[1].split()[0])
    assert (centre - offset.LOW_END) / STEP == pytest.approx(round((centre - offset.LOW_END) / STEP), abs=1e-6)
    assert f"stop when v(xdut.n3) > {offset.DECIDED_LEVEL * VDD:.6g}" in control
    assert control.index("alter x") < control.index("let centre") < control.index("print y") < \
        control.index("rusage all")


def test_second_read_stops_only_after_its_own_edge(tmp_path):
    sample = offset.SAMPLE_NS + 2 * cellbench.HALF_PERIOD_NS
    control = offset.search_control(corner(tmp_path), [], [], 0.0, 0.1e-3, sample_ns=sample)
    assert "stop when time > 1020n when v(xdut.n4)" in control
    assert "rise=2" in control and "rise=1" not in control


def test_usage_reads_the_last_report():
    text = "Total iterations = 10\nAccepted timepoints = 4\nRejected timepoints = 1\nTotal iterations = 25\n"
    assert offset.usage(text) == {"newton_iterations": 25, "time_points": 4, "rejected_points": 1}
    with pytest.raises(BenchError, match="Accepted timepoints"):
        offset.usage("Total iterations = 10\n")


# ----------------------------------------------------------------------------
# Slope of the analog read
# ----------------------------------------------------------------------------

def test_slope_follows_a_straight_line_of_its_samples():
    slope = offset.Slope()
    for time in (80e-9, 90e-9, 100e-9, 110e-9):
        value = 10.0 * (time * 1e9 - 40)
        slope.learn([[0.1e-3, value * 0.1e-3, time]], 0.0)
    at_zero, per_second, low, high = slope.bound()
    assert at_zero == pytest.approx(-400)
    assert per_second == pytest.approx(10e9)
    assert (low, high) == (pytest.approx(77e-9), pytest.approx(113e-9))


def test_slope_keeps_only_trials_near_the_threshold_on_their_own_side():
    slope = offset.Slope()
    slope.learn([[1e-3, 0.05, 9e-8], [0.01e-3, 0.005, 9e-8], [0.1e-3, 0.4, 9e-8], [0.1e-3, -0.01, 9e-8]], 0.0)
    assert slope.bound() is None
    slope.learn([[-0.1e-3, -0.05, 9e-8], [0.05e-3, 0.04, 9.1e-8]], 0.0)
    assert slope.bound() == (pytest.approx(500.0), 0.0, pytest.approx(87e-9), pytest.approx(94e-9))


def test_garbled_analog_line_fails():
    with pytest.raises(BenchError, match="2 values"):
        offset.Slope().learn([[0.1e-3, 0.05]], 0.0)


# ----------------------------------------------------------------------------
# First estimates of the draws
# ----------------------------------------------------------------------------

def test_predictor_learns_the_stage_two_sensitivities():
    cell_draw = draw.CellDraw(cellbench.SCHEMATIC, "sk_bitcell")
    keys = list(cell_draw.devices)
    (a, b), (c, d), (g, h) = offset.feature_keys(keys)
    law = (0.2e-3, -1.0, 0.07, -0.09, 0.0005e3, -0.0003e3)

    def truth(shifts):
        common = shifts[a] + shifts[b]
        stage2 = [shifts[c] - shifts[d], shifts[g] - shifts[h]]
        return (law[0] + law[1] * (shifts[a] - shifts[b]) + sum(s * v for s, v in zip(law[2:4], stage2))
                + sum(s * common * v for s, v in zip(law[4:], stage2)))

    predictor = offset.Predictor(keys, law[0], law[1])
    first_sigma = predictor.predict(cell_draw.shifts("probe00", 0))[1]
    for number in range(1, 16):
        shifts = cell_draw.shifts(f"probe{number:02d}", 0)
        predictor.learn(shifts, truth(shifts))
    shifts = cell_draw.shifts("probe99", 0)
    guess, sigma = predictor.predict(shifts)
    assert guess == pytest.approx(truth(shifts), abs=0.02e-3)
    assert sigma < first_sigma / 3


def test_features_need_each_device_once():
    key = draw.Key("sg13_lv_nmos", "inp", ("n1", "tail"))
    with pytest.raises(BenchError, match="gate inn on n2"):
        offset.feature_keys([key])


# ----------------------------------------------------------------------------
# Pacing of the searches
# ----------------------------------------------------------------------------

def test_only_offset_searches_at_slow_take_the_fine_cell_edge(tmp_path):
    slow = Corner("slow", 1.08, 1.08, 0.0, tmp_path / "h", tmp_path / "n", tmp_path)
    searched = cellbench.trial_circuit(slow, "probe", pacing=cellbench.search_pacing(slow, fine=True))
    assert "pace_fine" in searched and "noopiter" in searched
    other = cellbench.trial_circuit(slow, "probe", pacing=cellbench.search_pacing(slow))
    assert "pace_fine" not in other and "noopiter" in other
    macro = cellbench.trial_circuit(slow, "probe")
    assert "pace_fine" not in macro and "noopiter" not in macro
    typical = cellbench.trial_circuit(corner(tmp_path), "probe", pacing=cellbench.search_pacing(corner(tmp_path), True))
    assert "pace_fine" not in typical and "noopiter" in typical


def test_fine_cell_edge_follows_each_rising_clock(tmp_path):
    slow = Corner("slow", 1.08, 1.08, 0.0, tmp_path / "h", tmp_path / "n", tmp_path)
    text = cellbench.trial_circuit(slow, "probe", 0.25, pacing=cellbench.search_pacing(slow, fine=True))
    envelope = text.split("vpace_fine_env")[1].split("bpace_fine")[0]
    assert "21.8000n 1" in envelope and "1021.8000n 1" in envelope and "521.8000n" not in envelope
