# ---------------------------------------------------------------------------
# datasheet.py: result tables of the last whole sign-off run
# ---------------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import re
import tomllib

from benches import cost
from benches.sweeps import ROOT, printed_figures, read_table, read_values, simple_table

RUN_FOLDER  = pathlib.Path("build/signoff/qpll")
RUN_RECORD  = pathlib.Path("build/ci/run.json")
COST_RECORD = pathlib.Path("build/ci/cost.json")
DATA_FILE   = ROOT / "doc" / "data" / "signoff_run.json"
LIMITS      = ROOT / "signoff" / "qpll.limits.toml"
CONFIG      = ROOT / "signoff" / "qpll.toml"
PENDING     = ROOT / "signoff" / "pending"
CORNERS     = ["tt", "ss", "ff"]

SOURCES = ("model against schematic", "schematic", "model")
BENCH_SOURCE = {"logic": "RTL", "flow": "routed logic"}


# ---------------------------------------------------------------- inputs

def rows_of(path):
    return tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])


def source_of(row):
    """Where a row's figure comes from, as its own description says."""
    bench = row["figure"].split(".", 1)[0]
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    # the last part of the parentheses closing the text or a clause before a
    # semicolon, as in "(settling run, schematic)"
    for match in reversed(list(re.finditer(r"\(([^()]*)\)\s*(?:;|$)", row.get("about", "")))):
        if match.group(1).split(",")[-1].strip() in SOURCES:
            return match.group(1).split(",")[-1].strip()
    raise ValueError(f"row {row['name']}: its description names no source")


def worst(row, figures):
    """The figure nearest to failing a row: the largest under a max, the smallest over a min."""
    if not figures:
        return None
    if "max" in row and "min" in row:
        return min(figures, key=lambda value: min(row["max"] - value, value - row["min"]))
    if "max" in row:
        return max(figures)
    if "min" in row:
        return min(figures)
    raise ValueError(f"row {row['name']}: no limit")


def fault_items(report):
    faults = report.get("checks", {}).get("faults")
    if faults is None:
        raise ValueError("report.json: no faults check")
    return [{"name": item["name"], "status": item["status"], "text": item["text"]} for item in faults["items"]]


def cost_record(path):
    """The cost record that benches.cost report wrote for the run."""
    try:
        record = cost.read_json(path)
    except cost.CostError as error:
        raise ValueError(str(error)) from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a cost record")
    runs, baseline = record.get("runs"), record.get("baseline")
    if not isinstance(runs, dict) or not runs:
        raise ValueError(f"{path}: no runs")
    for name, run in runs.items():
        for key in ("units", "cpu_s"):
            if not isinstance(run, dict) or not isinstance(run.get(key), (int, float)):
                raise ValueError(f"{path}: run {name} has no {key}")
    if not isinstance(baseline, dict) or "commit" not in baseline:
        raise ValueError(f"{path}: no baseline commit")
    if not isinstance(baseline.get("units"), dict):
        raise ValueError(f"{path}: no baseline units")
    if not isinstance(record.get("budgets"), dict):
        raise ValueError(f"{path}: no budgets")
    if not isinstance(record.get("reference_s"), dict) or "mean" not in record["reference_s"]:
        raise ValueError(f"{path}: no reference_s mean")
    return record


