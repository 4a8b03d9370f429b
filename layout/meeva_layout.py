#!/usr/bin/env python3
"""meeva core layout"""

import argparse
import os
import sys

import klayout.db as db

# Kit layers (layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# Cuts: size, spacing, enclosure by the layer below, enclosure by the layer above (nm)
CUTS = {
    "mcon": ("li", "m1", 170, 190, 0, 60),
    "via1": ("m1", "m2", 150, 170, 85, 85),
    "via2": ("m2", "m3", 200, 200, 85, 65),
    "via3": ("m3", "m4", 200, 200, 90, 65),
}
METAL_ORDER = ["li", "m1", "m2", "m3", "m4"]
MIN_WIDTH = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300}

GRID = 5


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    """Micrometres to snapped nanometres."""
    return snap(value * 1000.0)


class Box:
    """Rectangle in nanometres."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return snap((self.x1 + self.x2) / 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    count = max(1, (stop - start + space) // (size + space))
    total = count * size + (count - 1) * space
    first = start + snap((stop - start - total) / 2)
    return [first + i * (size + space) for i in range(count)]


class Drawing:
    """One block's top cell and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indices = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.label_indices = {key: layout.layer(*value) for key, value in LABELS.items()}
        self.pin_indices = {key: layout.layer(*value) for key, value in PINS.items()}
        self.axis = None

    def placed(self, box):
        """The box as drawn: mirrored about the vertical line x = axis while one is set."""
        if self.axis is None:
            return box
        return Box(2 * self.axis - box.x2, box.y1, 2 * self.axis - box.x1, box.y2)

    def rect(self, layer, box):
        shape = self.placed(box)
        self.cell.shapes(self.indices[layer]).insert(db.Box(shape.x1, shape.y1, shape.x2, shape.y2))
        return box

    def cuts(self, layer, box, size, space):
        """Fill a box with a centred array of square cuts."""
        for x in cut_positions(box.x1, box.x2, size, space):
            for y in cut_positions(box.y1, box.y2, size, space):
                self.rect(layer, Box(x, y, x + size, y + size))

    def via(self, box, bottom, top):
        """Connect two metals over a box, with the cuts and enclosures of every level between."""
        first, last = METAL_ORDER.index(bottom), METAL_ORDER.index(top)
        for level in range(first, last):
            cut = [name for name, value in CUTS.items() if value[0] == METAL_ORDER[level]][0]
            below, above, size, space, enclose_below, enclose_above = CUTS[cut]
            enclose = max(enclose_below, enclose_above)
            width = max(box.width, size + 2 * enclose)
            height = max(box.height, size + 2 * enclose)
            region = Box(box.cx - snap(width / 2), box.cy - snap(height / 2),
                         box.cx + snap(width / 2), box.cy + snap(height / 2))
            self.rect(below, region)
            self.rect(above, region)
            self.cuts(cut, region.grow(-enclose), size, space)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """A straight wire between two points, centred on them."""
        half = snap((width or MIN_WIDTH[layer]) / 2)
        if x1 == x2:
            return self.rect(layer, Box(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half))
        if y1 == y2:
            return self.rect(layer, Box(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half))
        raise ValueError("wires run straight")

    def port(self, layer, box, name):
        """Label a port on metal with its pin shape and text."""
        box = self.placed(box)
        self.cell.shapes(self.pin_indices[layer]).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        text = db.Text(name, db.Trans(db.Point(box.cx, box.cy)))
        self.cell.shapes(self.label_indices[layer]).insert(text)

    def bbox(self):
        box = self.cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)


# Devices

class Mos:
    """A fingered MOS: horizontal diffusion, vertical gates joined by a poly bar.

    Columns are the source and drain contacts, left to right; even columns are
    the first terminal (source), odd ones the second (drain). The gate bar is on
    top, or at the bottom with flip, and the contacts leave on the other side.
    Without column_metal the columns stay on li, for devices that carry picoamperes.
    """

    def __init__(self, drawing, x, y, kind, w, l, nf=1, lvt=False, flip=False,
                 gate_metal=True, sd=290, column_metal=True):
        self.drawing = drawing
        wf, length = um(w), um(l)
        pitch = length + sd
        width = nf * pitch + sd
        self.diff = Box(x, y, x + width, y + wf)
        draw = drawing.rect
        draw("diff", self.diff)
        draw("nsdm" if kind == "n" else "psdm", self.diff.grow(125))
        if lvt:
            draw("lvtn", self.diff.grow(180))

        # Gates and bar
        bar_gap = 200
        bar_height = 330
        if flip:
            bar = Box(x + sd, y - bar_gap - bar_height, x + width - sd, y - bar_gap)
        else:
            bar = Box(x + sd, y + wf + bar_gap, x + width - sd, y + wf + bar_gap + bar_height)
        for finger in range(nf):
            gx = x + sd + finger * pitch
            gate = Box(gx, min(bar.y1, y - 130), gx + length, max(bar.y2, y + wf + 130))
            draw("poly", gate)
        if bar.width < 170 + 160:
            bar = Box(bar.cx - 165, bar.y1, bar.cx + 165, bar.y2)
        draw("poly", bar)
        contacts = bar.grow(-80)
        drawing.cuts("licon", contacts, 170, 170)
        draw("npc", contacts.grow(100))
        draw("li", bar)
        self.gate = bar
        if gate_metal:
            self.gate_m1 = Box(bar.x1, bar.y1 + 50, bar.x2, bar.y2 - 50)
            draw("m1", self.gate_m1)
            drawing.cuts("mcon", Box(bar.x1 + 60, bar.y1 + 80, bar.x2 - 60, bar.y2 - 80), 170, 190)

        # Source and drain columns
        self.columns = []
        for column in range(nf + 1):
            cx = x + column * pitch + snap(sd / 2)
            licons = Box(cx - 85, y + 60, cx + 85, y + wf - 60)
            drawing.cuts("licon", licons, 170, 170)
            ys = cut_positions(licons.y1, licons.y2, 170, 170)
            li = Box(cx - 85, ys[0] - 80, cx + 85, ys[-1] + 170 + 80)
            draw("li", li)
            if not column_metal:
                self.columns.append(li)
                continue
            drawing.cuts("mcon", li.grow(0, -40), 170, 190)
            m1 = Box(cx - 115, li.y1 - 20, cx + 115, li.y2 + 20)
            draw("m1", m1)
            self.columns.append(m1)

    def terminal(self, columns, y, layer="m2", width=320):
        """Run the given columns' metal to a horizontal bus at y on the side away from the gates."""
        boxes = [self.columns[c] for c in columns]
        for m1 in boxes:
            reach = Box(m1.x1, min(m1.y1, y), m1.x2, max(m1.y2, y))
            self.drawing.rect("m1", reach)
            pad = Box(m1.cx - 160, y - 160, m1.cx + 160, y + 160)
            if layer != "m1":
                self.drawing.via(pad, "m1", layer)
        half = snap(width / 2)
        bus = Box(min(b.cx for b in boxes) - 160, y - half, max(b.cx for b in boxes) + 160, y + half)
        self.drawing.rect(layer, bus)
        return bus

    def sources(self):
        return list(range(0, len(self.columns), 2))

    def drains(self):
        return list(range(1, len(self.columns), 2))


def tap_strip(drawing, box, kind):
    """A contacted tap strip, p+ (substrate or p-well) or n+ (n-well), with met1 along it."""
    drawing.rect("tap", box)
    drawing.rect("psdm" if kind == "p" else "nsdm", box.grow(125))
    if box.width >= box.height:
        contacts = Box(box.x1 + 120, box.cy - 85, box.x2 - 120, box.cy + 85)
        li = contacts.grow(80, 0)
        metal = Box(li.x1, li.y1 - 30, li.x2, li.y2 + 30)
        mcons = li.grow(-60, 0)
    else:
        contacts = Box(box.cx - 85, box.y1 + 120, box.cx + 85, box.y2 - 120)
        li = contacts.grow(0, 80)
        metal = Box(li.x1 - 30, li.y1, li.x2 + 30, li.y2)
        mcons = li.grow(0, -60)
    drawing.cuts("licon", contacts, 170, 170)
    drawing.rect("li", li)
    drawing.cuts("mcon", mcons, 170, 190)
    drawing.rect("m1", metal)
    return metal


def isolated_pwell(drawing, hole, tie_width=290):
    """Deep n-well under a p-well hole, with the n-well ring that closes it and an n+ tie on the ring.

    The ring reaches 0.4 um beyond the deep n-well and 1.03 um inside it, and the hole
    is the isolated p-well. Returns the deep n-well and the sides of the tie's met1.
    """
    deep = hole.grow(1030)
    drawing.rect("dnwell", deep)
    outer = deep.grow(400)
    for side in [Box(outer.x1, outer.y1, outer.x2, hole.y1), Box(outer.x1, hole.y2, outer.x2, outer.y2),
                 Box(outer.x1, hole.y1, hole.x1, hole.y2), Box(hole.x2, hole.y1, outer.x2, hole.y2)]:
        drawing.rect("nwell", side)
    tie = tap_ring(drawing, hole.grow(snap((1430 - tie_width) / 2)), "n", tie_width)
    return deep, tie


