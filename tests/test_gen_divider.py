"""The divider's generator (tools/gen_divider.py): the committed netlist is its
output, the tap law holds in it, and a bad output name is refused."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "tools" / "gen_divider.py"


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """The generator's output, written once for the tests below."""
    out = tmp_path_factory.mktemp("gen") / "divider.sp"
    subprocess.run([sys.executable, str(GEN), str(out)], check=True)
    return out.read_text()


def test_committed_netlist_is_the_generators_output(generated):
    assert generated == (ROOT / "circuits" / "divider.sp").read_text()


def test_sixteen_taps_and_one_feed_forward_pair(generated):
    text = generated
    taps = set(re.findall(r"\bTAP(\d+)\b", text))
    assert taps == {str(c) for c in range(16)}
    assert len(re.findall(r"^XC[TB] ", text, re.M)) == 2


def test_bad_output_name_refused(tmp_path):
    proc = subprocess.run([sys.executable, str(GEN), str(tmp_path / "divider.txt")],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "must end in .sp" in proc.stderr
    assert not (tmp_path / "divider.txt").exists()
