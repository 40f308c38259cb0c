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
    "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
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
        self.flip = False   # mirror every shape about x = 0

    def box(self, layer, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x0, -x1
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        if self.flip:
            region = region.transformed(db.Trans(db.Trans.M90))
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, -x if self.flip else x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
        sx = snap((x0 + x1 - (nx * pitch - space)) / 2)
        sy = snap((y0 + y1 - (ny * pitch - space)) / 2)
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
UNIT = 6.83
UNIT_GAP = 2.0
UNIT_PITCH = UNIT + UNIT_GAP
COLUMNS = 18
ORDER = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]
BUS_WIDTH = 1.6
BUS_PITCH = 6.4         # room for a shield between buses
STUB_OFFSET = 2.5
STUB_WIDTH = 0.4        # metal4 stub, widened only under its via4
SHEET_MARGIN = 1.0
CHANNEL_EDGE = 0.5
PLATE = 30.0
PLATE_GAP = 2.0
SWITCH_FINGERS = {4: 16, 3: 8, 2: 4, 1: 2, 0: 2}
SWITCH_WIDTH = {4: 5.0, 3: 5.0, 2: 5.0, 1: 5.0, 0: 2.5}
SWITCH_HEIGHT = 5.0     # widest switch; every switch hangs from one top edge
DRAIN_RISE = 1.5        # switch top above the drain line
HOLD_WIDTH = 0.42
HOLD_LENGTH = 20.0
HOLD_RAIL = 0.3         # vhold rail over the hold row, metal2
C0_SWITCH_FINGERS = 38
C0_SWITCH_WIDTH = 5.0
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
            # Keep stubs narrow: each crossing of another bit's bus couples the two bits' nodes,
            # and bus 0, which all fifteen lower-row stubs cross, gave bit 0 the largest step.
            if row == 2:
                sx = x + UNIT / 2 - STUB_OFFSET
                canvas.box("met4", sx - STUB_WIDTH / 2, bus_y[bit], sx + STUB_WIDTH / 2, y + 1.0)
            else:
                sx = x + UNIT / 2 + STUB_OFFSET
                canvas.box("met4", sx - STUB_WIDTH / 2, y + UNIT - 1.0, sx + STUB_WIDTH / 2, bus_y[bit])
            canvas.box("met4", sx - 0.6, bus_y[bit] - 0.6, sx + 0.6, bus_y[bit] + 0.6)
            canvas.box("via4", sx - 0.4, bus_y[bit] - 0.4, sx + 0.4, bus_y[bit] + 0.4)
            low = bus_span[bit][0]
            bus_span[bit][0] = sx - BUS_WIDTH / 2 if low is None else min(low, sx - BUS_WIDTH / 2)

    # switch block
    switch_x = array_right + SHEET_MARGIN + 6.0
    drain_y = bus_y[0] - 1.6
    switch_top = drain_y + DRAIN_RISE
    switch_y = switch_top - SWITCH_HEIGHT
    tap_y = switch_y - TAP_GAP - TAP_HEIGHT
    hold_y = switch_top + GATE_EXTENSION + GATE_BAR + 1.0 + 0.5 + GATE_EXTENSION + GATE_BAR
    rail_y = hold_y + HOLD_WIDTH + 0.4
    ntap_y = rail_y + HOLD_RAIL + 0.6
    groups = [(bit, SWITCH_FINGERS[bit], SWITCH_WIDTH[bit], "d%d" % bit) for bit in (4, 3, 2, 1, 0)]
    groups.append(("c0", C0_SWITCH_FINGERS, C0_SWITCH_WIDTH, "en"))
    x = switch_x
    for bit, fingers, width, gate in groups:
        ny = switch_top - width
        strips, gate_n, length_n = mos(canvas, "n", x, ny, width, SWITCH_LENGTH, fingers, "top")
        for j, (m0, m1) in enumerate(strips):
            if j % 2 == 0:
                canvas.box("met1", m0, tap_y + 0.06, m1, ny + width)
            else:
                canvas.cuts("via1", m0, drain_y - 0.2, m1, drain_y + 0.2, 0.15, 0.17)
        strips_p, gate_p, length_p = mos(canvas, "p", x, hold_y, HOLD_WIDTH, HOLD_LENGTH, 1, "bottom")
        hold_drain = hold_y + HOLD_WIDTH / 2
        (s0, s1), (h0, h1) = strips_p
        canvas.box("met1", s0, hold_y, s1, rail_y + HOLD_RAIL + 0.1)
        canvas.cuts("via1", s0, rail_y, s1, rail_y + HOLD_RAIL, 0.15, 0.17)
        canvas.cuts("via1", h0, hold_drain - 0.2, h1, hold_drain + 0.2, 0.15, 0.17)
        span = max(length_n, length_p)
        canvas.box("met2", x, drain_y - 0.2, x + span, drain_y + 0.2)
        canvas.box("met2", x, hold_drain - 0.2, x + span, hold_drain + 0.2)
        rx = x + span - 0.4
        for ry in (drain_y, hold_drain):
            canvas.box("via2", rx - 0.1, ry - 0.1, rx + 0.1, ry + 0.1)
        if bit == "c0":
            # C0 riser, out to the plates in metal4
            canvas.box("met3", rx - 0.3, drain_y - 0.3, rx + 0.3, hold_drain + 0.3)
            via_stack(canvas, rx, drain_y, "met2", "met4")
            c0_x = rx
        else:
            # drain riser to the bus
            canvas.box("met3", rx - 0.3, drain_y - 0.3, rx + 0.3, bus_y[4] + 0.6)
            via_stack(canvas, rx, bus_y[bit], "met3", "met5", 1.2, 1.2)
            bus_span[bit][1] = rx + BUS_WIDTH / 2
        # gate joint
        canvas.box("met1", x, gate_n[0], x + 0.4, gate_p[1])
        canvas.label("met1", gate, x + 0.2, (gate_n[1] + gate_p[0]) / 2)
        x += span + 2.0
    switch_right = x - 2.0
    canvas.box("met2", switch_x, rail_y, switch_right, rail_y + HOLD_RAIL)
    canvas.label("met2", "vhold", switch_x + 0.5, rail_y + HOLD_RAIL / 2)

    for bit, (low, high) in bus_span.items():
        canvas.box("met5", low, bus_y[bit] - BUS_WIDTH / 2, high, bus_y[bit] + BUS_WIDTH / 2)

    # bus shields on vdd
    # An off unit's node follows the output, so two neighbouring buses would couple one bit's
    # state into the other's step. A vdd line between them turns that into load to ground,
    # and it runs on over the switch block as far as the shorter of the two buses.
    shield_x = array_right + SHEET_MARGIN + 1.5
    shield_low = min(low for low, _ in bus_span.values())
    for k in range(4):
        sy = bus_y[k] + BUS_PITCH / 2
        canvas.box("met5", shield_low, sy - BUS_WIDTH / 2, bus_span[k + 1][1], sy + BUS_WIDTH / 2)
        canvas.box("via4", shield_x - 0.4, sy - 0.4, shield_x + 0.4, sy + 0.4)
    tie_y = ntap_y + TAP_HEIGHT / 2
    canvas.box("met4", shield_x - 0.8, min(bus_y[0] + BUS_PITCH / 2 - 0.8, tie_y - 0.8), shield_x + 0.8,
               bus_y[3] + BUS_PITCH / 2 + 0.8)
    canvas.box("met4", shield_x - 0.8, tie_y - 0.8, switch_x + 2.0, tie_y + 0.8)
    via_stack(canvas, switch_x + 1.5, tie_y, "met1", "met4")

    # body and hold supply taps
    tap(canvas, "p", switch_x, tap_y, switch_right, tap_y + TAP_HEIGHT)
    canvas.label("met1", "vg", switch_x + 0.5, tap_y + TAP_HEIGHT / 2)
    tap(canvas, "n", switch_x, ntap_y, switch_right, ntap_y + TAP_HEIGHT)
    canvas.label("met1", "vdd", switch_x + 0.5, ntap_y + TAP_HEIGHT / 2)

    # isolated p-well
    hole = db.DBox(switch_x - 1.0, tap_y - 1.0, switch_right + 1.0, switch_top + GATE_EXTENSION + GATE_BAR + 1.0)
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

    # C0 plates, one above the other
    plate_x = deep.right + DNWELL_OUTSIDE + 6.0
    plate_span = 2 * PLATE + PLATE_GAP
    strap_top = array_top + SHEET_MARGIN
    canvas.box("met3", plate_x - SHEET_MARGIN, -SHEET_MARGIN, plate_x + PLATE + SHEET_MARGIN,
               max(plate_span + SHEET_MARGIN, strap_top))
    for j in range(2):
        mim(canvas, plate_x, j * (PLATE + PLATE_GAP), PLATE)
    canvas.box("met4", plate_x, 0, plate_x + PLATE, plate_span)

    # top strap over the switches
    canvas.box("met3", array_right, strap_top - 3.0, plate_x, strap_top)

    # C0 switch to C0
    canvas.box("met4", c0_x - 0.3, drain_y - 0.8, plate_x + 1.0, drain_y + 0.8)
    return cell


# OP-AMP
BAR_GAP = 0.40          # diffusion to a gate bar, so that the other bar's fingers end 0.27 short of it
ENDCAP = 0.13           # poly past the diffusion
LVT_ENCLOSURE = 0.20
TRACK_GAP = 0.30
STRAP = 0.60            # metal3 strap
MIM_MARGIN = 0.30       # metal3 bottom plate past capm
MIM_GAP = 2.0           # capm of one plate to the next
RES_END = 2.08          # poly head past the body, as Magic's generator draws it
RES_SLOT = 2.0          # licon slot, 0.19 wide, 0.52 apart, from the body's end
RES_SPACE = 0.48        # poly of one resistor to the next


