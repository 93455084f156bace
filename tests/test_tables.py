import csv
import io
import math
import os

import pytest

from caybank import tables


SMALL = dict(lengths_um=(0.13,), inverter_wn_um=(0.3,), fanouts=(1, 4), gates=True)
TINY = dict(corners=tables.CORNERS[:1], lengths_um=(0.13,), inverter_wn_um=(0.3,), fanouts=(1,), gates=False)


def rows(text):
    return list(csv.DictReader(io.StringIO(text)))


@pytest.fixture(scope="session")
def small_run():
    return tables.build_tables(**SMALL)


@pytest.fixture(scope="session")
def tiny_run():
    return tables.build_tables(**TINY)


def gmid_point(table, corner, device, vgs):
    for row in rows(table["gmid.csv"]):
        if (row["corner"], row["device"], row["l_um"], row["vgs_v"]) == (corner, device, "0.13", vgs):
            return {key: float(row[key]) for key in ("id_ua_per_um", "gm_over_id_per_v", "ft_ghz")}
    raise KeyError((corner, device, vgs))


# parsers

def test_empty_sweep_raises():
    with pytest.raises(tables.SimulationError):
        tables.parse_wrdata("", 3)


def test_truncated_sweep_raises():
    text = " v-sweep i(vs)\n 0.1 1e-6\n 0.2 2e-6\n 0.3 3e-6\n"
    assert len(tables.parse_wrdata(text, 3)["i(vs)"]) == 3
    with pytest.raises(tables.SimulationError):
        tables.parse_wrdata(text[:-8], 3)
    with pytest.raises(tables.SimulationError):
        tables.parse_wrdata(" v-sweep i(vs)\n 0.1 1e-6\n", 3)


def test_nan_sweep_raises():
    with pytest.raises(tables.SimulationError):
        tables.parse_wrdata(" v-sweep i(vs)\n 0.1 nan\n", 1)


def test_failed_measure_raises():
    assert tables.parse_measures("tplh_a1 2.5E-11\n", ["tplh_a1"]) == {"tplh_a1": 2.5e-11}
    for text in ("", "tplh_a1 \n", "tplh_a1 -2.5E-11\n", "tplh_a1 nan\n"):
        with pytest.raises(tables.SimulationError):
            tables.parse_measures(text, ["tplh_a1"])


def test_number_format():
    assert tables.format_number(0.0036129) == "0.003613"
    assert tables.format_number(150.44) == "150.4"
    assert tables.format_number(9.99996) == "10.00"
    assert tables.format_number(351.9) == "351.9"
    with pytest.raises(tables.SimulationError):
        tables.format_number(math.nan)


def test_ngspice_error_raises():
    netlist = "* broken\nx1 a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(tables.SimulationError):
        tables.run_ngspice(netlist, ["sweep.txt"], tables.default_kit_root())


def test_failed_run_writes_nothing(tmp_path):
    outdir = tmp_path / "out"
    assert tables.main([str(outdir), "--kit", str(tmp_path)]) != 0
    assert not outdir.exists() or not os.listdir(outdir)


# device tables

def test_nmos_gmid(small_run):
    weak = gmid_point(small_run, "tt", "sg13_lv_nmos", "0.20")
    strong = gmid_point(small_run, "tt", "sg13_lv_nmos", "1.20")
    assert 15 < weak["gm_over_id_per_v"] < 35
    assert 1 < strong["gm_over_id_per_v"] < 6
    assert 200 < strong["id_ua_per_um"] < 700
    assert 20 < strong["ft_ghz"] < 150


def test_pmos_gmid(small_run):
    weak = gmid_point(small_run, "tt", "sg13_lv_pmos", "0.20")
    strong = gmid_point(small_run, "tt", "sg13_lv_pmos", "1.20")
    assert 15 < weak["gm_over_id_per_v"] < 35
    assert 1 < strong["gm_over_id_per_v"] < 6
    assert 100 < strong["id_ua_per_um"] < 300


def test_current_rises_with_gate_voltage(small_run):
    for corner in ("tt", "ss_cold"):
        for device in tables.DEVICES:
            currents = [float(row["id_ua_per_um"]) for row in rows(small_run["gmid.csv"])
                        if row["corner"] == corner and row["device"] == device]
            assert len(currents) == len(tables.GMID_VGS_MV)
            assert all(a > 0 for a in currents)
            assert all(b > a for a, b in zip(currents, currents[1:]))


def test_cold_slow_corner_has_less_drive(small_run):
    for device in tables.DEVICES:
        tt = gmid_point(small_run, "tt", device, "1.20")
        ss = gmid_point(small_run, "ss_cold", device, "1.20")
        assert ss["id_ua_per_um"] < tt["id_ua_per_um"]


def test_ft_matches_ac_gate_current(tiny_run):
    netlist = "\n".join([
        "* ft check",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vd dd 0 0.6",
        "vs dd d 0",
        "vg g 0 dc 0.8 ac 1",
        "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cgg = imag(i(vg)) / (-2 * pi * 1e6)",
        'echo "cgg $&cgg" > measures.txt',
        ".endc",
        ".end",
    ]) + "\n"
    texts = tables.run_ngspice(netlist, ["measures.txt"], tables.default_kit_root())
    cgg = tables.parse_measures(texts["measures.txt"], ["cgg"])["cgg"]

    point = gmid_point(tiny_run, "tt", "sg13_lv_nmos", "0.80")
    gm = point["gm_over_id_per_v"] * point["id_ua_per_um"] * 1e-6
    assert point["ft_ghz"] * 1e9 == pytest.approx(gm / (2 * math.pi * cgg), rel=0.02)


# delay tables

def test_delay_rises_with_fanout(small_run):
    for corner in ("tt", "ss_cold"):
        delays = [float(row["tp_ps"]) for row in rows(small_run["inverter_delay.csv"])
                  if row["corner"] == corner]
        assert len(delays) == 2
        assert delays[1] > 1.5 * delays[0]


def test_cold_slow_corner_is_slower(small_run):
    for name in ("inverter_delay.csv", "gate_delay.csv"):
        table = rows(small_run[name])
        tt = [row for row in table if row["corner"] == "tt"]
        ss = [row for row in table if row["corner"] == "ss_cold"]
        assert len(tt) == len(ss) > 0
        for fast, slow in zip(tt, ss):
            for edge in ("tphl_ps", "tplh_ps", "tp_ps"):
                assert float(slow[edge]) > float(fast[edge])


def test_fo4_in_range(small_run):
    fo4 = {row["corner"]: float(row["tp_ps"]) for row in rows(small_run["inverter_delay.csv"])
           if row["fanout"] == "4"}
    assert 50 < fo4["tt"] < 130
    assert fo4["tt"] < fo4["ss_cold"] < 3 * fo4["tt"]


def test_edges_balanced(small_run):
    for row in rows(small_run["inverter_delay.csv"]):
        assert 0.7 < float(row["tphl_ps"]) / float(row["tplh_ps"]) < 1.4


def test_tp_is_mean_of_edges(small_run):
    for row in rows(small_run["inverter_delay.csv"]) + rows(small_run["gate_delay.csv"]):
        mean = (float(row["tphl_ps"]) + float(row["tplh_ps"])) / 2
        assert float(row["tp_ps"]) == pytest.approx(mean, rel=2e-3)


def test_rebuild_is_identical(tiny_run, tmp_path):
    tables.write_tables(tmp_path, tables.build_tables(**TINY))
    for name, text in tiny_run.items():
        assert (tmp_path / name).read_bytes() == text.encode("ascii")
