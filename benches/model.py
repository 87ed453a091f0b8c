#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py -- model parameters from cell searches, model over 200 instances
# ----------------------------------------------------------------------------
"""Parameters of the real-number model from offset searches of the drawn cell.

At each (supply, temperature) point of the process corner the bench searches
the offset without mismatch V0 and the offset with one device's threshold
shifted, S_i = dVos / dVt_i, and takes the noise sigma from the noise bench's
estimate. It then runs model/sanctum_key_model.sv with rtl/sk_averager.sv in
Icarus over 200 instances drawn by mismatch/draw.py, enrolled at 1.2 V and
27 C and read in use at the four other points. At typ the model is compared
with transistor searches of the offset bench's 40 draws.
"""

import dataclasses
import math
import re
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from cellbench import (ROOT, SCHEMATIC, BenchError, corner_from_environment, run_paced, search_pacing, tagged,
                       trial_circuit, with_bitcell)
from offset import DRAWS, LOW_END, HIGH_END, Slope, Window, count, print_counts, read_search, search_control
import noise

sys.path.insert(0, str(ROOT / "mismatch"))
import draw  # noqa: E402

# ----------------------------------------------------------------------------
# Points and searches
# ----------------------------------------------------------------------------

# name, VDDA and VDD (V), temperature (C); the enrollment point comes first
POINTS = (
    ("enroll",    1.20, 27.0),
    ("low_cold",  1.08,  0.0),
    ("low_hot",   1.08, 85.0),
    ("high_cold", 1.32,  0.0),
    ("high_hot",  1.32, 85.0),
)

SHIFT = 10e-3
STEP = 0.05e-3
FULL_COUNT = round(math.log2((HIGH_END - LOW_END) / STEP))
SENSITIVE = 0.05
NONLINEAR = 0.1
WIDE_HALF = 12.8e-3
NARROW_HALF = 1.6e-3
# Slopes are learnt from trials at least one step from the threshold, which
# the coarse grid knows to half a step.
SLOPE_NEAR = (0.06e-3, 0.25e-3)

# Nets that the mirror axis of the cell swaps
MIRROR = {"n1": "n2", "n3": "n4", "inp": "inn", "sn": "rn", "q": "qb", "xq": "xqb"}
MIRROR.update({value: key for key, value in MIRROR.items()})

INSTANCES = 200
READS = 1
INSTANCE_SEED = 1000
TYPICAL = "typ"

MODEL = ROOT / "model" / "sanctum_key_model.sv"
AVERAGER = ROOT / "rtl" / "sk_averager.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"

NOTES = []
COUNTS = {"searches": 0, "trials": 0, "widened": 0, "newton_iterations": 0, "time_points": 0, "rejected_points": 0}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mirror_key(key):
    """The key of a device's mirror image in the cell."""
    swap = lambda net: MIRROR.get(net, net)  # noqa: E731
    return draw.Key(key.model, swap(key.gate), tuple(sorted(swap(end) for end in key.ends)))


def device_classes(keys):
    """(pairs, selfs): mirror pairs as (searched, mirror) and self-mirrored keys."""
    known = set(keys)
    pairs, selfs, seen = [], [], set()
    for key in keys:
        if key in seen:
            continue
        image = mirror_key(key)
        if image not in known:
            raise BenchError(f"device {key} has no mirror image in the cell")
        if image == key:
            selfs.append(key)
        else:
            pairs.append((key, image))
            seen.add(image)
        seen.add(key)
    return pairs, selfs


# ----------------------------------------------------------------------------
# Corner at a point
# ----------------------------------------------------------------------------

