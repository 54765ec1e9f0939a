import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 256

# WIDE-LINE SPACING: (layer, wider than, parallel run above, space), um
SPACING_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


def disc(layout, radius):
    """A polygon inside the circle of this radius, so that the reach is never
    overstated."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.B
def tie_distance(layout, top):
    """Returns the parts of N+ active outside every well that lie more than
    20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    everything = db.Region(top.bbox().enlarged(microns(layout, TIE_REACH + 1), microns(layout, TIE_REACH + 1)))
    substrate = everything - nwell - region(layout, top, PWELL_BLOCK)

    nplus = (activ - psd) & substrate
    ties = activ & psd & substrate
    if nplus.is_empty():
        return db.Region()
    reach = db.Region()
    circle = disc(layout, microns(layout, TIE_REACH))
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    return (nplus - reach.merged()).merged()


# WIDE-LINE SPACING
def wide_spacing(layout, top, name, wider, run, space):
    """Returns the space violations of this rule, as gap polygons. A gap counts
    when either of its sides belongs to a part of a line wider than the limit."""
    metal = region(layout, top, METALS[name])
    half = microns(layout, wider / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()
    errors = metal.space_check(
        microns(layout, space), False, db.Region.Euclidian, None,
        microns(layout, run) + 1, None)
    gaps = db.Region([pair.polygon(0) for pair in errors.each()])
    return gaps.interacting(wide)


def check(path):
    """Returns (lines, failures) for the layout at path."""
    layout, top = load(path)
    lines = []
    failures = 0

    far = tie_distance(layout, top)
    count = far.count()
    failures += count
    if count:
        box = far.bbox()
        lines.append(f"LU.b: {count} N+ areas beyond {TIE_REACH:g} um of a substrate tie, "
                     f"within ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) "
                     f"to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")
    else:
        lines.append(f"LU.b: every N+ area within {TIE_REACH:g} um of a substrate tie")

    for name, wider, run, space in SPACING_RULES:
        errors = wide_spacing(layout, top, name, wider, run, space)
        count = errors.count()
        failures += count
        rule = f"{name} space {space:g} um beside lines wider than {wider:g} um over a run above {run:g} um"
        if count:
            first = errors.bbox()
            lines.append(f"{rule}: {count} violations, first near "
                         f"({first.left * layout.dbu:.3f}, {first.bottom * layout.dbu:.3f}) um")
        else:
            lines.append(f"{rule}: clean")
    return lines, failures


def main(arguments):
    if len(arguments) != 1:
        print("usage: kit_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        lines, failures = check(arguments[0])
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if failures:
        print(f"kit_rules: FAIL, {failures} violations")
        return 1
    print("kit_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
