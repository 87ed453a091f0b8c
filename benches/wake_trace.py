#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_trace.py -- macro wake-up waveforms for the datasheet
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import resource
import sys
from pathlib import Path

import macro
from cellbench import ROOT, BenchError, Corner
from crossings import startup
from segments import crossing, run_transient, value_at

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

DEFAULT_RUN   = ROOT / "build" / "signoff" / "sanctum_key"
PLOTS         = ROOT / "build" / "plots"
CORNER        = "slow"
TRACE_VECTORS = ("v(pd)", "v(clk)", "v(xdut.vdda_sw)", "v(xdut.vcm)", "v(bit)")


# ----------------------------------------------------------------------------
# Corner of the sign-off run
# ----------------------------------------------------------------------------

def header_value(text, pattern, path):
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path} gives {pattern!r} {len(found)} times, not once")
    return float(found[0])


def run_corner(run_folder, name):
    """The macro bench's corner as the sign-off run wrote it, run in build/plots."""
    source = Path(run_folder) / "spec" / "macro" / name
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    text = header.read_text()
    vdd = header_value(text, r"^\.param\s+vdd\s*=\s*([\d.eE+-]+)\s*$", header)
    vdd_logic = header_value(text, r"^\.param\s+vdd_logic\s*=\s*([\d.eE+-]+)\s*$", header)
    temp = header_value(text, r"^\.temp\s+([\d.eE+-]+)\s*$", header)
    return Corner(name, vdd, vdd_logic, temp, header, netlist, PLOTS / f"wake_{name}")


# ----------------------------------------------------------------------------
# Wake-up marks
# ----------------------------------------------------------------------------

def wake_marks(waves, schedule, stop, vdd, vdd_logic):
    """PD release and the first valid decision (s), judged as the macro bench
    judges them, with VCM's last edge in the segment as its settled value."""
    time = waves.time
    first = macro.cell_path(schedule.order[0])
    before = macro.SAMPLE_BEFORE_FALL
    edges = [edge for edge in range(1, len(schedule.rises)) if (schedule.rises[edge] - before) * 1e-6 <= stop]
    if not edges or edges[-1] <= schedule.first_read:
        raise BenchError("the segment ends before the first scheduled read")
    vcm = {edge: value_at(time, waves["v(xdut.vcm)"], (schedule.rises[edge] - before) * 1e-6) for edge in edges}
    rail = {edge: value_at(time, waves["v(xdut.vdda_sw)"], (schedule.rises[edge] - before) * 1e-6) for edge in edges}

    settled = macro.settled_edge(edges, vcm.__getitem__, rail.__getitem__, vcm[edges[-1]], vdd, schedule.first_read)

    decision = waves[f"v({first}.n3)"] + waves[f"v({first}.n4)"]
    decided = crossing(time, decision, vdd / 2, schedule.rises[settled] * 1e-6)
    if decided is None or decided > schedule.fall(settled) * 1e-6:
        raise BenchError("the first read after wake-up did not decide before CLK fell")
    release = crossing(time, waves["v(pd)"], vdd_logic / 2, 0.0, rising=False)
    if release is None:
        raise BenchError("PD is never released")
    return release, decided, settled


# ----------------------------------------------------------------------------
# Trace file
# ----------------------------------------------------------------------------

def write_trace(path, waves, names):
    """Columns as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    columns = [waves.time] + [waves[name] for name in names]
    lines = [" ".join(f"{name:<20s}" for name in ["time", *names]).rstrip()]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def log_seconds(logs, label):
    total = 0.0
    for text in logs:
        found = re.findall(rf"^{label}\s*=\s*([\d.eE+-]+)", text, re.M)
        if not found:
            raise BenchError(f"ngspice printed no '{label}'")
        total += float(found[-1])
    return total


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="First segment of the macro bench, waveforms kept")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN, help="sign-off build folder")
    parser.add_argument("--corner", default=CORNER)
    options = parser.parse_args(argv)

    corner = run_corner(options.run, options.corner)
    corner.folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    init = PLOTS / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(startup(pdk_root))
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    # Classification, as the macro bench makes it
    cell_draw = draw.CellDraw(macro.SCHEMATIC, "sk_bitcell")
    divider_draw = draw.CellDraw(macro.DIVIDER, "sk_divider")
    notes = []
    start = child_cpu()
    signs = macro.classification(corner, cell_draw, divider_draw, notes)
    classify_cpu = child_cpu() - start
    schedule = macro.make_schedule(signs)
    addressed = schedule.order[0]

    # First segment
    alters = divider_draw.alters("macro", 0, "xdut.xdiv", corner.netlist)
    for cell in range(macro.CELLS):
        alters += cell_draw.alters("macro", cell, macro.cell_path(cell), corner.netlist)
    readback = cell_draw.readback("macro", 0, macro.cell_path(0), corner.netlist)
    stage_two = [f"v({macro.cell_path(addressed)}.{node})" for node in ("n3", "n4")]
    names = [*TRACE_VECTORS, *stage_two]
    column, column_note = macro.without_end_dummies(macro.COLUMN, corner.folder)
    notes.append(column_note)
    run = dataclasses.replace(macro.macro_transient(corner, schedule, alters, readback[0], column), keep=names)
    stop = macro.segment_boundaries(schedule)[0]
    waves, logs, statistics = run_transient(run, [], stop)
    for text in logs:
        draw.check_readback(text, readback[1], readback[2])
    if "Transient op started" in logs[0]:
        notes.append("the operating point at t = 0 came from ngspice's power-on transient (optran)")

    release, decided, settled = wake_marks(waves, schedule, stop, corner.vdd, corner.vdd_logic)
    trace = PLOTS / f"wake_{corner.name}.txt"
    write_trace(trace, waves, names)

    lines = [f"note: {note}" for note in notes + statistics.notes]
    lines += [
        f"corner = {corner.name}",
        f"vdd_v = {corner.vdd:g}",
        f"vdd_logic_v = {corner.vdd_logic:g}",
        f"addressed_cell = {addressed}",
        f"stop_us = {stop * 1e6:.3f}",
        f"pd_release_us = {release * 1e6:.4f}",
        f"first_bit_edge = {settled}",
        f"first_bit_us = {decided * 1e6:.4f}",
        f"wake_us = {(decided - release) * 1e6:.3f}",
        f"points = {len(waves.time)}",
        f"classify_cpu_s = {classify_cpu:.1f}",
        f"transient_cpu_s = {statistics.cpu_s:.1f}",
        f"ngspice_analysis_s = {log_seconds(logs, 'Total analysis time [(]seconds[)]'):.1f}",
        f"ngspice_elapsed_s = {log_seconds(logs, 'Total elapsed time [(]seconds[)]'):.1f}",
        f"segment_reruns = {statistics.reruns}",
    ]
    (PLOTS / f"wake_{corner.name}.log").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"trace written to {trace}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"wake trace failed: {error}", file=sys.stderr)
        sys.exit(1)
