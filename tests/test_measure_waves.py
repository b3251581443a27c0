# -----------------------------------------------------------------------------
# test_measure_waves.py  Tables and crossings
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import waves

VDD = 1.8
NS = 1e-9


def test_load_plain_names(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(clk) bl0c1\n0 0 1.8\n1e-9 1.8 1.7\n")
    columns = waves.load(path, ["clk", "bl0c1"])
    assert list(columns) == ["time", "clk", "bl0c1"]
    assert columns["clk"][1] == 1.8


@pytest.mark.parametrize("text", [
    "",
    "time v(clk)\n0 0\n",
    "time v(clk)\n0 0\n1e-9 abc\n",
    "time v(clk)\n0 0\n1e-9 1.8 3\n",
    "clk time\n0 0\n1e-9 1\n",
    "time v(clk)\n1e-9 0\n0 1.8\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.load(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(waves.WaveError):
        waves.load(path, ["dout0"])


def test_crossing_direction_and_place():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert waves.crossings(time, values, 0.5, rising=True) == pytest.approx([0.25])
    assert waves.crossings(time, values, 0.5, rising=False) == pytest.approx([2.75])


def test_settling_takes_the_last_exit():
    time = np.linspace(0, 10, 1001)
    values = np.where(time < 2, 0.0, 1.8)
    values = np.where((time > 5) & (time < 6), 1.0, values)
    assert waves.settled_at(time, values, 0, 9, True, 1.8) == pytest.approx(6.0, abs=0.02)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(waves.WaveError):
        waves.settled_at(time, np.full(time.shape, 0.9), 0, 9, True, 1.8)


def test_clock_edges_skip_a_glitch_below_ninety_percent():
    time = np.linspace(0, 30, 3001)
    clock = np.zeros(time.shape)
    clock = np.where((time > 2.9) & (time < 3.1), 0.95, clock)   # touches vdd/2 while the supply ramps
    clock = np.where((time >= 10) & (time < 15), 1.8, clock)
    clock = np.where((time >= 20) & (time < 25), 1.8, clock)
    edges = waves.clock_edges(time, clock, 1.8)
    assert edges == pytest.approx([9.995, 19.995], abs=0.01)


def test_clock_that_never_reaches_ninety_percent_has_no_edges():
    time = np.linspace(0, 30, 3001)
    clock = np.where((time >= 10) & (time < 15), 1.5, 0.0)
    assert len(waves.clock_edges(time, clock, 1.8)) == 0


def test_rise_time_of_a_plain_ramp():
    time = np.linspace(0.0, 2 * NS, 2001)
    values = np.clip((time - 0.5 * NS) / NS, 0.0, 1.0) * VDD
    assert waves.rise_time(time, values, VDD, NS) == pytest.approx(0.8 * NS, abs=2e-12)


def test_rise_time_of_an_edge_with_a_slow_tail():
    # half the swing in 0.1 ns, the rest in 0.4 ns: 10% at 0.02 ns, 90% at 0.42 ns
    time = np.linspace(0.0, 2 * NS, 2001)
    values = np.interp(time, [0.0, 0.5 * NS, 0.6 * NS, 1.0 * NS], [0.0, 0.0, VDD / 2, VDD])
    assert waves.rise_time(time, values, VDD, 0.6 * NS) == pytest.approx(0.4 * NS, abs=2e-12)
