"""Deliberate test bugs for the block tests (tests/04_blocks): a damaged
copy of a merged block GDS with rectangles (um) added on a layer of the top
cell. The test that writes a copy names the gate that must catch it and
what it must say (tests/04_blocks/03_drc.tcl: the kit's KLayout deck, by
its rule name).

usage: block_edit.py IN OUT --rect LAYER/DATATYPE X1 Y1 X2 Y2 [--rect ...]
"""
import argparse

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds_in")
    ap.add_argument("gds_out")
    ap.add_argument("--rect", nargs=5, action="append", default=[])
    a = ap.parse_args()
    ly = db.Layout()
    ly.read(a.gds_in)
    top = ly.top_cell()
    for ld, *xy in a.rect:
        layer, dt = (int(v) for v in ld.split("/"))
        box = db.DBox(*(float(v) for v in xy))
        top.shapes(ly.layer(layer, dt)).insert(box)
    ly.write(a.gds_out)
    print("wrote %s: %d rectangles added" % (a.gds_out, len(a.rect)))


if __name__ == "__main__":
    main()
