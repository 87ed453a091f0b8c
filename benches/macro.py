#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py -- whole-macro wake-up and 64 reads against cell signs
# ----------------------------------------------------------------------------
"""Classify the 64 cells of the macro draw, then run the macro on transistors.

Each cell is classified alone, as the macro loads and clocks it, by trials
at -100, -3, +3 and +100 mV. A cell that reads 1 at both +-3 mV lies beyond
+3 mV, 0 at both beyond -3 mV; any other cell is not judged. The macro
transient then releases PD, runs the clock through the wake-up and makes
64 reads, one per cycle, starting at a judged cell.
"""

import resource
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from cellbench import (ROOT, BenchError, CLOCK_DELAY_NS, corner_from_environment, edge_windows, logical_lines,
                       run_paced, tagged, trial_circuit, without_idle_devices)
from offset import DIVIDER, SCHEMATIC, read_trials, trial_lines
from segments import (Pace, Source, Statistics, Transient, average, crossing, crossings, maximum, rusage_count,
                      run_transient, value_at)

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

CELLS = 64
CLASS_STEPS = (-100e-3, -3e-3, 3e-3, 100e-3)
# Classification trials are sampled at the late_cell row's bound, 450 ns
# after the clock edge, so that a slow draw decides before its sample. They
# only place a cell beyond +-3 mV, so their paced steps are three times those
# of the offset searches. That moved the searched offset of macro cell 55 at
# fast from 3.050 to 2.900 mV and those of four other cells by at most
# 0.09 mV. A group of cells shares one ngspice session, so that a stop runs
# only its group again.
SAMPLE_NS = CLOCK_DELAY_NS + 450
CLASS_REFINE = 3.0
CLASS_GROUP = 16

# Macro schedule (us)
PERIOD = 1.0
FIRST_RISE = 0.25
PD_RELEASE = 1.0
WAKE_ALLOWANCE = 2.0
EDGE = 0.002
ADDRESS_DELAY = 0.0001
SAMPLE_BEFORE_FALL = 0.005
SUPPLY_TOLERANCE = 0.01
VCM_TOLERANCE = 1e-3
STRAY_FRACTION = 0.3
# The controller captures BIT on the falling edge at which it moves ADDR, so
# BIT must still hold the read 0.1 ns after CLK falls through half VDD.
HOLD_AFTER_FALL = 0.0001

# Transient
# The header, the shifters and every SR latch power up within the first tens
# of ns after PD is released, so that stretch is paced like a clock edge.
POWER_UP = 0.06
SEGMENT_CYCLES = 8
QUIET_BEFORE_RISE = 0.1
QUIET_STEP_NS = 100
# Operating point at t = 0, with PD high: where Newton, gmin and source
# stepping fail (slow, with 64 drawn cells: VDDA_SW and the cells hang on
# leakage alone), ngspice finds it by a transient of its own, here a power-on
# with the supplies ramped over 1 us and held 1 us more at 5 ns steps. Its
# default, 100 ns steps over 10 us, stops on too small a step (doc/failures.md,
# entry 16), and 1 ns steps cost twice the CPU for the same wake-up.
# Time-varying sources keep their t = 0 values meanwhile.
FIRST_POINT = ["optran 1 1 1 5n 2u 1u"]

# Macro pacer
# The macro reads only the signs of cells beyond 3 mV, so its steps may move
# an offset by about 0.5 mV where the offset searches allow 0.1 mV. The edge
# step is twice theirs; 0.2 ns on rising edges and 0.3 ns on falling edges
# each stopped the transient at an edge. The cell windows open as in the
# searches, because each must open while the step is still short enough to
# see it. Stage 2 of the drawn cell creeps to the rail for 10 to 20 ns after
# the SR latch has flipped, so the windows close at a swing of 75 % and the
# latch window 0.3 V below the rail. Searches of four macro cells with this
# pacer moved their offsets by at most 0.075 mV at typ, slow and fast.
EDGE_STEP_NS = 0.15
DECIDED_FRACTION = 0.75
MACRO_WINDOWS = (
    ("integrate", "clock", None, None, 1.5),
    ("approach", "low", 0.1, 0.85, 1.2),
    ("decide", "low", 0.1, 0.7, 0.45),
    ("latch", "high", 0.3, -0.3, 0.2),
)

# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------
# The column's end dummies hold CLK on VSS and leave Q and QB open. They are
# there for the layout, where they give cells 0 and 63 the neighbours of every
# other cell. In the macro they add 58 PSP devices to the 3374 and 206
# equations to the 11976, and draw the leakage of two idle cells (0.14 nA
# each at typ, 7.5 nA at fast, extracted cell). A 1.6 us piece at typ through
# PD release took 2647 Newton iterations and 729 time points with them and
# 2671 and 742 without, the counts of the column without dummies. The bench
# simulates a copy of the column without them, and fails if a dummy's Q or QB
# reaches anything else.
COLUMN = ROOT / "spice" / "sk_column.spice"


def end_dummy(words):
    """True for a bit-cell instance whose clock is on VSS."""
    return (len(words) == 9 and words[0][0].lower() == "x" and words[-1].lower() == "sk_bitcell"
            and words[1].lower() == "vss")


def without_end_dummies(column, folder):
    """A copy of the column netlist without its end dummies, and a note that names them."""
    try:
        text = Path(column).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {column}: {error}") from None
    joined = logical_lines(text)
    dummies = [(first, last, words) for first, last, words in joined if end_dummy(words)]
    others = [words for _, _, words in joined if not end_dummy(words) and words and words[0][0] not in "*"]
    for _, _, words in dummies:
        for output in (words[4], words[5]):
            users = sum(output.lower() in (word.lower() for word in other) for other in others)
            if users:
                raise BenchError(f"{Path(column).name}: {words[0]} has its output {output} on {users} "
                                 "other lines, so it cannot be left out")
    skip = {index for first, last, _ in dummies for index in range(first, last + 1)}
    target = Path(folder) / "sk_column.spice"
    target.write_text("".join(f"{line}\n" for index, line in enumerate(text.splitlines()) if index not in skip))
    names = ", ".join(words[0] for _, _, words in dummies) or "none"
    return target, f"simulated the column without its end dummies (bit cells with CLK on VSS): {names}"


# ----------------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------------

def classify(trials):
    """+1, -1 or 0 from trials at CLASS_STEPS, as (vd, reads_one, decision)."""
    steps = [vd for vd, _, _ in trials]
    if len(trials) != len(CLASS_STEPS) or any(abs(a - b) > 1e-7 for a, b in zip(steps, CLASS_STEPS)):
        raise BenchError(f"classification trials at {steps}, expected {CLASS_STEPS}")
    reads = [one for _, one, _ in trials]
    if reads[0] or not reads[3]:
        raise BenchError("a cell does not read 0 at -100 mV and 1 at +100 mV")
    if reads[1] and reads[2]:
        return 1
    if not reads[1] and not reads[2]:
        return -1
    return 0


def classification(corner, cell_draw, divider_draw, notes, statistics=None):
    """Signs of the 64 cells, from one ngspice session for each group of cells."""
    signs = []
    for first in range(0, CELLS, CLASS_GROUP):
        cells = range(first, min(first + CLASS_GROUP, CELLS))
        lines = [".control", "set numdgt=12"]
        lines += divider_draw.alters("macro", 0, "xdiv", corner.netlist)
        for cell in cells:
            lines += cell_draw.alters("macro", cell, "xdut", corner.netlist)
            for step in CLASS_STEPS:
                lines += [f"let vm = {step}", trial_lines(corner, "vm", SAMPLE_NS, SAMPLE_NS), "destroy all"]
        readback = cell_draw.readback("macro", cells[-1], "xdut", corner.netlist)
        lines += [*readback[0], "rusage all", ".endc", ".end", ""]
        control = "\n".join(lines)

        def deck(refine):
            return trial_circuit(corner, "macro cell classification", refine=CLASS_REFINE * refine) + control

        before, started = len(notes), child_cpu()
        text = run_paced(deck, corner.folder, f"classify{first // CLASS_GROUP}", notes)
        draw.check_readback(text, readback[1], readback[2])
        trials = read_trials(tagged(text, "trial"), corner.vdd)
        count = len(CLASS_STEPS)
        if len(trials) != len(cells) * count:
            raise BenchError(f"{len(trials)} classification trials for cells {cells[0]} to {cells[-1]}, "
                             f"expected {len(cells) * count}")
        signs += [classify(trials[index * count:(index + 1) * count]) for index in range(len(cells))]
        if statistics is not None:
            iterations, points = rusage_count(text, "Transient iterations"), rusage_count(text, "Accepted timepoints")
            statistics.trials += len(trials)
            statistics.iterations += iterations
            statistics.points += points
            statistics.reruns += len(notes) - before
            statistics.runs.append((f"classify{first // CLASS_GROUP}", iterations, points, child_cpu() - started))
    return signs


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

