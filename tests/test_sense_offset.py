# -----------------------------------------------------------------------------
# test_sense_offset.py  Offset bisection of the sense_offset deck
# -----------------------------------------------------------------------------
# The deck's own .control block is run on behavioural sources whose flip point
# is known, so the measurement is checked without transistors or kit models.

import pathlib
import re

import pytest

from tests import offset_decks

DECK = pathlib.Path(__file__).resolve().parent.parent / "bench" / "sense_offset.sp"


# -----------------------------------------------------------------------------
# Synthetic deck
# -----------------------------------------------------------------------------

def synthetic_deck(decision, dl_split="SPLIT", sae=True, dout=True):
    """dout settles only after sae has fallen, as at ss, -40 C."""
    return offset_decks.synthetic_deck(DECK, decision, "{t_close} + 0.5e-9", dl_split, sae, dout)


def run(tmp_path, text):
    code, found, log = offset_decks.run(tmp_path, text, "offset_mv")
    return code, [value for _, value in found], log


def assert_fails(tmp_path, text, message):
    code, figures, log = run(tmp_path, text)
    assert code != 0 and figures == [], log
    assert message in log, log


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [7.3, -12.3])
def test_known_offset_and_sign(tmp_path, offset):
    code, figures, log = run(tmp_path, synthetic_deck(f"SPLIT > {offset}e-3"))
    assert code == 0, log
    assert figures == [pytest.approx(offset, abs=0.15)]


def test_offset_is_the_measured_split(tmp_path):
    deck = synthetic_deck("SPLIT > 7.3e-3", dl_split="SPLIT + 3e-3")
    code, figures, log = run(tmp_path, deck)
    assert code == 0, log
    assert figures == [pytest.approx(10.3, abs=0.15)]


def test_split_is_taken_as_sae_rises(tmp_path):
    elsewhere = "SPLIT + 20e-3*(abs(time - {t_fire} - 0.1e-9) > 0.4e-9)"
    deck = synthetic_deck("SPLIT > 7.3e-3", dl_split=elsewhere)
    code, figures, log = run(tmp_path, deck)
    assert code == 0, log
    assert figures == [pytest.approx(7.3, abs=0.15)]


def test_undecided_trial_at_the_flip_is_retried_either_side(tmp_path):
    # a 40 uV undecided band at 7.0 mV, met by the bisection trial at 7.03 mV
    metastable = "(SPLIT > 7e-3) + (0.5 - (SPLIT > 7e-3))*(abs(SPLIT - 7e-3) < 0.04e-3)"
    code, figures, log = run(tmp_path, synthetic_deck(metastable))
    assert code == 0, log
    assert figures == [pytest.approx(7.0, abs=0.15)]
    applied = [float(v) for v in re.findall(r"trial at (\S+) mV", log)]
    assert any(abs(v - 6.93125) < 1e-3 for v in applied), log
    assert any(abs(v - 7.13125) < 1e-3 for v in applied), log


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("decision", ["SPLIT > 70e-3", "SPLIT > -70e-3", "SPLIT < 2e-3"])
def test_no_flip_in_range_fails(tmp_path, decision):
    assert_fails(tmp_path, synthetic_deck(decision), "no flip within")


@pytest.mark.parametrize("decision", [
    "(SPLIT > 7.3e-3) + (abs(SPLIT - 5.3e-3) < 0.5e-3)",
    "(SPLIT > 7.3e-3) - (abs(SPLIT - 9.3e-3) < 0.5e-3)",
    "(SPLIT > -12.3e-3) - (abs(SPLIT + 10.5e-3) < 0.5e-3)",
])
def test_decision_against_the_flip_fails(tmp_path, decision):
    assert_fails(tmp_path, synthetic_deck(decision), "reads against the flip")


def test_retry_reading_against_the_flip_fails(tmp_path):
    decision = "(SPLIT > 6.9e-3) + (0.5 - (SPLIT > 6.9e-3))*(abs(SPLIT - 7.03e-3) < 0.02e-3)"
    assert_fails(tmp_path, synthetic_deck(decision), "reads against the flip")


@pytest.mark.parametrize("dl_split", ["0.8*SPLIT", "SPLIT + 8e-3*(abs(SPLIT - 7e-3) < 1e-3)"])
def test_split_not_following_the_applied_value_fails(tmp_path, dl_split):
    deck = synthetic_deck("SPLIT > 7.3e-3", dl_split=dl_split)
    assert_fails(tmp_path, deck, "sense_offset: split")


@pytest.mark.parametrize("decision", ["0.5", "(SPLIT > 7.3e-3) - 0.5*(abs(SPLIT - 8.4e-3) < 0.5e-3)"])
def test_dout_between_the_bands_fails(tmp_path, decision):
    assert_fails(tmp_path, synthetic_deck(decision), "dout at")


def test_missing_sense_enable_fails(tmp_path):
    assert_fails(tmp_path, synthetic_deck("SPLIT > 7.3e-3", sae=False), "sae did not rise")


def test_missing_dout_fails(tmp_path):
    assert_fails(tmp_path, synthetic_deck("SPLIT > 7.3e-3", dout=False), "dout at")
