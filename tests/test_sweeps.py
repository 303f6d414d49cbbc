# ---------------------------------------------------------------------------
# test_sweeps.py: collection and merging of the sweep runs
# ---------------------------------------------------------------------------
import json
import os
import pathlib

import pytest

from benches import sweeps

CASES = pathlib.Path(__file__).parent / "cases" / "sweeps"
ROWS = sweeps.config_rows()


def finished(name):
    entry = {"case": "slow_cold", "bench": "osc", "commit": "abc1234", "exit_status": 1}
    return sweeps.finish(entry, CASES / name, ROWS)


def run_entry(bench, corner, figures, commit="abc1234"):
    """A data entry of one run with the given row -> (figure, verdict)."""
    rows = []
    for name, (figure, verdict) in figures.items():
        row = next(row for row in ROWS if row["name"] == name)
        rows.append({"row": name, "figure_name": row["figure"], "limit": "", "unit": row.get("unit", ""),
                     "verdict": verdict, "netlist": ["schematic"], "figure": figure,
                     "margin": None if figure is None else sweeps.margin(row, figure)})
    return {"bench": bench, "corner": corner, "commit": commit, "status": "ran", "rows": rows, "cpu_s": 1.0}


# ---------------------------------------------------------------- collection

def test_known_run_gives_signoff_figures_and_verdicts():
    entry = finished("osc_crossing")
    assert entry["status"] == "ran"
    rows = {row["row"]: row for row in entry["rows"]}
    assert list(rows) == ["coverage_low", "coverage_high", "band_overlap", "ring_start", "tuning_linearity"]
    assert rows["coverage_low"]["figure"] == pytest.approx(3.21457)
    assert rows["coverage_low"]["verdict"] == "missed on the schematic"
    assert rows["coverage_high"]["figure"] == pytest.approx(5.0213)
    assert rows["coverage_high"]["verdict"] == "met on the schematic"
    assert rows["ring_start"]["figure"] == 1.0
    assert rows["ring_start"]["verdict"] == "missed on the schematic"
    assert rows["band_overlap"]["where"] == "ss temp=-40.0"
    assert entry["cpu_s"] == pytest.approx(251.25)
    assert entry["figures"]["spec/osc/ss/command.log"]["band_n12"] == 14


def test_margins_of_known_run():
    rows = {row["row"]: row for row in finished("osc_crossing")["rows"]}
    assert rows["coverage_low"]["margin"] == pytest.approx(3 - 3.21457)
    assert rows["coverage_high"]["margin"] == pytest.approx(5.0213 - 4.75)


@pytest.mark.parametrize("name", ["osc_no_values", "osc_garbled", "osc_truncated", "osc_absent"])
def test_missing_or_garbled_output_fails(name):
    entry = finished(name)
    assert entry["status"] == "failed"
    assert entry["failure"]
    assert all(row["figure"] is None for row in entry["rows"]) or entry["rows"] == []


def test_run_without_figures_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "osc" / "ss").mkdir(parents=True)
    for name in ("values.csv", "table.md"):
        (spec / name).write_text((CASES / "osc_crossing" / "spec" / name).read_text())
    (spec / "osc" / "ss" / "command.log").write_text("bench failed: no ring edges\n")
    entry = sweeps.finish({"bench": "osc"}, tmp_path, ROWS)
    assert entry["status"] == "failed"


def test_table_line_of_unknown_row_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text((CASES / "osc_crossing" / "spec" / "values.csv").read_text())
    (spec / "table.md").write_text((CASES / "osc_crossing" / "spec" / "table.md").read_text()
                                   .replace("lowest frequency reached", "lowest frequency seen"))
    with pytest.raises(ValueError):
        sweeps.collect(tmp_path, "osc", ROWS)


# ---------------------------------------------------------------- margins

@pytest.mark.parametrize("figure, expected", [(2.5, 0.5), (3.5, -0.5)])
def test_margin_of_max_row(figure, expected):
    assert sweeps.margin({"max": 3.0}, figure) == pytest.approx(expected)


@pytest.mark.parametrize("figure, expected", [(5.0, 0.25), (4.5, -0.25)])
def test_margin_of_min_row(figure, expected):
    assert sweeps.margin({"min": 4.75}, figure) == pytest.approx(expected)


@pytest.mark.parametrize("row, one, two, moved", [
    ("coverage_low", 2.0, 2.5, -0.5),
    ("coverage_low", 2.5, 2.0, +0.5),
    ("coverage_high", 5.0, 4.9, -0.1),
    ("coverage_high", 4.9, 5.0, +0.1),
])
def test_margin_moved_by_doubled_loads(row, one, two, moved):
    data = {"entries": {
        "wire1_tt/osc": run_entry("osc", "tt", {row: (one, "met on the schematic")}, "1111111"),
        "wire2_tt/osc": run_entry("osc", "tt", {row: (two, "met on the schematic")}, "2222222"),
    }}
    [line] = sweeps.wire_lines(data)
    assert line[1] == row
    assert float(line[5]) == pytest.approx(moved)
    assert line[-1] == "1111111/2222222"


