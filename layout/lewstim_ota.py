#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lewstim_ota.py    Layout of the folded-cascode sink OTA
# ------------------------------------------------------------------------------
# Three device rows with their gates and diffusions brought out on Metal2
# straps to Metal3 tracks beside each row. Tracks of one net meet on a
# vertical Metal4 trunk left of the rows. The MIM capacitor stands left of
# the trunks, beside the input pair.

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}

PITCH     = 0.60    # Metal3 track and Metal4 trunk pitch
WIRE      = 0.20    # Metal2, Metal3 and Metal4 width
GAP       = 1.00    # Activ to Activ inside a row
TAP_GAP   = 1.80    # tap to device, keeps ThickGateOx off the tap
CLEAR     = 1.20    # row edge to its nearest track
ROW_GAP   = 2.40    # between the track groups of two rows
MIN_TRACK = 0.80    # shortest track, for the Metal3 area rule
WELL      = 0.62    # NWell and ThickGateOx past Activ

# ---------------------------------------------------------------- netlist
# Rows from the top. Each device is (name, w, l, ng, drain, gate, source);
# a tap is ("tap", net). Gates face the track group named by "gates".
# The input pair is drawn as two ng=2 halves a side, in the order ABBA, which
# LVS merges back into w=32u ng=4. Its well is tail, as the schematic ties the
# pair's bodies there, so it sits apart from the vdd well.

ROWS = [
    {"kind": "pmosHV", "well": "tail", "gates": "up", "devices": [
        ("tap", "tail"),
        ("xm1a", 16, 0.5, 2, "fa", "inp", "tail"),
        ("xm2a", 16, 0.5, 2, "fb", "inn", "tail"),
        ("xm2b", 16, 0.5, 2, "fb", "inn", "tail"),
        ("xm1b", 16, 0.5, 2, "fa", "inp", "tail"),
    ]},
    {"kind": "pmosHV", "well": "vdd", "gates": "down", "devices": [
        ("tap", "vdd"),
        ("xmt",   8,   2,   2, "tail", "vbp", "vdd"),
        ("xmb0",  4,   2,   1, "vbp",  "vbp", "vdd"),
        ("xmb1",  4,   2,   1, "vbn",  "vbp", "vdd"),
        ("xmb3",  2,   2,   1, "vcn",  "vbp", "vdd"),
        ("xmb6",  1,   3,   1, "vcp",  "vcp", "vdd"),
        ("tap", "vdd"),
        ("xmp1",  4,   2,   1, "sa",   "pm",  "vdd"),
        ("xmp2",  4,   2,   1, "sb",   "pm",  "vdd"),
        ("xmpc1", 8,   1,   1, "pm",   "vcp", "sa"),
        ("xmpc2", 8,   1,   1, "out",  "vcp", "sb"),
        ("xmeip", 2,   0.4, 1, "enb",  "en",  "vdd"),
        ("xmsw",  2,   0.4, 1, "ib",   "enb", "vbp"),
        ("xmpb",  1,   0.4, 1, "vbp",  "en",  "vdd"),
        ("xmpp",  1,   0.4, 1, "vcp",  "en",  "vdd"),
        ("xmpm",  1,   0.4, 1, "pm",   "en",  "vdd"),
        ("tap", "vdd"),
    ]},
    {"kind": "nmosHV", "well": None, "gates": "up", "devices": [
        ("tap", "vss"),
        ("xmn1", 10,  2,    2, "fa",  "vbn", "vss"),
        ("xmn2", 10,  2,    2, "fb",  "vbn", "vss"),
        ("xmc1", 10,  1,    1, "pm",  "vcn", "fa"),
        ("xmc2", 10,  1,    1, "out", "vcn", "fb"),
        ("tap", "vss"),
        ("xmb2", 5,   2,    1, "vbn", "vbn", "vss"),
        ("xmb5", 2.5, 2,    1, "vcp", "vbn", "vss"),
        ("xmb4", 1,   3,    1, "vcn", "vcn", "vss"),
        ("xmei", 1,   0.45, 1, "enb", "en",  "vss"),
        ("xmpn", 1,   0.45, 1, "vbn", "enb", "vss"),
        ("xmpc", 1,   0.45, 1, "vcn", "enb", "vss"),
        ("xmcl", 4,   0.45, 1, "out", "enb", "vss"),
        ("tap", "vss"),
    ]},
]

CAP   = {"w": 46, "l": 46, "top": "out", "bottom": "vss"}
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "en"]


# ---------------------------------------------------------------- helpers

