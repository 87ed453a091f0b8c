# ----------------------------------------------------------------------------
# conftest.py -- ideal cell for the search tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "mismatch"))

import model  # noqa: E402
import offset  # noqa: E402
from cellbench import Corner  # noqa: E402

VDD = 1.2


def fake_cell(threshold, gain=4e3, decides=True):
    """A trial circuit with the probes and sources of the real one, whose cell
    reads 1 when vd > threshold. n3 - n4 at n3 + n4 = 0.2 V is near
    0.2 * tanh(5.3 * gain * (vd - threshold)), and both rise to VDD over 40 ns
    after the clock edge; a cell that never decides keeps n3 = n4."""
    split = (f"0.5 + 0.5 * tanh({gain:g} * (v(inp) - v(inn) - {threshold:.9g}) * "
             f"exp(min(time - 22n, 200n) / 4n))") if decides else "0.5"
    return f"""* ideal cell
.subckt fakecell inp inn clk q
bramp ramp 0 v = min(1, max(0, (time - 22n) / 40n))
bn3 n3 0 v = {VDD} * v(ramp) * ({split})
bn4 n4 0 v = {VDD} * v(ramp) - v(n3)
bq q 0 v = {VDD} * (0.5 + 0.5 * tanh(100 * (v(n3) - v(n4))))
.ends
vp     inp 0 dc 0
vn     0 inn dc 0
vclk   clkc 0 pulse(0 {VDD} 20n 1n 1n 498n 1000n)
xdut   inp inn clkc q fakecell
"""


@pytest.fixture
def fake(monkeypatch, tmp_path):
    """The searches of offset.py and model.py on the ideal cell whose
    threshold and decision the test sets in the dict returned."""
    cell = {"threshold": 0.0, "decides": True}

    def circuit(corner, title, *args, **kwargs):
        return fake_cell(cell["threshold"], decides=cell["decides"])

    monkeypatch.setattr(offset, "trial_circuit", circuit)
    monkeypatch.setattr(model, "trial_circuit", circuit)
    monkeypatch.setattr(offset, "NOTES", [])
    monkeypatch.setattr(model, "NOTES", [])
    monkeypatch.setattr(offset, "COUNTS", dict.fromkeys(offset.COUNTS, 0))
    monkeypatch.setattr(model, "COUNTS", dict.fromkeys(model.COUNTS, 0))
    return cell, Corner("typ", VDD, VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
