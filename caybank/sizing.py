"""Decoder and control sizes at ss_cold from the gm/ID and gate-delay tables."""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass, field

from caybank import tables as sweeps

CORNER = "ss_cold"
VDD = next(corner.vdd for corner in sweeps.CORNERS if corner.name == CORNER)
NMOS, PMOS = sweeps.DEVICES
SHORT_UM = sweeps.GATE_LENGTH_UM
UNIT_WN_UM = min(sweeps.INVERTER_WN_UM)
DEFAULT_FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tables")

ROWS = 16
COLUMNS = 16
ACCESS_PER_CELL = 2
SLICES = 8
ROW_GATE_STACK = 3
ENABLE_GATE_STACK = 4

AVT_MV_UM = 3.9
OFFSET_SIGMA_MV = 10.0

EDGE_COLUMNS = {"fall": "tphl_ps", "rise": "tplh_ps"}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    netlist: str
    instance: str
    device: str
    width_um: float
    length_um: float = SHORT_UM


@dataclass(frozen=True)
class Wire:
    netlist: str
    instance: str
    ff: float


@dataclass(frozen=True)
class Carried:
    width_um: float
    reason: str


# devices that only load the stages sized here
ACCESS = Part("bitcell.sp", "xaxl", NMOS, 0.2)
TAIL = Part("sense_slice.sp", "xa5", NMOS, 1.5)
SENSE_PAIR = Part("sense_slice.sp", "xa1", NMOS, 1.6, 0.25)
SAE_GATES = (
    Part("slice_drive.sp", "xi1", PMOS, 1.2),
    Part("slice_drive.sp", "xi4", NMOS, 1.5),
    Part("slice_drive.sp", "xlan", NMOS, 1.5),
    Part("slice_drive.sp", "xlap", PMOS, 0.8),
)
WRITE_ENABLE_GATES = (Part("control.sp", "xwep1", PMOS, 0.6), Part("control.sp", "xwen1", NMOS, 1.2))
LATCH_GATES = (Part("control.sp", "xlbp2", PMOS, 0.6), Part("control.sp", "xlbn2", NMOS, 0.3))
DSET_GATES = (Part("control.sp", "xlap1", PMOS, 0.6),)
REPLICA_PULL_DOWN = Part("control.sp", "xrln", NMOS, 0.6)
DFF_FEEDBACK = (Part("dff.sp", "xsin", NMOS, 0.15), Part("dff.sp", "xsip", PMOS, 0.3))
DFF_DRIVE = {
    "fall": (Part("dff.sp", "xmin", NMOS, 0.9), Part("dff.sp", "xsgn", NMOS, 0.6)),
    "rise": (Part("dff.sp", "xmip", PMOS, 1.8), Part("dff.sp", "xsgp", PMOS, 0.6)),
}
MINIMUM_WN_UM = 0.15
DELAY_LENGTH_UM = 0.35
DELAY_STAGES = ("xd1", "xd2", "xd3", "xd4")

# a row's wire in the extracted array (build/extracted/array.spice, rows other than 7 and 8 beside the
# tie row), which the replica word line carries as a capacitor
WORD_LINE_WIRE_FF = 16.1
REPLICA_WIRE = Wire("control.sp", "cwrwl", WORD_LINE_WIRE_FF)
PREDECODE_WIRE = Wire("row_decoder.sp", "cwpl0", 3.0)
WLEN_WIRE = Wire("caybank.sp", "cwwlen", 5.0)
# sense enable's 32 um along the slices, the estimate the driver was sized with; the wire is now
# carried by the slices' extracted layout (about 12 fF over eight slices, wire and coupling)
SAE_WIRE_FF = 5.0
DONEB_WIRE = Wire("control.sp", "cwdoneb", 2.0)
WIRES = (REPLICA_WIRE, PREDECODE_WIRE, WLEN_WIRE, DONEB_WIRE)
FIXED_PARTS = (ACCESS, TAIL, REPLICA_PULL_DOWN) + SAE_GATES + WRITE_ENABLE_GATES + LATCH_GATES + DSET_GATES \
    + DFF_FEEDBACK + DFF_DRIVE["fall"] + DFF_DRIVE["rise"]

