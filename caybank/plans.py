"""The sequences of the macro benches, shared by their deck writer and their measurement."""

from caybank import deck, patterns
from caybank.patterns import WORDS

# access: far row 15, both columns of every slice, every bit toggling in both directions
ACCESS_WORDS = patterns.checkerboard()
ACCESS_WORDS[30], ACCESS_WORDS[31] = 0xAA, 0x55
ACCESS_OPERATIONS = [("idle",), ("read", 30), ("read", 31), ("read", 30), ("idle",)]
ACCESS_TIMED = [2, 3]
ACCESS_SAVES = ["v(vdd)", "v(clk)"] + [f"v({name})" for name in deck.OUTPUTS] + ["v(xmacro.sae)", "v(xmacro.wl15)"]
ACCESS_SAVES += ["v(xmacro.xcontrol.rwl)", "v(xmacro.le)", "v(xmacro.iso)"]
ACCESS_SAVES += [f"v(xmacro.{line}{column})" for line in ("bl", "blb") for column in range(patterns.COLUMNS)]
ACCESS_SAVES += ["v(xmacro.xslice7.sa)", "v(xmacro.xslice7.sab)"]


def access_deck(title, includes):
    """The access bench's deck: far row, both data polarities, complement read first."""
    return deck.macro_deck(title, ACCESS_OPERATIONS, ACCESS_WORDS, ACCESS_SAVES, includes=includes,
                           measures=["wrdata access.txt " + " ".join(ACCESS_SAVES)])

# energy: 16 reads that toggle every output, moving rows every second read
ENERGY_WORDS = [0xAA if word % 2 == 0 else 0x55 for word in range(WORDS)]
ENERGY_OPERATIONS = [("idle",), ("read", 31)] + [("read", word) for word in range(16)] + [("idle",)]
ENERGY_FIRST, ENERGY_READS = 2, 16

# sleep: read a mixed word, sleep in a cycle that registered CE low, settle VDDP with the clock
# stopped, measure with the clock and the pins toggling, wake and read every word back
SLEEP_HELD_WORD = 13
SLEEP_WORDS = patterns.walking_one()
SLEEP_WORDS[SLEEP_HELD_WORD] = 0x5A
SLEEP_SETTLE_NS = 30000.0
SLEEP_WINDOW_CYCLES = 12


def sleep_sequence():
    toggling = [("asleep", (7 * cycle + 3) % WORDS, (0x3C << (cycle % 3)) & 0xFF, cycle % 2 == 0)
                for cycle in range(SLEEP_WINDOW_CYCLES)]
    operations = [("idle",), ("read", SLEEP_HELD_WORD), ("idle",), ("idle",), ("gap", SLEEP_SETTLE_NS)]
    operations += toggling + [("idle",), ("idle",)]
    operations += [("read", word) for word in range(WORDS)] + [("idle",)]
    return operations


def sleep_marks():
    """Times of the sleep entry, the window and the release, in ns."""
    operations = sleep_sequence()
    times = deck.starts(operations)
    window_start = times[5]
    window_stop = times[5 + SLEEP_WINDOW_CYCLES]
    return {
        "enter": times[2] + 1.0,
        "window_start": window_start,
        "window_stop": window_stop,
        # released in the low phase of the first cycle after the window
        "release": window_stop + deck.PERIOD_NS / 2 + 1.0,
        "first_read": times[5 + SLEEP_WINDOW_CYCLES + 2],
        "held_from": times[2] - 0.2,
    }
