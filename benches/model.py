#!/usr/bin/env python3
"""Model bench: the block runs that give the real-number model its parameters at one corner, the
model's own read of the access sequence in Icarus, and at the agreement corner the same read on the
macro's transistors."""

import argparse
import math
import os
import resource
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import access, column, deck, icarus, plans, sense, split, timing, waves  # noqa: E402

# offset samples of the slice at fixed seeds, the kit's mismatch sections at the corner
OFFSET_SEEDS = range(1, 9)
OFFSET_BISECTIONS = 6
OFFSET_RANGE_V = 0.04

# the far row's word 30 (row 15, column 0) is read storing 0 with every other cell of both columns at
# 1, as in the split bench, with DOUT falling from 1; then 1 is written and read back, DOUT rising
COLUMN_OPERATIONS = [("read",), ("write", 1), ("read",)]
MIN_OPEN_NS = 0.05
WAKE_RELEASE_NS = deck.START_NS
WAKE_STOP_NS = WAKE_RELEASE_NS + 5.0
# the collapse of VDDP in sleep is a shape in the model, not a measured figure
T_COLLAPSE_NS = 50.0


class ModelBenchError(RuntimeError):
    pass


def column_run(folder, includes):
    """Decoder, control and a full row and column pair: word-line, sense-enable and write timing, the
    split rate, and the sense-to-DOUT delay of the extracted slice for DOUT falling and rising."""
    saves = ["v(vdd)", "v(clk)", "v(wl15)", "v(sae)", "v(bl0)", "v(blb0)", "v(dout)",
             "v(xr15c0.q)", "v(xr15c0.qb)"]
    stop = deck.fall_time(2) + 3.0
    text = column.column_deck("caybank model block run, reads and a write of the far row", includes,
                              COLUMN_OPERATIONS, 0, 1, saves, "column.txt", stop=stop, dout=1)
    deck.run(folder, text)

    table = waves.read(folder / "column.txt")
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    half = vdd / 2
    difference = table["v(bl0)"] - table["v(blb0)"]

    def edge(name, level, after, rising):
        moment = timing.crossing(time, table[name], level, after, rising)
        if moment is None:
            raise ModelBenchError(f"{name} never {'rose' if rising else 'fell'} through {level:.3f} V after {after:.3f} ns")
        return moment

    def read(cycle, level):
        """Timing of the read in that cycle, whose stored bit and DOUT's new level are level. A read
        that never moves DOUT from the complement to within 10% of the supply gives the period as its
        sense-to-DOUT delay, so the model's access shows it."""
        fall = edge("v(clk)", half, deck.fall_time(cycle) - 1.0, False)
        sense_on = edge("v(sae)", half, fall, True)
        target = vdd if level else 0.0
        arrival = timing.settle(time, table["v(dout)"], sense_on, min(fall + deck.PERIOD_NS / 2, time[-1]), target, 0.1 * vdd)
        moved = abs(float(np.interp(fall, time, table["v(dout)"])) - (vdd - target)) < 0.1 * vdd
        sign = 1 if level else -1
        return {"fall": fall, "sense_on": sense_on,
                "sense_dout": arrival - sense_on if arrival is not None and moved else deck.PERIOD_NS,
                "split": sign * float(np.interp(sense_on, time, difference)) * 1e3}

    first, last = read(0, 0), read(2, 1)
    fall = first["fall"]
    wordline_on = edge("v(wl15)", half, fall, True)
    wordline_off = edge("v(wl15)", half, wordline_on, False)
    sense_off = edge("v(sae)", half, first["sense_on"], False)

    # the split at SAE over the word line's open time, so the rate counts the charge that the
    # bitlines share with the amplifier nodes before SAE. Where SAE comes before the word line has
    # opened, the rate is the split at the word line's close over its open time.
    opened = min(first["sense_on"], wordline_off) - wordline_on
    if opened > MIN_OPEN_NS:
        rate = first["split"] / (opened * 1e3)
    else:
        closed = -float(np.interp(wordline_off, time, difference)) * 1e3
        rate = closed / ((wordline_off - wordline_on) * 1e3)

    write_fall = edge("v(clk)", half, deck.fall_time(1) - 1.0, False)
    flipped = timing.crossing(time, table["v(xr15c0.q)"] - table["v(xr15c0.qb)"], 0.0, write_fall, True)
    if flipped is None:
        raise ModelBenchError("the write never flipped the cell")

    return {
        "vdd_v": vdd,
        "t_write_ns": flipped - write_fall,
        "t_wordline_ns": wordline_on - fall,
        "t_wordline_off_ns": wordline_off - fall,
        "split_rate_mv_per_ps": rate,
        "t_sense_enable_ns": first["sense_on"] - fall,
        "t_sense_window_ns": sense_off - first["sense_on"],
        "t_sense_dout_fall_ns": first["sense_dout"],
        "t_sense_dout_rise_ns": last["sense_dout"],
        "split_at_sae_mv": first["split"],
        "split_at_sae_rise_mv": last["split"],
    }


