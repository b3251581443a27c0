# -----------------------------------------------------------------------------
# test_gates_to_spice.py  Tests of the gate netlist writer
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gates_to_spice.py"
CASES = ROOT / "tests" / "cases" / "gates"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def run(netlist, output, *extra, cells=CELLS):
    assert CELLS.is_file() and LIBERTY.is_file(), f"kit files not found under {KIT}"
    command = [sys.executable, str(SCRIPT), str(netlist), "--cells", str(cells),
               "--liberty", str(LIBERTY), "-o", str(output), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def body(path):
    lines = Path(path).read_text().splitlines()
    return [line for line in lines if line.strip() and not line.startswith("*")]


# known result

def test_known_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    result = run(CASES / "pair.v", output)
    assert result.returncode == 0, result.stderr
    assert body(output) == body(CASES / "pair.spice")


def test_header_names_script(tmp_path):
    output = tmp_path / "pair.spice"
    assert run(CASES / "pair.v", output).returncode == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith("*") and "generated" in first.lower()
    assert "gates_to_spice.py" in first


def test_required_ports_accepted(tmp_path):
    ports = "clk en d0 d1 q0 q1 gclk tie"
    result = run(CASES / "pair.v", tmp_path / "pair.spice", "--ports", ports)
    assert result.returncode == 0, result.stderr


# rejected inputs

@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "unknown cell nokit_inv_1"),
    ("garbled.v", "expected"),
    ("bad_pin.v", "cannot place pin C"),
    ("open_input.v", "input pin B of u_nand is not connected"),
    ("port_alias.v", "ports a, z are joined"),
    ("undriven.v", "output port z is not driven"),
])
def test_rejected(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("ports, message", [
    ("clk en d0 d1 q0 q1 gclk", "unexpected tie"),
    ("clk en d0 d1 q0 q1 gclk tie extra", "missing extra"),
    ("clk en d1 d0 q0 q1 gclk tie", "order is clk en d0 d1"),
])
def test_port_list_mismatch(tmp_path, ports, message):
    output = tmp_path / "out.spice"
    result = run(CASES / "pair.v", output, "--ports", ports)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_cell_library(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "pair.v", output, cells=tmp_path / "none.spice")
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr
    assert not output.exists()
