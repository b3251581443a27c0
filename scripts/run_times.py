#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py  Runs, core-minutes and memory of a sign-off run
# -----------------------------------------------------------------------------
"""Tabulates the run folders of one or more signoff output folders.

A run folder is one that holds run.log or command.log, under spec/BENCH/ of a
configuration's folder or of a planted fault's nested run. Its time is the
span of the modification times of the files in it, from the deck or command
line written first to the last table or log. Peak memory is the largest
"Maximum ngspice program size" in its logs.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LOGS = ("run.log", "command.log")
MEMORY = re.compile(r"Maximum ngspice program size\s*=\s*(\S+)\s*MB")


class RunTimeError(Exception):
    pass


@dataclass
class Group:
    runs: int = 0
    seconds: float = 0.0
    longest: float = 0.0
    memory_mb: list = field(default_factory=list)

    def add(self, seconds, memory_mb):
        self.runs += 1
        self.seconds += seconds
        self.longest = max(self.longest, seconds)
        if memory_mb is not None:
            self.memory_mb.append(memory_mb)


def run_folders(top):
    """(group name, folder) of every run under a signoff output folder."""
    top = Path(top)
    if not (top / "spec").is_dir():
        raise RunTimeError(f"{top}: no spec folder, so no sign-off run")
    found = []
    for log in sorted(top.rglob("*.log")):
        if log.name not in LOGS or log.parent.parent.parent.name != "spec":
            continue
        parts = log.relative_to(top).parts
        name = f"fault {parts[parts.index('faults') + 1]}" if "faults" in parts else log.parent.parent.name
        found.append((name, log.parent))
    if not found:
        raise RunTimeError(f"{top}: no run folder under spec")
    return found


def span(folder):
    """Seconds from the first file written in folder to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder}: fewer than two files, so no time span")
    return max(times) - min(times)


def peak_memory(folder):
    """Largest ngspice program size in MB in the logs of folder, or None."""
    sizes = []
    for log in Path(folder).rglob("*.log"):
        for text in MEMORY.findall(log.read_text(errors="replace")):
            try:
                sizes.append(float(text))
            except ValueError:
                raise RunTimeError(f"{log}: memory {text!r} is not a number") from None
    return max(sizes) if sizes else None


def tabulate(tops):
    groups = {}
    for top in tops:
        for name, folder in run_folders(top):
            groups.setdefault(name, Group()).add(span(folder), peak_memory(folder))
    return groups


def table(groups):
    lines = ["| Bench or fault | Runs | Core-minutes | Longest run (s) | Peak memory (MB) |",
             "|---|---|---|---|---|"]
    for name, group in sorted(groups.items(), key=lambda item: -item[1].seconds):
        memory = f"{max(group.memory_mb):.0f}" if group.memory_mb else "not printed"
        lines.append(f"| {name} | {group.runs} | {group.seconds / 60:.1f} | {group.longest:.0f} | {memory} |")
    total = sum(group.seconds for group in groups.values()) / 60
    lines.append(f"| Total | {sum(group.runs for group in groups.values())} | {total:.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/bilevel_store")
    args = parser.parse_args(argv)
    try:
        print(table(tabulate(args.folders)))
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
