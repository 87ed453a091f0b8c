#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column_offset.py -- offset that the drawn column adds to its cells
# ----------------------------------------------------------------------------
"""Offset of an edge and a middle cell of the extracted column and of the
isolated extracted bit cell, without mismatch.

The column ties INP = INN = VCM, so each search bisects a threshold shift of
the INP devices of the cell under test instead of an input step. A shift s
acts as an input step of -s, so a trial is written as vd = -s and the offset
is the shift at which the read changes.
"""

import dataclasses
import math
import sys

from cellbench import (ROOT, SCHEMATIC, BenchError, CLOCK_DELAY_NS, EDGE_NS, MAX_STEP_NS,
                       corner_from_environment, defines, edge_windows, pacer, run_paced, tagged,
                       trial_circuit, with_bitcell)
import offset
from offset import NOTES, SAMPLE_NS, bisect, read_trials, run_search

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

CELLS = 64
EDGE_CELL = 0
MIDDLE_CELL = 31

INPUT_MODEL = "sg13_lv_nmos"

# Search grid
# Without mismatch the offset is a fraction of a millivolt, well inside
# +-12.8 mV. The grid keeps the step and half-step offset of
# benches/offset.py, so both methods land on the same points.
SPAN = 25.6e-3
BISECTIONS = round(math.log2(SPAN / offset.STEP))
CENTRE = (offset.LOW_END + offset.HIGH_END) / 2
LOW_END = CENTRE - offset.STEP * 2 ** (BISECTIONS - 1)
HIGH_END = CENTRE + offset.STEP * 2 ** (BISECTIONS - 1)

# The isolated cell is searched on its input as well. The two methods must
# agree to within 0.05 mV, which leaves room for the common-mode step of s/2
# that comes with a shift.
METHOD_TOLERANCE = 0.05e-3


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def column_net(cell, net):
    """Name of a bit-cell net of column cell `cell` in the flat extraction."""
    return f"xcell{cell}_{net}"


def schematic_input(schematic=SCHEMATIC):
    """The INP device of the bit-cell schematic."""
    found = [device for device in draw.read_cell(schematic, "sk_bitcell")
             if device.model == INPUT_MODEL and device.gate == "inp"]
    if len(found) != 1:
        raise BenchError(f"{schematic}: {len(found)} {INPUT_MODEL} devices on INP, not one")
    return found[0]


def input_pieces(netlist, subcircuit, gate, drain, reference):
    """Names of the INP pieces: input devices on `gate` with one end on `drain`.

    Their widths must add up to the schematic device's, each with its length.
    """
    pieces = [device for device in draw.read_cell(netlist, subcircuit)
              if device.model == INPUT_MODEL and device.gate == gate
              and drain in (device.drain, device.source)]
    if not pieces:
        raise BenchError(f"{netlist}: no {INPUT_MODEL} with gate {gate} on {drain} in {subcircuit}")
    width = sum(piece.width for piece in pieces)
    if abs(width - reference.width) > 0.01 * reference.width:
        raise BenchError(f"{netlist}: the INP pieces on {drain} add up to W = {width * 1e6:.4g} um, "
                         f"not {reference.width * 1e6:.4g} um")
    for piece in pieces:
        if abs(piece.length - reference.length) > 0.01 * reference.length:
            raise BenchError(f"{netlist}: {piece.name} has L = {piece.length * 1e6:.4g} um, "
                             f"not {reference.length * 1e6:.4g} um")
    return sorted(piece.name for piece in pieces)


def flat_probes(text, path):
    """Probes v(path.n) of a bench text rewritten for a flat extraction, v(path_n)."""
    return text.replace(f"v({path}.", f"v({path}_")


# ----------------------------------------------------------------------------
# Trial circuits
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Probes:
    clock: str
    q: str
    n3: str
    n4: str


def replaced(text, old, new):
    """text with the one occurrence of old replaced by new."""
    if text.count(old) != 1:
        raise BenchError(f"the trial circuit holds {old.strip()!r} {text.count(old)} times, not once")
    return text.replace(old, new)


def step_control(corner, path, refine):
    edges = [CLOCK_DELAY_NS, CLOCK_DELAY_NS + EDGE_NS]
    return pacer(edge_windows(edges), [(path, "clkc")], corner.vdd, refine=refine)


def isolated_circuit(corner, title, refine=1.0):
    """The single-cell bench at vd = 0, so INP = INN = VCM."""
    return trial_circuit(corner, title, refine=refine)


def column_ports(cell, cells=CELLS):
    """Nodes on the ports of sk_column with only `cell` clocked."""
    clocks = ["clkc" if number == cell else "0" for number in range(cells)]
    outputs = [f"q{number}" for number in range(cells)]
    return clocks + outputs + ["vcm", "vdda", "0"]


