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
from dataclasses import dataclass, field

from cellbench import (ROOT, BenchError, CLOCK_DELAY_NS, MAX_STEP_NS, SOLVER_OPTIONS, corner_from_environment,
                       evaluation_ticks, run_ngspice, settling_ticks, tagged, tick_source,
                       trial_circuit)
from offset import DIVIDER, SCHEMATIC, read_trials, trial_lines

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

CELLS = 64
CLASS_STEPS = (-100e-3, -3e-3, 3e-3, 100e-3)
SAMPLE_NS = CLOCK_DELAY_NS + 200

# Macro schedule (us)
PERIOD = 1.0
FIRST_RISE = 0.25
PD_RELEASE = 1.0
WAKE_ALLOWANCE = 5.0
EDGE = 0.002
ADDRESS_DELAY = 0.0001
SAMPLE_BEFORE_FALL = 0.005
SUPPLY_TOLERANCE = 0.01
VCM_TOLERANCE = 1e-3
STRAY_FRACTION = 0.3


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


def classification(corner, cell_draw, divider_draw):
    lines = [".control", "set numdgt=12"]
    lines += divider_draw.alters("macro", 0, "xdiv", corner.netlist)
    for cell in range(CELLS):
        lines += cell_draw.alters("macro", cell, "xdut", corner.netlist)
        for step in CLASS_STEPS:
            lines += [f"let vm = {step}", trial_lines(corner, "vm", SAMPLE_NS, SAMPLE_NS), "destroy all"]
    readback = cell_draw.readback("macro", CELLS - 1, "xdut", corner.netlist)
    lines += [*readback[0], ".endc", ".end", ""]
    text = run_ngspice(trial_circuit(corner, "macro cell classification") + "\n".join(lines),
                       corner.folder, "classify")
    draw.check_readback(text, readback[1], readback[2])
    trials = read_trials(tagged(text, "trial"), corner.vdd)
    count = len(CLASS_STEPS)
    if len(trials) != CELLS * count:
        raise BenchError(f"{len(trials)} classification trials, expected {CELLS * count}")
    return [classify(trials[cell * count:(cell + 1) * count]) for cell in range(CELLS)]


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


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6f}u {value}" for time, value in points) + ")"


def address_sources(schedule, level):
    """One PWL per address bit; ADDR moves at the falling edge before each read.

    The move starts 0.1 ns after the clock's corner, as a flip-flop's would:
    breakpoints that differ only by rounding stop ngspice.
    """
    sources = []
    for bit in range(6):
        value = (schedule.order[0] >> bit) & 1
        points = [(0, value * level)]
        for number in range(1, CELLS):
            change = schedule.fall(schedule.read_edge(number) - 1) + ADDRESS_DELAY
            new = (schedule.order[number] >> bit) & 1
            if new != value:
                points += [(change, value * level), (change + EDGE, new * level)]
                value = new
        sources.append(f"vaddr{bit} addrin{bit} 0 {pwl(points)}")
    return sources


# ----------------------------------------------------------------------------
# Macro deck
# ----------------------------------------------------------------------------

def macro_ticks(schedule):
    """Breakpoints while VDDA_SW powers up, after each clock fall and while a cell evaluates."""
    times = settling_ticks(PD_RELEASE * 1000, 150)
    for edge, rise in enumerate(schedule.rises):
        times += evaluation_ticks(rise * 1000)
        times += settling_ticks(schedule.fall(edge) * 1000, 40)
    return times