class Row:
    """Fingers on one diffusion: the strips' centres and nets, and the gate bars."""

    def __init__(self, x, y, width, total, strips, nets, bars):
        self.x, self.y, self.width, self.total = x, y, width, total
        self.strips, self.nets, self.bars = strips, nets, bars

    def lanes(self, count):
        """Metal2 track y ranges across the diffusion, bottom first."""
        height = (self.width - 0.2 - TRACK_GAP * (count - 1)) / count
        return [(snap(self.y + 0.1 + k * (height + TRACK_GAP)),
                 snap(self.y + 0.1 + k * (height + TRACK_GAP) + height)) for k in range(count)]

    def on(self, net):
        return [sx for sx, name in zip(self.strips, self.nets) if name == net]

    def track(self, canvas, net, lane, reach=()):
        """Metal2 over the strips of a net, with via1s, stretched to the x values in reach."""
        xs = self.on(net)
        canvas.box("met2", min(xs + list(reach)) - 0.2, lane[0], max(xs + list(reach)) + 0.2, lane[1])
        for sx in xs:
            canvas.cuts("via1", sx - 0.13, lane[0], sx + 0.13, lane[1], 0.15, 0.17, 0.085)

    def tie(self, canvas, net, y):
        """Metal1 from the strips of a net to a tap at y."""
        for sx in self.on(net):
            canvas.box("met1", sx - 0.13, self.y + self.width / 2, sx + 0.13, y)


def fingers(canvas, kind, x, y, width, length, gates, nets, lvt=False, tie="b"):
    """MOS fingers on one diffusion from (x, y).

    gates[i] is 'b' or 't', the gate bar below or above that finger i joins, or 'd' for
    a dummy whose gate is tied, on the side tie, to the strip outside it; nets[j] names strip j.
    """
    pitch = CONTACT_REGION + length
    total = len(gates) * pitch + CONTACT_REGION
    canvas.box("diff", x, y, x + total, y + width)
    e = IMPLANT_ENCLOSURE
    canvas.box("nsdm" if kind == "n" else "psdm", x - e, y - e, x + total + e, y + width + e)
    if lvt:
        v = LVT_ENCLOSURE
        canvas.box("lvtn", x - v, y - v, x + total + v, y + width + v)
    bars = {"b": (y - BAR_GAP - GATE_BAR, y - BAR_GAP),
            "t": (y + width + BAR_GAP, y + width + BAR_GAP + GATE_BAR)}
    strips = [snap(x + j * pitch + CONTACT_REGION / 2) for j in range(len(gates) + 1)]
    for sx in strips:
        diff_contacts(canvas, sx - CONTACT_REGION / 2, y, sx + CONTACT_REGION / 2, y + width)
    spans = {}
    for i, gate in enumerate(gates):
        gx = x + CONTACT_REGION + i * pitch
        side = tie if gate == "d" else gate
        b0, b1 = bars[side]
        if side == "t":
            canvas.box("poly", gx, y - ENDCAP, gx + length, b1)
        else:
            canvas.box("poly", gx, b0, gx + length, y + width + ENDCAP)
        cx = gx + length / 2
        canvas.box("licon", cx - 0.085, b0 + 0.09, cx + 0.085, b0 + 0.26)
        if gate == "d":
            sx = strips[0] if i == 0 else strips[-1]
            canvas.box("li", min(sx - 0.085, cx - 0.165), b0 + 0.01, max(sx + 0.085, cx + 0.165), b1 - 0.01)
            if side == "b":
                canvas.box("li", sx - 0.085, b0 + 0.01, sx + 0.085, y + 0.2)
            else:
                canvas.box("li", sx - 0.085, y + width - 0.2, sx + 0.085, b1 - 0.01)
            continue
        canvas.box("mcon", cx - 0.085, b0 + 0.09, cx + 0.085, b0 + 0.26)
        low, high = spans.get(side, (gx, gx + length))
        spans[side] = (min(low, gx), max(high, gx + length))
    for side, (x0, x1) in spans.items():
        b0, b1 = bars[side]
        canvas.box("poly", x0, b0, x1, b1)
        canvas.box("li", x0, b0 + 0.01, x1, b1 - 0.01)
        canvas.box("met1", x0, b0 + 0.01, x1, b1 - 0.01)
    for side in {tie if gate == "d" else gate for gate in gates}:
        b0, b1 = bars[side]
        canvas.box("npc", x - 0.1, b0 - 0.1, x + total + 0.1, b1 + 0.1)
    bars = {side: (b0 + 0.01, b1 - 0.01) for side, (b0, b1) in bars.items()}
    return Row(x, y, width, total, strips, nets, bars)


def matched(pattern, a, b, source, units):
    """Strip nets of pair units (two fingers round a drain) in the order of pattern, dummy at each end."""
    nets = [source, source]
    for unit in range(units):
        nets += [a if pattern[unit % len(pattern)] == "A" else b, source]
    return nets + [source]


def resistor(canvas, x, y, width, length):
    """res_high_po body x..x+width, y..y+length between its contact slots, heads as Magic draws them.

    Returns the centre x and the metal1 y ranges of the bottom and top heads.
    """
    canvas.box("poly", x, y - RES_END, x + width, y + length + RES_END)
    canvas.box("polyres", x, y, x + width, y + length)
    count = int((width - 0.16 + 0.52) / 0.71 + 1e-6)
    xc = x + width / 2
    heads = []
    for h in (y - RES_SLOT, y + length):
        for i in range(count):
            cx = snap(xc + (i - (count - 1) / 2) * 0.71)
            canvas.box("licon", cx - 0.095, h, cx + 0.095, h + RES_SLOT)
        canvas.box("li", x, h - 0.08, x + width, h + RES_SLOT + 0.08)
        canvas.box("met1", x + 0.05, h - 0.055, x + width - 0.05, h + RES_SLOT + 0.055)
        canvas.cuts("mcon", x + 0.05, h, x + width - 0.05, h + RES_SLOT, 0.17, 0.19)
        heads.append((h - 0.055, h + RES_SLOT + 0.055))
    return xc, heads


def resistor_implants(canvas, bodies):
    """p+ implant, npc and rpm over a group of resistor bodies (x0, y0, x1, y1), gaps closed."""
    dbu = canvas.layout.dbu
    for layer, grow_x, grow_y in (("psdm", 0.11, 2.19), ("npc", 0.095, 2.175), ("rpm", 0.2, 2.28)):
        region = db.Region()
        for x0, y0, x1, y1 in bodies:
            gx = max(grow_x, (1.27 - (x1 - x0)) / 2) if layer == "rpm" else grow_x
            region.insert(db.DBox(x0 - gx, y0 - grow_y, x1 + gx, y1 + grow_y).to_itype(dbu))
        close = int(0.45 / dbu)
        canvas.region(layer, region.merged().sized(close).sized(-close))


def plate(canvas, x, y, size, net_tabs=()):
    """cap_mim_m3_1 with its metal3 bottom plate; tabs are more metal3 boxes of the plate."""
    mim(canvas, x, y, size)
    m = MIM_MARGIN
    canvas.box("met3", x - m, y - m, x + size + m, y + size + m)
    for tab in net_tabs:
        canvas.box("met3", *tab)


def via(canvas, x, y, bottom, top, width=0.0, height=0.0):
    via_stack(canvas, snap(x), snap(y), bottom, top, width, height)


# Floor plan, um. The matched rows sit on the axis x = 0; each side has its output devices
# beside them, then the x1 and out straps, the MIM column (cb, cf, cz from the top) and the
# resistor column. The channel of nets shared by the sides runs underneath.
TAP_EDGE = 18.8             # taps of the core reach x = +-18.8, metal1 rails just outside
RAIL = (18.8, 19.1)
X1_STRAP = 19.8             # x1p and x1n metal3 straps
OUT_STRAP = 21.0            # outp and outn metal3 straps
GN_X = 22.4                 # gnp and gnn metal2 risers
CAP_RIGHT = 23.0            # inner capm edge of the MIM column
TOP, BOTTOM = -3.6, -77.6   # MIM column top; MIM and resistor bottoms
RES_X = 47.87               # inner poly edge of the resistor column
# cms between the outputs, so that it couples to both alike
CHANNEL = {"outp": (-79.4, -78.6), "cms": (-80.6, -79.8), "outn": (-81.8, -81.0), "ib": (-83.4, -82.6)}
CHANNEL_X = 60.0
RB_LENGTH = 70.69           # three in series make the value of one 214 um resistor
RS_LENGTH = 25.995          # two in series make the value of one 52.957 um resistor
RZ_LENGTH = 4.84
RF_LENGTH = 17.36
SU_X = -16.475              # start-up sw strap, then su below the start-up nfets
SW_X = -17.825              # sw strap down to xmse
EN_X = -17.9                # en drop in metal4 from the en line to xmse
EN_Y = 3.1                  # en line in metal1 above the start-up row
PU_X = -18.0                # pullup diffusion
CMS_X = -5.0                # cms tab from the sense caps to the error pair

# diffusion bottoms of the rows, and tap bottoms
Y_SU, Y_U, Y_L, Y_P, Y_B, Y_C, Y_D = 0.0, -7.6, -15.325, -23.025, -29.375, -35.475, -42.575
TAPS = {"T1": -1.85, "T2": -9.95, "P1": -17.525, "P2": -24.875, "P3": -37.325, "P4": -43.675}


def mid(span):
    return (span[0] + span[1]) / 2


def strap(canvas, x, y0, y1, layer="met3", width=STRAP):
    canvas.box(layer, x - width / 2, snap(min(y0, y1)), x + width / 2, snap(max(y0, y1)))


def vias(canvas, x0, y0, x1, y1, bottom, top):
    """Arrays of cuts from one metal to another over a box, with the metals between."""
    low, high = STACK.index(bottom), STACK.index(top)
    for level in range(low, high + 1):
        canvas.box(STACK[level], x0, y0, x1, y1)
    for cut in CUTS[low:high]:
        _, _, size, space, enclosure_low, enclosure_high = VIAS[cut]
        canvas.cuts(cut, x0, y0, x1, y1, size, space, max(enclosure_low, enclosure_high) + 0.03)


