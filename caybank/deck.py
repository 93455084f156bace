"""Decks of the whole macro: pins driven through kit buffers, DOUT into register loads.

A sequence is a list of steps, one a clock cycle, except ("gap", ns) which holds the clock low:
("idle",), ("read", word), ("write", word, data), and ("asleep", word, data, write), an access
presented at the pins while the macro must ignore it.
"""

import os
import subprocess
from pathlib import Path

from caybank import patterns
from caybank.patterns import BITS, COLUMNS, ROWS

PERIOD_NS = 10.0
EDGE_NS = 0.1
# inputs change half a low phase before the rising edge they are registered on
SETUP_NS = 2.5
# the first rising edge, after an idle lead-in that lets the operating point settle
START_NS = 3.0

# blocks above the listed cells, which a command bench includes from the project itself
ROOT = Path(__file__).resolve().parent.parent
PARENTS = [str(ROOT / "netlist" / name) for name in ("array.sp", "row_decoder.sp", "control.sp", "caybank.sp")]


def command_includes():
    """Includes of a command bench: the corner header and listed cells that signoff gives it, the
    kit's standard cells for the pin drivers and loads, and the levels above the listed cells."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"no standard-cell netlist at {cells}")
    return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], str(cells)] + PARENTS


PINS = ["clk", "ce", "we"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(BITS)] + ["sleep"]
OUTPUTS = [f"dout{i}" for i in range(BITS)]

# timing runs keep a tight tolerance; function runs only need levels and take four times fewer points.
# function_tight is the rerun of a function deck that stopped with a time step too small.
SOLVER = {
    "timing": (".options method=gear reltol=1e-4 klu", 0.1),
    "function": (".options method=gear klu", 0.5),
    "function_tight": (".options method=gear reltol=1e-4 klu", 0.5),
}


def starts(operations, start_ns=START_NS):
    """The rising edge of each step (for a gap, where it begins)."""
    times = []
    time = start_ns
    for operation in operations:
        times.append(time)
        time += operation[1] if operation[0] == "gap" else PERIOD_NS
    times.append(time)
    return times


def rise_time(cycle):
    """Rising edge of a cycle in a sequence without gaps."""
    return START_NS + cycle * PERIOD_NS


def fall_time(cycle):
    return rise_time(cycle) + PERIOD_NS / 2


class Waveform:
    """A pin level in time, written as a PWL with 100 ps edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time + EDGE_NS:
            raise ValueError(f"pin change at {time} ns overlaps the one at {last_time} ns")
        self.points.append((time, last_level))
        self.points.append((time + EDGE_NS, level))

    def pwl(self, high):
        return " ".join(f"{time:.3f}n {high if level else '0'}" for time, level in self.points)


def pin_levels(operation):
    kind = operation[0]
    if kind in ("read", "write"):
        word, data, write = operation[1], operation[2] if kind == "write" else 0, kind == "write"
        enable = True
    elif kind == "asleep":
        _, word, data, write = operation
        enable = True
    else:
        word, data, write, enable = 0, 0, False, False
    levels = {"ce": enable, "we": write}
    levels.update({f"addr{i}": (word >> i) & 1 for i in range(5)})
    levels.update({f"din{i}": (data >> i) & 1 for i in range(BITS)})
    return levels


def pin_waveforms(operations, sleep_edges=(), start_ns=START_NS, initial_sleep=0):
    """Levels of every pin; sleep_edges are (time_ns, level)."""
    waves = {name: Waveform(0) for name in PINS}
    waves["sleep"] = Waveform(initial_sleep)
    times = starts(operations, start_ns)

    for operation, rise in zip(operations, times):
        if operation[0] == "gap":
            continue
        for name, level in pin_levels(operation).items():
            waves[name].set(max(rise - SETUP_NS, EDGE_NS), int(level))
        waves["clk"].set(rise - EDGE_NS / 2, 1)
        waves["clk"].set(rise + PERIOD_NS / 2 - EDGE_NS / 2, 0)

    for time, level in sleep_edges:
        waves["sleep"].set(time, level)
    return waves


def sample_times(operations, start_ns=START_NS):
    """The instant each read is sampled: just before the next rising edge."""
    times = starts(operations, start_ns)
    return [times[index] + PERIOD_NS - 0.2 for index, operation in enumerate(operations) if operation[0] == "read"]


def preload(words, prefix="xmacro.xarray"):
    """.ic lines that put a pattern into every cell."""
    cells = patterns.cells_from_words(words)
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = cells[row][column]
            node = f"{prefix}.xr{row}c{column}"
            lines.append(f".ic v({node}.q)={{{value}*vdd}} v({node}.qb)={{{1 - value}*vdd}}")
    return lines


def driver(name, wave):
    """An ideal PWL into a kit buffer on the bench supply, driving the node of that name."""
    return [f"v{name}_src {name}_src 0 pwl({wave.pwl('{vdd}')})",
            f"xdrive_{name} {name} {name}_src vbench 0 sg13g2_buf_4"]


def pin_drivers(waves):
    lines = ["* pin drivers: an ideal pwl into a kit buffer on the bench supply"]
    for name in PINS:
        lines += driver(name, waves[name])
    return lines


def output_loads():
    lines = ["* each output into a register input, clocked by the bench clock"]
    for name in OUTPUTS:
        lines.append(f"xload_{name} q_{name} qn_{name} clk {name} vbench vbench 0 sg13g2_dfrbp_1")
    return lines


def macro_instance():
    ports = ["clk", "ce", "we"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(BITS)]
    ports += ["sleep"] + OUTPUTS + ["vdd", "0"]
    return "xmacro " + " ".join(ports) + " caybank"


def macro_deck(title, operations, words, saves, measures=(), sleep_edges=(), initial_sleep=0,
               stop_ns=None, solver="timing", step_ns=None, includes=(), extra=()):
    """A whole deck of the macro. includes are .include lines (a plain deck names the cells it
    uses; a command bench names the header and netlist that signoff gives it)."""
    waves = pin_waveforms(operations, sleep_edges, initial_sleep=initial_sleep)
    stop = stop_ns if stop_ns is not None else starts(operations)[-1] + 1.0
    options, default_step = SOLVER[solver]
    step = step_ns if step_ns is not None else default_step

    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "", macro_instance(), ""]
    lines += pin_drivers(waves) + [""] + output_loads() + [""]
    lines += ["* pattern in the cells"] + preload(words) + [""]
    lines += list(extra)
    lines += [options, f".tran {step}n {stop:.3f}n", ""] + control(saves)
    lines += list(measures)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control(saves):
    """Start of the control block: one thread, and only the saved vectors, written with their names."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves), "run"]


def launch(folder, text):
    """Writes a deck into its own run folder and starts ngspice on it, logging to run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
