# -----------------------------------------------------------------------------
# sequence.py  Cycle sequences of the macro benches
# -----------------------------------------------------------------------------
"""Each bench's cycles, shared by the stimulus writer and the post scripts.

Cycle k starts with the rising clk edge at (k + 1) periods. Inputs change a
quarter period before their edge. A cycle may pull rst_n low late in its high
phase, which is how a reset lands on an open access.
"""

from dataclasses import dataclass

WORDS = 32
BITS = 8
RESET_CYCLES = 3


@dataclass
class Cycle:
    kind: str                 # reset, write, read or idle
    address: int = 0
    data: int = 0
    ce: int = 0
    we: int = 0
    rst_n: int = 1
    reset_late: bool = False  # rst_n falls at 40% of this cycle
    expect: int = None        # dout at the end of a read, when judged
    counted: str = ""         # which figure judges this read
    hold: bool = False        # dout must still hold the last read


def checkerboard(word, inverse=False):
    """Physical checkerboard: a cell is 1 where row plus column is odd.

    Word w sits in row w >> 1 and in column w & 1 of every bit's pair, so all
    bits of a word are equal and neighbouring cells differ.
    """
    value = ((word >> 1) + (word & 1)) % 2
    value ^= int(inverse)
    return 0xFF if value else 0x00


def reset_cycles(count=RESET_CYCLES):
    return [Cycle("reset", rst_n=0) for _ in range(count)]


def write(word, data):
    return Cycle("write", address=word, data=data, ce=1, we=1)


def read(word, expect, counted="bits_correct"):
    return Cycle("read", address=word, ce=1, we=0, expect=expect, counted=counted)


def idle(address, data):
    return Cycle("idle", address=address, data=data, ce=0, we=1)


def _mark_holds(cycles):
    """Writes and idles after a read must leave dout as that read left it."""
    seen_read = False
    for cycle in cycles:
        if cycle.kind == "read":
            seen_read = True
        elif cycle.kind == "reset":
            continue
        elif seen_read:
            cycle.hold = True
    return cycles


def function_full():
    cycles = reset_cycles()
    for inverse in (False, True):
        cycles += [write(word, checkerboard(word, inverse)) for word in range(WORDS)]
        cycles += [read(word, checkerboard(word, inverse)) for word in range(WORDS)]
    return _mark_holds(cycles)


def function_short():
    """Words 0, 1, 30, 31 straight after reset, an idle cycle, then the reads.

    Between the patterns a read of word 30 is cut by a late reset, and words
    0 and 1 are read back to show that the reset disturbed neither.
    """
    words = (0, 1, 30, 31)
    cycles = reset_cycles()
    for inverse in (False, True):
        cycles += [write(word, checkerboard(word, inverse)) for word in words]
        cycles.append(idle(21, 0x5A))
        cycles += [read(word, checkerboard(word, inverse)) for word in words]
        if not inverse:
            cut = read(30, None, counted="")
            cut.reset_late = True
            cycles.append(cut)
            cycles.append(Cycle("reset", rst_n=0))
            cycles += [read(word, checkerboard(word), counted="reset_bits_correct") for word in (0, 1)]
    return _mark_holds(cycles)


def read_access():
    """The fewest cycles for access in both directions and the decode margin.

    Words 1 and 31 differ in every row bit and sit in the column inside each
    slice, the drawn one. The second and third reads change every dout bit,
    half of them upward and half downward in each. The cells power up with
    each row alike, so 0x55 and 0xAA flip half the cells of either word
    whatever that state, and each write is timed on a real flip. The write of word 30 between them switches the
    column select both ways, so the decode margin covers the select lines.
    One reset cycle serves, because the supplies are up 4 ns into it, its
    rising edge clears the launch toggle and its falling edge copies it.
    Each access keeps the parity that it had after three reset cycles, and
    with it the launch path that it takes.
    """
    cycles = reset_cycles(1)
    cycles += [write(1, 0x55), write(30, 0x5A), write(31, 0xAA)]
    cycles += [read(1, 0x55, counted=""), read(31, 0xAA, counted="access"), read(1, 0x55, counted="access")]
    return cycles


def model_read():
    """read_access's falling read alone, for the model bench.

    Word 1 is read straight after word 31, so that every dout bit falls and
    every row bit changes, as in read_access. The read is an even access
    after reset in both (the fourth here, the sixth there), so launch takes
    the same path through the toggle registers. One reset cycle serves, as
    in read_access.
    """
    cycles = reset_cycles(1)
    cycles += [write(1, 0x00), write(31, 0xFF)]
    cycles += [read(31, 0xFF, counted=""), read(1, 0x00, counted="access")]
    return cycles


def supply_current(pairs=4):
    """Alternating write and read, with data and address changing each pair."""
    cycles = reset_cycles()
    for index in range(pairs):
        word = (index * 13 + 1) % WORDS
        data = 0x55 if index % 2 else 0xAA
        cycles += [write(word, data), read(word, data, counted="")]
    return cycles


SEQUENCES = {
    "function_full": function_full,
    "function_short": function_short,
    "read_access": read_access,
    "model_read": model_read,
    "supply_current": supply_current,
}


def get(name):
    try:
        return SEQUENCES[name]()
    except KeyError:
        raise ValueError(f"unknown sequence {name!r}") from None
