"""Tests of benches/snm.py, the read static noise margin from the butterfly (no ngspice).

Known answers:
- step-like inverters with a linear transition of width w: the largest square in a lobe has its
  lower-left corner at the mirrored curve's kink (0, tb + w/2) and its upper-right corner on
  the other curve's slope, so s = (vdd*(ta + w/2)/w - (tb + w/2)) / (1 + vdd/w); for both
  switching at vdd/2 this is (vdd - w)/2.
- smooth, tristable and simulated curves: values from an independent brute-force search of
  squares (corner on one curve, bisection on the side), 8001 start points per lobe.
Every value is held within 2%, so a factor of 2 (or a half) fails.
"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def margins(name):
    vin, out0, out1, vdd = snm.read_butterfly(case(name))
    return snm.butterfly_snm(vin, out0, out1)


def pwl_square(ta, tb, w=0.02, vdd=1.8):
    """Side of the largest square in the lobe of the state out0 high (half 0 switching at ta,
    half 1 at tb, both over w)."""
    return (vdd * (ta + w / 2) / w - (tb + w / 2)) / (1 + vdd / w)


def close(value, expected, rel=0.02):
    return abs(value - expected) <= rel * abs(expected)


def test_formula_ideal_is_half_supply_less_half_width():
    assert math.isclose(pwl_square(0.9, 0.9), (1.8 - 0.02) / 2, rel_tol=1e-12)


def test_step_ideal_is_half_supply():
    s, lobe0, lobe1, n = margins("snm_step_ideal.txt")
    assert n == 3
    for v in (s, lobe0, lobe1):
        assert close(v, 0.89)
        assert not close(v, 2 * 0.89) and not close(v, 0.89 / 2)


@pytest.mark.parametrize("name, first_small", [("snm_pwl_unequal.txt", True),
                                               ("snm_pwl_unequal_swapped.txt", False)])
def test_unequal_lobes_smaller_picked_in_both_orders(name, first_small):
    small, large = pwl_square(0.6, 0.9), pwl_square(0.9, 0.6)
    assert math.isclose(small, 0.59330, abs_tol=1e-5)
    assert math.isclose(large, 0.89330, abs_tol=1e-5)
    s, lobe0, lobe1, n = margins(name)
    assert n == 3
    assert close(s, small, rel=0.005)
    if first_small:
        assert close(lobe0, small, rel=0.005) and close(lobe1, large, rel=0.005)
    else:
        assert close(lobe0, large, rel=0.005) and close(lobe1, small, rel=0.005)


def test_smooth_unequal_curves():
    s, lobe0, lobe1, n = margins("snm_smooth.txt")
    assert n == 3
    assert close(lobe0, 0.50900) and close(lobe1, 0.46452)
    assert close(s, 0.46452) and not close(s, 0.50900, rel=0.05)


def test_tristable_uses_outer_lobes():
    s, lobe0, lobe1, n = margins("snm_tristable.txt")
    assert n == 5
    assert close(s, 0.45453) and close(lobe0, 0.45453) and close(lobe1, 0.45453)


@pytest.mark.parametrize("name, expected, crossings", [("snm_sim_fs.txt", 0.39859, 3),
                                                       ("snm_sim_sf.txt", 0.30534, 5)])
def test_simulated_butterflies(name, expected, crossings):
    s, lobe0, lobe1, n = margins(name)
    assert n == crossings
    assert close(s, expected, rel=0.005)


@pytest.mark.parametrize("name, message", [
    ("snm_missing.txt", "no butterfly file"),
    ("snm_empty.txt", "empty file"),
    ("snm_garbled.txt", "not numbers"),
    ("snm_nan.txt", "NaN"),
    ("snm_no_header.txt", "must name the vectors"),
    ("snm_monostable.txt", "cross 1 time"),
])
def test_bad_inputs_raise(name, message):
    with pytest.raises(snm.SnmError, match=message):
        margins(name)


def run_script(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = env_dir
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env)


def test_script_prints_figures():
    r = run_script(case("snm_pwl_unequal.txt"))
    assert r.returncode == 0, r.stderr
    fig = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert close(float(fig["snm_mv"]), 593.30, rel=0.005)
    assert close(float(fig["snm_lobe0_mv"]), 593.30, rel=0.005)
    assert close(float(fig["snm_lobe1_mv"]), 893.30, rel=0.005)
    assert float(fig["snm_vdd"]) == 1.8


def test_script_reads_signoff_dir(tmp_path):
    with open(case("snm_step_ideal.txt")) as f:
        (tmp_path / "butterfly.txt").write_text(f.read())
    r = run_script(env_dir=str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "snm_mv = 890.00" in r.stdout


@pytest.mark.parametrize("name", ["snm_missing.txt", "snm_garbled.txt", "snm_monostable.txt",
                                  "snm_nan.txt", "snm_empty.txt"])
def test_script_fails_on_bad_input(name):
    r = run_script(case(name))
    assert r.returncode != 0
    assert "snm.py:" in r.stderr and "snm_mv" not in r.stdout


def test_script_fails_with_no_file_in_signoff_dir(tmp_path):
    r = run_script(env_dir=str(tmp_path))
    assert r.returncode != 0 and "no butterfly file" in r.stderr


def test_script_fails_with_no_path_and_no_signoff_dir():
    r = run_script()
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr
