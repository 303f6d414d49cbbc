# ---------------------------------------------------------------------------
# osc.py: oscillator tuning curves, band overlap, linearity and start-up
# ---------------------------------------------------------------------------
import concurrent.futures
import csv

import numpy as np

from benches import sim, waves
from benches.sim import static_level
from model import calibration

PHASES      = [f"ph{45 * k}" for k in range(8)]
CODES       = range(32)
WINDOW      = (0.3, 0.7)
LOCK_REGION = (0.35, 0.65)
SETTINGS    = range(12, 20)
TARGETS_GHZ = (3.0, 4.75)
SEEDS       = range(1, 6)
WORKERS     = 2

# Control levels of each run, as fractions of vdd, in the order applied.
# The search reads the check tap only on the band where it ends for each N,
# so the band runs leave it out and that band's sweep gives it.
BAND_LEVELS  = (WINDOW[0], calibration.SEARCH_TAP, WINDOW[1])
SLOPE_LEVELS = tuple(np.round(np.linspace(*LOCK_REGION, 7), 3))
SWEEP_LEVELS = (0.0,) + SLOPE_LEVELS + (1.0,)

# Run length and time step. A level is measured on the rising edges of all
# eight ring nodes, so that under two cycles give several whole periods.
STEPS_PER_CYCLE = 50
MAX_STEP_S      = 8e-12
RETRIES         = 2
FIRST_SETTLE_S  = 0.2e-9
SETTLE_CYCLES   = 0.5
PLANNED_CYCLES  = 1.5
CYCLES_MIN      = 2
LEVEL_EDGE_S    = 20e-12

# Pilot runs at both ends of the bank, sized for any corner: (step, stop)
PILOT_LEVEL = 0.5
PILOTS      = {0: (1.5e-12, 0.95e-9), 31: (5e-12, 3.2e-9)}

# Start-up timing: settle latched, assert, hold, release, look for oscillation
START_RISE_S   = 0.3e-9
START_FALL_S   = 0.8e-9
START_EDGE_S   = 20e-12
START_LOOK_S   = 1.5e-9
START_WINDOW_S = 3.0e-9
START_CASE     = (31, 0.7)

# Control slope, used only to size each run
FINE_SLOPE = 0.4

# vctrl is held by the filter's shunt capacitor, fed through a small resistor
# so that each level settles well within the settling cycle.
VCTRL_CAP      = "220f"
VCTRL_RESISTOR = "100"

# Two static states of the common-mode latch, and one running state
LATCH_A = {"ph0": 0, "ph180": 0, "ph45": 1, "ph225": 1, "ph90": 0, "ph270": 0, "ph135": 1, "ph315": 1}
LATCH_B = {name: 1 - level for name, level in LATCH_A.items()}
RUNNING = {"ph0": 0, "ph180": 1, "ph45": 0, "ph225": 1, "ph90": 1, "ph270": 0, "ph135": 1, "ph315": 0}


class OscError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def ring_frequency(t, v, vdd, settle, cycles_min=CYCLES_MIN, stop=None):
    """Mean frequency of a full-swing ring node from its rising mid-rail crossings between settle and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop is not None:
        keep = t <= stop
        t, v = t[keep], v[keep]
    try:
        waves.swinging_edges(t, v, vdd, settle)
        return waves.frequency(t, v, vdd / 2, start=settle, cycles_min=cycles_min)
    except waves.WaveError as error:
        raise OscError(str(error)) from error


def phase_frequency(t, nodes, vdd, start, stop):
    """Ring frequency from the rising mid-rail edges of all its nodes between start and stop.

    Every run of len(nodes) consecutive edges spans one period whatever the
    skew between the nodes, so the period is the mean of those spans. Each
    node must swing rail to rail and rise once in every such run.
    """
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise OscError(f"no samples between {start:g} and {stop:g} s")
    times, labels = [], []
    for label, v in enumerate(nodes):
        try:
            edges = waves.crossings(t[inside], np.asarray(v, dtype=float)[inside], vdd / 2, "rise")
        except waves.WaveError as error:
            raise OscError(str(error)) from error
        window = np.asarray(v, dtype=float)[inside]
        if window.min() > 0.2 * vdd or window.max() < 0.8 * vdd:
            raise OscError(f"node {label} does not swing rail to rail")
        times.append(edges)
        labels.append(np.full(edges.size, label))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]
    count = len(nodes)
    if times.size < count + 1:
        raise OscError(f"only {times.size} rising edges of {count} nodes between {start:g} and {stop:g} s")
    if np.any(labels[count:] != labels[:-count]):
        raise OscError("ring nodes do not rise once each in every period")
    return 1 / float(np.mean(times[count:] - times[:-count]))


def band_overlaps(low, high):
    """Overlap of each pair of adjacent bands, in percent of the narrower band's span.

    low and high are each band's frequencies at the bottom and top of the window.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise OscError("band table must hold two equal columns of two bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise OscError("band table holds a non-finite frequency")
    span = high - low
    if np.any(span <= 0):
        bad = int(np.flatnonzero(span <= 0)[0])
        raise OscError(f"band {bad} does not rise with the control voltage")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(span[:-1], span[1:])
    return 100 * np.clip(shared, 0, None) / narrower


