"""Decks of the whole macro: pins driven through kit buffers or resistors, DOUT into register loads.

A sequence is a list of steps, one a clock cycle, except ("gap", ns) which holds the clock low:
("idle",), ("read", word), ("write", word, data), and ("asleep", word, data, write), an access
presented at the pins while the macro must ignore it.
"""

import functools
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from caybank import patterns
from caybank.patterns import BITS, COLUMNS, ROWS

PERIOD_NS = 10.0
EDGE_NS = 0.1
# inputs change at the falling edge before the rising edge they are registered on, so their
# activity shares the busy window of the read or write in flight
SETUP_NS = 5.0
# the first rising edge, after a lead-in that lets the start from initial conditions settle
START_NS = 3.0

# blocks above the listed cells, which a command bench includes from the project itself; the array is
# a listed cell, drawn, and comes with the netlist that signoff gives
ROOT = Path(__file__).resolve().parent.parent
PARENTS = [str(ROOT / "netlist" / name) for name in ("row_decoder.sp", "control.sp", "caybank.sp")]


def command_includes():
    """Includes of a command bench: the corner header and listed cells that signoff gives it, the
    kit's standard cells for the pin drivers and loads, and the levels above the listed cells."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"no standard-cell netlist at {cells}")
    return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], str(cells)] + PARENTS


@functools.lru_cache(maxsize=None)
def flat_array(netlist):
    """Whether the array in the netlist that signoff gives is the extracted one, whose nets are flat
    (xr0c0/q becomes xr0c0_q), rather than the schematic of bitcell instances. Without a netlist (a
    plain deck, written before signoff gives one) it is the extracted array that the sign-off runs."""
    if not netlist:
        return True
    inside = None
    for line in Path(netlist).read_text().lower().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "array"]:
            inside = False
        elif inside is not None and fields[:1] == [".ends"]:
            return not inside
        elif inside is not None and fields[:1] == ["xr0c0"]:
            inside = True
    raise SimulationError(f"{netlist} holds no whole subcircuit array")


def storage(cell, side):
    """The node of one side (q or qb) of a bitcell instance, in the array as the netlist has it."""
    return f"{cell}_{side}" if flat_array(os.environ.get("SIGNOFF_NETLIST")) else f"{cell}.{side}"


PINS = ["clk", "ce", "we"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(BITS)] + ["sleep"]
OUTPUTS = [f"dout{i}" for i in range(BITS)]

# Timing runs keep a tight tolerance and drive the pins through kit buffers. Function runs only need
# levels, take up to 1 ns steps between edges, and drive the pins from a pwl through a resistor, which
# saves about an eighth of their iterations. A relative tolerance looser than 1e-3 reads wrong data
# silently, and the trapezoidal rule from initial conditions diverged to NaN in a sense window at tt
# and sf_cold.
@dataclass(frozen=True)
class Recipe:
    options: str
    step_ns: float
    buffered_pins: bool


RECIPES = {
    "timing": Recipe(".options method=gear reltol=1e-4 klu", 0.1, True),
    "function": Recipe(".options method=gear klu", 1.0, False),
}
PIN_OHMS = 200
# The start state is checked over the last nanosecond before the first rising edge. Under uic the
# devices' internal gate and source nodes start at 0 V too, and their charge disturbs every cell by
# up to about 0.6 V for the first 0.1 ns, so the first part of the lead-in is not judged.
CHECK_FROM_NS = START_NS - 1.0
CHECK_TO_NS = START_NS - 0.1
# A window judged over the saved time points needs points inside it, and a function run steps up to
# 1 ns: a flat pwl with a corner at each end of every window puts a break point there.
MARK_NODE = "marks"
WORDLINE_LOW_V = 0.1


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


def cell_ic(cell, value):
    """The .ic line that stores value (0 or 1) in a bitcell instance."""
    return f".ic v({storage(cell, 'q')})={{{value}*vdd}} v({storage(cell, 'qb')})={{{1 - value}*vdd}}"


def preload(words, prefix="xmacro.xarray"):
    """.ic lines that put a pattern into every cell."""
    cells = patterns.cells_from_words(words)
    return [cell_ic(f"{prefix}.xr{row}c{column}", cells[row][column]) for row in range(ROWS) for column in range(COLUMNS)]


def driver(name, wave, buffered=True):
    """The pin of that name, from an ideal pwl into a kit buffer on the bench supply, or from the
    pwl through a resistor."""
    source = f"v{name}_src {name}_src 0 pwl({wave.pwl('{vdd}')})"
    if buffered:
        return [source, f"xdrive_{name} {name} {name}_src vbench 0 sg13g2_buf_4"]
    return [source, f"r{name}_src {name}_src {name} {PIN_OHMS}"]


def pin_drivers(waves, buffered=True):
    if buffered:
        lines = ["* pin drivers: an ideal pwl into a kit buffer on the bench supply"]
    else:
        lines = [f"* pin drivers: an ideal pwl through {PIN_OHMS} ohm"]
    for name in PINS:
        lines += driver(name, waves[name], buffered)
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


def mode_state(prefix="xmacro.", asleep=False):
    """Levels of every node that sets the mode, awake or asleep, named under prefix. Under uic every
    other node starts at 0 V, which is the collapsed state of the periphery but would turn the header
    on in sleep and raise every word line when awake."""
    awake = not asleep
    nodes = {
        "xsleep.sb": awake, "xsleep.readyb": asleep, "ready": awake, "clamp": asleep, "force": asleep,
        "xsleep.hdrb": awake, "xsleep.hdr": asleep, "vddp": awake, "xsleep.xdec.1": awake,
        "xsleep.c1": awake, "xsleep.rr": awake,
    }
    if awake:
        nodes.update({f"xrow.wlb{row}": True for row in range(ROWS)})
        nodes.update(AWAKE_CONTROL)
    return {prefix + name: value for name, value in nodes.items()}


# control at rest in the low phase: registers and the reset latch cleared, word line and sense off
AWAKE_CONTROL = {
    "xcontrol.readyb": False, "xcontrol.r1": True, "xcontrol.r2": False, "xcontrol.r3": True,
    "xcontrol.clrce": False, "xcontrol.ckb": True, "preb": True, "xcontrol.wlenb": True, "wlen": False,
    "xcontrol.done": False, "xcontrol.doneb": True, "xcontrol.saeb": True, "sae": False, "renb": True,
    "xcontrol.wenb": True, "wen": False, "xcontrol.rwlenb": True, "xcontrol.rwlen": False,
    "xcontrol.rwlb": True, "xcontrol.rwl": False,
    "xcontrol.xce.m": True, "xcontrol.xce.mb": False, "xcontrol.ceq": False, "xcontrol.xce.qb": True,
    "xcontrol.xwe.m": True, "xcontrol.xwe.mb": False, "xcontrol.weq": False, "xcontrol.xwe.qb": True,
}


def latch_state(latch, output, value):
    """An output latch and the DOUT it drives, holding value."""
    value = bool(value)
    return {f"{latch}.q": value, f"{latch}.qb": not value, output: value}


def ic_lines(nodes):
    return [f".ic v({node})={{vdd}}" if value else f".ic v({node})=0" for node, value in nodes.items()]


def start_state(asleep=False, dout=0):
    """.ic lines of the macro's mode, precharged bitlines and output latches holding dout."""
    nodes = mode_state("xmacro.", asleep)
    for column in range(COLUMNS):
        nodes[f"xmacro.bl{column}"] = True
        nodes[f"xmacro.blb{column}"] = True
    for bit in range(BITS):
        nodes.update(latch_state(f"xmacro.xslice{bit}", f"dout{bit}", (dout >> bit) & 1))
    return ic_lines(nodes)


