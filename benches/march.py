#!/usr/bin/env python3
"""March bench: one macro deck a pattern, run at once, and the summed bit errors of their read-back."""

import os
import resource
import sys
import time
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
        runs[name] = (operations, initial, folder / name)

    def start(name, solver):
        operations, initial, run_folder = runs[name]
        text = deck.macro_deck(f"caybank march, {name} over {patterns.PRELOAD[name]}", operations, initial,
                               saves, solver=solver, includes=includes,
                               measures=["wrdata march.txt " + " ".join(saves)])
        return deck.launch(run_folder, text)

    # a deck that stops with a time step too small is rerun once at the tighter tolerance
    running = {name: start(name, "function") for name in runs}
    rerun = set()
    failed = False
    while running:
        time.sleep(2)
        for name, process in list(running.items()):
            if process.poll() is None:
                continue
            del running[name]
            if process.returncode == 0:
                continue
            log = runs[name][2] / "run.log"
            if "Timestep too small" in log.read_text() and name not in rerun:
                print(f"march: {name} stopped with a time step too small, rerun at a relative tolerance of 1e-4",
                      file=sys.stderr)
                log.rename(runs[name][2] / "first.log")
                running[name] = start(name, "function_tight")
                rerun.add(name)
            else:
                print(f"march: ngspice failed on {name}, see {log}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    total = 0
    cycles = 0
    for name, (operations, initial, run_folder) in runs.items():
        try:
            table = waves.read(run_folder / "march.txt")
            expected = readback.expected_reads(initial, operations)
            moments = table["time"] * 1e9
            vdd = float(np.median(table["v(vdd)"]))
            sampled = [[float(np.interp(at, moments, table[f"v(dout{bit})"])) for bit in range(BITS)]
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
    print(f"reruns = {len(rerun)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
