import klayout.db as db

from primitives import Drawing, mos_width

OUTPUT = "build/gds/heastep_sampler.gds"

drawing = Drawing("heastep_sampler")
box, square, via, stack, label, place = (drawing.box, drawing.square, drawing.via, drawing.stack,
                                         drawing.label, drawing.place)

TRACK = 0.6
SPINE = 0.7
GAP = 0.6

# placement table, rows from the bottom up, each right-aligned on the spine column
# device: instance, type, w, l, fingers, source, gate, drain; ("gap", um) spaces a group
# groups: tie net and devices; a group tied to something other than VSS sits in its own NWell
ROWS = [
    {"name": "switch", "sd": ["bot", "VIN", "VOUT"], "gates": ["trk", "gate"], "groups": [
        ("VSS", [("xbotm", "nmos", 2, 0.13, 1, "VIN", "trk", "bot"),
                 ("gap", 2.0),
                 ("xsw", "nmos", 14, 0.13, 4, "VIN", "gate", "VOUT")])]},
    {"name": "thick", "thick": True, "sd": ["bot", "gate", "VDDS"],
     "gates": ["cbdn", "pdly", "trkb", "gdly", "gate"], "groups": [
        ("VSS", [("xbotn", "nmosHV", 2, 0.45, 1, "VSS", "cbdn", "bot"),
                 ("xpdh", "nmosHV", 6, 0.45, 1, "VSS", "pdly", "gate"),
                 ("xpd", "nmosHV", 6, 0.45, 1, "VSS", "trkb", "gate")]),
        ("top", [("xgate", "pmosHV", 6, 0.45, 1, "top", "gdly", "gate"),
                 ("xchg", "pmosHV", 2, 0.45, 1, "top", "gate", "VDDS")])]},
    {"name": "nmos", "sd": ["trkb1", "trkb", "gdly", "pgate"], "gates": ["TRACK", "trk", "gd1"], "groups": [
        ("VSS", [("xbleed", "nmos", 0.15, 20, 1, "VSS", "pgate", "pgate"),
                 ("xtinn", "nmos", 0.74, 1, 1, "VSS", "TRACK", "trkb1"),
                 ("xholdn", "nmos", 0.74, 0.5, 1, "VSS", "trk", "trkb"),
                 ("xgd2n", "nmos", 0.74, 0.5, 1, "VSS", "gd1", "gdly")])]},
    {"name": "pmos", "sd": ["VIN", "bot", "trkb1", "trkb", "gdly"], "gates": ["TRACK", "trk", "gd1", "pgate"], "groups": [
        ("VDDS", [("xbotp", "pmos", 2, 0.13, 1, "VIN", "pgate", "bot"),
                  ("gap", 1.0),
                  ("xtinp", "pmos", 1.12, 0.13, 1, "VDDS", "TRACK", "trkb1"),
                  ("xholdp", "pmos", 4.48, 0.13, 4, "VDDS", "trk", "trkb"),
                  ("xgd2p", "pmos", 1.12, 0.13, 1, "VDDS", "gd1", "gdly")])]},
]

# phase gates, left to right: instance, cell, pins as (x, y, net, side); inputs drop to the pmos
# row's tracks, outputs rise to the tracks above, and a local net stays on Metal2 inside the row
LOGIC = [
    ("xtbuf", "sg13g2_inv_2", [(0.445, 1.685, "trkb1", "down"), (1.3, 1.685, "trk", "up")]),
    ("xgd1", "sg13g2_inv_1", [(0.465, 1.685, "trkb", "down"), (0.97, 2.9, "gd1", "up")]),
    ("xgd3", "sg13g2_inv_1", [(0.465, 1.685, "gdly", "down"), (0.97, 2.9, "gd3", "local")]),
    ("xgd4", "sg13g2_inv_1", [(0.465, 1.685, "gd3", "local"), (0.97, 2.9, "pdly", "up")]),
    ("xdly1", "sg13g2_inv_1", [(0.465, 1.685, "trk", "down"), (0.97, 2.9, "dly1", "local")]),
    ("xdly2", "sg13g2_inv_1", [(0.465, 1.685, "dly1", "local"), (0.97, 2.9, "dly2", "local")]),
    ("xcbdn", "sg13g2_nor2_1", [(0.515, 1.685, "trk", "down"), (1.41, 1.685, "dly2", "local"),
                                (1.41, 2.9, "cbdn", "up")]),
    ("xpgate", "sg13g2_nand2_1", [(1.435, 1.685, "trk", "down"), (0.475, 1.685, "dly2", "local"),
                                  (0.96, 2.9, "pgd", "up")]),
]
LOGIC_TRACKS = ["trk", "gd1", "pdly", "cbdn", "pgate", "pgd"]
LOCAL_Y = 2.3

