import importlib.util
import math
import os
import re

import pytest

from caybank import sizing
from caybank import tables as sweeps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "netlist")
DEVICE = re.compile(r"^(x\S+)\s[^$]*?\bw=([0-9.]+)u\s+l=([0-9.]+)u")
CAPACITOR = re.compile(r"^(c\S+)\s+\S+\s+\S+\s+([0-9.]+)f\b")


def netlist_elements(name):
    devices, capacitors = {}, {}
    with open(os.path.join(NETLIST, name)) as handle:
        for line in handle:
            match = DEVICE.match(line)
            if match:
                assert match[1] not in devices, f"{name}: {match[1]} twice"
                devices[match[1]] = (float(match[2]), float(match[3]))
            match = CAPACITOR.match(line)
            if match:
                capacitors[match[1]] = float(match[2])
    return devices, capacitors


@pytest.fixture(scope="module")
def checked_in():
    tables = sizing.load_tables()
    return tables, sizing.size(tables)


# synthetic tables with known answers: gate capacitance (offset + vgs) fF/um at l=0.13,
# inverter delay 20 + 25 FO + 10 wn ps, rise 5 ps slower than fall

CAP_OFFSET = {sweeps.DEVICES[0]: 1.0, sweeps.DEVICES[1]: 0.5}


def synthetic_text():
    gmid = [sweeps.GMID_HEADER]
    for device in sweeps.DEVICES:
        for length in sweeps.GMID_LENGTHS_UM:
            for mv in sweeps.GMID_VGS_MV:
                vgs = mv / 1000
                cap = (CAP_OFFSET[device] + vgs) * length / 0.13
                current = 100 * vgs
                ft = current * 2.0 / (2 * math.pi * cap)
                gmid.append(["ss_cold", device, f"{length:g}", f"{vgs:.2f}", repr(current), "2.0", repr(ft)])
    inverters = [sweeps.INVERTER_HEADER]
    for wn in sweeps.INVERTER_WN_UM:
        for fanout in sweeps.FANOUTS:
            fall = 20 + 25 * fanout + 10 * wn
            inverters.append(["ss_cold", f"{wn:g}", f"{2 * wn:g}", str(fanout), repr(fall), repr(fall + 5),
                              repr(fall + 2.5)])
    gates = [sweeps.GATE_HEADER]
    for cell in (sweeps.NAND2, sweeps.NOR2):
        for pin in cell.pins:
            gates.append(["ss_cold", cell.name, pin, f"{cell.wn_um:g}", f"{cell.wp_um:g}", "4", "200", "210", "205"])
    return {name: "".join(",".join(row) + "\n" for row in rows)
            for name, rows in (("gmid.csv", gmid), ("inverter_delay.csv", inverters), ("gate_delay.csv", gates))}


def write_tables(folder, name=None, edit=None):
    texts = synthetic_text()
    if name:
        texts[name] = edit(texts[name])
    for table, text in texts.items():
        with open(os.path.join(folder, table), "w") as handle:
            handle.write(text)
    return str(folder)


@pytest.fixture
def synthetic(tmp_path):
    return sizing.Tables(write_tables(tmp_path))


# the netlists carry the sizes

def test_sizes_match_the_netlists(checked_in):
    _, result = checked_in
    parsed = {}
    wrong = []
    for (name, instance), (width, length) in sorted(result.sizes.items()):
        if name not in parsed:
            parsed[name] = netlist_elements(name)[0]
        devices = parsed[name]
        if instance not in devices:
            wrong.append(f"{name}: no {instance}")
        elif devices[instance] != pytest.approx((width, length)):
            wrong.append(f"{name}: {instance} is w={devices[instance][0]:g} l={devices[instance][1]:g}, "
                         f"sizing gives w={width:g} l={length:g}")
    assert not wrong, "\n".join(wrong)


