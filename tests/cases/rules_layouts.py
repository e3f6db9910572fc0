"""Small layouts with known margins for the layout rules tests, written as GDS into one folder."""
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def lu_b(folder):
    # a tie at the origin and an N+ strip whose far end lies at a set distance from it
    for name, reach in (("lu_pass", 19.9), ("lu_fail", 20.1)):
        write(folder, name, tie(0, 0) + [(ACTIV, 2.0, 0.2, 1.0 + reach, 0.8)])

    # diagonal: the far corner is 19.8 um away in a straight line, 28 um along the axes
    write(folder, "lu_diagonal", tie(0, 0) + [(ACTIV, 2.0, 2.0, 15.0, 15.0)])

    # two N+ areas at 10 and 19.95 um from their ties, drawn in both orders
    near = [(ACTIV, 2.0, 0.2, 11.0, 0.8)]
    far = [(ACTIV, 2.0, 40.2, 20.95, 40.8)]
    write(folder, "lu_two_near_first", tie(0, 0) + tie(0, 40) + near + far)
    write(folder, "lu_two_far_first", tie(0, 40) + tie(0, 0) + far + near)

    # N+ in a well and an untied p+ area do not count
    write(folder, "lu_well", tie(0, 0) + [(ACTIV, 2.0, 0.2, 15.0, 0.8), (ACTIV, 30.0, 0.0, 60.0, 1.0),
                                          (NWELL, 29.0, -1.0, 61.0, 2.0),
                                          (ACTIV, 16.0, 0.0, 17.0, 1.0), (PSD, 15.9, -0.1, 17.1, 1.1)])


def wide(folder):
    # Metal1: a 0.4 um line beside a 0.16 um one over 2 um
    for name, gap in (("m1_pass", 0.23), ("m1_fail", 0.21)):
        write(folder, name, [(METAL1, 0, 0, 2, 0.4), (METAL1, 0, 0.4 + gap, 2, 0.56 + gap)])
    # narrow lines and short runs beside a wide line are left to the basic rule
    write(folder, "m1_exempt", [(METAL1, 0, 0, 0.2, 2), (METAL1, 0.38, 0, 0.58, 2),
                                (METAL1, 10, 0, 12, 0.4), (METAL1, 10, 0.6, 10.8, 0.76)])

    # Metal3: a 0.5 um line beside a 0.2 um one over 3 um
    for name, gap in (("mx_pass", 0.25), ("mx_fail", 0.23)):
        write(folder, name, [(METAL3, 0, 0, 3, 0.5), (METAL3, 0, 0.5 + gap, 3, 0.7 + gap)])

    # Metal2: an 11 um plate beside a 1 um line over 12 um, measured from either side
    for name, gap in (("mx10_pass", 0.61), ("mx10_fail", 0.59)):
        write(folder, name, [(METAL2, 0, 0, 12, 11), (METAL2, 0, 11 + gap, 12, 12 + gap)])
    write(folder, "mx10_fail_swapped", [(METAL2, 0, 0, 12, 1), (METAL2, 0, 1.59, 12, 12.59)])

    # TopMetal2: a 6 um line beside a 2 um one over 60 um
    for name, gap in (("tm2_pass", 5.05), ("tm2_fail", 4.95)):
        write(folder, name, [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 6 + gap, 60, 8 + gap)])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: rules_layouts.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    lu_b(sys.argv[1])
    wide(sys.argv[1])