# spines: the boosted gate first, next to the switch, and pgate last, beside VDDS alone, because an
# edge coupled from TRACK or trk lifts pgate over VDDS; VSS and VIN on the left edge
SPINES = ["gate", "bot", "trkb", "gdly", "pdly", "cbdn", "trk", "trkb1", "gd1", "TRACK", "VDDS", "pgate"]
PORTS = {"VIN", "VOUT", "TRACK", "VDDS", "VSS"}
PROBED = {"gate", "bot", "trk", "pgate"}


def layer_boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(drawing.layer[name])).merged()
    return sorted((p.bbox().to_dtype(drawing.layout.dbu) for p in region.each()), key=lambda b: b.left)


def group_width(devices):
    total, first = 0.0, True
    for entry in devices:
        if entry[0] == "gap":
            total += entry[1]
            continue
        total += (0 if first else GAP) + mos_width(entry[2], entry[3], entry[4])
        first = False
    return total


# horizontal extent: every row ends at RIGHT, the spine column starts past it
WELL_GAP = 1.8
widths = []
for row in ROWS:
    widths.append(sum(group_width(devices) for _, devices in row["groups"]) + WELL_GAP * (len(row["groups"]) - 1))
logic_width = sum(drawing.cell_width(cell) for _, cell, _ in LOGIC)
LEFT = 2.2
RIGHT = LEFT + 0.6 + max(widths + [logic_width])
spine_x = {net: RIGHT + 1.2 + SPINE * n for n, net in enumerate(SPINES)}
spine_x.update({"VIN": 0.6, "VSS": 1.3})
COLUMN_END = max(spine_x.values()) + 0.6
attach = {net: [] for net in spine_x}
tracks = []  # [net, y, xs]


def new_tracks(names, y0):
    found = {}
    for n, net in enumerate(names):
        found[net] = [net, y0 + TRACK * n, []]
        tracks.append(found[net])
    return found


def tie_to_spine(net, x_from, y):
    sx = spine_x[net]
    box("Metal1", min(x_from, sx - 0.19), y - 0.3, max(x_from, sx + 0.19), y + 0.3)
    attach[net].append(("tie", y))