def opamp_core(c):
    """Matched rows on the axis and their wiring; returns the y values that the sides join."""
    # start-up pfets xmsv (gate outn, top bar) and xmsu (gate outp, bottom bar) in series
    su = fingers(c, "p", -2.525, Y_SU, 2.0, 2.0, "tb", ["sw", "sv", "vdd"])
    # CMFB diodes xm9s (A, cmc, bottom bar) and xm9r (B, cmr, top bar)
    diode = fingers(c, "p", -6.925, Y_U, 4.5, 1.0, "d" + "bbttttbb" + "d",
                    matched("ABBA", "cmc", "cmr", "vdd", 4), lvt=True)
    # loads xm3p (A) and xm3n (B), gates on cmc
    load = fingers(c, "p", -17.725, Y_L, 4.875, 1.0, "d" + "b" * 24 + "d",
                   matched("ABBA", "x1p", "x1n", "vdd", 12), lvt=True)
    # input pair xm1p (A, inp, bottom bar) and xm1n (B, inn, top bar)
    pair = fingers(c, "n", -18.025, Y_P, 4.25, 0.5, "d" + "bbttttbb" * 5 + "d",
                   matched("ABBA", "x1p", "x1n", "tail", 20), lvt=True)
    # bias mirror xm8 (4) | xm0 (26) | xm8 (4) | xmb (1), sources on vss
    nets = ["vss"] * 38
    for k in range(2, 36, 2):
        nets[k] = "cmt" if k <= 4 or k >= 32 else "tail"
    nets[36] = nets[37] = "ib"
    bias = fingers(c, "n", -15.475, Y_B, 4.0, 0.5, "d" + "b" * 35 + "d", nets)
    # start-up diode xmsd beside the bias row
    sd = fingers(c, "n", -18.0, Y_B + 3.0, 1.0, 1.0, "b", ["vss", "su"])
    # start-up switch xmse below it: sw to su, gate en
    se = fingers(c, "n", -18.0, Y_B + 0.775, 1.0, 1.0, "b", ["sw", "su"])
    # CMFB error pair xm7s (A, cms, top bar) and xm7r (B, vcm, bottom bar)
    cmfb = fingers(c, "n", -4.425, Y_C, 3.0, 0.5, "d" + "ttbbbbtt" + "d",
                   matched("ABBA", "cmc", "cmr", "cmt", 4), lvt=True)

    # taps, rails, n-well
    for name, y in TAPS.items():
        tap(c, "n" if name[0] == "T" else "p", -TAP_EDGE, y, TAP_EDGE, y + TAP_HEIGHT)
    for sign in (-1, 1):
        c.box("met1", sign * RAIL[0], TAPS["T2"] + 0.06, sign * RAIL[1], TAPS["T1"] + TAP_HEIGHT - 0.06)
        c.box("met1", sign * RAIL[0], TAPS["P4"] + 0.06, sign * RAIL[1], TAPS["P1"] + TAP_HEIGHT - 0.06)
    c.box("nwell", -19.0, Y_L - 1.0, 19.0, 3.1)
    c.label("met1", "vdd", 0, TAPS["T1"] + TAP_HEIGHT / 2)
    c.label("met1", "vss", 0, TAPS["P4"] + TAP_HEIGHT / 2)

    # start-up: vdd strip to T1 in metal2, sw down its strap to xmse, su from xmse to xmsd and
    # down its strap to the su line
    sx = su.on("vdd")[0]
    c.cuts("via1", sx - 0.13, 0.1, sx + 0.13, 0.9, 0.15, 0.17, 0.085)
    c.box("met2", sx - 0.2, TAPS["T1"] + 0.1, sx + 0.2, 0.9)
    c.cuts("via1", sx - 0.2, TAPS["T1"] + 0.1, sx + 0.2, TAPS["T1"] + 0.5, 0.15, 0.17, 0.085)
    su.track(c, "sw", (1.1, 1.9), reach=[SU_X])
    via(c, SU_X, 1.5, "met2", "met3")
    jog = TAPS["P2"] + 0.3
    strap(c, SU_X, 1.5, jog)
    c.box("met3", SW_X - STRAP / 2, jog - STRAP / 2, SU_X + STRAP / 2, jog + STRAP / 2)
    strap(c, SW_X, jog, se.y + 0.5)
    via(c, SW_X, se.y + 0.5, "met1", "met3")
    strap(c, SU_X, sd.y + 0.5, -40.0)
    c.box("met1", SU_X - 0.275, sd.bars["b"][0], SU_X + 0.13, sd.bars["b"][1])
    c.box("met1", SU_X - 0.13, se.y + 0.5, SU_X + 0.13, sd.y + 0.5)
    via(c, SU_X, sd.y + 0.5, "met1", "met3")
    # en: a metal1 line over the start-up row to both pullups, down in metal4 to xmse's gate
    c.box("met1", EN_X - 0.16, EN_Y - 0.15, -EN_X, EN_Y + 0.15)
    c.box("met1", EN_X - 0.16, se.bars["b"][0], se.x + 0.5, se.bars["b"][1])
    via(c, EN_X, EN_Y, "met1", "met4")
    via(c, EN_X, mid(se.bars["b"]), "met1", "met4")
    strap(c, EN_X, EN_Y, mid(se.bars["b"]), layer="met4")
    c.label("met1", "en", 0, EN_Y)
    c.box("met2", -18.2, -40.2, 18.2, -39.8)
    via(c, SU_X, -40.0, "met2", "met3")
    sd.tie(c, "vss", TAPS["P2"] + 0.3)

    # diodes: lanes cmc, vdd, cmr; vdd down to T2 beside the row
    dl = diode.lanes(3)
    diode.track(c, "cmc", dl[0], reach=[-1.2])
    diode.track(c, "vdd", dl[1], reach=[-7.6, 7.6])
    diode.track(c, "cmr", dl[2], reach=[1.2])
    for sign in (-1, 1):
        c.cuts("via1", sign * 7.6 - 0.15, dl[1][0], sign * 7.6 + 0.15, dl[1][1], 0.15, 0.17, 0.085)
        c.box("met1", sign * 7.6 - 0.15, TAPS["T2"] + 0.3, sign * 7.6 + 0.15, dl[1][1])
    # loads: sources up to T2, lanes x1p, x1n
    load.tie(c, "vdd", TAPS["T2"] + 0.3)
    ll = load.lanes(2)
    load.track(c, "x1p", ll[0], reach=[-X1_STRAP])
    load.track(c, "x1n", ll[1], reach=[X1_STRAP])
    # pair: lanes x1p, tail, x1n
    pl = pair.lanes(3)
    pair.track(c, "x1p", pl[0], reach=[-X1_STRAP])
    pair.track(c, "tail", pl[1], reach=[-8.0, 8.0])
    pair.track(c, "x1n", pl[2], reach=[X1_STRAP])
    c.label("met2", "tail", 0, mid(pl[1]))
    c.label("met1", "inp", 0, mid(pair.bars["b"]))
    c.label("met1", "inn", 0, mid(pair.bars["t"]))
    # bias: sources up to P2, lanes cmt, tail; xmb's drain to the gate bar and the ib strap
    bias.tie(c, "vss", TAPS["P2"] + 0.3)
    bl = bias.lanes(2)
    bias.track(c, "cmt", bl[0], reach=[-3.5, 3.5])
    bias.track(c, "tail", bl[1], reach=[-8.0, 8.0])
    for sign in (-1, 1):
        strap(c, sign * 8.0, mid(pl[1]), mid(bl[1]))
        via(c, sign * 8.0, mid(pl[1]), "met2", "met3")
        via(c, sign * 8.0, mid(bl[1]), "met2", "met3")
    ib_x = bias.on("ib")[0]
    c.box("met1", ib_x - 0.3, bias.bars["b"][0], ib_x + 0.13, bias.bars["b"][1])
    c.box("met1", ib_x - 0.13, bias.bars["b"][0], ib_x + 0.13, Y_B + 0.5)
    c.box("met1", ib_x - 0.13, Y_B + 3.4, bias.strips[-1] + 0.13, Y_B + 3.9)   # the dummy's outer strip
    via(c, ib_x, Y_B + 0.5, "met1", "met3")
    strap(c, ib_x, Y_B + 0.5, mid(CHANNEL["ib"]))
    via(c, ib_x, mid(CHANNEL["ib"]), "met2", "met3")
    c.label("met3", "ib", ib_x, -60.0)
    # error pair: lanes cmc, cmt, cmr
    cl = cmfb.lanes(3)
    cmfb.track(c, "cmc", cl[0], reach=[-1.2])
    cmfb.track(c, "cmt", cl[1], reach=[-3.5, 3.5])
    cmfb.track(c, "cmr", cl[2], reach=[1.2])
    for sign in (-1, 1):
        strap(c, sign * 3.5, mid(bl[0]), mid(cl[1]))
        via(c, sign * 3.5, mid(bl[0]), "met2", "met3")
        via(c, sign * 3.5, mid(cl[1]), "met2", "met3")
    # cmc: error pair's drain, load gates, diode; cmr: error pair's drain, diode
    strap(c, -1.2, mid(cl[0]), mid(dl[0]))
    via(c, -1.2, mid(cl[0]), "met2", "met3")
    via(c, -1.2, mid(load.bars["b"]), "met1", "met3")
    via(c, -1.2, mid(diode.bars["b"]), "met1", "met3")
    via(c, -1.2, mid(dl[0]), "met2", "met3")
    strap(c, 1.2, mid(cl[2]), mid(diode.bars["t"]))
    via(c, 1.2, mid(cl[2]), "met2", "met3")
    via(c, 1.2, mid(dl[2]), "met2", "met3")
    via(c, 1.2, mid(diode.bars["t"]), "met1", "met3")
    c.label("met3", "cmc", -1.2, Y_P + 2.0)
    # cms: the error pair's top bar to the sense caps' tab; vcm: the bottom bar to cv's tab
    b0, b1 = cmfb.bars["t"]
    c.box("met1", CMS_X - 0.16, b0, cmfb.x + 1.3, b1)
    via(c, CMS_X, (b0 + b1) / 2, "met1", "met3")
    via(c, 0.0, mid(cmfb.bars["b"]), "met1", "met3")
    return {"su_bars": (su.bars["b"], su.bars["t"]), "load_x1": ll, "pair_x1": pl,
            "cms_y": (b0 + b1) / 2, "vcm_y": mid(cmfb.bars["b"])}