# measured trims, carried as they are
TRIMMED = {
    "xrwa": Carried(1.0, "trimmed from the row's 0.9 um so the read energy stays within its limit"),
    "xrlp": Carried(0.9, "trimmed so rwlen rises 15 ps before wlen at ss_cold"),
    "xwnp3": Carried(0.65, "trimmed so a write word line keeps its former end"),
}

# netlist widths that the table rule does not give
CARRIED_AGAINST_RULE = {
    "xg": Carried(2.0, "the rule's width on the drawn row slows the row gate as much as it speeds the word line; "
                       "kept until the decoder is drawn at the row pitch"),
    "xh": Carried(2.0, "kept with xg"),
    "xd": Carried(1.0, "sized for more wlb load than the gates of xg and xh present"),
    "xwnn": Carried(3.0, "sized for more wlenb load than the gates of xwlp and xwln present"),
    "xren": Carried(0.45, "scaled from xwnn by load per um of stack, not from the gates of xrlp and xrln"),
    "xsen": Carried(1.5, "widened from 1 um so sense enable rises about 55 ps after the read word line closes "
                         "at ss_cold on the drawn array"),
    "xsap": Carried(5.0, "no target is named for the sense enable rise, and FO4 gives a narrower device"),
    "xlan1": Carried(0.6, "no target is named for the reset latch, and FO4 gives a wider device"),
}

UNTIMED = {
    "xe": Carried(0.4, "predecoder pull-ups only reset the driver input"),
    "xrep": Carried(0.15, "release at the reset is not timed"),
    "xrwd": Carried(0.6, "release at the reset is not timed"),
}


# table reading

