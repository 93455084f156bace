#!/usr/bin/env python3
"""Write bench: writes 1 then 0 into one cell through the real write driver, mux and self-timed word
line, and prints the smaller time by which the cell flipped before its word line closed."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import column, deck, waves, write  # noqa: E402

CELL = f"{column.ARRAY}.xr{column.SELECTED_ROW}c0"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    saves = ["v(vdd)", f"v(wl{column.SELECTED_ROW})", f"v({deck.storage(CELL, 'q')})", f"v({deck.storage(CELL, 'qb')})"]
    text = column.column_deck("caybank write margin, 1 then 0 into one cell", deck.command_includes(),
                              [("write", 1), ("write", 0)], 0, 1, saves, "write.txt")
    try:
        deck.run(folder, text)
        table = waves.read(folder / "write.txt")
        time = table["time"] * 1e9
        vdd = float(np.median(table["v(vdd)"]))
        margins = []
        for index, rising in ((0, True), (1, False)):
            edge = deck.START_NS + index * deck.PERIOD_NS
            margins.append(write.margin(time, table[saves[1]], table[saves[2]], table[saves[3]], vdd,
                                        edge + deck.PERIOD_NS / 2, edge + deck.PERIOD_NS, rising))
    except (deck.SimulationError, waves.WaveError, write.WriteError, KeyError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"write_1_ps = {margins[0] * 1e3:.1f}")
    print(f"write_0_ps = {margins[1] * 1e3:.1f}")
    print(f"margin_ps = {min(margins) * 1e3:.1f}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
