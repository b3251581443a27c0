# -----------------------------------------------------------------------------
# test_model_characterise.py  Model bench: corner, model run and comparison
# -----------------------------------------------------------------------------

import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure import access, sequence, waves
from model import ModelError
from model import characterise as bench
from tests import waveforms as wf

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

loader = importlib.util.spec_from_file_location("write_stimulus",
                                                bench.ROOT / "scripts" / "write_stimulus.py")
write_stimulus = importlib.util.module_from_spec(loader)
loader.loader.exec_module(write_stimulus)

# parameters with a known read access: slope 1 V/ns, the read wordline open
# 0.5 ns in fast mode and 1.3 ns in low-voltage mode
KNOWN = {
    "t_launch": 0.5, "t_phase": 0.3, "t_replica": 1.0, "t_wordline": 0.2, "t_wordline_off": 0.1,
    "i_read": 40.0, "c_bitline": 40.0, "k_sense": 1.0, "t_sense_fast": 0.6, "t_sense_low": 1.4, "t_sae": 0.15,
    "t_write": 0.9, "t_resolve_rise": 0.5, "t_resolve_fall": 0.7, "tau_resolve": 0.1,
    "v_split_ref": 0.2, "vdd": 1.8,
}


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def environment(tmp_path, **changes):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.45",
                "SIGNOFF_MODE": "1.0", "SIGNOFF_CORNER": "ss_cold"}
    settings.update(changes)
    return {name: value for name, value in settings.items() if value is not None}


def test_corner_from_environment(tmp_path):
    corner = bench.Corner.from_environment(environment(tmp_path))
    assert (corner.vdd, corner.mode, corner.period) == (1.45, 1, 20e-9)
    fast = bench.Corner.from_environment(environment(tmp_path, SIGNOFF_MODE="0", SIGNOFF_VDD="1.71"))
    assert fast.period == 10e-9


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_MODE": "0.5"}, "neither"),
    ({"SIGNOFF_VDD": "1.45V"}, "corner setting"),
    ({"SIGNOFF_VDD": "3.3"}, "outside"),
])
def test_bad_environment_fails(tmp_path, changes, message):
    with pytest.raises(ModelError, match=message):
        bench.Corner.from_environment(environment(tmp_path, **changes))


# -----------------------------------------------------------------------------
# Stimulus and events
# -----------------------------------------------------------------------------

def test_stimulus_words():
    cycles = [sequence.Cycle("reset", rst_n=0), sequence.write(30, 0x5A), sequence.read(31, 0xFF)]
    assert bench.stimulus_lines(cycles) == ["0000", "fe5a", "df00"]


def test_late_reset_is_refused():
    cut = sequence.read(30, None)
    cut.reset_late = True
    with pytest.raises(ModelError, match="cut a read"):
        bench.stimulus_lines([cut])


EVENTS = """edge 10.0000
sense 11.9800 0.400000
dout 12.3520 00
dout 12.5000 ff
VCD info: something else
done
"""


def test_model_events():
    edges, changes, splits = bench.model_events(EVENTS)
    assert edges == [10.0]
    assert changes == [(12.352, "00"), (12.5, "ff")]
    assert splits == [(11.98, 0.4)]


@pytest.mark.parametrize("text, message", [
    (EVENTS.replace("done\n", ""), "did not finish"),
    (EVENTS.replace("12.3520", "12,3520"), "event time"),
])
def test_bad_events_fail(text, message):
    with pytest.raises(ModelError, match=message):
        bench.model_events(text)


def access_events(delays, value=None, name=bench.SEQUENCE):
    """Edges of a sequence and dout settling delays[n] after the n-th read."""
    cycles = sequence.get(name)
    edges = [10.0 * (index + 1) for index in range(len(cycles))]
    changes = []
    delays = iter(delays)
    for edge, cycle in zip(edges, cycles):
        if cycle.kind == "read":
            changes.append((edge + next(delays), value or f"{cycle.expect:02x}"))
    return edges, changes, cycles


def test_model_access_is_the_counted_read():
    edges, changes, cycles = access_events((2.0, 2.5))
    assert bench.model_access(edges, changes, cycles, 10.0) == pytest.approx(2.5)
    edges, changes, cycles = access_events((2.9, 2.5))
    assert bench.model_access(edges, changes, cycles, 10.0) == pytest.approx(2.5)