def window_lines(vector, from_ns, to_ns, label):
    """Control lines that set vector to 1 on the time points in [from_ns, to_ns] and fail the run
    if there are none."""
    return [f"let {vector} = (time ge {from_ns:.3f}e-9) & (time le {to_ns:.3f}e-9)",
            f"if vecmax({vector}) lt 0.5", f"echo Error: no time point in {label}", "end"]


def start_check(cells, wordlines):
    """Control lines that fail the run if, at the end of the lead-in, a preloaded cell has lost its
    value or a word line is above 0.1 V. cells maps a cell instance to its stored value."""
    lines = window_lines("lead", CHECK_FROM_NS, CHECK_TO_NS, "the lead-in's check window")
    lines += ["let supply = v(vdd)[0]", "let changed = 0"]
    for cell, value in cells.items():
        difference = f"(v({storage(cell, 'q')}) - v({storage(cell, 'qb')}))"
        if value:
            lines.append(f"let changed = changed + (vecmin({difference} + 10 * (1 - lead)) lt 0.5 * supply)")
        else:
            lines.append(f"let changed = changed + (vecmax({difference} - 10 * (1 - lead)) gt -0.5 * supply)")
    for wordline in wordlines:
        lines.append(f"let changed = changed + (vecmax(v({wordline}) * lead) gt {WORDLINE_LOW_V})")
    lines += ["if changed > 0", "echo Error: the start state changed in the lead-in", "end"]
    return lines


def start_saves(cells, wordlines):
    return [f"v({storage(cell, side)})" for cell in cells for side in ("q", "qb")] + [f"v({wordline})" for wordline in wordlines]


def macro_cells(words):
    values = patterns.cells_from_words(words)
    return {f"xmacro.xarray.xr{row}c{column}": values[row][column] for row in range(ROWS) for column in range(COLUMNS)}


MACRO_WORDLINES = [f"xmacro.wl{row}" for row in range(ROWS)]


def marks(windows):
    """A flat source whose corners put a break point at each end of each (from_ns, to_ns) window."""
    corners = sorted({round(t, 3) for window in windows for t in window})
    return [f"vmarks {MARK_NODE} 0 pwl(0 0 " + " ".join(f"{t:.3f}n 0" for t in corners) + ")"]


