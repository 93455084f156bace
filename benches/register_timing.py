#!/usr/bin/env python3
"""Setup and hold of the input registers, for the port table: one lean register behind the shared
register clock, with the clock loaded by 14 more registers as in the macro, its data pin driven by a
0.1 ns ramp through the function decks' pin resistance. Each figure is bisected over the time from
the data edge to the CLK edge (50% to 50%), rising and falling data apart. Setup is the least time
before the edge at which the new value is taken; hold is the least time after the edge that the old
value must stay for it to be kept (negative: the data may change that long before the edge)."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck  # noqa: E402

EDGE_NS = 5.0
RAMP_NS = 0.1
LOADS = 14
Q_LOAD_FF = 3
BISECTIONS = 10
SPAN_NS = (-0.5, 1.0)


class TimingError(RuntimeError):
    pass


def text(shift_ns, rising, mode):
    """A deck whose data pin moves to its new value shift_ns before the edge (setup) or after it
    (hold). The register holds the old value at the start."""
    old, new = ("0", "{vdd}") if rising else ("{vdd}", "0")
    moment = EDGE_NS - shift_ns if mode == "setup" else EDGE_NS + shift_ns
    half = RAMP_NS / 2
    lines = ["caybank register timing"]
    lines += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""]
    lines += ["vdd vdd 0 {vdd}",
              f"vclk clk 0 pwl(0 0 {EDGE_NS - half:.3f}n 0 {EDGE_NS + half:.3f}n {{vdd}})",
              f"vd d_src 0 pwl(0 {old} {moment - half:.4f}n {old} {moment + half:.4f}n {new})",
              f"rd d_src d {deck.PIN_OHMS}",
              "xclock clk ck ckb vdd 0 register_clock",
              "xreg d ck ckb q vdd 0 dff",
              f"cq q 0 {Q_LOAD_FF}f",
              "vload dl 0 0"]
    lines += [f"xload{i} dl ck ckb ql{i} vdd 0 dff" for i in range(LOADS)]
    # the slave is a latch that the operating point leaves undecided: start it at the old value
    lines += [f".ic v(q)={old} v(xreg.qb)={new}"]
    lines += ["", ".options method=gear reltol=1e-4 klu", f".tran 0.01n {EDGE_NS + 2:.1f}n", "",
              ".control", "set num_threads=1", "run",
              f"meas tran q_end find v(q) at={EDGE_NS + 1.5:.1f}n",
              f"meas tran supply find v(vdd) at={EDGE_NS + 1.5:.1f}n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def takes_new(folder, shift_ns, rising, mode):
    """Whether the register holds the new value 1.5 ns after the edge: True or False, or None for a
    level between 10% and 90% of the supply (still resolving near the boundary)."""
    deck.run(folder, text(shift_ns, rising, mode))
    log = (folder / "run.log").read_text()
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE) for name in ("q_end", "supply")}
    if not all(found.values()):
        raise TimingError(f"no q_end or supply measure in {folder}")
    level, supply = (float(found[name].group(1)) for name in ("q_end", "supply"))
    if 0.1 * supply < level < 0.9 * supply:
        return None
    return (level > supply / 2) == rising


def bisect(folder, rising, mode):
    """Least shift at which the register does the right thing: take the new value (setup) or keep
    the old one (hold). A register still resolving 1.5 ns after the edge has not done it."""
    def works(shift, name):
        taken = takes_new(folder / name, shift, rising, mode)
        if taken is None:
            return False
        return taken if mode == "setup" else not taken

    low, high = SPAN_NS
    if not works(high, "high") or works(low, "low"):
        raise TimingError(f"{mode} with {'rising' if rising else 'falling'} data is not inside {SPAN_NS} ns")
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        if works(middle, f"step_{step}"):
            high = middle
        else:
            low = middle
    return high


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        for mode in ("setup", "hold"):
            for rising in (True, False):
                name = f"{mode}_{'rising' if rising else 'falling'}"
                figures[f"{name}_ps"] = 1000 * bisect(folder / name, rising, mode)
    except (deck.SimulationError, TimingError) as error:
        print(f"register_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
