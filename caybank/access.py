"""Read access and bitline split at SAE from an access run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from caybank import deck, timing, waves
from caybank.patterns import BITS


def read_spec(text):
    cycle, _, data = text.partition(":")
    try:
        word, value = data.split("=")
        return int(cycle), int(word), int(value, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CYCLE:WORD=BYTE") from None


def measure(table, reads):
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    clock = table["v(clk)"]
    outputs = [table[f"v(dout{bit})"] for bit in range(BITS)]

    results = []
    for cycle, word, value in reads:
        bits = [(value >> bit) & 1 for bit in range(BITS)]
        fall = deck.fall_time(cycle)
        access = timing.access(time, clock, outputs, bits, fall - 1.0, vdd, deck.PERIOD_NS)

        # split of the far slice's selected column when sae crosses half the supply
        column = 14 + (word & 1)
        sae = timing.crossing(time, table["v(xmacro.sae)"], vdd / 2, fall, rising=True)
        split = None
        if sae is not None and sae < fall + deck.PERIOD_NS / 2:
            difference = table[f"v(xmacro.bl{column})"] - table[f"v(xmacro.blb{column})"]
            split = abs(float(np.interp(sae, time, difference)))
        results.append((access, split))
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

    print(f"t_access_ns = {max(access for access, _ in results):.4f}")
    splits = [split for _, split in results if split is not None]
    if splits:
        print(f"split_at_sae_mv = {min(splits) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
