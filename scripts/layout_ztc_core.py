#!/usr/bin/env python3
# ZTC core layout

import argparse
import hashlib
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "ztc_core"

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}

# wiring sizes
VIA = 0.19
VIA_PITCH = 0.45     # via width and V3.b spacing, with margin
PAD = 0.38          # 0.144 um2, the least area of a lone Metal2 to Metal5 piece
STUB = 0.22
TRACK = 0.26
TRACK_PITCH = 0.5

# rppd arrays
RES_PITCH = 1.9     # keeps each segment's own salicide block 0.42 um from the next (Sal.b)
DIVIDER_SEGMENT = 50.0

# MOS rows
MOS_GAP = 1.6

# block edge
RING = 1.0
CORRIDOR = 3.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(text):
    """A SPICE size such as 4u or 0.45u, in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip())
    if not match:
        raise SystemExit(f"not a size: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def microns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# schematic

class Schematic:
    """Ports and instances of the subcircuit: name -> (nodes, model, parameters)."""

    def __init__(self, path):
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        self.ports, self.devices, inside = None, {}, False
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == CELL:
                self.ports, inside = words[2:], True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                self.devices[words[0].upper()] = (plain[:-1], plain[-1], params)
        if self.ports is None:
            raise SystemExit(f"{path}: no subcircuit {CELL}")

    def nodes(self, name):
        return self.devices[name][0]

    def model(self, name):
        return self.devices[name][1]

    def of_model(self, model):
        return [name for name in self.devices if self.model(name) == model]

    def size(self, name, key, default=None):
        params = self.devices[name][2]
        if key not in params:
            if default is None:
                raise SystemExit(f"{name} has no {key}")
            return default
        return um(params[key]) if key in ("w", "l") else float(params[key])

    def mos(self, name):
        return self.size(name, "w"), self.size(name, "l"), int(self.size(name, "ng", 1))


# kit PCells

class Kit:
    """PCells of SG13_dev, made one at a time in klayout and read into gdstk."""

    def __init__(self, library, workdir):
        python = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.db = klayout.db
        self.library = library
        self.workdir = Path(workdir)
        self.cells = {}

    def cell(self, pcell, **params):
        text = {key: (microns(value) if isinstance(value, float) else value) for key, value in params.items()}
        key = pcell + "".join(f"_{k}{v}" for k, v in sorted(text.items()))
        if key in self.cells:
            return self.cells[key]

        # make the device alone, flat, and read it back
        name = f"{pcell}_{hashlib.sha1(key.encode()).hexdigest()[:8]}"
        layout = self.db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        device = layout.create_cell(pcell, "SG13_dev", text)
        if device is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        top.insert(self.db.CellInstArray(device.cell_index(), self.db.Trans()))
        top.flatten(True)
        path = self.workdir / f"{name}.gds"
        layout.write(str(path))
        cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


# drawing with nets

class Drawing:
    """Shapes in local coordinates, each wire with its net for the spacing check."""

    def __init__(self):
        self.shapes = []
        self.references = []
        self.labels = []
        self.drawn = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, (x0, y0, x1, y1), net))

    def place(self, cell, x, y):
        self.references.append((cell, snap(x), snap(y)))

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, snap(x), snap(y)))

    def via(self, lower, x, y, net):
        """One via from metal number lower to the next, with a pad on both."""
        half, pad = VIA / 2, PAD / 2
        self.box(VIAS[lower - 1], x - half, y - half, x + half, y + half)
        self.box(METALS[lower - 1], x - pad, y - pad, x + pad, y + pad, net)
        self.box(METALS[lower], x - pad, y - pad, x + pad, y + pad, net)

    def landing(self, lower, x, y, net, toward):
        """A via from a vertical stub on metal lower onto a track above it.

        toward is +1 for a stub from above, -1 from below, 0 for none. The stub's
        end reaches only 0.05 um past the via on the far side, so that drops from
        both sides can land on neighbouring tracks.
        """
        half = VIA / 2
        self.box(VIAS[lower - 1], x - half, y - half, x + half, y + half)
        reach = half + 0.05
        low = y - reach if toward >= 0 else y - 0.2
        high = y + reach if toward <= 0 else y + 0.2
        self.box(METALS[lower - 1], x - STUB / 2, low, x + STUB / 2, high, net)

    def stack(self, bottom, top, x, y, net):
        for level in range(bottom, top):
            self.via(level, x, y, net)

    def merge(self, other, dx, dy):
        for layer, (x0, y0, x1, y1), net in other.shapes:
            self.shapes.append((layer, (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)), net))
        for cell, x, y in other.references:
            self.references.append((cell, snap(x + dx), snap(y + dy)))
        for text, layer, x, y in other.labels:
            self.labels.append((text, layer, snap(x + dx), snap(y + dy)))
        self.drawn += other.drawn

    def write(self, library, name):
        top = gdstk.Cell(name)
        for layer, (x0, y0, x1, y1), _ in self.shapes:
            number, datatype = LAYERS[layer]
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        for cell, x, y in self.references:
            top.add(gdstk.Reference(cell, (x, y)))
        for text, layer, x, y in self.labels:
            top.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=25))
        library.add(top)
        return top


def spacing_errors(shapes):
    """Wires of different nets on one metal that touch or come closer than its spacing."""
    errors = []
    for layer, space in SPACING.items():
        items = [(box, net) for name, box, net in shapes if name == layer and net is not None]
        buckets = {}
        for index, ((x0, y0, x1, y1), _) in enumerate(items):
            for bx in range(int((x0 - space) // 5), int((x1 + space) // 5) + 1):
                for by in range(int((y0 - space) // 5), int((y1 + space) // 5) + 1):
                    buckets.setdefault((bx, by), []).append(index)
        seen = set()
        for members in buckets.values():
            for i in members:
                for j in members:
                    if j <= i or (i, j) in seen:
                        continue
                    seen.add((i, j))
                    (a, net_a), (b, net_b) = items[i], items[j]
                    if net_a == net_b:
                        continue
                    gap_x = max(b[0] - a[2], a[0] - b[2])
                    gap_y = max(b[1] - a[3], a[1] - b[3])
                    gap = max(gap_x, gap_y) if gap_x < 0 or gap_y < 0 else (gap_x ** 2 + gap_y ** 2) ** 0.5
                    if gap < space - 1e-6:
                        errors.append(f"{layer}: {net_a} {a} and {net_b} {b} are {gap:.3f} apart")
    return errors


# MOS

class Mos:
    """One MOS PCell with the lower left corner of its active area at (x, y)."""

    def __init__(self, drawing, kit, kind, name, w, l, ng, x, y):
        self.cell = kit.cell({"n": "nmosHV", "p": "pmosHV"}[kind], w=w, l=l, ng=str(ng))
        self.d, self.x, self.y = drawing, snap(x), snap(y)
        self.wf = snap(w / ng)
        drawing.place(self.cell, self.x, self.y)
        drawing.drawn.append(name)
        self.strips = [(self.x + x0, self.x + x1) for x0, _, x1, _ in boxes(self.cell, "Metal1")]
        self.gates = [(self.x + x0, self.x + x1) for x0, _, x1, _ in boxes(self.cell, "GatPoly")]
        active = boxes(self.cell, "Activ")
        self.x0 = self.x + min(box[0] for box in active)
        self.x1 = self.x + max(box[2] for box in active)
        self.top = self.y + self.wf

    def sx(self, index):
        x0, x1 = self.strips[index]
        return (x0 + x1) / 2

    def strip_nets(self, nets):
        """Record the PCell's strips for the spacing check."""
        for (x0, x1), net in zip(self.strips, nets):
            self.d.box("Metal1", x0, self.y, x1, self.top, net)

    def extend_strip(self, index, y, net):
        x0, x1 = self.strips[index]
        self.d.box("Metal1", x0, min(y, self.y), x1, max(y, self.top), net)

    def gate_bar(self, side, net, left_to=None, right_to=None):
        """Contact the gates with a poly bar across the finger ends, its Metal1 out to left_to and right_to."""
        if side == "bottom":
            y0, y1 = self.y - 0.54, self.y - 0.18
        else:
            y0, y1 = self.top + 0.18, self.top + 0.54
        self.d.box("GatPoly", self.gates[0][0], y0, self.gates[-1][1], y1)
        self.bar_y = centre = (y0 + y1) / 2
        xs = [(g0 + g1) / 2 for g0, g1 in self.gates]
        for x in xs:
            self.d.box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        x0, x1 = xs[0] - 0.13, xs[-1] + 0.13
        self.bar_x = (x0 if left_to is None else min(x0, left_to), x1 if right_to is None else max(x1, right_to))
        self.d.box("Metal1", self.bar_x[0], centre - 0.13, self.bar_x[1], centre + 0.13, net)

    def gate_pin(self, side, net, joined_to_drain=False):
        """Gate bar with a Metal3 pad left of the device; returns the pad's (x, y)."""
        x = self.x0 - 0.45
        self.gate_bar(side, net, left_to=x - PAD / 2, right_to=self.sx(1) + 0.08 if joined_to_drain else None)
        if joined_to_drain:
            self.extend_strip(1, self.bar_y, net)
        self.d.stack(1, 3, x, self.bar_y, net)
        return x, self.bar_y

    def strip_via(self, index, y, net, top=3):
        x = self.sx(index)
        self.d.box("Metal1", x - 0.08, y - PAD / 2, x + 0.08, y + PAD / 2, net)
        self.d.stack(1, top, x, y, net)
        return x

    def strip_bar(self, indices, y, net):
        """Join some strips on Metal2, with a via on each."""
        for index in indices:
            self.strip_via(index, y, net, top=2)
        xs = [self.sx(index) for index in indices]
        self.d.box("Metal2", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2, net)