@dataclass
class Schedule:
    order: list
    first_read: int
    rises: list = field(default_factory=list)

    @property
    def stop(self):
        return self.rises[-1] + PERIOD * 0.6

    def fall(self, edge):
        return self.rises[edge] + PERIOD / 2

    def read_edge(self, number):
        return self.first_read + number


def make_schedule(signs):
    judged = [cell for cell, sign in enumerate(signs) if sign]
    if not judged:
        raise BenchError("no judged cell to start the reads at")
    order = [(judged[0] + number) % CELLS for number in range(CELLS)]
    first = 1
    while FIRST_RISE + first * PERIOD < PD_RELEASE + WAKE_ALLOWANCE:
        first += 1
    rises = [FIRST_RISE + edge * PERIOD for edge in range(first + CELLS)]
    return Schedule(order, first, rises)


def address_sources(schedule, level):
    """One PWL per address bit; ADDR moves at the falling edge before each read.

    The move starts 0.1 ns after the clock's corner, as a flip-flop's would.
    """
    sources = []
    for bit in range(6):
        value = (schedule.order[0] >> bit) & 1
        points = [(0.0, value * level)]
        for number in range(1, CELLS):
            change = schedule.fall(schedule.read_edge(number) - 1) + ADDRESS_DELAY
            new = (schedule.order[number] >> bit) & 1
            if new != value:
                points += [(change * 1e-6, value * level), ((change + EDGE) * 1e-6, new * level)]
                value = new
        sources.append(Source(f"vaddr{bit}", f"addrin{bit}", points))
    return sources


def clock_source(schedule, level):
    points = [(0.0, 0.0)]
    for rise in schedule.rises:
        fall = rise + PERIOD / 2
        points += [(rise * 1e-6, 0.0), ((rise + EDGE) * 1e-6, level),
                   (fall * 1e-6, level), ((fall + EDGE) * 1e-6, 0.0)]
    return Source("vclk", "clkin", points)


def macro_paces(schedule):
    """The pacer: edge windows at the power-up after PD release and at every
    clock and address corner, cell windows on the cells that evaluate."""
    corners = []
    for rise in schedule.rises:
        fall = rise + PERIOD / 2
        corners += [rise, rise + EDGE, fall, fall + EDGE + ADDRESS_DELAY]
    windows = edge_windows([corner * 1000 for corner in corners])
    windows.append((PD_RELEASE * 1000 - 0.2, (PD_RELEASE + POWER_UP) * 1000))
    return [Pace(windows, EDGE_STEP_NS, MACRO_WINDOWS, "pace", DECIDED_FRACTION)]


# ----------------------------------------------------------------------------
# Macro transient
# ----------------------------------------------------------------------------

def cell_path(cell):
    return f"xdut.xcol.xcell{cell}"


