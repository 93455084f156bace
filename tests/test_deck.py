import os

import pytest

from caybank import deck


def levels_at(wave, time):
    level = wave.points[0][1]
    for point_time, point_level in wave.points:
        if point_time <= time:
            level = point_level
    return level


def test_write_is_presented_before_its_rising_edge():
    waves = deck.pin_waveforms([("idle",), ("write", 5, 0x81)])
    edge = deck.rise_time(1)
    assert edge == pytest.approx(13.0)
    before, after = edge - deck.SETUP_NS - 0.5, edge - 0.2
    for name, level in (("ce", 1), ("we", 1), ("addr0", 1), ("addr1", 0), ("addr2", 1), ("din0", 1), ("din7", 1), ("din3", 0)):
        assert levels_at(waves[name], after) == level, name
        assert levels_at(waves["ce"], before) == 0


def test_clock_rises_on_the_edge_and_falls_half_a_period_later():
    waves = deck.pin_waveforms([("idle",), ("read", 3)])
    clock = waves["clk"]
    assert levels_at(clock, deck.rise_time(1) + 0.1) == 1
    assert levels_at(clock, deck.fall_time(1) + 0.1) == 0
    assert levels_at(clock, deck.rise_time(1) - 0.2) == 0


def test_asleep_access_is_presented_and_gap_holds_the_clock():
    operations = [("asleep", 7, 0xFF, True), ("gap", 100.0), ("idle",)]
    waves = deck.pin_waveforms(operations)
    assert levels_at(waves["we"], deck.START_NS - 0.2) == 1
    assert deck.starts(operations) == [deck.START_NS, deck.START_NS + 10, deck.START_NS + 110, deck.START_NS + 120]
    assert levels_at(waves["clk"], deck.START_NS + 50) == 0


def test_overlapping_pin_changes_fail():
    wave = deck.Waveform(0)
    wave.set(1.0, 1)
    with pytest.raises(ValueError):
        wave.set(1.05, 0)


def test_sample_times_only_for_reads():
    operations = [("idle",), ("read", 1), ("write", 2, 3), ("read", 4)]
    assert deck.sample_times(operations) == pytest.approx([deck.rise_time(1) + 9.8, deck.rise_time(3) + 9.8])


def test_cell_states_reads_levels_and_refuses_garbled_lines():
    text = "noise\ncell xmacro.xarray.xr0c0 0.93\ncell xmacro.xarray.xr0c1 -0.97\ncell xmacro.xarray.xr0c2 0.2\n"
    assert deck.cell_states(text) == {"xmacro.xarray.xr0c0": 1, "xmacro.xarray.xr0c1": 0, "xmacro.xarray.xr0c2": None}
    for garbled in ("cell xmacro.xarray.xr0c0\n", "cell xmacro.xarray.xr0c0 high\n"):
        with pytest.raises(deck.SimulationError):
            deck.cell_states(garbled)


def test_changed_cells_names_a_flipped_a_missing_and_an_undecided_cell():
    from caybank import patterns
    words = patterns.checkerboard()
    states = dict(deck.macro_cells(words))
    assert deck.changed_cells(states, words) == []
    flipped = "xmacro.xarray.xr3c5"
    states[flipped] = 1 - states[flipped]
    del states["xmacro.xarray.xr15c15"]
    states["xmacro.xarray.xr0c0"] = None
    assert sorted(deck.changed_cells(states, words)) == sorted([flipped, "xmacro.xarray.xr15c15", "xmacro.xarray.xr0c0"])


