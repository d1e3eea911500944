"""layout/core.py: every drawn block has a top cell of its name with each port labelled."""
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "layout" / "core.py"


def ports(block):
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    return re.search(rf"^\.subckt {block} (.*)$", text, re.M).group(1).split()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(CORE), "--out", str(out)], check=True, capture_output=True)
    return out


@pytest.mark.parametrize("block", ["rsb_rail", "replica_col", "sae_drv"])
def test_top_cell_labels_every_port(drawn, block):
    library = gdstk.read_gds(str(drawn / f"{block}.gds"))
    tops = library.top_level()
    assert [cell.name for cell in tops] == [block]
    labels = {label.text for label in tops[0].labels}
    assert set(ports(block)) <= labels


def test_unknown_block_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CORE), "nokit_block", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown block" in result.stderr
    assert not list(tmp_path.iterdir())
