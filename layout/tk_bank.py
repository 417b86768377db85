#!/usr/bin/env python3
"""tk_bank layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sky130 import (CAPM, DIFF, LI, LICON, LVTN, M1, M2, M3, M4, MCON, NPC, NSDM,  # noqa: E402
                    NWELL, POLY, POLYRES, PSDM, RPM, TAP, VIA1, VIA2, VIA3, box, cut_array,
                    label, rect, write)

DNWELL = (64, 18)               # deep n-well, not in the shared layer table

METALS = [LI, M1, M2, M3, M4]
CUTS = [MCON, VIA1, VIA2, VIA3]
CUT_SIZE = [0.17, 0.15, 0.2, 0.2]
PAD = [0.33, 0.45, 0.5, 0.5, 0.5]

# bank plan, in um
PITCH = 6.0                     # row pitch: unit, switch slice and gate bar
UNIT = 3.82                     # unit MIM side, as in the schematic
FINGER = 2.9                    # switch finger, five a unit
FIXED = 17.84                   # fixed MIM side, as in the schematic
RES_LENGTH = {3: 20, 2: 20, 1: 40, 0: 40}

# Bit of each row from the top: the MSB's eight units sit on every other row and the
# LSB's one in the middle, so each bit's centroid is the array's centre.
ROW_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]

# Switch-node lines, counted outward from the axis. Lines 0.8 um apart coupled a bit's
# plates to its neighbour's, so one bit's step depended on the other's state: the pitch
# and this order give the most even steps of the orders swept.
LINE_OF_BIT = {0: 0, 2: 1, 3: 2, 1: 3}
LINE_START = 3.0                # clear of the four code pairs' met3 by 0.34 um
LINE_PITCH = 1.2

# Unit MIMs keep 1.34 um from any metal3 but their own plate, so they start 1.55 um past the
# outer line's via pads.
CAP_INNER = LINE_START + 3 * LINE_PITCH + 1.8

# vertical plan
SHEET_BOTTOM = -48.0
FIXED_TOP = -50.0
RES_TOP = -47.0
JOG_Y = {3: -80.0, 2: -82.0, 1: -84.0, 0: -86.0}
U_Y = {3: -93.0, 2: -94.0, 1: -95.0, 0: -96.0}
VDIG_Y = -98.0
VSS_Y = -103.5
VDD_Y = -104.6
X_Y = -105.7                    # rail of the bias level x
G_STACK_Y = -100.45             # where each gate driver's output climbs to its gate line

# Gate lines in met3 over the switches, a mirrored pair a bit, at +-CODE_X, driven from each bit's
# gate driver below (the code pin itself stays at the driver). Each slice taps the right line from
# its top gate bar and the left one from its bottom bar at +-TAP_X.
CODE_X = {0: 0.32, 1: 0.96, 2: 1.6, 3: 2.24}
CODE_WIDTH = 0.34
TAP_X = 1.3

# The gate lines run on 6 um above the top row's straps, and the array sits 6 um higher than
# the drawn bottom parts need, which puts the resistors 8.8 um below the bottom row's straps,
# past Magic's 8 um coupling halo. Both ends of the switch column then look alike, so the
# half-turn slices couple alike to a and b. Switch-node lines drawn on to the top too coupled
# bit 0's line to bit 2's over its whole length and cut bit 0's step by a sixth with bit 2 on.
END_MARGIN = 6.0
ARRAY_Y = 6.0

# drivers along the bottom, and the vss straps of the fixed MIMs; bit 2's driver sits 0.1 um right
# of its first place so that its gate line clears bit 3's pair by the met3 spacing
DRIVER_X = {0: -11.0, 1: -5.995, 2: 1.1, 3: 7.0}
STRAP_X = 12.3

# Isolated p-well of the switches: a deep n-well over the switch column with its n-well ring, and a
# p-tap strip each side of the slices. Ring and taps both go to pw, the well's own net, through
# bars above and below the column that a half turn maps onto each other. pw leaves downward on
# met2 on the axis, between the two resistor groups, to its divider; a stub of the same line rises
# above the top bar.
PW_TAP = (1.85, 2.25)           # p-tap strip, each side
RING_IN = 2.7                   # n-well ring, inner edge
DNW_EDGE = RING_IN + 1.03       # the ring overlaps the deep n-well 1.03 um inside, 0.4 um outside
RING_OUT = DNW_EDGE + 0.4
RING_TAP_X = 3.35               # half length of the n-tap under each pw bar
CENTRE_Y = ARRAY_Y              # the half turn maps y onto 2 * CENTRE_Y - y
PW_BAR_Y = -39.3                # bottom bar; the top bar is its half turn
PW_STUB = 10.0
PW_ROUTE_Y = -107.5             # pw runs in met4 below the rails to its divider
EN_ROUTE_Y = -108.5             # bias_en runs in met3 below that, from the x divider to the pw one

# dividers for x (left) and pw (right), below the fixed MIMs and more than Magic's 8 um coupling
# halo below them and beside the bank's resistors, so neither tank side couples to them; each is
# the other's mirror in its resistors
GEN_R1_X = [-26.2, -25.0, -23.8, -22.6, -21.4]
GEN_R2_X = -20.2
R2_LENGTH = 5.3                 # x's lower resistor, as in the schematic
GEN_TOP = -76.5
GEN_X_LINE = -20.8              # met2 from the divider's tap down to the x rail
XEN_X, XEN_Y = -19.2, -88.5
XPU_X, XPU_Y = -18.7, -98.0
XEN_VSS_X = -19.6               # XEN's source line down to the vss rail
XEW_X, XEW_Y = 15.6, -100.5
VSS_RIGHT = 17.5               # the vss rail ends past XEW's tap, so R1W's head meets vdd as R1's does
PW_UP_X = 20.8                  # pw climbs in met4 to the well divider's tap
R2W_LENGTH = 9.85               # the well divider's lower resistor, as in the schematic
CX_BOX = (15.0, -96.0, 4.2, 19.0)  # x's MIM, left of the well divider, 8 um clear of the b resistors


def stack(cell, x, y, low, high):
    """Via stack from metal level low to high (0 li, 1 met1 ... 4 met4), with a pad on each level."""
    for level in range(low, high + 1):
        box(cell, METALS[level], x, y, PAD[level], PAD[level])
    for level in range(low, high):
        box(cell, CUTS[level], x, y, CUT_SIZE[level], CUT_SIZE[level])


def mos(cell, x0, y0, width, length, fingers, kind):
    """Fingers along x with the gates vertical; returns the strip and gate centres.

    Each strip is contacted over its height in li; the caller runs the li strips and the gate
    poly on to its own straps and bars.
    """
    strip = 0.3
    pitch = strip + length
    strips = [x0 + 0.06 + 0.085 + i * pitch for i in range(fingers + 1)]
    gates = [s + strip / 2 + length / 2 for s in strips[:-1]]
    left = strips[0] - 0.145
    right = strips[-1] + 0.145
    rect(cell, DIFF, left, y0, right, y0 + width)
    implant = PSDM if kind.startswith("p") else NSDM
    rect(cell, implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if kind in ("nlvt", "plvt"):
        rect(cell, LVTN, left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
    for s in strips:
        cut_array(cell, LICON, s - 0.085, y0 + 0.06, s + 0.085, y0 + width - 0.06, 0.17, 0.17)
        rect(cell, LI, s - 0.085, y0 + 0.06 - 0.08 + 0.04, s + 0.085, y0 + width - 0.06 + 0.08 - 0.04)
    for g in gates:
        rect(cell, POLY, g - length / 2, y0 - 0.13, g + length / 2, y0 + width + 0.13)
    return strips, gates


def poly_contact(cell, x, y):
    """Poly pad with one licon, its NPC and li pad."""
    box(cell, POLY, x, y, 0.45, 0.45)
    box(cell, LICON, x, y, 0.17, 0.17)
    box(cell, NPC, x, y, 0.45, 0.45)
    box(cell, LI, x, y, 0.33, 0.33)


def tap(cell, x0, y0, x1, y1, kind):
    """Substrate (p) or n-well (n) tap contacted in li."""
    rect(cell, TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array(cell, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(cell, LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def mim(cell, x0, y0, side):
    """cap_mim_m3_1 top plate: capm, its met4 and a via3 array; the met3 bottom plate is the caller's."""
    rect(cell, CAPM, x0, y0, x0 + side, y0 + side)
    rect(cell, M4, x0, y0, x0 + side, y0 + side)
    space = 0.2 if side < 10 else 0.6
    cut_array(cell, VIA3, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2, 0.2, space)


