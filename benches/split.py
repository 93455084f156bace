#!/usr/bin/env python3
"""Split bench: the bitline split at sense enable on a full row and two full columns, and the sense
amplifier's offset from a bisection of input steps; prints their ratio for one mismatch sample."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import column, deck, split, waves  # noqa: E402

# offset bisection on the difference between the selected bitlines, common mode 0.1 V below the
# supply as in a read. Each trial starts from the operating point, so no decision is left in the
# amplifier nodes, and keeps the run's mismatch sample.
RANGE_V = 0.05
BISECTIONS = 6
APPLY_NS = 0.1
SENSE_NS = 0.6
DECIDE_NS = 1.5
STOP_NS = 1.6
COMMON_MODE_V = 0.1


def read_deck(includes):
    """Read of word 30 storing 0, with every other cell of both columns at 1."""
    return column.column_deck("caybank split at sense enable, full row and two full columns", includes,
                              [("read",)], 0, 1, ["v(vdd)", "v(sae)", "v(bl0)", "v(blb0)", "v(xslice.sa)", "v(xslice.sab)"],
                              "read.txt",
                              stop=deck.START_NS + deck.PERIOD_NS / 2 + 1.5)


def offset_deck(includes):
    """The slice alone, its selected column driven to a difference that the control block bisects."""
    lines = ["caybank sense amplifier offset, bisection of the input difference"]
    lines += [f".include {path}" for path in includes]
    lines += ["", ".param difference=0", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "",
              "xdrive preb ysel0 ysel1 sae force pg ys0 ysb0 ys1 ysb1 iso le vdd 0 slice_drive",
              "xslice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vdd 0 sense_slice",
              "xload q qn sae dout vbench vbench 0 sg13g2_dfrbp_1", ""]

    lines += [f"vbl bl_src 0 pwl(0 {{vdd}} {APPLY_NS}n {{vdd}} {APPLY_NS + 0.1:.3f}n {{vdd-{COMMON_MODE_V}+difference/2}})",
              f"vblb blb_src 0 pwl(0 {{vdd}} {APPLY_NS}n {{vdd}} {APPLY_NS + 0.1:.3f}n {{vdd-{COMMON_MODE_V}-difference/2}})",
              "rbl bl_src bl0 2k", "rblb blb_src blb0 2k",
              "cbl bl0 0 21f", "cblb blb0 0 21f", "cbl1 bl1 0 21f", "cblb1 blb1 0 21f", ""]
    sense = deck.Waveform(0)
    sense.set(SENSE_NS, 1)
    lines += deck.driver("sae", sense)
    lines += ["vpreb preb 0 {vdd}", "vysel0 ysel0 0 {vdd}", "vysel1 ysel1 0 0", "vwen wen 0 0",
              "vdin din 0 0", "vforce force 0 0", "",
              ".ic v(xslice.q)=0 v(xslice.qb)={vdd}", "",
              deck.RECIPES["timing"].options, ""]

    # the search keeps its bounds in the const plot, since every tran makes a plot of its own
    def trial(value):
        return [f"alterparam difference = {value}", "reset", f"tran 5p {STOP_NS}n",
                f"meas tran positive find v(xslice.sa) at={DECIDE_NS}n",
                f"meas tran negative find v(xslice.sab) at={DECIDE_NS}n",
                f"echo trial {value} $&positive $&negative",
                'set positive = "$&positive"', 'set negative = "$&negative"', "setplot const"]

    lines += [".control", "set num_threads=1", "save v(xslice.sa) v(xslice.sab)"]
    lines += trial(-RANGE_V) + trial(RANGE_V)
    lines += [f"let low = {-RANGE_V}", f"let high = {RANGE_V}", "let count = 0", f"while count < {BISECTIONS}",
              "let middle = (low + high) / 2", 'set middle = "$&middle"']
    lines += trial("$middle")
    lines += ["if $positive > $negative", "let high = middle", "else", "let low = middle", "end",
              "let count = count + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = deck.command_includes()
    try:
        deck.run(folder / "read", read_deck(includes))
        deck.run(folder / "offset", offset_deck(includes))

        table = waves.read(folder / "read" / "read.txt")
        time = table["time"] * 1e9
        vdd = float(np.median(table["v(vdd)"]))
        fall = deck.START_NS + deck.PERIOD_NS / 2
        value = split.split_at_sense(time, table["v(sae)"], table["v(bl0)"], table["v(blb0)"], vdd, fall)
        # the amplifier nodes lag the bitlines through the mux and isolation devices
        inside = split.split_at_sense(time, table["v(sae)"], table["v(xslice.sa)"], table["v(xslice.sab)"], vdd, fall)

        trials = split.trials_from_log((folder / "offset" / "run.log").read_text())
        if len(trials) != BISECTIONS + 2:
            raise split.SplitError(f"{len(trials)} trials in the offset run, {BISECTIONS + 2} expected")
        offset = split.flip_point(trials)
    except (deck.SimulationError, waves.WaveError, split.SplitError, KeyError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"split_at_sae_mv = {value * 1e3:.2f}")
    print(f"offset_mv = {offset * 1e3:.2f}")
    print(f"split_at_amplifier_mv = {inside * 1e3:.2f}")
    print(f"offset_per_split = {offset / value:.5f}")
    print(f"offset_per_amplifier_split = {offset / inside:.5f}")
    print(f"reruns = {deck.reruns(folder)}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
