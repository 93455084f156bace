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


def flip_point(steps, decisions):
    """Input step at which the amplifier's decision changes from 0 to 1, half-way between the two
    steps that bound it. The steps must rise and the decisions change exactly once."""
    steps = np.asarray(steps, dtype=float)
    decisions = [int(decision) for decision in decisions]
    if len(steps) != len(decisions) or len(steps) < 2:
        raise SplitError("steps and decisions must be matching lists of two or more")
    if np.any(np.diff(steps) <= 0):
        raise SplitError("the steps must rise")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or decisions[0] != 0:
        raise SplitError(f"the decision must change once from 0 to 1, it changed {len(changes)} times "
                         f"starting from {decisions[0]}")
    index = changes[0]
    return float((steps[index - 1] + steps[index]) / 2)


def decisions_at(time, positive, negative, moments):
    """1 where v(positive) > v(negative) at each moment."""
    return [int(np.interp(moment, time, positive) > np.interp(moment, time, negative)) for moment in moments]
