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


def latch_waves(flip_latch):
    time = np.linspace(0, 2.0, 2001)
    sense = np.clip((time - 0.95) * 12, 0, 1.2)                  # half supply at 1.0
    enable = np.clip((time - 0.9) * 12, 0, 1.2) - np.clip((time - 1.55) * 12, 0, 1.2)   # falls through 0.6 at 1.6
    rising = np.clip((time - 1.1) * 6, 0, 1.2)                   # within 10% at 1.28
    falling = 1.2 - np.clip((time - 1.1) * 12, 0, 1.2)           # within 10% at 1.19
    latch, latch_bar = (rising, falling) if flip_latch else (falling, rising)
    return time, sense, enable, latch, latch_bar


def test_latch_hold_from_the_slower_node_in_both_polarities():
    for flip_latch in (True, False):
        time, sense, enable, latch, latch_bar = latch_waves(flip_latch)
        hold = split.latch_hold(time, sense, enable, latch, latch_bar, 1.2, 0.5)
        assert hold == pytest.approx(0.32, abs=2e-3)


def test_latch_hold_is_negative_for_a_latch_that_never_settles():
    time, sense, enable, latch, latch_bar = latch_waves(True)
    stuck = np.full_like(time, 0.6)
    assert split.latch_hold(time, sense, enable, stuck, latch_bar, 1.2, 0.5) < 0


def test_latch_hold_refuses_a_missing_enable_fall_or_sense():
    time, sense, enable, latch, latch_bar = latch_waves(True)
    with pytest.raises(split.SplitError):
        split.latch_hold(time, sense, np.full_like(time, 1.2), latch, latch_bar, 1.2, 0.5)
    with pytest.raises(split.SplitError):
        split.latch_hold(time, np.zeros_like(time), enable, latch, latch_bar, 1.2, 0.5)
