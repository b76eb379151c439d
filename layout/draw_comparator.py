from primitives import Drawing, mos_width

OUTPUT = "build/gds/heastep_comparator.gds"

drawing = Drawing("heastep_comparator")
box, square, via, stack, label, place = (drawing.box, drawing.square, drawing.via, drawing.stack,
                                         drawing.label, drawing.place)

TRACK = 0.6
SPINE = 0.7


# placement table: instance, type, w, l, fingers, source, gate, drain, mirrored
# Each row's core is centred on one axis; left and right lists run outwards from it.
ROWS = [
    {"name": "tail_high_a", "tap": "VSS", "sd": ["tailh"], "gates": ["bias"], "core": [
        ("xth_a", "nmos", 12, 1, 24, "VSS", "bias", "tailh", False)]},
    {"name": "tail_high_b", "tap": "VSS", "sd": ["tailh"], "gates": ["bias"], "core": [
        ("xth_b", "nmos", 12, 1, 24, "VSS", "bias", "tailh", False)]},
    {"name": "tail_low", "tap": "VSS", "sd": ["taill", "bias"], "gates": ["bias"], "core": [
        ("xtl", "nmos", 6.5, 1, 13, "VSS", "bias", "taill", False),
        ("xdiode", "nmos", 0.5, 1, 1, "VSS", "bias", "bias", False)]},
    {"name": "pair_lower", "tap": "VSS", "sd": ["taill", "outn", "tail", "outp", "tailh"],
     "gates": ["enl", "enh", "VSS.a", "INP", "INN", "VSS.b"], "core": [
        ("dummy_lower_left", "nmos", 9, 1, 1, "VSS", "VSS", "VSS", False),
        ("xinn1", "nmos", 9, 1, 1, "tail", "INN", "outp", False),
        ("xinp1", "nmos", 9, 1, 1, "tail", "INP", "outn", True),
        ("xinp2", "nmos", 9, 1, 1, "tail", "INP", "outn", False),
        ("xinn2", "nmos", 9, 1, 1, "tail", "INN", "outp", True),
        ("dummy_lower_right", "nmos", 9, 1, 1, "VSS", "VSS", "VSS", False)], "right": [
        ("gap", 1.5),
        ("xswl", "nmos", 2, 0.13, 1, "taill", "enl", "tail", False),
        ("xswh", "nmos", 6, 0.13, 1, "tailh", "enh", "tail", False)]},
    {"name": "pair_upper", "tap": "VSS", "sd": ["VSS.a", "outn", "tail", "outp", "VSS.b"], "gates": ["VSS.a", "INP", "INN", "VSS.b"], "core": [
        ("dummy_upper_left", "nmos", 9, 1, 1, "VSS", "VSS", "VSS", False),
        ("xinp3", "nmos", 9, 1, 1, "tail", "INP", "outn", False),
        ("xinn3", "nmos", 9, 1, 1, "tail", "INN", "outp", True),
        ("xinn4", "nmos", 9, 1, 1, "tail", "INN", "outp", False),
        ("xinp4", "nmos", 9, 1, 1, "tail", "INP", "outn", True),
        ("dummy_upper_right", "nmos", 9, 1, 1, "VSS", "VSS", "VSS", False)]},
    {"name": "loads", "tap": "VDDA", "sd": ["VSS.a", "dinn|dinp", "outn|outp", "rstb|setb", "VSS.b", "bias"],
     "gates": ["STROBE", "VSS.a", "setb", "rstb", "VSS.b", "loadh", "enl"], "core": [
        ("xrsn", "pmos", 0.6, 0.13, 1, "VDDA", "enl", "outn", False),
        ("xlhn", "pmos", 1.8, 1, 1, "VDDA", "loadh", "outn", False),
        ("xlln", "pmos", 0.9, 2, 1, "VDDA", "VSS", "outn", False),
        ("xrdn", "pmos", 0.5, 0.13, 1, "VDDA", "STROBE", "dinn", False),
        ("xron", "pmos", 0.5, 0.13, 1, "VDDA", "STROBE", "rstb", False),
        ("xcpn", "pmos", 1, 0.2, 1, "VDDA", "setb", "rstb", False),
        ("xcpp", "pmos", 1, 0.2, 1, "VDDA", "rstb", "setb", True),
        ("xrop", "pmos", 0.5, 0.13, 1, "VDDA", "STROBE", "setb", True),
        ("xrdp", "pmos", 0.5, 0.13, 1, "VDDA", "STROBE", "dinp", True),
        ("xllp", "pmos", 0.9, 2, 1, "VDDA", "VSS", "outp", True),
        ("xlhp", "pmos", 1.8, 1, 1, "VDDA", "loadh", "outp", True),
        ("xrsp", "pmos", 0.6, 0.13, 1, "VDDA", "enl", "outp", True)], "left": [
        ("xrep", "pmos", 0.5, 10, 1, "VDDA", "VSS", "bias", False)]},
    {"name": "latch", "tap": "VSS", "sd": ["VSS.a", "rstb|setb", "dinn|dinp", "ltail", "VSS.b"],
     "gates": ["VSS.a", "outn|outp", "VSS.b", "setb", "rstb", "VSS.c", "STROBE", "enh", "valid", "ZERO|ONE"],
     "core": [
        ("xcnn", "nmos", 1.5, 0.2, 1, "dinn", "setb", "rstb", False),
        ("xinn", "nmos", 2, 1, 1, "ltail", "outn", "dinn", False),
        ("xtail", "nmos", 2, 0.13, 1, "VSS", "STROBE", "ltail", False),
        ("xinp", "nmos", 2, 1, 1, "ltail", "outp", "dinp", True),
        ("xcnp", "nmos", 1.5, 0.2, 1, "dinp", "rstb", "setb", True)]},
]

