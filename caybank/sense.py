"""Decks of the sense slice alone, its selected column driven to a set difference: the offset
bisection of the split and model benches, and the latch's regeneration runs of the model bench."""

import re
from pathlib import Path

from caybank import deck

# offset bisection on the difference between the selected bitlines, common mode 0.1 V below the
# supply as in a read. Each trial starts from the operating point, so no decision is left in the
# amplifier nodes, and keeps the run's mismatch sample.
RANGE_V = 0.05
BISECTIONS = 6
APPLY_NS = 0.1
SENSE_NS = 0.6
DECIDE_NS = 1.5
STOP_NS = 1.6
STEP_PS = 5
COMMON_MODE_V = 0.1

# regeneration runs, at these amplifier inputs above the offset found
REGENERATION_MV = (50.0, 10.0)


def offset_deck(includes, bisections=BISECTIONS, range_v=RANGE_V, regeneration=False):
    """The slice alone, its selected column driven to a difference that the control block bisects.
    With regeneration, the run then applies each input of REGENERATION_MV above the offset found and
    writes v(sae), v(xslice.sa) and v(xslice.sab) to regeneration_N.txt."""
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
        return [f"alterparam difference = {value}", "reset", f"tran {STEP_PS}p {STOP_NS}n",
                f"meas tran positive find v(xslice.sa) at={DECIDE_NS}n",
                f"meas tran negative find v(xslice.sab) at={DECIDE_NS}n",
                f"echo trial {value} $&positive $&negative",
                'set positive = "$&positive"', 'set negative = "$&negative"', "setplot const"]

    lines += [".control", "set num_threads=1"]
    if regeneration:
        lines += ["set wr_singlescale", "set wr_vecnames", "save v(sae) v(xslice.sa) v(xslice.sab)"]
    else:
        lines += ["save v(xslice.sa) v(xslice.sab)"]
    lines += trial(-range_v) + trial(range_v)
    lines += [f"let low = {-range_v}", f"let high = {range_v}", "let count = 0", f"while count < {bisections}",
              "let middle = (low + high) / 2", 'set middle = "$&middle"']
    lines += trial("$middle")
    lines += ["if $positive > $negative", "let high = middle", "else", "let low = middle", "end",
              "let count = count + 1", "end"]

    if regeneration:
        for index, above in enumerate(REGENERATION_MV):
            lines += [f"let input = (low + high) / 2 + {above / 1000}", 'set input = "$&input"',
                      "alterparam difference = $input", "reset", f"tran {STEP_PS}p {STOP_NS}n",
                      f"wrdata regeneration_{index}.txt v(sae) v(xslice.sa) v(xslice.sab)", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(text, seed):
    """A corner header of signoff with the kit's mismatch sections of the MOS models and a seed of
    its own, for the offset runs that a command bench makes at fixed seeds."""
    lines, swapped, seeded = [], 0, False
    for line in text.splitlines():
        found = re.match(r"(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+)\s*$", line, re.IGNORECASE)
        if found:
            section = found.group(2)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = found.group(1) + section
            swapped += 1
        elif re.match(r"\.options?\s+seed\s*=", line, re.IGNORECASE):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if swapped != 2:
        raise ValueError(f"the corner header has {swapped} MOS library lines, 2 expected")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def write_mismatch_header(header, seed, path):
    Path(path).write_text(mismatch_header(Path(header).read_text(), seed))
    return str(path)
