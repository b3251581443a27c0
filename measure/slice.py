# -----------------------------------------------------------------------------
# slice.py  Bits, split and delay of the slice_read bench
# -----------------------------------------------------------------------------
"""Post script of slice_read.

Each access is found by its wordline crossing vdd/2, and must match the
sequence below in row and kind, with din at the written level when the
wordline closes. A read counts when dout lies within 10% of the right rail at
90% of a period after its wordline opened. The split is |dl - dlb| at sae
crossing vdd/2, the smallest over the reads. The delay runs from the
wordline at vdd/2 to dout at vdd/2, the largest over the reads that change
dout, read right and follow a read that came back right. The first read has
no read before it, so it gives no delay. With no delay at all the bits are
still printed and the run fails.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import waves

ROWS = ("wl0", "wl15")
SAMPLE = 0.9
BAND = 0.1
NEEDED = ("vdd", *ROWS, "wd_en", "sae", "din", "dl", "dlb", "dout")


@dataclass(frozen=True)
class Access:
    kind: str   # write or read
    row: str    # wordline net
    data: int   # written, or expected on dout


SEQUENCE = (
    Access("write", "wl0", 0),
    Access("write", "wl15", 1),
    Access("read", "wl0", 0),
    Access("read", "wl15", 1),
    Access("write", "wl0", 1),
    Access("write", "wl15", 0),
    Access("read", "wl15", 0),
    Access("read", "wl0", 1),
)


def correct(value, bit, vdd):
    return value >= (1 - BAND) * vdd if bit else value <= BAND * vdd


def openings(columns, vdd):
    """(time, row) of every wordline opening, in time order."""
    found = []
    for row in ROWS:
        found += [(t, row) for t in waves.crossings(columns["time"], columns[row], vdd / 2, rising=True)]
    return sorted(found)


def rises_within(columns, name, start, stop, vdd):
    return [t for t in waves.crossings(columns["time"], columns[name], vdd / 2, rising=True) if start <= t <= stop]


def judge(columns, sequence=SEQUENCE):
    time = columns["time"]
    vdd = float(np.max(columns["vdd"]))
    opened = openings(columns, vdd)
    if len(opened) != len(sequence):
        raise waves.WaveError(f"{len(opened)} wordline openings for {len(sequence)} accesses")
    if len(opened) < 2:
        raise waves.WaveError("fewer than two accesses give no period")
    period = float(np.median(np.diff([t for t, _ in opened])))

    bits, splits, delays, previous = 0, [], [], None
    for (start, row), access in zip(opened, sequence):
        where = f"the access at {start:.4g} s"
        if row != access.row:
            raise waves.WaveError(f"{where} opens {row}, not {access.row}")
        close = waves.first_crossing(time, columns[row], vdd / 2, False, start, start + period)
        writes = rises_within(columns, "wd_en", start - 0.25 * period, close, vdd)
        senses = rises_within(columns, "sae", start - 0.25 * period, close, vdd)
        if access.kind == "write":
            if len(writes) != 1 or senses:
                raise waves.WaveError(f"{where} is not one write: {len(writes)} wd_en and {len(senses)} sae edges")
            if not correct(waves.value_at(time, columns["din"], close), access.data, vdd):
                raise waves.WaveError(f"{where} closes with din away from {access.data}")
            continue
        if len(senses) != 1 or writes:
            raise waves.WaveError(f"{where} is not one read: {len(senses)} sae and {len(writes)} wd_en edges")

        fire = senses[0]
        splits.append(abs(waves.value_at(time, columns["dl"], fire) - waves.value_at(time, columns["dlb"], fire)))
        sample = start + SAMPLE * period
        right = correct(waves.value_at(time, columns["dout"], sample), access.data, vdd)
        bits += right
        if right and previous is not None and previous != access.data:
            arrive = waves.first_crossing(time, columns["dout"], vdd / 2, bool(access.data), start, sample)
            delays.append(arrive - start)
        previous = access.data if right else None

    if not splits:
        raise waves.WaveError("the sequence holds no read")
    return {
        "bits_correct": bits,
        "split_mv": min(splits) * 1e3,
        "wl_to_dout_ns": max(delays) * 1e9 if delays else None,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the slice_read bench")
    args = parser.parse_args(argv)
    try:
        figures = judge(waves.load(args.table, NEEDED))
    except ValueError as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1

    # Print the bits even when no read gives a delay, and still fail the run.
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if figures["wl_to_dout_ns"] is None:
        print("slice: no read changed dout and read right, so wl_to_dout_ns has no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
