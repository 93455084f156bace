#!/usr/bin/env python3
"""Plots of the datasheet, drawn from a sign-off run folder and the records."""

import argparse
import csv
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from caybank import access, deck, plans, sense, snm, timing, waves  # noqa: E402
from caybank.patterns import BITS  # noqa: E402

SIZE = (8.0, 4.5)
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:purple",
           "fs_hot": "tab:orange"}
T_WAKE_SETUP_NS = 2.5


class PlotError(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def bench(name):
    """A command bench of benches/, loaded for its constants."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corners(config):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / config).read_text())["corner"]}


def limits(config):
    return {spec["name"]: spec for spec in tomllib.loads((ROOT / config).read_text())["spec"]}


SIGNOFF_CORNERS = corners("signoff/caybank.limits.toml")
LIMITS = limits("signoff/caybank.limits.toml")
ACCESS_LIMIT_NS = LIMITS["read_access"]["max"]
ACCESS_STRETCH_NS = LIMITS["read_access_slow"]["max"]
SLEEP_LIMIT_UA = LIMITS["sleep_current"]["max"]
READ_SNM_LIMIT_MV = LIMITS["read_snm"]["min"]


def corner_text(name):
    corner = SIGNOFF_CORNERS[name]
    return f"{name} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C)"


def values(folder):
    path = need(Path(folder) / "spec" / "values.csv")
    with open(path, newline="") as handle:
        return [(row["row"], row["where"], float(row["value"])) for row in csv.DictReader(handle) if row["value"]]


def value(folder, name, where):
    """The least figure of a row at a corner; a row with a statistic gives mean minus and plus 3 sigma."""
    found = [number for row, place, number in values(folder) if row == name and place.split(",")[0] == where]
    if not found:
        raise PlotError(f"{folder}/spec/values.csv: no {name} row at {where}")
    return min(found)


def wave_table(path, names):
    try:
        table = waves.read(need(path))
    except waves.WaveError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    return table


def samples(folder, corner):
    found = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise PlotError(f"{folder}: no {corner}_sample_N folders")
    return found


def printed(path, name):
    """A figure that a bench printed as 'name = number' into a log."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", need(path).read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"{path}: no {name} line")
    return float(found.group(1))


def figure(rows=1, height_ratios=None):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    return fig, np.atleast_1d(axes)


def save(fig, out, name, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.35", ha="left", va="bottom", wrap=True)
    path = Path(out) / name
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": caption})
    plt.close(fig)
    print(f"{path}: {caption}")


# names that stand for a folder's path in the captions, such as a sign-off run's name
LABELS = {}


def source(folder):
    text = str(folder)
    for path, label in LABELS.items():
        if text.startswith(path):
            text = f"{label}, {text[len(path):].lstrip('/')}"
    return f"Drawn by doc/plots.py from {text}."


def side_legend(axis):
    axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)


# read waveform at ss_cold
def load_read(run):
    folder = Path(run) / "spec" / "access" / "ss_cold"
    names = ["v(vdd)", "v(clk)", "v(xmacro.wl15)", "v(xmacro.sae)"]
    names += [f"v(xmacro.{line}{column})" for line in ("bl", "blb") for column in (14, 15)]
    names += ["v(xmacro.iso)", "v(xmacro.le)", "v(xmacro.xslice7.sa)", "v(xmacro.xslice7.sab)"]
    names += [f"v(dout{bit})" for bit in range(BITS)]
    return {"folder": folder, "table": wave_table(folder / "access.txt", names),
            "access": value(run, "read_access", "ss_cold")}


def slowest_read(table, vdd):
    """The timed read and the DOUT bit that set the access figure."""
    reads = [(cycle, plans.ACCESS_OPERATIONS[cycle][1]) for cycle in plans.ACCESS_TIMED]
    reads = [(cycle, word, plans.ACCESS_WORDS[word]) for cycle, word in reads]
    times = [result[0] for result in access.measure(table, reads)]
    cycle, word, data = reads[int(np.argmax(times))]
    time = table["time"] * 1e9
    fall = timing.crossing(time, table["v(clk)"], vdd / 2, deck.fall_time(cycle) - 1.0, rising=False)
    if fall is None:
        raise PlotError(f"no falling CLK edge in cycle {cycle}")
    arrivals = []
    for bit in range(BITS):
        arrival = timing.settle(time, table[f"v(dout{bit})"], fall, min(fall + deck.PERIOD_NS, time[-1]),
                                vdd * ((data >> bit) & 1), 0.1 * vdd)
        arrivals.append(np.inf if arrival is None else arrival)
    return cycle, word, int(np.argmax(arrivals)), fall


