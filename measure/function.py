# -----------------------------------------------------------------------------
# function.py  Bits read back correctly, and dout held between reads
# -----------------------------------------------------------------------------
"""Post script of function_full and function_short.

A bit counts when dout lies within 10% of the right rail at 95% of its cycle.
Writes and idle cycles after a read must leave dout as that read left it.
Precharge must stay off until wl_en has fallen in every access.
"""

import argparse
import sys

from . import sequence, waves

SAMPLE = 0.95
BAND = 0.1


def correct(value, bit, vdd):
    return value >= (1 - BAND) * vdd if bit else value <= BAND * vdd


def judge(columns, cycles):
    time = columns["time"]
    vdd, edges, period = waves.cycle_edges(columns, len(cycles))
    figures = {"hold_bits_correct": 0}
    figures.update({cycle.counted: 0 for cycle in cycles if cycle.counted})
    last_read = None
    for edge, cycle in zip(edges, cycles):
        when = edge + SAMPLE * period
        levels = [waves.value_at(time, columns[f"dout{bit}"], when) for bit in range(sequence.BITS)]
        if cycle.kind == "read":
            last_read = cycle.expect
            if cycle.counted:
                figures[cycle.counted] += sum(correct(v, (cycle.expect >> b) & 1, vdd) for b, v in enumerate(levels))
        elif cycle.hold:
            if last_read is None:
                raise waves.WaveError("a held cycle follows a read with no expected data")
            figures["hold_bits_correct"] += sum(correct(v, (last_read >> b) & 1, vdd) for b, v in enumerate(levels))
    wait = waves.precharge_wait(time, columns["wl_en"], columns["pre_n"], vdd)
    figures["precharge_wait_ns"] = wait * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", help="name of the bench's sequence")
    parser.add_argument("table", help="wrdata table with time, vdd, clk, wl_en, pre_n and dout0 to dout7")
    args = parser.parse_args(argv)
    needed = ["vdd", "clk", "wl_en", "pre_n"] + [f"dout{bit}" for bit in range(sequence.BITS)]
    try:
        cycles = sequence.get(args.sequence)
    except ValueError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    return waves.report("function", args.table, needed, cycles, judge)


if __name__ == "__main__":
    sys.exit(main())
