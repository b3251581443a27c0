#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# supply_split.py  Macro supply charge by block, write and read
# -----------------------------------------------------------------------------
"""Copies a supply_current run folder written by `signoff sim` and gives each
block its own copy of the vdd source, so the charge that each block draws in
the bench's write cycles and read cycles can be read apart.

    supply_split.py RUN_FOLDER OUT_FOLDER
    cd OUT_FOLDER && ngspice -b run.sp > run.log
    supply_split.py --report OUT_FOLDER

Zero-volt ammeters in series with vdd made the macro run more than three
times slower than the plain deck, so each block gets a source to ground
instead, as Vdd itself is. A moved device takes its body with it. Every copy
carries the wave of Vdd, so the circuit is unchanged, and the charge of a
PFET's drain junction is counted with the block that switches it.
"""

import argparse
import json
import math
import pathlib
import re
import shutil
import sys

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

# instances of bilevel_store
MACRO_BLOCKS = [
    ("slices",  r"Xslice\d+"),
    ("columns", r"Xcolumn\d+"),
    ("decoder", r"Xdecode|Xwldrv\d+"),
    ("select",  r"Xselect"),
]

# Every element of timing_chain must match exactly one row. The rows cover
# today's chain and the one of 6031eba, which had a single full-load select
# replica (Xselrep with Xmuxa*, Xmuxb*), no write delay and no latch.
CHAIN_GROUPS = [
    # replica row path, its loads and wires
    ("replica", r"X[PN]R[BT]0|X[PN]L[BT]\d|X[PN]R[PQI]|X[PN]L[1-4]|CW(Q|R[BTP])"),
    # select replicas
    ("replica", r"Xsel(rise|fall)|X[PN]LI|Xselrep|Xmux[ab]\d+|CWRSN?"),
    # arrival gates
    ("replica", r"X[PN](SI|FI|D[ABCI]|F[AB]|DN\d)"),
    # wl_en
    ("drivers", r"X[PN]E[A-DO]"),
    # sae
    ("drivers", r"X[PN]A[ABO]"),
    # wd_en
    ("drivers", r"X[PN]W[ACO]"),
    # pre_n
    ("drivers", r"X[PN]O[AB]|X[PN]PO"),
    # sense delay and mode select
    ("sense",   r"X[PN]F\d|X[PN]L1\d|X[PN]MB|X[PN]S[A-F]|X[PN]R[FL]\d|X[PN]W[EF]"),
    # write delay
    ("sense",   r"X[PN]W\d"),
    # end-of-wordline latch
    ("sense",   r"X[PN]X[A-G]|X[PN]Q[ABI]|X[PN]H[AB]"),
    # sae delay
    ("sense",   r"X[PN]G\d"),
]
CHAIN_ROWS = [(group, re.compile(pattern, re.IGNORECASE)) for group, pattern in CHAIN_GROUPS]

# drain and source nets of the sense amplifier's local sae buffer
LOCAL_NETS = ("sae_b", "iso", "iso_b", "tail_en", "nor_m")

LABELS = {
    "slices":  "Drawn slices",
    "columns": "Neighbour columns",
    "decoder": "Decoder and wordline drivers",
    "select":  "Select driver",
    "replica": "Replica",
    "drivers": "Line drivers",
    "sense":   "Sense chain and local buffers",
    "rest":    "Rest on Vdd",
}

SUPPLY = re.compile(r"^Vdd\s+vdd\s+0\s+(.+)$", re.MULTILINE | re.IGNORECASE)
BENCH_MEASURES = re.compile(
    r"^\.meas\s+tran\s+supply_avg\s+avg\s+i\(vdd\)\s+from=\{(\d+)\*per\}\s+to=\{(\d+)\*per\}\s*\n"
    r"\.meas\s+tran\s+current_ma\s.*$", re.MULTILINE | re.IGNORECASE)
FET = re.compile(r"\w*[pn]fet\w*", re.IGNORECASE)
TOLERANCE = 0.005

# -----------------------------------------------------------------------------
# Netlist edits
# -----------------------------------------------------------------------------


