# -----------------------------------------------------------------------------
# test_snm_kit.py  Threshold mismatch read from the PDK
# -----------------------------------------------------------------------------

import pytest

from snm import MeasurementError
from snm import kit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("model, width, length, sigma_mv", [
    (NFET, 0.42, 0.15, 55.4),
    (NFET, 1.0, 0.15, 20.4),
    (PFET, 0.42, 0.15, 23.3),
])
def test_sigma_of_device_size(model, width, length, sigma_mv):
    assert 1e3 * kit.threshold_sigma(model, width, length) == pytest.approx(sigma_mv, abs=0.5)


def test_longer_channel_lowers_nfet_sigma():
    short = kit.threshold_sigma(NFET, 0.42, 0.15)
    long = kit.threshold_sigma(NFET, 0.42, 0.25)
    assert 1e3 * long == pytest.approx(30.7, abs=0.5)
    assert long < 0.6 * short


def test_unknown_kit_fails():
    with pytest.raises(MeasurementError, match="nokit"):
        kit.threshold_sigma(NFET, 1.0, 0.15, kit="nokit")


def test_unknown_device_fails():
    with pytest.raises(MeasurementError):
        kit.threshold_sigma("sky130_fd_pr__nfet_unknown", 1.0, 0.15)


def test_expression_evaluation():
    names = {"w": 0.5, "l": 0.2}.__getitem__
    assert kit.evaluate("2*sqrt(w*l)/(1+w)^2", names) == pytest.approx(2 * 0.1 ** 0.5 / 2.25)


def test_expression_with_unknown_term_fails():
    with pytest.raises(MeasurementError):
        kit.evaluate("__import__('os')", lambda name: 0.0)
