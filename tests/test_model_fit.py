# -----------------------------------------------------------------------------
# test_model_fit.py  Block delays and fits of the model bench
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import ModelError, fit
from tests import waveforms as wf

VDD = wf.VDD
HALF = wf.EDGE / 2


def rise_at(signal, when, fall=None):
    """signal crosses vdd/2 upward at when, and downward at fall."""
    signal.to(when - HALF, VDD)
    if fall is not None:
        signal.to(fall - HALF, 0.0)
    return signal


def table(cycles, **signals):
    time = wf.grid(cycles)
    columns = {"time": time, "vdd": np.full(time.shape, VDD)}
    columns.update({name: signal.sample(time) for name, signal in signals.items()})
    return columns


# -----------------------------------------------------------------------------
# Controller, timing chain and decoder
# -----------------------------------------------------------------------------

def controller_table(launch_delays, phase_delays):
    clock = wf.clock(3)
    launch, pre_off, wl_on, sense_on = (wf.Signal(0.0) for _ in range(4))
    for index, (late, phases) in enumerate(zip(launch_delays, phase_delays), start=1):
        edge = wf.edge(index)
        rise_at(launch, edge + late, edge + wf.PERIOD / 2 + 0.4e-9)
        for signal, delay in zip((pre_off, wl_on, sense_on), phases):
            rise_at(signal, edge + delay, edge + wf.PERIOD / 2 + 0.2e-9)
    return table(3, clk=clock, launch=launch, pre_off=pre_off, wl_on=wl_on, sense_on=sense_on)


@pytest.mark.parametrize("launch", [(0.5e-9, 0.6e-9), (0.6e-9, 0.5e-9)])
def test_controller_takes_the_worse_launch_either_way(launch):
    columns = controller_table(launch, [(0.2e-9, 0.3e-9, 0.25e-9), (0.35e-9, 0.2e-9, 0.2e-9)])
    found = fit.controller_delays(columns, 2, 4e-9)
    assert found["t_launch"] == pytest.approx(0.6, abs=2e-3)
    assert found["t_launch_spread"] == pytest.approx(0.1, abs=2e-3)
    assert found["t_phase"] == pytest.approx(0.35, abs=2e-3)


def test_controller_without_launch_fails():
    columns = controller_table([0.5e-9, 0.5e-9], [(0.2e-9,) * 3] * 2)
    columns["launch"] = np.zeros_like(columns["launch"])
    with pytest.raises(ModelError, match="launch"):
        fit.controller_delays(columns, 2, 4e-9)


def chain_table(replicas, senses, saes, writes):
    """Reads with each (replica, sense, sae) in turn, then writes with each
    write delay. wd_en follows wl_en by 0.1 ns in the writes."""
    launch, enable, sae, written = (wf.Signal(0.0) for _ in range(4))
    index = 0
    for replica, sense, late in zip(replicas, senses, saes):
        start = wf.edge(index)
        rise_at(launch, start, start + wf.PERIOD / 2)
        rise_at(enable, start + replica, start + replica + sense)
        rise_at(sae, start + replica + sense + late, start + wf.PERIOD / 2 + 0.2e-9)
        index += 1
    for delay in writes:
        start = wf.edge(index)
        rise_at(launch, start, start + wf.PERIOD / 2)
        rise_at(enable, start + 1.0e-9, start + 1.1e-9 + delay)
        rise_at(written, start + 1.1e-9, start + 1.1e-9 + delay + 0.1e-9)
        index += 1
    return table(index, launch=launch, wl_en=enable, sae=sae, wd_en=written)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_delays_are_the_worst_in_either_order(order):
    columns = chain_table((1.2e-9, 1.1e-9)[::order], (0.8e-9, 0.6e-9)[::order], (0.2e-9, 0.3e-9)[::order],
                          (1.5e-9, 1.7e-9)[::order])
    found = fit.chain_delays(columns, 4e-9)
    assert found["t_replica"] == pytest.approx(1.2, abs=2e-3)
    assert found["t_sense"] == pytest.approx(0.8, abs=2e-3)
    assert found["t_sae"] == pytest.approx(0.3, abs=2e-3)
    assert found["t_write"] == pytest.approx(1.7, abs=2e-3)