# rppd arrays

def interleave(groups):
    """Mirror-symmetric order of segment groups (name -> count); an odd group, at most one, takes the centre."""
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > 1:
        raise SystemExit(f"only one segment group may have an odd count, not {odd}")
    halves = {name: count // 2 for name, count in groups.items()}
    total = sum(halves.values())
    slots = []
    for name, half in halves.items():
        for k in range(half):
            slots.append(((k + 0.5) * total / half, name))
    half_order = [name for _, name in sorted(slots)]
    return half_order + odd + half_order[::-1]


class SegmentArray:
    """Straight rppd segments side by side, linked on Metal2 tracks above and below the row.

    slots: per place (length, net at the lower end, net at the upper end); links: (place, place,
    side, net); pins: (net, place, side). A dummy segment, both ends on dummy_net, stands at each end.
    """

    def __init__(self, drawing, kit, slots, links, pins, dummy_length, dummy_net, side):
        self.d = drawing
        rows = [(dummy_length, dummy_net, dummy_net)] + slots + [(dummy_length, dummy_net, dummy_net)]
        self.width = len(rows) * RES_PITCH
        self.body = max(length for length, _, _ in rows)

        # place the segments and record their heads
        self.heads = []
        for index, (length, lower, upper) in enumerate(rows):
            x = index * RES_PITCH + (RES_PITCH - 1.0) / 2
            drawing.place(kit.cell("rppd", w=1.0, l=length), x, 0)
            centre = x + 0.5
            self.heads.append((centre, -0.28, length + 0.28))
            drawing.box("Metal1", centre - 0.48, -0.43, centre + 0.48, -0.13, lower)
            drawing.box("Metal1", centre - 0.48, length + 0.13, centre + 0.48, length + 0.43, upper)
        links = [(a + 1, b + 1, at, net) for a, b, at, net in links]
        self.pins = [(net, place + 1, at) for net, place, at in pins]

        # join both ends of each dummy on its outer side
        last = len(rows) - 1
        for place, outer in ((0, -1), (last, 1)):
            x, y0, y1 = self.heads[place]
            strap = x + outer * 0.8
            drawing.box("Metal1", strap - 0.15, y0 - 0.15, strap + 0.15, y1 + 0.15, dummy_net)
            for y in (y0, y1):
                drawing.box("Metal1", min(x, strap), y - 0.15, max(x, strap), y + 0.15, dummy_net)
            self.pins.append((dummy_net, place, side))

        self.bottom = self.tracks([link for link in links if link[2] == "bottom"], -0.28, -1)
        self.top = self.tracks([link for link in links if link[2] == "top"], self.body + 0.28, +1)

    def head_y(self, place, side):
        _, y0, y1 = self.heads[place]
        return y0 if side == "bottom" else y1

    def tracks(self, links, edge, direction):
        """Pack the links left-edge first on Metal2 tracks; returns the far side of the tracks."""
        ends, assigned = [], []
        for a, b, _, net in sorted((min(a, b), max(a, b), at, net) for a, b, at, net in links):
            for k, end in enumerate(ends):
                if a > end:
                    ends[k] = b
                    assigned.append((k, a, b, net))
                    break
            else:
                ends.append(b)
                assigned.append((len(ends) - 1, a, b, net))
        first = edge + direction * 0.75
        for k, a, b, net in assigned:
            y = first + direction * k * TRACK_PITCH
            xa, xb = self.heads[a][0], self.heads[b][0]
            self.d.box("Metal2", xa - PAD / 2, y - TRACK / 2, xb + PAD / 2, y + TRACK / 2, net)
            for place in (a, b):
                x = self.heads[place][0]
                yh = self.head_y(place, "bottom" if direction < 0 else "top")
                self.d.box("Metal1", x - STUB / 2, min(y, yh), x + STUB / 2, max(y, yh), net)
                self.d.landing(1, x, y, net, -direction)
        return first + direction * (max(len(ends), 1) - 1) * TRACK_PITCH + direction * 0.5

    def pin_points(self, side):
        """Bring each pin to a Metal3 pad; a pin on the far side comes round between two segments."""
        points = []
        for net, place, at in self.pins:
            x = self.heads[place][0]
            y = self.head_y(place, at)
            self.d.stack(1, 3, x, y, net)
            if at != side:
                x2 = x + RES_PITCH / 2 if place < len(self.heads) - 1 else x - RES_PITCH / 2
                far = self.bottom if side == "bottom" else self.top
                self.d.box("Metal3", min(x, x2) - STUB / 2, y - STUB / 2, max(x, x2) + STUB / 2, y + STUB / 2, net)
                self.d.box("Metal3", x2 - STUB / 2, min(y, far), x2 + STUB / 2, max(y, far), net)
                x, y = x2, far
            points.append((net, x, y))
        return points


# channels

class Channel:
    """Horizontal Metal4 tracks, one net each, fed by Metal3 drops from pins above and below."""

    def __init__(self, name):
        self.name = name
        self.pins = []
        self.sides = []
        self.reaches = []

    def pin(self, net, x, y, side):
        """A Metal3 pad at (x, y), 'above' or 'below' the channel."""
        self.pins.append((net, snap(x), snap(y)))
        self.sides.append(side)

    def reach(self, net, x):
        self.reaches.append((net, snap(x)))

    def assign(self):
        """Pack the nets left-edge first from the top track down.

        A net dropping from above where another rises from below must take the
        higher track, or the two drops would cross.
        """
        spans = {}
        for net, x, _ in self.pins:
            spans.setdefault(net, []).append(x)
        for net, x in self.reaches:
            spans.setdefault(net, []).append(x)
        above = {}
        near = (PAD + STUB) / 2 + 0.23
        for (net_a, xa, _), side_a in zip(self.pins, self.sides):
            for (net_b, xb, _), side_b in zip(self.pins, self.sides):
                if net_a != net_b and abs(xa - xb) < near and side_a == "above" and side_b == "below":
                    above.setdefault(net_b, set()).add(net_a)
        waiting = sorted((min(xs) - 0.3, max(xs) + 0.3, net) for net, xs in spans.items())
        placed, self.track_of, track = set(), {}, 0
        while waiting:
            end, taken = None, []
            for a, b, net in waiting:
                if above.get(net, set()) - placed:
                    continue
                if end is None or a > end + 0.3:
                    self.track_of[net] = (track, a, b)
                    taken.append((a, b, net))
                    end = b
            if not taken:
                raise SystemExit(f"channel {self.name}: drops cross in a cycle among {[n for _, _, n in waiting]}")
            placed.update(net for _, _, net in taken)
            waiting = [item for item in waiting if item not in taken]
            track += 1
        self.height = 1.0 + track * TRACK_PITCH
        return self.height

    def draw(self, drawing, y_top):
        self.y_of = {}
        for net, (k, a, b) in self.track_of.items():
            y = snap(y_top - 0.75 - k * TRACK_PITCH)
            self.y_of[net] = y
            drawing.box("Metal4", a, y - TRACK / 2, b, y + TRACK / 2, net)
        # Drops of one net that arrive closer than a via pitch share one via,
        # because two overlapping Via3 squares break V3.a.
        landed = {}
        for net, x, y in self.pins:
            track = self.y_of[net]
            drawing.box("Metal3", x - STUB / 2, min(y, track), x + STUB / 2, max(y, track), net)
            near = [x0 for x0 in landed.get(net, []) if abs(x0 - x) < VIA_PITCH]
            if near:
                drawing.box("Metal3", min(x, near[0]) - STUB / 2, track - STUB / 2,
                            max(x, near[0]) + STUB / 2, track + STUB / 2, net)
                continue
            drawing.landing(3, x, track, net, 1 if y > track else -1)
            landed.setdefault(net, []).append(x)
        for net, x in self.reaches:
            if any(abs(x0 - x) < VIA_PITCH for x0 in landed.get(net, [])):
                continue
            drawing.landing(3, x, self.y_of[net], net, 0)


# roles in the schematic

def chains(sch, resistors):
    """rppd series chains, through nets that touch nothing but two resistor ends."""
    uses = {}
    for name, (nodes, model, _) in sch.devices.items():
        for net in nodes[:2] if model == "rppd" else nodes:
            uses.setdefault(net, []).append(name)
    inner = {net for net, names in uses.items()
             if len(names) == 2 and all(n in resistors for n in names) and net not in sch.ports}
    left = set(resistors)
    found = []
    while left:
        current = next(n for n in sorted(left) if not all(net in inner for net in sch.nodes(n)[:2]))
        a, b = sch.nodes(current)[:2]
        net = b if a in inner else a
        chain = []
        while True:
            x, y = sch.nodes(current)[:2]
            far = y if x == net else x
            chain.append((current, net, far))
            left.discard(current)
            net = far
            if net not in inner:
                break
            current = next(n for n in uses[net] if n != current)
        found.append(chain)
    return found


def switch_order(sch):
    """Trim switches from the top of the chain down, each as (dummy, switch, dummy)."""
    nmos = sch.of_model("sg13_hv_nmos")
    switches = {n: sch.nodes(n) for n in nmos if sch.nodes(n)[1].startswith("short")}
    dummies = {n: sch.nodes(n) for n in nmos if sch.nodes(n)[1].startswith("keep")}
    starts = {nodes[0] for nodes in switches.values()} - {nodes[2] for nodes in switches.values()}
    if len(starts) != 1:
        raise SystemExit(f"the trim switches do not form one chain: {sorted(starts)}")
    net, order = starts.pop(), []
    while True:
        found = [n for n, nodes in switches.items() if nodes[0] == net]
        if not found:
            break
        drain, gate, source = switches[found[0]][:3]
        keep = gate.replace("short", "keep", 1)
        pair = {nodes[0]: n for n, nodes in dummies.items() if nodes[1] == keep}
        if set(pair) != {drain, source}:
            raise SystemExit(f"{found[0]}: the dummies on {keep} sit on {sorted(pair)}, not on {drain} and {source}")
        order.append((pair[drain], found[0], pair[source]))
        net = source
    if len(order) != len(switches):
        raise SystemExit("some trim switches are off the chain")
    return order


def strings_of(sch):
    """The divider and the trim chain as strings of rppd segments: [(group, [(length, a, b), ...])]."""
    trim_nets = {sch.nodes(n)[k] for names in switch_order(sch) for n in names for k in (0, 2)}
    divider, trim = [], []
    found = chains(sch, set(sch.of_model("rppd")))

    # Every segment adds a pair of end contacts that the schematic's single
    # device does not have. Segments of one length keep that share equal in
    # every resistor, so the tap ratios hold. The shortest resistor, under half
    # a segment, stays whole where a pair would raise it most, at the centre.
    short = sorted((sch.size(n, "l"), n) for chain in found for n, _, _ in chain
                   if not {chain[0][1], chain[-1][2]} <= trim_nets and sch.size(n, "l") < DIVIDER_SEGMENT / 2)
    whole = short[0][1] if short else None
    for chain in found:
        for name, _, _ in chain:
            if abs(sch.size(name, "w") - 1.0) > 1e-9:
                raise SystemExit(f"{name}: the arrays are drawn for w = 1 um")
        ends = {chain[0][1], chain[-1][2]}
        if ends <= trim_nets:
            group = "-".join(sorted(ends))
            trim.append((group, [(sch.size(n, "l"), a, b) for n, a, b in chain], [n for n, _, _ in chain]))
            continue

        # split each resistor into an even count of segments near the common length
        for name, a, b in chain:
            length = sch.size(name, "l")
            count = 1 if name == whole else max(2, 2 * round(length / (2 * DIVIDER_SEGMENT)))
            piece = snap(length / count)
            nets = [a] + [f"{name}_{k}" for k in range(1, count)] + [b]
            divider.append((name, [(piece, nets[k], nets[k + 1]) for k in range(count)], [name]))
    return divider, trim


# bands

class Band:
    def __init__(self):
        self.d = Drawing()
        self.up = []
        self.down = []
        self.width = self.height = 0.0


def ntap_ring(band, kit, x0, y0, x1, y1, net):
    """ntap1 strips on four sides, with Metal1 over the joints."""
    width, height = snap(x1 - x0), snap(y1 - y0)
    band.d.place(kit.cell("ntap1", w=width, l=1.0), x0, y0)
    band.d.place(kit.cell("ntap1", w=width, l=1.0), x0, y1 - 1.0)

    # stop the sides short of the corners, so their contacts keep their spacing
    side = snap(height - 2.4)
    band.d.place(kit.cell("ntap1", w=1.0, l=side), x0, y0 + 1.2)
    band.d.place(kit.cell("ntap1", w=1.0, l=side), x1 - 1.0, y0 + 1.2)
    for x in (x0, x1 - 1.0):
        for y in (y0 + 0.9, y1 - 1.3):
            band.d.box("Activ", x, y, x + 1.0, y + 0.4)
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 1), (x0, y1 - 1, x1, y1), (x0, y0, x0 + 1, y1), (x1 - 1, y0, x1, y1)):
        band.d.box("Metal1", bx0 + 0.08, by0 + 0.08, bx1 - 0.08, by1 - 0.08, net)


