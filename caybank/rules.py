"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS, measured on the kit's 1 nm grid."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

DBU_UM = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Metal1")

TIE_DISTANCE = 20000

# layer, rule, line wider than, parallel run above, least spacing (nm)
WIDE_RULES = [("Metal1", "M1.e", 300, 1000, 220), ("Metal1", "M1.f", 10000, 10000, 600)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(metal, "Mn.e", 390, 1000, 240), (metal, "Mn.f", 10000, 10000, 600)]
WIDE_RULES.append(("TopMetal2", "TM2.bR", 5000, 50000, 5000))
METALS = list(dict.fromkeys(rule[0] for rule in WIDE_RULES))

# Spacings up to this much beyond the required value count towards the margin.
SEARCH = 1000


class RuleError(Exception):
    pass


@dataclass
class Latchup:
    regions: int
    failing: list          # (region box, box of the part beyond the tie distance)
    worst_nm: int | None   # None when there is no N+ Activ or no tie
    worst_place: kdb.Box | None
    ties: int


@dataclass
class Pair:
    layer: str
    rule: str
    spacing_nm: int
    required_nm: int
    run_nm: int
    edges: kdb.EdgePair

    @property
    def margin_nm(self):
        return self.spacing_nm - self.required_nm


def um(value):
    return f"{value * DBU_UM:.3f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)})"


def edge_text(edge):
    return f"({um(edge.p1.x)}, {um(edge.p1.y)})-({um(edge.p2.x)}, {um(edge.p2.y)})"


# input

def check_stream(path):
    """Walk the GDS records so that a foreign or cut-off file is refused before it is read."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from None
    if data[:4] != b"\x00\x06\x00\x02":
        raise RuleError(f"{path} is not a GDS file")
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or length % 2 or position + length > len(data):
            raise RuleError(f"{path} has a broken record at byte {position}")
        if kind == 0x04:
            return
        position += length
    raise RuleError(f"{path} ends without its ENDLIB record")


def load(path, cell_name=None):
    check_stream(path)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise RuleError(f"{path} has a database unit of {layout.dbu} um, not the kit's {DBU_UM} um")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    return layout, cell


def check_netlist(path, cell_name):
    """The measured cell must be a subcircuit of the netlist under sign-off, so the figures are its layout's."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return
    raise RuleError(f"{path} has no subcircuit {cell_name}")


def shapes(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise RuleError(f"cell {cell.name} has nothing on {', '.join(missing)}")
    return regions


# LU.b

def disk(radius):
    """Polygon inscribed in a circle, with enough vertices to stay within half a grid step of it."""
    sides = max(64, math.ceil(math.pi / math.acos(1 - 0.5 / radius)))
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * step / sides)),
                                  round(radius * math.sin(2 * math.pi * step / sides)))
                        for step in range(sides)])


def beyond(nplus, ties, distance):
    """Parts of nplus farther than distance from every tie."""
    reach = nplus.bbox().enlarged(distance, distance)
    near = ties.interacting(kdb.Region(reach))
    return nplus - near.minkowski_sum(disk(distance))


def latchup(regions):
    pwell_activ = regions["Activ"] - regions["NWell"]
    nplus = (pwell_activ - regions["pSD"]).merged()
    ties = (regions["Activ"] & regions["pSD"]).merged().not_overlapping(regions["GatPoly"]) - regions["NWell"]
    ties.merge()

    count = nplus.count()
    if count == 0:
        return Latchup(0, [], None, None, ties.count())
    if ties.is_empty():
        failing = [(polygon.bbox(), polygon.bbox()) for polygon in nplus.each()]
        return Latchup(count, failing, None, None, 0)

    outside = beyond(nplus, ties, TIE_DISTANCE)
    failing = []
    for polygon in nplus.each():
        part = outside & kdb.Region(polygon)
        if not part.is_empty():
            failing.append((polygon.bbox(), part.bbox()))

    # bisection on the radius for the farthest point of N+ from any tie
    if outside.is_empty():
        low, high = 0, TIE_DISTANCE
        remaining = nplus
    else:
        whole = (nplus + ties).bbox()
        low = TIE_DISTANCE
        high = math.ceil(math.hypot(whole.width(), whole.height())) + 1
        remaining = outside
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remaining = left
    return Latchup(count, failing, high, remaining.bbox(), ties.count())


