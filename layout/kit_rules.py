#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# gds layers, as the kit's klayout deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_LIMIT = 20.0

# n+ areas are sampled at this pitch, edges and corners included, so on
# manhattan shapes the figure can read low by at most 0.071 um
PITCH = 0.1
TILE = 10.0
BATCH = 500_000

# rule, layer, width a wide line exceeds, run it exceeds, least space
SPACE_RULES = [
    ("m1_e", METAL1, 0.3, 1.0, 0.22),
    ("m1_f", METAL1, 10.0, 10.0, 0.6),
    ("m2_e", METAL2, 0.39, 1.0, 0.24),
    ("m2_f", METAL2, 10.0, 10.0, 0.6),
    ("m3_e", METAL3, 0.39, 1.0, 0.24),
    ("m3_f", METAL3, 10.0, 10.0, 0.6),
    ("m4_e", METAL4, 0.39, 1.0, 0.24),
    ("m4_f", METAL4, 10.0, 10.0, 0.6),
    ("m5_e", METAL5, 0.39, 1.0, 0.24),
    ("m5_f", METAL5, 10.0, 10.0, 0.6),
    ("tm2_br", TOPMETAL2, 5.0, 50.0, 5.0),
]

# gaps are looked for out to this many times the limit, and a wider gap
# is reported as none
REACH = 4

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    layout.read(path)

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# lu.b

def segments(region, dbu):
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def samples(region, dbu):
    chunks = []
    for trapezoid in region.decompose_trapezoids_to_region().each():
        hull = [(p.x, p.y) for p in trapezoid.each_point_hull()]
        low = min(y for _, y in hull)
        high = max(y for _, y in hull)
        bottom = [x for x, y in hull if y == low]
        top = [x for x, y in hull if y == high]

        rows = max(1, math.ceil((high - low) * dbu / PITCH)) + 1
        columns = max(1, math.ceil(max(max(bottom) - min(bottom), max(top) - min(top)) * dbu / PITCH)) + 1
        share = np.linspace(0.0, 1.0, rows)
        left = min(bottom) + share * (min(top) - min(bottom))
        right = max(bottom) + share * (max(top) - max(bottom))
        x = left[:, None] + np.linspace(0.0, 1.0, columns)[None, :] * (right - left)[:, None]
        y = np.broadcast_to((low + share * (high - low))[:, None], x.shape)
        chunks.append(np.column_stack([x.ravel(), y.ravel()]) * dbu)
    return np.concatenate(chunks)


def squared_distances(points, segs):
    run_x = segs[:, 2] - segs[:, 0]
    run_y = segs[:, 3] - segs[:, 1]
    length2 = np.maximum(run_x * run_x + run_y * run_y, 1e-30)
    offset_x = points[:, 0, None] - segs[None, :, 0]
    offset_y = points[:, 1, None] - segs[None, :, 1]
    along = np.clip((offset_x * run_x + offset_y * run_y) / length2, 0.0, 1.0)
    offset_x -= along * run_x
    offset_y -= along * run_y
    return offset_x * offset_x + offset_y * offset_y


def nearest(points, segs):
    step = max(1, BATCH // len(segs))
    return np.sqrt(np.concatenate([squared_distances(points[first:first + step], segs).min(1)
                                   for first in range(0, len(points), step)]))


def worst_tie_distance(nplus, ties, dbu):
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    segs = segments(ties, dbu)
    points = samples(nplus, dbu)

    # group points by tile, and keep for each tile only the tie edges
    # that can be nearest to one of its points
    keys = np.floor(points / TILE).astype(np.int64)
    order = np.lexsort((keys[:, 1], keys[:, 0]))
    points = points[order]
    keys = keys[order]
    _, starts = np.unique(keys, axis=0, return_index=True)
    bounds = sorted(starts) + [len(points)]

    worst = 0.0
    for first, last in zip(bounds[:-1], bounds[1:]):
        group = points[first:last]
        centre = (group.min(0) + group.max(0)) / 2
        radius = np.sqrt(((group - centre) ** 2).sum(1)).max()
        to_edges = np.sqrt(squared_distances(centre[None, :], segs)[0])
        near = segs[to_edges <= to_edges.min() + 2 * radius + 1e-9]
        worst = max(worst, nearest(group, near).max())
    return worst


# wide-line spacing

def smallest_space(metal, wide_source, width, run, limit, dbu):
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # shielding stays off, because with it the wide lines' own edges hide
    # every pair between two wide lines
    pairs = metal.separation_check(
        wide, round(REACH * limit / dbu), False, db.Metrics.Euclidian,
        None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each()) * dbu


def measure(layout, cell):
    dbu = layout.dbu
    layer = {spec: shapes(layout, cell, spec) for spec in
             [ACTIV, CONT, NSD, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK,
              METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]}
    if all(region.is_empty() for region in layer.values()):
        raise RuleError(f"cell {cell.name} holds no shapes on the layers measured")

    # n+ is activ under nsd or outside both psd and nsd:block, the rest is p+
    activ = layer[ACTIV]
    nplus = activ & (layer[NSD] + (activ - (layer[PSD] + layer[NSD_BLOCK])))
    pplus = activ - nplus
    well = layer[NWELL] + layer[PWELL_BLOCK]
    ties = (pplus - well).overlapping(layer[CONT])

    figures = [("lu_b", worst_tie_distance(nplus - well, ties, dbu), LU_B_LIMIT, "max")]
    for name, spec, width, run, limit in SPACE_RULES:
        metal = layer[spec]
        wide_source = metal - layer[IND] if spec == TOPMETAL2 else metal
        space = smallest_space(metal, wide_source, width, run, limit, dbu)
        figures.append((name, space, limit, "min"))
    return figures


def report(figures):
    passed = True
    for name, value, limit, kind in figures:
        label = "worst" if kind == "max" else "space"
        if value is None:
            text = "none"
        elif math.isinf(value):
            text = "inf"
        else:
            text = f"{value:.3f}"
        print(f"{name}_{label}_um = {text}")
        print(f"{name}_limit_um = {limit:g}")
        if value is not None and (value > limit if kind == "max" else value < limit):
            passed = False
    print(f"kit_rules = {'pass' if passed else 'fail'}")
    return 0 if passed else 1


def main():
    parser = argparse.ArgumentParser(
        description="LU.b and the wide-line spacing rules of IHP SG13G2, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, flattened (default: the only top cell)")
    args = parser.parse_args()
    layout, cell = load(args.gds, args.cell)
    return report(measure(layout, cell))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        sys.exit(2)
