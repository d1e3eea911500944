"""Tests of the March C- controller: the Icarus bench, a planted fault, and the d_cosim driver.

The Icarus bench (make test-rtl) must pass all its checks, including its own planted faults.
A stuck bit planted into its good memories by plusargs must make it report failures. The
ngspice smoke deck (tests/cases/rtl_cosim_smoke.sp) runs the controller through
benches/inc/march_driver.inc with Q held low or high: FAIL must rise at the predicted edge,
DONE at edge 43, and the pins must move a few tenths of a ns after CLK rising.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TB_VVP = ROOT / "build" / "rtl" / "tb_march.vvp"

# Edge n is the CLKIN rising edge at 45 + 10 n ns in the smoke deck (reset released at 40 ns).
EDGE0_NS = 45.0
PERIOD_NS = 10.0


# ---- Parsing helpers ---------------------------------------------------------------------

def closing_counts(text):
    """Return (passed, failed) from the bench's last 'N passed, N failed' line."""
    found = re.findall(r"^(\d+) passed, (\d+) failed$", text, flags=re.M)
    if not found:
        raise ValueError("no closing line 'N passed, N failed' in the bench's output")
    passed, failed = found[-1]
    return int(passed), int(failed)


def figures(text):
    """Return {name: float} from 'name = number' lines; an empty or garbled value is an error."""
    out = {}
    for line in text.splitlines():
        # One space before '=': ngspice's own measure lines pad names to a column and are
        # skipped, as are lines that carry a measure's trig/targ/at times.
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) =(.*)$", line)
        if not m or "targ=" in line or " at=" in line:
            continue
        name, value = m.group(1), m.group(2).strip()
        try:
            out[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {name} has no number: {value!r}") from None
    return out


def need(figs, name):
    if name not in figs:
        raise KeyError(f"figure {name} is missing from the output")
    return figs[name]


def test_closing_counts_reads_the_last_line():
    assert closing_counts("x\n3 passed, 1 failed\n20 passed, 0 failed\n") == (20, 0)
    assert closing_counts("0 passed, 7 failed\n") == (0, 7)


def test_closing_counts_missing_line_fails():
    with pytest.raises(ValueError, match="no closing line"):
        closing_counts("march4_pass = 1\n")
    with pytest.raises(ValueError, match="no closing line"):
        closing_counts("20 passed; 0 failed\n")


def test_figures_reads_and_rejects_garbled():
    figs = figures("t_fail_ns = 205.409\nother text\ndone_end = 1.8\n")
    assert figs == {"t_fail_ns": 205.409, "done_end": 1.8}
    with pytest.raises(ValueError, match="t_done_ns"):
        figures("t_done_ns = \n")
    with pytest.raises(ValueError, match="t_done_ns"):
        figures("t_done_ns =\n")
    with pytest.raises(ValueError, match="march4_pass"):
        figures("march4_pass = one\n")
    with pytest.raises(KeyError, match="t_fail_ns"):
        need(figures("done_end = 1.8\n"), "t_fail_ns")


# ---- The Icarus bench --------------------------------------------------------------------

def run(cmd, **kw):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)


def test_rtl_bench_passes():
    r = run(["make", "--no-print-directory", "test-rtl"])
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    passed, failed = closing_counts(out)
    assert failed == 0, out
    assert passed >= 20, out
    figs = figures(out)
    assert need(figs, "march4_pass") == 1
    assert need(figs, "march16_pass") == 1
    assert need(figs, "unknown_outputs") == 0
    assert need(figs, "failures") == 0


@pytest.mark.parametrize("word,bit,val", [(2, 15, 1), (3, 0, 0)])
def test_rtl_bench_planted_stuck_bit_fails(word, bit, val):
    r = run(["make", "--no-print-directory", str(TB_VVP.relative_to(ROOT))])
    assert r.returncode == 0, r.stdout + r.stderr
    r = run(["vvp", "-n", str(TB_VVP),
             f"+plant_word={word}", f"+plant_bit={bit}", f"+plant_val={val}"])
    out = r.stdout + r.stderr
    assert r.returncode != 0, out
    passed, failed = closing_counts(out)
    assert failed > 0, out
    figs = figures(out)
    # Both good memories carry the plant (words 2 and 3 are inside WORDS = 4 and 16).
    assert need(figs, "march4_pass") == 0
    assert need(figs, "march16_pass") == 0
    assert need(figs, "failures") == failed


