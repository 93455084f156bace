#!/usr/bin/env python3
"""Wake bench: searches the release-to-edge interval from a collapsed VDDP and times the first correct read.

Every run starts asleep (an operating point with SLEEP high), with DOUT holding the complement of the
word that is read. The search presents a read at the first edge after the release and again at the
next one: below the least interval the first read is a no-operation. The phase runs present a write of
complementary data at the first edge and a read at the next, and check that nothing is written while
READY is low.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, patterns, readback, timing, waves  # noqa: E402
from caybank.patterns import BITS, ROWS  # noqa: E402

WORD = 29
DATA = 0xA5
PHASES_BEFORE_EDGE = [0.2, 0.5, 1.0]
JUST_AFTER_EDGE = 0.1
SEARCH_LOW, SEARCH_HIGH = 0.0, deck.PERIOD_NS
SEARCH_ROUNDS = 3
SEARCH_WIDTH = 3
# a word line counts as raised above 0.1 V
WORDLINE_LIMIT = 0.1


def base_words():
    words = patterns.checkerboard()
    words[WORD] = DATA
    return words


def dout_ic(value):
    lines = []
    for bit in range(BITS):
        level = (value >> bit) & 1
        lines.append(f".ic v(xmacro.xslice{bit}.q)={{{level}*vdd}} v(xmacro.xslice{bit}.qb)={{{1 - level}*vdd}}")
    return lines


def sequence(first):
    """Edge 0 at START_NS is asleep, edge 1 is the first after the release."""
    asleep_write = ("asleep", WORD, DATA ^ 0xFF, True)
    return [asleep_write, first, ("read", WORD), ("idle",)]


def write_deck(interval, first, solver):
    operations = sequence(first)
    edge = deck.starts(operations)[1]
    release = edge - interval
    saves = ["v(vdd)", "v(xmacro.ready)"] + [f"v(dout{bit})" for bit in range(BITS)]
    saves += [f"v(xmacro.wl{row})" for row in range(ROWS)]
    text = deck.macro_deck(
        f"caybank wake, release {interval:.3f} ns before an edge", operations, base_words(), saves,
        initial_sleep=1, sleep_edges=[(release, 0)], solver=solver,
        includes=deck.command_includes(),
        extra=["* dout holds the complement of the word that is read"] + dout_ic(DATA ^ 0xFF)
        + ["* the periphery rail starts collapsed, which also gives the operating point a defined start",
           ".ic v(xmacro.vddp)=0", ""],
        measures=["wrdata wake.txt " + " ".join(saves)])
    return text, operations, release, edge


def run_all(jobs):
    """Runs (folder, interval, first, solver) decks at once; returns their results in order."""
    started = []
    for folder, interval, first, solver in jobs:
        text, operations, release, edge = write_deck(interval, first, solver)
        started.append((deck.launch(folder, text), folder, operations, release, edge))
    results = []
    for process, folder, operations, release, edge in started:
        if process.wait() != 0:
            raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
        results.append(evaluate(waves.read(folder / "wake.txt"), operations, release, edge))
    return results


def evaluate(table, operations, release, edge):
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]
    bits = [(DATA >> bit) & 1 for bit in range(BITS)]

    ready = timing.crossing(time, table["v(xmacro.ready)"], vdd / 2, release, rising=True)
    if ready is None:
        raise RuntimeError(f"READY never rose after the release at {release:.3f} ns")
    before = time < ready
    wordline_peak = max(float(table[f"v(xmacro.wl{row})"][before].max()) for row in range(ROWS))

    # the first edge's read either gives the data in its own low phase or not at all
    band = 0.1 * vdd
    valid_first = all(abs(float(np.interp(edge + deck.PERIOD_NS - 0.2, time, output)) - vdd * bit) <= band
                      for output, bit in zip(outputs, bits))
    settled = [timing.settle(time, output, release, time[-1], vdd * bit, band) for output, bit in zip(outputs, bits)]
    last_read = [float(np.interp(at, time, output)) for at in deck.sample_times(operations)[-1:] for output in outputs]
    return {
        "ready": ready, "release": release, "edge": edge, "wordline_peak": wordline_peak,
        "first_worked": valid_first, "settled": settled, "last_read": last_read, "vdd": vdd,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # phase runs: a write of complementary data at the first edge, the word read at the next
        phases = PHASES_BEFORE_EDGE + [deck.PERIOD_NS - JUST_AFTER_EDGE]
        first_write = ("write", WORD, DATA ^ 0xFF)
        jobs = [(folder / f"phase_{interval:.3f}", interval, first_write, "function") for interval in phases]
        spurious = 0
        for interval, result in zip(phases, run_all(jobs)):
            if result["wordline_peak"] > WORDLINE_LIMIT:
                print(f"wake: a word line reached {result['wordline_peak']:.3f} V before READY, "
                      f"release {interval:.3f} ns before an edge", file=sys.stderr)
                spurious += 1
            written = readback.bits_from_levels(result["last_read"], result["vdd"])
            kept = [(DATA >> bit) & 1 for bit in range(BITS)]
            flipped = [(DATA >> bit) & 1 ^ 1 for bit in range(BITS)]
            # the write may only take effect where READY came before its edge
            allowed = [kept] + ([flipped] if result["ready"] < result["edge"] else [])
            if written not in allowed:
                print(f"wake: word {WORD} read {written} after a release {interval:.3f} ns before an edge",
                      file=sys.stderr)
                spurious += 1

        # search: the least interval at which the first edge's read works
        low, high = SEARCH_LOW, SEARCH_HIGH
        worst = None
        for round_number in range(SEARCH_ROUNDS):
            step = (high - low) / (SEARCH_WIDTH + 1)
            intervals = [low + step * (index + 1) for index in range(SEARCH_WIDTH)]
            jobs = [(folder / f"search_{round_number}_{index}", interval, ("read", WORD), "function")
                    for index, interval in enumerate(intervals)]
            results = run_all(jobs)
            for interval, result in zip(intervals, results):
                if result["wordline_peak"] > WORDLINE_LIMIT:
                    spurious += 1
            working = [interval for interval, result in zip(intervals, results) if result["first_worked"]]
            failing = [interval for interval, result in zip(intervals, results) if not result["first_worked"]]
            if failing:
                low = max(failing)
                worst = low
            if working:
                high = min(working)
        if worst is None:
            worst = low

        # time the first correct read from the latest failing interval with the timing solver
        (result,) = run_all([(folder / "worst", worst, ("read", WORD), "timing")])
    except (RuntimeError, waves.WaveError, timing.TimingError, readback.SequenceError, KeyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    if any(settle is None for settle in result["settled"]):
        wake = deck.PERIOD_NS * 3
    else:
        wake = max(result["settled"]) - result["release"]
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"t_wake_ns = {wake:.4f}")
    print(f"least_interval_ns = {high:.4f}")
    print(f"t_ready_ns = {result['ready'] - result['release']:.4f}")
    print(f"spurious = {spurious}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