def macro_deck(title, operations, words, saves, measures=(), sleep_edges=(), initial_sleep=0,
               stop_ns=None, solver="timing", step_ns=None, includes=(), extra=(), dout=0, buffered_pins=None,
               state_window=None):
    """A whole deck of the macro, started from initial conditions (uic). includes are .include lines
    (a plain deck names the cells it uses; a command bench names the header and netlist that signoff
    gives it). dout is the byte that the output latches hold at the start. buffered_pins overrides the
    recipe's pin drivers. state_window (from_ns, to_ns), if given, echoes every cell's state over it
    after the measures (see cell_state_lines)."""
    waves = pin_waveforms(operations, sleep_edges, initial_sleep=initial_sleep)
    stop = stop_ns if stop_ns is not None else starts(operations)[-1] + 1.0
    recipe = RECIPES[solver]
    step = step_ns if step_ns is not None else recipe.step_ns

    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "", macro_instance(), ""]
    buffered = recipe.buffered_pins if buffered_pins is None else buffered_pins
    lines += pin_drivers(waves, buffered) + [""] + output_loads() + [""]
    lines += ["* pattern in the cells"] + preload(words) + [""]
    lines += ["* mode and output latches"] + start_state(bool(initial_sleep), dout) + [""]
    lines += list(extra)
    windows = [(CHECK_FROM_NS, CHECK_TO_NS)] + ([state_window] if state_window else [])
    lines += ["* break points at the ends of the judged windows"] + marks(windows) + [""]
    lines += [recipe.options, f".tran {step}n {stop:.3f}n uic", ""]
    cells = macro_cells(words)
    lines += control(list(dict.fromkeys(list(saves) + start_saves(cells, MACRO_WORDLINES))))
    lines += start_check(cells, MACRO_WORDLINES)
    lines += list(measures)
    if state_window:
        lines += cell_state_lines(list(cells), *state_window)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control(saves):
    """Start of the control block: one thread, and only the saved vectors, written with their names."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves), "run"]


class SimulationError(RuntimeError):
    pass


LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


# A Newton iterate can diverge to NaN where the sense amplifiers regenerate, since PSP through OSDI has
# no voltage limiting, and every retry then starts from it. A deck that stops that way is run once more
# with the truncation-error tolerance at 1 instead of 7, which keeps the steps short there.
RERUN_OPTION = "trtol=1"


def run(folder, text):
    """Writes a deck into its own run folder and runs ngspice on it to the end, logging to run.log.
    A deck that stops with a time step too small is run once more with RERUN_OPTION, its first log
    kept as first.log. Returns the number of reruns (0 or 1). A non-zero exit or an error in the
    log of the last run raises SimulationError."""
    folder.mkdir(parents=True, exist_ok=True)
    error = attempt(folder, text)
    if error is None:
        return 0
    if "timestep too small" not in error.lower() or "\n.options " not in text:
        raise SimulationError(f"ngspice failed in {folder}: {error}")
    (folder / "run.log").rename(folder / "first.log")
    error = attempt(folder, text.replace("\n.options ", f"\n.options {RERUN_OPTION} ", 1))
    if error is not None:
        raise SimulationError(f"ngspice failed in {folder} on its rerun with {RERUN_OPTION}: {error}")
    return 1


def reruns(folder):
    """Reruns made under a bench's folder, one first.log each."""
    return len(list(Path(folder).rglob("first.log")))


def attempt(folder, text):
    """One ngspice run of text in folder; the reason it failed, or None."""
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    found = LOG_ERROR.search((folder / "run.log").read_text())
    if code != 0 or found:
        return found.group(0).strip() if found else f"exit code {code}"
    return None


def cell_state_lines(cells, from_ns, to_ns):
    """Control lines that echo 'cell NAME LEVEL' for each cell, LEVEL being the mean of v(q) - v(qb)
    over [from_ns, to_ns] as a fraction of the supply."""
    lines = window_lines("window", from_ns, to_ns, "the cell-state window") + ["let supply = v(vdd)[0]"]
    for cell in cells:
        lines.append(f"let level = mean((v({storage(cell, 'q')}) - v({storage(cell, 'qb')})) * window) / mean(window) / supply")
        lines.append(f"echo cell {cell} $&level")
    return lines


def cell_states(text):
    """Stored bits from the 'cell NAME LEVEL' lines of a log: 1 above half the supply, 0 below minus
    half, None between."""
    states = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "cell":
            continue
        if len(fields) != 3:
            raise SimulationError(f"garbled cell line: {line!r}")
        try:
            level = float(fields[2])
        except ValueError:
            raise SimulationError(f"garbled cell line: {line!r}") from None
        states[fields[1]] = 1 if level > 0.5 else 0 if level < -0.5 else None
    return states


def changed_cells(states, words):
    """Cells of the macro whose state differs from words, or that were not reported."""
    expected = macro_cells(words)
    return [cell for cell, value in expected.items() if states.get(cell) != value]
