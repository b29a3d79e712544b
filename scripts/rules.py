#-------------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing on drawn cells
#-------------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module, after make layout:
#   $PYTHON_EXE scripts/rules.py [--layers FILE.lyp] build/layout/CELL.gds ...
# Each file must hold a cell named like the file. Exit status is 0 when clean,
# 1 on a violation and 2 when an input cannot be used.

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# Layer names in the kit's layer properties
LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "DigiSub.drawing", "Metal1.drawing", "Metal2.drawing",
               "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
               "TopMetal2.drawing", "IND.drawing"]

LU_B_UM = 20.0
CIRCLE_POINTS = 256

# Wide-metal spacing
#   rule      layers                                   space   width   run
SPACING = [
    ("M1.e",   ["Metal1"],                              0.22,   0.30,   1.0),
    ("M1.f",   ["Metal1"],                              0.60,  10.0,   10.0),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24,   0.39,   1.0),
    ("Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.60,  10.0,   10.0),
    ("TM2.bR", ["TopMetal2"],                           5.00,   5.0,   50.0),
]

# Spaces are searched this far beyond the limit, so that a clean cell still
# shows its closest wide-line space.
SEARCH_UM = 1.0


class InputError(Exception):
    pass


#-------------------------------------------------------------------------------
# Inputs
#-------------------------------------------------------------------------------

def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read layer map {path}: {error}")

    numbers = {}
    for node in root.iter("properties"):
        name = (node.findtext("name") or "").strip()
        source = (node.findtext("source") or "").strip()
        if name not in LAYER_NAMES or name in numbers:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
        except ValueError:
            raise InputError(f"layer map {path}: {name} has source '{source}'")

    missing = [name for name in LAYER_NAMES if name not in numbers]
    if missing:
        raise InputError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def read_cell(path):
    if not os.path.isfile(path):
        raise InputError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")

    name = os.path.splitext(os.path.basename(path))[0]
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"cell {name} not found in {path}")
    return layout, cell


def shapes(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


#-------------------------------------------------------------------------------
# LU.b
#-------------------------------------------------------------------------------

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# Farthest point of N+ outside a well from a substrate tie, in dbu
def lu_b(layout, cell, numbers):
    layer = lambda name: shapes(layout, cell, numbers, name)
    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")
    digisub = layer("DigiSub.drawing")

    # Well and tie derivations as in the kit's deck
    pwell = db.Region(cell.bbox()) - layer("PWell.block") - layer("NWell.drawing") \
            - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + layer("nSD.block"))) & pwell
    ptap = activ & psd & pwell
    if nplus.is_empty():
        return None, None
    if ptap.is_empty():
        return math.inf, nplus.bbox().center()

    # The deck only asks that each N+ polygon touch the grown ties, which
    # passes a long N+ strip whose far end is out of reach. The farthest point
    # is measured here instead, by bisection on a tie grown by a 256-gon.
    def covered(radius):
        return (nplus - ptap.minkowski_sum(circle(radius))).is_empty()

    limit = round(LU_B_UM / layout.dbu)
    reach = (nplus + ptap).bbox()
    if covered(limit):
        low, high = 0, limit
    else:
        low, high = limit, int(math.hypot(reach.width(), reach.height()) * 1.01) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    left = nplus - ptap.minkowski_sum(circle(low)) if low > 0 else nplus - ptap
    return high, left.bbox().center()


#-------------------------------------------------------------------------------
# Wide-metal spacing
#-------------------------------------------------------------------------------

# Closest space beside a line wider than width over a run above run, in dbu
def closest_space(metal, lines, space, width, run):
    metal = metal.merged()
    half = width // 2
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Wide edges are taken from the metal outline, not from the opened shapes.
    # A layer-to-layer check against the opened shapes lets a wide line's own
    # coincident edge shield it, and two facing wide lines are then missed.
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.edges().separation_check(wide_edges, space, False, db.Edges.Projection,
                                           None, run + 1, None)
    if pairs.is_empty():
        return None
    return min(pairs.each(), key=lambda pair: pair.distance())


# Closest pair over the given layers, with the name of its layer
def spacing(layout, cell, numbers, layers, space_um, width_um, run_um):
    to_dbu = lambda value: round(value / layout.dbu)
    worst = None
    for name in layers:
        metal = shapes(layout, cell, numbers, name + ".drawing")

        # Inductor areas of TopMetal2 are not counted as wide lines
        lines = metal
        if name == "TopMetal2":
            lines = metal - shapes(layout, cell, numbers, "IND.drawing")

        pair = closest_space(metal, lines, to_dbu(space_um + SEARCH_UM), to_dbu(width_um),
                             to_dbu(run_um))
        if pair is not None and (worst is None or pair.distance() < worst[0].distance()):
            worst = (pair, name)
    return worst


#-------------------------------------------------------------------------------
# Report
#-------------------------------------------------------------------------------

def place(layout, point, layer=None):
    text = f" at {point.x * layout.dbu:.3f} {point.y * layout.dbu:.3f}"
    return f" on {layer}{text}" if layer else text


def measure(path, numbers):
    layout, cell = read_cell(path)
    name = cell.name
    lines = []
    violations = 0

    # LU.b
    distance, point = lu_b(layout, cell, numbers)
    if distance is None:
        lines.append(f"{name} LU.b worst_distance_um = none limit {LU_B_UM:g}")
    elif distance == math.inf:
        lines.append(f"{name} LU.b worst_distance_um = inf limit {LU_B_UM:g}{place(layout, point)}")
        violations += 1
    else:
        lines.append(f"{name} LU.b worst_distance_um = {distance * layout.dbu:.3f} "
                     f"limit {LU_B_UM:g}{place(layout, point)}")
        if distance > round(LU_B_UM / layout.dbu):
            violations += 1

    # Wide-metal spacing
    for rule, layers, space_um, width_um, run_um in SPACING:
        worst = spacing(layout, cell, numbers, layers, space_um, width_um, run_um)
        if worst is None:
            lines.append(f"{name} {rule} worst_space_um = none limit {space_um:g}")
            continue
        pair, layer = worst
        centre = pair.bbox().center()
        lines.append(f"{name} {rule} worst_space_um = {pair.distance() * layout.dbu:.3f} "
                     f"limit {space_um:g}{place(layout, centre, layer)}")
        if pair.distance() < round(space_um / layout.dbu):
            violations += 1

    return lines, violations


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on drawn cells")
    parser.add_argument("--layers", help="kit layer properties (.lyp)")
    parser.add_argument("gds", nargs="+", help="GDS file holding a cell of the same name")
    options = parser.parse_args()

    # Flat regions only, so every operation runs on this one thread
    try:
        path = options.layers
        if path is None:
            if "PDK_ROOT" not in os.environ:
                raise InputError("PDK_ROOT is not set and no --layers is given")
            path = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
        numbers = read_layer_map(path)

        total = 0
        for gds in options.gds:
            lines, violations = measure(gds, numbers)
            print("\n".join(lines), flush=True)
            total += violations
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
