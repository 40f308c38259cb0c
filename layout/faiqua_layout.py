import argparse
import os

import klayout.db as db

# LAYERS AND RULES
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# cut size, cut spacing, lower and upper metal enclosure
VIAS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("met4", "met5", 0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = ["mcon", "via1", "via2", "via3", "via4"]
MIN_PAD = {"li": 0.33, "met1": 0.32, "met2": 0.40, "met3": 0.60, "met4": 0.60,
           "met5": 1.60}

LICON = 0.17
LICON_SPACE = 0.17
CONTACT_REGION = 0.35   # source or drain between gates
GATE_EXTENSION = 0.30   # poly past diffusion to the gate bar
GATE_BAR = 0.35
IMPLANT_ENCLOSURE = 0.125
TAP_HEIGHT = 0.60
TAP_GAP = 0.50
DNWELL_INSIDE = 1.5     # hole edge inside deep n-well
DNWELL_OUTSIDE = 0.5    # n-well past deep n-well
CAPM_CUT_PITCH = 1.0
CAPM_CUT_MARGIN = 0.5


# PRIMITIVES
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
        sx = (x0 + x1 - (nx * pitch - space)) / 2
        sy = (y0 + y1 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * pitch), snap(sy + j * pitch)
                self.box(layer, cx, cy, cx + size, cy + size)


def snap(value):
    return round(value / 0.005) * 0.005


def via_stack(canvas, x, y, bottom, top, width=0.0, height=0.0):
    """Single cut per level from bottom metal to top metal, centred on x, y."""
    low, high = STACK.index(bottom), STACK.index(top)
    for level in range(low, high + 1):
        name = STACK[level]
        size = MIN_PAD[name]
        for cut in CUTS[max(level - 1, low):min(level + 1, high)]:
            lower, upper, cut_size, _, enclosure_low, enclosure_high = VIAS[cut]
            enclosure = enclosure_low if name == lower else enclosure_high
            size = max(size, cut_size + 2 * enclosure)
        w, h = max(size, width), max(size, height)
        canvas.box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for cut in CUTS[low:high]:
        size = VIAS[cut][2]
        canvas.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diff_contacts(canvas, x0, y0, x1, y1, metal=True):
    """Licons, local interconnect, mcons and a metal1 strip over one diffusion strip."""
    canvas.cuts("licon", x0, y0, x1, y1, LICON, LICON_SPACE, 0.12)
    xc = (x0 + x1) / 2
    canvas.box("li", xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
    if metal:
        canvas.cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.19)
        canvas.box("met1", xc - 0.13, y0, xc + 0.13, y1)


def tap(canvas, kind, x0, y0, x1, y1):
    """Well or substrate tap strip with contacts to metal1."""
    canvas.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    e = IMPLANT_ENCLOSURE
    canvas.box(implant, x0 - e, y0 - e, x1 + e, y1 + e)
    canvas.cuts("licon", x0, y0, x1, y1, LICON, LICON_SPACE, 0.12)
    canvas.box("li", x0, y0 + 0.09, x1, y1 - 0.09)
    canvas.cuts("mcon", x0, y0 + 0.09, x1, y1 - 0.09, 0.17, 0.19, 0.06)
    canvas.box("met1", x0, y0 + 0.06, x1, y1 - 0.06)


def mos(canvas, kind, x, y, width, length, fingers, gate_side):
    """Fingered MOS with diffusion from (x, y); gate bar above or below.

    Returns the metal1 x ranges of the contact strips, first a source, and
    the y range of the gate bar's metal1.
    """
    pitch = CONTACT_REGION + length
    total = fingers * pitch + CONTACT_REGION
    canvas.box("diff", x, y, x + total, y + width)
    e = IMPLANT_ENCLOSURE
    canvas.box("nsdm" if kind == "n" else "psdm", x - e, y - e, x + total + e, y + width + e)
    if gate_side == "top":
        bar0 = y + width + GATE_EXTENSION
        poly0, poly1 = y - 0.13, bar0 + GATE_BAR
    else:
        bar0 = y - GATE_EXTENSION - GATE_BAR
        poly0, poly1 = bar0, y + width + 0.13
    bar1 = bar0 + GATE_BAR
    strips = []
    for j in range(fingers + 1):
        sx = x + j * pitch
        diff_contacts(canvas, sx, y, sx + CONTACT_REGION, y + width)
        strips.append((sx + CONTACT_REGION / 2 - 0.13, sx + CONTACT_REGION / 2 + 0.13))
        if j < fingers:
            gx = sx + CONTACT_REGION
            canvas.box("poly", gx, poly0, gx + length, poly1)
            cx = gx + length / 2
            canvas.box("licon", cx - 0.085, bar0 + 0.09, cx + 0.085, bar0 + 0.26)
            canvas.box("mcon", cx - 0.085, bar0 + 0.09, cx + 0.085, bar0 + 0.26)
    canvas.box("poly", x, bar0, x + total, bar1)
    canvas.box("npc", x - 0.1, bar0 - 0.1, x + total + 0.1, bar1 + 0.1)
    canvas.box("li", x, bar0 + 0.01, x + total, bar1 - 0.01)
    canvas.box("met1", x, bar0 + 0.01, x + total, bar1 - 0.01)
    return strips, (bar0 + 0.01, bar1 - 0.01), total


def mim(canvas, x, y, size, cut_pitch=CAPM_CUT_PITCH):
    """MIM top plate on metal3 with its via3 array and metal4 plate."""
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("met4", x, y, x + size, y + size)
    canvas.cuts("via3", x, y, x + size, y + size, 0.2, cut_pitch - 0.2, CAPM_CUT_MARGIN)


# CAPACITOR BANK
UNIT = 9.67
UNIT_GAP = 2.0
UNIT_PITCH = UNIT + UNIT_GAP
COLUMNS = 18
ORDER = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]
BUS_WIDTH = 1.6
BUS_PITCH = 3.2
STUB_OFFSET = 2.5
SHEET_MARGIN = 1.0
CHANNEL_EDGE = 0.5
PLATE = 30.25
PLATE_GAP = 2.0
SWITCH_FINGERS = {4: 16, 3: 8, 2: 4, 1: 2, 0: 2}
SWITCH_WIDTH = {4: 10.0, 3: 10.0, 2: 10.0, 1: 10.0, 0: 5.0}
HOLD_FINGERS = {4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
HOLD_WIDTH = {4: 0.84, 3: 0.84, 2: 0.84, 1: 0.84, 0: 0.42}
HOLD_LENGTH = 2.0
SWITCH_LENGTH = 0.15


def capbank(layout):
    cell = layout.create_cell("faiqua_capbank")
    canvas = Canvas(layout, cell)

    # unit array rows
    channel = 2 * CHANNEL_EDGE + 2 * SHEET_MARGIN + 4 * BUS_PITCH + BUS_WIDTH
    rows = [0.0, UNIT_PITCH, UNIT_PITCH + UNIT + channel, 2 * UNIT_PITCH + UNIT + channel]
    channel0 = rows[1] + UNIT + CHANNEL_EDGE
    channel1 = rows[2] - CHANNEL_EDGE
    bus_y = [channel0 + SHEET_MARGIN + BUS_WIDTH / 2 + BUS_PITCH * k for k in range(5)]
    array_right = (COLUMNS - 1) * UNIT_PITCH + UNIT
    array_top = rows[3] + UNIT

    # bottom plate sheet, channel left open
    sheet = db.Region(db.DBox(-SHEET_MARGIN, -SHEET_MARGIN, array_right + SHEET_MARGIN,
                              array_top + SHEET_MARGIN).to_itype(layout.dbu))
    sheet -= db.Region(db.DBox(UNIT_PITCH - SHEET_MARGIN, channel0, array_right + SHEET_MARGIN,
                               channel1).to_itype(layout.dbu))
    canvas.region("met3", sheet)
    canvas.label("met3", "top", -SHEET_MARGIN / 2, array_top / 2)

    # units and dummies
    bus_span = {k: [None, None] for k in range(5)}
    for row in range(4):
        for column in range(COLUMNS):
            x, y = column * UNIT_PITCH, rows[row]
            bit = None
            if 1 <= column <= 16 and row == 2:
                bit = ORDER[column - 1]
            if 1 <= column <= 16 and row == 1:
                bit = ORDER[16 - column]
                if bit == 0:
                    bit = "dummy"
            mim(canvas, x, y, UNIT)
            if bit is None or bit == "dummy":
                # dummy, both plates on top
                if column == 0:
                    edge = (x - 0.8, y, x, y + UNIT)
                    cuts = (x - 0.6, y + 1, x - 0.4, y + UNIT - 1)
                elif column == COLUMNS - 1:
                    edge = (x + UNIT, y, x + UNIT + 0.8, y + UNIT)
                    cuts = (x + UNIT + 0.4, y + 1, x + UNIT + 0.6, y + UNIT - 1)
                elif row == 3:
                    edge = (x, y + UNIT, x + UNIT, y + UNIT + 0.8)
                    cuts = (x + 1, y + UNIT + 0.4, x + UNIT - 1, y + UNIT + 0.6)
                else:
                    edge = (x, y - 0.8, x + UNIT, y)
                    cuts = (x + 1, y - 0.6, x + UNIT - 1, y - 0.4)
                canvas.box("met4", *edge)
                canvas.cuts("via3", *cuts, 0.2, 0.8)
                continue
            # stub to the bit's bus
            if row == 2:
                sx = x + UNIT / 2 - STUB_OFFSET
                canvas.box("met4", sx - BUS_WIDTH / 2, bus_y[bit] - 0.6, sx + BUS_WIDTH / 2, y + 1.0)
            else:
                sx = x + UNIT / 2 + STUB_OFFSET
                canvas.box("met4", sx - BUS_WIDTH / 2, y + UNIT - 1.0, sx + BUS_WIDTH / 2, bus_y[bit] + 0.6)
            canvas.box("via4", sx - 0.4, bus_y[bit] - 0.4, sx + 0.4, bus_y[bit] + 0.4)
            low = bus_span[bit][0]
            bus_span[bit][0] = sx - BUS_WIDTH / 2 if low is None else min(low, sx - BUS_WIDTH / 2)

    # switch block
    switch_x = array_right + SHEET_MARGIN + 6.0
    drain_y = bus_y[0] - 1.6
    switch_y = drain_y - 8.5
    tap_y = switch_y - TAP_GAP - TAP_HEIGHT
    hold_y = switch_y + 10.0 + GATE_EXTENSION + GATE_BAR + 1.0 + 0.5 + GATE_EXTENSION + GATE_BAR
    x = switch_x
    for bit in (4, 3, 2, 1, 0):
        fingers = SWITCH_FINGERS[bit]
        width = SWITCH_WIDTH[bit]
        ny = switch_y + 10.0 - width
        strips, gate_n, length_n = mos(canvas, "n", x, ny, width, SWITCH_LENGTH, fingers, "top")
        for j, (m0, m1) in enumerate(strips):
            if j % 2 == 0:
                canvas.box("met1", m0, tap_y + 0.06, m1, ny + width)
            else:
                canvas.cuts("via1", m0, drain_y - 0.2, m1, drain_y + 0.2, 0.15, 0.17)
        hy = hold_y + (0.84 - HOLD_WIDTH[bit]) / 2
        strips_p, gate_p, length_p = mos(canvas, "p", x, hy, HOLD_WIDTH[bit], HOLD_LENGTH,
                                         HOLD_FINGERS[bit], "bottom")
        hold_drain = hy + HOLD_WIDTH[bit] / 2
        for j, (m0, m1) in enumerate(strips_p):
            if j % 2 == 0:
                canvas.box("met1", m0, hy, m1, hold_y + 0.84 + TAP_GAP + TAP_HEIGHT - 0.06)
            else:
                canvas.cuts("via1", m0, hold_drain - 0.2, m1, hold_drain + 0.2, 0.15, 0.17)
        span = max(length_n, length_p)
        canvas.box("met2", x, drain_y - 0.2, x + span, drain_y + 0.2)
        canvas.box("met2", x, hold_drain - 0.2, x + span, hold_drain + 0.2)
        # drain riser to the bus
        rx = x + span - 0.4
        canvas.box("met3", rx - 0.3, drain_y - 0.3, rx + 0.3, bus_y[4] + 0.6)
        for ry in (drain_y, hold_drain):
            canvas.box("via2", rx - 0.1, ry - 0.1, rx + 0.1, ry + 0.1)
        via_stack(canvas, rx, bus_y[bit], "met3", "met5", 1.2, 1.2)
        bus_span[bit][1] = rx + BUS_WIDTH / 2
        # gate joint
        canvas.box("met1", x, gate_n[0], x + 0.4, gate_p[1])
        canvas.label("met1", "d%d" % bit, x + 0.2, (gate_n[1] + gate_p[0]) / 2)
        x += span + 2.0
    switch_right = x - 2.0

    for bit, (low, high) in bus_span.items():
        canvas.box("met5", low, bus_y[bit] - BUS_WIDTH / 2, high, bus_y[bit] + BUS_WIDTH / 2)

    # body and hold supply taps
    tap(canvas, "p", switch_x, tap_y, switch_right, tap_y + TAP_HEIGHT)
    canvas.label("met1", "vg", switch_x + 0.5, tap_y + TAP_HEIGHT / 2)
    ntap_y = hold_y + 0.84 + TAP_GAP
    tap(canvas, "n", switch_x, ntap_y, switch_right, ntap_y + TAP_HEIGHT)
    canvas.label("met1", "vdd", switch_x + 0.5, ntap_y + TAP_HEIGHT / 2)

    # isolated p-well
    hole = db.DBox(switch_x - 1.0, tap_y - 1.0, switch_right + 1.0, switch_y + 10.0 + GATE_EXTENSION + GATE_BAR + 1.0)
    deep = db.DBox(hole.left - DNWELL_INSIDE, hole.bottom - DNWELL_INSIDE, hole.right + DNWELL_INSIDE,
                   ntap_y + TAP_HEIGHT + DNWELL_INSIDE)
    canvas.box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    well = db.Region(deep.enlarged(DNWELL_OUTSIDE, DNWELL_OUTSIDE).to_itype(layout.dbu))
    well -= db.Region(hole.to_itype(layout.dbu))
    canvas.region("nwell", well)

    # substrate tap
    sub_y = deep.bottom - DNWELL_OUTSIDE - 2.0 - TAP_HEIGHT
    tap(canvas, "p", switch_x, sub_y, switch_x + 4.0, sub_y + TAP_HEIGHT)
    canvas.label("met1", "vss", switch_x + 2.0, sub_y + TAP_HEIGHT / 2)

    # C0 plates
    plate_x = deep.right + DNWELL_OUTSIDE + 6.0
    plate_span = 2 * PLATE + PLATE_GAP
    canvas.box("met3", plate_x - SHEET_MARGIN, -SHEET_MARGIN, plate_x + plate_span + SHEET_MARGIN,
               plate_span + SHEET_MARGIN)
    for i in range(2):
        for j in range(2):
            mim(canvas, plate_x + i * (PLATE + PLATE_GAP), j * (PLATE + PLATE_GAP), PLATE)
    canvas.box("met4", plate_x, 0, plate_x + plate_span, plate_span)
    canvas.label("met4", "vg", plate_x + plate_span / 2, plate_span / 2)

    # top strap over the switches
    strap_top = array_top + SHEET_MARGIN
    canvas.box("met3", array_right, strap_top - 3.0, plate_x, strap_top)

    # vg strap to C0
    vx = switch_right - 0.5
    vy = tap_y + TAP_HEIGHT / 2
    via_stack(canvas, vx, vy, "met1", "met4")
    canvas.box("met4", vx - 0.3, vy - 0.8, plate_x + 1.0, vy + 0.8)
    return cell


# MAIN
CELLS = {"faiqua_capbank": capbank}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", action="append", choices=sorted(CELLS))
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.cell or sorted(CELLS):
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(os.path.join(args.out, name + ".gds"))


if __name__ == "__main__":
    main()