def read_rows(path, header, text_columns):
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise TableError(f"{path}: header is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row = {}
        for name, text in zip(header, fields):
            if name in text_columns:
                row[name] = text
                continue
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} is {text!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise TableError(f"{path}:{number}: {name} is {text!r}")
            row[name] = value
        rows.append(row)
    return rows


def bracket(values, x):
    """Neighbours in the sorted values and the weight of the upper one."""
    if not values[0] - 1e-9 <= x <= values[-1] + 1e-9:
        raise TableError(f"{x:g} lies outside {values[0]:g} to {values[-1]:g}")
    for lower, upper in zip(values, values[1:]):
        if x <= upper + 1e-9:
            return lower, upper, (x - lower) / (upper - lower)
    return values[-1], values[-1], 0.0


def interpolate(xs, ys, x):
    lower, upper, weight = bracket(xs, x)
    return ys[xs.index(lower)] * (1 - weight) + ys[xs.index(upper)] * weight


class Tables:
    def __init__(self, folder=DEFAULT_FOLDER, corner=CORNER):
        self.corner = corner
        self.vgs = [mv / 1000 for mv in sweeps.GMID_VGS_MV]
        self.lengths = sorted(sweeps.GMID_LENGTHS_UM)
        self.widths = sorted(sweeps.INVERTER_WN_UM)
        self.fanouts = sorted(sweeps.FANOUTS)
        self._read_gmid(os.path.join(folder, "gmid.csv"))
        self._read_inverters(os.path.join(folder, "inverter_delay.csv"))
        self._read_gates(os.path.join(folder, "gate_delay.csv"))

    def _read_gmid(self, path):
        found = {}
        for row in read_rows(path, sweeps.GMID_HEADER, ("corner", "device")):
            if row["corner"] != self.corner:
                continue
            key = (row["device"], round(row["l_um"], 3), round(row["vgs_v"], 3))
            if key in found:
                raise TableError(f"{path}: two rows for {key}")
            found[key] = row
        self.gmid = {}
        for device in sweeps.DEVICES:
            for length in self.lengths:
                points = []
                for vgs in self.vgs:
                    row = found.get((device, round(length, 3), round(vgs, 3)))
                    if row is None:
                        raise TableError(f"{path}: no {self.corner} row for {device} l={length:g} at vgs {vgs:.2f}")
                    points.append(row)
                self.gmid[device, length] = points

    def _read_inverters(self, path):
        found = {}
        for row in read_rows(path, sweeps.INVERTER_HEADER, ("corner",)):
            if row["corner"] != self.corner:
                continue
            if not math.isclose(row["wp_um"], 2 * row["wn_um"]):
                raise TableError(f"{path}: wp {row['wp_um']:g} is not twice wn {row['wn_um']:g}")
            key = (round(row["wn_um"], 3), round(row["fanout"]))
            if key in found:
                raise TableError(f"{path}: two rows for {key}")
            found[key] = row
        self.inverters = {}
        for width in self.widths:
            for fanout in self.fanouts:
                row = found.get((round(width, 3), fanout))
                if row is None:
                    raise TableError(f"{path}: no {self.corner} row for wn={width:g} at FO{fanout}")
                self.inverters[width, fanout] = row

    def _read_gates(self, path):
        self.gates = {}
        for row in read_rows(path, sweeps.GATE_HEADER, ("corner", "gate", "input")):
            if row["corner"] != self.corner:
                continue
            key = (row["gate"], row["input"])
            if key in self.gates:
                raise TableError(f"{path}: two rows for {key}")
            if round(row["fanout"]) != sweeps.GATE_FANOUT:
                raise TableError(f"{path}: {key} at FO{row['fanout']:g}, expected FO{sweeps.GATE_FANOUT}")
            self.gates[key] = row
        for cell in (sweeps.NAND2, sweeps.NOR2):
            for pin in cell.pins:
                if (cell.name, pin) not in self.gates:
                    raise TableError(f"{path}: no {self.corner} row for {cell.name} input {pin}")

    # device figures

    def _figure(self, device, length, vgs, figure):
        def at_length(table_length):
            points = self.gmid[device, table_length]
            return interpolate(self.vgs, [figure(point) for point in points], vgs)

        lower, upper, weight = bracket(self.lengths, length)
        return at_length(lower) * (1 - weight) + at_length(upper) * weight

    def gate_cap(self, device, length=SHORT_UM, vgs=VDD):
        """fF per um, as gm / (2 pi fT)."""
        return self._figure(device, length, vgs,
                            lambda row: row["id_ua_per_um"] * row["gm_over_id_per_v"] / (2 * math.pi * row["ft_ghz"]))

    def current(self, device, length=SHORT_UM, vgs=VDD):
        """uA per um at the sweep's drain voltage."""
        return self._figure(device, length, vgs, lambda row: row["id_ua_per_um"])

    def gm_over_id(self, device, length, vgs):
        return self._figure(device, length, vgs, lambda row: row["gm_over_id_per_v"])

    def vgs_for_current(self, device, length, density):
        currents = [self.current(device, length, vgs) for vgs in self.vgs]
        if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
            raise TableError(f"{device} l={length:g} current does not rise with vgs")
        return interpolate(currents, self.vgs, density)

    def part_cap(self, part, count=1):
        return count * part.width_um * self.gate_cap(part.device, part.length_um)

    def inverter_cap(self, wn):
        """Input of the table's inverter of this nmos width."""
        return wn * (self.gate_cap(NMOS) + 2 * self.gate_cap(PMOS))

    # delays

    def inverter_delay(self, wn, fanout, edge):
        """ps, or None beyond the largest tabulated fanout."""
        if fanout > self.fanouts[-1] + 1e-9:
            return None
        # below FO1 the FO1 figure stands as a bound
        fanout = max(fanout, self.fanouts[0])
        wn = min(max(wn, self.widths[0]), self.widths[-1])
        column = EDGE_COLUMNS[edge]

        def at_width(width):
            return interpolate(self.fanouts, [self.inverters[width, f][column] for f in self.fanouts], fanout)

        lower, upper, weight = bracket(self.widths, wn)
        return at_width(lower) * (1 - weight) + at_width(upper) * weight

    def gate_delay(self, cell, pin, fanout, edge):
        """The gate's FO4 figure, scaled to this fanout as the inverter of the same nmos width scales."""
        scaled = self.inverter_delay(cell.wn_um, fanout, edge)
        if scaled is None:
            return None
        base = self.inverter_delay(cell.wn_um, sweeps.GATE_FANOUT, edge)
        return self.gates[cell.name, pin][EDGE_COLUMNS[edge]] * scaled / base


def load_tables(folder=DEFAULT_FOLDER):
    return Tables(folder)


# sizing arithmetic

def reference_width(width, device, stack=1):
    """nmos width of the table inverter with the same pull-down, or the same pull-up."""
    width = width / stack
    return width / 2 if device == PMOS else width


def fanout(tables, load_ff, width, device, stack=1):
    return load_ff / tables.inverter_cap(reference_width(width, device, stack))


def width_for_fanout(tables, load_ff, target, device, stack=1):
    width = stack * load_ff / (target * tables.inverter_cap(1.0))
    return 2 * width if device == PMOS else width


def round_width(width, smallest=UNIT_WN_UM):
    """0.1 um steps below 1 um and 0.5 um steps above."""
    step = 0.1 if width < 0.95 else 0.5
    return max(smallest, round(math.floor(width / step + 0.5) * step, 6))


def width_for_delay(tables, load_ff, target_ps, device, edge):
    low, high = 0.1, 50.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        reference = reference_width(middle, device)
        delay = tables.inverter_delay(reference, fanout(tables, load_ff, middle, device), edge)
        if delay is None or delay > target_ps:
            low = middle
        else:
            high = middle
    return high


def row_instances(base):
    return [f"{base}{row}" for row in range(ROWS)]


# stages

@dataclass
class Stage:
    label: str
    load_ff: float
    width_um: float
    fanout: float
    delay_ps: float
    basis: str


@dataclass
class Sizing:
    stages: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    rule_widths: dict = field(default_factory=dict)
    chains: list = field(default_factory=list)
    sense: dict = field(default_factory=dict)

    def add(self, key, stage):
        self.stages[key] = stage

    def assign(self, netlist, instances, width, length=SHORT_UM):
        for instance in instances:
            self.sizes[netlist, instance] = (round(width, 6), length)

    def chain(self, label, keys):
        delays = [self.stages[key].delay_ps for key in keys]
        total = None if None in delays else sum(delays)
        self.chains.append((label, keys, total))


def carried(sizing, key, rule_width):
    entry = CARRIED_AGAINST_RULE.get(key) or TRIMMED.get(key)
    sizing.rule_widths[key] = rule_width
    return entry.width_um


def size(tables):
    sizing = Sizing()
    cn, cp = tables.gate_cap(NMOS), tables.gate_cap(PMOS)
    access_gates = COLUMNS * ACCESS_PER_CELL

    # word-line driver
    word_line = tables.part_cap(ACCESS, access_gates) + WORD_LINE_WIRE_FF
    rise = carried(sizing, "xg", round_width(width_for_delay(tables, word_line, 100.0, PMOS, "rise")))
    fall = carried(sizing, "xh", round_width(width_for_fanout(tables, word_line, 1.7, NMOS)))
    sizing.assign("row_decoder.sp", row_instances("xg"), rise)
    sizing.assign("row_decoder.sp", row_instances("xh"), fall)
    sizing.add("xg", inverter_stage(tables, "word line rise (xg)", word_line, rise, PMOS, "rise", "carried"))
    sizing.add("xh", inverter_stage(tables, "word line fall (xh)", word_line, fall, NMOS, "fall", "carried"))

    # row gate, a nand3 of wlen, pl and ph
    row_gate = rise * cp + fall * cn
    stack = ROW_GATE_STACK * UNIT_WN_UM
    sizing.assign("row_decoder.sp", row_instances("xa") + row_instances("xb") + row_instances("xc"), stack)
    sizing.add("row_gate", inverter_stage(tables, "row gate fall (xa..xc)", row_gate, stack, NMOS, "fall",
                                          "3 x unit", ROW_GATE_STACK))
    pull_up = carried(sizing, "xd", round_width(width_for_fanout(tables, row_gate, 4, PMOS)))
    sizing.assign("row_decoder.sp", row_instances("xd"), pull_up)
    sizing.add("xd", inverter_stage(tables, "row gate rise (xd)", row_gate, pull_up, PMOS, "rise", "carried"))
    reset_up = UNTIMED["xe"].width_um
    sizing.assign("row_decoder.sp", row_instances("xe") + row_instances("xf"), reset_up)

    # predecoder nor2, the gate table's cell
    nor = sweeps.NOR2
    nor_pin = nor.wn_um * cn + nor.wp_um * cp
    predecode = ROWS // 4 * (stack * cn + reset_up * cp) + PREDECODE_WIRE.ff
    sizing.assign("predecoder.sp", [f"xp{k}{pin}" for k in range(4) for pin in "ab"], nor.wp_um)
    sizing.assign("predecoder.sp", [f"xn{k}{pin}" for k in range(4) for pin in "ab"], nor.wn_um)
    delay = max(tables.gate_delay(nor, pin, predecode / nor_pin, "rise") for pin in nor.pins)
    sizing.add("nor", Stage("predecoder nor2 rise", predecode, nor.wn_um, predecode / nor_pin, delay, "nor2 cell"))

    # predecoder complements, each into two nor inputs
    complement = 2 * nor_pin
    inverter = round_width(width_for_fanout(tables, complement, 4, NMOS))
    sizing.assign("predecoder.sp", ["xi0n", "xi1n"], inverter)
    sizing.assign("predecoder.sp", ["xi0p", "xi1p"], 2 * inverter)
    sizing.add("complement", inverter_stage(tables, "predecoder complement fall", complement, inverter, NMOS,
                                            "fall", "FO4, unit"))

    # address register q, the slave node, driven through the slave pass device
    address = inverter * (cn + 2 * cp) + 2 * nor_pin + sum(tables.part_cap(part) for part in DFF_FEEDBACK)
    for edge, (driver, passing) in DFF_DRIVE.items():
        series = 1 / (1 / driver.width_um + 1 / passing.width_um)
        sizing.add(f"q_{edge}", inverter_stage(tables, f"address q {edge}", address, series, driver.device, edge,
                                               f"{driver.instance} with {passing.instance} in series"))

    # word-line enable driver
    wlen = ROWS * (stack * cn + pull_up * cp) + sum(tables.part_cap(part) for part in WRITE_ENABLE_GATES) \
        + WLEN_WIRE.ff
    rise = round_width(width_for_fanout(tables, wlen, 4, PMOS))
    fall = round_width(width_for_fanout(tables, wlen, 2.4, NMOS))
    sizing.assign("control.sp", ["xwlp"], rise)
    sizing.assign("control.sp", ["xwln"], fall)
    sizing.add("xwlp", inverter_stage(tables, "wlen rise (xwlp)", wlen, rise, PMOS, "rise", "FO4"))
    sizing.add("xwln", inverter_stage(tables, "wlen fall (xwln)", wlen, fall, NMOS, "fall", "FO2.4"))

    # word-line enable nand4
    wlenb = rise * cp + fall * cn
    enable_stack = carried(sizing, "xwnn", round_width(width_for_fanout(tables, wlenb, 4, NMOS, ENABLE_GATE_STACK)))
    sizing.assign("control.sp", ["xwnn1", "xwnn2", "xwnn3", "xwnn4"], enable_stack)
    sizing.add("xwnn", inverter_stage(tables, "wlenb fall (xwnn1..4)", wlenb, enable_stack, NMOS, "fall",
                                      "carried", ENABLE_GATE_STACK))
    read_off = round_width(width_for_fanout(tables, wlenb, 2, PMOS))
    sizing.assign("control.sp", ["xwnp4"], read_off)
    sizing.add("xwnp4", inverter_stage(tables, "wlenb rise, read (xwnp4)", wlenb, read_off, PMOS, "rise", "FO2"))
    write_off = carried(sizing, "xwnp3", None)
    sizing.assign("control.sp", ["xwnp3"], write_off)
    sizing.add("xwnp3", inverter_stage(tables, "wlenb rise, write (xwnp3)", wlenb, write_off, PMOS, "rise",
                                       "trimmed"))

    # sense enable driver, its pull-down at half the pull-up as in the table's inverter
    sae = SLICES * tables.part_cap(TAIL) + sum(tables.part_cap(part) for part in SAE_GATES) + SAE_WIRE_FF
    sense_up = carried(sizing, "xsap", round_width(width_for_fanout(tables, sae, 4, PMOS)))
    sense_down = sense_up / 2
    sizing.assign("control.sp", ["xsap"], sense_up)
    sizing.assign("control.sp", ["xsan"], sense_down)
    sizing.add("xsap", inverter_stage(tables, "sae rise (xsap)", sae, sense_up, PMOS, "rise", "carried"))
    sizing.add("xsan", inverter_stage(tables, "sae fall (xsan)", sae, sense_down, NMOS, "fall", "xsap / 2"))

    # sense enable nand2, pull-ups at the gate table's cell and fanout on its own input
    nand = sweeps.NAND2
    saeb = sense_up * cp + sense_down * cn
    nand_up = nand.wp_um
    nand_down = carried(sizing, "xsen", round_width((saeb / 5 - nand_up * cp) / cn))
    nand_pin = nand_down * cn + nand_up * cp
    sizing.assign("control.sp", ["xsep1", "xsep2"], nand_up)
    sizing.assign("control.sp", ["xsen1", "xsen2"], nand_down)
    sizing.add("xsen", Stage("saeb fall (xsen1, xsen2)", saeb, nand_down, saeb / nand_pin,
                             tables.gate_delay(nand, "a", saeb / nand_pin, "fall"), "carried"))

    # read replica word line, a row's driver and load
    replica_up, replica_down = sizing.sizes["row_decoder.sp", "xg0"][0], sizing.sizes["row_decoder.sp", "xh0"][0]
    sizing.assign("control.sp", ["xrwp"], replica_up)
    sizing.assign("control.sp", ["xrwn"], replica_down)
    sizing.assign("control.sp", ["xrwg"], access_gates * ACCESS.width_um)
    rwl = tables.part_cap(ACCESS, access_gates) + REPLICA_WIRE.ff + nand_pin + nor_pin
    sizing.add("xrwp", inverter_stage(tables, "rwl rise (xrwp)", rwl, replica_up, PMOS, "rise", "as xg"))

    rwlb = replica_up * cp + replica_down * cn + read_off * cp + enable_stack * cn
    replica_stack = carried(sizing, "xrwa", None)
    replica_release = UNTIMED["xrwd"].width_um
    sizing.assign("control.sp", ["xrwa", "xrwb", "xrwc"], replica_stack)
    sizing.assign("control.sp", ["xrwd", "xrwe"], replica_release)
    sizing.add("xrwa", inverter_stage(tables, "rwlb fall (xrwa..xrwc)", rwlb, replica_stack, NMOS, "fall",
                                      "trimmed", ROW_GATE_STACK))

    # replica enable
    rwlen = replica_stack * cn + replica_release * cp
    enable_up = carried(sizing, "xrlp", None)
    sizing.assign("control.sp", ["xrlp"], enable_up)
    sizing.add("xrlp", inverter_stage(tables, "rwlen rise (xrlp)", rwlen, enable_up, PMOS, "rise", "trimmed"))
    rwlenb = enable_up * cp + tables.part_cap(REPLICA_PULL_DOWN)
    replica_gate = carried(sizing, "xren", round_width(width_for_fanout(tables, rwlenb, 4, NMOS, ENABLE_GATE_STACK)))
    replica_hold = UNTIMED["xrep"].width_um
    sizing.assign("control.sp", ["xren1", "xren2", "xren3", "xren4"], replica_gate)
    sizing.assign("control.sp", ["xrep1", "xrep2", "xrep3"], replica_hold)
    sizing.add("xren", inverter_stage(tables, "rwlenb fall (xren1..4)", rwlenb, replica_gate, NMOS, "fall",
                                      "carried", ENABLE_GATE_STACK))

    # reset chain, rwl through the nor2 of the gate table, the long-channel delay and the reset latch
    delay_n = Part("control.sp", "xd1n", NMOS, MINIMUM_WN_UM, DELAY_LENGTH_UM)
    delay_p = Part("control.sp", "xd1p", PMOS, 2 * delay_n.width_um, DELAY_LENGTH_UM)
    for stage in DELAY_STAGES:
        sizing.assign("control.sp", [stage + "n"], delay_n.width_um, DELAY_LENGTH_UM)
        sizing.assign("control.sp", [stage + "p"], delay_p.width_um, DELAY_LENGTH_UM)
    delay_in = tables.part_cap(delay_n) + tables.part_cap(delay_p)

    go = round_width(width_for_fanout(tables, delay_in, 4, NMOS))
    sizing.assign("control.sp", ["xs2n"], go)
    sizing.assign("control.sp", ["xs2p"], 2 * go)
    s1 = go * (cn + 2 * cp)
    sizing.assign("control.sp", ["xs1p1", "xs1p2"], nor.wp_um)
    sizing.assign("control.sp", ["xs1n1", "xs1n2"], nor.wn_um)
    sizing.add("xs1", Stage("s1 fall (xs1, nor2)", s1, nor.wn_um, s1 / nor_pin,
                            tables.gate_delay(nor, "b", s1 / nor_pin, "fall"), "nor2 cell"))
    sizing.add("xs2", inverter_stage(tables, "go rise (xs2p)", delay_in, 2 * go, PMOS, "rise", "FO4, unit"))

    doneb = (write_off + replica_hold + nand_up) * cp + (enable_stack + replica_gate + nand_down) * cn \
        + sum(tables.part_cap(part) for part in LATCH_GATES) + DONEB_WIRE.ff
    latch = carried(sizing, "xlan1", round_width(width_for_fanout(tables, doneb, 4, NMOS)))
    sizing.assign("control.sp", ["xlan1"], latch)

    dset = sum(tables.part_cap(part) for part in DSET_GATES) + latch * cn
    edges = ("fall", "rise", "fall", "rise")
    for stage, edge in zip(DELAY_STAGES, edges):
        load = dset if stage == DELAY_STAGES[-1] else delay_in
        sizing.add(stage, long_stage(tables, f"{stage} {edge}", load, delay_n, delay_p, edge))
    sizing.add("xlan1", inverter_stage(tables, "doneb fall (xlan1)", doneb, latch, NMOS, "fall", "carried"))

    # paths
    sizing.chain("address to predecoder", ["q_rise", "complement", "nor"])
    sizing.chain("word line rise from ckb", ["xwnn", "xwlp", "row_gate", "xg"])
    sizing.chain("read word line end from rwlb", ["xwnp4", "xwln", "xd", "xh"])
    sizing.chain("sense enable from rwlen", ["xrwa", "xrwp", "xsen", "xsap"])
    sizing.chain("long-channel delay", list(DELAY_STAGES))
    sizing.chain("reset from rwl", ["xs1", "xs2"] + list(DELAY_STAGES) + ["xlan1"])

    sizing.sense = sense_pair(tables)
    sizing.assign("sense_slice.sp", ["xa1", "xa2"], SENSE_PAIR.width_um, SENSE_PAIR.length_um)
    return sizing


def inverter_stage(tables, label, load, width, device, edge, basis, stack=1):
    stage_fanout = fanout(tables, load, width, device, stack)
    delay = tables.inverter_delay(reference_width(width, device, stack), stage_fanout, edge)
    return Stage(label, load, width, stage_fanout, delay, basis)


def long_stage(tables, label, load, nmos, pmos, edge):
    """A long-channel inverter read as the short-channel table inverter that carries the same current."""
    part = nmos if edge == "fall" else pmos
    ratio = tables.current(part.device, part.length_um) / tables.current(part.device)
    equivalent = part.width_um * ratio
    stage_fanout = fanout(tables, load, equivalent, part.device)
    delay = tables.inverter_delay(reference_width(equivalent, part.device), stage_fanout, edge)
    return Stage(label, load, part.width_um, stage_fanout, delay, f"l={part.length_um:g}, minimum")


def sense_pair(tables):
    tail = TAIL.width_um * tables.current(NMOS)
    density = tail / 2 / SENSE_PAIR.width_um
    vgs = tables.vgs_for_current(NMOS, SENSE_PAIR.length_um, density)
    area = SENSE_PAIR.width_um * SENSE_PAIR.length_um
    return {
        "tail_ua": tail,
        "density_ua_per_um": density,
        "vgs_v": vgs,
        "gm_over_id": tables.gm_over_id(NMOS, SENSE_PAIR.length_um, vgs),
        "area_um2": area,
        # each device draws its own threshold, so the pair's difference has sqrt(2) of one device's sigma
        "sigma_mv": math.sqrt(2) * AVT_MV_UM / math.sqrt(area),
        "least_area_um2": 2 * (AVT_MV_UM / OFFSET_SIGMA_MV) ** 2,
    }


# report

def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def report(tables, sizing):
    lines = [f"caybank sizing at {tables.corner} ({VDD:g} V), lv devices at l={SHORT_UM:g} um unless stated",
             f"gate capacitance at vgs {VDD:g} V: nmos {tables.gate_cap(NMOS):.3f} fF/um, "
             f"pmos {tables.gate_cap(PMOS):.3f} fF/um, table inverter {tables.inverter_cap(1.0):.3f} fF per um of nmos",
             ""]
    header = ("stage", "load fF", "width um", "fanout", "delay ps", "basis")
    rows = [(stage.label, number(stage.load_ff), f"{stage.width_um:g}", number(stage.fanout),
             number(stage.delay_ps, 0), stage.basis) for stage in sizing.stages.values()]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    for row in [header] + rows:
        cells = [row[0].ljust(widths[0])] + [row[i].rjust(widths[i]) for i in range(1, 5)] + [row[5]]
        lines.append("  ".join(cells))

    lines += ["", "paths"]
    for label, keys, total in sizing.chains:
        lines.append(f"  {label}: {number(total, 0)} ps ({', '.join(keys)})")

    lines += ["", "carried widths"]
    for key, entry in list(TRIMMED.items()) + list(CARRIED_AGAINST_RULE.items()):
        rule = sizing.rule_widths.get(key)
        rule_text = "not derived" if rule is None else f"rule {rule:g} um"
        lines.append(f"  {key}: {entry.width_um:g} um, {rule_text}, {entry.reason}")
    for key, entry in UNTIMED.items():
        lines.append(f"  {key}: {entry.width_um:g} um, untimed, {entry.reason}")

    sense = sizing.sense
    lines += ["", f"sense pair xa1/xa2, w={SENSE_PAIR.width_um:g} um l={SENSE_PAIR.length_um:g} um",
              f"  tail xa5 at vgs {VDD:g} V and the sweep's {sweeps.GMID_VDS_V:g} V drain: {sense['tail_ua']:.0f} uA",
              f"  {sense['density_ua_per_um']:.1f} uA/um a side at "
              f"vgs {sense['vgs_v']:.3f} V, gm/ID {sense['gm_over_id']:.2f} /V",
              f"  area {sense['area_um2']:.2f} um2 each, pair offset sigma {sense['sigma_mv']:.1f} mV before the loads "
              f"(at most {OFFSET_SIGMA_MV:g} mV needs {sense['least_area_um2']:.3f} um2)"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=DEFAULT_FOLDER, help="folder of gmid.csv and the delay tables")
    args = parser.parse_args(argv)
    try:
        tables = load_tables(args.tables)
        sizing = size(tables)
    except TableError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(tables, sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
