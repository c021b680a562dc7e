"""Space beside wide metal lines, the rules M1.e, M1.f, Mn.e and Mn.f, on GDS layouts.

The kit's KLayout deck writes these rules as a separation between a metal layer and its own wide part,
which reports nothing when the line beside a wide line is wide as well. This check stands in for that
case: it measures the space between any two edges of the merged metal, over a projected run longer than
the rule's, and keeps the pairs where at least one edge lies on a part of the metal wider than the
rule's width. The widths, runs and spaces are read from the kit's rule values.

    python -m piers.checks.wide_space LAYOUT.gds [LAYOUT.gds ...]

Exit 0 when no layout breaks a rule, 1 when one does, 2 when a layout or the kit's rule values cannot
be read.
"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from piers.tech.layers import KIT, TechError, kit_root, layer

# rule name: (metal layer, key of the kit's rule values)
RULES = {
    "M1.e": ("Metal1", "M1_e"),
    "M1.f": ("Metal1", "M1_f"),
    **{f"M{n}.{letter}": (f"Metal{n}", f"Mn_{letter}") for n in range(2, 6) for letter in "ef"},
}
RULE_VALUES = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

OK, FAILED, CANNOT_RUN = 0, 1, 2


class WideSpaceError(RuntimeError):
    """The check cannot run on the inputs it was given."""


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple  # (layer, datatype)
    width: int  # nm; a line wider than this
    run: int  # nm; over a parallel run longer than this
    space: int  # nm; keeps this space


@dataclass(frozen=True)
class Violation:
    rule: Rule
    space: int  # nm, the least distance of the pair
    box: tuple  # nm, the pair's bounding box

    def line(self, cell):
        x0, y0, x1, y1 = (value / 1000 for value in self.box)
        rule = self.rule
        return (f"{cell}: {rule.name}: {self.space / 1000:g} um beside a line wider than {rule.width / 1000:g} um "
                f"over a run of more than {rule.run / 1000:g} um, where {rule.space / 1000:g} um is the least, "
                f"between ({x0:g}, {y0:g}) and ({x1:g}, {y1:g})")


def _nm(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise WideSpaceError(f"the kit's rule value {key} is {value!r}, not a positive length in um")
    return round(value * 1000)


def load_rules(kit=KIT, path=None):
    """The rules of RULES with the kit's values, in nm."""
    path = Path(path) if path else kit_root(kit) / RULE_VALUES
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WideSpaceError(f"cannot read the kit's rule values from {path}: {error}") from error
    rules = []
    for name, (metal, key) in RULES.items():
        for suffix in ("", "_w", "_cr"):
            if key + suffix not in values:
                raise WideSpaceError(f"{path} has no rule value {key + suffix}")
        rules.append(Rule(name, layer(metal, kit=kit), _nm(values[key + "_w"], key + "_w"),
                          _nm(values[key + "_cr"], key + "_cr"), _nm(values[key], key)))
    return rules


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path}: cannot read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise WideSpaceError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")
    return layout, tops[0]


def violations(layout, cell, rules):
    """Every pair of edges of a rule's metal closer than its space, over a run longer than its run, with
    at least one edge on metal wider than its width."""
    found = []
    drawn = False
    for rule in rules:
        index = layout.find_layer(*rule.layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        drawn = drawn or not metal.is_empty()
        # a part survives shrinking by half the width only where the line is wider than the width
        wide = metal.sized(-(rule.width // 2)).sized(rule.width // 2)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(rule.space, False, db.Metrics.Euclidian, None, rule.run + 1, None)
        for pair in pairs.each():
            if (wide_edges & db.Edges([pair.first])).is_empty() and (wide_edges & db.Edges([pair.second])).is_empty():
                continue
            box = pair.bbox()
            found.append(Violation(rule, round(pair.distance()), (box.left, box.bottom, box.right, box.top)))
    if not drawn:
        raise WideSpaceError(f"{cell.name}: no shape on the layers of {', '.join(rule.name for rule in rules)}")
    return found


def check(path, rules):
    layout, cell = read_layout(path)
    return cell.name, violations(layout, cell, rules)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m piers.checks.wide_space",
                                     description="Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f).")
    parser.add_argument("layouts", nargs="*")
    args = parser.parse_args(argv)
    try:
        if not args.layouts:
            raise WideSpaceError("no layout given")
        rules = load_rules()
        results = [check(path, rules) for path in args.layouts]
    except (WideSpaceError, TechError) as error:
        print(f"wide space: cannot check: {error}", file=sys.stderr)
        return CANNOT_RUN
    status = OK
    for cell, found in results:
        for violation in found:
            print(f"wide space: {violation.line(cell)}")
        if found:
            status = FAILED
    print(f"wide space: {len(results)} layouts, {sum(len(found) for _, found in results)} violations of "
          f"{', '.join(RULES)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