def edit_subckt(text, subckt, edit, head=()):
    """text with edit(line) applied to each element of subckt and head placed
    at its top. Returns the text and the number of definitions found."""
    out = []
    inside = False
    found = 0
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
            found += 1
            out += [line, *head]
            continue
        if inside and first.startswith(".ends"):
            inside = False
        elif inside and first.startswith("+"):
            raise ValueError(f"continuation lines inside {subckt} are not handled")
        elif inside and first and first[0] not in "*.$":
            line = edit(line)
        out.append(line)
    if inside:
        raise ValueError(f"{subckt} has no .ends in the deck")
    return "\n".join(out) + "\n", found


def on_net(line, net, positions=None):
    """line with its vdd terminals, or those at positions, on net."""
    words = line.split()
    for index in range(1, len(words)):
        if words[index].lower() == "vdd" and (positions is None or index in positions):
            words[index] = net
    return " ".join(words)


def supply_line(name, wave):
    return f"Vsupply_{name} vdd_{name} 0 {wave}"


def supply_wave(text):
    match = SUPPLY.search(text)
    if not match:
        raise ValueError("no Vdd source in the deck")
    return match.group(1)


def instances(text, subckt, model):
    """Names of the instances of model inside subckt, or at the top level."""
    names = []
    inside = subckt is None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = subckt is not None and len(words) > 1 and words[1].lower() == subckt
        elif first.startswith(".ends"):
            inside = subckt is None
        elif inside and first.startswith("x") and words[-1].lower() == model:
            names.append(first)
    return names


def chain_group(name):
    """The group of a timing_chain element, which must match exactly one row."""
    rows = [index for index, (_, pattern) in enumerate(CHAIN_ROWS) if pattern.fullmatch(name)]
    if not rows:
        raise ValueError(f"timing_chain element {name} matches no group of CHAIN_GROUPS")
    if len(rows) > 1:
        groups = ", ".join(f"{CHAIN_GROUPS[row][0]} ({CHAIN_GROUPS[row][1]})" for row in rows)
        raise ValueError(f"timing_chain element {name} matches more than one row: {groups}")
    return CHAIN_GROUPS[rows[0]][0]


def split_macro(text, wave):
    """Each block of bilevel_store on its own copy of Vdd."""
    moved = {block: [] for block, _ in MACRO_BLOCKS}
    patterns = [(block, re.compile(pattern, re.IGNORECASE)) for block, pattern in MACRO_BLOCKS]

    def edit(line):
        name = line.split()[0]
        for block, pattern in patterns:
            if pattern.fullmatch(name):
                moved[block].append(name.lower())
                return on_net(line, f"vdd_{block}")
        return line

    head = [supply_line(block, wave) for block, _ in MACRO_BLOCKS]
    text, found = edit_subckt(text, "bilevel_store", edit, head)
    if found != 1:
        raise ValueError(f"expected one bilevel_store subcircuit, found {found}")
    missing = [block for block, names in moved.items() if not names]
    if missing:
        raise ValueError(f"no bilevel_store instances for blocks {missing}")
    return text, moved


def split_chain(texts, wave):
    """Each group of timing_chain on its own copy of Vdd, in whichever text
    holds the subcircuit."""
    groups = list(dict.fromkeys(group for group, _ in CHAIN_GROUPS))
    members = {group: [] for group in groups}

    def edit(line):
        name = line.split()[0]
        group = chain_group(name)
        members[group].append(name)
        return on_net(line, f"vdd_{group}")

    head = [supply_line(group, wave) for group in groups]
    out = []
    total = 0
    for text in texts:
        text, found = edit_subckt(text, "timing_chain", edit, head)
        out.append(text)
        total += found
    if total != 1:
        raise ValueError(f"expected one timing_chain subcircuit, found {total}")
    empty = [group for group, names in members.items() if not names]
    if empty:
        raise ValueError(f"timing_chain has no elements in groups {empty}")
    return out, members


