"""Placement and routing of the cell lna_input."""

import math

import gdstk

from cestune import layers, netlist
from cestune.layout import guard, kitcells
from cestune.layout.route import CUTS, Box, around, cut_array, label, rect, snap, stack, wire
from cestune.layout.spiral import draw_spiral

# landing stacks: up to Metal4 or Metal5, up to TopMetal1, up to TopMetal2
SMALL = 0.9
LARGE = 1.7
HUGE = 2.4

TRACK = 0.5
TRACK_PITCH = 1.6
COLUMN_PITCH = 2.0
LANDING_PITCH = 3.0
GAP = 2.0

# Metal2 to Metal5 straps keep the wide-line space (Mn.e) from the emitter bars
STRAP_SPACE = 0.245
STRAP_WIDTH = 1.0

RESISTORS = ("rb", "rb_ref", "divider_top", "divider_bottom")
CAPACITORS = ("cin", "cex", "cdec")


def devices(sizing):
    """Every distinct kit device that the cell needs, as (pcell, parameters)."""
    context = netlist.devices(sizing)
    repeated = [key for key in CAPACITORS if context[key]["count"] > 1]
    if repeated:
        raise netlist.SizingError(f"the layout of lna_input draws {', '.join(repeated)} as one cap_cmim each, and "
                                  f"this sizing repeats {'it' if len(repeated) == 1 else 'them'}")
    wanted = [kitcells.npn13g2(sizing[key]["nx"]) for key in ("q1", "q2", "qref")]
    wanted += [kitcells.rppd(sizing[key]["w_um"], sizing[key]["l_um"]) for key in RESISTORS]
    wanted += [kitcells.cmim(sizing[key]["w_um"], sizing[key]["l_um"]) for key in CAPACITORS]
    return wanted


def polygons_box(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not found:
        raise ValueError(f"{cell.name} has nothing on layer {layer}")
    return Box(min(b[0][0] for b in found), min(b[0][1] for b in found),
               max(b[1][0] for b in found), max(b[1][1] for b in found))


def pin_boxes(cell, layer):
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == layer]


class Hbt:
    """Pin boxes of one npn13G2 PCell in its own coordinates: collector rail above, base rail below."""

    def __init__(self, cell):
        self.cell = cell
        rails = pin_boxes(cell, layers.METAL1_PIN)
        self.collector = max(rails, key=lambda box: box.centre[1])
        self.base = min(rails, key=lambda box: box.centre[1])
        self.emitter = polygons_box(cell, layers.METAL2)
        self.outline = polygons_box(cell, layers.PSD)


class Row:
    """Equal npn13G2 instances side by side with abutting pSD outlines; rails and emitter bars joined."""

    def __init__(self, top, hbt, count, left, y):
        pitch = hbt.outline.width
        origins = [(snap(left - hbt.outline.x0 + i * pitch), snap(y)) for i in range(count)]
        for origin in origins:
            top.add(gdstk.Reference(hbt.cell, origin))
        first, last = origins[0][0], origins[-1][0]

        def span(box):
            return Box(first + box.x0, y + box.y0, last + box.x1, y + box.y1)

        self.outline = span(hbt.outline)
        self.collector = span(hbt.collector)
        self.base = span(hbt.base)
        self.emitter = span(hbt.emitter)
        if count > 1:
            rect(top, layers.METAL1, self.collector)
            rect(top, layers.METAL1, self.base)
            rect(top, layers.METAL2, self.emitter)


class Resistor:
    """An rppd PCell turned a quarter clockwise, so that its body runs along x from (x, y - w) to (x + l, y)."""

    def __init__(self, top, cell, x, y):
        body = polygons_box(cell, layers.POLYRES)
        heads = sorted(pin_boxes(cell, layers.METAL1_PIN), key=lambda box: box.centre[1])
        if len(heads) != 2:
            raise ValueError(f"{cell.name} has {len(heads)} Metal1 pins, not two")
        origin = (snap(x - body.y0), snap(y + body.x0))
        top.add(gdstk.Reference(cell, origin, rotation=-math.pi / 2))

        def turned(box):
            return Box(origin[0] + box.y0, origin[1] - box.x1, origin[0] + box.y1, origin[1] - box.x0)

        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outline = turned(Box(x0, y0, x1, y1))
        self.left, self.right = turned(heads[0]), turned(heads[1])


