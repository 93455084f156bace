import numpy as np
import pytest

from caybank import access, timing

TIME = np.linspace(0.0, 4.0, 4001)


def test_bitline_drop_follows_the_lower_line_in_either_order():
    falling = 1.2 - np.clip((TIME - 1.0) * 0.1, 0, 0.15) - np.clip((TIME - 2.0) * 0.1, 0, 0.05)
    steady = np.full_like(TIME, 1.2)
    assert access.bitline_drop(TIME, 1.5, 3.5, falling, steady) == pytest.approx(0.15, abs=1e-6)
    assert access.bitline_drop(TIME, 1.5, 3.5, steady, falling) == pytest.approx(0.15, abs=1e-6)
    # the fall after the precharge begins is not counted
    assert access.bitline_drop(TIME, 1.5, 2.0, falling, steady) == pytest.approx(0.05, abs=1e-6)


def test_bitline_drop_of_a_rising_line_is_zero():
    rising = 1.0 + np.clip((TIME - 1.0) * 0.1, 0, 0.2)
    assert access.bitline_drop(TIME, 1.5, 3.5, rising, np.full_like(TIME, 1.2)) == 0.0


def test_bitline_drop_refuses_an_empty_window():
    with pytest.raises(timing.TimingError):
        access.bitline_drop(TIME, 5.0, 6.0, TIME, TIME)


def pulse(rise, fall):
    return 1.2 * (np.clip((TIME - rise) * 10, 0, 1) - np.clip((TIME - fall) * 10, 0, 1))


def test_wordline_lag_signs_rise_and_fall():
    late, early = access.wordline_lag(TIME, pulse(1.02, 1.30), pulse(1.00, 1.35), 1.2, 0.5)
    assert late == pytest.approx(0.02, abs=1e-6)
    assert early == pytest.approx(-0.05, abs=1e-6)
    late, early = access.wordline_lag(TIME, pulse(1.00, 1.35), pulse(1.02, 1.30), 1.2, 0.5)
    assert late == pytest.approx(-0.02, abs=1e-6)
    assert early == pytest.approx(0.05, abs=1e-6)


def test_wordline_lag_refuses_a_line_that_never_falls():
    with pytest.raises(timing.TimingError):
        access.wordline_lag(TIME, np.clip((TIME - 1.0) * 10, 0, 1.2), pulse(1.0, 1.3), 1.2, 0.5)
