#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py -- bit-cell offset search over the fixed draws
# ----------------------------------------------------------------------------
"""Offset of the bit cell by bisection, one ngspice session per search.

Vos is defined so that the cell reads 1 at INP = INN exactly when Vos > 0,
so Vos is minus the input step vd at which the read changes from 0 to 1.
"""

import math
import statistics
import sys
from dataclasses import dataclass

from cellbench import (ROOT, PERIPHERY, SCHEMATIC, BenchError, CLOCK_DELAY_NS, HALF_PERIOD_NS,
                       MAX_STEP_NS, corner_from_environment, run_paced, tagged, trial_circuit)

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


# ----------------------------------------------------------------------------
# Control section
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


def bisection(trial, vdd, low=LOW_END, high=HIGH_END, count=BISECTIONS):
    """Control lines that run the trial at both ends, then bisect on vm."""
    return f"""let vm = {low}
{trial}
destroy all
let vm = {high}
{trial}
destroy all
let lo = {low}
let hi = {high}
let k = 0
while k < {count}
  let vm = (lo + hi) / 2
{trial}
  if qv > {vdd / 2}
    let hi = vm
  else
    let lo = vm
  end
  destroy all
  let k = k + 1
end"""


def search_control(corner, alters, readback, read=1, step_ns=MAX_STEP_NS,
                   low=LOW_END, high=HIGH_END, count=BISECTIONS):
    sample = SAMPLE_NS + (read - 1) * 2 * HALF_PERIOD_NS
    trial = trial_lines(corner, "vm", sample, sample, read, step_ns)
    return "\n".join([".control", "set numdgt=12", *alters, bisection(trial, corner.vdd, low, high, count),
                       *readback, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Reading a search
# ----------------------------------------------------------------------------

@dataclass
class Search:
    offset: float
    decision: float
    trials: int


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
    (vd_low, one_low, _), (vd_high, one_high, _) = trials[:2]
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


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise BenchError("no values to pick the worst of")
    return max(values, key=abs)


def run_search(corner, name, alters, readback=None, force=0.0, reference=False):
    """One bisection. force > 0 or < 0 searches a second read after a first
    read forced to 1 or 0; reference drops the pacer for a fixed short step."""
    lines = readback[0] if readback else []
    read = 2 if force else 1
    step = REFERENCE_STEP_NS if reference else MAX_STEP_NS
    control = search_control(corner, alters, lines, read, step)

    def deck(refine):
        return trial_circuit(corner, f"offset search {name}", force, not reference, refine) + control

    text = run_paced(deck, corner.folder, name, NOTES, minutes=30)
    if readback:
        draw.check_readback(text, readback[1], readback[2])
    return bisect(read_trials(tagged(text, "trial"), corner.vdd))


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

    nominal = run_search(corner, "undrawn", [])

    known = [draw.alter_line("xdut", name, model, KNOWN_SHIFT)
             for name, model in input_pieces(cell_draw, corner.netlist, ("inp",))]
    shifted = run_search(corner, "known", known)
    known_error = (shifted.offset - nominal.offset) + KNOWN_SHIFT
    if abs(known_error) > KNOWN_TOLERANCE:
        raise BenchError(f"a {KNOWN_SHIFT * 1e3:g} mV shift of the INP device reads "
                         f"{(shifted.offset - nominal.offset) * 1e3:.3f} mV")

    offsets, decisions = [], [nominal.decision]
    for name in DRAWS:
        alters = cell_draw.alters(name, 0, "xdut", corner.netlist)
        readback = cell_draw.readback(name, 0, "xdut", corner.netlist)
        search = run_search(corner, name, alters, readback)
        offsets.append(search.offset)
        decisions.append(search.decision)
        print(f"{name}_mv = {search.offset * 1e3:.4f}")

    late, shift = late_decision(corner, cell_draw, divider_draw)

    after_one = run_search(corner, "after_one", [], force=FORCE)
    after_zero = run_search(corner, "after_zero", [], force=-FORCE)

    step_errors = []
    for name in REFERENCE_DRAWS:
        alters = cell_draw.alters(name, 0, "xdut", corner.netlist)
        reference = run_search(corner, f"{name}_reference", alters, reference=True)
        step_errors.append(offsets[DRAWS.index(name)] - reference.offset)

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
    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
