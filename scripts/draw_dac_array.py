#!/usr/bin/env python3
"""Draw the DAC unit array (dac_array) as GDS, and optionally a PNG of it."""

import argparse
from pathlib import Path

import klayout.db as db

# layers
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
TAP = (65, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)

# unit and segments
# head, pitch and implant sizes are those of the kit's magic generator for res_high_po_0p69
SEGMENT_LENGTH = 161.3
SEGMENTS = 4
WIDTH = 0.69
PITCH = 1.17
HEAD = 2.08
GAP = 0.6
DUMMY_LENGTH = 4.0
DUMMY_COLUMNS = 2

# channel below the array
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.32
TRACKS = ["VSS", "VGP", "VGN", "YP", "YN",
          "DP0", "DN0", "DP1", "DN1", "DP2", "DN2", "DP3", "DN3"]

# units of each tap on one half
HALF = {"C0": 7, "C1": 5, "C2": 3, "C3": 1, "F0": 1, "F1": 1, "F2": 1, "F3": 1}


def half_sequence():
    # spread each tap over the half, starting at the centre
    slots = sum(HALF.values())
    placed = dict.fromkeys(HALF, 0)
    order = []
    for step in range(slots):
        lag = {tap: (step + 1) * count / slots - placed[tap]
               for tap, count in HALF.items() if placed[tap] < count}
        tap = max(lag, key=lambda name: lag[name])
        placed[tap] += 1
        order.append(tap)
    return order


def placement():
    """Unit slots from left to right as (tap, end)."""
    half = half_sequence()
    left = []
    seen = dict.fromkeys(HALF, 0)
    for tap in half:
        left.append((tap, "P" if seen[tap] % 2 == 0 else "N"))
        seen[tap] += 1
    right = [(tap, "N" if end == "P" else "P") for tap, end in left]
    return left[::-1] + right


