import os

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
          "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
CUTS = {1: ("Via1", "Metal1", "Metal2"), 2: ("Via2", "Metal2", "Metal3"),
        3: ("Via3", "Metal3", "Metal4"), 4: ("Via4", "Metal4", "Metal5")}


def grid(value):
    return round(value / 0.005) * 0.005


def mos_width(w, l, fingers):
    """Width of a kit MOS PCell's active area with its end contacts, in um; narrow fingers get wider ends."""
    width = 0.68 + fingers * l + (fingers - 1) * 0.38
    return width + 0.06 if w < 0.3 else width


class Drawing:
    """One top cell, drawn in um on the kit's 5 nm grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.kit = db.Library.library_by_name("SG13_dev")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = None

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        x, y = grid(x), grid(y)
        self.box(name, x - half, y - half, x + half, y + half)

    def via(self, level, x, y, pad=0.145):
        cut, lower, upper = CUTS[level]
        self.square(cut, x, y, 0.095)
        self.square(lower, x, y, pad)
        self.square(upper, x, y, pad)

    def stack(self, x, y, first, last, pad=0.19):
        # 0.38 um pads meet the minimum area of a lone Metal2 to Metal5 piece
        for level in range(first, last + 1):
            self.via(level, x, y, pad)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(db.DText(text, x, y))

    def place(self, name, x, y, width=0.0, **params):
        """A kit PCell; with a width, mirrored left to right within that width of active area."""
        index = self.layout.add_pcell_variant(self.kit, self.kit.layout().pcell_id(name), params)
        trans = db.DTrans(db.DTrans.M90 if width else db.DTrans.R0, db.DVector(x + width, y))
        self.top.insert(db.DCellInstArray(index, trans))
        return self.layout.cell(index)

    def stdcell(self, kind, x, y, mirror=False):
        """A kit standard cell at its lower left corner; mirrored left to right within its own width."""
        if self.cells is None:
            self.cells = db.Layout()
            self.cells.read(STDCELLS)
        if not self.layout.has_cell(kind):
            self.layout.create_cell(kind).copy_tree(self.cells.cell(kind))
        width = self.cell_width(kind)
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x + (width if mirror else 0), y))
        self.top.insert(db.DCellInstArray(self.layout.cell(kind).cell_index(), trans))
        return width

    def cell_width(self, kind):
        if self.cells is None:
            self.cells = db.Layout()
            self.cells.read(STDCELLS)
        return self.cells.cell(kind).dbbox_per_layer(self.cells.layer(189, 4)).width()

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
