import numpy as np
import pytest

from caybank import split


def test_flip_point_of_a_bisection():
    trials = [(-0.05, 0), (0.05, 1), (0.0, 1), (-0.025, 0), (-0.0125, 1), (-0.01875, 0)]
    assert split.flip_point(trials) == pytest.approx(-0.015625)


def test_flip_point_in_either_order_and_sign():
    trials = [(0.004, 1), (0.002, 0), (-0.01, 0), (0.03, 1)]
    assert split.flip_point(trials) == pytest.approx(0.003)
    assert split.flip_point(list(reversed(trials))) == pytest.approx(0.003)


def test_flip_point_refuses_no_bracket_and_two_thresholds():
    for trials in ([(0.0, 0), (0.01, 0)], [(0.0, 1), (0.01, 1)], [(0.0, 1), (0.01, 0)], [(0.0, 0), (0.01, 1), (0.02, 0)]):
        with pytest.raises(split.SplitError):
            split.flip_point(trials)


def test_flip_point_refuses_garbled_decisions():
    with pytest.raises(split.SplitError):
        split.flip_point([(0.0, 0), (0.01, 2)])


def test_trials_from_log():
    text = "noise\ntrial -0.05 0.1 1.1\ntrial 0.05 1.08 0.02\nother 1 2\n"
    assert split.trials_from_log(text) == [(-0.05, 0), (0.05, 1)]
    with pytest.raises(split.SplitError):
        split.trials_from_log("trial 0.01 1.0\n")
    with pytest.raises(split.SplitError):
        split.trials_from_log("trial 0.01 x 1.0\n")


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
