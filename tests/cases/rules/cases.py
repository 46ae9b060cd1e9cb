#!/usr/bin/env python3
# Layout rule test cases

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# A small substrate tie and a Metal1 strip, so that every cell has the layers the measure needs
TIE = [(ACTIV, (0, 0, 2, 4)), (PSD, (-0.2, -0.2, 2.2, 4.2))]
STRIP = [(METAL1, (0, 10, 20, 10.5))]


def n_plus(x, y=1.5):
    return (ACTIV, (x, y, x + 1, y + 1))


def line(layer, x, y, length, width):
    return (layer, (x, y, x + length, y + width))


CASES = {
    # LU.b
    "lu_near": TIE + STRIP + [n_plus(17)],
    "lu_far": TIE + STRIP + [n_plus(27)],
    "lu_19": TIE + STRIP + [n_plus(20)],
    "lu_21": TIE + STRIP + [n_plus(22)],
    "lu_nwell": TIE + STRIP + [n_plus(47), (NWELL, (45, 0, 50, 4))],
    "lu_untied": STRIP + [n_plus(27)],

    # Metal1, 0.4 um wide line with a 0.2 um neighbour
    "m1_close": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0, 20.61, 2, 0.2)],
    "m1_clear": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0, 20.63, 2, 0.2)],
    "m1_short": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0.6, 20.61, 0.8, 0.2)],
    "m1_facing": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0, 20.61, 2, 0.4)],
    "m1_jog": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0, 20.61, 0.6, 0.2),
                     line(METAL1, 0.6, 20.6, 0.6, 0.21)],
    "m1_corner": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 2.1, 20.5, 2, 0.2)],

    # Metal1 at the edges of the wide rule: a line of exactly 0.3 um is not wider than 0.3 um,
    # one of 0.31 um is, and a run of exactly 1 um is not above 1 um where one of 1.01 um is
    "m1_width_at": TIE + [line(METAL1, 0, 20, 2, 0.3), line(METAL1, 0, 20.51, 2, 0.2)],
    "m1_width_over": TIE + [line(METAL1, 0, 20, 2, 0.31), line(METAL1, 0, 20.52, 2, 0.2)],
    "m1_run_at": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0.5, 20.61, 1.0, 0.2)],
    "m1_run_over": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0.5, 20.61, 1.01, 0.2)],

    # Metal2 to Metal5 and TopMetal2
    "m2_close": TIE + [line(METAL2, 0, 20, 2, 0.5), line(METAL2, 0, 20.73, 2, 0.2)],
    "m2_clear": TIE + [line(METAL2, 0, 20, 2, 0.5), line(METAL2, 0, 20.75, 2, 0.2)],
    "m2_width_at": TIE + [line(METAL2, 0, 20, 2, 0.39), line(METAL2, 0, 20.62, 2, 0.2)],
    "m4_close": TIE + [line(METAL4, 0, 20, 2, 0.5), line(METAL4, 0, 20.73, 2, 0.2)],
    "m4_clear": TIE + [line(METAL4, 0, 20, 2, 0.5), line(METAL4, 0, 20.75, 2, 0.2)],
    "m5_close": TIE + [line(METAL5, 0, 20, 2, 0.5), line(METAL5, 0, 20.73, 2, 0.2)],
    "m5_clear": TIE + [line(METAL5, 0, 20, 2, 0.5), line(METAL5, 0, 20.75, 2, 0.2)],
    "m3_wide": TIE + [line(METAL3, 0, 20, 12, 12), line(METAL3, 0, 32.5, 12, 1)],
    "m3_wide_close": TIE + [line(METAL3, 0, 20, 12, 12), line(METAL3, 0, 32.59, 12, 1)],
    "m3_wide_clear": TIE + [line(METAL3, 0, 20, 12, 12), line(METAL3, 0, 32.61, 12, 1)],
    "m3_wide_at": TIE + [line(METAL3, 0, 20, 12, 10), line(METAL3, 0, 30.5, 12, 1)],
    "tm2_close": TIE + [line(TOPMETAL2, 0, 20, 60, 6), line(TOPMETAL2, 0, 30, 60, 3)],
    "tm2_edge_close": TIE + [line(TOPMETAL2, 0, 20, 60, 6), line(TOPMETAL2, 0, 30.99, 60, 3)],
    "tm2_edge_clear": TIE + [line(TOPMETAL2, 0, 20, 60, 6), line(TOPMETAL2, 0, 31.01, 60, 3)],
    "tm2_run_at": TIE + [line(TOPMETAL2, 0, 20, 60, 6), line(TOPMETAL2, 5, 30, 50, 3)],
    "tm2_inductor": TIE + [line(TOPMETAL2, 0, 20, 60, 6), line(TOPMETAL2, 0, 30, 60, 3),
                           (IND, (-1, 19, 61, 26.5))],

    # Pairs of unequal figures, mirrored, so that the worst is met first in one case and last in the other
    "lu_order_a": TIE + STRIP + [n_plus(27), n_plus(-33)],
    "lu_order_b": TIE + STRIP + [n_plus(34), n_plus(-26)],
    "m1_order_a": TIE + [line(METAL1, 0, 20, 2, 0.4), line(METAL1, 0, 20.6, 2, 0.2),
                         line(METAL1, 0, 19.59, 2, 0.2)],
    "m1_order_b": TIE + [line(METAL1, 0, 19.6, 2, 0.2), line(METAL1, 0, 20.61, 2, 0.2),
                         line(METAL1, 0, 20, 2, 0.4)],

    # Cells the measure must refuse
    "no_activ": STRIP,
}


def write_case(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write_case(folder, name, shapes)

    # Write a library without cells, and one that is not a layout at all
    db.Layout().write(os.path.join(folder, "no_cell.gds"))
    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250, 3)) * 4)
    print(f"cases: wrote {len(CASES) + 2} layouts to {folder}")


if __name__ == "__main__":
    main(sys.argv[1])