class Builder:
    def __init__(self, sizing, cells, spiral=None):
        self.sizing = sizing
        self.cells = cells
        self.spiral = spiral
        self.top = gdstk.Cell("lna_input")
        self.points = {}
        self.columns = []

    def cell(self, device):
        return self.cells[kitcells.cell_name(*device)]

    def layout(self):
        self.transistors()
        self.straps()
        self.landings()
        self.channel()
        self.resistors()
        self.input_capacitor()
        self.decoupling_capacitor()
        self.base_emitter_capacitor()
        self.ground_tie()
        self.draw_tracks()
        self.inductor()
        self.labels()
        return self.top

    # transistor rows

    def transistors(self):
        q1, q2, qref = (self.sizing[key] for key in ("q1", "q2", "qref"))
        hbt1 = Hbt(self.cell(kitcells.npn13g2(q1["nx"])))
        hbt2 = Hbt(self.cell(kitcells.npn13g2(q2["nx"])))
        hbtr = Hbt(self.cell(kitcells.npn13g2(qref["nx"])))

        width1 = hbt1.outline.width * q1["instances"]
        width2 = hbt2.outline.width * q2["instances"]
        left1 = snap(max(0.0, (width2 - width1) / 2))
        left2 = snap(max(0.0, (width1 - width2) / 2))
        y2 = hbt1.outline.y1 - hbt2.outline.y0
        y0 = hbt1.outline.y0 - hbtr.outline.y1
        self.q1 = Row(self.top, hbt1, q1["instances"], left1, 0.0)
        self.q2 = Row(self.top, hbt2, q2["instances"], left2, y2)
        self.qref = Row(self.top, hbtr, qref["instances"], left1, y0)
        self.rows = self.q1.outline.union(self.q2.outline).union(self.qref.outline)

        # c1 plate
        x0 = max(self.q1.collector.x0, self.q2.emitter.x0)
        x1 = min(self.q1.collector.x1, self.q2.emitter.x1)
        rect(self.top, layers.METAL2, Box(x0, self.q1.collector.y0, x1, self.q2.emitter.y1))
        centre = self.q1.collector.centre[1]
        cut_array(self.top, CUTS["Metal1"], Box(x0 + 0.05, centre - 0.095, x1 - 0.05, centre + 0.095))

    def rail_strap(self, rail, bar, side, x0, x1):
        """A Metal2 to Metal5 strap over a Metal1 rail beside the emitter bar, with one row of Via1 onto the rail."""
        if side > 0:
            strap = Box(x0, bar.y1 + STRAP_SPACE, x1, bar.y1 + STRAP_SPACE + STRAP_WIDTH)
            centre = max(rail.centre[1], strap.y0 + 0.105)
        else:
            strap = Box(x0, bar.y0 - STRAP_SPACE - STRAP_WIDTH, x1, bar.y0 - STRAP_SPACE)
            centre = min(rail.centre[1], strap.y1 - 0.105)
        cut_array(self.top, CUTS["Metal1"], Box(rail.x0 + 0.05, centre - 0.095, rail.x1 - 0.05, centre + 0.095))
        stack(self.top, strap, "Metal2", "Metal5")
        return strap

    def straps(self):
        """Low-resistance buses over the base and emitter of Q1 and the collector of Q2, out to their landings."""
        self.b1_landing = (snap(self.rows.x0 - 1.5 - LANDING_PITCH), None)
        self.base_strap = self.rail_strap(self.q1.base, self.q1.emitter, -1, self.b1_landing[0] - HUGE / 2, self.q1.base.x1)
        self.b1_landing = (self.b1_landing[0], snap(self.base_strap.centre[1]))

        x_out = snap(self.rows.x1 + 1.5)
        self.collector_strap = self.rail_strap(self.q2.collector, self.q2.emitter, 1, self.q2.collector.x0, x_out + SMALL / 2)
        self.points["out"] = (x_out, snap(self.collector_strap.centre[1]))

        bar = self.q1.emitter
        x_e1 = snap(self.rows.x1 + 1.5 + LARGE / 2)
        stack(self.top, Box(bar.x0, bar.y0, x_e1 + LARGE / 2, bar.y1), "Metal2", "Metal5")
        self.points["e1"] = (x_e1, snap(bar.centre[1]))

    def landings(self):
        """Stacks beside the rows where each net leaves them, and the guard ring around all of it."""
        # the highest landing takes the innermost column so that no column runs through another landing
        self.left_columns = {}
        for k, (net, rail, size, metal) in enumerate([
            ("b2", self.q2.base, LARGE, "TopMetal1"),
            ("b1", self.q1.base, HUGE, "TopMetal2"),
            ("ibias", self.qref.collector, SMALL, "Metal4"),
            ("bref", self.qref.base, SMALL, "Metal4"),
        ]):
            x = snap(self.rows.x0 - 1.5 - k * LANDING_PITCH)
            rect(self.top, layers.METAL1, Box(x, rail.y0, rail.x0 + 0.1, rail.y1))
            if net == "b1":
                # only Metal5 upwards here, because the base strap's own cuts already fill the levels below
                x, y = self.b1_landing
                stack(self.top, around(x, y, size), "Metal5", metal)
            else:
                y = snap(rail.centre[1])
                stack(self.top, around(x, y, size), "Metal1", metal)
            self.left_columns[net] = (x, y)

        x, y = self.points["e1"]
        stack(self.top, around(x, y, LARGE), "Metal5", "TopMetal1")

        # Qref emitter to the ring
        bar = self.qref.emitter
        xq = snap(self.qref.outline.x1 + 1.0)
        yq = snap(bar.centre[1])
        rect(self.top, layers.METAL2, Box(bar.x1 - 0.1, bar.y0, xq, bar.y1))
        stack(self.top, around(xq, yq, SMALL), "Metal1", "Metal2")

        inner = Box(
            self.rows.x0 - 1.5 - 3 * LANDING_PITCH - HUGE / 2 - 1.5,
            self.rows.y0 - 1.5,
            self.rows.x1 + 1.5 + LARGE + 1.5,
            self.rows.y1 + 1.5,
        )
        ring = gdstk.Cell("lna_input_guard")
        self.ring = guard.draw(ring, inner)
        self.top.add(gdstk.Reference(ring))
        wire(self.top, "Metal1", [(xq, yq), (xq, inner.y0 - 0.1)], 0.6)

    # channel above the ring

    def channel(self):
        nets = ["gnd", "ibias", "bref", "b1", "b2"]
        base = self.ring.y1 + 1.5
        self.tracks = {net: snap(base + k * TRACK_PITCH) for k, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        for net, (x, y) in self.left_columns.items():
            self.column(net, x, y)

    def claim(self, net, x, low, high, width):
        for other_net, other_x, other_low, other_high, other_width in self.columns:
            if (abs(other_x - x) < (width + other_width) / 2 + 1.0 - 1e-9
                    and low < other_high and other_low < high):
                raise ValueError(f"column of {net} at x = {x} runs into the column of {other_net} at x = {other_x}")
        self.columns.append((net, x, low, high, width))

    def column(self, net, x, y, metal="Metal4"):
        """A vertical wire from a landing at (x, y) down or up to the track of net, with a stack onto it."""
        track = self.tracks[net]
        size = SMALL if metal in ("Metal4", "Metal5") else LARGE
        self.claim(net, x, min(y, track) - size / 2, max(y, track) + size / 2, size)
        wire(self.top, metal, [(x, y), (x, track)], TRACK)
        stack(self.top, around(x, track, size), "Metal3", metal)
        self.taps[net].append(x)

    def clear_x(self, start, low, high, width, bottom, top, step=0.5):
        """The x nearest start within [low, high] where a column of width from bottom to top clears the others."""
        for k in range(int((high - low) / step) + 1):
            for x in (start + k * step, start - k * step):
                if low <= x <= high and all(
                    abs(x - other) >= (width + other_width) / 2 + 1.0 or other_high <= bottom or top <= other_low
                    for _, other, other_low, other_high, other_width in self.columns
                ):
                    return snap(x)
        raise ValueError(f"no free column between {low} and {high}")

    def resistors(self):
        rows = [
            ("rb", "ibias", "b1"),
            ("rb_ref", "ibias", "bref"),
            ("divider_top", "b2", "vcc"),
            ("divider_bottom", "b2", "gnd"),
        ]
        # left heads step one column to the left a row, all right of the landing columns
        x_left = self.rows.x0 + len(rows) * COLUMN_PITCH + 1.0
        bottom = self.tracks["b2"] + 1.5
        self.resistor = {}
        for k, (key, left_net, right_net) in enumerate(rows):
            device = kitcells.rppd(self.sizing[key]["w_um"], self.sizing[key]["l_um"])
            y = snap(bottom + self.sizing[key]["w_um"] + 0.2)
            resistor = Resistor(self.top, self.cell(device), x_left - k * COLUMN_PITCH, y)
            self.resistor[key] = resistor
            for head, net, side in ((resistor.left, left_net, -1), (resistor.right, right_net, 1)):
                x = snap(head.centre[0] + side * 1.0)
                yc = snap(head.centre[1])
                rect(self.top, layers.METAL1, Box(head.centre[0], head.y0, x, head.y1))
                stack(self.top, around(x, yc, SMALL), "Metal1", "Metal4")
                if net in self.tracks:
                    self.column(net, x, yc)
                else:
                    self.points[net] = (x, yc)
            bottom = resistor.outline.y1 + 1.0
        self.resistors_top = bottom

    # capacitors

    def capacitor(self, key, x, y):
        """Place a cmim with its Metal5 plate's lower left corner at (x, y); returns (plate, top plate)."""
        cell = self.cell(kitcells.cmim(self.sizing[key]["w_um"], self.sizing[key]["l_um"]))
        plate = polygons_box(cell, layers.METAL5)
        top_plate = polygons_box(cell, layers.TOPMETAL1)
        origin = (snap(x - plate.x0), snap(y - plate.y0))
        self.top.add(gdstk.Reference(cell, origin))
        return plate.moved(*origin), top_plate.moved(*origin)

    def plate_size(self, key):
        return polygons_box(self.cell(kitcells.cmim(self.sizing[key]["w_um"], self.sizing[key]["l_um"])), layers.METAL5)

    def input_capacitor(self):
        """Cin left of the ring: b1 runs on Metal5 from its landing into the bottom plate, rfin is the top plate."""
        x, y = self.left_columns["b1"]
        size = self.plate_size("cin")
        plate, top_plate = self.capacitor("cin", self.ring.x0 - GAP - size.width, y - size.height / 2)
        wire(self.top, "Metal5", [(x, y), (plate.x1 - 1.0, y)], 2.0)
        self.cin = (plate, top_plate)

    def decoupling_capacitor(self):
        """Cdec above the resistors: b2 rises on TopMetal1 into the top plate, gnd drops on Metal5 to the ring."""
        plate, top_plate = self.capacitor("cdec", self.ring.x0, self.resistors_top + GAP)
        self.cdec = (plate, top_plate)
        x, y = self.left_columns["b2"]
        if not top_plate.x0 + 1.5 <= x <= top_plate.x1 - 1.5:
            raise ValueError("the b2 landing column does not reach the top plate of Cdec")
        wire(self.top, "TopMetal1", [(x, y), (x, top_plate.y0 + 2.0)], 2.0)

        yg = snap(self.ring.y1 - guard.METAL_WIDTH / 2)
        xg = self.clear_x(top_plate.centre[0], plate.x0 + 2.0, min(plate.x1, self.ring.x1) - 2.0, 3.0, yg - 1.0, yg + 1.0)
        self.claim("gnd", xg, yg - 1.0, yg + 1.0, 3.0)
        stack(self.top, around(xg, yg, 2.0), "Metal1", "Metal5")
        wire(self.top, "Metal5", [(xg, yg), (xg, plate.y0 + 1.0)], 3.0)

    def base_emitter_capacitor(self):
        """Cex right of the ring: e1 on Metal5 into its bottom plate, b1 on TopMetal2 onto its top plate."""
        xe, ye = self.points["e1"]
        plate, top_plate = self.capacitor("cex", self.ring.x1 + GAP + 1.0, ye - 2.5)
        self.cex = (plate, top_plate)
        wire(self.top, "Metal5", [(xe, ye), (plate.x0 + 1.0, ye)], 2.0)

        xb, yb = self.left_columns["b1"]
        y = snap(self.q2.outline.centre[1] + 1.0)
        xc = snap(top_plate.centre[0])
        if not top_plate.y0 + HUGE / 2 <= y <= top_plate.y1 - HUGE / 2:
            raise ValueError("Cex is too short to take b1 on its top plate")
        wire(self.top, "TopMetal2", [(xb, yb), (xb, y), (xc, y)], 2.0)
        stack(self.top, around(xc, y, HUGE), "TopMetal1", "TopMetal2")

    def ground_tie(self):
        """gnd track to the ring's top side through a Metal1 to Metal3 stack."""
        y = snap(self.ring.y1 - guard.METAL_WIDTH / 2)
        x = self.clear_x(self.ring.x1 - 3.0, self.ring.x0 + 2.0, self.ring.x1 - 1.0, SMALL, y - SMALL, self.tracks["gnd"])
        self.claim("gnd", x, y - SMALL, self.tracks["gnd"], SMALL)
        stack(self.top, around(x, y, SMALL), "Metal1", "Metal3")
        wire(self.top, "Metal3", [(x, y), (x, self.tracks["gnd"])], TRACK)
        self.taps["gnd"].append(x)

    def draw_tracks(self):
        for net, xs in self.taps.items():
            if len(xs) > 1:
                wire(self.top, "Metal3", [(min(xs), self.tracks[net]), (max(xs), self.tracks[net])], TRACK)

    # spiral

    def inductor(self):
        """Ls right of everything, leads down: e1 to LA on TopMetal1, gnd to LB and the shield on TopMetal2."""
        ls = self.sizing["ls"]
        spiral = self.spiral or draw_spiral("ls_spiral", ls["w_um"], ls["s_um"], ls["d_um"], ls["turns"], shield=True)
        (sx0, _), _ = spiral.extent
        la, lb = spiral.pins["LA"], spiral.pins["LB"]
        lead_bottom = min(la.box[0][1], lb.box[0][1])

        xe, ye = self.points["e1"]
        y_e1 = snap(min(self.ring.y0, self.cex[0].y0) - 4.0)
        y_gnd = snap(y_e1 - 6.0)
        right = self.top.bounding_box()[1][0]
        origin = (snap(right + 8.0 - sx0), snap(y_e1 + 6.0 - lead_bottom))
        self.top.add(gdstk.Reference(spiral.cell, origin))

        def moved(point):
            return (snap(point[0] + origin[0]), snap(point[1] + origin[1]))

        # e1 to LA
        la_x, la_y = moved(la.position)
        wire(self.top, "TopMetal1", [(xe, ye), (xe, y_e1)], 2.0)
        wire(self.top, "TopMetal1", [(xe, y_e1), (la_x, y_e1)], 3.0)
        wire(self.top, "TopMetal1", [(la_x, y_e1), (la_x, la_y)], spiral.w)

        # gnd to LB
        lb_x, lb_y = moved(lb.position)
        xg = snap(xe - 1.0 - 1.64 - HUGE / 2 - 1.0)
        yg = snap(self.ring.y0 + guard.METAL_WIDTH / 2)
        stack(self.top, around(xg, yg, HUGE), "Metal1", "TopMetal2")
        wire(self.top, "TopMetal2", [(xg, yg), (xg, y_gnd), (lb_x, y_gnd)], 3.0)
        wire(self.top, "TopMetal2", [(lb_x, y_gnd), (lb_x, lb_y)], spiral.w)

        # shield tie to gnd
        (tx0, ty0), (tx1, ty1) = spiral.shield_tie.box
        tie = Box(tx0, ty0, tx1, ty1).moved(*origin)
        xt = snap(tie.x0 - 3.0)
        yt = snap(tie.centre[1])
        rect(self.top, layers.METAL1, Box(xt, tie.y0, tie.x1, tie.y1))
        stack(self.top, around(xt, yt, HUGE), "Metal1", "TopMetal2")
        wire(self.top, "TopMetal2", [(xt, yt), (xt, y_gnd)], 3.0)

    def labels(self):
        label(self.top, "TopMetal1", "rfin", *self.cin[1].centre)
        label(self.top, "Metal3", "out", *self.points["out"])
        label(self.top, "Metal3", "vcc", *self.points["vcc"])
        label(self.top, "Metal3", "ibias", *self.left_columns["ibias"])
        label(self.top, "Metal1", "gnd", self.ring.x0 + guard.METAL_WIDTH / 2, self.ring.centre[1])