def mirror_roles(sch, vdda):
    """Mirror devices on the master's gate, each with its cascode: master first, then the other units."""
    pmos = sch.of_model("sg13_hv_pmos")
    cascode_of = {}
    for name in pmos:
        for other in pmos:
            if other != name and sch.nodes(other)[2] == sch.nodes(name)[0]:
                cascode_of[name] = other
    mirror = [n for n in pmos if n in cascode_of and sch.nodes(n)[2] == vdda]
    master = [n for n in mirror if sch.nodes(cascode_of[n])[0] == sch.nodes(n)[1]]
    if len(master) != 1:
        raise SystemExit(f"expected one mirror master, found {master}")
    gate = sch.nodes(master[0])[1]
    mirror = [n for n in mirror if sch.nodes(n)[1] == gate]
    unit = sch.size(master[0], "w")
    units = master + [n for n in mirror if n not in master and abs(sch.size(n, "w") - unit) < 1e-9]
    fractions = [n for n in mirror if n not in units]
    cascodes = {n: cascode_of[n] for n in mirror}
    small = [n for n in pmos if n not in mirror and n not in cascodes.values()]
    return gate, units, fractions, cascodes, small


def pmos_band(kit, sch, vdda, hold=None):
    """Mirror row above its cascode row in common-centroid order, the small PMOS beside, in an ntap ring.

    hold names a MIM capacitor from the mirror gate to vdda, drawn over both
    rows to the right of the gate's drop.
    """
    band = Band()
    d = band.d
    gate_net, units, fractions, cascode_of, small = mirror_roles(sch, vdda)
    columns = ["dummy"] + units + fractions + units[::-1] + ["dummy"]
    print(f"layout: mirror columns {' '.join(columns)}", flush=True)

    # Each unit is two halves of two fingers, one on either side of the centre.
    # The comparator and bias copies keep the unit's length with one finger of
    # their own width, and the dummies are single unit fingers.
    unit_w = sch.size(units[0], "w")
    lengths = {False: sch.size(units[0], "l"), True: sch.size(cascode_of[units[0]], "l")}

    def sizes(name, cascode):
        if name == "dummy":
            return unit_w / 4, lengths[cascode], 1
        w, l, _ = sch.mos(cascode_of[name] if cascode else name)
        return (w / 2, l, 2) if name in units else (w, l, 1)

    cascode_wf = max(w / ng for w, _, ng in (sizes(n, True) for n in columns))
    mirror_wf = max(w / ng for w, _, ng in (sizes(n, False) for n in columns))
    y_c = 2.6
    y_m = snap(y_c + cascode_wf + 1.4)
    y_rail = snap(y_m + mirror_wf + 1.0)

    # place each column's cascode under its mirror device, a source strip under the mirror's drain
    x = 2.6
    mirrors, cascodes, seen = [], [], set()
    for name in columns:
        w, l, ng = sizes(name, False)
        half = name in seen
        seen.add(name)
        m = Mos(d, kit, "p", "dummy" if half else name, w, l, ng, x, y_m)
        cw, cl, cng = sizes(name, True)
        probe = kit.cell("pmosHV", w=cw, l=cl, ng=str(cng))
        strips = [(b[0] + b[2]) / 2 for b in boxes(probe, "Metal1")]
        if cng == 1 and name != "dummy":
            cx = m.sx(1) - strips[0]
        else:
            cx = (m.x0 + m.x1) / 2 - (strips[0] + strips[-1]) / 2
        cascode = "dummy" if half else cascode_of.get(name, "dummy")
        c = Mos(d, kit, "p", cascode, cw, cl, cng, cx, y_c)
        mirrors.append(m)
        cascodes.append(c)
        x = m.x1 + MOS_GAP
    rows_end = x - MOS_GAP

    for name, m, c in zip(columns, mirrors, cascodes):
        if name == "dummy":
            m.strip_nets([vdda] * len(m.strips))
            c.strip_nets([vdda] * len(c.strips))
            m.gate_bar("bottom", vdda, left_to=m.sx(0) - 0.08, right_to=m.sx(-1) + 0.08)
            c.gate_bar("bottom", vdda, left_to=c.sx(0) - 0.08, right_to=c.sx(-1) + 0.08)
            for k in range(len(m.strips)):
                m.extend_strip(k, y_rail + 0.5, vdda)
            m.extend_strip(0, m.bar_y - 0.13, vdda)
            for k in range(len(c.strips)):
                c.extend_strip(k, 0.5, vdda)
            continue
        drain = sch.nodes(name)[0]
        out, cascode_gate = sch.nodes(cascode_of[name])[:2]

        # run the mirror's sources up to the rail and its drain down to the cascode's source
        m.strip_nets([vdda if k % 2 == 0 else drain for k in range(len(m.strips))])
        for k in range(0, len(m.strips), 2):
            m.extend_strip(k, y_rail + 0.5, vdda)
        m.gate_bar("bottom", gate_net)
        m.strip_via(1, y_m + 0.6, drain, top=2)
        source_y = c.top - 0.5
        d.box("Metal2", m.sx(1) - STUB / 2, source_y, m.sx(1) + STUB / 2, y_m + 0.6, drain)

        # bring the cascode's drain and gate down to the channel
        if len(c.strips) == 3:
            c.strip_nets([drain, out, drain])
            c.strip_bar([0, 2], source_y, drain)
        else:
            c.strip_nets([drain, out])
            c.strip_via(0, source_y, drain, top=2)
        c.strip_via(1, y_c + 0.5, out)
        band.down.append((out, c.sx(1), y_c + 0.5))
        band.down.append((cascode_gate, *c.gate_pin("bottom", cascode_gate)))

    # join the inner nodes of each unit's two halves on Metal4 over the mirror row
    for k, name in enumerate(units):
        y = y_m + 1.2 + k * 0.7
        net = sch.nodes(name)[0]
        xs = [m.sx(1) for n, m in zip(columns, mirrors) if n == name]
        for x in xs:
            d.box("Metal2", x - STUB / 2, y_m + 0.6, x + STUB / 2, y, net)
            d.stack(2, 4, x, y, net)
        d.box("Metal4", xs[0], y - TRACK / 2, xs[-1], y + TRACK / 2, net)

    # join the mirror gates along the row, with one drop between the first two units
    live = [m for name, m in zip(columns, mirrors) if name != "dummy"]
    bar_y = live[0].bar_y
    d.box("Metal1", live[0].bar_x[0], bar_y - 0.13, live[-1].bar_x[1], bar_y + 0.13, gate_net)
    px = (live[0].x1 + live[1].x0) / 2
    d.stack(1, 3, px, bar_y, gate_net)
    band.down.append((gate_net, px, bar_y))

    # place the switches and the cascode bias beside the rows
    x = rows_end + 2.0
    for name in small:
        w, l, ng = sch.mos(name)
        drain, gate, source = sch.nodes(name)[:3]
        m = Mos(d, kit, "p", name, w, l, ng, x, y_c)
        m.strip_nets([source, drain])
        band.down.append((gate, *m.gate_pin("bottom", gate, joined_to_drain=gate == drain)))
        for index, net in ((0, source), (1, drain)):
            if net == vdda:
                m.extend_strip(index, y_rail + 0.5, vdda)
            elif not (index == 1 and gate == drain):
                y = m.y + m.wf / 2
                m.strip_via(index, y, net)
                band.down.append((net, m.sx(index), y))
        x = m.x1 + MOS_GAP + 1.0
    right_edge = x - MOS_GAP + 1.2

    # draw the gate's hold capacitor over the band, rising above it as far as it needs
    top = y_rail + 1.0
    if hold is not None:
        top = max(top, hold_over_rows(kit, sch, d, hold, gate_net, vdda, px, bar_y,
                                      mirrors[1].x1 + 3.6, right_edge - 3.0, y_c, y_rail))

    # draw the well, implant and thick oxide over the band
    x1 = x - MOS_GAP - 1.0
    ntap_ring(band, kit, 0.0, 0.0, right_edge, y_rail + 1.0, vdda)
    d.box("NWell", -0.4, -0.4, right_edge + 0.4, y_rail + 1.4)
    d.box("pSD", mirrors[0].x0 - 0.4, y_c - 0.75, x1 + 0.4, y_m + mirror_wf + 0.4)
    d.box("ThickGateOx", mirrors[0].x0 - 0.7, y_c - 0.75, x1 + 0.7, y_m + mirror_wf + 0.65)
    d.label(vdda, "Metal1", right_edge / 2, y_rail + 0.5)
    band.width = right_edge
    band.height = top
    return band