def test_start_check_tests_each_cell_in_its_own_direction(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lines = deck.start_check({"a": 1, "b": 0}, ["wl0"])
    one = [line for line in lines if "v(a_q)" in line][0]
    zero = [line for line in lines if "v(b_q)" in line][0]
    assert "vecmin" in one and "lt 0.5 * supply" in one
    assert "vecmax" in zero and "gt -0.5 * supply" in zero
    assert any("v(wl0)" in line and "gt 0.1" in line for line in lines)
    assert lines[-3:] == ["if changed > 0", "echo Error: the start state changed in the lead-in", "end"]


def test_mode_state_of_sleep_and_wake():
    awake = deck.mode_state("xmacro.", asleep=False)
    asleep = deck.mode_state("xmacro.", asleep=True)
    assert awake["xmacro.vddp"] and not asleep["xmacro.vddp"]
    assert awake["xmacro.ready"] and not asleep["xmacro.ready"]
    assert asleep["xmacro.force"] and asleep["xmacro.clamp"] and not awake["xmacro.force"]
    assert awake["xmacro.xrow.wlb7"] and "xmacro.xrow.wlb7" not in asleep
    assert deck.ic_lines({"a": True, "b": False}) == [".ic v(a)={vdd}", ".ic v(b)=0"]


def test_function_pins_through_a_resistor_and_timing_pins_through_a_buffer():
    wave = deck.Waveform(0)
    wave.set(1.0, 1)
    resistive = deck.driver("ce", wave, buffered=False)
    buffered = deck.driver("ce", wave, buffered=True)
    assert resistive[1] == f"rce_src ce_src ce {deck.PIN_OHMS}"
    assert buffered[1].endswith("sg13g2_buf_4")
    assert not deck.RECIPES["function"].buffered_pins and deck.RECIPES["timing"].buffered_pins
    assert "reltol" not in deck.RECIPES["function"].options


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: stops with a time step too small unless the deck carries the rerun option
if grep -q "{marker}" deck.sp; then echo "No. of Data Rows : 10"; exit 0; fi
echo "doAnalyses: TRAN:  Timestep too small; time = 5.28857e-07"
exit {code}
"""


def fake_ngspice(tmp_path, monkeypatch, marker, code=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(marker=marker, code=code))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_a_deck_that_stops_is_rerun_once_with_the_tighter_truncation_tolerance(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, deck.RERUN_OPTION)
    folder = tmp_path / "run"
    assert deck.run(folder, "title\n.options method=gear klu\n.end\n") == 1
    assert (folder / "first.log").is_file()
    assert f".options {deck.RERUN_OPTION} method=gear" in (folder / "deck.sp").read_text()


def test_a_rerun_that_stops_again_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "never in a deck")
    with pytest.raises(deck.SimulationError, match="rerun"):
        deck.run(tmp_path / "run", "title\n.options method=gear klu\n.end\n")


def test_other_errors_are_not_rerun(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt'\nexit 0\n")
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(deck.SimulationError, match="unknown subckt|Error"):
        deck.run(tmp_path / "run", "title\n.options method=gear klu\n.end\n")
    assert not (tmp_path / "run" / "first.log").exists()


def test_flat_array_tells_the_extracted_array_from_the_schematic(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt bitcell wl bl blb vdd vss\n.ends\n.subckt array wl0 bl0 blb0 vdd vss\n"
                         "xr0c0 wl0 bl0 blb0 vdd vss bitcell\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt array wl0 bl0 blb0 vdd vss\n"
                         "X0 xr0c0_q wl0 bl0 vss sg13_lv_nmos w=0.2u l=0.13u\n.ends\n")
    assert not deck.flat_array(str(schematic))
    assert deck.flat_array(str(extracted))
    assert deck.flat_array(None)


def test_flat_array_refuses_a_netlist_without_a_whole_array(tmp_path):
    for text in (".subckt other a b\n.ends\n", ".subckt array wl0 bl0\nX0 a b c d n\n"):
        path = tmp_path / "netlist.spice"
        path.write_text(text)
        deck.flat_array.cache_clear()
        with pytest.raises(deck.SimulationError):
            deck.flat_array(str(path))


def test_storage_names_follow_the_netlist(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt array wl0 vdd vss\nX0 xr0c0_q wl0 vss vss sg13_lv_nmos w=0.2u l=0.13u\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    assert deck.storage("xmacro.xarray.xr3c4", "qb") == "xmacro.xarray.xr3c4_qb"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt array wl0 vdd vss\nxr0c0 wl0 bl0 blb0 vdd vss bitcell\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    assert deck.storage("xmacro.xarray.xr3c4", "qb") == "xmacro.xarray.xr3c4.qb"