def draw_read(data, out):
    table, figure_ns = data["table"], data["access"]
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    cycle, word, bit, fall = slowest_read(table, vdd)
    column = 14 + (word & 1)
    shown = (time >= deck.rise_time(cycle) - 0.5) & (time <= fall + 4.0)

    fig, (logic, bitlines, sense) = figure(3, [3, 2, 2])
    traces = [(logic, "v(clk)", "CLK", "0.3"), (logic, "v(xmacro.wl15)", "WL15", "tab:blue"),
              (logic, "v(xmacro.sae)", "SAE", "tab:orange"), (logic, f"v(dout{bit})", f"DOUT{bit}", "tab:green"),
              (bitlines, f"v(xmacro.bl{column})", f"BL{column}", "tab:purple"),
              (bitlines, f"v(xmacro.blb{column})", f"BLB{column}", "tab:brown"),
              (sense, "v(xmacro.xslice7.sa)", "SA", "tab:purple"), (sense, "v(xmacro.xslice7.sab)", "SAB", "tab:brown"),
              (sense, "v(xmacro.iso)", "ISO", "tab:cyan"), (sense, "v(xmacro.le)", "LE", "tab:olive")]
    for axis, name, label, colour in traces:
        axis.plot(time[shown], table[name][shown], color=colour, label=label)
    for axis in (logic, bitlines, sense):
        axis.axvline(fall, color="0.5", linestyle=":", linewidth=1)
        axis.axvline(fall + figure_ns, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        side_legend(axis)
    logic.annotate("", xy=(fall + figure_ns, 0.5 * vdd), xytext=(fall, 0.5 * vdd),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    logic.text(fall + figure_ns + 0.1, 0.6 * vdd, f"access {figure_ns:.2f} ns", color="tab:red", fontsize=8)
    sense.set_xlabel("time (ns)")
    logic.set_title(f"Read of word {word} (far row 15, column {column}) at {corner_text('ss_cold')}", fontsize=10)
    fig.subplots_adjust(left=0.08, right=0.86, top=0.92, bottom=0.17, hspace=0.08)
    save(fig, out, "read_ss_cold.png",
         f"The timed read that sets read_access, its last DOUT bit, the far slice's amplifier nodes, isolation "
         f"gate (low is open) and output latch enable. Falling CLK dotted, the read_access figure "
         f"from spec/values.csv dashed. {source(data['folder'])}")


# read butterfly at fs_hot
def load_butterfly(run):
    folder = Path(run) / "spec" / "snm"
    curves = []
    for sample in samples(folder, "fs_hot"):
        forward = wave_table(sample / "read_forward.txt", ["v-sweep", "v(xcell.qb)"])
        backward = wave_table(sample / "read_backward.txt", ["v-sweep", "v(xcell.q)"])
        pair = (forward["v-sweep"], forward["v(xcell.qb)"]), (backward["v-sweep"], backward["v(xcell.q)"])
        try:
            margin = snm.snm(*pair)
        except snm.CurveError as error:
            raise PlotError(f"{sample}: {error}") from None
        curves.append((sample.name, pair, margin))
    return {"folder": folder, "curves": curves, "read_snm": value(run, "read_snm", "fs_hot")}


def draw_butterfly(data, out):
    fig, (axis,) = figure()
    least = min(data["curves"], key=lambda curve: curve[2])
    for name, (forward, backward), _ in data["curves"]:
        if name == least[0]:
            style = {"color": "tab:red", "linewidth": 1.2, "zorder": 3}
        else:
            style = {"color": "tab:blue", "linewidth": 0.5, "alpha": 0.5}
        # the backward run forces QB and measures Q, so its axes are swapped
        axis.plot(forward[0], forward[1], **style)
        axis.plot(backward[1], backward[0], **style)
    axis.plot([], [], color="tab:blue", linewidth=0.5, label=f"{len(data['curves'])} mismatch samples")
    axis.plot([], [], color="tab:red", linewidth=1.2, label=f"least, {least[0]}: {least[2] * 1e3:.1f} mV")
    axis.set_aspect("equal")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.05, 1.0), fontsize=8, frameon=False)
    axis.text(1.05, 0.7, f"read_snm, mean minus 3 sigma\nof the samples: {data['read_snm']:.1f} mV\n"
              f"(limit {READ_SNM_LIMIT_MV} mV)", transform=axis.transAxes, fontsize=8, va="top")
    axis.set_title(f"Read butterfly at {corner_text('fs_hot')}", fontsize=10)
    fig.subplots_adjust(left=0.05, right=0.7, top=0.91, bottom=0.15)
    save(fig, out, "butterfly_fs_hot.png",
         f"Word line on, bitlines at VDD. read_snm from spec/values.csv. {source(data['folder'])}")


