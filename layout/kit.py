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
VIA = {"Metal1": 19, "Metal2": 29, "Metal3": 49, "Metal4": 66, "Metal5": 125,
       "TopMetal1": 133}
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
         "MIM": (36, 0), "Vmim": (129, 0), "PWellBlock": (46, 21), "EXTBlock": (111, 0)}
for _name, _number in METAL.items():
    LAYER[_name] = (_number, 0)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        # DVector keeps x and y in um; integer arguments would be database units
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"kit PCell {pcell} not found")
        trans = db.DTrans(rotation, mirror, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def bbox(self, cell, trans):
        return cell.dbbox().transformed(trans)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        # Purpose 25 on a metal names the net for LVS
        self.top.shapes(self.layout.layer(METAL[metal], 25)).insert(db.DText(text, x, y))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYER[layer]))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"layout: wrote {path}")
