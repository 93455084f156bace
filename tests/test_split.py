import numpy as np
import pytest

from caybank import split


def test_flip_point_between_bounding_steps():
    steps = np.arange(-5, 6) * 1e-3
    decisions = [0] * 8 + [1] * 3
    assert split.flip_point(steps, decisions) == pytest.approx(2.5e-3)


def test_flip_point_keeps_sign():
    steps = np.arange(-5, 6) * 1e-3
    assert split.flip_point(steps, [0, 0, 1] + [1] * 8) == pytest.approx(-3.5e-3)


def test_flip_point_refuses_no_change_two_changes_and_wrong_direction():
    steps = np.arange(4)
    for decisions in ([0, 0, 0, 0], [0, 1, 0, 1], [1, 1, 0, 0]):
        with pytest.raises(split.SplitError):
            split.flip_point(steps, decisions)


def test_flip_point_refuses_garbled_input():
    with pytest.raises(split.SplitError):
        split.flip_point([0, 2, 1], [0, 1, 1])
    with pytest.raises(split.SplitError):
        split.flip_point([0, 1, 2], [0, 1])


def test_split_at_sense_reads_the_difference_at_half_supply():
    time = np.linspace(0, 1e-9, 101)
    sense = np.clip((time - 0.5e-9) * 2.4e10, 0, 1.2)   # 0.6 V at 0.525 ns
    bitline = np.full_like(time, 1.2)
    bitline_bar = 1.2 - time * 4e8                        # 0.21 V down at 0.525 ns
    assert split.split_at_sense(time, sense, bitline, bitline_bar, 1.2, 0) == pytest.approx(0.21, rel=1e-3)
    assert split.split_at_sense(time, sense, bitline_bar, bitline, 1.2, 0) == pytest.approx(0.21, rel=1e-3)


def test_split_at_sense_fails_without_sense_enable():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(split.SplitError):
        split.split_at_sense(time, np.zeros(11), np.ones(11), np.ones(11), 1.2, 0)
