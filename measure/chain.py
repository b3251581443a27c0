# -----------------------------------------------------------------------------
# chain.py  Line edges and delays of the timing chain
# -----------------------------------------------------------------------------
"""Command of the chain_timing bench.

Delays run between crossings of vdd/2 and rise times between 10% and 90% of
vdd, all in ns. Each rise of launch starts an access, which is a read when
sense_on is high as wl_en rises and a write when write_on is. A figure is
the largest over the accesses where it applies, except precharge_wait_ns,
which is the least.
"""

import os
import sys

import numpy as np

from measure import waves
from model import ModelError, decks
from model.characterise import ROOT, Corner, check_port_buffers, slice_loads

DECK = ROOT / "bench" / "chain_timing.sp"
TABLE = "chain.txt"
WIRES = {"c_sae_wire": "sae", "c_pre_wire": "pre_n", "c_wd_wire": "wd_en"}
NEEDED = ("vdd", "launch", "pre_off", "sense_on", "write_on", "wl_en", "sae", "pre_n", "wd_en")
LOW, HIGH = 0.1, 0.9


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def access_windows(time, launch, vdd):
    """Launch rise and the span of each access.

    An access begins halfway between the previous fall of launch and its own
    rise, so that the phases, which leave the controller with launch, fall
    inside it whichever is first.
    """
    rises = waves.crossings(time, launch, vdd / 2, rising=True)
    if len(rises) == 0:
        raise waves.WaveError("launch never rises")
    falls = waves.crossings(time, launch, vdd / 2, rising=False)
    begins = []
    for rise in rises:
        before = [t for t in falls if t < rise]
        begins.append((before[-1] + rise) / 2 if before else time[0])
    ends = begins[1:] + [time[-1]]
    return list(zip(rises, begins, ends))


def level_at(columns, name, when, vdd):
    value = waves.value_at(columns["time"], columns[name], when)
    if LOW * vdd < value < HIGH * vdd:
        raise waves.WaveError(f"{name} is between rails ({value:.3g} V) as wl_en rises at {when:.4g} s")
    return value > vdd / 2


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def judge(columns):
    time = columns["time"]
    vdd = float(np.max(columns["vdd"]))
    if not vdd > 0:
        raise waves.WaveError("the table has no supply")

    def rise(name, start, stop):
        try:
            return waves.first_crossing(time, columns[name], vdd / 2, True, start, stop)
        except waves.WaveError as error:
            raise waves.WaveError(f"{name}: {error}") from None

    def edge(name, middle):
        try:
            return waves.rise_time(time, columns[name], vdd, middle, LOW, HIGH)
        except waves.WaveError as error:
            raise waves.WaveError(f"{name}: {error}") from None

    found = {name: [] for name in ("launch_to_wl_en", "wl_en_rise", "pre_off_to_pre_n", "pre_n_rise",
                                   "wl_en_to_sae", "sae_rise", "wl_en_to_wd_en", "wd_en_rise",
                                   "wl_en_read_open", "wl_en_write_open")}
    peaks, runts = [], []
    for launch, begin, end in access_windows(time, columns["launch"], vdd):
        enable = rise("wl_en", begin, end)
        found["launch_to_wl_en"].append(enable - launch)
        window = (time >= begin) & (time <= end)
        peaks.append(float(np.max(columns["wl_en"][window])) / vdd)
        # a wl_en ended short of 90% has no 10 to 90% edge
        try:
            found["wl_en_rise"].append(edge("wl_en", enable))
        except waves.WaveError as error:
            runts.append(str(error))
        precharge = rise("pre_n", begin, end)
        found["pre_off_to_pre_n"].append(precharge - rise("pre_off", begin, end))
        found["pre_n_rise"].append(edge("pre_n", precharge))

        reading = level_at(columns, "sense_on", enable, vdd)
        writing = level_at(columns, "write_on", enable, vdd)
        if reading == writing:
            state = "both" if reading else "neither"
            raise waves.WaveError(f"{state} of sense_on and write_on high as wl_en rises at {enable:.4g} s")
        line = "sae" if reading else "wd_en"
        try:
            closed = waves.first_crossing(time, columns["wl_en"], vdd / 2, False, enable, end)
        except waves.WaveError as error:
            raise waves.WaveError(f"wl_en: {error}") from None
        found["wl_en_read_open" if reading else "wl_en_write_open"].append(closed - enable)
        fired = rise(line, begin, end)
        found[f"wl_en_to_{line}"].append(fired - enable)
        found[f"{line}_rise"].append(edge(line, fired))

    for kind, name in (("read", "wl_en_to_sae"), ("write", "wl_en_to_wd_en")):
        if not found[name]:
            raise waves.WaveError(f"the run holds no {kind} access")
    if runts:
        # the edge is left out, so its rows get no value, and the peak tells why
        del found["wl_en_rise"]
        print(f"chain_timing: no wl_en rise printed, {runts[0]}", file=sys.stderr)
    figures = {f"{name}_ns": 1e9 * max(values) for name, values in found.items()}
    figures["wl_en_peak_pct"] = 100 * min(peaks)
    figures["precharge_wait_ns"] = 1e9 * waves.precharge_wait(time, columns["wl_en"], columns["pre_n"], vdd)
    return figures


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def simulate(corner):
    """Table of the chain deck at this corner, with the slices' own wire."""
    loads = slice_loads(corner.netlist, WIRES)
    check_port_buffers()

    text = decks.assemble(DECK, corner.header, corner.netlist, {"per": corner.period, **loads})
    decks.run(corner.folder, "chain", text, TABLE)
    return corner.folder / "chain" / TABLE


def figures_from(table):
    return judge(waves.load(table, NEEDED))


def main(environ=os.environ):
    try:
        corner = Corner.from_environment(environ)
        figures = figures_from(simulate(corner))
    except (ModelError, waves.WaveError, OSError, ValueError) as error:
        print(f"chain_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