def resistor(cell, x, top, length):
    """Vertical res_high_po, 0.35 um wide, body length as drawn in POLYRES; returns the bottom y."""
    end = 2.16
    bottom = top - 2 * end - length
    rect(cell, POLY, x - 0.175, bottom, x + 0.175, top)
    rect(cell, POLYRES, x - 0.175, top - end - length, x + 0.175, top - end)
    for y_end in (top - end, bottom):
        rect(cell, LICON, x - 0.095, y_end + 0.08, x + 0.095, y_end + end - 0.08)
        rect(cell, LI, x - 0.175, y_end, x + 0.175, y_end + end)
        cut_array(cell, MCON, x - 0.085, y_end + 0.1, x + 0.085, y_end + end - 0.1, 0.17, 0.19)
        rect(cell, M1, x - 0.25, y_end, x + 0.25, y_end + end)
    return bottom


def line_x(side, bit):
    """Switch-node line of a bit, left (a, tank_p) or right (b, tank_n)."""
    return side * (LINE_START + LINE_PITCH * LINE_OF_BIT[bit])


def row_y(row):
    return (7 - row) * PITCH + ARRAY_Y


def switch_slice(cell, y0, bit):
    """One unit's switch: five fingers on the axis, a b a b a b from the left.

    The slice maps onto itself when turned half a turn with a and b exchanged, so both
    switch nodes see the same junction and wiring. a strips join a strap above, b strips
    one below; a gate bar lies under each strap and taps the bit's code line on the side
    its strap leaves free.
    """
    half = FINGER / 2
    strips, gates = mos(cell, -1.27, y0 - half, FINGER, 0.15, 5, "nlvt")
    top = (y0 + half + 0.3, y0 + half + 0.75)
    bottom = (y0 - half - 0.75, y0 - half - 0.3)
    for index, s in enumerate(strips):
        ends = top if index % 2 == 0 else bottom
        rect(cell, LI, s - 0.085, min(ends[0], y0 - half + 0.1), s + 0.085, max(ends[1], y0 + half - 0.1))
        rect(cell, LI, s - 0.165, ends[0], s + 0.165, ends[1])
        box(cell, MCON, s, (ends[0] + ends[1]) / 2, 0.17, 0.17)

    # a strap to the left line, b strap to the right line
    xa = line_x(-1, bit)
    xb = line_x(1, bit)
    rect(cell, M1, xa - 0.3, top[0], strips[4] + 0.2, top[1])
    rect(cell, M1, strips[1] - 0.2, bottom[0], xb + 0.3, bottom[1])
    box(cell, VIA1, xa, (top[0] + top[1]) / 2, 0.15, 0.15)
    box(cell, M2, xa, (top[0] + top[1]) / 2, 0.5, 0.5)
    box(cell, VIA1, xb, (bottom[0] + bottom[1]) / 2, 0.15, 0.15)
    box(cell, M2, xb, (bottom[0] + bottom[1]) / 2, 0.5, 0.5)

    # gate bars and code taps, top right and bottom left
    for side, ends in ((1, top), (-1, bottom)):
        edge = y0 + side * half
        for g in gates:
            rect(cell, POLY, g - 0.075, edge, g + 0.075, ends[1] if side > 0 else ends[0])
        rect(cell, POLY, side * (gates[0] - 0.075), ends[0], side * (TAP_X + 0.225), ends[1])
        x = side * TAP_X
        y = (ends[0] + ends[1]) / 2
        poly_contact(cell, x, y)
        stack(cell, x, y, 0, 2)
        cx = side * CODE_X[bit]
        rect(cell, M2, x, ends[0], cx + 0.2 * (1 if cx > x else -1), ends[1])
        box(cell, VIA2, cx, y, 0.2, 0.2)


