# Deliberate test bugs: damaged copies of a cell's GDS, made by the tests of
# the gates that must catch them (tests/02_cells/31_xor: the XOR against
# the kit; 32_klayout_drc: the kit's KLayout deck), run through gds_edit
# (tests/tools/gds_edit.tcl). Never used by the product.
#
#   gds_edit.py IN.gds TOP OUT.gds add  L/D X1 Y1 X2 Y2   add a rectangle
#   gds_edit.py IN.gds TOP OUT.gds move L/D N DX DY       move the N-th shape
#       of the layer (counted in order of lower-left corner, y then x)
#   gds_edit.py IN.gds TOP OUT.gds clip X1 Y1 X2 Y2 NAME  keep what lies in the
#       box as cell NAME, the box as its boundary (a one-row library cell)
# Coordinates in um. Prints what it did.
import sys
import klayout.db as db

PR_BOUNDARY = (235, 4)


def main(src, top, dst, op, *a):
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit("gds_edit: no cell %s" % top)
    um = lambda v: int(round(float(v) / ly.dbu))
    if op == "add":
        li = ly.layer(*[int(v) for v in a[0].split("/")])
        box = db.Box(*[um(v) for v in a[1:5]])
        cell.shapes(li).insert(box)
        print("added %s %s" % (a[0], box))
    elif op == "move":
        li = ly.layer(*[int(v) for v in a[0].split("/")])
        order = lambda s: (s.bbox().bottom, s.bbox().left, s.bbox().top, s.bbox().right)
        hit = sorted((s for s in cell.shapes(li).each() if not s.is_text()), key=order)
        n = int(a[1])
        if n >= len(hit):
            sys.exit("gds_edit: no %s shape number %d" % (a[0], n))
        before = str(hit[n])
        hit[n].transform(db.Trans(um(a[2]), um(a[3])))
        print("moved %s %s -> %s" % (a[0], before, hit[n]))
    elif op == "clip":
        box = db.Box(*[um(v) for v in a[0:4]])
        out = db.Layout()
        out.dbu = ly.dbu
        new = out.create_cell(a[4])
        for li in ly.layer_indexes():
            r = db.Region(cell.begin_shapes_rec(li)) & db.Region(box)
            if not r.is_empty():
                new.shapes(out.layer(ly.get_info(li))).insert(r)
        new.shapes(out.layer(*PR_BOUNDARY)).insert(box)
        ly = out
        print("clipped %s to %s as %s" % (top, box, a[4]))
    else:
        sys.exit("gds_edit: unknown operation %s" % op)
    ly.write(dst)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: gds_edit.py IN.gds TOP OUT.gds add|move|clip ...")
    main(*sys.argv[1:])
