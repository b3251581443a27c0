# -----------------------------------------------------------------------------
# test_snm_butterfly.py  Largest nested square of synthetic butterflies
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from snm import MeasurementError
from snm import butterfly

VDD = 1.45


def inverter(sweep, centre, gain, vdd=VDD):
    """Piecewise-linear transfer curve through (centre, vdd/2)."""
    return np.clip(vdd / 2 - gain * (sweep - centre), 0.0, vdd)


def write_curves(path, sweep, first, second, vdd=VDD):
    rows = ["v-sweep v(in) v(qleft) v(qright) v(vdd)"]
    rows += [f"{x:.9e} {x:.9e} {a:.9e} {b:.9e} {vdd:.9e}" for x, a, b in zip(sweep, first, second)]
    path.write_text("\n".join(rows) + "\n")


# grid that holds every kink of the curves below
SWEEP = np.linspace(0.0, VDD, 1161)


# -----------------------------------------------------------------------------
# Known squares
# -----------------------------------------------------------------------------

def test_symmetric_square():
    # Gain 4 about vdd/2: the square spans from the rail to the knee, vdd * (1/2 - 1/8).
    curve = inverter(SWEEP, VDD / 2, 4.0)
    lobes = butterfly.lobe_sides(SWEEP, curve, curve, VDD)
    assert lobes.upper == pytest.approx(0.375 * VDD, abs=0.5e-3)
    assert lobes.lower == pytest.approx(0.375 * VDD, abs=0.5e-3)


def test_asymmetric_cell_in_both_orders():
    # Centres 0.5 and 0.4 of vdd, gain 4: lobes of 0.395 and 0.295 of vdd.
    sweep = np.linspace(0.0, 1.0, 1001)
    strong = inverter(sweep, 0.5, 4.0, vdd=1.0)
    weak = inverter(sweep, 0.4, 4.0, vdd=1.0)

    forward = butterfly.lobe_sides(sweep, strong, weak, 1.0)
    backward = butterfly.lobe_sides(sweep, weak, strong, 1.0)

    assert forward.upper == pytest.approx(0.395, abs=1e-3)
    assert forward.lower == pytest.approx(0.295, abs=1e-3)
    assert backward.upper == pytest.approx(0.295, abs=1e-3)
    assert backward.lower == pytest.approx(0.395, abs=1e-3)
    assert forward.snm == pytest.approx(0.295, abs=1e-3)
    assert backward.snm == pytest.approx(0.295, abs=1e-3)


def test_sharp_inverters_give_offset_rectangles():
    # Near-ideal steps at 0.5 and 0.3 of vdd leave lobes of 0.5 and 0.3.
    sweep = np.linspace(0.0, 1.0, 2001)
    lobes = butterfly.lobe_sides(sweep, inverter(sweep, 0.5, 1000, 1.0),
                                 inverter(sweep, 0.3, 1000, 1.0), 1.0)
    assert lobes.upper == pytest.approx(0.5, abs=2e-3)
    assert lobes.lower == pytest.approx(0.3, abs=2e-3)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_truncated_sweep_fails():
    stop = int(0.6 * len(SWEEP))
    curve = inverter(SWEEP, VDD / 2, 4.0)
    with pytest.raises(MeasurementError, match="covers"):
        butterfly.lobe_sides(SWEEP[:stop], curve[:stop], curve[:stop], VDD)


def test_sweep_from_above_ground_fails():
    start = int(0.1 * len(SWEEP))
    curve = inverter(SWEEP, VDD / 2, 4.0)
    with pytest.raises(MeasurementError, match="covers"):
        butterfly.lobe_sides(SWEEP[start:], curve[start:], curve[start:], VDD)


def test_flat_curve_fails():
    curve = inverter(SWEEP, VDD / 2, 4.0)
    with pytest.raises(MeasurementError, match="invert"):
        butterfly.lobe_sides(SWEEP, np.full_like(SWEEP, VDD / 2), curve, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        butterfly.snm_from_file(tmp_path / "butterfly.dat")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "butterfly.dat"
    curve = inverter(SWEEP, VDD / 2, 4.0)
    write_curves(path, SWEEP, curve, curve)
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="unreadable"):
        butterfly.snm_from_file(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "butterfly.dat"
    curve = inverter(SWEEP, VDD / 2, 4.0)
    write_curves(path, SWEEP, curve, curve)
    path.write_text(path.read_text().replace("v(qright)", "v(qother)", 1))
    with pytest.raises(MeasurementError, match="missing columns"):
        butterfly.snm_from_file(path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_both_lobes_and_the_smaller(tmp_path, capsys):
    path = tmp_path / "butterfly.dat"
    strong = inverter(SWEEP, 0.5 * VDD, 4.0)
    weak = inverter(SWEEP, 0.4 * VDD, 4.0)
    write_curves(path, SWEEP, strong, weak)
    assert butterfly.main([str(path)]) == 0
    printed = capsys.readouterr().out.strip().splitlines()
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in printed)}
    assert list(figures) == ["snm_upper_mv", "snm_lower_mv", "snm_mv"]
    assert figures["snm_upper_mv"] == pytest.approx(395 * VDD, abs=1.0)
    assert figures["snm_lower_mv"] == pytest.approx(295 * VDD, abs=1.0)
    assert figures["snm_mv"] == pytest.approx(295 * VDD, abs=1.0)


def test_command_fails_without_figure(tmp_path, capsys):
    assert butterfly.main([str(tmp_path / "absent.dat")]) != 0
    assert "snm_mv" not in capsys.readouterr().out
