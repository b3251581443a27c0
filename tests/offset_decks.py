# -----------------------------------------------------------------------------
# offset_decks.py  Offset decks' control blocks on stand-in sources
# -----------------------------------------------------------------------------
# The offset benches search for the flip point in their .control blocks. The
# tests run those blocks on behavioural sources whose flip point is known.

import re
import shutil
import subprocess


def control_lines(deck):
    """Title, parameters, split source and .control block of a deck."""
    lines = deck.read_text().splitlines()
    kept = [lines[0]]
    inside = False
    for line in lines[1:]:
        if line.startswith(".control"):
            inside = True
        if inside or line.startswith((".param", ".csparam", "Vsplit")):
            kept.append(line)
        if line.startswith(".endc"):
            inside = False
    assert inside is False and any(line.startswith(".endc") for line in kept)
    assert any(line.startswith("Vsplit") for line in kept)
    return kept


def synthetic_deck(deck, decision, settled, dl_split="SPLIT", sae=True, dout=True):
    """The deck's search on stand-in sources.

    decision is dout as a fraction of vdd in the applied split SPLIT, and
    dout takes it once time passes settled, a deck expression.
    """
    split = dl_split.replace("SPLIT", "v(split)")
    sources = [
        "Vdd vdd 0 {vdd}",
        "Bdl  dl  0 V = {vdd} - {common} + 0.5*(" + split + ")",
        "Bdlb dlb 0 V = {vdd} - {common} - 0.5*(" + split + ")",
    ]
    if dout:
        sources.append(f"Bdout dout 0 V = {{vdd}}*(time > {settled})*("
                       + decision.replace("SPLIT", "v(split)") + ")")
    if sae:
        sources.append("Vsae sae 0 PULSE(0 {vdd} {t_fire} {edge} {edge} "
                       "{t_close-t_fire-edge} {period})")
    else:
        sources.append("Vsae sae 0 0")
    lines = control_lines(deck)
    index = next(i for i, line in enumerate(lines) if line.startswith(".control"))
    return "\n".join(lines[:index] + sources + lines[index:] + [".end", ""])


def run(tmp_path, text, figure):
    """Exit code, the printed values of figures matching the pattern figure,
    as (name, value) pairs, and the log."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the deck"
    path = tmp_path / "synthetic.sp"
    path.write_text(text)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    found = [(name, float(value)) for name, value in
             re.findall(rf"^({figure}) = (\S+)", result.stdout, re.MULTILINE)]
    return result.returncode, found, result.stdout + result.stderr
