#!/usr/bin/env python3
# Latch-up and wide-metal spacing measurements

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
          "TopMetal2.drawing")

LATCHUP_DISTANCE = 20.0

# rule, layer, width above, parallel run above, least space (um)
SPACING_RULES = (
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("Mn.e", "Metal2", 0.39, 1.0, 0.24),
    ("Mn.e", "Metal3", 0.39, 1.0, 0.24),
    ("Mn.e", "Metal4", 0.39, 1.0, 0.24),
    ("Mn.e", "Metal5", 0.39, 1.0, 0.24),
    ("Mn.f", "Metal2", 10.0, 10.0, 0.6),
    ("Mn.f", "Metal3", 10.0, 10.0, 0.6),
    ("Mn.f", "Metal4", 10.0, 10.0, 0.6),
    ("Mn.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

CIRCLE_POINTS = 128
DISTANCE_RESOLUTION = 0.005


class InputError(Exception):
    """A file is missing or cannot be read."""


def layer_numbers(path):
    """Return {name: (layer, datatype)} for the layers in LAYERS, read from the kit's layer properties."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"layer properties {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"layer properties {path} cannot be read: {error}") from None
    numbers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            layer, _, datatype = source.partition("@")[0].partition("/")
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise InputError(f"layer properties {path} lack {', '.join(missing)}")
    return numbers


def read_layout(path, cell_name=None):
    """Return (layout, top cell) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"layout {path} cannot be read: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise InputError(f"layout {path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"layout {path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise InputError(f"cell {top.name} of {path} has no shapes")
    return layout, top


def region(layout, top, numbers, name):
    """Return the merged shapes of one layer under top, flattened."""
    layer, datatype = numbers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius, dbu):
    """Return a polygon inscribed in a circle of radius um about the origin, in database units."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_distance(layout, top, numbers):
    """Return (farthest distance in um from N+ active outside NWell to a substrate tie, N+ area count).

    A substrate tie is P+ active outside NWell with a contact on it. The distance is None when there is no
    N+ active outside NWell, and infinite when there is no substrate tie.
    """
    dbu = layout.dbu
    activ = region(layout, top, numbers, "Activ.drawing")
    psd = region(layout, top, numbers, "pSD.drawing")
    wells = region(layout, top, numbers, "NWell.drawing") + region(layout, top, numbers, "PWell.block")
    substrate_active = activ - wells
    n_active = substrate_active - psd - region(layout, top, numbers, "nSD.block")
    ties = (substrate_active & psd).interacting(region(layout, top, numbers, "Cont.drawing"))
    if n_active.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, n_active.count()

    # bisect on the radius that covers every part of the N+ active
    def covered(radius):
        return (n_active - ties.minkowski_sum(circle(radius, dbu))).is_empty()

    low = 0.0
    box = (n_active.bbox() + ties.bbox()).to_dtype(dbu)
    high = math.hypot(box.width(), box.height()) + 1.0
    while high - low > DISTANCE_RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high, n_active.count()


def nearest_wide_space(metal, width, run, reach, dbu):
    """Return (least space in um from metal wider than width to any metal over a parallel run above run,
    number of wide parts). The space is None when no such neighbour lies within reach.
    """
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    pairs = metal.separation_check(wide, round(reach / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return (min(spaces) if spaces else None), wide.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, if the file has more than one")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's, under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.layers:
            properties = Path(arguments.layers)
        elif os.environ.get("PDK_ROOT"):
            properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
        else:
            raise InputError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
        numbers = layer_numbers(properties)
        layout, top = read_layout(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"rules: {arguments.gds}, cell {top.name}")
    failures = []

    # latch-up
    distance, areas = latchup_distance(layout, top, numbers)
    if distance is None:
        print("LU.b: no N+ active outside NWell")
    elif math.isinf(distance):
        print(f"LU.b: {areas} N+ active areas and no substrate tie: FAIL")
        failures.append("LU.b")
    else:
        verdict = "ok" if distance <= LATCHUP_DISTANCE else "FAIL"
        print(f"LU.b: farthest N+ active {distance:.3f} um from a substrate tie, limit {LATCHUP_DISTANCE:g} um,"
              f" {areas} areas: {verdict}")
        if verdict == "FAIL":
            failures.append("LU.b")

    # wide-metal spacing
    for rule, layer, width, run, space in SPACING_RULES:
        metal = region(layout, top, numbers, f"{layer}.drawing")
        reach = 2 * space
        nearest, parts = nearest_wide_space(metal, width, run, reach, layout.dbu)
        where = f"{rule} {layer} wider than {width:g} um, run above {run:g} um"
        if parts == 0:
            print(f"{where}: none")
        elif nearest is None:
            print(f"{where}: {parts} parts, no neighbour within {reach:g} um, least {space:g} um: ok")
        else:
            verdict = "ok" if nearest >= space - 1e-6 else "FAIL"
            print(f"{where}: {parts} parts, nearest {nearest:.3f} um, least {space:g} um: {verdict}")
            if verdict == "FAIL":
                failures.append(f"{rule} {layer}")

    if failures:
        print(f"rules: FAIL, {', '.join(failures)}")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