def unit_row(cell, row):
    """Unit MIMs of one row, mirrored about the axis, with their top-plate stubs."""
    bit = ROW_BITS[row]
    y0 = row_y(row)
    for side in (-1, 1):
        inner = side * CAP_INNER
        outer = side * (CAP_INNER + UNIT)
        mim(cell, min(inner, outer), y0 - UNIT / 2, UNIT)
        x = line_x(side, bit)
        rect(cell, M4, inner, y0 - 0.25, x - side * 0.25, y0 + 0.25)
        stack(cell, x, y0, 2, 4)
    switch_slice(cell, y0, bit)


def bank(cell):
    """The whole bank, mirrored about x = 0 but for the half-turn switch slices: tank_p on the left."""
    top = row_y(0) + UNIT / 2
    bottom = row_y(len(ROW_BITS) - 1) - UNIT / 2

    # unit rows on the two tank sheets
    for row in range(len(ROW_BITS)):
        unit_row(cell, row)
    for side, name in ((-1, "tank_p"), (1, "tank_n")):
        inner = side * (CAP_INNER - 0.14)
        outer = side * (CAP_INNER + UNIT + 0.3)
        rect(cell, M3, inner, top + 0.3, outer, SHEET_BOTTOM)
        label(cell, M3, (inner + outer) / 2, top - 0.5, 1.0, 0.6, name)

    # switch-node lines from their first row down to the resistors
    for bit in range(4):
        last = max(row_y(r) for r, b in enumerate(ROW_BITS) if b == bit) + FINGER / 2 + 0.95
        for side in (-1, 1):
            x = line_x(side, bit)
            rect(cell, M2, x - 0.15, last, x + 0.15, RES_TOP - 0.25)

    # fixed MIMs, top plate on the tank, bottom plate on vss
    for side in (-1, 1):
        inner = side * (CAP_INNER + 0.4)
        outer = side * (CAP_INNER + 0.4 + FIXED)
        x0 = min(inner, outer)
        mim(cell, x0, FIXED_TOP - FIXED, FIXED)
        rect(cell, M3, x0 - 0.3, FIXED_TOP - FIXED - 0.3, x0 + FIXED + 0.3, FIXED_TOP + 0.3)
        # neck from the top plate up to the sheet
        sheet_in = side * (CAP_INNER - 0.14)
        sheet_out = side * (CAP_INNER + UNIT + 0.3)
        rect(cell, M4, sheet_in - side * 0.3, FIXED_TOP, sheet_out, bottom - 2.0)
        cut_array(cell, VIA3, min(sheet_in, sheet_out) + 0.3, SHEET_BOTTOM + 0.3,
                  max(sheet_in, sheet_out) - 0.3, bottom - 2.3, 0.2, 0.2)
        # bottom plate down to the vss rail
        rect(cell, M3, side * (STRAP_X - 0.5), FIXED_TOP - FIXED, side * (STRAP_X + 0.5), VSS_Y)

    # substrate taps beside the switch slices, tied to the fixed MIM bottom plates
    # Magic's LU.2 wants every n diffusion within 15 um of a p tap; the drivers' taps are too far.
    for side in (-1, 1):
        x0, x1 = side * (CAP_INNER - 1.3), side * (CAP_INNER - 0.9)
        tap(cell, min(x0, x1), bottom, max(x0, x1), top, "p")
        cut_array(cell, MCON, min(x0, x1) + 0.115, bottom + 0.1, max(x0, x1) - 0.115, top - 0.1, 0.17, 0.4)
        rect(cell, M1, x0, top, x1, -51.5)
        stack(cell, side * (CAP_INNER - 1.1), -51.5, 1, 3)
        rect(cell, M3, side * (CAP_INNER - 1.35), -51.75, side * (CAP_INNER + 0.2), -51.25)

    isolated_well(cell, top)
    resistors(cell)
    code_lines(cell)
    drivers(cell)
    generator(cell)


