# -----------------------------------------------------------------------------
# characterise.py  Model bench: block runs, fit, model and macro
# -----------------------------------------------------------------------------
"""The model bench. Each block is simulated on its own at the sign-off's
corner, the model's parameters are fitted from those runs, and the model's
read access in Icarus is compared with the whole macro's on transistors.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import access, sequence, waves
from model import ModelError, decks, fit

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "model" / "blocks"
MODEL = ROOT / "model" / "bilevel_store_model.sv"
TESTBENCH = ROOT / "model" / "read_access_tb.sv"
CONTROLLER = ROOT / "rtl" / "control.sv"
MACRO_DECK = BLOCKS / "macro.sp"
# read_access's falling read alone, the slower direction at every point of read_access
SEQUENCE = "model_read"
CONTROL_NETLIST = ROOT / "build" / "control.spice"
KIT_VERILOG = ("libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")

SLICE = "column_slice"
# the timing deck drives the chain's inputs with the controller's port buffer,
# which is checked in the controller's netlist
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"
PHASES = ("launch", "pre_off", "wl_on", "sense_on", "write_on")
WIRES = {"c_sae_wire": "sae", "c_pre_wire": "pre_n", "c_wd_wire": "wd_en", "c_wl_wire": "wl0"}

# wordline times gap1 to gap4 of the column reads, as shares of the macro's
# own read wordline. gap4 also sets dout in cycle 3.
OPEN_SHARES = (0.5, 0.75, 1.5, 1.0)
# split of the model's resolution law at which it takes T_RESOLVE (V)
SPLIT_REFERENCE = 0.2
# column deck cycles: (cycle, wordline, bit read)
SENSE_READS = [(cycle, "wl15" if cycle % 2 == 0 else "wl0", 1 if cycle % 2 == 0 else 0)
               for cycle in range(4, 12)]


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    mode: int
    name: str

    @property
    def period(self):
        """Macro clock period in seconds: 10 ns fast, 20 ns low-voltage."""
        return 10e-9 * (1 + self.mode)

    @classmethod
    def from_environment(cls, environ=os.environ):
        def value(name):
            text = environ.get(name)
            if not text:
                raise ModelError(f"{name} is not set")
            return text

        try:
            vdd = float(value("SIGNOFF_VDD"))
            mode = float(value("SIGNOFF_MODE"))
        except ValueError as error:
            raise ModelError(f"corner setting: {error}") from None
        if mode not in (0.0, 1.0):
            raise ModelError(f"mode {mode} is neither 0 nor 1")
        if not 1.0 < vdd < 2.0:
            raise ModelError(f"vdd {vdd} V lies outside the kit's 1.8 V devices")
        return cls(Path(value("SIGNOFF_DIR")), Path(value("SIGNOFF_HEADER")), Path(value("SIGNOFF_NETLIST")),
                   vdd, int(mode), environ.get("SIGNOFF_CORNER", ""))


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def block(corner, name, table, parameters, deck=None):
    text = decks.assemble(BLOCKS / f"{deck or name}.sp", corner.header, corner.netlist,
                          {"per": corner.period, **parameters})
    decks.run(corner.folder, name, text, table)
    return corner.folder / name / table


def slice_loads(netlist, wires):
    """Deck parameter of each net in wires: the drawn slice's capacitance on it."""
    found = decks.wire_capacitance(Path(netlist).read_text(), SLICE, wires.values())
    loads = {name: found[net] for name, net in wires.items()}
    for name, value in loads.items():
        if not value > 0:
            raise ModelError(f"the slice's extraction holds no capacitance on {wires[name]}")
    return loads


def check_port_buffers():
    """The chain decks drive launch and the phases with PORT_BUFFER, so the
    routed controller must still drive them with it."""
    if not CONTROL_NETLIST.is_file():
        raise ModelError(f"{CONTROL_NETLIST}: no such file")
    drivers = decks.driving_cells(CONTROL_NETLIST.read_text(), "control", PHASES)
    unlike = sorted(net for net, model in drivers.items() if model != PORT_BUFFER)
    if unlike:
        raise ModelError(f"the controller drives {', '.join(unlike)} with other cells "
                         f"than the chain decks' {PORT_BUFFER}")


def read_wordline(found, mode):
    """ns from the wordline's half-rise to its half-fall in the macro's read."""
    sense = found["t_sense_low" if mode else "t_sense_fast"]
    duration = sense + found["t_wordline_off"] - found["t_wordline"]
    if not duration > 0:
        raise ModelError(f"the read wordline would close {-duration:.3g} ns before it opens")
    return duration


