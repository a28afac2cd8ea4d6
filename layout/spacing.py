"""Wide-line spacing of a drawn cell's metals, by the kit's rules M1.e, M1.f, Mn.e and Mn.f.

The kit's deck checks these with a shielded separation between the metal and its wide part, and
there each wide line's own copy shields the edge facing its neighbour. Two wide lines too close
together then pass. We run the same rules unshielded here.

    python3 layout/spacing.py build/gds/lna_core.gds [cell]
"""

import json
import os
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RULES_FILE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


class SpacingError(Exception):
    """A layout or rule table that the check cannot read."""


def kit_rules(pdk_root=None):
    """{rule: (space, width, run)} in um, from the kit's rule table."""
    path = os.path.join(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), *RULES_FILE)
    try:
        with open(path, encoding="utf-8") as stream:
            values = json.load(stream)["drc_rules"]
        return {f"{prefix}.{letter}": tuple(float(values[f"{prefix}_{letter}{suffix}"]) for suffix in ("", "_w", "_cr"))
                for prefix in ("M1", "Mn") for letter in ("e", "f")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpacingError(f"{path}: {error!r}") from None


def violations(path, cell="lna_core", rules=None):
    """Sorted (rule, x, y, space) in um, one for each place where a line comes too close to a wide one."""
    rules = rules or kit_rules()
    if not os.path.isfile(path):
        raise SpacingError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SpacingError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise SpacingError(f"{path}: no cell {cell}")
    top = layout.cell(cell)
    unit = layout.dbu
    found = set()
    for number, (layer, datatype) in enumerate(METALS.values(), start=1):
        metal = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        metal.merge()
        for letter in ("e", "f"):
            space, width, run = rules[("M1." if number == 1 else "Mn.") + letter]
            half = round(width / 2 / unit)
            wide = metal.sized(-half).sized(half)
            # the kit's projection limit, a run of more than the rule's length
            pairs = metal.separation_check(wide, round(space / unit), False, db.Metrics.Euclidian, None,
                                           round(run / unit) + 1, None, False)
            # Each place shows up from both lines, so we merge the markers into one.
            for marker in pairs.polygons().merged().each():
                close = [pair for pair in pairs.each() if marker.bbox().contains(pair.bbox().center())]
                centre = marker.bbox().center()
                found.add((f"M{number}.{letter}", round(centre.x * unit, 3), round(centre.y * unit, 3),
                           round(min(pair.distance() for pair in close) * unit, 3)))
    return sorted(found)


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        found = violations(*arguments)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 2
    for rule, x, y, space in found:
        print(f"{rule} at ({x:.3f}, {y:.3f}) space {space:.3f} um")
    print(f"wide-line spacing: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
