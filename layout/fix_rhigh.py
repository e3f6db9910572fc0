"""Add the nSD and EXTBlock layers that Magic leaves off every rhigh in a GDS, in place."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{path}: no top cell")
    dbu = layout.dbu
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if body.is_empty():
        print(f"{path}: no rhigh found")
        return
    heads = poly & body.sized(int(round(0.01 / dbu)))
    heads = poly.interacting(heads)
    cover = db.Region()
    for part in (body + heads).merged().each():
        cover.insert(part.bbox())
    cover = cover.sized(int(round(ENCLOSURE_UM / dbu)))
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(cover)
    layout.write(path)
    print(f"{path}: nSD and EXTBlock over {body.count()} rhigh")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fix_rhigh.py FILE.gds")
    main(sys.argv[1])
