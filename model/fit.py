# -----------------------------------------------------------------------------
# fit.py  Block delays and fits from block-run tables
# -----------------------------------------------------------------------------
"""Each function takes the columns of one block run and returns the delays
that the model's parameters take, in ns, uA and fF. Every delay runs between
crossings of vdd/2, except that dout counts when it settles within 10% of its
final rail, as the access time does.
"""

import math

import numpy as np

from measure import waves
from model import ModelError


def _crossing(columns, name, start, stop, rising=True):
    try:
        return waves.first_crossing(columns["time"], columns[name], _vdd(columns) / 2, rising, start, stop)
    except waves.WaveError as error:
        raise ModelError(f"{name}: {error}") from None


def _vdd(columns):
    vdd = float(np.max(columns["vdd"]))
    if not vdd > 0:
        raise ModelError("the table has no supply")
    return vdd


def _rises(columns, name):
    return list(waves.crossings(columns["time"], columns[name], _vdd(columns) / 2, rising=True))


# -----------------------------------------------------------------------------
# Controller, timing chain and decoder
# -----------------------------------------------------------------------------

def controller_delays(columns, accesses, window):
    """Worst clk to launch and clk to phase delays over the last accesses.

    launch alternates between two paths through the toggle registers, so the
    worse of two accesses in a row is taken.
    """
    edges = list(waves.clock_edges(columns["time"], columns["clk"], _vdd(columns)))
    if len(edges) < accesses:
        raise ModelError(f"{len(edges)} clock edges for {accesses} accesses")
    launch, phase = [], []
    for edge in edges[-accesses:]:
        launch.append(_crossing(columns, "launch", edge, edge + window) - edge)
        for name in ("pre_off", "wl_on", "sense_on"):
            phase.append(_crossing(columns, name, edge, edge + window) - edge)
    return {"t_launch": 1e9 * max(launch), "t_phase": 1e9 * max(phase),
            "t_launch_spread": 1e9 * (max(launch) - min(launch))}


def chain_delays(columns, window):
    """Worst chain delays over the reads and writes of a timing run.

    A launch whose wd_en rises is a write. In the reads the chain gives
    t_replica (launch to wl_en rising), t_sense (wl_en rising to falling, the
    read wordline's end) and t_sae (wl_en falling to sae rising), and in the
    writes t_write (wd_en rising to wl_en falling).
    """
    starts = _rises(columns, "launch")
    if not starts:
        raise ModelError("launch never rises")
    replica, sense, sae, write = [], [], [], []
    for start in starts:
        enable = _crossing(columns, "wl_en", start, start + window)
        replica.append(enable - start)
        end = _crossing(columns, "wl_en", enable, start + window, rising=False)
        written = list(waves.crossings(columns["time"], columns["wd_en"], _vdd(columns) / 2, rising=True))
        written = [when for when in written if start <= when <= end]
        if written:
            write.append(end - written[0])
        else:
            sense.append(end - enable)
            sae.append(_crossing(columns, "sae", end, start + window) - end)
    if not sense or not write:
        raise ModelError(f"{len(sense)} reads and {len(write)} writes in the timing run")
    return {"t_replica": 1e9 * max(replica), "t_sense": 1e9 * max(sense), "t_sae": 1e9 * max(sae),
            "t_write": 1e9 * max(write)}


def wordline_delays(columns, window):
    """Worst wl_en to wordline delays at vdd/2, opening and closing. wl_en
    may stay high for longer than window."""
    starts = _rises(columns, "wl_en")
    if not starts:
        raise ModelError("wl_en never rises")
    opening, closing = [], []
    for start, following in zip(starts, starts[1:] + [columns["time"][-1]]):
        opening.append(_crossing(columns, "wl0", start, start + window) - start)
        end = _crossing(columns, "wl_en", start, following, rising=False)
        closing.append(_crossing(columns, "wl0", end, end + window, rising=False) - end)
    return {"t_wordline": 1e9 * max(opening), "t_wordline_off": 1e9 * max(closing)}


# -----------------------------------------------------------------------------
# Cell current and bitline capacitance
# -----------------------------------------------------------------------------

def read_current(columns, settle):
    """Cell current into the held bitline once the wordline is fully open, in uA."""
    time, vdd = columns["time"], _vdd(columns)
    end = time[-1]
    window = time >= end - settle
    if np.count_nonzero(window) < 2:
        raise ModelError("the read current run ends too soon")
    if np.min(columns["wl"][window]) < 0.95 * vdd:
        raise ModelError("the wordline is not fully open at the end of the run")
    current = float(np.mean(columns["read"][window]))
    leak = float(np.max(np.abs(columns["leak"][window])))
    if not current > 0:
        raise ModelError(f"read current {current:.3g} A flows the wrong way")
    if leak > 0.05 * current:
        raise ModelError(f"the side holding 1 draws {leak:.3g} A against {current:.3g} A")
    return 1e6 * current


def load_sweep(path, needed):
    """Columns of a wrdata table from a small-signal run, by frequency."""
    try:
        return waves.load(path, needed, scale="frequency")
    except waves.WaveError as error:
        raise ModelError(str(error)) from None


def capacitance(columns, tolerance=0.02):
    """Bitline capacitance in fF from the small-signal runs at two frequencies."""
    values = np.asarray(columns["capacitance"], dtype=float)
    if len(values) < 2:
        raise ModelError("the capacitance run gives fewer than two frequencies")
    if not np.all(values > 0):
        raise ModelError("a capacitance is not positive")
    if np.ptp(values) > tolerance * np.mean(values):
        raise ModelError(f"capacitance moves with frequency: {', '.join(f'{v:.4g}' for v in values)} F")
    return 1e15 * float(np.mean(values))


# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------

def sense_points(columns, period, reads):
    """Split at the sense nodes, sae to dout and direction of each counted read.

    reads lists (cycle, wordline, expected bit). The split is that of the
    sense nodes when the isolation closes (iso at 90% of vdd). The wordline
    is open from its half-rise to its half-fall, which must come before the
    isolation closes.
    """
    time, vdd = columns["time"], _vdd(columns)
    difference = np.abs(columns["sense"] - columns["sense_b"])
    points = []
    for cycle, wordline, bit in reads:
        start, stop = cycle * period, (cycle + 0.95) * period
        opened = _crossing(columns, wordline, start, stop)
        closed = _crossing(columns, wordline, opened, stop, rising=False)
        fire = _crossing(columns, "sae", start, stop)
        try:
            shut = waves.first_crossing(time, columns["iso"], 0.9 * vdd, True, start, stop)
        except waves.WaveError as error:
            raise ModelError(f"iso in cycle {cycle}: {error}") from None
        if not opened < closed < shut:
            raise ModelError(f"the isolation closes before the wordline in cycle {cycle}")
        if fire <= opened:
            raise ModelError(f"sae fires before the wordline opens in cycle {cycle}")
        try:
            settled = waves.settled_at(time, columns["dout"], fire, stop, bool(bit), vdd)
        except waves.WaveError as error:
            raise ModelError(f"cycle {cycle}: {error}") from None
        if settled <= fire:
            raise ModelError(f"dout was already at {bit} when sae fired in cycle {cycle}")
        points.append({"cycle": cycle, "rising": bool(bit), "split": waves.value_at(time, difference, shut),
                       "resolve": 1e9 * (settled - fire), "open": 1e9 * (closed - opened)})
    return points


def split_line(points):
    """Slope in V/ns and onset in ns of the sense-node split against the
    time that the wordline was open, by least squares."""
    opens = np.array([point["open"] for point in points], dtype=float)
    splits = np.array([point["split"] for point in points], dtype=float)
    if len(points) < 2 or np.ptp(opens) <= 0:
        raise ModelError("the sense points do not spread in wordline time")
    slope, offset = np.polyfit(opens, splits, 1)
    if not slope > 0:
        raise ModelError(f"the split does not grow with the wordline's time (slope {slope:.3g} V/ns)")
    return {"slope": float(slope), "onset": float(-offset / slope)}


def sense_share(slope, current_ua, capacitance_ff):
    """Share of the bitline's split, current over capacitance in V/ns, that
    the sense nodes hold at the slope found in the column reads."""
    if not current_ua > 0 or not capacitance_ff > 0:
        raise ModelError(f"no bitline slope from {current_ua:.3g} uA and {capacitance_ff:.3g} fF")
    share = slope / (current_ua / capacitance_ff)
    # At ss_cold, 1.45 V the sense nodes hold only 0.16 of it, as the mux
    # PFET passes the split at little overdrive, so the floor only catches
    # a fit that found no split at all.
    if not 0.05 < share < 1.2:
        raise ModelError(f"the sense nodes hold {share:.3g} of the bitline split")
    return share


# largest residual in ns of a resolution fit held at tau = 0
FLAT_RESOLVE = 0.03


def resolve_fit(points, reference, vdd):
    """Least-squares fit of resolve = T(direction) + tau ln(reference / split).

    Returns the rising and falling T, tau and the largest residual, in ns. The
    splits must spread by a factor of 1.5 at least, or tau is not determined.
    A negative tau becomes 0 if the times then fit within FLAT_RESOLVE.
    """
    if not points:
        raise ModelError("no sense points to fit")
    directions = {point["rising"] for point in points}
    if directions != {True, False}:
        raise ModelError("the sense points do not hold both directions")
    splits = np.array([min(point["split"], vdd) for point in points])
    if np.any(splits <= 0):
        raise ModelError("a split is not positive")
    if np.max(splits) < 1.5 * np.min(splits):
        raise ModelError(f"splits from {np.min(splits):.3g} to {np.max(splits):.3g} V do not spread")
    log_term = np.log(reference / splits)
    matrix = np.array([[1.0 if point["rising"] else 0.0, 0.0 if point["rising"] else 1.0, term]
                       for point, term in zip(points, log_term)])
    target = np.array([point["resolve"] for point in points])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not solution[2] > 0:
        # Where the latch's fixed delay swamps its regeneration the fit
        # scatters about tau = 0, which is kept if it fits as well as that.
        tau = float(solution[2])
        solution, *_ = np.linalg.lstsq(matrix[:, :2], target, rcond=None)
        solution = np.append(solution, 0.0)
        if np.max(np.abs(matrix @ solution - target)) > FLAT_RESOLVE:
            raise ModelError(f"sense resolution does not slow as the split shrinks (tau {tau:.3g} ns)")
    rise, fall, tau = (float(value) for value in solution)
    residual = float(np.max(np.abs(matrix @ solution - target)))
    return {"t_resolve_rise": rise, "t_resolve_fall": fall, "tau_resolve": tau, "residual": residual}


def resolve_time(t_resolve, tau, reference, split, vdd):
    """The model's sae to dout delay for one direction, in ns."""
    split = min(split, vdd)
    if not split > 0:
        raise ModelError("no split to resolve")
    return t_resolve + tau * math.log(reference / split)