def split_local(texts, wave):
    """The local sae buffer of each sense amplifier on its own copy of Vdd.

    An extracted slice holds it flattened, with nets named xsense_iso and so
    on, and a schematic slice inside its sense_amp. Devices are picked by
    their drain and source, since extraction may swap the two. Returns the
    texts, the subcircuit edited and the devices moved in one copy of it.
    """
    for subckt, prefix in (("column_slice", "xsense_"), ("sense_amp", "")):
        nets = {prefix + net for net in LOCAL_NETS}
        moved = []

        def edit(line):
            words = line.split()
            if len(words) > 5 and FET.fullmatch(words[5]) and \
                    (words[1].lower() in nets or words[3].lower() in nets):
                moved.append(words[0])
                return on_net(line, "vdd_local", positions=(1, 3, 4))
            return line

        out = []
        for text in texts:
            text, _ = edit_subckt(text, subckt, edit, [supply_line("local", wave)])
            out.append(text)
        if moved:
            return out, subckt, moved
    return list(texts), None, []


# -----------------------------------------------------------------------------
# Cycles
# -----------------------------------------------------------------------------


def unwrap(text):
    return re.sub(r"\n\+", " ", text)


def pwl_points(text, name):
    """The points of a PWL source in periods, each with its level high or low."""
    match = re.search(rf"^{name}\s+\S+\s+0\s+PWL\((.*?)\)", unwrap(text),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no PWL source {name} in the deck")
    words = match.group(1).split()
    if len(words) % 2:
        raise ValueError(f"{name} has an odd number of PWL values")
    points = []
    for time, value in zip(words[0::2], words[1::2]):
        periods = re.fullmatch(r"\{([\d.]+)\*per(\+tedge)?\}", time)
        if time == "0":
            start = 0.0
        elif periods:
            start = float(periods.group(1))
        else:
            raise ValueError(f"cannot read time {time} of {name}")
        if value not in ("0", "{vdd}"):
            raise ValueError(f"cannot read level {value} of {name}")
        points.append((start, value != "0"))
    return points


def level(points, edge, name):
    """The level of a PWL at the rising clk edge at edge periods."""
    high = None
    for start, value in points:
        if start == edge:
            raise ValueError(f"{name} changes at the clk edge at {edge} periods")
        if start < edge:
            high = value
    return high


def bench_window(text):
    match = BENCH_MEASURES.search(text)
    if not match:
        raise ValueError("not a supply_current deck: no supply_avg and current_ma measures")
    return int(match.group(1)), int(match.group(2))


def cycle_kinds(text):
    """Write or read for each cycle that the bench averages over, keyed by the
    period at which its rising clk edge comes."""
    first, last = bench_window(text)
    inputs = {pin: pwl_points(text, f"Vs_{pin}") for pin in ("rst_n", "ce", "we")}
    kinds = {}
    for edge in range(first, last):
        rst_n, ce, we = (level(inputs[pin], edge, pin) for pin in ("rst_n", "ce", "we"))
        if not (rst_n and ce):
            raise ValueError(f"the cycle at {edge} periods is not an access")
        kinds[edge] = "write" if we else "read"
    if set(kinds.values()) != {"write", "read"}:
        raise ValueError("the bench's window needs write and read cycles")
    return kinds


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------


def measure_lines(sources, kinds):
    lines = [".save " + " ".join(f"i({path})" for path in sources.values())]
    for name, path in sources.items():
        for edge in kinds:
            lines.append(f".meas tran q_{name}_{edge} integ i({path}) "
                         f"from={{{edge}*per}} to={{{edge + 1}*per}}")
    lines.append(".meas tran split_per param='per'")
    lines.append(".meas tran split_vdd param='vdd'")
    return lines


def split(run, cells):
    """The split deck and cells, and the manifest that --report reads."""
    wave = supply_wave(run)
    kinds = cycle_kinds(run)
    dut = instances(run, None, "bilevel_store")
    if len(dut) != 1:
        raise ValueError(f"expected one bilevel_store instance in the deck, found {len(dut)}")
    dut = dut[0]
    timing = instances(run + cells, "bilevel_store", "timing_chain")
    if len(timing) != 1:
        raise ValueError(f"expected one timing_chain instance in bilevel_store, found {len(timing)}")
    timing = timing[0]

    run, moved = split_macro(run, wave)
    (run, cells), members = split_chain((run, cells), wave)
    (run, cells), local, devices = split_local((run, cells), wave)

    # sources, each with its block
    sources = {block: f"v.{dut}.vsupply_{block}" for block, _ in MACRO_BLOCKS}
    blocks = {block: block for block, _ in MACRO_BLOCKS}
    for group in members:
        sources[group] = f"v.{dut}.{timing}.vsupply_{group}"
        blocks[group] = group
    if local:
        inner = ""
        if local == "sense_amp":
            sense = instances(run + cells, "column_slice", "sense_amp")
            if len(sense) != 1:
                raise ValueError("expected one sense_amp instance in column_slice")
            inner = f"{sense[0]}."
        for index, name in enumerate(moved["slices"]):
            sources[f"local{index}"] = f"v.{dut}.{name}.{inner}vsupply_local"
            blocks[f"local{index}"] = "sense"
    sources["rest"] = "vdd"
    blocks["rest"] = "rest"

    run = BENCH_MEASURES.sub(lambda _: "\n".join(measure_lines(sources, kinds)), run)
    manifest = {
        "sources": {name: {"block": blocks[name], "current": f"i({path})"}
                    for name, path in sources.items()},
        "cycles": [[edge, kind] for edge, kind in kinds.items()],
        "chain": members,
        "local": {"subckt": local, "devices": devices},
    }
    return run, cells, manifest


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

MEASURE = re.compile(r"^(\w+)\s*=\s*(.*)$", re.MULTILINE)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"garbled value {text!r} for {what}") from None
    if not math.isfinite(value):
        raise ValueError(f"value {text!r} for {what} is not finite")
    return value


