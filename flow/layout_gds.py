# GDS side of the layout step (flow/layout.tcl): reads the cell's GDS that Magic wrote and prints, for
# layout.tcl to parse, in the GDS's database units:
#   DBU U                      the database unit in um
#   BOX X1 Y1 X2 Y2            the prBoundary (189/4) bounding box, or NOBOX
#   SHAPE NAME X1 Y1 X2 Y2     each shape (merged) on the GDS layer of NAME, sorted by bottom then left
#   NONBOX NAME                a merged shape on that layer that is not a rectangle
# Usage: $PYTHON_EXE flow/layout_gds.py GDS CELL ?NAME LAYER DATATYPE ...?
# Exit 1 with a "layout_gds: ..." line when the GDS or the cell cannot be read.
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from gdsio import die, read_cell


def main():
    if len(sys.argv) < 3 or (len(sys.argv) - 3) % 3 != 0:
        die("layout_gds", "usage: layout_gds.py GDS CELL ?NAME LAYER DATATYPE ...?")
    ly, c = read_cell(sys.argv[1], sys.argv[2], "layout_gds")
    print(f"DBU {ly.dbu!r}")
    li = ly.find_layer(189, 4)
    b = c.bbox_per_layer(li) if li is not None else db.Box()
    print(f"BOX {b.left} {b.bottom} {b.right} {b.top}" if not b.empty() else "NOBOX")
    a = sys.argv[3:]
    for k in range(0, len(a), 3):
        name, l, d = a[k], int(a[k + 1]), int(a[k + 2])
        li = ly.find_layer(l, d)
        if li is None:
            continue
        boxes = []
        for p in db.Region(c.begin_shapes_rec(li)).merged().each():
            if not p.is_box():
                print(f"NONBOX {name}")
                continue
            boxes.append(p.bbox())
        for b in sorted(boxes, key=lambda b: (b.bottom, b.left)):
            print(f"SHAPE {name} {b.left} {b.bottom} {b.right} {b.top}")


main()