@pytest.mark.parametrize("first, second", [(2.5, 2.0), (2.0, 2.5)])
def test_model_access_is_the_worse_counted_read(first, second):
    edges, changes, cycles = access_events((2.0, first, second), name="read_access")
    assert bench.model_access(edges, changes, cycles, 10.0) == pytest.approx(2.5)


@pytest.mark.parametrize("value, message", [("x0", "is x0"), ("5a", "5a at")])
def test_wrong_model_read_fails(value, message):
    edges, changes, cycles = access_events((2.0, 2.5), value)
    with pytest.raises(ModelError, match=message):
        bench.model_access(edges, changes, cycles, 10.0)


def test_dout_moving_in_a_write_fails():
    edges, changes, cycles = access_events((2.0, 2.5))
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write")
    changes.append((edges[write] + 2.0, "5a"))
    with pytest.raises(ModelError, match="write cycle"):
        bench.model_access(edges, sorted(changes), cycles, 10.0)


def test_missing_edge_fails():
    edges, changes, cycles = access_events((2.0, 2.5))
    with pytest.raises(ModelError, match="clock edges"):
        bench.model_access(edges[:-1], changes, cycles, 10.0)


@pytest.mark.parametrize("model, transistor", [(2.2, 2.0), (1.8, 2.0)])
def test_error_is_absolute_over_the_transistors(model, transistor):
    assert bench.error_pct(model, transistor) == pytest.approx(10.0)


def test_error_without_transistor_access_fails():
    with pytest.raises(ModelError):
        bench.error_pct(2.0, 0.0)


# -----------------------------------------------------------------------------
# The model in Icarus
# -----------------------------------------------------------------------------

def expected_access(sense, base, split, reference=KNOWN["v_split_ref"], sae=KNOWN["t_sae"]):
    resolve = base + KNOWN["tau_resolve"] * math.log(reference / split)
    return KNOWN["t_launch"] + KNOWN["t_replica"] + sense + sae + resolve


def enable_pulses(folder):
    """Widths in ns of the model's wl_en pulses, in order."""
    pulses, rise = [], None
    for line in (Path(folder) / "run.log").read_text().splitlines():
        words = line.split()
        if words[:1] == ["wl_en"]:
            if words[2] == "1":
                rise = float(words[1])
            elif rise is not None:
                pulses.append(float(words[1]) - rise)
    return pulses


@pytest.mark.parametrize("mode, sense", [(0, "t_sense_fast"), (1, "t_sense_low")])
def test_model_access_follows_its_equations(tmp_path, mode, sense):
    split = (KNOWN[sense] + KNOWN["t_wordline_off"] - KNOWN["t_wordline"]) * 1.0
    access, splits = bench.run_model(tmp_path, KNOWN, mode, KIT)
    reads = sum(cycle.kind == "read" for cycle in sequence.get(bench.SEQUENCE))
    assert access == pytest.approx(expected_access(KNOWN[sense], KNOWN["t_resolve_fall"], split), abs=2e-3)
    assert [value for _, value in splits] == pytest.approx([split] * reads, abs=1e-4)


def test_wordline_ends_on_the_sense_tap_in_reads_and_the_write_delay_in_writes(tmp_path):
    bench.run_model(tmp_path, KNOWN, 0, KIT)
    kinds = [cycle.kind for cycle in sequence.get(bench.SEQUENCE) if cycle.ce]
    expected = [KNOWN["t_sense_fast"] if kind == "read" else KNOWN["t_write"] for kind in kinds]
    assert "write" in kinds and "read" in kinds
    assert enable_pulses(tmp_path) == pytest.approx(expected, abs=1e-3)


# Swapping the decoder's two delays moves the split. With sae ahead of the
# wordline's close, the split is the one reached when sae rises.
@pytest.mark.parametrize("sae, split", [(0.3, 0.7), (0.15, 0.65)])
def test_split_takes_the_wordline_closing_delay(tmp_path, sae, split):
    found = {**KNOWN, "t_wordline": KNOWN["t_wordline_off"], "t_wordline_off": KNOWN["t_wordline"],
             "t_sae": sae}
    access, splits = bench.run_model(tmp_path, found, 0, KIT)
    assert splits[-1][1] == pytest.approx(split, abs=1e-4)
    assert access == pytest.approx(expected_access(KNOWN["t_sense_fast"], 0.7, split, sae=sae), abs=2e-3)


