# -----------------------------------------------------------------------------
# test_snm_budget.py  Sensitivity budget, lobe correlation and prediction
# -----------------------------------------------------------------------------

import math

import pytest

from snm import MeasurementError
from snm import budget
from snm.butterfly import Lobes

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


# -----------------------------------------------------------------------------
# Lobe correlation and prediction
# -----------------------------------------------------------------------------

LABELS = ["left_access", "left_pulldown", "left_pullup",
          "right_access", "right_pulldown", "right_pullup"]
DEVICE_SIGMAS = dict(zip(LABELS, [0.0307, 0.0243, 0.0181] * 2))

# rounded from the bench at tt; each lobe is the mirror of the other
UPPER = dict(zip(LABELS, [0.0, 0.3987, -0.1418, 0.3165, -0.4731, 0.0]))
LOWER = dict(zip(LABELS, [0.3165, -0.4731, 0.0, 0.0, 0.3987, -0.1418]))


def test_lobe_correlation_weights_by_variance():
    # covariance 0.03^2 - 0.01^2 over a variance of 0.03^2 + 0.01^2
    upper_sigma, lower_sigma, rho = budget.lobe_correlation([1.0, 1.0], [1.0, -1.0], [0.03, 0.01])
    assert upper_sigma == pytest.approx(math.sqrt(10e-4), rel=1e-12)
    assert lower_sigma == pytest.approx(math.sqrt(10e-4), rel=1e-12)
    assert rho == pytest.approx(0.8, rel=1e-12)


def test_lobe_correlation_unequal_lobes_in_both_orders():
    upper, lower, sigmas = [0.4, 0.2, 0.0], [0.0, -0.2, 0.6], [0.02, 0.02, 0.01]
    forward = budget.lobe_correlation(upper, lower, sigmas)
    backward = budget.lobe_correlation(lower, upper, sigmas)
    assert forward[0] == pytest.approx(backward[1]) and forward[1] == pytest.approx(backward[0])
    assert forward[0] == pytest.approx(math.sqrt(80e-6), rel=1e-12)
    assert forward[1] == pytest.approx(math.sqrt(52e-6), rel=1e-12)
    assert forward[2] == backward[2] == pytest.approx(-16e-6 / math.sqrt(80e-6 * 52e-6), rel=1e-12)


def test_opposed_and_locked_lobes():
    slopes, sigmas = [0.3, -0.4, 0.2], [0.03, 0.02, 0.01]
    assert budget.lobe_correlation(slopes, [-s for s in slopes], sigmas)[2] == pytest.approx(-1.0)
    assert budget.lobe_correlation(slopes, slopes, sigmas)[2] == pytest.approx(1.0)


@pytest.mark.parametrize("upper, lower, sigmas, words", [
    ([0.3, 0.2], [0.1, 0.2], [0.02, -0.01], "negative"),
    ([0.3, 0.2], [0.1], [0.02, 0.01], "pair up"),
    ([0.0, 0.0], [0.1, 0.2], [0.02, 0.01], "no device"),
])
def test_garbled_lobe_correlation_fails(upper, lower, sigmas, words):
    with pytest.raises(MeasurementError, match=words):
        budget.lobe_correlation(upper, lower, sigmas)


def test_symmetric_cell_prediction():
    prediction = budget.predict(Lobes(0.3457, 0.3457), {"upper": UPPER, "lower": LOWER}, DEVICE_SIGMAS)
    lobe = math.sqrt(sum((UPPER[label] * DEVICE_SIGMAS[label]) ** 2 for label in LABELS))
    rho = prediction.correlation
    assert prediction.upper_sigma == pytest.approx(lobe) and prediction.lower_sigma == pytest.approx(lobe)
    assert rho == pytest.approx(-0.68, abs=0.01)
    assert prediction.mean_shift == pytest.approx(-lobe * math.sqrt((1 - rho) / math.pi), rel=1e-9)
    assert prediction.sigma == pytest.approx(lobe * math.sqrt(1 - (1 - rho) / math.pi), rel=1e-9)
    assert prediction.lobe_tail("upper") == pytest.approx(0.3457 - 4 * lobe)
    assert prediction.either_lobe_level < prediction.lobe_tail("lower")


def test_prediction_of_unequal_lobes_in_both_orders():
    slopes = {"upper": UPPER, "lower": {label: 1.5 * value for label, value in LOWER.items()}}
    swapped = {"upper": slopes["lower"], "lower": slopes["upper"]}
    forward = budget.predict(Lobes(0.36, 0.33), slopes, DEVICE_SIGMAS)
    backward = budget.predict(Lobes(0.33, 0.36), swapped, DEVICE_SIGMAS)
    assert forward.nominal == backward.nominal == 0.33
    assert forward.lobe_sigma == pytest.approx(backward.lobe_sigma)
    assert forward.lobe_sigma == pytest.approx(forward.lower_sigma) and forward.lower_sigma > forward.upper_sigma
    assert forward.mean == pytest.approx(backward.mean) and forward.sigma == pytest.approx(backward.sigma)
    assert forward.mean < forward.nominal


@pytest.mark.parametrize("slopes", [
    {"upper": UPPER},
    {"upper": UPPER, "lower": {label: LOWER[label] for label in LABELS[:-1]}},
    {"upper": UPPER, "lower": LOWER | {"spare_device": 0.1}},
])
def test_missing_slopes_fail(slopes):
    with pytest.raises(MeasurementError, match="slopes"):
        budget.predict(Lobes(0.3457, 0.3457), slopes, DEVICE_SIGMAS)


def test_report_prints_the_smaller_lobe_as_sigma(capsys):
    slopes = {"upper": UPPER, "lower": LOWER}
    prediction = budget.predict(Lobes(0.3457, 0.3457), slopes, DEVICE_SIGMAS)
    budget.report(slopes, DEVICE_SIGMAS, prediction)
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    figures = {name: float(value) for name, value in pairs}
    assert len(figures) == len(pairs)
    assert figures["sigma_mv"] == pytest.approx(1e3 * prediction.sigma, abs=1e-3)
    assert figures["lobe_sigma_mv"] == pytest.approx(1e3 * prediction.lobe_sigma, abs=1e-3)
    assert figures["sigma_mv"] < figures["lobe_sigma_mv"]
    assert figures["mean_shift_mv"] == pytest.approx(figures["mean_snm_mv"] - figures["nominal_snm_mv"], abs=2e-3)
    assert figures["mean_shift_mv"] < 0
    assert figures["either_lobe_4sigma_mv"] < figures["upper_minus_4sigma_mv"]
