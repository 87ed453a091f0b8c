#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw.py -- seeded threshold shifts of every keyed transistor
# -----------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

SEED = 641201

KIT = "ihp-sg13g2"
MISMATCH_PARAMS = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_MODELS = "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"

# model: (kit coefficient, PSP instance inside the kit subcircuit)
MODELS = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos_delvto_mm", "nsg13_lv_nmos"),
    "sg13_lv_pmos": ("sg13g2_lv_pmos_delvto_mm", "nsg13_lv_pmos"),
}

UNDRAWN_MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "nmoscl_2", "nmoscl_4"}

PASSIVES = {
    "rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
    "ntap1", "ptap1", "dantenna", "dpantenna", "schottky_nbl1", "isolbox",
    "ddnwpsub", "dpwdnw", "bondpad",
}

WIDTH_TOLERANCE = 0.01
LENGTH_TOLERANCE = 0.01
SIZE_RANGE = (1e-8, 1e-3)
DIGITS = 9

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?")


class DrawError(Exception):
    pass


# -----------------------------------------------------------------------------
# Numbers and kit coefficients
# -----------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise DrawError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise DrawError(f"not a finite number: {text!r}")
    return value


def kit_root(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not str(root).strip():
        raise DrawError("PDK_ROOT is not set")
    return Path(root) / KIT


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DrawError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def kit_coefficients(pdk_root=None):
    """Threshold mismatch coefficient A_VT of each drawn model, in V um."""
    root = kit_root(pdk_root)
    params = read_text(root / MISMATCH_PARAMS)
    models = read_text(root / MISMATCH_MODELS).replace(" ", "").lower()

    coefficients = {}
    for model, (name, _) in MODELS.items():
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", params,
                           re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise DrawError(f"{name}: expected one definition in {root / MISMATCH_PARAMS}, "
                            f"found {len(found)}")
        try:
            value = spice_number(found[0])
        except DrawError:
            raise DrawError(f"{name}: cannot parse {found[0]!r} in {root / MISMATCH_PARAMS}")
        if not value > 0:
            raise DrawError(f"{name}: coefficient {value} is not positive")

        # The conversion below assumes the kit's scaling of w and l in metres.
        if f"agauss(0,{name}/sqrt(m*l*w*1e12)" not in models:
            raise DrawError(f"{name}: kit no longer applies it as A/sqrt(m*l*w*1e12) "
                            f"in {root / MISMATCH_MODELS}")
        coefficients[model] = value
    return coefficients


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Key:
    model: str
    gate: str
    ends: tuple

    def __str__(self):
        return f"{self.model} g={self.gate} ds={self.ends[0]},{self.ends[1]}"


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def key(self):
        return Key(self.model, self.gate, tuple(sorted((self.drain, self.source))))


def shorted(device):
    """A drawn dummy: drain, gate and source on one net, as LVS drops it."""
    return device.drain == device.gate == device.source


def net_name(name):
    return re.sub(r"__\d+$", "", name.lower())


def logical_lines(path):
    lines = []
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        text = re.split(r";|\s\$|//", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise DrawError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        words = text.lower().split()
        if words[0] in (".option", ".options") and "scale" in text.lower():
            raise DrawError(f"{path}:{number}: .option scale is not supported")
        if words[0] == ".subckt":
            if current is not None:
                raise DrawError(f"{path}:{number}: nested .subckt")
            if len(words) < 2:
                raise DrawError(f"{path}:{number}: .subckt without a name")
            name = words[1]
            if name in subcircuits:
                raise DrawError(f"{path}:{number}: .subckt {name} defined twice")
            ports = [net_name(word) for word in words[2:]
                     if "=" not in word and word != "params:"]
            current = subcircuits[name] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise DrawError(f"{path}:{number}: .ends with no .subckt")
            current = None
        elif current is not None:
            current[1].append((number, text))
    if current is not None:
        raise DrawError(f"{path}: .subckt with no .ends")
    return subcircuits


def split_instance(path, number, text):
    words = re.sub(r"\s*=\s*", "=", text).split()
    positional = []
    params = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            params[name.lower()] = value
        elif params:
            raise DrawError(f"{path}:{number}: {word!r} after the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise DrawError(f"{path}:{number}: too few terminals: {text}")
    return positional[0].lower(), [net_name(n) for n in positional[1:-1]], \
        positional[-1].lower(), params


def size(path, number, name, params, param):
    if param not in params:
        raise DrawError(f"{path}:{number}: {name} has no {param}=")
    try:
        value = spice_number(params[param])
    except DrawError:
        raise DrawError(f"{path}:{number}: {name} {param}={params[param]} is not a number")
    low, high = SIZE_RANGE
    if not low <= value <= high:
        raise DrawError(f"{path}:{number}: {name} {param}={params[param]} is out of range")
    return value


def transistor(path, number, name, nets, model, params):
    if len(nets) != 4:
        raise DrawError(f"{path}:{number}: {name} has {len(nets)} terminals, not d g s b")
    width = size(path, number, name, params, "w")
    length = size(path, number, name, params, "l")
    multiplier = spice_number(params.get("m", "1"))
    if not multiplier > 0:
        raise DrawError(f"{path}:{number}: {name} m={params['m']} is not positive")
    drain, gate, source, _ = nets
    return Transistor(name, model, drain, gate, source, width * multiplier, length)


def flatten(path, subcircuits, cell, prefix, nets, depth):
    if depth > 20:
        raise DrawError(f"{path}: subcircuit nesting too deep under {cell}")
    ports, lines = subcircuits[cell]
    mapping = dict(zip(ports, nets))

    def outer(net):
        return mapping.get(net, prefix + net)

    devices = []
    for number, text in lines:
        letter = text[0].lower()
        if letter == "m":
            raise DrawError(f"{path}:{number}: {text.split()[0]} is a SPICE MOSFET, not a kit MOS")
        if letter != "x":
            continue

        name, terminals, model, params = split_instance(path, number, text)
        terminals = [outer(net) for net in terminals]
        if model in MODELS:
            devices.append(transistor(path, number, prefix + name, terminals, model, params))
        elif model in UNDRAWN_MOS:
            raise DrawError(f"{path}:{number}: {name}: no threshold mismatch is drawn for {model}")
        elif model in PASSIVES:
            continue
        elif model in subcircuits:
            if len(terminals) != len(subcircuits[model][0]):
                raise DrawError(f"{path}:{number}: {name} does not match the ports of {model}")
            devices += flatten(path, subcircuits, model, prefix + name + ".", terminals, depth + 1)
        else:
            raise DrawError(f"{path}:{number}: {name}: {model} is not a kit MOS")
    return devices


def read_cell(path, cell):
    """Transistors of .subckt cell, flattened, with normalized nets."""
    subcircuits = read_subcircuits(path)
    cell = cell.lower()
    if cell not in subcircuits:
        raise DrawError(f"{path}: no .subckt {cell}")
    ports = subcircuits[cell][0]
    return flatten(path, subcircuits, cell, "", ports, 0)


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def draw_name(draw):
    name = str(draw).lower()
    if not re.fullmatch(r"[a-z0-9][a-z0-9_.-]*", name):
        raise DrawError(f"bad draw name {draw!r}")
    return name


def draw_index(index):
    if isinstance(index, bool) or not isinstance(index, int) or index < 0:
        raise DrawError(f"bad draw index {index!r}")
    return index


def normal(draw, index, key, seed=SEED):
    """Standard normal number fixed by (seed, draw, index, key)."""
    text = json.dumps([seed, draw_name(draw), draw_index(index),
                       key.model, key.gate, key.ends[0], key.ends[1]])
    digest = hashlib.sha256(text.encode()).digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2.0 ** 53
    return NormalDist().inv_cdf(uniform)


def vector_name(path, device, model):
    parts = str(path).lower().split(".")
    if not all(re.fullmatch(r"x[^\s.\[\]@]*", part) for part in parts):
        raise DrawError(f"bad instance path {path!r}")
    if model not in MODELS:
        raise DrawError(f"{model} is not a drawn kit MOS")
    return f"@n.{'.'.join(parts)}.{device.lower()}.{MODELS[model][1]}[delvto]"


def number_text(value):
    return f"{value:.{DIGITS}e}"


def alter_line(path, device, model, value):
    return f"alter {vector_name(path, device, model)} = {number_text(value)}"


def readback_lines(path, device, model, value):
    """Control lines printing one delvto back, its vector and expected value."""
    vector = vector_name(path, device, model)
    expected = float(number_text(value))
    lines = [
        "set numdgt=10",
        f"print {vector}",
        f"echo delvto_expected = {number_text(expected)}",
    ]
    return lines, vector, expected


def check_readback(log, vector, expected):
    """Read the printed delvto from an ngspice log and fail unless it matches."""
    found = re.findall(rf"^\s*{re.escape(vector)}\s*=\s*(\S+)", log,
                       re.IGNORECASE | re.MULTILINE)
    if not found:
        raise DrawError(f"no readback of {vector} in the log")
    value = spice_number(found[-1])
    if abs(value - expected) > max(1e-7, 1e-5 * abs(expected)):
        raise DrawError(f"{vector} reads {value:.6e}, expected {expected:.6e}")
    return value


class CellDraw:
    """Keys, sigmas and shifts of one cell, defined by its schematic netlist."""

    def __init__(self, schematic, cell, pdk_root=None):
        self.schematic = Path(schematic)
        self.cell = cell.lower()
        self.coefficients = kit_coefficients(pdk_root)
        self.devices = {}
        for device in read_cell(self.schematic, self.cell):
            other = self.devices.setdefault(device.key, device)
            if other is not device:
                raise DrawError(f"{self.schematic}: {other.name} and {device.name} "
                                f"share the key {device.key}")
        if not self.devices:
            raise DrawError(f"{self.schematic}: no kit MOS in {self.cell}")

    def sigma(self):
        return {key: self.coefficients[key.model] / math.sqrt(device.width * device.length * 1e12)
                for key, device in self.devices.items()}

    def shifts(self, draw, index, seed=SEED):
        return {key: sigma * normal(draw, index, key, seed)
                for key, sigma in self.sigma().items()}

    def match(self, netlist=None):
        """Pieces of each key in a netlist of the same cell, checked against W and L."""
        netlist = self.schematic if netlist is None else Path(netlist)
        pieces = {key: [] for key in self.devices}
        for device in read_cell(netlist, self.cell):
            if device.key not in pieces and shorted(device):
                continue
            if device.key not in pieces:
                raise DrawError(f"{netlist}: {device.name} ({device.key}) matches no key")
            pieces[device.key].append(device)

        for key, found in pieces.items():
            reference = self.devices[key]
            if not found:
                raise DrawError(f"{netlist}: no piece of {reference.name} ({key})")
            width = sum(piece.width for piece in found)
            if abs(width - reference.width) > WIDTH_TOLERANCE * reference.width:
                raise DrawError(f"{netlist}: pieces of {reference.name} ({key}) sum to "
                                f"W = {width * 1e6:.4g} um, schematic {reference.width * 1e6:.4g} um")
            for piece in found:
                if abs(piece.length - reference.length) > LENGTH_TOLERANCE * reference.length:
                    raise DrawError(f"{netlist}: {piece.name} L = {piece.length * 1e6:.4g} um, "
                                    f"schematic {reference.name} {reference.length * 1e6:.4g} um")
        return pieces

    def assign(self, draw, index, netlist=None, seed=SEED):
        """(device name, model, shift) for every transistor of the netlist."""
        shifts = self.shifts(draw, index, seed)
        return [(piece.name, key.model, shifts[key])
                for key, found in self.match(netlist).items() for piece in found]

    def alters(self, draw, index, path, netlist=None, seed=SEED):
        return [alter_line(path, name, model, shift)
                for name, model, shift in self.assign(draw, index, netlist, seed)]

    def readback(self, draw, index, path, netlist=None, device=None, seed=SEED):
        """Readback of the named device, or of the one with the largest shift."""
        assigned = self.assign(draw, index, netlist, seed)
        if device is None:
            name, model, shift = max(assigned, key=lambda item: (abs(item[2]), item[0]))
        else:
            chosen = [item for item in assigned if item[0] == device.lower()]
            if not chosen:
                raise DrawError(f"no device {device} in the netlist")
            name, model, shift = chosen[0]
        return readback_lines(path, name, model, shift)


def sigmas(schematic, cell, pdk_root=None):
    return CellDraw(schematic, cell, pdk_root).sigma()


def shifts(schematic, cell, draw, index, pdk_root=None):
    return CellDraw(schematic, cell, pdk_root).shifts(draw, index)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def listing(cell_draw, draw, index, netlist):
    sigma = cell_draw.sigma()
    shift = cell_draw.shifts(draw, index)
    pieces = cell_draw.match(netlist)
    rows = [("key", "device", "W_um", "L_um", "sigma_mV", "shift_mV", "pieces")]
    for key, device in cell_draw.devices.items():
        rows.append((str(key), device.name, f"{device.width * 1e6:.4g}",
                     f"{device.length * 1e6:.4g}", f"{sigma[key] * 1e3:.4f}",
                     f"{shift[key] * 1e3:+.4f}", ",".join(p.name for p in pieces[key])))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
            for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="draw.py", description="Seeded threshold shifts as ngspice alter lines.")
    parser.add_argument("--schematic", required=True, help="schematic netlist defining the keys")
    parser.add_argument("--cell", required=True, help="subcircuit name")
    parser.add_argument("--netlist", help="netlist to shift (default: the schematic)")
    parser.add_argument("--draw", required=True, help="draw name, for example mc07 or macro")
    parser.add_argument("--index", type=int, default=0, help="cell position in the draw")
    parser.add_argument("--path", help="instance path of the cell, for example xdut")
    parser.add_argument("--list", action="store_true", help="print keys, W, L, sigma and shift")
    parser.add_argument("--readback", action="store_true",
                        help="append the delvto readback lines")
    args = parser.parse_args(argv)

    try:
        cell_draw = CellDraw(args.schematic, args.cell)
        if args.list:
            lines = listing(cell_draw, args.draw, args.index, args.netlist)
        else:
            if not args.path:
                raise DrawError("--path is required for alter lines")
            lines = cell_draw.alters(args.draw, args.index, args.path, args.netlist)
            if args.readback:
                lines += cell_draw.readback(args.draw, args.index, args.path, args.netlist)[0]
    except DrawError as error:
        print(f"draw.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
