# The nets of a cell's GDS, for the LEF writer and the LEF-against-layout
# check (tcl/lef.tcl): KLayout's LayoutToNetlist joins diffusion, poly, li1
# and met1 through their contacts and names each net from its labels.
#
#   cell_nets.py CELL.gds TOP
#
# Prints one Tcl list per line, coordinates in database units (integers):
#   dbu D
#   boundary X1 Y1 X2 Y2             prBoundary (else areaid.standardc)
#   label LAYER NAME X Y             every text on li1, met1, nwell, pwell
#   rect NET LAYER X1 Y1 X2 Y2       merged shapes of a net as rectangles
#                                    (li1, met1, nwell; licon and mcon cuts,
#                                    which the LEF leaves out)
#   gate NET AREA / diff NET AREA    gate and source/drain area (dbu^2)
# NET is {} for a net without a label. Output is sorted, so it is stable.
import sys
import klayout.db as db

# sky130A GDS layers (the kit's layer map), drawing and label purposes.
DRAW = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20)}
TEXT = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
BOUNDARY = [(235, 4), (236, 0), (81, 4)]   # prBoundary, kit boundary, areaid.sc
OUT = ["li1", "met1", "nwell"]             # layers a LEF shows
CUTS = ["licon", "mcon"]                   # contacts, for edits that must keep them


def rects(region):
    """Merged region as rectangles: horizontal slabs, joined vertically."""
    out = []
    for poly in region.merged().each():
        slabs = []
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.num_points() != 4 or db.Polygon(b).area() != t.area():
                sys.exit("cell_nets: non-Manhattan shape %s" % t)
            slabs.append([b.left, b.bottom, b.right, b.top])
        slabs.sort(key=lambda s: (s[0], s[2], s[1]))
        for s in slabs:
            p = out[-1] if out else None
            if p and p[0] == s[0] and p[2] == s[2] and p[3] == s[1]:
                p[3] = s[3]
            else:
                out.append(s)
    return sorted(out)


def main(gds, top):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit("cell_nets: no cell %s in %s" % (top, gds))
    print("dbu %g" % ly.dbu)
    for ld in BOUNDARY:
        bb = cell.bbox_per_layer(ly.layer(*ld))
        if not bb.empty():
            print("boundary %d %d %d %d" % (bb.left, bb.bottom, bb.right, bb.top))
            break
    labels = []
    for name, ld in TEXT.items():
        for it in cell.begin_shapes_rec(ly.layer(*ld)):
            if it.shape().is_text():
                p = it.trans() * it.shape().text.trans.disp
                labels.append((name, it.shape().text.string, p.x, p.y))
    for lab in sorted(labels):
        print("label %s {%s} %d %d" % lab)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {k: l2n.make_polygon_layer(ly.layer(*ld), k) for k, ld in DRAW.items()}
    sd = lay["diff"] - lay["poly"]          # source/drain: diffusion off the gates
    l2n.register(sd, "sd")
    for k in ["poly", "li1", "met1", "nwell", "tap"]:
        l2n.connect(lay[k])
    l2n.connect(sd)
    for k in ["sd", "tap", "poly", "li1"]:
        l2n.connect(sd if k == "sd" else lay[k], lay["licon"])
    l2n.connect(lay["li1"], lay["mcon"])
    l2n.connect(lay["met1"], lay["mcon"])
    for k in ["li1", "met1", "nwell"]:
        l2n.connect(lay[k], l2n.make_text_layer(ly.layer(*TEXT[k]), k + "_text"))
    l2n.extract_netlist()

    gates = lay["poly"] & lay["diff"]
    lines = []
    for net in l2n.netlist().circuit_by_name(top).each_net():
        name = net.name or ""
        for k in OUT + CUTS:
            for r in rects(l2n.shapes_of_net(net, lay[k], True)):
                lines.append("rect {%s} %s %d %d %d %d" % (name, k, *r))
        g = (l2n.shapes_of_net(net, lay["poly"], True) & gates).area()
        d = l2n.shapes_of_net(net, sd, True).area()
        if g:
            lines.append("gate {%s} %d" % (name, g))
        if d:
            lines.append("diff {%s} %d" % (name, d))
    for line in sorted(lines):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cell_nets.py CELL.gds TOP")
    main(*sys.argv[1:])
