# ---------------------------------------------------------------------------
# test_datasheet.py: tables of the last whole sign-off run
# ---------------------------------------------------------------------------
import json
import pathlib
import shutil

import pytest

from benches import datasheet

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"


def collect(folder=CASES / "run", record=CASES / "run.json", cost=CASES / "cost.json"):
    return datasheet.collect(folder, record, cost, CASES / "limits.toml", CASES / "config.toml")


def row(data, name):
    return next(entry for entry in data["rows"] if entry["row"] == name)


@pytest.fixture
def run_copy(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.copy(CASES / "run.json", tmp_path / "run.json")
    shutil.copy(CASES / "cost.json", tmp_path / "cost.json")
    return tmp_path


def cost_line(label):
    _, lines = datasheet.cost_table(collect())
    return next(line for line in lines if line[0] == label)


# ---------------------------------------------------------------- worst at each corner

def test_worst_of_a_min_row_is_the_lowest_in_either_order():
    data = collect()
    assert row(data, "coverage_high")["by_corner"] == {"tt": 5.1, "ss": 4.9, "ff": None}


def test_worst_of_a_max_row_is_the_highest_in_either_order():
    data = collect()
    assert row(data, "spur")["by_corner"]["tt"] == -40
    assert row(data, "spur")["by_corner"]["ss"] == -30


def test_row_at_one_corner_has_that_corner_only():
    assert row(collect(), "power")["by_corner"] == {"tt": 2.5}


def test_worst_of_a_row_with_both_limits_is_nearest_its_edge():
    both = {"name": "window", "max": 0.65, "min": 0.35}
    assert datasheet.worst(both, [0.40, 0.62]) == 0.62
    assert datasheet.worst(both, [0.62, 0.37]) == 0.37


def test_own_rows_are_told_apart_from_locked_rows():
    data = collect()
    assert not row(data, "ring_start")["locked"] and row(data, "spur")["locked"]
    assert [entry["row"] for entry in data["rows"]] == ["coverage_high", "spur", "power", "spur_stretch", "ring_start"]


def test_rows_sharing_words_take_their_own_table_lines():
    data = collect()
    assert row(data, "spur")["status"] == "missed on the schematic"
    assert row(data, "spur_stretch")["status"] == "missed on the schematic (stretch)"


def test_source_comes_from_the_row_description():
    data = collect()
    assert row(data, "power")["source"] == "model"
    assert row(data, "spur")["source"] == "schematic"
    with pytest.raises(ValueError):
        datasheet.source_of({"name": "x", "figure": "osc.x", "about": "no source named"})


def test_source_is_the_last_part_of_the_closing_parentheses():
    about = "lowest vctrl (settling run with behavioural oscillator, schematic)"
    assert datasheet.source_of({"name": "x", "figure": "osc.x", "about": about}) == "schematic"
    about = "agreement (settling run, model against schematic)"
    assert datasheet.source_of({"name": "x", "figure": "osc.x", "about": about}) == "model against schematic"
    about = "duty at the load (schematic); the corrector is later work"
    assert datasheet.source_of({"name": "x", "figure": "osc.x", "about": about}) == "schematic"
    for about in ("lowest vctrl (schematic, settling run)", "lowest vctrl (schematic) of the run",
                  "duty (schematic) at the load; the corrector (later work)"):
        with pytest.raises(ValueError):
            datasheet.source_of({"name": "x", "figure": "osc.x", "about": about})


# ---------------------------------------------------------------- cost

def test_cost_header_names_the_baseline_commit():
    header, _ = datasheet.cost_table(collect())
    assert header[:5] == ["run", "4c99de8, units", "budget", "this run, units", "CPU-seconds"]


def test_cost_lines_go_by_bench_then_corner_with_the_faults_last():
    _, lines = datasheet.cost_table(collect())
    assert [line[0] for line in lines] == [
        "flow tt", "loop tt", "loop ss", "loop ff", "osc tt", "osc ss", "osc ff", "quad tt", "quad ss", "quad ff",
        "fault slow_ring, osc tt", "whole run"]


def test_cost_line_keeps_each_count_in_its_column():
    _, lines = datasheet.cost_table(collect())
    assert lines[0] == ["flow tt", "50.00", "62.50", "60.00", "600", "", "", "", "4", "2203"]
    assert lines[2] == ["loop ss", "40.00", "50.00", "45.00", "450", "1874000", "468000", "1405", "", ""]
    assert lines[3] == ["loop ff", "38.00", "47.50", "42.00", "420", "1731000", "437000", "1405", "", ""]
    assert lines[10] == ["fault slow_ring, osc tt", "8.00", "10.00", "9.00", "90", "298000", "74000", "212", "", ""]


def test_cost_lines_do_not_follow_the_record_order():
    record = json.loads((CASES / "cost.json").read_text())
    forward = datasheet.cost_table({"cost": record})
    record["runs"] = dict(reversed(record["runs"].items()))
    record["baseline"]["units"] = dict(reversed(record["baseline"]["units"].items()))
    assert datasheet.cost_table({"cost": record}) == forward


def test_run_without_baseline_has_no_budget():
    assert cost_line("quad ff") == ["quad ff", "", "", "6.00", "60", "249000", "60500", "388", "", ""]


def test_baseline_run_that_did_not_run_is_named():
    assert cost_line("osc ff") == ["osc ff", "5.20", "6.50", "did not run", "", "", "", "", "", ""]


def test_grown_run_takes_its_own_budget_and_names_its_note():
    record = json.loads((CASES / "cost.json").read_text())
    record["budgets"]["spec/loop/ss"] = 56.25
    record["grown"] = {"spec/loop/ss": {"units": 45.0, "commit": "def5678", "note": "5.22", "reason": "r"}}
    _, lines = datasheet.cost_table({"cost": record})
    line = next(line for line in lines if line[0] == "loop ss")
    assert line[:4] == ["loop ss", "40.00", "56.25 (grown, note 5.22)", "45.00"]
    assert lines[-1][1:3] == ["204.6", "306.9"]


def test_whole_run_sums_every_run_and_takes_the_largest_deck():
    _, lines = datasheet.cost_table(collect())
    assert lines[-1] == ["whole run", "204.6", "306.9", "231.0", "2310", "7067000", "1770500", "1405", "4", "2203"]


def test_cost_table_without_a_cost_record_fails():
    with pytest.raises(ValueError, match="cost record"):
        datasheet.cost_table({"run": {}})


# ---------------------------------------------------------------- bench figures and faults

def test_start_codes_keep_each_n_apart():
    lines = datasheet.start_lines(collect())
    assert lines[1] == ["ss", "0, 28", "6, 28", "-3.29%"]
    assert lines[2] == ["ff", "14, 35", "28, 35", "+4.50%"]


def test_start_code_not_printed_fails(run_copy):
    log = run_copy / "run" / "spec" / "loop" / "ff" / "command.log"
    log.write_text(log.read_text().replace("code_n12 = 35\n", ""))
    with pytest.raises(ValueError, match="code_n12"):
        datasheet.start_lines(collect(run_copy / "run", run_copy / "run.json"))


def test_quadrature_keeps_each_output_in_its_column():
    lines = datasheet.quad_lines(collect())
    assert lines[1] == ["ss", "1.38", "0.17", "55.9", "56.0", "44.1", "55.9"]


def test_quadrature_output_not_printed_fails(run_copy):
    log = run_copy / "run" / "spec" / "quad" / "ff" / "command.log"
    log.write_text(log.read_text().replace("duty_clk270_pct = 54.78\n", ""))
    with pytest.raises(ValueError, match="duty_clk270_pct"):
        datasheet.quad_lines(collect(run_copy / "run", run_copy / "run.json"))


def test_flow_keeps_slow_and_fast_apart():
    lines = datasheet.flow_lines(collect())
    assert lines[0] == ["setup slack, ns", "0.571", "0.895"]
    assert lines[1] == ["hold slack, ns", "0.062", "0.028"]


def test_flow_figure_not_printed_fails(run_copy):
    log = run_copy / "run" / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("route_violations = 0\n", ""))
    with pytest.raises(ValueError, match="route_violations"):
        datasheet.flow_lines(collect(run_copy / "run", run_copy / "run.json"))