# wide-metal spacing

def covers(index, polygon):
    near = kdb.Region()
    for shape in index.each_overlapping(polygon.bbox()):
        near.insert(shape.polygon)
    return near & kdb.Region(polygon)


def wide_pairs(metal, rule):
    layer, name, width, run, space = rule
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # only the wide part's own outline, not the cut where a thin stub leaves it
    outline = wide.edges() & metal.edges()
    found = outline.separation_check(metal.edges(), space + SEARCH, False, kdb.Metrics.Projection,
                                     None, None, None)
    candidates = [(min(edge_pair.first.length(), edge_pair.second.length()), edge_pair)
                  for edge_pair in found.each()]

    metal_index = kdb.Shapes()
    metal_index.insert(metal)
    gap_index = kdb.Shapes()
    pairs = []
    for length, edge_pair in sorted(candidates, key=lambda candidate: -candidate[0]):
        if length <= run:
            continue
        # metal between the two edges shields them
        gap = edge_pair.polygon(0)
        if not covers(metal_index, gap).is_empty():
            continue

        # Two wide lines report their gap from both sides, trimmed differently. Keep the longer
        # report and drop any gap that lies inside one already kept.
        if (kdb.Region(gap) - covers(gap_index, gap)).is_empty():
            continue
        gap_index.insert(gap)
        pairs.append(Pair(layer, name, round(edge_pair.distance()), space, length, edge_pair))
    return pairs


def wide_spacing(regions):
    absent = [metal for metal in METALS if regions[metal].is_empty()]
    pairs = []
    for rule in WIDE_RULES:
        if rule[0] not in absent:
            pairs += wide_pairs(regions[rule[0]], rule)
    return pairs, absent


# report

def report(path, cell_name=None):
    layout, cell = load(path, cell_name)
    regions = shapes(layout, cell)
    lines = []

    result = latchup(regions)
    for region, part in result.failing:
        lines.append(f"LU.b fail: N+ Activ {box_text(region)} um has a part {box_text(part)} um "
                     f"farther than {um(TIE_DISTANCE)} um from a substrate tie")
    if result.regions == 0:
        lines.append("no N+ Activ outside NWell, so LU.b has nothing to check")
        lines.append("lu_b_violations = 0")
    elif result.ties == 0:
        lines.append("no substrate tie (pSD Activ outside NWell, free of GatPoly) in the cell")
        lines.append(f"lu_b_violations = {len(result.failing)}")
    else:
        point = result.worst_place.center()
        lines.append(f"LU.b worst point near ({um(point.x)}, {um(point.y)}) um, "
                     f"{um(result.worst_nm)} um from the nearest tie")
        lines.append(f"lu_b_violations = {len(result.failing)}")
        lines.append(f"lu_b_margin_um = {um(TIE_DISTANCE - result.worst_nm)}")

    pairs, absent = wide_spacing(regions)
    if absent:
        lines.append(f"absent metal layers, nothing to check on them: {', '.join(absent)}")
    violations = [pair for pair in pairs if pair.margin_nm < 0]
    for pair in sorted(violations, key=lambda pair: pair.margin_nm):
        lines.append(f"{pair.layer} {pair.rule} fail: spacing {um(pair.spacing_nm)} um "
                     f"(least {um(pair.required_nm)} um) over a {um(pair.run_nm)} um run, "
                     f"edges {edge_text(pair.edges.first)} and {edge_text(pair.edges.second)} um")
    lines.append(f"wide_space_violations = {len(violations)}")
    if pairs:
        lines.append(f"wide_space_margin_um = {um(min(pair.margin_nm for pair in pairs))}")
    else:
        lines.append(f"no metal faces a wide line within {um(SEARCH)} um beyond the rule's spacing, "
                     "so no wide-line spacing applies")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing of a GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--netlist", type=Path, help="netlist under sign-off that must hold the cell")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist is not None:
            if arguments.cell is None:
                raise RuleError("--netlist needs --cell")
            check_netlist(arguments.netlist, arguments.cell)
        lines = report(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
