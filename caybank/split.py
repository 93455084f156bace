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