# standard cells, mirrored about the axis through the valid gate: instance, cell, mirrored, pins as (x, y, net, side)
# a filler on each side of the valid gate keeps the inverters' pins clear of its own
LOGIC_LEFT = [
    ("xfill_left", "sg13g2_fill_4", True, []),
    ("xinvr", "sg13g2_inv_1", True, [(0.465, 1.685, "rstb", "down"), (0.97, 2.9, "ZERO", "down")]),
    ("xgateh", "sg13g2_nor2b_1", False, [(0.445, 1.685, "EN_HIGH", "up"), (1.895, 1.685, "valid", "down"), (1.895, 2.9, "enh", "up")]),
    ("xgatelh", "sg13g2_nor2b_1", False, [(0.445, 1.685, "EN_LOW", "up"), (1.895, 1.685, "EN_HIGH", "up", 1.3), (1.895, 2.9, "loadh", "up")]),
    ("xgatel", "sg13g2_nor2b_1", False, [(0.445, 1.685, "EN_LOW", "up"), (1.895, 1.685, "valid", "down"), (1.895, 2.9, "enl", "up")]),
]
LOGIC_CENTRE = ("xvalid", "sg13g2_nand2_1", False, [(0.475, 1.685, "rstb", "down"), (1.435, 1.685, "setb", "down"), (0.96, 2.9, "valid", "down")])
LOGIC_RIGHT = [
    ("xfill_right", "sg13g2_fill_4", False, []),
    ("xinvs", "sg13g2_inv_1", False, [(0.465, 1.685, "setb", "down"), (0.97, 2.9, "ONE", "down")]),
]
LOGIC_TRACKS = ["EN_LOW", "enl", "loadh", "EN_HIGH", "enh"]

# spines: short ones beside the axis for the pairs, the others in a column on the right
SPINES = ["VSS", "tailh", "taill", "bias", "VDDA", "enl", "enh", "loadh"]
LOCAL = {"tail": 0.0, "STROBE": 0.0, "rstb": -1.0, "setb": 1.0, "dinn": -2.0, "dinp": 2.0, "outn": -5.0, "outp": 5.0}
LABELS = {"INP", "INN", "STROBE", "VDDA", "VSS", "outp", "outn", "enl", "enh"}

AXIS = 51.15
MIM_X, MIM_Y = 0.6, 1.5
FINGER_SPACE = 0.38
GAP = {"nmos": 0.5, "pmos": 0.7}


def geometry(w, l, fingers):
    width = mos_width(w, l, fingers)
    strips = [0.15 + k * (l + FINGER_SPACE) for k in range(fingers + 1)]
    gates = [0.34 + k * (l + FINGER_SPACE) + l / 2 for k in range(fingers)]
    return width, strips, gates


def run(entries, start, step):
    """Places a list outwards from start (step +1 to the right, -1 to the left): [(entry, left edge)]."""
    placed, cursor, first = [], start, True
    for entry in entries:
        if entry[0] == "gap":
            cursor += step * entry[1]
            continue
        width = geometry(entry[2], entry[3], entry[4])[0]
        cursor += step * (0 if first else GAP[entry[1]])
        first = False
        placed.append((entry, cursor if step > 0 else cursor - width))
        cursor += step * width
    return placed, cursor