# sense offset of the split samples
def load_offsets(run):
    folder = Path(run) / "spec" / "split"
    offsets = {corner: [printed(sample / "command.log", "offset_mv") for sample in samples(folder, corner)]
               for corner in CORNERS}
    step = 2 * sense.RANGE_V / 2 ** sense.BISECTIONS * 1e3
    return {"folder": folder, "offsets": offsets, "step": step}


def draw_offsets(data, out):
    offsets, step = data["offsets"], data["step"]
    everything = np.concatenate([offsets[corner] for corner in CORNERS])
    # the bisection leaves the offset at the middle of its last bracket, so bins follow the brackets
    low = np.floor(everything.min() / step) - 1
    high = np.ceil(everything.max() / step) + 1
    edges = np.arange(low, high + 1) * step

    fig, (axis,) = figure()
    labels = [f"{corner}: sigma {np.std(offsets[corner], ddof=1):.2f} mV, mean {np.mean(offsets[corner]):+.2f} mV"
              for corner in CORNERS]
    axis.hist([offsets[corner] for corner in CORNERS], bins=edges, stacked=True, label=labels,
              color=[COLOURS[corner] for corner in CORNERS], edgecolor="white", linewidth=0.5)
    axis.set_xlabel("sense amplifier offset (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(loc="upper right", fontsize=8, frameon=False)
    axis.set_ylim(0, axis.get_ylim()[1] * 1.05)
    counts = {corner: len(offsets[corner]) for corner in CORNERS}
    axis.set_title(f"Untrimmed sense offset, {counts['tt']} mismatch samples a corner, stacked", fontsize=10)
    fig.subplots_adjust(left=0.08, right=0.97, top=0.91, bottom=0.18)
    save(fig, out, "offset_histogram.png",
         f"Bins of {step:.2f} mV, the bracket that the offset bisection ends on. Sample sigma (n - 1). "
         f"{source(data['folder'])}")


# read access at the corners
def load_access(run):
    return {"folder": Path(run) / "spec" / "values.csv",
            "access": {corner: value(run, "read_access", corner) for corner in CORNERS}}


def draw_access(data, out):
    access = data["access"]
    fig, (axis,) = figure()
    places = np.arange(len(CORNERS))
    bars = axis.bar(places, [access[corner] for corner in CORNERS], width=0.6,
                    color=[COLOURS[corner] for corner in CORNERS])
    axis.bar_label(bars, labels=[f"{access[corner]:.2f}" for corner in CORNERS], fontsize=8, padding=2)
    axis.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", linewidth=1)
    axis.text(len(CORNERS) - 0.5, ACCESS_LIMIT_NS + 0.05, f"limit {ACCESS_LIMIT_NS:g} ns", ha="right",
              va="bottom", fontsize=8, color="tab:red")
    slow = CORNERS.index("ss_cold")
    axis.hlines(ACCESS_STRETCH_NS, slow - 0.45, slow + 0.45, color="tab:blue", linestyle="--", linewidth=1)
    axis.text(slow + 0.47, ACCESS_STRETCH_NS, f"stretch {ACCESS_STRETCH_NS:g} ns, ss_cold", va="center",
              fontsize=8, color="tab:blue")
    axis.set_xticks(places, [corner_text(corner).replace(" (", "\n(") for corner in CORNERS], fontsize=8)
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, ACCESS_LIMIT_NS * 1.15)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title("Read access, falling CLK to the last DOUT within 10% of VDD", fontsize=10)
    fig.subplots_adjust(left=0.08, right=0.97, top=0.91, bottom=0.2)
    save(fig, out, "access_corners.png", f"read_access rows. {source(data['folder'])}")


