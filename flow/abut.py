# Builds the one GDS that flow/drc.tcl hands to the kit's DRC: every project cell alone, and for each
# project cell an abutment array abut_<cell> of three rows that share rails: row 0 as drawn, the row
# above mirrored in y (shares VDD), the row below mirrored in y (shares VSS) and reversed. Along each row
# the cell sits beside itself and its copy flipped in x (both orders), on both sides of every kit
# neighbour cell and of every other project cell given (that cell as drawn and flipped), flipped and not:
#   C C Cx C  k1 C k1 Cx  k2 C k2 Cx ...  o C o Cx ox C ox Cx ...  k1    (Cx, ox: flipped in x)
# Parts are placed 20 um apart so that only the abutments inside an array can interact.
# Usage: $PYTHON_EXE flow/abut.py OUT_GDS TOP KIT_GDS "KITCELL ..." CELL=GDS ?CELL=GDS ...?
# Prints "part NAME" for each placed part and "array CELL SEQUENCE" for each array ("(flipped)" after a
# cell flipped in x); exit 1 with an "abut: ..." line on any problem (a missing cell, no prBoundary 189/4).
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from gdsio import die, read_cell

GAP_UM = 20.0



def copy_cell(target, path, name):
    src, cell = read_cell(path, name, "abut")
    if target.cell(name) is not None:
        die("abut", f"cell {name} given twice")
    if abs(src.dbu - target.dbu) > 1e-12:
        die("abut", f"{path} has database unit {src.dbu}, expected {target.dbu}")
    new = target.create_cell(name)
    new.copy_tree(cell)
    return new


def boundary(ly, cell):
    li = ly.find_layer(189, 4)
    box = None if li is None else db.Region(cell.begin_shapes_rec(li)).bbox()
    if box is None or box.empty():
        die("abut", f"cell {cell.name} has no prBoundary (189/4)")
    if box.left != 0 or box.bottom != 0:
        die("abut", f"cell {cell.name}: prBoundary {box} does not start at the origin")
    return box.width(), box.height()


def main():
    if len(sys.argv) < 6:
        die("abut", "usage: abut.py OUT_GDS TOP KIT_GDS 'KITCELL ...' CELL=GDS ...")
    out, top_name, kit_gds, kit_names = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4].split()
    ly = db.Layout()
    ly.dbu = 0.001
    kit = [copy_cell(ly, kit_gds, k) for k in kit_names]
    if not kit:
        die("abut", "no kit neighbour cells")
    cells = []
    for arg in sys.argv[5:]:
        name, sep, path = arg.partition("=")
        if not sep:
            die("abut", f"expected CELL=GDS, got {arg}")
        cells.append(copy_cell(ly, path, name))
    top = ly.create_cell(top_name)
    gap = int(round(GAP_UM / ly.dbu))
    x = 0
    height = None
    for c in cells + kit:
        w, h = boundary(ly, c)
        if height is not None and h != height:
            die("abut", f"cell {c.name} is {h * ly.dbu} um tall, {cells[0].name if cells else kit[0].name} "
                f"{height * ly.dbu} um")
        height = h
    for c in cells:
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        print(f"part {c.name}")
        x += boundary(ly, c)[0] + gap
    for c in cells:
        seq = [(c, False), (c, False), (c, True), (c, False)]
        for k in kit:
            seq += [(k, False), (c, False), (k, False), (c, True)]
        for o in cells:
            if o is not c:
                seq += [(o, False), (c, False), (o, False), (c, True), (o, True), (c, False), (o, True), (c, True)]
        seq.append((kit[0], False))
        arr = ly.create_cell(f"abut_{c.name}")
        rows = [(seq, False, 0), (seq, True, 2 * height), (list(reversed(seq)), True, 0)]
        for row, mirror_y, y0 in rows:
            xr = 0
            for cell, flip_x in row:
                w = boundary(ly, cell)[0]
                if flip_x and mirror_y:
                    t = db.Trans(db.Trans.R180, xr + w, y0)
                elif flip_x:
                    t = db.Trans(db.Trans.M90, xr + w, y0)
                elif mirror_y:
                    t = db.Trans(db.Trans.M0, xr, y0)
                else:
                    t = db.Trans(db.Trans.R0, xr, y0)
                arr.insert(db.CellInstArray(cell.cell_index(), t))
                xr += w
        top.insert(db.CellInstArray(arr.cell_index(), db.Trans(x, 4 * height)))
        print(f"part {arr.name}")
        print(f"array {c.name} " + " ".join(cell.name + ("(flipped)" if f else "") for cell, f in seq))
        x += arr.bbox().width() + gap
    ly.write(out)


main()
