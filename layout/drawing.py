# Drawing with the kit's PCells

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
M1, M2, M3, M4, M5, TM1 = (METAL[name] for name in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"])
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.layers = {}

    def layer(self, number, datatype=0):
        key = (number, datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(number, datatype)
        return self.layers[key]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(*layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer[0], 25)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, name, params, x, y, mirror=False):
        cell = self.variant(name, params)
        transform = db.Trans(db.Trans.M90, um(x), um(y)) if mirror else db.Trans(um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))
        return cell

    def via(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        # pad the middle metals of a stack to their minimum area
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for name in metals[metals.index(bottom) + 1:metals.index(top) if top in metals else 5]:
            self.box(METAL[name], x - 0.22, y - 0.22, x + 0.22, y + 0.22)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"wrote {path}")


def command_line(name, size=600):
    """The GDS that a drawing script writes, or None once --picture PNG GDS has drawn the picture."""
    arguments = sys.argv[1:]
    if arguments[:1] == ["--picture"]:
        picture(arguments[2], arguments[1], size)
        return None
    return arguments[0] if arguments else f"build/gds/{name}.gds"


def picture(gds, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
    print(f"wrote {png}")
