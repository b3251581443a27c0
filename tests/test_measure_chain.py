# -----------------------------------------------------------------------------
# test_measure_chain.py  Line edges and delays of the timing chain
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import chain, waves
from model import ModelError
from tests import waveforms as wf

VDD = wf.VDD
NS = 1e-9
CASES = Path(__file__).parent / "cases" / "chain"
MODEL_CASES = Path(__file__).parent / "cases" / "model"

# delays and 10-90% rises in ns; line is sae in a read and wd_en in a write
READ = {"kind": "read", "enable": 0.6, "enable_rise": 0.16, "precharge": 0.25, "precharge_rise": 0.24,
        "line": 0.5, "line_rise": 0.36, "wait": 0.2, "enable_top": VDD, "open": None}
WRITE = {**READ, "kind": "write", "line": 0.15, "line_rise": 0.12}
# pre_off leads launch, as the phases can in the bench
PHASE_LEAD = 0.03


def cross(signal, when, value, rise=None):
    """signal passes halfway to value at when, over a ramp whose 10-90% time is rise."""
    ramp = wf.EDGE if rise is None else rise / 0.8
    return signal.to(when - ramp / 2, value, ramp)


def chain_columns(accesses):
    names = ("launch", "pre_off", "sense_on", "write_on", "wl_en", "sae", "pre_n", "wd_en")
    signals = {name: wf.Signal(0.0) for name in names}
    for index, access in enumerate(accesses):
        edge = wf.edge(index)
        close = edge + wf.PERIOD / 2
        enable = edge + access["enable"] * NS
        enable_fall = close + 0.1 * NS if access["open"] is None else enable + access["open"] * NS
        phases = ["launch", "pre_off", "sense_on" if access["kind"] == "read" else "write_on"]
        if access["kind"] == "both":
            phases[2:] = ["sense_on", "write_on"]
        for name in phases:
            lead = PHASE_LEAD * NS if name == "pre_off" else 0.0
            cross(signals[name], edge - lead, VDD)
            cross(signals[name], close, 0.0)
        cross(signals["wl_en"], enable, access["enable_top"], access["enable_rise"] * NS)
        cross(signals["wl_en"], enable_fall, 0.0)
        cross(signals["pre_n"], edge + access["precharge"] * NS, VDD, access["precharge_rise"] * NS)
        cross(signals["pre_n"], close + 0.1 * NS + access["wait"] * NS, 0.0)
        line = "wd_en" if access["kind"] == "write" else "sae"
        if access["line"] is not None:
            cross(signals[line], enable + access["line"] * NS, VDD, access["line_rise"] * NS)
            cross(signals[line], close + 0.2 * NS, 0.0)
    time = wf.grid(len(accesses))
    columns = {"time": time, "vdd": np.full(time.shape, VDD)}
    columns.update({name: signal.sample(time) for name, signal in signals.items()})
    return columns


