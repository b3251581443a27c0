# -----------------------------------------------------------------------------
# test_measure_access.py  Access, split and decode margin
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import access, sequence, waves
from tests import waveforms as wf


def run_cycles():
    return [
        sequence.Cycle("reset", rst_n=0),
        sequence.read(1, 0x00, counted=""),
        sequence.read(31, 0xFF, counted="access"),
        sequence.read(1, 0x00, counted="access"),
    ]


def build(rise=2.0e-9, fall=3.0e-9, late_line=None, splits=(0.1, 0.1)):
    """dout settles rise or fall after each access read's edge. The predecoder
    and select lines settle 0.8 ns after each edge and wl_en crosses 1.1 ns
    after it. On the n-th access read one data line of every bit falls from
    0.5 ns at splits[n] volts per ns (dlb on reads of 1, dl on reads of 0);
    sae crosses vdd/2 at 1.5 ns, giving a split of splits[n] volts."""
    run = run_cycles()
    time = wf.grid(len(run))
    vdd = wf.VDD
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "clk": wf.clock(len(run)).sample(time)}
    outputs = [wf.Signal(0.0) for _ in range(8)]
    lines = {name: wf.Signal(0.0) for name in access.LINES}
    enable, sense, replica = wf.Signal(0.0), wf.Signal(0.0), wf.Signal(0.0)
    data_lines = {name: wf.Signal(vdd) for bit in range(8) for name in access.data_line_names(bit)}
    reads = iter(splits)
    for index, cycle in enumerate(run):
        start = wf.edge(index)
        if not cycle.ce:
            continue
        for number, name in enumerate(access.LINES):
            high = (cycle.address >> (number % 4)) & 1 if name != "sel_n" else 1 - (cycle.address & 1)
            lines[name].to(start + 0.8e-9 - wf.EDGE, vdd * high)
        if late_line is not None and index == late_line[0]:
            name, when = late_line[1], late_line[2]
            level = lines[name].events[-1][1]
            lines[name].to(start + when - 0.3e-9, vdd - level, ramp=0.1e-9)
            lines[name].to(start + when - 0.2e-9, level, ramp=0.2e-9 - wf.EDGE)
        enable.to(start + 1.1e-9 - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        replica.to(start + 1.0e-9 - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        sense.to(start + 1.5e-9 - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        if cycle.counted == "access":
            delay = rise if cycle.expect else fall
            for bit, signal in enumerate(outputs):
                signal.to(start + delay - wf.EDGE * 0.9, vdd * ((cycle.expect >> bit) & 1))
            slope = next(reads) / 1e-9
            for bit in range(8):
                true, comp = access.data_line_names(bit)
                falling = data_lines[comp if (cycle.expect >> bit) & 1 else true]
                falling.to(start + 0.5e-9, vdd - slope * 2e-9, ramp=2e-9).to(start + 4e-9, vdd)
        else:
            for signal, byte in zip(outputs, [cycle.expect] * 8):
                signal.to(start + 1e-9, 0.0)
    precharge = wf.Signal(0.0)
    for index, cycle in enumerate(run):
        if cycle.ce:
            precharge.to(wf.edge(index) + 0.3e-9, vdd).to(wf.edge(index) + wf.PERIOD / 2 + 0.15e-9, 0.0)
    columns["pre_n"] = precharge.sample(time)
    for name, signal in {**lines, "wl_en": enable, "sae": sense, "replica": replica, **data_lines}.items():
        columns[name] = signal.sample(time)
    for bit, signal in enumerate(outputs):
        columns[f"dout{bit}"] = signal.sample(time)
    return columns, run


def test_known_access_split_and_margin():
    figures = access.judge(*build())
    assert figures["access_rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(100.0, abs=3)
    assert figures["decode_margin_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["decode_margin_pct"] == pytest.approx(30.0, abs=1)
    # wl_en falls at the falling clock edge, pre_n 0.15 ns after it
    assert figures["precharge_wait_ns"] == pytest.approx(0.15, abs=0.01)


def test_worse_direction_in_other_order():
    figures = access.judge(*build(rise=3.5e-9, fall=1.5e-9))
    assert figures["access_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(1.5, abs=0.01)


def test_line_settling_after_wl_en_gives_negative_margin():
    figures = access.judge(*build(late_line=(2, "pb2", 1.4e-9)))
    # back in the band at 1.2 ns plus 90% of its 0.15 ns ramp, against wl_en at 1.1 ns
    assert figures["decode_margin_ns"] == pytest.approx(-0.235, abs=0.01)


def test_smaller_split_is_reported_in_either_read():
    assert access.judge(*build(splits=(0.05, 0.12)))["split_mv"] == pytest.approx(50.0, abs=3)
    assert access.judge(*build(splits=(0.12, 0.05)))["split_mv"] == pytest.approx(50.0, abs=3)


def test_split_is_taken_at_sae_not_later():
    columns, run = build(splits=(0.1, 0.1))
    columns["sae"] = np.roll(columns["sae"], int(1e-9 / wf.STEP))
    # sae one ns later sees the lines 2 ns into their 0.2 V ramp
    assert access.judge(columns, run)["split_mv"] == pytest.approx(200.0, abs=5)


def test_missing_data_line_fails(tmp_path):
    columns, run = build()
    names = [name for name in columns if name != "dlb5"]
    path = tmp_path / "waves.txt"
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    assert access.main([str(path)]) == 1


def test_unsettled_dout_fails():
    columns, run = build()
    columns["dout3"] = np.where(columns["time"] > wf.edge(3), wf.VDD / 2, columns["dout3"])
    with pytest.raises(waves.WaveError):
        access.judge(columns, run)


def test_read_without_change_fails():
    columns, run = build()
    run[3].expect = 0xFF
    with pytest.raises(waves.WaveError):
        access.judge(columns, run)


def test_counted_read_after_a_failed_read_fails():
    columns, run = build()
    # the read before the rising access left dout high, so that read failed
    for bit in range(8):
        columns[f"dout{bit}"] = np.where(columns["time"] < wf.edge(2), wf.VDD, columns[f"dout{bit}"])
    with pytest.raises(waves.WaveError, match="not the 00 read before it"):
        access.judge(columns, run)


def test_cli_fails_on_garbled_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\nnot numbers\n")
    assert access.main([str(path)]) == 1


def test_split_ignores_the_bitlines_of_either_leg():
    # bitlines of the two legs with splits far from the data lines' 100 mV,
    # the smaller one on the leg that the other read uses
    for legs in ((0.02, 0.6), (0.6, 0.02)):
        columns, run = build(splits=(0.1, 0.1))
        for leg, drop in enumerate(legs):
            columns[f"bl0_{leg}"] = columns["vdd"] - drop
            columns[f"blb0_{leg}"] = columns["vdd"].copy()
        assert access.judge(columns, run)["split_mv"] == pytest.approx(100.0, abs=3)
