import numpy as np
import pytest

from caybank import snm
from caybank.snm import CurveError

VDD = 1.2


def inverter(switch, gain=2000.0, points=1201):
    x = np.linspace(0.0, VDD, points)
    y = np.clip(VDD / 2 - gain * (x - switch), 0.0, VDD)
    # a small slope keeps the curve falling strictly
    return x, y - 1e-6 * x


def test_known_square_of_step_inverters():
    forward = inverter(0.6)
    backward = inverter(0.6)
    assert snm.snm(forward, backward) == pytest.approx(0.6, abs=0.005)


def test_unequal_lobes_in_both_orders():
    forward = inverter(0.4)
    backward = inverter(0.7)
    upper, lower = snm.lobes(forward, backward)
    assert sorted([upper, lower]) == pytest.approx([0.4, 0.7], abs=0.005)
    assert snm.snm(forward, backward) == pytest.approx(0.4, abs=0.005)
    assert snm.snm(backward, forward) == pytest.approx(0.4, abs=0.005)


def test_finite_gain_shrinks_the_square():
    # gain 2 inverters switching at vdd/2: the square spans q from 0 to vdd/4
    forward = inverter(0.6, gain=2.0)
    backward = inverter(0.6, gain=2.0)
    assert snm.snm(forward, backward) == pytest.approx(0.3, abs=0.005)


def test_monostable_cell_has_no_margin():
    x = np.linspace(0.0, VDD, 601)
    weak = (x, VDD - 0.5 * x)
    assert snm.snm(weak, weak) == pytest.approx(0.0, abs=1e-9)


def test_rising_curve_is_refused():
    x = np.linspace(0.0, VDD, 101)
    with pytest.raises(CurveError):
        snm.snm((x, x), inverter(0.6))


def test_short_or_unequal_curves_are_refused():
    with pytest.raises(CurveError):
        snm.snm(([0.0, 1.0], [1.0, 0.0]), inverter(0.6))
    with pytest.raises(CurveError):
        snm.snm((np.linspace(0, 1, 10), np.linspace(1, 0, 11)), inverter(0.6))


def test_missing_and_garbled_files_fail(tmp_path):
    assert snm.main([str(tmp_path)]) == 1
    for condition in ("read", "hold"):
        for side in ("forward", "backward"):
            (tmp_path / f"{condition}_{side}.txt").write_text("v-sweep v(xcell.q)\n0 1.2\n0.1 nan\n")
    assert snm.main([str(tmp_path)]) == 1


def test_files_give_the_margin(tmp_path, capsys):
    x, y = inverter(0.5)
    for condition in ("read", "hold"):
        rows = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(x, y))
        (tmp_path / f"{condition}_forward.txt").write_text("v-sweep v(xcell.qb)\n" + rows + "\n")
        (tmp_path / f"{condition}_backward.txt").write_text("v-sweep v(xcell.q)\n" + rows + "\n")
    assert snm.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["read_snm_mv"]) == pytest.approx(500, abs=5)
    assert float(printed["hold_snm_mv"]) == pytest.approx(500, abs=5)
