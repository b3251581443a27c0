# -----------------------------------------------------------------------------
# waves.py  Reading and probing ngspice wrdata tables
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table that can't give a figure."""


def load(path, needed=(), scale="time"):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    scale names the first column, time for a transient and frequency for a
    small-signal run. It must not run backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise WaveError(f"{path}: the first line must name {scale} and the vectors")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two {scale} points")
    if any(len(row) != len(names) for row in rows):
        raise WaveError(f"{path}: a row does not have {len(names)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} goes backwards")
    columns = {_plain(name): table[:, index] for index, name in enumerate(names)}
    for name in needed:
        if name.lower() not in columns:
            raise WaveError(f"{path}: no vector {name}")
    return columns


def _plain(name):
    """v(dout0) is dout0; other names are kept, in lower case."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, values))


def crossings(time, values, level, rising=True):
    """Times where values pass level in one direction, by linear interpolation."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, rising, start, stop):
    found = [t for t in crossings(time, values, level, rising) if start <= t <= stop]
    if not found:
        direction = "rises" if rising else "falls"
        raise WaveError(f"nothing {direction} through {level:.3g} V between {start:.4g} s and {stop:.4g} s")
    return found[0]


def settled_at(time, values, start, stop, final_high, vdd, band=0.1):
    """The last time in [start, stop] that values lay outside band of the final rail.

    Returns start when they were inside all along. Raises when they are still
    outside at stop.
    """
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise WaveError(f"no time points between {start:.4g} s and {stop:.4g} s")
    level = (1 - band) * vdd if final_high else band * vdd
    outside = values < level if final_high else values > level
    inside_at_stop = value_at(time, values, stop)
    if (inside_at_stop < level) if final_high else (inside_at_stop > level):
        raise WaveError(f"still outside {band:.0%} of the rail at {stop:.4g} s")
    if not np.any(outside & window):
        return start
    passes = [t for t in crossings(time, values, level, rising=final_high) if start <= t <= stop]
    return passes[-1] if passes else start


def rise_time(time, values, vdd, middle, low=0.1, high=0.9):
    """low to high (10% to 90% unless told) time of the rising edge that
    passes vdd/2 at middle.

    The edge must reach high before it next falls through vdd/2.
    """
    starts = [t for t in crossings(time, values, low * vdd, rising=True) if t <= middle]
    if not starts:
        raise WaveError(f"no rise through {low:.0%} ahead of {middle:.4g} s")
    falls = [t for t in crossings(time, values, vdd / 2, rising=False) if t > middle]
    stop = falls[0] if falls else time[-1]
    ends = [t for t in crossings(time, values, high * vdd, rising=True) if middle <= t <= stop]
    if not ends:
        raise WaveError(f"the rise at {middle:.4g} s never reaches {high:.0%}")
    return ends[0] - starts[-1]


def clock_edges(time, clock, vdd):
    """Rising crossings of vdd/2 that go on to 90% of vdd before falling back.

    While the supplies ramp, the bench's clock buffer follows them part of
    the way and can touch vdd/2 without being a clock edge.
    """
    falls = crossings(time, clock, vdd / 2, rising=False)
    tops = crossings(time, clock, 0.9 * vdd, rising=True)
    edges = []
    for rise in crossings(time, clock, vdd / 2, rising=True):
        fall = next((when for when in falls if when > rise), time[-1])
        if np.any((tops > rise) & (tops <= fall)):
            edges.append(rise)
    return np.array(edges)


def cycle_edges(columns, count):
    """Supply, rising clock edges and median period of a run of count cycles."""
    vdd = float(np.max(columns["vdd"]))
    edges = clock_edges(columns["time"], columns["clk"], vdd)
    if len(edges) != count:
        raise WaveError(f"{len(edges)} rising clock edges for {count} cycles")
    return vdd, edges, float(np.median(np.diff(edges)))


def precharge_wait(time, wl_en, pre_n, vdd):
    """Least time from wl_en falling to pre_n falling, over every access.

    Each rise of wl_en through vdd/2 is an access. pre_n must fall after
    wl_en in each, so a negative result means precharge turned on while the
    wordline enable was still high.
    """
    level = vdd / 2
    rises = crossings(time, wl_en, level, rising=True)
    if len(rises) == 0:
        raise WaveError("wl_en never rises")
    enable_falls = crossings(time, wl_en, level, rising=False)
    precharge_falls = crossings(time, pre_n, level, rising=False)
    waits = []
    for rise in rises:
        fall = [t for t in enable_falls if t > rise]
        if not fall:
            raise WaveError(f"wl_en rises at {rise:.4g} s and never falls")
        precharge = [t for t in precharge_falls if t > rise]
        if not precharge:
            raise WaveError(f"pre_n does not fall after the access at {rise:.4g} s")
        waits.append(precharge[0] - fall[0])
    return min(waits)


def report(tag, table, needed, cycles, judge, form="{}"):
    """Load a table, judge it against a sequence and print its figures.

    Returns the exit status of a post script: 1 when the table can't give
    the figures, with the reason on stderr.
    """
    try:
        figures = judge(load(table, needed), cycles)
    except ValueError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {form.format(value)}")
    return 0
