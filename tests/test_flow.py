"""Tests of flow/report.py, the figures of the routed March controller (no flow run)."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "report.py")
RUN = os.path.join(ROOT, "flow", "run.sh")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import report  # noqa: E402


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_tree(base, corners="flow_corners_slow_worst.txt", sdc="flow_sdc_global.txt",
              drc="flow_drc_clean.txt", route="flow_route_clean.txt"):
    """A flow WORK_HOME holding the four files that report.py reads (None leaves one out)."""
    reports = base / "reports" / "sky130hd" / "march_bist" / "base"
    logs = base / "logs" / "sky130hd" / "march_bist" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((corners, reports / "6_corners.rpt"), (sdc, reports / "6_applied.sdc"),
                         (drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.json")):
        if name is not None:
            shutil.copy(os.path.join(CASES, name), target)
    return base


def run_report(work):
    return subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# Worst over the corners

@pytest.mark.parametrize("name", ["flow_corners_slow_worst.txt", "flow_corners_fast_worst.txt"])
def test_worst_slack_either_corner(tmp_path, name):
    values, slacks = report.figures(work_tree(tmp_path, corners=name))
    assert values["setup_slack_ns"] == pytest.approx(1.25)
    assert values["hold_slack_ns"] == pytest.approx(0.09)
    assert len(slacks) == 4


def test_negative_slacks_keep_sign(tmp_path):
    values, _ = report.figures(work_tree(tmp_path, corners="flow_corners_negative.txt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.31)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)
    assert values["period_ns"] == pytest.approx(5.0)


def test_printed_figures(tmp_path):
    result = run_report(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "setup_slack_ns": 1.25, "hold_slack_ns": 0.09, "violations": 0,
        "period_ns": 10.0, "derate_pct": 5.0}


# Derate as applied

def test_derate_global():
    assert report.parse_derate(text("flow_sdc_global.txt")) == pytest.approx(5.0)


def test_derate_smallest_of_cells_and_nets():
    assert report.parse_derate(text("flow_sdc_split.txt")) == pytest.approx(2.0)


def test_derate_missing_early_is_zero():
    assert report.parse_derate(text("flow_sdc_late_only.txt")) == 0.0


def test_derate_on_instances_not_read():
    with pytest.raises(report.ReportError):
        report.parse_derate(text("flow_sdc_instance.txt"))


# Violations

def test_violations_add_drc_and_antenna(tmp_path):
    values, _ = report.figures(work_tree(tmp_path, drc="flow_drc_two.txt",
                                         route="flow_route_dirty.txt"))
    assert values["violations"] == 5


def test_drc_report_against_router_count(tmp_path):
    with pytest.raises(report.ReportError, match="DRC"):
        report.figures(work_tree(tmp_path, drc="flow_drc_two.txt"))


def test_drc_report_garbled():
    with pytest.raises(report.ReportError):
        report.count_drc(text("flow_drc_garbled.txt"))


# Missing and garbled reports fail

@pytest.mark.parametrize("missing", ["corners", "sdc", "drc", "route"])
def test_missing_report_fails(tmp_path, missing):
    result = run_report(work_tree(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("files", [
    {"corners": "flow_corners_garbled.txt"},
    {"corners": "flow_corners_no_fast_hold.txt"},
    {"route": "flow_route_truncated.txt"},
    {"route": "flow_route_no_antenna.txt"},
    {"drc": "flow_drc_garbled.txt"},
])
def test_garbled_report_fails(tmp_path, files):
    result = run_report(work_tree(tmp_path, **files))
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_work_tree_fails(tmp_path):
    assert run_report(tmp_path).returncode != 0


# The command bench fails when the flow cannot run

def test_run_without_flow_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run(["bash", RUN], capture_output=True, text=True, env=environment,
                            cwd=ROOT, timeout=120)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
