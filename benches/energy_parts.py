#!/usr/bin/env python3
"""Read energy by part: the energy deck's 16 reads on a copy of the macro whose blocks draw their
supplies through meters, recorded outside the sign-off.

The copy is typed out from the project's own netlists: each block instance of the top level gets the
supply of its part, the precharge and equalise devices of the slices get one of their own, and so do
the three registers inside control.
"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, plans, waves  # noqa: E402

# top-level instance prefix, then its parts for vdd and vddp
INSTANCE_PARTS = [
    ("xsleep", "vdd_sleep", None),
    ("xcontrol", "vdd_control", "vddp_control"),
    ("xclock", None, "vddp_registers"),
    ("xra", None, "vddp_registers"),
    ("xrd", None, "vddp_registers"),
    ("xrow", "vdd_decode", "vddp_decode"),
    ("xarray", "vdd_array", None),
    ("xdrive", "vdd_drive", None),
    ("xslice", "vdd_sense", "vddp_sense"),
]
VDD_PARTS = ["vdd_array", "vdd_precharge", "vdd_sense", "vdd_decode", "vdd_sleep", "vdd_control", "vdd_drive"]
VDDP_PARTS = ["vddp_registers", "vddp_decode", "vddp_sense", "vddp_control"]
TABLE = [
    ("bitlines and precharge", ["vdd_precharge"]),
    ("clock and registers", ["vddp_registers"]),
    ("row decoder", ["vdd_decode", "vddp_decode"]),
    ("control", ["vdd_control", "vddp_control"]),
    ("slice drive", ["vdd_drive"]),
    ("sense and output", ["vdd_sense", "vddp_sense"]),
    ("array and sleep controller", ["vdd_array", "vdd_sleep"]),
]


def statements(text):
    """The netlist's statements with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def swap(fields, old, new):
    return [new if field == old else field for field in fields]


def metered_top(text):
    lines = []
    for line in statements(text):
        fields = line.split()
        if not fields:
            lines.append(line)
            continue
        if fields[0] == ".subckt":
            lines.append(" ".join([".subckt", "caybank_metered"] + fields[2:] + ["vddp"] + VDD_PARTS + VDDP_PARTS))
            continue
        for prefix, vdd_part, vddp_part in INSTANCE_PARTS:
            if re.match(prefix + r"\d*$", fields[0]):
                body, model = fields[:-1], fields[-1]
                if vdd_part:
                    body = swap(body, "vdd", vdd_part)
                if vddp_part:
                    body = swap(body, "vddp", vddp_part)
                if model == "sense_slice":
                    body.append("vdd_precharge")
                    model = "sense_slice_metered"
                if model == "control":
                    body.append("vddp_registers")
                    model = "control_metered"
                fields = body + [model]
                break
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def metered_block(text, name, extra_port, devices, supply):
    """A copy of a block whose devices and instances named with one of the prefixes draw supply from
    extra_port instead."""
    lines = []
    for line in statements(text):
        fields = line.split("$")[0].split()
        if fields and fields[0] == ".subckt":
            line = " ".join([".subckt", name] + fields[2:] + [extra_port])
        elif fields and fields[0] == ".ends":
            line = f".ends {name}"
        elif fields and any(fields[0].startswith(prefix) for prefix in devices):
            line = " ".join(swap(fields[:-1], supply, extra_port) + fields[-1:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlists = deck.ROOT / "netlist"
    copies = folder / "metered.sp"
    copies.write_text(
        metered_top((netlists / "caybank.sp").read_text())
        + metered_block((netlists / "sense_slice.sp").read_text(), "sense_slice_metered", "vdd_precharge",
                        ["xp"], "vdd")
        + metered_block((netlists / "control.sp").read_text(), "control_metered", "vddp_registers",
                        ["xce", "xwe", "xa0"], "vddp"))

    includes = deck.command_includes()[:-1] + [str(copies)]
    # 1 mohm meters: zero-volt sources in the supplies stalled the start from initial conditions
    meters = [f"rmeter_{part} vdd {part} 1m" for part in VDD_PARTS]
    meters += [f"rmeter_{part} vddp {part} 1m" for part in VDDP_PARTS]
    saves = ["v(vdd)", "i(vdd)", "v(vddp)"] + [f"@rmeter_{part}[i]" for part in VDD_PARTS + VDDP_PARTS]
    text = deck.macro_deck("caybank read energy by part, 16 reads at 100 MHz", plans.ENERGY_OPERATIONS,
                           plans.ENERGY_WORDS, saves, includes=includes, extra=["* part meters"] + meters + [""],
                           measures=["wrdata parts.txt " + " ".join(saves)])
    instance = deck.macro_instance()
    ports = instance.split()[1:-1]
    text = text.replace(instance, " ".join(["xmacro"] + ports + ["vddp"] + VDD_PARTS + VDDP_PARTS + ["caybank_metered"]))
    text = text.replace("v(xmacro.vddp)", "v(vddp)").replace(".ic v(xmacro.vddp)", ".ic v(vddp)")
    try:
        deck.run(folder / "run", text)
        table = waves.read(folder / "run" / "parts.txt")
    except (deck.SimulationError, waves.WaveError) as error:
        print(f"energy_parts: {error}", file=sys.stderr)
        return 1

    time = table["time"]
    start = deck.rise_time(plans.ENERGY_FIRST) * 1e-9
    stop = deck.rise_time(plans.ENERGY_FIRST + plans.ENERGY_READS) * 1e-9
    inside = (time >= start) & (time <= stop)

    def energy(current, voltage):
        return float(np.trapezoid(current[inside] * voltage[inside], time[inside])) / plans.ENERGY_READS * 1e12

    # A meter's current flows from the supply into the part. The periphery parts are charged at VDD,
    # header included, and the header current is taken out of the sleep controller's own.
    current = {part: table[f"@rmeter_{part}[i]"] for part in VDD_PARTS + VDDP_PARTS}
    current["vdd_sleep"] = current["vdd_sleep"] - sum(current[part] for part in VDDP_PARTS)
    parts = {part: energy(value, table["v(vdd)"]) for part, value in current.items()}
    total = -energy(table["i(vdd)"], table["v(vdd)"])
    for name, members in TABLE:
        print(f"{name.replace(' ', '_').replace(',', '')}_pj = {sum(parts[member] for member in members):.4f}")
    print(f"unmetered_pj = {total - sum(parts.values()):.4f}")
    print(f"e_read_pj = {total:.4f}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