def tap_ring(drawing, inner, kind, width=290):
    """A closed tap ring around a box, contacted all round, with met1 over it.

    Returns the bottom, top, left and right sides.
    """
    outer = inner.grow(width)
    sides = [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
    for side in sides:
        drawing.rect("tap", side)
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.rect(implant, Box(outer.x1 - 125, outer.y1 - 125, outer.x2 + 125, inner.y1 + 125))
    drawing.rect(implant, Box(outer.x1 - 125, inner.y2 - 125, outer.x2 + 125, outer.y2 + 125))
    drawing.rect(implant, Box(outer.x1 - 125, outer.y1 - 125, inner.x1 + 125, outer.y2 + 125))
    drawing.rect(implant, Box(inner.x2 - 125, outer.y1 - 125, outer.x2 + 125, outer.y2 + 125))
    mid = inner.grow(snap(width / 2))
    for x1, y1, x2, y2 in [(mid.x1, mid.y1, mid.x2, mid.y1), (mid.x1, mid.y2, mid.x2, mid.y2),
                           (mid.x1, mid.y1, mid.x1, mid.y2), (mid.x2, mid.y1, mid.x2, mid.y2)]:
        horizontal = y1 == y2
        if horizontal:
            contacts = Box(x1 + 300, y1 - 85, x2 - 300, y1 + 85)
        else:
            contacts = Box(x1 - 85, y1 + 300, x1 + 85, y2 - 300)
        drawing.cuts("licon", contacts, 170, 170)
        drawing.cuts("mcon", contacts, 170, 190)
    for side in sides:
        drawing.rect("li", side)
        drawing.rect("m1", side)
    return sides


def mim(drawing, x, y, w, l, strap=600):
    """A cap_mim_m3_1 tile: capm of w by l with its met3 bottom plate and a narrow met4 strap.

    The strap runs across the middle in y and leaves the top edge, so that met4 over
    met3 adds as little coupling beside the MIM as its via3 row allows.
    """
    capm = Box(x, y, x + um(w), y + um(l))
    drawing.rect("capm", capm)
    bottom = capm.grow(140)
    drawing.rect("m3", bottom)
    cut_column = Box(capm.cx - 100, capm.y1 + 140, capm.cx + 100, capm.y2 - 140)
    drawing.cuts("via3", cut_column, 200, 200)
    top = Box(capm.cx - snap(strap / 2), capm.y1 + 75, capm.cx + snap(strap / 2), capm.y2 - 75)
    drawing.rect("m4", top)
    return capm, bottom, top


# Blocks

BLOCKS = {}


def block(function):
    BLOCKS[function.__name__.replace("draw_", "")] = function
    return function


# Rectifier

PUMP = {"w": 6, "l": 0.35, "nf": 24}


def pump_device(d, x, y, isolated, joined):
    """One pump device with gate, drain and bulk on its ptap ring, the source on a bus that leaves right.

    isolated puts the ring in a p-well over a deep n-well; joined ties the deep n-well's ring to
    the p-well. Returns the device, its source bus, the ptap ring and, if isolated, the well.
    """
    device = Mos(d, x, y, "n", PUMP["w"], PUMP["l"], nf=PUMP["nf"], lvt=True)
    drain = device.terminal(device.drains(), y - 700, "m2", 400)
    source = device.terminal(device.sources(), y - 1700, "m2", 400)
    inner = Box(device.diff.x1 - 600, y - 2300, device.diff.x2 + 600, device.gate.y2 + 400)
    ring = tap_ring(d, inner, "p")
    left = ring[2]

    # Join gate and drain to the ring
    d.rect("m1", Box(left.x1, device.gate_m1.y1, device.gate_m1.x2, device.gate_m1.y2))
    d.rect("m2", Box(left.x1, drain.y1, drain.x2, drain.y2))
    d.via(Box(left.x1, drain.y1, left.x2, drain.y2), "m1", "m2")

    result = {"device": device, "source": source, "ring": ring, "hole": None, "deep": None, "tie": None}
    if isolated:
        hole = inner.grow(290 + 200)
        deep, tie = isolated_pwell(d, hole)
        if joined:
            d.rect("m1", Box(tie[2].x1, y + 2500, left.x2, y + 3500))
        result.update(hole=hole, deep=deep, tie=tie)
    return result


def well_figures(name, box):
    """Print a drawn well's area and perimeter for the simulation wrapper's junction diodes."""
    area = box.width * box.height / 1e6
    perimeter = 2 * (box.width + box.height) / 1e3
    print(f"  {name}: area {area:.1f} um2, perimeter {perimeter:.1f} um")


@block
def draw_rectifier(d):
    tile = 38
    pitch = um(tile) + 840
    top_plate_y = um(12)
    bottom_plate_y = -um(12)

    # Pump halves, mirrored about the RF feed at x = 0
    # The left half holds device 2 (drain on n1) inside and device 1 (source on n1) outside;
    # the right half holds devices 4 and 3 in the same places, so n1 and n3 see equal wiring.
    # The inner device's deep n-well ends 3.15 um from the feed, half the 6.3 um deep n-well spacing,
    # and the outer device keeps its n-well ring 3 um beyond that.
    halves = {}
    for side in ("left", "right"):
        d.axis = None if side == "left" else 0
        inner = pump_device(d, -um(20.92), 0, isolated=True, joined=True)
        outer = pump_device(d, -um(49.28), 0, isolated=side == "right", joined=False)

        # Join the outer device's source to the inner device's tie ring
        tie_left = inner["tie"][2]
        bus = outer["source"]
        d.rect("m2", Box(bus.x1, bus.y1, tie_left.x2, bus.y2))
        d.via(Box(tie_left.x1, bus.y1, tie_left.x2, bus.y2), "m1", "m2")

        # Run the inner device's source out towards the feed
        bus = inner["source"]
        exit_bus = d.rect("m2", Box(bus.x1, bus.y1, -um(1.5), bus.y2))

        # Pump capacitors, a 2 x 2 block on one bottom plate
        plate = Box(-um(1.5) - 2 * pitch + 840 - 280, top_plate_y, -um(1.5), top_plate_y + 2 * pitch - 840 + 280)
        d.rect("m3", plate)
        for column in range(2):
            for row in range(2):
                mim(d, plate.x1 + 140 + column * pitch, plate.y1 + 140 + row * pitch, tile, tile, strap=2000)
            cx = plate.x1 + 140 + column * pitch + snap(um(tile) / 2)
            d.rect("m4", Box(cx - 1000, plate.y1 + 215, cx + 1000, plate.y2 + um(3)))

        # Bottom plate down to the inner device's tie ring
        tie_top = inner["tie"][1]
        for k in range(4):
            x1 = tie_top.x1 + um(1) + k * um(4.5)
            strap = Box(x1, tie_top.y1, x1 + um(2), tie_top.y2)
            d.via(strap, "m1", "m3")
            d.rect("m3", Box(strap.x1, strap.y1, strap.x2, plate.y1 + um(1)))
        d.port("m1", Box(tie_left.x1, um(1), tie_left.x2, um(2)), "n1" if side == "left" else "n3")
        halves[side] = {"inner": inner, "outer": outer, "plate": plate, "exit": exit_bus}
    d.axis = None

    # Storage capacitors, three columns of two tiles on one bottom plate on vss
    # The left two columns are the first stage's storage (n2), the right one the output (vstore).
    half_width = snap((3 * pitch - 840 + 280) / 2)
    storage = Box(-half_width, bottom_plate_y - 2 * pitch + 840 - 280, half_width, bottom_plate_y)
    d.rect("m3", storage)
    columns = []
    for column in range(3):
        for row in range(2):
            mim(d, storage.x1 + 140 + column * pitch, storage.y1 + 140 + row * pitch, tile, tile, strap=2000)
        columns.append(storage.x1 + 140 + column * pitch + snap(um(tile) / 2))

    # First-stage storage node n2
    n2_bus = d.rect("m3", Box(-um(40.5), -um(7), um(42), -um(6)))
    drop = halves["left"]["exit"]
    d.via(Box(drop.x2 - 800, drop.y1, drop.x2, drop.y2), "m2", "m3")
    d.rect("m3", Box(drop.x2 - 800, n2_bus.y1, drop.x2, drop.y2))
    ring_bottom = halves["right"]["outer"]["ring"][0]
    d.axis = 0
    landing = Box(-um(42), ring_bottom.y1, -um(40), ring_bottom.y2)
    d.via(landing, "m1", "m3")
    d.rect("m3", Box(landing.x1, n2_bus.y1, landing.x2, landing.y2))
    d.axis = None
    for cx in columns[:2]:
        strap = d.rect("m4", Box(cx - 1000, storage.y1 + 215, cx + 1000, n2_bus.y2))
        d.via(Box(strap.x1, n2_bus.y1, strap.x2, n2_bus.y2), "m3", "m4")
    d.port("m3", Box(um(10), n2_bus.y1, um(12), n2_bus.y2), "n2")

    # Storage node vstore
    store_bus = d.rect("m4", Box(um(0.7), -um(5.5), um(60), -um(4.5)))
    drop = halves["right"]["exit"]
    d.axis = 0
    d.via(Box(drop.x2 - 800, drop.y1, drop.x2, drop.y2), "m2", "m4")
    d.rect("m4", Box(drop.x2 - 800, store_bus.y1, drop.x2, drop.y2))
    tie_bottom = halves["right"]["outer"]["tie"][0]
    landing = Box(-um(38), tie_bottom.y1, -um(36), tie_bottom.y2)
    d.via(landing, "m1", "m4")
    d.rect("m4", Box(landing.x1, store_bus.y1, landing.x2, landing.y2))
    d.axis = None
    d.rect("m4", Box(columns[2] - 1000, storage.y1 + 215, columns[2] + 1000, store_bus.y2))
    d.port("m4", Box(um(50), store_bus.y1, um(52), store_bus.y2), "vstore")

    # Storage bottom plate to the first device's ring, which is on vss
    ring_bottom = halves["left"]["outer"]["ring"][0]
    landing = Box(-um(47), ring_bottom.y1, -um(45), ring_bottom.y2)
    d.via(landing, "m1", "m3")
    d.rect("m3", Box(landing.x1, storage.y2 - um(1), landing.x2, landing.y2))

    # RF feed across the top of both blocks
    left_plate = halves["left"]["plate"]
    rf = d.rect("m4", Box(left_plate.x1, left_plate.y2 + um(1), -left_plate.x1, left_plate.y2 + um(4)))
    d.port("m4", Box(-um(2), rf.y1, um(2), rf.y2), "rf")

    # Substrate ring and collector
    # At +10 dBm the pump's deep n-wells are driven below the substrate at the negative peaks
    # and inject electrons. The p+ ring on vss returns the hole current, and the n-well ring
    # on vstore outside it collects the electrons before they reach the monitor.
    core = d.bbox().grow(um(2))
    substrate = tap_ring(d, core, "p")
    d.rect("m1", Box(substrate[2].x1, um(2.5), halves["left"]["outer"]["ring"][2].x2, um(3.5)))
    d.port("m1", Box(substrate[2].x1, um(10), substrate[2].x2, um(12)), "vss")
    collector_hole = core.grow(290 + 400)
    outer = collector_hole.grow(um(2))
    for piece in [Box(outer.x1, outer.y1, outer.x2, collector_hole.y1),
                  Box(outer.x1, collector_hole.y2, outer.x2, outer.y2),
                  Box(outer.x1, collector_hole.y1, collector_hole.x1, collector_hole.y2),
                  Box(collector_hole.x2, collector_hole.y1, outer.x2, collector_hole.y2)]:
        d.rect("nwell", piece)
    collector = tap_ring(d, collector_hole.grow(855), "n")
    link = Box(collector[3].x1, store_bus.y1, collector[3].x2, store_bus.y2)
    d.via(link, "m1", "m4")
    d.rect("m4", Box(store_bus.x2, store_bus.y1, link.x2, store_bus.y2))

    # Well areas for the simulation wrapper's junction diodes
    for side, name in (("left", "device 2"), ("right", "device 4")):
        well_figures(f"{name} deep n-well", halves[side]["inner"]["deep"])
    well_figures("device 3 p-well", halves["right"]["outer"]["hole"])
    well_figures("device 3 deep n-well", halves["right"]["outer"]["deep"])
    well_figures("each deep n-well with its ring", halves["right"]["outer"]["deep"].grow(400))


# Comparator

COMPARATOR_PORTS = ["vstore", "vdiv", "vref", "pg", "vss"]
TRACK_PITCH = 800
SPINE_PITCH = 1200
RAILS = ["vss", "vstore"]
DEVICE_GAP = 300
TAP_GAP = 500
TAP_WIDTH = 290
FLIP_SHIFT = 2000


class Tracks:
    """Horizontal met2 tracks in named groups, joined across groups by met3 spines."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = []

    def group(self, name, nets, y_first, step):
        for index, net in enumerate(nets):
            self.tracks.append({"group": name, "net": net, "y": y_first + index * step, "xs": [], "reach": []})
        return y_first + (len(nets) - 1) * step

    def track(self, group, net):
        return [track for track in self.tracks if track["group"] == group and track["net"] == net][0]

    def drop(self, group, net, box, x=None):
        """Run met1 from a terminal box to its net's track and put a via there."""
        track = self.track(group, net)
        y = track["y"]
        x = box.cx if x is None else x
        self.drawing.rect("m1", Box(x - 115, min(box.y1, y - 160), x + 115, max(box.y2, y + 160)))
        self.drawing.via(Box(x - 160, y - 160, x + 160, y + 160), "m1", "m2")
        track["xs"].append(x)

    def shield(self, group, x):
        """Run the group's rail tracks from x to their spines, between the signal tracks."""
        for track in self.tracks:
            if track["group"] == group and track["net"] in RAILS:
                track["reach"].append(x)

    def finish(self, spine_x, order, ports, port_top):
        """Draw every track and a spine for each net that spans groups or is a port.

        Spines are placed left to right in the given order, None leaving a pitch empty.
        A rail may be listed more than once, and each listing is a spine of the block's
        whole height, so that rail spines can shield the nets between them.
        """
        tracks = [track for track in self.tracks if track["xs"] or track["reach"]]
        missing = {track["net"] for track in tracks} - set(order)
        if missing:
            raise ValueError(f"no spine order for {sorted(missing)}")
        spines = {}
        for position, net in enumerate(order):
            own = [track for track in tracks if track["net"] == net]
            if net is None:
                continue
            if net in RAILS or len(own) > 1 or net in ports:
                spines.setdefault(net, []).append(spine_x + position * SPINE_PITCH)
            elif sum(len(track["xs"]) for track in own) < 2:
                raise ValueError(f"net {net} has a single connection")
        for track in tracks:
            net, y = track["net"], track["y"]
            xs = track["xs"] + track["reach"]
            right = max(spines[net]) + 185 if net in spines else max(xs) + 160
            self.drawing.rect("m2", Box(min(xs) - 160, y - 160, right, y + 160))
            for x in spines.get(net, []):
                self.drawing.via(Box(x - 185, y - 185, x + 185, y + 185), "m2", "m3")
        lowest = min(track["y"] for track in tracks)
        for net, xs in spines.items():
            ys = [track["y"] for track in tracks if track["net"] == net]
            bottom = lowest if net in RAILS else min(ys)
            top = port_top if net in ports else max(ys) + 185
            for x in xs:
                self.drawing.rect("m3", Box(x - 150, bottom - 185, x + 150, top))
            if net in ports:
                x = xs[0]
                self.drawing.port("m3", Box(x - 150, port_top - 1500, x + 150, port_top), net)
        return spines


def row_width(items):
    width = 0
    previous = None
    for item in items:
        if previous is not None:
            width += DEVICE_GAP if previous == "mos" and item[0] == "mos" else TAP_GAP
        if item[0] == "tap":
            width += TAP_WIDTH
        else:
            width += item[4] * (um(item[3]) + 290) + 290
        previous = item[0]
    return width


def place_row(d, wiring, x, y, items, gate_group, sd_group, tap_height=1000, flip=False):
    """Place devices and taps left to right from x with their diffusions' bottoms at y.

    flip puts the gate bars below the diffusions.

    An item is ("mos", kind, w, l, nf, gate net, column nets) or ("tap", kind, net).
    Returns the row's diffusion and tap boxes.
    """
    tallest = max([um(item[2]) for item in items if item[0] == "mos"] + [tap_height])
    previous = None
    shapes = []
    runs = []
    implants = []
    for item in items:
        if previous is not None:
            x += DEVICE_GAP if previous == "mos" and item[0] == "mos" else TAP_GAP
        if item[0] == "tap":
            kind, net = item[1], item[2]
            tap = Box(x, y, x + TAP_WIDTH, y + tallest)
            metal = tap_strip(d, tap, kind)
            wiring.drop(sd_group, net, metal)
            shapes.append(tap)
            x = tap.x2
        else:
            kind, w, l, nf, gate, columns = item[1:]
            mos = Mos(d, x, y, kind, w, l, nf=nf, lvt=True, flip=flip)
            assert len(columns) == nf + 1
            wiring.drop(gate_group, gate, mos.gate_m1)
            for box, net in zip(mos.columns, columns):
                wiring.drop(sd_group, net, box)
            shapes.append(mos.diff)
            if previous == "mos":
                runs[-1] = runs[-1].union(mos.diff)
            else:
                runs.append(mos.diff)
                implants.append("nsdm" if kind == "n" else "psdm")
            x = mos.diff.x2
        previous = item[0]

    # Cover each run of neighbouring devices with one implant
    # Their own implants leave 50 nm gaps between diffusions 0.3 um apart (nsdm.1, psdm.1).
    for run, implant in zip(runs, implants):
        d.rect(implant, run.grow(125))
    return shapes, tallest


def well_box(shapes, margin=500):
    box = shapes[0]
    for shape in shapes[1:]:
        box = box.union(shape)
    return box.grow(margin)


def rows_of_comparator():
    """Rows top to bottom: name, well net, items, gate track order, column track order.

    A row whose column order is None is flipped under the row above and uses its column tracks.
    """
    p, n = "p", "n"

    # Place the start-up latch, output inverters and NOR pfets
    small_pfets = [
        ("tap", n, "vstore"),
        ("mos", p, 0.42, 1, 1, "ready", ["vstore", "notready"]),     # xri2
        ("mos", p, 0.42, 2, 1, "wait", ["vstore", "ready"]),         # xw1p
        ("mos", p, 0.42, 1, 1, "sense", ["vstore", "above"]),        # xo1p
        ("mos", p, 0.42, 1, 1, "above", ["vstore", "below"]),        # xo2p
        ("mos", p, 0.42, 1, 1, "below", ["vstore", "gmid"]),         # xg1p
        ("mos", p, 0.42, 1, 1, "notready", ["gmid", "pg"]),          # xg2p
        ("mos", p, 0.42, 0.5, 1, "pg", ["vstore", "pgb"]),           # xhp
        ("tap", n, "vstore"),
    ]

    # Interleave tail units, bias and pull-ups as T S T P T S T, two units a drain
    half = ("mos", p, 1, 4, 6, "nbias", ["vstore", "tail", "vstore", "sense", "vstore", "tail", "vstore"])
    mirror_row = [
        ("tap", n, "vstore"), half, ("tap", n, "vstore"),
        ("mos", p, 1, 4, 1, "nbias", ["vstore", "nbias"]),           # xpb
        ("tap", n, "vstore"), half, ("tap", n, "vstore"),
    ]

    # Place the input pair in common centroid, the hysteresis unit over its dummy
    # Keep every unit one finger of the schematic's width: two 1 um halves of xh1
    # raised the hysteresis from 14.7 to 18.9 mV at vdiv through the narrow-width shift.
    dummy = ("mos", p, 2, 8, 1, "tail", ["tail", "tail"])
    side_a = ("mos", p, 2, 8, 1, "vref", ["tail", "outa"])           # xa1, xa2
    side_b = ("mos", p, 2, 8, 1, "vdiv", ["tail", "outb"])           # xr1, xr2
    hysteresis = ("mos", p, 2, 12, 1, "vref", ["tail", "hdrain"])    # xh1
    hysteresis_dummy = ("mos", p, 2, 12, 1, "tail", ["tail", "tail"])
    tap_tail = ("tap", n, "tail")
    pair_upper = [tap_tail, dummy, side_a, tap_tail, hysteresis, tap_tail, side_b, dummy, tap_tail]
    pair_lower = [tap_tail, dummy, side_b, tap_tail, hysteresis_dummy, tap_tail, side_a, dummy, tap_tail]

    # Place the mirror load as B A, one 8 um finger each, the second stage beside it
    # Two 4 um fingers a device (B A A B) raised the kit's mismatch: the untrimmed trip's sigma
    # grew from 22 to 27 mV at ss and 0 C on the schematic.
    # The second stage, the steering switches and the bias device sit next to the spines,
    # so that the outa, sense and vref tracks stay short.
    tap_vss = ("tap", p, "vss")
    large_nfets = [
        tap_vss,
        ("mos", n, 4, 4, 1, "hdump", ["vss", "hdump"]),                         # xhd
        tap_vss,
        ("mos", n, 8, 2, 2, "outb", ["outb", "vss", "outa"]),                   # xlb, xla
        tap_vss,
        ("mos", n, 2, 2, 2, "outa", ["vss", "sense", "vss"]),                   # xn2
        ("mos", n, 0.42, 0.5, 1, "pg", ["outa", "hdrain"]),                     # xhon
        ("mos", n, 0.42, 0.5, 1, "pgb", ["hdrain", "hdump"]),                   # xhoff
        ("mos", n, 5, 1, 2, "vref", ["vss", "nbias", "vss"]),                  # xnb
        ("mos", n, 5, 1, 4, "vref", ["sfall", "nbias", "sfall", "nbias", "sfall"]),  # xmb
        tap_vss,
    ]

    # Place the ready node's MOS capacitor and the logic nfets
    # The capacitor is placed farthest from the spines, so that the logic tracks stay short.
    small_nfets = [
        tap_vss,
        ("mos", n, 4, 8, 2, "ready", ["vss", "vss", "vss"]),      # xrcap
        tap_vss,
        ("mos", n, 0.42, 1, 1, "ready", ["vss", "notready"]),     # xri1
        ("mos", n, 0.42, 1, 1, "sense", ["vss", "above"]),        # xo1n
        ("mos", n, 0.42, 1, 1, "above", ["vss", "below"]),        # xo2n
        tap_vss,
        ("mos", n, 2, 0.5, 1, "below", ["vss", "pg"]),            # xg1n
        ("mos", n, 2, 0.5, 1, "notready", ["vss", "pg"]),         # xg2n
        ("mos", n, 0.42, 0.5, 1, "pg", ["vss", "pgb"]),           # xhn
        tap_vss,
        # xmd in two halves with a tap between, so that no n-diffusion lies 15 um from a tap (LU.2)
        ("mos", n, 16, 0.5, 20, "sfall", ["vss", "sfall"] * 10 + ["vss"]),   # xmd, half
        tap_vss,
        ("mos", n, 16, 0.5, 20, "sfall", ["vss", "sfall"] * 10 + ["vss"]),   # xmd, half
        tap_vss,
    ]

    # Place the hold's sink and detector nfets in a row of their own below the rest
    hold_nfets = [
        tap_vss,
        ("mos", n, 4.5, 1, 2, "vref", ["wait", "vss", "wait"]),  # xws
        ("mos", n, 1, 0.5, 1, "wait", ["vss", "ready"]),         # xw1n
        tap_vss,
    ]

    # Order each group's tracks top to bottom, None for an empty track
    # pg and vref run between vss tracks, because the nets beside them follow the storage
    # node while pg is held low by picoamperes. 12 fF from pg to below and 12 fF to pgb lifted
    # pg to 0.15 V on a 500 V/s ramp at ss and 0 C, and 11 fF from vref to tail raised the
    # rising threshold. outa and outb get empty neighbours, because every femtofarad on them
    # delays the trip.
    rows = [
        ("small_pfets", "vstore", small_pfets,
         ["wait", "ready", "notready", "vstore", "sense", "vstore", "above", "below", "vss", "pg", "vss"],
         ["vss", "pg", "vss", "pgb", "below", "above", "gmid", "ready", "notready", "vstore"]),
        ("mirror_row", "vstore", mirror_row,
         ["nbias"],
         ["vstore", "nbias", "sense", "vss", "tail"]),
        ("pair_upper", "tail", pair_upper,
         ["vss", "vref", "vss", "vdiv", "tail"],
         ["outa", None, "outb", "hdrain", "tail"]),
        ("pair_lower", "tail", pair_lower,
         ["tail", "vdiv", "vss", "vref", "vss"],
         None),
        ("large_nfets", None, large_nfets,
         ["hdump", None, "outb", None, "outa", "vss", "pgb", "vss", "pg", "vss", "vref"],
         ["outa", None, "outb", "vss", "sense", "vss", "nbias", "vss", "hdrain", "hdump", "sfall"]),
        ("small_nfets", None, small_nfets,
         ["ready", "notready", "vss", "sense", "vss", "above", "below", "vss", "pg", "vss", "sfall"],
         ["vss", "pg", "vss", "pgb", "below", "above", "notready", "sfall"]),
        ("hold_nfets", None, hold_nfets,
         ["vss", "vref", "vss", "wait"],
         ["wait", "vss", "ready"]),
    ]
    return rows


# Order the spines left to right, vss repeated to shield vref and pg, with gaps beside outa, outb and sense
SPINE_ORDER = ["vref", "vss", "vdiv", "tail", None, "outb", None, "outa", None, "sense", None, "hdrain", "hdump",
               "nbias", "sfall", "vstore", "ready", "notready", "above", "below", "pgb", "wait", "vss", "pg", "vss",
               "gmid"]


def comparator_mim(d, wiring, x, y, side, net, suffix):
    """A square MIM with its top plate landed on met2 above it and its vstore bottom plate on met2
    below it, and both landings entered as wiring tracks; returns the bottom landing's y."""
    capm, bottom, top = mim(d, x, y, side, side)
    landing = capm.y2 + 2200
    d.rect("m3", Box(capm.cx - 300, landing - 300, capm.cx + 300, landing + 300))
    d.rect("m4", Box(capm.cx - 300, capm.y2 - 75, capm.cx + 300, landing + 190))
    d.via(Box(capm.cx - 185, landing - 185, capm.cx + 185, landing + 185), "m2", "m4")
    tab = capm.y1 - 140 - 600
    d.rect("m3", Box(capm.cx - 185, tab - 185, capm.cx + 185, bottom.y1))
    d.via(Box(capm.cx - 185, tab - 185, capm.cx + 185, tab + 185), "m2", "m3")
    wiring.tracks.append({"group": "mim_top" + suffix, "net": net, "y": landing, "xs": [capm.cx], "reach": []})
    wiring.tracks.append({"group": "mim_bottom" + suffix, "net": "vstore", "y": tab, "xs": [capm.cx], "reach": []})
    return tab


@block
def draw_comparator(d):
    wiring = Tracks(d)
    rows = rows_of_comparator()
    widest = max(row_width(items) for name, well, items, gates, columns in rows)
    wells = {}

    # Place rows top to bottom, right-aligned so that the logic rows' tracks stay short
    # A row without column tracks is flipped under the row above and shares its column
    # tracks, so that no gate track runs over the well between them. It is shifted left
    # to keep its drops clear of the upper row's.
    cursor = 0
    for name, well, items, gates, columns in rows:
        tallest = max([um(item[2]) for item in items if item[0] == "mos"] + [1000])
        left = widest - row_width(items)
        if columns is None:
            left -= FLIP_SHIFT
            y = last_column - 700 - tallest
            last_gate = wiring.group(name + "_gates", gates, y - 530 - 600, -TRACK_PITCH)
            cursor = last_gate - TRACK_PITCH
        else:
            last_gate = wiring.group(name + "_gates", gates, cursor, -TRACK_PITCH)
            y = last_gate - 600 - 530 - tallest
            sd_group = name + "_columns"
            last_column = wiring.group(sd_group, columns, y - 700, -TRACK_PITCH)
            cursor = last_column - TRACK_PITCH
        shapes, tallest = place_row(d, wiring, left, y, items, name + "_gates", sd_group,
                                    flip=columns is None)
        wiring.shield(name + "_gates", left)
        wiring.shield(sd_group, left)
        if well:
            wells.setdefault(well, []).extend(shapes)

    # Draw the pfet rows' wells
    # The tail well encloses its diffusions by only 0.2 um, so that the input gates' poly
    # bars lie over the substrate and not over a well that follows vdiv.
    well_boxes = {}
    for net, shapes in wells.items():
        box = well_box(shapes, 200 if net == "tail" else 500)
        d.rect("nwell", box)
        well_boxes[net] = box

    # Place the hold and sense bootstrap MIMs side by side below the rows, bottom plates on vstore
    # Their bottoms line up, so that the two landings lie on tracks of their own and the two vstore
    # tabs on one. Each top plate's met3 landing sits 2.2 um above its capm, because unrelated met3
    # must keep 1.34 um from a MIM (capm.11) and 1.2 um from its bottom plate.
    right = widest
    bottom = cursor - 2200 - um(10)
    sense_x = right - 1000 - um(4)
    tab = comparator_mim(d, wiring, sense_x - 2000 - um(10), bottom, 10, "wait", "_wait")
    comparator_mim(d, wiring, sense_x, bottom, 4, "sense", "")

    # Place the fall boost and vdiv coupling MIMs below, bottom plates on vstore
    # Each top plate's landing sits 2.2 um over its capm and 3 um under the MIM above, so that
    # unrelated met3 keeps its distance from each capm.
    ceiling = tab - 185
    for net, side in (("sfall", 85), ("vdiv", 8)):
        tab = comparator_mim(d, wiring, right - 1000 - um(side), ceiling - 3000 - um(side), side, net, "_" + net)
        ceiling = tab - 185

    # Draw tracks, spines and ports
    wiring.finish(right + 2000, SPINE_ORDER, COMPARATOR_PORTS, 2500)

    # Well areas for the simulation wrapper's junction diodes
    for net, box in well_boxes.items():
        well_figures(f"n-well on {net}", box)


# Reference

# Reference array geometry (nm)
REFERENCE_PITCH_X = 1100
REFERENCE_PITCH_Y = 4000
REFERENCE_COLUMNS = 25
REFERENCE_ROWS = 7
REFERENCE_SEGMENTS = {"vss": 52, "seg0": 7, "seg1": 15, "seg2": 32, "seg3": 68, "dummy": 1}
TRACK_OFFSET = {"seg3": -420, "seg2": -860, "seg1": -1300, "seg0": -1740}
STRIP_CENTRE = -2160

# The array, south row first, west cell first (. base on vss, digits the trim segments, x the
# centre dummy). Written by design/trim_segments.py: every group is point-symmetric about the
# centre, seg0's odd count by a triangle of cells whose offsets sum to zero and seg1 by its mirror,
# and the groups were spread by annealing their mutual inverse-square distance (seed 915).
REFERENCE_ARRAY = [
    "2103.23.13.32.31.32.03.12",
    ".323.3.323.323.32.3.323.3",
    "23.13.323.3.323.313.32.31",
    ".03.23.32.30x13.23.32.30.",
    "13.23.313.323.3.323.31.32",
    "3.323.3.23.323.323.3.323.",
    "21.30.23.13.23.31.32.3102",
]


def reference_pattern():
    """Source net of every active unit, with a check that each group is common centroid."""
    names = {".": "vss", "0": "seg0", "1": "seg1", "2": "seg2", "3": "seg3", "x": "dummy"}
    pattern = {}
    for row in range(REFERENCE_ROWS):
        for column in range(REFERENCE_COLUMNS):
            pattern[row, column] = names[REFERENCE_ARRAY[row][column]]
    for name, count in REFERENCE_SEGMENTS.items():
        cells = [cell for cell, net in pattern.items() if net == name]
        assert len(cells) == count, name
        assert 2 * sum(r for r, _ in cells) == count * (REFERENCE_ROWS - 1), name
        assert 2 * sum(c for _, c in cells) == count * (REFERENCE_COLUMNS - 1), name
    return pattern


def substrate_strip(d, x1, x2, centre):
    """A p+ tap strip across the array that merges into the ring's sides."""
    box = Box(x1, centre - 145, x2, centre + 145)
    d.rect("tap", box)
    d.rect("psdm", box.grow(125))
    d.cuts("licon", Box(x1 + 400, centre - 85, x2 - 400, centre + 85), 170, 170)
    d.rect("li", Box(x1, centre - 90, x2, centre + 90))
    d.cuts("mcon", Box(x1 + 400, centre - 85, x2 - 400, centre + 85), 170, 190)
    metal = Box(x1, centre - 115, x2, centre + 115)
    d.rect("m1", metal)
    return metal


@block
def draw_reference(d):
    pattern = reference_pattern()
    rows, columns = REFERENCE_ROWS + 2, REFERENCE_COLUMNS + 2
    array_right = (columns - 1) * REFERENCE_PITCH_X + 830

    # Trim wiring columns and switches east of the array
    vertical_x = {"seg0": 30300, "seg1": 31000, "seg2": 31700, "seg3": 32400}
    switch_x = 33300
    switch_rows = {"seg0": 3, "seg1": 4, "seg2": 5, "seg3": 6}

    # Substrate ring around array and switches
    inner = Box(-600, STRIP_CENTRE + 145, 35000, (rows - 1) * REFERENCE_PITCH_Y + 1830)
    ring = tap_ring(d, inner, "p")

    # Unit cells, dummies on the outer rows and columns
    rails = {}
    for row in range(rows):
        y = row * REFERENCE_PITCH_Y
        d.rect("nsdm", Box(-125, y - 125, array_right + 125, y + 1125))
        if row > 0:
            strip = substrate_strip(d, inner.x1 - 100, array_right + 400, y + STRIP_CENTRE)
        else:
            strip = ring[0]
        for column in range(columns):
            x = column * REFERENCE_PITCH_X
            unit = Mos(d, x, y, "n", 1, 0.25)
            source, drain = unit.columns
            active = 0 < row < rows - 1 and 0 < column < columns - 1
            net = pattern[row - 1, column - 1] if active else "vss"

            # Drain up to the gate bar, or the centre dummy's drain down to the strip
            if net == "dummy":
                d.rect("m1", Box(drain.x1, strip.cy, drain.x2, drain.y2))
            else:
                d.rect("m1", Box(drain.x1, drain.y1, drain.x2, unit.gate_m1.y2))

            # Source down to the strip or to its segment track
            if net in ("vss", "dummy"):
                d.rect("m1", Box(source.x1, strip.cy, source.x2, source.y2))
            else:
                track = y + TRACK_OFFSET[net]
                d.rect("m1", Box(source.x1, track - 160, source.x2, source.y2))
                d.via(Box(source.cx - 160, track - 160, source.cx + 160, track + 160), "m1", "m2")

            # Tie a dummy's gate and drain to its source
            if not active:
                d.rect("m1", Box(source.x1, source.y1, source.x2, unit.gate_m1.y2))
            elif column == 1:
                first = unit
            elif column == columns - 2:
                last = unit

        # Gate and drain rail on vref, segment tracks out to the east
        if 0 < row < rows - 1:
            rail = d.rect("m1", Box(first.gate_m1.x1, first.gate_m1.y1, last.gate_m1.x2, last.gate_m1.y2))
            rails[row] = rail
            for net, offset in TRACK_OFFSET.items():
                d.wire("m2", REFERENCE_PITCH_X - 100, y + offset, vertical_x[net], y + offset, 200)
                d.via(Box(vertical_x[net] - 150, y + offset - 100, vertical_x[net] + 150, y + offset + 100),
                      "m2", "m3")

    # Collect vref on met3 over the first active column
    vref_x = REFERENCE_PITCH_X + 685
    for rail in rails.values():
        d.via(Box(vref_x - 160, rail.cy - 160, vref_x + 160, rail.cy + 160), "m1", "m3")
    d.wire("m3", vref_x, rails[1].cy, vref_x, rails[rows - 2].cy, 400)

    # Segment columns on met3
    low = REFERENCE_PITCH_Y + TRACK_OFFSET["seg0"]
    high = (rows - 2) * REFERENCE_PITCH_Y + TRACK_OFFSET["seg3"]
    for net, x in vertical_x.items():
        d.wire("m3", x, low, x, high, 300)

    # Trim switches, drain on the segment, source on the ring
    for net, row in switch_rows.items():
        y = row * REFERENCE_PITCH_Y + 200
        switch = Mos(d, switch_x, y, "n", 0.42, 0.5)
        drain, source = switch.columns
        x = vertical_x[net]
        d.rect("m1", Box(x - 160, drain.y1, drain.x2, drain.y2))
        d.via(Box(x - 150, drain.cy - 150, x + 150, drain.cy + 150), "m1", "m3")
        d.rect("m1", Box(source.x1, source.y1, inner.x2 + 10, source.y2))
        gate = switch.gate_m1
        d.via(Box(gate.cx - 160, gate.cy - 160, gate.cx + 160, gate.cy + 160), "m1", "m2")
        pin = d.wire("m2", gate.cx, gate.cy, inner.x2 + 1200, gate.cy, 320)
        d.port("m2", Box(inner.x2 + 500, pin.y1, pin.x2, pin.y2), "trim" + net[-1])

    # Upper device in its own p-well and deep n-well, both on vref
    top_x, top_y = -12620, 11650
    upper = Mos(d, top_x, top_y, "n", 12.5, 0.5, nf=10, lvt=True, column_metal=False)
    hole = Box(upper.diff.x1 - 1000, upper.diff.y1 - 1000, upper.diff.x2 + 1000, upper.diff.y2 + 2640)
    deep, tie = isolated_pwell(d, hole)
    well_tap = tap_strip(d, Box(upper.diff.x1, upper.diff.y2 + 900, upper.diff.x2, upper.diff.y2 + 1190), "p")
    d.rect("m1", Box(upper.gate_m1.x1, upper.gate_m1.y1, upper.gate_m1.x2, well_tap.y1 + 10))
    d.rect("m1", Box(well_tap.x1, well_tap.y2 - 10, well_tap.x1 + 300, tie[1].y1 + 10))

    # Upper sources up to the gate bar, drains down to a bar on li, then vref across to the array
    # The device carries picoamperes, so its columns stay on li. Metal strips and a source bus
    # beside the drains added about 12 fF from vstore to vref, which a rising store pushes into
    # the reference's picoamperes.
    bar = upper.gate_m1
    d.rect("li", Box(upper.columns[0].x1, upper.gate.y1, upper.columns[-1].x2, upper.gate.y2))
    for column in upper.sources():
        strip = upper.columns[column]
        d.rect("li", Box(strip.x1, strip.y1, strip.x2, upper.gate.y1))
    drains = [upper.columns[column] for column in upper.drains()]
    drain_bar = d.rect("li", Box(drains[0].x1, top_y - 560, drains[-1].x2, top_y - 390))
    for strip in drains:
        d.rect("li", Box(strip.x1, drain_bar.y1, strip.x2, strip.y2))
    end = Box(drains[-1].x1, drain_bar.y1, drains[-1].x2, drain_bar.y2)
    d.cuts("mcon", end, 170, 190)
    d.rect("m1", end.grow(60, 30))
    d.via(Box(end.cx - 160, drain_bar.cy - 160, end.cx + 160, drain_bar.cy + 160), "m1", "m2")
    drain_bus = d.rect("m2", Box(upper.diff.x1, drain_bar.cy - 160, end.cx + 160, drain_bar.cy + 160))
    riser_x = upper.diff.x2 + 560
    d.rect("m1", Box(bar.x2 - 10, bar.y1, riser_x + 160, bar.y2))
    d.via(Box(riser_x - 160, bar.cy - 160, riser_x + 160, bar.cy + 160), "m1", "m2")
    crossing = rails[4].cy
    d.wire("m2", riser_x, crossing, riser_x, upper.gate_m1.cy, 320)
    d.via(Box(riser_x - 160, crossing - 160, riser_x + 160, crossing + 160), "m2", "m3")
    vref = d.wire("m3", riser_x, crossing, vref_x, crossing, 400)
    d.port("m3", Box(inner.x1 - 2500, vref.y1, inner.x1 - 1500, vref.y2), "vref")

    # Ports on the storage and ground nets
    vstore = d.rect("m2", Box(hole.x1 - 2500, drain_bus.y1, drain_bus.x2, drain_bus.y2))
    d.port("m2", Box(vstore.x1, vstore.y1, vstore.x1 + 1000, vstore.y2), "vstore")
    d.port("m1", Box(inner.x1 + 2000, ring[0].y1, inner.x1 + 3000, ring[0].y2), "vss")

    # Well areas for the simulation wrapper's junction diodes
    well_figures("upper device p-well", hole)
    well_figures("upper device deep n-well", deep)
    well_figures("upper device deep n-well with its ring", deep.grow(400))


# Divider

@block
def draw_divider(d):
    finger = 13
    length = 4
    strip = 1500

    # Devices left to right from vss up to vstore, each in its own p-well
    # The end p-wells also hold a dummy, tied on every terminal to the well, so that
    # every divider device sees the same neighbours.
    nets = ["vss", "vdiv", "tap2", "tap3", "tap4", "tap5"]
    holes, rings, devices = [], [], []
    x = 0
    for index, net in enumerate(nets):
        dummies = []
        start = x
        if index == 0:
            dummies.append(Mos(d, x, 0, "n", finger, length, nf=1, lvt=True))
            x = dummies[-1].diff.x2 + 800
        device = Mos(d, x, 0, "n", finger, length, nf=2, lvt=True)
        x = device.diff.x2
        if index == len(nets) - 1:
            dummies.append(Mos(d, x + 800, 0, "n", finger, length, nf=1, lvt=True))
            x = dummies[-1].diff.x2
        bus = device.terminal(device.sources(), -700, "m2")
        inner = Box(start - 600, -1200, x + 600, device.gate.y2 + 400)
        ring = tap_ring(d, inner, "p")
        d.via(Box(ring[2].x1, bus.y1, ring[2].x2, bus.y2), "m1", "m2")
        d.rect("m2", Box(ring[2].x1, bus.y1, bus.x2, bus.y2))
        for dummy in dummies:
            for column in dummy.columns:
                d.rect("m1", Box(column.x1, ring[0].y1, column.x2, column.y2))
            d.rect("m1", Box(dummy.gate_m1.x1, dummy.gate_m1.y1, dummy.gate_m1.x2, ring[1].y2))
        drain = device.columns[1]
        d.rect("m1", Box(drain.x1, drain.y1, drain.x2, device.gate_m1.y2))
        holes.append(inner.grow(290 + 200))
        rings.append(ring)
        devices.append(device)
        x = holes[-1].x2 + strip + 200 + 290 + 600

    # Deep n-well under all six p-wells, n-well strips between them and a ring around
    span = Box(holes[0].x1, holes[0].y1, holes[-1].x2, holes[0].y2)
    deep = d.rect("dnwell", span.grow(1030))
    outer = deep.grow(400)
    d.rect("nwell", Box(outer.x1, outer.y1, outer.x2, span.y1))
    d.rect("nwell", Box(outer.x1, span.y2, outer.x2, outer.y2))
    d.rect("nwell", Box(outer.x1, span.y1, span.x1, span.y2))
    d.rect("nwell", Box(span.x2, span.y1, outer.x2, span.y2))
    for left, right in zip(holes, holes[1:]):
        d.rect("nwell", Box(left.x2, span.y1, right.x1, span.y2))
    tie = tap_ring(d, span.grow(570), "n")

    # Each gate and drain to the next p-well on met2, the last to vstore
    for index, device in enumerate(devices):
        bar = device.gate_m1
        if index + 1 < len(devices):
            target = rings[index + 1][2]
        else:
            target = tie[3]
        y = bar.cy
        d.via(Box(bar.x2 - 600, bar.y1, bar.x2, bar.y2), "m1", "m2")
        jumper = d.rect("m2", Box(bar.x2 - 600, y - 200, target.x2, y + 200))
        d.via(Box(target.x1, y - 200, target.x2, y + 200), "m1", "m2")
        if index == 0:
            d.port("m2", Box(jumper.x2 - 1200, jumper.y1, jumper.x2 - 200, jumper.y2), "vdiv")
    d.port("m1", Box(tie[3].x1, um(4), tie[3].x2, um(6)), "vstore")
    d.port("m1", Box(rings[0][0].x1 + um(2), rings[0][0].y1, rings[0][0].x1 + um(4), rings[0][0].y2), "vss")

    # Well areas for the simulation wrapper's junction diodes
    for net, hole in zip(nets, holes):
        well_figures(f"p-well on {net}", hole)
    well_figures("deep n-well", deep)
    well_figures("deep n-well with its ring", outer)


# Limiter

# Size the limiter's resistor meander
# Magic measures a bent resistor along its straight runs and counts each corner square as half a
# square, and its marker extraction adds back the 80 nm it takes from each end. 57 legs of 34.96 um
# at a pitch of 0.83 um therefore extract as exactly l = 2000 um (57 x 34.96 + 56 x 0.13).
LIMITER_LEGS = 57
LIMITER_LEG = 34960
LIMITER_PITCH = 830
RESISTOR_WIDTH = 350


def resistor_head(d, x, y, upward):
    """A 0.35 um xhigh_po end: 2.08 um of poly past the marker, one 0.19 x 2.0 um licon slot, li and met1."""
    sign = 1 if upward else -1
    d.rect("poly", Box(x, y, x + RESISTOR_WIDTH, y + sign * 2080))
    cut = Box(x + 80, y, x + 270, y + sign * 2000)
    d.rect("licon", cut)
    d.rect("li", cut.grow(80))
    d.cuts("mcon", Box(x, cut.y1, x + RESISTOR_WIDTH, cut.y2), 170, 190)
    return d.rect("m1", Box(x, cut.y1 - 60, x + RESISTOR_WIDTH, cut.y2 + 60))


def resistor_meander(d, x, y, legs, leg, pitch):
    """A res_xhigh_po meander with its first end at the bottom left; returns both ends' met1."""
    runs = [Box(x + i * pitch, y, x + i * pitch + RESISTOR_WIDTH, y + leg) for i in range(legs)]
    for i in range(legs - 1):
        turn_y = y + leg - RESISTOR_WIDTH if i % 2 == 0 else y
        runs.append(Box(x + i * pitch, turn_y, x + (i + 1) * pitch + RESISTOR_WIDTH, turn_y + RESISTOR_WIDTH))
    for run in runs:
        d.rect("poly", run)
        d.rect("polyres", run)

    last_x = x + (legs - 1) * pitch
    first = resistor_head(d, x, y, False)
    if legs % 2:
        last = resistor_head(d, last_x, y + leg, True)
    else:
        last = resistor_head(d, last_x, y, False)

    # Cover the body and heads with their implants
    body = Box(x, y - 2080, last_x + RESISTOR_WIDTH, y + leg + 2080)
    d.rect("npc", body.grow(95))
    d.rect("psdm", body.grow(110))
    d.rect("urpm", body.grow(200))
    return first, last


@block
def draw_limiter(d):
    # Place the feed-forward MIM, top plate on gate
    # The gate bus runs 2 um above the capm because the met3 pad of its via stack must stay
    # 1.34 um from the MIM (capm.11).
    capm, plate, strap = mim(d, 0, 0, 40, 40)
    gate_y = 42000
    d.rect("m4", Box(strap.x1, strap.y2, strap.x2, gate_y + 300))
    d.via(Box(strap.x1, gate_y - 300, strap.x2, gate_y + 300), "m2", "m4")

    # Run the storage bus on met3 along the bottom, joined to the bottom plate
    store = d.rect("m3", Box(plate.x1, -2000, 105000, -800))
    d.rect("m3", Box(plate.x1, store.y2, plate.x2, plate.y1))

    # Draw the pull-down meander, gate end at the top, vss end at the bottom
    bottom, top = resistor_meander(d, 41000, 3400, LIMITER_LEGS, LIMITER_LEG, LIMITER_PITCH)

    # Place the shunt fingers, sources at both ends
    shunt = Mos(d, 90000, 2200, "n", 10, 0.15, nf=30)
    vss = shunt.terminal(shunt.sources(), 1500, "m2")
    shunt.terminal(shunt.drains(), -1400, "m3", width=1200)

    # Tap the substrate beside the shunt
    for tap_x in (shunt.diff.x1 - 690, shunt.diff.x2 + 400):
        tap = tap_strip(d, Box(tap_x, 1200, tap_x + 290, shunt.diff.y2), "p")
        d.via(Box(tap.cx - 160, vss.y1, tap.cx + 160, vss.y2), "m1", "m2")
    vss = d.rect("m2", Box(bottom.cx - 160, vss.y1, shunt.diff.x2 + 560, vss.y2))
    d.via(Box(bottom.x1, vss.y1, bottom.x2, vss.y2), "m1", "m2")

    # Place the sense device in its own n-well on vstore
    sense = Mos(d, 100000, 13900, "p", 1, 2, nf=1)
    ntap = tap_strip(d, Box(99800, 13300, 102800, 13590), "n")
    d.rect("nwell", Box(99400, 12900, 103200, sense.gate.y2 + 400))
    source, drain = sense.columns
    d.rect("m1", Box(source.x1, ntap.y1, source.x2, source.y2))
    d.rect("m1", Box(drain.x1, drain.y1, drain.x2, sense.gate_m1.y2))

    # Strap the n-well tie down to the storage bus
    riser = Box(100600, ntap.y1, 101200, ntap.y2)
    d.via(riser, "m1", "m3")
    d.rect("m3", Box(riser.x1, store.y1, riser.x2, riser.y2))

    # Raise the gate on met2 to the bus along the top
    riser_x = 104800
    for bar in (shunt.gate_m1, sense.gate_m1):
        d.rect("m1", Box(bar.x1, bar.y1, riser_x + 200, bar.y2))
        d.via(Box(riser_x - 200, bar.y1, riser_x + 200, bar.y2), "m1", "m2")
    d.rect("m2", Box(riser_x - 200, shunt.gate_m1.y1, riser_x + 200, gate_y + 300))
    d.rect("m2", Box(strap.x1, gate_y - 300, riser_x + 200, gate_y + 300))
    d.via(Box(top.x1, top.y2 - 400, top.x2, top.y2), "m1", "m2")
    d.rect("m2", Box(top.cx - 160, top.y2 - 400, top.cx + 160, gate_y))

    # Label the ports
    d.port("m3", Box(store.x2 - 2000, store.y1, store.x2, store.y2), "vstore")
    d.port("m2", Box(vss.x1 + 2000, vss.y1, vss.x1 + 4000, vss.y2), "vss")


# Load switch

# Load switch geometry (nm)
PASS_ROWS = 5
PASS_FINGERS = 28
PASS_PITCH = 17800
DRIVER_X = 70500
DRIVER_PITCH = 1500
TIE_GAP = 2000


def link_columns(d, x, y1, y2):
    """A met2 link between two met1 columns at the same x."""
    for y in (y1, y2):
        d.via(Box(x - 160, y - 160, x + 160, y + 160), "m1", "m2")
    d.wire("m2", x, y1, x, y2, 320)


def gate_via(d, device, x):
    """A met1 to met2 via on a device's gate bar at x."""
    bar = device.gate_m1
    d.via(Box(x - 160, bar.cy - 160, x + 160, bar.cy + 160), "m1", "m2")
    return bar.cy


def driver_tie(d, device):
    """A p+ strip on vss just below a driver device; returns its met1."""
    y = device.diff.y1
    return tap_strip(d, Box(device.diff.x1 - 400, y - 800, device.diff.x2 + 400, y - 510), "p")


@block
def draw_loadswitch(d):
    # Place the pass rows in one n-well on well
    # Each row is 28 fingers of 15 um, so the five rows make the 2100 um of the ten sections.
    rows = []
    for row in range(PASS_ROWS):
        y = row * PASS_PITCH
        device = Mos(d, 0, y, "p", 15, 2, nf=PASS_FINGERS, lvt=True)
        drain = device.terminal(device.drains(), y - 700, "m2", 400)
        source = device.terminal(device.sources(), y - 1400, "m2", 400)
        rows.append((device, drain, source))
    array_right = rows[0][0].diff.x2

    # Tap the n-well below every row and above the top one
    strip_right = array_right + 400
    strips = []
    for row in range(PASS_ROWS + 1):
        y = row * PASS_PITCH - 1980
        strips.append(tap_strip(d, Box(-1300, y, strip_right, y + 290), "n"))
    d.rect("m1", Box(-1500, strips[0].y1, -1100, strips[-1].y2))
    top = PASS_ROWS * PASS_PITCH - 1980 + 290
    well_box = d.rect("nwell", Box(-1900, -2400, array_right + 790, top + 410))

    # Place the Miller MIM over the pass rows, top plate on gate
    centre_x = snap(array_right / 2)
    centre_y = snap((-1980 + top) / 2)
    capm, plate, strap = mim(d, centre_x - um(35), centre_y - um(35), 70, 70)

    # Collect vstore on a met2 spine west of the array
    spine_top = top + 2500
    vstore = d.rect("m2", Box(-3500, -1600, -2700, spine_top))
    for device, drain, source in rows:
        d.rect("m2", Box(vstore.x1, source.y1, source.x2, source.y2))

    # Collect vout on a met3 spine east of the MIM, joined to its bottom plate
    # The via2 pads stay 0.4 um clear of the capm, which keeps them out from under the MIM.
    via_x = capm.x2 + 400
    vout = d.rect("m3", Box(capm.x2, rows[0][1].y1, via_x + 1000, rows[-1][1].y2))
    for device, drain, source in rows:
        d.rect("m2", Box(drain.x1, drain.y1, via_x + 1000, drain.y2))
        d.via(Box(via_x, drain.y1, via_x + 1000, drain.y2), "m2", "m3")

    # Join the gate bars on a met2 spine east of the vout spine
    gate_x = via_x + 1800
    strap_y = capm.y2 + 2350
    for device, drain, source in rows:
        bar = device.gate_m1
        d.rect("m1", Box(bar.x2 - 10, bar.y1, gate_x + 300, bar.y2))
        d.via(Box(gate_x - 300, bar.y1, gate_x + 300, bar.y2), "m1", "m2")
    d.rect("m2", Box(gate_x - 300, rows[0][0].gate_m1.y1, gate_x + 300, rows[-1][0].gate_m1.y2))

    # Bring the MIM strap out of the top edge to the gate spine
    d.rect("m4", Box(strap.x1, strap.y2, strap.x2, strap_y + 300))
    d.rect("m4", Box(strap.x1, strap_y - 300, gate_x + 300, strap_y + 300))
    d.via(Box(gate_x - 300, strap_y - 300, gate_x + 300, strap_y + 300), "m2", "m4")

    # Stack the driver nfets in a column east of the gate spine
    # Top to bottom: xbt, xbb, xpd, then xwdn1 to xwdn6. The series string alternates its
    # ends, so that every link between neighbours is one short met2 jumper.
    tie_y = strips[2].cy - 210
    ys = [tie_y + 2 * TIE_GAP + DRIVER_PITCH, tie_y + 2 * TIE_GAP, tie_y + TIE_GAP, tie_y]
    for index in range(5):
        step = TIE_GAP if index == 2 else DRIVER_PITCH
        ys.append(ys[-1] - step)
    drivers = [Mos(d, DRIVER_X, y, "n", 0.42, 20, lvt=True) for y in ys]
    bt, bb, pd = drivers[:3]
    string = drivers[3:]
    left_x = bt.columns[0].cx
    right_x = bt.columns[1].cx

    # Substrate strips below xbb, xpd, xwdn3 and xwdn6
    ties = [driver_tie(d, device) for device in (bb, pd, string[2], string[5])]

    # Tie xbt's gate to its drain on pg, and xbb's gate to its drain on bias
    for device, side in ((bt, 0), (bb, 1)):
        column = device.columns[side]
        bar = device.gate_m1
        if side == 0:
            d.rect("m1", Box(column.x1, column.y1, bar.x1 + 300, bar.y2))
        else:
            d.rect("m1", Box(bar.x2 - 300, column.y1, column.x2, bar.y2))
    link_columns(d, right_x, bt.columns[1].cy, bb.columns[1].cy)

    # Run the bias gates together on met2
    bias_x = DRIVER_X + 10290
    for device in drivers[1:]:
        gate_via(d, device, bias_x)
    d.wire("m2", bias_x, string[-1].gate_m1.cy, bias_x, bb.gate_m1.cy, 320)

    # Drop the vss columns onto their strips
    for device, side, tie in ((bb, 0, ties[0]), (pd, 1, ties[1]), (string[5], 0, ties[3])):
        column = device.columns[side]
        d.rect("m1", Box(column.x1, tie.y1, column.x2, column.y2))
    vss_x = DRIVER_X + 15000
    for tie in ties:
        d.via(Box(vss_x - 160, tie.cy - 160, vss_x + 160, tie.cy + 160), "m1", "m2")
    d.wire("m2", vss_x, ties[-1].cy, vss_x, ties[0].cy, 320)

    # Link the pull-down string, well at the top
    for index in range(5):
        upper, lower = string[index], string[index + 1]
        side = 1 if index % 2 == 0 else 0
        link_columns(d, upper.columns[side].cx, upper.columns[side].cy, lower.columns[side].cy)

    # Run xpd's drain west to the gate spine and xwdn1's drain west to a well strip
    column = pd.columns[0]
    d.rect("m1", Box(gate_x - 300, column.y1, column.x2, column.y2))
    d.via(Box(gate_x - 300, column.y1, gate_x + 300, column.y2), "m1", "m2")
    column = string[0].columns[0]
    well_strip = strips[2]
    d.rect("m1", Box(well_strip.x2 - 200, well_strip.y1, column.x2, well_strip.y2))

    # Place xoff and xwup in their own n-well on vstore
    # xwup's well column sits level with the fourth well strip, so its drain leaves on met1.
    release_y = strips[3].cy - 210
    off = Mos(d, DRIVER_X, release_y - 4355, "p", 2, 2, lvt=True)
    release = Mos(d, DRIVER_X, release_y, "p", 0.42, 4, lvt=True)
    island_tap = tap_strip(d, Box(release.diff.x2 + 520, off.diff.y1 - 300,
                                  release.diff.x2 + 810, release.gate.y2), "n")
    island = d.rect("nwell", Box(DRIVER_X - 400, off.diff.y1 - 600,
                                 island_tap.x2 + 440, release.gate.y2 + 500))
    for device in (off, release):
        column = device.columns[1]
        link = d.rect("m1", Box(column.x1, column.cy - 115, island_tap.x2, column.cy + 115))
    well_strip = strips[3]
    column = release.columns[0]
    d.rect("m1", Box(well_strip.x2 - 200, well_strip.y1, column.x2, well_strip.y2))
    column = off.columns[0]
    d.rect("m1", Box(gate_x - 300, column.cy - 115, column.x2, column.cy + 115))
    d.via(Box(gate_x - 300, column.cy - 160, gate_x + 300, column.cy + 160), "m1", "m2")

    # Run pg up from xbt to the two pfet gates
    pg_x = DRIVER_X + 1000
    low = gate_via(d, bt, pg_x)
    gate_via(d, off, pg_x)
    high = gate_via(d, release, pg_x)
    pg = d.wire("m2", pg_x, low, pg_x, high, 320)

    # Bring vstore over the top of the block to the island's tap
    riser_x = island_tap.cx
    d.via(Box(riser_x - 160, island_tap.y2 - 500, riser_x + 160, island_tap.y2), "m1", "m2")
    d.rect("m1", Box(riser_x - 160, link.y1, riser_x + 160, island_tap.y2))
    d.rect("m2", Box(riser_x - 300, island_tap.y2 - 500, riser_x + 300, spine_top))
    d.rect("m2", Box(vstore.x1, spine_top - 600, riser_x + 300, spine_top))

    # Label the ports
    d.port("m2", Box(vstore.x1, um(20), vstore.x2, um(22)), "vstore")
    d.port("m3", Box(vout.x1 + 300, um(3), vout.x2, um(5)), "vout")
    d.port("m2", Box(pg.x1, low + 1500, pg.x2, low + 2500), "pg")
    tie = ties[-1]
    d.port("m1", Box(tie.x2 - 3000, tie.y1, tie.x2 - 1000, tie.y2), "vss")

    # Well areas for the simulation wrapper's junction diodes
    well_figures("pass n-well on well", well_box)
    well_figures("xoff and xwup n-well on vstore", island)



# Top level
#
# The six blocks placed and wired by hand. Floorplan, left to right: the rectifier at the rf
# side inside its substrate and collector rings; the limiter above and the load switch below
# the vstore trunk next to it; the comparator beyond them, and the divider and the reference
# over the comparator's top edge, the reference farthest from the rectifier. The core pins are
# rf above the rectifier's feed, vstore on the trunk, vout and pg on the bottom edge, vss on
# the bottom rail and trim3 to trim0 on the reference's right edge.

# Block origins in the top cell (um) and their orientation: r180 turns the divider round so
# that its vdiv tap faces the comparator's inputs.
TRUNK_TOP = 105.31
PLACEMENT = {
    "rectifier": (83.31, TRUNK_TOP + 1.6, False),
    "loadswitch": (176.12, TRUNK_TOP - 102.91, False),
    "limiter": (172.76, TRUNK_TOP + 0.6, False),
    "comparator": (309.67, 228.875, False),
    "reference": (369.265, 242.43, False),
    "divider": (343.48, 255.85, True),
}
TOP_CELL = "meeva"
# The monitor as drawn in the core, for the benches that hold the storage node from a source
# with no RF, where the rectifier and limiter only load that source: the same drawing less those
# two blocks and rf
MONITOR_CELL = "meeva_monitor"
POWER_BLOCKS = ("rectifier", "limiter")
# Sheet resistance of met3 and met4, 47 mohm a square (the kit's Magic technology file,
# extract section)
MET4_OHM_SQ = 0.047


class Placed:
    """A block instance: local um boxes and points mapped into the top cell's nm."""

    def __init__(self, x, y, turned):
        self.x, self.y, self.turned = um(x), um(y), turned

    def box(self, x1, y1, x2, y2):
        if self.turned:
            x1, y1, x2, y2 = -x2, -y2, -x1, -y1
        return Box(self.x + um(x1), self.y + um(y1), self.x + um(x2), self.y + um(y2))

    def at(self, x, y):
        if self.turned:
            x, y = -x, -y
        return self.x + um(x), self.y + um(y)

    def trans(self):
        return db.Trans(2 if self.turned else 0, False, self.x, self.y)


def top_box(x1, y1, x2, y2):
    return Box(um(x1), um(y1), um(x2), um(y2))


def stack(d, x, y, bottom, top, size=320):
    """A via stack centred on (x, y) in um, from one metal up to another."""
    half = snap(size / 2)
    d.via(Box(um(x) - half, um(y) - half, um(x) + half, um(y) + half), bottom, top)
    # A met3 pad passed through keeps the 0.24 um2 least area
    if METAL_ORDER.index(bottom) < METAL_ORDER.index("m3") < METAL_ORDER.index(top):
        d.rect("m3", Box(um(x) - 250, um(y) - 250, um(x) + 250, um(y) + 250))


def draw_top(layout, cells, monitor_only=False):
    """The whole core, or with monitor_only the same drawing less the rectifier, the limiter, rf
    and the rf pin: the monitor's blocks and every wire among them exactly where the core has them."""
    d = Drawing(layout, MONITOR_CELL if monitor_only else TOP_CELL)
    placed = {name: Placed(*PLACEMENT[name]) for name in PLACEMENT}
    for name, where in placed.items():
        if not (monitor_only and name in POWER_BLOCKS):
            d.cell.insert(db.CellInstArray(cells[name].cell_index(), where.trans()))
    rect, lim, sw, cmp, ref, div = (placed[name] for name in
                                    ("rectifier", "limiter", "loadswitch", "comparator", "reference", "divider"))

    # vstore trunk on met4
    # Over the rectifier it widens the output bus from device 4's source to the edge (8.9 um,
    # clear of the storage MIMs below); beside it, it runs 14 um wide between the load switch's
    # top bar and the limiter's bus to the feed that rises to the monitor.
    trunk = [d.rect("m4", rect.box(2.0, -10.5, 83.31, -1.6)),
             d.rect("m4", top_box(166.62, TRUNK_TOP - 14, 285.5, TRUNK_TOP))]
    # The limiter's storage bus (met3) under the trunk, via3 rows along its length
    for x in range(0, 104, 4):
        d.via(lim.box(x + 0.5, -1.9, x + 3.5, -0.9), "m3", "m4")
    # The load switch's top bar (met2) under the trunk, a via stack every 5 um
    for x in range(-3, 76, 5):
        d.via(sw.box(x, 89.27, x + 2.0, 89.75), "m2", "m4")

    # The trunk's resistance end to end: from device 4's source along the widened bus to the
    # limiter's far end, which carries the clamp current, and on to the feed
    count = sum(piece.width / piece.height for piece in trunk)
    if not monitor_only:
        print(f"  vstore trunk: {count:.1f} squares of met4, {MET4_OHM_SQ * count:.2f} ohm end to end")

    # Rectifier ground: met4 straps over its substrate ring's right side, above and below the
    # trunk, joined under it on met3; each strap drops onto the ring every 8 um
    d.rect("m4", top_box(162.4, TRUNK_TOP + 0.6, 170.5, 201.0))
    d.rect("m4", top_box(162.4, -4.0, 170.5, TRUNK_TOP - 14.4))
    ring_x = rect.at(80.765, 0)[0] / 1000
    for y in list(range(20, 88, 8)) + list(range(108, 200, 8)):
        stack(d, ring_x, y, "m1", "m4")
    bridge = top_box(162.61, TRUNK_TOP - 15.3, 164.31, TRUNK_TOP + 1.5)
    d.rect("m3", bridge)
    for y in (TRUNK_TOP - 14.9, TRUNK_TOP + 1.1):
        d.via(top_box(162.61, y - 0.3, 164.31, y + 0.3), "m3", "m4")

    # Limiter ground: a met4 strap over the shunt fingers, dropping onto the source bus, and a
    # bus over the limiter to the rectifier's strap
    d.rect("m4", lim.box(88.5, 1.0, 99.5, 45.6))
    for x in (90.0, 92.0, 94.0, 96.0, 98.0):
        d.via(lim.box(x - 0.16, 1.32, x + 0.16, 1.68), "m2", "m4")
        d.rect("m3", lim.box(x - 0.25, 1.25, x + 0.25, 1.75))
    d.rect("m4", top_box(162.4, 150.5, 272.26, 156.5))

    # Bottom rail on vss, to the load switch's driver ties and the comparator's vss spine
    d.rect("m4", top_box(162.4, -4.0, 405.625, -1.0))
    tie_x, tie_y = (v / 1000 for v in sw.at(89.44, 24.9))
    stack(d, tie_x, tie_y, "m1", "m4")
    d.rect("m4", top_box(tie_x - 0.3, -2.0, tie_x + 0.3, tie_y + 0.2))
    # The comparator's vss spine ends at its bottom edge
    bottom = cells["comparator"].bbox().bottom / 1000
    spine = cmp.box(67.985, -231.0, 68.355, bottom)
    d.rect("m3", spine)
    d.via(Box(spine.x1 - 15, um(-3.0), spine.x2 + 15, um(-2.0)), "m3", "m4")

    # Feed to the monitor: met4 up the gap between the limiter and the comparator, then along
    # the channel over the comparator's top edge
    d.rect("m4", top_box(282.5, TRUNK_TOP - 1, 285.5, 233.0))
    d.rect("m4", top_box(258.5, 232.0, 395.0, 233.0))
    store_spine = cmp.box(84.785, 2.5, 85.155, 233.0 - 228.875)
    d.rect("m3", store_spine)
    d.via(Box(store_spine.x1 - 15, um(232.1), store_spine.x2 + 15, um(232.9)), "m3", "m4")
    # Divider: its vstore ring end, turned to the left
    x, y = (v / 1000 for v in div.at(84.19, 5.0))
    d.rect("m4", top_box(x - 0.5, 232.0, x + 0.5, y + 0.3))
    stack(d, x, y, "m1", "m4", size=300)
    # Reference: its vstore pin on the left edge, on met3 up the gap between divider and reference
    pin = ref.box(-16.12, 11.015, -15.12, 11.335)
    d.via(top_box(351.7, 232.1, 352.3, 232.9), "m3", "m4")
    d.rect("m3", top_box(351.85, 232.1, 352.15, pin.cy / 1000 + 0.3))
    d.via(top_box(351.75, pin.cy / 1000 - 0.2, 352.25, pin.cy / 1000 + 0.2), "m2", "m3")
    d.rect("m2", Box(um(351.75), pin.y1, pin.x2, pin.y2))

    # vss in the channel: a met4 strip over vdiv from the comparator's vss spine, down to the
    # reference's ring and up the gap to the divider's ground tie
    spine = cmp.box(67.985, 2.5, 68.355, 235.55 - 228.875)
    d.rect("m3", spine)
    d.via(Box(spine.x1 - 15, um(234.9), spine.x2 + 15, um(235.5)), "m3", "m4")
    d.rect("m4", top_box(329.0, 233.6, 378.3, 235.55))
    ring_x, ring_y = (v / 1000 for v in ref.at(7.0, -2.16))
    d.rect("m4", top_box(ring_x - 0.3, 235.0, ring_x + 0.3, ring_y + 0.2))
    stack(d, ring_x, ring_y, "m1", "m4")
    d.rect("m3", top_box(348.5, 234.0, 349.1, 260.0))
    d.via(top_box(348.5, 234.0, 349.1, 235.0), "m3", "m4")
    tie = div.box(1.11, -1.49, 3.11, -1.2)
    d.via(top_box(348.5, 259.2, 349.1, 260.0), "m2", "m3")
    d.rect("m2", Box(tie.cx - 160, um(259.4), um(349.1), um(259.8)))
    d.rect("m2", Box(tie.cx - 160, tie.cy - 160, tie.cx + 160, um(259.8)))
    d.via(Box(tie.cx - 160, tie.cy - 160, tie.cx + 160, tie.cy + 160), "m1", "m2")

    # vdiv: from the comparator's vdiv spine on met2 under the vss strip, up into the divider's tap
    spine = cmp.box(69.185, 2.5, 69.555, 234.2 - 228.875)
    d.rect("m3", spine)
    d.via(Box(spine.x1 - 15, um(233.75), spine.x2 + 15, um(234.2)), "m2", "m3")
    tap = div.box(16.13, 13.165, 17.13, 13.565)
    d.rect("m2", Box(tap.cx - 150, um(233.75), spine.x2 + 15, um(234.2)))
    d.rect("m3", Box(tap.cx - 150, um(233.75), tap.cx + 150, tap.y2))
    d.via(Box(tap.cx - 150, um(233.75), tap.cx + 150, um(234.2)), "m2", "m3")
    d.via(Box(tap.cx - 150, tap.y1, tap.cx + 150, tap.y2), "m2", "m3")

    # vref: from the comparator's vref spine up and left into the foot of the reference's vref column
    spine = cmp.box(66.785, 2.5, 67.155, 236.87 - 228.875)
    d.rect("m3", spine)
    column = ref.box(1.615, -2.43, 1.985, 5.6)
    d.rect("m3", Box(column.x1, um(236.5), spine.x2, um(236.87)))
    d.rect("m3", Box(column.x1, um(236.5), column.x2, column.y2))

    # pg: from the comparator's pg spine over the channel, down the gap beside the limiter and
    # into the load switch's driver; on to the bottom edge as the core's pin
    spine = cmp.box(94.385, 2.5, 94.755, 239.5 - 228.875)
    d.rect("m3", spine)
    d.via(Box(spine.x1 - 15, um(239.1), spine.x2 + 15, um(239.5)), "m2", "m3")
    d.rect("m2", top_box(279.85, 239.1, spine.x2 / 1000 + 0.015, 239.5))
    d.rect("m2", top_box(279.85, -6.0, 280.15, 239.5))
    x, y = (v / 1000 for v in sw.at(71.5, 44.0))
    d.via(top_box(279.85, y - 0.2, 280.15, y + 0.2), "m2", "m3")
    d.rect("m3", top_box(x - 0.15, y - 0.2, 280.15, y + 0.2))
    d.via(top_box(x - 0.16, y - 0.2, x + 0.16, y + 0.2), "m2", "m3")

    # vout: the load switch's vout spine down to the bottom edge
    x1, y1 = (v / 1000 for v in sw.at(67.505, 3.0))
    d.rect("m3", top_box(x1, -6.0, x1 + 1.1, y1 + 1.0))

    # rf: straight up from the middle of the rectifier's feed, so that both pump columns see
    # the same path from the pin
    if not monitor_only:
        x, y = (v / 1000 for v in rect.at(0.0, 90.12))
        d.rect("m4", top_box(x - 2.0, y, x + 2.0, 206.72))

    # Core pins
    if not monitor_only:
        d.port("m4", top_box(x - 2.0, 204.72, x + 2.0, 206.72), "rf")
    d.port("m4", top_box(282.5, 110.0, 285.5, 113.0), "vstore")
    d.port("m3", top_box(x1, -6.0, x1 + 1.1, -5.0), "vout")
    d.port("m2", top_box(279.85, -6.0, 280.15, -5.0), "pg")
    d.port("m4", top_box(200.0, -4.0, 203.0, -1.0), "vss")
    for bit in range(4):
        d.port("m2", ref.box(35.5, 12.825 + 4 * bit, 36.36, 13.145 + 4 * bit), f"trim{bit}")
    return d


CORE_BUDGET_UM2 = 150000


def write(names, folder):
    os.makedirs(folder, exist_ok=True)
    total = 0.0
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = Drawing(layout, name)
        print(f"drawing {name}")
        BLOCKS[name](drawing)
        box = drawing.bbox()
        area = box.width * box.height / 1e6
        total += area
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"  {path}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um, {area:.0f} um2")
    if set(names) == set(BLOCKS):
        print(f"blocks: {total:.0f} um2 drawn")
        write_top(folder)