def um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x0, y0, x1, y1, purpose=None):
        number, datatype = LAYERS[layer]
        index = self.layout.layer(number, datatype if purpose is None else purpose)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, net, x0, y0, x1, y1):
        number = LAYERS[layer][0]
        self.box(layer, x0, y0, x1, y1, purpose=2)
        text = self.layout.layer(number, 25)
        self.top.shapes(text).insert(db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def via(self, bottom, top, x, y, **params):
        params = {"vn_columns": 1, "vn_rows": 1, **params}
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, **params), x, y)

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda box: box.left)


def device_geometry(drawing, kind, w, l, ng):
    cell = drawing.pcell(kind, w=um(w), l=um(l), ng=ng)
    activ = db.DBox()
    for box in drawing.boxes(cell, "Activ"):
        activ += box
    stripes = [box for box in drawing.boxes(cell, "Metal1") if box.height() >= w / ng - 1e-6]
    gates = drawing.boxes(cell, "GatPoly")
    return cell, activ, stripes, gates


# ---------------------------------------------------------------- placement
# Devices are placed along x with their own coordinates kept relative to the
# row's Activ edge; y positions follow once every track group is counted.

def plan_row(drawing, row, x_start):
    up = row["gates"] == "up"
    height = max(entry[1] / entry[3] for entry in row["devices"] if entry[0] != "tap")
    items, terminals = [], []
    x = x_start
    previous = None
    for entry in row["devices"]:
        if previous is not None:
            x += TAP_GAP if "tap" in (previous, entry[0]) else GAP
        previous = entry[0]
        if entry[0] == "tap":
            tap = "ntap1" if row["kind"] == "pmosHV" else "ptap1"
            cell = drawing.pcell(tap, w=um(1), l=um(2))
            activ = drawing.boxes(cell, "Activ")[0]
            dy = (height - activ.height()) / 2 - activ.bottom
            items.append(("tap", cell, x - activ.left, dy))
            terminals.append((entry[1], "sd", x - activ.left + activ.center().x, dy + activ.center().y))
            x += activ.width()
            continue
        name, w, l, ng, drain, gate, source = entry
        cell, activ, stripes, gates = device_geometry(drawing, row["kind"], w, l, ng)
        dx = x - activ.left
        dy = -activ.bottom if up else height - activ.top
        items.append(("mos", cell, dx, dy))
        for index, stripe in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            yv = dy + (stripe.bottom + 0.105 if up else stripe.top - 0.105)
            terminals.append((net, "sd", dx + stripe.center().x, yv))
        poly_edge = dy + (gates[0].top if up else gates[0].bottom)
        bar = 0.30 if up else -0.30
        items.append(("bar", dx + gates[0].left, poly_edge, dx + gates[-1].right, poly_edge + bar))
        terminals.append((gate, "g", dx + (gates[0].left + gates[-1].right) / 2, poly_edge + bar / 2))
        x += activ.width()
    return {"row": row, "items": items, "terminals": terminals, "height": height, "x0": x_start, "x1": x}


def groups_of(plan):
    """Nets of the gate and diffusion track groups, in order of first use."""
    groups = {"g": [], "sd": []}
    for net, side, _, _ in plan["terminals"]:
        if net not in groups[side]:
            groups[side].append(net)
    return groups


# ---------------------------------------------------------------- drawing

