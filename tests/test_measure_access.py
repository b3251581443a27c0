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
        sequence.write(1, 0x00),
        sequence.write(31, 0xFF),
        sequence.read(1, 0x00, counted=""),
        sequence.read(30, 0x00, counted=""),
        sequence.read(1, 0x00, counted=""),
        sequence.read(31, 0xFF, counted="access"),
        sequence.read(1, 0x00, counted="access"),
    ]


# times after each access edge (s)
WORDLINE_OPEN, WORDLINE_CLOSE = 0.4e-9, 1.3e-9
ISOLATION, TAIL = 1.5e-9, 1.6e-9
# the cells of word 1 start at 1 and flip in its write, 10% from 0 V at 1.145 ns
CELL_FLIP = 1.1e-9
# the sense nodes and the bitlines against the data lines' split
SENSE_SHARE, BITLINE_SHARE, HALF_SHARE = 0.8, 1.2, 2.0


def build(rise=2.0e-9, fall=3.0e-9, late_line=None, splits=(0.1, 0.1)):
    return build_run(run_cycles(), rise, fall, late_line, splits)


def build_run(run, rise=2.0e-9, fall=3.0e-9, late_line=None, splits=(0.1, 0.1)):
    """dout settles rise or fall after each access read's edge. The predecoder
    and select lines settle 0.8 ns after each edge and wl_en crosses 1.1 ns
    after it. On the n-th access read one data line of every bit falls from
    0.5 ns at splits[n] volts per ns (dlb on reads of 1, dl on reads of 0),
    the sense node behind it at SENSE_SHARE of that, the bitline at
    BITLINE_SHARE and the half-selected bitline at HALF_SHARE. iso crosses
    90% of vdd at 1.52 ns, so the data lines are 102 mV apart there for
    0.1 V/ns. The wordline closes through 10% at 1.32 ns."""
    time = wf.grid(len(run))
    vdd = wf.VDD
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "clk": wf.clock(len(run)).sample(time)}
    outputs = [wf.Signal(0.0) for _ in range(8)]
    lines = {name: wf.Signal(0.0) for name in access.LINES}
    enable, sense, replica = wf.Signal(0.0), wf.Signal(0.0), wf.Signal(0.0)
    wordlines = {"wl0": wf.Signal(0.0), "wl15": wf.Signal(0.0)}
    slices = {name: wf.Signal(vdd) for bit in range(8) for name in access.slice_names(bit).values()}
    for bit in range(8):
        for name in ("iso", "tail_en"):
            slices[access.slice_names(bit)[name]] = wf.Signal(0.0)
    data_lines = {name: wf.Signal(vdd) for bit in range(8) for name in access.data_line_names(bit)}
    cells = {f"cell{row}_q{bit}": wf.Signal(vdd) for row in (0, 15) for bit in range(8)}
    reads = iter(splits)
    for index, cycle in enumerate(run):
        start = wf.edge(index)
        if not cycle.ce:
            continue
        for number, name in enumerate(access.LINES):
            high = (cycle.address >> (number % 4)) & 1 if name != "sel_n" else 1 - (cycle.address & 1)
            if name == "sel":
                high = cycle.address & 1
            lines[name].to(start + 0.8e-9 - wf.EDGE, vdd * high)
        if late_line is not None and index == late_line[0]:
            name, when = late_line[1], late_line[2]
            level = lines[name].events[-1][1]
            lines[name].to(start + when - 0.3e-9, vdd - level, ramp=0.1e-9)
            lines[name].to(start + when - 0.2e-9, level, ramp=0.2e-9 - wf.EDGE)
        enable.to(start + 1.1e-9 - wf.EDGE / 2, vdd).to(start + 1.2e-9, 0.0)
        replica.to(start + 1.0e-9 - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        sense.to(start + 1.4e-9 - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        wordline = wordlines["wl0" if cycle.address // 2 == 0 else "wl15"]
        wordline.to(start + WORDLINE_OPEN, vdd).to(start + WORDLINE_CLOSE - wf.EDGE / 2, 0.0)
        for bit in range(8):
            names = access.slice_names(bit)
            slices[names["iso"]].to(start + ISOLATION - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
            slices[names["tail_en"]].to(start + TAIL - wf.EDGE / 2, vdd).to(start + wf.PERIOD / 2, 0.0)
        if cycle.kind == "write" and cycle.address % 2:
            for bit in range(8):
                level = vdd * ((cycle.data >> bit) & 1)
                cells[f"cell{cycle.address // 2}_q{bit}"].to(start + CELL_FLIP, level)
        if cycle.counted == "access":
            delay = rise if cycle.expect else fall
            for bit, signal in enumerate(outputs):
                signal.to(start + delay - wf.EDGE * 0.9, vdd * ((cycle.expect >> bit) & 1))
            slope = next(reads) / 1e-9
            for bit in range(8):
                true, comp = access.data_line_names(bit)
                names = access.slice_names(bit)
                one = (cycle.expect >> bit) & 1
                pairs = ((data_lines[comp if one else true], 1.0),
                         (slices[names["sense_b" if one else "sense"]], SENSE_SHARE),
                         (slices[names["blb" if one else "bl"]], BITLINE_SHARE),
                         (slices[names["half_blb" if one else "half_bl"]], HALF_SHARE))
                for falling, share in pairs:
                    falling.to(start + 0.5e-9, vdd - share * slope * 2e-9, ramp=2e-9).to(start + 4e-9, vdd)
        else:
            for signal, byte in zip(outputs, [cycle.expect] * 8):
                signal.to(start + 1e-9, 0.0)
    precharge = wf.Signal(0.0)
    for index, cycle in enumerate(run):
        if cycle.ce:
            precharge.to(wf.edge(index) + 0.3e-9, vdd).to(wf.edge(index) + 1.35e-9, 0.0)
    columns["pre_n"] = precharge.sample(time)
    signals = {**lines, "wl_en": enable, "sae": sense, "replica": replica, **wordlines, **slices, **data_lines, **cells}
    for name, signal in signals.items():
        columns[name] = signal.sample(time)
    for bit, signal in enumerate(outputs):
        columns[f"dout{bit}"] = signal.sample(time)
    return columns, run


def test_known_access_split_and_margin():
    figures = access.judge(*build())
    assert figures["access_rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)
    # 0.1 V/ns from 0.5 ns to iso's 90% crossing at 1.52 ns
    assert figures["data_line_split_mv"] == pytest.approx(102.0, abs=2)
    assert figures["split_mv"] == pytest.approx(SENSE_SHARE * 102.0, abs=2)
    assert figures["bitline_split_mv"] == pytest.approx(BITLINE_SHARE * 102.0, abs=2)
    # swing when the wordline passes 10% on its way down, 1.32 ns
    assert figures["swing_selected_mv"] == pytest.approx(BITLINE_SHARE * 82.0, abs=2)
    assert figures["swing_half_selected_mv"] == pytest.approx(HALF_SHARE * 82.0, abs=2)
    assert figures["sae_rise_ns"] == pytest.approx(0.8 * wf.EDGE * 1e9, abs=0.005)
    # iso at 90% at 1.52 ns, tail_en at 10% at 1.58 ns
    assert figures["isolation_overlap_ns"] == pytest.approx(-0.06, abs=0.005)
    assert figures["data_line_dip_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["data_line_imbalance_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["data_line_offset_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["decode_margin_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["decode_margin_pct"] == pytest.approx(30.0, abs=1)
    assert figures["decode_margin_rise_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["decode_margin_fall_ns"] == pytest.approx(0.3, abs=0.01)
    # the wordline falls through vdd/2 at 1.3 ns
    assert figures["write_margin_ns"] == pytest.approx(0.155, abs=0.005)
    # wl_en falls at 1.2 ns, pre_n 0.15 ns after it
    assert figures["precharge_wait_ns"] == pytest.approx(0.15, abs=0.01)


def test_worse_direction_in_other_order():
    figures = access.judge(*build(rise=3.5e-9, fall=1.5e-9))
    assert figures["access_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["access_fall_ns"] == pytest.approx(1.5, abs=0.01)


def test_line_settling_after_wl_en_gives_negative_margin():
    figures = access.judge(*build(late_line=(6, "pb2", 1.4e-9)))
    # back in the band at 1.2 ns plus 90% of its 0.15 ns ramp, against wl_en at 1.1 ns
    assert figures["decode_margin_ns"] == pytest.approx(-0.235, abs=0.01)


def test_smaller_split_is_reported_in_either_read():
    expected = SENSE_SHARE * 51.0
    assert access.judge(*build(splits=(0.05, 0.12)))["split_mv"] == pytest.approx(expected, abs=2)
    assert access.judge(*build(splits=(0.12, 0.05)))["split_mv"] == pytest.approx(expected, abs=2)


def test_split_is_taken_when_the_isolation_closes_not_later():
    columns, run = build(splits=(0.1, 0.1))
    for bit in range(8):
        name = access.slice_names(bit)["iso"]
        columns[name] = np.roll(columns[name], int(1e-9 / wf.STEP))
    # iso one ns later sees the sense nodes 2.02 ns into their ramp
    assert access.judge(columns, run)["split_mv"] == pytest.approx(SENSE_SHARE * 202.0, abs=3)


def test_missing_data_line_fails(tmp_path):
    columns, run = build()
    names = [name for name in columns if name != "sense_b5"]
    path = tmp_path / "waves.txt"
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    assert access.main([str(path)]) == 1


def test_unsettled_dout_fails():
    columns, run = build()
    columns["dout3"] = np.where(columns["time"] > wf.edge(7), wf.VDD / 2, columns["dout3"])
    with pytest.raises(waves.WaveError):
        access.judge(columns, run)


def test_read_without_change_fails():
    columns, run = build()
    run[7].expect = 0xFF
    with pytest.raises(waves.WaveError):
        access.judge(columns, run)


def test_counted_read_after_a_failed_read_fails():
    columns, run = build()
    # the read before the rising access left dout high, so that read failed
    for bit in range(8):
        columns[f"dout{bit}"] = np.where(columns["time"] < wf.edge(6) + 0.1e-9, wf.VDD, columns[f"dout{bit}"])
    with pytest.raises(waves.WaveError, match="not the 00 read before it"):
        access.judge(columns, run)


def test_cli_fails_on_garbled_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\nnot numbers\n")
    assert access.main([str(path)]) == 1


def test_margin_of_each_select_direction_in_both_orders():
    # cycle 4 moves sel down and cycle 5 moves it up
    for late, slow in ((4, "decode_margin_fall_ns"), (5, "decode_margin_rise_ns")):
        figures = access.judge(*build(late_line=(late, "sel", 1.3e-9)))
        fast = "decode_margin_rise_ns" if slow == "decode_margin_fall_ns" else "decode_margin_fall_ns"
        assert figures[slow] == pytest.approx(-0.135, abs=0.01)
        assert figures[fast] == pytest.approx(0.3, abs=0.01)


def test_worst_dip_and_imbalance_in_either_bit_order():
    for dipped, apart in ((2, 6), (6, 2)):
        columns, run = build()
        time = columns["time"]
        edge = wf.edge(7)
        # the high side of a read of 0 is dlb
        window = (time > edge + 1.6e-9) & (time < edge + 1.8e-9)
        columns[f"dlb{dipped}"] = np.where(window, wf.VDD - 0.02, columns[f"dlb{dipped}"])
        near = (time > edge - 0.1e-9) & (time < edge + 0.1e-9)
        columns[f"dl{apart}"] = np.where(near, wf.VDD - 0.015, columns[f"dl{apart}"])
        figures = access.judge(columns, run)
        assert figures["data_line_dip_mv"] == pytest.approx(20.0, abs=1)
        assert figures["data_line_imbalance_mv"] == pytest.approx(15.0, abs=1)


def test_smaller_sense_split_in_either_bit_order():
    for small, large in ((1, 4), (4, 1)):
        columns, run = build()
        time = columns["time"]
        edge = wf.edge(7)
        after = time > edge + 0.5e-9
        # a read of 0 pulls sense; hold bit small's at a 30 mV split
        columns[f"sense{small}"] = np.where(after, wf.VDD - 0.03, columns[f"sense{small}"])
        assert access.judge(columns, run)["split_mv"] == pytest.approx(30.0, abs=1)


def test_isolation_closing_before_the_wordline_fails():
    columns, run = build()
    columns["wl0"] = np.roll(columns["wl0"], int(0.5e-9 / wf.STEP))
    with pytest.raises(waves.WaveError, match="before the wordline"):
        access.judge(columns, run)


def test_sequence_without_both_select_directions_fails():
    columns, run = build()
    columns["sel"] = np.full(columns["time"].shape, wf.VDD)
    with pytest.raises(waves.WaveError, match="both ways"):
        access.judge(columns, run)


def test_latest_cell_sets_the_write_margin_in_either_bit_order():
    for late, early in ((3, 5), (5, 3)):
        columns, run = build()
        time = columns["time"]
        edge = wf.edge(1)
        # bit late settles 0.1 ns later than the others
        slow = (time > edge + 1.1e-9) & (time < edge + 1.245e-9)
        columns[f"cell0_q{late}"] = np.where(slow, wf.VDD, columns[f"cell0_q{late}"])
        assert access.judge(columns, run)["write_margin_ns"] == pytest.approx(0.055, abs=0.006)


def test_write_of_the_neighbouring_column_is_not_timed():
    run = run_cycles()
    run.insert(3, sequence.write(30, 0x5A))
    columns, _ = build_run(run)
    assert access.judge(columns, run)["write_margin_ns"] == pytest.approx(0.155, abs=0.005)


def test_writes_that_flip_no_cell_fail():
    columns, run = build()
    for bit in range(8):
        columns[f"cell0_q{bit}"] = np.zeros(columns["time"].shape)
    with pytest.raises(waves.WaveError, match="no write flips"):
        access.judge(columns, run)


def test_offset_as_the_wordline_opens_in_either_bit_order():
    for kicked, other in ((0, 7), (7, 0)):
        columns, run = build()
        time = columns["time"]
        edge = wf.edge(6)
        # dl of one bit kicked 12 mV above vdd from 0.3 ns to 0.48 ns
        kick = (time > edge + 0.3e-9) & (time < edge + 0.48e-9)
        columns[f"dl{kicked}"] = np.where(kick, wf.VDD + 0.012, columns[f"dl{kicked}"])
        figures = access.judge(columns, run)
        assert figures["data_line_offset_mv"] == pytest.approx(12.0, abs=0.5)
        # the clock edge saw none of it
        assert figures["data_line_imbalance_mv"] == pytest.approx(0.0, abs=0.5)
