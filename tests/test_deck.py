import pytest

from caybank import deck


def levels_at(wave, time):
    level = wave.points[0][1]
    for point_time, point_level in wave.points:
        if point_time <= time:
            level = point_level
    return level


def test_write_is_presented_before_its_rising_edge():
    waves = deck.pin_waveforms([("idle",), ("write", 5, 0x81)])
    edge = deck.rise_time(1)
    assert edge == pytest.approx(13.0)
    before, after = edge - deck.SETUP_NS - 0.5, edge - 0.2
    for name, level in (("ce", 1), ("we", 1), ("addr0", 1), ("addr1", 0), ("addr2", 1), ("din0", 1), ("din7", 1), ("din3", 0)):
        assert levels_at(waves[name], after) == level, name
        assert levels_at(waves["ce"], before) == 0


def test_clock_rises_on_the_edge_and_falls_half_a_period_later():
    waves = deck.pin_waveforms([("idle",), ("read", 3)])
    clock = waves["clk"]
    assert levels_at(clock, deck.rise_time(1) + 0.1) == 1
    assert levels_at(clock, deck.fall_time(1) + 0.1) == 0
    assert levels_at(clock, deck.rise_time(1) - 0.2) == 0


def test_asleep_access_is_presented_and_gap_holds_the_clock():
    operations = [("asleep", 7, 0xFF, True), ("gap", 100.0), ("idle",)]
    waves = deck.pin_waveforms(operations)
    assert levels_at(waves["we"], deck.START_NS - 0.2) == 1
    assert deck.starts(operations) == [deck.START_NS, deck.START_NS + 10, deck.START_NS + 110, deck.START_NS + 120]
    assert levels_at(waves["clk"], deck.START_NS + 50) == 0


def test_overlapping_pin_changes_fail():
    wave = deck.Waveform(0)
    wave.set(1.0, 1)
    with pytest.raises(ValueError):
        wave.set(1.05, 0)


def test_sample_times_only_for_reads():
    operations = [("idle",), ("read", 1), ("write", 2, 3), ("read", 4)]
    assert deck.sample_times(operations) == pytest.approx([deck.rise_time(1) + 9.8, deck.rise_time(3) + 9.8])
