# Writes the layout half of the positional-wrapper LVS (flow/lvs.tcl): a top cell wrap_<cell> holding one
# instance of <cell> and, for each port, a Metal1 label (8/25) with the port's name placed at the cell's
# own label of that name, which must sit on a Metal1 pin shape (8/2). The wrapper's nets are thereby
# named by where the pins are, not by the cell's subcircuit line; the schematic half instantiates the
# cell positionally in the specification's port order, so two ports swapped in the subcircuit line no
# longer match.
# Usage: $PYTHON_EXE flow/lvs_wrap.py CELL_GDS CELL "PORT PORT ..." OUT_GDS
# Exit 0 when written; 1 with a "wrap: ..." line on any problem (missing cell, label or pin shape).
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from gdsio import die, read_cell



def main():
    if len(sys.argv) != 5:
        die("wrap", "usage: lvs_wrap.py CELL_GDS CELL PORTS OUT_GDS")
    gds, cell_name, ports, out = sys.argv[1], sys.argv[2], sys.argv[3].split(), sys.argv[4]
    ly, cell = read_cell(gds, cell_name, "wrap")
    text_layer = ly.find_layer(8, 25)
    pin_layer = ly.find_layer(8, 2)
    if text_layer is None or pin_layer is None:
        die("wrap", "the cell has no Metal1 label (8/25) or pin (8/2) layer")
    pins = db.Region(cell.begin_shapes_rec(pin_layer))
    where = {}
    for it in cell.begin_shapes_rec(text_layer):
        s = it.shape()
        if not s.is_text():
            continue
        t = s.text.transformed(it.trans())
        if t.string in where and where[t.string] != t.trans.disp:
            die("wrap", f"port {t.string} is labelled twice at different places")
        where[t.string] = t.trans.disp
    top = ly.create_cell(f"wrap_{cell_name}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for p in ports:
        if p not in where:
            die("wrap", f"port {p} has no Metal1 label in {cell_name}")
        d = where[p]
        probe = db.Region(db.Box(d.x - 1, d.y - 1, d.x + 1, d.y + 1))
        if (probe & pins).is_empty():
            die("wrap", f"the label of port {p} is not on a Metal1 pin shape (8/2)")
        top.shapes(text_layer).insert(db.Text(p, db.Trans(d)))
    extra = sorted(set(where) - set(ports))
    if extra:
        die("wrap", f"labels not in the port list: {' '.join(extra)}")
    top.write(out)
    print(f"wrap: wrote {out} with {len(ports)} labelled ports")


main()
