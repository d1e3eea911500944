"""Tests of the island's admittance fit (model/island.py) and of its lines in the estimator's deck."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import estimator  # noqa: E402
import island  # noqa: E402
from island import IslandError  # noqa: E402


def series_rc(frequency, r_ohm, c_f, g_s):
    w = 2 * math.pi * frequency
    return g_s + 1 / (r_ohm + 1 / (1j * w * c_f))


FREQUENCY = np.logspace(7, 10, 31)


def test_fit_gives_back_a_series_rc():
    r, c = island.fit(FREQUENCY, series_rc(FREQUENCY, 15.0, 3e-12, 0.02))
    assert r == pytest.approx(15.0, rel=0.01)
    assert c == pytest.approx(3e-12, rel=0.01)


def test_fit_tells_two_networks_apart():
    r1, c1 = island.fit(FREQUENCY, series_rc(FREQUENCY, 10.0, 2e-12, 0.0))
    r2, c2 = island.fit(FREQUENCY, series_rc(FREQUENCY, 20.0, 4e-12, 0.0))
    assert r2 / r1 == pytest.approx(2.0, rel=0.02)
    assert c2 / c1 == pytest.approx(2.0, rel=0.02)


def test_fit_either_order():
    y = series_rc(FREQUENCY, 15.0, 3e-12, 0.02)
    assert island.fit(FREQUENCY[::-1], y[::-1]) == pytest.approx(island.fit(FREQUENCY, y))


def test_inductive_admittance_fails():
    w = 2 * math.pi * FREQUENCY
    with pytest.raises(IslandError, match="not a lossy capacitance"):
        island.fit(FREQUENCY, 1 / (5.0 + 1j * w * 1e-9))


def test_fit_outside_the_run_fails():
    with pytest.raises(IslandError, match="outside"):
        island.fit(FREQUENCY[:10], series_rc(FREQUENCY[:10], 15.0, 3e-12, 0.0))


def write_admittance(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_admittance_file_reads(tmp_path):
    y = series_rc(FREQUENCY, 15.0, 3e-12, 0.02)
    path = write_admittance(tmp_path / "island.txt", " frequency g b",
                            zip(FREQUENCY, y.real, y.imag))
    frequency, admittance = island.read_admittance(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert admittance.imag == pytest.approx(y.imag)


def test_missing_admittance_file_fails(tmp_path):
    with pytest.raises(IslandError, match="no admittance"):
        island.read_admittance(tmp_path / "island.txt")


@pytest.mark.parametrize("header, last, message", [
    (" frequency b g", "", "not frequency g b"),
    (" frequency g b", "1e9 0.02 nan", "garbled"),
    (" frequency g b", "1e9 0.02 x", "unreadable"),
])
def test_garbled_admittance_file_fails(tmp_path, header, last, message):
    path = write_admittance(tmp_path / "island.txt", header, [(1e7, 0.02, 1e-4), (1e8, 0.02, 1e-3)])
    path.write_text(path.read_text() + last + "\n")
    with pytest.raises(IslandError, match=message):
        island.read_admittance(path)


@pytest.mark.parametrize("count", [0, 2])
def test_netlist_needs_one_rail(tmp_path, count):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rsb_rail VDD VDDL VSS\nR1 VDD VDDL 1\n.ends\n" * count)
    with pytest.raises(IslandError, match=f"{count} definitions"):
        island.netlist_without_rail(netlist)


def test_rail_becomes_a_dc_feed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rsb_rail VDD VDDL VSS\nXCd VDDL VSS cap\n.ends rsb_rail\n")
    text = island.netlist_without_rail(netlist)
    assert ".subckt rsb_rail_drawn VDD VDDL VSS" in text
    assert text.startswith(".subckt rsb_rail VDD VDDL VSS\nLfeed VDD VDDL 1\n")


def test_preset_is_held_weakly():
    text = island.weak_preset()
    assert f"Vpreset preset 0 {island.PRESET_HOLD}" in text
    assert "PWL" not in text.split("Vpreset", 1)[1].splitlines()[0]


def test_island_lines_in_the_estimator():
    assert estimator.island_lines(None) == []
    lines = estimator.island_lines((15.0, 3e-12))
    assert "Cisl VDDL nisl 3e-12" in lines
    assert "Risl nisl VSS 15" in lines


@pytest.mark.parametrize("bad", [(15.0, 0.0), (-1.0, 3e-12), (float("nan"), 3e-12)])
def test_bad_island_fails(bad):
    with pytest.raises(estimator.EstimateError, match="lossy capacitance"):
        estimator.island_lines(bad)


def test_deck_measures_the_idle_macro():
    text = island.deck("header.spice")
    assert ".include netlist.spice" in text and ".include preset.inc" in text
    assert "/benches/inc/stim_model_ln.inc" in text and "Iac VSS xdut.vddl DC 0 AC 1" in text
    assert ".tran" not in text and "wrdata island.txt g b" in text