def hold_over_rows(kit, sch, d, name, gate_net, vdda, px, bar_y, x0, x1, y0, y_rail):
    """The mirror gate's hold capacitor over the PMOS band, from x0 to x1 and up from y0.

    Its bottom plate leaves on a Metal5 tab to the right onto the vdda rail,
    and its top plate over TopMetal2 to the gate's drop at (px, bar_y). Only
    vdda-referred nets run under it, so its bottom plate adds no coupling to
    the divider. Returns the upper edge that the band must reach.
    """
    w, l = sch.size(name, "w"), sch.size(name, "l")
    top_net, bottom_net = sch.nodes(name)[:2]
    if (top_net, bottom_net) != (gate_net, vdda):
        raise SystemExit(f"{name} must run from {gate_net} to {vdda}, not {top_net} to {bottom_net}")
    if w > x1 - x0 - 1.2:
        raise SystemExit(f"{name} is {w} um wide, and the band leaves {x1 - x0 - 1.2:.2f} um")
    cx, cy = snap(x0 + 0.6), snap(y0)
    if cy + l < y_rail + 2.0:
        raise SystemExit(f"{name} must reach past the vdda rail, at least {y_rail + 2.0 - cy:.2f} um long")
    d.place(kit.cell("cmim", w=w, l=l), cx, cy)
    d.drawn.append(name)

    # take the bottom plate right onto the rail
    bx, by = snap(x1 + 1.5), snap(y_rail + 0.5)
    d.box("Metal5", cx + w, by - 0.4, bx + PAD / 2, by + 0.4, vdda)
    d.stack(1, 5, bx, by, vdda)

    # take the top plate over TopMetal2 to the gate's drop
    tx, ty = snap(cx + 2.0), snap(cy + 2.0)
    d.place(kit.cell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2), tx, ty)
    d.box("TopMetal2", px - 1.0, ty - 1.0, tx + 1.0, ty + 1.0)
    d.box("TopMetal2", px - 1.0, bar_y - 1.0, px + 1.0, ty + 1.0)
    d.place(kit.cell("via_stack", b_layer="Metal4", t_layer="TopMetal2", vn_columns=2, vn_rows=2,
                     vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1), px, bar_y)
    d.via(3, px, bar_y, gate_net)
    return cy + l + 0.8