def collect(folder=RUN_FOLDER, record=RUN_RECORD, cost_file=COST_RECORD, limits=LIMITS, config=CONFIG):
    """One whole run's figures, verdicts, cost and faults. Raises ValueError where a part is missing."""
    folder, record = pathlib.Path(folder), pathlib.Path(record)
    for path in (folder / "report.json", folder / "spec" / "values.csv", folder / "spec" / "table.md", record):
        if not path.is_file():
            raise ValueError(f"{path}: missing")
    report = json.loads((folder / "report.json").read_text())
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise ValueError(f"report.json: verdict {report.get('verdict')!r} is not that of a whole run")
    run = json.loads(record.read_text())
    for key in ("commit", "started", "minutes", "cores"):
        if key not in run:
            raise ValueError(f"{record}: no {key}")

    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    locked = {row["name"] for row in rows_of(limits)}
    rows = []
    for row in rows_of(limits) + [row for row in rows_of(config) if row["name"] not in locked]:
        # table lines name a row by its words, and two rows may share them
        line = next((line for line in table if line["about"] == (row.get("about") or row["name"])), None)
        if line is None:
            raise ValueError(f"table.md: no line for row {row['name']}")
        table.remove(line)
        points = values.get(row["name"], [])
        by_corner = {}
        for corner in row.get("corners", CORNERS):
            at_corner = [value for value, where, _, _ in points if where.split()[0] == corner]
            by_corner[corner] = worst(row, at_corner)
        rows.append({
            "row": row["name"], "figure": row["figure"], "locked": row["name"] in locked,
            "max": row.get("max"), "min": row.get("min"), "unit": row.get("unit", ""),
            "corners": row.get("corners", CORNERS), "stretch": bool(row.get("stretch")),
            "source": source_of(row), "by_corner": by_corner, "status": line["status"],
        })
    return {"run": run, "verdict": report["verdict"], "rows": rows, "printed": printed_figures(folder),
            "faults": fault_items(report), "cost": cost_record(cost_file)}


# ---------------------------------------------------------------- tables

def number(value):
    if value is None:
        return ""
    if math.isnan(value):
        return "nan"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {number(row['min'])}{unit}")
    if row["max"] is not None:
        parts.append(f"at most {number(row['max'])}{unit}")
    text = ", ".join(parts)
    if row["corners"] != CORNERS:
        text += f", {' '.join(row['corners'])}"
    return text + (", stretch" if row["stretch"] else "")


def status_text(row, pending):
    key = f"qpll:spec:{row['row']}"
    words = row["status"].replace(" on the schematic", "")
    return f"{words}, pending" if key in pending else words


def result_lines(data, locked, pending):
    lines = []
    for row in data["rows"]:
        if row["locked"] != locked:
            continue
        bench = row["figure"].split(".", 1)[0]
        lines.append([row["row"], limit_text(row)] + [number(row["by_corner"].get(corner)) for corner in CORNERS]
                     + [bench if bench == row["source"] else f"{bench}, {row['source']}", status_text(row, pending)])
    return lines


def cost_table(data):
    """Header and lines of each run's cost in reference units against its budget, and the whole run."""
    if "cost" not in data:
        raise ValueError("the run data holds no cost record; collect the run again")
    return cost.cost_lines(data["cost"])


def start_lines(data):
    """Band and code that the loop bench's own calibration picked, and the start error, at each corner."""
    lines = []
    for corner in CORNERS:
        figures = data["printed"].get(f"spec/loop/{corner}")
        if figures is None:
            raise ValueError(f"no loop run at {corner}")
        try:
            lines.append([corner] + [f"{figures[f'band_n{n}']:.0f}, {figures[f'code_n{n}']:.0f}" for n in (19, 12)]
                         + [f"{figures['start_freq_error_pct']:+.2f}%"])
        except KeyError as missing:
            raise ValueError(f"loop run at {corner}: {missing} not printed") from None
    return lines


def quad_lines(data):
    """Spacing error and duty cycle of each output at the PHY load, worst over the seeds, at each corner."""
    names = ["spacing_error_deg", "systematic_error_deg"] + [f"duty_{output}_pct" for output in QUAD_OUTPUTS]
    lines = []
    for corner in CORNERS:
        figures = data["printed"].get(f"spec/quad/{corner}")
        if figures is None:
            raise ValueError(f"no quad run at {corner}")
        if missing := [name for name in names if name not in figures]:
            raise ValueError(f"quad run at {corner}: {', '.join(missing)} not printed")
        lines.append([corner] + [f"{figures[name]:.2f}" for name in names[:2]]
                     + [f"{figures[name]:.1f}" for name in names[2:]])
    return lines