def test_every_row_and_predecoder_device_is_covered(checked_in):
    _, result = checked_in
    for name in ("row_decoder.sp", "predecoder.sp"):
        devices = netlist_elements(name)[0]
        unsized = [instance for instance in devices if (name, instance) not in result.sizes]
        if name == "row_decoder.sp":
            unsized = [instance for instance in unsized if not instance.startswith("xk")]
        assert not unsized, f"{name}: {unsized}"


def test_loads_taken_from_other_blocks_match_the_netlists():
    for part in sizing.FIXED_PARTS + (sizing.SENSE_PAIR,):
        devices = netlist_elements(part.netlist)[0]
        assert devices[part.instance] == pytest.approx((part.width_um, part.length_um)), part
    for wire in sizing.WIRES:
        capacitors = netlist_elements(wire.netlist)[1]
        assert capacitors[wire.instance] == pytest.approx(wire.ff), wire


def test_row_decoder_is_as_generated():
    path = os.path.join(NETLIST, "gen_row_decoder.py")
    spec = importlib.util.spec_from_file_location("gen_row_decoder", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    with open(os.path.join(NETLIST, "row_decoder.sp")) as handle:
        assert handle.read() == module.netlist()


def test_carried_widths_state_a_reason_and_differ_from_the_rule(checked_in):
    _, result = checked_in
    for key, entry in sizing.CARRIED_AGAINST_RULE.items():
        assert entry.reason
        # once the rule gives the netlist width, the entry must go
        assert result.rule_widths[key] != pytest.approx(entry.width_um), key
    for key, entry in sizing.TRIMMED.items():
        assert "trimmed" in entry.reason
        assert result.rule_widths[key] is None


def test_every_stage_has_a_load_fanout_and_delay(checked_in):
    _, result = checked_in
    for key, stage in result.stages.items():
        assert stage.load_ff > 0 and stage.fanout > 0, key
        if key not in ("xwnp3", "xrwa"):
            assert 10 < stage.delay_ps < 400, key
    # both stacks drive loads past the table and are timed in simulation
    assert result.stages["xwnp3"].delay_ps is None
    assert result.stages["xrwa"].delay_ps is None


def test_sense_pair_meets_the_offset_target(checked_in):
    _, result = checked_in
    sense = result.sense
    assert sense["area_um2"] == pytest.approx(0.4)
    assert sense["sigma_mv"] == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(0.4))
    assert sense["sigma_mv"] <= sizing.OFFSET_SIGMA_MV
    assert sense["least_area_um2"] == pytest.approx(0.3042)
    assert 1 < sense["gm_over_id"] < 30


def test_report_runs_on_the_checked_in_tables(capsys):
    assert sizing.main([]) == 0
    out = capsys.readouterr().out
    assert "wlen rise (xwlp)" in out and "xsen: 1.5 um" in out


# arithmetic with known answers

def test_gate_capacitance_between_two_rows(synthetic):
    # 1.08 V lies between the 1.05 and 1.10 rows
    assert synthetic.gate_cap(sizing.NMOS) == pytest.approx(2.08)
    assert synthetic.gate_cap(sizing.PMOS) == pytest.approx(1.58)
    assert synthetic.gate_cap(sizing.NMOS, 0.35) == pytest.approx(0.5 * 2.08 * 0.2 / 0.13 + 0.5 * 2.08 * 0.5 / 0.13)


def test_inverter_delay_between_two_rows(synthetic):
    assert synthetic.inverter_delay(0.6, 3, "fall") == pytest.approx(20 + 75 + 6)
    assert synthetic.inverter_delay(0.45, 3, "rise") == pytest.approx(20 + 75 + 4.5 + 5)
    assert synthetic.inverter_delay(0.6, 0.5, "fall") == pytest.approx(synthetic.inverter_delay(0.6, 1, "fall"))
    assert synthetic.inverter_delay(0.6, 9, "fall") is None


def test_gate_delay_scales_with_the_inverter(synthetic):
    ratio = (20 + 25 * 6 + 6) / (20 + 25 * 4 + 6)
    assert synthetic.gate_delay(sweeps.NAND2, "a", 6, "fall") == pytest.approx(200 * ratio)


