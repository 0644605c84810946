#!/usr/bin/env python3
import math
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
LUB_REACH_UM = 20.0
WINDOW_UM = 1.0  # margins are reported up to this far past a limit

# WIDE-LINE SPACING: layers, width above, run above, space
WIDE_RULES = [(["Metal1"], 0.3, 1.0, 0.22),
              (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
              (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
              (["TopMetal2"], 5.0, 50.0, 5.0)]


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"rules: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair, required=True):
    index = layout.find_layer(*pair)
    if index is None:
        if required:
            sys.exit(f"rules: layer {pair[0]}/{pair[1]} is missing")
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
        best = min(best, math.hypot(point.x - ax - t * dx, point.y - ay - t * dy))
    return best


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL, required=False)
    gate = region(layout, top, GATPOLY, required=False)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell - gate
    if nplus.is_empty():
        return 0, LUB_REACH_UM
    reach = int(round(LUB_REACH_UM / dbu))
    violations = (nplus - ties.sized(reach, reach, 2)).count()
    farthest = math.inf if ties.is_empty() else 0.0
    tie_polygons = list(ties.each())
    for polygon in nplus.each():
        for point in polygon.each_point_hull():
            farthest = max(farthest, min(point_distance(point, tie) for tie in tie_polygons) * dbu)
    return violations, LUB_REACH_UM - farthest


def wide_space(layout, top):
    dbu = layout.dbu
    violations, margin = 0, WINDOW_UM
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, top, METALS[name], required=name != "TopMetal2")
            half = int(round(width / dbu / 2)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            reach = int(round((space + WINDOW_UM) / dbu))
            pairs = metal.space_check(reach, False, db.Metrics.Projection, None,
                                      int(round(run / dbu)) + 1, None)
            wide_edges = wide.edges()
            for pair in pairs.each():
                near = db.Edges([pair.first, pair.second]).interacting(wide_edges)
                if near.is_empty():
                    continue
                gap = pair.distance() * dbu
                if gap < space - 1e-6:
                    violations += 1
                margin = min(margin, gap - space)
    return violations, margin


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: rules.py CELL.gds")
    layout, top = read(argv[1])
    lub, lub_margin = latchup(layout, top)
    wide, wide_margin = wide_space(layout, top)
    print(f"lub_violations = {lub}")
    print(f"lub_margin_um = {lub_margin:.3f}")
    print(f"wide_space_violations = {wide}")
    print(f"wide_space_margin_um = {wide_margin:.3f}")


if __name__ == "__main__":
    main(sys.argv)