def test_sae_after_its_window_fails():
    with pytest.raises(ModelError, match="sae"):
        fit.chain_delays(chain_table((1.2e-9,), (0.8e-9,), (2.5e-9,), (1.5e-9,)), 4e-9)


@pytest.mark.parametrize("reads, writes", [(1, 0), (0, 1)])
def test_chain_without_a_read_or_a_write_fails(reads, writes):
    columns = chain_table((1.2e-9,) * reads, (0.8e-9,) * reads, (0.2e-9,) * reads, (1.5e-9,) * writes)
    with pytest.raises(ModelError, match="reads and"):
        fit.chain_delays(columns, 4e-9)


def test_wl_en_held_past_its_window_fails():
    columns = chain_table((1.2e-9,), (3.5e-9,), (0.2e-9,), (1.5e-9,))
    with pytest.raises(ModelError, match="wl_en"):
        fit.chain_delays(columns, 4e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_wordline_delays_in_both_directions(order):
    enable, wordline = wf.Signal(0.0), wf.Signal(0.0)
    for index, (rise, fall) in enumerate(((0.3e-9, 0.15e-9), (0.25e-9, 0.2e-9))[::order]):
        start = wf.edge(index)
        rise_at(enable, start, start + 2e-9)
        rise_at(wordline, start + rise, start + 2e-9 + fall)
    found = fit.wordline_delays(table(2, wl_en=enable, wl0=wordline), 4e-9)
    assert found["t_wordline"] == pytest.approx(0.3, abs=2e-3)
    assert found["t_wordline_off"] == pytest.approx(0.2, abs=2e-3)


def test_wordline_that_never_closes_fails():
    enable, wordline = wf.Signal(0.0), wf.Signal(0.0)
    rise_at(enable, wf.edge(0), wf.edge(0) + 2e-9)
    rise_at(wordline, wf.edge(0) + 0.3e-9)
    with pytest.raises(ModelError, match="wl0"):
        fit.wordline_delays(table(1, wl_en=enable, wl0=wordline), 4e-9)


# -----------------------------------------------------------------------------
# Cell current and bitline capacitance
# -----------------------------------------------------------------------------

def current_table(read=50e-6, leak=1e-9, opened=VDD):
    time = np.linspace(0.0, 4e-9, 401)
    return {"time": time, "vdd": np.full(time.shape, VDD), "wl": np.where(time > 1e-9, opened, 0.0),
            "read": np.where(time > 1e-9, read, 0.0), "leak": np.full(time.shape, leak)}


def test_read_current_in_microamps():
    assert fit.read_current(current_table(), 0.5e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("settings, message", [
    ({"read": -50e-6}, "wrong way"),
    ({"opened": 0.8 * VDD}, "not fully open"),
    ({"leak": 10e-6}, "side holding 1"),
])
def test_bad_read_current_fails(settings, message):
    with pytest.raises(ModelError, match=message):
        fit.read_current(current_table(**settings), 0.5e-9)


def test_capacitance_in_femtofarads():
    assert fit.capacitance({"capacitance": np.array([40.0e-15, 40.2e-15, 40.1e-15])}) == pytest.approx(40.1)


@pytest.mark.parametrize("values", [[40e-15, 44e-15], [-40e-15, -40e-15], [40e-15]])
def test_bad_capacitance_fails(values):
    with pytest.raises(ModelError):
        fit.capacitance({"capacitance": np.array(values)})


def test_load_sweep(tmp_path):
    path = tmp_path / "bitline.txt"
    path.write_text(" frequency capacitance\n 5e6 6.7e-14\n 1e7 6.7e-14\n")
    assert list(fit.load_sweep(path, ["capacitance"])["capacitance"]) == [6.7e-14, 6.7e-14]


@pytest.mark.parametrize("text", ["", "time capacitance\n0 1\n", "frequency capacitance\n5e6\n",
                                  "frequency capacitance\n5e6 abc\n", "frequency other\n5e6 1\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "bitline.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        fit.load_sweep(path, ["capacitance"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError, match="no such table"):
        fit.load_sweep(tmp_path / "bitline.txt", ["capacitance"])


# -----------------------------------------------------------------------------
# Sense reads
# -----------------------------------------------------------------------------

def column_table(reads, slope=1.0e9, resolve=(0.5e-9, 0.7e-9), lag=0.2e-9, stay=False):
    """Reads in cycles 1 and 2 of (wordline, bit, open). The wordline crosses
    vdd/2 1 ns into its cycle and again open later. While it is open the
    sense node of the side read as 0 falls at slope V/s, and it holds after.
    sae crosses vdd/2 lag after the wordline closes, iso reaches 90% of vdd
    0.1 ns after sae, and dout settles resolve after sae (rising, falling).
    After 1 ns the sense nodes split to the rails, as the latch does."""
    wordlines = {"wl0": wf.Signal(0.0), "wl15": wf.Signal(0.0)}
    sae, iso, dout = wf.Signal(0.0), wf.Signal(0.0), wf.Signal(0.0 if not stay else VDD)
    sense, sense_b = wf.Signal(VDD), wf.Signal(VDD)
    for cycle, (wordline, bit, duration) in enumerate(reads, start=1):
        start = cycle * wf.PERIOD
        opened, closed = start + 1e-9, start + 1e-9 + duration
        fire = closed + lag
        rise_at(wordlines[wordline], opened, closed)
        rise_at(sae, fire, start + wf.PERIOD / 2)
        iso.to(fire + 0.1e-9 - 0.9 * wf.EDGE, VDD).to(start + wf.PERIOD / 2, 0.0)
        falling = sense_b if bit else sense
        falling.to(opened, VDD - slope * duration, ramp=duration).to(fire + 1e-9, 0.0)
        falling.to(start + 0.6 * wf.PERIOD, VDD)
        level = VDD if bit else 0.0
        settle = resolve[0] if bit else resolve[1]
        dout.to(fire + settle - 0.9 * wf.EDGE, level)
    return table(3, sae=sae, iso=iso, dout=dout, sense=sense, sense_b=sense_b, **wordlines)


def test_sense_points_in_both_directions():
    columns = column_table([("wl15", 1, 0.3e-9), ("wl0", 0, 0.45e-9)])
    points = fit.sense_points(columns, wf.PERIOD, [(1, "wl15", 1), (2, "wl0", 0)])
    rising, falling = points
    assert rising["rising"] and not falling["rising"]
    assert rising["open"] == pytest.approx(0.3, abs=2e-3)
    assert falling["open"] == pytest.approx(0.45, abs=2e-3)
    assert rising["split"] == pytest.approx(0.3, abs=5e-3)
    assert falling["split"] == pytest.approx(0.45, abs=5e-3)
    assert rising["resolve"] == pytest.approx(0.5, abs=5e-3)
    assert falling["resolve"] == pytest.approx(0.7, abs=5e-3)


def test_split_is_taken_when_the_isolation_closes():
    columns = column_table([("wl15", 1, 0.3e-9)])
    late = np.roll(columns["iso"], int(1.0e-9 / wf.STEP))
    points = fit.sense_points({**columns, "iso": late}, wf.PERIOD, [(1, "wl15", 1)])
    assert points[0]["split"] > 1.0


def test_dout_already_settled_fails():
    columns = column_table([("wl15", 1, 0.3e-9)], stay=True)
    with pytest.raises(ModelError, match="already"):
        fit.sense_points(columns, wf.PERIOD, [(1, "wl15", 1)])


def test_isolation_before_the_wordline_closes_fails():
    columns = column_table([("wl15", 1, 0.3e-9)], lag=-0.3e-9)
    with pytest.raises(ModelError, match="before the wordline"):
        fit.sense_points(columns, wf.PERIOD, [(1, "wl15", 1)])


def test_missing_isolation_fails():
    columns = column_table([("wl15", 1, 0.3e-9)])
    columns["iso"] = np.zeros_like(columns["iso"])
    with pytest.raises(ModelError, match="iso"):
        fit.sense_points(columns, wf.PERIOD, [(1, "wl15", 1)])


@pytest.mark.parametrize("order", [1, -1])
def test_split_line(order):
    points = [{"open": duration, "split": 0.5 * (duration - 0.1)} for duration in (0.3, 0.5, 0.9)][::order]
    found = fit.split_line(points)
    assert found["slope"] == pytest.approx(0.5)
    assert found["onset"] == pytest.approx(0.1)


@pytest.mark.parametrize("points, message", [
    ([{"open": 0.3, "split": 0.1}] * 3, "spread"),
    ([{"open": 0.3, "split": 0.2}, {"open": 0.5, "split": 0.1}], "does not grow"),
])
def test_bad_split_line_fails(points, message):
    with pytest.raises(ModelError, match=message):
        fit.split_line(points)


def test_sense_share():
    assert fit.sense_share(0.7, 100.0, 50.0) == pytest.approx(0.35)
    assert fit.sense_share(0.32, 100.0, 50.0) == pytest.approx(0.16)
    assert fit.sense_share(0.5, 50.0, 100.0) == pytest.approx(1.0)


@pytest.mark.parametrize("slope, current, capacitance, message", [
    (1.0, 0.0, 50.0, "no bitline slope"),
    (1.0, 100.0, -5.0, "no bitline slope"),
    (4.0, 100.0, 50.0, "hold"),
    (0.08, 100.0, 50.0, "hold"),
])
def test_bad_sense_share_fails(slope, current, capacitance, message):
    with pytest.raises(ModelError, match=message):
        fit.sense_share(slope, current, capacitance)


# -----------------------------------------------------------------------------
# Resolution law
# -----------------------------------------------------------------------------

def law_points(rise=0.5, fall=0.7, tau=0.05, reference=0.2, splits=(0.1, 0.2, 0.4, 0.8)):
    points = []
    for split in splits:
        for rising, base in ((True, rise), (False, fall)):
            points.append({"rising": rising, "split": split,
                           "resolve": base + tau * math.log(reference / split)})
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_resolve_fit_recovers_the_law_in_any_order(order):
    found = fit.resolve_fit(law_points()[::order], 0.2, VDD)
    assert found["t_resolve_rise"] == pytest.approx(0.5)
    assert found["t_resolve_fall"] == pytest.approx(0.7)
    assert found["tau_resolve"] == pytest.approx(0.05)
    assert found["residual"] < 1e-9


def test_resolve_fit_clips_splits_at_the_rail():
    points = law_points(splits=(0.1, 0.2, 0.4, VDD))
    for point in points[-2:]:
        point["split"] = VDD + 0.1
    assert fit.resolve_fit(points, 0.2, VDD)["tau_resolve"] == pytest.approx(0.05)


def test_flat_resolution_is_held_at_zero_tau():
    points = law_points(tau=-0.01)
    found = fit.resolve_fit(points, 0.2, VDD)
    assert found["tau_resolve"] == 0.0
    assert found["t_resolve_fall"] - found["t_resolve_rise"] == pytest.approx(0.2)
    assert found["residual"] < fit.FLAT_RESOLVE


@pytest.mark.parametrize("points, message", [
    ([point for point in law_points() if point["rising"]], "both directions"),
    (law_points(splits=(0.3, 0.35)), "do not spread"),
    (law_points(tau=-0.05), "does not slow"),
    ([], "no sense points"),
])
def test_bad_sense_points_fail(points, message):
    with pytest.raises(ModelError, match=message):
        fit.resolve_fit(points, 0.2, VDD)


def test_resolve_time():
    assert fit.resolve_time(0.5, 0.1, 0.2, 0.1, VDD) == pytest.approx(0.5 + 0.1 * math.log(2.0))
    assert fit.resolve_time(0.5, 0.1, 0.2, 5.0, VDD) == pytest.approx(0.5 + 0.1 * math.log(0.2 / VDD))
    with pytest.raises(ModelError):
        fit.resolve_time(0.5, 0.1, 0.2, 0.0, VDD)
