# -----------------------------------------------------------------------------
# test_sense_offset.py  Offset measurement of the sense_offset deck
# -----------------------------------------------------------------------------
# The deck's own .control block is run on ideal waveforms whose flip point is
# known, so the measurement is checked without transistors or kit models.

import pathlib
import re
import shutil
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parent.parent / "bench" / "sense_offset.sp"


# -----------------------------------------------------------------------------
# Synthetic deck
# -----------------------------------------------------------------------------

def measurement_lines():
    """Title, parameters and .control block of the deck, without its circuit."""
    lines = DECK.read_text().splitlines()
    kept = [lines[0]]
    inside = False
    for line in lines[1:]:
        if line.startswith(".control"):
            inside = True
        if inside or line.startswith((".param", ".csparam")):
            kept.append(line)
        if line.startswith(".endc"):
            inside = False
    assert inside is False and any(l.startswith(".endc") for l in kept)
    return kept


STEP = "({first} + {stride}*floor(time/{period}))"
LAST_FIRED = "({first} + {stride}*floor((time - {t_fire} - 0.5n)/{period}))"


def synthetic_deck(decision, dl_split=STEP, sae=True):
    """decision: expression in the step split of the last sae, 1 reads one."""
    sources = [
        "Vdd vdd 0 {vdd}",
        "Bdl  dl  0 V = {vdd} - {common} + 0.5*" + dl_split,
        "Bdlb dlb 0 V = {vdd} - {common} - 0.5*" + dl_split,
        "Bdout dout 0 V = {vdd}*(" + decision.replace("SPLIT", LAST_FIRED) + ")",
    ]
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
    figures = re.findall(r"^offset_mv = (\S+)", result.stdout, re.MULTILINE)
    return result.returncode, [float(f) for f in figures], result.stdout


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [(7.3e-3, 7.5), (-12.3e-3, -12.5)])
def test_known_offset_and_sign(tmp_path, offset, expected):
    code, figures, log = run(tmp_path, synthetic_deck(f"SPLIT > {offset}"))
    assert code == 0, log
    assert figures == [pytest.approx(expected, abs=0.05)]


def test_doubt_next_to_the_flip_is_allowed_on_both_sides(tmp_path):
    below = "(SPLIT > 4.3e-3) + 0.4*(abs(SPLIT - 4e-3) < 0.2e-3)"
    above = "(SPLIT > 4.3e-3) - 0.9*(abs(SPLIT - 6e-3) < 0.2e-3)"
    for decision in (below, above):
        code, figures, log = run(tmp_path, synthetic_deck(decision))
        assert code == 0, log
        assert figures == [pytest.approx(4.5, abs=0.05)]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("decision", ["SPLIT > 70e-3", "SPLIT > -70e-3", "SPLIT < 2e-3"])
def test_no_flip_in_range_fails(tmp_path, decision):
    code, figures, log = run(tmp_path, synthetic_deck(decision))
    assert code != 0 and figures == [], log


def test_undecided_step_away_from_the_flip_fails(tmp_path):
    decision = "(SPLIT > 4.3e-3) + 0.5*(abs(SPLIT + 30e-3) < 0.2e-3)"
    code, figures, log = run(tmp_path, synthetic_deck(decision))
    assert code != 0 and figures == [], log


def test_split_off_the_staircase_fails(tmp_path):
    bumped = "(" + STEP[1:-1] + " + 8e-3*(abs(time - 200n) < 5n))"
    code, figures, log = run(tmp_path, synthetic_deck("SPLIT > 4.3e-3", dl_split=bumped))
    assert code != 0 and figures == [], log


def test_missing_sense_enable_fails(tmp_path):
    code, figures, log = run(tmp_path, synthetic_deck("SPLIT > 4.3e-3", sae=False))
    assert code != 0 and figures == [], log
