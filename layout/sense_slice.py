"""Types out the sense slice layout, build/gds/sense_slice.gds, at the pitch of two columns."""

import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)

WIDTH = 3.8
GRID = 0.005
PITCH = 0.4
METAL1_HALF = 0.105
LEG_X = 1.55
SUPPLIES = ("vdd", "vddp", "vss")

# metal2 tracks, vertical at the least metal2 pitch; metal1 runs along the rows
TRACKS = {f"T{index}": 0.25 + 0.42 * index for index in range(9)}

# the slice top to bottom: wells, legs and ties, each placed two rows below the one before
# a leg is a column of diffusion with gates across it, rows alternating contact and gate
# contact: ("c", net, tracks); gate: ("g", net, side, link); ("n",) leaves a series node uncontacted
# a gate's link is a list of tracks, "line" for a metal1 line across the slice, "strap" to join the
# poly of the gate above it on the same side (also as a fifth element beside a line), "twin" to carry
# on the gate of the leg beside it, or "jumper" to tie a dummy gate to the contacts either
# side of it with metal1 beside the leg (a via there would sit too close to theirs)
def pair(source, source_link, dummies):
    """Input or load pair as AABBBBAA, so both devices share one centroid and each drain has two rows."""
    a, b = ("g", "sab", "r", ["T5"]), ("g", "sa", "l", ["T3"])
    rows = [("c", source, source_link), dummies[0], ("c", source, source_link)]
    for gate, drain in ((a, "sa"), (b, "sab"), (b, "sab"), (a, "sa")):
        track = "T3" if drain == "sa" else "T5"
        rows += [gate, ("c", drain, [track]), gate, ("c", source, source_link)]
    rows += [dummies[1], ("c", source, source_link)]
    return rows


