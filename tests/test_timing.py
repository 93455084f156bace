import numpy as np
import pytest

from caybank import timing
from caybank.timing import TimingError

VDD = 1.2
PERIOD = 10.0


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def bench(delays, expected, start_at_complement=True):
    time = np.linspace(0.0, 20.0, 4001)
    clock = np.where(time < 5.0, VDD, 0.0)
    clock = ramp(time, 4.95, 0.1, VDD, 0.0)
    outputs = []
    for delay, bit in zip(delays, expected):
        target = VDD if bit else 0.0
        begin = VDD - target if start_at_complement else target
        if delay is None:
            outputs.append(np.full_like(time, begin))
        else:
            outputs.append(ramp(time, 5.0 + delay, 0.2, begin, target))
    return time, clock, outputs


def test_known_access_time():
    time, clock, outputs = bench([1.0, 1.5], [1, 0])
    # the last output enters its band 90% into a 0.2 ns ramp that starts 1.5 ns after the edge
    assert timing.access(time, clock, outputs, [1, 0], 1.0, VDD, PERIOD) == pytest.approx(1.68, abs=0.01)


def test_worst_output_in_both_orders():
    time, clock, outputs = bench([0.5, 2.5], [0, 1])
    assert timing.access(time, clock, outputs, [0, 1], 1.0, VDD, PERIOD) == pytest.approx(2.68, abs=0.01)
    time, clock, outputs = bench([2.5, 0.5], [1, 0])
    assert timing.access(time, clock, outputs, [1, 0], 1.0, VDD, PERIOD) == pytest.approx(2.68, abs=0.01)


def test_a_read_that_never_arrives_gives_the_period():
    time, clock, outputs = bench([1.0, None], [1, 1])
    assert timing.access(time, clock, outputs, [1, 1], 1.0, VDD, PERIOD) == PERIOD


def test_an_output_that_settles_wrong_gives_the_period():
    time, clock, outputs = bench([1.0, 1.0], [1, 1])
    outputs[1] = ramp(time, 6.0, 0.2, 0.0, 0.6)
    assert timing.access(time, clock, outputs, [1, 1], 1.0, VDD, PERIOD) == PERIOD


def test_an_output_already_at_its_level_gives_the_period():
    time, clock, outputs = bench([1.0, 1.0], [1, 0], start_at_complement=False)
    assert timing.access(time, clock, outputs, [1, 0], 1.0, VDD, PERIOD) == PERIOD


def test_one_output_read_before_the_edge_gives_the_period():
    time, clock, outputs = bench([1.0, 1.0], [1, 0])
    _, _, early = bench([1.0, 1.0], [1, 0], start_at_complement=False)
    outputs[1] = early[1]
    assert timing.access(time, clock, outputs, [1, 0], 1.0, VDD, PERIOD) == PERIOD


def test_a_glitch_back_out_of_the_band_counts():
    time, clock, outputs = bench([1.0], [1])
    outputs[0] = outputs[0] - ramp(time, 7.0, 0.05, 0.0, 0.5) + ramp(time, 7.3, 0.05, 0.0, 0.5)
    assert timing.access(time, clock, outputs, [1], 1.0, VDD, PERIOD) == pytest.approx(2.34, abs=0.02)


def test_no_falling_edge_fails():
    time = np.linspace(0.0, 20.0, 101)
    with pytest.raises(TimingError):
        timing.access(time, np.full_like(time, VDD), [np.zeros_like(time)], [1], 1.0, VDD, PERIOD)


def test_crossing_direction():
    time = np.linspace(0.0, 4.0, 401)
    value = ramp(time, 1.0, 1.0, 0.0, VDD) - ramp(time, 3.0, 0.5, 0.0, VDD)
    assert timing.crossing(time, value, 0.6, 0.0, rising=True) == pytest.approx(1.5, abs=0.01)
    assert timing.crossing(time, value, 0.6, 0.0, rising=False) == pytest.approx(3.25, abs=0.01)
    assert timing.crossing(time, value, 0.6, 3.5, rising=True) is None
