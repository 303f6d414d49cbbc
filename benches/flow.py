# ---------------------------------------------------------------------------
# flow.py: stock flow on the logic, slack and routing of the result
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from benches import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("asap7") / "qpll_logic" / "base"
CORNERS = ("slow", "fast")
TIMING_RESULTS = ("setup_slack_ps", "hold_slack_ps", "power_w", "cells", "area_um2", "core_um2")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- readers

def read_results(text, source):
    """Values of the "result NAME VALUE" lines that timing.tcl prints."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FlowError(f"{source}: garbled line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{source}: garbled line {line!r}") from None
        if not math.isfinite(value) or abs(value) > 1e30:
            raise FlowError(f"{source}: {fields[1]} is {fields[2]}, no path was timed")
        values[fields[1]] = value
    missing = [name for name in TIMING_RESULTS if name not in values]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return values


def finished_route(log_text):
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed router did not finish")


def route_violations(log_text, report_text):
    """Violations left by the detailed router's last iteration.

    The count in the router's log must agree with the entries of its DRC
    report, which the router rewrites at every run.
    """
    finished_route(log_text)
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no count of violations")
    if not counts[-1].isdigit():
        raise FlowError(f"garbled count of violations {counts[-1]!r}")
    count = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if entries != count:
        raise FlowError(f"the router's log gives {count} violations, its report {entries}")
    return count


def router_iterations(log_text):
    """Iterations the detailed router ran, its guides and stubborn tiles passes included."""
    finished_route(log_text)
    heads = re.findall(r"^\[INFO DRT-0195\](.*)$", log_text, re.MULTILINE)
    if not heads:
        raise FlowError("the detailed router's log has no iterations")
    for number, head in enumerate(heads):
        match = re.fullmatch(r" Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.\s*", head)
        if not match:
            raise FlowError(f"garbled iteration {head.strip()!r}")
        if int(match.group(1)) != number:
            raise FlowError(f"the router's iteration {number} is logged as {head.strip()!r}")
    return len(heads)


def routed_nets(log_text):
    """Nets of the design as the detailed router read it before routing.

    One-pin nets are counted too, so the global router's count of routed
    nets in its own log is a few lower.
    """
    finished_route(log_text)
    counts = re.findall(r"^Number of nets:\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"the detailed router's log has {len(counts)} counts of nets, not one")
    if not counts[0].isdigit():
        raise FlowError(f"garbled count of nets {counts[0]!r}")
    if int(counts[0]) == 0:
        raise FlowError("the detailed router read no nets")
    return int(counts[0])


def slack_figures(results):
    """Worst setup and hold slack over the corners and at each, in ns."""
    figures = {
        "setup_slack_ns": 1e-3 * min(values["setup_slack_ps"] for values in results.values()),
        "hold_slack_ns": 1e-3 * min(values["hold_slack_ps"] for values in results.values()),
    }
    for corner, values in results.items():
        figures[f"setup_slack_{corner}_ns"] = 1e-3 * values["setup_slack_ps"]
        figures[f"hold_slack_{corner}_ns"] = 1e-3 * values["hold_slack_ps"]
    return figures


def power_figures(results):
    """Power of each corner at the flow's default activities, in mW."""
    return {f"power_{corner}_mw": 1e3 * values["power_w"] for corner, values in results.items()}


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- runs

def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                              env=dict(os.environ, **(env or {})))
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited {done.returncode}, see {log}")
    return read_file(log)


def corner_libraries(folder):
    """Liberty files of each corner, as the flow's settings give them."""
    text = run([str(FLOW / "run.sh")] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
               folder / "libraries.log", {"FLOW_WORK_HOME": str(WORK)})
    libraries = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES:(.*)$", text, re.MULTILINE)
        if not match or not match.group(1).split():
            raise FlowError(f"the flow gives no Liberty files for corner {corner}")
        libraries[corner] = match.group(1).split()
    return libraries


def time_corner(folder, corner, libraries):
    results = WORK / "results" / STAGE
    log = folder / f"timing_{corner}.log"
    text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "timing.tcl")], log, {
        "FLOW_LIBS": " ".join(libraries),
        "FLOW_ODB": str(results / "6_final.odb"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW / "constraint.sdc"),
    })
    return read_results(text, log.name)


def bench(folder):
    # Every run starts from an empty work folder, so make never reuses a stage.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run([str(FLOW / "run.sh")], folder / "flow.log", {"FLOW_WORK_HOME": str(WORK)})

    libraries = corner_libraries(folder)
    for path in (WORK / "results" / STAGE / "6_final.odb", WORK / "results" / STAGE / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    results = {corner: time_corner(folder, corner, libraries[corner]) for corner in CORNERS}

    route_log = read_file(WORK / "logs" / STAGE / "5_2_route.log")
    violations = route_violations(route_log, read_file(WORK / "reports" / STAGE / "5_route_drc.rpt"))

    figures = dict(slack_figures(results), route_violations=violations,
                   router_iterations=router_iterations(route_log), routed_nets=routed_nets(route_log))
    figures["cells"] = int(results["slow"]["cells"])
    figures["area_um2"] = results["slow"]["area_um2"]
    figures["core_area_um2"] = results["slow"]["core_um2"]
    figures.update(power_figures(results))
    figures["cpu_s"] = sim.bench_cpu_s()
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = bench(folder)
    except (FlowError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


if __name__ == "__main__":
    main()
