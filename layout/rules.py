"""Substrate-tie distance (LU.b) and wide-metal spacing of a drawn GDS, apart from the kit's deck."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# each layer's rules: a line wider than width, over a parallel run above run, needs space beside it
METALS = [
    ("Metal1", (8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]
REQUIRED = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3"]
NAMES = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, **{m[0]: m[1] for m in METALS}}


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return None
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result if not result.is_empty() else None


def circle(radius, dbu, points=64):
    """Polygon with its corners on the circle, so that it lies inside it and never shortens a distance."""
    steps = [2 * math.pi * k / points for k in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])


def lub_max(layout, top):
    """Largest distance from any part of an N+ area outside a well to the nearest substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD) or db.Region()
    well = region(layout, top, NWELL) or db.Region()
    nplus = activ - psd - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ area outside a well but no substrate tie")
    dbu = layout.dbu
    if (nplus - ties).is_empty():
        return 0.0
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > 0.005:
        middle = (low + high) / 2
        grown = ties.minkowski_sum(circle(middle, dbu))
        if (nplus - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def run_length(first, second):
    """Length over which two edges face each other, measured along the first."""
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    other_dx, other_dy = second.dx(), second.dy()
    if abs(ux * other_dy - uy * other_dx) > 1e-6 * math.hypot(other_dx, other_dy):
        return 0.0
    ends = [(p.x - first.p1.x) * ux + (p.y - first.p1.y) * uy for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def layer_margin(layout, top, spec, rules):
    """Least space minus required space beside wide lines of one layer, or None when no line is wide."""
    metal = region(layout, top, spec)
    if metal is None:
        return None, None
    dbu = layout.dbu
    edges = metal.edges()
    wide = []
    for width, run, space in rules:
        half = round(width / 2 / dbu)
        lines = metal.sized(-half).sized(half) & metal
        if not lines.is_empty():
            wide.append((edges & lines.edges(), run, space))
    if not wide:
        return None, None
    largest = max(space for _, _, space in rules)
    window = largest + 1.0
    pairs = metal.space_check(round(window / dbu), False, db.Metrics.Euclidian, None, None, None)
    least, where = window - largest, None
    for pair in pairs.each():
        required = None
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for wide_edges, run, space in wide:
                for part in (db.Edges([edge]) & wide_edges).each():
                    if run_length(part, other) * dbu > run:
                        required = max(required or 0.0, space)
        if required is None:
            continue
        distance = pair.distance() * dbu
        if distance - required < least:
            least = distance - required
            where = pair.bbox().center().to_dtype(dbu)
    return least, where


def measure(path, required=REQUIRED):
    layout, top = load(path)
    missing = [name for name in required if region(layout, top, NAMES[name]) is None]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    lub = lub_max(layout, top)
    margins = {name: layer_margin(layout, top, spec, rules) for name, spec, rules in METALS}
    measured = {name: value for name, value in margins.items() if value[0] is not None}
    if not measured:
        raise RuleError(f"{path}: no wide metal on any layer")
    return lub, measured


def same_cell(gds, netlist):
    """The figures belong to the circuit simulated only if the netlist holds the drawn top cell."""
    _, top = load(gds)
    try:
        text = open(netlist).read()
    except OSError as error:
        raise RuleError(f"cannot read {netlist}: {error}") from None
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if top.name.lower() not in names:
        raise RuleError(f"{netlist} has no subcircuit {top.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist that must define the GDS's top cell as a subcircuit")
    parser.add_argument("--require", default=",".join(REQUIRED),
                        help="layers that must hold shapes, comma-separated")
    args = parser.parse_args(argv)
    required = [name for name in args.require.split(",") if name]
    unknown = [name for name in required if name not in NAMES]
    if unknown:
        print(f"rules: unknown layer {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        if args.netlist:
            same_cell(args.gds, args.netlist)
        lub, margins = measure(args.gds, required)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, (margin, where) in margins.items():
        place = f" at ({where.x:.2f}, {where.y:.2f})" if where else " or more, no neighbour of a wide line within the window"
        print(f"{name}: least margin {margin:.3f} um{place}")
    print(f"lub_max_um = {lub:.3f}")
    print(f"wide_space_margin_um = {min(m for m, _ in margins.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