def macro_transient(corner, schedule, alters, readback, column):
    level = corner.vdd_logic
    ports = " ".join(f"addr{bit}" for bit in range(6))
    buffers = [f"xbaddr{bit} addr{bit} addrin{bit} vbench 0 sg13g2_buf_1" for bit in range(6)]
    body = "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {column}",
        f".include {ROOT}/spice/sk_gating.spice",
        f".include {ROOT}/spice/sanctum_key.spice",
        "",
        "* supplies",
        f"vdda   analog 0 {corner.vdd}",
        f"vdd    logic  0 {level}",
        f"vbench vbench 0 {level}",
        "",
        "* controller outputs through the bench's own buffers",
        "xbclk  clk clkin vbench 0 sg13g2_buf_1",
        "xbpd   pd  pdin  vbench 0 sg13g2_buf_1",
        *buffers,
        "",
        f"xdut analog logic 0 clk pd {ports} bit sanctum_key",
        "xbit  bitout bit vbench 0 sg13g2_buf_1",
    ])
    sources = [clock_source(schedule, level),
               Source("vpd", "pdin", [(0.0, level), (PD_RELEASE * 1e-6, level), ((PD_RELEASE + EDGE) * 1e-6, 0.0)]),
               *address_sources(schedule, level)]
    keep = ["time", "v(bit)", "v(clk)", "v(pd)", "v(xdut.vcm)", "v(xdut.vdda_sw)", "i(vdda)", "i(vdd)"]
    keep += [f"v(addr{bit})" for bit in range(6)]
    keep += [f"v(xdut.clkc{cell})" for cell in range(CELLS)]
    keep += [f"v({cell_path(cell)}.{node})" for cell in range(CELLS) for node in ("n3", "n4")]
    return Transient(corner.folder, "macro", body, sources, macro_paces(schedule),
                     evaluations(schedule), corner.vdd, alters, readback, keep[1:], QUIET_STEP_NS,
                     FIRST_POINT)


def evaluations(schedule):
    """(cell path, clock node, begin_s, end_s) of every evaluation the schedule asks for.

    The first cell is addressed from PD release on, so it evaluates at every
    edge of the wake-up as well.
    """
    margin = 0.1
    first = schedule.order[0]
    cells = [(cell_path(first), f"xdut.clkc{first}", PD_RELEASE * 1e-6,
              (schedule.fall(schedule.first_read) + margin) * 1e-6)]
    for number in range(1, CELLS):
        edge, cell = schedule.read_edge(number), schedule.order[number]
        cells.append((cell_path(cell), f"xdut.clkc{cell}", (schedule.rises[edge] - margin) * 1e-6,
                      (schedule.fall(edge) + margin) * 1e-6))
    return cells


def segment_boundaries(schedule):
    """Quiet instants, 100 ns before a rising edge, every SEGMENT_CYCLES cycles."""
    return [(schedule.rises[edge] - QUIET_BEFORE_RISE) * 1e-6
            for edge in range(SEGMENT_CYCLES, len(schedule.rises), SEGMENT_CYCLES)]


