#!/usr/bin/env python3
"""Draw the resonator's passive core (resonator_core) as GDS, and optionally a PNG of it."""

import argparse
from pathlib import Path

import klayout.db as db

from draw_dac_array import Drawing as ArrayDrawing
from draw_dac_array import plot as array_plot

# layers
DIFF = (65, 20)
DIFF_RES = (65, 13)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
PIN = {MET2: ((69, 16), (69, 5)), MET3: ((70, 16), (70, 5))}

# capacitor bank
FIXED = 35.56
FIXED_COUNT = 4
BITS = [3.72, 5.33, 7.60, 10.80, 15.34, 21.76, 30.83, 43.67, 61.82]
SWITCHES = [(2.4, 1), (3.0, 1), (4.5, 1), (7.5, 1), (13.5, 1), (19.2, 1), (38.4, 1), (38.4, 2), (38.4, 4)]
GATE_LENGTH = 0.15
CONTACT_LENGTH = 0.48
DEVICE_Y = 3.0
STACK_Y = 7.0
PLATE_Y = 9.5
PLATE_LEFT = 3.0
PLATE_MARGIN = 1.0
PLATE_GAP = 2.0
VIA3_PITCH = 2.0
STRAP_X = 1.0
BUS_DROP_X = 2.2

# t-networks, segment geometry of draw_dac_array.py
ARM_LENGTH = 16.35
WIDTH = 0.69
PITCH = 1.17
HEAD = 2.08
BRIDGE_WIDTH = 0.5
BRIDGE_LENGTH = 24.95
BRIDGE_END = 1.0
# dummy, arms p n n p, dummy
COLUMNS = 6

# floorplan
RING = 0.45
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
TRACKS = ["VG2P", "VGP", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VSS",
          "TRIM5", "TRIM6", "TRIM7", "TRIM8", "VGN", "VG2N"]
BANK_Y = 7.5
NETWORK_Y = 9.7
PORT_X = -2.0


def snap(value):
    return round(value * 200) / 200


