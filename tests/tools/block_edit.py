"""Deliberate test bugs for the block tests (tests/04_blocks): a damaged
copy of a block's final GDS. The test that writes a copy names the gate
that must catch it and what it must say.

  --rect LAYER/DATATYPE X1 Y1 X2 Y2   a rectangle (um) added on a layer of
      the top cell (tests/04_blocks/03_drc.tcl: the kit's KLayout deck must
      name its rule)
  --flatten X1 Y1 X2 Y2   the instances of the top cell that overlap the box
      flattened into it (their shapes drawn in the top cell, not their texts)
  --cut LAYER/DATATYPE X1 Y1 X2 Y2   after --flatten of the same box, the
      box cleared on that layer of the top cell: a gap through everything
      drawn there (tests/04_blocks/04_lvs.tcl: a rail cut LVS must see)

usage: block_edit.py IN OUT [--rect ...] [--flatten ...] [--cut ...]
"""
import argparse

import klayout.db as db


def layer_of(ly, ld):
    layer, dt = (int(v) for v in ld.split("/"))
    return ly.layer(layer, dt)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds_in")
    ap.add_argument("gds_out")
    ap.add_argument("--rect", nargs=5, action="append", default=[])
    ap.add_argument("--flatten", nargs=4, action="append", default=[])
    ap.add_argument("--cut", nargs=5, action="append", default=[])
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds_in)
    top = ly.top_cell()
    for ld, *xy in a.rect:
        top.shapes(layer_of(ly, ld)).insert(db.DBox(*(float(v) for v in xy)))
    flat = 0
    for xy in a.flatten:
        box = db.DBox(*(float(v) for v in xy)).to_itype(ly.dbu)
        for inst in list(top.each_overlapping_inst(box)):
            # a copy of its cell without the texts: the cell's pin labels
            # would name the top cell's nets
            copy = ly.cell(inst.cell_index).dup()
            for li in ly.layer_indexes():
                shapes = copy.shapes(li)
                for s in [s for s in shapes.each() if s.is_text()]:
                    shapes.erase(s)
            inst.cell_index = copy.cell_index()
            inst.flatten()
            flat += 1
    for ld, *xy in a.cut:
        box = db.DBox(*(float(v) for v in xy)).to_itype(ly.dbu)
        shapes = top.shapes(layer_of(ly, ld))
        # the shapes, not the texts (a pin's label stays where it is)
        drawn = [s for s in shapes.each() if not s.is_text()]
        region = db.Region()
        for s in drawn:
            region.insert(s.polygon)
        for s in drawn:
            shapes.erase(s)
        shapes.insert(region - db.Region(box))
    ly.write(a.gds_out)
    print("wrote %s: %d rectangles added, %d instances flattened, %d cuts"
          % (a.gds_out, len(a.rect), flat, len(a.cut)))


if __name__ == "__main__":
    main()
