# -----------------------------------------------------------------------------
# test_supply_split.py  Supply split of the supply_current deck
# -----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("supply_split", ROOT / "scripts" / "supply_split.py")
supply_split = importlib.util.module_from_spec(loader)
loader.loader.exec_module(supply_split)

DECK = """fake supply_current
.param per=10n vdd=1.8
.subckt load a b value=1k
R1 a b {value}
.ends load
.subckt bilevel_store clk vdd vss
Xtiming vdd vss load value=18k
Xdecode vdd vss load value=36k
Xslice0 vdd vss load value=9k
Xcolumn0 vdd vss load value=9k
Xother vdd vss load value=180k
.ends bilevel_store
Xdut 0 vdd 0 bilevel_store
Vdd    vdd       0 PWL(0 0 1n {vdd})
.tran 1n 130n
.meas tran supply_avg avg i(Vdd) from={4*per} to={12*per}
.meas tran current_ma param='-supply_avg*1000'
.end
"""


def folder(tmp_path, deck=DECK):
    root = tmp_path / "run"
    (root / ".signoff").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    case = root / "spec" / "supply_current" / "tt_mode_0"
    case.mkdir(parents=True)
    (case / "run.sp").write_text(deck)
    (case / "cells.spice").write_text("")
    return case


def figures(target):
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True,
                         text=True, check=True).stdout
    return {name: float(value) for name, value in
            re.findall(r"^(\w+_ma)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_known_currents_of_each_block(tmp_path):
    target = tmp_path / "split"
    supply_split.main([str(folder(tmp_path)), str(target), "--no-periphery"])
    values = figures(target)
    # 1.8 V across 18k, 36k, two 9k in parallel, and 180k left on vdd
    assert values["timing_ma"] == pytest.approx(0.1, rel=0.01)
    assert values["row_ma"] == pytest.approx(0.05, rel=0.01)
    assert values["array_ma"] == pytest.approx(0.4, rel=0.01)
    assert values["rest_ma"] == pytest.approx(0.01, rel=0.01)
    assert values["current_ma"] == pytest.approx(0.56, rel=0.01)


def test_deck_without_a_block_fails(tmp_path):
    deck = DECK.replace("Xdecode vdd vss load value=36k\n", "")
    with pytest.raises(ValueError, match="row"):
        supply_split.main([str(folder(tmp_path, deck)), str(tmp_path / "split"), "--no-periphery"])


def test_deck_without_its_measure_fails(tmp_path):
    deck = DECK.replace(".meas tran current_ma param='-supply_avg*1000'\n", "")
    with pytest.raises(ValueError, match="supply_current"):
        supply_split.main([str(folder(tmp_path, deck)), str(tmp_path / "split"), "--no-periphery"])


def test_extracted_slice_needs_no_periphery(tmp_path):
    with pytest.raises(ValueError, match="no-periphery"):
        supply_split.main([str(folder(tmp_path)), str(tmp_path / "split")])
