# XOR of one project cell against every cell of a kit GDS (flow/uniqueness.tcl judges the output).
# Layers: Activ 1/0, GatPoly 5/0, Metal1 8/0, each cell flattened. The project cell is compared as
# drawn (both origins at 0,0) and flipped in x within its own width (x -> W - x, W from its prBoundary
# 189/4), the way a placer may use it. Prints, for each kit cell and orientation:
#   xor KITCELL ORIENT ACTIV_UM2 GATPOLY_UM2 METAL1_UM2 EMPTY_ACTIV EMPTY_GATPOLY EMPTY_METAL1
# and "kitcells N" at the end. Exit 1 with an "xor: ..." line on any problem.
# Usage: $PYTHON_EXE flow/xor.py CELL_GDS CELL KIT_GDS
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from gdsio import die, read_cell

LAYERS = [(1, 0), (5, 0), (8, 0)]


def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        die("xor", f"cannot read {path}: {e}")
    return ly


def regions(ly, cell, scale):
    out = []
    for l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        # Both layouts are brought to a 1 nm grid so that database units cannot differ.
        out.append(r.transformed(db.ICplxTrans(scale)).merged())
    return out


def main():
    if len(sys.argv) != 4:
        die("xor", "usage: xor.py CELL_GDS CELL KIT_GDS")
    gds, name, kit_gds = sys.argv[1:]
    ly, cell = read_cell(gds, name, "xor")
    nm = ly.dbu / 0.001
    mine = regions(ly, cell, nm)
    li = ly.find_layer(189, 4)
    bnd = db.Box() if li is None else db.Region(cell.begin_shapes_rec(li)).bbox()
    if bnd.empty():
        die("xor", f"cell {name} has no prBoundary (189/4)")
    width = int(round(bnd.right * nm))
    flip = db.Trans(db.Trans.M90, width, 0)
    orient = {"r0": mine, "flipx": [r.transformed(flip) for r in mine]}
    if all(r.is_empty() for r in mine):
        die("xor", f"cell {name} has no Activ, GatPoly or Metal1")
    kit = read(kit_gds)
    knm = kit.dbu / 0.001
    n = 0
    for kc in kit.each_cell():
        theirs = regions(kit, kc, knm)
        n += 1
        for o, rs in orient.items():
            x = [(a ^ b) for a, b in zip(rs, theirs)]
            areas = " ".join(f"{r.area() * 1e-6:.6f}" for r in x)
            empty = " ".join("1" if r.is_empty() else "0" for r in x)
            print(f"xor {kc.name} {o} {areas} {empty}")
    if n == 0:
        die("xor", f"no cells in {kit_gds}")
    print(f"kitcells {n}")


main()
