# ----------------------------------------------------------------------------
# test_column.py -- column netlist, its end dummies and the macro deck
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))

import gen_column  # noqa: E402

COLUMN = ROOT / "spice" / "sk_column.spice"
CELLS = 64
DUMMIES = ["xdummy0", "xdummy1"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def column_parts(text):
    """Ports, bit-cell instances as (name, nets) and every net use of sk_column."""
    ports, cells, uses = None, [], []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x" and words[-1] == "sk_bitcell":
            cells.append((words[0], words[1:-1]))
            uses += words[1:-1]
        elif words[0][0].lower() == "c":
            uses += words[1:3]
    return ports, cells, uses


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_column_netlist_is_the_generator_output():
    assert COLUMN.read_text() == gen_column.column()


def test_ports_are_unchanged():
    ports, _, _ = column_parts(COLUMN.read_text())
    assert ports == ([f"CLKC{number}" for number in range(CELLS)] + [f"Q{number}" for number in range(CELLS)]
                     + ["VCM", "VDDA_SW", "VSS"])


def test_addressed_cells_keep_their_names_and_order():
    _, cells, _ = column_parts(COLUMN.read_text())
    addressed = [cell for cell in cells if cell[0].startswith("xcell")]
    assert addressed == [(f"xcell{number}", [f"CLKC{number}", "VCM", "VCM", f"Q{number}", f"QB{number}",
                                             "VDDA_SW", "VSS"]) for number in range(CELLS)]


def test_dummies_hold_the_clock_on_vss_and_leave_the_outputs_open():
    ports, cells, uses = column_parts(COLUMN.read_text())
    dummies = [cell for cell in cells if not cell[0].startswith("xcell")]
    assert [name for name, _ in dummies] == DUMMIES
    for name, nets in dummies:
        clock, inp, inn, q, qb, supply, ground = nets
        assert (clock, inp, inn, supply, ground) == ("VSS", "VCM", "VCM", "VDDA_SW", "VSS"), name
        for output in (q, qb):
            assert output not in ports, name
            assert uses.count(output) == 1, f"{name}: {output} is used {uses.count(output)} times"


# ----------------------------------------------------------------------------
# Macro deck with stub leaves
# ----------------------------------------------------------------------------
# ngspice reads the macro's own netlists over stubs of every leaf. The bit
# cell stub pulls its CLK up to 1.2 V through 1 Mohm and copies it to node
# seen; every other stub pin leaks 1 Gohm to ground, so a clock that is not
# tied to VSS reads high.

def stub_headers():
    headers = {}
    sources = sorted((ROOT / "build" / "netlists").glob("sk_*.spice")) + [KIT_CELLS]
    for path in sources:
        assert path.exists(), f"{path} is missing"
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                headers[words[1]] = words[2:]
    return headers


def stubs(used):
    headers = stub_headers()
    text = []
    for name in sorted(used):
        assert name in headers, f"no .subckt {name} to stub"
        pins = headers[name]
        text.append(f".subckt {name} {' '.join(pins)}")
        if name == "sk_bitcell":
            text += ["bpull CLK 0 i = (v(CLK) - 1.2) / 1meg", "bseen seen 0 v = v(CLK)"]
            pins = [pin for pin in pins if pin != "CLK"]
        text += [f"rleak_{pin} {pin} 0 1g" for pin in pins]
        text.append(".ends")
    return "\n".join(text) + "\n"


def macro_clocks(tmp_path, column_text, cells):
    """Op voltages of the stub bit cells' CLK in the macro, by instance name."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sources = [column_text, (ROOT / "spice" / "sk_gating.spice").read_text(),
               (ROOT / "spice" / "sanctum_key.spice").read_text()]
    used = set()
    for text in sources:
        for line in logical_lines(text):
            words = line.split()
            if words[0][0].lower() == "x":
                used.add(words[-1])
    used -= {"sk_column", "sk_gating"}
    (tmp_path / "stubs.spice").write_text(stubs(used))
    (tmp_path / "sk_column.spice").write_text(column_text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    vectors = [f"v(xdut.xcol.{cell}.seen)" for cell in cells]
    deck = "\n".join([
        "* dummy clocks in the macro",
        f".include {tmp_path / 'stubs.spice'}",
        f".include {tmp_path / 'sk_column.spice'}",
        f".include {ROOT / 'spice' / 'sk_gating.spice'}",
        f".include {ROOT / 'spice' / 'sanctum_key.spice'}",
        "vdda vdda 0 1.2",
        "vdd  vdd  0 1.2",
        "xdut vdda vdd 0 clk pd addr0 addr1 addr2 addr3 addr4 addr5 bit sanctum_key",
        ".control",
        "op",
        *(f"print {vector}" for vector in vectors),
        ".endc",
        ".end",
    ])
    (tmp_path / "macro.spice").write_text(deck + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "macro.spice"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = dict(re.findall(r"^(v\(\S+\)) = (\S+)", log, re.MULTILINE))
    assert sorted(found) == sorted(vectors), log
    return {cell: float(found[f"v(xdut.xcol.{cell}.seen)"]) for cell in cells}


def test_macro_reads_and_ties_the_dummy_clocks_low(tmp_path):
    clocks = macro_clocks(tmp_path, COLUMN.read_text(), DUMMIES + ["xcell0", "xcell63"])
    assert clocks["xdummy0"] == 0 and clocks["xdummy1"] == 0
    assert clocks["xcell0"] == pytest.approx(1.2, abs=0.01)
    assert clocks["xcell63"] == pytest.approx(1.2, abs=0.01)


def test_floating_dummy_clock_reads_high(tmp_path):
    text = COLUMN.read_text().replace("xdummy1  VSS ", "xdummy1  CLKD1 ")
    assert text != COLUMN.read_text()
    clocks = macro_clocks(tmp_path, text, DUMMIES)
    assert clocks["xdummy0"] == 0
    assert clocks["xdummy1"] == pytest.approx(1.2, abs=0.01)