def resolution_time(path, vdd):
    """SAE at half the supply to the amplifier nodes half the supply apart."""
    table = waves.read(path)
    time = table["time"] * 1e9
    sense_on = timing.crossing(time, table["v(sae)"], vdd / 2, 0.0, True)
    apart = np.abs(table["v(xslice.sa)"] - table["v(xslice.sab)"])
    resolved = timing.crossing(time, apart, vdd / 2, sense_on, True) if sense_on is not None else None
    if resolved is None:
        raise ModelBenchError(f"the latch did not resolve in {path.name}")
    return resolved - sense_on


def slice_run(folder, includes, vdd):
    """The slice alone: its systematic offset by bisection, then the latch's regeneration time
    constant from its resolution time at two inputs above that offset."""
    deck.run(folder, sense.offset_deck(includes, regeneration=True))
    offset = split.flip_point(split.trials_from_log((folder / "run.log").read_text()))
    times = [resolution_time(folder / f"regeneration_{index}.txt", vdd) for index in range(len(sense.REGENERATION_MV))]
    large, small = sense.REGENERATION_MV
    return {"offset_mv": offset * 1e3, "tau_latch_ns": (times[1] - times[0]) / math.log(large / small)}


def offset_samples(folder, includes):
    """Offsets of the slice at each fixed seed, with the kit's mismatch sections."""
    offsets = []
    for seed in OFFSET_SEEDS:
        run_folder = folder / f"seed_{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        header = sense.write_mismatch_header(os.environ["SIGNOFF_HEADER"], seed, run_folder / "header.spice")
        deck.run(run_folder, sense.offset_deck([header] + includes[1:], OFFSET_BISECTIONS, OFFSET_RANGE_V))
        trials = split.trials_from_log((run_folder / "run.log").read_text())
        if len(trials) != OFFSET_BISECTIONS + 2:
            raise ModelBenchError(f"{len(trials)} trials at seed {seed}, {OFFSET_BISECTIONS + 2} expected")
        offsets.append(split.flip_point(trials) * 1e3)
    return offsets


def wake_run(folder, includes):
    """The periphery of the column runs from a collapsed VDDP: SLEEP falling to READY, and READY to
    the release of the CE register's clear."""
    _, initial = column.start_state(0, 0, asleep=True)

    sleep = deck.Waveform(1)
    sleep.set(WAKE_RELEASE_NS, 0)
    lines = ["caybank model block run, wake-up of the periphery from a collapsed VDDP"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""] + column.circuit()
    for name in column.PINS:
        lines += deck.driver(name, sleep if name == "sleep" else deck.Waveform(0))
    lines += initial
    saves = ["v(vdd)", "v(sleep)", "v(vddp)", "v(ready)", "v(xcontrol.clrce)"]
    lines += ["", deck.RECIPES["timing"].options, f".tran 0.05n {WAKE_STOP_NS:.3f}n uic", ""]
    lines += deck.control(saves) + ["wrdata wake.txt " + " ".join(saves), ".endc", ".end"]
    deck.run(folder, "\n".join(lines) + "\n")

    table = waves.read(folder / "wake.txt")
    time = table["time"] * 1e9
    vdd = float(np.median(table["v(vdd)"]))
    release = timing.crossing(time, table["v(sleep)"], vdd / 2, WAKE_RELEASE_NS - 0.5, False)
    if release is None:
        raise ModelBenchError("SLEEP never fell")
    collapsed = float(np.interp(release, time, table["v(vddp)"]))
    if collapsed > 0.1:
        raise ModelBenchError(f"VDDP was {collapsed:.3f} V at the release, not collapsed")
    ready = timing.crossing(time, table["v(ready)"], vdd / 2, release, True)
    if ready is None:
        raise ModelBenchError("READY never rose")
    released = timing.crossing(time, table["v(xcontrol.clrce)"], vdd / 2, ready, False)
    if released is None:
        raise ModelBenchError("the CE clear never released")
    return {"t_ready_ns": ready - release, "t_ce_ns": released - ready}


