# ----------------------------------------------------------------------------
# test_benches.py -- measurement code of the offset, noise and macro benches
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellbench  # noqa: E402
import macro  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402
import segments  # noqa: E402
from cellbench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2


# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------

def comparator_trials(threshold, vdd=VDD):
    """Trial rows of an ideal cell that reads 1 when vd exceeds threshold."""
    def row(vd):
        one = vd > threshold
        return [vd, vdd if one else 0.0, vdd if one else 0.0, 0.0 if one else vdd, 1e-8, 5e-8]

    rows = [row(offset.LOW_END), row(offset.HIGH_END)]
    low, high = offset.LOW_END, offset.HIGH_END
    for _ in range(offset.BISECTIONS):
        middle = (low + high) / 2
        rows.append(row(middle))
        if middle > threshold:
            high = middle
        else:
            low = middle
    return rows


@pytest.mark.parametrize("threshold", [7.3e-3, -7.3e-3, 41.02e-3, -0.6e-3])
def test_search_reads_minus_threshold(threshold):
    search = offset.bisect(offset.read_trials(comparator_trials(threshold), VDD))
    assert search.offset == pytest.approx(-threshold, abs=offset.STEP)
    assert search.trials == offset.BISECTIONS + 2


def test_search_resolution_is_the_step():
    assert (offset.HIGH_END - offset.LOW_END) / 2 ** offset.BISECTIONS == pytest.approx(offset.STEP)
    assert offset.LOW_END < -0.1 and offset.HIGH_END > 0.1


def test_search_fails_when_cell_never_reads_one():
    rows = comparator_trials(0.2)
    with pytest.raises(BenchError, match="low end and 1 at the high end"):
        offset.bisect(offset.read_trials(rows, VDD))


def test_search_fails_when_cell_always_reads_one():
    rows = comparator_trials(-0.2)
    with pytest.raises(BenchError, match="low end and 1 at the high end"):
        offset.bisect(offset.read_trials(rows, VDD))


def test_search_fails_on_missing_or_moved_trials():
    rows = comparator_trials(3e-3)
    with pytest.raises(BenchError, match="trials, expected"):
        offset.bisect(offset.read_trials(rows[:-1], VDD))
    rows[5][0] += 1e-4
    with pytest.raises(BenchError, match="off the bisection"):
        offset.bisect(offset.read_trials(rows, VDD))


def envelope_points(lines):
    words = " ".join(lines).replace("+", " ").split("pwl(")[1].rstrip(")").split()
    return [(float(words[k].rstrip("n")), float(words[k + 1])) for k in range(0, len(words), 2)]


def test_envelope_opens_each_window_once():
    points = envelope_points(cellbench.pwl_envelope("env", [(100, 110), (105, 120), (200, 210)]))
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert [value for time, value in points if 100 <= time <= 120] == [1, 1]
    assert [value for time, value in points if 200 <= time <= 210] == [1, 1]


def test_envelope_is_shifted_to_the_segment_start():
    points = envelope_points(cellbench.pwl_envelope("env", [(100, 110), (200, 210)], start_ns=105))
    assert points[0] == (0.0, 1) and (5.0, 1) in points and (95.0, 1) in points
    assert envelope_points(cellbench.pwl_envelope("env", [(100, 110)], start_ns=300)) == [(0.0, 0)]


def test_second_pacer_takes_its_own_names_and_steps():
    cells = [("xdut", "clkc")]
    default = cellbench.pacer([(10, 20)], cells, VDD)
    assert default == cellbench.pacer([(10, 20)], cells, VDD, edge_step_ns=cellbench.EDGE_STEP_NS,
                                      cell_windows=cellbench.CELL_WINDOWS, prefix="pace")
    second = cellbench.pacer([(10, 20)], [], VDD, edge_step_ns=2 * cellbench.EDGE_STEP_NS, cell_windows=(),
                             prefix="slow")
    assert "vslow_env slow_env 0 pwl(" in second and "pace_" not in second
    edge = next(line for line in second.splitlines() if line.startswith("bslow_edge"))
    omega = float(edge.split("sin(")[1].split("*")[0])
    assert omega == pytest.approx(cellbench.PACER_GAIN / (2 * cellbench.EDGE_STEP_NS * 1e-9))
    assert not any(line.startswith("bslow_integrate") for line in second.splitlines())


