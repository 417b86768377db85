#!/usr/bin/env python3
"""tk_bank layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sky130 import (CAPM, DIFF, LI, LICON, LVTN, M1, M2, M3, M4, MCON, NPC, NSDM,  # noqa: E402
                    NWELL, POLY, POLYRES, PSDM, RPM, TAP, VIA1, VIA2, VIA3, box, cut_array,
                    label, rect, write)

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

# Code lines in met3 over the switches, a mirrored pair a bit, at +-CODE_X. Each slice taps
# the right line from its top gate bar and the left one from its bottom bar at +-TAP_X.
CODE_X = {0: 0.32, 1: 0.96, 2: 1.6, 3: 2.24}
CODE_WIDTH = 0.34
TAP_X = 1.3

# The code lines run on 6 um above the top row's straps, and the array sits 6 um higher than
# the drawn bottom parts need, which puts the resistors 8.8 um below the bottom row's straps,
# past Magic's 8 um coupling halo. Both ends of the switch column then look alike, so the
# half-turn slices couple alike to a and b. Switch-node lines drawn on to the top too coupled
# bit 0's line to bit 2's over its whole length and cut bit 0's step by a sixth with bit 2 on.
END_MARGIN = 6.0
ARRAY_Y = 6.0

# drivers along the bottom, and the vss straps of the fixed MIMs
DRIVER_X = {0: -11.0, 1: -5.995, 2: 1.0, 3: 7.0}
STRAP_X = 12.3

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
    if kind == "nlvt":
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

    resistors(cell)
    code_lines(cell)
    drivers(cell)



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
    """Code lines in met3, a mirrored pair a bit, joined in met4 below the bank and run to the drivers.

    Each pair turns below the resistors' tank ends, where no switch node is near, and the
    outer pairs turn first, so no two lines cross.
    """
    for bit in range(4):
        x = CODE_X[bit]
        jog = JOG_Y[bit]
        target = DRIVER_X[bit] + 1.295
        for side in (-1, 1):
            rect(cell, M3, side * x - CODE_WIDTH / 2, line_top(), side * x + CODE_WIDTH / 2, jog - 0.2)
            box(cell, VIA3, side * x, jog, 0.2, 0.2)
        rect(cell, M4, min(-x, target) - 0.2, jog - 0.2, max(x, target) + 0.2, jog + 0.2)
        box(cell, VIA3, target, jog, 0.2, 0.2)
        rect(cell, M3, target - 0.2, jog + 0.2, target + 0.2, -102.525)
        label(cell, M3, target, -101.5, 0.4, 0.6, f"code{bit}")


def drivers(cell):
    """Per bit: MU from vdd and MD to vss on u, and the code inverter."""
    # rails
    for y, name in ((VSS_Y, "vss"), (VDD_Y, "vdd"), (VDIG_Y, "vdig")):
        rect(cell, M1, -14.0, y - 0.3, 14.0, y + 0.3)
        label(cell, M1, -13.5, y, 0.6, 0.6, name)

    # n-well over the inverter pfets, tapped to vdig along its rail
    rect(cell, NWELL, -14.0, -101.0, 14.0, -97.3)
    tap(cell, -13.5, VDIG_Y - 0.2, 13.5, VDIG_Y + 0.2, "n")
    cut_array(cell, MCON, -13.4, VDIG_Y - 0.085, 13.4, VDIG_Y + 0.085, 0.17, 0.4)

    # fixed MIM bottom plates down to the vss rail
    for side in (-1, 1):
        stack(cell, side * STRAP_X, VSS_Y, 1, 3)

    for bit in range(4):
        gx = DRIVER_X[bit]
        ny = -102.0                  # nfet diffusions, 0.42 um
        py = -99.8                   # inverter pfet, 0.84 um

        # substrate tap on vss
        tap(cell, gx - 2.6, VSS_Y - 0.2, gx - 1.0, VSS_Y + 0.2, "p")
        cut_array(cell, MCON, gx - 2.5, VSS_Y - 0.085, gx - 1.1, VSS_Y + 0.085, 0.17, 0.4)

        # inverter nfet (vss, code, codeb), MU and MD (vdd, codeb, u, code, vss), inverter pfet
        inv, inv_gate = mos(cell, gx - 2.0, ny, 0.42, 0.15, 1, "nlvt")
        pair, pair_gates = mos(cell, gx - 0.3, ny, 0.42, 0.15, 2, "nlvt")
        pinv, _ = mos(cell, gx - 2.0, py, 0.84, 0.15, 1, "p")

        # vss and vdd strips down to their rails, vdig strip up to its tap
        rect(cell, LI, inv[0] - 0.085, VSS_Y, inv[0] + 0.085, ny + 0.3)
        for s, y in ((pair[2], VSS_Y), (pair[0], VDD_Y)):
            rect(cell, LI, s - 0.085, y - 0.165, s + 0.085, ny + 0.3)
            box(cell, MCON, s, y, 0.17, 0.17)
        s = pinv[0]
        rect(cell, LI, s - 0.085, py + 0.5, s + 0.085, VDIG_Y)

        # codeb: inverter drains joined, then to the MU gate
        s = inv[1]
        rect(cell, LI, s - 0.085, ny + 0.1, s + 0.085, py + 0.74)
        gate_mu = pair_gates[0]
        rect(cell, POLY, gate_mu - 0.075, ny + 0.42, gate_mu + 0.075, -100.9)
        rect(cell, POLY, gx - 0.6, -101.1, gate_mu + 0.075, -100.9)
        poly_contact(cell, gx - 0.6, -101.0)
        rect(cell, LI, s - 0.085, -101.165, gx - 0.6, -100.835)

        # code: inverter gate through both devices, MD gate, one bar below
        g = inv_gate[0]
        gate_md = pair_gates[1]
        rect(cell, POLY, g - 0.075, ny - 0.6, g + 0.075, py)
        rect(cell, POLY, gate_md - 0.075, ny - 0.6, gate_md + 0.075, ny)
        rect(cell, POLY, g - 0.075, ny - 0.6, gx + 1.295, ny - 0.45)
        poly_contact(cell, gx + 1.295, ny - 0.525)
        stack(cell, gx + 1.295, ny - 0.525, 0, 3)

        # u up to its line
        s = pair[1]
        rect(cell, LI, s - 0.085, ny + 0.1, s + 0.085, -100.3)
        stack(cell, s, -100.3, 0, 2)
        rect(cell, M2, s - 0.15, -100.3, s + 0.15, U_Y[bit])
        stack(cell, s, U_Y[bit], 1, 2)
        reach = line_x(1, bit) + 0.25
        rect(cell, M1, min(s - 0.25, -reach), U_Y[bit] - 0.2, max(s + 0.25, reach), U_Y[bit] + 0.2)


def main():
    cell = gdstk.Cell("tk_bank")
    bank(cell)
    return write(cell, sys.argv, 5.0)


if __name__ == "__main__":
    sys.exit(main())
