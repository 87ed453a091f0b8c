#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py -- datasheet plots from sign-off bench logs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
DEFAULT_BUILD = ROOT / "build" / "signoff" / "sanctum_key"
DEFAULT_PLOTS = ROOT / "build" / "plots"
DEFAULT_OUT   = ROOT / "doc"

CORNERS        = ("typ", "slow", "fast")
DRAWS          = [f"mc{number:02d}" for number in range(1, 41)]
NOISE_LIMIT_MV = 0.8
WAKE_CORNER    = "slow"
WAKE_LIMIT_US  = 20

# Model points: name, VDDA (V), temperature (C)
HD_POINTS = (
    ("low_cold",  1.08,  0),
    ("low_hot",   1.08, 85),
    ("high_cold", 1.32,  0),
    ("high_hot",  1.32, 85),
)

# Figure size, 640 x 400 pixels
WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100
COLOURS   = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}

# Offsets are printed to 4 decimals and sigma to 3, so the sigma recomputed
# from the draws must agree with the printed one to well within this.
SIGMA_TOLERANCE_MV = 0.005


class PlotError(RuntimeError):
    pass


class MissingInput(PlotError):
    pass


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MissingInput(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def read_figures(path, names):
    """Values of the 'name = value' lines of a bench log, one line per name.

    A name is matched at the start of a line, so a line such as 'sigma_mv 14.8'
    or 'sigma_mv = n/a' counts as that figure's line and fails as garbled.
    """
    lines = read_lines(path)
    values = {}
    for name in names:
        found = [(number, line.strip()) for number, line in enumerate(lines, 1)
                 if re.match(rf"{re.escape(name)}(?!\w)", line.strip())]
        if not found:
            raise PlotError(f"{path}: no line {name} = ...")
        if len(found) > 1:
            raise PlotError(f"{path}: {len(found)} lines for {name}, lines {', '.join(str(n) for n, _ in found)}")
        number, line = found[0]
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\S+)", line)
        try:
            value = float(match[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: garbled line: {line}")
        values[name] = value
    return values


def bench_log(build, bench, corner):
    return Path(build) / "spec" / bench / corner / "command.log"


@dataclass
class Offsets:
    draws: list
    sigma: float
    nominal: float


def read_offsets(build, corners=CORNERS):
    """Offsets (mV) of the 40 draws, their sigma and the undrawn offset, by corner."""
    result = {}
    for corner in corners:
        path = bench_log(build, "offset", corner)
        names = [f"{draw}_mv" for draw in DRAWS]
        values = read_figures(path, names + ["sigma_mv", "nominal_mv"])
        draws = [values[name] for name in names]
        recomputed = statistics.stdev(draws)
        if abs(recomputed - values["sigma_mv"]) > SIGMA_TOLERANCE_MV:
            raise PlotError(f"{path}: sigma_mv = {values['sigma_mv']:g}, "
                            f"but the 40 draws give {recomputed:.4f} mV")
        result[corner] = Offsets(draws, values["sigma_mv"], values["nominal_mv"])
    return result


def read_noise(build, corners=CORNERS):
    """(schematic, extracted) noise estimates (mV rms) by corner."""
    result = {}
    for corner in corners:
        values = read_figures(bench_log(build, "noise", corner), ["vn_in_mv", "vn_in_extracted_mv"])
        result[corner] = (values["vn_in_mv"], values["vn_in_extracted_mv"])
    return result


def worst(values):
    """(corner, value) of the largest value of a corner dictionary."""
    if not values:
        raise PlotError("no values to pick the worst of")
    return max(values.items(), key=lambda item: item[1])


def read_intra_hd(build, corners=CORNERS):
    """Intra-Hamming distance (%) of the model by corner and point."""
    result = {}
    for corner in corners:
        names = [f"intra_hd_{point}_pct" for point, _, _ in HD_POINTS]
        values = read_figures(bench_log(build, "model", corner), names)
        for name, value in values.items():
            if not 0 <= value <= 100:
                raise PlotError(f"{bench_log(build, 'model', corner)}: {name} = {value:g} is not a percentage")
        result[corner] = {point: values[f"intra_hd_{point}_pct"] for point, _, _ in HD_POINTS}
    return result


# ----------------------------------------------------------------------------
# Wake-up trace
# ----------------------------------------------------------------------------

TRACE_VECTORS = ("v(pd)", "v(clk)", "v(bit)", "v(xdut.vdda_sw)", "v(xdut.vcm)")
WAKE_FIGURES  = ("vdd_v", "vdd_logic_v", "addressed_cell", "pd_release_us", "first_bit_us", "wake_us")


@dataclass
class Trace:
    time: list
    vectors: dict
    figures: dict


def read_trace(path):
    """Columns of a trace in wrdata's layout (wr_singlescale, wr_vecnames) and
    the figures of the log beside it."""
    import numpy as np

    lines = read_lines(path)
    if not lines:
        raise PlotError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise PlotError(f"{path}: the first line does not name the columns from time on")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}, line {number}: garbled line: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    columns = {name: data[:, column] for column, name in enumerate(names)}
    stage_two = sorted(name for name in names if re.fullmatch(r"v\(xdut\.xcol\.xcell\d+\.n[34]\)", name))
    missing = [name for name in TRACE_VECTORS if name not in columns]
    if missing or len(stage_two) != 2:
        raise PlotError(f"{path}: vectors missing: {' '.join(missing) or 'stage-2 outputs n3 and n4'}")

    figures = read_figures(Path(path).with_suffix(".log"), WAKE_FIGURES)
    cell = int(figures["addressed_cell"])
    if stage_two != [f"v(xdut.xcol.xcell{cell}.n3)", f"v(xdut.xcol.xcell{cell}.n4)"]:
        raise PlotError(f"{path}: stage-2 outputs are not those of cell {cell}")
    time = columns["time"]
    for name in ("pd_release_us", "first_bit_us"):
        if not time[0] <= figures[name] * 1e-6 <= time[-1]:
            raise PlotError(f"{name} = {figures[name]:g} lies outside the trace")
    return Trace(time, columns, figures)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8.5, "axes.titlesize": 9, "legend.fontsize": 7.5,
                         "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def new_figure(rows=1):
    plt = pyplot()
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                layout="constrained")
    return plt, figure, axes


