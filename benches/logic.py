#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py -- Icarus runs of the averager testbenches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "sanctum_key_model.sv"
AVERAGER = ROOT / "rtl" / "sk_averager.sv"
CASES = ROOT / "tests" / "cases" / "logic"
PARAMETERS = CASES / "parameters.txt"
MISMATCH = CASES / "mismatch.txt"

LOGIC_FIGURES = ("failures", "count_0", "count_7", "count_8", "count_15", "masked_votes",
                 "threshold_votes")
RESET_FIGURES = ("unknown_outputs", "reset_checks")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def figures(text, names):
    """Integer value of each 'name = N' line, each name exactly once."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise BenchError(f"no '{name} =' line in the testbench output")
        if len(lines) > 1:
            raise BenchError(f"'{name} =' printed {len(lines)} times")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"garbled line in the testbench output: {lines[0].strip()!r}")
        values[name] = int(match.group(1))
    return values


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(ERROR|FATAL|VVP error)", line)]
    if trouble:
        raise BenchError(f"{Path(command[0]).name} reported {trouble[0].strip()!r}, see {log}")
    return text


def simulate(folder, top, sources, plusargs=()):
    """Compile and run one testbench, returning what vvp printed."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    program = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
        folder / f"{top}_compile.log")
    return run([tool("vvp"), "-n", str(program), *plusargs], folder / f"{top}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for path in (PARAMETERS, MISMATCH):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    logic = figures(simulate(folder, "logic_tb", [ROOT / "benches" / "logic_tb.sv", MODEL, AVERAGER],
                             [f"+sk_parameters={PARAMETERS}", f"+sk_mismatch={MISMATCH}"]),
                    LOGIC_FIGURES)
    reset = figures(simulate(folder, "reset_tb", [ROOT / "benches" / "reset_tb.sv", AVERAGER]),
                    RESET_FIGURES)
    if reset["reset_checks"] == 0:
        raise BenchError("the reset testbench made no checks")

    print("note: sk_averager against the macro model at the five points of the logic test set, fixed seed")
    print(f"failures = {logic['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for name in LOGIC_FIGURES[1:]:
        print(f"{name} = {logic[name]}")
    print(f"reset_checks = {reset['reset_checks']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
