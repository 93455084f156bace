#!/usr/bin/env python3
"""Wake bench: release runs from a collapsed VDDP that present accesses around the first edges, and at
the search corner the least release-to-edge interval and the first correct read after the worst release.

Every run starts asleep with VDDP at 0 V and DOUT holding the complement of the word that is read, and
fails unless VDDP is still below 0.1 V at the release.
"""

import argparse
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
PHASES_BEFORE_EDGE = [0.2, 0.5, 1.0, deck.PERIOD_NS - 0.1]
# a release this long before the first edge must leave time for a full access
SEARCH_HIGH_NS = 9.5
BISECTIONS = 5
WORDLINE_LIMIT_V = 0.1
VDDP_COLLAPSED_V = 0.1


class WakeError(RuntimeError):
    pass


def base_words():
    words = patterns.checkerboard()
    words[WORD] = DATA
    return words


def run(folder, interval, first, reads_after, solver="function"):
    """One release run: SLEEP falls `interval` before the first edge, which presents `first`; the
    word is read at each of the next `reads_after` edges. Every run drives its pins through resistors,
    so the search and its timed run see the same edges."""
    operations = [("asleep", WORD, DATA ^ 0xFF, True), first] + [("read", WORD)] * reads_after
    times = deck.starts(operations)
    edge, stop = times[1], times[-1] + 0.1
    release = edge - interval
    saves = ["v(vdd)", "v(xmacro.ready)", "v(xmacro.vddp)", "v(xmacro.xcontrol.clrce)"]
    saves += [f"v(dout{bit})" for bit in range(BITS)] + [f"v(xmacro.wl{row})" for row in range(ROWS)]
    text = deck.macro_deck(
        f"caybank wake, release {interval:.3f} ns before an edge", operations, base_words(), saves,
        initial_sleep=1, sleep_edges=[(release, 0)], solver=solver, includes=deck.command_includes(),
        buffered_pins=False,
        stop_ns=stop, dout=DATA ^ 0xFF,
        measures=["wrdata wake.txt " + " ".join(saves)], state_window=(stop - 1.0, stop - 0.1))
    deck.run(folder, text)

    table = waves.read(folder / "wake.txt")
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    vddp = float(np.interp(release, time, table["v(xmacro.vddp)"]))
    if vddp > VDDP_COLLAPSED_V:
        raise WakeError(f"{folder.name}: VDDP was {vddp:.3f} V at the release, not collapsed")
    ready = timing.crossing(time, table["v(xmacro.ready)"], vdd / 2, release, rising=True)
    if ready is None:
        raise WakeError(f"{folder.name}: READY never rose after the release at {release:.3f} ns")
    released = timing.crossing(time, table["v(xmacro.xcontrol.clrce)"], vdd / 2, ready, rising=False)
    # the start from initial conditions lifts every word line by about 0.1 V for a few picoseconds, so
    # the word lines are judged from the end of that disturbance, as the lead-in's start check is
    if release < deck.CHECK_FROM_NS:
        raise WakeError(f"{folder.name}: the release at {release:.3f} ns comes before the judged window")
    before = (time >= deck.CHECK_FROM_NS) & (time < ready)
    peak = max(float(table[f"v(xmacro.wl{row})"][before].max()) for row in range(ROWS))
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]
    reads = [readback.bits_from_levels([float(np.interp(moment, time, output)) for output in outputs], vdd)
             for moment in deck.sample_times(operations)]
    return {
        "release": release, "edge": edge, "ready": ready, "ce_released": released, "wordline_peak": peak,
        "states": deck.cell_states((folder / "run.log").read_text()), "reads": reads, "vdd": vdd,
        "time": time, "outputs": outputs, "first_read": reads[0] if first[0] == "read" else None,
    }


def bits(value):
    return [(value >> bit) & 1 for bit in range(BITS)]


def array_after(result, allowed_words):
    """The allowed content that the array holds at the end, or None."""
    for words in allowed_words:
        if not deck.changed_cells(result["states"], words):
            return words
    return None


