import numpy as np
import pytest

from caybank import sense

SCHEMATIC = """
.subckt sense_slice bl0 sa sab tail sae vdd vddp vss
* sense amplifier
xa1 sa sab tail vss sg13_lv_nmos w=1.6u l=0.25u     $ input pair
xa2 sab sa tail vss sg13_lv_nmos w=1.6u l=0.25u
xa3 sa sab vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa4 sab sa vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa5 tail sae vss vss sg13_lv_nmos w=2u l=0.13u
xnan nsa sa vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends sense_slice
"""

# the same pair as four fingers a side, drain and source swapped on some, as Magic extracts it
EXTRACTED = """
.subckt sense_slice bl0 sa sab vdd vddp vss
X1 tail sa sab vss sg13_lv_nmos ad=0.11p w=0.4u l=0.25u pre_layout=0
X2 sab sa tail vss sg13_lv_nmos w=0.4u l=0.25u
X3 tail sa sab vss sg13_lv_nmos w=0.4u
+ l=0.25u
X4 sab sa tail vss sg13_lv_nmos w=4e-7 l=2.5e-7
X5 sa sab tail vss sg13_lv_nmos w=0.4u l=0.25u m=2
X6 tail sab sa vss sg13_lv_nmos w=0.8u l=0.25u
X7 sab sa vddp vddp sg13_lv_pmos w=0.8u l=0.25u
X8 vddp sab sa vddp sg13_lv_pmos w=0.8u l=0.25u
.ends sense_slice
"""


def test_pair_sigma_of_the_schematic():
    sigma, model, areas = sense.pair_sigma_mv(SCHEMATIC)
    assert model == "sg13_lv_nmos"
    assert areas == pytest.approx([0.4, 0.4])
    assert sigma == pytest.approx(3.9 * np.sqrt(2) / np.sqrt(0.4))
    assert sigma == pytest.approx(8.72, abs=0.01)


def test_pair_sigma_of_fingers_and_copies():
    sigma, model, areas = sense.pair_sigma_mv(EXTRACTED)
    assert model == "sg13_lv_nmos"
    assert areas == pytest.approx([0.4, 0.4])
    assert sigma == pytest.approx(8.72, abs=0.01)


def test_pair_sigma_of_unequal_sides():
    text = SCHEMATIC.replace("xa2 sab sa tail vss sg13_lv_nmos w=1.6u", "xa2 sab sa tail vss sg13_lv_nmos w=3.2u")
    sigma, _, areas = sense.pair_sigma_mv(text)
    assert areas == pytest.approx([0.4, 0.8])
    assert sigma == pytest.approx(3.9 * np.sqrt(1 / 0.4 + 1 / 0.8))


def test_pair_sigma_refuses_a_netlist_without_the_pair():
    with pytest.raises(ValueError, match="no subcircuit"):
        sense.pair_sigma_mv(SCHEMATIC, subcircuit="slice_drive")
    with pytest.raises(ValueError, match="no cross-coupled sg13_lv_nmos pair"):
        sense.pair_sigma_mv(SCHEMATIC.replace("xa2 sab sa", "xa2 sab sb"))
    with pytest.raises(ValueError, match="not a number"):
        sense.pair_sigma_mv(SCHEMATIC.replace("w=1.6u l=0.25u     $ input pair", "w=1.6x2 l=0.25u"))


def test_spice_numbers():
    assert sense.spice_number("1.6u") == pytest.approx(1.6e-6)
    assert sense.spice_number("2.5e-7") == pytest.approx(2.5e-7)
    assert sense.spice_number("3MEG") == pytest.approx(3e6)
    assert sense.spice_number("2") == 2.0
    with pytest.raises(ValueError):
        sense.spice_number("u1")