def read_log(text, names):
    """Each named measure of an ngspice log as its value and, for a measure
    over a window, its from and to times. A missing, repeated or garbled
    measure fails."""
    found = {}
    for name, rest in MEASURE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"measure {name} appears twice in the log")
        window = re.fullmatch(r"(\S+)(?:\s+from=\s*(\S+)\s+to=\s*(\S+))?\s*", rest)
        if not window:
            raise ValueError(f"garbled measure line for {name}: {rest.strip()!r}")
        value, start, stop = window.groups()
        found[name] = (number(value, name),
                       None if start is None else number(start, f"{name} from"),
                       None if stop is None else number(stop, f"{name} to"))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"measures missing from the log: {', '.join(missing[:8])}"
                         + (" ..." if len(missing) > 8 else ""))
    return found


def charges(manifest, log):
    """Charge per write and per read cycle of each block in C, with the
    period and vdd of the run."""
    cycles = [(int(edge), kind) for edge, kind in manifest["cycles"]]
    names = [f"q_{source}_{edge}" for source in manifest["sources"] for edge, _ in cycles]
    values = read_log(log, names + ["split_per", "split_vdd"])
    per = values["split_per"][0]
    vdd = values["split_vdd"][0]
    if per <= 0 or vdd <= 0:
        raise ValueError(f"period {per} and vdd {vdd} must be positive")

    blocks = {}
    for source, entry in manifest["sources"].items():
        block = blocks.setdefault(entry["block"], {"write": 0.0, "read": 0.0})
        for edge, kind in cycles:
            value, start, stop = values[f"q_{source}_{edge}"]
            if start is None or not math.isclose(start, edge * per, rel_tol=1e-4) \
                    or not math.isclose(stop, (edge + 1) * per, rel_tol=1e-4):
                raise ValueError(f"q_{source}_{edge} was not taken over its cycle "
                                 f"({start} to {stop} s)")
            # i() of a source is positive into its + node, so drawn charge is -integ
            block[kind] -= value
    counts = {kind: sum(1 for _, each in cycles if each == kind) for kind in ("write", "read")}
    for block in blocks.values():
        for kind, count in counts.items():
            block[kind] /= count
    return blocks, counts, per, vdd