def macro_read(folder, includes):
    """The access bench's read on the macro's transistors: the slower of its two timed reads."""
    deck.run(folder, plans.access_deck("caybank model bench, the access bench's read on the macro", includes))
    words = [plans.ACCESS_OPERATIONS[cycle][1] for cycle in plans.ACCESS_TIMED]
    reads = [(cycle, word, plans.ACCESS_WORDS[word]) for cycle, word in zip(plans.ACCESS_TIMED, words)]
    return max(time for time, _ in access.measure(waves.read(folder / "access.txt"), reads))


def write_parameters(path, corner, parameters):
    lines = [f"# model parameters at {corner}, written by benches/model.py from its block runs"]
    lines += [f"{name} {parameters[name]:.6g}" for name in icarus.PARAMETERS if name != "offset_seed"]
    lines.append(f"offset_seed {parameters['offset_seed']}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's block runs, its read and its agreement")
    parser.add_argument("--macro-corner", default="tt", help="corner at which the macro's own read runs")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    includes = deck.command_includes()
    try:
        parameters = column_run(folder / "column", includes)
        parameters.update(slice_run(folder / "slice", includes, parameters["vdd_v"]))
        offsets = offset_samples(folder / "offsets", includes)
        parameters.update(wake_run(folder / "wake", includes))
    except (deck.SimulationError, waves.WaveError, timing.TimingError, split.SplitError, ModelBenchError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # both sense-to-DOUT delays are referred to the amplifier input of the read that DOUT fell in
    sigma = statistics.stdev(offsets)
    falling = max(abs(-parameters["split_at_sae_mv"] - parameters["offset_mv"]), 1e-3)
    rising = max(abs(parameters["split_at_sae_rise_mv"] - parameters["offset_mv"]), 1e-3)
    parameters["t_sense_dout_rise_ns"] -= parameters["tau_latch_ns"] * math.log(falling / rising)
    parameters.update({"offset_sigma_mv": sigma, "split_reference_mv": falling,
                       "t_collapse_ns": T_COLLAPSE_NS, "offset_seed": 0})
    write_parameters(folder / "model.params", corner, parameters)

    # the model's read of the access sequence, and at the agreement corner the transistors' own
    try:
        lines, model_access = icarus.run_bench("access", folder / "model.params")
        figures = dict(match.groups() for match in map(icarus.FIGURE.match, lines) if match)
        transistor_access = macro_read(folder / "macro", includes) if corner == arguments.macro_corner else None
    except (icarus.IcarusError, deck.SimulationError, waves.WaveError, timing.TimingError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model_split = float(figures["split_at_sae_mv"])

    for name, value in parameters.items():
        print(f"{name} = {value:.4f}")
    for seed, value in zip(OFFSET_SEEDS, offsets):
        print(f"offset_seed_{seed}_mv = {value:.2f}")
    print(f"access_ns = {model_access:.4f}")
    print(f"model_split_at_sae_mv = {model_split:.2f}")
    print(f"wrong_bits = {int(figures['wrong_bits'])}")
    print(f"split_sigmas = {model_split / sigma:.2f}")
    if transistor_access is not None:
        print(f"transistor_access_ns = {transistor_access:.4f}")
        print(f"access_error_pct = {abs(model_access - transistor_access) / transistor_access * 100:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
