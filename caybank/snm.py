"""Static noise margin from the two voltage transfer curves of a cell (butterfly)."""

import argparse
import sys
from pathlib import Path

import numpy as np

from caybank import waves


class CurveError(ValueError):
    pass


def _rotated(x, y):
    """A falling transfer curve in axes turned by 45 degrees: v as a function of rising u."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise CurveError("a transfer curve needs matching x and y of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError("a transfer curve holds values that are not finite")
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u)
    u = u[order]
    v = v[order]
    if np.any(np.diff(u) <= 0):
        raise CurveError("a transfer curve that does not fall monotonically")
    return u, v


def lobes(forward, backward):
    """Sides of the largest squares in the two lobes, in the units of the curves.

    forward is (q, qb) with q forced and qb measured; backward is (qb, q) with qb
    forced and q measured. Both are drawn in the (q, qb) plane.
    """
    u_forward, v_forward = _rotated(*forward)
    q_backward, qb_backward = backward[1], backward[0]
    u_backward, v_backward = _rotated(q_backward, qb_backward)

    low = max(u_forward[0], u_backward[0])
    high = min(u_forward[-1], u_backward[-1])
    if high <= low:
        raise CurveError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_backward, v_backward)

    # a square's diagonal lies along v, so its side is the gap over sqrt(2)
    upper = max(gap.max(), 0.0) / np.sqrt(2.0)
    lower = max(-gap.min(), 0.0) / np.sqrt(2.0)

    # a butterfly has its upper lobe left of its lower one; the other order is a monostable cell
    if upper > 0 and lower > 0 and np.argmax(gap) > np.argmin(gap):
        return 0.0, 0.0
    return upper, lower


def snm(forward, backward):
    """The smaller lobe: zero where the curves cross only once (the cell is monostable)."""
    return min(lobes(forward, backward))


def from_files(forward_path, backward_path, force_name, sense_name_forward, sense_name_backward):
    forward = waves.read(forward_path)
    backward = waves.read(backward_path)
    for table, names, path in ((forward, (force_name, sense_name_forward), forward_path),
                               (backward, (force_name, sense_name_backward), backward_path)):
        for name in names:
            if name not in table:
                raise CurveError(f"{path}: no vector {name}")
    return snm((forward[force_name], forward[sense_name_forward]),
               (backward[force_name], backward[sense_name_backward]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="read and hold SNM of the butterfly runs in a folder")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)

    try:
        for condition in ("read", "hold"):
            value = from_files(arguments.folder / f"{condition}_forward.txt",
                               arguments.folder / f"{condition}_backward.txt",
                               "v-sweep", "v(xcell.qb)", "v(xcell.q)")
            print(f"{condition}_snm_mv = {value * 1e3:.2f}")
    except (CurveError, waves.WaveError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