# bitlines: each has a vdd shield on one side and its own column's mux line on the other, so the
# true and complement lines of a column see the same load and no coupling between them
# amplifier: sa and sab run either side of tail, each with its gate pads on its own side, and the
# legs that they touch are centred on tail's track
FLOOR = [
    ("nwell",),
    ("tie", "vdd"),

    # precharge and equalise
    ("leg", "p", 0.5, 0.13, [("c", "bl0", ["T1"]), ("g", "pg", "l", "line"), ("c", "vdd", []),
                             ("g", "pg", "l", "strap"), ("c", "blb0", ["T5"])]),
    ("leg", "p", 0.5, 0.13, [("c", "bl1", ["T3"]), ("g", "pg", "l", "strap"), ("c", "vdd", []),
                             ("g", "pg", "l", "strap"), ("c", "blb1", ["T7"])]),
    ("leg", "p", 0.4, 0.13, [("c", "bl0", ["T1"]), ("g", "pg", "l", "strap"), ("c", "blb0", ["T5"])]),
    ("leg", "p", 0.4, 0.13, [("c", "bl1", ["T3"]), ("g", "pg", "l", "strap"), ("c", "blb1", ["T7"])]),

    # mux, pmos halves
    ("leg", "p", 0.6, 0.13, [("c", "bl0", ["T1"]), ("g", "ysb0", "l", "line"), ("c", "mbl", ["T2"]),
                             ("g", "ysb1", "r", "line"), ("c", "bl1", ["T3"])]),
    ("leg", "p", 0.6, 0.13, [("c", "blb0", ["T5"]), ("g", "ysb0", "l", "strap"), ("c", "mblb", ["T6"]),
                             ("g", "ysb1", "r", "strap"), ("c", "blb1", ["T7"])]),
    ("end",),

    # mux, nmos halves
    ("leg", "n", 0.6, 0.13, [("c", "bl0", ["T1"]), ("g", "ys0", "l", "line"), ("c", "mbl", ["T2"]),
                             ("g", "ys1", "r", "line"), ("c", "bl1", ["T3"])]),
    ("leg", "n", 0.6, 0.13, [("c", "blb1", ["T7"]), ("g", "ys1", "r", "strap"), ("c", "mblb", ["T6"]),
                             ("g", "ys0", "l", "strap"), ("c", "blb0", ["T5"])]),

    # write driver
    ("leg", "n", 1.2, 0.13, [("c", "mbl", ["T2"]), ("g", "wen", "l", "line"), ("n",),
                             ("g", "dinb", "r", ["T7"]), ("c", "vss", []), ("g", "din", "r", ["T1"]), ("n",),
                             ("g", "wen", "l", "strap"), ("c", "mblb", ["T6"])]),
    ("tie", "vss"),

    # isolation, a mirrored pair on one gate, so the edge that cuts it couples into sa and sab alike
    ("nwell",),
    ("twin", "p", 0.8, 0.13, [("c", "mbl", ["T2"]), ("g", "iso", "l", "line"), ("c", "sa", ["T3"])],
     [("c", "mblb", ["T6"]), ("g", "iso", "l", "twin"), ("c", "sab", ["T5"])], ("T2", "T6")),
    ("tie", "vdd"),
    ("end",),

    # amplifier, nmos pair and tail
    ("leg", "n", 0.4, 0.25, pair("tail", ["T4"], [("g", "tail", "l", "jumper"), ("g", "tail", "r", "jumper")]), "T4"),
    ("leg", "n", 1.0, 0.13, [("c", "tail", ["T4"]), ("g", "sae", "l", "line"), ("c", "vss", []),
                             ("g", "sae", "l", "strap"), ("c", "tail", ["T4"])]),
    ("tie", "vss"),

    # amplifier, pmos pair on vddp; fingers of 0.2 um take their contacts on wider diffusion
    ("nwell",),
    ("leg", "p", 0.2, 0.25, pair("vddp", [], [("g", "vddp", "l", "line"), ("g", "vddp", "r", "line")]), "T4"),
    ("leg", "p", 0.6, 0.13, [("c", "nsa", ["T2"]), ("g", "sa", "l", ["T3"]), ("c", "vddp", []),
                             ("g", "sab", "r", ["T5"]), ("c", "nsab", ["T6"])], "T4"),
    ("leg", "p", 0.6, 0.13, [("c", "dinb", ["T7"]), ("g", "din", "l", ["T1", "+T3"]), ("c", "vddp", [])], "T4"),
    ("tie", "vddp"),
    ("end",),

    # output latch
    ("leg", "n", 0.3, 0.13, [("c", "nsa", ["T2"]), ("g", "sa", "l", ["T3"]), ("c", "vss", []),
                             ("g", "sab", "r", ["T5"]), ("c", "nsab", ["T6"])], "T4"),
    ("leg", "n", 0.3, 0.13, [("c", "dinb", ["T7"]), ("g", "din", "l", ["T1"]), ("c", "vss", [])]),
    ("leg", "n", 1.2, 0.13, [("c", "q", ["T3"]), ("g", "nsa", "l", ["T2"]), ("n",),
                             ("g", "le", "l", "line"), ("c", "vss", []), ("g", "le", "l", "strap"), ("n",),
                             ("g", "nsab", "l", ["T6"]), ("c", "qb", ["T5"])]),
    ("leg", "n", 0.3, 0.13, [("c", "q", ["T3"]), ("g", "qb", "l", ["T5"]), ("c", "vss", []),
                             ("g", "q", "l", ["T3"]), ("c", "qb", ["T5"])]),
    ("leg", "n", 1.0, 0.13, [("c", "dout", ["T4"]), ("g", "qb", "l", ["T5"]), ("c", "vss", [])]),
    ("tie", "vss"),

    # keepers and output driver
    ("nwell",),
    ("leg", "p", 0.6, 0.13, [("c", "q", ["T3"]), ("g", "qb", "l", ["T5"]), ("c", "vdd", []),
                             ("g", "q", "l", ["T3"]), ("c", "qb", ["T5"])]),
    ("leg", "p", 1.0, 0.13, [("c", "dout", ["T4"]), ("g", "qb", "l", ["T5"]), ("c", "vdd", []),
                             ("g", "qb", "l", ["T5"]), ("c", "dout", ["T4"])]),
    ("tie", "vdd"),
    ("end",),
]

# vdd shields beside the bitlines, tied to the vdd rails of the top well and run down to the last
# bitline contact
SHIELDS = ["T0", "T4", "T8"]
BITLINES = ("bl0", "blb0", "bl1", "blb1")