def test_worst_keeps_the_sign_in_either_order():
    assert offset.worst([0.05e-3, -0.08e-3]) == -0.08e-3
    assert offset.worst([-0.08e-3, 0.05e-3]) == -0.08e-3
    assert offset.worst([0.09e-3, -0.08e-3]) == 0.09e-3
    with pytest.raises(BenchError):
        offset.worst([])


def test_unresolved_trial_fails():
    rows = comparator_trials(3e-3)
    rows[4][2] = rows[4][3] = 0.45
    with pytest.raises(BenchError, match="unresolved"):
        offset.read_trials(rows, VDD)


def test_latch_disagreeing_with_stage_two_fails():
    rows = comparator_trials(3e-3)
    rows[4][1] = VDD - rows[4][1]
    with pytest.raises(BenchError, match="disagree"):
        offset.read_trials(rows, VDD)


def test_short_trial_row_fails():
    with pytest.raises(BenchError, match="with 5 values"):
        offset.read_trials([[0.0, 1.2, 1.2, 0.0, 1e-8]], VDD)


def test_tagged_rejects_garbled_lines():
    assert cellbench.tagged("trial 1 2\nother 3\ntrial 4 5e-3\n", "trial") == [[1.0, 2.0], [4.0, 5e-3]]
    with pytest.raises(BenchError, match="unreadable"):
        cellbench.tagged("trial 1 nan-ish\n", "trial")


def test_environment_must_be_complete(tmp_path):
    with pytest.raises(BenchError, match="missing from the environment"):
        cellbench.corner_from_environment({"SIGNOFF_CORNER": "typ"})
    environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD_LOGIC": "1.2",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(BenchError, match="is missing"):
        cellbench.corner_from_environment(environment)


# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------

def white(density, start=1.0, stop=1e12, points=4000):
    ratio = (stop / start) ** (1 / (points - 1))
    return [(start * ratio ** k, density) for k in range(points)]


@pytest.mark.parametrize("window", [20e-9, 60e-9])
def test_white_noise_through_window(window):
    density = 100e-9
    expected = density / math.sqrt(2 * window)
    assert noise.integrated_noise(white(density), window) == pytest.approx(expected, rel=0.02)


def test_longer_window_gives_less_noise():
    spectrum = white(100e-9)
    assert noise.integrated_noise(spectrum, 80e-9) < noise.integrated_noise(spectrum, 20e-9)


def test_noise_rejects_bad_inputs():
    with pytest.raises(BenchError):
        noise.integrated_noise([(1e3, 1e-7)], 20e-9)
    with pytest.raises(BenchError):
        noise.integrated_noise(white(1e-7), 0)
    with pytest.raises(BenchError, match="do not increase"):
        noise.integrated_noise([(1e3, 1e-7), (1e3, 1e-7)], 20e-9)


def test_spectrum_file_checks(tmp_path):
    good = CASES / "spectrum_good.txt"
    assert len(noise.read_spectrum(good)) == 4
    with pytest.raises(BenchError, match="unreadable"):
        noise.read_spectrum(CASES / "spectrum_garbled.txt")
    with pytest.raises(BenchError, match="bad noise density"):
        noise.read_spectrum(CASES / "spectrum_nan.txt")
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_probe_cell_exposes_inner_nodes():
    text = (CASES / "probe_cell.spice").read_text()
    probe = noise.probe_cell(text, "tiny", ("n1", "n2"))
    assert probe.startswith(".subckt tiny_probe a b vdd vss n1 n2")
    with pytest.raises(BenchError, match="node n9"):
        noise.probe_cell(text, "tiny", ("n1", "n9"))
    with pytest.raises(BenchError, match="no subcircuit"):
        noise.probe_cell(text, "absent")


# ----------------------------------------------------------------------------
# Macro classification and judging
# ----------------------------------------------------------------------------


def test_idle_devices_leave_the_macro_netlist(tmp_path):
    netlist, note = cellbench.without_idle_devices(CASES / "idle_devices.spice", tmp_path)
    kept = netlist.read_text()
    assert "X0 " not in kept and "X2 " not in kept and "+ VDD" not in kept
    assert all(f"X{number} " in kept for number in (1, 3, 4))
    assert note.endswith("2 in sk_cell")


def test_idle_devices_need_a_readable_netlist(tmp_path):
    with pytest.raises(BenchError):
        cellbench.without_idle_devices(tmp_path / "missing.spice", tmp_path)


def test_end_dummies_leave_the_macro_column(tmp_path):
    column, note = macro.without_end_dummies(CASES / "end_dummies.spice", tmp_path)
    kept = column.read_text()
    assert "xdummy" not in kept and "+ VDDA_SW" not in kept
    assert kept.count(" sk_bitcell") == 2 and "cwire_q1 " in kept and ".ends sk_column" in kept
    assert note.endswith("xdummy0, xdummy1")