def isolated_well(cell, top):
    """Deep n-well under the switch column, its ring, the p-well taps and the pw bars."""
    tap_top = top + 0.15
    tap_bottom = 2 * CENTRE_Y - tap_top
    inner_top = tap_top + 0.45
    inner_bottom = 2 * CENTRE_Y - inner_top
    rect(cell, DNWELL, -DNW_EDGE, inner_bottom - 1.03, DNW_EDGE, inner_top + 1.03)
    outer_top = inner_top + 1.43
    outer_bottom = 2 * CENTRE_Y - outer_top
    for y0, y1 in ((inner_top, outer_top), (outer_bottom, inner_bottom)):
        rect(cell, NWELL, -RING_OUT, y0, RING_OUT, y1)
    for side in (-1, 1):
        rect(cell, NWELL, side * RING_IN, outer_bottom, side * RING_OUT, outer_top)
    bar_top = 2 * CENTRE_Y - PW_BAR_Y
    # p-taps in the well, in li down and up to the bars; the ring is tapped only under the bars,
    # so no well tap lies under the switch-node lines that run down beside the column
    for side in (-1, 1):
        x0, x1 = side * PW_TAP[0], side * PW_TAP[1]
        tap(cell, min(x0, x1), tap_bottom, max(x0, x1), tap_top, "p")
        xc = side * (PW_TAP[0] + PW_TAP[1]) / 2
        rect(cell, LI, xc - 0.16, PW_BAR_Y - 0.2, xc + 0.16, bar_top + 0.2)
    for y in (PW_BAR_Y, bar_top):
        tap(cell, -RING_TAP_X, y - 0.2, RING_TAP_X, y + 0.2, "n")
        cut_array(cell, MCON, -RING_TAP_X + 0.1, y - 0.085, RING_TAP_X - 0.1, y + 0.085, 0.17, 0.4)
        rect(cell, M1, -RING_TAP_X - 0.05, y - 0.2, RING_TAP_X + 0.05, y + 0.2)
        box(cell, VIA1, 0, y, 0.15, 0.15)
    rect(cell, M2, -0.15, bar_top - 0.25, 0.15, bar_top + PW_STUB)
    # pw down the axis, between the two resistor groups, to its route below the rails
    rect(cell, M2, -0.15, PW_ROUTE_Y - 0.25, 0.15, PW_BAR_Y + 0.25)
    stack(cell, 0, PW_ROUTE_Y, 2, 4)
    rect(cell, M4, -0.25, PW_ROUTE_Y - 0.25, PW_UP_X + 0.25, PW_ROUTE_Y + 0.25)