class Drawing(ArrayDrawing):
    """The array's drawing, with res_high_po segments of its geometry, under a transform."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.trans = db.DTrans()

    def layer(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        nm = [5 * round(v * 200) for v in (box.left, box.bottom, box.right, box.top)]
        self.top.shapes(self.layer(layer)).insert(db.Box(*nm))

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.top.shapes(self.layer(layer)).insert(db.Text(text, round(point.x * 1000), round(point.y * 1000)))

    def pin(self, metal, net, x1, y1, x2, y2):
        pin, text = PIN[metal]
        self.box(pin, x1, y1, x2, y2)
        self.label(pin, net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.label(text, net, (x1 + x2) / 2, (y1 + y2) / 2)

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts_along(self, layer, x1, x2, y, size, pitch, inset):
        count = int((x2 - x1 - 2 * inset - size) / pitch) + 1
        start = snap(x1 + (x2 - x1 - (count - 1) * pitch - size) / 2)
        for index in range(count):
            self.box(layer, start + index * pitch, y - size / 2, start + index * pitch + size, y + size / 2)

    def tap(self, x1, y1, x2, y2, inset=0.2):
        """A p-tap strip with its li, contacted along its length."""
        self.box(TAP, x1, y1, x2, y2)
        self.box(LI, x1, y1, x2, y2)
        self.box(PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if x2 - x1 > y2 - y1:
            self.cuts_along(LICON, x1, x2, (y1 + y2) / 2, 0.17, 0.34, inset)
        else:
            saved = self.trans
            self.trans = saved * db.DTrans(db.DTrans.R90)
            self.cuts_along(LICON, y1, y2, -(x1 + x2) / 2, 0.17, 0.34, inset)
            self.trans = saved

    def ring(self, x1, y1, x2, y2):
        self.tap(x1, y1, x2, y1 + RING)
        self.tap(x1, y2 - RING, x2, y2)
        self.tap(x1, y1, x1 + RING, y2, RING + 0.2)
        self.tap(x2 - RING, y1, x2, y2, RING + 0.2)

    def mim(self, x, y, size):
        """Top plate (capm) of one MIM with a row of via3 along its lower edge; met3 is drawn by the caller.

        Magic's extraction does not let capm shield met4 from met3, so met4 over the whole
        plate came out as 4.4% of the MIM in parallel; a strip along one edge keeps that small.
        """
        self.box(CAPM, x, y, x + size, y + size)
        self.box(MET4, x + 0.3, y + 0.3, x + size - 0.3, y + 1.2)
        count = int((size - 1.2) / VIA3_PITCH) + 1
        for column in range(count):
            left = x + 0.5 + column * VIA3_PITCH
            self.box(VIA3, left, y + 0.5, left + 0.2, y + 0.7)

    def contact_row(self, x1, x2, y):
        self.cuts_along(LICON, x1, x2, y, 0.17, 0.34, 0.12)
        self.box(LI, x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
        self.cuts_along(MCON, x1, x2, y, 0.17, 0.36, 0.12)
        self.box(MET1, x1 + 0.02, y - 0.145, x2 - 0.02, y + 0.145)

    def switch(self, x, width, fingers, drain_x):
        """nfet_01v8_lvt fingers stacked upwards, source at the bottom; gate contact below left."""
        pitch = CONTACT_LENGTH + GATE_LENGTH
        y = DEVICE_Y
        height = (fingers + 1) * CONTACT_LENGTH + fingers * GATE_LENGTH
        self.box(DIFF, x, y, x + width, y + height)
        self.box(NSDM, x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)
        self.box(LVTN, x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)

        # gates, bar and contact
        for finger in range(fingers):
            gate = y + finger * pitch + CONTACT_LENGTH
            self.box(POLY, x - 0.55, gate, x + width + 0.13, gate + GATE_LENGTH)
        self.box(POLY, x - 0.55, y - 1.05, x - 0.25, y + (fingers - 1) * pitch + CONTACT_LENGTH + GATE_LENGTH)
        self.box(POLY, x - 0.75, y - 1.05, x - 0.05, y - 0.35)
        self.cut(LICON, x - 0.4, y - 0.7, 0.17)
        self.cut(NPC, x - 0.4, y - 0.7, 0.37)
        self.cut(LI, x - 0.4, y - 0.7, 0.33)
        self.cut(MCON, x - 0.4, y - 0.7, 0.17)
        self.box(MET1, x - 0.56, 0.0, x - 0.24, y - 0.555)

        # source and drain rows
        last_source = 0.0
        first_drain = None
        for row in range(fingers + 1):
            centre = y + row * pitch + CONTACT_LENGTH / 2
            self.contact_row(x, x + width, centre)
            if row % 2 == 0:
                last_source = centre
                for via_x in (x + 0.3, x + 0.7):
                    self.cut(VIA1, via_x, centre, 0.15)
            else:
                first_drain = first_drain or centre
                for via_x in (drain_x - 0.2, drain_x + 0.2):
                    self.cut(VIA1, via_x, centre, 0.15)
        self.box(MET2, x + 0.1, 0.0, x + 0.9, last_source + 0.2)

        # drain up to met4
        self.box(MET2, drain_x - 0.4, first_drain - 0.2, drain_x + 0.4, STACK_Y + 0.3)
        self.box(MET3, drain_x - 0.5, STACK_Y - 0.35, drain_x + 0.5, STACK_Y + 0.9)
        for via_x in (drain_x - 0.2, drain_x + 0.2):
            self.cut(VIA2, via_x, STACK_Y, 0.2)
            self.cut(VIA3, via_x, STACK_Y + 0.5, 0.2)

    def bank(self):
        """One capbank, switch side at y = 0; returns its gate drops, bus drop and plate."""
        # plates
        bit_x = {}
        x = PLATE_LEFT + PLATE_MARGIN
        for bit in reversed(range(len(BITS))):
            bit_x[bit] = x
            x += BITS[bit] + PLATE_GAP
        bit_y = PLATE_Y + PLATE_MARGIN
        fixed_y = bit_y + max(BITS) + PLATE_GAP
        fixed_x = [PLATE_LEFT + PLATE_MARGIN + index * (FIXED + PLATE_GAP) for index in range(FIXED_COUNT)]
        right = max(x - PLATE_GAP, fixed_x[-1] + FIXED) + PLATE_MARGIN
        top = fixed_y + FIXED + PLATE_MARGIN
        # the bottom plate follows the plates' outline, because its capacitance to the
        # substrate loads the ota output through rz and costs phase margin
        for bit, x in bit_x.items():
            self.box(MET3, x - PLATE_MARGIN, bit_y - PLATE_MARGIN, x + BITS[bit] + PLATE_MARGIN, bit_y + BITS[bit] + PLATE_MARGIN)
            self.mim(x, bit_y, BITS[bit])
        for x in fixed_x:
            self.box(MET3, x - PLATE_MARGIN, fixed_y - PLATE_MARGIN, x + FIXED + PLATE_MARGIN, top)
            self.mim(x, fixed_y, FIXED)

        # fixed plates to the b strap, down to the bus
        self.box(MET4, STRAP_X - 0.5, fixed_y + 0.3, fixed_x[-1] + 1.0, fixed_y + 1.2)
        self.box(MET4, STRAP_X - 0.5, 1.0, STRAP_X + 0.5, fixed_y + 1.2)
        self.box(MET3, STRAP_X - 0.6, 0.2, STRAP_X + 0.6, 1.45)
        for via_x in (STRAP_X - 0.2, STRAP_X + 0.2):
            self.cut(VIA2, via_x, 0.5, 0.2)
            self.cut(VIA3, via_x, 1.2, 0.2)
        self.cut(VIA1, BUS_DROP_X, 0.5, 0.15)
        self.box(MET1, BUS_DROP_X - 0.16, 0.0, BUS_DROP_X + 0.16, 0.66)

        # switches under their own plates, drains straight up
        gates = {}
        previous = None
        for bit in reversed(range(len(BITS))):
            width, fingers = SWITCHES[bit]
            left, right_edge = bit_x[bit], bit_x[bit] + BITS[bit]
            x = snap(max(3.5 if previous is None else previous + 1.5, left + 1.6 - width))
            low = max(x + 1.6, left + 0.6)
            high = min(x + width - 0.5, right_edge - 0.6)
            assert low <= high, f"switch {bit} does not reach its plate"
            drain_x = snap((low + high) / 2)
            self.switch(x, width, fingers, drain_x)
            self.box(MET4, drain_x - 0.5, STACK_Y + 0.25, drain_x + 0.5, bit_y + 1.0)
            gates[bit] = x - 0.4
            previous = x + width
        self.box(MET2, STRAP_X - 0.7, 0.0, previous + 0.5, 1.0)
        return {"gates": gates, "width": right, "height": top}

    def network(self):
        """A t-network row centred on x = 0, ring bottom at y = 0; returns the bottom terminals."""
        xs = [(index - (COLUMNS - 1) / 2) * PITCH for index in range(COLUMNS)]
        low = RING + 0.48 + HEAD
        high = low + ARM_LENGTH
        for index, x in enumerate(xs):
            self.segment(x, low, ARM_LENGTH, 0 < index < COLUMNS - 1)

        # implants and ring
        self.box(RPM, xs[0] - 0.635, low - HEAD - 0.2, xs[-1] + 0.635, high + HEAD + 0.2)
        left = xs[0] - WIDTH / 2 - 0.48 - RING
        right = xs[-1] + WIDTH / 2 + 0.48 + RING
        top = high + HEAD + 0.48 + RING
        self.box(PSDM, left - 0.125, -0.125, right + 0.125, top + 0.125)
        self.ring(left, 0.0, right, top)

        # dummies to the ring
        for y1, y2 in ((low - HEAD, low + 0.08), (high - 0.08, high + HEAD)):
            self.box(LI, left, y1, xs[0] + WIDTH / 2, y2)
            self.box(LI, xs[-1] - WIDTH / 2, y1, right, y2)

        # junctions: n in met1, p in met2
        self.box(MET1, xs[2] - 0.295, high - 0.055, xs[3] + 0.295, high + 2.05)
        for x in (xs[1], xs[4]):
            self.cut(VIA1, x, high + 1.0, 0.15)

        # bridge above the ring, centred on the row
        y = top + 1.5
        half = BRIDGE_LENGTH / 2
        end = half + BRIDGE_END
        self.box(DIFF, -end, y - BRIDGE_WIDTH / 2, end, y + BRIDGE_WIDTH / 2)
        self.box(DIFF_RES, -half, y - BRIDGE_WIDTH / 2, half, y + BRIDGE_WIDTH / 2)
        self.box(NSDM, -end - 0.125, y - BRIDGE_WIDTH / 2 - 0.125, end + 0.125, y + BRIDGE_WIDTH / 2 + 0.125)
        for side in (-1, 1):
            outer, inner = side * end, side * half
            self.cuts_along(LICON, min(outer, inner), max(outer, inner), y, 0.17, 0.34, 0.15)
            self.box(LI, min(outer, inner) + 0.07, y - 0.085, max(outer, inner) - 0.07, y + 0.085)
            pad = side * (end - 0.43)
            self.cut(MCON, pad, y, 0.17)
            self.box(MET1, pad - 0.255, y - 0.2, pad + 0.255, y + 0.7)
        pad = end - 0.43
        self.cut(VIA1, -pad, y + 0.45, 0.15)
        self.box(MET2, -pad - 0.2, high + 0.8, xs[4] + 0.3, high + 1.2)
        self.box(MET2, -pad - 0.2, high + 0.8, -pad + 0.2, y + 0.65)
        self.box(MET1, -0.2, high + 2.0, 0.2, y + 1.5)
        self.box(MET1, -0.2, y + 1.1, pad + 0.255, y + 1.5)
        self.box(MET1, pad - 0.255, y + 0.5, pad + 0.255, y + 1.5)

        # terminals X?P, X?N, out of the n arm, out of the p arm
        return [(x, low - 2.05) for x in xs[1:5]], left, top


def draw(gds_path, png_path=None):
    drawing = Drawing("resonator_core")
    track_y = {net: (len(TRACKS) / 2 - 0.5 - index) * TRACK_PITCH for index, net in enumerate(TRACKS)}
    drops = []

    # networks, r2 above the channel and rfb below it, turned half round
    probe = Drawing("probe").bank()
    centre = RING + 1.0 + BRIDGE_LENGTH / 2 + BRIDGE_END + 0.5
    networks = [("X1P", "X1N", "VG2N", "VG2P", db.DTrans(centre, NETWORK_Y)),
                ("X2P", "X2N", "VGP", "VGN", db.DTrans(db.DTrans.R180, centre, -NETWORK_Y))]
    inputs = {}
    for *nets, trans in networks:
        drawing.trans = trans
        terminals, block_left, block_top = drawing.network()
        drawing.trans = db.DTrans()
        strap = trans * db.DPoint(0, block_top / 2)
        drawing.box(LI, RING - 0.1, strap.y - 0.225, centre + block_left, strap.y + 0.225)
        for net, (x, y) in zip(nets, terminals):
            point = trans * db.DPoint(x, y)
            drops.append((net, point.x, point.y))

    # banks, switch rows facing the channel
    bank_left = centre + BRIDGE_LENGTH / 2 + BRIDGE_END + 2.5
    bank_right = snap(bank_left + probe["width"] + 3.0)
    banks = [("Z1P", "VGP", db.DTrans(bank_left, BANK_Y)),
             ("Z1N", "VGN", db.DTrans(db.DTrans.M0, bank_left, -BANK_Y)),
             ("Z2P", "VG2P", db.DTrans(bank_right, BANK_Y)),
             ("Z2N", "VG2N", db.DTrans(db.DTrans.M0, bank_right, -BANK_Y))]
    for a_net, b_net, trans in banks:
        drawing.trans = trans
        bank = drawing.bank()
        drawing.trans = db.DTrans()
        edge = trans * db.DPoint(0, 0)
        for bit, x in bank["gates"].items():
            drops.append((f"TRIM{bit}", edge.x + x, edge.y))
        drops.append((b_net, edge.x + BUS_DROP_X, edge.y))

    # drops to the channel tracks, and x inputs out to the port edge
    track_end = {}
    for net, x, y in drops:
        if net in track_y:
            target = track_y[net]
            track_end[net] = max(track_end.get(net, 0.0), x + 0.5)
        else:
            target = (1 if y > 0 else -1) * (8.9 if net.endswith("P") else 8.0)
            inputs[net] = (x, target)
        sign = 1 if y > target else -1
        drawing.box(MET1, x - 0.16, target - sign * TRACK_WIDTH / 2, x + 0.16, y + sign * 0.3)
        drawing.cut(VIA1, x, target, 0.15)
    for net, (x, y) in inputs.items():
        drawing.box(MET2, PORT_X, y - 0.2, x + 0.2, y + 0.2)
        drawing.pin(MET2, net, PORT_X, y - 0.2, PORT_X + 1.0, y + 0.2)

    # bottom plates out to the port edge
    height = probe["height"]
    plate_x = PLATE_LEFT + 1.0
    for side in (1, -1):
        a_left, a_right = ("Z1P", "Z2P") if side > 0 else ("Z1N", "Z2N")
        y = side * (BANK_Y + 80.0)
        drawing.box(MET3, PORT_X, y - 1.0, bank_left + plate_x, y + 1.0)
        drawing.pin(MET3, a_left, PORT_X, y - 1.0, PORT_X + 1.0, y + 1.0)
        outer = side * (BANK_Y + height + 1.6)
        drawing.box(MET3, PORT_X, outer, bank_right + plate_x + 2.0, outer + side * 2.0)
        drawing.box(MET3, bank_right + plate_x, side * (BANK_Y + height - 1.0),
                    bank_right + plate_x + 2.0, outer + side * 2.0)
        drawing.pin(MET3, a_right, PORT_X, outer, PORT_X + 1.0, outer + side * 2.0)

    # ring, channel tap and the vss track
    ring_top = BANK_Y + height + 1.6 + 2.0 + 1.5
    ring_right = bank_right + probe["width"] + 1.5
    drawing.ring(0.0, -ring_top, ring_right, ring_top)
    vss = track_y["VSS"]
    drawing.tap(0.0, vss - 0.225, ring_right, vss + 0.225, RING + 0.2)
    drawing.cut(MCON, 0.9, vss, 0.17)
    drawing.box(MET1, 0.7, vss - 0.2, 1.7, vss + 0.2)
    drawing.cut(VIA1, 1.45, vss, 0.15)
    track_end["VSS"] = 1.7

    for net, y in track_y.items():
        drawing.box(MET2, PORT_X, y - TRACK_WIDTH / 2, track_end[net], y + TRACK_WIDTH / 2)
        drawing.pin(MET2, net, PORT_X, y - TRACK_WIDTH / 2, PORT_X + 1.0, y + TRACK_WIDTH / 2)

    # lower left corner at the origin
    corner = drawing.top.bbox().p1
    drawing.top.transform(db.Trans(-corner.x, -corner.y))

    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds_path))
    bounds = drawing.top.dbbox()
    print(f"wrote {gds_path}, {bounds.width():.2f} x {bounds.height():.2f} um")
    if png_path:
        plot(gds_path, png_path)
        print(f"wrote {png_path} (generated by scripts/draw_resonator_core.py)")


def plot(gds_path, png_path):
    colors = {DIFF: 0x40a040, TAP: 0x40a040, POLY: 0xd04040, MET1: 0x2040c0, MET2: 0xc040c0,
              MET3: 0x40c0c0, CAPM: 0xe0a020, MET4: 0x808080}
    array_plot(gds_path, png_path, colors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/resonator_core.gds")
    parser.add_argument("--png", help="also render the layout to this PNG")
    args = parser.parse_args()
    draw(args.gds, args.png)


if __name__ == "__main__":
    main()
