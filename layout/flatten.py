"""Flatten a GDS into one cell, so that Magic's extraction sees every rhigh."""
import sys

import klayout.db as db


def main(source, target):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise SystemExit(f"flatten: {error}")
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"flatten: {source} has no top cell")
    top.flatten(-1, True)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: flatten.py GDS FLAT_GDS")
    main(*sys.argv[1:])