def test_faults_are_listed():
    assert datasheet.fault_lines(collect()) == [["slow_ring", "pass", "spec:coverage_high fails with it"]]


# ---------------------------------------------------------------- missing or garbled input

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/table.md"])
def test_missing_run_file_fails(run_copy, name):
    (run_copy / "run" / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(run_copy / "run", run_copy / "run.json")


@pytest.mark.parametrize("name", ["run.json", "cost.json"])
def test_missing_record_fails(run_copy, name):
    (run_copy / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        collect(run_copy / "run", run_copy / "run.json", run_copy / "cost.json")


@pytest.mark.parametrize("text", ["{", "[]"])
def test_garbled_cost_record_fails(run_copy, text):
    (run_copy / "cost.json").write_text(text)
    with pytest.raises(ValueError, match="garbled|not a cost record"):
        collect(run_copy / "run", run_copy / "run.json", run_copy / "cost.json")


@pytest.mark.parametrize("keys, words", [
    (["runs"], "no runs"),
    (["runs", "spec/osc/tt", "units"], "spec/osc/tt has no units"),
    (["baseline"], "no baseline commit"),
    (["baseline", "commit"], "no baseline commit"),
    (["baseline", "units"], "no baseline units"),
    (["reference_s", "mean"], "no reference_s mean"),
    (["budgets"], "no budgets"),
])
def test_cost_record_without_a_part_fails(run_copy, keys, words):
    record = json.loads((run_copy / "cost.json").read_text())
    part = record
    for key in keys[:-1]:
        part = part[key]
    del part[keys[-1]]
    (run_copy / "cost.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match=words):
        collect(run_copy / "run", run_copy / "run.json", run_copy / "cost.json")


def test_garbled_values_line_fails(run_copy):
    with open(run_copy / "run" / "spec" / "values.csv", "a") as stream:
        stream.write("spur,tt,-41\n")
    with pytest.raises(ValueError):
        collect(run_copy / "run", run_copy / "run.json")


def test_partial_run_is_refused(run_copy):
    report = run_copy / "run" / "report.json"
    report.write_text(report.read_text().replace('"FAIL"', '"PARTIAL"'))
    with pytest.raises(ValueError, match="whole run"):
        collect(run_copy / "run", run_copy / "run.json")


def test_report_without_faults_fails(run_copy):
    (run_copy / "run" / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(ValueError, match="faults"):
        collect(run_copy / "run", run_copy / "run.json")


def test_row_missing_from_table_fails(run_copy):
    table = run_copy / "run" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "reference spur" not in line))
    with pytest.raises(ValueError, match="spur"):
        collect(run_copy / "run", run_copy / "run.json")


# ---------------------------------------------------------------- documents

def test_report_fills_both_documents(tmp_path):
    data_file = tmp_path / "run.json"
    data_file.write_text(json.dumps(collect()))
    sheet, readme = tmp_path / "sheet.rst", tmp_path / "README.md"
    sheet.write_text("".join(f".. generated {name} begin\nstale text\n.. generated {name} end\n"
                             for name in ("results", "own rows", "start codes", "quadrature", "flow", "cpu",
                                          "faults", "pending")))
    readme.write_text("".join(f"<!-- generated {name} begin -->\nstale text\n<!-- generated {name} end -->\n"
                              for name in ("results", "own rows", "start codes", "quadrature", "flow", "cpu")))
    datasheet.report(data_file, sheet, readme, CASES / "pending")

    text = sheet.read_text()
    assert "stale text" not in text and "commit abc1234" in text and "SIGNOFF FAIL" in text
    assert "missed, pending" in text
    assert "- ``ring_bench``: not built yet" in text
    spur = next(line for line in readme.read_text().splitlines() if line.startswith("| spur "))
    assert spur == "| spur | at most -32 dBc | -40 | -30 |  | osc, schematic | missed, pending |"
    stretch = next(line for line in readme.read_text().splitlines() if line.startswith("| spur_stretch "))
    assert stretch == "| spur_stretch | at most -35 dBc, stretch | -40 | -30 |  | osc, schematic | missed (stretch) |"
    start = next(line for line in readme.read_text().splitlines() if line.startswith("| ring_start "))
    assert start == "| ring_start | at most 0 | 0 | 1 |  | osc, schematic | missed |"


def test_report_without_markers_fails(tmp_path):
    data_file = tmp_path / "run.json"
    data_file.write_text(json.dumps(collect()))
    sheet, readme = tmp_path / "sheet.rst", tmp_path / "README.md"
    sheet.write_text("no markers\n")
    readme.write_text("no markers\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.report(data_file, sheet, readme, CASES / "pending")
