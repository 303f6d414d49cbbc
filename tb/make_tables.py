# ---------------------------------------------------------------------------
# make_tables.py: band tables of the ring for the logic bench
# ---------------------------------------------------------------------------
import argparse
import csv
import pathlib
import subprocess
import sys

from benches import osc, sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLES = ROOT / "tb" / "tables"
CONFIG = ROOT / "build" / "tables.toml"
CORNERS = ("tt", "ss", "ff")
TAPS = (0.30, 0.35, 0.50, 0.60, 0.65, 0.70)
LEVELS = (0.50, 0.30, 0.35, 0.60, 0.65, 0.70)      # order of the steps in each run
CODES = range(32)
RING_FILES = ["spice/vco.spice", "spice/vco_load.spice", "xschem/ring_stage.sch",
              "xschem/band_cell.sch", "xschem/ring_start.sch", "xschem/clk_buf.sch"]

# The configuration below only borrows the corners and the cells of the
# project's own; it holds no row and lives in build/.
CONFIG_TEXT = """\
include = "signoff/qpll.limits.toml"

[library]
cells = ["ring_stage", "band_cell", "clk_buf", "tspc23", "pfd", "cp", "cp_bias", "lpf", "preset", "div2", "phase_sel", "bs_pump", "bs_comp", "ring_start", "div_ext"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name    = "tables"
command = "python3 -m tb.make_tables --bench"
cell    = ["ring_stage", "ring_start", "band_cell", "clk_buf", "tspc23"]
minutes = 60
"""


def table_path(corner_name):
    return TABLES / f"bands_{corner_name}.csv"


def ring_revision():
    """Last commit that touched the ring, and whether the tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", *RING_FILES)
    dirty = git("status", "--porcelain", "--", *RING_FILES)
    if not commit:
        raise sim.SimError("no commit holds the ring")
    return commit + (" with uncommitted changes" if dirty else "")


# ---------------------------------------------------------------- bench side

def bench(corner):
    osc.check_cells(corner)
    pilots = osc.pilot(corner)
    runs = [(f"band{code:02d}", code, LEVELS) for code in CODES]
    measured, _ = osc.run_stairs(corner, runs, lambda code, level: osc.estimate_hz(pilots, code, level))
    hz = measured[:, [LEVELS.index(tap) for tap in TAPS]]

    TABLES.mkdir(parents=True, exist_ok=True)
    with open(table_path(corner.name), "w", newline="") as handle:
        handle.write(f"# made by python3 -m tb.make_tables {corner.name}: signoff sim of the ring of commit "
                     f"{ring_revision()}, schematic, corner {corner.name} ({corner.process}, {corner.vdd:g} V, "
                     f"{corner.temp:g} C)\n")
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_ghz_at_{tap:.2f}vdd" for tap in TAPS])
        for code in CODES:
            writer.writerow([code] + [f"{value / 1e9:.5f}" for value in hz[code]])
    sim.report({"fmin_ghz": hz.min() / 1e9, "fmax_ghz": hz.max() / 1e9})


# ---------------------------------------------------------------- driver side

def generate(corners):
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(CONFIG_TEXT)
    for name in corners:
        before = table_path(name).stat().st_mtime if table_path(name).is_file() else None
        result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "tables", "--corner", name],
                                cwd=ROOT, stdin=subprocess.DEVNULL)
        written = table_path(name).is_file() and table_path(name).stat().st_mtime != before
        if result.returncode != 0 or not written:
            sys.exit(f"band table at {name} was not made")
        print(f"wrote {table_path(name).relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="band tables of the ring at the preset taps")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--bench", action="store_true", help="run as the signoff bench of one corner")
    arguments = parser.parse_args()
    if arguments.bench:
        sim.main(bench)
    else:
        generate(arguments.corners)


if __name__ == "__main__":
    main()
