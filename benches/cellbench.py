# ----------------------------------------------------------------------------
# cellbench.py -- shared single-cell testbench and ngspice driver
# ----------------------------------------------------------------------------
"""The bit cell as the macro sees it, and one ngspice session per job.

The trial circuit drives the cell from the divider's VCM through two floating
sources (INP = VCM + vd/2, INN = VCM - vd/2), clocks it from a bench pulse
through sg13g2_buf_1 and the level shifter, buffer, two sg13g2_lgcp_1 and
sg13g2_and2_1 that make CLKC in the macro, and loads Q with an sg13g2_mux4_1 input.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner from the sign-off environment
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    vdd_logic: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environment=os.environ):
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC", "SIGNOFF_TEMP",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise BenchError(f"missing from the environment: {' '.join(missing)}")
    corner = Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                    float(environment["SIGNOFF_VDD_LOGIC"]), float(environment["SIGNOFF_TEMP"]),
                    Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                    Path(environment["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return corner


# ----------------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------------

NETLISTS = ROOT / "build" / "netlists"
SCHEMATIC = NETLISTS / "sk_bitcell.spice"
PERIPHERY = {"sk_divider": NETLISTS / "sk_divider.spice",
             "sk_levelshift": NETLISTS / "sk_levelshift.spice"}


def defines(path, cell):
    """Fail unless path is a readable netlist with one .subckt of cell."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text)
    if len(found) != 1:
        raise BenchError(f"{path} defines .subckt {cell} {len(found)} times, not once")


def with_bitcell(folder, name, bitcell, periphery=PERIPHERY):
    """A netlist file that includes one bit-cell netlist and the trial's other leaves."""
    defines(bitcell, "sk_bitcell")
    for cell, path in periphery.items():
        defines(path, cell)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.spice"
    target.write_text("".join(f".include {Path(path).resolve()}\n"
                              for path in [bitcell, *periphery.values()]))
    return target


# ----------------------------------------------------------------------------
# Idle devices
# ----------------------------------------------------------------------------
# The drawn bit cell carries dummy transistors with all four terminals on VSS.
# Such a device has no voltage across it, so it carries no current and no
# charge, yet ngspice evaluates its model at every Newton iteration: 256 in the
# macro. A 600 ns piece at typ took the same 903 Newton iterations and 208
# time points without them, and 20.9 s of transient analysis in place of 22.8 s
# (means of four runs each, which spread by +-1 s). In the extracted column
# 264 of 2178 MOS are idle; the first trial of the column_offset edge search
# at slow took the same 1244 Newton iterations and 279 time points and read
# the same node voltages without them, in 32.4 s of analysis in place of
# 35.7 s (means of three runs each, which spread by +-1.5 s). The macro and
# column_offset benches simulate a copy of the extracted netlist without them
# and print how many went from which subcircuit.
MOS_MODELS = ("_nmos", "_pmos")


def logical_lines(text):
    """(first, last, words) of each netlist line, '+' continuations joined."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            first, _, words = joined[-1]
            joined[-1] = (first, index, words + line[1:].split())
        else:
            joined.append((index, index, line.split()))
    return joined


def idle_device(words):
    """True for a MOS instance whose four terminals lie on one net."""
    if not words or words[0][0].lower() not in "mx":
        return False
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not positional[-1].lower().endswith(MOS_MODELS):
        return False
    return len({node.lower() for node in positional[:4]}) == 1


def without_idle_devices(netlist, folder):
    """A copy of netlist without its idle devices, and a note that counts them."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {netlist}: {error}") from None
    dropped, subcircuit, skip = {}, "top level", set()
    for first, last, words in logical_lines(text):
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = "top level"
        elif idle_device(words):
            dropped[subcircuit] = dropped.get(subcircuit, 0) + 1
            skip.update(range(first, last + 1))
    target = Path(folder) / "cells_active.spice"
    lines = text.splitlines()
    target.write_text("".join(f"{line}\n" for index, line in enumerate(lines) if index not in skip))
    counts = ", ".join(f"{number} in {name}" for name, number in sorted(dropped.items())) or "none"
    return target, (f"simulated without the idle devices of {Path(netlist).name} "
                    f"(all four terminals on one net): {counts}")


# ----------------------------------------------------------------------------
# Trial circuit
# ----------------------------------------------------------------------------

CLOCK_DELAY_NS = 20
HALF_PERIOD_NS = 500
EDGE_NS = 2

