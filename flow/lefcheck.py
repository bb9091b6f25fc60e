# GDS side of the LEF check (flow/lefcheck.tcl): reads the cell's GDS and the LEF rectangles that
# lefcheck.tcl parsed, and prints facts for lefcheck.tcl to judge, one per line (coordinates in um):
#   boundary X1 Y1 X2 Y2                   prBoundary (189/4) bounding box, or "boundary none"
#   label NAME X Y ONPIN                   each Metal1 label (8/25); ONPIN 1 when it sits on an 8/2 shape
#   rect NAME LAYER X1 Y1 X2 Y2 ONNET      each LEF pin rectangle; ONNET 1 when it lies inside the Metal1
#                                          (8/0 and 8/2) connected to the pin shape labelled NAME
#   cover NAME UNCOVERED_UM2               area of NAME's labelled pin shapes (8/2) not covered by its
#                                          LEF rectangles
#   gdscut LAYER X1 Y1 X2 Y2 INOBS         each shape of the GDS on a cut layer named by a cutlayer line;
#                                          INOBS 1 when an OBS rectangle of that layer equals it
#   obscut LAYER X1 Y1 X2 Y2 INGDS         each OBS rectangle on such a cut layer; INGDS 1 when it equals a
#                                          shape of the GDS on that layer
#   gdscuts LAYER N                        after a cut layer's gdscut lines: how many there were
#   gdsmetal LAYER N                       the number of shapes (merged) of the GDS on each layer named by
#                                          a metallayer line
# Usage: $PYTHON_EXE flow/lefcheck.py GDS CELL RECTS_FILE, RECTS_FILE lines:
#   pin NAME LAYER X1 Y1 X2 Y2      a LEF pin rectangle
#   obs LAYER X1 Y1 X2 Y2           a LEF OBS rectangle
#   cutlayer LAYER GDSLAYER GDSTYPE a cut layer to compare, and its GDS layer (the kit's layer map)
#   metallayer LAYER GDSLAYER GDSTYPE   a routing layer whose shapes to count, and its GDS layer
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from gdsio import die, read_cell


def main():
    if len(sys.argv) != 4:
        die("lefcheck", "usage: lefcheck.py GDS CELL RECTS_FILE")
    gds, name, rects_file = sys.argv[1:]
    ly, cell = read_cell(gds, name, "lefcheck")
    um = 1.0 / ly.dbu

    def region(l, d):
        li = ly.find_layer(l, d)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))

    bnd = region(189, 4).bbox()
    if bnd.empty():
        print("boundary none")
    else:
        print(f"boundary {bnd.left / um:.4f} {bnd.bottom / um:.4f} {bnd.right / um:.4f} {bnd.top / um:.4f}")
    pins = region(8, 2).merged()
    metal = (region(8, 0) + region(8, 2)).merged()
    labelled_pin = {}
    labelled_net = {}
    li = ly.find_layer(8, 25)
    if li is not None:
        for it in cell.begin_shapes_rec(li):
            s = it.shape()
            if not s.is_text():
                continue
            t = s.text.transformed(it.trans())
            d = t.trans.disp
            probe = db.Region(db.Box(d.x - 1, d.y - 1, d.x + 1, d.y + 1))
            pin = pins.interacting(probe)
            print(f"label {t.string} {d.x / um:.4f} {d.y / um:.4f} {0 if pin.is_empty() else 1}")
            labelled_pin.setdefault(t.string, db.Region())
            labelled_pin[t.string] += pin
            labelled_net.setdefault(t.string, db.Region())
            labelled_net[t.string] += metal.interacting(pin)
    covered = {}
    obs = {}
    cutlayers = []
    metallayers = []
    with open(rects_file) as fh:
        for line in fh:
            w = line.split()
            if not w:
                continue
            if w[0] == "pin" and len(w) == 7:
                pin_name, layer = w[1], w[2]
                box = db.Box(*[int(round(float(v) * um)) for v in w[3:]])
                net = labelled_net.get(pin_name, db.Region())
                inside = layer == "Metal1" and (db.Region(box) - net).is_empty()
                print(f"rect {pin_name} {layer} {' '.join(w[3:])} {1 if inside else 0}")
                if layer == "Metal1":
                    covered.setdefault(pin_name, db.Region())
                    covered[pin_name].insert(box)
            elif w[0] == "obs" and len(w) == 6:
                obs.setdefault(w[1], []).append((w[2:], db.Box(*[int(round(float(v) * um)) for v in w[2:]])))
            elif w[0] == "cutlayer" and len(w) == 4:
                cutlayers.append((w[1], int(w[2]), int(w[3])))
            elif w[0] == "metallayer" and len(w) == 4:
                metallayers.append((w[1], int(w[2]), int(w[3])))
            else:
                die("lefcheck", f"bad line in {rects_file}: {line.strip()}")
    for pin_name, shape in sorted(labelled_pin.items()):
        left = shape - covered.get(pin_name, db.Region())
        print(f"cover {pin_name} {left.area() / um / um:.6f}")
    for name, l, d in cutlayers:
        lef_boxes = [b for _, b in obs.get(name, [])]
        gds_boxes = []
        for p in region(l, d).merged().each():
            b = p.bbox()
            # A cut that is not a rectangle cannot equal a LEF RECT.
            if p.is_box():
                gds_boxes.append(b)
            print(f"gdscut {name} {b.left / um:.4f} {b.bottom / um:.4f} {b.right / um:.4f} {b.top / um:.4f} "
                  f"{1 if p.is_box() and b in lef_boxes else 0}")
        print(f"gdscuts {name} {region(l, d).merged().count()}")
        for text, b in obs.get(name, []):
            print(f"obscut {name} {' '.join(text)} {1 if b in gds_boxes else 0}")
    for name, l, d in metallayers:
        print(f"gdsmetal {name} {region(l, d).merged().count()}")

main()
