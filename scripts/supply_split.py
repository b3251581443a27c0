#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# supply_split.py  Macro supply current split by block
# -----------------------------------------------------------------------------
"""Copies a supply_current run folder written by `signoff sim` and gives each
block its own zero-volt ammeter from vdd, so the average current of the array,
the row path, the timing chain and the column periphery can be read apart.

    supply_split.py RUN_FOLDER OUT_FOLDER

Run ngspice on OUT_FOLDER/run.sp with the run's own SPICE_USERINIT_DIR.
"""

import pathlib
import re
import shutil
import sys

# block of each instance of bilevel_store, by instance name
BLOCKS = [
    ("timing", re.compile(r"^Xtiming\b")),
    ("row", re.compile(r"^X(decode|wldrv\d+|select)\b")),
    ("array", re.compile(r"^X(slice|column)\d+\b")),
]
SLICES = 8


def replace_supply(line, net):
    """The instance line with its vdd pin on net."""
    return re.sub(r"(?<=\s)vdd(?=\s)", net, line)


def split_macro(text):
    out = []
    inside = False
    for line in text.splitlines():
        if line.startswith(".subckt bilevel_store "):
            inside = True
            out.append(line)
            for block, _ in BLOCKS:
                out.append(f"Vsplit_{block} vdd vdd_{block} 0")
            continue
        if inside and line.startswith(".ends"):
            inside = False
        if inside:
            for block, pattern in BLOCKS:
                if pattern.match(line):
                    line = replace_supply(line, f"vdd_{block}")
                    break
        out.append(line)
    if inside or not any(line.startswith("Vsplit_") for line in out):
        raise ValueError("no bilevel_store subcircuit in the deck")
    return "\n".join(out) + "\n"


def split_slice(text):
    """The write driver and sense amplifier of each slice on their own ammeter."""
    out = []
    inside = False
    found = 0
    for line in text.splitlines():
        if line.startswith(".subckt column_slice "):
            inside = True
            out.append(line)
            out.append("Vsplit_periphery vdd vdd_periphery 0")
            continue
        if inside and line.startswith(".ends"):
            inside = False
        if inside and re.match(r"^X(write|sense)\b", line):
            line = replace_supply(line, "vdd_periphery")
            found += 1
        out.append(line)
    if found != 2:
        raise ValueError(f"expected the write driver and sense amplifier, found {found}")
    return "\n".join(out) + "\n"


def measures(text):
    window = "from={4*per} to={12*per}"
    lines = []
    for block, _ in BLOCKS:
        lines.append(f".meas tran {block}_avg avg i(v.xdut.vsplit_{block}) {window}")
    for index in range(SLICES):
        lines.append(f".meas tran periphery{index}_avg avg "
                     f"i(v.xdut.xslice{index}.vsplit_periphery) {window}")
    periphery = "+".join(f"periphery{index}_avg" for index in range(SLICES))
    lines.append(f".meas tran periphery_ma param='({periphery})*1000'")
    for block, _ in BLOCKS:
        lines.append(f".meas tran {block}_ma param='{block}_avg*1000'")
    marker = ".meas tran current_ma"
    if marker not in text:
        raise ValueError("not a supply_current deck")
    return text.replace(marker, "\n".join(lines) + "\n" + marker)


def main(source, target):
    source, target = pathlib.Path(source), pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)
    run = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    (target / "run.sp").write_text(measures(split_macro(run)))
    (target / "cells.spice").write_text(split_slice(cells))
    for extra in source.iterdir():
        if extra.name not in ("run.sp", "cells.spice", "run.log", "run.log.cmd") and extra.is_file():
            shutil.copy(extra, target / extra.name)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
