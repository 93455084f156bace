"""Edge and settling times from sampled waveforms."""

import numpy as np


class TimingError(ValueError):
    pass


def crossing(time, value, level, after, rising):
    """First time after `after` at which value crosses level in the given direction, or None."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise TimingError("time and value must be matching arrays of two samples or more")
    above = value > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        return None
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle(time, value, start, stop, target, band):
    """Earliest time in [start, stop] from which value stays within band of target up to stop, or None."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise TimingError("time and value must be matching arrays of two samples or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise TimingError(f"window {start} to {stop} lies outside the run, {time[0]} to {time[-1]}")

    inside = np.abs(value - target) <= band
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(window)[0]
    if not inside[indices[-1]]:
        return None
    outside = indices[~inside[indices]]
    if len(outside) == 0:
        return float(start)

    # interpolate the last entry into the band
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    edge = target + band if v0 > target else target - band
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0))


def access(time, clock, outputs, expected_bits, fall_after, vdd, period):
    """Falling CLK (50%) to the last output within 10% of vdd of its expected level.

    Every output must start the read at the complement of its expected level. An output that
    has already left the complement at the falling edge was not read in the low phase, and a read
    that never arrives within the period did not happen at all; both give the period, so the row
    fails instead of the run.
    """
    if len(outputs) != len(expected_bits):
        raise TimingError(f"{len(outputs)} outputs against {len(expected_bits)} expected bits")
    fall = crossing(time, clock, vdd / 2, fall_after, rising=False)
    if fall is None:
        raise TimingError(f"no falling clock edge after {fall_after}")

    band = 0.1 * vdd
    latest = fall
    for output, bit in zip(outputs, expected_bits):
        target = vdd if bit else 0.0
        start = float(np.interp(fall, time, output))
        if abs(start - (vdd - target)) > band:
            return period
        arrival = settle(time, output, fall, min(fall + period, time[-1]), target, band)
        if arrival is None:
            return period
        latest = max(latest, arrival)
    return latest - fall