def opamp_band(c, core):
    """cv on the axis (top plate cms, bottom plate vcm, tab up to the error pair), channel."""
    plate(c, -9.7, BOTTOM, 19.4, [(-0.3, BOTTOM + 19.4, 0.3, core["vcm_y"])])
    c.label("met3", "vcm", 0.0, -41.0)
    for net, (y0, y1) in CHANNEL.items():
        c.box("met2", -CHANNEL_X, y0, CHANNEL_X, y1)


def opamp_side(c, core, own, flip):
    """One half, drawn for the p side and mirrored for the n side.

    own names the side's nets x1, out, gn and the opposite output far.
    """
    c.flip = flip
    x1, out, gn, far = own["x1"], own["out"], own["gn"], own["far"]
    # output pfet xm5: gate x1, drain out, sources up to T1
    m5 = fingers(c, "p", -18.275, Y_U - 0.5, 5.0, 0.35, "d" + "b" * 12 + "d",
                 matched("A", out, out, "vdd", 6), lvt=True)
    m5.tie(c, "vdd", TAPS["T1"] + 0.3)
    m5_lane = m5.lanes(2)[1]
    m5.track(c, out, m5_lane, reach=[-OUT_STRAP])
    b0, b1 = m5.bars["b"]
    c.box("met2", -X1_STRAP - 0.3, b0 - 0.035, m5.x + 2.3, b1 + 0.035)
    c.cuts("via1", m5.x + 1.2, b0, m5.x + 2.1, b1, 0.15, 0.17, 0.09)
    via(c, -X1_STRAP, (b0 + b1) / 2, "met2", "met3")
    # output nfet xm6 in two rows: gate gn, drain out, sources down to the tap below
    m6_lanes = []
    for y, tap_y in ((Y_C, TAPS["P3"]), (Y_D, TAPS["P4"])):
        m6 = fingers(c, "n", -16.175, y, 4.0, 0.5, "d" + "t" * 10 + "d", matched("A", out, out, "vss", 5),
                     tie="t")
        m6.tie(c, "vss", tap_y + TAP_HEIGHT - 0.3)
        lane = (y + 3.1, y + 3.9)   # above the su line, clear of xmsp's x1 lane
        m6.track(c, out, lane, reach=[-OUT_STRAP])
        m6_lanes.append(lane)
        b0, b1 = m6.bars["t"]
        c.box("met2", -GN_X - 0.2, b0 - 0.035, m6.x + 2.4, b1 + 0.035)
        c.cuts("via1", m6.x + 1.3, b0, m6.x + 2.2, b1, 0.15, 0.17, 0.09)
    # start-up nfet xmsp: drain x1, gate on the su line, source vss
    sp = fingers(c, "n", -18.575, Y_D, 2.0, 1.0, "t", ["vss", x1])
    sp.tie(c, "vss", TAPS["P4"] + TAP_HEIGHT - 0.3)
    sp_lane = (sp.y + 0.1, sp.y + 1.3)
    sp.track(c, x1, sp_lane, reach=[-X1_STRAP])
    b0, b1 = sp.bars["t"]
    c.cuts("via1", sp.x + 0.45, b0, sp.x + 1.25, b1, 0.15, 0.17, 0.09)

    # pullup xmep: drain x1, gate up to the en line, source down to T1; the single short gate
    # gets a contact pad of its own
    pu = fingers(c, "p", PU_X, Y_SU, 0.42, 0.15, "t", [x1, "vdd"])
    pu.tie(c, "vdd", TAPS["T1"] + 0.3)
    gx = pu.strips[0] + (CONTACT_REGION + 0.15) / 2
    b0, b1 = pu.bars["t"]
    c.box("poly", gx - 0.165, b0 - 0.01, gx + 0.165, b1 + 0.01)
    c.box("li", gx - 0.165, b0, gx + 0.165, b1)
    c.box("met1", gx - 0.165, b0, gx + 0.165, EN_Y)
    c.box("met1", -X1_STRAP, Y_SU + 0.06, pu.strips[0], Y_SU + 0.36)
    via(c, -X1_STRAP, Y_SU + 0.21, "met1", "met3")

    # x1 strap: pullup, xm5 gate, loads, pair, xmsp, and the MIM column's top plates
    strap(c, -X1_STRAP, Y_SU + 0.21, mid(sp_lane))
    for lanes in (core["load_x1"], core["pair_x1"]):
        via(c, -X1_STRAP, mid(lanes[0] if not flip else lanes[-1]), "met2", "met3")
    via(c, -X1_STRAP, mid(sp_lane), "met2", "met3")
    c.label("met3", x1, -X1_STRAP, -27.0)
    # out strap: start-up gate, xm5, xm6, the sense cap, the channel
    su_bar = core["su_bars"][1 if flip else 0]
    c.box("met2", -OUT_STRAP - 0.2, su_bar[0] - 0.035, 1.8, su_bar[1] + 0.035)
    c.cuts("via1", 0.5, su_bar[0], 1.8, su_bar[1], 0.15, 0.17, 0.09)
    strap(c, -OUT_STRAP, mid(su_bar), mid(CHANNEL[out]))
    for lane in [su_bar, m5_lane] + m6_lanes + [CHANNEL[out]]:
        via(c, -OUT_STRAP, mid(lane), "met2", "met3")
    c.label("met3", out, -OUT_STRAP, -60.0)

    # sense cap cs: top plate out, bottom plate cms; tabs up to the error pair, down to the
    # channel, and a strip of via3 under cv's top plate
    cs = (-13.0, -55.5)
    plate(c, cs[0], cs[1], 11.0, [(CMS_X - 0.3, cs[1] + 11.0, CMS_X + 0.3, core["cms_y"]),
                                  (-14.6, cs[1] - MIM_MARGIN, cs[0], cs[1] + 1.0),
                                  (-14.6, mid(CHANNEL["cms"]) - 0.3, -14.0, cs[1]),
                                  (-8.0, cs[1] - 1.0, -3.0, cs[1])])
    c.cuts("via3", -8.0, cs[1] - 1.0, -3.0, cs[1] - 0.5, 0.2, 0.2, 0.09)
    c.box("met4", -8.0, BOTTOM + 19.4, -3.0, cs[1] - 0.5)
    via(c, -14.3, mid(CHANNEL["cms"]), "met2", "met3")
    c.box("met4", -OUT_STRAP - 0.3, -51.2, cs[0] + 0.5, -49.8)
    c.cuts("via3", -OUT_STRAP - 0.3, -51.2, -OUT_STRAP + 0.3, -49.8, 0.2, 0.2, 0.09)
    if not flip:
        c.label("met3", "cms", CMS_X, -42.0)

    # MIM column: cb (gn), cf (fp), cz (zp), top plates joined on x1
    cb = (-CAP_RIGHT - 22.0, TOP - 22.0)
    cf = (-CAP_RIGHT - 24.0, cb[1] - MIM_GAP - 24.0)
    cz = (-CAP_RIGHT - 24.0, BOTTOM)
    plate(c, cb[0], cb[1], 22.0, [(-CAP_RIGHT - 0.2, cb[1] + 0.6, -GN_X + 0.5, cb[1] + 1.4)])
    plate(c, cf[0], cf[1], 24.0)
    plate(c, cz[0], cz[1], 24.0)
    c.box("met4", -CAP_RIGHT - 1.0, BOTTOM, -CAP_RIGHT, TOP)
    c.box("met4", -CAP_RIGHT, -21.0, -X1_STRAP + 0.3, -19.0)
    c.cuts("via3", -X1_STRAP - 0.3, -21.0, -X1_STRAP + 0.3, -19.0, 0.2, 0.2, 0.09)
    # gn riser from the xm6 gate bars to cb's tab
    gn_top = cb[1] + 1.0
    strap(c, -GN_X, Y_D + 4.0, gn_top, layer="met2", width=0.4)
    via(c, -GN_X, gn_top, "met2", "met3")
    c.label("met2", gn, -GN_X, -34.0)

    # resistor column, inner to outer: rz, rf, rb1..3, rs1..2
    xs, widths = [], [5.73, 1.41, 0.35, 0.35, 0.35, 0.35, 0.35]
    x = -RES_X
    for w in widths:
        xs.append(x - w)
        x -= w + RES_SPACE
    lengths = [RZ_LENGTH, RF_LENGTH, RB_LENGTH, RB_LENGTH, RB_LENGTH, RS_LENGTH, RS_LENGTH]
    heads = [resistor(c, x0, BOTTOM, w, l) for x0, w, l in zip(xs, widths, lengths)]
    resistor_implants(c, [(x0, BOTTOM, x0 + w, BOTTOM + l) for x0, w, l in zip(xs, widths, lengths)])

    def stub(k, net):
        """Bottom head k down to a channel track."""
        xc, (bottom, _) = heads[k]
        half = max(0.145, widths[k] / 2 - 0.05)
        track = CHANNEL[net]
        c.box("met1", xc - half, track[0], xc + half, bottom[1])
        c.cuts("via1", xc - half, track[0], xc + half, track[1], 0.15, 0.17, 0.085)

    def link(k, end):
        """Metal1 between resistor k and k + 1 at one end."""
        (a, ends), (b, _) = heads[k], heads[k + 1]
        y0, y1 = ends[end]
        c.box("met1", b - 0.125, y0 + 0.5, a + 0.125, y1 - 0.5)

    stub(0, out)
    stub(1, far)
    link(2, 0)
    link(3, 1)
    stub(4, "ib")
    stub(5, out)
    link(5, 1)
    stub(6, "cms")
    # rz top head to cz (zp), rf top head to cf (fp), rb1 top head to cb (gn)
    xc, (_, top) = heads[0]
    vias(c, xs[0] + 0.1, top[0] + 0.3, xs[0] + widths[0] - 0.1, top[1] - 0.3, "met1", "met3")
    c.box("met3", xs[0] + 0.1, top[0] + 0.3, cz[0], top[1] - 0.3)
    xc, (_, top) = heads[1]
    vias(c, xs[1] + 0.1, top[0] + 0.3, xs[1] + widths[1] - 0.1, top[1] - 0.3, "met1", "met3")
    c.box("met3", xs[1] + 0.1, top[0] + 0.3, cf[0] - 1.4, top[1] - 0.3)
    c.box("met3", cf[0] - 2.1, top[0] + 0.3, cf[0] - 1.4, cf[1] + 0.5)
    c.box("met3", cf[0] - 2.1, cf[1] - 0.2, cf[0], cf[1] + 0.5)
    xc, (_, top) = heads[2]
    via(c, xc, mid(top), "met1", "met3")
    c.box("met3", xc - 0.3, mid(top) - 0.3, cb[0], mid(top) + 0.3)
    return {"cz": cz}


