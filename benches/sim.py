# ---------------------------------------------------------------------------
# sim.py: corner setup and ngspice runs for the benches
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# Log lines that void a run. ngspice can exit 0 after any of them.
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix|.*aborted|"
    r".*no such vector|.*could not find|.*unknown (subckt|model|parameter)|"
    r".*undefined (parameter|subcircuit)|.*\bmeas(ure)?\b.*fail|.*fatal)",
    re.IGNORECASE,
)
# Known harmless lines that the pattern above would catch
BENIGN = re.compile(r"(error\s*=\s*0|reltol|abstol|vntol|chgtol)", re.IGNORECASE)

# ngspice's own counters, printed by 'rusage all' at the end of each deck's control block
COUNTERS = {"iterations": "Total iterations", "points": "Accepted timepoints", "equations": "Circuit Equations"}


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rfac: float
    cfac: float
    wire_scale: float
    header: pathlib.Path
    netlist: pathlib.Path
    workdir: pathlib.Path

    @classmethod
    def from_env(cls):
        need = ["CORNER", "PROCESS", "VDD", "TEMP", "RFAC", "CFAC", "WIRE_SCALE",
                "HEADER", "NETLIST", "DIR"]
        missing = [k for k in need if not os.environ.get("SIGNOFF_" + k)]
        if missing:
            raise SimError("signoff environment incomplete: " + ", ".join("SIGNOFF_" + k for k in missing))
        env = {k: os.environ["SIGNOFF_" + k] for k in need}
        corner = cls(
            name=env["CORNER"], process=env["PROCESS"],
            vdd=float(env["VDD"]), temp=float(env["TEMP"]),
            rfac=float(env["RFAC"]), cfac=float(env["CFAC"]),
            wire_scale=float(env["WIRE_SCALE"]),
            header=pathlib.Path(env["HEADER"]), netlist=pathlib.Path(env["NETLIST"]),
            workdir=pathlib.Path(env["DIR"]),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimError(f"missing {path}")
        corner.workdir.mkdir(parents=True, exist_ok=True)
        return corner

    def leaf_cells(self):
        text = self.netlist.read_text()
        return set(re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


# Clock and control driver of the benches: real edges and a real source
# impedance in front of every block input.
DRIVER = """
.subckt bench_driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=3 l=20n
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=6 l=20n
Nn2 out mid vss vss nmos_lvt nfin=4 l=20n
.ends bench_driver
"""


def static_level(name, node, level):
    """A register-held control level through 1 kohm."""
    volts = "{vdd}" if level else "0"
    return f"V{name} {node}_src 0 {volts}\nR{name} {node}_src {node} 1k\n"


def deck(corner, title, body, blocks=(), seed=None):
    """A whole deck: the corner's header and cells, the SPICE levels named, and the body.

    With a seed every device takes its threshold offset (10 mV over the square
    root of its fin count) from that seed; without one the devices are nominal.
    """
    lines = [f"* {title}"]

    # ngspice keeps the first seed it reads, and the header carries one
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {SPICE / (block + '.spice')}" for block in blocks]
    lines.append(f".param mismatch={0 if seed is None else 1}")
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


@dataclass
class Result:
    name: str
    log: str
    values: dict
    workdir: pathlib.Path

    def table(self, filename):
        """Columns written by 'wrdata' with wr_vecnames and wr_singlescale set."""
        path = self.workdir / filename
        if not path.is_file():
            raise SimError(f"{self.name}: no data file {filename}")
        try:
            with open(path) as handle:
                names = handle.readline().split()
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimError(f"{self.name}: {filename} is garbled: {error}") from None
        if data.size == 0 or data.shape[1] != len(names):
            raise SimError(f"{self.name}: {filename} is empty or garbled")
        return {name: data[:, i] for i, name in enumerate(names)}


def check_log(name, log):
    for line in log.splitlines():
        if FATAL.match(line) and not BENIGN.search(line):
            raise SimError(f"{name}: ngspice: {line.strip()}")


def printed_values(log):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def counted(text):
    """The deck with 'rusage all' closing its control block."""
    ends = [match.start() for match in re.finditer(r"^\.endc\b", text, re.IGNORECASE | re.MULTILINE)]
    if len(ends) != 1:
        raise SimError(f"{len(ends)} control blocks in the deck, one expected")
    return text[:ends[0]] + "rusage all\n" + text[ends[0]:]


def read_counts(log):
    """Newton iterations, accepted time points and circuit equations of one run.

    ngspice adds a circuit's counts up over its analyses, so a deck's last
    'rusage all' holds its totals.
    """
    counts = {}
    for key, label in COUNTERS.items():
        found = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise SimError(f"the log has no {label.lower()}")
        if not found[-1].isdigit():
            raise SimError(f"garbled {label.lower()} {found[-1]!r}")
        counts[key] = int(found[-1])
    return counts


class Counts:
    """ngspice's counts summed over a bench's runs, with the largest deck's equations."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = self.iterations = self.points = self.equations = 0

    def add(self, counts):
        with self.lock:
            self.runs += 1
            self.iterations += counts["iterations"]
            self.points += counts["points"]
            self.equations = max(self.equations, counts["equations"])

    def figures(self):
        if not self.runs:
            return {}
        return {"ngspice_runs": self.runs, "newton_iterations": self.iterations,
                "accepted_points": self.points, "equations_max": self.equations}


COUNTS = Counts()


def run(corner, name, text, expect=()):
    """Run one deck in its own folder; raise SimError on any sign of failure.

    expect names values the deck must print (meas or print lines).
    """
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(counted(text))
    proc = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                          stderr=subprocess.PIPE, text=True)
    logfile = folder / f"{name}.log"
    log = logfile.read_text(errors="replace") if logfile.is_file() else ""
    log += proc.stderr
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode}; see {logfile}")
    check_log(name, log)
    COUNTS.add(read_counts(log))
    values = printed_values(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimError(f"{name}: no value for {', '.join(missing)}; see {logfile}")
    return Result(name, log, values, folder)


def path_nodeset(table, skip=("v-sweep", "path", "vdd")):
    """.nodeset line from the last point of a DC path's node voltages.

    The path is swept from 0 to 1 (v-sweep), the supply following it.
    """
    sweep = table.get("v-sweep")
    if sweep is None or sweep.size < 2 or not np.isclose(sweep[-1], 1.0, atol=1e-9, rtol=0):
        raise SimError("DC path does not end at the full supply")
    levels = {name: values[-1] for name, values in table.items()
              if "#" not in name and not name.startswith("i(") and name not in skip}
    if not levels or not all(np.isfinite(value) for value in levels.values()):
        raise SimError("DC path gives no finite node voltages")
    return ".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in levels.items())


def run_many(corner, jobs, workers=None):
    """Run (name, text, expect) jobs side by side, one ngspice thread each."""
    if workers is None:
        workers = max(1, (os.cpu_count() or 2) // 3)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, corner, *job) for job in jobs]
        return [future.result() for future in futures]


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figures(figures):
    """Print figures for signoff, none of them unless every one was measured."""
    for key, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimError(f"figure {key} was not measured")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def bench_cpu_s():
    """CPU time of the bench's own process and of every simulation it ran."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + children_cpu_s()


def report(figures):
    """Print the figures for signoff, with the bench's CPU time and ngspice's counts so far."""
    print_figures(dict(figures, **COUNTS.figures(), cpu_s=bench_cpu_s()))


def main(function):
    """Entry point of a bench: exit non-zero with the reason on any failure."""
    try:
        function(Corner.from_env())
    except (SimError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