def test_end_dummy_with_a_used_output_stays_an_error(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "end_dummies.spice").read_text().replace("cwire_q1 Q1", "cwire_q1 QBD0"))
    with pytest.raises(BenchError, match="xdummy0 has its output QBD0"):
        macro.without_end_dummies(case, tmp_path)


def test_end_dummies_need_a_readable_column(tmp_path):
    with pytest.raises(BenchError):
        macro.without_end_dummies(tmp_path / "missing.spice", tmp_path)


def test_macro_column_is_the_column_less_its_dummies(tmp_path):
    column, note = macro.without_end_dummies(macro.COLUMN, tmp_path)
    full = macro.COLUMN.read_text().splitlines()
    kept = column.read_text().splitlines()
    assert [line for line in full if not line.startswith("xdummy")] == kept
    assert sum(line.startswith("xcell") for line in kept) == macro.CELLS
    assert note.endswith("xdummy0, xdummy1")


def class_trials(reads):
    return [(step, one, 5e-8) for step, one in zip(macro.CLASS_STEPS, reads)]


def test_classification_signs():
    assert macro.classify(class_trials([False, True, True, True])) == 1
    assert macro.classify(class_trials([False, False, False, True])) == -1
    assert macro.classify(class_trials([False, False, True, True])) == 0
    assert macro.classify(class_trials([False, True, False, True])) == 0


def test_classification_needs_both_ends():
    with pytest.raises(BenchError, match="-100 mV"):
        macro.classify(class_trials([False, False, False, False]))
    with pytest.raises(BenchError, match="-100 mV"):
        macro.classify(class_trials([True, True, True, True]))


def test_schedule_starts_at_a_judged_cell():
    signs = [0] * 5 + [1] + [-1] * 58
    schedule = macro.make_schedule(signs)
    assert schedule.order[0] == 5 and sorted(schedule.order) == list(range(64))
    assert schedule.rises[schedule.first_read] >= macro.PD_RELEASE + macro.WAKE_ALLOWANCE
    with pytest.raises(BenchError, match="no judged cell"):
        macro.make_schedule([0] * 64)


def test_address_sources_follow_the_order():
    signs = [0, 0, 0, 1] + [1] * 60
    schedule = macro.make_schedule(signs)
    sources = macro.address_sources(schedule, 1.2)
    assert [source.name for source in sources] == [f"vaddr{bit}" for bit in range(6)]
    for number, cell in enumerate(schedule.order):
        rise = schedule.rises[schedule.read_edge(number)] * 1e-6
        for bit, source in enumerate(sources):
            times, values = zip(*source.points)
            assert np.interp(rise, times, values) == pytest.approx(1.2 * ((cell >> bit) & 1))