def measures(waves, schedule, vdd, vdd_logic):
    """The figures that judge() reads, named as the reads, cells and edges they belong to."""
    time = waves.time
    at = {}
    first = cell_path(schedule.order[0])
    for number in range(CELLS):
        edge = schedule.read_edge(number)
        cell = schedule.order[number]
        sample = (schedule.fall(edge) - SAMPLE_BEFORE_FALL) * 1e-6
        at[f"bit{number}"] = value_at(time, waves["v(bit)"], sample)
        at[f"up{number}"] = value_at(time, waves[f"v({cell_path(cell)}.n3)"], sample)
        at[f"down{number}"] = value_at(time, waves[f"v({cell_path(cell)}.n4)"], sample)
        at[f"pulse{number}"] = maximum(time, waves[f"v(xdut.clkc{cell})"], schedule.fall(edge - 1) * 1e-6,
                                       (schedule.fall(edge) + 0.1) * 1e-6)
    for number, held in enumerate(held_bits(waves, schedule, vdd_logic)):
        at[f"hold{number}"] = held
    for cell in range(CELLS):
        number = schedule.order.index(cell)
        edge = schedule.read_edge(number)
        begin = PD_RELEASE if number == 0 else schedule.fall(edge - 1)
        end = schedule.fall(edge) + 0.1
        clock = waves[f"v(xdut.clkc{cell})"]
        if begin - PD_RELEASE > 0.01:
            at[f"before{cell}"] = maximum(time, clock, PD_RELEASE * 1e-6, begin * 1e-6)
        if schedule.stop - end > 0.01:
            at[f"after{cell}"] = maximum(time, clock, end * 1e-6, schedule.stop * 1e-6)
    decision = waves[f"v({first}.n3)"] + waves[f"v({first}.n4)"]
    for edge in range(1, len(schedule.rises)):
        before = (schedule.rises[edge] - SAMPLE_BEFORE_FALL) * 1e-6
        at[f"vcm{edge}"] = value_at(time, waves["v(xdut.vcm)"], before)
        at[f"rail{edge}"] = value_at(time, waves["v(xdut.vdda_sw)"], before)
        if edge <= schedule.first_read:
            at[f"wake{edge}"] = crossing(time, decision, vdd / 2, schedule.rises[edge] * 1e-6)
            at[f"wakeq{edge}"] = value_at(time, waves[f"v({first}.n3)"],
                                          (schedule.fall(edge) - SAMPLE_BEFORE_FALL) * 1e-6)
    window = (schedule.fall(schedule.first_read - 1) * 1e-6, schedule.fall(schedule.read_edge(CELLS - 1)) * 1e-6)
    at["ivdda"] = average(time, waves["i(vdda)"], *window)
    at["ivdd"] = average(time, waves["i(vdd)"], *window)
    at["pdrelease"] = crossing(time, waves["v(pd)"], vdd_logic / 2, 0.0, rising=False)
    return at


# ----------------------------------------------------------------------------
# BIT window
# ----------------------------------------------------------------------------
# Every time is a crossing of half the logic supply at the bench's nets clk,
# addr0 to addr5 and bit, which are the macro's own pins.

@dataclass
class BitWindow:
    address: list     # first ADDR crossing of a change to the first BIT crossing after it (s)
    clock: list       # CLK rising crossing to the last BIT crossing before the read's sample (s)


def pin_edge(time, wave, level, corner, rising):
    """Crossing of a pin after its source corner (us), in s; fails if there is none within 0.1 us."""
    moment = crossing(time, wave, level, corner * 1e-6, rising)
    if moment is None or moment > (corner + 0.1) * 1e-6:
        raise BenchError(f"no {'rising' if rising else 'falling'} pin crossing within 0.1 us of {corner:.4f} us")
    return moment


def held_bits(waves, schedule, vdd_logic):
    """BIT of every read just after the falling edge that captures it (V)."""
    time, clock = waves.time, waves["v(clk)"]
    held = []
    for number in range(CELLS):
        fall = pin_edge(time, clock, vdd_logic / 2, schedule.fall(schedule.read_edge(number)), rising=False)
        held.append(value_at(time, waves["v(bit)"], fall + HOLD_AFTER_FALL * 1e-6))
    return held


def bit_window(waves, schedule, vdd_logic):
    """ADDR-to-BIT and CLK-to-BIT delays of every read.

    An address change is timed from the first of its moving ADDR pins to
    cross half VDD to BIT's first crossing after it, up to the next rising
    crossing of CLK; a change that leaves BIT where it was (the new cell holds
    the bit the old one read) is not timed. A read is timed from CLK's rising
    crossing to BIT's last crossing before the read's sample, 5 ns before CLK
    falls; a read whose BIT was already right before the edge is not timed.
    """
    time, level = waves.time, vdd_logic / 2
    clock, bit = waves["v(clk)"], waves["v(bit)"]
    addresses = [waves[f"v(addr{index})"] for index in range(6)]
    window = BitWindow([], [])
    for number in range(CELLS):
        edge = schedule.read_edge(number)
        rise = pin_edge(time, clock, level, schedule.rises[edge], rising=True)
        sample = (schedule.fall(edge) - SAMPLE_BEFORE_FALL) * 1e-6
        moved = crossings(time, bit, level, rise, sample)
        if moved:
            window.clock.append(moved[-1] - rise)
        if number == 0:
            continue

        # Address change at the fall before this read
        corner = schedule.fall(edge - 1) + ADDRESS_DELAY
        old, new = schedule.order[number - 1], schedule.order[number]
        starts = [pin_edge(time, addresses[index], level, corner, rising=bool((new >> index) & 1))
                  for index in range(6) if ((old ^ new) >> index) & 1]
        if not starts:
            raise BenchError(f"read {number} repeats the address of the read before it")
        changed = crossings(time, bit, level, min(starts), rise)
        if changed:
            window.address.append(changed[0] - min(starts))
    if not window.address:
        raise BenchError("no address change moved BIT, so ADDR to BIT was not timed")
    if not window.clock:
        raise BenchError("no read moved BIT after CLK rose, so CLK to BIT was not timed")
    return window


