#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lewstim_core.py    Layout of the trimmed bias and sink DAC
# ------------------------------------------------------------------------------

import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TM1_PIN     = (126, 2)
TM1_TEXT    = (126, 25)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)

GRID        = 0.005
STRIP       = 0.16    # source and drain Metal1 strips of the MOS PCells
FINGER_GAP  = 0.38    # strip pitch minus gate length
TRACK       = 0.30    # default Metal2 track width
TRACK_SPACE = 0.35
BUS         = 0.60    # default Metal3 bus width
BUS_SPACE   = 0.70
SWITCH_DROP = 1.00    # unit active bottom to switch active top
LU_REACH    = 20.0    # LU.b: every part of N+ active within 20 um of a substrate tie

# ---------------------------------------------------------------- vss return
# At full scale the DAC array sinks 1.10 mA (65 units at 16 uA and four
# replica units at 15.75 uA, 368 uA a row) into one vss pin at the left end
# of the TopMetal1 straps. Typical values from the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf are TopMetal1 0.018 Ohm/sq,
# Metal3 0.088 Ohm/sq, Via2 to Via4 9 Ohm and TopVia1 2.2 Ohm.
#   row rail         29 or more ties of 18 x 2 Via2, 0.25 Ohm at 13 uA    3 uV
#   Metal3           at most 5 um of 8 um strap, 0.055 Ohm at 13 uA       1 uV
#   stacks           288 of 18 x 3 Via3, 18 x 3 Via4, 8 x 8 TopVia1,
#                    0.37 Ohm at 4.5 uA                                    2 uV
#   TopMetal1        three 28 um straps take the units from 12 to 280 um
#                    out, 0.018 * (12 + 268 / 2) / 84 * 1.10 mA           34 uV
#   spine            an outer strap's 0.37 mA over 25 um of 20 um         8 uV
# The farthest unit sits 48 uV above the pin, 0.044 Ohm of shared resistance,
# with the Metal4 and Metal5 straps in parallel left out. The reference units'
# sources tap the middle strap 145 um out, where it is 26 uV up, so every unit
# lies between 24 uV below and 16 uV above the reference, under 0.02 % of unit
# current at 0.3 V of overdrive.
STRAP_WIDTH = 8.0
STRAP_PITCH = 10.0
SPINE_WIDTH = 20.0
PIN_SIZE    = 10.0


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(value / GRID)) * 5


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                             nm(max(x1, x2)), nm(max(y1, y2))))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Text(string, db.Trans(nm(x), nm(y))))

    def place(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not created")
            self.variants[key] = cell.cell_index()
        self.top.insert(db.CellInstArray(self.variants[key], db.Trans(nm(x), nm(y))))

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
        self.place("via_stack", snap(x), snap(y), b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)

    def write(self, path):
        self.layout.write(path)


def um(value):
    return f"{value:g}u"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    """One PCell, its strip nets left to right, and an optional series switch."""

    def __init__(self, name, w, l, ng, strips, gate, model="nmosHV",
                 switch=None, switch_strip=1, tied=False, gap=0.6):
        assert len(strips) == ng + 1, name
        self.name = name
        self.w = w
        self.l = l
        self.ng = ng
        self.strips = strips
        self.gate = gate
        self.model = model
        self.switch = switch          # (width, gate net, drain net)
        self.switch_strip = switch_strip
        self.tied = tied
        self.gap = gap
        self.x = 0.0

    @property
    def finger(self):
        return snap(self.w / self.ng)

    @property
    def length(self):
        return snap(self.ng * (self.l + FINGER_GAP) + 0.30)

    def strip_x(self, k):
        return snap(self.x + 0.07 + k * (self.l + FINGER_GAP))

    def gate_span(self):
        return (snap(self.x + 0.34),
                snap(self.x + 0.34 + (self.ng - 1) * (self.l + FINGER_GAP) + self.l))

    def track_nets(self, tap):
        """Nets this device needs in the channel below it."""
        nets = []
        for k, net in enumerate(self.strips):
            if self.switch and k == self.switch_strip:
                continue
            if net != tap:
                nets.append(net)
        if self.switch:
            nets += [self.switch[1], self.switch[2]]
        return nets


def dummy(name, w, l, ng, gap=0.6):
    return Device(name, w, l, ng, ["vss"] * (ng + 1), "vss", tied=True, gap=gap)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    """Devices side by side with a gate channel above and a Metal2 channel,
    a tap and a supply rail below. Metal1 spurs run vertically from every
    terminal to its Metal2 track, so the channels hold no Metal1 crossings."""

    def __init__(self, name, devices, tap="vss", x0=0.0):
        self.name = name
        self.devices = devices
        self.tap = tap
        x = x0
        for device in devices:
            device.x = snap(x)
            x += device.length + device.gap
        self.x0 = x0
        self.x1 = snap(x - devices[-1].gap)

    def gate_nets(self):
        return sorted({d.gate for d in self.devices if not d.tied})

    def channel_nets(self):
        switch_gates = sorted({d.switch[1] for d in self.devices if d.switch})
        others = sorted({n for d in self.devices for n in d.track_nets(self.tap)} - set(switch_gates))
        return switch_gates + others


class Wiring:
    def __init__(self, canvas, widths):
        self.canvas = canvas
        self.widths = widths
        self.segments = []    # (net, y, width, x1, x2)
        self.rails = []       # (net, y1, y2, x1, x2)
        self.last_tap = None  # tap net of the row drawn last

    def width(self, net):
        return self.widths.get(net, TRACK)

    def channel(self, nets, y_top):
        """Track centres from y_top downward."""
        centres = {}
        y = y_top
        for net in nets:
            width = self.width(net)
            centres[net] = snap(y - width / 2)
            y -= width + TRACK_SPACE
        return centres, y

    def frame(self, row, y_top):
        """Gate tracks, device origin, tallest finger, switch zone bottom,
        channel tracks and tap of a row whose top edge is y_top."""
        gate_tracks, y = self.channel(row.gate_nets(), y_top - 0.4)
        top_finger = max(d.finger for d in row.devices)
        y0 = snap(y - 0.3 - top_finger - 0.58)

        switches = [d for d in row.devices if d.switch]
        if switches:
            low = max(d.switch[0] for d in switches)
            zone_bottom = snap(y0 - SWITCH_DROP - low - 0.58)
        else:
            zone_bottom = snap(y0 - 0.18)
        channel_tracks, y = self.channel(row.channel_nets(), zone_bottom - 0.45)

        tap_height = 1.0 if row.tap == "vdd" else 0.6
        tap_y = snap(y - 0.25 - tap_height)
        return gate_tracks, y0, top_finger, zone_bottom, channel_tracks, tap_y, tap_height

    def draw_row(self, row, y_top, buses):
        c = self.canvas
        via_x = {}

        def land(net, channel, x):
            via_x.setdefault((channel, net), []).append(x)

        frame = self.frame(row, y_top)
        gate_tracks, y0, top_finger, zone_bottom, channel_tracks, tap_y, tap_height = frame

        # The tap of a vss row above also ties this row's top. A vss row with
        # none above whose tallest device reaches more than LU_REACH above its
        # own tap gets a second substrate tie over its gate channel, with its
        # own vss rail 0.35 um below the row's top edge.
        reach = y0 + top_finger - (tap_y + tap_height)
        if row.tap == "vss" and self.last_tap != "vss" and reach > LU_REACH:
            rail = self.width(row.tap)
            tie_mid = snap(y_top - 0.35 - rail / 2)
            self.draw_tap(row, snap(tie_mid - tap_height / 2), tap_height, tie_mid, None, buses)
            frame = self.frame(row, snap(tie_mid - rail / 2 - TRACK_SPACE + 0.4))
            gate_tracks, y0, top_finger, zone_bottom, channel_tracks, tap_y, tap_height = frame
        tap_mid = snap(tap_y + tap_height / 2)

        for d in row.devices:
            ws = d.finger
            c.place(d.model, d.x, y0, w=um(d.w), l=um(d.l), ng=d.ng)

            # gate bar
            g1, g2 = d.gate_span()
            top = snap(y0 + ws)
            c.box(GATPOLY, g1, top + 0.18, g2, top + 0.58)
            for k in range(d.ng):
                f1 = snap(d.x + 0.34 + k * (d.l + FINGER_GAP))
                count = max(1, min(6, int((d.l - 0.30) / 0.34) + 1))
                start = snap(f1 + d.l / 2 - (count * 0.34 - 0.18) / 2)
                for n in range(count):
                    cx = snap(start + n * 0.34)
                    c.box(CONT, cx, top + 0.30, cx + 0.16, top + 0.46)
            if d.tied:
                c.box(METAL1, d.x + 0.07, top + 0.25, g2, top + 0.51)
                c.box(METAL1, d.x + 0.07, top - 0.2, d.x + 0.23, top + 0.51)
            else:
                c.box(METAL1, g1, top + 0.25, g2, top + 0.51)
                sx = snap((g1 + g2) / 2 - 0.08)
                yc = gate_tracks[d.gate]
                c.box(METAL1, sx, top + 0.25, sx + STRIP, yc + 0.15)
                c.via("Metal1", "Metal2", sx + 0.08, yc)
                land(d.gate, "gate", sx + 0.08)

            # source and drain spurs
            for k, net in enumerate(d.strips):
                sx = d.strip_x(k)
                if d.switch and k == d.switch_strip:
                    c.box(METAL1, sx, y0 - SWITCH_DROP, sx + STRIP, y0)
                elif net == row.tap:
                    c.box(METAL1, sx, tap_mid, sx + STRIP, y0)
                else:
                    yc = channel_tracks[net]
                    c.box(METAL1, sx, yc - 0.15, sx + STRIP, y0)
                    c.via("Metal1", "Metal2", sx + 0.08, yc)
                    land(net, "channel", sx + 0.08)

            if d.switch:
                self.draw_switch(d, y0, channel_tracks, land)

        # One ThickGateOx box covers the whole row, because the PCells' own
        # boxes leave gaps narrower than TGO.e (0.86 um) between devices.
        margin = 0.62 if any(d.model == "pmosHV" for d in row.devices) else 0.4
        c.box(THICK_OXIDE, row.x0 - margin, zone_bottom - margin,
              row.x1 + margin, y0 + top_finger + 0.58 + margin)

        self.draw_tap(row, tap_y, tap_height, tap_mid, y0 + top_finger + 0.58, buses)

        # tracks
        for (channel, net), xs in via_x.items():
            centre = (gate_tracks if channel == "gate" else channel_tracks)[net]
            width = self.width(net)
            x1, x2 = min(xs), max(xs)
            if net in buses:
                x1 = min(x1, buses[net][0])
                x2 = max(x2, buses[net][0])
            c.box(METAL2, x1 - 0.3, centre - width / 2, x2 + 0.3, centre + width / 2)
            self.segments.append((net, centre, width, x1 - 0.3, x2 + 0.3))

        self.last_tap = row.tap
        return snap(tap_y - 0.6 if row.tap == "vss" else tap_y - 0.8)

    def draw_switch(self, d, y0, channel_tracks, land):
        c = self.canvas
        width, gate, drain = d.switch
        ox = snap(d.strip_x(d.switch_strip) - 0.07)
        sb = snap(y0 - SWITCH_DROP - width)
        c.place("nmosHV", ox, sb, w=um(width), l="0.45u", ng=1)

        # gate contact to the right, clear of the drain spur
        c.box(GATPOLY, ox + 0.34, sb - 0.58, ox + 1.90, sb - 0.18)
        c.box(CONT, ox + 1.55, sb - 0.46, ox + 1.71, sb - 0.30)
        c.box(METAL1, ox + 1.50, sb - 0.51, ox + 1.76, sb - 0.25)
        yc = channel_tracks[gate]
        c.box(METAL1, ox + 1.55, yc - 0.15, ox + 1.71, sb - 0.25)
        c.via("Metal1", "Metal2", ox + 1.63, yc)
        land(gate, "channel", ox + 1.63)

        yc = channel_tracks[drain]
        c.box(METAL1, ox + 0.90, yc - 0.15, ox + 1.06, sb)
        c.via("Metal1", "Metal2", ox + 0.98, yc)
        land(drain, "channel", ox + 0.98)

    def draw_tap(self, row, tap_y, tap_height, tap_mid, gate_top, buses):
        c = self.canvas
        length = snap(row.x1 - row.x0 + 1.0)
        tx = snap(row.x0 - 0.5)
        if row.tap == "vdd":
            c.place("ntap1", tx, tap_y, w=um(length), l=um(tap_height))
            c.box(NWELL, row.x0 - 1.2, tap_y - 0.5, row.x1 + 1.2, gate_top + 1.0)
        else:
            c.place("ptap1", tx, tap_y, w=um(length), l=um(tap_height))

        # supply rail over the tap
        rail = self.width(row.tap)
        r1, r2 = snap(tap_mid - rail / 2), snap(tap_mid + rail / 2)
        x = tx + 0.6
        while x < tx + length - 0.6:
            c.via("Metal1", "Metal2", x, tap_mid)
            x += 2.0
        bus = buses.get(row.tap)
        left = min(tx, bus[0] - bus[1] / 2) if bus else tx
        right = max(tx + length, bus[0] + bus[1] / 2) if bus else tx + length
        c.box(METAL2, left, r1, right, r2)
        self.rails.append((row.tap, r1, r2, left, right))


# ------------------------------------------------------------------------------
# Buses, straps and pins
# ------------------------------------------------------------------------------

def bus_fields(left_nets, right_nets, x_left, x_right, widths):
    buses = {}
    x = x_left
    for net in left_nets:
        width = widths.get(net, BUS)
        buses[net] = (snap(x - width / 2), width)
        x -= width + BUS_SPACE
    x = x_right
    for net in right_nets:
        width = widths.get(net, BUS)
        buses[net] = (snap(x + width / 2), width)
        x += width + BUS_SPACE
    return buses


def via_count(length, pitch=0.41):
    return max(1, int((length - 0.1) / pitch))


def top_via_count(length):
    return max(1, int((length - 1.0) / 0.84))


def draw_buses(canvas, wiring, buses, ports, pin_y):
    spans = {}
    for net, centre, width, x1, x2 in wiring.segments:
        if net in buses:
            spans.setdefault(net, []).append((centre, width))
    for net, y1, y2, x1, x2 in wiring.rails:
        if net in buses:
            spans.setdefault(net, []).append(((y1 + y2) / 2, y2 - y1))
    for net, (x, width) in buses.items():
        if net not in spans:
            raise RuntimeError(f"bus {net} meets no track")
        ys = [y for y, _ in spans[net]]
        top = max(ys) + 1.0
        bottom = min(ys + [pin_y]) - 1.0 if net in ports else min(ys) - 1.0
        canvas.box(METAL3, x - width / 2, bottom, x + width / 2, top)
        for y, track in spans[net]:
            canvas.via("Metal2", "Metal3", x, y, columns=via_count(width), rows=via_count(track))
        if net in ports:
            canvas.box(METAL3_PIN, x - width / 2, pin_y - 0.5, x + width / 2, pin_y + 0.5)
            canvas.text(METAL3_TEXT, net, snap(x), snap(pin_y))


def draw_vss_mesh(canvas, wiring, x1, x2, y1, y2, vss_bus, array_top):
    """Metal3 straps down the rows, Metal4 and Metal5 straps across to the vss
    bus, and TopMetal1 straps over the DAC array that carry the vss pin."""
    bus_x, bus_width = vss_bus
    left = bus_x - bus_width / 2
    columns = []
    x = x1
    while x + STRAP_WIDTH <= x2:
        columns.append((snap(x), snap(x + STRAP_WIDTH)))
        x += STRAP_PITCH
    for a, b in columns:
        canvas.box(METAL3, a, y1, b, y2)
        for net, r1, r2, start, end in wiring.rails:
            if net == "vss" and start <= a and end >= b:
                canvas.via("Metal2", "Metal3", (a + b) / 2, (r1 + r2) / 2,
                           columns=via_count(b - a - 0.4), rows=via_count(r2 - r1))

    right = columns[-1][1]
    rows = []
    y = y2 - STRAP_WIDTH
    while y >= y1:
        rows.append((snap(y), snap(y + STRAP_WIDTH)))
        y -= STRAP_PITCH
    for a, b in rows:
        for layer in (METAL4, METAL5):
            canvas.box(layer, left, a, right, b)
        for cx, w in [((p + q) / 2, q - p) for p, q in columns] + [(bus_x, bus_width)]:
            w = min(w, STRAP_WIDTH)
            canvas.via("Metal3", "Metal5", cx, (a + b) / 2, columns=via_count(w - 0.4), rows=3)
            if b <= array_top:
                canvas.via("Metal5", "TopMetal1", cx, (a + b) / 2,
                           top_columns=top_via_count(w), top_rows=top_via_count(STRAP_WIDTH))

    # TopMetal1 straps, three Metal5 straps wide, stay under the 30 um that
    # needs slits (Slt.c) and are joined at their left ends under the pin.
    covered = [(a, b) for a, b in rows if b <= array_top]
    for group in (covered[k:k + 3] for k in range(0, len(covered), 3)):
        canvas.box(TOPMETAL1, left, group[-1][0], right, group[0][1])
    canvas.box(TOPMETAL1, left, covered[-1][0], left + SPINE_WIDTH, covered[0][1])
    pin_y = snap((covered[-1][0] + covered[0][1]) / 2)
    canvas.box(TM1_PIN, left, pin_y - PIN_SIZE / 2, left + PIN_SIZE, pin_y + PIN_SIZE / 2)
    canvas.text(TM1_TEXT, "vss", snap(left + PIN_SIZE / 2), pin_y)


# ------------------------------------------------------------------------------
# lewstim_core
# ------------------------------------------------------------------------------

PORTS = ("vdd vss ibias trim4 trim3 trim2 trim1 trim0 half code5 code4 code3 code2 code1 code0 "
         "sink_en rep_en cg x sink rep vxref ib_ota ib_cmp").split()

TRACK_WIDTHS = {"vss": 1.2, "vdd": 1.2, "x": 1.0, "sink": 1.0}
BUS_WIDTHS   = {"vss": 3.0, "vdd": 2.0, "x": 2.0, "sink": 2.0}
RIGHT_BUSES  = ["x", "sink", "xr", "rep", "cg"]

# ---------------------------------------------------------------- DAC array
# Common-centroid placement of the 63 DAC units (d0a to d5af), the replica
# (q0 to q3) and the reference diode (ra, rb). Every group is point-symmetric
# about d0a, so linear gradients cancel in each code and in the replica.
DAC_GRID = """
    q0   d4a  d5a  d5b  d3a  d4b  d5c  d2a  d4c  d5d  d3b  d1a  d4d  d5e  d5f  q1   d5g  d4e  d5h  d5i  d5j  d4f  d2b
    d3c  d5k  d5l  d4g  d5m  d5n  d5o  d3d  d5p  d4h  ra   d0a  rb   d4p  d5af d3h  d5ae d5ad d5ac d4o  d5ab d5aa d3g
    d2d  d4n  d5z  d5y  d5x  d4m  d5w  q3   d5v  d5u  d4l  d1b  d3f  d5t  d4k  d2c  d5s  d4j  d3e  d5r  d5q  d4i  q2
"""

# gate line of each unit's series switch
SWITCH_GATE = {
    "d0a": "code0",
    "d1a": "code1", "d1b": "code1",
    "d2a": "code2", "d2b": "code2", "d2c": "code2", "d2d": "code2",
    "d3a": "code3", "d3b": "code3", "d3c": "code3", "d3d": "code3",
    "d3e": "code3", "d3f": "code3", "d3g": "code3", "d3h": "code3",
    "d4a": "code4", "d4b": "code4", "d4c": "code4", "d4d": "code4",
    "d4e": "code4", "d4f": "code4", "d4g": "code4", "d4h": "code4",
    "d4i": "code4", "d4j": "code4", "d4k": "code4", "d4l": "code4",
    "d4m": "code4", "d4n": "code4", "d4o": "code4", "d4p": "code4",
    "d5a": "code5", "d5b": "code5", "d5c": "code5", "d5d": "code5",
    "d5e": "code5", "d5f": "code5", "d5g": "code5", "d5h": "code5",
    "d5i": "code5", "d5j": "code5", "d5k": "code5", "d5l": "code5",
    "d5m": "code5", "d5n": "code5", "d5o": "code5", "d5p": "code5",
    "d5q": "code5", "d5r": "code5", "d5s": "code5", "d5t": "code5",
    "d5u": "code5", "d5v": "code5", "d5w": "code5", "d5x": "code5",
    "d5y": "code5", "d5z": "code5", "d5aa": "code5", "d5ab": "code5",
    "d5ac": "code5", "d5ad": "code5", "d5ae": "code5", "d5af": "code5",
    "q0": "rep_en", "q1": "rep_en", "q2": "rep_en", "q3": "rep_en",
    "ra": "vdd", "rb": "vdd",
}

SWITCH_DRAIN = {"d": "x", "q": "xr", "r": "vxref"}


def dac_unit(name):
    width = 17.72 if name.startswith("q") else 18.0
    switch = (2.0, SWITCH_GATE[name], SWITCH_DRAIN[name[0]])
    return Device("XM" + name, width, 5.0, 2, ["vss", name, "vss"], "vg", switch=switch)


def group(name):
    return name[:2] if name.startswith("d") else name[0]


def dac_rows(x0):
    grid = [line.split() for line in DAC_GRID.strip().splitlines()]
    names = [name for line in grid for name in line]
    assert sorted(names) == sorted(SWITCH_GATE), "DAC_GRID and SWITCH_GATE list other units"
    for r, line in enumerate(grid):
        for c, name in enumerate(line):
            twin = grid[len(grid) - 1 - r][len(line) - 1 - c]
            assert group(name) == group(twin), f"{name} and {twin} break the common centroid"

    rows = [[dummy(f"XDt{k}", 18.0, 5.0, 2) for k in range(len(grid[0]) + 2)]]
    for r, names in enumerate(grid):
        devices = [dummy(f"XDl{r}", 18.0, 5.0, 2)]
        devices += [dac_unit(name) for name in names]
        devices.append(dummy(f"XDr{r}", 18.0, 5.0, 2, gap=3.0))
        if r == 0:
            devices.append(Device("XMqc", 15.0, 0.45, 2, ["xr", "rep", "xr"], "cg"))
        if r == 1:
            devices.append(Device("XMc", 240.0, 0.45, 24, ["x", "sink"] * 12 + ["x"], "cg"))
        rows.append(devices)
    rows.append([dummy(f"XDb{k}", 18.0, 5.0, 2) for k in range(len(grid[0]) + 2)])
    return [Row(f"dac{k}", devices, x0=x0) for k, devices in enumerate(rows)]


# ---------------------------------------------------------------- trim array
# Every device here is built from 1 um x 12 um fingers. The input diode, the
# base and the two bias taps are split into one parallel part a row, so each
# row holds a slice of each and the rows' gradient averages out.
TRIM_PARTS = {
    "XMin": ("gin", [5, 5, 5, 5, 5, 5, 5, 6]),
    "XMtb": ("tb",  [6, 6, 6, 6, 6, 6, 7, 7]),
    "XMbo": ("bo",  [2, 3, 2, 3, 2, 3, 3, 2]),
    "XMbc": ("bc",  [3, 2, 3, 2, 3, 2, 3, 2]),
}

TRIM_UNITS = ([(f"t4{c}", "trim4") for c in "abcdefghijklmnop"]
              + [(f"t3{c}", "trim3") for c in "abcdefgh"]
              + [(f"t2{c}", "trim2") for c in "abcd"]
              + [(f"t1{c}", "trim1") for c in "ab"]
              + [("t0a", "trim0"), ("th", "half")])


def trim_rows(x0):
    count = len(TRIM_PARTS["XMin"][1])
    dealt = [TRIM_UNITS[k::count] for k in range(count)]
    rows = []
    for r in range(count):
        def part(name):
            drain, fingers = TRIM_PARTS[name]
            ng = fingers[r]
            strips = ["vss" if k % 2 == 0 else drain for k in range(ng + 1)]
            return Device(f"{name}{r}", float(ng), 12.0, ng, strips, "gin")

        def unit(name, gate):
            length = 24.0 if name == "th" else 12.0
            return Device("XM" + name, 1.0, length, 1, [name, "vss"], "gin",
                          switch=(0.5, gate, "tsum"), switch_strip=0)

        units = [unit(name, gate) for name, gate in dealt[r]]
        half = (len(units) + 1) // 2
        devices = [dummy(f"XDtl{r}", 1.0, 12.0, 1), part("XMin")] + units[:half]
        devices += [part("XMtb")] + units[half:] + [part("XMbo"), part("XMbc"), dummy(f"XDtr{r}", 1.0, 12.0, 1)]
        rows.append(Row(f"trim{r}", devices, x0=x0))
    return rows


# ---------------------------------------------------------------- bias devices
def bias_rows(x0):
    pmos = [
        Device("XMpd",  16.0, 2.0, 2, ["vdd", "leg", "vdd"], "leg", model="pmosHV", gap=1.4),
        Device("XMpo1", 16.0, 2.0, 2, ["vdd", "vg", "vdd"],  "leg", model="pmosHV", gap=1.4),
        Device("XMpo2", 16.0, 2.0, 2, ["vdd", "vg", "vdd"],  "leg", model="pmosHV", gap=1.4),
        Device("XMpv",   4.0, 2.0, 1, ["vdd", "vc"],         "leg", model="pmosHV", gap=1.4),
    ]
    nmos = [
        Device("XMic",  8.0,  1.0,  2, ["gin", "ibias", "gin"],  "ibias", gap=1.0),
        Device("XMtc",  8.0,  1.0,  2, ["tsum", "leg", "tsum"],  "ibias", gap=1.0),
        Device("XStb",  2.0,  0.45, 1, ["tb", "tsum"],           "vdd",   gap=1.0),
        Device("XMboc", 4.0,  1.0,  1, ["bo", "bos"],            "ibias", gap=1.0),
        Device("XSbo",  1.0,  0.45, 1, ["bos", "ib_ota"],        "sink_en", gap=1.0),
        Device("XMbcc", 4.0,  1.0,  1, ["bc", "bcs"],            "ibias", gap=1.0),
        Device("XSbc",  1.0,  0.45, 1, ["bcs", "ib_cmp"],        "rep_en", gap=1.0),
        Device("XMrc",  10.0, 1.0,  1, ["vxref", "vg"],          "vc",    gap=1.0),
        Device("XMca",  1.25, 1.0,  1, ["vq", "vc"],             "vc",    gap=1.0),
        Device("XMcb",  0.5,  4.0,  1, ["vss", "vq"],            "vc",    gap=1.0),
    ]
    return [Row("pmos", pmos, tap="vdd", x0=x0), Row("bias", nmos, x0=x0)]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def bused_nets(rows):
    seen = {}
    for row in rows:
        for net in row.gate_nets() + row.channel_nets() + [row.tap]:
            seen[net] = seen.get(net, 0) + 1
    return sorted(net for net, count in seen.items() if count > 1 or net in PORTS)


def build(path):
    canvas = Canvas("lewstim_core")
    array = dac_rows(0.0)
    rows = bias_rows(0.0) + trim_rows(0.0) + array
    x_right = max(row.x1 for row in rows)

    nets = bused_nets(rows)
    left = ["vss", "vdd"] + [n for n in nets if n not in RIGHT_BUSES + ["vss", "vdd"]]
    right = [n for n in RIGHT_BUSES if n in nets]
    buses = bus_fields(left, right, -2.0, x_right + 2.0, BUS_WIDTHS)

    wiring = Wiring(canvas, TRACK_WIDTHS)
    y = 0.0
    for row in rows:
        if row is array[0]:
            array_top = y
        y = wiring.draw_row(row, y, buses)
        if row.tap == "vdd":
            y -= 1.5

    bottom = snap(y - 1.0)
    pin_y = snap(bottom - 1.5)
    draw_buses(canvas, wiring, buses, set(PORTS) - {"vss"}, pin_y)
    draw_vss_mesh(canvas, wiring, -0.5, x_right + 0.5, bottom, -0.5, buses["vss"], array_top)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    canvas.write(path)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: lewstim_core.py OUTPUT.gds [PICTURE.png]")
    build(sys.argv[1])
    if len(sys.argv) == 3:
        picture(sys.argv[1], sys.argv[2])