def arrange(row):
    core, _ = run(row["core"], 0.0, 1)
    width = core[-1][1] + geometry(*core[-1][0][2:5])[0]
    start = AXIS - width / 2
    core = [(entry, x + start) for entry, x in core]
    left, low = run(row.get("left", []), start - GAP["pmos"], -1)
    right, high = run(row.get("right", []), start + width, 1)
    return left + core + right, (start, start + width), (min(low, start), max(high, start + width))


arranged = [arrange(row) for row in ROWS]
right = max(extent[1] for _, _, extent in arranged) + 0.6
spine_x = {net: right + 1.2 + SPINE * n for n, net in enumerate(SPINES)}
spine_x.update({net: AXIS + offset for net, offset in LOCAL.items()})
quad = arranged[3][1]
spine_x["INP"], spine_x["INN"] = quad[0] - 1.0, quad[1] + 1.0
attach = {net: [] for net in spine_x}
tracks = []  # (net, [y, xs])


def track_set(names, y0):
    """Tracks of a channel: VSS.a, VSS.b and so on are ground shields, and a pair such as dinn|dinp
    shares one track, split at the axis, so that its two halves mirror each other."""
    found = {}
    for n, name in enumerate(names):
        for part in name.split("|"):
            found[part] = [y0 + TRACK * n, []]
    tracks.extend(found.items())
    return found


def track(found, net):
    return found.get(net) or next(entry for name, entry in found.items() if name.split(".")[0] == net)