# sleep current against temperature
def header_value(path, pattern):
    found = re.search(pattern, need(path).read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"{path}: no line matching {pattern}")
    return float(found.group(1))


def load_sleep(records):
    # the records configuration has no rows, so its values.csv is empty and each run's log is read
    folder = Path(records) / "sleep_temperature" / "spec" / "sleep"
    runs = sorted(folder.glob("*_temp_*"))
    if len(runs) < 2:
        raise PlotError(f"{folder}: fewer than two runs of the sleep bench at a temperature")
    points = []
    for run in runs:
        points.append({
            "temperature": header_value(run / "header.spice", r"^\.temp\s+(\S+)"),
            "vdd": header_value(run / "header.spice", r"^\.param vdd=(\S+)"),
            "current": printed(run / "command.log", "i_sleep_ua"),
            "drift": printed(run / "command.log", "vddp_drift_mv_per_us"),
        })
    settled = limits("signoff/caybank.toml")["vddp_settled"]["max"]
    corner = corners("records/records.toml")["ff_hot"]
    return {"folder": folder, "points": sorted(points, key=lambda point: point["temperature"]),
            "settled": settled, "corner": corner}


def draw_sleep(data, out):
    points, settled, corner = data["points"], data["settled"], data["corner"]
    temperatures = [point["temperature"] for point in points]
    currents = [point["current"] for point in points]
    vdds = {point["vdd"] for point in points}

    fig, (axis,) = figure()
    axis.semilogy(temperatures, currents, color="tab:blue", linewidth=1)
    for point in points:
        steady = abs(point["drift"]) <= settled
        axis.plot(point["temperature"], point["current"], marker="o", color="tab:blue",
                  markerfacecolor="tab:blue" if steady else "white")
        note = f"{point['current']:.3g} uA"
        if not steady:
            note += f"\nVDDP still falling, {point['drift']:.1f} mV/us"
        axis.annotate(note, (point["temperature"], point["current"]), textcoords="offset points",
                      xytext=(6, 6), fontsize=8)
    axis.axhline(SLEEP_LIMIT_UA, color="tab:red", linestyle="--", linewidth=1)
    axis.text(temperatures[0], SLEEP_LIMIT_UA * 1.08, f"limit {SLEEP_LIMIT_UA} uA", fontsize=8, color="tab:red")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("sleep current from VDD (uA)")
    axis.set_ylim(min(currents) / 2, SLEEP_LIMIT_UA * 2)
    axis.set_xlim(temperatures[0] - 10, temperatures[-1] + 25)
    axis.grid(alpha=0.3, which="both")
    supply = ", ".join(f"{vdd:.2f} V" for vdd in sorted(vdds))
    axis.set_title(f"Sleep current of the whole macro at {corner['process']}, {supply}, "
                   f"res, cap and hbt {corner['res']}", fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.91, bottom=0.17)
    save(fig, out, "sleep_temperature.png",
         f"Sleep bench, 120 ns window after a 30 us settle. Open circles: VDDP drift outside +-{settled:g} mV/us, "
         f"the vddp_settled bar. {source(data['folder'])}")


# wake-up at ss_cold
def pwl_points(deck_text, pin, vdd):
    found = re.search(rf"^v{pin}_src \S+ 0 pwl\((.*)\)$", deck_text, re.MULTILINE)
    if not found:
        raise PlotError(f"no pwl source of {pin} in the deck")
    fields = found.group(1).replace("{vdd}", str(vdd)).split()
    return (np.array([float(field.rstrip("n")) for field in fields[0::2]]),
            np.array([float(field) for field in fields[1::2]]))


