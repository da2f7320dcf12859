"""Placement and routing of the cell lna_input."""

import math

import gdstk

from cestune import layers, netlist
from cestune.layout import guard, kitcells
from cestune.layout.spiral import draw_spiral
from cestune.layout.route import CUTS, Box, around, cut_array, label, rect, snap, stack, wire

# small stacks from Metal1 to Metal4, large ones up to TopMetal1
SMALL = 0.9
LARGE = 1.7
TRACK = 0.5
TRACK_PITCH = 1.6
COLUMN_PITCH = 2.0
GAP = 2.0


def polygons_box(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not shapes:
        raise ValueError(f"{cell.name} has nothing on layer {layer}")
    (x0, y0), (x1, y1) = shapes[0].bounding_box()
    for shape in shapes[1:]:
        (a0, b0), (a1, b1) = shape.bounding_box()
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    return Box(x0, y0, x1, y1)


class Hbt:
    """Pin boxes of one npn13G2 PCell in its own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        pins = [p for p in cell.polygons if (p.layer, p.datatype) == layers.METAL1_PIN]
        boxes = [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in pins]
        self.collector = max(boxes, key=lambda box: box.centre[1])
        self.base = min(boxes, key=lambda box: box.centre[1])
        self.emitter = polygons_box(cell, layers.METAL2)
        self.outline = polygons_box(cell, layers.PSD)


class Row:
    """A row of equal npn13G2 instances whose pSD outlines abut, with rails joined along the row."""

    def __init__(self, top, hbt, count, left, y, prefix):
        self.hbt = hbt
        pitch = hbt.outline.width
        self.origins = [(snap(left - hbt.outline.x0 + i * pitch), snap(y)) for i in range(count)]
        for i, (x, y0) in enumerate(self.origins):
            top.add(gdstk.Reference(hbt.cell, (x, y0)))
        first, last = self.origins[0], self.origins[-1]
        self.outline = Box(first[0] + hbt.outline.x0, y + hbt.outline.y0, last[0] + hbt.outline.x1, y + hbt.outline.y1)
        self.collector = Box(first[0] + hbt.collector.x0, y + hbt.collector.y0, last[0] + hbt.collector.x1, y + hbt.collector.y1)
        self.base = Box(first[0] + hbt.base.x0, y + hbt.base.y0, last[0] + hbt.base.x1, y + hbt.base.y1)
        self.emitter = Box(first[0] + hbt.emitter.x0, y + hbt.emitter.y0, last[0] + hbt.emitter.x1, y + hbt.emitter.y1)
        if count > 1:
            rect(top, layers.METAL1, self.collector)
            rect(top, layers.METAL1, self.base)
            rect(top, layers.METAL2, self.emitter)
        self.name = prefix


class Resistor:
    """An rppd PCell turned so that its body runs along x; heads are the Metal1 contact pads."""

    def __init__(self, top, cell, x, y):
        body = polygons_box(cell, layers.POLYRES)
        heads = sorted(
            (Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == layers.METAL1_PIN),
            key=lambda box: box.centre[1],
        )
        if len(heads) != 2:
            raise ValueError(f"{cell.name} has {len(heads)} Metal1 pins, not two")
        # a quarter turn clockwise maps (u, v) to (v, -u); the origin puts the body's low end at (x, y)
        origin = (snap(x - body.y0), snap(y + body.x1))
        top.add(gdstk.Reference(cell, origin, rotation=-math.pi / 2))

        def turned(box):
            return Box(origin[0] + box.y0, origin[1] - box.x1, origin[0] + box.y1, origin[1] - box.x0)

        self.body = turned(body)
        self.left, self.right = turned(heads[0]), turned(heads[1])
        self.outline = turned(Box(*cell.bounding_box()[0], *cell.bounding_box()[1]))


class Builder:
    def __init__(self, sizing, cells, spiral=None):
        self.sizing = sizing
        self.cells = cells
        self.top = gdstk.Cell("lna_input")
        self.spiral = spiral
        self.points = {}

    def cell(self, device):
        return self.cells[kitcells.cell_name(*device)]

    # device rows inside the guard ring

    def hbts(self):
        q1 = self.sizing["q1"]
        q2 = self.sizing["q2"]
        qref = self.sizing["qref"]
        hbt1 = Hbt(self.cell(kitcells.npn13g2(q1["nx"])))
        hbt2 = Hbt(self.cell(kitcells.npn13g2(q2["nx"])))
        hbtr = Hbt(self.cell(kitcells.npn13g2(qref["nx"])))

        width1 = hbt1.outline.width * q1["instances"]
        width2 = hbt2.outline.width * q2["instances"]
        y1 = 0.0
        y2 = y1 + hbt1.outline.y1 - hbt2.outline.y0
        y0 = y1 + hbt1.outline.y0 - hbtr.outline.y1
        left1 = snap(max(0.0, (width2 - width1) / 2))
        left2 = snap(max(0.0, (width1 - width2) / 2))
        self.q1 = Row(self.top, hbt1, q1["instances"], left1, y1, "Q1")
        self.q2 = Row(self.top, hbt2, q2["instances"], left2, y2, "Q2")
        self.qref = Row(self.top, hbtr, qref["instances"], left1, y0, "Qref")
        rows = [self.q1, self.q2, self.qref]
        self.rows_box = rows[0].outline.union(rows[1].outline).union(rows[2].outline)

        # c1: collector rail of Q1 to the emitter bar of Q2 through one Metal2 plate
        x0 = max(self.q1.collector.x0, self.q2.emitter.x0)
        x1 = min(self.q1.collector.x1, self.q2.emitter.x1)
        plate = Box(x0, self.q1.collector.y0, x1, self.q2.emitter.y1)
        rect(self.top, layers.METAL2, plate)
        centre = self.q1.collector.centre[1]
        cut_array(self.top, CUTS["Metal1"], Box(x0 + 0.05, centre - 0.095, x1 - 0.05, centre + 0.095))

    def exits(self):
        """Rail extensions to landing stacks beside the rows, and the guard ring around all of it."""
        left = self.rows_box.x0
        right = self.rows_box.x1
        columns = {}
        # the highest landing takes the innermost column so that no column runs through another landing
        for k, (net, row, rail) in enumerate([
            ("b2", self.q2, self.q2.base),
            ("b1", self.q1, self.q1.base),
            ("ibias", self.qref, self.qref.collector),
            ("bref", self.qref, self.qref.base),
        ]):
            x = snap(left - 1.5 - k * COLUMN_PITCH)
            y = snap(rail.centre[1])
            rect(self.top, layers.METAL1, Box(x, rail.y0, rail.x0 + 0.1, rail.y1))
            stack(self.top, around(x, y, SMALL), "Metal1", "Metal4")
            columns[net] = (x, y)
        self.left_columns = columns

        # out: collector rail of Q2 to a landing right of the row
        rail = self.q2.collector
        x = snap(right + 1.5)
        y = snap(rail.centre[1])
        rect(self.top, layers.METAL1, Box(rail.x1 - 0.1, rail.y0, x, rail.y1))
        stack(self.top, around(x, y, SMALL), "Metal1", "Metal4")
        self.points["out"] = (x, y)

        # e1: emitter bar of Q1 to a landing stack up to TopMetal1
        bar = self.q1.emitter
        x = snap(right + 1.5 + LARGE / 2)
        y = snap(bar.centre[1])
        rect(self.top, layers.METAL2, Box(bar.x1 - 0.1, bar.y0, x, bar.y1))
        stack(self.top, around(x, y, LARGE), "Metal2", "TopMetal1")
        self.points["e1"] = (x, y)

        # Qref emitter to gnd: Metal2 to a landing right of Qref, then Metal1 down to the ring
        bar = self.qref.emitter
        x = snap(self.qref.outline.x1 + 1.0)
        y = snap(bar.centre[1])
        rect(self.top, layers.METAL2, Box(bar.x1 - 0.1, bar.y0, x, bar.y1))
        stack(self.top, around(x, y, SMALL), "Metal1", "Metal2")

        inner = Box(
            left - 1.5 - 3 * COLUMN_PITCH - SMALL / 2 - 1.5,
            self.rows_box.y0 - 1.5,
            right + 1.5 + LARGE + 1.5,
            self.rows_box.y1 + 1.5,
        )
        ring = gdstk.Cell("lna_input_guard")
        self.ring = guard.draw(ring, inner)
        self.top.add(gdstk.Reference(ring))
        self.ring_inner = inner
        wire(self.top, "Metal1", [(x, y), (x, inner.y0 - 0.1)], 0.6)

    # channel, resistors and capacitors above the ring

    def channel(self):
        nets = ["gnd", "ibias", "bref", "b1", "b2"]
        base = self.ring.y1 + 1.5
        self.tracks = {net: snap(base + k * TRACK_PITCH) for k, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        self.columns = []

        for net, (x, y) in self.left_columns.items():
            self.column(net, x, y, "Metal4")

    def column(self, net, x, y, metal):
        """A vertical wire from a landing at (x, y) to the track of net, with the stack onto the track."""
        track = self.tracks[net]
        size = LARGE if metal == "TopMetal1" else SMALL
        span = (min(y, track) - size, max(y, track) + size)
        for other_net, other_x, other_span in self.columns:
            if abs(other_x - x) < COLUMN_PITCH - 1e-9 and span[0] < other_span[1] and other_span[0] < span[1]:
                raise ValueError(f"column of {net} at x = {x} runs into the column of {other_net} at x = {other_x}")
        self.columns.append((net, x, span))
        wire(self.top, metal, [(x, y), (x, track)], TRACK if metal != "TopMetal1" else 2.0)
        stack(self.top, around(x, track, size), "Metal3", metal)
        self.taps[net].append(x)

    def resistors(self):
        rows = [
            ("rb", "ibias", "b1"),
            ("rb_ref", "ibias", "bref"),
            ("divider_top", "b2", "vcc"),
            ("divider_bottom", "b2", "gnd"),
        ]
        # left heads step one column pitch to the left per row, all right of the ring's landing columns
        x_left = self.rows_box.x0 + len(rows) * COLUMN_PITCH + 1.0
        y = self.tracks["b2"] + 2.5
        self.resistor = {}
        for k, (key, left_net, right_net) in enumerate(rows):
            device = kitcells.rppd(self.sizing[key]["w_um"], self.sizing[key]["l_um"])
            resistor = Resistor(self.top, self.cell(device), x_left - k * COLUMN_PITCH, y)
            self.resistor[key] = resistor
            for head, net, side in ((resistor.left, left_net, -1), (resistor.right, right_net, 1)):
                x = snap(head.centre[0] + side * 1.0)
                yc = snap(head.centre[1])
                rect(self.top, layers.METAL1, Box(head.centre[0], head.y0, x, head.y1))
                stack(self.top, around(x, yc, SMALL), "Metal1", "Metal4")
                if net in self.tracks:
                    self.column(net, x, yc, "Metal4")
                else:
                    self.points[net] = (x, yc)
            y = snap(resistor.outline.y1 + 1.6)
        self.resistor_top = y

    def capacitor(self, key, x, y):
        """Place a cmim with its Metal5 plate's lower left corner at (x, y); returns (mim, plate, top plate)."""
        cell = self.cell(kitcells.cmim(self.sizing[key]["w_um"], self.sizing[key]["l_um"]))
        mim = polygons_box(cell, layers.MIM)
        plate = polygons_box(cell, layers.METAL5)
        top_plate = polygons_box(cell, layers.TOPMETAL1)
        origin = (snap(x - plate.x0), snap(y - plate.y0))
        self.top.add(gdstk.Reference(cell, origin))
        return mim.moved(*origin), plate.moved(*origin), top_plate.moved(*origin)

    def clear_x(self, start, low, high, step=0.5, clearance=2.0):
        """The x nearest start within [low, high] that keeps clearance from every column already drawn."""
        taken = [x for _, x, _ in self.columns]
        for k in range(int((high - low) / step) + 1):
            for x in (start + k * step, start - k * step):
                if low <= x <= high and all(abs(x - other) >= clearance for other in taken):
                    return snap(x)
        raise ValueError(f"no free column between {low} and {high}")

    def capacitors(self):
        y = self.resistor_top + GAP
        x = self.ring.x0
        mim, plate, top_plate = self.capacitor("cin", x, y)
        self.cin = (mim, plate, top_plate)
        label(self.top, "TopMetal1", "rfin", *top_plate.centre)

        # Cin's bottom plate is b1
        xb = self.clear_x(plate.centre[0], plate.x0 + 1.0, plate.x1 - 1.0)
        self.column("b1", xb, plate.y0 + 0.5, "Metal5")

        x = plate.x1 + 2 * GAP
        mim, plate, top_plate = self.capacitor("cdec", x, y)
        self.cdec = (mim, plate, top_plate)
        # top plate b2 on TopMetal1, bottom plate gnd on Metal5, well apart
        xt = self.clear_x(top_plate.x0 + 2.0, top_plate.x0 + 1.5, top_plate.centre[0], clearance=3.0)
        self.column("b2", xt, top_plate.y0 + 1.5, "TopMetal1")
        xg = self.clear_x(plate.x1 - 2.0, plate.centre[0] + 3.0, plate.x1 - 1.0, clearance=3.0)
        self.column("gnd", xg, plate.y0 + 0.5, "Metal5")
        self.caps_top = max(self.cin[1].y1, self.cdec[1].y1)

    def ground_tie(self):
        """gnd track to the ring's top side through a Metal1 to Metal3 stack."""
        x = self.clear_x(self.ring.x1 - 3.0, self.ring.x0 + 2.0, self.ring.x1 - 1.0)
        y = snap(self.ring.y1 - guard.METAL_WIDTH / 2)
        stack(self.top, around(x, y, SMALL), "Metal1", "Metal3")
        wire(self.top, "Metal3", [(x, y), (x, self.tracks["gnd"])], TRACK)
        self.taps["gnd"].append(x)

    def base_emitter_capacitor(self):
        """Cex right of the ring: e1 into its Metal5 plate from the left, b1 onto its top plate from above."""
        xe, ye = self.points["e1"]
        cell = self.cell(kitcells.cmim(self.sizing["cex"]["w_um"], self.sizing["cex"]["l_um"]))
        height = polygons_box(cell, layers.METAL5).height
        bottom = min(ye - height / 2, self.ring.y1 - 0.5 - height)
        mim, plate, top_plate = self.capacitor("cex", self.ring.x1 + GAP + 1.0, bottom)
        if not plate.y0 + 1.0 <= ye <= plate.y1 - 1.0:
            raise ValueError("Cex does not reach the e1 landing")
        self.cex = (mim, plate, top_plate)
        wire(self.top, "Metal5", [(xe, ye), (plate.x0 + 1.0, ye)], 2.0)
        xc = self.clear_x(top_plate.centre[0], top_plate.x0 + 1.0, top_plate.x1 - 1.0, clearance=3.0)
        self.column("b1", xc, top_plate.y1 - 2.0, "TopMetal1")

    def inductor(self):
        """Ls right of everything, leads down; e1 to LA on TopMetal1, gnd to LB and the shield on TopMetal2."""
        ls = self.sizing["ls"]
        spiral = self.spiral or draw_spiral("ls_spiral", ls["w_um"], ls["s_um"], ls["d_um"], ls["turns"], shield=True)
        (sx0, sy0), (sx1, sy1) = spiral.extent
        tie = spiral.shield_tie
        lead_width = spiral.w

        right = self.top.bounding_box()[1][0]
        xe, ye = self.points["e1"]
        y_e1 = snap(min(self.ring.y0, self.cex[1].y0) - 4.0)
        y_gnd = snap(y_e1 - 6.0)
        la, lb = spiral.pins["LA"], spiral.pins["LB"]
        lead_bottom = min(la.box[0][1], lb.box[0][1])
        origin = (snap(right + 8.0 - sx0), snap(y_e1 + 6.0 - lead_bottom))
        self.top.add(gdstk.Reference(spiral.cell, origin))
        self.spiral_origin = origin
        self.spiral = spiral

        def moved(point):
            return (snap(point[0] + origin[0]), snap(point[1] + origin[1]))

        # e1 down from its landing, across and up into LA
        la_x, la_y = moved(la.position)
        wire(self.top, "TopMetal1", [(xe, ye), (xe, y_e1)], 2.0)
        wire(self.top, "TopMetal1", [(xe, y_e1), (la_x, y_e1)], 3.0)
        wire(self.top, "TopMetal1", [(la_x, y_e1), (la_x, la_y)], lead_width)

        # gnd from the ring's bottom side down, across and up into LB
        lb_x, lb_y = moved(lb.position)
        xg = snap(xe - 1.0 - 1.64 - 1.2 - 1.0)
        yg = snap(self.ring.y0 + guard.METAL_WIDTH / 2)
        stack(self.top, around(xg, yg, 2.4), "Metal1", "TopMetal2")
        wire(self.top, "TopMetal2", [(xg, yg), (xg, y_gnd), (lb_x, y_gnd)], 3.0)
        wire(self.top, "TopMetal2", [(lb_x, y_gnd), (lb_x, lb_y)], lead_width)

        # shield tie: Metal1 out to the left, a stack to TopMetal2, down to the gnd wire
        (tx0, ty0), (tx1, ty1) = tie.box
        tie_box = Box(tx0 + origin[0], ty0 + origin[1], tx1 + origin[0], ty1 + origin[1])
        xt = snap(tie_box.x0 - 3.0)
        yt = snap(tie_box.centre[1])
        rect(self.top, layers.METAL1, Box(xt, tie_box.y0, tie_box.x1, tie_box.y1))
        stack(self.top, around(xt, yt, 2.4), "Metal1", "TopMetal2")
        wire(self.top, "TopMetal2", [(xt, yt), (xt, y_gnd)], 3.0)

    def labels(self):
        label(self.top, "Metal3", "out", *self.points["out"])
        label(self.top, "Metal3", "vcc", *self.points["vcc"])
        label(self.top, "Metal3", "ibias", *self.left_columns["ibias"])
        label(self.top, "Metal1", "gnd", self.ring.x0 + guard.METAL_WIDTH / 2, self.ring.centre[1])

    def layout(self):
        self.hbts()
        self.exits()
        self.channel()
        self.resistors()
        self.capacitors()
        self.ground_tie()
        self.base_emitter_capacitor()
        self.tracks_draw()
        self.inductor()
        self.labels()
        return self.top

    def tracks_draw(self):
        for net, xs in self.taps.items():
            if len(xs) > 1:
                wire(self.top, "Metal3", [(min(xs), self.tracks[net]), (max(xs), self.tracks[net])], TRACK)


RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")
CAPACITORS = ("cin", "cex", "cdec")


def devices(sizing):
    """Every distinct kit device that the cell needs, as (pcell, parameters)."""
    netlist.devices(sizing)
    wanted = [kitcells.npn13g2(sizing[key]["nx"]) for key in ("q1", "q2", "qref")]
    wanted += [kitcells.rppd(sizing[key]["w_um"], sizing[key]["l_um"]) for key in RESISTORS]
    wanted += [kitcells.cmim(sizing[key]["w_um"], sizing[key]["l_um"]) for key in CAPACITORS]
    return wanted