def opamp(layout):
    cell = layout.create_cell("faiqua_opamp")
    canvas = Canvas(layout, cell)
    core = opamp_core(canvas)
    opamp_band(canvas, core)
    opamp_side(canvas, core, {"x1": "x1p", "out": "outp", "gn": "gnp", "far": "outn"}, False)
    opamp_side(canvas, core, {"x1": "x1n", "out": "outn", "gn": "gnn", "far": "outp"}, True)
    canvas.flip = False
    return cell


# BIAS
# Floor plan, um, y upward. From the bottom: the small nfets with the output pull-downs, the
# nfet mirror and its cascodes, the routing channel, then in the n-well the pfet cascodes and
# the pg and pgq mirror rows. The logic and the switches sit right of the rows, the divider
# strips left of them, the MIM plates above.
B_TAP = {"t0": 0.0, "t1": 4.6, "t2": 20.6, "t3": 34.2, "t4": 50.2, "t5": 56.6, "t6": 62.6}
B_SMALL, B_MIRROR, B_NCASCODE = 3.2, 5.8, 12.0     # small nfets' diffusion top; row bottoms
B_PCASCODE, B_PG, B_PQ = 36.2, 45.6, 52.0
B_NSMALL = 60.0           # switches and logic nfets, above the n-well
B_RIGHT = 69.0              # switches and logic from here
ISLAND_PITCH = 6.4          # pfet cascode islands, one per output
STRAP_SPACE = 0.9           # metal3 strap centres
CHANNEL_Y = 22.1            # lowest track centre
TRACK_PITCH = 0.8
BIAS_NETS = ["vdd", "rvt", "vcm", "ibias", "pg", "pgq", "pq", "pc", "pd", "pdb", "en", "enb",
             "ene"]
# cascode islands left to right; R and Q are the two references
OUTPUTS = ["1", "2", "3", "4", "5", "6", "r", "q", "7", "8"]
PG_ORDER = ["1", "2", "3", "4", "5", "6", "r", "6", "5", "4", "3", "2", "1"]
PQ_ORDER = ["7", "8", "q", "8", "7"]
# nfet mirror fingers about the centre: replica, reference, diode, cascode bias
NM_ORDER = ["q", "r", "d", "c", "d", "r", "q"]