# ---------------------------------------------------------------- merging

def test_merge_replaces_only_entries_run(tmp_path):
    path = tmp_path / "crossings.json"
    old_osc = run_entry("osc", "ss", {"coverage_low": (2.0, "met on the schematic")}, "1111111")
    old_divider = run_entry("divider", "ss", {"divider_range": (0.0, "met on the schematic")}, "1111111")
    sweeps.merge(path, {"slow_cold/osc": old_osc, "slow_cold/divider": old_divider})
    new_osc = run_entry("osc", "ss", {"coverage_low": (3.5, "missed on the schematic")}, "2222222")
    sweeps.merge(path, {"slow_cold/osc": new_osc})
    data = json.loads(path.read_text())
    assert data["generator"] == sweeps.GENERATOR
    assert data["entries"]["slow_cold/osc"]["commit"] == "2222222"
    assert data["entries"]["slow_cold/osc"]["rows"][0]["figure"] == 3.5
    assert data["entries"]["slow_cold/divider"] == old_divider


def test_report_splices_between_markers(tmp_path):
    (tmp_path / "data").mkdir()
    entry = dict(run_entry("osc", "ss", {"coverage_low": (3.2, "missed on the schematic")}), case="slow_cold")
    sweeps.merge(tmp_path / "data" / "crossings.json", {"slow_cold/osc": entry})
    doc = tmp_path / "corners.rst"
    doc.write_text(f"1 Runs\n======\n\nkept\n\n{sweeps.BEGIN}\nstale table\n{sweeps.END}\n\nafter\n")
    sweeps.report(tmp_path / "data", tmp_path)
    text = doc.read_text()
    assert "stale table" not in text and "kept" in text and "after" in text
    assert "generated by" in text and "coverage_low" in text and "missed" in text


def test_report_without_markers_fails(tmp_path):
    (tmp_path / "data").mkdir()
    sweeps.merge(tmp_path / "data" / "crossings.json", {})
    (tmp_path / "corners.rst").write_text("no markers\n")
    with pytest.raises(SystemExit):
        sweeps.report(tmp_path / "data", tmp_path)


def test_failed_side_of_a_wire_pair_shows_no_margin():
    failed = run_entry("osc", "ss", {"coverage_high": (None, "not measured")}, "2222222")
    failed["rows"][0].pop("margin")
    failed["status"] = "failed"
    data = {"entries": {
        "wire1_ss/osc": run_entry("osc", "ss", {"coverage_high": (5.28, "met on the schematic")}, "1111111"),
        "wire2_ss/osc": failed,
    }}
    [line] = sweeps.wire_lines(data)
    assert line[3].startswith("5.28") and line[4] == "-- not measured" and line[5] == "--"


# ---------------------------------------------------------------- runs

FAKE_SIGNOFF = """#!/usr/bin/env python3
import pathlib, shutil, sys, time
out = pathlib.Path(sys.argv[sys.argv.index("--out") + 1])
mode = "{mode}"
if mode == "hang":
    time.sleep(30)
if mode == "copy":
    shutil.copytree("{case}", out / "spec")
    print("osc ss temp=-40.0: fmin_ghz=3.2146")
sys.exit(1 if mode != "copy" else 0)
"""