# device rows
y = 0.0
for row in ROWS:
    first_track = y + 1.35
    sd = new_tracks(row["sd"], first_track)
    active = first_track + TRACK * (len(row["sd"]) - 1) + 0.6
    tallest = max(e[2] / e[4] for _, devices in row["groups"] for e in devices if e[0] != "gap")
    gates = new_tracks(row["gates"], active + tallest + 0.9)
    row["sd_tracks"], row["gate_tracks"] = sd, gates

    cursor = RIGHT - widths[ROWS.index(row)]
    extents = []
    for tie, devices in row["groups"]:
        low = cursor
        first = True
        for entry in devices:
            if entry[0] == "gap":
                cursor += entry[1]
                continue
            name, kind, w, l, fingers, source, gate, drain = entry
            cursor += 0 if first else GAP
            first = False
            x = cursor
            cell = place(kind, x, active, w=f"{w}u", l=f"{l}u", ng=str(fingers))
            cursor += mos_width(w, l, fingers)

            # source and drain strips down to their tracks or to the tie
            strips = [b.center().x + x for b in layer_boxes(cell, "Metal1")]
            bottom = active + min(b.bottom for b in layer_boxes(cell, "Metal1"))
            for n, sx in enumerate(strips):
                net = source if n % 2 == 0 else drain
                if net == tie:
                    box("Metal1", sx - 0.08, y + 0.5, sx + 0.08, bottom + 0.1)
                else:
                    ty = sd[net][1]
                    box("Metal1", sx - 0.08, ty, sx + 0.08, bottom + 0.1)
                    via(1, sx, ty)
                    sd[net][2].append(sx)

            # gate heads: one contact per finger above the channel
            polys = layer_boxes(cell, "GatPoly")
            top_edge = active + max(b.top for b in polys) - 0.18
            centres = [b.center().x + x for b in polys]
            half = min(max(l, 0.3), 0.6) / 2
            box("GatPoly", centres[0] - half, top_edge + 0.13, centres[-1] + half, top_edge + 0.55)
            for cx in centres:
                box("GatPoly", cx - min(l, 0.6) / 2, top_edge, cx + min(l, 0.6) / 2, top_edge + 0.2)
                square("Cont", cx, top_edge + 0.35, 0.08)
            box("Metal1", centres[0] - 0.13, top_edge + 0.22, centres[-1] + 0.13, top_edge + 0.48)
            middle = centres[len(centres) // 2]
            if gate not in gates:
                # a diode: its gate head joins its own drain strip
                dx = strips[1]
                box("Metal1", centres[0] - 0.13, top_edge + 0.22, dx + 0.08, top_edge + 0.48)
                box("Metal1", dx - 0.08, bottom + 0.1, dx + 0.08, top_edge + 0.48)
                continue
            ty = gates[gate][1]
            box("Metal1", middle - 0.1, top_edge + 0.22, middle + 0.1, ty)
            via(1, middle, ty)
            gates[gate][2].append(middle)
        extents.append((tie, low, cursor))
        cursor += WELL_GAP

    # ties along the row: a substrate tie under VSS groups, an NWell tie inside the others' well
    for tie, low, high in extents:
        if tie == "VSS":
            place("ptap1", low - 0.3, y + 0.11, w=f"{high - low + 0.6:.2f}u", l="0.78u")
            tie_to_spine("VSS", low, y + 0.5)
        else:
            place("ntap1", low - 0.3, y, w=f"{high - low + 0.6:.2f}u", l="1u")
            margin = 0.7 if row.get("thick") else 0.6
            box("NWell", low - margin, y - 0.3, high + margin, active + tallest + margin)
            # the pmos implants of one well merge into one region
            box("pSD", low - 0.18, active - 0.4, high + 0.18, active + tallest + 0.4)
            if tie in spine_x:
                tie_to_spine(tie, high, y + 0.5)
            else:
                row["tie_wire"] = (high, y + 0.5)
    if row.get("thick"):
        low, high = extents[0][1], extents[-1][2]
        box("ThickGateOx", low - 0.9, active - 0.8, high + 0.9, active + tallest + 0.9)
    row["base"], row["active"] = y, active
    y = max(entry[1] for entry in gates.values()) + 0.6

# phase gates, right-aligned, their pins dropping to the pmos row's tracks
pmos = ROWS[3]
below = {**pmos["sd_tracks"], **pmos["gate_tracks"]}
base = y + 0.4
above = new_tracks(LOGIC_TRACKS, base + 4.6)
local = {}
x = RIGHT - logic_width
for name, kind, pins in LOGIC:
    width = drawing.stdcell(kind, x, base)
    for px, py, net, side in pins:
        cx, cy = x + px, base + py
        square("Via1", cx, cy, 0.095)
        square("Metal2", cx, cy, 0.19)
        if side == "local":
            box("Metal2", cx - 0.1, min(cy, base + LOCAL_Y), cx + 0.1, max(cy, base + LOCAL_Y))
            local.setdefault(net, []).append(cx)
            continue
        square("Via2", cx, cy, 0.095)
        square("Metal3", cx, cy, 0.145)
        entry = below[net] if side == "down" else above[net]
        box("Metal3", cx - 0.11, cy, cx + 0.11, entry[1])
        via(2, cx, entry[1])
        entry[2].append(cx)
    x += width
for net, xs in local.items():
    box("Metal2", min(xs) - 0.1, base + LOCAL_Y - 0.1, max(xs) + 0.1, base + LOCAL_Y + 0.1)
box("Metal1", RIGHT - logic_width, base - 0.22, RIGHT, base + 0.22)
box("Metal1", RIGHT - logic_width, base + 3.56, RIGHT, base + 4.0)
tie_to_spine("VSS", RIGHT - logic_width, base)
box("Metal1", RIGHT, base + 3.56, spine_x["VDDS"] + 0.19, base + 4.0)
attach["VDDS"].append(("tie", base + 3.78))

# gate resistor above the logic tracks, lying along x: its right end on pgate, its left on pgd
top_track = max(entry[1] for entry in above.values())
res_y = top_track + 1.3
res_right = max(spine_x["pgate"] - 1.0, 39.2)
index = drawing.layout.add_pcell_variant(drawing.kit, drawing.kit.layout().pcell_id("rppd"),
                                         {"w": "0.5u", "l": "38u", "b": "0"})
drawing.top.insert(db.DCellInstArray(index, db.DTrans(db.DTrans.R90, db.DVector(res_right, res_y - 0.25))))
for net, ex in (("pgate", res_right + 0.28), ("pgd", res_right - 38.28)):
    ty = above[net][1]
    box("Metal1", ex - 0.15, ty, ex + 0.15, res_y)
    via(1, ex, ty)
    above[net][2].append(ex)

# switch tracks reach the ports: VIN to the left edge, VOUT to the right edge
switch = ROWS[0]["sd_tracks"]
switch["VIN"][2].append(0.0)

# boost capacitor beside the thick-oxide row, its top plate to the well tie of the gate connect
thick = ROWS[1]
tie_x, tie_y = thick["tie_wire"]
top_x = COLUMN_END + 0.4
MIM_X = top_x + 1.9
MIM_Y = tie_y - 1.3
box("Metal1", tie_x, tie_y - 0.3, top_x + 0.19, tie_y + 0.3)
stack(top_x, tie_y, 1, 4)
square("Metal5", top_x, tie_y, 0.31)
square("TopVia1", top_x, tie_y, 0.21)
box("TopMetal1", top_x - 0.82, tie_y - 0.82, MIM_X + 1.5, tie_y + 0.82)
place("cmim", MIM_X, MIM_Y, w="22u", l="22u")
# bottom plate across the spine column on Metal5
bot_y = thick["active"] + 3.0
box("Metal5", spine_x["bot"] - 0.19, bot_y - 0.4, MIM_X, bot_y + 0.4)
stack(spine_x["bot"], bot_y, 3, 4)
attach["bot"].append(("high", bot_y))
RIGHT_EDGE = MIM_X + 22.6 + 0.4
switch["VOUT"][2].append(RIGHT_EDGE)

# tracking capacitor over the empty corner left of the pmos row: top plate to trk, bottom plate to VSS
trk_track = pmos["gate_tracks"]["trk"]
cap_x = spine_x["VSS"] + 2.0
cap_y = trk_track[1] - 1.8
place("cmim", cap_x, cap_y, w="3.6u", l="3.6u")
pad_x = cap_x + 3.6 + 1.3
trk_track[2].append(pad_x)
stack(pad_x, trk_track[1], 2, 4)
square("Metal5", pad_x, trk_track[1], 0.31)
square("TopVia1", pad_x, trk_track[1], 0.21)
box("TopMetal1", cap_x + 1.0, trk_track[1] - 0.82, pad_x + 0.82, trk_track[1] + 0.82)
strap_y = cap_y + 0.2
box("Metal5", spine_x["VSS"] - 0.19, strap_y - 0.4, cap_x, strap_y + 0.4)
stack(spine_x["VSS"], strap_y, 3, 4)
attach["VSS"].append(("high", strap_y))

# tracks, each reaching its spine
for net, ty, xs in tracks:
    if net in spine_x and xs:
        xs.append(spine_x[net])
        attach[net].append(("track", ty))
    if xs:
        box("Metal2", min(xs) - 0.15, ty - 0.15, max(max(xs) + 0.15, min(xs) + 0.86), ty + 0.15)
        if net in PROBED:
            label("Metal2", net, (min(xs) + max(xs)) / 2, ty)
for net, points in attach.items():
    if not points:
        continue
    sx = spine_x[net]
    ys = [py for _, py in points]
    box("Metal3", sx - 0.15, min(ys) - 0.19, sx + 0.15, max(ys) + 0.19)
    for kind, py in points:
        if kind == "tie":
            stack(sx, py, 1, 2)
        elif kind == "track":
            via(2, sx, py)
    if net in PORTS:
        label("Metal3", net, sx, (min(ys) + max(ys)) / 2)
label("Metal2", "VOUT", RIGHT_EDGE - 0.3, switch["VOUT"][1])
label("Metal1", "top", tie_x + 1.0, tie_y)

drawing.write(OUTPUT)