def nmos_row(kit, sch, names, vss):
    """The pair, its cascode, the feedback device and the NMOS bias, tops in line under a ptap rail."""
    band = Band()
    d = band.d
    tallest = max(sch.mos(name)[0] / sch.mos(name)[2] for name in names)
    y_top = snap(1.0 + tallest)
    x = 1.6
    for name in names:
        w, l, ng = sch.mos(name)
        drain, gate, source = sch.nodes(name)[:3]
        m = Mos(d, kit, "n", name, w, l, ng, x, y_top - w / ng)
        m.strip_nets([source, drain])
        band.down.append((gate, *m.gate_pin("bottom", gate, joined_to_drain=gate == drain)))
        for index, net in ((0, source), (1, drain)):
            if net == vss:
                m.extend_strip(index, y_top + 1.4, vss)
            elif not (index == 1 and gate == drain):
                y = m.y + m.wf / 2
                m.strip_via(index, y, net)
                band.down.append((net, m.sx(index), y))
        x = m.x1 + MOS_GAP
    end = x - MOS_GAP + 1.6

    # keep the rail's implant 0.4 um from the gates (pSD.j1) and its active clear of the thick oxide
    d.place(kit.cell("ptap1", w=snap(end), l=1.0), 0, y_top + 0.9)
    d.box("Metal1", 0.1, y_top + 1.1, end - 0.1, y_top + 1.7, vss)
    d.box("ThickGateOx", 0.6, 0.0, end - 0.6, y_top + 0.52)
    band.width = end
    band.height = y_top + 1.9
    return band


