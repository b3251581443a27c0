#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# snm_table.py  Read SNM budget against Monte Carlo, per corner
# -----------------------------------------------------------------------------
"""Prints the read SNM budget beside the Monte Carlo of one sign-off run.

The argument is the run's report.json. The per-corner figures are read from
spec/values.csv beside it and from the logs of each run under spec/, and the
SNM mean and sigma recomputed from the sample logs must equal the values of
the table, so that every figure is known to come from that run.
"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

MEAN_ROW = "read_snm_mean"
SIGMA_ROW = "read_snm_sigma"
BUDGET_ROW = "read_snm_budget_sigma"

MONTE_CARLO = "read_snm"
BUDGET = "snm_budget"
LOBES = ("snm_upper_mv", "snm_lower_mv")
SNM = "snm_mv"
BUDGET_FIGURES = ("lobe_sigma_mv", "sigma_mv", "mean_snm_mv", "upper_minus_4sigma_mv",
                  "lower_minus_4sigma_mv", "either_lobe_4sigma_mv")

LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLES = re.compile(r"^(.+?), (mean|sigma) of (\d+) samples$")

# recomputed statistics against the table's, in mV
AGREEMENT = 1e-6
TAIL = 4


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not finite")
    return value


def read_report(path):
    """The folder of a report.json whose spec check was run."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path}: no checks")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise TableError(f"{path}: the spec check was not run")
    return path.parent


def read_values(folder):
    """{row: {condition: (value, samples)}} from spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise TableError(f"{path}: no row, where and value columns")

    values = {}
    for line, entry in enumerate(rows, start=2):
        where = f"{path}:{line}"
        if None in entry.values():
            raise TableError(f"{where}: short line")
        sampled = SAMPLES.match(entry["where"])
        condition, count = (sampled[1], int(sampled[3])) if sampled else (entry["where"], 0)
        group = values.setdefault(entry["row"], {})
        if condition in group:
            raise TableError(f"{where}: {entry['row']} given twice at {condition}")
        group[condition] = (number(entry["value"], where), count)
    return values


def figures(folder):
    """Figures printed as 'name = number' in the logs of one run."""
    found = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder}: no run log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name = match[1]
            value = number(match[2], f"{log}: {name}")
            if found.get(name, value) != value:
                raise TableError(f"{folder}: {name} printed as {found[name]} and {value}")
            found[name] = value
    return found


def run_folder(condition):
    """Folder name that signoff gives a run, as 'tt_vdd_1.45' for 'tt vdd=1.45'."""
    return re.sub(r"[ =]", "_", condition)


def needed(found, names, folder):
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{folder}: no {', '.join(missing)}")
    return [found[name] for name in names]


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def monte_carlo(folder, condition, count):
    """Each lobe and the SNM over the samples of one condition, in mV."""
    base = folder / "spec" / MONTE_CARLO
    runs = sorted(base.glob(f"{run_folder(condition)}_sample_*"))
    if len(runs) != count:
        raise TableError(f"{base}: {len(runs)} samples at {condition}, the table counts {count}")
    if count < 2:
        raise TableError(f"{base}: fewer than two samples at {condition}")
    columns = list(zip(*(needed(figures(run), (*LOBES, SNM), run) for run in runs)))
    return {name: (statistics.fmean(column), statistics.stdev(column))
            for name, column in zip((*LOBES, SNM), columns)}


def agree(recomputed, stated, what):
    if abs(recomputed - stated) > AGREEMENT * max(1.0, abs(stated)):
        raise TableError(f"{what}: {recomputed:.6g} from the sample logs, {stated:.6g} in values.csv")


def corner_line(folder, values, condition):
    sampled = monte_carlo(folder, condition, values[MEAN_ROW][condition][1])
    mean, sigma = sampled[SNM]
    agree(mean, values[MEAN_ROW][condition][0], f"{MEAN_ROW} at {condition}")
    agree(sigma, values[SIGMA_ROW][condition][0], f"{SIGMA_ROW} at {condition}")

    run = folder / "spec" / BUDGET / run_folder(condition)
    budget = dict(zip(BUDGET_FIGURES, needed(figures(run), BUDGET_FIGURES, run)))
    agree(budget["sigma_mv"], values[BUDGET_ROW][condition][0], f"{BUDGET_ROW} at {condition}")

    lobe_sigma = max(sampled[lobe][1] for lobe in LOBES)
    return {
        "corner": condition.split()[0],
        "lobe_sigma": (budget["lobe_sigma_mv"], lobe_sigma),
        "snm_sigma": (budget["sigma_mv"], sigma),
        "lobe_tail": (min(budget["upper_minus_4sigma_mv"], budget["lower_minus_4sigma_mv"]),
                      min(sampled[lobe][0] - TAIL * sampled[lobe][1] for lobe in LOBES)),
        "snm_tail": (budget["mean_snm_mv"] - TAIL * budget["sigma_mv"], mean - TAIL * sigma),
        "either_lobe": budget["either_lobe_4sigma_mv"],
    }


def table_lines(folder, corners=()):
    values = read_values(folder)
    missing = [row for row in (MEAN_ROW, SIGMA_ROW, BUDGET_ROW) if row not in values]
    if missing:
        raise TableError(f"{folder / 'spec' / 'values.csv'}: no {', '.join(missing)}")
    conditions = list(values[MEAN_ROW])
    for row in (SIGMA_ROW, BUDGET_ROW):
        if set(values[row]) != set(conditions):
            raise TableError(f"{row} is at {', '.join(values[row])}, {MEAN_ROW} at {', '.join(conditions)}")

    lines = [corner_line(folder, values, condition) for condition in conditions]
    absent = [corner for corner in corners if corner not in [line["corner"] for line in lines]]
    if absent:
        raise TableError(f"no corner {', '.join(absent)} in {folder}")
    return lines


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


def rst(lines):
    sigmas = list_table(
        ["Corner", "Lobe sigma, budget (mV)", "Lobe sigma, Monte Carlo (mV)", "Ratio",
         "SNM sigma, budget (mV)", "SNM sigma, Monte Carlo (mV)", "Ratio"],
        [[line["corner"],
          *(f"{value:.1f}" for value in line["lobe_sigma"]), f"{line['lobe_sigma'][0] / line['lobe_sigma'][1]:.2f}",
          *(f"{value:.1f}" for value in line["snm_sigma"]), f"{line['snm_sigma'][0] / line['snm_sigma'][1]:.2f}"]
         for line in lines])
    tails = list_table(
        ["Corner", "Lobe, budget (mV)", "Lobe, Monte Carlo (mV)", "Smaller lobe, budget (mV)",
         "Smaller lobe, Monte Carlo (mV)", "Either lobe, budget (mV)"],
        [[line["corner"], *(f"{value:.1f}" for value in (*line["lobe_tail"], *line["snm_tail"])),
          f"{line['either_lobe']:.1f}"]
         for line in lines])
    return "\n".join(sigmas + [""] + tails) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snm_table.py", description=__doc__.splitlines()[0])
    parser.add_argument("report", help="report.json of a sign-off run that ran the spec check")
    parser.add_argument("--corners", default="", help="corners that must be present, with commas")
    args = parser.parse_args(argv)
    try:
        folder = read_report(args.report)
        lines = table_lines(folder, [name for name in args.corners.split(",") if name])
    except TableError as error:
        print(f"snm_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
