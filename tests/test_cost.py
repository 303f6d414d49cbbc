# ---------------------------------------------------------------------------
# test_cost.py: bench CPU in reference units and its budgets
# ---------------------------------------------------------------------------
import json
import pathlib
import shutil

import pytest

from benches import cost

CASES = pathlib.Path(__file__).parent / "cases" / "cost"
LOOP, FLOW, FAULT = "spec/loop/tt", "spec/flow/tt", "faults/replica_up_source_quarter/run/spec/pfdcp/ss"


def timing(name):
    return json.loads((CASES / name).read_text())


# ---------------------------------------------------------------- reference

def test_reference_is_the_mean_of_both_timings():
    assert cost.reference_seconds(timing("before.json"), timing("after.json")) == pytest.approx(12.0)


@pytest.mark.parametrize("garble", [{"cpu_s": 0.0}, {"cpu_s": "12"}, {"cpu_s": float("nan")}, {"iterations": 23057}])
@pytest.mark.parametrize("side", [0, 1])
def test_garbled_or_changed_reference_fails(garble, side):
    timings = [timing("before.json"), timing("after.json")]
    timings[side].update(garble)
    with pytest.raises(cost.CostError):
        cost.reference_seconds(*timings)


def test_reference_without_cpu_fails():
    with pytest.raises(cost.CostError):
        cost.reference_seconds({"iterations": 1, "points": 1}, timing("after.json"))


# ---------------------------------------------------------------- bench runs

def test_each_run_is_read_with_its_counts():
    runs = cost.bench_runs(CASES / "run")
    assert sorted(runs) == sorted([LOOP, FLOW, FAULT])
    assert runs[LOOP] == {"cpu_s": 540, "newton_iterations": 2.5e6, "accepted_points": 610000, "equations_max": 1405}
    assert runs[FLOW] == {"cpu_s": 480, "router_iterations": 4, "routed_nets": 2203}


def test_units_divide_by_the_reference():
    measured = cost.units(cost.bench_runs(CASES / "run"), 12.0)
    assert measured == pytest.approx({LOOP: 45.0, FLOW: 40.0, FAULT: 10.0})


