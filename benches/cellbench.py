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
# Trial circuit
# ----------------------------------------------------------------------------

CLOCK_DELAY_NS = 20
HALF_PERIOD_NS = 500
EDGE_NS = 2

# Time step
# ngspice judges its step on absolute node voltages, which does not hold the
# millivolt difference of nodes 1 and 2 while they discharge: a uniform 10 ns
# step moved offsets by up to 3 mV. Breakpoints every 4 ns keep the step short
# while a cell integrates and regenerates; 20 ns steps serve the rest. In the
# macro, steps taken across a power-up or a clock fall also left ngspice with
# no converging point, so those get 1 ns breakpoints as well.
TICK_NS = 4
TICK_WINDOW_NS = 150
MAX_STEP_NS = 20

# Integration
# Trapezoidal, because Gear damped the latch at long steps. In the macro the
# solution at some clock edges turned to NaN and no step recovered; 0.1 fF from
# every node to ground (far below any wire load) let those runs through.
SOLVER_OPTIONS = "method=trap cshunt=1e-16"


def evaluation_ticks(rise_ns):
    """Breakpoint times while a cell evaluates after a rising edge at rise_ns.

    They sit 1 ns off the clock corners: two breakpoints that differ only by
    rounding make ngspice stop with "timestep too small".
    """
    return [rise_ns - 1 + TICK_NS * k for k in range(TICK_WINDOW_NS // TICK_NS + 1)]


def settling_ticks(event_ns, window_ns):
    """Breakpoints every 1 ns, half a ns off the event's corners."""
    return [event_ns - 0.5 + k for k in range(int(window_ns) + 1)]


def tick_source(times_ns):
    """A bench-only PWL source, off the circuit, whose corners are breakpoints."""
    times = sorted({round(time, 3) for time in times_ns if time > 0})
    points = [f"{time:g}n {0.001 * (number % 2):g}" for number, time in enumerate(times)]
    lines = ["vtick tick 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[k:k + 16]) for k in range(0, len(points), 16)]
    lines += ["+ )", "rtick tick 0 1meg"]
    return "\n".join(lines)


def trial_circuit(corner, title):
    high = HALF_PERIOD_NS - EDGE_NS
    return f"""* {title}
.include {corner.header}
.include {corner.netlist}

* supplies
vdda   vdda   0 {corner.vdd}
vlogic vlogic 0 {corner.vdd_logic}

* common mode and input step
xdiv   vdda vcm 0 sk_divider
vp     inp vcm dc 0
vn     vcm inn dc 0

* clock path of the macro
vclk   clkin 0 pulse(0 {corner.vdd_logic} {CLOCK_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n {high}n {2 * HALF_PERIOD_NS}n)
xbuf   clkbuf clkin vlogic 0 sg13g2_buf_1
xshift clkbuf clkls vlogic vdda 0 sk_levelshift
xclk   clksw clkls vdda 0 sg13g2_buf_1
xrow   rowclk clksw vdda vdda 0 sg13g2_lgcp_1
xcol   colclk clksw vdda vdda 0 sg13g2_lgcp_1
xand   clkc rowclk colclk vdda 0 sg13g2_and2_1

* cell and its mux load
xdut   clkc inp inn q qb vdda 0 sk_bitcell
xload  bit q 0 0 0 0 0 vdda 0 sg13g2_mux4_1

* time-step control
{tick_source(evaluation_ticks(CLOCK_DELAY_NS))}

.ic v(q)=0 v(qb)={corner.vdd}
.options {SOLVER_OPTIONS}
"""


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"no such variable|no such vector|failed!|out of interval", re.M)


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
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    allowed = re.compile(rf"(?i)measure\s+({may_fail})\b|meas\w*\s+tran\s+({may_fail})\b|&({may_fail}):") if may_fail else None
    for line in text.splitlines():
        if ERROR.search(line) and not (allowed and allowed.search(line)):
            raise BenchError(f"ngspice on {deck}: {line.strip()}; see {log}")
    return text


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
