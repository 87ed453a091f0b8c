#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_offset.py -- offset that the drawn bit cell adds
# ----------------------------------------------------------------------------

import dataclasses
import sys

from cellbench import SCHEMATIC, BenchError, corner_from_environment, with_bitcell
from offset import NEAR_REACH, NOTES, WIDE_REACH, Slope, print_counts, run_search


def added_offset(schematic, extracted):
    """Offset that the layout adds, extracted minus schematic, in volts."""
    return extracted - schematic


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = corner_from_environment()

    # The extracted cell's search starts from the schematic's offset.
    offsets = {}
    slope = Slope()
    guess, reach = 0.0, WIDE_REACH
    for name, bitcell in (("schematic", SCHEMATIC), ("extracted", corner.netlist)):
        folder = corner.folder / name
        netlist = with_bitcell(folder, "cells", bitcell)
        search = run_search(dataclasses.replace(corner, netlist=netlist, folder=folder), name, [], guess=guess,
                            reach=reach, slope=slope)
        offsets[name] = search.offset
        guess, reach = search.offset, NEAR_REACH
        print(f"{name}_mv = {search.offset * 1e3:.4f}")

    added = added_offset(offsets["schematic"], offsets["extracted"])
    print(f"added_mv = {added * 1e3:.4f}")
    print_counts()
    for note in NOTES:
        print(f"note: {note}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"layout offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