def at_point(corner, name, vdd, temp):
    """The corner moved to (vdd, temp), with its own header and folder."""
    text = corner.header.read_text()
    for pattern in (r"(?im)^\.temp\s+\S+", r"(?im)^\.param\s+vdd\s*=\s*\S+",
                    r"(?im)^\.param\s+vdd_logic\s*=\s*\S+"):
        if len(re.findall(pattern, text)) != 1:
            raise BenchError(f"{corner.header} does not hold exactly one line {pattern[5:]}")
    text = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    text = re.sub(r"(?im)^\.param\s+vdd_logic\s*=\s*\S+", f".param vdd_logic={vdd:g}", text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return dataclasses.replace(corner, vdd=vdd, vdd_logic=vdd, temp=temp, header=header, folder=folder)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def full_range(center):
    """The search range, on a grid of STEP that holds vd = -center."""
    half = STEP * 2 ** (FULL_COUNT - 1)
    return Window(-center - half, -center + half, FULL_COUNT)


def search(corner, name, alters, center=0.0, half=WIDE_HALF, readback=None, slope=None):
    """Offset (V) of a search that starts at center and reaches half from it,
    or less when the first trial's analog read says so. Its grid holds the
    start, as the windows about each guess did before."""
    lines = readback[0] if readback else []
    full = full_range(center)
    control = search_control(corner, alters, lines, -center, half, slope.bound() if slope else None, full=full,
                             step=STEP)
    pacing = search_pacing(corner)

    def deck(refine):
        return trial_circuit(corner, f"model search {name}", refine=refine, pacing=pacing) + control

    text = run_paced(deck, corner.folder, name, NOTES, minutes=30)
    if readback:
        draw.check_readback(text, readback[1], readback[2])
    found = read_search(text, corner.vdd, full, STEP)
    count(found, text, COUNTS)
    if slope is not None:
        slope.learn(tagged(text, "analog"), -found.offset)
    if found.widened:
        NOTES.append(f"{corner.folder.name} {name}: offset outside {center * 1e3:.2f} + {half * 1e3:.1f} mV, "
                     f"searched over the full range")
    return found.offset


def shift_lines(pieces, key, value):
    """alter lines shifting every piece of one device, and a readback of one."""
    found = pieces[key]
    alters = [draw.alter_line("xdut", piece.name, key.model, value) for piece in found]
    readback = draw.readback_lines("xdut", found[0].name, key.model, value)
    return alters, readback


@dataclasses.dataclass
class Point:
    name: str
    vdd: float
    temp: float
    v0: float = 0.0
    noise: float = 0.0
    sensitivity: dict = dataclasses.field(default_factory=dict)


def side(corner, pieces, key, v0, label, sign, guess=None, slope=None):
    """S of one device from a search with its threshold shifted by sign * SHIFT;
    without a guess the window is wide."""
    center, half = (v0, WIDE_HALF) if guess is None else (v0 + sign * guess * SHIFT, NARROW_HALF)
    alters, readback = shift_lines(pieces, key, sign * SHIFT)
    name = f"{label}_{'plus' if sign > 0 else 'minus'}"
    return sign * (search(corner, name, alters, center, half, readback, slope) - v0) / SHIFT


def nonlinear(plus, minus):
    return abs(plus - minus) > NONLINEAR * max(abs(plus), abs(minus))


def characterise(corner, cell_draw, pieces, names):
    """V0, noise and S of every device at the five points of the corner."""
    pairs, selfs = device_classes(list(cell_draw.devices))
    points, slopes = [], []
    checks = {}
    enrollment = None
    for name, vdd, temp in POINTS:
        here = at_point(corner, name, vdd, temp)
        point = Point(name, vdd, temp)
        slope = Slope(SLOPE_NEAR)
        start = 0.0 if enrollment is None else enrollment.v0
        point.v0 = search(here, "undrawn", [], start, NARROW_HALF, slope=slope)

        for key, image in pairs:
            label = names[key]
            if enrollment is None:
                value = side(here, pieces, key, point.v0, label, 1, slope=slope)
                if abs(value) > SENSITIVE:
                    minus = side(here, pieces, key, point.v0, label, -1, value, slope)
                    checks[key] = nonlinear(value, minus)
                    value = (value + minus) / 2
            else:
                value = enrollment.sensitivity[key]
                if abs(value) > SENSITIVE:
                    plus = side(here, pieces, key, point.v0, label, 1, value, slope)
                    if checks[key]:
                        minus = side(here, pieces, key, point.v0, label, -1, value, slope)
                        value = (plus + minus) / 2
                    else:
                        value = plus
            point.sensitivity[key] = value
            point.sensitivity[image] = -value

        # In the undrawn cell a mirror pair's S are opposite and a
        # self-mirrored device's S is zero; both are searched at typ alone.
        for key in selfs:
            point.sensitivity[key] = 0.0
        if enrollment is None and corner.name == TYPICAL:
            asymmetry = [side(here, pieces, image, point.v0, names[image], 1, -point.sensitivity[key], slope)
                         + point.sensitivity[key] for key, image in pairs]
            selfs_found = [side(here, pieces, key, point.v0, names[key], 1, 0.0, slope) for key in selfs]
            print(f"mirror_asymmetry = {max(asymmetry, key=abs):.4f}")
            print(f"self_sensitivity = {max(selfs_found, key=abs):.4f}")

        folder = here.folder / "noise"
        schematic = dataclasses.replace(here, folder=folder, netlist=with_bitcell(folder, "cells", SCHEMATIC))
        point.noise, *_ = noise.estimate(schematic, SCHEMATIC)
        points.append(point)
        slopes.append(slope)
        if enrollment is None:
            enrollment = point
    print(f"nonlinear_devices = {sum(checks.values())}")
    return points, slopes


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

def parameter_file(path, corner_name, keys, names, sigmas, points):
    lines = [f"# sanctum_key_model parameters, corner {corner_name}, written by benches/model.py",
             f"devices {len(keys)}"]
    lines += [f"device {index} {names[key]} {sigmas[key] * 1e3:.6f}" for index, key in enumerate(keys)]
    for index, point in enumerate(points):
        lines.append(f"point {index} {point.vdd:.4f} {point.temp:.2f} {point.v0 * 1e3:.6f} "
                     f"{point.noise * 1e3:.6f}")
        lines += [f"sensitivity {index} {number} {point.sensitivity[key]:.6f}"
                  for number, key in enumerate(keys)]
    Path(path).write_text("\n".join(lines) + "\n")


def mismatch_file(path, keys, cells):
    """cells: one dict of key to dVt (V) a cell, 64 of them."""
    if len(cells) != 64:
        raise BenchError(f"{len(cells)} cells, not 64")
    lines = ["# threshold shifts, mV, drawn by mismatch/draw.py"]
    lines += [f"shift {cell} {number} {shifts[key] * 1e3:.6f}"
              for cell, shifts in enumerate(cells) for number, key in enumerate(keys)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def compile_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(AVERAGER), str(TESTBENCH)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited {done.returncode}; see {folder / 'iverilog.log'}")
    return image


@dataclasses.dataclass
class Instance:
    offsets: dict
    key: int
    mask: int
    uses: dict


def read_instance(text):
    """Offsets (point -> 64 values, mV), enrolled key and mask, and the keys in use."""
    offsets, uses, enrolled, ended = {}, {}, None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("offset", "enroll", "use", "point", "end"):
            continue
        try:
            if words[0] == "offset" and len(words) == 4:
                offsets.setdefault(int(words[1]), {})[int(words[2])] = float(words[3])
            elif words[0] == "enroll" and len(words) == 3:
                enrolled = (int(words[1], 16), int(words[2], 16))
            elif words[0] == "use" and len(words) == 5:
                uses.setdefault(int(words[1]), []).append((int(words[3], 16), int(words[4], 16)))
            elif words[0] == "end" and len(words) == 1:
                ended = True
            elif words[0] != "point":
                raise ValueError
        except ValueError:
            raise BenchError(f"unreadable model line: {line.strip()}") from None
    if not ended or enrolled is None:
        raise BenchError("model run ended without its enrollment or end line")
    if sorted(offsets) != list(range(len(POINTS))) or any(sorted(row) != list(range(64)) for row in offsets.values()):
        raise BenchError("model run lacks offsets of every cell at every point")
    if sorted(uses) != list(range(1, len(POINTS))):
        raise BenchError("model run lacks reads in use at every point")
    return Instance({point: [row[cell] for cell in range(64)] for point, row in offsets.items()},
                    enrolled[0], enrolled[1], uses)


def run_model(image, folder, name, parameters, mismatch, seed, reads):
    log = folder / f"{name}.log"
    done = subprocess.run(["vvp", "-n", str(image), f"+sk_parameters={parameters}", f"+sk_mismatch={mismatch}",
                           f"+sk_seed={seed}", f"+reads={reads}"], capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)", done.stdout + done.stderr):
        raise BenchError(f"the model run {name} failed; see {log}")
    return read_instance(done.stdout)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ones(value):
    return bin(value).count("1")


def intra_distance(instances, point):
    """Mean fraction of the enrolled key's bits that a read in use at point changes."""
    fractions = []
    for instance in instances:
        kept = ones(instance.mask)
        if not kept:
            raise BenchError("an instance enrolled with no steady bit")
        fractions += [ones(key ^ instance.key) / kept for key, _ in instance.uses[point]]
    return statistics.mean(fractions)


def inter_distance(instances):
    """Mean fraction of differing key bits between two instances, on the bits both keep."""
    fractions = []
    for first in range(len(instances)):
        for second in range(first + 1, len(instances)):
            a, b = instances[first], instances[second]
            common = a.mask & b.mask
            if ones(common):
                fractions.append(ones((a.key ^ b.key) & common) / ones(common))
    if not fractions:
        raise BenchError("no two instances share a steady bit")
    return statistics.mean(fractions)


def drift(instances, point):
    """rms over every cell of the offset at point less the offset at enrollment (mV)."""
    squares = [(moved - enrolled) ** 2 for instance in instances
               for moved, enrolled in zip(instance.offsets[point], instance.offsets[0])]
    return math.sqrt(statistics.mean(squares))


def worst(values):
    if not values:
        raise BenchError("no values to pick the worst of")
    return max(values)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = corner_from_environment()
    cell_draw = draw.CellDraw(SCHEMATIC, "sk_bitcell")
    pieces = cell_draw.match(corner.netlist)
    keys = list(cell_draw.devices)
    names = {key: device.name for key, device in cell_draw.devices.items()}
    sigmas = cell_draw.sigma()

    points, slopes = characterise(corner, cell_draw, pieces, names)
    search_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    enrollment = points[0]

    for point in points:
        print(f"v0_{point.name}_mv = {point.v0 * 1e3:.4f}")
        print(f"noise_{point.name}_mv = {point.noise * 1e3:.4f}")
    for key in keys:
        print(f"s_{names[key]} = {enrollment.sensitivity[key]:.4f}")
    population = math.sqrt(sum((enrollment.sensitivity[key] * sigmas[key]) ** 2 for key in keys))
    print(f"population_sigma_mv = {population * 1e3:.3f}")

    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "parameters.txt"
    parameter_file(parameters, corner.name, keys, names, sigmas, points)
    image = compile_model(folder)

    # Transistor searches of the offset bench's draws, against the model
    if corner.name == TYPICAL:
        here = at_point(corner, "draws", enrollment.vdd, enrollment.temp)
        draws = [cell_draw.shifts(name, 0) for name in DRAWS]
        found = []
        for name, shifts in zip(DRAWS, draws):
            guess = enrollment.v0 + sum(enrollment.sensitivity[key] * shifts[key] for key in keys)
            alters = cell_draw.alters(name, 0, "xdut", corner.netlist)
            readback = cell_draw.readback(name, 0, "xdut", corner.netlist)
            found.append(search(here, name, alters, guess, NARROW_HALF, readback, slopes[0]))
        zero = {key: 0.0 for key in keys}
        mismatch = folder / "draws.txt"
        mismatch_file(mismatch, keys, draws + [zero] * (64 - len(draws)))
        modelled = run_model(image, folder, "draws", parameters, mismatch, INSTANCE_SEED, 1).offsets[0][:len(draws)]
        transistor_sigma = statistics.stdev(found) * 1e3
        model_sigma = statistics.stdev(modelled)
        print(f"transistor_sigma_mv = {transistor_sigma:.3f}")
        print(f"model_sigma_mv = {model_sigma:.3f}")
        print(f"sigma_error_pct = {abs(model_sigma - transistor_sigma) / transistor_sigma * 100:.2f}")
        print(f"draw_error_mv = {max((m - t * 1e3 for m, t in zip(modelled, found)), key=abs):.4f}")
    else:
        print("note: sigma_error_pct is computed at typ alone, where the specification compares the model")

    # Instances
    instances = []
    for number in range(INSTANCES):
        name = f"model{number:03d}"
        mismatch = folder / f"{name}.txt"
        mismatch_file(mismatch, keys, [cell_draw.shifts(name, cell) for cell in range(64)])
        instances.append(run_model(image, folder, name, parameters, mismatch, INSTANCE_SEED + number, READS))
        mismatch.unlink()

    intra, drifts = [], []
    for index, point in enumerate(points[1:], start=1):
        intra.append(intra_distance(instances, index) * 100)
        drifts.append(drift(instances, index))
        print(f"intra_hd_{point.name}_pct = {intra[-1]:.4f}")
        print(f"drift_{point.name}_mv = {drifts[-1]:.4f}")
    print(f"intra_hd_pct = {worst(intra):.4f}")
    print(f"drift_mv = {worst(drifts):.4f}")
    print(f"stable_pct = {statistics.mean(ones(instance.mask) / 64 for instance in instances) * 100:.2f}")
    print(f"inter_hd_pct = {inter_distance(instances) * 100:.2f}")

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_counts(COUNTS, cpu=False)
    print(f"search_cpu_s = {search_cpu.ru_utime + search_cpu.ru_stime:.1f}")
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.1f}")
    print("note: every figure above except the cpu times is from the model "
          "(model/sanctum_key_model.sv with parameters searched on the extracted cell, noise from the "
          "schematic estimate), but transistor_sigma_mv, which is from transistor searches, extracted")
    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, draw.DrawError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
