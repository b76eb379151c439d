#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# layer and datatype numbers from SG13G2 Layout Rules, Rev. 0.4, section 2
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED_LAYERS = ("Activ", "pSD", "NWell", "Metal1")

GDS_HEADER = b"\x00\x06\x00\x02"

TIE_REACH_UM = 20.0
CIRCLE_VERTICES = 256

# neighbours are looked for out to this far beyond the required spacing
SEARCH_UM = 2.0


class WideRule:
    def __init__(self, rule, name, layer, width, run, space, exclude=None):
        self.rule = rule
        self.name = name
        self.layer = layer
        self.width = width
        self.run = run
        self.space = space
        self.exclude = exclude


# SG13G2 Layout Rules, Rev. 0.4, sections 5.16, 5.17 and 5.25.
# M1.e also requires a parallel run of more than 1.0 um, and M1.f (0.60 um
# beside Metal1 wider than 10 um over a run above 10 um) is checked as well.
# TM2.bR is a recommended rule in the kit and is not checked inside IND; it
# is enforced here as a hard limit.
WIDE_RULES = [
    WideRule("M1.e", "m1_wide_space", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "m1_wide_10um_space", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{number}.e", f"m{number}_wide_space", f"Metal{number}", 0.39, 1.0, 0.24),
        WideRule(f"M{number}.f", f"m{number}_wide_10um_space", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "tm2_wide_space", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"))


class RuleError(Exception):
    pass


class Result:
    def __init__(self, name, margin=None, note=None, violation=None):
        self.name = name
        self.margin = margin
        self.note = note
        self.violation = violation

    def line(self):
        if self.margin is None:
            return f"{self.name}: {self.note}"
        return f"{self.name}_margin_um = {self.margin:.3f}"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    if not start:
        raise RuleError(f"{path}: file is empty")
    if start != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise RuleError(f"{path}: contains no cells")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name the one to check")
    return layout, tops[0]


def flat_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        region = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer == layer and info.datatype == datatype:
                region += db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    for name in REQUIRED_LAYERS:
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"cell {cell.name} has no shapes on {name} ({layer}/{datatype})")
    return regions


def circle(radius):
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2.0 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_distance(targets, sources):
    """Largest distance in dbu from any point of targets to the nearest source."""
    if (targets - sources).is_empty():
        return 0

    # The polygon is inscribed in the circle, so covering at radius r proves
    # a distance of at most r and the result errs on the safe side.
    def covered(radius):
        return (targets - sources.minkowski_sum(circle(radius))).is_empty()

    box = targets.bbox() + sources.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_VERTICES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def in_pwell(region, layers):
    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing
    outside = region - layers["NWell"] - layers["PWell:block"]
    return outside + (region & layers["PWell"])


# SG13G2 Layout Rules, Rev. 0.4, sections 4.2 and 7.2.2. LU.b applies to
# N+Activ in PWell rather than outside NWell, so N+Activ under PWell:block
# is exempt and N+Activ under drawn PWell is counted.
def check_latchup(layers, dbu):
    # N+Activ = Activ AND nSD, with nSD = NOT (pSD OR nSD:block) OR nSD:drawing
    activ = layers["Activ"]
    n_activ = (activ - layers["pSD"] - layers["nSD:block"]) + (activ & layers["nSD"])
    p_activ = activ & layers["pSD"]

    # The kit defines a substrate tie as P+Activ inside PWell. Only its part
    # in PWell is taken, as the kit's DRC deck does, because a tie that
    # crosses the well edge already breaks NW.f.
    n_pwell = in_pwell(n_activ, layers).merged()
    ties = in_pwell(p_activ, layers).merged()

    if n_pwell.is_empty():
        return Result("lu_b", note="no N+Activ in PWell")
    if ties.is_empty():
        return Result("lu_b", note="N+Activ in PWell but no substrate tie",
                      violation="LU.b: N+Activ in PWell and no substrate tie in the cell")

    distance = farthest_distance(n_pwell, ties)
    reach = round(TIE_REACH_UM / dbu)
    violation = None
    if distance > reach:
        violation = (f"LU.b: N+Activ lies {distance * dbu:.3f} um from the nearest substrate tie,"
                     f" more than {TIE_REACH_UM:g} um")
    return Result("lu_b", margin=(reach - distance) * dbu, violation=violation)


def check_wide(rule, layers, dbu):
    metal = layers[rule.layer]
    source = metal
    if rule.exclude:
        source = metal - layers[rule.exclude]

    # shrinking and regrowing by half the width keeps the parts wider than it
    half = round(rule.width / dbu / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.name, note=f"no {rule.layer} wider than {rule.width:g} um")

    # Shielding is off because with it klayout drops the pairs where both
    # edges belong to wide metal. Pairs seen past an obstruction are still
    # true facing distances, so the minimum can only err on the safe side.
    reach = round((rule.space + SEARCH_UM) / dbu)
    run = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, run, None, False)
    if pairs.is_empty():
        return Result(rule.name, note=(f"no {rule.layer} within {rule.space + SEARCH_UM:g} um of"
                                       f" {rule.layer} wider than {rule.width:g} um over a run"
                                       f" above {rule.run:g} um"))

    spacing = min(pair.distance() for pair in pairs.each())
    required = round(rule.space / dbu)
    violation = None
    if spacing < required:
        violation = (f"{rule.rule}: {rule.layer} spacing {spacing * dbu:.3f} um beside {rule.layer}"
                     f" wider than {rule.width:g} um, {rule.space:g} um required")
    return Result(rule.name, margin=(spacing - required) * dbu, violation=violation)


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    layers = flat_layers(layout, cell)
    results = [check_latchup(layers, layout.dbu)]
    for rule in WIDE_RULES:
        results.append(check_wide(rule, layers, layout.dbu))
    return results


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: check_rules.py GDS [CELL]", file=sys.stderr)
        print("rules: fail")
        return 2
    try:
        results = check(*argv)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        print("rules: fail")
        return 2

    for result in results:
        print(result.line())
    violations = [result.violation for result in results if result.violation]
    for violation in violations:
        print(f"check_rules: {violation}", file=sys.stderr)
    if violations:
        print("rules: fail")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