def draw(rows, cap, ports, name):
    drawing = Drawing(name)
    plans = [plan_row(drawing, row, 0.0) for row in rows]

    # rows from the bottom, each with its track groups below and above
    y = 0.0
    tracks = []                                   # (net, y, x_min, x_max)
    for plan in reversed(plans):
        groups = groups_of(plan)
        up = plan["row"]["gates"] == "up"
        below, above = (groups["sd"], groups["g"]) if up else (groups["g"], groups["sd"])
        y0 = y + len(below) * PITCH + CLEAR
        plan["y0"] = y0
        plan["track_y"] = {}
        for k, net in enumerate(below):
            plan["track_y"][("sd" if up else "g", net)] = y0 - CLEAR - k * PITCH
        for k, net in enumerate(above):
            plan["track_y"][("g" if up else "sd", net)] = y0 + plan["height"] + CLEAR + k * PITCH
        y = y0 + plan["height"] + CLEAR + len(above) * PITCH + ROW_GAP

    # nets on more than one track, or on the capacitor, get a trunk
    count = {}
    for plan in plans:
        for side, net in plan["track_y"]:
            count[net] = count.get(net, 0) + 1
    trunk_nets = [net for net in count if count[net] > 1 or net in (cap["top"], cap["bottom"])]
    trunk_x = {net: -2.0 - k * PITCH for k, net in enumerate(trunk_nets)}
    trunk_span = {net: [] for net in trunk_nets}

    # devices, gate bars, wells and thick oxide
    for plan in plans:
        y0 = plan["y0"]
        runs, run = [], db.DBox()
        for item in plan["items"]:
            if item[0] == "bar":
                _, x0, ya, x1, yb = item
                drawing.box("GatPoly", x0, y0 + ya, x1, y0 + yb)
                continue
            kind, cell, dx, dy = item
            drawing.place(cell, dx, y0 + dy)
            if kind == "mos":
                run += cell.dbbox_per_layer(drawing.layout.layer(*LAYERS["Activ"])).moved(dx, y0 + dy)
            elif not run.empty():
                runs.append(run)
                run = db.DBox()
        if not run.empty():
            runs.append(run)

        # thick oxide over each run of devices between taps, one well a row
        bottom = min(box.bottom for box in runs) - WELL
        top = max(box.top for box in runs) + WELL
        for box in runs:
            drawing.box("ThickGateOx", box.left - WELL, bottom, box.right + WELL, top)
        if plan["row"]["well"]:
            drawing.box("NWell", plan["x0"] - WELL, bottom, plan["x1"] + WELL, top)

    # straps from each terminal to its track, tracks to trunks
    for plan in plans:
        reach = {}
        for net, side, x, yt in plan["terminals"]:
            yv = plan["y0"] + yt
            ytrack = plan["track_y"][(side, net)]
            if side == "g":
                drawing.via("GatPoly", "Metal2", x, yv)
                drawing.box("Metal1", x - 0.25, yv - 0.105, x + 0.25, yv + 0.105)
            else:
                drawing.via("Metal1", "Metal2", x, yv)
            drawing.box("Metal2", x - WIRE / 2, yv, x + WIRE / 2, ytrack)
            drawing.via("Metal2", "Metal3", x, ytrack)
            low, high = reach.get((side, net), (x, x))
            reach[(side, net)] = (min(low, x), max(high, x))
        for (side, net), (low, high) in reach.items():
            ytrack = plan["track_y"][(side, net)]
            if net in trunk_x:
                low = trunk_x[net]
                drawing.via("Metal3", "Metal4", low, ytrack)
                trunk_span[net].append(ytrack)
            high = max(high, low + MIN_TRACK)
            drawing.box("Metal3", low - 0.145, ytrack - WIRE / 2, high + 0.145, ytrack + WIRE / 2)
            tracks.append((net, ytrack, low, high))

    # capacitor left of the trunks, its top aligned with the top row
    top_row = plans[0]
    cap_cell = drawing.pcell("cmim", w=um(cap["w"]), l=um(cap["l"]))
    plate = cap_cell.dbbox()
    cap_x = min(trunk_x.values()) - 3.0 - plate.right
    cap_y = top_row["y0"] + top_row["height"] - plate.top
    drawing.place(cap_cell, cap_x, cap_y)
    y_bottom = cap_y + cap["l"] * 0.25
    y_top = cap_y + cap["l"] * 0.75
    xb = trunk_x[cap["bottom"]]
    drawing.box("Metal5", cap_x + plate.right - 1.0, y_bottom - 0.5, xb + 0.35, y_bottom + 0.5)
    drawing.via("Metal4", "Metal5", xb, y_bottom)
    trunk_span[cap["bottom"]].append(y_bottom)
    xt = trunk_x[cap["top"]]
    drawing.box("TopMetal1", cap_x + cap["w"] / 2, y_top - 1.0, xt, y_top + 1.0)
    drawing.via("Metal4", "TopMetal1", xt, y_top, vt1_columns=1, vt1_rows=1)
    trunk_span[cap["top"]].append(y_top)

    for net, span in trunk_span.items():
        x = trunk_x[net]
        drawing.box("Metal4", x - WIRE / 2, min(span) - 0.3, x + WIRE / 2, max(span) + 0.3)

    # port labels on the first track of each port
    for port in ports:
        net, ytrack, low, high = next(track for track in tracks if track[0] == port)
        drawing.label("Metal3", port, low - 0.145, ytrack - WIRE / 2, min(high, low + 1.0) + 0.145, ytrack + WIRE / 2)

    return drawing


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 800)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: lewstim_ota.py OUT.gds [PICTURE.png]", file=sys.stderr)
        return 2
    drawing = draw(ROWS, CAP, PORTS, "lewstim_ota")
    os.makedirs(os.path.dirname(os.path.abspath(arguments[0])), exist_ok=True)
    drawing.layout.write(arguments[0])
    if len(arguments) == 2:
        picture(arguments[0], arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
