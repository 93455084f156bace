import pytest

from caybank import readback
from caybank.readback import SequenceError

VDD = 1.2


def levels(value):
    return [VDD * ((value >> bit) & 1) for bit in range(8)]


def test_reads_follow_the_writes():
    initial = [0] * 32
    operations = [("write", 3, 0x5A), ("idle",), ("read", 3), ("write", 3, 0xA5), ("read", 3), ("read", 4)]
    assert readback.expected_reads(initial, operations) == [0x5A, 0xA5, 0x00]


def test_bit_errors_count_each_wrong_bit():
    expected = [0x0F, 0xF0]
    assert readback.bit_errors(expected, [levels(0x0F), levels(0xF0)], VDD) == 0
    assert readback.bit_errors(expected, [levels(0x0E), levels(0xF0)], VDD) == 1
    assert readback.bit_errors(expected, [levels(0xF0), levels(0x0F)], VDD) == 16


def test_a_level_between_the_rails_is_an_error():
    sampled = levels(0xFF)
    sampled[2] = 0.5 * VDD
    assert readback.bit_errors([0xFF], [sampled], VDD) == 1
    sampled[2] = 0.95 * VDD
    assert readback.bit_errors([0xFF], [sampled], VDD) == 0


def test_garbled_sequences_fail():
    with pytest.raises(SequenceError):
        readback.expected_reads([0] * 31, [])
    with pytest.raises(SequenceError):
        readback.expected_reads([0] * 32, [("write", 32, 1)])
    with pytest.raises(SequenceError):
        readback.expected_reads([0] * 32, [("write", 1, 300)])
    with pytest.raises(SequenceError):
        readback.expected_reads([0] * 32, [("erase", 1)])
    with pytest.raises(SequenceError):
        readback.bit_errors([0x00], [], VDD)
    with pytest.raises(SequenceError):
        readback.bit_errors([0x00], [[0.0] * 7], VDD)
