# -----------------------------------------------------------------------------
# test_supply_split.py  Supply split of the supply_current deck
# -----------------------------------------------------------------------------

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply_split"
loader = importlib.util.spec_from_file_location("supply_split", ROOT / "scripts" / "supply_split.py")
supply_split = importlib.util.module_from_spec(loader)
loader.loader.exec_module(supply_split)

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Resistive loads stand in for the blocks, each from its supply pin to vss,
# so every source draws 1.8 V over its resistance. test_pfet takes a FET's
# pins and draws from its drain and its source into the gate, which is vss.
DECK = """fake supply_current
.param per=10n vdd=1.8 tedge=100p
.subckt load a b value=1k
R1 a b {value}
.ends load
.subckt test_pfet d g s b value=1k
R1 s g {value}
R2 d g {value}
.ends test_pfet
.subckt timing_chain launch sae vdd vss
CWQ launch vss 5f
Xselrise vdd vss load value=18k
XPEO sae vss vdd vdd test_pfet value=36k
XNEO sae vss load value=36k
XPG1 vdd vss load value=90k
.ends timing_chain
.subckt column_slice sae vdd vss
X0 xsense_iso vss vdd vdd test_pfet value=90k
X1 vdd vss xsense_sae_b vdd test_pfet value=180k
X2 bl vss vdd vdd test_pfet value=90k
X3 xsense_tail vss vss vss test_pfet value=1k
.ends column_slice
.subckt bilevel_store clk vdd vss
Xtiming clk sae vdd vss timing_chain
Xdecode vdd vss load value=36k
Xwldrv0 vdd vss load value=36k
Xselect vdd vss load value=180k
Xslice0 sae vdd vss column_slice
Xslice1 sae vdd vss column_slice
Xcolumn0 vdd vss load value=9k
Xother vdd vss load value=180k
.ends bilevel_store
Xdut 0 vdd 0 bilevel_store
Vdd    vdd       0 PWL(0 0 1n {vdd})
Vs_rst_n s_rst_n 0 PWL(  0 0  {3.75*per} 0 {3.75*per+tedge} {vdd}  )
Vs_ce s_ce 0 PWL(  0 0  {3.75*per} 0 {3.75*per+tedge} {vdd}  )
Vs_we s_we 0 PWL(  0 0  {3.75*per} 0 {3.75*per+tedge} {vdd}  {4.75*per} {vdd} {4.75*per+tedge} 0  {5.75*per} 0 {5.75*per+tedge} {vdd}  {6.75*per} {vdd} {6.75*per+tedge} 0  )
.save v(clk) i(Vdd)
.tran 1n 90n
.meas tran supply_avg avg i(Vdd) from={4*per} to={8*per}
.meas tran current_ma param='-supply_avg*1000'
.end
"""

BLOCK_OHMS = {
    "slices":  1 / (2 / 90e3),
    "columns": 9e3,
    "decoder": 18e3,
    "select":  180e3,
    "replica": 18e3,
    "drivers": 36e3,
    "sense":   1 / (1 / 90e3 + 2 / 90e3 + 2 / 180e3),
    "rest":    180e3,
}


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


def chain_groups(path):
    """name: group of each element listed in a case file."""
    groups = {}
    group = None
    for line in path.read_text().splitlines():
        if not line.startswith(" "):
            group, line = line.split(":", 1)
        groups.update({name: group for name in line.split()})
    return groups


def chain_names(text):
    names = []
    supply_split.edit_subckt(text, "timing_chain", lambda line: names.append(line.split()[0]) or line)
    return names


# -----------------------------------------------------------------------------
# Grouping
# -----------------------------------------------------------------------------


def test_deck_lands_in_its_groups():
    run, _, manifest = supply_split.split(DECK, "")
    assert manifest["chain"] == {"replica": ["CWQ", "Xselrise"], "drivers": ["XPEO", "XNEO"],
                                 "sense": ["XPG1"]}
    assert manifest["local"] == {"subckt": "column_slice", "devices": ["X0", "X1"]}
    assert "XPEO sae vss vdd_drivers vdd_drivers test_pfet value=36k" in run
    assert "X1 vdd_local vss xsense_sae_b vdd_local test_pfet value=180k" in run
    assert "X2 bl vss vdd vdd test_pfet value=90k" in run
    assert "Xslice1 sae vdd_slices vss column_slice" in run
    assert "Xwldrv0 vdd_decoder vss load value=36k" in run
    assert "Xother vdd vss load value=180k" in run
    blocks = {name: entry["block"] for name, entry in manifest["sources"].items()}
    assert blocks == {"slices": "slices", "columns": "columns", "decoder": "decoder",
                      "select": "select", "replica": "replica", "drivers": "drivers",
                      "sense": "sense", "local0": "sense", "local1": "sense", "rest": "rest"}
    assert manifest["sources"]["local1"]["current"] == "i(v.xdut.xslice1.vsupply_local)"


