"""Bitline split at sense enable and the sense amplifier's offset, from the split bench's runs."""

import numpy as np

from caybank import timing


class SplitError(ValueError):
    pass


def split_at_sense(time, sense, bitline, bitline_bar, vdd, after):
    """|v(BL) - v(BLB)| when sense enable first rises through half the supply after `after`."""
    moment = timing.crossing(time, sense, vdd / 2, after, rising=True)
    if moment is None:
        raise SplitError("sense enable never rose")
    return abs(float(np.interp(moment, time, np.asarray(bitline) - np.asarray(bitline_bar))))


def flip_point(trials):
    """Input at which the amplifier's decision changes from 0 to 1, half-way between the largest input
    decided 0 and the smallest decided 1. trials are (input, decision) pairs in any order, as a
    bisection leaves them, and must be explained by one threshold."""
    trials = [(float(value), int(decision)) for value, decision in trials]
    if any(decision not in (0, 1) for _, decision in trials):
        raise SplitError("decisions must be 0 or 1")
    zeros = [value for value, decision in trials if decision == 0]
    ones = [value for value, decision in trials if decision == 1]
    if not zeros or not ones:
        raise SplitError(f"the trials never bracket the threshold ({len(zeros)} decided 0, {len(ones)} decided 1)")
    if max(zeros) >= min(ones):
        raise SplitError(f"an input of {max(zeros)} decided 0 above one of {min(ones)} that decided 1")
    return (max(zeros) + min(ones)) / 2


def trials_from_log(text):
    """(input, decision) pairs from the lines 'trial INPUT POSITIVE NEGATIVE' that the offset run echoes."""
    trials = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "trial":
            continue
        if len(fields) != 4:
            raise SplitError(f"garbled trial line: {line!r}")
        try:
            value, positive, negative = (float(field) for field in fields[1:])
        except ValueError:
            raise SplitError(f"garbled trial line: {line!r}") from None
        trials.append((value, int(positive > negative)))
    return trials


def latch_hold(time, sense, enable, latch, latch_bar, vdd, after):
    """Time from the output latch settling to its enable falling through half the supply, after sense
    enable first rises past `after`. The latch has settled once both of its nodes stay within 10% of
    the supply of the rail they end on, judged up to the enable's fall; a latch that has not settled
    by then gives a negative hold, measured to the fall from the end of the run."""
    time = np.asarray(time, dtype=float)
    rise = timing.crossing(time, sense, vdd / 2, after, rising=True)
    if rise is None:
        raise SplitError("sense enable never rose")
    close = timing.crossing(time, enable, vdd / 2, rise, rising=False)
    if close is None:
        raise SplitError("the latch enable never fell after sense enable")

    band = 0.1 * vdd
    final = float(np.interp(close, time, np.asarray(latch) - np.asarray(latch_bar)))
    settled = rise
    for node, high in ((latch, final > 0), (latch_bar, final < 0)):
        moment = timing.settle(time, node, rise, close, vdd if high else 0.0, band)
        settled = max(settled, time[-1] if moment is None else moment)
    return close - settled
