#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from a substrate tie, um
TIE_REACH = 20.0

# Vertices of the disk around each tie. Every axis lies on a vertex, and the
# chords and the rounding to the grid fall short of the radius by about 1 nm
# at most.
DISK_POINTS = 360

# name, layers, line wider than, parallel run above, least space (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

MOS_MODEL = re.compile(r"\bsg13_(?:hv|lv)_(nmos|pmos)\b", re.IGNORECASE)

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", flush=True)


def read_layout(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        names = sorted(cell.name for cell in layout.top_cells())
        raise RuleError(f"{path}: no cell {top}; the top cells are {', '.join(names) or 'none'}")
    return layout, cell


def netlist_devices(path, top):
    """MOS of each type in the netlist of the top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top)}(\s|$)", text):
        raise RuleError(f"{path}: no subcircuit {top}, so the netlist is not this cell's")
    counts = {"nmos": 0, "pmos": 0}
    for line in text.splitlines():
        if not line.lstrip().startswith("*"):
            for match in MOS_MODEL.finditer(line):
                counts[match.group(1).lower()] += 1
    return counts


def needed_layers(devices):
    """Layers without which the rules would pass on a layout that lost them."""
    needed = {"Metal1": METALS["Metal1"]}
    if devices["nmos"] or devices["pmos"]:
        needed["Activ"] = ACTIV
    if devices["pmos"]:
        needed["NWell"] = NWELL
    return needed


def shapes(layout, cell, layer):
    """The merged shapes of one layer, flattened from the top cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def location(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def box_text(box, dbu):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} to {box.right * dbu:.3f} {box.top * dbu:.3f}"


# LU.b

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS))) for k in range(DISK_POINTS)]
    return db.Polygon(points)


def latchup(layout, cell, nmos):
    """N+ areas outside the wells lying more than TIE_REACH from every substrate tie."""
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    pwell_block = shapes(layout, cell, PWELL_BLOCK)
    nsd_block = shapes(layout, cell, NSD_BLOCK)

    # derive the substrate, N+ areas and ties
    substrate = db.Region(cell.bbox()) - nwell - pwell_block
    nplus = (activ - psd - nsd_block) & substrate
    ties = (activ & psd) & substrate
    progress(f"LU.b: {nplus.count()} N+ areas outside the wells, {ties.count()} substrate ties")
    if nplus.is_empty():
        if nmos:
            raise RuleError(f"no N+ area outside the wells, though the netlist holds {nmos} NMOS")
        return []

    # cut away what lies within reach of a tie
    reach = ties.minkowski_sum(disk(TIE_REACH / dbu)).merged() if not ties.is_empty() else db.Region()
    far = nplus - reach
    found = []
    for polygon in far.each():
        box = polygon.bbox()
        found.append(f"LU.b violation at {location(box, dbu)}: {polygon.area() * dbu * dbu:.3f} um2 of N+ area "
                     f"more than {TIE_REACH:g} um from every substrate tie, box {box_text(box, dbu)}")
    return found


# wide-metal spacing

def edge_array(edges):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges.each()],
                    dtype=float).reshape(-1, 4)


def facing_pairs(wide_edges, all_edges, run, space):
    """Edge pairs where metal faces a wide edge closer than space over a run above run (dbu).

    Each wide edge is seen from its outer side, where the metal is not. A
    neighbouring edge that faces it is clipped to the band in front of it,
    and the clipped part's length along the wide edge is the parallel run.
    """
    pairs = []
    if len(all_edges) == 0:
        return pairs
    x1, y1, x2, y2 = all_edges.T
    lengths = np.hypot(x2 - x1, y2 - y1)
    for ex1, ey1, ex2, ey2 in wide_edges:
        length = math.hypot(ex2 - ex1, ey2 - ey1)
        if length <= run:
            continue
        ux, uy = (ex2 - ex1) / length, (ey2 - ey1) / length
        nx, ny = -uy, ux

        # along (t) and outward (s) from the wide edge
        t1 = (x1 - ex1) * ux + (y1 - ey1) * uy
        t2 = (x2 - ex1) * ux + (y2 - ey1) * uy
        s1 = (x1 - ex1) * nx + (y1 - ey1) * ny
        s2 = (x2 - ex1) * nx + (y2 - ey1) * ny

        # outward normals pointing at each other
        facing = ((-(y2 - y1)) * nx + (x2 - x1) * ny) < -1e-9 * lengths

        # clip each segment to 0 < s < space and 0 <= t <= length
        low = np.zeros(len(t1))
        high = np.ones(len(t1))
        for start, end, lower, upper in ((s1, s2, 0.5, space - 0.5), (t1, t2, 0.0, float(length))):
            delta = end - start
            flat = np.abs(delta) < 1e-12
            inside = (start >= lower) & (start <= upper)
            low = np.where(flat & ~inside, 1.0, low)
            with np.errstate(divide="ignore", invalid="ignore"):
                a = np.where(flat, 0.0, (lower - start) / delta)
                b = np.where(flat, 1.0, (upper - start) / delta)
            low = np.maximum(low, np.where(flat, 0.0, np.minimum(a, b)))
            high = np.minimum(high, np.where(flat, 1.0, np.maximum(a, b)))
        kept = facing & (high > low)
        projected = np.abs((t2 - t1) * (high - low))
        for index in np.nonzero(kept & (projected > run + 1e-6))[0]:
            ta = t1[index] + (t2[index] - t1[index]) * low[index]
            tb = t1[index] + (t2[index] - t1[index]) * high[index]
            sa = s1[index] + (s2[index] - s1[index]) * low[index]
            sb = s1[index] + (s2[index] - s1[index]) * high[index]
            corners = [(ta, 0.0), (tb, 0.0), (tb, sb), (ta, sa)]
            points = [db.Point(round(ex1 + t * ux + s * nx), round(ey1 + t * uy + s * ny)) for t, s in corners]
            middle = db.Point(round(sum(point.x for point in points) / 4), round(sum(point.y for point in points) / 4))
            pairs.append((db.Polygon(points), middle, min(sa, sb), projected[index]))
    return pairs