def test_schematic_slice_moves_its_sense_amp_buffer():
    deck = DECK.replace("""X0 xsense_iso vss vdd vdd test_pfet value=90k
X1 vdd vss xsense_sae_b vdd test_pfet value=180k
""", """Xsense sae vdd vss sense_amp
""").replace(".subckt column_slice", """.subckt sense_amp sae vdd vss
XPB1 sae_b sae vdd vdd test_pfet value=90k
XPL sense sense_b vdd vdd test_pfet value=90k
.ends sense_amp
.subckt column_slice""")
    run, _, manifest = supply_split.split(deck, "")
    assert manifest["local"] == {"subckt": "sense_amp", "devices": ["XPB1"]}
    assert "XPB1 sae_b sae vdd_local vdd_local test_pfet value=90k" in run
    assert "XPL sense sense_b vdd vdd test_pfet value=90k" in run
    assert manifest["sources"]["local0"]["current"] == "i(v.xdut.xslice0.xsense.vsupply_local)"


def test_current_timing_chain_groups():
    names = chain_names((ROOT / "circuit" / "timing_chain.spice").read_text())
    groups = {name: supply_split.chain_group(name) for name in names}
    for name in ("Xselrise", "Xselfall", "XPLI", "XPDN1"):
        assert groups[name] == "replica"
    for name in ("XPEO", "XPAO", "XNWO", "XPPO", "XPEA"):
        assert groups[name] == "drivers"
    for name in ("XPW1", "XPXA", "XPXF", "XPHA", "XPG4", "XPRF1", "XNRL3", "XPWF", "XNL16"):
        assert groups[name] == "sense"


def test_timing_chain_of_6031eba_groups():
    expected = chain_groups(CASES / "chain_6031eba.txt")
    assert {name: supply_split.chain_group(name) for name in expected} == expected


def test_device_in_no_group_fails():
    deck = DECK.replace("XPG1 vdd vss", "XPZ1 vdd vss")
    with pytest.raises(ValueError, match="XPZ1 matches no group"):
        supply_split.split(deck, "")


def test_device_in_two_rows_fails(monkeypatch):
    rows = supply_split.CHAIN_ROWS + [("sense", supply_split.re.compile("XPEO"))]
    monkeypatch.setattr(supply_split, "CHAIN_ROWS", rows)
    monkeypatch.setattr(supply_split, "CHAIN_GROUPS", supply_split.CHAIN_GROUPS + [("sense", "XPEO")])
    with pytest.raises(ValueError, match="XPEO matches more than one"):
        supply_split.split(DECK, "")


def test_deck_without_a_block_fails():
    with pytest.raises(ValueError, match="select"):
        supply_split.split(DECK.replace("Xselect vdd vss load value=180k\n", ""), "")


def test_deck_without_its_measure_fails():
    deck = DECK.replace(".meas tran current_ma param='-supply_avg*1000'\n", "")
    with pytest.raises(ValueError, match="supply_current"):
        supply_split.split(deck, "")


# -----------------------------------------------------------------------------
# Cycles
# -----------------------------------------------------------------------------


def test_bench_cycles_follow_the_sequence():
    sys.path.insert(0, str(ROOT))
    from measure import sequence

    deck = (ROOT / "bench" / "stimulus" / "supply_current.spice").read_text()
    deck += (ROOT / "bench" / "supply_current.sp").read_text()
    kinds = supply_split.cycle_kinds(deck)
    # cycle k of the sequence starts at k + 1 periods
    expected = {index + 1: cycle.kind for index, cycle in enumerate(sequence.supply_current())
                if index + 1 in kinds}
    assert kinds == expected
    assert list(kinds.values()) == ["write", "read"] * 4


def test_idle_cycle_in_the_window_fails():
    deck = DECK.replace("Vs_ce s_ce 0 PWL(  0 0  {3.75*per} 0 {3.75*per+tedge} {vdd}  )",
                        "Vs_ce s_ce 0 PWL(  0 0  {3.75*per} 0 {3.75*per+tedge} {vdd}  "
                        "{5.75*per} {vdd} {5.75*per+tedge} 0  )")
    with pytest.raises(ValueError, match="6 periods is not an access"):
        supply_split.cycle_kinds(deck)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------


