"""Build every layout of Piers into a folder: python -m piers.build build/gds [CELL ...]."""

import argparse
import sys
from pathlib import Path

from piers import tech as sg13
from piers.primitives.cc_cap_array import cc_cap_array
from piers.tech import gds

CELLS = {
    "cc_cap_array_4b": lambda: cc_cap_array(bits=4, name="cc_cap_array_4b"),
    "cc_cap_array_10b": lambda: cc_cap_array(bits=10, name="cc_cap_array_10b"),
}


def build(cell, folder):
    design, _ = CELLS[cell]()
    path = Path(folder) / f"{cell}.gds"
    gds.write(design, path, sources=sg13.technology().sources)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)} (known: {', '.join(CELLS)})")
    for cell in args.cells or CELLS:
        print(build(cell, args.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