def wide_spacing(layout, cell):
    """Violations of the wide-line spacing rules, and their count on each layer."""
    dbu = layout.dbu
    counts = {name: 0 for name in METALS}
    found = []
    metals = {}
    for name, layer in METALS.items():
        metals[name] = shapes(layout, cell, layer)
        if name == "TopMetal2":
            metals[name] -= shapes(layout, cell, IND)
        if metals[name].is_empty():
            progress(f"{name}: no shapes, nothing to check")

    for rule, names, width, run, space in SPACING_RULES:
        half = round(width / 2 / dbu)
        for name in names:
            metal = metals[name]
            if metal.is_empty():
                continue

            # open the layer to keep only the parts wider than width
            wide = metal.sized(-half).sized(half) & metal
            wide_edges = edge_array(metal.edges() & wide)
            progress(f"{rule} on {name}: {wide.count()} parts wider than {width:g} um")
            if wide.is_empty():
                continue

            # mark each close run, then merge the marks into violations
            pairs = facing_pairs(wide_edges, edge_array(metal.edges()), run / dbu, space / dbu)
            marks = db.Region()
            for mark, _, _, _ in pairs:
                marks.insert(mark)
            for polygon in marks.merged().each():
                inside = [(gap, length) for _, middle, gap, length in pairs if polygon.inside(middle)]
                if not inside:
                    raise RuleError(f"{rule} on {name}: a merged mark at {location(polygon.bbox(), dbu)} holds no pair")
                gap = min(gap for gap, _ in inside)
                length = max(length for _, length in inside)
                box = polygon.bbox()
                found.append(f"{rule} violation on {name} at {location(box, dbu)}: space {gap * dbu:.3f} um "
                             f"beside a line wider than {width:g} um over a {length * dbu:.3f} um run, "
                             f"at least {space:g} um wanted, box {box_text(box, dbu)}")
                counts[name] += 1
    return found, counts


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a drawn SG13G2 cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="netlist of the top cell; without it the cell is taken to hold both MOS types")
    options = parser.parse_args(arguments)

    try:
        progress(f"reading {options.gds}, top cell {options.top}")
        layout, cell = read_layout(options.gds, options.top)
        devices = {"nmos": 1, "pmos": 1}
        if options.netlist:
            devices = netlist_devices(options.netlist, options.top)
            progress(f"{options.netlist}: {devices['nmos']} NMOS, {devices['pmos']} PMOS")

        # refuse a layout that lacks a layer its devices need
        for name, layer in needed_layers(devices).items():
            if shapes(layout, cell, layer).is_empty():
                raise RuleError(f"{options.gds}: {options.top} has no {name} ({layer[0]}/{layer[1]}), "
                                f"so the rules can't be judged on it")

        latchup_found = latchup(layout, cell, devices["nmos"])
        spacing_found, counts = wide_spacing(layout, cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # details, then figures
    for line in latchup_found + spacing_found:
        print(line, flush=True)
    print(f"lu_b_violations = {len(latchup_found)}", flush=True)
    for name, count in counts.items():
        print(f"{name.lower()}_space_violations = {count}", flush=True)
    print(f"metal_space_violations = {len(spacing_found)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
