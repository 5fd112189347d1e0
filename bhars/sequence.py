"""Access sequences of the macro testbenches."""

from dataclasses import dataclass

ROWS = 16
WORDS = 4
BITS = 4
ADDRESSES = ROWS * WORDS
FULL = (1 << BITS) - 1

# Addresses with one address bit set, and data that tells every pair apart
WALK = {0: 0x1, 1: 0x2, 2: 0x4, 4: 0x8, 8: 0xE, 16: 0xD, 32: 0xB}


@dataclass(frozen=True)
class Access:
    """One clock cycle: a write of data, a read that expects data, or an idle cycle."""

    enable: bool
    write: bool = False
    address: int = 0
    data: int = 0

    @property
    def row(self):
        return self.address >> 2

    @property
    def word(self):
        return self.address & 3


IDLE = Access(False)


def column(bit, word):
    """Physical column of bit b of word c."""
    return WORDS * bit + word


def checkerboard(address, inverse=False):
    """Word data of a physical checkerboard: all four bits of a word are equal."""
    row, word = address >> 2, address & 3
    return FULL if ((row + word) % 2) ^ inverse else 0


def initial_contents():
    """Array contents set by .ic: the inverse checkerboard, so the first pass writes every cell."""
    return {address: checkerboard(address, inverse=True) for address in range(ADDRESSES)}


def pattern():
    """Checkerboard and inverse over all words, then a walk over single address bits."""
    cycles = [IDLE, IDLE]
    for inverse in (False, True):
        cycles += [Access(True, True, address, checkerboard(address, inverse)) for address in range(ADDRESSES)]
        cycles += [Access(True, False, address, checkerboard(address, inverse)) for address in range(ADDRESSES)]
    cycles += [Access(True, True, address, data) for address, data in WALK.items()]
    cycles += [Access(True, False, address, data) for address, data in WALK.items()]
    return cycles


def walk():
    """The single-address-bit walk alone: seven writes, then seven reads."""
    cycles = [IDLE, IDLE]
    cycles += [Access(True, True, address, data) for address, data in WALK.items()]
    cycles += [Access(True, False, address, data) for address, data in WALK.items()]
    return cycles


def access():
    """Word 0 of the top row read with data alternating, so dout rises and then falls."""
    address = (ROWS - 1) * WORDS
    return [IDLE, IDLE,
            Access(True, True, address, 0), Access(True, False, address, 0),
            Access(True, True, address, FULL), Access(True, False, address, FULL),
            Access(True, True, address, 0), Access(True, False, address, 0)]


def model_access():
    """Word 0 of the top row read as set up (0), written with 1 and read again.

    The model bench presets dout high, so the first read falls and the second rises."""
    address = (ROWS - 1) * WORDS
    return [IDLE, Access(True, False, address, 0), Access(True, True, address, FULL), Access(True, False, address, FULL)]


def power():
    """Alternating writes and reads that move every bit, after two cycles to settle."""
    cycles = [IDLE, IDLE]
    for step in range(10):
        address = (5 * step) % ADDRESSES
        data = FULL if step % 2 else 0
        cycles += [Access(True, True, address, data), Access(True, False, (address + 17) % ADDRESSES, 0)]
    return cycles


def expected_reads(cycles, contents=None):
    """Data each read returns, by cycle index, from a model of the array."""
    memory = dict(initial_contents() if contents is None else contents)
    reads = {}
    for index, cycle in enumerate(cycles):
        if cycle.enable and cycle.write:
            memory[cycle.address] = cycle.data
        elif cycle.enable:
            reads[index] = memory[cycle.address]
    return reads
