# Makes damaged copies of a cell's GDS for the sign-off tests (tests/test_drc.tcl, test_lvs.tcl,
# test_uniqueness.tcl). It reads IN, takes cell CELL (flattened), applies one damage, names the result
# NEW and writes only that cell to OUT. The input is never changed.
#
#   damage.py m1gap      IN OUT CELL NEW GAP_UM   the closest pair of facing Metal1 (8/0) edges of two
#                                                 shapes is brought to GAP_UM apart (one edge moved); the
#                                                 cell's least Metal1 space must then be GAP_UM
#   damage.py nocontact  IN OUT CELL NEW PIN      removes the only contact (6/0) joining a gate poly
#                                                 shape of input PIN's net to its Metal1 (the net followed
#                                                 over Via1 and Metal2, layers from the kit's layer map)
#   damage.py swaplabels IN OUT CELL NEW A B      swaps every text A with B (pin labels)
#   damage.py rename     IN OUT CELL NEW          a plain copy under a new name
#   damage.py flipx      IN OUT CELL NEW          a copy flipped in x within its prBoundary (x -> W - x)
#   damage.py info       IN CELL                  prints "min_m1_gap <um>" and the kit's M1.b and grid
#
# Rule values come from the kit's DRC rule table (sg13g2_tech_default.json), not from this file.
# Prints one line "damage: ..." saying what was changed; exits 1 with a reason when the damage cannot
# be made as asked (so a test never runs on an unchanged copy).
import json
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import klayout.db as db
from gdsio import die, read_cell

METAL1, PIN, TEXT, CONT, GATPOLY = (8, 0), (8, 2), (8, 25), (6, 0), (5, 0)



def kit_rule(name):
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as fh:
            return float(json.load(fh)["drc_rules"][name])
    except Exception as e:
        die("damage", f"cannot: kit rule {name} not read from {path}: {e}")


def load(path, name):
    ly, cell = read_cell(path, name, "damage: cannot")
    cell.flatten(True)
    return ly, cell


def layer(ly, ld):
    return ly.layer(ld[0], ld[1])


def region(ly, cell, ld):
    return db.Region(cell.begin_shapes_rec(layer(ly, ld)))


def save(ly, cell, new, out):
    if new != cell.name:
        if ly.cell(new) is not None:
            die("damage", f"cannot: a cell {new} exists already")
        cell.name = new
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(out, opt)


def closest_gap(ly, cell):
    """Closest facing edge pair of two different Metal1 shapes, and the least Metal1 space or notch."""
    m1 = region(ly, cell, METAL1).merged()
    far = int(round(2.0 / ly.dbu))
    every = [ep.distance() for ep in m1.space_check(far, False, db.Metrics.Euclidian)]
    facing = []
    for ep in m1.isolated_check(far, True, db.Metrics.Projection):
        a, b = ep.first, ep.second
        if (a.dx() == 0 and b.dx() == 0) or (a.dy() == 0 and b.dy() == 0):
            facing.append(ep)
    if not every or not facing:
        die("damage", "cannot: no two Metal1 shapes within 2 um of each other")
    best = min(facing, key=lambda ep: ep.distance())
    return best, min(every)


def m1gap(ly, cell, gap_um):
    best, least = closest_gap(ly, cell)
    d = best.distance()
    target = int(round(gap_um / ly.dbu))
    if least < target:
        die("damage", f"cannot: the least Metal1 space ({least * ly.dbu} um) is below {gap_um} um already")
    delta = d - target
    if delta < 0:
        die("damage", f"cannot: the closest gap is {d * ly.dbu} um, already below {gap_um} um")
    a, b = best.first, best.second
    if a.dx() == 0:
        x, toward = a.p1.x, (1 if b.p1.x > a.p1.x else -1)
        box = db.Box(min(x, x + toward * delta), min(a.p1.y, a.p2.y), max(x, x + toward * delta),
                     max(a.p1.y, a.p2.y))
    else:
        y, toward = a.p1.y, (1 if b.p1.y > a.p1.y else -1)
        box = db.Box(min(a.p1.x, a.p2.x), min(y, y + toward * delta), max(a.p1.x, a.p2.x),
                     max(y, y + toward * delta))
    if delta > 0:
        cell.shapes(layer(ly, METAL1)).insert(box)
    after, least_after = closest_gap(ly, cell)
    if least_after != target:
        die("damage", f"cannot: after the move the least Metal1 space is {least_after * ly.dbu} um, not {gap_um} um")
    return (f"Metal1 edge {a} moved {delta * ly.dbu:.3f} um toward {b}: gap {d * ly.dbu:.3f} -> "
            f"{target * ly.dbu:.3f} um")


