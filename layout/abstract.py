# LEF abstract of a drawn block

import re
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "TopMetal2": (134, 0)}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


def ports_of(netlist, cell):
    """Ports in .subckt order with their directions from xschem's PININFO."""
    text = open(netlist).read()
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO (.*)$", text, re.M)
    if not header or not info:
        sys.exit(f"{netlist} has no .subckt {cell} with its PININFO")
    kinds = dict(item.split(":") for item in info.group(1).split())
    return [(port, DIRECTIONS[kinds[port]]) for port in header.group(1).split()]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def pin_shapes(layout, top, port):
    """Merged metal under each label of the port, on the label's own metal."""
    shapes = []
    for name, layer in METALS.items():
        index = layout.find_layer(layer[0], 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == port:
                point = shape.text.trans.disp
                metal = flat(layout, top, layer)
                touched = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                shapes += [(name, piece) for polygon in touched.each() for piece in polygon.decompose_trapezoids()]
    return shapes


def rect(box, dbu):
    return f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"


def main():
    gds, netlist, output = sys.argv[1:4]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    box = top.bbox()

    # The shapes keep the drawing's coordinates, and ORIGIN puts its lower left corner at 0 0.
    lines = [f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;"]
    for port, direction in ports_of(netlist, top.name):
        shapes = pin_shapes(layout, top, port)
        if not shapes:
            sys.exit(f"port {port} has no label on metal in {gds}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        for name, piece in shapes:
            lines += [f"      LAYER {name} ;", f"        {rect(piece.bbox(), dbu)}"]
        lines += ["    END", f"  END {port}"]

    # every metal of the block is an obstruction
    lines.append("  OBS")
    for name, layer in METALS.items():
        if not flat(layout, top, layer).is_empty():
            lines += [f"    LAYER {name} ;", f"      {rect(box, dbu)}"]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    with open(output, "w") as handle:
        handle.write("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(lines))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
