"""Types out the sense slice layout, build/gds/sense_slice.gds, two drawn bitcell columns wide."""

import itertools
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
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)

WIDTH = 6.52
GRID = 0.005
PITCH = 0.4
TOP = 0.7
METAL1_HALF = 0.105
SUPPLIES = ("vdd", "vddp", "vss")
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, GATPOLY: 0.18}


def mirror(x):
    return round(WIDTH - x, 3)


# metal2 tracks, vertical. The bitlines enter at the drawn array's columns; between bl0 and blb0 four
# tracks fit at even spacing, and every track right of the centre mirrors one on the left.
TRACKS = {"bl0": 0.41, "blb0": 2.85, "L1": 0.898, "L2": 1.386, "L3": 1.874, "L4": 2.362,
          "sa": 2.85, "nmos": 2.2, "pmos": 0.75, "nsa": 2.362, "da": 1.386, "q": 2.362}
for name, x in list(TRACKS.items()):
    partner = {"bl0": "bl1", "blb0": "blb1", "sa": "sab", "nsa": "nsab", "da": "db", "q": "qb"}.get(name)
    if partner:
        TRACKS[partner] = mirror(x)
    elif name.startswith("L"):
        TRACKS["R" + name[1]] = mirror(x)
    elif name in ("nmos", "pmos"):
        TRACKS[name + "_r"] = mirror(x)
TRACKS.update({"dout": 0.41, "din": TRACKS["R2"], "dinb": TRACKS["L2"], "redge": mirror(0.21), "drop": TRACKS["R2"],
               "rise": TRACKS["L2"], "right": TRACKS["R2"]})


def row_y(row):
    return -PITCH * row


def leg(kind, width, length, x, row, items, pads=None):
    """A column of diffusion centred on x from row on, rows alternating contact and gate.
    contact: ("c", net, link); gate: ("g", net, side, link); ("n",) leaves a series node uncontacted.
    A link is a list of tracks, "line" for a metal1 line across the slice, "strap" to join the poly of
    the gate above it on the same side, "bare" for poly out to the pad side with no pad, or "none" when
    another leg's poly covers the gate. A gate may carry its poly on to a given x (span), and a gate
    with a pad may also be strapped to the gate above it."""
    return {"kind": kind, "width": width, "length": length, "x": x, "row": row, "items": items}


def c(net, link):
    return ("c", net, link)


def g(net, side, link, span=None, strap=False):
    return ("g", net, side, link, span, strap)


N = ("n",)


