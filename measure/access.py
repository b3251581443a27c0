# -----------------------------------------------------------------------------
# access.py  Read access, bitline split and decode margin
# -----------------------------------------------------------------------------
"""Post script of read_access.

Access runs from clk at vdd/2 to the last dout bit settling within 10% of its
final rail, on reads that change every bit, the worse of both directions.
The split is the difference of each bit's data lines, the sense amplifier's
inputs, at sae crossing vdd/2. The decode margin runs from the last predecoder or select line settling
within 10% of its rail to wl_en crossing vdd/2, in every access cycle. Its
share is taken of the replica's delay, from clk to the replica's end.
"""

import argparse
import sys

from . import sequence, waves

LINES = [f"pa{i}" for i in range(4)] + [f"pb{i}" for i in range(4)] + ["sel", "sel_n"]


def data_line_names(bit):
    return f"dl{bit}", f"dlb{bit}"


def access_times(columns, edge, stop, previous, expect, vdd):
    """Settling time of each dout bit after edge, split by direction.

    Every bit must still hold the read before at edge, so that a bit whose
    earlier read failed is never timed as one that had nothing to do.
    """
    time, rising, falling = columns["time"], [], []
    for bit in range(sequence.BITS):
        old, new = (previous >> bit) & 1, (expect >> bit) & 1
        if old == new:
            raise waves.WaveError(f"dout{bit} does not change on the read at {edge:.4g} s")
        held = waves.value_at(time, columns[f"dout{bit}"], edge)
        if abs(held - vdd * old) > 0.1 * vdd:
            raise waves.WaveError(f"dout{bit} is at {held:.3g} V at the read at {edge:.4g} s, "
                                  f"not the {previous:02x} read before it")
        settled = waves.settled_at(time, columns[f"dout{bit}"], edge, stop, bool(new), vdd)
        (rising if new else falling).append(settled - edge)
    return rising, falling


def split(columns, edge, stop, vdd):
    time = columns["time"]
    fire = waves.first_crossing(time, columns["sae"], vdd / 2, True, edge, stop)
    values = []
    for bit in range(sequence.BITS):
        true, comp = data_line_names(bit)
        values.append(abs(waves.value_at(time, columns[true], fire) - waves.value_at(time, columns[comp], fire)))
    return min(values)


def decode_margin(columns, edge, stop, vdd):
    """Margin of wl_en over the last line, and the replica's own delay."""
    time = columns["time"]
    enable = waves.first_crossing(time, columns["wl_en"], vdd / 2, True, edge, stop)
    replica = waves.first_crossing(time, columns["replica"], vdd / 2, True, edge, stop)
    settled = edge
    for line in LINES:
        final_high = waves.value_at(time, columns[line], stop) > vdd / 2
        settled = max(settled, waves.settled_at(time, columns[line], edge, stop, final_high, vdd))
    return enable - settled, replica - edge


def counted_reads(columns, cycles, vdd, edges, period):
    """Rising and falling settling times and the split of every counted read."""
    rising, falling, splits = [], [], []
    previous = None
    for edge, cycle in zip(edges, cycles):
        if cycle.kind != "read":
            continue
        if cycle.counted == "access":
            if previous is None:
                raise waves.WaveError("an access read has no read before it")
            up, down = access_times(columns, edge, edge + 0.95 * period, previous, cycle.expect, vdd)
            rising += up
            falling += down
            splits.append(split(columns, edge, edge + 0.45 * period, vdd))
        previous = cycle.expect
    return rising, falling, splits


def judge(columns, cycles):
    time = columns["time"]
    vdd, edges, period = waves.cycle_edges(columns, len(cycles))
    margins, shares = [], []
    for edge, cycle in zip(edges, cycles):
        if cycle.ce:
            margin, replica = decode_margin(columns, edge, edge + 0.45 * period, vdd)
            margins.append(margin)
            shares.append(margin / replica)
    rising, falling, splits = counted_reads(columns, cycles, vdd, edges, period)
    if not rising or not falling or not margins:
        raise waves.WaveError("the sequence holds no access in one direction, or no access cycle")
    return {
        "access_ns": max(rising + falling) * 1e9,
        "access_rise_ns": max(rising) * 1e9,
        "access_fall_ns": max(falling) * 1e9,
        "split_mv": min(splits) * 1e3,
        "decode_margin_ns": min(margins) * 1e9,
        "decode_margin_pct": min(shares) * 100,
        "precharge_wait_ns": waves.precharge_wait(time, columns["wl_en"], columns["pre_n"], vdd) * 1e9,
    }


def needed():
    names = ["vdd", "clk", "sae", "wl_en", "pre_n", "replica"] + LINES
    for bit in range(sequence.BITS):
        names += [f"dout{bit}", *data_line_names(bit)]
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the read_access bench")
    parser.add_argument("--sequence", default="read_access")
    args = parser.parse_args(argv)
    try:
        cycles = sequence.get(args.sequence)
    except ValueError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    return waves.report("access", args.table, needed(), cycles, judge, "{:.6g}")


if __name__ == "__main__":
    sys.exit(main())