def write_table(path, columns, drop=()):
    names = [name for name in columns if name not in drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

def test_known_figures():
    found = chain.judge(chain_columns([READ, WRITE]))
    expected = {"launch_to_wl_en_ns": 0.6, "wl_en_rise_ns": 0.16, "pre_off_to_pre_n_ns": 0.28,
                "pre_n_rise_ns": 0.24, "wl_en_to_sae_ns": 0.5, "sae_rise_ns": 0.36,
                "wl_en_to_wd_en_ns": 0.15, "wd_en_rise_ns": 0.12, "precharge_wait_ns": 0.2,
                "wl_en_read_open_ns": 4.5, "wl_en_write_open_ns": 4.5, "wl_en_peak_pct": 100.0}
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name


SLOW = {"enable": 0.7, "enable_rise": 0.2, "precharge": 0.2, "precharge_rise": 0.3, "wait": 0.3}
FIRST = [READ, WRITE, {**READ, **SLOW, "line": 0.45, "line_rise": 0.4},
         {**WRITE, **SLOW, "line": 0.18, "line_rise": 0.1}]


@pytest.mark.parametrize("accesses", [FIRST, FIRST[2:] + FIRST[:2]])
def test_worst_over_accesses_either_way(accesses):
    found = chain.judge(chain_columns(accesses))
    assert found["launch_to_wl_en_ns"] == pytest.approx(0.7, abs=2e-3)
    assert found["wl_en_rise_ns"] == pytest.approx(0.2, abs=2e-3)
    assert found["pre_off_to_pre_n_ns"] == pytest.approx(0.28, abs=2e-3)
    assert found["pre_n_rise_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["wl_en_to_sae_ns"] == pytest.approx(0.5, abs=2e-3)
    assert found["sae_rise_ns"] == pytest.approx(0.4, abs=2e-3)
    assert found["wl_en_to_wd_en_ns"] == pytest.approx(0.18, abs=2e-3)
    assert found["wd_en_rise_ns"] == pytest.approx(0.12, abs=2e-3)
    assert found["precharge_wait_ns"] == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("opens", [(0.4, 0.9), (0.9, 0.4)])
def test_wordline_enable_ended_by_the_chain(opens):
    read_open, write_open = opens
    columns = chain_columns([{**READ, "open": read_open}, {**WRITE, "open": write_open}])
    found = chain.judge(columns)
    assert found["wl_en_read_open_ns"] == pytest.approx(read_open, abs=2e-3)
    assert found["wl_en_write_open_ns"] == pytest.approx(write_open, abs=2e-3)
    # pre_n still falls 0.3 ns after the falling clock edge, 5.3 ns into the cycle
    assert found["precharge_wait_ns"] == pytest.approx(4.7 - max(opens), abs=2e-3)


@pytest.mark.parametrize("tops", [(0.8, 1.0), (1.0, 0.8)])
def test_wl_en_ended_short_of_90_percent_has_no_edge(tops, capsys):
    read_top, write_top = tops
    found = chain.judge(chain_columns([{**READ, "enable_top": read_top * VDD},
                                       {**WRITE, "enable_top": write_top * VDD}]))
    assert "wl_en_rise_ns" not in found
    assert found["wl_en_peak_pct"] == pytest.approx(80.0, abs=0.1)
    assert "never reaches 90%" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Missing and wrong edges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("accesses, message", [
    ([{**READ, "line": None}, WRITE], "sae"),
    ([READ, {**WRITE, "line": None}], "wd_en"),
    ([READ, {**WRITE, "enable_top": 0.4 * VDD}], "wl_en"),
    ([READ, READ], "no write access"),
    ([WRITE, WRITE], "no read access"),
    ([{**READ, "kind": "both"}, WRITE], "both"),
])
def test_bad_accesses_fail(accesses, message):
    with pytest.raises(waves.WaveError, match=message):
        chain.judge(chain_columns(accesses))


def test_launch_that_never_rises_fails():
    columns = chain_columns([READ, WRITE])
    columns["launch"] = np.zeros_like(columns["launch"])
    with pytest.raises(waves.WaveError, match="launch never rises"):
        chain.judge(columns)


def test_pre_n_that_never_falls_fails():
    columns = chain_columns([READ, WRITE])
    time = columns["time"]
    columns["pre_n"] = np.where(time > wf.edge(1), VDD, columns["pre_n"])
    with pytest.raises(waves.WaveError, match="pre_n does not fall"):
        chain.judge(columns)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_table_gives_the_figures(tmp_path):
    path = write_table(tmp_path / "chain.txt", chain_columns([READ, WRITE]))
    assert chain.figures_from(path)["wl_en_rise_ns"] == pytest.approx(0.16, abs=2e-3)


def test_table_without_wd_en_fails(tmp_path):
    path = write_table(tmp_path / "chain.txt", chain_columns([READ, WRITE]), drop=("wd_en",))
    with pytest.raises(waves.WaveError, match="no vector wd_en"):
        chain.figures_from(path)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "could not convert|not finite"),
    ("short_row.txt", "does not have 10 columns"),
    ("missing.txt", "no such table"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(waves.WaveError, match=message):
        chain.figures_from(CASES / name)


def test_deck_writes_what_the_figures_need():
    deck = chain.DECK.read_text()
    written = deck.split(f"wrdata {chain.TABLE}", 1)[1].split("\n", 1)[0].split()
    assert set(chain.NEEDED) <= set(written)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def environment(tmp_path, netlist):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.71", "SIGNOFF_MODE": "0.0",
            "SIGNOFF_CORNER": "ss_cold"}


def test_command_prints_each_figure(tmp_path, monkeypatch, capsys):
    path = write_table(tmp_path / "chain.txt", chain_columns([READ, WRITE]))
    monkeypatch.setattr(chain, "simulate", lambda corner: path)
    assert chain.main(environment(tmp_path, MODEL_CASES / "slice.spice")) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 12
    assert float(printed["wl_en_to_sae_ns"]) == pytest.approx(0.5, abs=2e-3)


def test_command_with_a_missing_crossing_exits_nonzero(tmp_path, monkeypatch, capsys):
    path = write_table(tmp_path / "chain.txt", chain_columns([{**READ, "line": None}, WRITE]))
    monkeypatch.setattr(chain, "simulate", lambda corner: path)
    assert chain.main(environment(tmp_path, MODEL_CASES / "slice.spice")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sae" in captured.err


def test_command_with_a_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    def failed(corner):
        raise ModelError("chain: ngspice exit code 1")

    monkeypatch.setattr(chain, "simulate", failed)
    assert chain.main(environment(tmp_path, MODEL_CASES / "slice.spice")) == 1
    assert "ngspice exit code 1" in capsys.readouterr().err


def test_slice_without_wd_en_wire_fails(tmp_path, capsys):
    assert chain.main(environment(tmp_path, MODEL_CASES / "slice.spice")) == 1
    assert "no capacitance on wd_en" in capsys.readouterr().err


def test_command_without_a_corner_fails(tmp_path, capsys):
    settings = environment(tmp_path, MODEL_CASES / "slice.spice")
    del settings["SIGNOFF_VDD"]
    assert chain.main(settings) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