def slope_spread(vctrl, hz):
    """Mean tuning slope over a sweep and the worst deviation of a local slope from it.

    The mean is the chord from the first to the last point; a local slope is
    taken between neighbouring points. Returns (mean in Hz/V, spread in percent).
    """
    vctrl = np.asarray(vctrl, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != hz.shape or vctrl.size < 3:
        raise OscError("a slope sweep needs equal columns of three points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(hz))):
        raise OscError("slope sweep holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise OscError("slope sweep control voltages do not rise")
    mean = (hz[-1] - hz[0]) / (vctrl[-1] - vctrl[0])
    if mean <= 0:
        raise OscError("frequency does not rise over the slope sweep")
    local = np.diff(hz) / np.diff(vctrl)
    return mean, 100 * float(np.max(np.abs(local / mean - 1)))


def worst_spread(sweeps):
    """Largest slope spread, in percent, over (vctrl, hz) sweeps."""
    if len(sweeps) == 0:
        raise OscError("no slope sweep to judge")
    return max(slope_spread(vctrl, hz)[1] for vctrl, hz in sweeps)


def oscillates(t, positive, negative, vdd, start, cycles_min=3):
    """True when both ring nodes swing rail to rail in antiphase after start."""
    t = np.asarray(t, dtype=float)
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise OscError(f"no samples after {start:g} s")
    for v in (positive, negative):
        v = np.asarray(v, dtype=float)[late]
        if v.min() > 0.2 * vdd or v.max() < 0.8 * vdd:
            return False
        if waves.crossings(t[late], v, vdd / 2, "rise").size < cycles_min:
            return False
    difference = np.asarray(positive, dtype=float)[late] - np.asarray(negative, dtype=float)[late]
    return difference.min() < -0.6 * vdd and difference.max() > 0.6 * vdd


def common_side(t, positive, negative, vdd, before):
    """Side of mid-rail that holds both nodes of a stage just before the given time.

    +1 when both are above, -1 when both are below, 0 when they are split.
    With starved pull-downs the common-mode state holds its low nodes near
    0.3 vdd rather than at the rail, so only the side is judged.
    """
    t = np.asarray(t, dtype=float)
    index = np.searchsorted(t, before) - 1
    if index < 0:
        raise OscError(f"no samples before {before:g} s")
    above = np.array([positive[index], negative[index]], dtype=float) > vdd / 2
    if above[0] != above[1]:
        return 0
    return 1 if above[0] else -1


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def estimate_hz(pilots, code, fraction):
    """Rough frequency of a band, to size a run: period linear in the code between the pilot runs."""
    first, last = min(pilots), max(pilots)
    period = 1 / pilots[first] + (1 / pilots[last] - 1 / pilots[first]) * (code - first) / (last - first)
    return (1 + FINE_SLOPE * (fraction - PILOT_LEVEL)) / period


def estimate_from_table(table, code, fraction):
    """Frequency of a measured band at any level, to size its sweep, from the taps run on that band."""
    levels = [level for level in sorted(table) if np.isfinite(table[level][code])]
    if not levels:
        raise OscError(f"band {code} has no measured level to size a run from")
    hz = [table[level][code] for level in levels]
    if fraction < levels[0]:
        return hz[0] * (1 + FINE_SLOPE * (fraction - levels[0]))
    if fraction > levels[-1]:
        return hz[-1] * (1 + FINE_SLOPE * (fraction - levels[-1]))
    return float(np.interp(fraction, levels, hz))


def time_step(estimate, code, levels):
    """Step of a run: 50 steps to the fastest cycle among the levels, at most MAX_STEP_S."""
    fastest = min(1 / estimate(code, level) for level in levels)
    return min(fastest / STEPS_PER_CYCLE, MAX_STEP_S)


def staircase(vdd, levels, periods):
    """vctrl steps and the measuring window of each level.

    Each level holds for its settling and measured cycles; the first one also
    waits FIRST_SETTLE_S for the ring to leave its initial state.
    """
    points = [(0.0, levels[0] * vdd)]
    windows = []
    time = 0.0
    for index, (level, period) in enumerate(zip(levels, periods)):
        if index:
            points.append((time, levels[index - 1] * vdd))
            time += LEVEL_EDGE_S
            points.append((time, level * vdd))
        else:
            time += FIRST_SETTLE_S
        start = time + SETTLE_CYCLES * period
        time = start + PLANNED_CYCLES * period
        windows.append((start, time))
    return " ".join(f"{t:.6g} {v:.5g}" for t, v in points), windows, time


# Every run skips the operating point (uic) and starts from the ring levels
# given. The first Newton pass of an operating point can find the idle band
# switches and the start override singular.
def bench_body(corner, code, vctrl, tstop, step, state=RUNNING, start=False, probes=("ph0",), stairs=None):
    """Ring, loads and drivers; vctrl starts at the given volts and follows stairs (PWL points) if given."""
    vdd = corner.vdd
    bits = "\n".join(static_level(f"b{i}", f"b{i}", (code >> i) & 1) for i in range(5))
    control = f"pwl({stairs})" if stairs else f"{vctrl:.5g}"
    if start:
        source = (f"pwl(0 0 {START_RISE_S:g} 0 {START_RISE_S + START_EDGE_S:g} {vdd} "
                  f"{START_FALL_S:g} {vdd} {START_FALL_S + START_EDGE_S:g} 0)")
    else:
        source = "0"
    levels = " ".join(f"v({name})={vdd * state[name]:.4g}" for name in PHASES)
    return f"""
* supplies: the ring on its own source
vsupply vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vground vss 0 0

* control and band bits
vvctrl vctrl_src 0 {control}
rvctrl vctrl_src vctrl {VCTRL_RESISTOR}
cvctrl vctrl vss {VCTRL_CAP}
{bits}

* start driver: 20 ps edges through two inverters
vstart start_src 0 {source}
nstart1p start_mid start_src vdd vdd pmos_lvt nfin=2 l=20n
nstart1n start_mid start_src vss vss nmos_lvt nfin=2 l=20n
nstart2p start start_mid vdd vdd pmos_lvt nfin=4 l=20n
nstart2n start start_mid vss vss nmos_lvt nfin=4 l=20n

* oscillator and its loads
xvco vctrl b0 b1 b2 b3 b4 start {" ".join(PHASES)} vdd_ring vss vco
xload {" ".join(PHASES)} clk0 clk90 clk180 clk270 fdiv vdd vss vco_load
cphy0 clk0 vss 100f
cphy90 clk90 vss 100f
cphy180 clk180 vss 100f
cphy270 clk270 vss 100f
xdiv fdiv div_out vss div_modout vss vdd vss tspc23

.ic {levels} v(vctrl)={vctrl:.5g}
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic
wrdata wave.dat {" ".join(f"v({p})" for p in probes)} i(vring)
.endc
"""


def run_retrying(corner, jobs):
    """Run (name, make_text, step) jobs side by side.

    A run that stalls with "timestep too small" is run again at half its
    step. The gate-current model can stall Newton at large steps, and the
    failure moves or vanishes with the step.
    """
    def attempt(name, make_text, step):
        for retry in range(RETRIES + 1):
            try:
                return sim.run(corner, name, make_text(step))
            except sim.SimError:
                log = corner.workdir / name / f"{name}.log"
                stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
                if not stalled or retry == RETRIES:
                    raise
                step /= 2

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(attempt, *job) for job in jobs]
        return [future.result() for future in futures]


def run_stairs(corner, runs, estimate):
    """Frequency and ring supply power at each level of each (name, code, levels) run.

    estimate(code, level) sizes the runs. Returns two arrays of shape (runs, levels).
    """
    jobs, windows = [], []
    for name, code, levels in runs:
        periods = [1 / estimate(code, level) for level in levels]
        points, level_windows, stop = staircase(corner.vdd, levels, periods)

        def make_text(step, name=name, code=code, levels=levels, points=points, stop=stop):
            body = bench_body(corner, code, levels[0] * corner.vdd, stop, step, stairs=points, probes=PHASES)
            return sim.deck(corner, f"osc {name}", body, blocks=["vco", "vco_load"])

        jobs.append((name, make_text, time_step(estimate, code, levels)))
        windows.append(level_windows)
    hz, watts = [], []
    for result, level_windows in zip(run_retrying(corner, jobs), windows):
        table = result.table("wave.dat")
        t, current = table["time"], table["i(vring)"]
        nodes = [table[f"v({name})"] for name in PHASES]
        row_hz, row_watts = [], []
        for start, stop in level_windows:
            try:
                row_hz.append(phase_frequency(t, nodes, corner.vdd, start, stop))
            except OscError as error:
                raise OscError(f"{result.name}, level from {start:.4g} s: {error}") from error
            inside = (t >= start) & (t <= stop)
            row_watts.append(-corner.vdd * np.trapezoid(current[inside], t[inside]) / (stop - start))
        hz.append(row_hz)
        watts.append(row_watts)
    return np.array(hz), np.array(watts)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def check_cells(corner):
    missing = {"ring_stage", "band_cell", "clk_buf", "ring_start", "tspc23"} - corner.leaf_cells()
    if missing:
        raise OscError("leaf cells missing from the corner's netlist: " + ", ".join(sorted(missing)))


def pilot(corner):
    """Frequency of the fastest and slowest bands at mid control: {code: Hz}."""
    jobs = []
    for code, (step, stop) in PILOTS.items():
        def make_text(step, code=code, stop=stop):
            body = bench_body(corner, code, PILOT_LEVEL * corner.vdd, stop, step)
            return sim.deck(corner, f"osc pilot{code:02d}", body, blocks=["vco", "vco_load"])
        jobs.append((f"pilot{code:02d}", make_text, step))
    hz = {}
    for code, result in zip(PILOTS, run_retrying(corner, jobs)):
        table = result.table("wave.dat")
        try:
            hz[code] = ring_frequency(table["time"], table["v(ph0)"], corner.vdd, FIRST_SETTLE_S)
        except OscError as error:
            raise OscError(f"{result.name}: {error}") from error
    return hz


def band_table(corner, pilots):
    """Every band at the window's ends and the search tap: {level: frequencies}."""
    runs = [(f"band{code:02d}", code, BAND_LEVELS) for code in CODES]
    hz, _ = run_stairs(corner, runs, lambda code, level: estimate_hz(pilots, code, level))
    return {level: hz[:, column] for column, level in enumerate(BAND_LEVELS)}


def search(table, n, check=True):
    """Band that the calibration's search and check pick for N, on the bench's own table."""
    def frequency(code, tap):
        if tap not in table:
            raise OscError(f"search asked for tap {tap} that the band table does not hold")
        if not np.isfinite(table[tap][code]):
            raise OscError(f"search asked for band {code} at tap {tap}, which was not run")
        return table[tap][code]

    try:
        return calibration.search_band(calibration.table_decision(frequency, n * calibration.F_REF), check)
    except calibration.CalibrationError as error:
        raise OscError(f"N = {n}: {error}") from error


def checked_bands(table, settings=SETTINGS):
    """Bands on which the search's check reads the check tap: where the search alone ends."""
    return sorted({search(table, n, check=False) for n in settings})


def sweep(corner, codes, table):
    runs = [(f"sweep{code:02d}", code, SWEEP_LEVELS) for code in codes]
    hz, watts = run_stairs(corner, runs, lambda code, level: estimate_from_table(table, code, level))
    return dict(zip(codes, hz)), dict(zip(codes, watts))


def check_column(swept):
    """Each swept band's frequency at the check tap, NaN on the other bands."""
    if calibration.CHECK_TAP not in SWEEP_LEVELS:
        raise OscError(f"the sweep does not hold the check tap {calibration.CHECK_TAP}")
    column = np.full(len(CODES), np.nan)
    for code, hz in swept.items():
        column[code] = hz[SWEEP_LEVELS.index(calibration.CHECK_TAP)]
    return column


def start_up(corner, pilots):
    """Both static states and every seed, at the slowest band and the top of the window.

    The top of the window gives the stage's pull-down the most current to
    fight the start override with.
    """
    code, fraction = START_CASE
    stop = START_FALL_S + START_LOOK_S + START_WINDOW_S
    period = 1 / estimate_hz(pilots, code, fraction)
    jobs = []
    expected = []
    for label, state in (("a", LATCH_A), ("b", LATCH_B)):
        for seed in SEEDS:
            name = f"start_{label}_{seed}"
            expected.append(1 if state["ph0"] else -1)

            def make_text(step, name=name, state=state, seed=seed):
                body = bench_body(corner, code, fraction * corner.vdd, stop, step, state=state,
                                  start=True, probes=("ph0", "ph180"))
                return sim.deck(corner, f"osc {name}", body, blocks=["vco", "vco_load"], seed=seed)

            jobs.append((name, make_text, min(period / STEPS_PER_CYCLE, MAX_STEP_S)))
    failures = 0
    for result, side in zip(run_retrying(corner, jobs), expected):
        table = result.table("wave.dat")
        if common_side(table["time"], table["v(ph0)"], table["v(ph180)"], corner.vdd, START_RISE_S) != side:
            raise OscError(f"{result.name}: ring was not in its static state before start")
        if not oscillates(table["time"], table["v(ph0)"], table["v(ph180)"], corner.vdd,
                          START_FALL_S + START_LOOK_S):
            failures += 1
    return failures


def write_outputs(corner, table, picks, swept, slopes):
    with open(corner.workdir / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_ghz_at_{level:.2f}vdd" for level in sorted(table)])
        for code in CODES:
            writer.writerow([code] + [f"{table[level][code] / 1e9:.5f}" if np.isfinite(table[level][code]) else ""
                                      for level in sorted(table)])
    with open(corner.workdir / "osc_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "vctrl_fraction", "f_ghz"])
        for code, hz in swept.items():
            for fraction, value in zip(SWEEP_LEVELS, hz):
                writer.writerow([code, f"{fraction * corner.vdd:.4f}", f"{fraction:.3f}", f"{value / 1e9:.5f}"])
    with open(corner.workdir / "osc_lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "target_ghz", "code", "kvco_ghz_per_v", "slope_spread_pct"])
        for n in SETTINGS:
            mean, spread = slopes[n]
            writer.writerow([n, f"{n * calibration.F_REF / 1e9:.3f}", picks[n], f"{mean / 1e9:.4f}", f"{spread:.2f}"])
    plot(corner, table, picks, swept)


def plot(corner, table, picks, swept):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for code in CODES:
        axes.plot(np.array(WINDOW) * corner.vdd, [table[WINDOW[0]][code] / 1e9, table[WINDOW[1]][code] / 1e9],
                  color="0.7", lw=0.8)
    for code, hz in swept.items():
        settings = [n for n in SETTINGS if picks[n] == code]
        label = f"band {code}, N = " + ", ".join(str(n) for n in settings)
        axes.plot(np.array(SWEEP_LEVELS) * corner.vdd, hz / 1e9, marker="o", ms=2, lw=1, label=label)
    for target in TARGETS_GHZ:
        axes.axhline(target, color="k", ls=":", lw=0.8)
    for level in LOCK_REGION:
        axes.axvline(level * corner.vdd, color="k", ls="--", lw=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, corner {corner.name}", fontsize=9)
    axes.legend(fontsize=5)
    figure.tight_layout()
    figure.savefig(corner.workdir / "tuning.png")
    plt.close(figure)


def bench(corner):
    check_cells(corner)
    pilots = pilot(corner)

    table = band_table(corner, pilots)
    overlaps = band_overlaps(table[WINDOW[0]], table[WINDOW[1]])

    # sweep where the search ends, check there, then sweep a band the check moves to
    swept, watts = sweep(corner, checked_bands(table), table)
    table[calibration.CHECK_TAP] = check_column(swept)
    picks = {n: search(table, n) for n in SETTINGS}
    codes = sorted(set(picks.values()))
    moved = [code for code in codes if code not in swept]
    if moved:
        more, more_watts = sweep(corner, moved, table)
        swept.update(more)
        watts.update(more_watts)
    swept = {code: swept[code] for code in codes}
    region = [SWEEP_LEVELS.index(level) for level in SLOPE_LEVELS]
    vctrl = np.array(SLOPE_LEVELS) * corner.vdd
    slopes = {n: slope_spread(vctrl, swept[picks[n]][region]) for n in SETTINGS}
    write_outputs(corner, table, picks, swept, slopes)

    failures = start_up(corner, pilots)

    figures = {
        "fmin_ghz": table[WINDOW[0]].min() / 1e9,
        "fmax_ghz": table[WINDOW[1]].max() / 1e9,
        "overlap_min_pct": overlaps.min(),
        "slope_spread_pct": worst_spread([(vctrl, swept[picks[n]][region]) for n in SETTINGS]),
        "start_failures": failures,
    }
    for n in SETTINGS:
        figures[f"band_n{n}"] = picks[n]
        figures[f"kvco_n{n}_ghz_per_v"] = slopes[n][0] / 1e9
    mid = SWEEP_LEVELS.index(0.5)
    figures["ring_power_n19_mw"] = watts[picks[19]][mid] * 1e3
    sim.report(figures)


if __name__ == "__main__":
    sim.main(bench)