# Time step
# ngspice judges its step on absolute node voltages, so it lets the step grow
# to the maximum while nodes 1 and 2 discharge almost linearly, and then meets
# the regeneration of stage 2 in one long step. The kit's PSP devices (OSDI)
# take their voltages from the last Newton iterate, so a Newton solve that
# fails there is retried from the failed iterate and no smaller step recovers.
# Breakpoints fixed this at a high cost, because each one cuts the next step to
# a tenth of the gap. The pacer below instead drives three bench-only
# capacitors with sine currents, switched on by windows, so that the truncation
# error test itself keeps the step short: near clock and power edges, while a
# cell integrates, and while it decides. It is connected to nothing of the
# macro and changes no current of it. The edge step is short because the
# drawn cell's clock coupling into nodes 1 and 2 is integrated over the edge.
MAX_STEP_NS = 20
EDGE_STEP_NS = 0.075
EDGE_LEAD_NS = 0.2
EDGE_TAIL_NS = 1.5
RAMP_NS = 0.2

# Pacer calibration
# A sine current of amplitude C w A into C swings A volts. Its current sets the
# truncation tolerance (reltol times the current), so the step it allows does
# not depend on A, and it settles near 0.8 / w; PACER_GAIN sets w from the
# step wanted. A window must open where the step is already short enough to
# follow the sine, so the cell windows below step down in stages.
PACER_FARAD = 1e-12
PACER_VOLT = 10
PACER_GAIN = 0.8

# Cell windows, each (name, signal, bottom, top, step in ns); a negative level
# is taken below VDD. The first opens with the cell's own clock, inside the
# edge window, because a window that opens while the step is already longer
# than half its sine period is not seen. The next step down by less than 2.5
# times each as the lower of nodes 1 and 2 falls, and these close once stage 2
# has swung to 90 % of the supply. The last follows the higher of nodes 3 and
# 4, so the SR latch and the bit path regenerate within short steps. The
# logistic edges are 5 mV wide (20 mV on the clock). A 3 ns integration step
# moved the offset at fast by 0.15 mV against a fixed 0.1 ns step, because
# nodes 1 and 2 discharge there within a few such steps.
CELL_WINDOWS = (
    ("integrate", "clock", None, None, 1.5),
    ("approach", "low", 0.1, 0.85, 1.2),
    ("decide", "low", 0.1, 0.7, 0.45),
    ("latch", "high", 0.3, -0.04, 0.2),
)
WINDOW_WIDTH = 0.005
CLOCK_WIDTH = 0.02
DECIDED_FRACTION = 0.9

SOLVER_OPTIONS = "method=trap klu"

# Searches
# The trial's operating point always falls back to dynamic gmin stepping,
# which starts again from zero, so the searches skip the direct Newton
# attempt (noopiter) and find the same point 100 iterations sooner. At slow
# the offset bench's searches also halve the edge step while the cell's own
# clock rises: with 0.075 ns the paced offsets of mc01 and mc02 sat 0.0375
# and 0.05 mV off searches with every paced step halved.
SEARCH_OPTIONS = SOLVER_OPTIONS + " noopiter"
FINE_CELL_EDGE_STEP_NS = {"slow": EDGE_STEP_NS / 2}


@dataclass(frozen=True)
class Pacing:
    cell_edge_step_ns: float = None
    options: str = SOLVER_OPTIONS


def search_pacing(corner, fine=False):
    return Pacing(FINE_CELL_EDGE_STEP_NS.get(corner.name) if fine else None, SEARCH_OPTIONS)


def edge_windows(corners_ns, tail_ns=EDGE_TAIL_NS):
    """(start, end) windows in ns around source corners."""
    return [(corner - EDGE_LEAD_NS, corner + tail_ns) for corner in corners_ns]


def merged(windows):
    """Sorted windows with overlaps, and gaps shorter than two ramps, joined."""
    joined = []
    for begin, end in sorted(windows):
        if joined and begin <= joined[-1][1] + 2 * RAMP_NS:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((begin, end))
    return joined