def kit_layer(name, purpose):
    """GDS (layer, datatype) of NAME for PURPOSE from the kit's layer map (sg13g2.map)."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    try:
        with open(path) as fh:
            for line in fh:
                w = line.split()
                if len(w) == 4 and w[0] == name and purpose in w[1].split(","):
                    return int(w[2]), int(w[3])
    except OSError as e:
        die("damage", f"cannot: kit layer map {path} not read: {e}")
    die("damage", f"cannot: the kit's layer map {path} has no {purpose} line for {name}")


def pin_net_metal1(ly, cell, pin):
    """The Metal1 of the net of label PIN: the Metal1 shape under the label and every Metal1 shape joined
    to it through Via1 and Metal2 (a cell may route a net over Metal2)."""
    texts = [it.shape().text.transformed(it.trans()) for it in cell.begin_shapes_rec(layer(ly, TEXT))
             if it.shape().is_text() and it.shape().text.string == pin]
    if not texts:
        die("damage", f"cannot: no label {pin}")
    d = texts[0].trans.disp
    m1 = (region(ly, cell, METAL1) + region(ly, cell, PIN)).merged()
    net_m1 = m1.interacting(db.Region(db.Box(d.x - 1, d.y - 1, d.x + 1, d.y + 1)))
    if net_m1.is_empty():
        die("damage", f"cannot: label {pin} is not on Metal1")
    via1 = region(ly, cell, kit_layer("Via1", "VIA"))
    m2 = region(ly, cell, kit_layer("Metal2", "NET")).merged()
    while True:
        net_m2 = m2.interacting(via1.interacting(net_m1))
        grown = (net_m1 + m1.interacting(via1.interacting(net_m2))).merged()
        if grown.count() == net_m1.count():
            return net_m1
        net_m1 = grown


def nocontact(ly, cell, pin):
    """Removes the only contact joining a gate poly shape of input PIN's net to its Metal1: of the merged
    GatPoly shapes the net's contacts reach, the first (lowest, then leftmost) with exactly one contact."""
    net_m1 = pin_net_metal1(ly, cell, pin)
    conts = region(ly, cell, CONT).interacting(net_m1)
    polys = sorted(region(ly, cell, GATPOLY).merged().interacting(conts).each(),
                   key=lambda p: (p.bbox().bottom, p.bbox().left))
    if not polys:
        die("damage", f"cannot: no contact joins the Metal1 of {pin} to gate poly")
    counts = []
    for p in polys:
        on_poly = conts.interacting(db.Region(p))
        counts.append(on_poly.count())
        if on_poly.count() == 1:
            victim = on_poly.bbox()
            shapes = cell.shapes(layer(ly, CONT))
            hits = [s for s in shapes.each() if s.bbox() == victim]
            if len(hits) != 1:
                die("damage", f"cannot: contact {victim} not found as one shape")
            shapes.erase(hits[0])
            return (f"removed the only contact {victim} between a gate poly ({p.bbox()}, one of {len(polys)} the "
                    f"net reaches) and the Metal1 of {pin}")
    die("damage", f"cannot: each gate poly shape the Metal1 of {pin} reaches has more than one contact: {counts}")


def swaplabels(ly, cell, a, b):
    n = {a: 0, b: 0}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text.string in (a, b):
                t = s.text
                n[t.string] += 1
                t.string = b if t.string == a else a
                s.text = t
    if not n[a] or not n[b]:
        die("damage", f"cannot: labels found: {n}")
    return f"swapped labels {a} ({n[a]}) and {b} ({n[b]})"


def main():
    args = sys.argv[1:]
    if not args:
        die("damage", "cannot: no mode")
    mode = args[0]
    if mode == "info" and len(args) == 3:
        ly, cell = load(args[1], args[2])
        best, least = closest_gap(ly, cell)
        print(f"min_m1_gap {best.distance() * ly.dbu:.4f}")
        print(f"least_m1_space {least * ly.dbu:.4f}")
        print(f"M1_b {kit_rule('M1_b')}")
        print(f"grid {kit_rule('grid')}")
        return
    if len(args) < 5:
        die("damage", f"cannot: too few arguments for {mode}")
    src, out, name, new = args[1:5]
    ly, cell = load(src, name)
    if mode == "m1gap" and len(args) == 6:
        what = m1gap(ly, cell, float(args[5]))
    elif mode == "nocontact" and len(args) == 6:
        what = nocontact(ly, cell, args[5])
    elif mode == "swaplabels" and len(args) == 7:
        what = swaplabels(ly, cell, args[5], args[6])
    elif mode == "rename" and len(args) == 5:
        what = f"copied as {new}"
    elif mode == "flipx" and len(args) == 5:
        bnd = region(ly, cell, (189, 4)).bbox()
        if bnd.empty():
            die("damage", "cannot: no prBoundary (189/4)")
        cell.transform(db.Trans(db.Trans.M90, bnd.left + bnd.right, 0))
        what = f"flipped in x within {bnd}"
    else:
        die("damage", f"cannot: unknown mode or wrong arguments: {' '.join(args)}")
    save(ly, cell, new, out)
    print(f"damage: {new}: {what}")


main()
