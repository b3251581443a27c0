#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py  Datasheet plots from named simulation runs
# -----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waves  # noqa: E402
from snm import butterfly  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 110
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]


class PlotError(Exception):
    pass


def run_name(commit, date):
    """Commit and date of a run, for a footer. Both must be given."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise PlotError(f"{commit!r} is not a commit")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date or ""):
        raise PlotError(f"{date!r} is not a date")
    return f"commit {commit}, {date}"


def save(figure, path, source):
    """Write a PNG whose footer names the run it was drawn from."""
    figure.text(0.01, 0.005, source, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def run_folders(folder, bench):
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not found:
        raise PlotError(f"no runs of {bench} under {folder}")
    return found


# =============================================================================
# Read butterfly
# =============================================================================

def largest_squares(sweep, first, second):
    """Corners of the largest square in each lobe, as (x, y, side)."""
    offsets, cross_first, cross_second = butterfly.diagonal_crossings(sweep, first, second)
    side = cross_first - cross_second
    squares = []
    for index in (int(np.argmax(side)), int(np.argmin(side))):
        x_left = min(cross_first[index], cross_second[index])
        squares.append((x_left, x_left + offsets[index], abs(side[index])))
    return squares


def plot_butterfly(folder, output, run_label):
    run = run_folders(folder, "read_snm")[0]
    sweep, first, second, supply = butterfly.load_butterfly(run / "butterfly.dat")
    vdd = float(supply[0])
    lobes = butterfly.lobe_sides(sweep, first, second, vdd)
    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(sweep, first, color="tab:blue", label="left half")
    axes.plot(second, sweep, color="tab:red", label="right half, mirrored")
    for x, y, side in largest_squares(sweep, first, second):
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="0.2", linestyle="--"))
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("storage node (V)")
    axes.set_ylabel("storage node (V)")
    axes.set_title(f"Read butterfly, {run.name}\nlobes {lobes.upper * 1e3:.0f} and {lobes.lower * 1e3:.0f} mV")
    axes.legend(loc="upper right", fontsize=7)
    save(figure, output, f"read_snm at {run.name}, nominal, schematic; signoff sim at {run_label}")


# =============================================================================
# Read SNM histogram
# =============================================================================

def sample_figures(folder, bench, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    values = []
    for run in run_folders(folder, bench):
        log = run / "post.log"
        if not log.exists():
            log = run / "run.log"
        found = [float(match.group(1)) for line in log.read_text().splitlines()
                 if (match := pattern.match(line.strip()))]
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} values of {name}")
        values.append(found[0])
    return np.array(values)


def plot_snm_histogram(folder, output, run_label):
    values = sample_figures(folder, "read_snm", "snm_mv")
    if len(values) < 20:
        raise PlotError(f"{len(values)} read_snm samples, at least 20 needed")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=25, color="tab:blue", alpha=0.8)
    for k, style in ((0, "-"), (4, "--")):
        axes.axvline(mean - k * sigma, color="0.2", linestyle=style)
    axes.axvline(30, color="tab:red", linestyle=":", label="limit of the mean minus 4 sigma, 30 mV")
    axes.set_xlabel("read SNM (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Read SNM, {len(values)} mismatch samples: mean {mean:.1f} mV, sigma {sigma:.1f} mV",
                   fontsize=9)
    axes.legend(fontsize=7)
    corner = run_folders(folder, "read_snm")[0].name.split("_sample")[0]
    save(figure, output, f"read_snm at {corner}, {len(values)} mismatch samples, schematic; "
                         f"signoff sim at {run_label}")


# =============================================================================
# Read in each mode
# =============================================================================

TRACES = [("clk", "clk"), ("wl15", "wordline 15"), ("bl0", "bitline bl0"), ("blb0", "bitline blb0"),
          ("sense0", "sense node"), ("sense_b0", "sense node, other"), ("iso0", "iso"), ("dout0", "dout0")]


def plot_reads(folders, output, run_label):
    figure, all_axes = plt.subplots(len(folders), 1, figsize=(6.5, 3.2 * len(folders)), squeeze=False)
    sources = []
    for axes, (label, folder) in zip(all_axes[:, 0], folders):
        run = run_folders(folder, "read_access")[0]
        # a run whose measurement failed is not drawn
        sample_figures(folder, "read_access", "access_ns")
        names = [name for name, _ in TRACES] + ["vdd"]
        columns = waves.load(run / "waves.txt", names)
        time = columns["time"]
        vdd = float(np.max(columns["vdd"]))
        edges = waves.clock_edges(time, columns["clk"], vdd)
        if len(edges) < 2:
            raise PlotError(f"{run}: fewer than two clock edges")
        # the read of word 31 is the second-last cycle
        start = edges[-2] - 1e-9
        stop = edges[-1]
        window = (time >= start) & (time <= stop)
        for name, text in TRACES:
            axes.plot((time[window] - edges[-2]) * 1e9, columns[name][window], label=text)
        axes.set_xlabel("time from the rising clk edge (ns)")
        axes.set_ylabel("V")
        axes.set_title(f"Read of word 31, {label} ({run.name})", fontsize=9)
        axes.legend(fontsize=6, ncol=3, loc="center right")
        sources.append(run.name)
    save(figure, output, f"read_access, whole macro, slice extracted, the two runs named above; "
                         f"signoff sim at {run_label}")


# =============================================================================
# Access against corner and temperature
# =============================================================================

def read_values(report):
    path = Path(report) / "spec" / "values.csv"
    if not path.exists():
        raise PlotError(f"no {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def access_points(rows, row_name):
    points = {}
    for row in rows:
        if row["row"] != row_name:
            continue
        words = row["where"].split()
        corner = words[0]
        temp = next((float(word.split("=")[1]) for word in words if word.startswith("temp=")), None)
        if corner not in CORNERS or temp is None:
            raise PlotError(f"unreadable place {row['where']!r} of {row_name}")
        points.setdefault(corner, {})[temp] = float(row["value"])
    if not points:
        raise PlotError(f"no values of {row_name}")
    return points


def plot_access(report, output, run_label):
    rows = read_values(report)
    figure, all_axes = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for axes, (row_name, label, limit) in zip(all_axes, (("read_access_fast", "fast mode, 1.71 V", 4),
                                                        ("read_access_low", "low-voltage mode, 1.45 V", 9))):
        points = access_points(rows, row_name)
        for corner in CORNERS:
            if corner not in points:
                raise PlotError(f"{row_name} has no value at {corner}")
            temps = sorted(points[corner])
            axes.plot(temps, [points[corner][t] for t in temps], marker="o", label=corner)
        axes.axhline(limit, color="tab:red", linestyle=":", label=f"limit {limit} ns")
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("read access (ns)")
        axes.set_ylim(0, limit * 1.1)
        axes.set_title(label, fontsize=9)
        axes.legend(fontsize=6)
    save(figure, output, f"read_access, whole macro, slice extracted; signoff run of bilevel_store at {run_label}")


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--snm", required=True, help="signoff sim folder of read_snm, nominal")
    parser.add_argument("--snm-samples", required=True, help="signoff sim folder of read_snm, Monte Carlo")
    parser.add_argument("--read-fast", required=True, help="signoff sim folder of read_access, fast mode")
    parser.add_argument("--read-low", required=True, help="signoff sim folder of read_access, low-voltage mode")
    parser.add_argument("--report", required=True, help="signoff run folder of bilevel_store")
    parser.add_argument("--commit", required=True, help="commit of the checkout that ran the signoff sims")
    parser.add_argument("--date", required=True, help="date of those runs, YYYY-MM-DD")
    parser.add_argument("--report-commit", required=True, help="commit of the sign-off run behind --report")
    parser.add_argument("--report-date", required=True, help="date of that sign-off run, YYYY-MM-DD")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        label = run_name(args.commit, args.date)
        report_label = run_name(args.report_commit, args.report_date)
        plot_butterfly(args.snm, out / "read_butterfly.png", label)
        plot_snm_histogram(args.snm_samples, out / "read_snm_histogram.png", label)
        plot_reads([("fast mode", args.read_fast), ("low-voltage mode", args.read_low)], out / "read_modes.png",
                   label)
        plot_access(args.report, out / "access_corners.png", report_label)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
