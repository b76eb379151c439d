import sys
from collections import Counter

from primitives import Drawing

sys.path.insert(0, "scripts")
import gen_cdac  # noqa: E402

OUTPUT = "build/gds/heastep_cdac.gds"

drawing = Drawing("heastep_cdac")
box, square, stack, label, place = drawing.box, drawing.square, drawing.stack, drawing.label, drawing.place

UNIT_W, UNIT_L = gen_cdac.unit_size()
HALVES = gen_cdac.half_units()
ROWS, PAIRS = 16, 16
COLUMNS = 2 * PAIRS


# unit map
# Every pair of columns belongs to one top plate, VTOP the middle two pairs of every four and VCS the others,
# so that both lie symmetric about the array's centre with eight VTOP-VCS boundaries.
TOP = ["VTOP" if p % 4 in (1, 2) else "VCS" for p in range(PAIRS)]

# VTOP's left-hand pairs from the edge inwards, as runs of units from the south end (row by row, west
# column first); the right-hand pairs hold the image through the array's centre. A run's units share
# one bottom plate, so that each half has a few plates and lanes rather than one for every unit. The
# first and last rows see a little less top-plate metal, so they hold the largest capacitors.
RUNS = ["bh2 8, bl2 8, bh2 8, bl2 8",
        "bh3 4, bl3 4, bh4 2, bl4 2, bh4 2, bl4 2, bh3 4, bl3 4, bh1 4, bl1 4",
        "bh1 8, bh5 2, bl5 2, bh8 1, bl1 7, bh1 6, bl1 6",
        "bl1 8, bh6 1, bl6 1, bh7 1, bl7 1, VREFP 1, bh1 7, bl1 6, bh1 6"]
VCS_RUNS = "VREFP 16, VREFN 16"

# a unit alone in its half has the other half, or the dummy unit, as its image
IMAGE = {"VREFP": "VREFN", **{f"bh{k}": f"bl{k}" for k, count in HALVES.items() if count == 1}}