def macro_deck(corner, schedule, alters, readback):
    level = corner.vdd_logic
    high = PERIOD / 2 - EDGE
    cells = [f"xdut.xcol.xcell{cell}" for cell in range(CELLS)]
    saves = ["v(bit)", "v(pd)", "v(clk)", "v(xdut.vcm)", "v(xdut.vdda_sw)", "i(vdda)", "i(vdd)"]
    saves += [f"v(xdut.clkc{cell})" for cell in range(CELLS)]
    saves += [f"v({path}.n3) v({path}.n4)" for path in cells]
    half = corner.vdd / 2

    measures = []
    for number in range(CELLS):
        edge = schedule.read_edge(number)
        cell = schedule.order[number]
        at = schedule.fall(edge) - SAMPLE_BEFORE_FALL
        start = schedule.fall(edge - 1)
        measures += [
            f"meas tran bit{number} find v(bit) at={at:.6f}u",
            f"meas tran up{number} find v({cells[cell]}.n3) at={at:.6f}u",
            f"meas tran down{number} find v({cells[cell]}.n4) at={at:.6f}u",
            f"meas tran pulse{number} max v(xdut.clkc{cell}) from={start:.6f}u to={schedule.fall(edge) + 0.1:.6f}u",
        ]
    for cell in range(CELLS):
        number = schedule.order.index(cell)
        edge = schedule.read_edge(number)
        begin = PD_RELEASE if number == 0 else schedule.fall(edge - 1)
        end = schedule.fall(edge) + 0.1
        if begin - PD_RELEASE > 0.01:
            measures.append(f"meas tran before{cell} max v(xdut.clkc{cell}) from={PD_RELEASE:.6f}u to={begin:.6f}u")
        if schedule.stop - end > 0.01:
            measures.append(f"meas tran after{cell} max v(xdut.clkc{cell}) from={end:.6f}u to={schedule.stop:.6f}u")
    first = cells[schedule.order[0]]
    measures.append(f"let s34 = v({first}.n3) + v({first}.n4)")
    for edge in range(1, schedule.first_read + 1):
        before = schedule.rises[edge] - SAMPLE_BEFORE_FALL
        measures += [
            f"meas tran vcm{edge} find v(xdut.vcm) at={before:.6f}u",
            f"meas tran rail{edge} find v(xdut.vdda_sw) at={before:.6f}u",
            f"meas tran wake{edge} when s34={half} rise=1 td={schedule.rises[edge]:.6f}u",
            f"meas tran wakeq{edge} find v({first}.n3) at={schedule.fall(edge) - SAMPLE_BEFORE_FALL:.6f}u",
        ]
    for edge in range(schedule.first_read + 1, len(schedule.rises)):
        before = schedule.rises[edge] - SAMPLE_BEFORE_FALL
        measures += [f"meas tran vcm{edge} find v(xdut.vcm) at={before:.6f}u",
                     f"meas tran rail{edge} find v(xdut.vdda_sw) at={before:.6f}u"]
    window = (schedule.fall(schedule.first_read - 1), schedule.fall(schedule.read_edge(CELLS - 1)))
    measures += [
        f"meas tran ivdda avg i(vdda) from={window[0]:.6f}u to={window[1]:.6f}u",
        f"meas tran ivdd avg i(vdd) from={window[0]:.6f}u to={window[1]:.6f}u",
        f"meas tran pdrelease when v(pd)={level / 2} fall=1",
    ]

    ports = " ".join(f"addr{bit}" for bit in range(6))
    buffers = [f"xbaddr{bit} addr{bit} addrin{bit} vbench 0 sg13g2_buf_1" for bit in range(6)]
    return "\n".join([
        "* macro wake-up and 64 reads",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/sk_column.spice",
        f".include {ROOT}/spice/sk_gating.spice",
        f".include {ROOT}/spice/sanctum_key.spice",
        "",
        "* supplies",
        f"vdda   analog 0 {corner.vdd}",
        f"vdd    logic  0 {level}",
        f"vbench vbench 0 {level}",
        "",
        "* controller outputs through the bench's own buffers",
        f"vclk   clkin 0 pulse(0 {level} {FIRST_RISE}u {EDGE}u {EDGE}u {high}u {PERIOD}u)",
        f"vpd    pdin  0 {pwl([(0, level), (PD_RELEASE, level), (PD_RELEASE + EDGE, 0)])}",
        *address_sources(schedule, level),
        "xbclk  clk clkin vbench 0 sg13g2_buf_1",
        "xbpd   pd  pdin  vbench 0 sg13g2_buf_1",
        *buffers,
        "",
        f"xdut analog logic 0 clk pd {ports} bit sanctum_key",
        "xbit  bitout bit vbench 0 sg13g2_buf_1",
        "",
        "* time-step control",
        tick_source(macro_ticks(schedule)),
        "",
        f".options {SOLVER_OPTIONS}",
        ".save " + " ".join(saves),
        ".control",
        "set numdgt=10",
        *alters,
        f"tran {MAX_STEP_NS}n {schedule.stop:.6f}u",
        *measures,
        *readback[0],
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Judging the run
# ----------------------------------------------------------------------------

def measured(text, name):
    """The value of a named measure, or None when it failed or is absent."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise BenchError(f"unreadable measure line: {line.strip()}") from None
    return None


def required(text, name):
    value = measured(text, name)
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


def judge(text, schedule, signs, vdd, vdd_logic, table=None):
    reads = wrong = judged = stray = 0
    for number in range(CELLS):
        cell = schedule.order[number]
        pulse = required(text, f"pulse{number}")
        up, down = required(text, f"up{number}"), required(text, f"down{number}")
        if pulse < 0.9 * vdd:
            continue
        if abs(up - down) < 0.8 * vdd:
            raise BenchError(f"read {number} (cell {cell}) has not resolved before CLK falls")
        bit = required(text, f"bit{number}") > vdd_logic / 2
        if bit != (up > down):
            raise BenchError(f"read {number} (cell {cell}): BIT differs from the cell's decision")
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
            peak = measured(text, name)
            if peak is not None and peak > STRAY_FRACTION * vdd:
                stray += 1

    # Wake: first rising edge after VDDA_SW and VCM have settled for good
    edges = range(1, len(schedule.rises))
    final_vcm = sum(required(text, f"vcm{edge}") for edge in edges[-10:]) / 10
    settled = None
    for edge in edges:
        good = (abs(required(text, f"vcm{edge}") - final_vcm) < VCM_TOLERANCE
                and abs(required(text, f"rail{edge}") - vdd) < SUPPLY_TOLERANCE * vdd)
        if good and settled is None:
            settled = edge
        elif not good:
            settled = None
    if settled is None or settled > schedule.first_read:
        raise BenchError("VDDA_SW and VCM had not settled by the first scheduled read")
    decided = required(text, f"wake{settled}")
    if decided > schedule.fall(settled) * 1e-6:
        raise BenchError("the first read after wake-up did not decide before CLK fell")
    first = schedule.order[0]
    if signs[first]:
        wrong += (required(text, f"wakeq{settled}") > vdd / 2) != (signs[first] > 0)
    wake = decided - required(text, "pdrelease")
    return Result(wrong, judged, reads, stray, wake,
                  -required(text, "ivdda"), -required(text, "ivdd"))


def main():
    corner = corner_from_environment()
    cell_draw = draw.CellDraw(SCHEMATIC, "sk_bitcell")
    divider_draw = draw.CellDraw(DIVIDER, "sk_divider")

    signs = classification(corner, cell_draw, divider_draw)
    schedule = make_schedule(signs)

    alters = divider_draw.alters("macro", 0, "xdut.xdiv", corner.netlist)
    for cell in range(CELLS):
        alters += cell_draw.alters("macro", cell, f"xdut.xcol.xcell{cell}", corner.netlist)
    readback = cell_draw.readback("macro", 0, "xdut.xcol.xcell0", corner.netlist)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice(macro_deck(corner, schedule, alters, readback), corner.folder, "macro",
                       minutes=40, may_fail=r"wake\d+")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    draw.check_readback(text, readback[1], readback[2])
    table = []
    result = judge(text, schedule, signs, corner.vdd, corner.vdd_logic, table)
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
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        sys.exit(1)