def test_fanout_from_a_load_and_a_width(synthetic):
    inverter = 2.08 + 2 * 1.58
    assert synthetic.inverter_cap(1.0) == pytest.approx(inverter)
    assert sizing.fanout(synthetic, 4 * inverter, 1.0, sizing.NMOS) == pytest.approx(4)
    assert sizing.fanout(synthetic, 4 * inverter, 4.0, sizing.NMOS, stack=4) == pytest.approx(4)
    assert sizing.width_for_fanout(synthetic, 4 * inverter, 4, sizing.NMOS) == pytest.approx(1.0)


def test_pmos_counts_as_the_inverter_of_half_its_width(synthetic):
    inverter = synthetic.inverter_cap(1.0)
    assert sizing.fanout(synthetic, 12 * inverter, 6.0, sizing.PMOS) == pytest.approx(4)
    assert sizing.width_for_fanout(synthetic, 12 * inverter, 4, sizing.PMOS) == pytest.approx(6.0)


def test_word_line_counts_both_access_devices_of_every_cell(checked_in):
    tables, result = checked_in
    assert sizing.COLUMNS * sizing.ACCESS_PER_CELL == 32
    expected = 32 * 0.2 * tables.gate_cap(sizing.NMOS) + 16.1
    assert result.stages["xh"].load_ff == pytest.approx(expected)
    assert result.sizes["control.sp", "xrwg"][0] == pytest.approx(6.4)


def test_widths_round_as_the_netlists_do():
    assert sizing.round_width(6.07) == 6.0
    assert sizing.round_width(1.69) == 1.5
    assert sizing.round_width(2.25) == 2.5
    assert sizing.round_width(0.97) == 1.0
    assert sizing.round_width(0.71) == 0.7
    assert sizing.round_width(0.24) == 0.3


# broken tables

def drop_line(fragment):
    return lambda text: "".join(line for line in text.splitlines(True) if fragment not in line)


def change_line(fragment, old, new):
    return lambda text: "".join(line.replace(old, new) if fragment in line else line for line in text.splitlines(True))


BROKEN = {
    "gmid row missing": ("gmid.csv", drop_line("sg13_lv_nmos,0.13,1.10,")),
    "gmid current garbled": ("gmid.csv", change_line("sg13_lv_pmos,0.13,1.05,", ",105.0,", ",1O5.0,")),
    "gmid row cut short": ("gmid.csv", change_line("sg13_lv_nmos,0.2,0.60,", ",2.0,", ",")),
    "gmid row twice": ("gmid.csv", lambda text: text + text.splitlines(True)[5]),
    "inverter row missing": ("inverter_delay.csv", drop_line("ss_cold,0.6,1.2,4,")),
    "inverter delay negative": ("inverter_delay.csv", change_line("ss_cold,1.2,2.4,8,", ",8,", ",8,-")),
    "inverter wp not twice wn": ("inverter_delay.csv", change_line("ss_cold,0.3,", "0.3,0.6,", "0.3,0.3,")),
    "gate row missing": ("gate_delay.csv", drop_line("nor2,b")),
    "gate delay nan": ("gate_delay.csv", change_line("nand2,a", ",200,", ",nan,")),
    "gate header changed": ("gate_delay.csv", lambda text: text.replace("tphl_ps", "tphl", 1)),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_fails(tmp_path, case):
    name, edit = BROKEN[case]
    folder = write_tables(tmp_path, name, edit)
    assert open(os.path.join(folder, name)).read() != synthetic_text()[name]
    with pytest.raises(sizing.TableError):
        sizing.Tables(folder)


def test_missing_table_fails_the_command(tmp_path, capsys):
    folder = write_tables(tmp_path)
    os.remove(os.path.join(folder, "gate_delay.csv"))
    assert sizing.main(["--tables", folder]) == 1
    assert "gate_delay.csv" in capsys.readouterr().err