def test_run_without_cpu_fails(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    log = tmp_path / "run" / LOOP / "command.log"
    log.write_text(log.read_text().replace("cpu_s = 540\n", ""))
    with pytest.raises(cost.CostError):
        cost.bench_runs(tmp_path / "run")


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.bench_runs(tmp_path)


# ---------------------------------------------------------------- budgets

def test_budget_is_a_quarter_over_the_baseline():
    baseline = cost.read_baseline(CASES / "baseline.json")["units"]
    verdict = cost.judge(cost.units(cost.bench_runs(CASES / "run"), 12.0), baseline)
    assert verdict["over"] == {FAULT: (pytest.approx(10.0), pytest.approx(9.375))}
    assert verdict["unbudgeted"] == [] and verdict["missing"] == []
    assert verdict["whole"] == (pytest.approx(95.0), pytest.approx(1.5 * 83.5))


@pytest.mark.parametrize("order", [(1.2, 1.3), (1.3, 1.2)])
def test_only_the_run_over_its_budget_is_named(order):
    baseline = {"a": 10.0, "b": 10.0}
    verdict = cost.judge({"a": 10 * order[0], "b": 10 * order[1]}, baseline)
    assert list(verdict["over"]) == ["a" if order[0] > 1.25 else "b"]


def test_whole_run_is_judged_on_the_sum():
    verdict = cost.judge({"a": 14.0, "b": 16.0}, {"a": 12.0, "b": 13.0})
    assert verdict["over"] == {} and verdict["whole"] == (30.0, 37.5)
    assert cost.failures(verdict, set()) == ([], False)
    lines, failed = cost.failures(cost.judge({"a": 15.0, "b": 16.2}, {"a": 12.0, "b": 8.0}), set())
    assert failed and lines == ["over  b: 16.20 units, budget 10.00", "over  whole run: 31.2 units, budget 30.0"]


def test_new_and_vanished_runs_fail():
    verdict = cost.judge({"a": 1.0, "new": 1.0}, {"a": 1.0, "gone": 1.0})
    assert verdict["unbudgeted"] == ["new"] and verdict["missing"] == ["gone"]
    lines, failed = cost.failures(verdict, set())
    assert failed and len(lines) == 2


def test_a_pending_miss_is_listed_and_does_not_fail():
    verdict = cost.judge({"a": 2.0, "b": 1.0}, {"a": 1.0, "b": 1.0})
    lines, failed = cost.failures(verdict, {"cost:a"})
    assert not failed and lines == ["pending  a: 2.00 units, budget 1.25"]
    assert cost.failures(verdict, {"cost:b"})[1]


@pytest.mark.parametrize("text", ["", "{", '{"commit": "x", "units": {}}', '{"commit": "x", "units": {"a": -1}}'])
def test_garbled_baseline_fails(tmp_path, text):
    path = tmp_path / "baseline.json"
    path.write_text(text)
    with pytest.raises(cost.CostError):
        cost.read_baseline(path)


def test_a_grown_run_takes_its_own_figure_and_leaves_the_whole_budget():
    grown = cost.read_grown(CASES / "grown.toml")
    assert list(grown) == [FAULT] and grown[FAULT]["note"] == "3.20"
    baseline = cost.read_baseline(CASES / "baseline.json")["units"]
    verdict = cost.judge(cost.units(cost.bench_runs(CASES / "run"), 12.0), baseline,
                         {name: entry["units"] for name, entry in grown.items()})
    assert verdict["over"] == {}
    assert verdict["budgets"][FAULT] == pytest.approx(1.25 * 8.5)
    assert verdict["budgets"][LOOP] == pytest.approx(1.25 * 40.0)
    assert verdict["whole"] == (pytest.approx(95.0), pytest.approx(1.5 * 83.5))


def test_a_new_deck_is_budgeted_by_its_grown_figure():
    verdict = cost.judge({"a": 1.0, "new": 2.0}, {"a": 1.0}, {"new": 1.5})
    assert verdict["unbudgeted"] == [] and verdict["over"] == {"new": (2.0, 1.875)}
    assert verdict["whole"] == (3.0, 1.5)


@pytest.mark.parametrize("text", [
    "[[run]]\nname = 'a'\nunits = 1.0\ncommit = 'x'\nnote = '1.1'\n",
    "[[run]]\nname = 'a'\nunits = 0\ncommit = 'x'\nnote = '1.1'\nreason = 'r'\n",
    "[[run]]\nunits = 1.0\ncommit = 'x'\nnote = '1.1'\nreason = 'r'\n",
    "[[run]]\nname = 'a'\nunits = 1.0\ncommit = 'x'\nnote = '1.1'\nreason = 'r'\n" * 2,
    "[[run]\nname = 'a'\n",
])
def test_garbled_or_unexplained_grown_entry_fails(tmp_path, text):
    path = tmp_path / "grown.toml"
    path.write_text(text)
    with pytest.raises(cost.CostError):
        cost.read_grown(path)


def test_missing_grown_file_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.read_grown(tmp_path / "grown.toml")


def test_report_fails_on_a_run_over_budget_and_writes_its_record(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nqpll:spec:duty_cycle  not built\n")
    record = tmp_path / "cost.json"
    assert not cost.report(CASES / "run", CASES / "before.json", CASES / "after.json", record,
                           CASES / "baseline.json", pending, CASES / "none_grown.toml")
    out = capsys.readouterr().out
    assert f"over  {FAULT}: 10.00 units, budget 9.38" in out
    data = json.loads(record.read_text())
    assert data["failed"] and data["runs"][LOOP]["units"] == pytest.approx(45.0)
    assert data["budgets"][FAULT] == pytest.approx(9.375) and data["grown"] == {}
    pending.write_text(f"cost:{FAULT}  a deck that grew\n")
    assert cost.report(CASES / "run", CASES / "before.json", CASES / "after.json", record,
                       CASES / "baseline.json", pending, CASES / "none_grown.toml")


def test_report_passes_a_grown_run_and_names_its_note(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    record = tmp_path / "cost.json"
    assert cost.report(CASES / "run", CASES / "before.json", CASES / "after.json", record,
                       CASES / "baseline.json", pending, CASES / "grown.toml")
    out = capsys.readouterr().out
    assert f"grown  {FAULT}: 8.50 units in the run of commit def5678, Design failures, note 3.20" in out
    assert json.loads(record.read_text())["budgets"][FAULT] == pytest.approx(10.625)


# ---------------------------------------------------------------- timing the reference deck

def stand_in_runs(monkeypatch, seconds, iterations, period=0.335e-9):
    """reference_run on stand-in ngspice runs taking the given CPU-seconds and iterations in turn."""
    clock, calls = [0.0], []
    log = (CASES.parent / "sim" / "rusage.log").read_text()

    def run(corner, name, text, expect=()):
        clock[0] += seconds[len(calls)]
        counted = log.replace("Total iterations = 17774", f"Total iterations = {iterations[len(calls)]}")
        calls.append(name)
        return cost.sim.Result(name, counted, {"period": period}, corner.workdir / name)

    monkeypatch.setattr(cost.sim, "run", run)
    monkeypatch.setattr(cost.sim, "children_cpu_s", lambda: clock[0])
    return calls


def test_reference_timing_is_the_mean_of_its_runs(monkeypatch, tmp_path):
    calls = stand_in_runs(monkeypatch, [9.0, 12.0, 10.5], [17774] * 3)
    timing = cost.time_reference(tmp_path, 3)
    assert calls == ["reference_0", "reference_1", "reference_2"]
    assert timing["runs"] == [9.0, 12.0, 10.5] and timing["cpu_s"] == pytest.approx(10.5)
    assert (timing["iterations"], timing["points"], timing["equations"]) == (17774, 5024, 28)


@pytest.mark.parametrize("iterations", [[17774, 19000], [19000, 17774]])
def test_reference_whose_counts_move_fails(monkeypatch, tmp_path, iterations):
    stand_in_runs(monkeypatch, [10.0, 10.0], iterations)
    with pytest.raises(cost.CostError, match="moved"):
        cost.time_reference(tmp_path, 2)


@pytest.mark.parametrize("period", [0.67e-9, 0.17e-9])
def test_reference_ring_at_another_period_fails(monkeypatch, tmp_path, period):
    stand_in_runs(monkeypatch, [10.0], [17774], period)
    with pytest.raises(cost.CostError, match="ring ran"):
        cost.time_reference(tmp_path, 1)
