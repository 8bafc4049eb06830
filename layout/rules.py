import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
GATPOLY = (5, 0)

LATCHUP_RANGE = 20.0

# (layer, name, width above which the line is wide, parallel run above which it counts, space)
WIDE_SPACING = [
    ((8, 0), "Metal1", 0.3, 1.0, 0.22),
    ((8, 0), "Metal1", 10.0, 10.0, 0.6),
] + [
    (layer, name, width, run, space)
    for layer, name in (((10, 0), "Metal2"), ((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5"))
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ((134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    # every part of an n+ area outside the n-well must lie within range of a contacted substrate tie
    dbu = layout.dbu
    activ, psd, nwell, cont, poly = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL, CONT, GATPOLY))
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell - poly).interacting(cont)
    result = {"rule": "LU.b", "areas": n_plus.count(), "violations": 0, "worst_um": 0.0, "places": []}
    if n_plus.is_empty():
        return result
    if ties.is_empty():
        covered = kdb.Region()
    else:
        # a circle drawn inside the true one, so that a point the polygon misses is never passed
        radius = LATCHUP_RANGE / dbu
        points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / 128)), round(radius * math.sin(2 * math.pi * k / 128)))
                  for k in range(128)]
        covered = ties.minkowski_sum(kdb.Polygon(points))
    outside = n_plus - covered
    for polygon in outside.each():
        center = polygon.bbox().center()
        result["places"].append((center.x * dbu, center.y * dbu))
    result["violations"] = len(result["places"])
    result["worst_um"] = farthest(n_plus, ties) * dbu
    return result


def farthest(n_plus, ties):
    # largest distance from a corner of an n+ area to its nearest tie, for the report
    boxes = [polygon.bbox() for polygon in ties.each()]
    if not boxes:
        return float("inf")
    worst = 0.0
    for polygon in n_plus.each():
        for point in polygon.each_point_hull():
            worst = max(worst, min(box_distance(point, box) for box in boxes))
    return worst


def box_distance(point, box):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


def wide_spacing(layout, top):
    dbu = layout.dbu
    results = []
    for layer, name, width, run, space in WIDE_SPACING:
        rule = f"{name} space {space} um beside lines wider than {width} um"
        metal = region(layout, top, layer)
        half = int(width / dbu / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        places, worst = [], None
        if not wide.is_empty():
            near = wide.sized(1)
            pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Projection, None,
                                      round(run / dbu) + 1, None)
            for pair in pairs.each():
                if not any(touches(near, edge) for edge in (pair.first, pair.second)):
                    continue
                gap = pair.distance() * dbu
                worst = gap if worst is None else min(worst, gap)
                center = pair.bbox().center()
                places.append((center.x * dbu, center.y * dbu))
        results.append({"rule": rule, "violations": len(places), "worst_um": worst, "places": places})
    return results


def touches(area, edge):
    # whether the edge lies along a wide part of the metal
    middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    probe = kdb.Region(kdb.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
    return not probe.interacting(area).is_empty()


def check(path):
    layout, top = load(path)
    results = [latchup(layout, top)] + wide_spacing(layout, top)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds)
    except RuleError as error:
        print(f"error: {error}")
        return 2
    failed = 0
    for result in results:
        state = "FAIL" if result["violations"] else "pass"
        failed += bool(result["violations"])
        worst = "" if result["worst_um"] is None else f", worst {result['worst_um']:.3f} um"
        print(f"{state}  {result['rule']}: {result['violations']} violations{worst}")
        for x, y in result["places"][:5]:
            print(f"        at ({x:.3f}, {y:.3f})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
