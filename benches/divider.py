# ---------------------------------------------------------------------------
# divider.py: divide ratios counted on the oscillator-driven divider
# ---------------------------------------------------------------------------
import csv

import numpy as np

from benches import fb_load, sim, waves
from benches.sim import static_level
from benches.osc import PHASES, RUNNING

# ratios and the oscillator's fastest operating point
SETTINGS       = (8, 12, 13, 14, 15, 16, 17, 18, 19)
BAND_CODE      = 0
VCTRL_FRACTION = 0.7
WORKERS        = 1

# Counting needs whole edges, not the exact frequency, so the runs take 20
# steps a cycle instead of 50; the ring then runs about 1.5% slow (N = 8 at
# tt, schematic).
STEPS_PER_CYCLE = 20
START_S         = 0.3e-9
SETTLE_PERIODS  = 0
COUNT_PERIODS   = 4
TAIL_CYCLES     = 2
TIMING_RUN_S    = 1.2e-9
TIMING_STEP_S   = 4e-12
LENGTH_MARGIN   = 1.03

# reference clock into the PFD of fb's load, first rising edge
F_REF     = 250e6
REF_FIRST = 0.5e-9
REF_EDGE  = 18e-12

CELLS = {"tspc23", "div_ext", "ring_stage", "ring_start", "band_cell", "clk_buf", *fb_load.CELLS}


class DividerError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def ring_edges(t, v, vdd, start):
    """Rising mid-rail edges of the divider's input after start; it must swing rail to rail."""
    try:
        return waves.swinging_edges(t, v, vdd, start)
    except waves.WaveError as error:
        raise DividerError(str(error)) from error


