# ----------------------------------------------------------------------------
# segments.py -- long transients run as restartable segments
# ----------------------------------------------------------------------------
"""A long transient split at quiet instants, each segment its own ngspice run.

Each segment starts from the node voltages at the end of the one before, held
by .ic through its operating point, so the latches keep their states and every
device charge is rebuilt from the same voltages. A segment whose transient
stops keeps its points up to a few ns before the stop and goes on from there,
with every paced step halved (quartered after a second stop) for 200 ns and
with the normal steps after that. Waveforms come back on absolute time.
"""

import resource
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cellbench import (BenchError, CELL_WINDOWS, DECIDED_FRACTION, EDGE_STEP_NS, MAX_STEP_NS, REFINEMENTS,
                       SOLVER_OPTIONS, STOPPED, pacer, run_ngspice)

# Points a segment may take for each us of transient before it is stopped and
# run again finer; a normal segment takes 200 to 400.
POINT_LIMIT_PER_US = 2500
BACK_OFF = 5e-9
REFINED_SPAN = 2e-7
END_TOLERANCE = 1e-14


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and data (points x vectors) of an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    counts, names, listing = {}, [], False
    for line in header:
        if line.startswith(("No. Variables:", "No. Points:")):
            key, value = line.split(":", 1)
            counts[key] = int(value)
        elif line.startswith("Flags:") and "real" not in line:
            raise BenchError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            words = line.split()
            if len(words) < 3:
                raise BenchError(f"unreadable variable line in {path}: {line.strip()}")
            names.append(words[1].lower())
    variables, points = counts.get("No. Variables"), counts.get("No. Points")
    if variables is None or points is None or len(names) != variables:
        raise BenchError(f"{path} has an incomplete header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise BenchError(f"{path} is cut short")
    values = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    if names[0] != "time":
        raise BenchError(f"{path} is not a transient")
    return names, values


# ----------------------------------------------------------------------------
# Sources and waveforms
# ----------------------------------------------------------------------------

@dataclass
class Source:
    """A bench source as (time_s, value) corners on absolute time."""
    name: str
    plus: str
    points: list

    def line(self, start):
        times = [time for time, _ in self.points]
        values = [value for _, value in self.points]
        shifted = [(0.0, float(np.interp(start, times, values)))]
        shifted += [(time - start, value) for time, value in self.points if time > start]
        words = [f"{time * 1e6:.7f}u {value:.6g}" for time, value in shifted]
        lines = [f"{self.name} {self.plus} 0 pwl(" + " ".join(words[:1])]
        lines += ["+ " + " ".join(words[k:k + 6]) for k in range(1, len(words), 6)]
        lines[-1] += ")"
        return "\n".join(lines)


@dataclass
class Waveforms:
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise BenchError(f"no vector {name} was saved") from None


@dataclass
class Statistics:
    segments: int = 0
    reruns: int = 0
    trials: int = 0
    iterations: int = 0
    points: int = 0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)
    runs: list = field(default_factory=list)     # (label, iterations, points, cpu_s) of each ngspice run


def rusage_count(text, label):
    found = re.findall(rf"^{label}\s*=\s*(\d+)", text, re.M)
    if not found:
        raise BenchError(f"ngspice printed no '{label}'")
    return int(found[-1])


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

@dataclass
class Pace:
    """One step pacer: its edge windows (absolute ns) and step, and the cell
    windows it opens on the cells that evaluate."""
    windows_ns: list
    edge_step_ns: float = EDGE_STEP_NS
    cell_windows: tuple = CELL_WINDOWS
    prefix: str = "pace"
    decided_fraction: float = DECIDED_FRACTION


@dataclass
class Transient:
    """What every segment shares: the circuit and its bench, less the sources."""
    folder: Path
    name: str
    body: str
    sources: list
    paces: list
    cells: list          # (instance path, clock node, begin_s, end_s) of each paced evaluation
    vdd: float
    alters: list
    readback: list = field(default_factory=list)
    keep: list = field(default_factory=list)
    max_step_ns: float = MAX_STEP_NS
    first_point: list = field(default_factory=list)   # control lines for the first segment's operating point


