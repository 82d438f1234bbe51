"""Merge a routed block's DEF with the GDS of its cells, as ORFS's
def2stream.py does: the DEF is read through the platform's KLayout
technology (layer map, LEF/DEF options) with the given LEFs, every cell but
the top and its vias is emptied, and the cells' GDS fill them again.

DEF pins become pin shapes (datatype 16) only; a pin is metal, so each is
also drawn (datatype 20), or the deck and the extractor would not see it.

usage: block_merge.py LYT DEF TOP OUT --lef LEF... --gds GDS...
Exit status 1 if a cell has no GDS or a cell is left orphaned.
"""
import argparse
import sys

import klayout.db as db

PIN, DRAWING = 16, 20
METALS = (68, 69, 70, 71, 72)  # met1 .. met5


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lyt")
    ap.add_argument("def_file")
    ap.add_argument("top")
    ap.add_argument("out")
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--gds", nargs="+", required=True)
    a = ap.parse_args()

    tech = db.Technology()
    tech.load(a.lyt)
    opt = tech.load_layout_options
    opt.lefdef_config.lef_files = a.lef
    ly = db.Layout()
    ly.read(a.def_file, opt)
    top = ly.cell(a.top)
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in a.gds:
        ly.read(g)

    for m in METALS:
        pin = ly.find_layer(m, PIN)
        if pin is not None:
            top.shapes(ly.layer(m, DRAWING)).insert(top.shapes(pin))

    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell(a.top).copy_tree(top)
    errors = 0
    for c in out.each_cell():
        if c.is_empty():
            print("ERROR: cell %s has no GDS" % c.name)
            errors += 1
        elif c.name != a.top and c.parent_cells() == 0:
            print("ERROR: orphan cell %s" % c.name)
            errors += 1
    out.write(a.out)
    print("merged %s: %d cells" % (a.out, out.cells()))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