def test_sense_nodes_hold_their_share_of_the_bitline_split(tmp_path):
    access, splits = bench.run_model(tmp_path, {**KNOWN, "k_sense": 0.5}, 0, KIT)
    assert splits[-1][1] == pytest.approx(0.25, abs=1e-4)
    assert access == pytest.approx(expected_access(KNOWN["t_sense_fast"], 0.7, 0.25), abs=2e-3)


def test_sae_follows_the_tap_by_its_own_delay(tmp_path):
    access, _ = bench.run_model(tmp_path, {**KNOWN, "t_sae": 0.3}, 0, KIT)
    assert access == pytest.approx(expected_access(KNOWN["t_sense_fast"], 0.7, 0.5, sae=0.3), abs=2e-3)


# The counted read falls, so only the falling resolution time moves it.
@pytest.mark.parametrize("name, base", [("t_resolve_rise", 0.7), ("t_resolve_fall", 0.9)])
def test_model_access_times_the_falling_read(tmp_path, name, base):
    access, _ = bench.run_model(tmp_path, {**KNOWN, name: 0.9}, 0, KIT)
    assert access == pytest.approx(expected_access(KNOWN["t_sense_fast"], base, 0.5), abs=2e-3)


def test_model_takes_its_reference_split(tmp_path):
    access, _ = bench.run_model(tmp_path, {**KNOWN, "v_split_ref": 0.8}, 0, KIT)
    assert access == pytest.approx(expected_access(KNOWN["t_sense_fast"], 0.7, 0.5, 0.8), abs=2e-3)


# wl_en ends before the decoder has opened the row
def test_model_with_no_split_reads_unknown(tmp_path):
    found = {**KNOWN, "t_sense_fast": 0.05}
    with pytest.raises(ModelError, match="dout does not change"):
        bench.run_model(tmp_path, found, 0, KIT)


def test_model_without_kit_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        bench.run_model(tmp_path, KNOWN, 0, tmp_path / "nokit")


# -----------------------------------------------------------------------------
# Macro deck and its reads
# -----------------------------------------------------------------------------

def test_sequence_is_the_falling_read_of_read_access():
    cycles = sequence.get(bench.SEQUENCE)
    reads = [cycle for cycle in cycles if cycle.kind == "read"]
    counted = [cycle for cycle in reads if cycle.counted == "access"]
    assert [(cycle.address, cycle.expect) for cycle in counted] == [(1, 0x00)]
    assert (reads[-2].address, reads[-2].expect) == (31, 0xFF)
    assert cycles[-1] is counted[0] and cycles[-2] is reads[-2]
    # an even access after reset, as the falling read of read_access
    reference = sequence.get("read_access")
    assert sum(cycle.ce for cycle in cycles) % 2 == sum(cycle.ce for cycle in reference) % 2 == 0


def test_macro_deck_runs_the_sequence_of_the_model():
    deck = bench.MACRO_DECK.read_text()
    assert f".include ../../bench/stimulus/{bench.SEQUENCE}.spice" in deck.splitlines()
    stimulus = bench.ROOT / "bench" / "stimulus" / f"{bench.SEQUENCE}.spice"
    assert stimulus.read_text() == write_stimulus.deck_text(bench.SEQUENCE)


def test_macro_deck_saves_what_its_reads_need():
    deck = bench.MACRO_DECK.read_text()
    written = deck.split("wrdata waves.txt", 1)[1].split(".endc", 1)[0].replace("+", " ").split()
    assert set(bench.macro_names()) <= set(written)


