"""Tests of benches/butterfly_circuit.py, the bit cell's butterfly as a circuit of its own."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "butterfly_circuit.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import butterfly_circuit  # noqa: E402

DECK = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.temp 27
.param vdd=1.8
.include cells.spice
.subckt cowslip VDD VSS
.ends
Xdut vdd 0 cowslip
.end
"""

HALVES = """vbf bf_vdd 0 {vdd}
xbf0 bf_vdd bf_vdd bf_in bf_q bf_vdd 0 bitcell_half
.end
"""


def test_header_is_everything_before_the_cells():
    assert butterfly_circuit.header(DECK) == [".param MC_MM_SWITCH=0", ".include /kit/models_fet.spice",
                                             ".temp 27", ".param vdd=1.8"]


def test_circuit_has_header_cells_and_halves_but_no_macro():
    lines = butterfly_circuit.circuit(DECK, HALVES).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:6] == butterfly_circuit.header(DECK) + [".include cells.spice"]
    assert "xbf0 bf_vdd bf_vdd bf_in bf_q bf_vdd 0 bitcell_half" in lines
    assert not any("cowslip" in line for line in lines)
    assert lines.count(".end") == 1 and lines[-1] == ".end"


@pytest.mark.parametrize("deck", [DECK.replace(".include cells.spice", "* no cells"),
                                  "* title\n.include cells.spice\n", ""])
def test_deck_without_header_or_cells_fails(deck):
    with pytest.raises(butterfly_circuit.CircuitError):
        butterfly_circuit.circuit(deck, HALVES)


def test_include_without_halves_fails():
    with pytest.raises(butterfly_circuit.CircuitError):
        butterfly_circuit.circuit(DECK, "vbf bf_vdd 0 1.8\n")


def test_command_writes_the_circuit(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    done = subprocess.run([sys.executable, SCRIPT, "run.sp", "butterfly.sp"], cwd=tmp_path)
    assert done.returncode == 0
    text = (tmp_path / "butterfly.sp").read_text()
    assert ".temp 27" in text and "xbf1" in text


def test_command_fails_on_a_missing_deck(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "run.sp", "butterfly.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no such deck" in done.stderr
    assert not (tmp_path / "butterfly.sp").exists()
