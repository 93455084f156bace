import numpy as np
import pytest

from caybank import write

TIME = np.linspace(0, 10, 1001)


def pulse(start, stop):
    return np.where((TIME > start) & (TIME < stop), 1.2, 0.0)


def test_margin_is_word_line_close_less_the_flip():
    node = np.where(TIME > 5.3, 1.2, 0.0)
    margin = write.margin(TIME, pulse(5, 6), node, 1.2 - node, 1.2, 4, 9, rising=True)
    assert margin == pytest.approx(0.7, abs=0.02)


def test_margin_follows_the_written_direction():
    node = np.where(TIME > 5.3, 0.0, 1.2)
    assert write.margin(TIME, pulse(5, 6), node, 1.2 - node, 1.2, 4, 9, rising=False) == pytest.approx(0.7, abs=0.02)
    assert write.margin(TIME, pulse(5, 6), node, 1.2 - node, 1.2, 4, 9, rising=True) == pytest.approx(-1.0, abs=0.02)


def test_late_flip_is_negative():
    node = np.where(TIME > 6.4, 1.2, 0.0)
    assert write.margin(TIME, pulse(5, 6), node, 1.2 - node, 1.2, 4, 9, rising=True) == pytest.approx(-0.4, abs=0.02)


def test_missing_word_line_fails():
    node = np.where(TIME > 5.3, 1.2, 0.0)
    with pytest.raises(write.WriteError):
        write.margin(TIME, np.zeros_like(TIME), node, 1.2 - node, 1.2, 4, 9, rising=True)
