#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# supply_split.py  Macro supply current split by block
# -----------------------------------------------------------------------------
"""Copies a supply_current run folder written by `signoff sim` and gives each
block its own copy of the vdd source, so the average current of the array,
the row path, the timing chain and the column periphery can be read apart.

    supply_split.py [--no-periphery] RUN_FOLDER OUT_FOLDER
    cd OUT_FOLDER && ngspice -b run.sp

The write driver and sense amplifier are split out of each slice only on the
schematic slice. An extracted slice has them flattened, so pass
--no-periphery and read them as part of the array.
"""

import argparse
import pathlib
import re
import shutil

# block of each instance of bilevel_store, by instance name
BLOCKS = [
    ("timing", re.compile(r"^Xtiming\b")),
    ("row", re.compile(r"^X(decode|wldrv\d+|select)\b")),
    ("array", re.compile(r"^X(slice|column)\d+\b")),
]
PERIPHERY = [("periphery", re.compile(r"^X(write|sense)\b"))]
SLICES = 8
SUPPLY = re.compile(r"^Vdd\s+vdd\s+0\s+(.+)$", re.MULTILINE)
WINDOW = "from={4*per} to={12*per}"


def replace_supply(line, net):
    """The instance line with its vdd pin on net."""
    return re.sub(r"(?<=\s)vdd(?=\s)", net, line)


def supply_wave(text):
    match = SUPPLY.search(text)
    if not match:
        raise ValueError("no Vdd source in the deck")
    return match.group(1)


def move_supplies(text, subckt, blocks, wave):
    """Each block's instances inside subckt moved onto their own copy of Vdd.

    blocks holds (name, pattern) pairs. Returns the text and the number of
    instances moved for each block.
    """
    out = []
    inside = False
    moved = {name: 0 for name, _ in blocks}
    for line in text.splitlines():
        if line.startswith(f".subckt {subckt} "):
            inside = True
            out.append(line)
            out += [f"Vsupply_{name} vdd_{name} 0 {wave}" for name, _ in blocks]
            continue
        if inside and line.startswith(".ends"):
            inside = False
        if inside:
            for name, pattern in blocks:
                if pattern.match(line):
                    line = replace_supply(line, f"vdd_{name}")
                    moved[name] += 1
                    break
        out.append(line)
    if inside:
        raise ValueError(f"{subckt} has no .ends in the deck")
    return "\n".join(out) + "\n", moved


def split_macro(text, wave):
    """Each block of bilevel_store on its own source, a copy of Vdd.

    Zero-volt ammeters in series with vdd made the macro run more than three
    times slower than the plain deck, so each block gets a source to ground
    instead, as Vdd itself is.
    """
    text, moved = move_supplies(text, "bilevel_store", BLOCKS, wave)
    missing = [block for block, count in moved.items() if not count]
    if missing:
        raise ValueError(f"no bilevel_store subcircuit with blocks {missing} in the deck")
    return text


def split_slice(text, wave):
    """The write driver and sense amplifier of each slice on their own source."""
    text, moved = move_supplies(text, "column_slice", PERIPHERY, wave)
    if moved["periphery"] != 2:
        raise ValueError(f"expected the write driver and sense amplifier in column_slice, "
                         f"found {moved['periphery']}; an extracted slice needs --no-periphery")
    return text


def measures(text, periphery):
    lines = []
    blocks = [block for block, _ in BLOCKS]
    for block in blocks:
        lines.append(f".meas tran {block}_avg avg i(v.xdut.vsupply_{block}) {WINDOW}")
        lines.append(f".meas tran {block}_ma param='-{block}_avg*1000'")
    if periphery:
        for index in range(SLICES):
            lines.append(f".meas tran periphery{index}_avg avg "
                         f"i(v.xdut.xslice{index}.vsupply_periphery) {WINDOW}")
        total = "+".join(f"periphery{index}_avg" for index in range(SLICES))
        lines.append(f".meas tran periphery_ma param='-({total})*1000'")
        blocks.append("periphery")

    # anything left on vdd is still counted by the bench's own source
    marker = re.compile(r"^\.meas tran current_ma .*$", re.MULTILINE)
    if not marker.search(text):
        raise ValueError("not a supply_current deck")
    lines.append(".meas tran rest_ma param='-supply_avg*1000'")
    total = "+".join(f"{block}_ma" for block in blocks)
    lines.append(f".meas tran current_ma param='{total}+rest_ma'")
    return marker.sub(lambda _: "\n".join(lines), text)


def run_root(folder):
    """The folder that `signoff sim` wrote, holding spice/.spiceinit."""
    for parent in [folder, *folder.parents]:
        if (parent / ".signoff").exists():
            return parent
    raise ValueError(f"{folder} is not inside a signoff run folder")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--no-periphery", action="store_true")
    args = parser.parse_args(argv)

    source, target = args.source.resolve(), args.target
    run = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    init = run_root(source) / "spice" / ".spiceinit"
    wave = supply_wave(run)
    deck = measures(split_macro(run, wave), not args.no_periphery)
    if not args.no_periphery:
        cells = split_slice(cells, wave)

    # ngspice reads .spiceinit from the folder it runs in, which sets
    # num_threads=1 and the kit's compatibility mode
    target.mkdir(parents=True, exist_ok=True)
    (target / "run.sp").write_text(deck)
    (target / "cells.spice").write_text(cells)
    shutil.copy(init, target / ".spiceinit")
    for extra in source.iterdir():
        if extra.is_file() and extra.name not in ("run.sp", "cells.spice", "run.log", "run.log.cmd"):
            shutil.copy(extra, target / extra.name)


if __name__ == "__main__":
    main()