def clearance(ring, fb):
    """Smallest distance from any fb edge to the nearest ring edge."""
    ring = np.asarray(ring, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ring.size == 0 or fb.size == 0:
        return 0.0
    index = np.searchsorted(ring, fb)
    before = ring[np.clip(index - 1, 0, ring.size - 1)]
    after = ring[np.clip(index, 0, ring.size - 1)]
    return float(np.minimum(np.abs(fb - before), np.abs(fb - after)).min())


def cycle_counts(ring, fb):
    """Ring edges in each interval (fb[k], fb[k+1]] between successive fb rising edges."""
    ring = np.asarray(ring, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if fb.size < 2:
        return np.zeros(0, dtype=int)
    if ring.size == 0 or ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise DividerError("ring edges do not span the fb edges being counted")
    if np.any(np.diff(ring) <= 0) or np.any(np.diff(fb) <= 0):
        raise DividerError("edge times are not increasing")
    after = np.searchsorted(ring, fb, side="right")
    return np.diff(after)


def count_errors(t, fin, fb, vdd, n, start=START_S, settle=SETTLE_PERIODS, periods=COUNT_PERIODS):
    """Wrong counts in the first periods fb periods after start and settle; a missing period is an error.

    Returns the error count and the counts that were found.
    """
    if n < 1 or periods < 1:
        raise DividerError("divide ratio and period count must be positive")
    ring = ring_edges(t, fin, vdd, start)
    try:
        fb_edges = waves.crossings(t, fb, vdd / 2, "rise")
    except waves.WaveError as error:
        raise DividerError(str(error)) from error
    falling = waves.crossings(t, fin, vdd / 2, "fall")
    falling = falling[falling >= start]

    # an fb edge before the ring has shown both edges after start is left from start-up
    if ring.size and falling.size:
        fb_edges = fb_edges[fb_edges > max(ring[0], falling[0])]
    fb_edges = fb_edges[fb_edges >= start][settle:settle + periods + 1]

    # fb follows a ring edge by the divider's delay, which can land within a
    # picosecond of the next ring edge; the edges of the other sense are then
    # half a cycle away, so whichever set stands clearer of fb is counted.
    if clearance(falling, fb_edges) > clearance(ring, fb_edges):
        ring = falling
    counts = cycle_counts(ring, fb_edges)
    errors = int(np.count_nonzero(counts != n)) + (periods - counts.size)
    return errors, counts


def summary(rows):
    """Total errors, lowest input frequency and highest divider power over (errors, fin_hz, power_w) rows."""
    if not rows:
        raise DividerError("no divider runs to summarise")
    errors, fin, power = (np.array(column, dtype=float) for column in zip(*rows))
    if not (np.all(np.isfinite(fin)) and np.all(np.isfinite(power)) and np.all(np.isfinite(errors))):
        raise DividerError("a divider run left a non-finite figure")
    return int(errors.sum()), fin.min(), power.max()


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def counted_stop(vdd, step, tstop, count_from, tail):
    """Control lines that end a run a tail after the fb edges it counts.

    The run pauses at count_from, then at each rising fb edge, and ends tail
    after the last one, or at tstop. A finished run is never resumed, since
    resume starts it again from zero, so a pause within half a step of tstop
    ends the run.
    """
    last = f"{tstop - step / 2:.6g}"
    edge = []
    for condition in ("<", ">"):
        edge += [f"  if time[length(time)-1] < {last}",
                 "    delete all",
                 f"    stop when v(fb) {condition} {vdd / 2:.4g}",
                 "    resume",
                 "  end"]
    return "\n".join([f"repeat {SETTLE_PERIODS + COUNT_PERIODS + 1}", *edge, "end",
                      f"let tail_end = time[length(time)-1] + {tail:.6g}",
                      f"if time[length(time)-1] < {last}",
                      "  delete all",
                      "  stop when time > $&tail_end",
                      "  resume",
                      "end"])


def ref_pwl(tstop):
    """Reference clock up to tstop, rising first at REF_FIRST."""
    points = ["0 0"]
    for edge in np.arange(REF_FIRST, tstop, 1 / F_REF):
        fall = edge + 0.5 / F_REF
        points += [f"{edge:.6e} 0", f"{edge + REF_EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + REF_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def bench_body(corner, n, tstop, step, count_from=None, tail=None):
    """Ring, divider and loads; with count_from and tail the run ends a tail after its counted fb edges."""
    vdd = corner.vdd
    tstop = float(f"{tstop:.4g}")
    vctrl = VCTRL_FRACTION * vdd
    bands = "".join(static_level(f"b{i}", f"b{i}", (BAND_CODE >> i) & 1) for i in range(5))
    ratio = "".join(static_level(f"n{i}", f"n{i}", (n >> i) & 1) for i in range(5))
    levels = " ".join(f"v({name})={vdd * RUNNING[name]:.4g}" for name in PHASES)
    held = " ".join(f"v({node})={vdd * bit:.4g}" for node, bit in
                    [(f"b{i}", (BAND_CODE >> i) & 1) for i in range(5)] + [(f"n{i}", (n >> i) & 1) for i in range(5)])
    return sim.DRIVER + fb_load.definition() + f"""
* supplies
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}
vground vss 0 0

* register-held controls through 1 kohm, vctrl as on the filter's node
{bands}{ratio}{static_level("start", "start", 0)}
vvctrl vctrl_src 0 {vctrl:.5g}
rvctrl vctrl_src vctrl 1k
cvctrl vctrl vss 1p

* oscillator, its buffers and the PHY load
xvco vctrl b0 b1 b2 b3 b4 start {" ".join(PHASES)} vdd vss vco
xload {" ".join(PHASES)} clk0 clk90 clk180 clk270 fin vdd vss vco_load
cphy0 clk0 vss 100f
cphy90 clk90 vss 100f
cphy180 clk180 vss 100f
cphy270 clk270 vss 100f

* divider on its own supply
xdiv fin n0 n1 n2 n3 n4 fb vdd_div vss divider
cwire_fin fin vss {{1f*wire_scale}}

* fb into its next stages, the PFD running with the pump enabled as in lock
vref ref_src 0 {ref_pwl(tstop)}
xdref ref_src ref vdd vss bench_driver
cwire_ref ref vss {{1f*wire_scale}}
{static_level("cp_en", "cp_en", 1)}xfbload fb ref cp_en vdd vss fb_load

* The operating point of the ring and the divider's dynamic nodes does not
* converge, so the run starts from the initial conditions alone (uic).
.ic {levels}
.ic {held} v(start)=0 v(vctrl)={vctrl:.5g}
.options method=trap
.control
set wr_vecnames
set wr_singlescale
{"" if count_from is None else f"stop when time > {count_from:.6g}"}
tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic
{"" if count_from is None else counted_stop(vdd, step, tstop, count_from, tail)}
wrdata wave.dat v(fin) v(fb) i(vdivider)
.endc
"""


def deck(corner, name, n, tstop, step, count_from=None, tail=None):
    return sim.deck(corner, f"divider {name}", bench_body(corner, n, tstop, step, count_from, tail),
                    blocks=["vco", "vco_load", "divider"])


def supply_power(t, current, vdd, start):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise DividerError(f"no supply samples after {start:g} s")
    # ngspice gives a source's current flowing into its positive node
    return -vdd * np.trapezoid(current[late], t[late]) / (t[late][-1] - t[late][0])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def check_cells(corner):
    missing = CELLS - corner.leaf_cells()
    if missing:
        raise DividerError("leaf cells missing from the corner's netlist: " + ", ".join(sorted(missing)))


def time_input(corner):
    """Input frequency from a short run at N = 8, used to size the counting runs."""
    result = sim.run(corner, "timing", deck(corner, "timing", 8, TIMING_RUN_S, TIMING_STEP_S))
    table = result.table("wave.dat")
    edges = ring_edges(table["time"], table["v(fin)"], corner.vdd, START_S)
    if edges.size < 4:
        raise DividerError(f"timing: only {edges.size} input edges after {START_S:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_length(n, period):
    """Start, the first fb edge within one fb period, the counted periods and a short tail."""
    return START_S + LENGTH_MARGIN * ((SETTLE_PERIODS + COUNT_PERIODS + 1) * n + TAIL_CYCLES) * period


def count_runs(corner, fin_hz):
    period = 1 / fin_hz
    jobs = []
    for n in SETTINGS:
        tstop = run_length(n, period)
        text = deck(corner, f"n{n:02d}", n, tstop, period / STEPS_PER_CYCLE,
                    count_from=START_S + period, tail=TAIL_CYCLES * period)
        jobs.append((f"n{n:02d}", text, ()))
    rows, records = [], []
    for n, result in zip(SETTINGS, sim.run_many(corner, jobs, workers=WORKERS)):
        table = result.table("wave.dat")
        t = table["time"]
        try:
            errors, counts = count_errors(t, table["v(fin)"], table["v(fb)"], corner.vdd, n)
            edges = ring_edges(t, table["v(fin)"], corner.vdd, START_S)
        except DividerError as error:
            raise DividerError(f"{result.name}: {error}") from error
        measured = (edges.size - 1) / (edges[-1] - edges[0])
        if measured * LENGTH_MARGIN < fin_hz:
            raise DividerError(f"{result.name}: input at {measured / 1e9:.3f} GHz is too slow for the run's length")
        power = supply_power(t, table["i(vdivider)"], corner.vdd, START_S)
        rows.append((errors, measured, power))
        records.append((n, errors, " ".join(str(c) for c in counts), measured, power))
    return rows, records


def write_counts(corner, records):
    with open(corner.workdir / "divider_counts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "errors", "counts", "fin_ghz", "power_uw"])
        for n, errors, counts, fin, power in records:
            writer.writerow([n, errors, counts, f"{fin / 1e9:.4f}", f"{power * 1e6:.2f}"])


def bench(corner):
    check_cells(corner)
    fin_hz = time_input(corner)
    rows, records = count_runs(corner, fin_hz)
    write_counts(corner, records)
    errors, fin_min, power_max = summary(rows)
    sim.report({
        "count_errors": errors,
        "fin_ghz": fin_min / 1e9,
        "power_uw": power_max * 1e6,
    })


if __name__ == "__main__":
    sim.main(bench)
