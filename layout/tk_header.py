#!/usr/bin/env python3
"""tk_header layout"""

import os
import sys

import gdstk

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {M1: (68, 16)}
TEXT = {M1: (68, 5)}

WIDTH = 2.0                     # finger width: four fingers make the schematic's 8 um
LENGTH = 0.3                    # as in the schematic
FINGERS = 4


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts of one size centred in a box, as many as fit."""
    nx = max(1, int((x1 - x0 - size) // (size + space)) + 1)
    ny = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    sx = (x0 + x1 - (nx * size + (nx - 1) * space)) / 2
    sy = (y0 + y1 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, layer, x, y, width, height, name):
    box(cell, layer, x, y, width, height)
    box(cell, PIN[layer], x, y, width, height)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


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

# plot colours, drawing layers only
COLOURS = [
    (NWELL, "#d8f0d8"), (DIFF, "#3a9a3a"), (TAP, "#8a8a2a"), (POLY, "#d03030"),
    (LI, "#8080e0"), (M1, "#3050c0"),
]


def plot(cell, path, width):
    """Layout picture for the documentation."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4))
    for layer, colour in COLOURS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"{cell.name}: wrote {path}")


def main():
    # run from the project root; --png PATH also draws the layout picture
    out = os.path.join("build", "gds")
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library("tk_header", unit=1e-6, precision=5e-9)
    cell = lib.new_cell("tk_header")
    header(cell)
    path = os.path.join(out, "tk_header.gds")
    lib.write_gds(path)
    print(f"tk_header: wrote {path}")
    if "--png" in sys.argv:
        plot(cell, sys.argv[sys.argv.index("--png") + 1], 4.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
