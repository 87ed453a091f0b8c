#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py -- input-referred noise estimate of the bit cell
# ----------------------------------------------------------------------------
"""Estimate from .noise at the decision point, not a periodic noise analysis.

A transient read at +1 mV gives the integration time T (CLKC edge to the
stage-2 decision) and the common mode of nodes 1 and 2 at the decision.
The .noise run then holds nodes 1 and 2 at that voltage through noiseless
1 MH inductors, with CLK high, so the pair carries its integrating current
and the node impedance above a few kHz is the node capacitance alone.
The input-referred density is weighted by the integrator's window,
|sinc(pi f T)|^2, and integrated from 1 kHz (about one vote of 15 reads).
"""

import dataclasses
import math
import re
import resource
import sys
from pathlib import Path

from cellbench import (ROOT, SCHEMATIC, BenchError, CLOCK_DELAY_NS, corner_from_environment,
                       run_ngspice, run_paced, tagged, trial_circuit, with_bitcell)

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402
from offset import input_pieces  # noqa: E402

READ_STEP = 1e-3
START_HZ = 1e3
STOP_HZ = 1e10
POINTS_PER_DECADE = 40


# ----------------------------------------------------------------------------
# Window integral
# ----------------------------------------------------------------------------

def window_weight(frequency, window):
    x = math.pi * frequency * window
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def integrated_noise(spectrum, window):
    """rms of an input-referred density (V/sqrt(Hz)) seen through a window of T seconds."""
    if len(spectrum) < 2:
        raise BenchError("noise spectrum has fewer than two points")
    if window <= 0:
        raise BenchError(f"integration window {window} s is not positive")
    total = 0.0
    for (f0, s0), (f1, s1) in zip(spectrum, spectrum[1:]):
        if not f1 > f0:
            raise BenchError("noise spectrum frequencies do not increase")
        middle = math.sqrt(f0 * f1)
        total += (s0 * s0 + s1 * s1) / 2 * window_weight(middle, window) * (f1 - f0)
    return math.sqrt(total)


def read_spectrum(path):
    spectrum = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"unreadable spectrum line: {line.strip()}") from None
        if not (math.isfinite(density) and density >= 0):
            raise BenchError(f"bad noise density {words[1]} at {words[0]} Hz")
        spectrum.append((frequency, density))
    return spectrum


# ----------------------------------------------------------------------------
# Probe view of the cell
# ----------------------------------------------------------------------------

def probe_cell(netlist_text, cell="sk_bitcell", nodes=("n1", "n2")):
    """The cell's subcircuit again, with inner nodes added as ports."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    ports, body = match[1].split(), match[2]
    for node in nodes:
        if not re.search(rf"(?i)(?<![\w.]){node}(?![\w.])", body):
            raise BenchError(f"node {node} not found inside {cell}")
    return f".subckt {cell}_probe {' '.join(ports + list(nodes))}\n{body}.ends {cell}_probe\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def decision_point(corner):
    sample = CLOCK_DELAY_NS + 300
    half = corner.vdd / 2
    control = f""".control
set numdgt=10
alter vp dc = {READ_STEP / 2}
alter vn dc = {READ_STEP / 2}
tran 0.2n {sample}n
let s34 = v(xdut.n3) + v(xdut.n4)
let common = (v(xdut.n1) + v(xdut.n2)) / 2
meas tran tclk when v(clkc)={half} rise=1
meas tran tdec when s34={half} rise=1
meas tran vdec find common when s34={half} rise=1
meas tran qv find v(q) at={sample}n
echo point $&tclk $&tdec $&vdec $&qv
.endc
.end
"""
    notes = []
    text = run_paced(lambda refine: trial_circuit(corner, "noise decision point", refine=refine) + control,
                     corner.folder, "point", notes)
    for note in notes:
        print(f"note: {note}")
    rows = tagged(text, "point")
    if len(rows) != 1 or len(rows[0]) != 4:
        raise BenchError("decision point not printed")
    clock, decided, common, q = rows[0]
    if q < corner.vdd / 2:
        raise BenchError("the cell reads 0 at +1 mV")
    if not 0 < common < corner.vdd:
        raise BenchError(f"decision common mode {common} V is outside the rails")
    return decided - clock, common


def noise_density(corner, common, bitcell):
    pieces = [name for name, _ in input_pieces(draw.CellDraw(SCHEMATIC, "sk_bitcell"), bitcell, ("inp",))]
    bias = "\n".join(["let gm = 0", "let id = 0"] + [
        f"let {name} = {name} + @n.xdut.{piece}.nsg13_lv_nmos[{vector}]"
        for piece in pieces for name, vector in (("gm", "gm"), ("id", "ids"))])
    probe = probe_cell(Path(bitcell).read_text())
    (corner.folder / "probe.spice").write_text(probe)
    deck = f"""* noise at the decision point
.include {corner.header}
.include {corner.netlist}
.include probe.spice

vdda  vdda 0 {corner.vdd}
xdiv  vdda vcm 0 sk_divider
vp    inp vcm dc 0 ac 1
vn    vcm inn dc 0
vclk  clk 0 {corner.vdd}
vhold hold 0 {common}
lone  node1 hold 1meg
ltwo  node2 hold 1meg
xdut  clk inp inn q qb vdda 0 node1 node2 sk_bitcell_probe
xload bit q 0 0 0 0 0 vdda 0 sg13g2_mux4_1

.control
set numdgt=10
op
{bias}
echo bias $&gm $&id
noise v(node1, node2) vp dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
"""
    text = run_ngspice(deck, corner.folder, "noise")
    rows = tagged(text, "bias")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise BenchError("pair bias not printed")
    gm, current = rows[0]
    if current <= 0:
        raise BenchError(f"pair current {current} A is not positive")
    return read_spectrum(corner.folder / "spectrum.txt"), gm / current


def estimate(corner, bitcell):
    """Integrated noise (V), window (s), common mode (V) and gm/Id with one bit-cell netlist."""
    window, common = decision_point(corner)
    spectrum, gm_id = noise_density(corner, common, bitcell)
    return integrated_noise(spectrum, window), window, common, gm_id


def main():
    corner = corner_from_environment()

    # The row stays on the schematic, with the estimated wire loads; the
    # netlist that sign-off gives, extracted once the cell is drawn, is
    # estimated beside it.
    folder = corner.folder / "schematic"
    schematic = dataclasses.replace(corner, folder=folder,
                                    netlist=with_bitcell(folder, "cells", SCHEMATIC))
    sigma, window, common, gm_id = estimate(schematic, SCHEMATIC)
    folder = corner.folder / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    extracted, *_ = estimate(dataclasses.replace(corner, folder=folder), corner.netlist)

    print("note: noise is an estimate from .noise at the decision point; vn_in_mv is the schematic's")
    print(f"vn_in_mv = {sigma * 1e3:.4f}")
    print(f"vn_in_extracted_mv = {extracted * 1e3:.4f}")
    print(f"window_ns = {window * 1e9:.2f}")
    print(f"decision_common_v = {common:.4f}")
    print(f"gm_id = {gm_id:.2f}")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trials = 2")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