def characterise(corner):
    """Fitted parameters of the model at this corner, and the sense points."""
    loads = slice_loads(corner.netlist, WIRES)
    window = 0.45 * corner.period
    found = {"vdd": corner.vdd, "v_split_ref": SPLIT_REFERENCE}

    # controller
    columns = waves.load(block(corner, "control", "control.txt", {}))
    found.update(fit.controller_delays(columns, 2, window))

    # timing chain, both sense chains
    check_port_buffers()
    for mode, key in ((0, "t_sense_fast"), (1, "t_sense_low")):
        table = block(corner, f"timing_mode{mode}", "timing.txt", {**loads, "chain_mode": mode}, "timing")
        delays = fit.chain_delays(waves.load(table), window)
        found[key] = delays["t_sense"]
        if mode == corner.mode:
            found.update({name: delays[name] for name in ("t_replica", "t_sae", "t_write")})

    # decoder and wordline
    columns = waves.load(block(corner, "wordline", "wordline.txt", loads))
    found.update(fit.wordline_delays(columns, window))

    # cell current and bitline capacitance
    columns = waves.load(block(corner, "bitcell", "bitcell.txt", {}))
    found["i_read"] = fit.read_current(columns, 0.5e-9)
    columns = fit.load_sweep(block(corner, "bitline", "bitline.txt", {}), ["capacitance"])
    found["c_bitline"] = fit.capacitance(columns)

    # sense resolution near the split of the macro's own read
    # The resolution law holds only over a limited range of splits, so the
    # wordline times bracket the macro's rather than span the rail.
    duration = read_wordline(found, corner.mode)
    gaps = [1e-9 * share * duration for share in OPEN_SHARES]
    span = 0.1 * corner.period + 1.5e-9
    parameters = {"cycles": 12, "pace_span": max(gaps) + span,
                  **{f"gap{index + 1}": gap for index, gap in enumerate(gaps)}}
    columns = waves.load(block(corner, "column", "column.txt", {**loads, **parameters}))
    points = fit.sense_points(columns, corner.period, SENSE_READS)
    found.update(fit.resolve_fit(points, SPLIT_REFERENCE, corner.vdd))
    line = fit.split_line(points)
    found["column_slope"] = line["slope"]
    found["column_onset"] = line["onset"]
    found["k_sense"] = fit.sense_share(line["slope"], found["i_read"], found["c_bitline"])
    found["read_wordline"] = duration
    return found, points


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

PLUSARGS = {
    "T_LAUNCH": "t_launch", "T_PHASE": "t_phase", "T_REPLICA": "t_replica", "T_WORDLINE": "t_wordline",
    "T_WORDLINE_OFF": "t_wordline_off", "I_READ_UA": "i_read", "C_BITLINE_FF": "c_bitline",
    "K_SENSE": "k_sense", "T_SENSE_FAST": "t_sense_fast", "T_SENSE_LOW": "t_sense_low", "T_SAE": "t_sae",
    "T_WRITE": "t_write", "T_RESOLVE_RISE": "t_resolve_rise", "T_RESOLVE_FALL": "t_resolve_fall",
    "TAU_RESOLVE": "tau_resolve", "V_SPLIT_REF": "v_split_ref", "VDD": "vdd",
}


def stimulus_lines(cycles):
    """One hex word a cycle for the testbench: rst_n, ce, we, address, data."""
    lines = []
    for cycle in cycles:
        if cycle.reset_late:
            raise ModelError("the model testbench does not cut a read with reset")
        word = (cycle.rst_n << 15) | (cycle.ce << 14) | (cycle.we << 13) | (cycle.address << 8) | cycle.data
        lines.append(f"{word:04x}")
    return lines


EVENT = re.compile(r"^(edge|dout|sense)\s+(\S+)(?:\s+(\S+))?\s*$")


def model_events(text):
    """Clock edges, dout changes and sense splits that the testbench printed."""
    edges, changes, splits, done = [], [], [], False
    for line in text.splitlines():
        if line.startswith("done"):
            done = True
            continue
        match = EVENT.match(line)
        if not match:
            continue
        kind, when, value = match.groups()
        try:
            when = float(when)
        except ValueError:
            raise ModelError(f"model event time {when!r}") from None
        if kind == "edge":
            edges.append(when)
        elif kind == "dout":
            changes.append((when, value))
        else:
            splits.append((when, float(value)))
    if not done:
        raise ModelError("the model testbench did not finish")
    return edges, changes, splits


def model_access(edges, changes, cycles, period_ns):
    """Worst model access over the counted reads, in ns, after checking every read."""
    if len(edges) != len(cycles):
        raise ModelError(f"{len(edges)} model clock edges for {len(cycles)} cycles")
    accesses = []
    previous = None
    for edge, cycle in zip(edges, cycles):
        inside = [(when, value) for when, value in changes if edge < when < edge + period_ns]
        if cycle.kind != "read":
            if inside:
                raise ModelError(f"dout changes in the {cycle.kind} cycle at {edge:g} ns")
            continue
        if not inside:
            if previous is not None and cycle.expect == previous:
                continue
            raise ModelError(f"dout does not change on the read at {edge:g} ns")
        last, value = inside[-1]
        if "x" in value.lower() or "z" in value.lower():
            raise ModelError(f"dout is {value} after the read at {edge:g} ns")
        if cycle.expect is not None and int(value, 16) != cycle.expect:
            raise ModelError(f"dout reads {value} at {edge:g} ns, {cycle.expect:02x} expected")
        if cycle.counted == "access":
            accesses.append(last - edge)
        previous = cycle.expect
    if not accesses:
        raise ModelError("the sequence holds no counted access")
    return max(accesses)