def fake_run(tmp_path, monkeypatch, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(mode=mode, case=CASES / "osc_crossing" / "spec"))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(sweeps, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(sweeps, "TIMEOUT_S", 2)
    data = tmp_path / "crossings.json"
    jobs = [dict(job, data_file=str(data)) for job in sweeps.crossing_jobs(["osc"]) if job["case"] == "slow_cold"]
    sweeps.run_pool(jobs, "abc1234", ROWS)
    return json.loads(data.read_text())["entries"]["slow_cold/osc"]


def test_run_collects_the_folder_it_named(tmp_path, monkeypatch):
    entry = fake_run(tmp_path, monkeypatch, "copy")
    assert entry["status"] == "ran" and entry["exit_status"] == 0
    assert entry["command"].startswith("signoff sim signoff/qpll.toml osc --corner ss --at temp=-40 --out ")
    assert entry["rows"][0]["figure"] == pytest.approx(3.21457)
    assert entry["commit"] == "abc1234"


def test_run_without_output_fails(tmp_path, monkeypatch):
    entry = fake_run(tmp_path, monkeypatch, "crash")
    assert entry["status"] == "failed" and entry["exit_status"] == 1


def test_run_that_hangs_fails(tmp_path, monkeypatch):
    entry = fake_run(tmp_path, monkeypatch, "hang")
    assert entry["status"] == "failed" and "timed out" in entry["failure"]


# ---------------------------------------------------------------- sweep modes

def loop_entry(env):
    entry = {"case": "slow_cold", "bench": "loop", "commit": "abc1234", "exit_status": 1, "env": env}
    return sweeps.finish(entry, CASES / "loop_cycles", ROWS)


def test_cycles_mode_keeps_the_rows_it_makes():
    entry = loop_entry({"LOOP_RUN": "cycles"})
    assert entry["status"] == "ran"
    rows = {row["row"]: row for row in entry["rows"]}
    assert rows["ref_spur"]["figure"] == pytest.approx(-51.3119)
    assert rows["power"]["figure"] == pytest.approx(2.41706)
    assert rows["lock"]["figure"] is None
    assert rows["lock"]["verdict"] == "not made in this mode"


def test_cycles_mode_leaves_out_every_settling_row():
    # the settling run makes the lock rows and the release row, and the cycles mode has none
    settling = {"loop.lock_error_ps", "loop.lock_drift_ps", "loop.release_vctrl_min_vdd"}
    names = {row["name"] for row in ROWS if row["figure"] in settling}
    assert {"lock", "lock_settled", "release_low"} <= names <= sweeps.MODE_ABSENT["loop"]


def test_missing_settling_rows_fail_outside_the_cycles_mode():
    entry = loop_entry({})
    assert entry["status"] == "failed"
    assert "lock" in entry["failure"]


def test_wire_load_runs_take_the_whole_bench():
    jobs = sweeps.wire_jobs(["loop"], ["tt"])
    assert [job["env"] for job in jobs] == [{}, {}]
    assert all(job["env"] == {"LOOP_RUN": "cycles"} for job in sweeps.crossing_jobs(["loop"]))


def test_status_paths_keep_the_first_character():
    porcelain = " M signoff/pending\nM  spice/core.spice\n?? xschem/new.sch\n"
    assert sweeps.status_paths(porcelain) == ["signoff/pending", "spice/core.spice", "xschem/new.sch"]


@pytest.mark.parametrize("porcelain", ["M signoff/pending\n", "??\n"])
def test_garbled_status_line_fails(porcelain):
    with pytest.raises(ValueError):
        sweeps.status_paths(porcelain)


# ---------------------------------------------------------------- model bench at the crossings

MODEL_ROWS = ["calibration_time", "bandwidth_low", "bandwidth_high", "phase_margin", "jitter",
              "lock_point_low", "lock_point_high"]


def model_entry(name):
    entry = {"case": "slow_cold", "bench": "model", "commit": "abc1234", "exit_status": 0, "env": {}}
    return sweeps.finish(entry, CASES / name, ROWS)


def test_model_bench_runs_whole_at_every_crossing():
    jobs = [job for job in sweeps.crossing_jobs(sweeps.CROSSING_BENCHES) if job["bench"] == "model"]
    assert [job["case"] for job in jobs] == list(sweeps.CROSSINGS)
    assert all(job["env"] == {} for job in jobs)
    assert "model" not in sweeps.MODE_ABSENT and sweeps.SLOTS["model"] == 2


def test_model_crossing_gives_every_row():
    entry = model_entry("model_crossing")
    assert entry["status"] == "ran"
    rows = {row["row"]: row for row in entry["rows"]}
    assert list(rows) == MODEL_ROWS
    assert rows["jitter"]["figure"] == pytest.approx(1.37024)
    assert rows["lock_point_low"]["figure"] == pytest.approx(0.389713)
    assert rows["lock_point_low"]["margin"] == pytest.approx(0.389713 - 0.35)
    assert all(row["verdict"] == "met on the schematic" for row in rows.values())
    assert entry["cpu_s"] == pytest.approx(151.89)


def test_model_crossing_without_rows_fails():
    # the reset run's cold operating point stopped the bench at ss and -40 C
    entry = model_entry("model_failed")
    assert entry["status"] == "failed"
    assert entry["failure"].startswith("no figure for calibration_time, bandwidth_low")
    assert all(row["figure"] is None and row["verdict"] == "not measured" for row in entry["rows"])


def test_crossing_table_lists_the_model_between_the_pump_and_the_loop():
    data = {"entries": {f"slow_cold/{bench}": dict(run_entry(bench, "ss", {row: (1.0, "met on the schematic")}),
                                                    status="ran")
                        for bench, row in (("loop", "lock"), ("model", "jitter"), ("pfdcp", "pump_leakage"))}}
    lines = sweeps.crossing_tables(data).splitlines()
    benches = [line.split()[1] for line in lines[3:-1]]
    assert benches == ["pfdcp", "model", "loop"]
    assert next(line for line in lines if " model " in line).split()[2:6] == ["jitter", "1", "ps", "model"]
