"""Decks of the sense slice alone, its selected column driven to a set difference: the offset
bisection of the split and model benches, and the latch's regeneration runs of the model bench."""

import math
import re
from pathlib import Path

import numpy as np

from caybank import deck, timing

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

# sense-to-DOUT runs: a read of 1 and a read of 0, each from the operating point in precharge, with
# the bitlines held at this difference from the end of precharge to SAE
DELAY_SPLIT_MV = 50.0
DELAY_READS = ("rise", "fall")
DELAY_PRECHARGE_NS = 0.2
DELAY_APPLY_NS = 0.3
DELAY_SENSE_NS = 0.8
DELAY_STOP_NS = 2.8

# the kit's threshold mismatch, mV um over the square root of the gate area
MISMATCH_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}


def slice_lines(load_clock):
    """The slice and its drive with the read window held open, and a register on DOUT clocked by
    load_clock."""
    return ["vrenb renb 0 0",
            "xdrive preb ysel0 ysel1 sae renb force pg ys0 ysb0 ys1 ysb1 iso le vdd 0 slice_drive",
            "xslice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vdd 0 sense_slice",
            f"xload q qn {load_clock} dout vbench vbench 0 sg13g2_dfrbp_1"]


def offset_deck(includes, bisections=BISECTIONS, range_v=RANGE_V, regeneration=False, center_v=0.0, bracket=True):
    """The slice alone, its selected column driven to a difference that the control block bisects
    over center_v +- range_v. With bracket, the two ends are tried first, so that a log without a
    change of decision shows the offset outside the range. With regeneration, the run then applies
    each input of REGENERATION_MV above the offset found and writes v(sae), v(xslice.sa) and
    v(xslice.sab) to regeneration_N.txt."""
    lines = ["caybank sense amplifier offset, bisection of the input difference"]
    lines += [f".include {path}" for path in includes]
    lines += ["", ".param difference=0", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "",
              "* the read window held open, so sense enable alone shuts the isolation"]
    lines += slice_lines("sae") + [""]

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
    low, high = center_v - range_v, center_v + range_v
    if bracket:
        lines += trial(low) + trial(high)
    lines += [f"let low = {low}", f"let high = {high}", "let count = 0", f"while count < {bisections}",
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


def delay_deck(includes, window_ns, split_v=DELAY_SPLIT_MV / 1000):
    """The slice alone with its drive and register load, and the other seven slices on its control
    lines as in the macro. Two runs, each from the operating point in precharge: a read of 1 with DOUT
    rising from 0, and a read of 0 with DOUT falling from 1, the selected bitlines held split_v apart
    from the end of precharge and SAE high for window_ns. Each writes v(vdd), v(sae), v(xslice.sa),
    v(xslice.sab) and v(dout) to delay_rise.txt or delay_fall.txt."""
    lines = ["caybank sense amplifier, sense enable to DOUT at a set split"]
    lines += [f".include {path}" for path in includes]
    lines += ["", ".param read=1", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]
    lines += slice_lines("0")
    lines += [f"xslice{index} vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout{index} vdd vdd 0 sense_slice"
              for index in range(1, 8)]

    # read is 1 for the read of 1 and -1 for the read of 0
    apply, applied = f"{DELAY_APPLY_NS}n", f"{DELAY_APPLY_NS + 0.1:.3f}n"
    lines += ["", f"vbl bl_src 0 pwl(0 {{vdd}} {apply} {{vdd}} {applied} {{vdd-{COMMON_MODE_V}+read*{split_v / 2}}})",
              f"vblb blb_src 0 pwl(0 {{vdd}} {apply} {{vdd}} {applied} {{vdd-{COMMON_MODE_V}-read*{split_v / 2}}})",
              "rbl bl_src bl0 2k", "rblb blb_src blb0 2k",
              "cbl bl0 0 21f", "cblb blb0 0 21f", "cbl1 bl1 0 21f", "cblb1 blb1 0 21f", ""]
    precharge = deck.Waveform(0)
    precharge.set(DELAY_PRECHARGE_NS, 1)
    sense = deck.Waveform(0)
    sense.set(DELAY_SENSE_NS, 1)
    sense.set(DELAY_SENSE_NS + window_ns, 0)
    lines += deck.driver("preb", precharge) + deck.driver("sae", sense)
    lines += ["vysel0 ysel0 0 {vdd}", "vysel1 ysel1 0 0", "vwen wen 0 0", "vdin din 0 0", "vforce force 0 0", ""]

    # the slice's output latch starts at the complement of the bit read
    lines += [".ic v(xslice.q)={(1-read)/2*vdd} v(xslice.qb)={(1+read)/2*vdd} v(dout)={(1-read)/2*vdd}"]
    nodes = {}
    for index in range(1, 8):
        nodes.update(deck.latch_state(f"xslice{index}", f"dout{index}", 0))
    lines += deck.ic_lines(nodes) + ["", deck.RECIPES["timing"].options, ""]

    saves = ["v(vdd)", "v(sae)", "v(xslice.sa)", "v(xslice.sab)", "v(dout)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]
    for name, read in zip(DELAY_READS, (1, -1)):
        lines += [f"alterparam read = {read}", "reset", f"tran {STEP_PS}p {DELAY_STOP_NS}n",
                  f"wrdata delay_{name}.txt " + " ".join(saves), "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays(tables):
    """Sense-to-DOUT delays of the two reads of delay_deck from their waves ({"rise": table, "fall":
    table}): SAE at half the supply to DOUT within 10% of the supply of its level for good, with the
    amplifier-node split at that SAE (mV, positive in the direction read). A read whose DOUT does
    not start at the complement or never gets there raises ValueError."""
    found = {}
    for name in DELAY_READS:
        table = tables[name]
        time = table["time"] * 1e9
        vdd = float(table["v(vdd)"][0])
        sign = 1 if name == "rise" else -1
        sense_on = timing.crossing(time, table["v(sae)"], vdd / 2, 0.0, True)
        if sense_on is None:
            raise ValueError(f"SAE never rose in the read with DOUT to {name}")
        target = vdd if sign > 0 else 0.0
        before = float(np.interp(sense_on, time, table["v(dout)"]))
        if abs(before - (vdd - target)) > 0.1 * vdd:
            raise ValueError(f"DOUT was {before:.3f} V at SAE in the read with DOUT to {name}, not at the complement")
        arrival = timing.settle(time, table["v(dout)"], sense_on, float(time[-1]), target, 0.1 * vdd)
        if arrival is None:
            raise ValueError(f"DOUT never settled at {target:.2f} V in the read with DOUT to {name}")
        split = sign * float(np.interp(sense_on, time, table["v(xslice.sa)"] - table["v(xslice.sab)"]))
        found[name] = (arrival - sense_on, split * 1e3)
    return found


def pair_sigma_mv(text, subcircuit="sense_slice", first="sa", second="sab", model="sg13_lv_nmos"):
    """Offset sigma by hand of the amplifier's cross-coupled input pair in a netlist: the devices of
    that model with the gate on one node and a channel terminal on the other, summed over fingers and
    copies for each side, each side drawing its own threshold from the kit's coefficient. Returns the
    sigma in mV, the model and the gate area (um2) of each side."""
    sides = {first: 0.0, second: 0.0}
    for line in subcircuit_lines(text, subcircuit):
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6 or fields[5].lower() != model:
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        for node, other in ((first, second), (second, first)):
            if gate == other and node in (drain, source):
                sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
                sides[node] += spice_number(sizes["w"]) * spice_number(sizes["l"]) * spice_number(sizes.get("m", "1")) * 1e12
    areas = [sides[first], sides[second]]
    if not all(areas):
        raise ValueError(f"no cross-coupled {model} pair on {first} and {second} in {subcircuit}")
    coefficient = MISMATCH_MV_UM[model]
    return math.sqrt(sum(coefficient ** 2 / area for area in areas)), model, areas


def offset_sigma(samples_mv, hand_mv):
    """The sigma that a figure in offset sigmas divides by: the larger of the samples' sigma (n - 1)
    and the one by hand, and whether the hand estimate was the larger."""
    if len(samples_mv) < 2:
        raise ValueError("a sample sigma needs two samples or more")
    sampled = float(np.std(samples_mv, ddof=1))
    return (hand_mv, True) if hand_mv >= sampled else (sampled, False)


def subcircuit_lines(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, body = False, []
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif keyword.startswith(".ends") and inside:
            return body
        elif inside and not keyword.startswith("*"):
            body.append(line.split("$", 1)[0])
    raise ValueError(f"no subcircuit {name} in the netlist")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)