def test_offset_sigma_takes_the_larger_in_either_order():
    samples = [-20.0, -10.0, 0.0, 10.0, 20.0]
    sampled = np.std(samples, ddof=1)
    assert sense.offset_sigma(samples, 8.72) == (pytest.approx(sampled), False)
    assert sense.offset_sigma(list(reversed(samples)), 8.72) == (pytest.approx(sampled), False)
    assert sense.offset_sigma([-1.0, 1.0, 0.0], 8.72) == (8.72, True)
    with pytest.raises(ValueError):
        sense.offset_sigma([1.0], 8.72)


def delay_read(sign, delay_ns, split_v=0.045, vdd=1.2):
    """Waves of one read of the delay deck: SAE crosses half the supply 0.05 ns after its ramp
    starts, and DOUT leaves the complement and reaches the 10% band around its level delay_ns later."""
    time = np.linspace(0.0, sense.DELAY_STOP_NS, 2801)
    sense_on = sense.DELAY_SENSE_NS + 0.05
    sae = vdd * np.clip((time - sense.DELAY_SENSE_NS) / 0.1, 0, 1)
    ramp = np.clip((time - (sense_on + delay_ns - 0.09)) / 0.1, 0, 1)
    dout = vdd * ramp if sign > 0 else vdd * (1 - ramp)
    return {"time": time * 1e-9, "v(vdd)": np.full_like(time, vdd), "v(sae)": sae,
            "v(xslice.sa)": np.full_like(time, vdd - 0.1 + sign * split_v / 2),
            "v(xslice.sab)": np.full_like(time, vdd - 0.1 - sign * split_v / 2), "v(dout)": dout}


def delay_tables(rise_ns=0.4, fall_ns=0.5):
    return {"rise": delay_read(1, rise_ns), "fall": delay_read(-1, fall_ns)}


def test_delays_of_a_known_read_pair():
    found = sense.delays(delay_tables())
    assert found["rise"][0] == pytest.approx(0.4, abs=2e-3)
    assert found["fall"][0] == pytest.approx(0.5, abs=2e-3)
    assert found["rise"][1] == pytest.approx(45.0, abs=0.1)
    assert found["fall"][1] == pytest.approx(45.0, abs=0.1)


def test_delays_refuse_a_dout_that_never_moves():
    tables = delay_tables()
    tables["rise"]["v(dout)"] = np.zeros_like(tables["rise"]["time"])
    with pytest.raises(ValueError, match="never settled"):
        sense.delays(tables)


def test_delays_refuse_a_dout_that_starts_at_its_level():
    tables = delay_tables()
    tables["fall"]["v(dout)"] = np.zeros_like(tables["fall"]["time"])
    with pytest.raises(ValueError, match="not at the complement"):
        sense.delays(tables)


def test_delays_refuse_a_read_without_sae():
    tables = delay_tables()
    tables["fall"]["v(sae)"] = np.zeros_like(tables["fall"]["time"])
    with pytest.raises(ValueError, match="SAE never rose"):
        sense.delays(tables)


def test_offset_deck_centred_without_end_trials():
    text = sense.offset_deck(["header"], bisections=5, range_v=0.04, center_v=-0.005, bracket=False)
    assert "let low = -0.045" in text and "let high = 0.035" in text
    assert "alterparam difference = -0.045" not in text and "while count < 5" in text
    default = sense.offset_deck(["header"])
    assert "alterparam difference = -0.05" in default and "alterparam difference = 0.05" in default


def test_delay_deck_reads_one_then_zero():
    text = sense.delay_deck(["header"], 0.6)
    assert "vbl bl_src 0 pwl(0 {vdd} 0.3n {vdd} 0.400n {vdd-0.1+read*0.025})" in text
    assert text.index("alterparam read = 1") < text.index("wrdata delay_rise.txt") < text.index("alterparam read = -1")
    assert text.index("alterparam read = -1") < text.index("wrdata delay_fall.txt")
    assert ".ic v(xslice.q)={(1-read)/2*vdd} v(xslice.qb)={(1+read)/2*vdd} v(dout)={(1-read)/2*vdd}" in text
