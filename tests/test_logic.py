# ---------------------------------------------------------------------------
# test_logic.py: band tables, expectations and figures of the logic bench
# ---------------------------------------------------------------------------
import json
import pathlib
import re

import numpy as np
import pytest

from model import calibration, loop
from tb import cases, harness, run
from tb.tables import BandTable, TableError, corner_table

ROOT = pathlib.Path(__file__).resolve().parents[1]

TAPS = (0.30, 0.35, 0.50, 0.60, 0.65, 0.70)


def write_table(path, first="# made by a test", rows=None, header=None):
    header = header or "code," + ",".join(f"f_ghz_at_{tap:.2f}vdd" for tap in TAPS)
    if rows is None:
        rows = [f"{code}," + ",".join(f"{(32 - code) * (1 + tap) / 8:.5f}" for tap in TAPS) for code in range(32)]
    path.write_text("\n".join([first, header] + rows) + "\n")
    return path


# ---------------------------------------------------------------- band tables

def test_table_interpolates_between_taps(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    # band 4: 28/8 (1 + tap) GHz, linear in tap
    assert table.freq(4, 0.425) == pytest.approx(3.5e9 * 1.425, rel=1e-6)
    assert table.freq(4, 0.60) == pytest.approx(3.5e9 * 1.60, rel=1e-6)
    assert table.slope(4) == pytest.approx(3.5e9, rel=1e-6)


def test_table_code_zero_is_fastest(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    assert table.freq(0, 0.5) > table.freq(31, 0.5)


def test_gain_pivots_about_the_centre(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    slow = table.with_gain(0.4)
    assert slow.freq(4, 0.5) == pytest.approx(table.freq(4, 0.5))
    assert slow.slope(4) == pytest.approx(0.4 * table.slope(4))
    assert table.scaled(2.0).freq(4, 0.35) == pytest.approx(2 * table.freq(4, 0.35))


def test_table_without_its_origin_fails(tmp_path):
    with pytest.raises(TableError):
        BandTable.read(write_table(tmp_path / "bands.csv", first="code,nothing"))


def test_garbled_table_fails(tmp_path):
    rows = [f"{code},1,2,3,4,5,6" for code in range(31)] + ["31,1,2,x,4,5,6"]
    with pytest.raises(TableError):
        BandTable.read(write_table(tmp_path / "bands.csv", rows=rows))


def test_table_missing_a_band_fails(tmp_path):
    rows = [f"{code},1,2,3,4,5,6" for code in range(31)]
    with pytest.raises(TableError):
        BandTable.read(write_table(tmp_path / "bands.csv", rows=rows))


def test_one_point_replaced(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    bent = table.with_point(4, 0.50, 5.0e9)
    assert bent.freq(4, 0.50) == pytest.approx(5.0e9)
    assert bent.freq(4, 0.60) == pytest.approx(table.freq(4, 0.60))
    assert bent.freq(5, 0.50) == pytest.approx(table.freq(5, 0.50))
    with pytest.raises(TableError):
        table.with_point(4, 0.45, 5.0e9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        BandTable.read(tmp_path / "none.csv")


# ---------------------------------------------------------------- expectations

def test_count_range_is_the_whole_count_or_one_more():
    # 4 GHz at N = 8 for 256 cycles of 4 ns: 512 edges
    assert harness.count_range(4.0e9) == (512, 513)
    assert harness.count_range(4.0e9 - 1e3) == (511, 512)


def test_model_causes_map_to_status_codes():
    for text, cause in (("search ended at band 0 still slow", 1), ("search ended at band 31 still fast", 2),
                        ("count difference 9 under 16", 3), ("code 80 outside 7 to 63", 5)):
        assert harness.model_cause(calibration.CalibrationError(text)) == cause
    with pytest.raises(ValueError):
        harness.model_cause(calibration.CalibrationError("something else"))


def test_stopped_fb_reads_slow_to_band_zero(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    band, calls, cause = harness.expected_search(table, 16, 0.0, stopped=True)
    assert band is None and cause == 1
    assert [code for code, _ in calls] == [16, 8, 4, 2, 1, 0]


def test_search_expectation_follows_the_model(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    band, calls, cause = harness.expected_search(table, 16, 0.0)
    # (32 - code) / 8 * 1.6 GHz passes 4 GHz up to code 11; 21 / 8 * 1.5 GHz is under it at 0.5 vdd
    assert cause is None and band == 11
    assert calls[-1] == (11, calibration.CHECK_TAP)


def test_release_scale_puts_the_band_off_lock_at_the_middle_tap(tmp_path):
    table = BandTable.read(write_table(tmp_path / "bands.csv"))
    for error in (0.03, -0.03):
        scaled = table.scaled(cases.release_scale(table, 16, error))
        band = calibration.search_band(calibration.table_decision(scaled.freq, 16 * harness.F_REF))
        assert scaled.freq(band, 0.5) == pytest.approx(16 * harness.F_REF * (1 + error))


def test_stuck_bounds():
    # 0.5%: lock by 501, lost within 800 + 32 + 12, inside the guard
    assert cases.stuck_bound(0.005, True) == (1345, 1)
    assert cases.stuck_bound(-0.005, False) == (1345, 1)
    # 0.2%: each loss by 2044 after lock, then a recalibration (692 + 256 + 501) or a relock (500 + 160)
    assert cases.stuck_bound(-0.002, True) == (6038, 2)
    assert cases.stuck_bound(0.002, False) == (5249, 1)


# ---------------------------------------------------------------- figures

def records(*cases):
    return [{"case": name, "checks": 5, "failures": failures, "figures": figures}
            for name, failures, figures in cases]


def test_summary_counts_failed_checks_and_crashes():
    runs = records(("a", ["x", "y"], {"cal_time_us": 3.0}), ("reset_unknowns", [], {"reset_unknowns": 2}))
    tests = {"a": False, "reset_unknowns": True, "crashed": False}
    figures = run.summarise(runs, tests)
    assert figures["failures"] == 3
    assert figures["cases"] == 3
    assert figures["reset_unknowns"] == 2


def test_summary_takes_the_longest_calibration_in_either_order():
    reset = ("reset_unknowns", [], {"reset_unknowns": 0})
    tests = {"a": True, "b": True, "reset_unknowns": True}
    for first, second in ((3.0, 4.5), (4.5, 3.0)):
        runs = records(("a", [], {"cal_time_us": first}), ("b", [], {"cal_time_us": second}), reset)
        assert run.summarise(runs, tests)["cal_time_us_max"] == 4.5


def test_test_failing_after_a_clean_record_counts():
    runs = records(("a", [], {}), ("reset_unknowns", [], {"reset_unknowns": 0}))
    assert run.summarise(runs, {"a": False, "reset_unknowns": True})["failures"] == 1


def test_summary_without_reset_test_fails():
    with pytest.raises(run.BenchError):
        run.summarise(records(("a", [], {})), {"a": True})


def test_summary_of_no_run_fails():
    with pytest.raises(run.BenchError):
        run.summarise([], {})


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps({"case": "a", "checks": 1, "failures": []}) + "\n{not json\n")
    with pytest.raises(run.BenchError):
        run.read_records(path)
    with pytest.raises(run.BenchError):
        run.read_records(tmp_path / "none.jsonl")


def test_results_file_is_read_and_garbled_one_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>')
    assert run.read_testcases(path) == {"a": True, "b": False}
    path.write_text("<testsuites><testcase")
    with pytest.raises(run.BenchError):
        run.read_testcases(path)
    with pytest.raises(run.BenchError):
        run.read_testcases(tmp_path / "none.xml")


def test_committed_tables_say_what_made_them():
    for corner in ("tt", "ss", "ff"):
        table = corner_table(corner)
        assert table.source.startswith("made by python3 -m tb.make_tables")
        assert np.all(np.diff(table.hz[:, 2]) < 0), "band 0 must be the fastest"


def test_reset_trim_constant_is_the_model_constant():
    source = (ROOT / "rtl" / "qpll_regs.sv").read_text()
    match = re.search(r"GAIN_RESET\s*=\s*8'd(\d+)", source)
    assert match, "no GAIN_RESET in qpll_regs.sv"
    assert int(match.group(1)) == loop.TRIM_CONSTANT == harness.GAIN_RESET
