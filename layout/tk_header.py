#!/usr/bin/env python3
"""tk_header layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sky130 import (DIFF, LI, LICON, M1, MCON, NPC, NSDM, NWELL, POLY, PSDM, TAP,  # noqa: E402
                    box, cut_array, label, rect, write)

WIDTH = 2.0                     # finger width: four fingers make the schematic's 8 um
LENGTH = 0.3                    # as in the schematic
FINGERS = 4


def header(cell):
    strip = 0.3
    pitch = strip + LENGTH
    strips = [0.145 + i * pitch for i in range(FINGERS + 1)]
    gates = [s + pitch / 2 for s in strips[:-1]]
    left, right = strips[0] - 0.145, strips[-1] + 0.145

    # pfet_01v8: vdig, vaux, vdig, vaux, vdig
    rect(cell, DIFF, left, 0, right, WIDTH)
    rect(cell, PSDM, left - 0.125, -0.125, right + 0.125, WIDTH + 0.125)
    for g in gates:
        rect(cell, POLY, g - LENGTH / 2, -1.5, g + LENGTH / 2, WIDTH + 0.13)
    for index, s in enumerate(strips):
        cut_array(cell, LICON, s - 0.085, 0.15, s + 0.085, WIDTH - 0.15, 0.17, 0.17)
        if index % 2:
            rect(cell, LI, s - 0.085, 0.02, s + 0.085, 2.75)
            rect(cell, LI, s - 0.165, 2.3, s + 0.165, 2.75)
            box(cell, MCON, s, 2.525, 0.17, 0.17)
        else:
            rect(cell, LI, s - 0.085, -0.75, s + 0.085, WIDTH - 0.02)
            rect(cell, LI, s - 0.165, -0.75, s + 0.165, -0.3)
            box(cell, MCON, s, -0.525, 0.17, 0.17)

    # drain strap on vaux, source strap on vdig
    rect(cell, M1, strips[1] - 0.25, 2.3, strips[3] + 0.25, 2.75)
    label(cell, M1, (strips[1] + strips[3]) / 2, 2.525, 0.4, 0.45, "vaux")
    rect(cell, M1, -1.6, -0.75, right, -0.3)
    label(cell, M1, right - 0.4, -0.525, 0.4, 0.45, "vdig")

    # gate bar with its contact on hdr_b
    rect(cell, POLY, gates[0] - LENGTH / 2, -1.5, right + 0.6, -1.05)
    x = right + 0.3
    box(cell, LICON, x, -1.275, 0.17, 0.17)
    box(cell, NPC, x, -1.275, 0.45, 0.45)
    box(cell, LI, x, -1.275, 0.33, 0.33)
    box(cell, MCON, x, -1.275, 0.17, 0.17)
    label(cell, M1, x, -1.275, 0.45, 0.45, "hdr_b")

    # n-well tap on vdig, left of the device
    rect(cell, TAP, -1.2, 0, -0.8, WIDTH)
    rect(cell, NSDM, -1.325, -0.125, -0.675, WIDTH + 0.125)
    cut_array(cell, LICON, -1.085, 0.12, -0.915, WIDTH - 0.12, 0.17, 0.17)
    rect(cell, LI, -1.085, -0.75, -0.915, WIDTH - 0.04)
    rect(cell, LI, -1.165, -0.75, -0.835, -0.3)
    box(cell, MCON, -1.0, -0.525, 0.17, 0.17)
    rect(cell, NWELL, -1.6, -0.6, right + 0.5, WIDTH + 0.5)


def main():
    cell = gdstk.Cell("tk_header")
    header(cell)
    return write(cell, sys.argv, 4.0)


if __name__ == "__main__":
    sys.exit(main())
