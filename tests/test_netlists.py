# ----------------------------------------------------------------------------
# test_netlists.py -- local nets that ngspice would join to a port
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"
SPICE = sorted((ROOT / "spice").glob("*.spice"))
LEAVES = sorted((ROOT / "build" / "netlists").glob("*.spice"))
CELLS = sorted((ROOT / "cells").glob("*.sch"))
TWO_NODE = {"c", "r", "l", "v", "i", "b"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def element_nodes(words):
    kind = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return positional[:-1]
    if kind in TWO_NODE:
        return positional[:2]
    if kind == "m":
        return positional[:4]
    raise ValueError(f"element {words[0]} is not read by this test")


def collisions(text):
    """(subcircuit, net, port) for each local net that equals a port but for case."""
    found, subcircuit, ports = [], None, {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
            ports = {word.lower(): word for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            subcircuit = None
        elif subcircuit and not keyword.startswith("."):
            for net in element_nodes(words):
                port = ports.get(net.lower())
                if port is not None and port != net:
                    found.append((subcircuit, net, port))
    return sorted(set(found))


@pytest.mark.parametrize("path", SPICE + LEAVES, ids=lambda path: path.name)
def test_no_local_net_shadows_a_port(path):
    assert collisions(path.read_text()) == []


def test_every_leaf_is_netlisted():
    assert [path.stem for path in LEAVES] == [path.stem for path in CELLS]


def test_collision_case_is_found():
    found = collisions((CASES / "address_collision.spice").read_text())
    assert found == [("decode", "Bit", "BIT"), ("decode", "addr0", "ADDR0")]


def test_distinct_names_pass():
    text = (CASES / "address_collision.spice").read_text()
    renamed = re.sub(r"\baddr0\b", "addr_sw0", text)
    renamed = re.sub(r"\bBit\b", "bit_sw", renamed)
    assert collisions(renamed) == []


def test_unknown_element_fails():
    with pytest.raises(ValueError, match="q1"):
        collisions(".subckt s A B\nq1 A B 0 npn\n.ends\n")
