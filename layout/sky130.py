"""sky130 layers and drawing primitives for the layout scripts"""

import os

import gdstk

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# plot colours, drawing layers only
COLOURS = [
    (NWELL, "#d8f0d8"), (DIFF, "#3a9a3a"), (TAP, "#8a8a2a"), (POLY, "#d03030"),
    (LI, "#8080e0"), (M1, "#3050c0"), (M2, "#c040c0"), (M3, "#30b0b0"), (M4, "#a07040"),
    (CAPM, "#404040"),
]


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


def plot(cell, path, width, names=False):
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
    if names:
        for text in cell.labels:
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"{cell.name}: wrote {path}")


def write(cell, argv, width, names=False):
    """Write build/gds/CELL.gds from the project root; --png PATH also draws the picture."""
    out = os.path.join("build", "gds")
    os.makedirs(out, exist_ok=True)
    library = gdstk.Library(cell.name, unit=1e-6, precision=5e-9)
    library.add(cell)
    path = os.path.join(out, f"{cell.name}.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if "--png" in argv:
        plot(cell, argv[argv.index("--png") + 1], width, names)
    return 0
