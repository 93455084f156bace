"""Expected read data of an access sequence, and the bit errors of what was read."""

from caybank.patterns import BITS, WORDS


class SequenceError(ValueError):
    pass


def expected_reads(initial, operations):
    """The data each read must give; steps as in caybank.deck, where an access presented in sleep changes nothing."""
    if len(initial) != WORDS:
        raise SequenceError(f"{len(initial)} initial words, the macro has {WORDS}")
    memory = list(initial)
    expected = []
    for operation in operations:
        kind = operation[0]
        if kind == "write":
            _, word, data = operation
            _check(word, data)
            memory[word] = data
        elif kind == "read":
            _, word = operation
            _check(word, 0)
            expected.append(memory[word])
        elif kind not in ("idle", "gap", "asleep"):
            raise SequenceError(f"unknown operation {operation!r}")
    return expected


def _check(word, data):
    if not (isinstance(word, int) and 0 <= word < WORDS):
        raise SequenceError(f"no word {word!r}")
    if not (isinstance(data, int) and 0 <= data < 1 << BITS):
        raise SequenceError(f"{data!r} is not a byte")


def bits_from_levels(levels, vdd):
    """A byte from the eight sampled DOUT voltages; a level between 10% and 90% of vdd is no bit (None)."""
    if len(levels) != BITS:
        raise SequenceError(f"{len(levels)} levels, a word has {BITS}")
    bits = []
    for level in levels:
        if level >= 0.9 * vdd:
            bits.append(1)
        elif level <= 0.1 * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def bit_errors(expected, sampled, vdd):
    """expected: the bytes each read must give; sampled: the eight DOUT levels of each read."""
    if len(expected) != len(sampled):
        raise SequenceError(f"{len(expected)} reads expected, {len(sampled)} sampled")
    errors = 0
    for value, levels in zip(expected, sampled):
        for bit, got in enumerate(bits_from_levels(levels, vdd)):
            if got != (value >> bit) & 1:
                errors += 1
    return errors