def mim(kit, sch, name):
    """The speed-up capacitor, both plates brought to Metal3 pads on its upper edge."""
    band = Band()
    d = band.d
    w, l = sch.size(name, "w"), sch.size(name, "l")
    top_net, bottom_net = sch.nodes(name)[:2]
    d.place(kit.cell("cmim", w=w, l=l), 0.6, 0.6)
    d.drawn.append(name)
    x1, y1 = 0.6 + w, 0.6 + l

    # take the bottom plate out on a Metal5 tab
    bx = x1 - 1.0
    d.box("Metal5", bx - 0.4, y1 + 0.5, bx + 0.4, y1 + 2.4)
    d.via(4, bx, y1 + 2.0, bottom_net)
    d.via(3, bx, y1 + 2.0, bottom_net)
    band.up.append((bottom_net, bx, y1 + 2.0))

    # take the top plate out on TopMetal2, because TopMetal1 may not leave the MIM (MIM.e)
    tx = x1 - 6.0
    d.place(kit.cell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vn_columns=2, vn_rows=2), tx, y1 - 2.0)
    d.place(kit.cell("via_stack", b_layer="Metal4", t_layer="TopMetal2", vn_columns=2, vn_rows=2,
                     vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1), tx, y1 + 2.6)
    d.box("TopMetal2", tx - 1.0, y1 - 3.0, tx + 1.0, y1 + 3.6)
    d.via(3, tx, y1 + 2.6, top_net)
    band.up.append((top_net, tx, y1 + 2.6))
    band.width = x1 + 0.6
    band.height = y1 + 3.8
    return band