# ----------------------------------------------------------------------------
# Judging the run
# ----------------------------------------------------------------------------

def required(at, name):
    value = at.get(name)
    if value is None:
        raise BenchError(f"measure {name} found nothing")
    return value


@dataclass
class Result:
    wrong: int
    judged: int
    reads: int
    stray: int
    wake: float
    vdda_current: float
    vdd_current: float


def settled_edge(edges, vcm, rail, final_vcm, vdd, first_read):
    """First edge from which VCM (vcm(edge)) stays within its tolerance of
    final_vcm and VDDA_SW (rail(edge)) within its own of vdd."""
    settled = None
    for edge in edges:
        good = abs(vcm(edge) - final_vcm) < VCM_TOLERANCE and abs(rail(edge) - vdd) < SUPPLY_TOLERANCE * vdd
        if good and settled is None:
            settled = edge
        elif not good:
            settled = None
    if settled is None or settled > first_read:
        raise BenchError("VDDA_SW and VCM had not settled by the first scheduled read")
    return settled


def judge(at, schedule, signs, vdd, vdd_logic, table=None):
    reads = wrong = judged = stray = 0
    for number in range(CELLS):
        cell = schedule.order[number]
        pulse = required(at, f"pulse{number}")
        up, down = required(at, f"up{number}"), required(at, f"down{number}")
        if pulse < 0.9 * vdd:
            continue
        if abs(up - down) < 0.8 * vdd:
            raise BenchError(f"read {number} (cell {cell}) has not resolved before CLK falls")
        bit = required(at, f"bit{number}") > vdd_logic / 2
        if bit != (up > down):
            raise BenchError(f"read {number} (cell {cell}): BIT differs from the cell's decision")
        if (required(at, f"hold{number}") > vdd_logic / 2) != bit:
            raise BenchError(f"read {number} (cell {cell}): BIT has changed {HOLD_AFTER_FALL * 1e3:g} ns "
                             "after the falling edge that captures it")
        reads += 1
        if signs[cell]:
            judged += 1
            wrong += bit != (signs[cell] > 0)
        if table is not None:
            sign = {1: "above +3 mV", -1: "below -3 mV", 0: "within 3 mV"}[signs[cell]]
            verdict = "not judged" if not signs[cell] else ("right" if bit == (signs[cell] > 0) else "WRONG")
            table.append(f"{number:4d} {cell:4d}  {sign:12s} {int(bit):3d}  {verdict}")
    for cell in range(CELLS):
        for name in (f"before{cell}", f"after{cell}"):
            peak = at.get(name)
            if peak is not None and peak > STRAY_FRACTION * vdd:
                stray += 1

    # Wake: first rising edge after VDDA_SW and VCM have settled for good
    edges = range(1, len(schedule.rises))
    final_vcm = sum(required(at, f"vcm{edge}") for edge in edges[-10:]) / 10
    settled = settled_edge(edges, lambda edge: required(at, f"vcm{edge}"),
                           lambda edge: required(at, f"rail{edge}"), final_vcm, vdd, schedule.first_read)
    decided = required(at, f"wake{settled}")
    if decided > schedule.fall(settled) * 1e-6:
        raise BenchError("the first read after wake-up did not decide before CLK fell")
    first = schedule.order[0]
    if signs[first]:
        wrong += (required(at, f"wakeq{settled}") > vdd / 2) != (signs[first] > 0)
    wake = decided - required(at, "pdrelease")
    return Result(wrong, judged, reads, stray, wake,
                  -required(at, "ivdda"), -required(at, "ivdd"))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = corner_from_environment()
    cell_draw = draw.CellDraw(SCHEMATIC, "sk_bitcell")
    divider_draw = draw.CellDraw(DIVIDER, "sk_divider")

    netlist, note = without_idle_devices(corner.netlist, corner.folder)
    corner = replace(corner, netlist=netlist)
    column, column_note = without_end_dummies(COLUMN, corner.folder)
    notes = [note, column_note]
    started = child_cpu()
    counted = Statistics()
    signs = classification(corner, cell_draw, divider_draw, notes, counted)
    classify_cpu = child_cpu() - started
    schedule = make_schedule(signs)

    alters = divider_draw.alters("macro", 0, "xdut.xdiv", corner.netlist)
    for cell in range(CELLS):
        alters += cell_draw.alters("macro", cell, cell_path(cell), corner.netlist)
    readback = cell_draw.readback("macro", 0, cell_path(0), corner.netlist)

    run = macro_transient(corner, schedule, alters, readback[0], column)
    waves, logs, statistics = run_transient(run, segment_boundaries(schedule), schedule.stop * 1e-6)
    (corner.folder / "runs.txt").write_text(
        "run            newton  points   cpu_s\n"
        + "".join(f"{label:14s} {iterations:6d} {points:7d} {cpu:7.1f}\n"
                  for label, iterations, points, cpu in counted.runs + statistics.runs))
    for text in logs:
        draw.check_readback(text, readback[1], readback[2])
    if "Transient op started" in logs[0]:
        notes.append("the operating point at t = 0 came from ngspice's power-on transient (optran), "
                     "after Newton, gmin and source stepping failed")
    for note in notes + statistics.notes:
        print(f"note: {note}")
    table = []
    result = judge(measures(waves, schedule, corner.vdd, corner.vdd_logic), schedule, signs,
                   corner.vdd, corner.vdd_logic, table)
    window = bit_window(waves, schedule, corner.vdd_logic)
    (corner.folder / "reads.txt").write_text(
        "read cell  offset       bit  verdict\n" + "\n".join(table) + "\n")
    if result.reads != CELLS:
        raise BenchError(f"{result.reads} reads were made, expected {CELLS}")

    print(f"wrong_bits = {result.wrong}")
    print(f"judged_bits = {result.judged}")
    print(f"reads = {result.reads}")
    print(f"stray_clock_pulses = {result.stray}")
    print(f"wake_us = {result.wake * 1e6:.3f}")
    print(f"active_vdda_ua = {result.vdda_current * 1e6:.4f}")
    print(f"active_vdd_ua = {result.vdd_current * 1e6:.4f}")
    print(f"active_ua = {(result.vdda_current + result.vdd_current) * 1e6:.4f}")
    print(f"addr_to_bit_min_ns = {min(window.address) * 1e9:.3f}")
    print(f"addr_to_bit_max_ns = {max(window.address) * 1e9:.3f}")
    print(f"addr_to_bit_changes = {len(window.address)}")
    print(f"clk_to_bit_min_ns = {min(window.clock) * 1e9:.3f}")
    print(f"clk_to_bit_max_ns = {max(window.clock) * 1e9:.3f}")
    print(f"clk_to_bit_reads = {len(window.clock)}")
    print(f"cpu_s = {child_cpu() - started:.1f}")
    print(f"classify_cpu_s = {classify_cpu:.1f}")
    print(f"classify_trials = {counted.trials}")
    print(f"classify_newton_iterations = {counted.iterations}")
    print(f"classify_time_points = {counted.points}")
    print(f"classify_reruns = {counted.reruns}")
    print(f"transient_cpu_s = {statistics.cpu_s:.1f}")
    print(f"newton_iterations = {statistics.iterations}")
    print(f"time_points = {statistics.points}")
    print(f"segments = {statistics.segments}")
    print(f"segment_reruns = {statistics.reruns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        sys.exit(1)