def run_model(folder, found, mode, kit):
    """Model access in ns for the macro deck's cycles clocked as the macro in
    mode, and the model's splits at sae. kit is the PDK folder with the
    cells' Verilog."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = sequence.get(SEQUENCE)
    (folder / "stimulus.hex").write_text("\n".join(stimulus_lines(cycles)) + "\n")

    sources = [TESTBENCH, MODEL, CONTROLLER] + [Path(kit) / path for path in KIT_VERILOG]
    for path in sources:
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "model.vvp", *map(str, sources)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog exit code {compiled.returncode}, see {folder / 'compile.log'}")

    period_ns = 10.0 * (1 + mode)
    arguments = [f"+{name}={found[key]:.6g}" for name, key in PLUSARGS.items()]
    arguments += [f"+PERIOD_NS={period_ns:g}", f"+MODE={mode}", f"+CYCLES={len(cycles)}"]
    result = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exit code {result.returncode}, see {folder / 'run.log'}")
    edges, changes, splits = model_events(result.stdout)
    return model_access(edges, changes, cycles, period_ns), splits


# -----------------------------------------------------------------------------
# Macro run
# -----------------------------------------------------------------------------

def macro_names():
    names = ["vdd", "clk", "wl0", "wl15"]
    for bit in range(sequence.BITS):
        names += [f"dout{bit}", *access.data_line_names(bit), *access.slice_names(bit).values()]
    return names


def macro_reads(columns, cycles):
    """Worst access, and least split at the sense nodes and on the bitlines,
    of the counted reads on the transistors."""
    vdd, edges, period = waves.cycle_edges(columns, len(cycles))
    rising, falling, reads = access.counted_reads(columns, cycles, vdd, edges, period)
    if not reads:
        raise waves.WaveError("the sequence holds no counted access")
    return {"access_ns": 1e9 * max(rising + falling),
            "split_mv": 1e3 * access.worst(reads, "sense", min),
            "bitline_split_mv": 1e3 * access.worst(reads, "bit", min)}


def run_macro(corner):
    text = decks.assemble(MACRO_DECK, corner.header, corner.netlist)
    decks.run(corner.folder, "macro", text, "waves.txt")
    try:
        columns = waves.load(corner.folder / "macro" / "waves.txt", macro_names())
        return macro_reads(columns, sequence.get(SEQUENCE))
    except ValueError as error:
        raise ModelError(f"macro: {error}") from None


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

FIGURES = [
    ("t_launch_ns", "t_launch"), ("t_launch_spread_ns", "t_launch_spread"), ("t_phase_ns", "t_phase"),
    ("t_replica_ns", "t_replica"), ("t_wordline_ns", "t_wordline"), ("t_wordline_off_ns", "t_wordline_off"),
    ("i_read_ua", "i_read"), ("c_bitline_ff", "c_bitline"), ("t_sense_fast_ns", "t_sense_fast"),
    ("t_sense_low_ns", "t_sense_low"), ("t_sae_ns", "t_sae"), ("t_write_ns", "t_write"),
    ("read_wordline_ns", "read_wordline"), ("t_resolve_rise_ns", "t_resolve_rise"),
    ("t_resolve_fall_ns", "t_resolve_fall"), ("tau_resolve_ns", "tau_resolve"),
    ("resolve_residual_ns", "residual"), ("column_slope_v_per_ns", "column_slope"),
    ("column_onset_ns", "column_onset"),
    ("k_sense", "k_sense"),
]


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise ModelError(f"transistor access {transistor_ns} ns")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def main(environ=os.environ):
    try:
        corner = Corner.from_environment(environ)
        found, points = characterise(corner)
        kit = decks.kit_root(corner.header.read_text())
        model_ns, splits = run_model(corner.folder / "model", found, corner.mode, kit)
        macro = run_macro(corner)
    except (ModelError, waves.WaveError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, key in FIGURES:
        print(f"{name} = {found[key]:.6g}")
    print(f"slope_v_per_ns = {found['i_read'] / found['c_bitline']:.6g}")
    for point in points:
        direction = "rise" if point["rising"] else "fall"
        print(f"sense_{point['cycle']}_{direction}: split {point['split']:.4f} V, "
              f"wordline open {point['open']:.4f} ns, sae to dout {point['resolve']:.4f} ns")
    if splits:
        print(f"model_split_mv = {1e3 * min(split for _, split in splits):.6g}")
    print(f"transistor_split_mv = {macro['split_mv']:.6g}")
    print(f"transistor_bitline_split_mv = {macro['bitline_split_mv']:.6g}")
    print(f"model_access_ns = {model_ns:.6g}")
    print(f"transistor_access_ns = {macro['access_ns']:.6g}")
    print(f"access_error_pct = {error_pct(model_ns, macro['access_ns']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