def save(plt, figure, path):
    # No Software entry, so a rerun with another matplotlib writes the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def offset_histogram(build, path):
    offsets = read_offsets(build)
    every = [value for corner in CORNERS for value in offsets[corner].draws]
    low = 5 * math.floor(min(every) / 5)
    high = 5 * math.ceil(max(every) / 5)
    bins = [low + 2.5 * k for k in range(int((high - low) / 2.5) + 1)]

    plt, figure, axes = new_figure()
    typ = offsets["typ"]
    axes.hist(typ.draws, bins=bins, color=COLOURS["typ"], alpha=0.45, edgecolor=COLOURS["typ"],
              label=f"typ, sigma {typ.sigma:.2f} mV")
    for corner in CORNERS[1:]:
        axes.hist(offsets[corner].draws, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, sigma {offsets[corner].sigma:.2f} mV")
    axes.axvline(typ.nominal, color="black", linewidth=0.8, linestyle=":",
                 label=f"undrawn cell, typ ({typ.nominal:.3f} mV)")
    axes.set_xlabel("Offset Vos (mV)")
    axes.set_ylabel("Draws per 2.5 mV bin")
    axes.set_title("Bit-cell offset of 40 mismatch draws, extracted cell (offset bench, bisection)")
    axes.legend(loc="upper left")
    save(plt, figure, path)


def noise_corners(build, path):
    noise = read_noise(build)
    positions = range(len(CORNERS))
    schematic = [noise[corner][0] for corner in CORNERS]
    extracted = [noise[corner][1] for corner in CORNERS]
    corner, value = worst({corner: noise[corner][0] for corner in CORNERS})

    plt, figure, axes = new_figure()
    axes.plot(positions, schematic, "o", color="tab:blue", markersize=7, label="schematic cell (judged)")
    axes.plot(positions, extracted, "s", color="tab:orange", markersize=6, label="extracted cell (not judged)")
    axes.axhline(NOISE_LIMIT_MV, color="tab:red", linewidth=1.0,
                 label=f"limit {NOISE_LIMIT_MV:g} mV rms")
    axes.annotate(f"worst {value:.4f} mV", (CORNERS.index(corner), value), textcoords="offset points",
                  xytext=(-8, 6), ha="right", fontsize=7.5)
    axes.set_xticks(list(positions), CORNERS)
    axes.set_xlim(-0.4, len(CORNERS) - 0.6)
    axes.set_ylim(0, 1.0)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Input-referred noise (mV rms)")
    axes.set_title("Input noise of the bit cell, estimate from .noise at the decision point (noise bench)")
    axes.legend(loc="lower right")
    save(plt, figure, path)


def wake_slow(plots, path):
    trace = read_trace(Path(plots) / f"wake_{WAKE_CORNER}.txt")
    figures = trace.figures
    cell = int(figures["addressed_cell"])
    time = trace.time * 1e6
    vectors = trace.vectors
    release, first = figures["pd_release_us"], figures["first_bit_us"]

    plt, figure, (logic, analog) = new_figure(rows=2)
    logic.plot(time, vectors["v(pd)"], color="black", label="PD")
    logic.plot(time, vectors["v(clk)"], color="tab:gray", linewidth=0.8, label="CLK")
    logic.plot(time, vectors["v(bit)"], color="tab:purple", label="BIT")
    logic.set_ylabel("VDD domain (V)")

    analog.plot(time, vectors["v(xdut.vdda_sw)"], color="tab:red", label="VDDA_SW")
    analog.plot(time, vectors["v(xdut.vcm)"], color="tab:blue", label="VCM")
    for node, colour in (("n3", "tab:green"), ("n4", "tab:orange")):
        analog.plot(time, vectors[f"v(xdut.xcol.xcell{cell}.{node})"], color=colour, linewidth=0.9,
                    label=f"cell {cell} {node}")
    analog.set_ylabel("VDDA domain (V)")
    analog.set_xlabel("Time (us)")

    for axes in (logic, analog):
        axes.axvline(release, color="black", linestyle=":", linewidth=0.9)
        axes.axvline(first, color="tab:red", linestyle="--", linewidth=0.9)
        axes.set_ylim(-0.1, 1.6)
        axes.legend(loc="upper right", ncols=4)
    logic.annotate("PD released", (release, 0.6), xytext=(-4, 0), textcoords="offset points",
                   ha="right", fontsize=7.5)
    logic.annotate(f"first valid bit, {figures['wake_us']:.3f} us\nafter PD (limit {WAKE_LIMIT_US} us)",
                   (first, 0.6), xytext=(4, 0), textcoords="offset points", fontsize=7.5,
                   backgroundcolor="white")
    logic.set_xlim(time[0], time[-1])
    logic.set_title(f"Macro wake-up at {WAKE_CORNER}, {figures['vdd_v']:g} V, extracted cells "
                    f"(macro bench, first segment)")
    save(plt, figure, path)


def intra_hd(build, path):
    hd = read_intra_hd(build)
    temperatures = sorted({temperature for _, _, temperature in HD_POINTS})
    supplies = sorted({supply for _, supply, _ in HD_POINTS})
    styles = dict(zip(supplies, ("--", "-")))

    plt, figure, axes = new_figure()
    for corner in CORNERS:
        for supply in supplies:
            points = [(temperature, hd[corner][name]) for name, volts, temperature in HD_POINTS
                      if volts == supply]
            axes.plot(*zip(*points), styles[supply], marker="o", color=COLOURS[corner],
                      label=f"{corner}, {supply:.2f} V")
    axes.set_xticks(temperatures)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Intra-Hamming distance (%)")
    axes.set_ylim(bottom=0)
    axes.set_title("Intra-Hamming distance against supply and temperature, from the model (model bench)")
    axes.legend(loc="upper left", ncols=3, title="corner, VDDA", title_fontsize=7.5)
    save(plt, figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTS = {
    "offset_histogram": ("build", offset_histogram),
    "noise_corners":    ("build", noise_corners),
    "wake_slow":        ("plots", wake_slow),
    "intra_hd":         ("build", intra_hd),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off build folder")
    parser.add_argument("build", nargs="?", type=Path, default=DEFAULT_BUILD, help="sign-off build folder")
    parser.add_argument("--plots", type=Path, default=DEFAULT_PLOTS, help="folder of the wake-up trace")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder the PNGs are written to")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="write this plot alone")
    options = parser.parse_args(argv)

    if not options.build.is_dir():
        print(f"plot: {options.build} is not a folder", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in options.only or PLOTS:
        source, make = PLOTS[name]
        target = options.out / f"{name}.png"
        try:
            make(options.build if source == "build" else options.plots, target)
        except MissingInput as error:
            failed += 1
            print(f"plot: {target.name} skipped, an input is missing: {error}", file=sys.stderr)
        except PlotError as error:
            failed += 1
            print(f"plot: {target.name} not written: {error}", file=sys.stderr)
        else:
            print(f"plot: {target} written")
    if failed:
        print(f"plot: {failed} of {len(options.only or PLOTS)} plots not written", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