def quiet_blocks(names):
    """A new layout with the named blocks drawn into it again, their own printing silenced."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in names:
        with open(os.devnull, "w") as quiet:
            saved, sys.stdout = sys.stdout, quiet
            try:
                drawing = Drawing(layout, name)
                BLOCKS[name](drawing)
            finally:
                sys.stdout = saved
        cells[name] = drawing.cell
    return layout, cells


def write_top(folder):
    """Draw every block again into one layout and the top cell over them."""
    print(f"drawing {TOP_CELL}")
    layout, cells = quiet_blocks(BLOCKS)
    top = draw_top(layout, cells)
    box = top.bbox()
    area = box.width * box.height / 1e6
    path = os.path.join(folder, f"{TOP_CELL}.gds")
    layout.write(path)
    print(f"  {path}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um, {area:.0f} um2")
    print(f"core: {area:.0f} um2 bounding box against the {CORE_BUDGET_UM2} um2 budget "
          f"({100 * area / CORE_BUDGET_UM2:.0f}%)")

    # The monitor cell, in a layout of its own: the monitor's blocks and the core's wiring
    layout, cells = quiet_blocks([name for name in BLOCKS if name not in POWER_BLOCKS])
    draw_top(layout, cells, monitor_only=True)
    path = os.path.join(folder, f"{MONITOR_CELL}.gds")
    layout.write(path)
    print(f"  {path}: the core's drawing less {' and '.join(POWER_BLOCKS)} and rf")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="blocks to draw (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        sys.exit(f"no such block: {', '.join(unknown)}")
    write(names, args.out)


if __name__ == "__main__":
    main()
