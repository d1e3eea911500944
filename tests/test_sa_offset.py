"""Tests of the sense-amplifier offset bench (benches/sa_offset.sp) and of the sense amplifier's
timing and reset currents, run with plain ngspice and the kit's typical models.

Known answers:
- tests/cases/sa_offset_planted.sp includes the bench itself (circuit and search) with no
  mismatch and +10 mV planted in series with BLB, so the decision turns at +10 mV:
  offset_mv must come back within 1 mV of +10.
- sa_offset_planted_neg.sp plants -10 mV: -10 within 1 mV, so a swapped sign fails.
- sa_offset_outside.sp plants +100 mV, outside the search range of +-60 mV: both ends decide
  the same way, and the bench must fail (an Error line, no offset_mv, a non-zero exit).
- sa_timing.sp prints the decision time and the peak currents of one sense amplifier, fast and
  LN; the bounds are about a factor of 1.5 either side of the design's figures (spice/
  sense_amp.spice), so a factor of 2 fails, and the LN reset must be the weaker.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# The start-up lines that signoff gives ngspice for sky130.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def figures(text):
    """{name: float} from 'name = number' lines, as ngspice's print writes them. A name seen
    twice or a value that is not a number is an error."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z_]\w*) = (.*)$", line)
        if not m:
            continue
        name, value = m[1], m[2].strip()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} has no number: {line!r}") from None
        if name in out:
            raise ValueError(f"figure {name} is printed twice")
        out[name] = number
    return out


def need(figs, name):
    if name not in figs:
        raise KeyError(f"figure {name} is missing from the output")
    return figs[name]


def run_case(name, tmp_path):
    """Run tests/cases/NAME with ngspice in tmp_path; return (exit code, output)."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the deck cannot load the kit's models"
    assert Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file(), \
        f"no sky130A models under PDK_ROOT ({pdk})"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = CASES / name
    assert deck.is_file(), f"missing test deck {deck}"
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    return done.returncode, done.stdout


def errors(text):
    return [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]


# ---- The parser ------------------------------------------------------------------------------

def test_figures_reads_print_lines_and_skips_measure_lines():
    text = "offset_mv = 1.001953e+01\ntdf                 =  1.276166e-09\nsa_offset: input 60 mV decides 1\n"
    assert figures(text) == {"offset_mv": 10.01953}


def test_figures_rejects_garbled_and_repeated_values():
    with pytest.raises(ValueError, match="offset_mv"):
        figures("offset_mv = nan-ish\n")
    with pytest.raises(ValueError, match="twice"):
        figures("offset_mv = 1.0\noffset_mv = 2.0\n")
    with pytest.raises(KeyError, match="offset_mv"):
        need(figures("other = 1.0\n"), "offset_mv")


# ---- The offset search -----------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.parametrize("name, planted", [("sa_offset_planted.sp", 10.0),
                                           ("sa_offset_planted_neg.sp", -10.0)])
def test_planted_offset_comes_back(name, planted, tmp_path):
    code, out = run_case(name, tmp_path)
    assert code == 0, out[-3000:]
    assert not errors(out), errors(out)
    # The ends decide the right way: BL high reads SO high (+1), BL low reads SOB high (-1).
    assert "input -60 mV decides -1" in out and "input 60 mV decides 1" in out, out[-3000:]
    offset = need(figures(out), "offset_mv")
    assert abs(offset - planted) <= 1.0, f"offset_mv = {offset}, planted {planted}"


@pytest.mark.spice
def test_offset_outside_range_fails(tmp_path):
    code, out = run_case("sa_offset_outside.sp", tmp_path)
    assert code != 0, "the bench passed with the offset outside its range"
    assert any("outside the range" in line for line in errors(out)), out[-3000:]
    assert "offset_mv" not in figures(out)


# ---- Timing and currents ---------------------------------------------------------------------

@pytest.mark.spice
def test_timing_and_reset_currents(tmp_path):
    code, out = run_case("sa_timing.sp", tmp_path)
    assert code == 0, out[-3000:]
    assert not errors(out), errors(out)
    f = figures(out)
    # Real SAE edges: ~0.1 ns fast, ~1 ns LN (10-90 %; 20-80 % read here).
    assert 50 < need(f, "sae_rise_fast_ps") < 150
    assert 450 < need(f, "sae_rise_ln_ps") < 1200
    # Decision, 100 mV input: ~170 ps fast, ~320 ps LN; well under the 0.5 ns budget.
    assert 110 < need(f, "t_decide_fast_ps") < 260
    assert 200 < need(f, "t_decide_ln_ps") < 480
    # The output that stays high dips but stays above a NAND's threshold.
    assert need(f, "so_min_fast") > 1.0 and need(f, "so_min_ln") > 1.0
    # Reset peak from VDDL: ~57 uA fast, ~14 uA LN; LN is the weaker by far.
    i_fast, i_ln = need(f, "i_reset_fast_ua"), need(f, "i_reset_ln_ua")
    assert 38 < i_fast < 85
    assert 9 < i_ln < 21
    assert i_ln < i_fast / 2.5
    # Evaluation peak: ~100 uA fast, ~75 uA LN.
    assert 65 < need(f, "i_eval_fast_ua") < 150
    assert 50 < need(f, "i_eval_ln_ua") < 115
    # Reset done: SOB within 50 mV of VDDL 4 ns (fast) and 20 ns (LN) after SAE falls.
    assert -5 < need(f, "sob_rst_fast_mv") < 50
    assert -5 < need(f, "sob_rst_ln_mv") < 50
    # Charge per reset ~0.1 pC.
    assert 65 < need(f, "q_reset_fast_fc") < 150
