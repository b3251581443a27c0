# -----------------------------------------------------------------------------
# test_snm_budget.py  Sensitivity budget sum, netlist reading and shift checks
# -----------------------------------------------------------------------------

import math

import pytest

from snm import MeasurementError
from snm import budget

HALF = """\
* comment
.subckt bitcell_half bl wl q qb vdd vss
XPD q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA bl wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half
"""


# -----------------------------------------------------------------------------
# Gaussian sum
# -----------------------------------------------------------------------------

def test_gaussian_sum_of_known_terms():
    slopes = [0.3, -0.4, 0.2]
    sigmas = [0.030, 0.020, 0.010]
    assert budget.gaussian_sum(slopes, sigmas) == pytest.approx(math.sqrt(149e-6), rel=1e-9)


def test_gaussian_sum_ignores_slope_sign():
    assert budget.gaussian_sum([-0.5, 0.5], [0.02, 0.02]) == pytest.approx(0.02 / math.sqrt(2))


def test_gaussian_sum_needs_pairs():
    with pytest.raises(MeasurementError):
        budget.gaussian_sum([0.1, 0.2], [0.01])


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_six_devices_by_connection():
    devices = budget.cell_devices(HALF)
    assert [device.label for device in devices] == [
        "left_access", "left_pulldown", "left_pullup",
        "right_access", "right_pulldown", "right_pullup"]
    access = devices[0]
    assert (access.instance, access.width, access.length) == ("xpa", 0.42, 0.25)
    assert devices[2].model == budget.PFET


def test_missing_device_fails():
    netlist = "\n".join(line for line in HALF.splitlines() if not line.startswith("XPU"))
    with pytest.raises(MeasurementError, match="pullup"):
        budget.cell_devices(netlist)


def test_extra_device_fails():
    netlist = HALF.replace(".ends", "XPD2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    with pytest.raises(MeasurementError, match="two pulldown"):
        budget.cell_devices(netlist)


def test_misconnected_access_fails():
    with pytest.raises(MeasurementError, match="connects"):
        budget.cell_devices(HALF.replace("XPA bl wl q", "XPA bl qb q"))


def test_absent_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        budget.cell_devices(HALF.replace("bitcell_half", "other_cell"))


def test_kit_from_header():
    header = ".param mismatch_factor=1\n.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
    assert budget.kit_from_header(header) == ("/opt/pdk", "sky130A")
    with pytest.raises(MeasurementError):
        budget.kit_from_header(".include models.spice\n")


# -----------------------------------------------------------------------------
# Shift checks
# -----------------------------------------------------------------------------

def shift_log(devices, baseline, vth, stray=None):
    """ngspice output of the shift sweeps, with an optional stray device move."""
    lines = []
    for device in devices:
        for name, direction in (("raised", 1), ("lowered", -1)):
            lines.append(f"check {device.label} {name}")
            for other in devices:
                value = baseline[other.label]
                if other is device:
                    value += direction * device.magnitude_sign * budget.SHIFT
                if stray and other.label == stray and other is not device:
                    value += 0.005
                lines.append(f"{other.path}[delvto] = {value:.9e}")
            lines.append(f"{device.path}[vth] = {vth[device.label] + direction * budget.SHIFT:.9e}")
    return "\n".join(lines)


def prepared_devices():
    devices = budget.cell_devices(HALF)
    for device in devices:
        device.inner = "mdevice"
    baseline = {device.label: -0.05 for device in devices}
    vth = {device.label: 0.6 for device in devices}
    return devices, baseline, vth


def test_clean_shifts_pass():
    devices, baseline, vth = prepared_devices()
    budget.check_shifts(shift_log(devices, baseline, vth), devices, baseline, vth)


def test_shift_that_moves_another_device_fails():
    devices, baseline, vth = prepared_devices()
    log = shift_log(devices, baseline, vth, stray="right_pulldown")
    with pytest.raises(MeasurementError, match="right_pulldown"):
        budget.check_shifts(log, devices, baseline, vth)


def test_missing_shift_report_fails():
    devices, baseline, vth = prepared_devices()
    log = shift_log(devices, baseline, vth).rsplit("check ", 1)[0]
    with pytest.raises(MeasurementError, match="checks printed"):
        budget.check_shifts(log, devices, baseline, vth)


def test_command_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert budget.main() != 0
    assert "sigma_mv" not in capsys.readouterr().out


def test_spaced_and_upper_case_netlist():
    netlist = HALF.replace("w=0.42 l=0.25\n", "W = 0.42 L = 0.25\n").replace("XPU q ", "XPU Q ")
    devices = budget.cell_devices(netlist)
    assert (devices[0].width, devices[0].length) == (0.42, 0.25)
    assert devices[2].role == "pullup"
