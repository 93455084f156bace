"""Draws the 6T bitcell, build/gds/bitcell.gds, for the array to place mirrored in both directions."""

import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)

WIDTH = 3.26
HEIGHT = 1.65
GRID = 0.005

# metal2 tracks, x from the cell's left edge
BITLINE_X = 0.41
BITLINE_BAR_X = WIDTH - BITLINE_X
VSS_X = (0.82, WIDTH - 0.82)
VDD_X = WIDTH / 2

# the word line strap on metal3 runs along the middle of the row
WORDLINE_Y = HEIGHT / 2
WORDLINE_HALF = 0.15

# contacts sit 0.285 um from the gate centre, so the 0.3 um contact pads keep 0.07 um from the poly
GATE_STEP = 0.285
NWELL_X = (1.17, WIDTH - 1.17)
PSD_X = (1.255, WIDTH - 1.255)


def box(x0, y0, x1, y1):
    return [x0, y0, x1, y1]


def contact(x, y):
    return box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via(x, y):
    return box(x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def left_half():
    """Left inverter, left access device and their wiring; the right half is this turned by 180 degrees."""
    h, step = HEIGHT, GATE_STEP
    q_y = h - 2 * step
    gate_y = h - step
    shapes = {layer: [] for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2)}

    # access device and pull-down, one strip from the bitline contact to the shared vss contact
    shapes[ACTIV] += [box(0.31, -0.15, 0.51, q_y - 0.15), box(0.26, -0.15, 0.56, 0.15),
                      box(0.31, q_y - 0.15, 0.86, h + 0.15)]

    # pull-up, a 0.15 um strip with contact pads at the vdd and q ends
    shapes[ACTIV] += [box(1.555, q_y - 0.15, 1.705, h + 0.15), box(1.48, q_y - 0.15, 1.78, q_y + 0.15),
                      box(1.48, h - 0.15, 1.78, h + 0.15)]

    # word line poly, shared with the mirrored neighbour at x = 0 where its contact sits
    shapes[GATPOLY] += [box(0.0, step - 0.065, 0.69, step + 0.065), box(-0.15, step - 0.15, 0.15, step + 0.15)]

    # inverter gate, driven by qb through its pad beyond the pull-up
    shapes[GATPOLY] += [box(0.13, gate_y - 0.065, 2.27, gate_y + 0.065),
                        box(1.97, gate_y - 0.15, 2.27, gate_y + 0.15)]

    shapes[CONT] += [contact(BITLINE_X, 0.0), contact(0.585, q_y), contact(0.585, h), contact(VDD_X, q_y),
                     contact(VDD_X, h), contact(0.0, step), contact(2.12, gate_y)]

    # bitline contact with its via on top
    shapes[METAL1].append(box(BITLINE_X - 0.105, -0.145, BITLINE_X + 0.315, 0.145))
    shapes[VIA1].append(via(BITLINE_X, 0.0))

    # word line contact and via, with a metal2 pad up to the metal3 strap
    shapes[METAL1].append(box(-0.105, step - 0.145, 0.105, step + 0.315))
    shapes[VIA1].append(via(0.0, step))
    shapes[METAL2].append(box(-0.1, step - 0.145, 0.1, 1.0))
    shapes[VIA2].append(via(0.0, WORDLINE_Y))

    # q: pull-down and pull-up drains, then down to the other inverter's gate pad
    shapes[METAL1] += [box(0.455, q_y - 0.08, 1.76, q_y + 0.08), box(1.06, step - 0.13, 1.22, q_y + 0.08)]

    # vss contact to its metal2 track
    shapes[METAL1].append(box(0.455, h - 0.105, VSS_X[0] + 0.145, h + 0.105))
    shapes[VIA1].append(via(VSS_X[0], h))

    # vdd contact with its via on top
    shapes[METAL1].append(box(VDD_X - 0.21, h - 0.145, VDD_X + 0.21, h + 0.145))
    shapes[VIA1].append(via(VDD_X, h))

    for x in (BITLINE_X, VSS_X[0]):
        shapes[METAL2].append(box(x - 0.1, -0.145, x + 0.1, h + 0.145))
    return shapes


def turned(shape):
    x0, y0, x1, y1 = shape
    return [WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0]


def snap(value):
    return round(value / GRID) * GRID


def draw(library):
    cell = library.new_cell("bitcell")

    def add(layer, shape):
        x0, y0, x1, y1 = (snap(value) for value in shape)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    for layer, shapes in left_half().items():
        for shape in shapes:
            add(layer, shape)
            add(layer, turned(shape))

    # shared by both halves
    add(METAL2, box(VDD_X - 0.1, -0.145, VDD_X + 0.1, HEIGHT + 0.145))
    add(METAL3, box(-0.1, WORDLINE_Y - WORDLINE_HALF, WIDTH + 0.1, WORDLINE_Y + WORDLINE_HALF))
    add(NWELL, box(NWELL_X[0], -0.46, NWELL_X[1], HEIGHT + 0.46))
    add(PSD, box(PSD_X[0], -0.33, PSD_X[1], HEIGHT + 0.33))
    return cell


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bitcell.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library)
    library.write_gds(output)


if __name__ == "__main__":
    main()