def resistors(cell):
    """RA and RB of each bit, mirrored, joined at u below."""
    lowest = RES_TOP
    for bit in range(4):
        length = RES_LENGTH[bit]
        for side in (-1, 1):
            x = line_x(side, bit)
            bottom = resistor(cell, x, RES_TOP, length)
            lowest = min(lowest, bottom)
            box(cell, VIA1, x, RES_TOP - 0.3, 0.15, 0.15)
            box(cell, M2, x, RES_TOP - 0.3, 0.3, 0.5)
            box(cell, VIA1, x, bottom + 0.3, 0.15, 0.15)
            rect(cell, M2, x - 0.15, bottom + 0.55, x + 0.15, U_Y[bit] - 0.25)
            stack(cell, x, U_Y[bit], 1, 2)
    for side in (-1, 1):
        xs = [line_x(side, bit) for bit in range(4)]
        x0, x1 = min(xs) - 0.375, max(xs) + 0.375
        for layer in (RPM, PSDM, NPC):
            rect(cell, layer, x0, lowest - 0.2, x1, RES_TOP + 0.2)


def line_top():
    """Upper end of the code lines."""
    return row_y(0) + FINGER / 2 + 0.75 + END_MARGIN


def code_lines(cell):
    """Gate lines in met3, a mirrored pair a bit, joined in met4 below the bank and run to the drivers.

    Each pair turns below the resistors' tank ends, where no switch node is near, and the
    outer pairs turn first, so no two lines cross. The gate driver's output climbs to its line
    at G_STACK_Y; the code pin itself stays at the driver.
    """
    for bit in range(4):
        x = CODE_X[bit]
        jog = JOG_Y[bit]
        target = DRIVER_X[bit] + 1.195
        for side in (-1, 1):
            rect(cell, M3, side * x - CODE_WIDTH / 2, line_top(), side * x + CODE_WIDTH / 2, jog - 0.2)
            box(cell, VIA3, side * x, jog, 0.2, 0.2)
        rect(cell, M4, min(-x, target) - 0.2, jog - 0.2, max(x, target) + 0.2, jog + 0.2)
        box(cell, VIA3, target, jog, 0.2, 0.2)
        rect(cell, M3, target - 0.2, jog + 0.2, target + 0.2, G_STACK_Y)


def drivers(cell):
    """Per bit: the code inverter, MU from vdd and MD to x on u, and the gate driver.

    The code pin reaches only the code inverter's and MD's gates. MU, MD and the gate driver's
    nfet share one diffusion (vdd, u, x, g); the two pfets sit above in the vdig well.
    """
    # rails: vss, vdd and vdig as before, x below them; vdd and x run on to the generator
    rect(cell, M1, XEN_VSS_X - 0.25, VSS_Y - 0.3, VSS_RIGHT, VSS_Y + 0.3)
    rect(cell, M1, -14.0, VDIG_Y - 0.3, 14.0, VDIG_Y + 0.3)
    rect(cell, M1, GEN_R1_X[0] - 0.25, VDD_Y - 0.3, -GEN_R1_X[0] + 0.8, VDD_Y + 0.3)
    rect(cell, M1, GEN_X_LINE - 0.3, X_Y - 0.3, CX_BOX[0] + 0.5, X_Y + 0.3)
    for y, name in ((VSS_Y, "vss"), (VDD_Y, "vdd"), (VDIG_Y, "vdig")):
        label(cell, M1, -13.5, y, 0.6, 0.6, name)

    # n-well over the pfets, tapped to vdig along its rail
    rect(cell, NWELL, -14.0, -101.0, 14.0, -97.3)
    tap(cell, -13.5, VDIG_Y - 0.2, 13.5, VDIG_Y + 0.2, "n")
    cut_array(cell, MCON, -13.4, VDIG_Y - 0.085, 13.4, VDIG_Y + 0.085, 0.17, 0.4)

    # fixed MIM bottom plates down to the vss rail
    for side in (-1, 1):
        stack(cell, side * STRAP_X, VSS_Y, 1, 3)

    for bit in range(4):
        gx = DRIVER_X[bit]
        ny = -102.0                  # nfet diffusions, 0.42 um
        py = -99.8                   # pfet diffusions, 0.84 um

        # substrate tap on vss, right of the driver and clear of the next one's x strip
        tap(cell, gx + 2.2, VSS_Y - 0.2, gx + 2.75, VSS_Y + 0.2, "p")
        cut_array(cell, MCON, gx + 2.3, VSS_Y - 0.085, gx + 2.65, VSS_Y + 0.085, 0.17, 0.4)

        # code inverter (x, codeb), then MU, MD and the gate driver's nfet (vdd, u, x, g)
        inv, inv_gate = mos(cell, gx - 2.0, ny, 0.42, 0.15, 1, "nlvt")
        row, row_gates = mos(cell, gx - 0.3, ny, 0.42, 0.15, 3, "nlvt")
        pinv, _ = mos(cell, gx - 2.0, py, 0.84, 0.15, 1, "p")
        pdrv, _ = mos(cell, gx + 0.6, py, 0.84, 0.15, 1, "p")
        gate_mu, gate_md, gate_gn = row_gates

        # x strips down to the x rail, vdd strip to its rail, pfet sources up to the vdig tap
        for s, y in ((inv[0], X_Y), (row[2], X_Y), (row[0], VDD_Y)):
            rect(cell, LI, s - 0.085, y - 0.165, s + 0.085, ny + 0.3)
            box(cell, MCON, s, y, 0.17, 0.17)
        for s in (pinv[0], pdrv[0]):
            rect(cell, LI, s - 0.085, py + 0.5, s + 0.085, VDIG_Y)

        # codeb: inverter drains joined, then a poly bar to the MU gate and the gate driver
        s = inv[1]
        rect(cell, LI, s - 0.085, ny + 0.1, s + 0.085, py + 0.74)
        rect(cell, POLY, gate_mu - 0.075, ny + 0.42, gate_mu + 0.075, -100.9)
        rect(cell, POLY, gx - 0.6, -101.1, gate_gn + 0.075, -100.9)
        rect(cell, POLY, gate_gn - 0.075, ny + 0.42, gate_gn + 0.075, py)
        poly_contact(cell, gx - 0.6, -101.0)
        rect(cell, LI, s - 0.085, -101.165, gx - 0.6, -100.835)

        # code pin: inverter gate through both devices, MD gate, one bar below to the pin
        g = inv_gate[0]
        pin_x = gx + 1.7
        rect(cell, POLY, g - 0.075, ny - 0.6, g + 0.075, py)
        rect(cell, POLY, gate_md - 0.075, ny - 0.6, gate_md + 0.075, ny)
        rect(cell, POLY, g - 0.075, ny - 0.6, pin_x, ny - 0.45)
        poly_contact(cell, pin_x, ny - 0.525)
        stack(cell, pin_x, ny - 0.525, 0, 2)
        label(cell, M2, pin_x, ny - 0.525, 0.5, 0.5, f"code{bit}")

        # u up to its line
        s = row[1]
        rect(cell, LI, s - 0.085, ny + 0.1, s + 0.085, -100.3)
        stack(cell, s, -100.3, 0, 2)
        rect(cell, M2, s - 0.15, -100.3, s + 0.15, U_Y[bit])
        stack(cell, s, U_Y[bit], 1, 2)
        reach = line_x(1, bit) + 0.25
        rect(cell, M1, min(s - 0.25, -reach), U_Y[bit] - 0.2, max(s + 0.25, reach), U_Y[bit] + 0.2)

        # g: driver drains joined, up to the gate line in met3
        s = row[3]
        rect(cell, LI, s - 0.085, ny + 0.1, s + 0.085, py + 0.74)
        stack(cell, s, G_STACK_Y, 0, 3)


