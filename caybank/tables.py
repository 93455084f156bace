"""Sizing tables for the decoders and control, built from ngspice sweeps of the SG13G2 lv devices."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temp_c: float


CORNERS = (
    Corner("tt", "mos_tt", 1.2, 27.0),
    Corner("ss_cold", "mos_ss", 1.08, -20.0),
)

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GMID_LENGTHS_UM = (0.13, 0.2, 0.5)
GMID_VDS_V = 0.6
GMID_VGS_MV = tuple(range(200, 1201, 50))

# gm comes from a 5 mV sweep and is sampled on the 50 mV grid; a 50 mV central
# difference would overstate weak-inversion gm/ID by about 30 %.
FINE_STEP_MV = 5
FINE_START_MV = GMID_VGS_MV[0] - 50
FINE_STOP_MV = GMID_VGS_MV[-1] + 50

INVERTER_WN_UM = (0.3, 0.6, 1.2)
FANOUTS = (1, 2, 4, 8)
GATE_FANOUT = 4
GATE_LENGTH_UM = 0.13

EDGE_PS = 100.0
HALF_PERIOD_PS = 1000.0
STOP_PS = 2 * HALF_PERIOD_PS
STEP_PS = 1.0

NGSPICE_TIMEOUT_S = 600
# never more ngspice runs than the cores this process may use
MAX_PROCESSES = min(2, len(os.sched_getaffinity(0)))
SIGNIFICANT_DIGITS = 4


@dataclass(frozen=True)
class Cell:
    name: str
    wn_um: float
    wp_um: float
    pins: tuple
    # the level that leaves the output under the control of the pin under test
    idle_level: str


def inverter(wn_um):
    return Cell("inv", wn_um, 2 * wn_um, ("a",), "")


NAND2 = Cell("nand2", 0.6, 0.6, ("a", "b"), "vdd")
NOR2 = Cell("nor2", 0.3, 1.2, ("a", "b"), "0")


class SimulationError(RuntimeError):
    pass


def default_kit_root():
    candidates = []
    value = os.environ.get("PDK_ROOT")
    if value:
        candidates += [value, os.path.join(value, "ihp-sg13g2")]
    candidates.append("/opt/pdk/ihp-sg13g2")
    for path in candidates:
        if os.path.isfile(os.path.join(path, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")):
            return path
    raise SimulationError("IHP SG13G2 kit not found; set PDK_ROOT or pass --kit")


def spiceinit_text(kit_root):
    # the kit's own .spiceinit resolves its paths through $PDK, which may name another kit
    models = os.path.join(kit_root, "libs.tech", "ngspice", "models")
    cells = os.path.join(kit_root, "libs.ref", "sg13g2_stdcell", "spice")
    osdi = os.path.join(kit_root, "libs.tech", "ngspice", "osdi")
    lines = [
        "set ngbehavior=hsa",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {models} {cells} )",
    ]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{os.path.join(osdi, name)}'")
    return "\n".join(lines) + "\n"


def run_ngspice(netlist, outputs, kit_root):
    with tempfile.TemporaryDirectory(prefix="caybank_tables_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit_text(kit_root))
        with open(os.path.join(folder, "run.cir"), "w") as handle:
            handle.write(netlist)
        try:
            result = subprocess.run(
                ["ngspice", "-b", "run.cir"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                capture_output=True,
                text=True,
                timeout=NGSPICE_TIMEOUT_S,
            )
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"ngspice did not run: {error}") from error
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode}:\n{tail(log)}")
        check_log(log)
        texts = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                raise SimulationError(f"ngspice wrote no {name}:\n{tail(log)}")
            with open(path) as handle:
                texts[name] = handle.read()
        return texts


def tail(log, lines=30):
    return "\n".join(log.splitlines()[-lines:])


def check_log(log):
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or text.endswith("failed!") or "aborted" in text:
            raise SimulationError(f"ngspice reported: {line.strip()}\n{tail(log)}")


def parse_wrdata(text, expected_rows):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("empty sweep data")
    header, rows = lines[0], lines[1:]
    if len(rows) != expected_rows:
        raise SimulationError(f"sweep data has {len(rows)} rows, expected {expected_rows}")
    try:
        values = np.array([[float(value) for value in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise SimulationError(f"unreadable sweep data: {error}") from error
    if values.shape != (expected_rows, len(header)):
        raise SimulationError("sweep data has ragged rows")
    if not np.all(np.isfinite(values)):
        raise SimulationError("sweep data holds NaN or infinity")
    return {name: values[:, i] for i, name in enumerate(header)}


def parse_measures(text, names):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2:
            try:
                found[fields[0]] = float(fields[1])
            except ValueError:
                pass
    values = {}
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise SimulationError(f"measure {name} missing or invalid")
        values[name] = value
    return values


def format_number(value):
    if not math.isfinite(value):
        raise SimulationError(f"cannot tabulate {value}")
    if value == 0:
        return "0"
    rounded = float(f"{value:.{SIGNIFICANT_DIGITS - 1}e}")
    decimals = SIGNIFICANT_DIGITS - 1 - math.floor(math.log10(abs(rounded)))
    if decimals > 0:
        return f"{rounded:.{decimals}f}"
    return str(int(round(rounded)))


def format_size(value):
    return f"{round(value, 6):g}"


def csv_text(header, rows):
    return "".join(",".join(row) + "\n" for row in [header] + rows)


def corner_lines(corner):
    return [f".lib cornerMOSlv.lib {corner.library}", f".temp {corner.temp_c:g}"]


# gm/id sweep

def device_tag(device, length_um):
    polarity = "n" if device.endswith("nmos") else "p"
    return f"{polarity}{round(length_um * 1000)}"


def gmid_netlist(corner, lengths_um):
    lines = [f"* gm/id {corner.name}"] + corner_lines(corner)
    lines += [
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {GMID_VDS_V:g}",
        f"vdp dp 0 {-GMID_VDS_V:g}",
    ]
    saves = []
    for device in DEVICES:
        for length_um in lengths_um:
            tag = device_tag(device, length_um)
            drain, gate = ("dn", "gn") if device.endswith("nmos") else ("dp", "gp")
            lines.append(f"vs{tag} {drain} d{tag} 0")
            lines.append(f"xm{tag} d{tag} {gate} 0 0 {device} w=1u l={format_size(length_um)}u")
            instance = f"@n.xm{tag}.n{device}"
            saves.append(f"i(vs{tag})")
            saves += [f"{instance}[{name}]" for name in ("cgg", "cgsol", "cgdol")]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vgn {FINE_START_MV / 1000:g} {FINE_STOP_MV / 1000:g} {FINE_STEP_MV / 1000:g}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fine_grid_mv():
    return np.arange(FINE_START_MV, FINE_STOP_MV + 1, FINE_STEP_MV)


def gmid_rows(corner, lengths_um, data):
    grid_mv = fine_grid_mv()
    sweep = data["v-sweep"]
    if np.max(np.abs(sweep * 1000 - grid_mv)) > 1e-3:
        raise SimulationError("gate sweep does not match the expected grid")
    picks = [int(np.flatnonzero(grid_mv == mv)[0]) for mv in GMID_VGS_MV]
    rows = []
    for device in DEVICES:
        sign = 1.0 if device.endswith("nmos") else -1.0
        for length_um in lengths_um:
            tag = device_tag(device, length_um)
            instance = f"@n.xm{tag}.n{device}"
            current = sign * data[f"i(vs{tag})"]
            if np.any(current <= 0):
                raise SimulationError(f"{device} l={length_um} drain current has the wrong sign")
            gm = np.gradient(current, grid_mv / 1000.0)
            # the PSP opvar cgg is intrinsic only; add the overlaps to get the gate
            # capacitance an AC drive sees
            cgg = sum(data[f"{instance}[{name}]"] for name in ("cgg", "cgsol", "cgdol"))
            ft = gm / (2 * math.pi * cgg)
            for i, mv in zip(picks, GMID_VGS_MV):
                rows.append([
                    corner.name,
                    device,
                    format_size(length_um),
                    f"{mv / 1000:.2f}",
                    format_number(current[i] * 1e6),
                    format_number(gm[i] / current[i]),
                    format_number(ft[i] / 1e9),
                ])
    return rows


GMID_HEADER = ["corner", "device", "l_um", "vgs_v", "id_ua_per_um", "gm_over_id_per_v", "ft_ghz"]


# gate delay

def cell_subcircuit(cell):
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    length = f"l={format_size(GATE_LENGTH_UM)}u m={{copies}}"
    header = (
        f".subckt {subcircuit_name(cell)} {' '.join(cell.pins)} y vdd "
        f"wn={format_size(cell.wn_um)}u wp={format_size(cell.wp_um)}u copies=1"
    )
    if cell.name == "inv":
        body = [
            f"xn y a 0 0 {nmos} w={{wn}} {length}",
            f"xp y a vdd vdd {pmos} w={{wp}} {length}",
        ]
    elif cell.name == "nand2":
        body = [
            f"xna y a mid 0 {nmos} w={{wn}} {length}",
            f"xnb mid b 0 0 {nmos} w={{wn}} {length}",
            f"xpa y a vdd vdd {pmos} w={{wp}} {length}",
            f"xpb y b vdd vdd {pmos} w={{wp}} {length}",
        ]
    elif cell.name == "nor2":
        body = [
            f"xna y a 0 0 {nmos} w={{wn}} {length}",
            f"xnb y b 0 0 {nmos} w={{wn}} {length}",
            f"xpa y a mid vdd {pmos} w={{wp}} {length}",
            f"xpb mid b vdd vdd {pmos} w={{wp}} {length}",
        ]
    else:
        raise ValueError(cell.name)
    return [header] + body + [".ends"]


def subcircuit_name(cell):
    return f"{cell.name}_w{round(cell.wn_um * 1000)}"


def stage(label, cell, pin, input_node, output_node, copies):
    nodes = []
    for other in cell.pins:
        nodes.append(input_node if other == pin else cell.idle_level)
    return f"x{label} {' '.join(nodes)} {output_node} vdd {subcircuit_name(cell)} copies={copies}"


def delay_case_name(pin, fanout):
    return f"{pin}{fanout}"


def delay_netlist(corner, cell, fanouts):
    # each stage sees the same fanout: the driver carries fanout-1 dummies, and the
    # loads drive their own fanout so their inputs show a realistic Miller charge
    half = corner.vdd / 2
    lines = [f"* delay {corner.name} {cell.name}"] + corner_lines(corner)
    lines += cell_subcircuit(cell)
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    rise_start = EDGE_PS
    fall_start = HALF_PERIOD_PS + EDGE_PS
    lines.append(
        f"vin in 0 pwl(0 0 {rise_start:g}p 0 {rise_start + EDGE_PS:g}p {corner.vdd:g} "
        f"{fall_start:g}p {corner.vdd:g} {fall_start + EDGE_PS:g}p 0)"
    )
    measures = []
    names = []
    for pin in cell.pins:
        for fanout in fanouts:
            case = delay_case_name(pin, fanout)
            dut_in, dut_out, load_out = f"in_{case}", f"out_{case}", f"load_{case}"
            lines.append(stage(f"drv_{case}", cell, pin, "in", dut_in, 1))
            if fanout > 1:
                lines.append(stage(f"dummy_{case}", cell, pin, dut_in, f"dummy_{case}", fanout - 1))
            lines.append(stage(f"dut_{case}", cell, pin, dut_in, dut_out, 1))
            lines.append(stage(f"load_{case}", cell, pin, dut_out, load_out, fanout))
            lines.append(stage(f"far_{case}", cell, pin, load_out, f"far_{case}", fanout * fanout))
            measures += [
                f"meas tran tplh_{case} trig v({dut_in}) val={half:g} fall=1 targ v({dut_out}) val={half:g} rise=1",
                f"meas tran tphl_{case} trig v({dut_in}) val={half:g} rise=1 targ v({dut_out}) val={half:g} fall=1",
            ]
            # both stages must have reached the rail before the next edge, or the
            # half period is too short for this corner and load
            measures += [
                f"meas tran high_{case} find v({dut_out}) at={fall_start:g}p",
                f"meas tran settled_{case} find v({load_out}) at={STOP_PS:g}p",
            ]
            names += [f"tplh_{case}", f"tphl_{case}", f"high_{case}", f"settled_{case}"]
    lines += [".control", "set num_threads=1", f"tran {STEP_PS:g}p {STOP_PS:g}p"]
    lines += measures
    for i, name in enumerate(names):
        lines.append(f'echo "{name} $&{name}" {">" if i == 0 else ">>"} measures.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def delay_values(measures, pin, fanout):
    case = delay_case_name(pin, fanout)
    tphl = measures[f"tphl_{case}"] * 1e12
    tplh = measures[f"tplh_{case}"] * 1e12
    return [format_number(tphl), format_number(tplh), format_number((tphl + tplh) / 2)]


def check_settled(measures, corner):
    for name, value in sorted(measures.items()):
        if name.startswith(("high_", "settled_")) and value < 0.95 * corner.vdd:
            raise SimulationError(f"{corner.name}: {name} at {value:.3g} V, output not settled")


INVERTER_HEADER = ["corner", "wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tp_ps"]
GATE_HEADER = ["corner", "gate", "input", "wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tp_ps"]


# table assembly

def build_tables(kit_root=None, corners=CORNERS, lengths_um=GMID_LENGTHS_UM,
                 inverter_wn_um=INVERTER_WN_UM, fanouts=FANOUTS, gates=True):
    kit_root = kit_root or default_kit_root()
    jobs = []
    for corner in corners:
        jobs.append(("gmid", corner, None, gmid_netlist(corner, lengths_um), ["sweep.txt"]))
    delay_cells = [inverter(wn) for wn in inverter_wn_um]
    if gates:
        delay_cells += [NAND2, NOR2]
    for corner in corners:
        for cell in delay_cells:
            cell_fanouts = fanouts if cell.name == "inv" else (GATE_FANOUT,)
            netlist, names = delay_netlist(corner, cell, cell_fanouts)
            jobs.append(("delay", corner, (cell, cell_fanouts, names), netlist, ["measures.txt"]))

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        outputs = list(pool.map(lambda job: run_ngspice(job[3], job[4], kit_root), jobs))

    gmid, inverters, others = [], [], []
    expected_rows = len(fine_grid_mv())
    for (kind, corner, extra, _, _), texts in zip(jobs, outputs):
        if kind == "gmid":
            gmid += gmid_rows(corner, lengths_um, parse_wrdata(texts["sweep.txt"], expected_rows))
            continue
        cell, cell_fanouts, names = extra
        measures = parse_measures(texts["measures.txt"], names)
        check_settled(measures, corner)
        for pin in cell.pins:
            for fanout in cell_fanouts:
                values = delay_values(measures, pin, fanout)
                sizes = [format_size(cell.wn_um), format_size(cell.wp_um), str(fanout)]
                if cell.name == "inv":
                    inverters.append([corner.name] + sizes + values)
                else:
                    others.append([corner.name, cell.name, pin] + sizes + values)

    tables = {
        "gmid.csv": csv_text(GMID_HEADER, gmid),
        "inverter_delay.csv": csv_text(INVERTER_HEADER, inverters),
    }
    if gates:
        tables["gate_delay.csv"] = csv_text(GATE_HEADER, others)
    return tables


def write_tables(outdir, tables):
    os.makedirs(outdir, exist_ok=True)
    staged = []
    try:
        for name, text in sorted(tables.items()):
            handle, path = tempfile.mkstemp(prefix=f".{name}.", dir=outdir)
            with os.fdopen(handle, "wb") as stream:
                stream.write(text.encode("ascii"))
            staged.append((path, os.path.join(outdir, name)))
        for path, target in staged:
            os.chmod(path, 0o644)
            os.replace(path, target)
    finally:
        for path, _ in staged:
            if os.path.exists(path):
                os.unlink(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir")
    parser.add_argument("--kit", help="IHP SG13G2 kit root")
    parser.add_argument("--no-gates", action="store_true", help="skip the NAND2 and NOR2 table")
    args = parser.parse_args(argv)
    try:
        tables = build_tables(args.kit, gates=not args.no_gates)
    except SimulationError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    write_tables(args.outdir, tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
