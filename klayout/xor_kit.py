# XOR of a cell against every cell of a library, on a few layers
# (tcl/klayout.tcl: fetsize::klayout::xor_kit). Finds library cells whose
# shapes on all the layers equal the cell's: a copy of a kit cell.
#
#   xor_kit.py CELL.gds TOP LIB.gds LAYERS ROW
#
# LAYERS: comma-separated layer/datatype list (65/20,66/20,68/20).
# ROW: row height (um). Both sides are moved so their boundary's lower-left
# corner is the origin. The cell is tried in R0, MX, MY and R180 against a
# library cell of its own size; against a library cell of its width and one
# row high, each row of it, both clipped to the library cell's boundary.
# Prints "compared N" (library cells of a matching size) and one line
# "equal CELL HOW" per match.
import sys
import klayout.db as db

BOUNDARY = [(235, 4), (236, 0), (81, 4)]   # prBoundary, kit boundary, areaid.sc


def boundary(ly, cell):
    for ld in BOUNDARY:
        li = ly.find_layer(*ld)
        if li is not None:
            bb = cell.bbox_per_layer(li)
            if not bb.empty():
                return bb
    return None


def shapes(ly, cell, layers, box):
    """Flattened, merged shapes per layer, moved so box's corner is 0,0."""
    out = []
    move = db.Trans(-box.left, -box.bottom)
    for ld in layers:
        li = ly.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.merged().transformed(move))
    return out


def variants(regs, w, h):
    """The cell in four orientations, each back in the box 0,0 w,h."""
    # Trans(rotation/90, mirror at x-axis first, dx, dy)
    ts = {"R0": db.Trans(0, False, 0, 0), "MX": db.Trans(0, True, 0, h),
          "MY": db.Trans(2, True, w, 0), "R180": db.Trans(2, False, w, h)}
    return {k: [r.transformed(t) for r in regs] for k, t in ts.items()}


def equal(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def main(gds, top, lib, layers, row):
    layers = [tuple(int(v) for v in s.split("/")) for s in layers.split(",")]
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit("xor_kit: no cell %s in %s" % (top, gds))
    box = boundary(ly, cell)
    if box is None:
        sys.exit("xor_kit: %s has no boundary" % top)
    w, h = box.width(), box.height()
    rh = int(round(float(row) / ly.dbu))
    mine = variants(shapes(ly, cell, layers, box), w, h)

    kl = db.Layout()
    kl.read(lib)
    if abs(kl.dbu - ly.dbu) > 1e-12:
        sys.exit("xor_kit: database units differ")
    compared = 0
    found = []
    for kc in kl.each_cell():
        kb = boundary(kl, kc)
        if kb is None or kb.width() != w:
            continue
        if kb.height() == h:
            compared += 1
            theirs = shapes(kl, kc, layers, kb)
            found += [(kc.name, v) for v, regs in mine.items() if equal(regs, theirs)]
        elif kb.height() == rh and h % rh == 0:
            compared += 1
            clip = db.Region(db.Box(0, 0, w, rh))
            theirs = [r & clip for r in shapes(kl, kc, layers, kb)]
            for k in range(h // rh):
                down = db.Trans(0, -k * rh)
                for v, regs in mine.items():
                    cut = [r.transformed(down) & clip for r in regs]
                    if equal(cut, theirs):
                        found.append((kc.name, "%s/row%d" % (v, k)))
    print("compared %d" % compared)
    for name, how in sorted(found):
        print("equal %s %s" % (name, how))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: xor_kit.py CELL.gds TOP LIB.gds LAYERS ROW")
    main(*sys.argv[1:])