# ports on metal2 tracks: net, track, edge
EDGE_PORTS = [("bl0", "T1", "top"), ("blb0", "T5", "top"), ("bl1", "T3", "top"), ("blb1", "T7", "top"),
              ("din", "T1", "bottom"), ("dout", "T4", "bottom")]


def row_y(row):
    return -PITCH * row


class Slice:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("sense_slice")
        self.select = []
        self.vias = {}
        self.previous_gate = {}
        self.gate_end = {}
        self.bitlines_done = False
        self.shield_end = 0

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = (round(value / GRID) * GRID for value in (min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        if layer == PSD:
            self.select.append(shape)
        else:
            self.cell.add(shape)

    def label(self, net, x, y, layer):
        pin, text = (METAL1_PIN, METAL1_TEXT) if layer == "metal1" else (METAL2_PIN, METAL2_TEXT)
        self.rect(pin, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))

    def contacts(self, x0, x1, y):
        count = max(1, int((x1 - x0 - 0.14 + 0.18 + 1e-9) // 0.34))
        span = count * 0.16 + (count - 1) * 0.18
        start = x0 + (x1 - x0 - span) / 2
        for index in range(count):
            x = start + index * 0.34
            self.rect(CONT, x, y - 0.08, x + 0.16, y + 0.08)
        return start, start + span

    def metal1(self, net, x0, x1, y):
        if x0 is None:
            if net == "vdd" and not self.bitlines_done:
                for track in SHIELDS:
                    self.via("vdd", track, y)
            self.rect(METAL1, 0, y - METAL1_HALF, WIDTH, y + METAL1_HALF)
            self.label(net, 0.3, y, "metal1")
            return
        # metal1 islands need 0.09 um2
        if x1 - x0 < 0.44:
            centre = (x0 + x1) / 2
            x0, x1 = centre - 0.22, centre + 0.22
        self.rect(METAL1, x0, y - METAL1_HALF, x1, y + METAL1_HALF)

    def via(self, net, track, y):
        x = TRACKS[track]
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.vias.setdefault((track, net), []).append(y)

    def connect(self, net, x0, x1, y, link):
        if link == "line" or net in SUPPLIES:
            self.metal1(net, None, None, y)
            return
        # a track named with a leading + only stretches the row across it, to match a neighbour's crossings
        xs = [TRACKS[track.lstrip("+")] for track in link]
        self.metal1(net, min([x0] + [x - 0.145 for x in xs]), max([x1] + [x + 0.145 for x in xs]), y)
        for track in link:
            if not track.startswith("+"):
                self.via(net, track, y)

    def leg(self, kind, width, length, first, items, centre=None):
        x0 = LEG_X if centre is None else round((TRACKS[centre] - width / 2) / GRID) * GRID
        x1 = x0 + width
        contact_x0, contact_x1 = x0 + min(0, width - 0.3) / 2, x1 - min(0, width - 0.3) / 2
        top, bottom = row_y(first) + 0.15, row_y(first + len(items) - 1) - 0.15
        self.rect(ACTIV, x0, top, x1, bottom)
        if kind == "p":
            self.rect(PSD, contact_x0 - 0.3, top + 0.3, contact_x1 + 0.3, bottom - 0.3)

        for index, item in enumerate(items):
            y = row_y(first + index)
            if item[0] == "c":
                if item[1] in BITLINES:
                    self.shield_end = min(self.shield_end, y)
                self.rect(ACTIV, contact_x0, y - 0.15, contact_x1, y + 0.15)
                start, end = self.contacts(contact_x0, contact_x1, y)
                self.connect(item[1], start - 0.05, end + 0.05, y, item[2])
            elif item[0] == "g":
                _, net, side, link, *also = item
                if link == "twin":
                    self.rect(GATPOLY, self.gate_end[(net, y)], y - length / 2, x1 + 0.18, y + length / 2)
                    continue
                if side == "l":
                    self.rect(GATPOLY, x0 - 0.5, y - length / 2, x1 + 0.18, y + length / 2)
                    self.gate_end[(net, y)] = x1
                    pad, strap = (x0 - 0.5, x0 - 0.2), (x0 - 0.5, x0 - 0.37)
                else:
                    self.rect(GATPOLY, x0 - 0.18, y - length / 2, x1 + 0.5, y + length / 2)
                    pad, strap = (x1 + 0.2, x1 + 0.5), (x1 + 0.37, x1 + 0.5)
                if link == "strap" or "strap" in also:
                    self.rect(GATPOLY, strap[0], self.previous_gate[(net, side)], strap[1], y)
                if link == "jumper":
                    centre = self.gate_pad(pad, y)
                    reach = x0 + 0.1 if side == "l" else x1 - 0.1
                    for level in (y + PITCH, y - PITCH):
                        self.rect(METAL1, min(centre - 0.13, reach), level - METAL1_HALF,
                                  max(centre + 0.13, reach), level + METAL1_HALF)
                    self.rect(METAL1, centre - 0.13, y + PITCH, centre + 0.13, y - PITCH)
                elif link != "strap":
                    centre = self.gate_pad(pad, y)
                    self.connect(net, centre - 0.13, centre + 0.13, y, link)
                self.previous_gate[(net, side)] = y

    def gate_pad(self, pad, y):
        """Poly pad with its contact; returns the contact's centre."""
        self.rect(GATPOLY, pad[0], y - 0.15, pad[1], y + 0.15)
        centre = (pad[0] + pad[1]) / 2
        self.rect(CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        return centre

    def tie(self, row, net, well):
        y = row_y(row)
        self.rect(ACTIV, 0.3, y - 0.15, WIDTH - 0.3, y + 0.15)
        if well == "p":
            self.rect(PSD, 0.2, y - 0.25, WIDTH - 0.2, y + 0.25)
        self.contacts(0.3, WIDTH - 0.3, y)
        self.metal1(net, None, None, y)

    def tracks(self, top_y, bottom_y):
        ends = {(track, net): edge for net, track, edge in EDGE_PORTS}
        for (track, net), ys in self.vias.items():
            x = TRACKS[track]
            top, bottom = max(ys) + 0.145, min(ys) - 0.145
            edge = ends.get((track, net))
            if net == "vdd":
                top, bottom = top_y, self.shield_end - 0.145
            if edge == "top":
                top = top_y
            elif edge == "bottom":
                bottom = bottom_y
            self.rect(METAL2, x - 0.1, top, x + 0.1, bottom)
            if edge:
                self.label(net, x, top - 0.1 if edge == "top" else bottom + 0.1, "metal2")

    def draw(self):
        row, well_top, in_well = 0, None, False
        for position, entry in enumerate(FLOOR):
            if entry[0] == "nwell":
                # a substrate tie needs three rows to the first device in the nwell
                if FLOOR[position - 1][0] == "tie":
                    row += 1
                well_top, in_well = row, True
                continue
            if entry[0] == "end":
                self.bitlines_done = True
                # nwell encloses p+ diffusion by 0.31 um and an nwell tie by 0.24 um
                last = FLOOR[position - 1]
                self.rect(NWELL, 0, row_y(well_top) + 0.46, WIDTH,
                          row_y(row - 2) - 0.15 - (0.24 if last[0] == "tie" else 0.31))
                row, in_well = row + 1, False
                continue
            if entry[0] == "tie":
                self.tie(row, entry[1], "n" if in_well else "p")
                row += 2
            elif entry[0] == "twin":
                _, kind, width, length, left, right, centres = entry
                self.leg(kind, width, length, row, left, centres[0])
                self.leg(kind, width, length, row, right, centres[1])
                row += len(left) + 1
            else:
                _, kind, width, length, items, *centre = entry
                self.leg(kind, width, length, row, items, *centre)
                row += len(items) + 1
        self.tracks(row_y(0) + 0.5, row_y(row - 2) - 0.5)

        # select regions closer than their 0.31 um spacing are merged
        merged = gdstk.offset(self.select, 0.16, join="miter", layer=PSD[0], datatype=PSD[1])
        self.cell.add(*gdstk.offset(merged, -0.16, join="miter", layer=PSD[0], datatype=PSD[1]))
        return self.library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_slice.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    Slice().draw().write_gds(output)


if __name__ == "__main__":
    main()