# the slice top to bottom
def floor():
    legs, ties, wells, wires, joins = [], [], [], [], []
    ties.append((0, "vss", "p"))

    # column mux, nmos halves: column 0 on the left in rows 2 to 4, column 1 mirrored in rows 4 to 6,
    # so each select line crosses only the other column's empty rows
    outer, inner = 1.142, 2.118
    legs += [leg("n", 0.6, 0.13, outer, 2, [c("bl0", ["bl0"]), g("ys0", "l", "line", inner + 0.48), c("mbl", ["L1"])]),
             leg("n", 0.6, 0.13, inner, 2, [c("blb0", ["blb0"]), g("ys0", "l", "none"), c("mblb", ["L4"])]),
             leg("n", 0.6, 0.13, mirror(outer), 4,
                 [c("bl1", ["bl1"]), g("ys1", "r", "line", mirror(inner) - 0.48), c("mbl", ["R1"])]),
             leg("n", 0.6, 0.13, mirror(inner), 4, [c("blb1", ["blb1"]), g("ys1", "r", "none"), c("mblb", ["R4"])])]

    # write driver, and the data inverter between its halves
    legs += [leg("n", 1.2, 0.13, 1.4, 8, [c("mbl", ["L1"]), g("wen", "l", "line"), N, g("dinb", "l", ["dinb"]),
                                          c("vss", "line")]),
             leg("n", 1.2, 0.13, mirror(1.4), 8, [c("mblb", ["R4"]), g("wen", "r", "line"), N, g("din", "r", ["din"]),
                                                  c("vss", "line")]),
             leg("n", 0.3, 0.13, 3.26, 10, [c("dinb", ["L3"]), g("din", "r", ["din"]), c("vss", "line")])]

    # vdd well: the data inverter's pmos, whose source is on vddp, then precharge and equalise, then the
    # mux's pmos halves as two fingers sharing the bitline contact, and the isolation pair
    ties.append((15, "vdd", "n"))
    legs.append(leg("p", 0.6, 0.13, 3.26, 17, [c("dinb", ["dinb", "L3"]), g("din", "r", ["din"]), c("vddp", "line")]))
    for column, x, side in ((0, 1.63, "l"), (1, mirror(1.63), "r")):
        bl, blb = f"bl{column}", f"blb{column}"
        # the line on the middle gate lies beside bl and blb alike, so its edge lifts both by the same
        items = [c("vdd", "line"), g("pg", side, "bare"), c(bl, [bl]), g("pg", side, "line", None, True), c(blb, [blb]),
                 g("pg", side, "strap"), c("vdd", "line")]
        legs.append(leg("p", 0.5, 0.13, x, 21, items))
    joins.append(("pg", "rise", [24]))
    for column, first, gate, tracks, side in ((0, 29, "ysb0", ("L1", "L4"), "l"), (1, 31, "ysb1", ("R1", "R4"), "r")):
        bl, blb = f"bl{column}", f"blb{column}"
        x_outer, x_inner = (outer, inner) if column == 0 else (mirror(outer), mirror(inner))
        span = x_inner + 0.48 if side == "l" else x_inner - 0.48
        first_gate = g(gate, side, "line", span) if column == 0 else g(gate, side, "bare", span)
        second_gate = g(gate, side, "strap", span) if column == 0 else g(gate, side, "line", span, True)
        legs += [leg("p", 0.5, 0.13, x_outer, first, [c("mbl", [tracks[0]]), first_gate, c(bl, [bl]), second_gate,
                                                      c("mbl", [tracks[0]])]),
                 leg("p", 0.5, 0.13, x_inner, first, [c("mblb", [tracks[1]]), g(gate, side, "none"), c(blb, [blb]),
                                                      g(gate, side, "none"), c("mblb", [tracks[1]])])]
    # both mux lines cross the slice on wires of the same length
    wires += [("mblb", 36, ["L4", "R3"], ("L1", "R1")), ("mbl", 38, ["L1", "R1", "L3"])]
    legs += [leg("p", 1.2, 0.13, 2.2, 40, [c("mbl", ["L3"]), g("iso", "l", "line"), c("sa", ["sa"])]),
             leg("p", 1.2, 0.13, mirror(2.2), 40, [c("mblb", ["R3"]), g("iso", "r", "line"), c("sab", ["sab"])])]
    wells.append((0, WIDTH, 15, 42))

    # data line to the right edge, in metal3 past the mux lines so that it loads mbl and mblb alike
    wires.append(("din", 39, ["drop", "redge"]))
    lifts = [("din", "din", 18, "drop", 39)]
    routes = [("pg", [("rise", 24), ("rise", 59), None, ("rise", 44), ("right", 44), ("right", 61)],
               [("rise", 24), ("L2", 59), ("R2", 61)])]

    # amplifier tail: sense enable over the isolation line, so it fires only once the isolation is cut.
    # Its isolation gate takes the line from tracks at both edges, so that its edge kicks sa and sab alike
    legs.append(leg("n", 1.5, 0.13, 3.26, 45, [c("vss", "line"), g("iso", "b", ["L1", "R1"]), N, g("sae", "l", "line"),
                                               c("tail", ["nmos", "nmos_r"])]))
    joins += [("iso", "L1", [41]), ("iso", "R1", [41])]

    # cross-coupled pairs in common centroid: pmos in a vddp stripe at each edge, nmos beside it on the
    # substrate, one gate across both. The right half is the left mirrored, with sa and sab exchanged,
    # and one row lower, so that no two wires of a row cross.
    stripe = ("pmos", "pmos_r")
    for side, first in (("l", 51), ("r", 52)):
        own, other = ("sa", "sab") if side == "l" else ("sab", "sa")
        px, nx = (0.75, 2.2) if side == "l" else (mirror(0.75), mirror(2.2))
        pad = "r" if side == "l" else "l"
        reach = nx - 0.4 if side == "l" else nx + 0.4
        supply_track, tail_track = (("pmos", "nmos") if side == "l" else ("pmos_r", "nmos_r"))
        legs += [leg("p", 0.4, 0.25, px, first, [c(own, [own]), g(other, pad, "none", reach), c("vddp", [supply_track]),
                                                 g(own, pad, "none", reach), c(other, [other])]),
                 leg("n", 0.8, 0.25, nx, first, [c(own, [own]), g(other, pad, [other]), c("tail", [tail_track]),
                                                 g(own, pad, [own]), c(other, [other])])]
    ties += [(49, "vddp", "n", 0.3, 1.15, ["pmos"]), (49, "vddp", "n", mirror(1.15), mirror(0.3), ["pmos_r"])]

    # amplifier precharge, and the equaliser in two halves; precharge reaches them in metal3 from the
    # precharge line, down each edge of the amplifier and once across under the isolation pair
    for side, first in (("l", 58), ("r", 60)):
        own, other = ("sa", "sab") if side == "l" else ("sab", "sa")
        px = 0.75 if side == "l" else mirror(0.75)
        supply_track, gate_track = ("pmos", "L2") if side == "l" else ("pmos_r", "R2")
        pad = "r" if side == "l" else "l"
        legs.append(leg("p", 0.15, 0.13, px, first, [c("vddp", [supply_track]), g("pg", pad, [gate_track]),
                                                     c(own, [own]), g("pg", pad, "strap"), c(other, [other])]))
    stubs = []

    # output latch's write gates: own node low and the other node's inverter low
    for side, first in (("l", 66), ("r", 70)):
        own, other = ("sa", "sab") if side == "l" else ("sab", "sa")
        inverted, other_inverted = ("nsa", "nsab") if side == "l" else ("nsab", "nsa")
        write = "da" if side == "l" else "db"
        px, nx = (0.75, 2.3) if side == "l" else (mirror(0.75), mirror(2.3))
        pad = "r" if side == "l" else "l"
        reach = nx - 0.15 if side == "l" else nx + 0.15
        supply_track, ground_track = (("pmos", "L3") if side == "l" else ("pmos_r", "R3"))
        legs += [leg("p", 0.6, 0.13, px, first,
                     [c(inverted, [inverted]), g(own, pad, "none", reach), c("vddp", [supply_track]),
                      g(other_inverted, pad, "none", reach), N, g(own, pad, "none", reach), c(write, [write])]),
                 leg("n", 0.3, 0.13, nx, first,
                     [c(inverted, [inverted]), g(own, pad, [own]), c("vss", [ground_track]),
                      g(other_inverted, pad, [other_inverted]), c(write, [write]), g(own, pad, [own]),
                      c("vss", [ground_track])])]
    wells += [(0, 1.46, 49, 72), (mirror(1.46), WIDTH, 49, 76)]

    # output latch, keepers and the DOUT driver
    legs += [leg("n", 1.2, 0.13, 1.4, 79, [c("q", ["q"]), g("da", "l", ["da"]), N, g("le", "l", "line"),
                                           c("vss", "line")]),
             leg("n", 1.2, 0.13, mirror(1.4), 79, [c("qb", ["qb"]), g("db", "r", ["db"]), N, g("le", "r", "line"),
                                                   c("vss", "line")]),
             leg("n", 0.3, 0.13, 3.26, 85, [c("q", ["q"]), g("qb", "r", ["qb"]), c("vss", "line"), g("q", "l", ["q"]),
                                            c("qb", ["qb"])]),
             leg("n", 1.0, 0.13, 1.0, 85, [c("dout", ["dout"]), g("qb", "r", ["qb"]), c("vss", "line")])]
    ties.append((91, "vss", "p"))
    ties.append((94, "vdd", "n"))
    legs += [leg("p", 0.6, 0.13, 3.26, 96, [c("q", ["q"]), g("qb", "r", ["qb"]), c("vdd", "line"), g("q", "l", ["q"]),
                                            c("qb", ["qb"])]),
             leg("p", 1.0, 0.13, 1.0, 96, [c("dout", ["dout"]), g("qb", "r", ["qb"]), c("vdd", "line"),
                                           g("qb", "r", "strap"), c("dout", ["dout"])])]
    wells.append((0, WIDTH, 94, 100))
    joins += [("vss", "L3", [83]), ("vss", "R3", [83])]

    # neighbouring rows of one net meet in metal1, since their vias would sit too close; sab gets the
    # same piece of metal1 as sa, so the two nodes stay equal
    bridges = [("sa", "sa", 53, 54, 54), ("sab", "sab", 51, 52, None), ("nsab", "nsab", 69, 70, 69),
               ("mblb", "R4", 35, 36, None)]

    # the inverter outputs' tracks run beside sa and sab over the same rows, though nsab has no via
    # that far out
    reaches = [("nsab", "nsab", 68, 71)]
    return legs, ties, wells, wires, joins, bridges, stubs, lifts, reaches, routes