def resistor_band(kit, strings, side, dummy_net):
    """An rppd array of strings [(group, [(length, a, b), ...], names)], each starting on side."""
    band = Band()
    counts = {}
    for group, segments, _ in strings:
        counts[group] = counts.get(group, 0) + len(segments)
    order = interleave(counts)
    print(f"layout: {len(order)} segments and 2 dummies, " + ", ".join(f"{g} {n}" for g, n in counts.items()), flush=True)
    places = {}
    for index, group in enumerate(order):
        places.setdefault(group, []).append(index)

    # give each string its group's places in turn, its ends alternating sides
    slots = [None] * len(order)
    links, pins = [], []
    other = {"top": "bottom", "bottom": "top"}
    for group, segments, names in strings:
        at, previous = side, None
        for k, (length, net_a, net_b) in enumerate(segments):
            place = places[group].pop(0)
            slots[place] = (length, net_a, net_b) if at == "bottom" else (length, net_b, net_a)
            if k == 0:
                pins.append((net_a, place, at))
            else:
                links.append((previous, place, at, net_a))
            at, previous = other[at], place
        pins.append((segments[-1][2], previous, at))
        band.d.drawn += names
    dummy_length = max(length for length, _, _ in slots)
    array = SegmentArray(band.d, kit, slots, links, pins, dummy_length, dummy_net, side)
    band.pins = array.pin_points(side)
    band.width = array.width
    band.y0, band.y1 = array.bottom, array.top
    return band


def switch_band(kit, sch):
    """Trim switches in chain order, each between its two dummies, gates down to the lower edge."""
    band = Band()
    d = band.d
    y_s = 1.9
    bridge = 0.7
    x = 1.0
    tops = []
    for dummy_a, switch, dummy_b in switch_order(sch):
        gates = {}
        for name in (dummy_a, switch, dummy_b):
            w, l, ng = sch.mos(name)
            drain, gate, source = sch.nodes(name)[:3]
            m = Mos(d, kit, "n", name, w, l, ng, x, y_s)
            count = len(m.strips)
            m.strip_nets([drain if k % 2 == 0 else source for k in range(count)])
            gates[name] = m.gate_pin("bottom", gate)[0], gate

            # join drains and sources on Metal2 bars near the top, each with one pad
            upper = m.top - 0.45
            if drain == source:
                m.strip_bar(range(count), upper, drain)
                d.via(2, m.sx(0), upper, drain)
                band.up.append((drain, m.sx(0), upper))
            else:
                lower = m.top - 1.2
                m.strip_bar(range(0, count, 2), upper, drain)
                m.strip_bar(range(1, count, 2), lower, source)
                d.via(2, m.sx(0), upper, drain)
                d.via(2, m.sx(1), lower, source)
                band.up.append((drain, m.sx(0), upper))
                band.up.append((source, m.sx(1), lower))
            tops.append(m.top)
            x = m.x1 + MOS_GAP

        # take the switch gate straight down, and join the dummy gates on Metal4 first
        (xa, keep), (xs, short), (xb, _) = gates[dummy_a], gates[switch], gates[dummy_b]
        bar = y_s - 0.36
        d.box("Metal3", xs - STUB / 2, -1.0, xs + STUB / 2, bar, short)
        d.label(short, "Metal3", xs, -0.8)
        d.box("Metal3", xa - STUB / 2, -1.0, xa + STUB / 2, bar, keep)
        d.box("Metal3", xb - STUB / 2, bridge, xb + STUB / 2, bar, keep)
        d.via(3, xa, bridge, keep)
        d.via(3, xb, bridge, keep)
        d.box("Metal4", xa - PAD / 2, bridge - TRACK / 2, xb + PAD / 2, bridge + TRACK / 2, keep)
        d.label(keep, "Metal3", xa, -0.8)
    end = x - MOS_GAP + 1.0
    d.box("ThickGateOx", 0.3, y_s - 0.8, end - 0.3, max(tops) + 0.6)
    band.width = end
    band.height = max(tops) + 0.3
    return band


# floorplan

