# ---------------------------------------------------------------------------
# sweeps.py: benches at range crossings and doubled wire loads
# ---------------------------------------------------------------------------
import argparse
import csv
import datetime
import glob
import json
import os
import pathlib
import re
import shlex
import signal
import subprocess
import sys
import threading
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/qpll.toml"
DATA   = ROOT / "doc" / "data"
RUNS   = pathlib.Path("build/sweeps")
GENERATOR = "benches/sweeps.py"

# ngspice processes each bench keeps running at once (its own pool)
SLOTS      = {"osc": 2, "divider": 1, "bandsel": 1, "pfdcp": 2, "model": 2, "loop": 2}
SLOT_LIMIT = 3
TIMEOUT_S  = 150 * 60

# Environment a bench needs at the crossings (the wire-load runs take the whole bench)
BENCH_ENV = {"loop": {"LOOP_RUN": "cycles"}}

# Rows that a bench's sweep mode does not make (the cycles mode has no settling run)
MODE_ABSENT = {"loop": {"lock_typical", "lock", "lock_settled", "release_low"}}

# Sets of runs: case -> (corner, --at settings)
CROSSINGS = {
    "slow_cold":     ("ss", ["temp=-40"]),
    "fast_hot_low":  ("ff", ["temp=110", "vdd=0.665"]),
    "passives_low":  ("ss", ["rfac=0.85", "cfac=0.90"]),
    "passives_high": ("ff", ["rfac=1.15", "cfac=1.10"]),
}
CROSSING_BENCHES = ["osc", "divider", "bandsel", "pfdcp", "model", "loop"]
WIRE_CORNERS     = ["tt", "ss", "ff"]
WIRE_BENCHES     = ["osc", "divider", "bandsel", "pfdcp", "model", "loop"]

# Tracked paths whose edits change what a run simulates
DESIGN_PATHS = ["xschem", "spice", "benches", "model", "signoff"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$")


# ---------------------------------------------------------------- configuration

def config_rows(root=ROOT, config=CONFIG):
    """Rows of the configuration and its includes, in the order signoff reads them."""
    rows, seen = [], set()

    def read(path):
        path = (root / path).resolve()
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include)
        for row in data.get("spec", []):
            rows.append(row)

    read(config)
    return rows


def bench_rows(rows, bench):
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench]


def margin(row, figure):
    """Distance of a figure inside its limit (negative outside), worst limit first."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - figure)
    if "min" in row:
        distances.append(figure - row["min"])
    return min(distances) if distances else None


# ---------------------------------------------------------------- collection

def read_values(path):
    """values.csv of signoff: row -> list of (value, where, unit, netlist)."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise ValueError(f"{path}:{number}: {len(line)} fields")
            row, where, value, unit, netlist = line
            values.setdefault(row, []).append((float(value), where, unit, netlist))
    return values