def table(manifest, log, bench_ma=None):
    """The Markdown table of the split and the split's total in mA."""
    blocks, counts, per, vdd = charges(manifest, log)
    cycles = counts["write"] + counts["read"]

    def average(block):
        return (block["write"] * counts["write"] + block["read"] * counts["read"]) / (cycles * per) * 1e3

    order = [block for block in LABELS if block in blocks]
    lines = [
        f"Charge per cycle at vdd {vdd:g} V and a {per * 1e9:g} ns period, over "
        f"{counts['write']} write and {counts['read']} read cycles.",
        "",
        "| Block | Write (pC) | Read (pC) | Average (mA) |",
        "|---|---:|---:|---:|",
    ]
    for name in order:
        block = blocks[name]
        lines.append(f"| {LABELS[name]} | {block['write'] * 1e12:.3f} | "
                     f"{block['read'] * 1e12:.3f} | {average(block):.4f} |")
    total = {kind: sum(block[kind] for block in blocks.values()) for kind in ("write", "read")}
    total_ma = average(total)
    lines.append(f"| Total | {total['write'] * 1e12:.3f} | {total['read'] * 1e12:.3f} | "
                 f"{total_ma:.4f} |")

    lines += [
        "",
        "The energy of each cycle and the total current are listed below.",
        "",
        "| Figure | Value |",
        "|---|---:|",
        f"| Write cycle energy (pJ) | {total['write'] * vdd * 1e12:.3f} |",
        f"| Read cycle energy (pJ) | {total['read'] * vdd * 1e12:.3f} |",
        f"| Average current of the split (mA) | {total_ma:.4f} |",
    ]
    if bench_ma is not None:
        lines.append(f"| Bench current_ma (mA) | {bench_ma:.4f} |")
        lines.append(f"| Difference (%) | {(total_ma / bench_ma - 1) * 100:+.3f} |")
    local = manifest["local"]
    lines += ["", f"Local sense buffer devices moved in each slice: {len(local['devices'])}"
              + (f" ({local['subckt']})." if local["subckt"] else ".")]
    return "\n".join(lines) + "\n", total_ma


def check_total(total_ma, bench_ma, tolerance=TOLERANCE):
    if bench_ma is None:
        raise ValueError("no bench current_ma to check the split against; pass --bench LOG")
    if abs(total_ma / bench_ma - 1) > tolerance:
        raise ValueError(f"split total {total_ma:.5f} mA differs from the bench's "
                         f"{bench_ma:.5f} mA by more than {tolerance:.1%}")


def bench_current(log):
    return read_log(log, ["current_ma"])["current_ma"][0]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------


def run_root(folder):
    """The folder that `signoff sim` wrote, holding spice/.spiceinit."""
    for parent in [folder, *folder.parents]:
        if (parent / ".signoff").exists():
            return parent
    raise ValueError(f"{folder} is not inside a signoff run folder")


def write_split(source, target):
    source = source.resolve()
    run = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    init = run_root(source) / "spice" / ".spiceinit"
    run, cells, manifest = split(run, cells)
    bench_log = source / "run.log"
    manifest["bench_ma"] = bench_current(bench_log.read_text()) if bench_log.exists() else None
    manifest["source"] = str(source)

    # ngspice reads .spiceinit from the folder it runs in, which sets
    # num_threads=1 and the kit's compatibility mode
    target.mkdir(parents=True, exist_ok=True)
    (target / "run.sp").write_text(run)
    (target / "cells.spice").write_text(cells)
    (target / "split.json").write_text(json.dumps(manifest, indent=1) + "\n")
    shutil.copy(init, target / ".spiceinit")
    for extra in source.iterdir():
        if extra.is_file() and extra.name not in ("run.sp", "cells.spice", "run.log", "run.log.cmd"):
            shutil.copy(extra, target / extra.name)


def write_report(target, log=None, bench=None, tolerance=TOLERANCE):
    manifest = json.loads((target / "split.json").read_text())
    text = (log or target / "run.log").read_text()
    bench_ma = bench_current(bench.read_text()) if bench else manifest.get("bench_ma")
    report, total_ma = table(manifest, text, bench_ma)
    sys.stdout.write(report)
    check_total(total_ma, bench_ma, tolerance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", type=pathlib.Path, nargs="+",
                        help="RUN_FOLDER OUT_FOLDER, or OUT_FOLDER with --report")
    parser.add_argument("--report", action="store_true", help="tabulate the split's ngspice log")
    parser.add_argument("--log", type=pathlib.Path, help="ngspice log, OUT_FOLDER/run.log by default")
    parser.add_argument("--bench", type=pathlib.Path, help="log of the bench's own run")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    args = parser.parse_args(argv)

    if args.report:
        if len(args.folders) != 1:
            parser.error("--report takes one folder")
        write_report(args.folders[0], args.log, args.bench, args.tolerance)
    else:
        if len(args.folders) != 2:
            parser.error("give RUN_FOLDER and OUT_FOLDER")
        write_split(*args.folders)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"supply_split: {error}")