# pins on metal2 at the edges: net, track, edge
EDGE_PORTS = [("bl0", "bl0", "top"), ("blb0", "blb0", "top"), ("bl1", "bl1", "top"), ("blb1", "blb1", "top"),
              ("din", "redge", "bottom"), ("dout", "dout", "bottom")]


class Slice:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("sense_slice")
        self.select = []
        self.vias = {}
        self.owned = {METAL1: [], METAL2: [], METAL3: [], GATPOLY: []}
        self.previous_gate = {}
        self.lines = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1, y0, y1 = (round(value / GRID) * GRID for value in (min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        if layer in self.owned and net is not None:
            self.owned[layer].append((net, x0, y0, x1, y1))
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

    def line(self, net, y):
        self.rect(METAL1, 0, y - METAL1_HALF, WIDTH, y + METAL1_HALF, net)
        self.lines.setdefault(net, []).append(y)
        if net not in self.labelled or net in SUPPLIES:
            self.label(net, 0.3, y, "metal1")
            self.labelled.add(net)

    def metal1(self, net, x0, x1, y):
        # metal1 islands need 0.09 um2
        if x1 - x0 < 0.44:
            centre = (x0 + x1) / 2
            x0, x1 = centre - 0.22, centre + 0.22
        self.rect(METAL1, x0, y - METAL1_HALF, x1, y + METAL1_HALF, net)

    def via(self, net, track, y):
        if (track, round(y, 3)) in self.viafree:
            return
        x = TRACKS[track]
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.vias.setdefault((track, net), []).append(y)

    def connect(self, net, x0, x1, y, link):
        if link == "line":
            self.line(net, y)
            return
        xs = [TRACKS[track] for track in link]
        self.metal1(net, min([x0] + [x - 0.145 for x in xs]), max([x1] + [x + 0.145 for x in xs]), y)
        for track in link:
            self.via(net, track, y)

    def leg(self, spec):
        kind, width, length, first, items = spec["kind"], spec["width"], spec["length"], spec["row"], spec["items"]
        x0 = round((spec["x"] - width / 2) / GRID) * GRID
        x1 = x0 + width
        contact_x0, contact_x1 = x0 + min(0, width - 0.3) / 2, x1 - min(0, width - 0.3) / 2
        top, bottom = row_y(first) + 0.15, row_y(first + len(items) - 1) - 0.15
        self.rect(ACTIV, x0, top, x1, bottom)
        if kind == "p":
            self.rect(PSD, contact_x0 - 0.3, top + 0.3, contact_x1 + 0.3, bottom - 0.3)

        for index, item in enumerate(items):
            y = row_y(first + index)
            if item[0] == "c":
                self.rect(ACTIV, contact_x0, y - 0.15, contact_x1, y + 0.15)
                start, end = self.contacts(contact_x0, contact_x1, y)
                self.connect(item[1], start - 0.05, end + 0.05, y, item[2])
            elif item[0] == "g":
                _, net, side, link, span, strapped = item
                half = length / 2
                if side == "b":
                    # a pad at each end, the first track wired from the left one and the second from the right
                    self.rect(GATPOLY, x0 - 0.5, y - length / 2, x1 + 0.5, y + length / 2, net)
                    for end, track in (((x0 - 0.5, x0 - 0.2), link[0]), ((x1 + 0.2, x1 + 0.5), link[1])):
                        centre = self.gate_pad(end, y, net)
                        self.connect(net, centre - 0.13, centre + 0.13, y, [track])
                    continue
                if side == "l":
                    poly = [x0 - 0.5, x1 + 0.18]
                    pad, strap = (x0 - 0.5, x0 - 0.2), (x0 - 0.5, x0 - 0.37)
                else:
                    poly = [x0 - 0.18, x1 + 0.5]
                    pad, strap = (x1 + 0.2, x1 + 0.5), (x1 + 0.37, x1 + 0.5)
                if link == "none":
                    poly = [x0 - 0.18, x1 + 0.18]
                if span is not None:
                    poly = [min(poly[0], span), max(poly[1], span)]
                self.rect(GATPOLY, poly[0], y - half, poly[1], y + half, net)
                if link == "strap" or strapped:
                    self.rect(GATPOLY, strap[0], self.previous_gate[(spec["x"], net, side)], strap[1], y, net)
                if link not in ("strap", "none", "bare"):
                    centre = self.gate_pad(pad, y, net)
                    self.connect(net, centre - 0.13, centre + 0.13, y, link)
                self.previous_gate[(spec["x"], net, side)] = y

    def gate_pad(self, pad, y, net):
        """Poly pad with its contact; returns the contact's centre."""
        self.rect(GATPOLY, pad[0], y - 0.15, pad[1], y + 0.15, net)
        centre = (pad[0] + pad[1]) / 2
        self.rect(CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        return centre

    def tie(self, row, net, well, x0=0.3, x1=WIDTH - 0.3, link="line"):
        y = row_y(row)
        self.rect(ACTIV, x0, y - 0.15, x1, y + 0.15)
        if well == "p":
            self.rect(PSD, x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
        start, end = self.contacts(x0, x1, y)
        if link == "line":
            self.line(net, y)
        else:
            self.connect(net, start - 0.05, end + 0.05, y, link)
            self.label(net, (start + end) / 2, y, "metal1")

    def wire(self, net, row, tracks, reach=()):
        y = row_y(row)
        xs = [TRACKS[track] for track in list(tracks) + list(reach)]
        self.metal1(net, min(xs) - 0.145, max(xs) + 0.145, y)
        for track in tracks:
            self.via(net, track, y)

    def join(self, net, track, rows):
        for row in rows:
            self.via(net, track, row_y(row))

    def tracks(self, top_y, bottom_y):
        ends = {(track, net): edge for net, track, edge in EDGE_PORTS}
        for (track, net), ys in self.vias.items():
            x = TRACKS[track]
            top, bottom = max(ys) + 0.145, min(ys) - 0.145
            if (track, net) in self.reaches:
                upper, lower = self.reaches[(track, net)]
                top, bottom = max(top, upper + 0.145), min(bottom, lower - 0.145)
            # metal2 islands need 0.144 um2
            if top - bottom < 0.72:
                middle = (top + bottom) / 2
                top, bottom = middle + 0.36, middle - 0.36
            edge = ends.get((track, net))
            if edge == "top":
                top = top_y
            elif edge == "bottom":
                bottom = bottom_y
            self.rect(METAL2, x - 0.1, top, x + 0.1, bottom, net)
            if edge:
                self.label(net, x, top - 0.1 if edge == "top" else bottom + 0.1, "metal2")

    def draw(self):
        self.labelled = set()
        legs, ties, wells, wires, joins, bridges, stubs, lifts, reaches, routes = floor()
        self.reaches = {(track, net): (row_y(first), row_y(last)) for track, net, first, last in reaches}
        self.viafree = set()
        for net, track, upper, lower, bare in bridges:
            x = TRACKS[track]
            self.rect(METAL1, x - 0.145, row_y(upper) + METAL1_HALF, x + 0.145, row_y(lower) - METAL1_HALF, net)
            if bare is not None:
                self.viafree.add((track, round(row_y(bare), 3)))
        last = 0
        for spec in legs:
            self.leg(spec)
            last = max(last, spec["row"] + len(spec["items"]) - 1)
        for row, net, well, *extent in ties:
            self.tie(row, net, well, *extent)
            last = max(last, row)
        for net, row, tracks, *reach in wires:
            self.wire(net, row, tracks, *reach)
        for net, track, rows in joins:
            self.join(net, track, rows)
        for net, row, track in stubs:
            self.connect(net, TRACKS[track], TRACKS[track], row_y(row), [track])

        # metal3 paths, a list of points with None between separate runs, and a via2 down to metal2 at
        # each named point
        for net, points, drops in routes:
            for start, end in zip(points, points[1:]):
                if start is None or end is None:
                    continue
                (xa, ya), (xb, yb) = ((TRACKS[track], row_y(row)) for track, row in (start, end))
                along, across = (0.145, 0.1) if xa == xb else (0.1, 0.145)
                self.rect(METAL3, min(xa, xb) - across, min(ya, yb) - along, max(xa, xb) + across,
                          max(ya, yb) + along, net)
            for track, row in drops:
                x, y = TRACKS[track], row_y(row)
                self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        # metal3 between the ends of two metal2 pieces, by a via2 on each
        for net, upper_track, upper, lower_track, lower in lifts:
            ends = []
            for track, row in ((upper_track, upper), (lower_track, lower)):
                x, y = TRACKS[track], row_y(row)
                self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                ends.append((x, y))
            (x, top), (_, bottom) = ends
            self.rect(METAL3, x - 0.1, top + 0.145, x + 0.1, bottom - 0.145, net)

        # nwell encloses p+ diffusion by 0.31 um and an nwell tie by 0.24 um
        for x0, x1, first, end in wells:
            self.rect(NWELL, x0, row_y(first) + 0.46, x1, row_y(end) - 0.46)
        self.bottom = row_y(last) - 0.5
        self.tracks(TOP, self.bottom)

        # select regions closer than their 0.31 um spacing are merged
        merged = gdstk.offset(self.select, 0.16, join="miter", layer=PSD[0], datatype=PSD[1])
        self.cell.add(*gdstk.offset(merged, -0.16, join="miter", layer=PSD[0], datatype=PSD[1]))
        return self.library

    def check(self):
        """Shapes of different nets closer than their layer's spacing, and vias closer than theirs, as
        text lines."""
        faults = []
        vias = sorted((TRACKS[track], y) for (track, _), ys in self.vias.items() for y in ys)
        for (xa, ya), (xb, yb) in itertools.combinations(vias, 2):
            if (xa, ya) != (xb, yb) and max(abs(xa - xb), abs(ya - yb)) < 0.19 + 0.22 - 1e-6:
                faults.append(f"via1 at ({xa}, {ya}) and ({xb}, {yb})")
        for layer, shapes in self.owned.items():
            space = SPACING[layer] - 1e-6
            for (net_a, *a), (net_b, *b) in itertools.combinations(shapes, 2):
                if net_a == net_b:
                    continue
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if (dx * dx + dy * dy) ** 0.5 < space:
                    faults.append(f"layer {layer}: {net_a} {a} against {net_b} {b}")
        return faults


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_slice.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    drawn = Slice()
    library = drawn.draw()
    faults = drawn.check()
    if faults:
        print("\n".join(faults), file=sys.stderr)
        sys.exit(1)
    library.write_gds(output)


if __name__ == "__main__":
    main()