def column_circuit(corner, title, cell, refine=1.0, cells=CELLS):
    """The single-cell bench with the column in place of the cell.

    Only `cell` is clocked and loaded; the idle cells hold CLKC at 0 and
    start, like the cell read, from a stored 0.
    """
    path = f"xcolumn.xcell{cell}"
    ports = column_ports(cell, cells)
    instance = ["xcolumn"] + [f"+ {' '.join(ports[start:start + 16])}" for start in range(0, len(ports), 16)]
    instance.append("+ sk_column")
    initial = [f".ic v(q{number})=0 v(xcolumn.qb{number})={corner.vdd}" for number in range(cells)]

    text = trial_circuit(corner, title, paced=False)
    text = replaced(text, "* common mode and input step\n", "* common mode\n")
    text = replaced(text, "vp     inp vcm dc 0\n", "")
    text = replaced(text, "vn     vcm inn dc 0\n", "")
    text = replaced(text, "* cell and its mux load\n", "* column, and the mux load of the cell read\n")
    text = replaced(text, "xdut   clkc inp inn q qb vdda 0 sk_bitcell\n", "\n".join(instance) + "\n")
    text = replaced(text, "xload  bit q 0 ", f"xload  bit q{cell} 0 ")
    text = replaced(text, f".ic v(q)=0 v(qb)={corner.vdd}\n",
                    flat_probes(step_control(corner, path, refine), path) + "\n\n" + "\n".join(initial) + "\n")
    return text


# ----------------------------------------------------------------------------
# Control section
# ----------------------------------------------------------------------------

def trial_lines(corner, probes, vectors, sample_ns=SAMPLE_NS):
    half = corner.vdd / 2
    alters = [f"  alter {vector} = shift" for vector in vectors]
    return "\n".join([
        "  let shift = -vm",
        *alters,
        f"  tran {MAX_STEP_NS}n {sample_ns + 5}n",
        f"  let s34 = v({probes.n3}) + v({probes.n4})",
        f"  meas tran tclk when v({probes.clock})={half} rise=1",
        f"  meas tran tdec when s34={half} rise=1",
        f"  meas tran qv find v({probes.q}) at={sample_ns}n",
        f"  meas tran n3v find v({probes.n3}) at={sample_ns}n",
        f"  meas tran n4v find v({probes.n4}) at={sample_ns}n",
        "  echo trial $&vm $&qv $&n3v $&n4v $&tclk $&tdec",
    ])


def search_control(corner, probes, vectors):
    trial = trial_lines(corner, probes, vectors)
    readback = [f"print {vector}" for vector in vectors]
    return "\n".join([".control", "set numdgt=12",
                       offset.bisection(trial, corner.vdd, LOW_END, HIGH_END, BISECTIONS),
                       *readback, ".endc", ".end", ""])


def shift_search(corner, name, circuit, probes, path, pieces):
    """Bisection of the INP threshold shift; the offset of the cell under test."""
    vectors = [draw.vector_name(path, piece, INPUT_MODEL) for piece in pieces]
    control = search_control(corner, probes, vectors)
    text = run_paced(lambda refine: circuit(refine) + control, corner.folder, name, NOTES, minutes=60)
    trials = read_trials(tagged(text, "trial"), corner.vdd)
    search = bisect(trials, LOW_END, HIGH_END, BISECTIONS)
    for vector in vectors:
        draw.check_readback(text, vector, -trials[-1][0])
    return search


def added_offset(column, isolated):
    """Offset that the column adds to a cell, column minus isolated, in volts."""
    return column - isolated


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = corner_from_environment()
    extracted = corner.netlist
    defines(extracted, "sk_column")
    corner = dataclasses.replace(corner, netlist=with_bitcell(corner.folder, "trial", extracted))

    reference = schematic_input()
    pieces = input_pieces(extracted, "sk_bitcell", "inp", "n1", reference)
    isolated = shift_search(corner, "isolated", lambda refine: isolated_circuit(corner, "isolated", refine),
                            Probes("clkc", "q", "xdut.n3", "xdut.n4"), "xdut", pieces)
    print(f"isolated_mv = {isolated.offset * 1e3:.4f}")

    by_input = run_search(dataclasses.replace(corner, folder=corner.folder / "input"), "input", [])
    method_error = isolated.offset - by_input.offset
    print(f"isolated_input_mv = {by_input.offset * 1e3:.4f}")
    if abs(method_error) > METHOD_TOLERANCE:
        raise BenchError(f"the shift search reads {isolated.offset * 1e3:.4f} mV on the isolated cell "
                         f"and the input search {by_input.offset * 1e3:.4f} mV")

    for label, cell in (("edge", EDGE_CELL), ("middle", MIDDLE_CELL)):
        pieces = input_pieces(extracted, "sk_column", "vcm", column_net(cell, "n1"), reference)
        probes = Probes("clkc", f"q{cell}", f"xcolumn.{column_net(cell, 'n3')}",
                        f"xcolumn.{column_net(cell, 'n4')}")
        search = shift_search(corner, label, lambda refine: column_circuit(corner, label, cell, refine),
                              probes, "xcolumn", pieces)
        added = added_offset(search.offset, isolated.offset)
        print(f"{label}_mv = {search.offset * 1e3:.4f}")
        print(f"{label}_added_mv = {added * 1e3:.4f}")
        print(f"added_mv = {added * 1e3:.4f}")

    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"column offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
