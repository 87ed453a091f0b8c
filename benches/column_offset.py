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

from cellbench import (ROOT, SCHEMATIC, BenchError, CLOCK_DELAY_NS, EDGE_NS, corner_from_environment,
                       defines, edge_windows, pacer, run_paced, search_pacing, tagged, trial_circuit, with_bitcell,
                       without_idle_devices)
import offset
from offset import NEAR_REACH, NOTES, Probes, Slope, Window, count, print_counts, read_search, run_search

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

CELLS = 64
DUMMIES = 2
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
FULL = Window(LOW_END, HIGH_END, BISECTIONS)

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


def latch_pairs(netlist):
    """Net pairs of the cross-coupled PMOS on VDDA_SW in the column, one per SR latch."""
    pull_ups = set()
    for device in draw.read_cell(netlist, "sk_column"):
        if device.model != "sg13_lv_pmos":
            continue
        if device.source == "vdda_sw":
            pull_ups.add((device.drain, device.gate))
        elif device.drain == "vdda_sw":
            pull_ups.add((device.source, device.gate))
    return sorted((one, other) for one, other in pull_ups if one < other and (other, one) in pull_ups)


def dummy_latches(netlist, cells=CELLS, dummies=DUMMIES):
    """Output pairs of the end dummies, the latches on neither Q nor QB of a cell.

    The extraction names none of the dummies' nets, so their latches are
    found by their devices. Which net of a pair is Q does not matter.
    """
    named = {f"q{number}" for number in range(cells)} | {f"qb{number}" for number in range(cells)}
    pairs = latch_pairs(netlist)
    cell_pairs = [pair for pair in pairs if set(pair) <= named]
    dummy_pairs = [pair for pair in pairs if not set(pair) & named]
    if len(cell_pairs) != cells or len(dummy_pairs) != dummies or len(pairs) != cells + dummies:
        raise BenchError(f"{netlist}: {len(pairs)} output latches in sk_column, {len(cell_pairs)} on cell "
                         f"outputs and {len(dummy_pairs)} unnamed, not {cells} and {dummies}")
    return dummy_pairs


def flat_probes(text, path):
    """Probes v(path.n) of a bench text rewritten for a flat extraction, v(path_n)."""
    return text.replace(f"v({path}.", f"v({path}_")


# ----------------------------------------------------------------------------
# Trial circuits
# ----------------------------------------------------------------------------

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
    return trial_circuit(corner, title, refine=refine, pacing=search_pacing(corner))


def column_ports(cell, cells=CELLS):
    """Nodes on the ports of sk_column with only `cell` clocked."""
    clocks = ["clkc" if number == cell else "0" for number in range(cells)]
    outputs = [f"q{number}" for number in range(cells)]
    return clocks + outputs + ["vcm", "vdda", "0"]


def column_circuit(corner, title, cell, dummies, refine=1.0, cells=CELLS):
    """The single-cell bench with the column in place of the cell.

    Only `cell` is clocked and loaded; the idle cells hold CLKC at 0 and
    start, like the cell read, from a stored 0. The dummies' latches are set
    too, because the operating point leaves a latch that no .ic holds at its
    metastable point, from which it can flip at any time in a trial.
    """
    path = f"xcolumn.xcell{cell}"
    ports = column_ports(cell, cells)
    instance = ["xcolumn"] + [f"+ {' '.join(ports[start:start + 16])}" for start in range(0, len(ports), 16)]
    instance.append("+ sk_column")
    initial = [f".ic v(q{number})=0 v(xcolumn.qb{number})={corner.vdd}" for number in range(cells)]
    initial += [f".ic v(xcolumn.{low})=0 v(xcolumn.{high})={corner.vdd}" for low, high in dummies]

    text = trial_circuit(corner, title, paced=False, pacing=search_pacing(corner))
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
# Searches
# ----------------------------------------------------------------------------

def shift_probes(probes, vectors):
    """probes with the step vm applied as a threshold shift of -vm on every vector."""
    apply = ("let shift = -vm", *(f"alter {vector} = shift" for vector in vectors))
    return dataclasses.replace(probes, apply=apply)


def shift_search(corner, name, circuit, probes, path, pieces, guess, reach, slope):
    """Search of the INP threshold shift; the offset of the cell under test."""
    vectors = [draw.vector_name(path, piece, INPUT_MODEL) for piece in pieces]
    readback = [f"print {vector}" for vector in vectors]
    control = offset.search_control(corner, [], readback, -guess, reach, slope.bound(),
                                    shift_probes(probes, vectors), full=FULL)
    text = run_paced(lambda refine: circuit(refine) + control, corner.folder, name, NOTES, minutes=60)
    search = read_search(text, corner.vdd, FULL)
    count(search, text)
    last = tagged(text, "trial")[-1][0]
    for vector in vectors:
        draw.check_readback(text, vector, -last)
    slope.learn(tagged(text, "analog"), -search.offset)
    if search.widened:
        NOTES.append(f"{corner.name} {name}: offset outside the windows from {guess * 1e3:.3f} mV, "
                     f"searched over the full range")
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
    active, note = without_idle_devices(extracted, corner.folder)
    NOTES.append(note)
    corner = dataclasses.replace(corner, netlist=with_bitcell(corner.folder, "trial", active))
    slope = Slope()

    # Searches start from the isolated cell's offset, then from the edge
    # cell's, and reach over the added offset that the column may hold.
    reference = schematic_input()
    pieces = input_pieces(extracted, "sk_bitcell", "inp", "n1", reference)
    isolated = shift_search(corner, "isolated", lambda refine: isolated_circuit(corner, "isolated", refine),
                            Probes("clkc", "q", "xdut.n3", "xdut.n4"), "xdut", pieces, 0.0, offset.WIDE_REACH, slope)
    print(f"isolated_mv = {isolated.offset * 1e3:.4f}")

    by_input = run_search(dataclasses.replace(corner, folder=corner.folder / "input"), "input", [],
                          guess=isolated.offset, reach=NEAR_REACH, slope=slope)
    method_error = isolated.offset - by_input.offset
    print(f"isolated_input_mv = {by_input.offset * 1e3:.4f}")
    if abs(method_error) > METHOD_TOLERANCE:
        raise BenchError(f"the shift search reads {isolated.offset * 1e3:.4f} mV on the isolated cell "
                         f"and the input search {by_input.offset * 1e3:.4f} mV")

    dummies = dummy_latches(extracted)
    guess = isolated.offset
    for label, cell in (("edge", EDGE_CELL), ("middle", MIDDLE_CELL)):
        pieces = input_pieces(extracted, "sk_column", "vcm", column_net(cell, "n1"), reference)
        probes = Probes("clkc", f"q{cell}", f"xcolumn.{column_net(cell, 'n3')}", f"xcolumn.{column_net(cell, 'n4')}")
        search = shift_search(corner, label, lambda refine: column_circuit(corner, label, cell, dummies, refine),
                              probes, "xcolumn", pieces, guess, NEAR_REACH, slope)
        added = added_offset(search.offset, isolated.offset)
        print(f"{label}_mv = {search.offset * 1e3:.4f}")
        print(f"{label}_added_mv = {added * 1e3:.4f}")
        print(f"{label}_trials = {search.trials}")
        print(f"added_mv = {added * 1e3:.4f}")
        guess = search.offset

    print_counts()
    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"column offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
