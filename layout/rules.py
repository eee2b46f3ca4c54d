"""LU.b and the wide-metal spaces of the kit, measured on a drawn GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
LATCHUP_LIMIT = 20.0

# name, layer, a line wider than this (um), a parallel run longer than this (um), least space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[(f"M{n}.f", (layer, 0), 10.0, 10.0, 0.6) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    ("TM2.wide", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read(path):
    """The top cell of a GDS, flattened, as a Region for each (layer, datatype)."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(tops[0].begin_shapes_rec(index))
        region.merge()
        regions[(info.layer, info.datatype)] = region
    return regions, layout.dbu


def layer(regions, key):
    return regions.get(key, db.Region())


def disc(radius, dbu, sides=64):
    """A polygon inside the circle of `radius` um, so a cover by it is a cover by the circle."""
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / sides)),
                                round(r * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def latchup_distance(regions, dbu, resolution=0.01):
    """The largest distance (um) from any N+ Activ outside a well to a contacted p+ tie outside a well."""
    outside = layer(regions, ACTIV) - layer(regions, NWELL)
    nplus = outside - layer(regions, PSD)
    ties = (outside & layer(regions, PSD)).interacting(layer(regions, CONT))
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ outside a well, and no substrate tie")
    low, high = 0.0, 1.0
    while not (nplus - ties.minkowski_sum(disc(high, dbu))).is_empty():
        low, high = high, high * 2
        if high > 1e4:
            raise RuleError("no tie within 10 mm")
    while high - low > resolution:
        middle = (low + high) / 2
        if (nplus - ties.minkowski_sum(disc(middle, dbu))).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_space_violations(metal, dbu, width, run, space):
    """Edge pairs closer than `space` over a run above `run` where one side is a line wider than `width`."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    touching = wide.sized(1)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not db.Edges(edge).inside_part(touching).is_empty():
                found.append(pair)
                break
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        regions, dbu = read(arguments.gds)
        distance = latchup_distance(regions, dbu)
        total = 0
        for name, key, width, run, space in WIDE_RULES:
            found = wide_space_violations(layer(regions, key), dbu, width, run, space)
            for pair in found[:5]:
                box = pair.bbox()
                print(f"{name}: space below {space} um at ({box.center().x * dbu:.3f}, "
                      f"{box.center().y * dbu:.3f})")
            total += len(found)
        print(f"lub_distance_um = {distance:.3f}")
        print(f"wide_space_violations = {total}")
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