def unit_nets(tap, end):
    kind, index = tap[0], int(tap[1])
    driver = f"D{end}{index}"
    straight = (index % 2 == 0) == (end == "P")
    if kind == "F":
        # fir taps enter the virtual ground crossed, +1 -1 +1 -1
        return driver, "VGN" if straight else "VGP"
    return driver, "YP" if straight else "YN"


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        nm = [round(v * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        self.top.shapes(self.layers[layer]).insert(db.Box(*nm))

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.Text(text, round(x * 1000), round(y * 1000)))

    def segment(self, x, y, length, metal):
        """One res_high_po segment, body from y to y + length, centred on x."""
        half = WIDTH / 2
        top = y + length
        self.box(POLY, x - half, y - HEAD, x + half, top + HEAD)
        self.box(POLY_RES, x - half, y, x + half, top)
        self.box(NPC, x - 0.44, y - HEAD - 0.095, x + 0.44, top + HEAD + 0.095)
        for low in (y - 2.0, top):
            self.box(LICON, x - 0.095, low, x + 0.095, low + 2.0)
        self.box(LI, x - half, y - HEAD, x + half, y + 0.08)
        self.box(LI, x - half, top - 0.08, x + half, top + HEAD)
        if metal:
            self.head_contacts(x, top + 0.01, 1)
            self.head_contacts(x, y - 0.01, -1)
            self.box(MET1, x - 0.295, y - 2.05, x + 0.295, y + 0.055)
            self.box(MET1, x - 0.295, top - 0.055, x + 0.295, top + 2.05)

    def head_contacts(self, x, edge, direction):
        for row in range(6):
            near = edge + direction * 0.36 * row
            for left in (x - 0.265, x + 0.095):
                self.box(MCON, left, near, left + 0.17, near + direction * 0.17)

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def draw(gds_path, png_path=None):
    slots = placement()
    columns = 2 * DUMMY_COLUMNS + SEGMENTS * len(slots)
    drawing = Drawing("dac_array")

    # rows: dummy, units, dummy
    bottom_dummy = HEAD
    main = bottom_dummy + DUMMY_LENGTH + 2 * HEAD + GAP
    top_dummy = main + SEGMENT_LENGTH + 2 * HEAD + GAP
    poly_top = top_dummy + DUMMY_LENGTH + HEAD
    x_first = 0.0
    x_last = (columns - 1) * PITCH

    for column in range(columns):
        x = column * PITCH
        active = DUMMY_COLUMNS <= column < columns - DUMMY_COLUMNS
        drawing.segment(x, bottom_dummy, DUMMY_LENGTH, False)
        drawing.segment(x, main, SEGMENT_LENGTH, active)
        drawing.segment(x, top_dummy, DUMMY_LENGTH, False)

    # implants over every row
    drawing.box(RPM, x_first - 0.635, -0.2, x_last + 0.635, poly_top + 0.2)

    # tap ring, 0.48 from the poly
    ring_left = x_first - WIDTH / 2 - 0.48 - 0.17
    ring_right = x_last + WIDTH / 2 + 0.48 + 0.17
    ring_bottom = -0.48 - 0.17
    ring_top = poly_top + 0.48 + 0.17
    drawing.box(PSDM, ring_left - 0.125, ring_bottom - 0.125, ring_right + 0.125, ring_top + 0.125)
    sides = [(ring_left, ring_bottom, ring_right, ring_bottom + 0.17),
             (ring_left, ring_top - 0.17, ring_right, ring_top),
             (ring_left, ring_bottom, ring_left + 0.17, ring_top),
             (ring_right - 0.17, ring_bottom, ring_right, ring_top)]
    for x1, y1, x2, y2 in sides:
        drawing.box(TAP, x1, y1, x2, y2)
        drawing.box(LI, x1, y1, x2, y2)
        horizontal = (x2 - x1) > (y2 - y1)
        start, stop = (x1, x2) if horizontal else (y1, y2)
        count = int((stop - start - 1.0) / 0.34)
        offset = start + (stop - start - (count - 1) * 0.34 - 0.17) / 2
        for index in range(count):
            at = offset + index * 0.34
            if horizontal:
                drawing.box(LICON, at, y1, at + 0.17, y2)
            else:
                drawing.box(LICON, x1, at, x2, at + 0.17)

    # dummy heads to the ring in li
    for low, length in ((bottom_dummy, DUMMY_LENGTH), (top_dummy, DUMMY_LENGTH)):
        for y1, y2 in ((low - HEAD, low + 0.08), (low + length - 0.08, low + length + HEAD)):
            drawing.box(LI, ring_left, y1, ring_right, y2)
    for y1, y2 in ((main - HEAD, main + 0.08), (main + SEGMENT_LENGTH - 0.08, main + SEGMENT_LENGTH + HEAD)):
        drawing.box(LI, ring_left, y1, (DUMMY_COLUMNS - 1) * PITCH + WIDTH / 2, y2)
        drawing.box(LI, (columns - DUMMY_COLUMNS) * PITCH - WIDTH / 2, y1, ring_right, y2)

    # channel tracks in met2, ports at the left end
    track_y = {net: ring_bottom - 1.2 - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_left = ring_left - 2.0
    for net, y in track_y.items():
        drawing.box(MET2, channel_left, y - TRACK_WIDTH / 2, ring_right, y + TRACK_WIDTH / 2)
        drawing.box(MET2_PIN, channel_left, y - TRACK_WIDTH / 2, channel_left + 1.0, y + TRACK_WIDTH / 2)
        drawing.label(MET2_PIN, net, channel_left + 0.5, y)
        drawing.label(MET2_LABEL, net, channel_left + 0.5, y)

    # ring to vss under the outer dummy columns
    for x in (x_first, x_last):
        drawing.box(LI, x - WIDTH / 2, ring_bottom - 0.9, x + WIDTH / 2, ring_bottom + 0.17)
        for left in (x - 0.265, x + 0.095):
            drawing.box(MCON, left, ring_bottom - 0.6, left + 0.17, ring_bottom - 0.43)
        drawing.box(MET1, x - 0.295, track_y["VSS"] - 0.16, x + 0.295, ring_bottom - 0.37)
        drawing.via1(x, track_y["VSS"])

    # unit jumpers and terminals in met1
    for slot, (tap, end) in enumerate(slots):
        first = DUMMY_COLUMNS + SEGMENTS * slot
        for segment in range(SEGMENTS - 1):
            left_x = (first + segment) * PITCH
            if segment % 2 == 0:
                y1, y2 = main + SEGMENT_LENGTH - 0.055, main + SEGMENT_LENGTH + 2.05
            else:
                y1, y2 = main - 2.05, main + 0.055
            drawing.box(MET1, left_x - 0.295, y1, left_x + PITCH + 0.295, y2)
        for column, net in zip((first, first + SEGMENTS - 1), unit_nets(tap, end)):
            x = column * PITCH
            drawing.box(MET1, x - TRACK_WIDTH / 2, track_y[net] - 0.16, x + TRACK_WIDTH / 2, main - 2.0)
            drawing.via1(x, track_y[net])

    # lower left corner at the origin
    corner = drawing.top.bbox().p1
    drawing.top.transform(db.Trans(-corner.x, -corner.y))

    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds_path))
    bounds = drawing.top.dbbox()
    print(f"wrote {gds_path}, {bounds.width():.2f} x {bounds.height():.2f} um, {columns} columns")
    if png_path:
        plot(gds_path, png_path)
        print(f"wrote {png_path} (generated by scripts/draw_dac_array.py)")


def plot(gds_path, png_path, colors=None):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds_path), True)
    view.max_hier()
    colors = colors or {POLY: 0xd04040, TAP: 0x40a040, LI: 0xa0a0ff, MET1: 0x2040c0, MET2: 0xc040c0}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in colors
        if key in colors:
            properties.fill_color = properties.frame_color = colors[key]
            properties.dither_pattern = 0
            properties.transparent = True
        layer.next()
    view.zoom_fit()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), 800, 800)


def print_map():
    """Units from left to right, as tap and end (C0P is a fast-path tap 0 unit on DP0)."""
    print(" ".join(f"{tap}{end}" for tap, end in placement()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/dac_array.gds")
    parser.add_argument("--png", help="also render the layout to this PNG")
    parser.add_argument("--map", action="store_true", help="print the unit placement")
    args = parser.parse_args()
    if args.map:
        print_map()
        return
    draw(args.gds, args.png)


if __name__ == "__main__":
    main()
