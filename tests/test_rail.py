"""Tests of model/rail.py: the droop and recharge figures on known waveforms, and the rail of the
estimator's network through ngspice with the kit's typical models and the schematic rail."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import estimator  # noqa: E402
import rail  # noqa: E402
from estimator import EstimateError  # noqa: E402


@pytest.fixture(autouse=True)
def plain_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


# ---- Figures of known waveforms --------------------------------------------------------------

@pytest.mark.parametrize("tau", [2.0, 4.0, 8.0])
def test_tau_of_a_known_exponential(tau):
    t = np.arange(0, 30, 0.005)
    drop = 0.05 * np.exp(-(t - 5) / tau)
    assert rail.tau_ns(t, drop, 9, 17) == pytest.approx(tau, rel=1e-3)


def test_tau_fails_on_a_growing_or_crossing_drop():
    t = np.arange(0, 30, 0.005)
    with pytest.raises(EstimateError, match="does not decay"):
        rail.tau_ns(t, 0.01 * (1 - np.exp(-t / 4)), 9, 17)
    with pytest.raises(EstimateError, match="does not decay"):
        rail.tau_ns(t, 0.05 * np.exp(-t / 4) - 0.001, 9, 17)


def test_tau_fails_outside_the_run():
    t = np.arange(0, 12, 0.005)
    with pytest.raises(EstimateError, match="outside"):
        rail.tau_ns(t, np.exp(-t / 4), 9, 17)


@pytest.mark.parametrize("depth", [0.03, 0.06])
def test_droop_of_a_known_dip(depth):
    t = np.arange(0, 20, 0.005)
    level = 1.8 - depth * np.clip(t - 5, 0, 1) * np.exp(-np.clip(t - 6, 0, None) / 4)
    # a ring after the dip, above the rest level, leaves the droop as it is
    level = level + np.where((t > 12) & (t < 13), 0.01, 0.0)
    assert rail.droop_mv(t, level, 5, 15) == pytest.approx(1e3 * depth, rel=1e-3)


def test_droop_fails_on_an_empty_window():
    t = np.arange(0, 20, 0.5)
    with pytest.raises(EstimateError, match="no simulated point"):
        rail.droop_mv(t, np.ones_like(t), 5.1, 5.2)


def test_access_holds_the_budget_charge():
    edges, currents = rail.access_currents()
    charge_pc = currents["vddl"].sum() * rail.SLOT_NS * 1e-3
    assert charge_pc == pytest.approx(rail.CHARGE_PC, rel=1e-6)
    assert not currents["cross"].any()


def test_garbled_vectors_fail(tmp_path):
    # the folder's own name holds "garbled", so each message is matched from its ": "
    path = tmp_path / "estimate.txt"
    path.write_text("time v(vss) v(vdd) v(vddl)\n0 0 1.8\n1e-9 0 1.8 1.79\n")
    with pytest.raises(EstimateError, match=": a line that is not numbers"):
        estimator.read_vectors(path, rail.PROBES)
    path.write_text("time v(vss) v(vdd) v(vddl)\n0 0 1.8\n1e-9 0 1.8\n")
    with pytest.raises(EstimateError, match=": garbled vectors"):
        estimator.read_vectors(path, rail.PROBES)
    path.write_text("time v(vss) v(vdd) v(vddl)\n0 0 1.8 nan\n1e-9 0 1.8 1.79\n")
    with pytest.raises(EstimateError, match=": garbled vectors"):
        estimator.read_vectors(path, rail.PROBES)
    path.write_text("time v(vss) i(vbvdd)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(EstimateError, match=": unexpected columns"):
        estimator.read_vectors(path, rail.PROBES)
    with pytest.raises(EstimateError, match=": ngspice wrote no vectors"):
        estimator.read_vectors(tmp_path / "missing.txt", rail.PROBES)


# ---- Through ngspice -------------------------------------------------------------------------

@pytest.mark.spice
def test_schematic_rail_at_tt(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file(), \
        "PDK_ROOT does not hold sky130A"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    droop, tau = rail.run(tmp_path)
    # 2 pC on 30.6 pF is 65 mV before any recharge; tau is (Ron + Rd) Cd, about 4.6 ns at tt
    assert 50 < droop < 65
    assert 4.0 < tau < 5.5
    done = subprocess.run([sys.executable, str(ROOT / "model" / "rail.py")], text=True, capture_output=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "command")))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["tau_ns"]) == pytest.approx(tau, rel=1e-6)
    assert math.isfinite(float(figures["droop_mv"]))
