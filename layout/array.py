"""Places the 16 x 16 array, build/gds/array.gds, from the bitcell with a tie row across its middle."""

import math
import sys
from pathlib import Path

import gdstk

import bitcell
from bitcell import (ACTIV, CONT, GRID, HEIGHT, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, WIDTH, box,
                     contact, via)

ROWS = 16
COLUMNS = 16

# the tie row sits between rows 7 and 8, so no N+ diffusion is more than 8 rows from a substrate tie
TIE_AFTER_ROW = 7
TIE_HEIGHT = 1.32
TIE_Y = 0.66
VSS_RAIL_Y = 0.30
VDD_RAIL_Y = 1.02

METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)


def snap(value):
    return round(value / GRID) * GRID


def add(cell, layer, shape):
    x0, y0, x1, y1 = (snap(value) for value in shape)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie_cell(library):
    """Substrate and well ties under vss and vdd rails on metal3; the columns' metal2 tracks run through."""
    cell = library.new_cell("array_tie")
    t = TIE_HEIGHT

    # well tie in the cell's nwell, between the select of the rows either side
    add(cell, NWELL, box(bitcell.NWELL_X[0], 0.0, bitcell.NWELL_X[1], t))
    add(cell, ACTIV, box(1.41, TIE_Y - 0.15, WIDTH - 1.41, TIE_Y + 0.15))
    add(cell, CONT, contact(bitcell.VDD_X, TIE_Y))
    add(cell, METAL1, box(bitcell.VDD_X - 0.21, TIE_Y - 0.145, bitcell.VDD_X + 0.21, TIE_Y + 0.145))
    add(cell, VIA1, via(bitcell.VDD_X, TIE_Y))
    add(cell, VIA2, via(bitcell.VDD_X, VDD_RAIL_Y))

    # substrate ties either side, each shared with the mirrored neighbour
    for x0, x1, vss_x in ((0.0, 0.75, bitcell.VSS_X[0]), (WIDTH - 0.75, WIDTH, bitcell.VSS_X[1])):
        add(cell, ACTIV, box(x0, TIE_Y - 0.15, x1, TIE_Y + 0.15))
        add(cell, PSD, box(x0 - 0.18, TIE_Y - 0.33, x1 + 0.18, TIE_Y + 0.33))
        centre = (x0 + x1) / 2
        for x in (centre - 0.17, centre + 0.17):
            add(cell, CONT, contact(x, TIE_Y))
        add(cell, METAL1, box(min(x0, vss_x - 0.145), TIE_Y - 0.105, max(x1, vss_x + 0.145), TIE_Y + 0.105))
        add(cell, VIA1, via(vss_x, TIE_Y))
        add(cell, VIA2, via(vss_x, VSS_RAIL_Y))

    for x in (bitcell.BITLINE_X, bitcell.BITLINE_BAR_X, *bitcell.VSS_X, bitcell.VDD_X):
        add(cell, METAL2, box(x - 0.1, 0.0, x + 0.1, t))
    for y in (VSS_RAIL_Y, VDD_RAIL_Y):
        add(cell, METAL3, box(0.0, y - 0.15, WIDTH, y + 0.15))
    return cell


def row_y(row):
    return row * HEIGHT + (TIE_HEIGHT if row > TIE_AFTER_ROW else 0.0)


def place(top, cell, column, y, flip_y, height):
    """Odd columns are mirrored about their left edge, so neighbours share their edge shapes."""
    flip_x = column % 2 == 1
    x = column * WIDTH + (WIDTH if flip_x else 0.0)
    y = y + (height if flip_y else 0.0)
    if flip_x and flip_y:
        reference = gdstk.Reference(cell, (x, y), rotation=math.pi)
    elif flip_x:
        reference = gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True)
    elif flip_y:
        reference = gdstk.Reference(cell, (x, y), x_reflection=True)
    else:
        reference = gdstk.Reference(cell, (x, y))
    top.add(reference)


def label(top, net, x, y, pin, text):
    add(top, pin, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=text[0], texttype=text[1]))


def bitline_x(column, bar):
    offset = bitcell.BITLINE_BAR_X if bar else bitcell.BITLINE_X
    return column * WIDTH + (WIDTH - offset if column % 2 else offset)


def draw():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = bitcell.draw(library)
    tie = tie_cell(library)
    top = library.new_cell("array")

    for row in range(ROWS):
        for column in range(COLUMNS):
            place(top, cell, column, row_y(row), row % 2 == 1, HEIGHT)
    for column in range(COLUMNS):
        place(top, tie, column, row_y(TIE_AFTER_ROW + 1) - TIE_HEIGHT, False, TIE_HEIGHT)

    # pins: word lines at the left edge, bitlines at the bottom edge, supplies on the tie row's rails
    for row in range(ROWS):
        label(top, f"wl{row}", 0.05, row_y(row) + bitcell.WORDLINE_Y, METAL3_PIN, METAL3_TEXT)
    for column in range(COLUMNS):
        label(top, f"bl{column}", bitline_x(column, False), 0.0, METAL2_PIN, METAL2_TEXT)
        label(top, f"blb{column}", bitline_x(column, True), 0.0, METAL2_PIN, METAL2_TEXT)
    tie_y = row_y(TIE_AFTER_ROW + 1) - TIE_HEIGHT
    label(top, "vdd", 0.15, tie_y + VDD_RAIL_Y, METAL3_PIN, METAL3_TEXT)
    label(top, "vss", 0.15, tie_y + VSS_RAIL_Y, METAL3_PIN, METAL3_TEXT)
    return library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/array.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(output)


if __name__ == "__main__":
    main()
