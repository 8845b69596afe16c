"""The divider's generator (tools/gen_divider.py): the committed netlist is its
output, the tap law holds in it, and a bad output name is refused."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "tools" / "gen_divider.py"


def test_committed_netlist_is_the_generators_output(tmp_path):
    out = tmp_path / "divider.sp"
    subprocess.run([sys.executable, str(GEN), str(out)], check=True)
    assert out.read_text() == (ROOT / "circuits" / "divider.sp").read_text()


def test_sixteen_taps_and_one_feed_forward_pair(tmp_path):
    out = tmp_path / "divider.sp"
    subprocess.run([sys.executable, str(GEN), str(out)], check=True)
    text = out.read_text()
    taps = set(re.findall(r"\bTAP(\d+)\b", text))
    assert taps == {str(c) for c in range(16)}
    assert len(re.findall(r"^XC[TB] ", text, re.M)) == 2


def test_bad_output_name_refused(tmp_path):
    proc = subprocess.run([sys.executable, str(GEN), str(tmp_path / "divider.txt")],
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "must end in .sp" in proc.stderr
    assert not (tmp_path / "divider.txt").exists()
