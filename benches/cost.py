# ---------------------------------------------------------------------------
# cost.py: bench CPU in units of a fixed reference deck
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import sys
import tempfile
import tomllib
from types import SimpleNamespace

from benches import sim
from benches.sweeps import ROOT, printed_figures, simple_table

REFERENCE      = ROOT / "tests" / "cases" / "cost" / "reference.sp"
MODELS         = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
BASELINE       = ROOT / "doc" / "data" / "cost_baseline.json"
GROWN          = ROOT / "doc" / "data" / "cost_grown.toml"
PENDING        = ROOT / "signoff" / "pending"
REPEATS        = 3
RUN_MARGIN     = 1.25      # a bench and corner over its baseline
WHOLE_MARGIN   = 1.5       # the whole run over its baseline
COUNT_SPREAD   = 0.05      # the reference's own counts, run to run
PERIOD_S       = (0.30e-9, 0.37e-9)
COUNTED        = ("newton_iterations", "accepted_points", "equations_max", "router_iterations", "routed_nets")
CORNERS        = ["tt", "ss", "ff"]
COST_HEADER    = ["run", "{commit}, units", "budget", "this run, units", "CPU-seconds", "Newton iterations",
                  "accepted points", "equations, largest deck", "router iterations", "routed nets"]


class CostError(ValueError):
    pass


# ---------------------------------------------------------------- reference deck

def reference_run(folder, index):
    """One run of the reference deck: its CPU-seconds and ngspice's counts."""
    name = f"reference_{index}"
    (folder / name).mkdir(parents=True, exist_ok=True)
    model = folder / name / MODELS.name
    if not model.exists():
        model.symlink_to(MODELS)
    began = sim.children_cpu_s()
    result = sim.run(SimpleNamespace(workdir=folder), name, REFERENCE.read_text(), expect=("period",))
    seconds = sim.children_cpu_s() - began
    period = result.values["period"]
    if not PERIOD_S[0] <= period <= PERIOD_S[1]:
        raise CostError(f"{name}: the ring ran at {period * 1e12:.0f} ps, not the reference deck's 335 ps")
    return {"cpu_s": seconds, **sim.read_counts(result.log)}


def time_reference(folder, repeats=REPEATS):
    """CPU-seconds of the reference deck, the mean of repeats runs one after another."""
    if not MODELS.is_file():
        raise CostError(f"missing {MODELS}")
    runs = [reference_run(pathlib.Path(folder), index) for index in range(repeats)]
    for key in ("iterations", "points", "equations"):
        values = [run[key] for run in runs]
        if max(values) > (1 + COUNT_SPREAD) * min(values):
            raise CostError(f"the reference deck's {key} moved from run to run: {values}")
    seconds = [run["cpu_s"] for run in runs]
    return {"cpu_s": sum(seconds) / len(seconds), "runs": seconds, "iterations": runs[0]["iterations"],
            "points": runs[0]["points"], "equations": runs[0]["equations"]}


def reference_seconds(before, after):
    """The reference's CPU-seconds for a run: the mean of its timings before and after the benches."""
    for name, timing in (("before", before), ("after", after)):
        seconds = timing.get("cpu_s") if isinstance(timing, dict) else None
        if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds <= 0:
            raise CostError(f"no CPU time in the reference timing {name} the benches")
    if before["iterations"] != after["iterations"] or before["points"] != after["points"]:
        raise CostError("the reference deck ran differently before and after the benches")
    return (before["cpu_s"] + after["cpu_s"]) / 2


# ---------------------------------------------------------------- bench runs

def bench_runs(folder):
    """CPU-seconds and counts of every bench run under a sign-off run's folder, by run folder.

    A run that printed no cpu_s stopped before its end, and raises.
    """
    printed = printed_figures(folder)
    if not printed:
        raise CostError(f"{folder}: no bench log")
    runs = {}
    for name, figures in printed.items():
        if not math.isfinite(figures.get("cpu_s", math.nan)):
            raise CostError(f"{name}: the bench printed no cpu_s")
        runs[name] = {key: figures[key] for key in ("cpu_s",) + COUNTED if key in figures}
    return runs


def units(runs, seconds):
    """Each run's CPU over the reference's."""
    if not seconds > 0:
        raise CostError("the reference took no CPU time")
    return {name: run["cpu_s"] / seconds for name, run in runs.items()}


