#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py -- bit-cell offset search over the fixed draws
# ----------------------------------------------------------------------------
"""Offset of the bit cell by bisection, one ngspice session per search.

Vos is defined so that the cell reads 1 at INP = INN exactly when Vos > 0,
so Vos is minus the input step vd at which the read changes from 0 to 1.
"""

import math
import re
import resource
import statistics
import sys
from dataclasses import dataclass

import numpy as np

from cellbench import (ROOT, PERIPHERY, SCHEMATIC, BenchError, CLOCK_DELAY_NS, HALF_PERIOD_NS,
                       MAX_STEP_NS, corner_from_environment, run_paced, search_pacing, tagged, trial_circuit)

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

DIVIDER = PERIPHERY["sk_divider"]
DRAWS = [f"mc{number:02d}" for number in range(1, 41)]

# Search grid
# The ends sit just beyond +-100 mV and the grid is offset by half a step,
# so no trial lands on vd = 0 where an undrawn cell is exactly metastable.
STEP = 0.0125e-3
LOW_END = -102.39375e-3
HIGH_END = 102.40625e-3
BISECTIONS = 14
SAMPLE_NS = CLOCK_DELAY_NS + 400
KNOWN_SHIFT = 10e-3
KNOWN_TOLERANCE = 0.5e-3
LATE_SIGMAS = 4
LATE_STEP = 3e-3
# The late cell's clock stays high for 1 us, so that a decision later than the
# macro's 500 ns high phase is measured and judged instead of lost.
LATE_HALF_NS = 1000

# Checks of the bench itself
# Two draws are searched again with a fixed 0.1 ns step and no pacer; a read
# after a stored 1 and after a stored 0 is searched on the undrawn cell.
REFERENCE_DRAWS = ("mc01", "mc02")
NOTES = []
REFERENCE_STEP_NS = 0.1
FORCE = 0.25

# Windows
# A search starts with one trial at its first estimate and bisects a window
# of 2**n grid steps that has this trial at one end. A window whose far end
# reads like the first trial is followed by one twice as long from that end,
# and after four such windows the full range is searched. Any window whose
# ends read 0 and 1 ends in the same grid cell as the full bisection.
WIDE_REACH = 1.6e-3
NEAR_REACH = 0.2e-3
PREDICTION_SIGMAS = 2
MAX_WINDOWS = 4

# Trial end
# A search trial ends once the higher of nodes 3 and 4 passes 0.85 VDD: the
# SR latch has flipped near 0.7 VDD, and both checks of read_trials hold
# there as they do at the sample time. A cell that has not decided runs on to
# the sample time and fails there.
DECIDED_LEVEL = 0.85

# First window
# n3 - n4, read when n3 + n4 first reaches 0.2 V, is nearly linear in vd
# within about 0.25 mV of the threshold. Its zero lies within 0.012 mV of the
# threshold at slow, and up to 0.1 mV at typ and 0.3 mV at fast. Its slope,
# 0.15 to 1.4 V/mV at slow, grows with the time of that read, and the
# searches learn it from their own trials as they go. The first window spans
# the distance that the first trial's read gives, plus one step, or else the
# search's reach. A window that falls short costs two trials more, which on
# the whole is cheaper than any margin for the zero.
ESTIMATE_SUM = 0.2
LINEAR_READ = 0.15
SLOPE_FLOOR = 20.0
REACH_MARGIN = STEP
SLOPE_NEAR = (0.025e-3, 0.2e-3)
SLOPE_SPAN_NS = 3


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

def trial_lines(corner, vd_expression, sample_ns, stop_ns, read=1, step_ns=MAX_STEP_NS):
    half = corner.vdd / 2
    return f"""  let half = {vd_expression} / 2
  alter vp dc = half
  alter vn dc = half
  tran {step_ns}n {stop_ns + 5}n
  let s34 = v(xdut.n3) + v(xdut.n4)
  meas tran tclk when v(clkc)={half} rise={read}
  meas tran tdec when s34={half} rise={read}
  meas tran qv find v(q) at={sample_ns}n
  meas tran n3v find v(xdut.n3) at={sample_ns}n
  meas tran n4v find v(xdut.n4) at={sample_ns}n
  echo trial $&vm $&qv $&n3v $&n4v $&tclk $&tdec"""


