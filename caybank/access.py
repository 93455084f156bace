"""Read access, bitline split at SAE, bitline hold after SAE and the word line against the replica,
from an access run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from caybank import deck, timing, waves
from caybank.patterns import BITS, COLUMNS


def read_spec(text):
    cycle, _, data = text.partition(":")
    try:
        word, value = data.split("=")
        return int(cycle), int(word), int(value, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CYCLE:WORD=BYTE") from None


def bitline_drop(time, sense_at, precharge_at, bitline, bitline_bar):
    """How far the lower of the two bitlines at sense enable falls further before the next precharge."""
    low = bitline if np.interp(sense_at, time, bitline) < np.interp(sense_at, time, bitline_bar) else bitline_bar
    window = (time >= sense_at) & (time <= precharge_at)
    if not window.any():
        raise timing.TimingError(f"no sample between sense enable at {sense_at} and the precharge at {precharge_at}")
    start = float(np.interp(sense_at, time, low))
    return start - min(start, float(np.min(low[window])))


def wordline_lag(time, wordline, replica, vdd, fall):
    """Far end of the read word line against the replica word line at half the supply, rise and fall."""
    times = []
    for line in (wordline, replica):
        rise = timing.crossing(time, line, vdd / 2, fall, rising=True)
        drop = None if rise is None else timing.crossing(time, line, vdd / 2, rise, rising=False)
        if drop is None:
            raise timing.TimingError("a word line never rose and fell after the falling edge")
        times.append((rise, drop))
    (line_rise, line_fall), (replica_rise, replica_fall) = times
    return line_rise - replica_rise, line_fall - replica_fall


def measure(table, reads):
    """(access, split, bitline drop, word-line lag at rise, at fall) of each timed read, in ns and V."""
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    clock = table["v(clk)"]
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]

    results = []
    for cycle, word, value in reads:
        bits = [(value >> bit) & 1 for bit in range(BITS)]
        fall = deck.fall_time(cycle)
        access = timing.access(time, clock, outputs, bits, fall - 1.0, vdd, deck.PERIOD_NS)

        sae = timing.crossing(time, table["v(xmacro.sae)"], vdd / 2, fall, rising=True)
        if sae is None or sae > fall + deck.PERIOD_NS / 2:
            raise timing.TimingError(f"no sense enable in the read of cycle {cycle}")

        # split of the far slice's selected column when sae crosses half the supply
        column = 14 + (word & 1)
        difference = table[f"v(xmacro.bl{column})"] - table[f"v(xmacro.blb{column})"]
        split = abs(float(np.interp(sae, time, difference)))

        # every slice's selected column, from sae to the next precharge
        precharge = timing.crossing(time, clock, vdd / 2, sae, rising=True)
        if precharge is None:
            raise timing.TimingError(f"no rising edge after the read of cycle {cycle}")
        drop = max(bitline_drop(time, sae, precharge, table[f"v(xmacro.bl{selected})"], table[f"v(xmacro.blb{selected})"])
                   for selected in range(word & 1, COLUMNS, 2))

        rise_lag, fall_lag = wordline_lag(time, table[f"v(xmacro.wl{word // 2})"], table["v(xmacro.xcontrol.rwl)"],
                                          vdd, fall)
        results.append((access, split, drop, rise_lag, fall_lag))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="access time of the timed reads of an access run")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--read", type=read_spec, action="append", required=True,
                        help="CYCLE:WORD=BYTE, a timed read and the byte it must give")
    arguments = parser.parse_args(argv)

    try:
        results = measure(waves.read(arguments.folder / "access.txt"), arguments.read)
    except (waves.WaveError, timing.TimingError, KeyError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    print(f"t_access_ns = {max(result[0] for result in results):.4f}")
    print(f"split_at_sae_mv = {min(result[1] for result in results) * 1e3:.2f}")
    print(f"bitline_hold_mv = {max(result[2] for result in results) * 1e3:.2f}")
    print(f"wordline_lag_rise_ps = {max((result[3] for result in results), key=abs) * 1e3:.1f}")
    print(f"wordline_lag_fall_ps = {max((result[4] for result in results), key=abs) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
