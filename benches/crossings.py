#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py -- shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cellbench import ROOT, BenchError, corner_from_environment, run_ngspice

CONFIG = ROOT / "signoff" / "sanctum_key.toml"
PD_DECK = ROOT / "benches" / "pd.sp"
RUNS = ROOT / "build" / "crossings"
PAGE = ROOT / "doc" / "crossings.md"
KIT = "ihp-sg13g2"
SEED = 1
LATE_COMMAND = "python3 benches/crossings.py --late-cell"
LATE_MINUTES = 10
DECK_MINUTES = 30


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    process: str
    passives: str
    vdd: float
    vdd_logic: float
    temp: float

    @property
    def benches(self):
        # The clocked benches need the logic supply, so only the deck runs without it.
        return ("noise", "late", "pd") if self.vdd_logic > 0 else ("pd",)


CROSSINGS = (
    Crossing("slow_cold",      "slow and cold",                "ss", "wcs", 1.08, 1.08,  0),
    Crossing("fast_hot_low",   "fast and hot at low supply",   "ff", "bcs", 1.08, 1.08, 85),
    Crossing("vdda_high",      "supplies apart",               "tt", "typ", 1.32, 1.08, 27),
    Crossing("vdd_high",       "supplies apart, reversed",     "tt", "typ", 1.08, 1.32, 27),
    Crossing("vdd_absent",     "VDD absent",                   "ff", "bcs", 1.32, 0.00, 85),
    Crossing("ss_bcs",         "passives against transistors", "ss", "bcs", 1.20, 1.20, 27),
    Crossing("ff_wcs",         "passives against transistors", "ff", "wcs", 1.20, 1.20, 27),
)


# ----------------------------------------------------------------------------
# Figures and limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    maximum: float = None
    source: str = ""
    digits: int = None
    scale: float = 1.0
    origin: str = "schematic"

    def shown(self, value):
        """value in the page's unit, to fixed digits or else three significant ones."""
        value *= self.scale
        if self.digits is not None:
            return f"{value:.{self.digits}f}"
        if value == 0:
            return "0"
        return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


DRAWN = "extracted cell, schematic periphery"

FIGURES = (
    Figure("noise", "vn_in_mv", "Input-referred noise", "mV rms", 0.8, "specification", 3,
           origin="schematic, estimate from .noise"),
    Figure("noise", "vn_in_extracted_mv", "Input-referred noise, extracted cell", "mV rms", digits=3,
           origin="extracted, estimate from .noise"),
    Figure("noise", "window_ns", "Integration window at +1 mV", "ns", 500, "high phase", 1),
    Figure("noise", "decision_common_v", "Common mode of nodes 1 and 2 at the decision", "V", digits=3),
    Figure("noise", "gm_id", "Input pair gm/Id", "1/V", digits=1),
    Figure("late", "late_shift_mv", "Threshold shift of the late cell (4 sigma)", "mV", digits=1,
           origin=DRAWN),
    Figure("late", "late_decision_ns", "Decision at +3 mV, pair 4 sigma slow", "ns", 450, "project", 1,
           origin=DRAWN),
    Figure("pd", "vdda_na", "Power-down current of VDDA", "nA", 50, "specification", origin=DRAWN),
    Figure("pd", "vdd_na", "Power-down leakage of VDD", "nA", origin=DRAWN),
    Figure("pd", "vdda_sw_mv", "VDDA_SW in power-down", "mV", origin=DRAWN),
    Figure("pd", "bit_max", "Highest BIT in power-down", "uV", digits=2, scale=1e6, origin=DRAWN),
)

LIMIT_TEXT = {
    "specification": "at most {:g} (specification)",
    "project": "at most {:g} (project)",
    "high phase": "below {:g} (high phase)",
}

BENCH_TITLES = {"noise": "noise bench", "late": "late-cell trial", "pd": "power-down deck"}


def figure_names(bench):
    return [figure.name for figure in FIGURES if figure.bench == bench]


NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(text, names):
    """The figures 'name = number' among a bench's output; each must be there once at least."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match or match[1].lower() not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure is not a number: {line.strip()}")
        found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"printed no {', '.join(missing)}")
    return found


def misses(figure, value):
    if figure.maximum is None:
        return False
    if figure.source == "high phase":
        return value >= figure.maximum
    return value > figure.maximum


# ----------------------------------------------------------------------------
# Set-up of a crossing
# ----------------------------------------------------------------------------

def has_section(path, section):
    return re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", path.read_text(errors="replace")) is not None


def header(crossing, pdk_root, includes=(), options=""):
    """Model header of a crossing, as signoff writes it for a corner."""
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    diodes = crossing.process if crossing.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{crossing.process}"), ("MOShv", f"mos_{crossing.process}"),
                ("RES", f"res_{crossing.passives}"), ("CAP", f"cap_{crossing.passives}"),
                ("HBT", f"hbt_{crossing.passives}"), ("DIO", f"dio_{diodes}"))
    lines = [f"* {crossing.name}"]
    for file, section in sections:
        library = models / f"corner{file}.lib"
        if not library.is_file():
            raise BenchError(f"{library} is missing")
        if not has_section(library, section):
            raise BenchError(f"{library} has no section {section}")
        lines.append(f".lib {library} {section}")
    pads = models / "sg13g2_bondpad.lib"
    if not pads.is_file():
        raise BenchError(f"{pads} is missing")
    lines += [f".include {pads}",
              f".option seed={SEED} {options}".rstrip(),
              f".temp {crossing.temp:g}",
              f".param vdd={crossing.vdd:g}",
              f".param vdd_logic={crossing.vdd_logic:g}"]
    for include in includes:
        path = Path(include.replace("$PDK_ROOT", str(pdk_root)))
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def startup(pdk_root, extra=()):
    """ngspice start-up file with the kit's OSDI models, one thread."""
    osdi = sorted((Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models under {pdk_root}/{KIT}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def cell_netlist(title, paths):
    parts = [f"* {title}"]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def deck_body(path):
    """A plain deck without its title and .end, its includes made absolute."""
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", line)
        if match and not Path(match[1]).is_absolute():
            near = path.parent / match[1]
            target = near if near.exists() else ROOT / match[1]
            if not target.is_file():
                raise BenchError(f"{path}: {match[1]} is missing")
            line = f".include {target}"
        body.append(line)
    return "\n".join(body) + "\n"


def environment(crossing, folder):
    return {
        "SIGNOFF_CORNER": crossing.name,
        "SIGNOFF_PROCESS": crossing.process,
        "SIGNOFF_VDD": f"{crossing.vdd:g}",
        "SIGNOFF_VDD_LOGIC": f"{crossing.vdd_logic:g}",
        "SIGNOFF_TEMP": f"{crossing.temp:g}",
        "SIGNOFF_RES": crossing.passives,
        "SIGNOFF_CAP": crossing.passives,
        "SIGNOFF_HBT": crossing.passives,
        "SIGNOFF_SEED": "",
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
    }


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    pdk_root: Path
    leaves: dict
    benches: dict
    includes: list = field(default_factory=list)
    options: str = ""
    init: list = field(default_factory=list)

    def header(self, crossing):
        return header(crossing, self.pdk_root, self.includes, self.options)


def extracted(cell, root=ROOT):
    """The extraction that the cell's own sign-off made, which must be newer than its layout."""
    name = cell["name"]
    path = root / "build" / "signoff" / name / "netlists" / f"{name}.spice"
    layout = root / cell["layout"]
    if not path.is_file() or not layout.is_file() or path.stat().st_mtime < layout.stat().st_mtime:
        raise BenchError(f"no extraction of {name} newer than {cell['layout']}; "
                         f"run make layout, then signoff run signoff/{name}.toml")
    return path


def read_setup(config=CONFIG, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    data = tomllib.loads(config.read_text())
    # An undrawn leaf is taken from the netlisting that keeps its estimated
    # wire loads; a drawn leaf, as in sign-off, is taken extracted.
    leaves = {cell["name"]: (extracted(cell) if "layout" in cell
                             else ROOT / "build" / "netlists" / f"{cell['name']}.spice")
              for cell in data.get("cell", [])}
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    if "noise" not in benches or "command" not in benches["noise"]:
        raise BenchError(f"{config} has no noise command bench")
    spice = data.get("spice", {})
    init = [f"osdi '{ROOT / path}'" for path in spice.get("osdi", [])] + [str(line) for line in spice.get("init", [])]
    return Setup(Path(pdk_root), leaves, benches, spice.get("include", []), spice.get("options", ""), init)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    crossing: Crossing
    bench: str
    folder: Path
    command: str = ""
    values: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    error: str = ""
    seconds: float = 0.0


def run_command(crossing, bench, command, cells, setup, folder, minutes):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(setup.header(crossing))
    (folder / "cells.spice").write_text(cell_netlist(f"cells of the {bench} run", cells))
    variables = os.environ | environment(crossing, folder)
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=variables,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ran over {minutes:g} minutes") from None
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no message").splitlines()[-1]
        raise BenchError(f"exited {done.returncode}: {last}")
    return done.stdout


def run_one(crossing, bench, setup, runs=RUNS):
    folder = runs / crossing.name / bench
    run = Run(crossing, bench, folder)
    start = time.monotonic()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        if bench == "pd":
            run.command = "ngspice -b pd.sp"
            folder.mkdir(parents=True)
            (folder / "header.spice").write_text(setup.header(crossing))
            (folder / "cells.spice").write_text(cell_netlist("leaf cells", setup.leaves.values()))
            deck = (f"sanctum-key power-down current at {crossing.name}\n"
                    f".include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
                    f"{deck_body(PD_DECK)}.end\n")
            minutes = setup.benches.get("pd", {}).get("minutes", DECK_MINUTES)
            text = run_ngspice(deck, folder, "pd", minutes)
        else:
            settings = setup.benches["offset" if bench == "late" else bench]
            cells = [setup.leaves[name] for name in settings.get("cell", [])]
            run.command = LATE_COMMAND if bench == "late" else settings["command"]
            minutes = LATE_MINUTES if bench == "late" else settings.get("minutes", DECK_MINUTES)
            text = run_command(crossing, bench, run.command, cells, setup, folder, minutes)
            run.notes = [line[5:].strip() for line in text.splitlines() if line.startswith("note:")]
        run.values = read_figures(text, figure_names(bench))
    except KeyError as error:
        run.error = f"{error} is not in {CONFIG.relative_to(ROOT)}"
    except (BenchError, OSError) as error:
        run.error = str(error) or type(error).__name__
    run.seconds = time.monotonic() - start
    return run


def report(run):
    figures = ", ".join(f"{name}={value:g}" for name, value in run.values.items())
    print(f"{run.crossing.name} {run.bench} ({run.seconds:.0f} s): "
          f"{'failed: ' + run.error if run.error else figures}", flush=True)


def run_all(setup, jobs):
    # Longest runs first, so the two workers finish together
    work = [(crossing, bench) for bench in ("pd", "noise", "late") for crossing in CROSSINGS
            if bench in crossing.benches]

    def one(item):
        run = run_one(*item, setup)
        report(run)
        return run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, work))


# ----------------------------------------------------------------------------
# Late-cell trial, run as a command bench
# ----------------------------------------------------------------------------

def late_cell():
    import offset
    from offset import draw
    corner = corner_from_environment()
    try:
        cell_draw = draw.CellDraw(offset.SCHEMATIC, "sk_bitcell")
        divider_draw = draw.CellDraw(offset.DIVIDER, "sk_divider")
        decided, shift = offset.late_decision(corner, cell_draw, divider_draw)
    except draw.DrawError as error:
        raise BenchError(str(error)) from None
    print(f"late_shift_mv = {shift * 1e3:.2f}")
    print(f"late_decision_ns = {decided * 1e9:.2f}")
    for note in offset.NOTES:
        print(f"note: {note}")


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head} with uncommitted changes" if dirty else f"commit {head}"


