"""Tests of tools/datasheet_plots.py on made-up inputs (tests/cases/datasheet_*).

The made-up start-up run (datasheet_startup_known): 0 to 5 us every 25 ns,
VDD 1.2 V, EN at 100 ns; VOUT 0 until 0.1 us, a ramp to 3.0 V at 2.1 us, then
3.0 V; SKIP high from 2.225 us for four points in every eight. The last point
outside 2 % of 3.0 V (2.94 V) is 2.050 us (2.925 V; 2.075 us is 2.9625 V), so
the start-up time is 1.95 us from EN; READY rises at the clock edge 2.2255 us,
the first after en_sync at which SKIP is high. These tests need no matplotlib:
they stop before plotting or call the measurements alone.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as dp  # noqa: E402

CASES = ROOT / "tests" / "cases"


def startup_case(name):
    return dp.read_wrdata(CASES / name / dp.STARTUP_FILE, dp.STARTUP_COLUMNS)


def test_startup_time_known():
    w = startup_case("datasheet_startup_known")
    su = dp.startup_time(w["time"], w["vout"], w["skip"], 1.2)
    assert su["vfinal"] == pytest.approx(3.0, abs=1e-9)
    assert su["t_settle"] == pytest.approx(1.95e-6, abs=1e-12)
    assert su["t_end"] == pytest.approx(5e-6)


def test_ready_known():
    w = startup_case("datasheet_startup_known")
    assert dp.ready_from_skip(w["time"], w["skip"], 1.2) == pytest.approx(2.2255e-6, abs=1e-12)


def test_startup_not_settled_fails():
    # the same ramp with a 10 % drop halfway through the final window, so that
    # VOUT is still outside the band in it
    w = startup_case("datasheet_startup_known")
    t_drop = w["time"][-1] - 0.5 * dp.T_FIN
    vout = [v * 0.9 if t > t_drop else v for t, v in zip(w["time"], w["vout"])]
    with pytest.raises(dp.DatasheetError, match="not settled"):
        dp.startup_time(w["time"], vout, w["skip"], 1.2)


def test_missing_column_fails(tmp_path, capsys):
    rc = dp.main(["--startup", str(CASES / "datasheet_startup_missing_column"),
                  "--out-dir", str(tmp_path)])
    assert rc == 1
    assert "3 columns, expected 4" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_garbled_number_fails(tmp_path, capsys):
    rc = dp.main(["--startup", str(CASES / "datasheet_startup_garbled"),
                  "--out-dir", str(tmp_path)])
    assert rc == 1
    assert "garbled number" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    rc = dp.main(["--regulation", str(tmp_path / "nothing"), "--out-dir", str(tmp_path)])
    assert rc == 1
    assert "missing run folder" in capsys.readouterr().err


def test_limit_cycle_window():
    # SKIP high at 0, 1, 4, 5, 8, 9, 12: it falls through 0.6 V at 1.5, 5.5 and 9.5
    t = [float(k) for k in range(13)]
    skip = [1.2 if (k // 2) % 2 == 0 else 0.0 for k in range(13)]
    assert dp.falling_edges(t, skip, 0.6) == pytest.approx([1.5, 5.5, 9.5])
    assert dp.last_limit_cycles(t, skip, 1.2, n=2) == pytest.approx((1.5, 9.5))
    with pytest.raises(dp.DatasheetError):
        dp.last_limit_cycles(t, skip, 1.2, n=3)


def test_trim_table_known():
    rows = dp.trim_rows(CASES / "datasheet_trim_known")
    assert [r["point"] for r in rows] == ["ss_cold_temp_0_vdd_1.32", "tt_sample_1", "tt_sample_2"]
    assert rows[0]["err_before"] == pytest.approx(1.0)
    assert rows[1]["err_before"] == pytest.approx(-1.0)
    assert (rows[0]["code"], rows[1]["code"]) == (7, 9)
    text = dp.trim_table(rows, "test")
    assert "| tt_sample_1 | 2.9700 | -1.000 | 9 | 3.0093 | +0.310 |" in text
    assert "ss_cold_temp_0_vdd_1.32 (trapezoidal retry)" in text
    # a fallback to the 60-cycle deck is counted in retries too, but is no trapezoidal retry
    assert "| tt_sample_2 (60-cycle run after a lost count) |" in text


def test_trim_missing_line_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text("vout_untrimmed = 2.97\ncode = 9\n")
    with pytest.raises(dp.DatasheetError, match="vout_mean"):
        dp.trim_rows(tmp_path)


def test_corner_table_known():
    rows = {r["row"]: r for r in dp.corner_rows(CASES / "datasheet_values_known.csv")}
    # ripple: least first in the file, greatest in the middle
    assert rows["ripple"]["min"] == ("tt", 0.0635)
    assert rows["ripple"]["max"] == ("ff_hot", 0.0722)
    # efficiency: least first in the file, greatest last
    assert rows["efficiency"]["min"] == ("ff_hot", 33.4)
    assert rows["efficiency"]["max"] == ("ss_cold", 42.2)
    assert rows["efficiency"]["typ"] == 38.1
    # boost_rail: greatest first, least last
    assert rows["boost_rail"]["max"] == ("ff_hot", 2.358)
    assert rows["boost_rail"]["min"] == ("ss_cold", 1.960)
    assert rows["trim_mismatch"]["typ"] is None
    assert rows["trim_mismatch"]["min"] == ("tt sample 1", -0.497)


def test_corner_garbled_fails(capsys):
    assert dp.main(["--values", str(CASES / "datasheet_values_garbled.csv")]) == 1
    assert "garbled number" in capsys.readouterr().err


def test_corner_missing_column_fails(capsys):
    assert dp.main(["--values", str(CASES / "datasheet_values_no_value.csv")]) == 1
    assert "missing column(s) value" in capsys.readouterr().err
