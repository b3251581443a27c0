# -----------------------------------------------------------------------------
# access.py  Read access, bitline split and decode margin
# -----------------------------------------------------------------------------
"""Post script of read_access.

Access runs from clk at vdd/2 to the last dout bit settling within 10% of its
final rail, on reads that change every bit, the worse of both directions.
The split is taken when the isolation has closed, at iso's crossing of 90%
of vdd in each slice: at the sense nodes (split_mv, the latch's own input),
the data lines and the bitlines. The decode margin runs from the last
predecoder or select line settling within 10% of its rail to wl_en crossing
vdd/2, in every access cycle, and its share is taken of the replica's delay,
from clk to the replica's end. Cycles in which sel rises or falls also give
the margin of that direction of the column select.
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


def slice_names(bit):
    return {"bl": f"bl{bit}", "blb": f"blb{bit}", "half_bl": f"half_bl{bit}", "half_blb": f"half_blb{bit}",
            "sense": f"sense{bit}", "sense_b": f"sense_b{bit}", "iso": f"iso{bit}", "tail_en": f"tail_en{bit}"}


def difference(columns, first, second, when):
    time = columns["time"]
    return abs(waves.value_at(time, columns[first], when) - waves.value_at(time, columns[second], when))


def sensing(columns, edge, stop, vdd, wordline, period):
    """Figures of one counted read, each the worst over the eight slices.

    The isolation has closed once iso reaches 90% of vdd, and the tail
    starts to conduct once tail_en passes 10%. The data lines' offset is
    taken as the wordline opens through 10%, after precharge has let go. The
    high-side data line is the one whose bitline stayed up, and its dip is
    taken from iso's 10% crossing over a tenth of the period.
    """
    time = columns["time"]
    opening = waves.first_crossing(time, columns[wordline], 0.1 * vdd, True, edge, stop)
    close = waves.first_crossing(time, columns[wordline], 0.1 * vdd, False, opening, stop)
    figures = {"sense": [], "data": [], "bit": [], "selected": [], "half": [],
               "iso_rise": [], "overlap": [], "dip": [], "iso_close": [], "offset": []}
    for bit in range(sequence.BITS):
        names = slice_names(bit)
        true, comp = data_line_names(bit)
        shut = waves.first_crossing(time, columns[names["iso"]], 0.9 * vdd, True, edge, stop)
        opened = waves.first_crossing(time, columns[names["iso"]], 0.1 * vdd, True, edge, stop)
        tail = waves.first_crossing(time, columns[names["tail_en"]], 0.1 * vdd, True, edge, stop)
        figures["iso_close"].append(shut)
        figures["sense"].append(difference(columns, names["sense"], names["sense_b"], shut))
        figures["data"].append(difference(columns, true, comp, shut))
        figures["offset"].append(difference(columns, true, comp, opening))
        figures["bit"].append(difference(columns, names["bl"], names["blb"], shut))
        middle = waves.first_crossing(time, columns[names["iso"]], vdd / 2, True, edge, stop)
        figures["iso_rise"].append(waves.rise_time(time, columns[names["iso"]], vdd, middle))
        figures["overlap"].append(shut - tail)
        for group, pair in (("selected", ("bl", "blb")), ("half", ("half_bl", "half_blb"))):
            low = min(waves.value_at(time, columns[names[name]], close) for name in pair)
            figures[group].append(vdd - low)
        high_line = true if (waves.value_at(time, columns[names["bl"]], shut)
                             > waves.value_at(time, columns[names["blb"]], shut)) else comp
        window = (time >= opened) & (time <= opened + 0.1 * period)
        if not window.any():
            raise waves.WaveError(f"no time points in the sensing window of bit {bit}")
        start = waves.value_at(time, columns[high_line], opened)
        figures["dip"].append(start - float(columns[high_line][window].min()))
    if close > min(figures["iso_close"]):
        raise waves.WaveError(f"the isolation closes at {min(figures['iso_close']):.4g} s, "
                              f"before the wordline at {close:.4g} s")
    return figures


def imbalance(columns, edge, vdd):
    """Largest distance of the data lines from each other or from vdd at edge."""
    time = columns["time"]
    worst = 0.0
    for bit in range(sequence.BITS):
        true, comp = data_line_names(bit)
        high = waves.value_at(time, columns[true], edge)
        low = waves.value_at(time, columns[comp], edge)
        worst = max(worst, abs(high - low), abs(high - vdd), abs(low - vdd))
    return worst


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


def select_direction(columns, edge, stop, vdd):
    """rise or fall when sel changes in the cycle, else an empty string."""
    time = columns["time"]
    before = waves.value_at(time, columns["sel"], edge) > vdd / 2
    after = waves.value_at(time, columns["sel"], stop) > vdd / 2
    if before == after:
        return ""
    return "rise" if after else "fall"


def wordline_of(word):
    row = word // 2
    if row not in (0, 15):
        raise waves.WaveError(f"word {word} lies in row {row}, whose wordline is not saved")
    return f"wl{row}"


def counted_reads(columns, cycles, vdd, edges, period):
    """Settling times and the sensing figures of every counted read."""
    rising, falling, reads = [], [], []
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
            figures = sensing(columns, edge, edge + 0.45 * period, vdd, wordline_of(cycle.address), period)
            figures["imbalance"] = [imbalance(columns, edge, vdd)]
            reads.append(figures)
        previous = cycle.expect
    return rising, falling, reads


def write_margins(columns, cycles, vdd, edges, period):
    """Wordline close minus the written cell's settling, for every bit flipped.

    A cell of word 1 or 31 counts when its q node starts the write more than
    vdd/2 from the written level, and settles once within 10% of its rail.
    The margin runs to the wordline falling through vdd/2.
    """
    time = columns["time"]
    margins = []
    for edge, cycle in zip(edges, cycles):
        # odd words lie in the drawn column of each slice
        if cycle.kind != "write" or cycle.address % 2 == 0 or cycle.address // 2 not in (0, 15):
            continue
        stop = edge + 0.45 * period
        wordline = wordline_of(cycle.address)
        close = waves.first_crossing(time, columns[wordline], vdd / 2, False, edge, stop)
        for bit in range(sequence.BITS):
            node = columns[f"cell{cycle.address // 2}_q{bit}"]
            high = bool((cycle.data >> bit) & 1)
            if abs(waves.value_at(time, node, edge) - vdd * high) <= vdd / 2:
                continue
            margins.append(close - waves.settled_at(time, node, edge, stop, high, vdd))
    if not margins:
        raise waves.WaveError("no write flips a cell of word 1 or 31")
    return margins


def worst(reads, key, pick):
    return pick(value for read in reads for value in read[key])


def judge(columns, cycles):
    time = columns["time"]
    vdd, edges, period = waves.cycle_edges(columns, len(cycles))
    margins = {"": [], "rise": [], "fall": []}
    shares = {"": [], "rise": [], "fall": []}
    for edge, cycle in zip(edges, cycles):
        if cycle.ce:
            stop = edge + 0.45 * period
            margin, replica = decode_margin(columns, edge, stop, vdd)
            direction = select_direction(columns, edge, stop, vdd)
            for key in {"", direction}:
                margins[key].append(margin)
                shares[key].append(margin / replica)
    rising, falling, reads = counted_reads(columns, cycles, vdd, edges, period)
    writes = write_margins(columns, cycles, vdd, edges, period)
    if not rising or not falling or not margins[""]:
        raise waves.WaveError("the sequence holds no access in one direction, or no access cycle")
    if not margins["rise"] or not margins["fall"]:
        raise waves.WaveError("the sequence does not move the column select both ways")
    return {
        "access_ns": max(rising + falling) * 1e9,
        "access_rise_ns": max(rising) * 1e9,
        "access_fall_ns": max(falling) * 1e9,
        "split_mv": worst(reads, "sense", min) * 1e3,
        "data_line_split_mv": worst(reads, "data", min) * 1e3,
        "bitline_split_mv": worst(reads, "bit", min) * 1e3,
        "swing_selected_mv": worst(reads, "selected", max) * 1e3,
        "swing_half_selected_mv": worst(reads, "half", max) * 1e3,
        "sae_rise_ns": worst(reads, "iso_rise", max) * 1e9,
        "isolation_overlap_ns": worst(reads, "overlap", max) * 1e9,
        "data_line_dip_mv": worst(reads, "dip", max) * 1e3,
        "data_line_imbalance_mv": worst(reads, "imbalance", max) * 1e3,
        "data_line_offset_mv": worst(reads, "offset", max) * 1e3,
        "decode_margin_ns": min(margins[""]) * 1e9,
        "decode_margin_pct": min(shares[""]) * 100,
        "decode_margin_rise_ns": min(margins["rise"]) * 1e9,
        "decode_margin_fall_ns": min(margins["fall"]) * 1e9,
        "decode_margin_rise_pct": min(shares["rise"]) * 100,
        "decode_margin_fall_pct": min(shares["fall"]) * 100,
        "write_margin_ns": min(writes) * 1e9,
        "precharge_wait_ns": waves.precharge_wait(time, columns["wl_en"], columns["pre_n"], vdd) * 1e9,
    }


def needed():
    names = ["vdd", "clk", "sae", "wl_en", "pre_n", "replica", "wl0", "wl15"] + LINES
    for bit in range(sequence.BITS):
        names += [f"dout{bit}", *data_line_names(bit), *slice_names(bit).values(), f"cell0_q{bit}", f"cell15_q{bit}"]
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
