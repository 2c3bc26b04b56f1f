# Drawing helpers on the SG13G2 kit
import os
import sys

import klayout.db as db

# Kit PCell library
_kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_kit, _kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# GDS layer numbers of the metals and the vias above them
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
         "TopMetal1": 126, "TopMetal2": 134}
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
         "MIM": (36, 0), "Vmim": (129, 0), "PWellBlock": (46, 21), "EXTBlock": (111, 0),
         "NWell": (31, 0)}
for _name, _number in METAL.items():
    LAYER[_name] = (_number, 0)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def label(self, metal, text, x, y):
        # Purpose 25 on a metal names the net for LVS
        self.top.shapes(self.layout.layer(METAL[metal], 25)).insert(db.DText(text, x, y))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYER[layer]))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"layout: wrote {path}")


# Via size, space and metal margin
VIAS = {
    "Via1": (19, 0.19, 0.29, 0.06),
    "Via2": (29, 0.19, 0.29, 0.06),
    "Via3": (49, 0.19, 0.29, 0.06),
    "Via4": (66, 0.19, 0.29, 0.06),
    "TopVia1": (125, 0.42, 0.58, 0.42),
    "TopVia2": (133, 0.90, 1.10, 0.50),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PAD = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62,
       "TopMetal1": 1.64, "TopMetal2": 2.0}
CUT = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class Frame:
    def __init__(self, drawing, trans=db.DTrans()):
        self.drawing = drawing
        self.trans = trans

    def sub(self, x=0.0, y=0.0, rotation=0, mirror=False):
        return Frame(self.drawing, self.trans * db.DTrans(rotation, mirror, db.DVector(x, y)))

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        # DVector keeps x and y in um; integer arguments would be database units
        cell = self.drawing.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"kit PCell {pcell} not found")
        trans = self.trans * db.DTrans(rotation, mirror, db.DVector(x, y))
        self.drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.drawing.shapes(layer).insert(shape.transformed(self.trans))

    def cut(self, name, x1, y1, x2, y2):
        # Centred array of square cuts inside the box less its margin
        number, size, space, margin = VIAS[name]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shapes = self.drawing.top.shapes(self.drawing.layout.layer(number, 0))
        columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {x1},{y1},{x2},{y2}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = snap(x1 + (x2 - x1 - span_x) / 2)
        bottom = snap(y1 + (y2 - y1 - span_y) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                shapes.insert(db.DBox(x, y, x + size, y + size).transformed(self.trans))

    def cut_at(self, name, x, y):
        # One cut centred on a point
        half = VIAS[name][1] / 2 + VIAS[name][3]
        self.cut(name, x - half, y - half, x + half, y + half)

    def extent(self, placed, layer=None):
        # Box of a placed cell, or of one of its layers, in this frame
        cell, trans = placed
        box = cell.dbbox()
        if layer:
            box = cell.dbbox_per_layer(self.drawing.layout.layer(*LAYER[layer]))
        return box.transformed(self.trans.inverted() * trans)

    def stack(self, bottom, top, x1, y1, x2, y2):
        # Metals from bottom to top over one box, with every via between them
        first, last = STACK.index(bottom), STACK.index(top)
        for metal in STACK[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for via in CUT[first:last]:
            self.cut(via, x1, y1, x2, y2)

    def via(self, x, y, bottom, top):
        # One cut between each pair of metals, on pads that clear the metal area rules
        first, last = STACK.index(bottom), STACK.index(top)
        for metal in STACK[first:last + 1]:
            half = PAD[metal] / 2
            self.box(metal, x - half, y - half, x + half, y + half)
        for name in CUT[first:last]:
            self.cut_at(name, x, y)

    def label(self, metal, text, x, y):
        point = self.point(x, y)
        self.drawing.label(metal, text, point.x, point.y)


def snap(value):
    return round(value * 200) / 200
