#!/usr/bin/env python3
"""Sleep entry bench: SLEEP rising at both ends of the published entry window, and once each during a
write and a read, outside it. Each run wakes again, reads the written word and compares every cell
of the array with what it must hold."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, patterns, readback, waves  # noqa: E402
from caybank.patterns import BITS  # noqa: E402

READ_WORD, READ_DATA = 6, 0x3C
WRITE_WORD, WRITE_DATA = 21, 0x96
# SLEEP rises this long after the rising edge of the CE-low cycle, or before the next edge
WINDOW_MARGIN_NS = 0.1
# SLEEP rises this long after the falling edge of an access, outside the window
CUT_NS = 0.3
# released in the low phase, more than the wake setup time before the next edge with CE high
RELEASE_AFTER_FALL_NS = 0.5


def base_words():
    words = patterns.checkerboard()
    words[READ_WORD] = READ_DATA
    words[WRITE_WORD] = WRITE_DATA ^ 0xFF
    return words


def bits(value):
    return [(value >> bit) & 1 for bit in range(BITS)]


def case(name):
    """Operations, the index of the cycle in which SLEEP rises, and when in that cycle."""
    asleep = [("asleep", 9, 0xFF, True), ("asleep", 10, 0x00, False)]
    head = [("idle",), ("read", READ_WORD), ("write", WRITE_WORD, WRITE_DATA)]
    tail = asleep + [("read", WRITE_WORD)]
    if name == "window_early":
        return head + [("idle",)] + tail, 3, WINDOW_MARGIN_NS
    if name == "window_late":
        return head + [("idle",)] + tail, 3, deck.PERIOD_NS - WINDOW_MARGIN_NS
    if name == "write_cut":
        return head + tail, 2, deck.PERIOD_NS / 2 + CUT_NS
    if name == "read_cut":
        return [("idle",), ("write", WRITE_WORD, WRITE_DATA), ("read", READ_WORD)] + tail, 2, deck.PERIOD_NS / 2 + CUT_NS
    raise ValueError(f"no entry case {name}")


def run_case(folder, name):
    operations, cycle, offset = case(name)
    times = deck.starts(operations)
    enter = times[cycle] + offset
    release = times[len(operations) - 2] + deck.PERIOD_NS / 2 + RELEASE_AFTER_FALL_NS
    stop = times[-1] + 0.1
    saves = ["v(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)]
    text = deck.macro_deck(f"caybank sleep entry, {name}", operations, base_words(), saves,
                           sleep_edges=[(enter, 1), (release, 0)], solver="function",
                           includes=deck.command_includes(), stop_ns=stop, dout=READ_DATA ^ 0xFF,
                           measures=["wrdata entry.txt " + " ".join(saves)],
                           state_window=(stop - 1.0, stop - 0.1))
    deck.run(folder, text)
    table = waves.read(folder / "entry.txt")
    states = deck.cell_states((folder / "run.log").read_text())
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]
    reads = [readback.bits_from_levels([float(np.interp(moment, time, output)) for output in outputs], vdd)
             for moment in deck.sample_times(operations)]

    # dout from the read before sleep until the read after it
    first, last = deck.sample_times(operations)[0], times[-2] + deck.PERIOD_NS / 2
    held = [readback.bits_from_levels([float(np.interp(moment, time, output)) for output in outputs], vdd)
            for moment in np.arange(first, last, 1.0)]
    return states, reads, held


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    written = base_words()
    written[WRITE_WORD] = WRITE_DATA
    figures = {}
    try:
        # inside the window: the write lands, DOUT holds the read, nothing else changes
        errors = 0
        for name in ("window_early", "window_late"):
            states, reads, held = run_case(folder / name, name)
            changed = deck.changed_cells(states, written)
            wrong_held = sum(sample != bits(READ_DATA) for sample in held)
            wrong_reads = int(reads != [bits(READ_DATA), bits(WRITE_DATA)])
            if changed or wrong_held or wrong_reads:
                print(f"entry: {name}: {len(changed)} cells wrong, DOUT lost in {wrong_held} samples, "
                      f"reads {reads}", file=sys.stderr)
            errors += len(changed) + wrong_held + wrong_reads
        figures["window_errors"] = errors

        # outside the window, recorded: how much of the cut write landed, and what DOUT kept
        word_cells = [f"xmacro.xarray.xr{row}c{column}"
                      for row, column in (patterns.location(WRITE_WORD, bit) for bit in range(BITS))]
        states, reads, held = run_case(folder / "write_cut", "write_cut")
        new = deck.macro_cells(written)
        figures["write_cut_bits_new"] = sum(states.get(cell) == new[cell] for cell in word_cells)
        figures["write_cut_bits_undecided"] = sum(states.get(cell) is None for cell in word_cells)
        figures["write_cut_other_cells"] = len([cell for cell in deck.changed_cells(states, written)
                                                if cell not in word_cells])
        states, reads, held = run_case(folder / "read_cut", "read_cut")
        figures["read_cut_cells_changed"] = len(deck.changed_cells(states, written))
        figures["read_cut_dout_bits_read"] = sum(got == expected for got, expected in zip(held[-1], bits(READ_DATA)))
        figures["read_cut_read_after_wrong"] = int(reads[-1] != bits(WRITE_DATA))
    except (deck.SimulationError, waves.WaveError, readback.SequenceError, KeyError) as error:
        print(f"entry: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