# ---- The ngspice smoke deck --------------------------------------------------------------

def smoke_decks(tmp_path, qlevels):
    """Write one deck per Q level with $PDK_ROOT and $ROOT replaced; return their paths."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the smoke deck cannot load the kit"
    assert Path(pdk, "sky130A").is_dir(), f"no sky130A under PDK_ROOT ({pdk})"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    r = run(["make", "--no-print-directory", "rtl"])
    assert r.returncode == 0, r.stdout + r.stderr
    assert (ROOT / "build" / "rtl" / "march4.vvp").is_file()

    drv = (ROOT / "benches" / "inc" / "march_driver.inc").read_text()
    assert "$ROOT/build/rtl/march4.vvp" in drv
    drv_copy = tmp_path / "march_driver.inc"
    drv_copy.write_text(drv.replace("$ROOT", str(ROOT)))

    deck = (CASES / "rtl_cosim_smoke.sp").read_text()
    assert ".param qlevel = 0" in deck
    deck = deck.replace("$ROOT/benches/inc/march_driver.inc", str(drv_copy))
    deck = deck.replace("$PDK_ROOT", pdk).replace("$ROOT", str(ROOT))
    paths = []
    for q in qlevels:
        p = tmp_path / f"smoke_q{q}.sp"
        p.write_text(deck.replace(".param qlevel = 0", f".param qlevel = {q}"))
        paths.append(p)
    return paths


@pytest.mark.spice
def test_cosim_smoke_fail_and_done(tmp_path):
    decks = smoke_decks(tmp_path, [0, 1])
    # Both decks at once, one thread each.
    procs = [subprocess.Popen(["ngspice", "-b", str(d)], cwd=tmp_path, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
             for d in decks]
    outs = [p.communicate()[0] for p in procs]
    for p, out in zip(procs, outs):
        assert p.returncode == 0, out[-3000:]

    # Q low: M2's first r1 (launched at edge 14) miscompares at edge 16.
    # Q high: M1's first r0 (launched at edge 5) miscompares at edge 7.
    for out, fail_edge in zip(outs, (16, 7)):
        figs = figures(out)
        t_fail = need(figs, "t_fail_ns")
        t_done = need(figs, "t_done_ns")
        # Each output reaches mid-rail a few tenths of a ns after its CLKIN edge.
        assert EDGE0_NS + fail_edge * PERIOD_NS < t_fail < EDGE0_NS + fail_edge * PERIOD_NS + 1.0, out
        assert EDGE0_NS + 43 * PERIOD_NS < t_done < EDGE0_NS + 43 * PERIOD_NS + 1.0, out
        assert need(figs, "fail_end") > 0.9 * 1.8
        assert need(figs, "done_end") > 0.9 * 1.8

        # Launch: the pins move after CLK has risen at the macro, by about a flop's delay.
        t_clk = need(figs, "t_clk_buf_ns")
        for name in ("t_en_clkin_ns", "t_we_clkin_ns", "t_a0_clkin_ns", "t_d0_clkin_ns",
                     "t_en_idle_fall_ns", "t_en_idle_rise_ns"):
            t = need(figs, name)
            assert 0.15 < t - t_clk < 0.8, f"{name} = {t} against CLK at {t_clk}"
        # Real edges (the bridges' 1 ns default would give about 0.8 ns 10-90 %).
        assert 0.05 < need(figs, "t_clk_edge_ns") < 0.4
        assert 0.05 < need(figs, "t_en_edge_ns") < 0.4
        assert need(figs, "ln_max_mv") < 10