def run_log(schedule, signs, wrong_cell=None, stray_cell=None, glitch_edge=None, settle_edge=3):
    """The measures of a macro run with a known answer."""
    lines = []
    vdd = VDD
    for number, cell in enumerate(schedule.order):
        one = signs[cell] >= 0
        if cell == wrong_cell:
            one = not one
        lines += [f"bit{number} = {vdd if one else 0.0}", f"hold{number} = {vdd if one else 0.0}",
                  f"up{number} = {vdd if one else 0.0}",
                  f"down{number} = {0.0 if one else vdd}", f"pulse{number} = {vdd}"]
    for cell in range(64):
        lines += [f"before{cell} = {0.5 if cell == stray_cell else 0.01}", f"after{cell} = 0.01"]
    for edge in range(1, len(schedule.rises)):
        settled = edge >= settle_edge and edge != glitch_edge
        lines += [f"vcm{edge} = {0.25 if settled else 0.1}", f"rail{edge} = {vdd if settled else 0.5}"]
        if edge <= schedule.first_read:
            lines += [f"wake{edge} = {(schedule.rises[edge] + 0.05) * 1e-6}",
                      f"wakeq{edge} = {vdd if signs[schedule.order[0]] > 0 else 0.0}"]
    lines += ["ivdda = -2.0e-06", "ivdd = -3.0e-07", f"pdrelease = {macro.PD_RELEASE * 1e-6 + 1e-9}"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


SIGNS = [1, -1, 0, 1] * 16


def test_judge_counts_a_clean_run():
    schedule = macro.make_schedule(SIGNS)
    result = macro.judge(run_log(schedule, SIGNS), schedule, SIGNS, VDD, VDD)
    assert (result.wrong, result.judged, result.reads, result.stray) == (0, 48, 64, 0)
    assert result.wake == pytest.approx((schedule.rises[3] + 0.05 - macro.PD_RELEASE) * 1e-6 - 1e-9)
    assert result.vdda_current == pytest.approx(2e-6) and result.vdd_current == pytest.approx(3e-7)


def test_judge_counts_wrong_bits_and_ignores_unjudged():
    schedule = macro.make_schedule(SIGNS)
    assert macro.judge(run_log(schedule, SIGNS, wrong_cell=1), schedule, SIGNS, VDD, VDD).wrong == 1
    assert macro.judge(run_log(schedule, SIGNS, wrong_cell=2), schedule, SIGNS, VDD, VDD).wrong == 0


def test_judge_counts_stray_pulses():
    schedule = macro.make_schedule(SIGNS)
    assert macro.judge(run_log(schedule, SIGNS, stray_cell=7), schedule, SIGNS, VDD, VDD).stray == 1


def test_wake_waits_for_the_last_unsettled_edge():
    schedule = macro.make_schedule(SIGNS)
    early = macro.judge(run_log(schedule, SIGNS, settle_edge=1), schedule, SIGNS, VDD, VDD).wake
    late = macro.judge(run_log(schedule, SIGNS, settle_edge=1, glitch_edge=2), schedule, SIGNS, VDD, VDD).wake
    assert late - early == pytest.approx(2e-6)
    with pytest.raises(BenchError, match="not settled"):
        macro.judge(run_log(schedule, SIGNS, settle_edge=1, glitch_edge=schedule.first_read), schedule, SIGNS,
                    VDD, VDD)


def test_judge_fails_on_missing_measure():
    schedule = macro.make_schedule(SIGNS)
    at = run_log(schedule, SIGNS)
    del at["bit10"]
    with pytest.raises(BenchError, match="bit10"):
        macro.judge(at, schedule, SIGNS, VDD, VDD)


def test_judge_fails_on_unresolved_read():
    schedule = macro.make_schedule(SIGNS)
    at = run_log(schedule, SIGNS)
    at["up5"], at["down5"] = 0.6, 0.5
    with pytest.raises(BenchError, match="not resolved"):
        macro.judge(at, schedule, SIGNS, VDD, VDD)


def test_judge_fails_when_bit_moves_before_capture():
    schedule = macro.make_schedule(SIGNS)
    at = run_log(schedule, SIGNS)
    at["hold7"] = VDD - at["hold7"]
    with pytest.raises(BenchError, match="read 7 .*after the falling edge"):
        macro.judge(at, schedule, SIGNS, VDD, VDD)


# ----------------------------------------------------------------------------
# BIT window
# ----------------------------------------------------------------------------

RAMP = 1e-9


def ramp_points(points, moment, value):
    """Move a PWL to value with its half-way crossing at moment (s)."""
    before = points[-1][1]
    points += [(moment - RAMP / 2, before), (moment + RAMP / 2, value)]


def pin_waves(schedule, address_delays, clock_delays, stored=None):
    """Pins of a macro run with a known BIT window.

    CLK crosses half VDD 1 ns after each source corner and ADDR 1.1 ns after
    its own. Read n's address change moves BIT address_delays[n] after ADDR
    crosses and its decision clock_delays[n] after CLK rises (None: BIT stays).
    """
    ns = 1e-9
    clock, bit, addresses = [(0.0, 0.0)], [(0.0, 0.0)], [[(0.0, 0.0)] for _ in range(6)]
    for rise in schedule.rises:
        ramp_points(clock, rise * 1e-6 + ns, VDD)
        ramp_points(clock, (rise + macro.PERIOD / 2) * 1e-6 + ns, 0.0)
    for bit_index in range(6):
        addresses[bit_index][0] = (0.0, VDD * ((schedule.order[0] >> bit_index) & 1))
    value = 0.0
    for number in range(macro.CELLS):
        edge = schedule.read_edge(number)
        if number:
            change = (schedule.fall(edge - 1) + macro.ADDRESS_DELAY) * 1e-6 + ns
            for bit_index in range(6):
                new = VDD * ((schedule.order[number] >> bit_index) & 1)
                if new != addresses[bit_index][-1][1]:
                    ramp_points(addresses[bit_index], change, new)
            if address_delays[number] is not None:
                value = VDD - value
                ramp_points(bit, change + address_delays[number], value)
        if clock_delays[number] is not None:
            value = VDD - value
            ramp_points(bit, schedule.rises[edge] * 1e-6 + ns + clock_delays[number], value)
    end = (schedule.stop + 0.1) * 1e-6
    signals = {"v(clk)": clock, "v(bit)": bit, **{f"v(addr{k})": points for k, points in enumerate(addresses)}}
    time = np.unique(np.concatenate([[0.0, end], *[[t for t, _ in points] for points in signals.values()]]))
    vectors = {name: np.interp(time, *zip(*(points + [(end, points[-1][1])]))) for name, points in signals.items()}
    return segments.Waveforms(time, vectors)


def window_case(long_first):
    """Delays of a run in which one read is slow and one fast, in either order."""
    address = [None] + [1.5e-9 if number % 3 else None for number in range(1, macro.CELLS)]
    clock = [60e-9 if number % 2 else None for number in range(macro.CELLS)]
    slow, fast = (4, 40) if long_first else (40, 4)
    address[slow], address[fast] = 2.75e-9, 0.6e-9
    clock[slow + 1], clock[fast + 1] = 262e-9, 21e-9
    return address, clock


@pytest.mark.parametrize("long_first", [True, False])
def test_bit_window_known_answer(long_first):
    schedule = macro.make_schedule(SIGNS)
    address, clock = window_case(long_first)
    window = macro.bit_window(pin_waves(schedule, address, clock), schedule, VDD)
    assert min(window.address) == pytest.approx(0.6e-9, abs=1e-13)
    assert max(window.address) == pytest.approx(2.75e-9, abs=1e-13)
    assert len(window.address) == sum(delay is not None for delay in address)
    assert min(window.clock) == pytest.approx(21e-9, abs=1e-13)
    assert max(window.clock) == pytest.approx(262e-9, abs=1e-13)
    assert len(window.clock) == sum(delay is not None for delay in clock)


def test_bit_held_after_the_capture_edge():
    schedule = macro.make_schedule(SIGNS)
    address, clock = window_case(True)
    address[9] = 0.05e-9 - 0.1e-9
    held = macro.held_bits(pin_waves(schedule, address, clock), schedule, VDD)
    waves = pin_waves(schedule, address, clock)
    before = [segments.value_at(waves.time, waves["v(bit)"],
                                (schedule.fall(schedule.read_edge(number)) - macro.SAMPLE_BEFORE_FALL) * 1e-6)
              for number in range(macro.CELLS)]
    changed = [number for number in range(macro.CELLS) if (held[number] > VDD / 2) != (before[number] > VDD / 2)]
    assert changed == [8]


def test_bit_window_without_moves_fails():
    schedule = macro.make_schedule(SIGNS)
    address, clock = window_case(True)
    with pytest.raises(BenchError, match="ADDR to BIT"):
        macro.bit_window(pin_waves(schedule, [None] * macro.CELLS, clock), schedule, VDD)
    with pytest.raises(BenchError, match="CLK to BIT"):
        macro.bit_window(pin_waves(schedule, address, [None] * macro.CELLS), schedule, VDD)


def test_bit_window_with_missing_or_dead_pins_fails():
    schedule = macro.make_schedule(SIGNS)
    waves = pin_waves(schedule, *window_case(True))
    del waves.vectors["v(addr3)"]
    with pytest.raises(BenchError, match="addr3"):
        macro.bit_window(waves, schedule, VDD)
    waves = pin_waves(schedule, *window_case(True))
    waves.vectors["v(clk)"] = np.zeros_like(waves.time)
    with pytest.raises(BenchError, match="no rising pin crossing"):
        macro.bit_window(waves, schedule, VDD)
    with pytest.raises(BenchError, match="no falling pin crossing"):
        macro.held_bits(waves, schedule, VDD)


# ----------------------------------------------------------------------------
# ngspice log errors
# ----------------------------------------------------------------------------

def test_stop_is_reported_before_failed_measures():
    text = ("trial 1 2 3\n meas tran qv find v(q) at=420n failed!\n"
            "doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\n")
    assert cellbench.first_error(text).startswith("doAnalyses: TRAN:  Timestep too small")


def test_first_error_kept_without_a_stop():
    text = "Error: first\n meas tran qv find v(q) at=420n failed!\n"
    assert cellbench.first_error(text) == "Error: first"


def test_allowed_measure_is_not_an_error():
    assert cellbench.first_error(" meas tran tdec when s34=0.6 rise=1 failed!\n", "tdec") is None
