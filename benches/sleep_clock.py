#!/usr/bin/env python3
"""Sleep current with the pins still: the sleep bench's entry and 30 us settle, then its current window
with CLK stopped low, and again with CLK held at half the supply from the start of the settle."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, plans, sleep, waves  # noqa: E402

MIDRAIL = 0.5


def sequence():
    """The sleep bench's read and entry, with its settle and window merged into one stopped stretch."""
    marks = plans.sleep_marks()
    operations = [("idle",), ("read", plans.SLEEP_HELD_WORD), ("idle",), ("idle",)]
    gap = marks["window_stop"] - deck.starts(operations)[-1]
    return operations + [("gap", gap)]


def clock_line(operations, sleep_edges, level_from=None):
    """The CLK source line as the deck writer types it, and with the clock moved to mid-rail from
    level_from on."""
    clock = deck.pin_waveforms(operations, sleep_edges)["clk"]
    written = deck.driver("clk", clock, buffered=False)[0]
    if level_from is None:
        return written, written
    clock.set(level_from, MIDRAIL)
    levels = {0: "0", 1: "{vdd}", MIDRAIL: f"{{vdd*{MIDRAIL}}}"}
    points = " ".join(f"{time:.3f}n {levels[level]}" for time, level in clock.points)
    return written, f"vclk_src clk_src 0 pwl({points})"


def run(folder, midrail):
    marks = plans.sleep_marks()
    operations = sequence()
    sleep_edges = [(marks["enter"], 1)]
    saves = ["v(vdd)", "i(vdd)", "v(xmacro.vddp)", "v(clk)"]
    # the same 20 ns step limit as the sleep bench
    text = deck.macro_deck(
        "caybank sleep current, clock " + ("at mid-rail" if midrail else "stopped"), operations,
        plans.SLEEP_WORDS, saves, sleep_edges=sleep_edges, solver="function", step_ns=20,
        includes=deck.command_includes(), stop_ns=marks["window_stop"] + 1.0,
        measures=["wrdata sleep.txt " + " ".join(saves)])

    # the clock goes to mid-rail once the gap begins, after the last idle cycle in sleep
    written, wanted = clock_line(operations, sleep_edges, deck.starts(operations)[-2] if midrail else None)
    if text.count(written) != 1:
        raise deck.SimulationError("the clock source of the deck writer was not found")
    deck.run(folder, text.replace(written, wanted))

    table = waves.read(folder / "sleep.txt")
    time = table["time"] * 1e9
    current = -sleep.average(time, table["i(vdd)"], marks["window_start"], marks["window_stop"])
    vddp = table["v(xmacro.vddp)"]
    start = float(np.interp(marks["window_start"], time, vddp))
    stop = float(np.interp(marks["window_stop"], time, vddp))
    drift = (stop - start) / (marks["window_stop"] - marks["window_start"]) * 1e3
    clock = float(np.interp(marks["window_start"], time, table["v(clk)"]))
    return current * 1e6, stop, drift, clock


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        for name, midrail in (("stopped", False), ("midrail", True)):
            current, vddp, drift, clock = run(folder / name, midrail)
            figures[f"i_{name}_ua"] = current
            figures[f"vddp_{name}_v"] = vddp
            figures[f"vddp_drift_{name}_mv_per_us"] = drift
            figures[f"clk_{name}_v"] = clock
    except (deck.SimulationError, waves.WaveError, KeyError) as error:
        print(f"sleep_clock: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