def judge(measured, baseline, grown=None):
    """Runs over budget, runs without one and budgeted runs that did not run, and the whole run's figure.

    measured and baseline hold reference units by run folder, and grown the
    figures of runs whose decks grew after the baseline, which stand in for
    theirs. A run's budget is its figure times RUN_MARGIN; the whole run's
    stays the baseline's sum times WHOLE_MARGIN.
    """
    if not baseline:
        raise CostError("the baseline holds no run")
    figures = dict(baseline, **(grown or {}))
    budgets = {name: value * RUN_MARGIN for name, value in figures.items()}
    over = {name: (value, budgets[name]) for name, value in measured.items()
            if name in budgets and value > budgets[name]}
    unbudgeted = sorted(set(measured) - set(budgets))
    missing = sorted(set(budgets) - set(measured))
    whole = (sum(measured.values()), sum(baseline.values()) * WHOLE_MARGIN)
    return {"over": over, "unbudgeted": unbudgeted, "missing": missing, "whole": whole, "budgets": budgets}


def pending_keys(path=PENDING):
    """Keys of the pending list with their reasons."""
    keys = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        keys[key] = reason.strip()
    return keys


def failures(verdict, pending):
    """Lines of every miss, each marked as pending where signoff/pending lists it as cost:RUN."""
    lines, failed = [], False
    misses = [(f"cost:{name}", f"{name}: {value:.2f} units, budget {budget:.2f}")
              for name, (value, budget) in sorted(verdict["over"].items())]
    misses += [(f"cost:{name}", f"{name}: no budget in the baseline") for name in verdict["unbudgeted"]]
    misses += [(f"cost:{name}", f"{name}: in the baseline, but did not run") for name in verdict["missing"]]
    value, budget = verdict["whole"]
    if value > budget:
        misses.append(("cost:whole_run", f"whole run: {value:.1f} units, budget {budget:.1f}"))
    for key, text in misses:
        listed = key in pending
        failed |= not listed
        lines.append(f"{'pending' if listed else 'over'}  {text}")
    return lines, failed


# ---------------------------------------------------------------- report

def run_label(name):
    """Sort key and table label of a run folder: benches before faults, then by bench and corner."""
    parts = name.split("/")
    if len(parts) < 3 or parts[-3] != "spec" or parts[-1] not in CORNERS:
        raise CostError(f"{name}: not a bench's run folder")
    bench, corner = parts[-2], parts[-1]
    fault = parts[1] if parts[0] == "faults" else ""
    label = f"fault {fault}, {bench} {corner}" if fault else f"{bench} {corner}"
    return (bool(fault), fault, bench, CORNERS.index(corner)), label


def count(value):
    return "" if value is None else f"{value:.0f}"


def whole_count(runs, key):
    values = [run[key] for run in runs.values() if key in run]
    if not values:
        return None
    # equations and nets are the whole run's largest; the other counts add up
    return max(values) if key in ("equations_max", "routed_nets") else sum(values)


def cost_lines(record):
    """Header and lines of each run's cost in reference units against its budget, and the whole run."""
    runs, baseline, budgets = record["runs"], record["baseline"], record["budgets"]
    grown = record.get("grown", {})
    header = [cell.format(commit=baseline["commit"]) for cell in COST_HEADER]
    lines = []
    for _, label, name in sorted(run_label(name) + (name,) for name in set(runs) | set(budgets)):
        base, limit = baseline["units"].get(name), budgets.get(name)
        budget = ["" if base is None else f"{base:.2f}", "" if limit is None else f"{limit:.2f}"]
        if name in grown:
            budget[1] += f" (grown, note {grown[name]['note']})"
        if name not in runs:
            lines.append([label] + budget + ["did not run"] + [""] * (1 + len(COUNTED)))
            continue
        run = runs[name]
        lines.append([label] + budget + [f"{run['units']:.2f}", count(run["cpu_s"])]
                     + [count(run.get(key)) for key in COUNTED])
    base_sum = sum(baseline["units"].values())
    lines.append(["whole run", f"{base_sum:.1f}", f"{base_sum * WHOLE_MARGIN:.1f}",
                  f"{sum(run['units'] for run in runs.values()):.1f}"]
                 + [count(whole_count(runs, key)) for key in ("cpu_s",) + COUNTED])
    return header, lines


def read_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CostError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CostError(f"{path} is garbled: {error}") from None


def read_baseline(path=BASELINE):
    data = read_json(path)
    runs = data.get("units")
    if not isinstance(runs, dict) or not runs or not all(
            isinstance(value, (int, float)) and value > 0 for value in runs.values()):
        raise CostError(f"{path}: no reference units by run")
    return data