def ring(drawing, kit, width, height, net):
    """ptap1 strips on four sides of the block, with Metal1 over the joints."""
    drawing.place(kit.cell("ptap1", w=width, l=RING), 0, 0)
    drawing.place(kit.cell("ptap1", w=width, l=RING), 0, height - RING)
    side = snap(height - 2 * RING - 0.4)
    drawing.place(kit.cell("ptap1", w=RING, l=side), 0, RING + 0.2)
    drawing.place(kit.cell("ptap1", w=RING, l=side), width - RING, RING + 0.2)
    for x in (0, width - RING):
        for y in (RING - 0.1, height - RING - 0.3):
            drawing.box("Activ", x, y, x + RING, y + 0.4)
            drawing.box("pSD", x - 0.03, y, x + RING + 0.03, y + 0.4)
    for x0, y0, x1, y1 in ((0, 0, width, RING), (0, height - RING, width, height),
                           (0, 0, RING, height), (width - RING, 0, width, height)):
        drawing.box("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, net)
    drawing.label(net, "Metal1", RING / 2, height / 2)


def build(schematic_path, workdir):
    sch = Schematic(schematic_path)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library, workdir)
    vss = sch.nodes(sch.of_model("sg13_hv_nmos")[0])[3]
    vdda = sch.nodes(sch.of_model("sg13_hv_pmos")[0])[3]

    # draw the bands
    print("layout: drawing the bands", flush=True)
    divider, trim = strings_of(sch)
    switches = switch_band(kit, sch)
    trim_band = resistor_band(kit, trim, "bottom", vss)
    divider_band = resistor_band(kit, divider, "top", vss)
    caps = sch.of_model("cap_cmim")
    gate_net = mirror_roles(sch, vdda)[0]
    holds = [c for c in caps if set(sch.nodes(c)[:2]) == {gate_net, vdda}]
    others = [c for c in caps if c not in holds]
    if len(holds) > 1 or len(others) != 1:
        raise SystemExit(f"the floorplan holds one speed-up capacitor and at most one gate hold capacitor, not {caps}")
    cap_band = mim(kit, sch, others[0])
    switch_names = {n for names in switch_order(sch) for n in names}
    preferred = ["XMNB1", "XMNB2", "XMNCD", "XMCAS", "XMLO", "XMHI", "XMFB"]
    nmos = [n for n in sch.of_model("sg13_hv_nmos") if n not in switch_names]
    nmos = [n for n in preferred if n in nmos] + [n for n in nmos if n not in preferred]
    nmos_band = nmos_row(kit, sch, nmos, vss)
    pmos = pmos_band(kit, sch, vdda, holds[0] if holds else None)

    # set the bands' x, with a corridor on the left for the spines
    x_switch = CORRIDOR
    x_trim = snap(CORRIDOR + max(0.0, (switches.width - trim_band.width) / 2))
    x_divider = CORRIDOR
    x_cap = snap(CORRIDOR + divider_band.width + 3.0)
    x_pmos = CORRIDOR
    x_nmos = snap(x_pmos + pmos.width + 3.0)
    width = snap(max(x_switch + switches.width, x_trim + trim_band.width,
                     x_cap + cap_band.width, x_nmos + nmos_band.width) + 1.5 + RING)
    order = switch_order(sch)
    spine = {sch.nodes(order[0][1])[0]: 1.8, sch.nodes(order[-1][1])[2]: 2.5}

    # pack the lower channel: trim array above, switches below
    lower = Channel("lower")
    for net, x, y in switches.up:
        lower.pin(net, x + x_switch, y, "below")
    for net, x, y in trim_band.pins:
        lower.pin(net, x + x_trim, y, "above")
    for net, x in spine.items():
        lower.reach(net, x)
    lower.reach(vss, RING / 2)
    lower.assign()

    # pack the upper channel: PMOS band and NMOS row above, divider and capacitor below
    upper = Channel("upper")
    for net, x, y in pmos.down:
        upper.pin(net, x + x_pmos, y, "above")
    for net, x, y in nmos_band.down:
        upper.pin(net, x + x_nmos, y, "above")
    for net, x, y in divider_band.pins:
        upper.pin(net, x + x_divider, y, "below")
    for net, x, y in cap_band.up:
        upper.pin(net, x + x_cap, y, "below")
    for net, x in spine.items():
        upper.reach(net, x)
    upper.reach(vss, RING / 2)
    upper.assign()
    print(f"layout: {len(lower.track_of)} nets below the trim array, {len(upper.track_of)} below the mirror", flush=True)

    # stack the bands from the lower ring up
    y_switch = RING
    y_lower_top = snap(y_switch + switches.height + 0.6 + lower.height)
    y_trim = snap(y_lower_top + 0.6 - trim_band.y0)
    y_right = snap(y_trim + trim_band.y1 + 2.0)
    y_divider = snap(y_right - divider_band.y0)
    y_middle_top = max(y_divider + divider_band.y1, y_right + cap_band.height)
    y_upper_top = snap(y_middle_top + 0.6 + upper.height)
    y_pmos = snap(y_upper_top + 0.6)
    y_top = y_pmos + max(pmos.height, nmos_band.height)
    y_nmos = snap(y_top - nmos_band.height)
    height = snap(y_top + 1.5 + RING)

    top = Drawing()
    top.merge(switches.d, x_switch, y_switch)
    top.merge(trim_band.d, x_trim, y_trim)
    top.merge(divider_band.d, x_divider, y_divider)
    top.merge(cap_band.d, x_cap, y_right)
    top.merge(nmos_band.d, x_nmos, y_nmos)
    top.merge(pmos.d, x_pmos, y_pmos)
    ring(top, kit, width, height, vss)

    # join the NMOS row's tie rail to the ring above in metal
    top.box("Metal1", x_nmos + 0.1, y_top - 0.5, x_nmos + nmos_band.width - 0.1, height - 0.1, vss)

    # move the channel pins into place and draw the channels
    lower.pins = [(net, x, y + (y_switch if i < len(switches.up) else y_trim))
                  for i, (net, x, y) in enumerate(lower.pins)]
    offsets = ([y_pmos] * len(pmos.down) + [y_nmos] * len(nmos_band.down)
               + [y_divider] * len(divider_band.pins) + [y_right] * len(cap_band.up))
    upper.pins = [(net, x, y + dy) for (net, x, y), dy in zip(upper.pins, offsets)]
    lower.draw(top, y_lower_top)
    upper.draw(top, y_upper_top)

    # run the spines and tie both channels' vss tracks to the ring
    for net, x in spine.items():
        top.box("Metal3", x - STUB / 2, lower.y_of[net], x + STUB / 2, upper.y_of[net], net)
    for channel in (lower, upper):
        top.stack(1, 4, RING / 2, channel.y_of[vss], vss)

    # label the remaining ports on their upper tracks
    labelled = {text for text, _, _, _ in top.labels}
    for net in sch.ports:
        if net not in labelled and net in upper.y_of:
            top.label(net, "Metal4", upper.track_of[net][1] + 0.3, upper.y_of[net])
            labelled.add(net)
    missing = [net for net in sch.ports if net not in labelled]
    if missing:
        raise SystemExit(f"ports without a label: {missing}")

    # check that every device is drawn once
    drawn = [name for name in top.drawn if name != "dummy"]
    if sorted(drawn) != sorted(sch.devices):
        absent = sorted(set(sch.devices) - set(drawn))
        twice = sorted({name for name in drawn if drawn.count(name) > 1})
        raise SystemExit(f"devices not drawn: {absent}; drawn twice: {twice}")

    print("layout: checking the wiring", flush=True)
    errors = spacing_errors(top.shapes)
    top.write(library, CELL)
    return library, errors, (width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw ztc_core from the kit's PCells.")
    parser.add_argument("--schematic", default=str(ROOT / "spice" / "ztc_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ztc_core.gds"))
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        library, errors, (width, height) = build(arguments.schematic, workdir)
        for error in errors:
            print(f"layout: {error}", file=sys.stderr)
        if errors:
            raise SystemExit(f"layout: {len(errors)} wiring spacing errors")
        library.write_gds(str(out))
    print(f"layout: {out} is {width:.1f} by {height:.1f} um, {width * height:.0f} um2", flush=True)


if __name__ == "__main__":
    main()
