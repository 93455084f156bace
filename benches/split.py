#!/usr/bin/env python3
"""Split bench: the split at sense enable between the bitlines and between the amplifier's nodes on a
full row and two full columns, the sense amplifier's offset from a bisection of input steps, and how
long the output latch stays enabled after it settles; for one mismatch sample."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import column, deck, sense, split, waves  # noqa: E402


# the read runs on until the latch enable has closed at the slowest corner
READ_AFTER_FALL_NS = 3.0
SAVES = ["v(vdd)", "v(sae)", "v(latch_enable)", "v(bl0)", "v(blb0)", "v(xslice.sa)", "v(xslice.sab)", "v(xslice.q)", "v(xslice.qb)"]


def read_deck(includes):
    """Read of word 30 storing 0, with every other cell of both columns at 1, and the output latch
    starting at the complement so that the read must write it."""
    return column.column_deck("caybank split at sense enable, full row and two full columns", includes,
                              [("read",)], 0, 1, SAVES, "read.txt",
                              stop=deck.START_NS + deck.PERIOD_NS / 2 + READ_AFTER_FALL_NS, dout=1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = deck.command_includes()
    try:
        deck.run(folder / "read", read_deck(includes))
        deck.run(folder / "offset", sense.offset_deck(includes))

        table = waves.read(folder / "read" / "read.txt")
        time = table["time"] * 1e9
        vdd = float(np.median(table["v(vdd)"]))
        fall = deck.START_NS + deck.PERIOD_NS / 2
        value = split.split_at_sense(time, table["v(sae)"], table["v(bl0)"], table["v(blb0)"], vdd, fall)
        # the offset is referred to the amplifier's own nodes, behind the mux and isolation devices
        inside = split.split_at_sense(time, table["v(sae)"], table["v(xslice.sa)"], table["v(xslice.sab)"], vdd, fall)
        hold = split.latch_hold(time, table["v(sae)"], table["v(latch_enable)"], table["v(xslice.q)"], table["v(xslice.qb)"],
                                vdd, fall)

        trials = split.trials_from_log((folder / "offset" / "run.log").read_text())
        if len(trials) != sense.BISECTIONS + 2:
            raise split.SplitError(f"{len(trials)} trials in the offset run, {sense.BISECTIONS + 2} expected")
        offset = split.flip_point(trials)
    except (deck.SimulationError, waves.WaveError, split.SplitError, KeyError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"split_at_sae_mv = {value * 1e3:.2f}")
    print(f"offset_mv = {offset * 1e3:.2f}")
    print(f"split_at_amplifier_mv = {inside * 1e3:.2f}")
    print(f"amplifier_share = {inside / value:.3f}")
    print(f"offset_per_split = {offset / inside:.5f}")
    print(f"offset_per_bitline_split = {offset / value:.5f}")
    print(f"latch_hold_ps = {hold * 1e3:.0f}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