def load_wake(run):
    corner = Path(run) / "spec" / "wake" / "ss_cold"
    folder = corner / "worst"
    names = ["v(vdd)", "v(xmacro.ready)", "v(xmacro.vddp)", "v(xmacro.xcontrol.clrce)"]
    names += [f"v(dout{bit})" for bit in range(BITS)]
    return {
        "folder": folder, "table": wave_table(folder / "wake.txt", names),
        "deck": need(folder / "deck.sp").read_text(),
        "least": printed(corner / "command.log", "least_interval_ns"), "t_wake": value(run, "wake_time", "ss_cold"),
        "data": bench("wake").DATA,
    }


def draw_wake(data, out):
    table = data["table"]
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    sleep_time, sleep_level = pwl_points(data["deck"], "sleep", vdd)
    clock_time, clock_level = pwl_points(data["deck"], "clk", vdd)
    # the bench counts from the start of the SLEEP ramp
    release = float(sleep_time[np.nonzero(sleep_level < vdd / 2)[0][0] - 1])
    edge = timing.crossing(clock_time, clock_level, vdd / 2, release, rising=True)
    ready = timing.crossing(time, table["v(xmacro.ready)"], vdd / 2, release, rising=True)
    if edge is None or ready is None:
        raise PlotError(f"{data['folder']}: no CLK edge or no READY after the release")
    cleared = timing.crossing(time, table["v(xmacro.xcontrol.clrce)"], vdd / 2, ready, rising=False)
    if cleared is None:
        raise PlotError(f"{data['folder']}: the CE clear never released")
    settled = [timing.settle(time, table[f"v(dout{bit})"], edge, time[-1], vdd * ((data["data"] >> bit) & 1),
                             0.1 * vdd) for bit in range(BITS)]
    first_read = None if any(moment is None for moment in settled) else max(settled)
    start = release - 2.0
    shown = time >= start

    fig, (pins, rails, outputs) = figure(3)
    pins.plot(np.append(clock_time, time[-1]), np.append(clock_level, clock_level[-1]), color="0.3", label="CLK")
    pins.plot(np.append(sleep_time, time[-1]), np.append(sleep_level, sleep_level[-1]), color="tab:purple",
              label="SLEEP")
    rails.plot(time[shown], table["v(xmacro.vddp)"][shown], color="tab:blue", label="VDDP")
    rails.plot(time[shown], table["v(xmacro.ready)"][shown], color="tab:green", label="READY")
    rails.plot(time[shown], table["v(xmacro.xcontrol.clrce)"][shown], color="tab:orange", linestyle="--",
               label="CE clear")
    for bit in range(BITS):
        outputs.plot(time[shown], table[f"v(dout{bit})"][shown], linewidth=0.8,
                     color="tab:green" if (data["data"] >> bit) & 1 else "tab:brown")
    outputs.plot([], [], color="tab:green", label="DOUT, bits to 1")
    outputs.plot([], [], color="tab:brown", label="DOUT, bits to 0")

    marks = [(release, "release", "tab:purple"), (ready, f"t_ready {ready - release:.2f} ns", "tab:green"),
             (cleared, f"t_ce {cleared - ready:.2f} ns", "tab:orange")]
    if first_read is not None:
        marks.append((first_read, "first correct read", "tab:red"))
    for axis in (pins, rails, outputs):
        for moment, _, colour in marks:
            axis.axvline(moment, color=colour, linestyle=":", linewidth=1)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        side_legend(axis)
    for number, (moment, label, colour) in enumerate(marks):
        pins.text(moment + 0.15, 0.9 * vdd - 0.28 * vdd * (number % 3), label, fontsize=7, color=colour)
    boundary = edge - data["least"]
    outputs.annotate("", xy=(boundary + data["t_wake"], 0.5 * vdd), xytext=(boundary, 0.5 * vdd),
                     arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    outputs.text(boundary + 0.3, 0.58 * vdd, f"t_wake {data['t_wake']:.2f} ns, from a release "
                 f"{data['least']:.2f} ns before the first edge", fontsize=7, color="tab:red")
    outputs.set_xlim(start, time[-1])
    outputs.set_xlabel("time (ns)")
    pins.set_title(f"Wake-up at {corner_text('ss_cold')}, release {edge - release:.2f} ns before an edge",
                   fontsize=10)
    fig.subplots_adjust(left=0.08, right=0.84, top=0.92, bottom=0.17, hspace=0.1)
    save(fig, out, "wake_ss_cold.png",
         "CLK and SLEEP are the deck's sources ahead of 200 ohm, which the run does not save. "
         f"t_wake from spec/values.csv. {source(data['folder'])}")


# timing diagrams, idealised
RAMP_NS = 0.1
CLEAR = {"facecolor": "white", "edgecolor": "none", "pad": 0.5}
GIVEN = "Times as given to doc/plots.py, whose defaults are the ss_cold figures of runs 5 and 7."


def digital(axis, row, changes, start, stop, colour="black"):
    """A logic trace at row from (time, level) changes; the first level holds from start."""
    times, levels = [start], [changes[0][1]]
    for moment, level in changes[1:]:
        times += [moment, moment + RAMP_NS]
        levels += [levels[-1], level]
    times.append(stop)
    levels.append(levels[-1])
    axis.plot(times, row + 0.7 * np.array(levels), color=colour, linewidth=1.2)


def bus(axis, row, segments, colour="black"):
    """A bus trace from (from, to, label) segments; a label of None is drawn hatched as not valid."""
    for begin, end, label in segments:
        top, bottom, middle = row + 0.7, row, row + 0.35
        xs = [begin, begin + RAMP_NS, end - RAMP_NS, end, end - RAMP_NS, begin + RAMP_NS, begin]
        ys = [middle, top, top, middle, bottom, bottom, middle]
        axis.plot(xs, ys, color=colour, linewidth=1.2)
        if label is None:
            axis.fill(xs, ys, facecolor="none", hatch="///", edgecolor="0.6", linewidth=0)
        else:
            axis.text((begin + end) / 2, middle, label, ha="center", va="center", fontsize=7)


def clock(start, stop, rise):
    """CLK at 100 MHz with a rising edge at rise."""
    period = deck.PERIOD_NS
    first = rise - np.ceil((rise - start) / period) * period
    changes = [(start, int((start - first) % period < period / 2))]
    edge = first
    while edge < stop:
        for moment, level in ((edge, 1), (edge + period / 2, 0)):
            if start < moment - RAMP_NS / 2 < stop:
                changes.append((moment - RAMP_NS / 2, level))
        edge += period
    return changes


def diagram(axis, names):
    rows = {name: len(names) - 1 - index for index, name in enumerate(names)}
    axis.set_yticks([rows[name] + 0.35 for name in names], names, fontsize=8)
    axis.set_ylim(-0.3, len(names) + 0.1)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.tick_params(axis="y", length=0)
    return rows


def arrow(axis, begin, end, height, label, colour="tab:red", side="above"):
    axis.annotate("", xy=(end, height), xytext=(begin, height),
                  arrowprops={"arrowstyle": "<->", "color": colour, "shrinkA": 0, "shrinkB": 0})
    if side == "right":
        axis.text(end + 0.15, height, label, ha="left", va="center", fontsize=7, color=colour, bbox=CLEAR)
    elif side == "left":
        axis.text(begin - 0.15, height, label, ha="right", va="center", fontsize=7, color=colour, bbox=CLEAR)
    else:
        axis.text((begin + end) / 2, height + 0.06, label, ha="center", va="bottom", fontsize=7, color=colour)


def draw_read_write(arguments, out):
    half = deck.PERIOD_NS / 2
    access = arguments.t_access
    start, stop = -6.0, 29.0
    names = ["CLK", "CE", "WE", "ADDR", "DIN", "word line", "SAE", "DOUT"]
    fig, (axis,) = figure()
    rows = diagram(axis, names)

    # a write registered at 0 ns and a read at 10 ns, their inputs changed at the falling edge before
    write_edge, read_edge = 0.0, deck.PERIOD_NS
    digital(axis, rows["CLK"], clock(start, stop, write_edge), start, stop)
    digital(axis, rows["CE"], [(start, 0), (write_edge - half, 1), (read_edge + half, 0)], start, stop)
    digital(axis, rows["WE"], [(start, 0), (write_edge - half, 1), (read_edge - half, 0)], start, stop)
    bus(axis, rows["ADDR"], [(start, write_edge - half, None), (write_edge - half, read_edge - half, "A1"),
                             (read_edge - half, read_edge + half, "A2"), (read_edge + half, stop, None)])
    bus(axis, rows["DIN"], [(start, write_edge - half, None), (write_edge - half, read_edge - half, "D1"),
                            (read_edge - half, stop, None)])
    write_line = (write_edge + half + 0.2, write_edge + half + 1.4)
    read_line = (read_edge + half + 0.2, read_edge + half + 0.8)
    sense = (read_line[1], read_edge + half + 2.4)
    digital(axis, rows["word line"], [(start, 0), (write_line[0], 1), (write_line[1], 0), (read_line[0], 1),
                                      (read_line[1], 0)], start, stop, colour="tab:blue")
    digital(axis, rows["SAE"], [(start, 0), (sense[0], 1), (sense[1], 0)], start, stop, colour="tab:orange")
    valid = read_edge + half + access
    bus(axis, rows["DOUT"], [(start, valid, "earlier read, unchanged by the write"), (valid, stop, "M[A2]")],
        colour="tab:green")

    for edge in (write_edge, read_edge):
        axis.axvline(edge, color="0.6", linestyle=":", linewidth=0.8)
    axis.axvline(read_edge + half, color="tab:red", linestyle=":", linewidth=0.8)
    arrow(axis, read_edge + half, valid, rows["DOUT"] + 0.85, f"t_access {access:.2f} ns", side="right")
    axis.text(write_edge + 0.2, rows["CLK"] + 0.8, "write registered", fontsize=7)
    axis.text(read_edge + 0.2, rows["CLK"] + 0.8, "read registered", fontsize=7)
    axis.set_xlim(start, stop)
    axis.set_xlabel("time (ns)")
    axis.set_title("Write then read at 100 MHz", fontsize=10)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.17)
    save(fig, out, "timing_read_write.png",
         f"Idealised, drawn from numbers by doc/plots.py. Inputs registered on the rising edge, word line and "
         f"SAE in the low phase, t_access {access:.2f} ns to scale. Word line and SAE widths are illustrative. "
         f"{GIVEN}")