def read_grown(path=GROWN):
    """Figures of runs whose decks grew after the baseline, each with the run and note that give it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CostError(f"missing {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("run", [])
    except tomllib.TOMLDecodeError as error:
        raise CostError(f"{path} is garbled: {error}") from None
    grown = {}
    for entry in entries:
        name, units = entry.get("name"), entry.get("units")
        if not isinstance(name, str) or not isinstance(units, (int, float)) or not units > 0:
            raise CostError(f"{path}: an entry without a run or its units")
        if not all(isinstance(entry.get(key), str) and entry[key] for key in ("commit", "note", "reason")):
            raise CostError(f"{path}: {name} names no commit, note or reason")
        if name in grown:
            raise CostError(f"{path}: {name} twice")
        grown[name] = entry
    return grown


def report(folder, before, after, record, baseline=BASELINE, pending=PENDING, grown=GROWN):
    """Print the cost table and the misses, write the record; True when every miss is pending."""
    seconds = reference_seconds(read_json(before), read_json(after))
    runs = bench_runs(folder)
    measured = units(runs, seconds)
    base = read_baseline(baseline)
    changes = read_grown(grown)
    verdict = judge(measured, base["units"], {name: entry["units"] for name, entry in changes.items()})
    record_data = {
        "reference_s": {"before": read_json(before)["cpu_s"], "after": read_json(after)["cpu_s"], "mean": seconds},
        "runs": {name: dict(runs[name], units=measured[name]) for name in runs},
        "baseline": base, "budgets": verdict["budgets"], "grown": changes,
        "whole": list(verdict["whole"]),
    }
    print(f"cost in reference units of {REFERENCE.relative_to(ROOT)} ({seconds:.2f} CPU-seconds a run), budget "
          f"{RUN_MARGIN:g} times the baseline of commit {base['commit']} a run, or the figure of a run whose deck "
          f"grew since, and {WHOLE_MARGIN:g} times the baseline's sum in all")
    print(simple_table(*cost_lines(record_data)))
    for name, entry in sorted(changes.items()):
        print(f"grown  {name}: {entry['units']:.2f} units in the run of commit {entry['commit']}, "
              f"Design failures, note {entry['note']}")
    lines, failed = failures(verdict, pending_keys(pending))
    for line in lines:
        print(line)
    print(f"cost {'FAIL' if failed else 'met'}: whole run {verdict['whole'][0]:.1f} of {verdict['whole'][1]:.1f} "
          f"units, {len(verdict['over'])} run(s) over budget")
    pathlib.Path(record).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(record).write_text(json.dumps(dict(record_data, failed=failed), indent=1) + "\n")
    return not failed


def baseline(folder, before, after, commit, output=BASELINE):
    """Write the baseline file from one whole run of the baseline commit."""
    seconds = reference_seconds(read_json(before), read_json(after))
    measured = units(bench_runs(folder), seconds)
    pathlib.Path(output).write_text(json.dumps({
        "generated": "by python3 -m benches.cost baseline, from a whole sign-off run of the commit below "
                     "timed between two runs of the reference deck",
        "commit": commit, "reference_s": seconds, "units": {name: round(value, 4) for name, value in measured.items()},
    }, indent=1) + "\n")


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cost")
    commands = parser.add_subparsers(dest="command", required=True)
    timing = commands.add_parser("reference", help="time the reference deck")
    timing.add_argument("output")
    timing.add_argument("--repeats", type=int, default=REPEATS)
    for name in ("report", "baseline"):
        command = commands.add_parser(name)
        command.add_argument("folder")
        command.add_argument("--before", required=True)
        command.add_argument("--after", required=True)
        if name == "report":
            command.add_argument("--record", required=True)
            command.add_argument("--baseline", default=str(BASELINE))
            command.add_argument("--grown", default=str(GROWN))
        else:
            command.add_argument("--commit", required=True)
            command.add_argument("--output", default=str(BASELINE))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "reference":
            with tempfile.TemporaryDirectory() as folder:
                timing = time_reference(folder, arguments.repeats)
            pathlib.Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(arguments.output).write_text(json.dumps(timing) + "\n")
            print(f"reference deck: {timing['cpu_s']:.2f} CPU-seconds a run "
                  f"({', '.join(f'{value:.2f}' for value in timing['runs'])})")
        elif arguments.command == "report":
            if not report(arguments.folder, arguments.before, arguments.after, arguments.record, arguments.baseline,
                          grown=arguments.grown):
                return 1
        else:
            baseline(arguments.folder, arguments.before, arguments.after, arguments.commit, arguments.output)
    except (CostError, sim.SimError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