@dataclass(frozen=True)
class Probes:
    """Nodes a search reads, and the lines that apply the step vm to the cell."""
    clock: str = "clkc"
    q: str = "q"
    n3: str = "xdut.n3"
    n4: str = "xdut.n4"
    apply: tuple = ("let half = vm / 2", "alter vp dc = half", "alter vn dc = half")


CELL = Probes()


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    count: int


FULL = Window(LOW_END, HIGH_END, BISECTIONS)


def read_number(sample_ns):
    """Clock edge of the read that a sample at sample_ns takes."""
    return 1 + int((sample_ns - CLOCK_DELAY_NS) // (2 * HALF_PERIOD_NS))


def stop_lines(probes, level, after_ns=0.0):
    when = f"when time > {after_ns:g}n " if after_ns else ""
    return [f"stop {when}when v({probes.n3}) > {level:.6g}", f"stop {when}when v({probes.n4}) > {level:.6g}"]


def search_trial(corner, probes, sample_ns, step_ns):
    """One read, sampled at the decision stop or at sample_ns at the latest."""
    half = corner.vdd / 2
    read = read_number(sample_ns)
    return "\n".join([
        *(f"  {line}" for line in probes.apply),
        f"  tran {step_ns}n {sample_ns + 5}n",
        f"  let s34 = v({probes.n3}) + v({probes.n4})",
        f"  meas tran tclk when v({probes.clock})={half} rise={read}",
        f"  meas tran tdec when s34={half} rise={read}",
        "  let last = length(time) - 1",
        f"  if time[last] < {sample_ns * 1e-9:.6g}",
        f"    let qv = v({probes.q})[last]",
        f"    let n3v = v({probes.n3})[last]",
        f"    let n4v = v({probes.n4})[last]",
        "  else",
        f"    meas tran qv find v({probes.q}) at={sample_ns}n",
        f"    meas tran n3v find v({probes.n3}) at={sample_ns}n",
        f"    meas tran n4v find v({probes.n4}) at={sample_ns}n",
        "  end",
        "  echo trial $&vm $&qv $&n3v $&n4v $&tclk $&tdec",
        f"  let d34 = v({probes.n3}) - v({probes.n4})",
        f"  meas tran ye find d34 when s34={ESTIMATE_SUM} rise={read}",
        f"  meas tran te when s34={ESTIMATE_SUM} rise={read}",
        "  echo analog $&vm $&ye $&te",
    ])


# ----------------------------------------------------------------------------
# Control section
# ----------------------------------------------------------------------------

def first_lines(trial, vdd, reach, slope, full=FULL, step=STEP):
    """The first trial at vd = centre, the windows that run from it toward the
    threshold, the full range if they do not find it, and the bisection.

    reach (V) spans the first window unless the first trial's analog read is
    linear and slope = (a, b, low, high) gives d(n3 - n4)/dvd as a + b * te,
    halved outside low < te < high.
    """
    threshold = vdd / 2
    sized = ""
    if slope:
        sized = f"""if abs(ya) < {LINEAR_READ}
  let bound = {slope[0]:.6g} + {slope[1]:.6g} * ta
  if (ta < {slope[2]:.6g}) | (ta > {slope[3]:.6g})
    let bound = bound / 2
  end
  if bound > {SLOPE_FLOOR}
    let reach = abs(ya) / bound + {REACH_MARGIN}
  end
end
"""
    return f"""let vm = centre
{trial}
let qa = qv
let ya = ye
let ta = te
destroy all
let reach = {reach:.6g}
{sized}let count = ceil(ln(reach / {step}) / ln(2) - 1e-6)
if count < 1
  let count = 1
end
let near = centre
let tries = 0
let found = 0
while found < 0.5
  let size = 2^count
  if qa > {threshold}
    let far = near - size * {step}
  else
    let far = near + size * {step}
  end
  if (count > {full.count - 1}) | (far < {full.low - step / 10}) | (far > {full.high + step / 10}) | (tries > {MAX_WINDOWS - 1})
    let found = 1
    let lo = {full.low}
    let hi = {full.high}
    let count = {full.count}
    echo window $&lo $&hi $&count
    let vm = lo
{trial}
    let qlo = qv
    destroy all
    let vm = hi
{trial}
    let qhi = qv
    destroy all
    if (qlo > {threshold}) | (qhi < {threshold})
      let count = 0
    end
  else
    if qa > {threshold}
      let lo = far
      let hi = near
    else
      let lo = near
      let hi = far
    end
    echo window $&lo $&hi $&count
    let vm = far
{trial}
    let qf = qv
    destroy all
    if ((qf > {threshold}) & (qa < {threshold})) | ((qf < {threshold}) & (qa > {threshold}))
      let found = 1
    else
      let near = far
      let count = count + 1
      let tries = tries + 1
    end
  end
end
let k = 0
while k < count
  let vm = (lo + hi) / 2
{trial}
  if qv > {threshold}
    let hi = vm
  else
    let lo = vm
  end
  destroy all
  let k = k + 1
end"""


def search_control(corner, alters, readback, centre, reach, slope=None, probes=CELL, sample_ns=SAMPLE_NS,
                   step_ns=MAX_STEP_NS, full=FULL, step=STEP):
    """Control section of one search that starts at vd = centre."""
    centre = full.low + round((centre - full.low) / step) * step
    centre = min(max(centre, full.low), full.high)
    # Vectors made while a transient's plot is current go with it at
    # 'destroy all', so every one the search keeps is made here first.
    kept = ["vm", "lo", "hi", "k", "qv", "ye", "te", "qa", "ya", "ta", "qf", "qlo", "qhi", "reach", "bound",
            "count", "size", "near", "far", "tries", "found"]
    lines = [".control", "set numdgt=12", *alters, *(f"let {name} = 0" for name in kept),
             f"let centre = {centre:.12g}"]
    edge = CLOCK_DELAY_NS + (read_number(sample_ns) - 1) * 2 * HALF_PERIOD_NS
    lines += stop_lines(probes, DECIDED_LEVEL * corner.vdd, edge if edge > CLOCK_DELAY_NS else 0.0)
    lines.append(first_lines(search_trial(corner, probes, sample_ns, step_ns), corner.vdd, reach, slope, full,
                             step))
    lines += [*readback, "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading a search
# ----------------------------------------------------------------------------

@dataclass
class Search:
    offset: float
    decision: float
    trials: int
    widened: bool = False
    window: Window = FULL


def read_trials(rows, vdd):
    """Checked trials as (vd, reads_one, decision_s)."""
    checked = []
    for row in rows:
        if len(row) != 6:
            raise BenchError(f"trial line with {len(row)} values")
        vd, q, n3, n4, clock, decided = row
        if abs(n3 - n4) < 0.8 * vdd:
            raise BenchError(f"stage 2 unresolved at the sample time (vd = {vd * 1e3:.3f} mV)")
        reads_one = q > vdd / 2
        if reads_one != (n3 > n4):
            raise BenchError(f"latch and stage 2 disagree (vd = {vd * 1e3:.3f} mV)")
        if not clock < decided:
            raise BenchError(f"decision before the clock edge (vd = {vd * 1e3:.3f} mV)")
        checked.append((vd, reads_one, decided - clock))
    return checked


def bisect(trials, low=LOW_END, high=HIGH_END, count=BISECTIONS):
    """Replay the ends and the bisection; return the offset and last decision time."""
    if len(trials) != count + 2:
        raise BenchError(f"{len(trials)} trials, expected {count + 2}")
    # ngspice echoes vd to six digits, so a trial is matched to a tenth of a step.
    (vd_low, one_low, _), (vd_high, one_high, _) = sorted(trials[:2])
    if abs(vd_low - low) > STEP / 10 or abs(vd_high - high) > STEP / 10:
        raise BenchError("end trials not at the ends of the range")
    if one_low or not one_high:
        raise BenchError("the cell does not read 0 at the low end and 1 at the high end")
    for vd, reads_one, _ in trials[2:]:
        if abs(vd - (low + high) / 2) > STEP / 10:
            raise BenchError(f"trial at {vd * 1e3:.4f} mV is off the bisection")
        if reads_one:
            high = vd
        else:
            low = vd
    return Search(offset=-(low + high) / 2, decision=trials[-1][2], trials=len(trials))


def read_windows(rows, full=FULL, step=STEP):
    """Windows a search echoed, each on the grid and inside the range."""
    windows = []
    for row in rows:
        if len(row) != 3:
            raise BenchError(f"window line with {len(row)} values")
        low, high, count = row
        if count != round(count) or not 1 <= count <= full.count:
            raise BenchError(f"window of {count} bisections")
        count = round(count)
        offset = (low - full.low) / step
        if abs(offset - round(offset)) > 0.1 or abs((high - low) / step - 2 ** count) > 0.1:
            raise BenchError(f"window {low * 1e3:.5f} to {high * 1e3:.5f} mV is off the grid")
        if low < full.low - step / 10 or high > full.high + step / 10:
            raise BenchError(f"window {low * 1e3:.5f} to {high * 1e3:.5f} mV is outside the range")
        windows.append(full if count == full.count else
                       Window(full.low + round(offset) * step, full.low + (round(offset) + 2 ** count) * step, count))
    if not windows or len(windows) > MAX_WINDOWS + 1:
        raise BenchError(f"{len(windows)} windows in one search")
    return windows


def at_end(trial, window):
    return min(abs(trial[0] - window.low), abs(trial[0] - window.high)) <= STEP / 10


def replay(trials, windows, full=FULL):
    """The search's offset: the first trial, the windows that run from it, each
    from the far end of the one before, and the bisection of the last; or the
    full range when those windows did not find the threshold."""
    if not trials:
        raise BenchError("a search without trials")
    first = trials[0]
    near, position = first, 1
    for number, window in enumerate(windows):
        last = number == len(windows) - 1
        if window.count == full.count:
            if not last:
                raise BenchError("a window after the full range")
            ends = trials[position:position + 2]
            if len(ends) < 2 or not all(at_end(trial, window) for trial in ends) or \
                    abs(ends[0][0] - ends[1][0]) < STEP:
                raise BenchError("end trials not at the ends of the range")
            low, high = sorted(ends)
            if low[1] or not high[1]:
                raise BenchError("the cell does not read 0 at the low end and 1 at the high end")
            search = bisect(trials[position:], window.low, window.high, window.count)
            search.widened = position > 1
            break
        if position >= len(trials):
            raise BenchError("a window without its far end trial")
        far = trials[position]
        if not (at_end(near, window) and at_end(far, window)) or abs(near[0] - far[0]) < STEP:
            raise BenchError("end trials not at the ends of the window")
        if (far[0] < near[0]) != first[1]:
            raise BenchError("a window runs away from the threshold that its first trial reads")
        if far[1] == first[1]:
            if last:
                raise BenchError("the cell does not read 0 at the low end and 1 at the high end")
            near, position = far, position + 1
            continue
        if not last:
            raise BenchError("a window after the one that holds the threshold")
        search = bisect([near, *trials[position:]], window.low, window.high, window.count)
    search.trials, search.window = len(trials), windows[0]
    return search


def read_search(text, vdd, full=FULL, step=STEP):
    """Checked offset of one search log."""
    return replay(read_trials(tagged(text, "trial"), vdd), read_windows(tagged(text, "window"), full, step), full)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise BenchError("no values to pick the worst of")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Work counts
# ----------------------------------------------------------------------------

COUNTS = {"searches": 0, "trials": 0, "widened": 0, "newton_iterations": 0, "time_points": 0,
          "rejected_points": 0}
USAGE = {"newton_iterations": "Total iterations", "time_points": "Accepted timepoints",
         "rejected_points": "Rejected timepoints"}


def usage(text):
    """Newton iterations and time points that the last 'rusage all' of a log reports."""
    found = {}
    for name, label in USAGE.items():
        values = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", text, re.M)
        if not values:
            raise BenchError(f"no '{label}' in the search log")
        found[name] = int(values[-1])
    return found


def count(search, text, counts=COUNTS):
    counts["searches"] += 1
    counts["trials"] += search.trials
    counts["widened"] += search.widened
    for name, value in usage(text).items():
        counts[name] += value


def print_counts(counts=COUNTS, cpu=True):
    for name, value in counts.items():
        print(f"{name} = {value}")
    if cpu:
        total = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {total.ru_utime + total.ru_stime:.1f}")


# ----------------------------------------------------------------------------
# Slope of the analog read
# ----------------------------------------------------------------------------

class Slope:
    """d(n3 - n4)/dvd at the analog read against the read's time, learnt
    from the trials of finished searches near their threshold."""

    def __init__(self, near=SLOPE_NEAR):
        self.near = near
        self.samples = []

    def learn(self, rows, threshold):
        """rows: 'analog' lines (vd, read, time) of a search whose threshold is known."""
        for row in rows:
            if len(row) != 3:
                raise BenchError(f"analog line with {len(row)} values")
        for vd, read, time in rows:
            distance = vd - threshold
            if self.near[0] <= abs(distance) <= self.near[1] and abs(read) < LINEAR_READ and read * distance > 0:
                self.samples.append((time * 1e9, read / distance))

    def bound(self):
        """(a, b, low, high): the slope a + b * time (V/V, time in s) taken for
        the first window, halved for a read time outside low to high; None
        before any sample. The line is fitted once the samples span 10 ns of
        read time, and is the least slope seen before."""
        if not self.samples:
            return None
        times, slopes = zip(*self.samples)
        low, high = (min(times) - SLOPE_SPAN_NS) * 1e-9, (max(times) + SLOPE_SPAN_NS) * 1e-9
        if len(slopes) >= 4 and max(times) - min(times) >= 10:
            per_ns, at_zero = np.polyfit(times, slopes, 1)
            if per_ns > 0:
                return (at_zero, per_ns * 1e9, low, high)
        return (min(slopes), 0.0, low, high)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def run_search(corner, name, alters, readback=None, force=0.0, reference=False, guess=0.0, reach=WIDE_REACH,
               slope=None, counts=COUNTS, fine=False):
    """One search that starts at the offset guess (V) and reaches reach (V)
    from it unless the analog read, with the slope learnt, says less. force >
    0 or < 0 searches a second read after a first read forced to 1 or 0;
    reference drops the pacer for a fixed short step, and fine takes the
    offset bench's own pacing."""
    lines = readback[0] if readback else []
    read = 2 if force else 1
    step = REFERENCE_STEP_NS if reference else MAX_STEP_NS
    sample = SAMPLE_NS + (read - 1) * 2 * HALF_PERIOD_NS
    bound = slope.bound() if slope else None
    control = search_control(corner, alters, lines, -guess, reach, bound, sample_ns=sample, step_ns=step)
    pacing = search_pacing(corner, fine)

    def deck(refine):
        return trial_circuit(corner, f"offset search {name}", force, not reference, refine,
                             pacing=pacing) + control

    text = run_paced(deck, corner.folder, name, NOTES, minutes=30)
    if readback:
        draw.check_readback(text, readback[1], readback[2])
    search = read_search(text, corner.vdd)
    count(search, text, counts)
    if slope is not None and not reference and not force:
        slope.learn(tagged(text, "analog"), -search.offset)
    if search.widened:
        NOTES.append(f"{corner.folder.name} {name}: offset outside the window from {guess * 1e3:.3f} mV, "
                     f"searched over the full range")
    return search


# ----------------------------------------------------------------------------
# First estimates of the draws
# ----------------------------------------------------------------------------

# Each feature is a mirror pair's threshold difference, (model, gate, one end)
# of the device and of its image. The input pair, the stage-2 inputs and the
# stage-2 PMOS pair carry almost all of a draw's offset. The stage-2 pairs
# also enter times the input pair's common shift, which sets the pair's
# current and so the gain that divides their offset; at typ and fast this
# halves the error of the first estimate.
FEATURES = (
    (("sg13_lv_nmos", "inp", "n1"), ("sg13_lv_nmos", "inn", "n2")),
    (("sg13_lv_nmos", "n1", "n3"), ("sg13_lv_nmos", "n2", "n4")),
    (("sg13_lv_pmos", "n4", "n3"), ("sg13_lv_pmos", "n3", "n4")),
)
PRIOR_SENSITIVITY = 0.2
PRIOR_PRODUCT = 0.01
PRIOR_OFFSET = 0.1e-3
PRIOR_INPUT = 0.02
MISFIT = 0.08e-3


def feature_keys(keys):
    """The two keys of each feature."""
    found = []
    for pair in FEATURES:
        chosen = []
        for model_name, gate, end in pair:
            matches = [key for key in keys if key.model == model_name and key.gate == gate and end in key.ends]
            if len(matches) != 1:
                raise BenchError(f"{len(matches)} devices of {model_name} with gate {gate} on {end}, not one")
            chosen.append(matches[0])
        found.append(tuple(chosen))
    return found


class Predictor:
    """Offset of a draw from its threshold shifts, a linear fit that learns
    from every draw searched before it. Shifts enter in mV."""

    def __init__(self, keys, nominal, input_sensitivity):
        self.pairs = feature_keys(keys)
        others = len(self.pairs) - 1
        mean = np.array([nominal / 1e-3, input_sensitivity] + [0.0] * (2 * others))
        deviation = [PRIOR_OFFSET / 1e-3, PRIOR_INPUT] + [PRIOR_SENSITIVITY] * others + [PRIOR_PRODUCT] * others
        self.precision = np.diag(1 / np.square(deviation))
        self.weighted = self.precision @ mean

    def features(self, shifts):
        differences = [(shifts[first] - shifts[second]) / 1e-3 for first, second in self.pairs]
        common = sum(shifts[key] for key in self.pairs[0]) / 1e-3
        return np.array([1.0, *differences, *(common * value for value in differences[1:])])

    def predict(self, shifts):
        """(offset, sigma) in volts."""
        row = self.features(shifts)
        covariance = np.linalg.inv(self.precision)
        sigma = math.sqrt((MISFIT / 1e-3) ** 2 + row @ covariance @ row)
        return float(row @ covariance @ self.weighted) * 1e-3, sigma * 1e-3

    def learn(self, shifts, offset):
        row = self.features(shifts)
        weight = 1 / (MISFIT / 1e-3) ** 2
        self.precision = self.precision + weight * np.outer(row, row)
        self.weighted = self.weighted + weight * row * (offset / 1e-3)


# ----------------------------------------------------------------------------
# Late-cell trial
# ----------------------------------------------------------------------------

def input_pieces(cell_draw, netlist, gates):
    """(device, model) of every piece of the input devices with these gates."""
    pieces = cell_draw.match(netlist)
    keys = [key for key in pieces if key.model == "sg13_lv_nmos" and key.gate in gates]
    if len(keys) != len(gates):
        raise BenchError(f"input devices {', '.join(gates)} not found by key")
    return [(piece.name, key.model) for key in keys for piece in pieces[key]]


def late_decision(corner, cell_draw, divider_draw):
    """Decision time at +3 mV with both input devices 4 sigma slow.

    The shift is 4 sigma of the pair's mean threshold against the divider's
    replica, applied to the pair alone.
    """
    sigma = {key.gate: value for key, value in cell_draw.sigma().items() if key.model == "sg13_lv_nmos"}
    replica = [value for key, value in divider_draw.sigma().items() if key.gate == "vcm"]
    if len(replica) != 1:
        raise BenchError("divider replica not found by key")
    common = math.sqrt((sigma["inp"] ** 2 + sigma["inn"] ** 2) / 4 + replica[0] ** 2)
    shift = LATE_SIGMAS * common
    alters = [draw.alter_line("xdut", name, model, shift)
              for name, model in input_pieces(cell_draw, corner.netlist, ("inp", "inn"))]
    sample = CLOCK_DELAY_NS + LATE_HALF_NS - 5
    trial = trial_lines(corner, "vm", sample, sample)
    control = "\n".join([".control", *alters, f"let vm = {LATE_STEP}", trial, ".endc", ".end", ""])
    text = run_paced(lambda refine: trial_circuit(corner, "late-cell trial", refine=refine,
                                                  half_ns=LATE_HALF_NS) + control,
                     corner.folder, "late", NOTES)
    (vd, reads_one, decided), = read_trials(tagged(text, "trial"), corner.vdd)
    if not reads_one:
        raise BenchError("the late cell reads 0 at +3 mV")
    return decided, shift


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = corner_from_environment()
    cell_draw = draw.CellDraw(SCHEMATIC, "sk_bitcell")
    divider_draw = draw.CellDraw(DIVIDER, "sk_divider")
    slope = Slope()

    nominal = run_search(corner, "undrawn", [], reach=WIDE_REACH, slope=slope, fine=True)

    pieces = input_pieces(cell_draw, corner.netlist, ("inp",))
    known = [draw.alter_line("xdut", name, model, KNOWN_SHIFT) for name, model in pieces]
    readback = draw.readback_lines("xdut", *pieces[0], KNOWN_SHIFT)
    shifted = run_search(corner, "known", known, readback, guess=nominal.offset - KNOWN_SHIFT, reach=NEAR_REACH,
                         slope=slope, fine=True)
    known_error = (shifted.offset - nominal.offset) + KNOWN_SHIFT
    if abs(known_error) > KNOWN_TOLERANCE:
        raise BenchError(f"a {KNOWN_SHIFT * 1e3:g} mV shift of the INP device reads "
                         f"{(shifted.offset - nominal.offset) * 1e3:.3f} mV")

    # The draws are searched in the order of their predicted sigma, so that
    # the fit has learnt the stage-2 sensitivities before the draws that
    # depend on them most.
    predictor = Predictor(list(cell_draw.devices), nominal.offset, (shifted.offset - nominal.offset) / KNOWN_SHIFT)
    shifts = {name: cell_draw.shifts(name, 0) for name in DRAWS}
    found = {}
    while len(found) < len(DRAWS):
        estimates = {name: predictor.predict(shifts[name]) for name in DRAWS if name not in found}
        name = min(estimates, key=lambda draw_name: (estimates[draw_name][1], draw_name))
        guess, sigma = estimates[name]
        alters = cell_draw.alters(name, 0, "xdut", corner.netlist)
        readback = cell_draw.readback(name, 0, "xdut", corner.netlist)
        found[name] = run_search(corner, name, alters, readback, guess=guess,
                                 reach=max(PREDICTION_SIGMAS * sigma, NEAR_REACH), slope=slope, fine=True)
        predictor.learn(shifts[name], found[name].offset)
    offsets = [found[name].offset for name in DRAWS]
    decisions = [nominal.decision] + [found[name].decision for name in DRAWS]
    for name in DRAWS:
        print(f"{name}_mv = {found[name].offset * 1e3:.4f}")
        print(f"{name}_trials = {found[name].trials}")

    late, shift = late_decision(corner, cell_draw, divider_draw)

    after_one = run_search(corner, "after_one", [], force=FORCE, guess=nominal.offset, reach=NEAR_REACH,
                           slope=slope, fine=True)
    after_zero = run_search(corner, "after_zero", [], force=-FORCE, guess=nominal.offset, reach=NEAR_REACH,
                            slope=slope, fine=True)

    step_errors = []
    for name in REFERENCE_DRAWS:
        alters = cell_draw.alters(name, 0, "xdut", corner.netlist)
        readback = cell_draw.readback(name, 0, "xdut", corner.netlist)
        paced = offsets[DRAWS.index(name)]
        reference = run_search(corner, f"{name}_reference", alters, readback, reference=True, guess=paced,
                               reach=NEAR_REACH, slope=slope, fine=True)
        step_errors.append(paced - reference.offset)
        print(f"{name}_reference_mv = {reference.offset * 1e3:.4f}")

    print(f"nominal_mv = {nominal.offset * 1e3:.4f}")
    print(f"known_error_mv = {known_error * 1e3:.4f}")
    print(f"sigma_mv = {statistics.stdev(offsets) * 1e3:.3f}")
    print(f"mean_mv = {statistics.mean(offsets) * 1e3:.3f}")
    print(f"t_eval_ns = {max(decisions) * 1e9:.2f}")
    print(f"late_shift_mv = {shift * 1e3:.2f}")
    print(f"late_decision_ns = {late * 1e9:.2f}")
    print(f"after_one_mv = {after_one.offset * 1e3:.4f}")
    print(f"after_zero_mv = {after_zero.offset * 1e3:.4f}")
    print(f"history_mv = {(after_one.offset - after_zero.offset) * 1e3:.4f}")
    print(f"step_error_mv = {worst(step_errors) * 1e3:.4f}")
    print_counts()
    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