def generator(cell):
    """x's divider: R1 (five 20 um segments) from vdd over R2 and XEN to vss, XPU from vdd while
    asleep; then pw's divider and x's capacitor."""
    bottom = GEN_TOP
    for x in GEN_R1_X + [GEN_R2_X]:
        length = 20 if x != GEN_R2_X else R2_LENGTH
        low = resistor(cell, x, GEN_TOP, length)
        bottom = min(bottom, low)
    for layer in (RPM, PSDM, NPC):
        rect(cell, layer, GEN_R1_X[0] - 0.375, bottom - 0.2, GEN_R2_X + 0.375, GEN_TOP + 0.2)
    end = 2.16
    top_end = (GEN_TOP - end, GEN_TOP)
    low_end = (bottom, bottom + end)
    # R1 in series: vdd at A's foot, A-B at the head, B-C at the foot, C-D head, D-E foot,
    # E's head with R2's head is x
    pairs = [(0, 1, top_end), (1, 2, low_end), (2, 3, top_end), (3, 4, low_end)]
    for i, j, (y0, y1) in pairs:
        rect(cell, M1, GEN_R1_X[i] - 0.25, y0, GEN_R1_X[j] + 0.25, y1)
    rect(cell, M1, GEN_R1_X[0] - 0.25, VDD_Y, GEN_R1_X[0] + 0.25, bottom + end)
    rect(cell, M1, GEN_R1_X[4] - 0.25, top_end[0], GEN_R2_X + 0.25, top_end[1])

    # x down on met2 to its rail
    box(cell, VIA1, GEN_X_LINE, GEN_TOP - 0.4, 0.15, 0.15)
    rect(cell, M2, GEN_X_LINE - 0.15, X_Y - 0.25, GEN_X_LINE + 0.15, GEN_TOP - 0.15)
    box(cell, VIA1, GEN_X_LINE, X_Y, 0.15, 0.15)

    # XEN: drain on R2's foot, source on vss with a p-tap beside it
    r2_foot = GEN_TOP - 2 * end - R2_LENGTH
    en, en_gate = mos(cell, XEN_X, XEN_Y, 2.0, 0.15, 1, "n")
    for s in en:
        rect(cell, LI, s - 0.085, XEN_Y - 0.05, s + 0.085, XEN_Y + 2.05)
    rect(cell, M1, GEN_R2_X - 0.25, XEN_Y + 1.45, en[0] + 0.2, r2_foot + end)
    box(cell, MCON, en[0], XEN_Y + 1.65, 0.17, 0.17)
    tap(cell, en[1] + 0.8, XEN_Y, en[1] + 1.2, XEN_Y + 2.0, "p")
    rect(cell, LI, en[1], XEN_Y + 0.3, en[1] + 1.0, XEN_Y + 0.63)
    box(cell, MCON, en[1], XEN_Y + 0.4, 0.17, 0.17)
    rect(cell, M1, XEN_VSS_X - 0.15, XEN_Y + 0.175, en[1] + 0.2, XEN_Y + 0.625)
    box(cell, VIA1, XEN_VSS_X, XEN_Y + 0.4, 0.15, 0.15)
    rect(cell, M2, XEN_VSS_X - 0.15, VSS_Y - 0.25, XEN_VSS_X + 0.15, XEN_Y + 0.65)
    box(cell, VIA1, XEN_VSS_X, VSS_Y, 0.15, 0.15)

    # XPU: lvt pfet in its own n-well on vdd, sources and well tap on vdd, drain on x
    pu, pu_gates = mos(cell, XPU_X, XPU_Y, 4.0, 0.35, 2, "plvt")
    tap_x = pu[2] + 0.75
    rect(cell, NWELL, XPU_X - 0.4, XPU_Y - 0.9, tap_x + 0.6, XPU_Y + 4.4)
    tap(cell, tap_x - 0.2, XPU_Y, tap_x + 0.2, XPU_Y + 4.0, "n")
    for s in (pu[0], pu[2]):
        rect(cell, LI, s - 0.085, XPU_Y - 0.65, s + 0.085, XPU_Y + 0.1)
    rect(cell, LI, tap_x - 0.16, XPU_Y - 0.65, tap_x + 0.16, XPU_Y + 0.1)
    rect(cell, LI, pu[0] - 0.085, XPU_Y - 0.65, tap_x + 0.16, XPU_Y - 0.35)
    rect(cell, LI, pu[0] - 0.085, VDD_Y - 0.165, pu[0] + 0.085, XPU_Y - 0.35)
    box(cell, MCON, pu[0], VDD_Y, 0.17, 0.17)
    box(cell, MCON, pu[1], XPU_Y + 1.0, 0.17, 0.17)
    rect(cell, M1, GEN_X_LINE - 0.25, XPU_Y + 0.8, pu[1] + 0.2, XPU_Y + 1.2)
    box(cell, VIA1, GEN_X_LINE, XPU_Y + 1.0, 0.15, 0.15)

    # bias_en: XPU's gates joined above it, XEN's gate below it, one met1 line between, and down
    # to met3 below the rails, across to the well divider's XEW
    rect(cell, POLY, pu_gates[0] - 0.175, XPU_Y + 4.13, pu_gates[1] + 0.175, XPU_Y + 4.43)
    poly_contact(cell, pu_gates[0], XPU_Y + 4.5)
    rect(cell, POLY, en_gate[0] - 0.075, XEN_Y - 0.9, en_gate[0] + 0.075, XEN_Y)
    poly_contact(cell, en_gate[0], XEN_Y - 0.9)
    for x, y in ((pu_gates[0], XPU_Y + 4.5), (en_gate[0], XEN_Y - 0.9)):
        box(cell, MCON, x, y, 0.17, 0.17)
        box(cell, M1, x, y, 0.45, 0.45)
    rect(cell, M1, pu_gates[0] - 0.2, XPU_Y + 4.3, pu_gates[0] + 0.2, XEN_Y - 0.9)
    rect(cell, M1, en_gate[0] - 0.2, XEN_Y - 1.1, pu_gates[0] + 0.2, XEN_Y - 0.7)
    en_y = (XPU_Y + XEN_Y) / 2 + 2.0
    label(cell, M1, pu_gates[0], en_y, 0.4, 0.6, "bias_en")
    stack(cell, pu_gates[0], en_y - 1.0, 1, 2)
    rect(cell, M2, pu_gates[0] - 0.15, EN_ROUTE_Y - 0.25, pu_gates[0] + 0.15, en_y - 1.0)
    box(cell, VIA2, pu_gates[0], EN_ROUTE_Y, 0.2, 0.2)
    rect(cell, M3, pu_gates[0] - 0.25, EN_ROUTE_Y - 0.2, XEW_X + 0.62, EN_ROUTE_Y + 0.2)

    well_divider(cell)

    # CX: top plate on x, down in met4 to the x rail; bottom plate to the right vss strap
    x0, y0, w, h = CX_BOX
    rect(cell, CAPM, x0, y0, x0 + w, y0 + h)
    rect(cell, M4, x0, y0, x0 + w, y0 + h)
    cut_array(cell, VIA3, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + h - 0.2, 0.2, 0.2)
    rect(cell, M3, x0 - 0.3, y0 - 0.3, x0 + w + 0.3, y0 + h + 0.3)
    rect(cell, M3, STRAP_X + 0.5, y0 + h / 2 - 0.5, x0 - 0.3, y0 + h / 2 + 0.5)
    rect(cell, M4, x0, X_Y - 0.25, x0 + 0.8, y0 + 0.5)
    stack(cell, x0 + 0.25, X_Y, 1, 4)