# analog rows
y = 0.0
for row, (placed, core, extent) in zip(ROWS, arranged):
    ntap = row["tap"] == "VDDA"
    tap_wire = (y + 0.03, y + 0.97) if ntap else (y + 0.09, y + 0.69)
    first_track = y + (1.35 if ntap else 1.1)
    sd = track_set(row["sd"], first_track)
    active = first_track + TRACK * (len(row["sd"]) - 1) + 0.6
    tallest = max(entry[2] / entry[4] for entry, _ in placed)
    gates = track_set(row["gates"], active + tallest + 0.9)
    for name, entry in [*sd.items(), *gates.items()]:
        if name.startswith("VSS"):
            entry[1].extend(core)

    for (name, kind, w, l, fingers, source, gate, drain, mirror), x in placed:
        width, strips, fingers_at = geometry(w, l, fingers)
        place(kind, x, active, width if mirror else 0.0, w=f"{w}u", l=f"{l}u", ng=str(fingers))

        def at(offset):
            return x + width - offset if mirror else x + offset

        for n, offset in enumerate(strips):
            net = source if n % 2 == 0 else drain
            sx = at(offset)
            if net == row["tap"]:
                box("Metal1", sx - 0.08, tap_wire[0] + 0.1, sx + 0.08, active)
            else:
                entry = track(sd, net)
                box("Metal1", sx - 0.08, entry[0], sx + 0.08, active)
                via(1, sx, entry[0])
                entry[1].append(sx)

        # gate heads: one contact per finger above the active area
        top_edge = active + w / fingers
        centres = sorted(at(offset) for offset in fingers_at)
        half = max(l, 0.3) / 2
        box("GatPoly", centres[0] - half, top_edge + 0.13, centres[-1] + half, top_edge + 0.55)
        for cx in centres:
            box("GatPoly", cx - l / 2, top_edge, cx + l / 2, top_edge + 0.2)
            square("Cont", cx, top_edge + 0.35, 0.08)
        box("Metal1", centres[0] - 0.13, top_edge + 0.22, centres[-1] + 0.13, top_edge + 0.48)
        middle = centres[len(centres) // 2]
        if gate == source == drain:
            # a dummy: gate, source and drain all on the tie
            sx = at(strips[0])
            box("Metal1", sx - 0.08, top_edge - 0.2, sx + 0.08, top_edge + 0.48)
            box("Metal1", min(sx, middle) - 0.08, top_edge + 0.22, max(sx, middle) + 0.13, top_edge + 0.48)
        else:
            entry = track(gates, gate)
            box("Metal1", middle - 0.1, top_edge + 0.22, middle + 0.1, entry[0])
            via(1, middle, entry[0])
            entry[1].append(middle)

    # substrate or well tie along the row
    low, high = extent
    if ntap:
        place("ntap1", low - 0.3, y, w=f"{high - low + 0.6:.2f}u", l="1u")
        box("NWell", low - 0.6, y - 0.3, high + 0.6, active + tallest + 0.6)
    else:
        tie_start = MIM_X + 29.4 if row is ROWS[0] else low - 0.3
        place("ptap1", tie_start, y, w=f"{high - tie_start + 0.3:.2f}u", l="0.78u")
    box("Metal1", high, tap_wire[0], spine_x[row["tap"]] + 0.19, tap_wire[1])
    attach[row["tap"]].append(("tie", (tap_wire[0] + tap_wire[1]) / 2))
    row["gate_tracks"] = gates
    y = max(entry[0] for entry in gates.values()) + 0.5

# logic row; its pins reach the latch's gate tracks below and the logic tracks above
latch_tracks = ROWS[-1]["gate_tracks"]
base = y + 0.25
upper = track_set(LOGIC_TRACKS, base + 4.5)
cell_width = drawing.cell_width
centre_width = cell_width(LOGIC_CENTRE[1])
logic = [(LOGIC_CENTRE, AXIS - centre_width / 2)]
cursor = AXIS - centre_width / 2
for entry in LOGIC_LEFT:
    cursor -= cell_width(entry[1])
    logic.append((entry, cursor))
low = cursor
cursor = AXIS + centre_width / 2
for entry in LOGIC_RIGHT:
    logic.append((entry, cursor))
    cursor += cell_width(entry[1])
high = cursor
for (name, kind, mirror, pins), x in logic:
    width = drawing.stdcell(kind, x, base, mirror)
    for px, py, net, side, *jog in pins:
        cx, cy = x + (width - px if mirror else px), base + py
        square("Via1", cx, cy, 0.095)
        square("Metal2", cx, cy, 0.19)
        if jog:
            # the output above shares this pin's x, so the pin steps aside on Metal2
            jx = x + (width - jog[0] if mirror else jog[0])
            box("Metal2", cx, cy - 0.15, jx, cy + 0.15)
            square("Metal2", jx, cy, 0.145)
            cx = jx
        square("Via2", cx, cy, 0.095)
        square("Metal3", cx, cy, 0.145)
        entry = track(latch_tracks if side == "down" else upper, net)
        box("Metal3", cx - 0.11, cy, cx + 0.11, entry[0])
        via(2, cx, entry[0])
        entry[1].append(cx)
for net, ry in {"VSS": base, "VDDA": base + 3.78}.items():
    box("Metal1", low, ry - 0.22, high, ry + 0.22)
    box("Metal1", high, ry - 0.22, spine_x[net] + 0.19, ry + 0.22)
    attach[net].append(("tie", ry))

# bias capacitor, top plate to the bias gate track of the low tail row
place("cmim", MIM_X, MIM_Y, w="30u", l="30u")
bias_y = ROWS[2]["gate_tracks"]["bias"][0]
bias_x = MIM_X + 32.1
ROWS[2]["gate_tracks"]["bias"][1].append(bias_x)
stack(bias_x, bias_y, 2, 4)
square("Metal5", bias_x, bias_y, 0.31)
square("TopVia1", bias_x, bias_y, 0.21)
box("TopMetal1", MIM_X + 28.5, bias_y - 0.82, bias_x + 0.8, bias_y + 0.82)
# bottom plate down to the substrate tie under the first row
box("Metal5", MIM_X + 29.4, 0.0, MIM_X + 30.6, MIM_Y)
stack(MIM_X + 30.0, 0.39, 1, 4)

# tracks, and spines that join a net's tracks
spans = {}
for name, (ty, xs) in tracks:
    net = name.split(".")[0]
    reach = xs + ([spine_x[net]] if net in spine_x else [])
    for other, (low, high) in spans.get(round(ty, 3), []):
        assert max(reach) + 0.5 < low or min(reach) - 0.5 > high, f"{name} and {other} overlap at y = {ty:.2f}"
    spans.setdefault(round(ty, 3), []).append((name, (min(reach), max(reach))))
for name, (ty, xs) in tracks:
    net = name.split(".")[0]
    if net in spine_x:
        xs = xs + [spine_x[net]]
        attach[net].append(("track", ty))
    if xs:
        # a lone pin's track is kept long enough for the minimum Metal2 area
        box("Metal2", min(xs) - 0.145, ty - 0.15, max(max(xs) + 0.145, min(xs) + 0.855), ty + 0.15)
for net, points in attach.items():
    sx = spine_x[net]
    half = 0.15 if net in SPINES else 0.11
    ys = [py for _, py in points]
    box("Metal3", sx - half, min(ys) - 0.145, sx + half, max(ys) + 0.145)
    for kind, py in points:
        if kind == "tie":
            stack(sx, py, 1, 2)
        else:
            via(2, sx, py)
    if net in LABELS:
        label("Metal3", net, sx, (min(ys) + max(ys)) / 2)
for net, (ty, xs) in tracks:
    if net in ("valid", "ONE", "ZERO", "EN_LOW", "EN_HIGH") and xs:
        label("Metal2", net, (min(xs) + max(xs)) / 2, ty)

drawing.write(OUTPUT)
