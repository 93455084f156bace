#!/usr/bin/env python3
"""March bench: one macro deck a pattern, run at once, and the summed bit errors of their read-back."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import deck, patterns, readback, waves  # noqa: E402
from caybank.patterns import BITS, WORDS  # noqa: E402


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
    operations = [("idle",)]
    operations += [("write", word, words[word]) for word in range(WORDS)]
    operations += [("read", word) for word in range(WORDS)]
    operations += edge_sequences(words)
    operations += [("idle",)]
    return operations


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = deck.command_includes()
    saves = ["v(vdd)"] + [f"v({name})" for name in deck.OUTPUTS]

    runs = {}
    for name in patterns.PATTERNS:
        operations = operations_of(name)
        initial = patterns.words(patterns.PRELOAD[name])
        text = deck.macro_deck(f"caybank march, {name} over {patterns.PRELOAD[name]}", operations, initial,
                               saves, solver="function", includes=includes,
                               measures=["wrdata march.txt " + " ".join(saves)])
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "deck.sp").write_text(text)
        log = open(run_folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs[name] = (process, operations, initial, run_folder)

    failed = False
    for name, (process, _, _, run_folder) in runs.items():
        if process.wait() != 0:
            print(f"march: ngspice failed on {name}, see {run_folder / 'run.log'}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    total = 0
    cycles = 0
    for name, (_, operations, initial, run_folder) in runs.items():
        try:
            table = waves.read(run_folder / "march.txt")
            expected = readback.expected_reads(initial, operations)
            time = table["time"] * 1e9
            vdd = float(np.median(table["v(vdd)"]))
            sampled = [[float(np.interp(at, time, table[f"v(dout{bit})"])) for bit in range(BITS)]
                       for at in deck.sample_times(operations)]
            errors = readback.bit_errors(expected, sampled, vdd)
        except (waves.WaveError, readback.SequenceError, KeyError) as error:
            print(f"march: {name}: {error}", file=sys.stderr)
            return 1
        print(f"march: {name}: {errors} bit errors in {len(expected)} reads", file=sys.stderr)
        total += errors
        cycles += len(operations)

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bit_errors = {total}")
    print(f"cpu_s_per_cycle = {seconds / cycles:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
