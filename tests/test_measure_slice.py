# -----------------------------------------------------------------------------
# test_measure_slice.py  Bits, split and delay of slice_read
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import slice as slice_read
from measure import waves
from tests.waveforms import Signal

VDD = 1.45
PERIOD = 20e-9
STEP = 5e-12
EDGE = 50e-12
OPEN = 1.5e-9
FIRE = 2.5e-9
CLOSE = 10.5e-9


def build(delays=(1.5e-9,) * 4, splits=(0.2,) * 4, stuck=None, dout_start=0.0):
    """Accesses of SEQUENCE in cycles 1 to 8. Wordlines cross vdd/2 at 1.5 ns
    and close at 10.5 ns, sae crosses at 2.5 ns. On the n-th read the falling
    data line (dlb for 1, dl for 0) leaves vdd at 1.5 ns at 2*splits[n] volts
    over 2 ns, so the split at sae is splits[n] and twice that at its falling
    edge. dout crosses vdd/2 delays[n] after the wordline, and stays put on
    the read numbered stuck."""
    time = np.arange(0.0, 9 * PERIOD, STEP)
    rows = {row: Signal(0.0) for row in slice_read.ROWS}
    write, sense, data = Signal(0.0), Signal(0.0), Signal(0.0)
    true, comp, out = Signal(VDD), Signal(VDD), Signal(dout_start)
    level, reads = dout_start, 0
    for index, access in enumerate(slice_read.SEQUENCE):
        start = (index + 1) * PERIOD
        rows[access.row].to(start + OPEN - EDGE / 2, VDD).to(start + CLOSE - EDGE / 2, 0.0)
        if access.kind == "write":
            data.to(start + 0.2e-9, VDD * access.data)
            write.to(start + OPEN - EDGE, VDD).to(start + CLOSE - EDGE / 2, 0.0)
            continue
        sense.to(start + FIRE - EDGE / 2, VDD).to(start + CLOSE - EDGE / 2, 0.0)
        falling = comp if access.data else true
        falling.to(start + OPEN, VDD - 2 * splits[reads], ramp=2e-9).to(start + 11e-9, VDD)
        target = VDD * access.data
        if reads != stuck and target != level:
            out.to(start + OPEN + delays[reads] - EDGE / 2, target)
            level = target
        reads += 1
    columns = {"time": time, "vdd": np.full(time.shape, VDD)}
    for name, signal in {**rows, "wd_en": write, "sae": sense, "din": data,
                         "dl": true, "dlb": comp, "dout": out}.items():
        columns[name] = signal.sample(time)
    return columns


def save(columns, path, leave_out=()):
    names = [name for name in columns if name not in leave_out]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return str(path)


def test_sequence_reads_both_values_at_both_ends():
    held, seen = {}, set()
    for access in slice_read.SEQUENCE:
        if access.kind == "write":
            held[access.row] = access.data
        else:
            assert held[access.row] == access.data
            seen.add((access.row, access.data))
    assert seen == {(row, value) for row in slice_read.ROWS for value in (0, 1)}


def test_known_bits_split_and_delay():
    figures = slice_read.judge(build())
    assert figures["bits_correct"] == 4
    assert figures["split_mv"] == pytest.approx(200.0, abs=2)
    assert figures["wl_to_dout_ns"] == pytest.approx(1.5, abs=0.01)


def test_smallest_split_in_either_order():
    assert slice_read.judge(build(splits=(0.3, 0.12, 0.25, 0.2)))["split_mv"] == pytest.approx(120.0, abs=2)
    assert slice_read.judge(build(splits=(0.2, 0.25, 0.3, 0.12)))["split_mv"] == pytest.approx(120.0, abs=2)


def test_largest_delay_in_either_order():
    early = build(delays=(1.0e-9, 2.2e-9, 1.2e-9, 1.4e-9))
    late = build(delays=(1.0e-9, 1.4e-9, 1.2e-9, 2.2e-9))
    assert slice_read.judge(early)["wl_to_dout_ns"] == pytest.approx(2.2, abs=0.01)
    assert slice_read.judge(late)["wl_to_dout_ns"] == pytest.approx(2.2, abs=0.01)


def test_first_read_gives_no_delay():
    # dout starts high, so the first read changes it, late
    columns = build(delays=(6e-9, 1.5e-9, 1.5e-9, 1.5e-9), dout_start=VDD)
    assert slice_read.judge(columns)["wl_to_dout_ns"] == pytest.approx(1.5, abs=0.01)


def test_stuck_read_is_counted_wrong():
    figures = slice_read.judge(build(delays=(1.5e-9, 1.5e-9, 1.5e-9, 1.9e-9), stuck=2))
    assert figures["bits_correct"] == 3
    # the last read follows a wrong one and leaves dout where it was
    assert figures["wl_to_dout_ns"] == pytest.approx(1.5, abs=0.01)


def test_half_rail_dout_is_wrong():
    columns = build()
    late = columns["time"] > 7 * PERIOD
    columns["dout"] = np.where(late, VDD / 2, columns["dout"])
    assert slice_read.judge(columns)["bits_correct"] == 2


def test_dout_lost_after_sae_falls_is_wrong():
    columns = build()
    lost = Signal(VDD).to(8 * PERIOD + 12e-9, 0.0).sample(columns["time"])
    columns["dout"] = np.minimum(columns["dout"], lost)
    assert slice_read.judge(columns)["bits_correct"] == 3


def test_split_follows_the_rising_sae():
    columns = build(splits=(0.2,) * 4)
    columns["sae"] = np.roll(columns["sae"], int(0.5e-9 / STEP))
    # half a ns later the falling line is 1.5 ns into its 0.4 V ramp
    assert slice_read.judge(columns)["split_mv"] == pytest.approx(300.0, abs=3)


def test_missing_wordline_opening_fails():
    columns = build()
    columns["wl15"] = np.where(columns["time"] > 6 * PERIOD, 0.0, columns["wl15"])
    with pytest.raises(waves.WaveError, match="openings"):
        slice_read.judge(columns)


def test_wrong_write_data_fails():
    columns = build()
    columns["din"] = np.zeros_like(columns["din"])
    with pytest.raises(waves.WaveError, match="din"):
        slice_read.judge(columns)


def test_sense_in_a_write_fails():
    columns = build()
    extra = Signal(0.0).to(PERIOD + FIRE, VDD).to(PERIOD + CLOSE, 0.0).sample(columns["time"])
    columns["sae"] = np.maximum(columns["sae"], extra)
    with pytest.raises(waves.WaveError, match="not one write"):
        slice_read.judge(columns)


def test_no_delay_prints_bits_and_fails(tmp_path, capsys):
    columns = build()
    columns["dout"] = VDD - columns["dout"]
    assert slice_read.judge(columns)["wl_to_dout_ns"] is None
    assert slice_read.main([save(columns, tmp_path / "waves.txt")]) == 1
    assert "bits_correct = 0" in capsys.readouterr().out.split("\n")


def test_missing_vector_fails(tmp_path):
    assert slice_read.main([save(build(), tmp_path / "waves.txt", leave_out=("dlb",))]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time vdd wl0 wl15 wd_en sae din dl dlb dout\n0 1.45 0 0 0 0 0 nan\n")
    assert slice_read.main([str(path)]) == 1


def test_missing_table_fails(tmp_path):
    assert slice_read.main([str(tmp_path / "none.txt")]) == 1


def test_cli_prints_figures(tmp_path, capsys):
    assert slice_read.main([save(build(), tmp_path / "waves.txt")]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "bits_correct = 4" in printed
    assert any(line.startswith("wl_to_dout_ns = 1.5") for line in printed)