def read_table(path):
    """table.md of signoff: list of its lines as dicts, in order."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise ValueError(f"{path}: no signoff table header")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"{path}:{number}: {len(cells)} columns")
        keys = ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"]
        entries.append(dict(zip(keys, cells)))
    return entries


def log_figures(log):
    """Every 'name = number' line of one bench log."""
    figures = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        if match := FIGURE_LINE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_figures(folder, bench):
    """Every 'name = number' line each bench log printed, with cpu_s, by log."""
    logs = sorted(glob.glob(str(folder / "spec" / bench / "**" / "command.log"), recursive=True))
    return {str(pathlib.Path(log).relative_to(folder)): log_figures(log) for log in logs}


def printed_figures(folder):
    """Every 'name = number' line that each bench log printed, by its run folder under the run."""
    return {str(log.parent.relative_to(folder)): log_figures(log)
            for log in sorted(pathlib.Path(folder).rglob("command.log"))}


def collect(folder, bench, rows, absent=()):
    """Figures and signoff's verdicts of one run folder. Raises ValueError where output is missing.

    Rows named in absent may lack a figure; they are kept with verdict 'not made in this mode'.
    """
    folder = pathlib.Path(folder)
    spec = folder / "spec"
    if not (spec / "values.csv").is_file() or not (spec / "table.md").is_file():
        raise ValueError(f"{spec}: no values.csv or table.md")
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")

    # table lines name a row by its words; the rows keep the configuration's order
    pending = [row for row in bench_rows(rows, bench)]
    out = []
    for line in table:
        match = next((row for row in pending if (row.get("about") or row["name"]) == line["about"]), None)
        if match is None:
            raise ValueError(f"{spec / 'table.md'}: line '{line['about'][:60]}' matches no row of {bench}")
        pending.remove(match)
        points = values.get(match["name"], [])
        entry = {
            "row": match["name"],
            "figure_name": match["figure"],
            "limit": line["limit"],
            "unit": line["unit"],
            "verdict": line["status"],
            "netlist": sorted({point[3] for point in points}),
            "points": [{"where": where, "value": value} for value, where, _, _ in points],
            "where": line["where"],
            "figure": None,
        }
        if line["worst"]:
            at_worst = [value for value, where, _, _ in points if where == line["where"]]
            entry["figure"] = at_worst[0] if len(at_worst) == 1 else float(line["worst"])
        if entry["figure"] is not None:
            entry["margin"] = margin(match, entry["figure"])
        out.append(entry)
    if not out:
        raise ValueError(f"{spec / 'table.md'}: no rows")
    for row in out:
        if row["figure"] is None and row["row"] in absent:
            row["verdict"] = "not made in this mode"
    if missing := [row["row"] for row in out if row["figure"] is None and row["row"] not in absent]:
        raise ValueError(f"no figure for {', '.join(missing)}", out)
    return out


def cpu_of(figures):
    cpu = [log["cpu_s"] for log in figures.values() if "cpu_s" in log]
    return sum(cpu) if cpu else None


# ---------------------------------------------------------------- runs

def git(*args, strip=True):
    output = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return output.strip() if strip else output


def status_paths(porcelain):
    """Paths of the lines of git status --porcelain, whose first three characters are the status."""
    paths = []
    for line in porcelain.splitlines():
        if len(line) < 4 or line[2] != " ":
            raise ValueError(f"garbled status line {line!r}")
        paths.append(line[3:])
    return paths


def design_changes():
    # The status of the first line may start with a space, so the output is not stripped.
    return [path for path in status_paths(git("status", "--porcelain", "--", *DESIGN_PATHS, strip=False))
            if not path.startswith("benches/sweeps.py")]


def command_of(bench, corner, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in at:
        command += ["--at", setting]
    return command + ["--out", str(out)]


def load_average():
    try:
        return round(os.getloadavg()[0], 2)
    except OSError:
        return None


def execute(job, commit, rows):
    """Run one signoff sim and return its data entry; a crash, time-out or missing output is 'failed'."""
    out = RUNS / job["case"] / job["bench"]
    command = command_of(job["bench"], job["corner"], job["at"], out)
    env = dict(os.environ, **job["env"])
    settings = [f"{key}={value}" for key, value in job["env"].items()]
    entry = {
        "kind": job["kind"], "case": job["case"], "bench": job["bench"], "corner": job["corner"], "at": job["at"],
        "env": job["env"], "commit": commit, "folder": str(out), "command": shlex.join(settings + command),
        "started": now(), "load_start": load_average(),
    }
    log = RUNS / job["case"] / f"{job['bench']}.out"
    log.parent.mkdir(parents=True, exist_ok=True)

    # A run that overstays is stopped with its whole process group, ngspice included.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            entry["exit_status"] = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            entry["exit_status"] = None
            entry["failure"] = f"timed out after {TIMEOUT_S} s"
    entry["finished"], entry["load_end"] = now(), load_average()
    entry["stdout"] = str(log)
    entry["signoff_says"] = [line for line in log.read_text(errors="replace").splitlines()
                             if line.startswith(f"{job['bench']} ") or line.startswith("row ")]
    entry = finish(entry, out, rows)
    (RUNS / job["case"] / f"{job['bench']}.json").write_text(json.dumps(entry, indent=1) + "\n")
    return entry


def finish(entry, out, rows):
    """Add the figures and verdicts of a finished run folder to its entry."""
    entry["figures"] = read_figures(ROOT / out, entry["bench"])
    entry["cpu_s"] = cpu_of(entry["figures"])
    moded = entry.get("env") and entry["env"] == BENCH_ENV.get(entry["bench"])
    absent = MODE_ABSENT.get(entry["bench"], set()) if moded else set()
    try:
        entry["rows"] = collect(ROOT / out, entry["bench"], rows, absent)
    except ValueError as error:
        entry["rows"] = error.args[1] if len(error.args) > 1 else []
        entry.setdefault("failure", error.args[0])
    if "failure" not in entry and not any(entry["figures"].values()):
        entry["failure"] = "the bench printed no figures"
    entry["status"] = "failed" if "failure" in entry else "ran"
    return entry


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def weight(job, slots):
    return min(SLOTS.get(job["bench"], 1), slots)


def run_pool(jobs, commit, rows, slots=SLOT_LIMIT):
    """Run the jobs with at most `slots` ngspice processes, merging each result as it lands."""
    lock = threading.Condition()
    state = {"used": 0}
    waiting = list(jobs)
    threads = []

    def work(job):
        try:
            entry = execute(job, commit, rows)
        except Exception as error:
            entry = dict(job, commit=commit, status="failed", failure=f"sweep error: {error!r}", rows=[], figures={})
            entry.pop("data_file")
        with lock:
            merge(job["data_file"], {key_of(job): entry})
            state["used"] -= weight(job, slots)
            lock.notify_all()
        print(f"{key_of(job)}: {entry['status']} {entry.get('failure', '')}".rstrip(), flush=True)

    with lock:
        while waiting:
            job = next((job for job in waiting if state["used"] + weight(job, slots) <= slots), None)
            if job is None:
                lock.wait()
                continue
            waiting.remove(job)
            state["used"] += weight(job, slots)
            print(f"{key_of(job)}: started", flush=True)
            thread = threading.Thread(target=work, args=(job,))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()


def key_of(job):
    return f"{job['case']}/{job['bench']}"


# ---------------------------------------------------------------- data files

def merge(path, entries):
    """Replace the given entries of a data file, keeping every other."""
    path = pathlib.Path(path)
    data = json.loads(path.read_text()) if path.exists() else {}
    data["generator"] = GENERATOR
    data.setdefault("entries", {}).update(entries)
    data["entries"] = dict(sorted(data["entries"].items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


# ---------------------------------------------------------------- jobs

def crossing_jobs(benches):
    common = {"kind": "crossings", "data_file": str(DATA / "crossings.json")}
    return [{**common, "case": case, "bench": bench, "corner": corner, "at": at, "env": BENCH_ENV.get(bench, {})}
            for case, (corner, at) in CROSSINGS.items() for bench in benches]


def wire_jobs(benches, corners, plain=True):
    jobs = []
    for corner in corners:
        for bench in benches:
            common = {"kind": "wire_loads", "data_file": str(DATA / "wire_loads.json"),
                      "bench": bench, "corner": corner, "env": {}}
            jobs.append({**common, "case": f"wire2_{corner}", "at": ["wire_scale=2"]})
            if plain:
                jobs.append({**common, "case": f"wire1_{corner}", "at": []})
    return jobs


def loop_mode_landed():
    """The loop bench knows LOOP_RUN=cycles once its dispatch names that mode."""
    return '"cycles"' in (ROOT / "benches" / "loop.py").read_text()


def sweep(kinds, benches, corners, reuse, slots, allow_changes):
    changes = design_changes()
    if changes and not allow_changes:
        sys.exit(f"uncommitted design changes, commit them first: {', '.join(changes)}")
    commit = git("rev-parse", "--short=7", "HEAD") + "+changes" * bool(changes)
    if "loop" in benches and not loop_mode_landed():
        print("loop: LOOP_RUN=cycles is not in benches/loop.py yet, so the loop bench is not run", flush=True)
        benches = [bench for bench in benches if bench != "loop"]
    jobs = []
    if "crossings" in kinds:
        jobs += crossing_jobs([bench for bench in benches if bench in CROSSING_BENCHES])
    if "wire_loads" in kinds:
        chosen = [bench for bench in benches if bench in WIRE_BENCHES]
        jobs += wire_jobs(chosen, corners, plain=reuse is None)
        if reuse is not None:
            adopt_plain(reuse, chosen, corners, DATA / "wire_loads.json")
    run_pool(jobs, commit, config_rows(), slots)
    report()


def adopt_plain(folder, benches, corners, data_file):
    """Take the wire_scale 1 runs of an earlier sweep from its run folder, with their own records."""
    entries = {}
    for corner in corners:
        for bench in benches:
            record = pathlib.Path(folder) / f"wire1_{corner}" / f"{bench}.json"
            if not record.is_file():
                sys.exit(f"{record}: no record of a wire_scale 1 run to reuse")
            entries[f"wire1_{corner}/{bench}"] = json.loads(record.read_text())
    merge(data_file, entries)


# ---------------------------------------------------------------- report

BEGIN = ".. generated tables begin"
END   = ".. generated tables end"


def number(value, digits=4):
    return "--" if value is None else f"{value:.{digits}g}"


def source_of(row):
    return "model" if row["figure_name"].startswith("model.") else "/".join(row["netlist"]) or "--"


def verdict_word(verdict):
    """signoff's verdict without the netlist, which the tables give in a column of their own."""
    return verdict.removesuffix(" on the schematic")