def table(header_row, rows):
    widths = [max(len(str(row[k])) for row in [header_row, *rows]) for k in range(len(header_row))]
    line = lambda row: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"
    return "\n".join([line(header_row), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
                      *map(line, rows)])


def crossing_title(crossing):
    if crossing.title == "passives against transistors":
        return f"{crossing.title}, {crossing.process} with {crossing.passives}"
    return crossing.title


def miss_list(runs):
    found = []
    for run in runs:
        where = f"{run.crossing.name}, {BENCH_TITLES[run.bench]}"
        if run.error:
            found.append(f"{where}: the run failed ({run.error}).")
            continue
        for figure in FIGURES:
            if figure.bench == run.bench and misses(figure, run.values[figure.name]):
                verb = "not below" if figure.source == "high phase" else "over"
                found.append(f"{where}: {figure.label} is {figure.shown(run.values[figure.name])} "
                             f"{figure.unit}, {verb} the limit of {figure.maximum:g} {figure.unit} ({figure.source}).")
    return found


def page(runs, command, source, noise_command):
    by_place = {(run.crossing.name, run.bench): run for run in runs}
    names = [crossing.name for crossing in CROSSINGS]

    crossing_rows = [(crossing.name, crossing_title(crossing), crossing.process, crossing.passives,
                      f"{crossing.vdd:.2f}", f"{crossing.vdd_logic:.2f}", f"{crossing.temp:g}",
                      ", ".join(crossing.benches)) for crossing in CROSSINGS]

    figure_rows = []
    for figure in FIGURES:
        limit = LIMIT_TEXT[figure.source].format(figure.maximum) if figure.maximum is not None else "reported"
        cells = []
        for name in names:
            run = by_place.get((name, figure.bench))
            if run is None:
                cells.append("n/a")
            elif run.error:
                cells.append("failed")
            else:
                value = run.values[figure.name]
                cells.append(figure.shown(value) + (" (miss)" if misses(figure, value) else ""))
        figure_rows.append((f"{figure.label} ({figure.unit})", limit, figure.origin, *cells))

    found = miss_list(runs)
    notes = sorted({f"{run.crossing.name}, {BENCH_TITLES[run.bench]}: {note}" for run in runs
                    for note in run.notes if not note.startswith("noise is an estimate")})
    run_rows = [("noise", noise_command, "build/crossings/CROSSING/noise/command.log"),
                ("late", LATE_COMMAND, "build/crossings/CROSSING/late/command.log"),
                ("pd", "ngspice -b pd.sp", "build/crossings/CROSSING/pd/pd.log")]
    time_rows = []
    for bench in ("noise", "late", "pd"):
        cells = []
        for name in names:
            run = by_place.get((name, bench))
            cells.append("n/a" if run is None else f"{run.seconds:.0f}")
        time_rows.append((BENCH_TITLES[bench], *cells))

    text = f"""# sanctum-key crossing runs

This page is written by benches/crossings.py (`make crossings`). Change the script or run it again rather than edit the page.

The sign-off corners move process, supply and temperature together. The crossings below pull them apart within the ranges of the specification (1.08 to 1.32 V on either supply, 0 to 85 C), so that a block which only works while its supplies track, or while its passives follow its transistors, is seen. Each block's shortest bench is run once at each crossing, outside CI. The bit cell is the extraction of its layout that its own sign-off made (build/signoff/sk_bitcell/netlists), as in sign-off, and the other leaves are their schematic netlists with estimated wire loads; the noise bench gives its schematic figure beside the extracted one, as in sign-off. The page was made by `{command}` on {source}. The noise figure is an estimate from .noise at the decision point, not a periodic noise analysis.

## 1 Crossings

The crossings are given in the table below. VDDA is the analog supply (parameter `vdd`) and VDD the logic supply (parameter `vdd_logic`). Passives name the kit's `res`, `cap` and `hbt` corner libraries.

{table(("Name", "Crossing", "Process", "Passives", "VDDA (V)", "VDD (V)", "Temperature (C)", "Benches"), crossing_rows)}

With VDD absent only the power-down deck applies, because the clock reaches the cell through the logic supply. There the header must hold VDDA_SW down and VDDA must stay within its power-down limit.

## 2 Figures

The figures of each crossing are listed below, each with the netlist it comes from. A limit marked project is the project's late_cell row, and the high phase is the 500 ns in which the addressed cell must decide. The specification states the power-down row at fast, 85 C and 1.32 V, and the same limit is held at every crossing here. The late cell's threshold shift is 4 sigma of the pair's mean threshold against the divider's replica, taken from the kit's mismatch coefficients, so it is the same at every crossing.

{table(("Figure", "Limit", "From", *names), figure_rows)}

## 3 Misses

{chr(10).join(f"- {item}" for item in found) if found else "No bench failed and no figure misses its limit."}

## 4 Runs

Each run has its own folder, build/crossings/CROSSING/BENCH, which holds its header, its cell netlist and its logs. The command benches run from the project root with the SIGNOFF_ variables of their crossing, as signoff sets them for a corner, and every ngspice run loads the kit's OSDI models on one thread from build/crossings/spice/.spiceinit. The commands are given below.

{table(("Bench", "Command", "Log"), run_rows)}

The wall time of each run is given below in seconds. Two runs shared the machine at a time, beside other work, so the times are only a guide.

{table(("Bench", *names), time_rows)}
"""
    if notes:
        text += "\nThe runs printed these notes:\n\n" + "\n".join(f"- {note}" for note in notes) + "\n"
    return text, found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest benches at the crossings of the ranges")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (at most 2)")
    parser.add_argument("--late-cell", action="store_true", help="run the late-cell trial alone, as a command bench")
    options = parser.parse_args(argv)

    if options.late_cell:
        late_cell()
        return 0
    if not 1 <= options.jobs <= 2:
        raise BenchError("--jobs takes 1 or 2")

    setup = read_setup()
    init = RUNS / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(startup(setup.pdk_root, setup.init))
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    os.environ["PDK"] = KIT
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    source = revision()
    runs = run_all(setup, options.jobs)

    command = "make crossings" if os.environ.get("MAKELEVEL") else "python3 benches/crossings.py"
    text, found = page(runs, command, source, setup.benches["noise"]["command"])
    PAGE.write_text(text)
    failed = [run for run in runs if run.error]
    print(f"crossings: {len(runs)} runs, {len(failed)} failed, {len(found) - len(failed)} figures missed; "
          f"written to {PAGE.relative_to(ROOT)}")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