def pwl_envelope(name, windows_ns, start_ns=0.0):
    """A 0/1 PWL source that is 1 inside the windows, in time from start_ns."""
    points = []
    for begin, end in merged(windows_ns):
        begin, end = begin - start_ns, end - start_ns
        if end <= 0:
            continue
        if begin - RAMP_NS <= 0:
            points = [(0.0, 1)]
        else:
            points = points or [(0.0, 0)]
            points += [(begin - RAMP_NS, 0), (begin, 1)]
        points += [(end, 1), (end + RAMP_NS, 0)]
    words = [f"{time:.4f}n {value}" for time, value in points or [(0.0, 0)]]
    lines = [f"v{name} {name} 0 pwl({words[0]}"]
    lines += ["+ " + " ".join(words[k:k + 8]) for k in range(1, len(words), 8)]
    lines[-1] += ")"
    return lines


def sine_pacer(name, node, step_ns, envelope, refine):
    omega = PACER_GAIN / (step_ns * refine * 1e-9)
    amplitude = PACER_FARAD * omega * PACER_VOLT
    return f"{name} 0 {node} i = {amplitude:.6g}*{envelope}*sin({omega:.6g}*time)"


def pacer_node(node, step_ns, refine):
    omega = PACER_GAIN / (step_ns * refine * 1e-9)
    return [f"c{node} {node} 0 {PACER_FARAD:g}", f"r{node} {node} 0 {1e3 / (PACER_FARAD * omega):.6g}"]


def logistic(value, level, width, rising=True):
    sign = "-" if rising else ""
    return f"(1/(1+exp({sign}(({value})-{level:.4f})/{width})))"


def pacer(windows_ns, cells, vdd, start_ns=0.0, refine=1.0, edge_step_ns=EDGE_STEP_NS,
          cell_windows=CELL_WINDOWS, prefix="pace", decided_fraction=DECIDED_FRACTION,
          fine_ns=(), fine_step_ns=EDGE_STEP_NS):
    """Netlist lines of the step pacer.

    windows_ns are (start, end) edge windows in absolute ns, cells the
    (instance path, clock node) of each cell whose nodes 1 to 4 open the
    cell windows. refine < 1 shortens every step in proportion. A bench
    that needs other steps passes its own edge step, cell windows and the
    swing of stage 2 that closes them, and a second pacer beside the first
    takes another prefix. fine_ns are edge windows paced at fine_step_ns as
    well.
    """
    lines = ["* time-step pacer, bench only"]
    lines += pwl_envelope(f"{prefix}_env", windows_ns, start_ns)
    lines.append(sine_pacer(f"b{prefix}_edge", f"{prefix}_edge", edge_step_ns, f"v({prefix}_env)", refine))
    lines += pacer_node(f"{prefix}_edge", edge_step_ns, refine)
    if fine_ns:
        lines += pwl_envelope(f"{prefix}_fine_env", fine_ns, start_ns)
        lines.append(sine_pacer(f"b{prefix}_fine", f"{prefix}_fine", fine_step_ns, f"v({prefix}_fine_env)", refine))
        lines += pacer_node(f"{prefix}_fine", fine_step_ns, refine)
    for window, signal, bottom, top, step in cell_windows:
        if signal != "clock":
            bottom, top = (vdd + level if level < 0 else level for level in (bottom, top))
        node = f"{prefix}_{window}"
        for number, (cell, clock) in enumerate(cells):
            low = f"min(v({cell}.n1),v({cell}.n2))"
            swing = f"abs(v({cell}.n3)-v({cell}.n4))"
            undecided = logistic(swing, decided_fraction * vdd, WINDOW_WIDTH, rising=False)
            if signal == "clock":
                inside = logistic(f"v({clock})", vdd / 2, CLOCK_WIDTH) + "*" + undecided
            elif signal == "low":
                inside = "*".join([logistic(low, top, WINDOW_WIDTH, rising=False),
                                   logistic(low, bottom, WINDOW_WIDTH), undecided])
            else:
                high = f"max(v({cell}.n3),v({cell}.n4))"
                inside = "*".join([logistic(high, bottom, WINDOW_WIDTH),
                                   logistic(high, top, WINDOW_WIDTH, rising=False)])
            lines.append(sine_pacer(f"b{node}{number}", node, step, inside, refine))
        lines += pacer_node(node, step, refine)
    return "\n".join(lines)


