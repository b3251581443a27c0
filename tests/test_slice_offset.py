# -----------------------------------------------------------------------------
# test_slice_offset.py  Offset bisection of the slice_offset deck
# -----------------------------------------------------------------------------
# The deck's .control block runs on behavioural sources with a known flip
# point, so the search is checked without the slice or the kit models.

import pathlib

import pytest

from tests import offset_decks

DECK = pathlib.Path(__file__).resolve().parent.parent / "bench" / "slice_offset.sp"


# -----------------------------------------------------------------------------
# Synthetic deck
# -----------------------------------------------------------------------------

def synthetic_deck(decision, dl_split="SPLIT", sae=True, dout=True):
    """dout settles only after the second sae has fallen."""
    return offset_decks.synthetic_deck(DECK, decision, "{period} + {t_close} + 0.5e-9",
                                       dl_split, sae, dout)


def run(tmp_path, text):
    code, found, log = offset_decks.run(tmp_path, text, r"systematic_offset\w*")
    return code, dict(found), log


def assert_fails(tmp_path, text, message):
    code, figures, log = run(tmp_path, text)
    assert code != 0 and figures == {}, log
    assert message in log, log


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.73, -1.23])
def test_known_offset_magnitude_and_sign(tmp_path, offset):
    code, figures, log = run(tmp_path, synthetic_deck(f"SPLIT > {offset}e-3"))
    assert code == 0, log
    assert figures["systematic_offset_signed_mv"] == pytest.approx(offset, abs=0.06)
    assert figures["systematic_offset_mv"] == pytest.approx(abs(offset), abs=0.06)


def test_offset_is_the_measured_split(tmp_path):
    deck = synthetic_deck("SPLIT > 0.73e-3", dl_split="SPLIT + 0.5e-3")
    code, figures, log = run(tmp_path, deck)
    assert code == 0, log
    assert figures["systematic_offset_signed_mv"] == pytest.approx(1.23, abs=0.06)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("decision", ["SPLIT > 30e-3", "SPLIT > -30e-3", "SPLIT < 0.5e-3"])
def test_no_flip_in_range_fails(tmp_path, decision):
    assert_fails(tmp_path, synthetic_deck(decision), "no flip within")


def test_missing_sense_enable_fails(tmp_path):
    assert_fails(tmp_path, synthetic_deck("SPLIT > 0.73e-3", sae=False), "sae did not rise")


def test_missing_dout_fails(tmp_path):
    assert_fails(tmp_path, synthetic_deck("SPLIT > 0.73e-3", dout=False), "dout at")


def test_split_not_following_the_applied_value_fails(tmp_path):
    deck = synthetic_deck("SPLIT > 0.73e-3", dl_split="SPLIT + 8e-3")
    assert_fails(tmp_path, deck, "slice_offset: split")