def flow_lines(data):
    """Slack, routing, size and power of the routed logic, from the flow bench's one run."""
    figures = data["printed"].get("spec/flow/tt")
    if figures is None:
        raise ValueError("no flow run")
    names = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
             "power_slow_mw", "power_fast_mw", "route_violations", "cells", "area_um2", "core_area_um2"]
    if missing := [name for name in names if name not in figures]:
        raise ValueError(f"flow run: {', '.join(missing)} not printed")
    return [
        ["setup slack, ns", f"{figures['setup_slack_slow_ns']:.3f}", f"{figures['setup_slack_fast_ns']:.3f}"],
        ["hold slack, ns", f"{figures['hold_slack_slow_ns']:.3f}", f"{figures['hold_slack_fast_ns']:.3f}"],
        ["power, mW", f"{figures['power_slow_mw']:.3f}", f"{figures['power_fast_mw']:.3f}"],
        ["routing violations", f"{figures['route_violations']:.0f}", ""],
        ["cells", f"{figures['cells']:.0f}", ""],
        ["cell area, um2", f"{figures['area_um2']:.1f}", ""],
        ["core area, um2", f"{figures['core_area_um2']:.0f}", ""],
    ]


def fault_lines(data):
    return [[item["name"], item["status"], item["text"]] for item in data["faults"]]


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def run_sentence(data):
    run = data["run"]
    return (f"generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of "
            f"the whole sign-off run made by .ci/run on commit {run['commit']} (started {run['started']}, "
            f"{run['minutes']:.1f} minutes on {run['cores']} cores, SIGNOFF {data['verdict']})")


# ---------------------------------------------------------------- documents

RESULT_HEADER = ["row", "limit", "tt", "ss", "ff", "bench, source", "status"]
FAULT_HEADER  = ["fault", "check", "signoff says"]
QUAD_OUTPUTS  = ("clk0", "clk90", "clk180", "clk270")
QUAD_HEADER   = ["corner", "spacing error, deg", "systematic, deg"] + [f"duty {name}, %" for name in QUAD_OUTPUTS]
FLOW_HEADER   = ["routed logic", "slow", "fast"]
START_HEADER  = ["corner", "N = 19 band, code", "N = 12 band, code", "worst start error"]


def sections(data, pending):
    return {
        "results": (RESULT_HEADER, result_lines(data, True, pending)),
        "own rows": (RESULT_HEADER, result_lines(data, False, pending)),
        "start codes": (START_HEADER, start_lines(data)),
        "quadrature": (QUAD_HEADER, quad_lines(data)),
        "flow": (FLOW_HEADER, flow_lines(data)),
        "cpu": cost_table(data),
        "faults": (FAULT_HEADER, fault_lines(data)),
    }


def splice(text, name, body, comment):
    begin, end = comment(f"generated {name} begin"), comment(f"generated {name} end")
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"markers of the generated {name} are missing or repeated")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def report(data_file=DATA_FILE, datasheet=ROOT / "doc" / "datasheet.rst", readme=ROOT / "README.md",
           pending_file=PENDING):
    data = json.loads(pathlib.Path(data_file).read_text())
    pending = cost.pending_keys(pending_file)
    tables = sections(data, pending)
    sentence = run_sentence(data)

    text = pathlib.Path(datasheet).read_text()
    for name, (header, lines) in tables.items():
        body = f"This table is {sentence}.\n\n{simple_table(header, lines)}"
        text = splice(text, name, body, lambda words: f".. {words}")
    listed = "\n".join(f"- ``{key}``: {reason}" for key, reason in pending.items()) or "The list is empty."
    body = f"This list is generated by ``python3 -m benches.datasheet report`` from signoff/pending.\n\n{listed}"
    text = splice(text, "pending", body, lambda words: f".. {words}")
    pathlib.Path(datasheet).write_text(text)

    text = pathlib.Path(readme).read_text()
    for name in ("results", "own rows", "start codes", "quadrature", "flow", "cpu"):
        header, lines = tables[name]
        body = f"This table is {sentence.replace('``', '`')}.\n\n{markdown_table(header, lines)}"
        text = splice(text, name, body, lambda words: f"<!-- {words} -->")
    pathlib.Path(readme).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("collect", help="record the last whole run in doc/data/signoff_run.json")
    take.add_argument("folder", nargs="?", default=str(RUN_FOLDER))
    take.add_argument("--record", default=str(RUN_RECORD))
    take.add_argument("--cost", default=str(COST_RECORD))
    commands.add_parser("report", help="regenerate the tables of doc/datasheet.rst and README.md")
    args = parser.parse_args(argv)
    if args.command == "collect":
        data = collect(args.folder, args.record, args.cost)
        DATA_FILE.write_text(json.dumps(data, indent=1) + "\n")
    else:
        report()


if __name__ == "__main__":
    main()
