"""Access programs of the whole-macro benches and their expected read data."""
from dataclasses import dataclass

PERIOD = 10.0        # ns, 100 MHz at every corner
HIGH = PERIOD / 2    # evaluate phase
T_SETUP = 1.0        # ns, port set-up before the rising edge (ctl latch and predecoder)
T_HOLD = 0.3         # ns, port hold after the rising edge
RESET_END = 4.0      # ns, RST_N released; READY rises at the edge at 10 ns
FIRST_ACCESS_EDGE = 2   # edge 10 ns raises READY, so edge 20 ns is the first legal access

WORDS = 16
BITS = 16
# real cells: words 14 and 15, bits 14 and 15
REAL_ROWS = (14, 15)
REAL_COLS = (14, 15)


def real_bits(word):
    """Bit indices of `word` that are real cells in the simulated array."""
    if word in REAL_ROWS:
        return list(range(BITS))
    return list(REAL_COLS)


def checkerboard(word, inverse=False):
    """Checkerboard: 0x5555 on even words, 0xAAAA on odd ones (neighbours differ
    along rows and columns); the inverse swaps them."""
    value = 0xAAAA if word % 2 else 0x5555
    return value ^ 0xFFFF if inverse else value


@dataclass(frozen=True)
class Cycle:
    """One clock cycle seen at its rising edge: an access (read or write) or idle."""
    op: str          # 'W', 'R' or '-'
    addr: int = 0
    data: int = 0    # write data, or the expected read data

    @property
    def ce(self):
        return 1 if self.op in "WR" else 0

    @property
    def we(self):
        return 1 if self.op == "W" else 0


def edge_time(k):
    """Rising edge k (k >= 1) in ns."""
    return k * PERIOD


def _lead_in():
    return [Cycle("-") for _ in range(FIRST_ACCESS_EDGE - 1)]


def march():
    """Checkerboard written to all 16 words and read back, then its inverse."""
    cycles = _lead_in()
    for inverse in (False, True):
        cycles += [Cycle("W", w, checkerboard(w, inverse)) for w in range(WORDS)]
        cycles += [Cycle("R", w, checkerboard(w, inverse)) for w in range(WORDS)]
    cycles.append(Cycle("-"))
    return cycles


FAR_WORD = 15
NEAR_ZERO_WORD = 14


def read():
    """The far word at its slowest data: word 15 holds all ones (every read
    bitline must fall), read right after a read of all zeros so that every Q
    bit changes. The measured read is the last access."""
    cycles = _lead_in()
    cycles += [Cycle("W", FAR_WORD, 0xFFFF), Cycle("W", NEAR_ZERO_WORD, 0x0000),
               Cycle("R", NEAR_ZERO_WORD, 0x0000), Cycle("R", FAR_WORD, 0xFFFF),
               Cycle("-")]
    return cycles


PROGRAMS = {"march": march, "read": read}

# RST_N pulses after the power-up reset, (fall, rise) in ns. The read's
# second one clears latches that hold data, for the latch row; it follows
# the sample of the measured read and its energy window.
RESETS = {"march": [], "read": [(61.0, 63.0)]}


def cycle_edges(cycles):
    """(edge index, cycle) for each cycle; cycle i is seen at edge i + 1."""
    return [(i + 1, c) for i, c in enumerate(cycles)]


def stop_time(cycles):
    """End of the transient: the last cycle's whole period."""
    return edge_time(len(cycles) + 1)