def phase_run(folder, interval, write_forbidden, solver="function"):
    """A write of complementary data at the first edge, the word read at the next. Returns the counts
    of spurious events and of wrong accesses."""
    result = run(folder, interval, ("write", WORD, DATA ^ 0xFF), 1, solver=solver)
    spurious, wrong = 0, 0
    if result["wordline_peak"] > WORDLINE_LIMIT_V:
        print(f"wake: a word line reached {result['wordline_peak']:.3f} V before READY, release "
              f"{interval:.3f} ns before an edge", file=sys.stderr)
        spurious += 1
    kept = base_words()
    written = list(kept)
    written[WORD] = DATA ^ 0xFF
    # the write may take effect only where READY rose before its edge; it must then be whole
    allowed = [kept] if write_forbidden(result) else [kept, written]
    content = array_after(result, allowed)
    if content is None:
        changed = deck.changed_cells(result["states"], kept)
        print(f"wake: {len(changed)} cells changed illegally, release {interval:.3f} ns before an edge "
              f"({', '.join(changed[:4])})", file=sys.stderr)
        spurious += 1
    elif result["reads"][-1] != bits(content[WORD]):
        print(f"wake: the read after the release {interval:.3f} ns before an edge gave {result['reads'][-1]}",
              file=sys.stderr)
        wrong += 1
    return spurious, wrong, content


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake bench")
    parser.add_argument("--search-corner", required=True, help="corner at which the wake time is searched")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("wake: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 1

    spurious, wrong = 0, 0
    figures = {}
    try:
        for interval in PHASES_BEFORE_EDGE:
            counts = phase_run(folder / f"phase_{interval:.3f}", interval,
                               lambda result: result["ready"] > result["edge"])
            spurious += counts[0]
            wrong += counts[1]

        if corner == arguments.search_corner:
            figures, counts = search(folder)
            spurious += counts[0]
            wrong += counts[1]
    except (deck.SimulationError, WakeError, waves.WaveError, timing.TimingError, readback.SequenceError,
            KeyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"spurious = {spurious}")
    print(f"access_errors = {wrong}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


def search(folder):
    """Bisection of the least interval at which the first edge's read works, the first correct read
    after a release just inside it, and a write presented at the least interval."""
    def first_works(result):
        return result["first_read"] == bits(DATA)

    spurious = 0
    # the search and its timed run share the timing recipe, since the boundary moves with the tolerance
    low, high = 0.0, SEARCH_HIGH_NS
    if not first_works(run(folder / "search_high", high, ("read", WORD), 0, solver="timing")):
        raise WakeError(f"the first read fails even {high} ns after the release")
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        result = run(folder / f"search_{step}", middle, ("read", WORD), 0, solver="timing")
        if result["wordline_peak"] > WORDLINE_LIMIT_V:
            spurious += 1
        if first_works(result):
            high = middle
        else:
            low = middle

    # the worst release is just too late for the first edge, so the figure is the first correct read
    # of a failing run, counted from the boundary
    result = run(folder / "worst", low, ("read", WORD), 1, solver="timing")
    if first_works(result):
        raise WakeError(f"the final run's first read worked, {low:.3f} ns before the edge")
    settled = [timing.settle(result["time"], output, result["edge"], result["time"][-1], result["vdd"] * bit,
                             0.1 * result["vdd"]) for output, bit in zip(result["outputs"], bits(DATA))]
    if any(moment is None for moment in settled):
        wake = 3 * deck.PERIOD_NS
    else:
        wake = max(settled) - result["edge"] + high
    if result["ce_released"] is None:
        raise WakeError("the CE clear never released after READY")
    figures = {
        "t_wake_ns": wake, "least_interval_ns": high,
        "t_ready_ns": result["ready"] - result["release"], "t_ce_ns": result["ce_released"] - result["ready"],
    }

    # an edge inside t_ce drops a write silently, so a write at the least interval must land whole
    counts = phase_run(folder / "least_write", high, lambda result: False, solver="timing")
    kept_word = counts[2] is not None and counts[2][WORD] == DATA
    if kept_word:
        print(f"wake: the write at the least interval, {high:.3f} ns, was dropped", file=sys.stderr)
    return figures, (spurious + counts[0], counts[1] + int(kept_word))


if __name__ == "__main__":
    sys.exit(main())
