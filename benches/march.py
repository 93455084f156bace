#!/usr/bin/env python3
"""March bench: one macro deck a pattern, run one after another, and the summed bit errors of their read-back."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, patterns, readback, waves  # noqa: E402
from caybank.patterns import BITS, WORDS  # noqa: E402

# the end-of-phase sequences run once a corner, after the last pattern
EDGE_PATTERN = "walking_one"


def edge_sequences(memory):
    """Adjacent rows of one column with complementary data, at the end of the low phase."""
    operations = []
    for upper, lower in ((4, 6), (29, 31)):
        data = memory[upper] ^ 0xFF
        operations += [("write", upper, data), ("write", lower, data ^ 0xFF),
                       ("read", upper), ("read", lower)]
    return operations


def operations_of(name):
    words = patterns.words(name)
    operations = [("write", word, words[word]) for word in range(WORDS)]
    operations += [("read", word) for word in range(WORDS)]
    if name == EDGE_PATTERN:
        operations += edge_sequences(words)
    return operations


def bit_errors(table, initial, operations):
    expected = readback.expected_reads(initial, operations)
    moments = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    sampled = [[float(np.interp(at, moments, table[f"v(dout{bit})"])) for bit in range(BITS)]
               for at in deck.sample_times(operations)]
    return readback.bit_errors(expected, sampled, vdd), len(expected)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = deck.command_includes()
    saves = ["v(vdd)"] + [f"v({name})" for name in deck.OUTPUTS]

    total = 0
    cycles = 0
    for name in patterns.PATTERNS:
        operations = operations_of(name)
        initial = patterns.words(patterns.PRELOAD[name])
        text = deck.macro_deck(f"caybank march, {name} over {patterns.PRELOAD[name]}", operations, initial,
                               saves, solver="function", includes=includes,
                               measures=["wrdata march.txt " + " ".join(saves)])
        try:
            deck.run(folder / name, text)
            errors, reads = bit_errors(waves.read(folder / name / "march.txt"), initial, operations)
        except (deck.SimulationError, waves.WaveError, readback.SequenceError, KeyError) as error:
            print(f"march: {name}: {error}", file=sys.stderr)
            return 1
        print(f"march: {name}: {errors} bit errors in {reads} reads", file=sys.stderr)
        total += errors
        cycles += len(operations)

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bit_errors = {total}")
    print(f"cycles = {cycles}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s_per_cycle = {seconds / cycles:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
