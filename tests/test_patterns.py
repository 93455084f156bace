import pytest

from caybank import patterns
from caybank.patterns import COLUMNS, ROWS, WORDS


def neighbours(row, column):
    for dr, dc in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if 0 <= row + dr < ROWS and 0 <= column + dc < COLUMNS:
            yield row + dr, column + dc


def test_location_of_the_interleave():
    assert patterns.location(0, 0) == (0, 0)
    assert patterns.location(1, 0) == (0, 1)
    assert patterns.location(2, 3) == (1, 6)
    assert patterns.location(31, 7) == (15, 15)
    with pytest.raises(ValueError):
        patterns.location(32, 0)


def test_checkerboard_is_physical():
    cells = patterns.cells_from_words(patterns.checkerboard())
    for row in range(ROWS):
        for column in range(COLUMNS):
            for other in neighbours(row, column):
                assert cells[row][column] != cells[other[0]][other[1]]
    assert cells[0][0] == 0 and cells[0][1] == 1 and cells[1][0] == 1


def test_inverse_is_the_complement_cell_by_cell():
    board = patterns.cells_from_words(patterns.checkerboard())
    inverse = patterns.cells_from_words(patterns.inverse())
    assert all(board[r][c] != inverse[r][c] for r in range(ROWS) for c in range(COLUMNS))


def test_walking_one_has_one_bit_a_word():
    words = patterns.walking_one()
    assert all(bin(value).count("1") == 1 for value in words)
    assert words[0] == 0x01 and words[7] == 0x80 and words[8] == 0x02 and words[31] == 0x04


def test_every_single_address_alias_is_seen():
    # a decoder that ignores address bit k makes word w read the cells of w ^ (1 << k)
    names = list(patterns.PATTERNS)
    for bit in range(5):
        for word in range(WORDS):
            alias = word ^ (1 << bit)
            assert any(patterns.words(name)[word] != patterns.words(name)[alias] for name in names), (bit, word)


def test_round_trip_and_garbled_input():
    words = list(range(0, 256, 8))
    assert patterns.words_from_cells(patterns.cells_from_words(words)) == words
    with pytest.raises(ValueError):
        patterns.cells_from_words(words[:-1])
    with pytest.raises(ValueError):
        patterns.cells_from_words(words[:-1] + [256])
    with pytest.raises(ValueError):
        patterns.words("nosuchpattern")


def test_every_deck_writes_over_another_pattern():
    for name, previous in patterns.PRELOAD.items():
        assert previous in patterns.PATTERNS and previous != name