def log_lines(manifest, charge):
    """A log of the split with charge(source, kind) drawn in every cycle."""
    lines = ["Measurements for Transient Analysis", ""]
    for source in manifest["sources"]:
        for edge, kind in manifest["cycles"]:
            lines.append(f"{'q_' + source + '_' + str(edge):<20}=  {-charge(source, kind):e} "
                         f"from=  {edge * 1e-8:e} to=  {(edge + 1) * 1e-8:e}")
    lines += ["split_per           =  1.00000e-08", "split_vdd           =  1.80000e+00"]
    return "\n".join(lines) + "\n"


def damaged(log, name, line):
    """log with the measure name replaced by line, or removed."""
    pattern = supply_split.re.compile(rf"^{name}\s*=.*\n", supply_split.re.MULTILINE)
    assert pattern.search(log)
    return pattern.sub("" if line is None else line + "\n", log)


def known_charge(source, kind):
    """1 pC in a write and 3 pC in a read for each source, and the local
    buffers 0.1 pC in reads alone."""
    if source.startswith("local"):
        return 0.1e-12 if kind == "read" else 0.0
    return 1e-12 if kind == "write" else 3e-12


def test_known_log_gives_known_table():
    _, _, manifest = supply_split.split(DECK, "")
    blocks, counts, per, vdd = supply_split.charges(manifest, log_lines(manifest, known_charge))
    assert counts == {"write": 2, "read": 2}
    assert (per, vdd) == (1e-8, 1.8)
    assert blocks["slices"]["write"] == pytest.approx(1e-12)
    assert blocks["slices"]["read"] == pytest.approx(3e-12)
    assert blocks["sense"]["write"] == pytest.approx(1e-12)
    assert blocks["sense"]["read"] == pytest.approx(3.2e-12)

    text, total_ma = supply_split.table(manifest, log_lines(manifest, known_charge), bench_ma=1.61)
    assert "| Drawn slices | 1.000 | 3.000 | 0.2000 |" in text
    assert "| Sense chain and local buffers | 1.000 | 3.200 | 0.2100 |" in text
    assert "| Total | 8.000 | 24.200 | 1.6100 |" in text
    assert "| Write cycle energy (pJ) | 14.400 |" in text
    assert "| Read cycle energy (pJ) | 43.560 |" in text
    assert total_ma == pytest.approx(1.61)
    supply_split.check_total(total_ma, 1.61)
    with pytest.raises(ValueError, match="differs"):
        supply_split.check_total(total_ma, 1.60)


@pytest.mark.parametrize("name, line, message", [
    ("q_select_5", None, "missing.*q_select_5"),
    ("split_vdd", None, "missing.*split_vdd"),
    ("q_rest_4", "q_rest_4 = failed", "garbled"),
    ("q_decoder_7", "q_decoder_7 = -3.0e-1x2 from= 7e-08 to= 8e-08", "garbled"),
    ("q_slices_5", "q_slices_5 = -3e-12 from= nan to= 6e-08", "not finite"),
    ("q_columns_7", "q_columns_7 = -3e-12 from= 6e-08 to= 7e-08", "not taken over its cycle"),
    ("q_local1_6", "q_local1_6 = -1e-12 from= 6e-08 to= 7e-08\nq_local1_6 = 0", "twice"),
])
def test_damaged_log_fails(name, line, message):
    _, _, manifest = supply_split.split(DECK, "")
    log = damaged(log_lines(manifest, known_charge), name, line)
    with pytest.raises(ValueError, match=message):
        supply_split.charges(manifest, log)


def test_report_needs_the_bench_figure(tmp_path):
    target = tmp_path / "split"
    supply_split.main([str(folder(tmp_path)), str(target)])
    _, _, manifest = supply_split.split(DECK, "")
    (target / "run.log").write_text(log_lines(manifest, known_charge))
    with pytest.raises(ValueError, match="no bench current_ma"):
        supply_split.main(["--report", str(target)])


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------


def test_known_currents_of_each_block(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed to run the split deck"
    source = folder(tmp_path)
    target = tmp_path / "split"

    # the bench's own figure, from the plain deck
    bench = subprocess.run(["ngspice", "-b", "run.sp"], cwd=source, capture_output=True,
                           text=True, check=True).stdout
    (source / "run.log").write_text(bench)

    supply_split.main([str(source), str(target)])
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True,
                         text=True, check=True).stdout
    (target / "run.log").write_text(log)
    manifest = json.loads((target / "split.json").read_text())
    blocks, _, per, _ = supply_split.charges(manifest, log)
    for block, ohms in BLOCK_OHMS.items():
        for kind in ("write", "read"):
            assert blocks[block][kind] == pytest.approx(1.8 / ohms * per, rel=0.01), (block, kind)

    supply_split.main(["--report", str(target)])
    text = capsys.readouterr().out
    assert "| Bench current_ma (mA) | 0.5900 |" in text