def active_cells(cells, start, stop):
    """(path, clock) of the cells that evaluate between start and stop, each once."""
    active = []
    for path, clock, begin, end in cells:
        if begin < stop and end > start and (path, clock) not in active:
            active.append((path, clock))
    return active


def driven_nodes(text):
    """Nodes tied to an ideal voltage source at the top level, which .ic must not name."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() == "v" and not line.startswith((" ", "+")):
            nodes.update(word.lower() for word in words[1:3] if word != "0")
    return nodes


def segment_deck(run, start, stop, initial, refine):
    circuit = "\n".join([
        f"* {run.name}, {start * 1e6:.3f} to {stop * 1e6:.3f} us",
        run.body,
        *(source.line(start) for source in run.sources),
        *(pacer(pace.windows_ns, active_cells(run.cells, start, stop) if pace.cell_windows else [], run.vdd,
                start * 1e9, refine, pace.edge_step_ns, pace.cell_windows, pace.prefix, pace.decided_fraction)
          for pace in run.paces),
    ])
    fixed = driven_nodes(circuit)
    conditions = [f".ic v({node})={value:.9g}" for node, value in initial.items() if node not in fixed]
    limit = int(POINT_LIMIT_PER_US * (stop - start) * 1e6 / refine) + 200
    return "\n".join([
        circuit,
        *conditions,
        f".options {SOLVER_OPTIONS}",
        ".control",
        *run.alters,
        *([] if initial else run.first_point),
        f"stop after {limit}",
        f"tran {run.max_step_ns * refine:g}n {(stop - start) * 1e9:.6f}n",
        "write segment.raw",
        "rusage all",
        *run.readback,
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Piece:
    start: float
    stop: float
    text: str
    names: list
    values: np.ndarray
    finished: bool
    reason: str = ""


def run_piece(run, label, start, stop, initial, refine, statistics):
    """One ngspice run from start towards stop; a stop of the transient is
    returned as an unfinished piece with the points it accepted."""
    raw = run.folder / "segment.raw"
    raw.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run_ngspice(segment_deck(run, start, stop, initial, refine), run.folder, label, minutes=60)
        finished, reason = True, ""
    except BenchError as error:
        log = run.folder / f"{label}.log"
        stop_line = STOPPED.search(log.read_text()) if log.exists() else None
        if not stop_line:
            raise
        finished, reason = False, f"{stop_line.group(0)} ({error})"
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        statistics.cpu_s += cpu
    if not raw.exists():
        raise BenchError(f"{label} wrote no raw file: {reason}")
    names, values = read_raw(raw)
    raw.unlink()
    log = (run.folder / f"{label}.log").read_text()
    iterations, points = rusage_count(log, "Transient iterations"), rusage_count(log, "Accepted timepoints")
    statistics.iterations += iterations
    statistics.points += points
    statistics.runs.append((label, iterations, points, cpu))
    if finished and values[-1, 0] < stop - start - END_TOLERANCE:
        finished, reason = False, f"stopped after {values.shape[0]} points"
    return Piece(start, stop, log, names, values, finished, reason)


def run_segment(run, number, start, stop, initial, statistics):
    """Pieces that cover one segment. After a stop the segment goes on from
    the last point BACK_OFF before it, with shorter steps for REFINED_SPAN,
    and then with the normal steps again."""
    pieces, attempt = [], 0
    while True:
        refine = REFINEMENTS[attempt]
        end = stop if not attempt else min(stop, start + BACK_OFF + REFINED_SPAN)
        label = f"{run.name}_{number:02d}" + (f"_{len(pieces)}_refine{refine:g}" if pieces or attempt else "")
        piece = run_piece(run, label, start, end, initial, refine, statistics)
        if piece.finished:
            pieces.append(piece)
            if end >= stop:
                statistics.segments += 1
                return pieces
            initial, start, attempt = final_voltages(piece.names, piece.values), end, 0
            continue
        reached = piece.values[-1, 0]
        if attempt == len(REFINEMENTS) - 1:
            raise BenchError(f"segment {number} stopped at {(start + reached) * 1e6:.4f} us "
                             f"with every step refinement: {piece.reason}")
        keep = np.nonzero(piece.values[:, 0] <= reached - BACK_OFF)[0]
        attempt += 1
        statistics.reruns += 1
        if len(keep) >= 2:
            last = keep[-1]
            piece.values, piece.stop, piece.finished = piece.values[:last + 1], start + piece.values[last, 0], True
            pieces.append(piece)
            initial, start = final_voltages(piece.names, piece.values), piece.stop
        statistics.notes.append(f"segment {number} stopped at {(piece.start + reached) * 1e6:.4f} us; "
                                f"run on from {start * 1e6:.4f} us with steps times {REFINEMENTS[attempt]:g}")


def final_voltages(names, values):
    return {name[2:-1]: values[-1, column] for column, name in enumerate(names)
            if name.startswith("v(") and "#" not in name}


def run_transient(run, boundaries, stop):
    """Run the segments [0, b1], [b1, b2], ... [bn, stop] (s); return waveforms,
    the logs of every piece and the statistics."""
    edges = [0.0] + sorted(boundaries) + [stop]
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise BenchError("segment boundaries are not increasing inside the run")
    statistics = Statistics()
    keep = [name.lower() for name in run.keep]
    times, parts, logs, initial = [], {name: [] for name in keep}, [], {}
    for number, (start, end) in enumerate(zip(edges, edges[1:])):
        for piece in run_segment(run, number, start, end, initial, statistics):
            logs.append(piece.text)
            first = 0 if not times else 1
            times.append(piece.start + piece.values[first:, 0])
            index = {name: column for column, name in enumerate(piece.names)}
            for name in keep:
                if name not in index:
                    raise BenchError(f"no vector {name} in segment {number}")
                parts[name].append(piece.values[first:, index[name]])
            initial = final_voltages(piece.names, piece.values)
    waves = Waveforms(np.concatenate(times), {name: np.concatenate(found) for name, found in parts.items()})
    return waves, logs, statistics


# ----------------------------------------------------------------------------
# Measures on waveforms
# ----------------------------------------------------------------------------

def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{at * 1e6:.4f} us lies outside the run")
    return float(np.interp(at, time, wave))


def crossing(time, wave, level, after, rising=True):
    """First time after `after` that the wave crosses level, or None."""
    sign = 1 if rising else -1
    above = sign * (wave - level) >= 0
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    for k in candidates:
        t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
        moment = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if moment > after:
            return float(moment)
    return None


def crossings(time, wave, level, begin, end):
    """Every time in (begin, end) at which the wave crosses level, either way."""
    above = wave >= level
    steps = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1, v0, v1 = time[steps], time[steps + 1], wave[steps], wave[steps + 1]
    moments = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return [float(moment) for moment in moments if begin < moment < end]


def maximum(time, wave, begin, end):
    inside = (time >= begin) & (time <= end)
    if not inside.any():
        raise BenchError(f"no point between {begin * 1e6:.4f} and {end * 1e6:.4f} us")
    return float(wave[inside].max())


def average(time, wave, begin, end):
    """Time average over [begin, end], trapezoidal on the run's own points."""
    if not (time[0] <= begin < end <= time[-1]):
        raise BenchError(f"average over {begin * 1e6:.4f} to {end * 1e6:.4f} us lies outside the run")
    inside = (time > begin) & (time < end)
    t = np.concatenate([[begin], time[inside], [end]])
    v = np.concatenate([[np.interp(begin, time, wave)], wave[inside], [np.interp(end, time, wave)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (end - begin))
