import klayout.db as db

from ankpsr.layout.geometry import cut_array

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PINS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "TopMetal1": (126, 2, 25), "TopMetal2": (134, 2, 25)}

# CUT RULES, NM
# Every array keeps the spacing that the kit asks of large arrays, so no array size needs checking.
CUTS = {  # size, space, metal enclosure
    "Cont": (160, 200, 70),
    "Via1": (190, 290, 50),
    "Via2": (190, 290, 50),
    "Via3": (190, 290, 50),
    "Via4": (190, 290, 50),
    "TopVia1": (420, 420, 420),
    "TopVia2": (900, 1060, 500),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, name, box):
        x0, y0, x1, y1 = box
        self.cell.shapes(self.index[name]).insert(db.Box(x0, y0, x1, y1))

    def cuts(self, name, box, enclosure_x=None, enclosure_y=None):
        size, space, enclosure = CUTS[name]
        for cut in cut_array(box, size, space, enclosure if enclosure_x is None else enclosure_x,
                             enclosure if enclosure_y is None else enclosure_y):
            self.box(name, cut)

    def stack(self, box, low, high):
        """Metal from low to high over box, with every via between."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for level in levels:
            self.box(level, box)
        for level in levels[1:]:
            self.cuts(VIA_BELOW[level], box)

    def pin(self, metal, box, net):
        layer, pin_type, text_type = PINS[metal]
        x0, y0, x1, y1 = box
        self.cell.shapes(self.layout.layer(layer, pin_type)).insert(db.Box(x0, y0, x1, y1))
        self.cell.shapes(self.layout.layer(layer, text_type)).insert(db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def micro(value):
    return f"{value:.6g}u"


def shapes_of(cell, layer_index):
    return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layer_index)).merged().each()),
                  key=lambda box: (box.left, box.bottom))