def well_divider(cell):
    """pw: R1W (five 20 um segments, the mirror of R1) from vdd over R2W and XEW to vss; XEW opens
    R2W's foot while asleep, so R1W holds the well at vdd as XPU holds x."""
    xs = [-x for x in GEN_R1_X]
    bottom = GEN_TOP
    for x in xs + [-GEN_R2_X]:
        length = 20 if x != -GEN_R2_X else R2W_LENGTH
        bottom = min(bottom, resistor(cell, x, GEN_TOP, length))
    for layer in (RPM, PSDM, NPC):
        rect(cell, layer, -GEN_R2_X - 0.375, bottom - 0.2, xs[0] + 0.375, GEN_TOP + 0.2)
    end = 2.16
    top_end = (GEN_TOP - end, GEN_TOP)
    low_end = (bottom, bottom + end)
    # vdd at A's foot, A-B at the head, B-C at the foot, C-D head, D-E foot, E's head with R2W's
    # head is pw
    pairs = [(0, 1, top_end), (1, 2, low_end), (2, 3, top_end), (3, 4, low_end)]
    for i, j, (y0, y1) in pairs:
        rect(cell, M1, xs[j] - 0.25, y0, xs[i] + 0.25, y1)
    rect(cell, M1, xs[4] - 0.25, top_end[0], -GEN_R2_X + 0.25, top_end[1])
    rect(cell, M1, xs[0] - 0.25, VDD_Y - 0.3, xs[0] + 0.25, bottom + end)
    # pw up from its route to the head bridge
    rect(cell, M4, PW_UP_X - 0.25, PW_ROUTE_Y - 0.25, PW_UP_X + 0.25, GEN_TOP - 1.0)
    stack(cell, PW_UP_X, GEN_TOP - 1.0, 1, 4)

    # XEW: source on the vss rail with a p-tap beside it, drain along the foot of the resistors to
    # R2W's foot (ws), which comes down in met2; gate from bias_en's route
    ew, ew_gate = mos(cell, XEW_X, XEW_Y, 2.0, 0.15, 1, "n")
    for s in ew:
        rect(cell, LI, s - 0.085, XEW_Y - 0.05, s + 0.085, XEW_Y + 2.05)
    rect(cell, LI, ew[0] - 0.085, VSS_Y - 0.165, ew[0] + 0.085, XEW_Y)
    box(cell, MCON, ew[0], VSS_Y, 0.17, 0.17)
    route_y = bottom - 0.8
    box(cell, MCON, ew[1], XEW_Y + 0.3, 0.17, 0.17)
    rect(cell, M1, ew[1] - 0.2, route_y - 0.2, ew[1] + 0.2, XEW_Y + 0.5)
    rect(cell, M1, ew[1] - 0.2, route_y - 0.2, -GEN_R2_X + 0.25, route_y + 0.2)
    r2_foot = GEN_TOP - 2 * end - R2W_LENGTH
    box(cell, VIA1, -GEN_R2_X, r2_foot + 0.3, 0.15, 0.15)
    rect(cell, M2, -GEN_R2_X - 0.15, route_y - 0.25, -GEN_R2_X + 0.15, r2_foot + 0.55)
    box(cell, VIA1, -GEN_R2_X, route_y, 0.15, 0.15)
    tap(cell, ew[1] + 0.6, VSS_Y - 0.2, ew[1] + 1.0, XEW_Y + 1.1, "p")
    box(cell, MCON, ew[1] + 0.8, VSS_Y, 0.17, 0.17)
    rect(cell, POLY, ew_gate[0] - 0.075, XEW_Y + 2.0, ew_gate[0] + 0.075, XEW_Y + 2.6)
    poly_contact(cell, ew_gate[0], XEW_Y + 2.6)
    stack(cell, ew_gate[0], XEW_Y + 2.6, 0, 2)
    rect(cell, M2, ew_gate[0] - 0.15, EN_ROUTE_Y - 0.25, ew_gate[0] + 0.15, XEW_Y + 2.6)
    box(cell, VIA2, ew_gate[0], EN_ROUTE_Y, 0.2, 0.2)


def main():
    cell = gdstk.Cell("tk_bank")
    bank(cell)
    return write(cell, sys.argv, 5.0)


if __name__ == "__main__":
    sys.exit(main())
