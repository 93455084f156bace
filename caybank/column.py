"""Decks of one slice on its two columns of the drawn array, driven by the real control, registers,
predecoders and word-line driver: the split and write benches."""

from caybank import deck

ROWS = 16
COLUMNS = 16
SELECTED_ROW = 15
ARRAY = "xarray"
PINS = ("clk", "ce", "we", "addr0", "addr1", "addr2", "addr3", "addr4", "din", "sleep")


# the latch enable's net is not called le, which ngspice's expressions read as an operator
def circuit():
    lines = ["xsleep sleep vddp ready clamp force vdd 0 sleep_ctrl",
             "xcontrol clk ck ckb ce we addr0 ready preb wlen sae renb ysel0 ysel1 wen vdd vddp 0 control",
             "xclock clk ck ckb vddp 0 register_clock"]
    lines += [f"xra{bit} addr{bit} ck ckb ra{bit} vddp 0 dff" for bit in range(1, 5)]
    lines += ["xrd din ck ckb rd vddp 0 dff",
              "xrow ra1 ra2 ra3 ra4 wlen clamp " + " ".join(f"wl{row}" for row in range(ROWS)) + " vdd vddp 0 row_decoder",
              "xdrive preb ysel0 ysel1 sae renb force pg ys0 ysb0 ys1 ysb1 iso latch_enable vdd 0 slice_drive",
              "xslice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso latch_enable sae wen rd dout vdd vddp 0 sense_slice",
              "xload q qn clk dout vbench vbench 0 sg13g2_dfrbp_1", ""]
    lines.append("* the other seven slices load the control lines as in the macro, their bitlines held at the supply")
    lines += [f"xslice{index} vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso latch_enable sae wen rd dout{index} vdd vddp 0 sense_slice"
              for index in range(1, 8)]
    lines.append("")
    lines.append("* the whole array, the bitlines of the other columns held at the supply")
    held = ["vdd"] * (COLUMNS - 2)
    lines.append(f"{ARRAY} " + " ".join([f"wl{row}" for row in range(ROWS)] + ["bl0", "bl1"] + held + ["blb0", "blb1"] + held)
                 + " vdd 0 array")
    lines.append("* the control lines' wire loads of the macro")
    lines += macro_wire_loads()
    return lines + [""]


def macro_wire_loads():
    """The wire capacitors of the macro's top level, which name the same nets as a column deck."""
    text = (deck.ROOT / "netlist" / "caybank.sp").read_text()
    return [line.split("$")[0].strip().replace(" vss ", " 0 ") for line in text.splitlines() if line.startswith("cw")]


def pins(operations):
    """Pin levels for a list of ("read",) or ("write", bit) accesses to word 30 (row 15, column 0),
    one a cycle from the edge at START_NS."""
    waves = {name: deck.Waveform(0) for name in PINS}
    for index, operation in enumerate(operations):
        edge = deck.START_NS + index * deck.PERIOD_NS
        levels = {"ce": 1, "addr1": 1, "addr2": 1, "addr3": 1, "addr4": 1, "addr0": 0,
                  "we": int(operation[0] == "write"), "din": operation[1] if operation[0] == "write" else 0}
        for name, level in levels.items():
            waves[name].set(max(edge - deck.SETUP_NS, deck.EDGE_NS), level)
        waves["clk"].set(edge - deck.EDGE_NS / 2, 1)
        waves["clk"].set(edge + deck.PERIOD_NS / 2 - deck.EDGE_NS / 2, 0)
    lines = []
    for name, wave in waves.items():
        lines += deck.driver(name, wave)
    return lines + [""]


def start_state(selected, others, asleep=False, dout=0):
    """The stored value of every cell that a column deck holds, and the .ic lines of those cells, the
    mode (awake or asleep), the precharged bitlines and the output latches. selected is the value of
    the accessed cell, others that of every other cell of both columns (the other columns hold 1), and
    dout the level that the slice's output latch starts at; the other seven hold 0."""
    cells = {f"{ARRAY}.xr{row}c{column}": selected if (row, column) == (SELECTED_ROW, 0) else others if column < 2 else 1
             for row in range(ROWS) for column in range(COLUMNS)}

    nodes = deck.mode_state("", asleep=asleep)
    nodes.update({name: True for name in ("bl0", "bl1", "blb0", "blb1")})
    nodes.update(deck.latch_state("xslice", "dout", dout))
    for index in range(1, 8):
        nodes.update(deck.latch_state(f"xslice{index}", f"dout{index}", 0))

    return cells, [deck.cell_ic(cell, value) for cell, value in cells.items()] + deck.ic_lines(nodes)


def column_deck(title, includes, operations, selected, others, saves, output, stop=None, dout=0):
    """A deck of the column circuit running operations from start_state(selected, others, dout=dout).
    The deck starts from initial conditions (uic), awake, and fails if its start state changes in the
    lead-in."""
    cells, initial = start_state(selected, others, dout=dout)
    wordlines = [f"wl{row}" for row in range(ROWS)]

    lines = [title] + [f".include {path}" for path in includes]
    lines += ["", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]
    lines += circuit() + pins(operations) + initial
    if stop is None:
        stop = deck.START_NS + len(operations) * deck.PERIOD_NS
    lines += ["", deck.RECIPES["timing"].options, f".tran 0.05n {stop:.3f}n uic", ""]
    lines += deck.control(list(dict.fromkeys(list(saves) + deck.start_saves(cells, wordlines))))
    lines += deck.start_check(cells, wordlines)
    lines += [f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"