left_top = [p for p in range(PAIRS // 2) if TOP[p] == "VTOP"]
unit = {}
for p in range(PAIRS // 2):
    plan = RUNS[left_top.index(p)] if TOP[p] == "VTOP" else VCS_RUNS
    nets = [net for item in plan.split(", ") for net in [item.split()[0]] * int(item.split()[1])]
    assert len(nets) == 2 * ROWS
    for n, net in enumerate(nets):
        q, c = n // 2, 2 * p + n % 2
        unit[q, c] = net
        unit[ROWS - 1 - q, COLUMNS - 1 - c] = IMAGE.get(net, net) if TOP[p] == "VTOP" else net

expected = {f"b{side}{k}": count for k, count in HALVES.items() for side in "hl"} | {"VREFP": 1, "VREFN": 1}
assert Counter(net for (q, c), net in unit.items() if TOP[c // 2] == "VTOP") == expected
assert Counter(net for (q, c), net in unit.items() if TOP[c // 2] == "VCS") == {"VREFP": 128, "VREFN": 128}


# geometry in um
PITCH = 3.3
PAIR_GAP = 0.6         # added between pairs, against the plates' sidewall coupling
PLATE = 0.15           # cell edge to bottom plate
MIM = (PITCH - UNIT_W) / 2
CENTRE = PITCH / 2
REACH = 0.63           # top-plate metal past a MIM's centre: the kit cell's own pad, no further
BAND = 1.65            # grounded Metal5 band outside the ring
RAIL = 2.0

# switch row: driver cells at y = 0, then the substrate tie, VREFN, the nMOS, the pMOS and VREFP
TIE_Y = 4.45
VREFN_Y = 5.5
NMOS_TOP = 9.9
PMOS_BOTTOM = NMOS_TOP + 1.1
PMOS_FINGER_MAX = 4.2


def switch_size(half):
    """nMOS width, pMOS width and pMOS fingers of a half's switches, as the netlist sizes them."""
    largest = max(HALVES.values())
    wn = gen_cdac.width(half, largest, gen_cdac.NMOS_W_MAX, gen_cdac.NMOS_W_MIN)
    wp = gen_cdac.width(half, largest, gen_cdac.PMOS_W_MAX, gen_cdac.PMOS_W_MIN)
    return wn, wp, 1 if wp <= PMOS_FINGER_MAX else 2


RISER_Y = PMOS_BOTTOM + max(wp / fingers for _, wp, fingers in map(switch_size, HALVES.values())) + 0.3
VREFP_Y = RISER_Y + 0.4
CHANNEL_Y = VREFP_Y + RAIL + 0.8
TRACK = 1.2
# slices from west to east, each half near its lanes
SLICES = ["bh2", "bh1", "bh3", "bh4", "bh5", "bh8", "bh6", "bh7",
          "bl7", "bl6", "bl8", "bl5", "bl4", "bl3", "bl1", "bl2"]
CHANNEL = ["VREFN"] + SLICES
ARRAY_Y = CHANNEL_Y + TRACK * (len(CHANNEL) - 1) + 2.4
ARRAY_X = 0.0
WIDTH, HEIGHT = (COLUMNS + 2) * PITCH + (PAIRS + 1) * PAIR_GAP, (ROWS + 2) * PITCH


def cell(q, c):
    """Lower left corner of array cell (q, c); the ring is row and column -1 and the last plus one."""
    return ARRAY_X + (c + 1) * PITCH + (c + 2) // 2 * PAIR_GAP, ARRAY_Y + (q + 1) * PITCH


def gap_x(p):
    """Middle of the gap west of pair p; pair PAIRS is the ring's east column."""
    return cell(0, 2 * p)[0] - PAIR_GAP / 2


def channel_y(net):
    return VREFP_Y + RAIL / 2 if net == "VREFP" else CHANNEL_Y + TRACK * CHANNEL.index(net)


# units and dummies, and Metal5 joining the plates of a run
for q in range(-1, ROWS + 1):
    for c in range(-1, COLUMNS + 1):
        x, y = cell(q, c)
        place("cmim", x + MIM, y + MIM, w=f"{UNIT_W:g}u", l=f"{UNIT_L:g}u")
for (q, c), net in unit.items():
    x, y = cell(q, c)
    above = unit.get((q + 1, c)) == net
    if above:
        box("Metal5", x + PLATE, y + PITCH - PLATE, x + PITCH - PLATE, y + PITCH + PLATE)
    if c % 2 == 0 and unit[q, c + 1] == net:
        box("Metal5", x + PITCH - PLATE, y + PLATE, x + PITCH + PLATE, y + PITCH - PLATE)
        if above and unit.get((q + 1, c + 1)) == net:
            box("Metal5", x + PITCH - PLATE, y + PITCH - PLATE, x + PITCH + PLATE, y + PITCH + PLATE)


# bottom plates: a lane on Metal3 under each pair for each of its nets, reached from the lowest unit
# of every run through Metal4. A net found in one column takes a lane on that column's side; the others
# share the sides evenly, the longest lanes kept apart.
SIDES = ((0.45, PITCH - 0.5), (PITCH + 0.5, 2 * PITCH - 0.45))
lane_x = {}
for p in range(PAIRS):
    x0 = cell(0, 2 * p)[0]
    cells = [(q, c) for q in range(ROWS) for c in (2 * p, 2 * p + 1)]
    runs, seen = [], set()
    for spot in cells:
        if spot in seen:
            continue
        net, run, todo = unit[spot], set(), [spot]
        while todo:
            q, c = todo.pop()
            if (q, c) in run or unit.get((q, c)) != net or c // 2 != p:
                continue
            run.add((q, c))
            todo += [(q - 1, c), (q + 1, c), (q, c ^ 1)]
        seen |= run
        runs.append((net, run))
    highest = {}
    for net, run in runs:
        highest[net] = max(highest.get(net, 0), min(q for q, c in run))
    columns = {net: {c % 2 for q, c in cells if unit[q, c] == net} for net in highest}
    side = {net: min(columns[net]) for net in highest if len(columns[net]) == 1}
    for net in sorted(highest, key=lambda net: -highest[net]):
        if net not in side:
            side[net] = int(sum(side.values()) * 2 < len(side))
    for half, (low, high) in enumerate(SIDES):
        group = sorted((net for net in highest if side[net] == half), key=lambda net: -highest[net])
        places = [low + (high - low) * n / max(1, len(group) - 1) for n in range(len(group))]
        spread = [places[n // 2] if n % 2 == 0 else places[-1 - n // 2] for n in range(len(group))]
        for net, offset in zip(group, spread if len(group) > 1 else [(low + high) / 2]):
            lane_x[p, net] = x0 + offset

    for net, run in runs:
        lane = lane_x[p, net]
        east = lane > x0 + PITCH
        low = min(q for q, c in run)
        c = min((c for q, c in run if q == low), key=lambda c: (c % 2 != east))
        x, y = cell(low, c)
        via_x = x + (PITCH - PLATE - 0.3 if east else PLATE + 0.3)
        square("Via4", via_x, y + CENTRE, 0.095)
        # at least 0.5 um of Metal4, grown towards the pair's middle
        bar = sorted([via_x - 0.145, lane - 0.145, via_x + 0.145, lane + 0.145])
        inward = 0.5 - (bar[-1] - bar[0])
        if inward > 0:
            bar = [bar[0] - inward, bar[-1]] if east else [bar[0], bar[-1] + inward]
        box("Metal4", bar[0], y + CENTRE - 0.145, bar[-1], y + CENTRE + 0.145)
        square("Via3", lane, y + CENTRE, 0.095)
    for net in highest:
        x = lane_x[p, net]
        box("Metal3", x - 0.105, channel_y(net) - 0.15, x + 0.105, cell(highest[net], 0)[1] + CENTRE + 0.2)
        square("Via2", x, channel_y(net), 0.095)

# grounded Metal4 under the gaps between runs, where a top plate could see a lane, joined by lines in
# the gaps between pairs that reach the ring
for p in range(PAIRS):
    for q in range(ROWS - 1):
        if any(unit[q, c] != unit[q + 1, c] for c in (2 * p, 2 * p + 1)):
            y = cell(q + 1, 0)[1]
            box("Metal4", gap_x(p) - 0.15, y - 0.15, gap_x(p + 1) + 0.15, y + 0.15)
for p in range(PAIRS + 1):
    y1, y2 = cell(-1, 0)[1] + CENTRE, cell(ROWS, 0)[1] + CENTRE
    box("Metal4", gap_x(p) - 0.15, y1 - 0.15, gap_x(p) + 0.15, y2 + 0.15)
    for y in (y1, y2):
        square("Via4", gap_x(p), y, 0.095)


# ring: the dummies' plates are one grounded Metal5 frame, and TopMetal1 joins their top plates to it
bottom, top = ARRAY_Y - BAND, ARRAY_Y + HEIGHT + BAND
outer = (ARRAY_X - BAND, bottom, ARRAY_X + WIDTH + BAND, top)
west, east = cell(0, -1)[0], cell(0, COLUMNS)[0]
south, north = cell(-1, 0)[1], cell(ROWS, 0)[1]
for x1, y1, x2, y2 in [(outer[0], bottom, outer[2], south + PITCH - PLATE), (outer[0], north + PLATE, outer[2], top),
                       (outer[0], bottom, west + PITCH - PLATE, top), (east + PLATE, bottom, outer[2], top)]:
    box("Metal5", x1, y1, x2, y2)
for x1, y1, x2, y2 in [(outer[0], bottom, outer[2], south + CENTRE + REACH), (outer[0], north + CENTRE - REACH, outer[2], top),
                       (outer[0], bottom, west + CENTRE + REACH, top), (east + CENTRE - REACH, bottom, outer[2], top)]:
    box("TopMetal1", max(x1, outer[0] + 0.1), max(y1, bottom + 0.1), min(x2, outer[2] - 0.1), min(y2, top - 0.1))
middle = BAND / 2
for n in range(int((WIDTH + 2 * BAND - 6) // 2) + 1):
    x = outer[0] + 3 + 2 * n
    square("TopVia1", x, bottom + middle, 0.21)
    square("TopVia1", x, top - middle, 0.21)
for n in range(int((HEIGHT + 2 * BAND - 6) // 2) + 1):
    y = bottom + 3 + 2 * n
    square("TopVia1", outer[0] + middle, y, 0.21)
    square("TopVia1", outer[2] - middle, y, 0.21)

# top plates: one TopMetal1 sheet on every pair, so that each unit has the same top-plate metal over its
# bottom plate, stopping one TopMetal1 space short of the ring's, and a TopMetal2 bus for each plate
y1, y2 = south + CENTRE + REACH + 1.64, north + CENTRE - REACH - 1.64
for p in range(PAIRS):
    x = cell(0, 2 * p)[0]
    box("TopMetal1", x + CENTRE - REACH, y1, x + PITCH + CENTRE + REACH, y2)
BUS_ROW = {"VTOP": ROWS // 2 - 2, "VCS": ROWS // 2 + 1}
for net, q in BUS_ROW.items():
    yc = cell(q, 0)[1] + CENTRE
    xs = [cell(q, 2 * p)[0] + PITCH for p in range(PAIRS) if TOP[p] == net]
    for x in xs:
        square("TopVia2", x, yc, 0.45)
    box("TopMetal2", xs[0] - 1.0, yc - 1.0, xs[-1] + 1.0, yc + 1.0)
    label("TopMetal1", net, xs[0], yc)


# switch row, one slice for each half in the gaps between pairs
ground_x = (outer[0] + 0.85, outer[2] - 0.85)
for n, net in enumerate(SLICES):
    side, k = net[1], int(net[2:])
    drain_x = gap_x(n)
    wn, wp, fingers = switch_size(HALVES[k])
    finger = wp / fingers
    x = drain_x - 0.66
    nmos_bottom = NMOS_TOP - wn
    pmos_top = PMOS_BOTTOM + finger
    place("nmos", x, nmos_bottom, w=f"{wn:g}u", l=f"{gen_cdac.LENGTH:g}u", ng="1")
    place("pmos", x, PMOS_BOTTOM, w=f"{wp:g}u", l=f"{gen_cdac.LENGTH:g}u", ng=str(fingers))

    # sources to the rails
    box("Metal1", x + 0.07, VREFN_Y + RAIL - 0.1, x + 0.23, nmos_bottom + 0.1)
    for s in range(0, fingers + 1, 2):
        sx = x + 0.15 + 0.51 * s
        box("Metal1", sx - 0.08, pmos_top - 0.1, sx + 0.08, VREFP_Y + 0.1)

    # drains: Metal2 from the nMOS to above the pMOS, then a Metal3 riser to the net's channel track
    for bottom_edge, top_edge in ((nmos_bottom, NMOS_TOP), (PMOS_BOTTOM, pmos_top)):
        box("Metal1", drain_x - 0.145, min(bottom_edge, top_edge - 0.4), drain_x + 0.145, top_edge)
        count = max(1, int((top_edge - bottom_edge - 0.1) / 0.5))
        for m in range(count):
            square("Via1", drain_x, bottom_edge + (top_edge - bottom_edge) * (m + 0.5) / count, 0.095)
    box("Metal2", drain_x - 0.145, nmos_bottom, drain_x + 0.145, RISER_Y + 0.145)
    square("Via2", drain_x, RISER_Y, 0.095)
    box("Metal3", drain_x - 0.105, RISER_Y - 0.145, drain_x + 0.105, channel_y(net) + 0.15)
    square("Via2", drain_x, channel_y(net), 0.095)

    # one gate poly across both devices, as in an inverter
    gates = [x + 0.405 + 0.51 * g for g in range(fingers)]
    box("GatPoly", gates[0] - 0.15, NMOS_TOP + 0.13, gates[-1] + 0.15, PMOS_BOTTOM - 0.13)
    box("GatPoly", gates[0] - 0.065, NMOS_TOP, gates[0] + 0.065, NMOS_TOP + 0.2)
    for gx in gates:
        box("GatPoly", gx - 0.065, PMOS_BOTTOM - 0.2, gx + 0.065, PMOS_BOTTOM)
        square("Cont", gx, NMOS_TOP + 0.35, 0.08)
        square("Cont", gx, PMOS_BOTTOM - 0.35, 0.08)
    gate_y = (NMOS_TOP + PMOS_BOTTOM) / 2

    # driver below, its output up to the gate on Metal2
    kind = "sg13g2_buf_2" if side == "h" else "sg13g2_inv_2"
    output_x = drain_x - 1.5
    out_local, in_local = ((1.105, 2.1), (1.95, 1.68)) if side == "h" else ((0.925, 2.7), (0.445, 1.685))
    cell_x = output_x - out_local[0]
    drawing.stdcell(kind, cell_x, 0.0)
    box("Metal1", output_x - 0.145, NMOS_TOP + 0.22, gates[-1] + 0.13, PMOS_BOTTOM - 0.22)
    square("Via1", output_x, gate_y, 0.095)
    square("Via1", output_x, out_local[1], 0.095)
    box("Metal2", output_x - 0.145, out_local[1] - 0.145, output_x + 0.145, gate_y + 0.145)
    px, py = cell_x + in_local[0], in_local[1]
    square("Via1", px, py, 0.095)
    square("Metal2", px, py, 0.19)
    label("Metal2", f"D{side.upper()}{k}", px, py)

row = (ARRAY_X + 0.5, ARRAY_X + WIDTH - 0.5)

# rails and ties
box("Metal1", ground_x[0] - 0.2, -0.22, ground_x[1] + 0.2, 0.22)
box("Metal1", row[0], 3.56, row[1], 4.0)
place("ptap1", row[0], TIE_Y, w=f"{row[1] - row[0]:.2f}u", l="0.78u")
box("Metal1", ground_x[0] - 0.2, TIE_Y + 0.09, ground_x[1] + 0.2, TIE_Y + 0.69)
box("Metal1", row[0], VREFN_Y, row[1], VREFN_Y + RAIL)
box("Metal3", row[0], VREFN_Y, row[1], VREFN_Y + RAIL)
place("ntap1", row[0], VREFP_Y + 0.5, w=f"{row[1] - row[0]:.2f}u", l="1u")
box("NWell", row[0] - 0.3, PMOS_BOTTOM - 0.55, row[1] + 0.3, VREFP_Y + RAIL)
box("Metal1", row[0], VREFP_Y, row[1], VREFP_Y + RAIL)
box("Metal2", row[0], VREFP_Y, row[1], VREFP_Y + RAIL)
for n in range(int((row[1] - row[0] - 0.6) / 0.6) + 1):
    square("Via1", row[0] + 0.3 + 0.6 * n, VREFP_Y + RAIL / 2, 0.095)

# VREFN from its channel track down to its rail, in the middle of each VCS pair
vrefn_x = [cell(0, 2 * p)[0] + PITCH for p in range(PAIRS) if TOP[p] == "VCS"]
for rx in vrefn_x:
    box("Metal3", rx - 0.105, VREFN_Y + 1.0, rx + 0.105, channel_y("VREFN") + 0.15)
    square("Via2", rx, channel_y("VREFN"), 0.095)
    stack(rx, VREFN_Y + RAIL / 2, 1, 2)

# channel tracks
for net in CHANNEL:
    xs = [x for (p, name), x in lane_x.items() if name == net]
    xs += vrefn_x if net == "VREFN" else [gap_x(SLICES.index(net))]
    y = channel_y(net)
    box("Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

# ground: Metal4 spines beside the array join the band and reach the tie and the cells' rail
for gx in ground_x:
    box("Metal4", gx - 0.6, -0.22, gx + 0.6, top - 0.3)
    for y in (0.0, TIE_Y + 0.39):
        stack(gx, y, 1, 3)
    for n in range(int((top - bottom - 1.0) / 1.0)):
        square("Via4", gx, bottom + 0.5 + n, 0.095)

label("Metal1", "VSS", ground_x[0], 0.0)
label("Metal1", "VDDD", row[0] + 0.5, 3.78)
label("Metal1", "VREFN", row[0] + 0.5, VREFN_Y + RAIL / 2)
label("Metal2", "VREFP", row[0] + 0.5, VREFP_Y + RAIL / 2)

drawing.write(OUTPUT)
