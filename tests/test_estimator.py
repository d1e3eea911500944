"""Tests of the switched-capacitance estimator (model/estimator.py) and of the block tables'
fit (model/blocks.py), with hand-written records and tables in tests/cases/estimator_*.txt.
The tests marked spice run ngspice with the kit's typical models and the schematic rail."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import estimator  # noqa: E402
from estimator import EstimateError  # noqa: E402

WAVES = CASES / "estimator_waves_unit.txt"


@pytest.fixture(autouse=True)
def plain_environment(monkeypatch):
    """The estimator alone, as outside signoff: the kit's tt models and the schematic rail."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)


def needs_spice():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file(), \
        "PDK_ROOT does not hold sky130A"
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def grid(name, slot_ns=0.01):
    _, events = estimator.read_record(CASES / name)
    _, table = estimator.read_waveforms(WAVES)
    return estimator.build_currents(events, table, slot_ns)


# ---- Reading the two files -------------------------------------------------------------------

def test_record_reads_events():
    corner, events = estimator.read_record(CASES / "estimator_two_writes.txt")
    assert corner == "tt"
    assert events == [(10.0, "write", "fast", 2)]


def test_checkerboard_record_reads():
    corner, events = estimator.read_record(CASES / "estimator_ln_checkerboard.txt")
    assert corner == "tt" and len(events) == 70
    assert {speed for _, _, speed, _ in events} == {"ln"}
    assert sum(count for _, event, _, count in events if event == "write") == 5 * 16


@pytest.mark.parametrize("name, message", [("estimator_missing.txt", "no such file"),
                                           ("estimator_garbled.txt", "3 fields"),
                                           ("estimator_unknown_event.txt", "unknown event 'refresh'")])
def test_bad_record_fails(name, message):
    with pytest.raises(EstimateError, match=message):
        estimator.read_record(CASES / name)


def test_bad_record_fails_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "estimator.py"),
                           str(CASES / "estimator_garbled.txt"), str(WAVES), "--window", "0", "40",
                           "--workdir", str(tmp_path)], text=True, capture_output=True)
    assert done.returncode != 0
    assert "bounce_mv" not in done.stdout


