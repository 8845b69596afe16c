"""tools/rules.py (own LU.b and wide-metal spacing measures) on the tiny GDS cases that
tests/cases/rules_cases.py writes."""
import io
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rules  # noqa: E402
import rules_cases  # noqa: E402


@pytest.fixture
def case(tmp_path):
    def make(name):
        path = str(tmp_path / ("rules_%s.gds" % name))
        rules_cases.write(name, path)
        return path
    return make


def lu(path):
    ly, top = rules.load(path)
    return rules.latchup(ly, top)


def wide(path, layer, width, run, space):
    ly, top = rules.load(path)
    ld = dict((n, l) for n, l, _ in rules.WIDE)[layer]
    return rules.wide_space(ly, top, ld, width, run, space)


def cli(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "rules.py"), path],
                          capture_output=True, text=True)


def test_lu_known_distance_passes(case):
    n, worst, far = lu(case("lu_pass"))
    assert n == 1 and far == 0
    assert worst == pytest.approx(12.0, abs=0.05)   # the N+ box's far edge
    r = cli(case("lu_pass"))
    assert r.returncode == 0 and "worst distance to a substrate tie 12.0" in r.stdout


def test_lu_far_fails(case):
    n, worst, far = lu(case("lu_fail"))
    assert worst == pytest.approx(32.0, abs=0.05) and far == 1
    assert cli(case("lu_fail")).returncode == 1


@pytest.mark.parametrize("name", ["lu_two_a", "lu_two_b"])
def test_lu_worst_of_two_either_order(case, name):
    n, worst, far = lu(case(name))
    assert n == 2 and far == 0
    assert worst == pytest.approx(15.0, abs=0.05)


def test_lu_well_excludes_nplus(case):
    assert lu(case("lu_in_well")) == (0, None, 0)
    assert cli(case("lu_in_well")).returncode == 0


def test_lu_tie_in_well_is_no_tie(case):
    n, worst, far = lu(case("lu_tie_in_well"))
    assert worst == math.inf and far == 1
    assert cli(case("lu_tie_in_well")).returncode == 1


def test_wide_known_space_passes(case):
    bad, least = wide(case("m2_pass"), "Metal2", 0.39, 1.0, 0.24)
    assert bad == 0 and least == pytest.approx(0.30, abs=0.001)
    r = cli(case("m2_pass"))
    assert r.returncode == 0 and "least space 0.300 um" in r.stdout


def test_wide_close_fails(case):
    bad, least = wide(case("m2_fail"), "Metal2", 0.39, 1.0, 0.24)
    assert bad == 1 and least == pytest.approx(0.22, abs=0.001)
    assert cli(case("m2_fail")).returncode == 1


def test_narrow_lines_and_short_runs_are_not_judged(case):
    assert wide(case("m2_narrow"), "Metal2", 0.39, 1.0, 0.24) == (0, None)
    assert wide(case("m2_short_run"), "Metal2", 0.39, 1.0, 0.24)[0] == 0
    assert cli(case("m2_narrow")).returncode == 0


@pytest.mark.parametrize("name", ["m2_order_a", "m2_order_b"])
def test_wide_least_of_two_either_order(case, name):
    bad, least = wide(case(name), "Metal2", 0.39, 1.0, 0.24)
    assert bad == 2 and least == pytest.approx(0.22, abs=0.001)


def test_very_wide_rule(case):
    p = case("m3_wide_fail")
    assert wide(p, "Metal3", 0.39, 1.0, 0.24)[0] == 0
    assert wide(p, "Metal3", 10.0, 10.0, 0.6) == (1, pytest.approx(0.5, abs=0.001))
    assert cli(p).returncode == 1
    assert cli(case("m3_wide_pass")).returncode == 0


def test_metal1_rule(case):
    assert wide(case("m1_fail"), "Metal1", 0.3, 1.0, 0.22)[0] == 1
    assert cli(case("m1_fail")).returncode == 1
    assert cli(case("m1_pass")).returncode == 0


def test_topmetal2_rule(case):
    assert wide(case("tm2_fail"), "TopMetal2", 5.0, 50.0, 5.0) == (1, pytest.approx(4.0, abs=0.001))
    assert cli(case("tm2_fail")).returncode == 1
    r = cli(case("tm2_pass"))
    assert r.returncode == 0 and "least space 6.000 um" in r.stdout


def test_missing_file_fails(tmp_path):
    r = cli(str(tmp_path / "nothing.gds"))
    assert r.returncode == 2 and "can't read" in r.stderr


def test_garbled_file_fails():
    r = cli(os.path.join(ROOT, "tests", "cases", "rules_garbled.gds"))
    assert r.returncode == 2
    with pytest.raises(rules.InputError):
        rules.check(os.path.join(ROOT, "tests", "cases", "rules_garbled.gds"), out=io.StringIO())
