# -----------------------------------------------------------------------------
# test_slice_offset.py  Offset bisection of the slice_offset deck
# -----------------------------------------------------------------------------
# The deck's .control block runs on behavioural sources with a known flip
# point, so the search is checked without the slice or the kit models.

import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parent.parent / "bench" / "slice_offset.sp"


# -----------------------------------------------------------------------------
# Synthetic deck
# -----------------------------------------------------------------------------

def measurement_lines():
    """Title, parameters, split source and .control block of the deck."""
    lines = DECK.read_text().splitlines()
    kept = [lines[0]]
    inside = False
    for line in lines[1:]:
        if line.startswith(".control"):
            inside = True
        if inside or line.startswith((".param", ".csparam", "Vsplit")):
            kept.append(line)
        if line.startswith(".endc"):
            inside = False
    assert any(l.startswith(".endc") for l in kept)
    assert any(l.startswith("Vsplit") for l in kept)
    return kept


def synthetic_deck(decision, dl_split="SPLIT", sae=True, dout=True):
    """decision: dout as a fraction of vdd in the split SPLIT of the second cycle."""
    split = dl_split.replace("SPLIT", "v(split)")
    sources = [
        "Vdd vdd 0 {vdd}",
        "Bdl  dl  0 V = {vdd} - {common} + 0.5*(" + split + ")",
        "Bdlb dlb 0 V = {vdd} - {common} - 0.5*(" + split + ")",
    ]
    if dout:
        # settles only after the second sae has fallen
        sources.append("Bdout dout 0 V = {vdd}*(time > {period} + {t_close} + 0.5e-9)*("
                       + decision.replace("SPLIT", "v(split)") + ")")
    if sae:
        sources.append("Vsae sae 0 PULSE(0 {vdd} {t_fire} {edge} {edge} "
                       "{t_close-t_fire-edge} {period})")
    else:
        sources.append("Vsae sae 0 0")
    lines = measurement_lines()
    index = next(i for i, l in enumerate(lines) if l.startswith(".control"))
    return "\n".join(lines[:index] + sources + lines[index:] + [".end", ""])


def run(tmp_path, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the deck"
    path = tmp_path / "synthetic.sp"
    path.write_text(text)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(systematic_offset\w*) = (\S+)", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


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