@pytest.mark.parametrize("text, message", [
    ("# cowslip events v2\n# corner tt\n1 write fast 1\n", "first line"),
    ("# cowslip events v1\n1 write fast 1\n", "second line"),
    ("# cowslip events v1\n# corner tt\n", "no event"),
    ("# cowslip events v1\n# corner tt\n2 write fast 1\n1 write fast 1\n", "goes back"),
    ("# cowslip events v1\n# corner tt\n1 write slow 1\n", "unknown speed"),
    ("# cowslip events v1\n# corner tt\n1 write fast 1.5\n", "whole number"),
    ("# cowslip events v1\n# corner tt\nnan write fast 1\n", "not finite"),
])
def test_record_format_is_held(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(EstimateError, match=message):
        estimator.read_record(path)


@pytest.mark.parametrize("line, message", [
    ("write fast vdd 0 1 0.1 0.1", "unknown domain"),
    ("write fast vddl 0 1 0 0", "no triangle"),
    ("write fast vddl 0 1 0.1", "6 fields"),
])
def test_waveform_format_is_held(tmp_path, line, message):
    path = tmp_path / "waves.txt"
    path.write_text(f"# cowslip waveforms v1\n# corner tt\n{line}\n")
    with pytest.raises(EstimateError, match=message):
        estimator.read_waveforms(path)


def test_two_lines_of_one_event_add(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("# cowslip waveforms v1\n# corner tt\nwrite fast vddl 0 100 0.1 0.1\n"
                    "write fast cross 0.5 -40 0.1 0.3\n")
    _, events = estimator.read_record(CASES / "estimator_one_write.txt")
    _, table = estimator.read_waveforms(path)
    edges, currents = estimator.build_currents(events, table, 0.01)
    count = events[0][3]
    # 100 uA x 0.2 ns / 2 on VDDL, -40 uA x 0.4 ns / 2 across, each per unit count
    assert currents["vddl"].sum() * 0.01 == pytest.approx(10.0 * count, rel=1e-6)
    assert currents["cross"].sum() * 0.01 == pytest.approx(-8.0 * count, rel=1e-6)


def test_event_without_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("# cowslip waveforms v1\n# corner tt\nsae fast vddl 0 1 0.1 0.1\n")
    _, events = estimator.read_record(CASES / "estimator_one_write.txt")
    _, table = estimator.read_waveforms(path)
    with pytest.raises(EstimateError, match="no line for write fast"):
        estimator.build_currents(events, table, 0.01)


def test_corners_must_agree(tmp_path, monkeypatch):
    waves = tmp_path / "waves.txt"
    waves.write_text(WAVES.read_text().replace("# corner tt", "# corner ss"))
    with pytest.raises(EstimateError, match="corner"):
        estimator.estimate(CASES / "estimator_one_write.txt", waves, (0, 40), tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    with pytest.raises(EstimateError, match="run's corner is ff"):
        estimator.estimate(CASES / "estimator_one_write.txt", WAVES, (0, 40), tmp_path)


# ---- The grid --------------------------------------------------------------------------------

def test_triangle_keeps_charge_and_peak_time():
    edges, currents = grid("estimator_one_write.txt")
    i = currents["vddl"]
    slot = edges[1] - edges[0]
    # 12000 uA x (0.1 + 0.2) ns / 2 = 1800 fC
    assert i.sum() * slot == pytest.approx(1800.0, rel=1e-9)
    peak_time = 0.5 * (edges[np.argmax(i)] + edges[np.argmax(i) + 1])
    assert peak_time == pytest.approx(10.1, abs=slot)
    # the peak slot holds the average of the 10 ps around the 12 mA peak
    assert i.max() == pytest.approx(12000, rel=0.03)


def test_short_triangle_inside_one_slot_keeps_its_charge():
    table = {("sae", "fast"): [("vddl", 0.003, 1000.0, 0.002, 0.002)]}
    edges, currents = estimator.build_currents([(1.0, "sae", "fast", 1)], table, 0.05)
    assert currents["vddl"].sum() * 0.05 == pytest.approx(2.0, rel=1e-9)


def test_doubled_activity_doubles_the_current():
    _, one = grid("estimator_one_write.txt")
    _, two = grid("estimator_two_writes.txt")
    assert np.allclose(two["vddl"], 2 * one["vddl"])
    assert two["vddl"].max() == pytest.approx(2 * one["vddl"].max())


def test_slots_are_at_most_50_ps():
    _, events = estimator.read_record(CASES / "estimator_one_write.txt")
    _, table = estimator.read_waveforms(WAVES)
    edges, _ = estimator.build_currents(events, table, 0.05)
    assert np.diff(edges).max() <= 0.05 + 1e-12
    for slot in (0.051, 0.1, 0.0, -0.01):
        with pytest.raises(EstimateError, match="slot"):
            estimator.build_currents(events, table, slot)
    with pytest.raises(EstimateError, match="slot"):
        estimator.estimate(CASES / "estimator_one_write.txt", WAVES, (0, 40), Path("."), slot_ps=60)


def test_pwl_points_hold_the_grid_charge():
    edges, currents = grid("estimator_one_write.txt")
    points = np.array(estimator.pwl(edges, currents["vddl"]))
    assert np.diff(points[:, 0]).max() <= 0.05 or points.shape[0] > 2
    charge = np.trapezoid(points[:, 1], points[:, 0]) * 1e6
    assert charge == pytest.approx(1800.0, rel=1e-6)


def test_domains_stay_apart_on_the_grid():
    edges, currents = grid("estimator_one_crossing.txt")
    assert not currents["vddl"].any()
    slot = edges[1] - edges[0]
    # 21 pairs x 20 uA x 0.15 ns / 2
    assert currents["cross"].sum() * slot == pytest.approx(21 * 1.5, rel=1e-9)


# ---- Figures ---------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak_either_order(sign):
    t = np.linspace(0, 10, 1001)
    v = sign * np.where(t < 5, 1e-3, -2e-3) * np.exp(-((t - 2.5) % 5 - 1) ** 2)
    full = estimator.peak_to_peak(t, v, 0, 10)
    assert full == pytest.approx(3e-3, rel=1e-3)
    assert estimator.peak_to_peak(t, v, 0, 4.9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(EstimateError, match="no simulated point"):
        estimator.peak_to_peak(t, v, 20, 30)


def test_tone_of_a_known_line():
    t = np.arange(0, 400, 0.005)
    one = estimator.tone_dbv(t, 1e-3 * np.sin(2 * math.pi * 0.025 * t) + 1e-4 * np.sin(2 * math.pi * 0.05 * t), 0, 400)
    two = estimator.tone_dbv(t, 2e-3 * np.sin(2 * math.pi * 0.025 * t + 1.0), 0, 400)
    # 1 mV peak is 0.707 mV RMS: -63.01 dBV
    assert one == pytest.approx(-63.01, abs=0.05)
    assert two - one == pytest.approx(6.02, abs=0.05)
    with pytest.raises(EstimateError, match="whole 40 ns periods"):
        estimator.tone_dbv(t, np.sin(t), 0, 150)


# ---- Through ngspice -------------------------------------------------------------------------

@pytest.mark.spice
def test_known_switched_capacitance_comes_back(tmp_path):
    needs_spice()
    figures = estimator.estimate(CASES / "estimator_one_write.txt", WAVES, (0, 60), tmp_path)
    # 1 pF switched by 1.8 V: 1.8 pC drawn from the island, and the same back through the VDD pin
    assert figures["q_vddl_pc"] == pytest.approx(1.8, rel=0.02)
    assert figures["q_vdd_pin_pc"] == pytest.approx(1.8, rel=0.02)
    assert figures["bounce_mv"] > 0
    assert "tone_dbv" not in figures


@pytest.mark.spice
def test_doubled_activity_doubles_the_bounce(tmp_path):
    needs_spice()
    one = estimator.estimate(CASES / "estimator_one_write.txt", WAVES, (0, 60), tmp_path / "one")
    two = estimator.estimate(CASES / "estimator_two_writes.txt", WAVES, (0, 60), tmp_path / "two")
    assert two["q_vdd_pin_pc"] == pytest.approx(2 * one["q_vdd_pin_pc"], rel=0.02)
    assert two["bounce_mv"] == pytest.approx(2 * one["bounce_mv"], rel=0.05)


@pytest.mark.spice
def test_crossing_current_stays_off_the_rail(tmp_path):
    needs_spice()
    figures = estimator.estimate(CASES / "estimator_one_crossing.txt", WAVES, (0, 60), tmp_path)
    assert figures["q_vddl_pc"] == 0
    assert figures["q_cross_pc"] == pytest.approx(0.0315, rel=1e-6)
    # it returns through the VSS package, not through VDD
    assert abs(figures["q_vdd_pin_pc"]) < 0.01 * figures["q_cross_pc"]
    assert figures["bounce_mv"] > 0


def interface_copy(tmp_path, monkeypatch, edit):
    """The estimator reading an edited copy of the interface's schematic."""
    text = (ROOT / "spice" / "interface.spice").read_text()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "interface.spice").write_text(edit(text))
    monkeypatch.setattr(estimator, "ROOT", tmp_path)


def test_domain_network_is_the_interface_s(tmp_path, monkeypatch):
    interface_copy(tmp_path, monkeypatch, lambda text: text.replace("m=28", "m=7"))
    lines = estimator.domain_lines()
    assert [line.split()[0] for line in lines] == list(estimator.DOMAIN_DEVICES)
    assert sum("m=7" in line for line in lines) == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XCdec2")), "no XCdec2"),
    (lambda text: text.replace("Xdps VSS VDDD", "Xdps VSS VDIG"), "not between two"),
    (lambda text: text.replace("Cbp_dec VSSD VSS", "Cbp_dec VSSD VSSD"), "not between two"),
])
def test_domain_network_missing_or_wrong_fails(tmp_path, monkeypatch, edit, message):
    interface_copy(tmp_path, monkeypatch, edit)
    with pytest.raises(EstimateError, match=message):
        estimator.domain_lines()


@pytest.mark.spice
def test_command_line_prints_figures_and_note(tmp_path):
    needs_spice()
    done = subprocess.run([sys.executable, str(ROOT / "model" / "estimator.py"),
                           str(CASES / "estimator_one_write.txt"), str(WAVES), "--window", "0", "200",
                           "--workdir", str(tmp_path), "--tone"], text=True, capture_output=True)
    assert done.returncode == 0, done.stderr
    assert "not in it" in done.stdout and "device noise" in done.stdout
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert "bounce_mv" in names and "tone_dbv" in names


# ---- The blocks' fit -------------------------------------------------------------------------

def test_fit_gives_back_a_triangle():
    t = np.arange(0, 5, 0.001)
    i = np.interp(t, [1.0, 1.2, 1.8], [0, 300.0, 0], left=0, right=0)
    delay, peak, rise, fall, charge, left = blocks.fit_triangle(t, i, 0.5)
    assert peak == pytest.approx(300, rel=1e-3)
    assert charge == pytest.approx(300 * 0.8 / 2, rel=1e-3)
    # rise and fall keep their order: a swapped edge fails here
    assert rise == pytest.approx(0.2, abs=0.01) and fall == pytest.approx(0.6, abs=0.01)
    assert delay == pytest.approx(0.5, abs=0.01)
    assert left == pytest.approx(0, abs=1e-6)


def test_fit_keeps_the_main_lobe_of_a_bipolar_current():
    t = np.arange(0, 5, 0.001)
    i = np.interp(t, [1.0, 1.1, 1.2, 1.4, 1.6], [0, -2.0, 0, 1.0, 0], left=0, right=0)
    delay, peak, rise, fall, charge, left = blocks.fit_triangle(t, i, 0.0)
    assert peak == pytest.approx(-2.0, rel=1e-3)
    # -2 uA over 0.2 ns kept, +1 uA over 0.4 ns left out
    assert charge == pytest.approx(-0.2, rel=0.02)
    assert left == pytest.approx(0.2, rel=0.02)
    assert peak * (rise + fall) / 2 == pytest.approx(charge, rel=1e-6)


def test_doublet_keeps_both_lobes():
    t = np.arange(0, 5, 0.001)
    i = np.interp(t, [1.0, 1.1, 1.2, 1.4, 1.6], [0, -2.0, 0, 1.0, 0], left=0, right=0)
    lobes = blocks.fit_lobes(t, i, 0.0)
    assert len(lobes) == 2
    assert lobes[0][1] == pytest.approx(-2.0, rel=1e-3) and lobes[1][1] == pytest.approx(1.0, rel=1e-3)
    # the later lobe starts after the first: a swapped order fails here
    assert lobes[1][0] > lobes[0][0]
    assert lobes[0][4] + lobes[1][4] == pytest.approx(0.0, abs=0.01)


def test_small_opposite_lobe_is_left_out():
    t = np.arange(0, 5, 0.001)
    i = np.interp(t, [1.0, 1.1, 1.2, 1.4, 1.6], [0, -2.0, 0, 0.05, 0], left=0, right=0)
    assert len(blocks.fit_lobes(t, i, 0.0)) == 1


def test_both_edges_at_half_weight():
    rising, falling = (0.1, 4.0, 0.1, 0.1, 0.4, 0.0), [(0.2, -2.0, 0.1, 0.3, -0.4, 0.1), (0.9, 1.0, 0.1, 0.1, 0.1, 0.0)]
    lobes = blocks.both_edges([rising, falling])
    assert [lobe[1] for lobe in lobes] == [2.0, -1.0, 0.5]
    assert sum(lobe[4] for lobe in lobes) == pytest.approx(0.05)
    assert [lobe[1] for lobe in blocks.both_edges([falling, rising])] == [-1.0, 0.5, 2.0]


def test_blocks_fail_without_signoff_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDIG", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(ROOT / "model" / "blocks.py"), "--out", str(tmp_path)],
                          text=True, capture_output=True, env={k: v for k, v in os.environ.items()
                                                               if not k.startswith("SIGNOFF_")})
    assert done.returncode != 0
    assert "not set" in done.stderr