def macro_table(cycles, delays, split=0.1, stuck=None):
    """dout takes each read's word delays[n] ns after the n-th read's edge,
    except bit stuck, which never moves. The read's wordline is open from
    1.0 to 1.4 ns after the edge, and iso rises from 1.45 ns to 90% of vdd at
    1.5 ns. By then one sense node of every bit has fallen by split volts
    (bit 6 by twice that), and its bitline by twice as much."""
    time = wf.grid(len(cycles))
    vdd = wf.VDD
    outputs = [wf.Signal(0.0) for _ in range(sequence.BITS)]
    wordlines = {"wl0": wf.Signal(0.0), "wl15": wf.Signal(0.0)}
    levels = {}
    for bit in range(sequence.BITS):
        names = access.slice_names(bit)
        for name in (*access.data_line_names(bit), names["bl"], names["blb"], names["half_bl"],
                     names["half_blb"], names["sense"], names["sense_b"]):
            levels[name] = wf.Signal(vdd)
        levels[names["iso"]] = wf.Signal(0.0)
        levels[names["tail_en"]] = wf.Signal(0.0)
    delays = iter(delays)
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        start, delay = wf.edge(index), 1e-9 * next(delays)
        for bit, signal in enumerate(outputs):
            if bit != stuck:
                signal.to(start + delay - 0.9 * wf.EDGE, vdd * ((cycle.expect >> bit) & 1))
        row = access.wordline_of(cycle.address)
        wordlines[row].to(start + 1.0e-9 - wf.EDGE / 2, vdd).to(start + 1.4e-9 - wf.EDGE / 2, 0.0)
        for bit in range(sequence.BITS):
            names = access.slice_names(bit)
            true, comp = access.data_line_names(bit)
            one = (cycle.expect >> bit) & 1
            drop = split * (2 if bit == 6 else 1)
            levels[names["iso"]].to(start + 1.45e-9, vdd, ramp=wf.EDGE).to(start + wf.PERIOD / 2, 0.0)
            levels[names["tail_en"]].to(start + 1.46e-9, vdd).to(start + wf.PERIOD / 2, 0.0)
            pairs = ((names["sense_b" if one else "sense"], drop), (comp if one else true, drop),
                     (names["blb" if one else "bl"], 2 * drop), (names["half_blb" if one else "half_bl"], 4 * drop))
            for name, fall in pairs:
                levels[name].to(start + 1.0e-9, vdd - fall, ramp=0.4e-9).to(start + 4e-9, vdd)
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "clk": wf.clock(len(cycles)).sample(time)}
    columns.update({name: signal.sample(time) for name, signal in {**levels, **wordlines}.items()})
    columns.update({f"dout{bit}": signal.sample(time) for bit, signal in enumerate(outputs)})
    return columns


def test_macro_read_known_access_and_split():
    cycles = sequence.get(bench.SEQUENCE)
    figures = bench.macro_reads(macro_table(cycles, (2.0, 3.0)), cycles)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(100.0, abs=3)
    assert figures["bitline_split_mv"] == pytest.approx(200.0, abs=3)
    # the uncounted read is not timed
    figures = bench.macro_reads(macro_table(cycles, (4.0, 3.0)), cycles)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("delays", [(2.0, 2.0, 3.0), (2.0, 3.0, 2.0)])
def test_macro_read_takes_the_worse_counted_read(delays):
    cycles = sequence.get("read_access")
    figures = bench.macro_reads(macro_table(cycles, delays), cycles)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)


def test_macro_read_fails_after_a_failed_read():
    cycles = sequence.get(bench.SEQUENCE)
    with pytest.raises(waves.WaveError, match="dout2 is at 0 V"):
        bench.macro_reads(macro_table(cycles, (2.0, 3.0), stuck=2), cycles)


def test_macro_read_without_change_fails():
    cycles = sequence.get(bench.SEQUENCE)
    columns = macro_table(cycles, (2.0, 3.0))
    cycles[-1].expect = 0xFF
    with pytest.raises(waves.WaveError, match="does not change"):
        bench.macro_reads(columns, cycles)


def test_macro_read_with_unsettled_dout_fails():
    cycles = sequence.get(bench.SEQUENCE)
    columns = macro_table(cycles, (2.0, 3.0))
    late = columns["time"] > wf.edge(len(cycles) - 1)
    columns["dout5"] = np.where(late, wf.VDD / 2, columns["dout5"])
    with pytest.raises(waves.WaveError, match="outside"):
        bench.macro_reads(columns, cycles)


def test_macro_read_with_a_missing_edge_fails():
    cycles = sequence.get(bench.SEQUENCE)
    with pytest.raises(waves.WaveError, match="clock edges"):
        bench.macro_reads(macro_table(cycles, (2.0, 3.0)), cycles[:-1])


def test_macro_table_without_a_sense_node_fails(tmp_path):
    cycles = sequence.get(bench.SEQUENCE)
    columns = macro_table(cycles, (2.0, 3.0))
    names = [name for name in columns if name != "sense_b4"]
    path = tmp_path / "waves.txt"
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    with pytest.raises(waves.WaveError, match="no vector sense_b4"):
        waves.load(path, bench.macro_names())


def test_read_wordline_runs_from_opening_to_closing():
    assert bench.read_wordline(KNOWN, 0) == pytest.approx(0.5)
    assert bench.read_wordline(KNOWN, 1) == pytest.approx(1.3)
    with pytest.raises(ModelError, match="before it opens"):
        bench.read_wordline({**KNOWN, "t_sense_fast": 0.05}, 0)