def simple_table(header, lines):
    """An RST simple table."""
    lines = [[str(cell) for cell in line] for line in lines]
    widths = [max(len(str(row[k])) for row in [header] + lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def crossing_tables(data):
    entries = data.get("entries", {})
    lines = []
    for case in CROSSINGS:
        for bench in CROSSING_BENCHES:
            entry = entries.get(f"{case}/{bench}")
            if entry is None:
                continue
            cpu = number(entry.get("cpu_s"), 3)
            if entry["status"] == "failed":
                lines.append([case, bench, "(run failed)", "--", "--", entry["failure"][:40], cpu, entry["commit"]])
            for row in entry["rows"]:
                lines.append([case, bench, row["row"], f"{number(row['figure'])} {row['unit']}".strip(),
                              source_of(row), verdict_word(row["verdict"]), cpu, entry["commit"]])
    header = ["Case", "Bench", "Row", "Figure", "Source", "Verdict", "CPU s", "Commit"]
    return simple_table(header, lines)


def shown(row):
    """A figure with signoff's verdict, or -- where the run gave none."""
    if row is None:
        return "--"
    return f"{number(row['figure'])} {verdict_word(row['verdict'])}"


def wire_lines(data):
    entries = data.get("entries", {})
    lines = []
    for corner in WIRE_CORNERS:
        for bench in WIRE_BENCHES:
            plain, doubled = entries.get(f"wire1_{corner}/{bench}"), entries.get(f"wire2_{corner}/{bench}")
            if plain is None and doubled is None:
                continue
            sides = [plain or {"rows": []}, doubled or {"rows": []}]
            names = list(dict.fromkeys(row["row"] for side in sides for row in side["rows"]))
            for name in names:
                one, two = (next((row for row in side["rows"] if row["row"] == name), None) for side in sides)
                either = one or two
                moved = two["margin"] - one["margin"] if one and two and "margin" in one and "margin" in two else None
                commits = "/".join(entry["commit"] if entry else "--" for entry in (plain, doubled))
                lines.append([corner, name, either["limit"], shown(one), shown(two),
                              "--" if moved is None else f"{moved:+.3g}", either["unit"], source_of(either), commits])
            for label, entry in (("1x", plain), ("2x", doubled)):
                if entry and entry["status"] == "failed" and not entry["rows"]:
                    lines.append([corner, f"{bench} {label} run failed", "--", "--", "--", "--", "--", "--",
                                  entry["commit"]])
    return lines


def wire_tables(data):
    header = ["Corner", "Row", "Limit", "At 1x", "At 2x", "Margin moved", "Unit", "Source", "Commits 1x/2x"]
    return simple_table(header, wire_lines(data))


def failed_runs(data):
    """A list of the failed runs with signoff's first line on each."""
    failed = [(key, entry) for key, entry in data.get("entries", {}).items() if entry["status"] == "failed"]
    if not failed:
        return "No run failed."
    lines = ["These runs failed, each with the first line that signoff printed on it:", ""]
    for key, entry in failed:
        said = (entry.get("signoff_says") or [entry.get("failure", "")])[0].split("; see ")[0]
        said = said if len(said) <= 200 else said[:197] + "..."
        lines.append(f"- ``{key}`` at commit {entry['commit']}: {said}")
    return "\n".join(lines)


def splice(path, table, words):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path}: no '{BEGIN}' and '{END}' markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = f"{BEGIN}\n\n{words}\n\n{table}\n\n{END}"
    path.write_text(head + body + tail)


def report(data_dir=DATA, doc_dir=ROOT / "doc"):
    note = f"This table is generated by ``python3 -m {GENERATOR[:-3].replace('/', '.')} report`` from ``doc/data/{{}}``."
    for data_name, doc_name, tables in (("crossings.json", "corners.rst", crossing_tables),
                                        ("wire_loads.json", "wire_loads.rst", wire_tables)):
        data_path, doc_path = pathlib.Path(data_dir) / data_name, pathlib.Path(doc_dir) / doc_name
        if data_path.exists() and doc_path.exists():
            data = json.loads(data_path.read_text())
            splice(doc_path, tables(data) + "\n\n" + failed_runs(data), note.format(data_name))


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("kinds", nargs="+", choices=["crossings", "wire_loads"])
    run.add_argument("--benches", nargs="*", default=None)
    run.add_argument("--corners", nargs="*", default=WIRE_CORNERS)
    run.add_argument("--reuse", help="sweep folder (build/sweeps) whose wire_scale 1 runs and records are taken")
    run.add_argument("--slots", type=int, default=SLOT_LIMIT)
    run.add_argument("--allow-changes", action="store_true")
    commands.add_parser("report")
    args = parser.parse_args(argv)
    if args.command == "report":
        report()
        return
    benches = args.benches or list(dict.fromkeys(CROSSING_BENCHES + WIRE_BENCHES))
    if unknown := [bench for bench in benches if bench not in SLOTS]:
        parser.error(f"unknown bench {', '.join(unknown)}")
    sweep(args.kinds, benches, args.corners, args.reuse, args.slots, args.allow_changes)


if __name__ == "__main__":
    main()
