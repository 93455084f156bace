"""Write margin: how long before the word line closes the written cell has flipped."""

import numpy as np

from caybank import timing


class WriteError(ValueError):
    pass


def margin(time, wordline, node, node_bar, vdd, start, stop, rising):
    """Word line falling through half the supply, less the moment the cell's nodes cross in the
    written direction, both inside [start, stop]. A cell that never flips gives the negative of the
    whole word-line pulse, so the figure fails instead of the run."""
    time = np.asarray(time, dtype=float)
    opened = timing.crossing(time, wordline, vdd / 2, start, rising=True)
    closed = timing.crossing(time, wordline, vdd / 2, start, rising=False)
    if opened is None or closed is None or closed > stop:
        raise WriteError(f"no word-line pulse between {start} and {stop}")
    difference = np.asarray(node, dtype=float) - np.asarray(node_bar, dtype=float)
    flipped = timing.crossing(time, difference, 0.0, start, rising=rising)
    if flipped is None or flipped > stop:
        return -(closed - opened)
    return closed - flipped
