"""Sleep current, VDDP drift and bits lost, from a sleep run."""

import os
import sys
from pathlib import Path

import numpy as np

from caybank import deck, plans, readback, waves
from caybank.patterns import BITS


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise waves.WaveError(f"fewer than two samples between {start} and {stop} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def measure(table):
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    marks = plans.sleep_marks()
    operations = plans.sleep_sequence()
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]

    # the supply source's current flows into its positive node, so the macro draws minus it
    current = -average(time, table["i(vdd)"], marks["window_start"], marks["window_stop"])
    vddp = table["v(xmacro.vddp)"]
    vddp_start = float(np.interp(marks["window_start"], time, vddp))
    vddp_stop = float(np.interp(marks["window_stop"], time, vddp))
    drift = (vddp_stop - vddp_start) / (marks["window_stop"] - marks["window_start"]) * 1e3

    # DOUT must hold the word read before sleep until the first read after wake
    held = plans.SLEEP_WORDS[plans.SLEEP_HELD_WORD]
    checks = np.arange(marks["held_from"], marks["first_read"] + deck.PERIOD_NS / 2, 1.0)
    lost_held = 0
    for bit in range(BITS):
        levels = np.interp(checks, time, outputs[bit])
        got = [readback.bits_from_levels([level] * BITS, vdd)[0] for level in levels]
        if any(value != (held >> bit) & 1 for value in got):
            lost_held += 1

    expected = readback.expected_reads(plans.SLEEP_WORDS, operations)
    sampled = [[float(np.interp(at, time, output)) for output in outputs] for at in deck.sample_times(operations)]
    # the first sample is the read of the held word before sleep
    lost_array = readback.bit_errors(expected, sampled, vdd)
    return current * 1e6, drift, vddp_stop, lost_held + lost_array


def sleep_deck(includes):
    """The sleep run: a read, sleep entry, a clock-stopped settle with 20 ns steps, the current window
    with the clock and pins toggling, wake-up and a read of every word."""
    marks = plans.sleep_marks()
    saves = ["v(vdd)", "i(vdd)", "v(xmacro.vddp)", "v(clk)"] + [f"v({name})" for name in deck.OUTPUTS]
    return deck.macro_deck(
        "caybank sleep current and retention", plans.sleep_sequence(), plans.SLEEP_WORDS, saves,
        includes=includes, sleep_edges=[(marks["enter"], 1), (marks["release"], 0)], solver="function",
        step_ns=20, measures=["wrdata sleep.txt " + " ".join(saves)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        deck.run(folder, sleep_deck(deck.command_includes()))
        current, drift, vddp, lost = measure(waves.read(folder / "sleep.txt"))
    except (deck.SimulationError, waves.WaveError, readback.SequenceError, KeyError) as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    print(f"i_sleep_ua = {current:.4f}")
    print(f"vddp_window_v = {vddp:.4f}")
    print(f"vddp_drift_mv_per_us = {drift:.4f}")
    print(f"bits_lost = {lost}")
    print(f"reruns = {deck.reruns(folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