def trial_circuit(corner, title, force=0.0, paced=True, refine=1.0, half_ns=HALF_PERIOD_NS, pacing=Pacing()):
    """The cell as the macro clocks and loads it, for one read or two.

    force, when not zero, is added to the input difference for the first
    read only, half on each input so that the common mode stays at VCM, and
    the second read follows a stored bit of that sign. Without the pacer the
    caller must bound the step itself.
    """
    high = half_ns - EDGE_NS
    period = 2 * half_ns
    inputs = "vp     inp vcm dc 0\nvn     vcm inn dc 0"
    edges = [CLOCK_DELAY_NS, CLOCK_DELAY_NS + EDGE_NS]
    if force:
        release = CLOCK_DELAY_NS + half_ns + 4 * EDGE_NS
        half = f"pwl(0 {force / 2:g} {release}n {force / 2:g} {release + EDGE_NS}n 0)"
        inputs = (f"vp     inp firstp dc 0\n"
                  f"vforcep firstp vcm {half}\n"
                  f"vn     firstn inn dc 0\n"
                  f"vforcen vcm firstn {half}")
        edges += [edge + offset for edge in edges for offset in (half_ns, period)]
    rising = sorted(edge for edge in edges if (edge - CLOCK_DELAY_NS - EDGE_NS) % period == 0)
    fine = edge_windows(rising) if pacing.cell_edge_step_ns else ()
    step_control = pacer(edge_windows(edges), [("xdut", "clkc")], corner.vdd, refine=refine, fine_ns=fine,
                         fine_step_ns=pacing.cell_edge_step_ns or EDGE_STEP_NS) if paced else ""
    return f"""* {title}
.include {corner.header}
.include {corner.netlist}

* supplies
vdda   vdda   0 {corner.vdd}
vlogic vlogic 0 {corner.vdd_logic}

* common mode and input step
xdiv   vdda vcm 0 sk_divider
{inputs}

* clock path of the macro
vclk   clkin 0 pulse(0 {corner.vdd_logic} {CLOCK_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n {high}n {period}n)
xbuf   clkbuf clkin vlogic 0 sg13g2_buf_1
xshift clkbuf clkls vlogic vdda 0 sk_levelshift
xclk   clksw clkls vdda 0 sg13g2_buf_1
xrow   rowclk clksw vdda vdda 0 sg13g2_lgcp_1
xcol   colclk clksw vdda vdda 0 sg13g2_lgcp_1
xand   clkc rowclk colclk vdda 0 sg13g2_and2_1

* cell and its mux load
xdut   clkc inp inn q qb vdda 0 sk_bitcell
xload  bit q 0 0 0 0 0 vdda 0 sg13g2_mux4_1

{step_control}

.ic v(q)=0 v(qb)={corner.vdd}
.options {pacing.options}
"""


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"no such variable|no such vector|failed!|out of interval", re.M)


def first_error(text, may_fail=None):
    """The error line of a log to report, or None.

    ngspice prints a stop on stderr, after the failed measures that follow it
    on stdout, so a stop comes first and the pacer can be refined.
    """
    allowed = re.compile(rf"(?i)measure\s+({may_fail})\b|meas\w*\s+tran\s+({may_fail})\b|&({may_fail}):") if may_fail else None
    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not (allowed and allowed.search(line))]
    errors.sort(key=lambda line: not STOPPED.search(line))
    return errors[0] if errors else None


def run_ngspice(deck_text, folder, name, minutes=10, may_fail=None):
    """Run one deck; any error line fails, except failed measures named by may_fail."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    error = first_error(text, may_fail)
    if error:
        raise BenchError(f"ngspice on {deck}: {error}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    return text


# A paced run that stops is run again with every paced step halved, then
# quartered. The macro's segments do the same (benches/segments.py).
REFINEMENTS = (1.0, 0.5, 0.25)
STOPPED = re.compile(r"Timestep too small|simulation interrupted")


def run_paced(build, folder, name, notes, minutes=10, may_fail=None):
    """Run the deck that build(refine) writes, refining the pacer after a stop."""
    for attempt, refine in enumerate(REFINEMENTS):
        label = name if not attempt else f"{name}_refine{refine:g}"
        try:
            return run_ngspice(build(refine), folder, label, minutes, may_fail)
        except BenchError as error:
            if not STOPPED.search(str(error)) or attempt == len(REFINEMENTS) - 1:
                raise
            # The note keeps ngspice's own words out, because sign-off voids a
            # run whose output holds an ngspice error message.
            notes.append(f"{name} stopped on a failed time step; "
                         f"run again with paced steps times {REFINEMENTS[attempt + 1]:g}")


def tagged(text, tag):
    """Lines 'tag v1 v2 ...' of a log, as lists of floats."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"unreadable line: {line.strip()}") from None
    return rows