def draw_sleep_wake(arguments, out):
    half = deck.PERIOD_NS / 2
    t_ready, t_ce, access = arguments.t_ready, arguments.t_ce, arguments.t_access
    names = ["CLK", "CE", "SLEEP", "VDDP", "READY", "DOUT"]
    fig, (entry, wake) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True,
                                      gridspec_kw={"width_ratios": [1, 1.25], "wspace": 0.04})
    rows = diagram(entry, names)
    diagram(wake, names)
    wake.tick_params(axis="y", left=False, labelleft=False)

    # entry: a read at 0 ns, CE registered low at 10 ns, SLEEP raised inside that cycle
    start, stop = -3.0, 22.0
    read_edge, low_edge, enter = 0.0, deck.PERIOD_NS, 11.5
    digital(entry, rows["CLK"], clock(start, stop, read_edge), start, stop)
    digital(entry, rows["CE"], [(start, 1), (read_edge + half, 0)], start, stop)
    digital(entry, rows["SLEEP"], [(start, 0), (enter, 1)], start, stop, colour="tab:purple")
    collapse = np.linspace(enter + 0.3, stop, 100)
    entry.plot(np.concatenate([[start], collapse]),
               rows["VDDP"] + 0.7 * np.concatenate([[1], np.exp(-(collapse - collapse[0]) / 2.5)]),
               color="tab:blue", linewidth=1.2)
    digital(entry, rows["READY"], [(start, 1), (enter + 0.4, 0)], start, stop, colour="tab:green")
    held = read_edge + half + access
    bus(entry, rows["DOUT"], [(start, held, "earlier"), (held, stop, "M[A], held")], colour="tab:green")
    entry.axvspan(low_edge, low_edge + deck.PERIOD_NS, color="tab:purple", alpha=0.08, linewidth=0)
    entry.text(low_edge + half, rows["CE"] + 0.3, "entry window", ha="center", fontsize=7, color="tab:purple")
    entry.axvline(low_edge, color="0.6", linestyle=":", linewidth=0.8)
    entry.set_xlim(start, stop)
    entry.set_xlabel("time (ns)")
    entry.set_title("Sleep entry", fontsize=10)

    # wake-up, timed from SLEEP falling; the first edge with CE high comes exactly t_wake_setup later
    start, stop = -3.0, T_WAKE_SETUP_NS + half + access + 3.0
    first = T_WAKE_SETUP_NS
    ready = t_ready
    digital(wake, rows["CLK"], clock(start, stop, first), start, stop)
    digital(wake, rows["CE"], [(start, 0), (0.5, 1)], start, stop)
    digital(wake, rows["SLEEP"], [(start, 1), (0.0, 0)], start, stop, colour="tab:purple")
    rise = np.linspace(0.15, ready - 0.2, 50)
    level = 0.03 + 0.97 * np.sin(np.pi / 2 * (rise - rise[0]) / (rise[-1] - rise[0]))
    wake.plot(np.concatenate([[start], rise, [stop]]), rows["VDDP"] + 0.7 * np.concatenate([[0.03], level, [1]]),
              color="tab:blue", linewidth=1.2)
    digital(wake, rows["READY"], [(start, 0), (ready, 1)], start, stop, colour="tab:green")
    valid = first + half + access
    bus(wake, rows["DOUT"], [(start, valid, "M[A], held"), (valid, stop, "next read")], colour="tab:green")
    arrow(wake, 0.0, first, rows["CLK"] + 0.35, f"t_wake_setup, at least {T_WAKE_SETUP_NS:g}",
          colour="tab:purple", side="right")
    arrow(wake, 0.0, ready, rows["READY"] + 0.35, f"t_ready {t_ready:.2f}", colour="tab:green", side="left")
    arrow(wake, ready, ready + t_ce, rows["READY"] + 0.35, f"t_ce {t_ce:.2f}, CE clear released",
          colour="tab:orange", side="right")
    arrow(wake, first + half, valid, rows["DOUT"] + 0.85, f"t_access {access:.2f}", side="right")
    for moment, colour in ((0.0, "tab:purple"), (ready + t_ce, "tab:orange"), (first, "0.6")):
        wake.axvline(moment, color=colour, linestyle=":", linewidth=0.8)
    wake.set_xlim(start, stop)
    wake.set_xlabel("time from SLEEP falling (ns)")
    wake.set_title("Wake-up, after a sleep of any length", fontsize=10)

    fig.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.19)
    save(fig, out, "timing_sleep_wake.png",
         f"Idealised, drawn from numbers by doc/plots.py. The entry window runs from an edge that registered CE "
         f"low to the next edge. The VDDP collapse is not to scale. {GIVEN}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the datasheet's plots")
    parser.add_argument("run", type=Path, help="a sign-off folder such as build/signoff/caybank")
    parser.add_argument("out", type=Path)
    parser.add_argument("--records", type=Path, help="the records folder, for the sleep current against temperature")
    parser.add_argument("--access-run", type=Path,
                        help="a signoff sim folder of the access bench at ss_cold, in place of RUN for the read plot")
    parser.add_argument("--t-ready", type=float, default=1.27, help="ns, for the sleep timing diagram")
    parser.add_argument("--t-ce", type=float, default=0.85, help="ns, for the sleep timing diagram")
    parser.add_argument("--t-access", type=float, default=1.62, help="ns, for both timing diagrams")
    parser.add_argument("--run-label", help="a name for RUN in the captions, such as the run's name")
    parser.add_argument("--records-label", help="a name for the records folder in the captions")
    arguments = parser.parse_args(argv)
    if arguments.run_label:
        LABELS[str(arguments.run)] = arguments.run_label
    if arguments.records_label and arguments.records:
        LABELS[str(arguments.records)] = arguments.records_label

    # every input is read before a file is written, so a missing one leaves no plot behind
    try:
        loaded = [
            (draw_read, load_read(arguments.access_run or arguments.run)),
            (draw_butterfly, load_butterfly(arguments.run)),
            (draw_offsets, load_offsets(arguments.run)),
            (draw_access, load_access(arguments.run)),
            (draw_wake, load_wake(arguments.run)),
        ]
        if arguments.records:
            loaded.append((draw_sleep, load_sleep(arguments.records)))
        else:
            print("plots: no --records, sleep_temperature.png is not drawn")
        arguments.out.mkdir(parents=True, exist_ok=True)
        for draw, data in loaded:
            draw(data, arguments.out)
        draw_read_write(arguments, arguments.out)
        draw_sleep_wake(arguments, arguments.out)
    except (PlotError, timing.TimingError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
