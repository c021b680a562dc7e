# Deliberate test bug for the guard-ring check: this build step deletes the guard rings of a built layout.
# The guard-ring check must fail on the layout it leaves behind.

import argparse
import sys

import klayout.db as db

from piers.checks.guard_rings import drawing_regions, rings, tap_regions
from piers.tech.layers import layer


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delete the tap diffusion loops of the guard rings from a GDS, in place.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        parser.error(f"{args.gds} cannot be read: {error}")
    tops = {cell.name: cell for cell in layout.top_cells()}
    name = args.cell or (next(iter(tops)) if len(tops) == 1 else None)
    if name not in tops:
        parser.error(f"{args.gds} has top cells {', '.join(tops)}; name one of them")
    top = tops[name]

    # Flatten first, so that deleting a ring drawn from shared tap cells leaves other users of those cells alone.
    top.flatten(True)
    regions = drawing_regions(layout, top)
    found = rings(regions)
    loops = db.Region()
    for kind, tap in tap_regions(regions).items():
        loops += tap.interacting(db.Region(found[kind]))
    if loops.is_empty():
        print(f"{args.gds}: {name} has no guard ring to delete", file=sys.stderr)
        return 1

    activ = layout.layer(*layer("Activ"))
    remaining = regions["Activ"] - loops
    top.shapes(activ).clear()
    top.shapes(activ).insert(remaining)
    layout.write(args.gds)
    print(f"{args.gds}: deleted {loops.count()} tap loops from {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