class Channel:
    """Horizontal metal2 tracks, one a net, and the metal3 straps that reach them."""

    def __init__(self, canvas):
        self.c = canvas
        self.y = {net: CHANNEL_Y + k * TRACK_PITCH for k, net in enumerate(BIAS_NETS)}
        self.reach = {net: [] for net in BIAS_NETS}
        self.straps = []

    def strap(self, x, y0, y1, net):
        x = snap(x)
        for sx, s0, s1, other in self.straps:
            if abs(sx - x) < STRAP_SPACE - 1e-6 and min(y0, y1) < s1 and max(y0, y1) > s0:
                raise ValueError(f"strap of {net} at x={x} meets the strap of {other} at x={sx}")
        self.straps.append((x, min(y0, y1), max(y0, y1), net))
        strap(self.c, x, y0, y1)

    def drop(self, x, y, net, layer):
        """A pad on layer at (x, y) down or up to the net's track."""
        via(self.c, x, y, layer, "met3")
        self.strap(x, y, self.y[net], net)
        via(self.c, x, self.y[net], "met2", "met3")
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                y = self.y[net]
                self.c.box("met2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)


def even_lanes(row, count, gap=0.14):
    """Metal2 lanes across a row, closer than Row.lanes, for rows with many drain nets."""
    height = (row.width - 0.2 - gap * (count - 1)) / count
    return [(snap(row.y + 0.1 + k * (height + gap)), snap(row.y + 0.1 + k * (height + gap) + height))
            for k in range(count)]


def lane(canvas, strips, lane_y, reach=()):
    """Metal2 over the given strip centres with via1s, stretched to the x values in reach."""
    xs = list(strips) + list(reach)
    canvas.box("met2", min(xs) - 0.2, lane_y[0], max(xs) + 0.2, lane_y[1])
    for sx in strips:
        canvas.cuts("via1", sx - 0.13, lane_y[0], sx + 0.13, lane_y[1], 0.15, 0.17, 0.085)


def join_bars(canvas, rows, side):
    """Metal1 across the gate bars of islands on one line."""
    b0, b1 = rows[0].bars[side]
    canvas.box("met1", rows[0].x, b0, rows[-1].x + rows[-1].total, b1)


def bias_pfet_rows(c, ch):
    """The pg and pgq mirror rows and the cascode islands under them."""
    # cascode islands: upper lane the mirror drain, lower lane the output
    islands, sources, drains = {}, {}, {}
    for k, name in enumerate(OUTPUTS):
        x = 3.0 + ISLAND_PITCH * k
        if name in ("r", "q"):
            nets = ["pm" if name == "r" else "qm", "pg" if name == "r" else "pgq"]
            row = fingers(c, "p", x, B_PCASCODE, 8.0, 0.5, "b", nets, lvt=True)
        else:
            nets = ["m" + name, "ib" + name, "m" + name]
            row = fingers(c, "p", x, B_PCASCODE, 8.0, 0.5, "bb", nets, lvt=True)
        low, high = row.lanes(2)
        sources[name] = (x - STRAP_SPACE, high)
        drains[name] = (x + row.total + STRAP_SPACE, low)
        lane(c, row.on(nets[0]), high, reach=[sources[name][0]])
        lane(c, row.on(nets[1]), low, reach=[drains[name][0]])
        islands[name] = row
    join_bars(c, [islands[name] for name in OUTPUTS], "b")

    # mirror rows, common centroid about each row's middle
    def mirror_row(x, y, order):
        nets = ["vdd", "vdd"]
        for unit in order:
            nets += [("pm" if unit == "r" else "qm" if unit == "q" else "m" + unit), "vdd"]
        nets.append("vdd")
        return fingers(c, "p", x, y, 4.0, 2.0, "d" + "b" * (2 * len(order)) + "d", nets, lvt=True)

    pg = mirror_row(0.0, B_PG, PG_ORDER)
    pq = mirror_row(18.8, B_PQ, PQ_ORDER)
    pg.tie(c, "vdd", B_TAP["t4"] + 0.3)
    pq.tie(c, "vdd", B_TAP["t5"] + 0.3)
    for row, order, tracks in ((pg, PG_ORDER, even_lanes(pg, 7)), (pq, PQ_ORDER, pq.lanes(3))):
        names = list(dict.fromkeys(order))
        for name, track in zip(names, tracks):
            net = "pm" if name == "r" else "qm" if name == "q" else "m" + name
            x = sources[name][0]
            lane(c, row.on(net), track, reach=[x])
            via(c, x, mid(track), "met2", "met3")
            ch.strap(x, mid(track), mid(sources[name][1]), net)
            via(c, x, mid(sources[name][1]), "met2", "met3")

    # gates: pg from its bar down through xmcr's drain, pgq likewise through xmcq's
    for name, row, net in (("r", pg, "pg"), ("q", pq, "pgq")):
        x, low = drains[name]
        via(c, x, mid(row.bars["b"]), "met1", "met3")
        ch.strap(x, mid(row.bars["b"]), mid(low), net)
        c.box("met1", min(x - 0.3, row.x), row.bars["b"][0], max(x + 0.3, row.x + row.total), row.bars["b"][1])
        ch.drop(x, mid(low), net, "met2")
    # outputs down to their pull-downs
    outputs = {name: drains[name] for name in OUTPUTS if name not in ("r", "q")}
    # pc from the cascode bar, left of the first island
    pc_x = islands["1"].x - 2.0
    bar = islands["1"].bars["b"]
    c.box("met1", pc_x - 0.3, bar[0], islands["1"].x, bar[1])
    ch.drop(pc_x, mid(bar), "pc", "met1")
    return outputs


def bias_nfet_rows(c, ch, outputs):
    """The nfet mirror, its cascodes under vcm, and the outputs' pull-downs."""
    # mirror fingers, one island each, gates on ibias above
    drains = {"q": "kq", "r": "kr", "d": "kd", "c": "kc"}
    x0 = 33.0 - (len(NM_ORDER) * 3.4 - 0.7) / 2
    mirror = [fingers(c, "n", x0 + 3.4 * k, B_MIRROR, 4.0, 2.0, "t", ["vss", drains[name]])
              for k, name in enumerate(NM_ORDER)]
    for row in mirror:
        row.tie(c, "vss", B_TAP["t1"] + 0.3)
    join_bars(c, mirror, "t")
    bar = mirror[0].bars["t"]
    c.box("met1", mirror[-1].x, bar[0], 46.3, bar[1])
    ch.drop(46.0, mid(bar), "ibias", "met1")

    # cascodes: lower lane the mirror drain, upper lane the output
    cascodes = []
    for k, (source, drain, width) in enumerate((("kd", "ibias", 8.0), ("kr", "pg", 8.0), ("kq", "pq", 8.0),
                                                ("kc", "pc", 4.0))):
        x = 21.0 + ISLAND_PITCH * k
        row = fingers(c, "n", x, B_NCASCODE, width, 0.5, "b", [source, drain], lvt=True)
        low, high = row.lanes(2)
        up_x, down_x = x + row.total + STRAP_SPACE, x - STRAP_SPACE
        lane(c, row.on(drain), high, reach=[up_x])
        ch.drop(up_x, mid(high), drain, "met2")
        lane(c, row.on(source), low, reach=[down_x])
        cascodes.append((source, down_x, mid(low)))
    bar_y = (B_NCASCODE - BAR_GAP - GATE_BAR + 0.01, B_NCASCODE - BAR_GAP - 0.01)
    c.box("met1", 21.0, bar_y[0], 47.3, bar_y[1])
    ch.drop(47.0, mid(bar_y), "vcm", "met1")

    # mirror drains on four lanes, each up to its cascode
    lanes_y = mirror[0].lanes(4)
    for (source, x, y), lane_y in zip(cascodes, lanes_y):
        strips = [row.strips[1] for row in mirror if row.nets[1] == source]
        lane(c, strips, lane_y, reach=[x])
        via(c, x, mid(lane_y), "met2", "met3")
        ch.strap(x, mid(lane_y), y, source)
        via(c, x, y, "met2", "met3")

    # output pull-downs under each output strap, gates on pd (enb for the replica's)
    pulls = {}
    for name, (x, low) in outputs.items():
        strips, gate, total = mos(c, "n", x - 0.675, B_SMALL - 1.0, 1.0, SWITCH_LENGTH, 1, "top")
        (s0, s1), (d0, d1) = strips
        c.box("met1", s0, B_TAP["t0"] + 0.3, s1, B_SMALL - 1.0)
        via(c, x, B_SMALL - 0.5, "met1", "met3")
        via(c, x, mid(low), "met2", "met3")
        ch.strap(x, mid(low), B_SMALL - 0.5, "ib" + name)
        c.label("met3", "ib" + name, x, B_SMALL + 4.0)
        pulls[name] = (x - 0.675, gate, total)
    for names, net, drop_x in ((["1", "2", "3", "4", "5", "6"], "pd", 0.0), (["7", "8"], "enb", 66.0)):
        x_left = min(pulls[n][0] for n in names)
        x_right = max(pulls[n][0] + pulls[n][2] for n in names)
        gate = pulls[names[0]][1]
        c.box("met1", min(x_left, drop_x - 0.3), gate[0], max(x_right, drop_x + 0.3), gate[1])
        ch.drop(drop_x, mid(gate), net, "met1")


def small(c, ch, kind, x, width, nets, gate, gate_x=None):
    """One switch or gate of the logic: rails tied to their tap, other strips and the gate bar to
    the channel below. Returns the strip centres and the diffusion bottom."""
    y = B_PCASCODE if kind == "p" else B_NSMALL
    rail_y = (B_TAP["t4"] if kind == "p" else B_TAP["t6"]) + 0.3
    strips, bar, total = mos(c, kind, x, y, width, SWITCH_LENGTH, len(nets) - 1, "bottom")
    centres = [(m0 + m1) / 2 for m0, m1 in strips]
    for sx, net in zip(centres, nets):
        if net == ("vdd" if kind == "p" else "vss"):
            c.box("met1", sx - 0.13, y + width, sx + 0.13, rail_y)
    gate_x = x - STRAP_SPACE if gate_x is None else gate_x
    c.box("met1", min(gate_x - 0.3, x), bar[0], max(gate_x + 0.3, x + total), bar[1])
    ch.drop(gate_x, mid(bar), gate, "met1")
    return centres, y


def bias_switches(c, ch):
    """Power-down switches, the replica steering and the enable gating, right of the rows."""
    # nfets above the n-well, their straps down past its left part
    x = B_RIGHT + 1.3
    for output, gate in (("ibias", "pd"), ("pc", "pd"), ("pdb", "pd"), ("ene", "enb")):
        centres, y = small(c, ch, "n", x, 1.0, ["vss", output], gate)
        ch.drop(centres[1], y + 0.5, output, "met1")
        x += 0.675 + 2 * STRAP_SPACE
    # enb = en nand pdb: the series pair shares ng through a metal1 bridge
    low, y = small(c, ch, "n", x, 1.0, ["vss", "ng"], "pdb")
    high, _ = small(c, ch, "n", x + 2.0, 1.0, ["ng", "enb"], "en", gate_x=x + 2.0 + 0.85 + STRAP_SPACE)
    c.box("met1", low[1], y + 0.2, high[0], y + 0.8)
    ch.drop(high[1], y + 0.5, "enb", "met1")
    # replica sink steering: xmsd to vdd, xmsq to pgq, sharing pq
    x += 2.0 + 0.85 + 3 * STRAP_SPACE
    steer, y = small(c, ch, "n", x, 2.0, ["vdd", "pq"], "enb")
    sink, _ = small(c, ch, "n", x + 2.0, 2.0, ["pq", "pgq"], "ene", gate_x=x + 2.0 + 0.85 + STRAP_SPACE)
    c.box("met1", steer[1], y + 0.7, sink[0], y + 1.3)
    ch.drop(steer[0], y + 1.0, "vdd", "met1")
    ch.drop((steer[1] + sink[0]) / 2, y + 1.0, "pq", "met1")
    ch.drop(sink[1], y + 1.0, "pgq", "met1")
    nfet_right = x + 2.0 + 0.85 + 2 * STRAP_SPACE

    # divider head switch under the nfets' straps, its own straps right of theirs
    x = nfet_right - 30 * (SWITCH_LENGTH + 0.03 + CONTACT_REGION) - CONTACT_REGION
    strips, bar, total = mos(c, "p", x, B_PCASCODE, 10.0, 0.18, 30, "bottom")
    centres = [(m0 + m1) / 2 for m0, m1 in strips]
    for sx in centres[0::2]:
        c.box("met1", sx - 0.13, B_PCASCODE + 10.0, sx + 0.13, B_TAP["t4"] + 0.3)
    rvt_x = x + total + STRAP_SPACE
    lane(c, centres[1::2], (B_PCASCODE + 0.2, B_PCASCODE + 0.8), reach=[rvt_x])
    ch.drop(rvt_x, B_PCASCODE + 0.5, "rvt", "met2")
    c.box("met1", x, bar[0], rvt_x + STRAP_SPACE + 0.3, bar[1])
    ch.drop(rvt_x + STRAP_SPACE, mid(bar), "pd", "met1")

    # pc diode behind its supply switch
    x = rvt_x + 3 * STRAP_SPACE
    sp, _ = small(c, ch, "p", x, 5.0, ["vdd", "pcs", "vdd"], "pd")
    x += 2.4
    diode = fingers(c, "p", x, B_PCASCODE, 2.0, 2.0, "b", ["pcs", "pc"], lvt=True)
    lane(c, [sp[1], diode.strips[0]], (B_PCASCODE + 0.2, B_PCASCODE + 0.8))
    pc_x = diode.strips[1]
    bar = diode.bars["b"]
    c.box("met1", diode.x, bar[0], pc_x + 0.3, bar[1])
    via(c, pc_x, mid(bar), "met1", "met3")
    ch.drop(pc_x, B_PCASCODE + 1.0, "pc", "met1")

    # single pfets: output strip to the channel
    x = pc_x + 2.5
    for output, gate in (("pg", "pdb"), ("pgq", "ene"), ("pdb", "pd"), ("enb", "en"), ("enb", "pdb"),
                         ("ene", "enb")):
        centres, y = small(c, ch, "p", x, 1.0, ["vdd", output], gate)
        ch.drop(centres[1], y + 0.5, output, "met1")
        x += 0.675 + 2 * STRAP_SPACE
    return x, nfet_right


# Divider strips left to right; the two vcm strips sit symmetric about the middle, and vhold's
# long top strip has a long bottom strip beside it
DIVIDER = [("rvb", 90.42, "vhold", "rvh"), ("rve", 90.42, "vcm", "rvt"), ("rva", 115.41, "vhold", "rvt"),
           ("rvd", 115.41, "rvm", "vss"), ("rvf", 90.42, "vcm", "vss"), ("rvc", 90.42, "rvm", "rvh")]
DIVIDER_RIGHT = -3.0
DIVIDER_Y = 3.0
DIVIDER_WIDTH = 1.41
VCM_X, VHOLD_X = -1.8, -3.7     # their metal3 straps, from the divider up to the plates
BUS = {"vhold": 0.2, "vcm": -0.6, "rvm": -1.4}


def bias_divider(c, ch):
    """The six strips, their bottom buses and their top joints."""
    xs = [DIVIDER_RIGHT - DIVIDER_WIDTH - k * (DIVIDER_WIDTH + RES_SPACE) for k in range(len(DIVIDER))][::-1]
    heads = {}
    for (name, length, bottom, top), x in zip(DIVIDER, xs):
        heads[name] = resistor(c, x, DIVIDER_Y, DIVIDER_WIDTH, length)
    resistor_implants(c, [(x, DIVIDER_Y, x + DIVIDER_WIDTH, DIVIDER_Y + length)
                          for (_, length, _, _), x in zip(DIVIDER, xs)])

    # bottom heads down to their buses
    for name, _, bottom, _ in DIVIDER:
        xc, (low, _) = heads[name]
        y = BUS[bottom]
        c.box("met1", xc - 0.3, y - 0.2, xc + 0.3, low[1])
        c.cuts("via1", xc - 0.3, y - 0.2, xc + 0.3, y + 0.2, 0.15, 0.17, 0.085)
    for net, y in BUS.items():
        ends = [heads[name][0] for name, _, bottom, _ in DIVIDER if bottom == net]
        if net == "vhold":
            ends.append(VHOLD_X)
        if net == "vcm":
            ends.append(VCM_X)
        c.box("met2", min(ends) - 0.3, y - 0.2, max(ends) + 0.3, y + 0.2)
    via(c, VHOLD_X, BUS["vhold"], "met2", "met3")
    via(c, VCM_X, BUS["vcm"], "met2", "met3")
    ch.strap(VHOLD_X, BUS["vhold"], PLATES_Y + PLATE + PLATE_GAP + 10.0, "vhold")
    ch.strap(VCM_X, BUS["vcm"], PLATES_Y + 7.0, "vcm")
    via(c, VCM_X, ch.y["vcm"], "met2", "met3")
    ch.reach["vcm"].append(VCM_X)

    # tops: rvh over the strips in metal2, rvt and vss in metal3
    tops = {name: heads[name][1][1] for name, _, _, _ in DIVIDER}
    xc = {name: heads[name][0] for name, _, _, _ in DIVIDER}
    rvh_y = tops["rvb"][1] + 1.0
    for name in ("rvb", "rvc"):
        c.box("met1", xc[name] - 0.3, tops[name][0], xc[name] + 0.3, rvh_y + 0.2)
        c.cuts("via1", xc[name] - 0.3, rvh_y - 0.2, xc[name] + 0.3, rvh_y + 0.2, 0.15, 0.17, 0.085)
    c.box("met2", xc["rvb"] - 0.3, rvh_y - 0.2, xc["rvc"] + 0.3, rvh_y + 0.2)
    for name in ("rve", "rva", "rvd", "rvf"):
        via(c, xc[name], mid(tops[name]), "met1", "met3")
    # rvt: rve's head across to rva's, rva down to its track
    c.box("met3", xc["rve"] - 0.3, mid(tops["rve"]) - 0.3, xc["rva"] + 0.3, mid(tops["rve"]) + 0.3)
    ch.drop(xc["rva"], mid(tops["rva"]), "rvt", "met3")
    # vss: rvf's head up to rvd's, then right to the plates' bottom sheet
    c.box("met3", xc["rvf"] - 0.3, mid(tops["rvf"]), xc["rvf"] + 0.3, mid(tops["rvd"]) + 0.3)
    c.box("met3", xc["rvd"] - 0.3, mid(tops["rvd"]) - 0.3, 0.5, mid(tops["rvd"]) + 0.3)
    return xs


# MIM plates: cv1 and cv2 on vcm, ch1 on vhold, their bottom plates one vss sheet; cpc with its
# top plate on vdd and its bottom plate on pc
PLATES_Y = 59.0
PC_X = 56.0                     # pc strap from cpc's bottom plate down to its track
VSS_X = 11.0                    # vss strap from the tap under the channel up to the sheet
VDD_TIE_X = 40.0                # cpc's top plate down to the top n-tap


def bias_plates(c, ch):
    size, gap = PLATE, PLATE_GAP
    cv1, cpc = (0.0, PLATES_Y), (size + gap, PLATES_Y)
    ch1, cv2 = (0.0, PLATES_Y + size + gap), (size + gap, PLATES_Y + size + gap)
    for x, y in (cv1, cpc, ch1, cv2):
        mim(c, x, y, size)
    m = MIM_MARGIN
    sheet = db.Region(db.DBox(-m, cv1[1] - m, size + m, ch1[1] + size + m).to_itype(c.layout.dbu))
    sheet += db.Region(db.DBox(cv2[0] - m, cv2[1] - m, cv2[0] + size + m, cv2[1] + size + m).to_itype(c.layout.dbu))
    sheet += db.Region(db.DBox(size, cv2[1] - m, cv2[0], cv2[1] + size + m).to_itype(c.layout.dbu))
    c.region("met3", sheet.merged())
    c.box("met3", cpc[0] - m, cpc[1] - m, cpc[0] + size + m, cpc[1] + size + m)

    # vcm: cv1 to cv2 through the gap between the columns, cv1 out to the vcm strap
    c.box("met4", size - 1.0, cv1[1] + 16.0, size + 1.6, cv1[1] + 21.0)
    c.box("met4", size + 0.4, cv1[1] + 16.0, size + 1.6, cv2[1] + 14.0)
    c.box("met4", size + 0.4, cv2[1] + 9.0, cv2[0] + 1.0, cv2[1] + 14.0)
    c.box("met4", VCM_X - 0.5, cv1[1] + 6.0, 1.0, cv1[1] + 8.0)
    via(c, VCM_X, cv1[1] + 7.0, "met3", "met4")
    c.label("met3", "vcm", VCM_X, cv1[1] + 3.0)
    # vhold: ch1 out to the vhold strap
    c.box("met4", VHOLD_X - 0.5, ch1[1] + 9.0, 1.0, ch1[1] + 11.0)
    via(c, VHOLD_X, ch1[1] + 10.0, "met3", "met4")
    c.label("met3", "vhold", VHOLD_X, ch1[1] + 5.0)
    # cpc's top plate to the top n-tap, its bottom plate down to pc
    via(c, VDD_TIE_X, B_TAP["t5"] + TAP_HEIGHT / 2, "met1", "met4")
    c.box("met4", VDD_TIE_X - 0.5, B_TAP["t5"] + TAP_HEIGHT / 2, VDD_TIE_X + 0.5, cpc[1] + 1.0)
    ch.drop(PC_X, cpc[1] - m + 0.3, "pc", "met3")
    # vss sheet down to the tap under the channel
    via(c, VSS_X, B_TAP["t2"] + TAP_HEIGHT / 2, "met1", "met3")
    ch.strap(VSS_X, B_TAP["t2"] + TAP_HEIGHT / 2, cv1[1] - m + 0.3, "vss")
    return ch1[1] + size + m


def bias(layout):
    cell = layout.create_cell("faiqua_bias")
    c = Canvas(layout, cell)
    ch = Channel(c)
    outputs = bias_pfet_rows(c, ch)
    bias_nfet_rows(c, ch, outputs)
    right, nfet_right = bias_switches(c, ch)
    for name, y in B_TAP.items():
        if name == "t6":
            tap(c, "p", B_RIGHT - 1.0, y, nfet_right, y + TAP_HEIGHT)
        elif name in ("t3", "t4", "t5"):
            tap(c, "n", -0.5, y, right, y + TAP_HEIGHT)
        else:
            tap(c, "p", -0.5, y, B_RIGHT - 1.5, y + TAP_HEIGHT)
    c.box("nwell", -1.0, B_TAP["t3"] - 0.3, right + 0.5, B_TAP["t5"] + TAP_HEIGHT + 0.3)
    # the taps of each rail joined in metal1 at the left edge
    c.box("met1", -0.8, B_TAP["t0"] + 0.06, -0.5, B_TAP["t2"] + TAP_HEIGHT - 0.06)
    c.box("met1", -0.8, B_TAP["t3"] + 0.06, -0.5, B_TAP["t5"] + TAP_HEIGHT - 0.06)
    via(c, B_RIGHT - 0.5, B_TAP["t3"] + TAP_HEIGHT / 2, "met1", "met3")
    ch.drop(B_RIGHT - 0.5, B_TAP["t3"] + TAP_HEIGHT / 2, "vdd", "met3")
    bias_divider(c, ch)
    sheet_y = bias_plates(c, ch)
    # the logic's tap up and left into the plates' vss sheet
    tie_x, tie_y = B_RIGHT - 0.5, B_TAP["t6"] + TAP_HEIGHT / 2
    via(c, tie_x, tie_y, "met1", "met3")
    ch.strap(tie_x, tie_y, sheet_y - 10.0, "vss")
    c.box("met3", 2 * PLATE + PLATE_GAP, sheet_y - 10.3, tie_x + 0.3, sheet_y - 9.7)

    # ports
    c.label("met1", "vdd", 1.0, B_TAP["t5"] + TAP_HEIGHT / 2)
    c.label("met1", "vss", 1.0, B_TAP["t0"] + TAP_HEIGHT / 2)
    for net in ("ibias", "en", "pd"):
        c.label("met2", net, min(ch.reach[net]), ch.y[net])
    ch.draw()
    return cell


# COMPARATOR
# Floor plan, um. The StrongARM latch sits above the shared p-tap, mirrored about x = 0: its
# n-row, a gate channel, its p-row. The clock gate, the SR latch and the buffers sit below the
# same tap in ten columns, each an nfet over a pfet on one gate. Each row's sources and drains
# drop to met2 tracks in the channel beside it, and met3 straps join the channels.
TRACK = 0.30            # met2 track height; tracks at a 0.6 pitch
STUB = 0.13             # half width of a met1 stub
LATCH_N_TOP = 5.6       # diffusion tops of the latch n-row
LATCH_P_BOTTOM = 9.85
LATCH_N_BAR = 6.075     # gate bar centres of the latch rows
LATCH_P_BAR = 9.375
LOGIC_N_BOTTOM = -3.2
LOGIC_P_TOP = -6.85
COLUMN_PITCH = 2.0
EDGE = 12.0             # taps reach x = +-12
VDD_STRAP = 11.5

# channel -> net -> track centre
CHANNELS = {
    "latch_n": {"sp": 1.25, "sn": 1.25, "on": 1.85, "op": 1.85, "dp": 2.45, "dn": 2.45, "tail": 3.05},
    "latch_gate": {"on": 7.425, "op": 8.025},
    "latch_p": {"dp": 11.4, "dn": 11.4, "on": 12.0, "op": 12.0, "sp": 12.6, "sn": 12.6},
    "logic_n": {"out": -0.65, "qb": -0.65, "q": -0.65, "ckb": -0.65, "enb": -0.65, "ck": -1.25, "gs": -1.25},
    "logic_gate": {"qb": -4.5, "enb": -4.5, "sp": -5.1, "q": -5.1, "sn": -5.1,
                   "ckb": -5.7, "clk": -5.7, "en": -5.7},
    "logic_p": {"q": -10.3, "ck": -10.3, "qb": -10.9, "sa2": -10.9,
                "out": -11.5, "ra1": -11.5, "sa1": -11.5, "ckb": -11.5, "enb": -11.5},
}
# tap y ranges
PTAP = (0.0, 0.6)
NTAP_LATCH = (13.2, 13.8)
NTAP_LOGIC = (-12.8, -12.2)

# Devices of the latch's left half as x, width, length, fingers, strip nets, gate net, lvt; the
# right half is the mirror image, with the nets of the other side. Half nets: in is the input,
# d the pair's drain, x the latch node on this side, y the other one, s the buffer output.
LATCH_N = [
    (-3.05, 2.0, 0.15, 1, ["d", "tail"], "in", True),     # xm1
    (-5.05, 1.0, 0.15, 1, ["x", "d"], "y", False),        # xm3
    (-7.05, 0.5, 0.15, 1, ["s", "vss"], "x", False),      # xmbq
]
LATCH_P = [
    (-1.5, 0.5, 0.15, 1, ["d", "vdd"], "ck", False),      # xmr3
    (-3.05, 0.5, 0.15, 1, ["vdd", "x"], "ck", False),     # xmr1
    (-5.05, 1.0, 0.15, 1, ["x", "vdd"], "y", False),      # xm5
    (-7.05, 1.0, 0.15, 1, ["s", "vdd"], "x", False),      # xmbp
]
LEFT = {"in": "inp", "d": "dp", "x": "on", "y": "op", "s": "sp"}
RIGHT = {"in": "inn", "d": "dn", "x": "op", "y": "on", "s": "sn"}
# half straps over the rows: s down to the SR latch's gate, x through the gate channel, d
LATCH_STRAPS = {"s": -7.6, "x": -5.6, "d": -3.6}

# Logic columns at x = -9 + 2 k: (width, strip nets) of the nfet and the pfet, and their gate.
# The SR latch's columns sit together so that q and qb stay short.
LOGIC = [
    ((1.0, ["out", "vss"]), (2.0, ["out", "vdd"]), "qb"),    # xmo2, xmo1
    ((0.5, ["vss", "qb"]), (2.0, ["vdd", "ra1"]), "sp"),     # xmr7, xmr5
    ((0.5, ["qb", "vss"]), (2.0, ["ra1", "qb"]), "q"),       # xmr8, xmr6
    ((0.5, ["vss", "q"]), (2.0, ["sa1", "sa2"]), "qb"),      # xms5, xms2
    ((0.5, ["q", "vss"]), (2.0, ["sa2", "q"]), "enb"),       # xms6, xms3
    ((0.5, ["q", "vss"]), (2.0, ["sa1", "vdd"]), "sn"),      # xms4, xms1
    ((1.5, ["ck", "vss"]), (3.0, ["ck", "vdd"]), "ckb"),     # xmin, xmip
    ((1.0, ["ckb", "gs"]), (1.0, ["ckb", "vdd"]), "clk"),    # xmgc, xmga
    ((1.0, ["gs", "vss"]), (1.0, ["ckb", "vdd"]), "en"),     # xmgd, xmgb
    ((0.5, ["enb", "vss"]), (1.0, ["enb", "vdd"]), "en"),    # xmeb, xmea
]
# logic straps: x and the channels that each one joins
LOGIC_STRAPS = {"out": -10.0, "qb": -6.0, "q": -2.0, "ckb": 4.0, "enb": 10.0}


class Tracks:
    """Via points of each net in each channel; each net's track is drawn once all are known."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = {}

    def add(self, channel, net, x):
        real = -x if self.canvas.flip else x
        self.points.setdefault((channel, net), []).append(real)

    def y(self, channel, net):
        return CHANNELS[channel][net]

    def draw(self):
        flip, self.canvas.flip = self.canvas.flip, False
        spans = {}
        for (channel, net), xs in self.points.items():
            y = CHANNELS[channel][net]
            x0, x1 = snap(min(xs) - 0.2), snap(max(xs) + 0.2)
            for other, (ox0, ox1) in spans.get((channel, y), {}).items():
                assert x1 + 0.3 <= ox0 or ox1 + 0.3 <= x0, f"{net} meets {other} in {channel}"
            spans.setdefault((channel, y), {})[net] = (x0, x1)
            self.canvas.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.canvas.flip = flip


def stub(canvas, x, start, end, cut=True):
    """Met1 from start to a track at end, with its via1, or to a tap's metal when cut is False."""
    reach = 0.16 if cut else 0.0
    low, high = (start, end + reach) if end > start else (end - reach, start)
    canvas.box("met1", x - STUB, snap(low), x + STUB, snap(high))
    if cut:
        canvas.box("via1", x - 0.075, end - 0.075, x + 0.075, end + 0.075)


def comparator_row(canvas, tracks, kind, devices, edge, bars, channels, tap):
    """One row of devices (x, width, length, fingers, strip nets, gate net, lvt) on one diffusion edge.

    bars is the gate bars' side; edge is the diffusion top for bars on top, else the bottom.
    channels gives the strip channel and the gate channel; supplies go to tap (its y range).
    """
    strip_channel, gate_channel = channels
    for x, width, length, count, nets, gate, lvt in devices:
        y = edge - width if bars == "top" else edge
        strips, (bar0, bar1), total = mos(canvas, kind, x, y, width, length, count, bars)
        if lvt:
            canvas.box("lvtn", x - LVT_ENCLOSURE, y - LVT_ENCLOSURE, x + total + LVT_ENCLOSURE,
                       y + width + LVT_ENCLOSURE)
        far = y if bars == "top" else y + width
        for (m0, m1), net in zip(strips, nets):
            sx = snap((m0 + m1) / 2)
            if net in ("vdd", "vss"):
                stub(canvas, sx, far, (tap[0] + tap[1]) / 2, cut=False)
            else:
                stub(canvas, sx, far, tracks.y(strip_channel, net))
                tracks.add(strip_channel, net, sx)
        # the latch's inputs and ck have no track and stay on their bars
        if gate in CHANNELS[gate_channel]:
            gx = snap(x + total / 2)
            near = bar1 if bars == "top" else bar0
            stub(canvas, gx, near, tracks.y(gate_channel, gate))
            tracks.add(gate_channel, gate, gx)


def riser(canvas, tracks, x, net, channels, reach=()):
    """Met3 strap at x through the net's track in each channel, stretched to the y values in reach."""
    ys = [tracks.y(channel, net) for channel in channels]
    for channel, y in zip(channels, ys):
        via(canvas, x, y, "met2", "met3")
        tracks.add(channel, net, x)
    strap(canvas, x, min(ys + list(reach)), max(ys + list(reach)))


def latch_half(canvas, tracks, nets, flip):
    canvas.flip = flip
    own = dict(nets, tail="tail", ck="ck", vdd="vdd", vss="vss")

    def named(devices):
        return [(x, w, l, n, [own[net] for net in strips], own[gate], lvt)
                for x, w, l, n, strips, gate, lvt in devices]

    comparator_row(canvas, tracks, "n", named(LATCH_N), LATCH_N_TOP, "top", ("latch_n", "latch_gate"), PTAP)
    comparator_row(canvas, tracks, "p", named(LATCH_P), LATCH_P_BOTTOM, "bottom", ("latch_p", "latch_gate"),
                   NTAP_LATCH)
    riser(canvas, tracks, LATCH_STRAPS["s"], nets["s"], ("latch_p", "latch_n", "logic_gate"))
    riser(canvas, tracks, LATCH_STRAPS["x"], nets["x"], ("latch_p", "latch_gate", "latch_n"))
    riser(canvas, tracks, LATCH_STRAPS["d"], nets["d"], ("latch_p", "latch_n"))
    canvas.flip = False


def comparator(layout):
    cell = layout.create_cell("faiqua_comparator")
    c = Canvas(layout, cell)
    tracks = Tracks(c)

    # latch: the tail on the axis, in two fingers so that it is symmetric, then the halves
    tail = [(-1.025, 0.5, 0.5, 2, ["vss", "tail", "vss"], "ck", False)]   # xmt
    comparator_row(c, tracks, "n", tail, LATCH_N_TOP, "top", ("latch_n", "latch_gate"), PTAP)
    latch_half(c, tracks, LEFT, False)
    latch_half(c, tracks, RIGHT, True)

    # clock gate, SR latch and buffers
    for k, ((wn, nets_n), (wp, nets_p), gate) in enumerate(LOGIC):
        x = -9.0 + COLUMN_PITCH * k - 0.425
        comparator_row(c, tracks, "n", [(x, wn, 0.15, 1, nets_n, gate, False)], LOGIC_N_BOTTOM, "bottom",
                       ("logic_n", "logic_gate"), PTAP)
        comparator_row(c, tracks, "p", [(x, wp, 0.15, 1, nets_p, gate, False)], LOGIC_P_TOP, "top",
                       ("logic_p", "logic_gate"), NTAP_LOGIC)
    for net, x in LOGIC_STRAPS.items():
        channels = ("logic_n", "logic_gate", "logic_p") if net != "out" else ("logic_n", "logic_p")
        riser(c, tracks, x, net, channels)
    # ck on the axis from the clock gate's inverter to the tail's gate bar and the reset pfets'
    # bars, joined in met1, so that it crosses on and op alike
    riser(c, tracks, 0.0, "ck", ("logic_p", "logic_n"), reach=[LATCH_P_BAR])
    via(c, 0.0, LATCH_N_BAR, "met1", "met3")
    via(c, 0.0, LATCH_P_BAR, "met1", "met3")
    c.box("met1", -3.05, LATCH_P_BAR - 0.165, 3.05, LATCH_P_BAR + 0.165)
    tracks.draw()

    # taps, wells, vdd joined at both edges
    tap(c, "p", -EDGE, PTAP[0], EDGE, PTAP[1])
    tap(c, "n", -EDGE, NTAP_LATCH[0], EDGE, NTAP_LATCH[1])
    tap(c, "n", -EDGE, NTAP_LOGIC[0], EDGE, NTAP_LOGIC[1])
    c.box("nwell", -EDGE - 0.5, 8.9, EDGE + 0.5, NTAP_LATCH[1] + 0.4)
    c.box("nwell", -EDGE - 0.5, NTAP_LOGIC[0] - 0.4, EDGE + 0.5, -5.0)
    for x in (-VDD_STRAP, VDD_STRAP):
        via(c, x, mid(NTAP_LATCH), "met1", "met3")
        via(c, x, mid(NTAP_LOGIC), "met1", "met3")
        strap(c, x, mid(NTAP_LOGIC), mid(NTAP_LATCH))

    # ports and inner nets
    c.label("met1", "vdd", 0.0, mid(NTAP_LATCH))
    c.label("met1", "vss", 0.0, mid(PTAP))
    c.label("met1", "inp", -2.625, LATCH_N_BAR)
    c.label("met1", "inn", 2.625, LATCH_N_BAR)
    c.label("met3", "ck", 0.0, 4.0)
    for net, x, channel in (("clk", 5.0, "logic_gate"), ("en", 8.0, "logic_gate"),
                            ("out", -9.5, "logic_n"), ("tail", 0.0, "latch_n"),
                            ("on", -6.2, "latch_gate"), ("op", 6.2, "latch_gate"),
                            ("q", -3.5, "logic_gate"), ("qb", -8.0, "logic_gate")):
        c.label("met2", net, x, CHANNELS[channel][net])
    return cell


# MAIN
CELLS = {"faiqua_bias": bias, "faiqua_capbank": capbank, "faiqua_comparator": comparator,
         "faiqua_opamp": opamp}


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
