#!/usr/bin/env python3
"""Split bench: the bitline split at sense enable on a full row and two full columns, and the sense
amplifier's offset from a staircase of input steps; prints their ratio for one mismatch sample."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caybank import column, deck, split, waves  # noqa: E402

# offset staircase, common mode 0.1 V below the supply as in a read. The amplifier nodes need
# about 1 ns at ss_cold to recover from a decision, so each step restores the bitlines first.
STEP_MV = 2.0
RANGE_MV = 50.0
STEP_NS = 4.0
DEVELOP_NS = 2.0
SENSE_NS = 2.6
COMMON_MODE_V = 0.1


def read_deck(includes):
    """Read of word 30 storing 0, with every other cell of both columns at 1."""
    return column.column_deck("caybank split at sense enable, full row and two full columns", includes,
                              [("read",)], 0, 1, ["v(vdd)", "v(sae)", "v(bl0)", "v(blb0)"], "read.txt",
                              stop=deck.START_NS + deck.PERIOD_NS / 2 + 2.5)


def steps_mv():
    count = int(round(2 * RANGE_MV / STEP_MV)) + 1
    return [-RANGE_MV + STEP_MV * index for index in range(count)]


def offset_deck(includes):
    """The slice alone, its selected column driven to a rising staircase of differences, sensed once a step."""
    lines = ["caybank sense amplifier offset, staircase of input steps"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "",
              "xdrive preb ysel0 ysel1 sae force pg ys0 ysb0 ys1 ysb1 iso le vdd 0 slice_drive",
              "xslice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vdd 0 sense_slice",
              "xload q qn sae dout vbench vbench 0 sg13g2_dfrbp_1", ""]

    # each step: precharge level, then the difference, as a read develops it, then sense enable
    positive, negative = [], []
    for index, step in enumerate(steps_mv()):
        start = index * STEP_NS
        half = step / 2e3
        for points, sign in ((positive, "+"), (negative, "-")):
            points += [f"{start + 0.1:.3f}n {{vdd}}", f"{start + DEVELOP_NS:.3f}n {{vdd}}",
                       f"{start + DEVELOP_NS + 0.1:.3f}n {{vdd-{COMMON_MODE_V}{sign}({half:.5f})}}",
                       f"{start + STEP_NS:.3f}n {{vdd-{COMMON_MODE_V}{sign}({half:.5f})}}"]
    lines += ["vbl bl_src 0 pwl(0 {vdd} " + " ".join(positive) + ")",
              "vblb blb_src 0 pwl(0 {vdd} " + " ".join(negative) + ")",
              "rbl bl_src bl0 2k", "rblb blb_src blb0 2k",
              "cbl bl0 0 21f", "cblb blb0 0 21f",
              "cbl1 bl1 0 21f", "cblb1 blb1 0 21f", ""]

    sense = deck.Waveform(0)
    for index in range(len(steps_mv())):
        start = index * STEP_NS
        sense.set(start + SENSE_NS, 1)
        sense.set(start + SENSE_NS + 1.0, 0)
    lines += deck.driver("sae", sense)
    lines += ["vpreb preb 0 {vdd}", "vysel0 ysel0 0 {vdd}", "vysel1 ysel1 0 0", "vwen wen 0 0",
              "vdin din 0 0", "vforce force 0 0", ""]
    lines += [".ic v(xslice.q)=0 v(xslice.qb)={vdd}", "",
              ".options method=gear reltol=1e-4 klu",
              f".tran 0.05n {len(steps_mv()) * STEP_NS:.3f}n", ""]
    lines += deck.control(["v(xslice.sa)", "v(xslice.sab)"])
    lines += ["wrdata offset.txt v(xslice.sa) v(xslice.sab)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = deck.command_includes()
    runs = [deck.launch(folder / "read", read_deck(includes)), deck.launch(folder / "offset", offset_deck(includes))]
    if any(process.wait() != 0 for process in runs):
        print(f"split: ngspice failed, see the run.log files under {folder}", file=sys.stderr)
        return 1

    try:
        table = waves.read(folder / "read" / "read.txt")
        time = table["time"] * 1e9
        vdd = float(np.median(table["v(vdd)"]))
        fall = deck.START_NS + deck.PERIOD_NS / 2
        value = split.split_at_sense(time, table["v(sae)"], table["v(bl0)"], table["v(blb0)"], vdd, fall)

        table = waves.read(folder / "offset" / "offset.txt")
        moments = [index * STEP_NS + SENSE_NS + 0.9 for index in range(len(steps_mv()))]
        decisions = split.decisions_at(table["time"] * 1e9, table["v(xslice.sa)"], table["v(xslice.sab)"], moments)
        offset = split.flip_point(steps_mv(), decisions) / 1e3
    except (waves.WaveError, split.SplitError, KeyError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"split_at_sae_mv = {value * 1e3:.2f}")
    print(f"offset_mv = {offset * 1e3:.2f}")
    print(f"offset_per_split = {offset / value:.5f}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
