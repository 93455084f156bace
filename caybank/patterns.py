"""March patterns of the macro, defined on the physical array."""

ROWS = 16
COLUMNS = 16
WORDS = 32
BITS = 8


def location(word, bit):
    """Row and column of bit b of word w: row w[4:1], column 2b + w[0]."""
    if not (0 <= word < WORDS and 0 <= bit < BITS):
        raise ValueError(f"no bit {bit} of word {word}")
    return word >> 1, 2 * bit + (word & 1)


def cells_from_words(words):
    if len(words) != WORDS:
        raise ValueError(f"{len(words)} words, the macro has {WORDS}")
    cells = [[0] * COLUMNS for _ in range(ROWS)]
    for word, value in enumerate(words):
        if not 0 <= value < 1 << BITS:
            raise ValueError(f"word {word} holds {value}, not a byte")
        for bit in range(BITS):
            row, column = location(word, bit)
            cells[row][column] = (value >> bit) & 1
    return cells


def words_from_cells(cells):
    if len(cells) != ROWS or any(len(row) != COLUMNS for row in cells):
        raise ValueError(f"the array is {ROWS} by {COLUMNS}")
    words = []
    for word in range(WORDS):
        value = 0
        for bit in range(BITS):
            row, column = location(word, bit)
            value |= (cells[row][column] & 1) << bit
        words.append(value)
    return words


def checkerboard():
    return words_from_cells([[(row + column) % 2 for column in range(COLUMNS)] for row in range(ROWS)])


def inverse():
    return [value ^ 0xFF for value in checkerboard()]


def walking_one():
    # the shift by w // 8 gives words that differ only in ADDR[4:3] different data
    return [1 << ((word + word // 8) % BITS) for word in range(WORDS)]


PATTERNS = {
    "checkerboard": checkerboard,
    "inverse": inverse,
    "walking_one": walking_one,
}

# each deck writes its pattern over the one named here, preloaded in the cells
PRELOAD = {
    "checkerboard": "inverse",
    "inverse": "checkerboard",
    "walking_one": "inverse",
}


def words(name):
    if name not in PATTERNS:
        raise ValueError(f"no pattern {name}")
    return PATTERNS[name]()
