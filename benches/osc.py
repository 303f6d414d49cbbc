# ---------------------------------------------------------------------------
# osc.py: oscillator tuning curves, band overlap and start-up
# ---------------------------------------------------------------------------
import concurrent.futures
import csv

import numpy as np

from benches import sim, waves

PHASES = [f"ph{45 * k}" for k in range(8)]
CODES = range(32)
WINDOW = (0.3, 0.7)
TARGETS_GHZ = (3.0, 4.75)
SWEEP_POINTS = 9
SEEDS = range(1, 6)
WORKERS = 2

STEPS_PER_CYCLE = 50
MAX_STEP_S = 8e-12
RETRIES = 2
MEASURED_CYCLES = 10
SETTLE_S = 0.2e-9
SETTLE_CYCLES = 1
CYCLES_MIN = 6

# Start-up timing: settle latched, assert, hold, release, look for oscillation
START_RISE_S = 0.3e-9
START_FALL_S = 0.8e-9
START_EDGE_S = 20e-12
START_LOOK_S = 1.5e-9
START_WINDOW_S = 2.5e-9
START_CASE = (31, 0.7)

# Bank and control slopes, used only to pick each run's time step
BANK_SLOPE = 1 / 10
FINE_SLOPE = 0.3

# Two static states of the common-mode latch, and one running state
LATCH_A = {"ph0": 0, "ph180": 0, "ph45": 1, "ph225": 1, "ph90": 0, "ph270": 0, "ph135": 1, "ph315": 1}
LATCH_B = {name: 1 - level for name, level in LATCH_A.items()}
RUNNING = {"ph0": 0, "ph180": 1, "ph45": 0, "ph225": 1, "ph90": 1, "ph270": 0, "ph135": 1, "ph315": 0}


class OscError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def ring_frequency(t, v, vdd, settle, cycles_min=CYCLES_MIN):
    """Mean frequency of a full-swing ring node from its rising mid-rail crossings after settle."""
    try:
        waves.swinging_edges(t, v, vdd, settle)
        return waves.frequency(t, v, vdd / 2, start=settle, cycles_min=cycles_min)
    except waves.WaveError as error:
        raise OscError(str(error)) from error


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


def nearest_band(low, high, target):
    """Band whose window centre (geometric mean of its ends) lies nearest target on a log scale."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0 or np.any(low <= 0) or np.any(high <= 0):
        raise OscError("band table is empty or holds a non-positive frequency")
    distance = np.abs(0.5 * (np.log(low) + np.log(high)) - np.log(target))
    return int(np.argmin(distance))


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

def estimate_hz(reference_hz, code, fraction, reference_code=16):
    """Rough frequency of a band, scaled from one measured point, to choose a run's time step."""
    bank = (1 + reference_code * BANK_SLOPE) / (1 + code * BANK_SLOPE)
    return reference_hz * bank * (1 + FINE_SLOPE * (fraction - 0.5))


# Every run skips the operating point (uic) and starts from the ring levels
# given. The first Newton pass of an operating point can find the idle band
# switches and the start override singular.
def bench_body(corner, code, vctrl, tstop, step, state=RUNNING, start=False, probes=("ph0",)):
    vdd = corner.vdd
    bits = "\n".join(f"vb{i} b{i} 0 {vdd * ((code >> i) & 1):.4g}" for i in range(5))
    if start:
        source = (f"pwl(0 0 {START_RISE_S:g} 0 {START_RISE_S + START_EDGE_S:g} {vdd} "
                  f"{START_FALL_S:g} {vdd} {START_FALL_S + START_EDGE_S:g} 0)")
    else:
        source = "0"
    levels = " ".join(f"v({name})={vdd * state[name]:.4g}" for name in PHASES)
    return f"""
* supplies and controls
vsupply vdd 0 {vdd}
vground vss 0 0
vvctrl vctrl 0 {vctrl:.5g}
{bits}

* start driver: 20 ps edges through two inverters
vstart start_src 0 {source}
nstart1p start_mid start_src vdd vdd pmos_lvt nfin=2 l=20n
nstart1n start_mid start_src vss vss nmos_lvt nfin=2 l=20n
nstart2p start start_mid vdd vdd pmos_lvt nfin=4 l=20n
nstart2n start start_mid vss vss nmos_lvt nfin=4 l=20n

* oscillator and its loads
xvco vctrl b0 b1 b2 b3 b4 start {" ".join(PHASES)} vdd vss vco
xload {" ".join(PHASES)} clk0 clk90 clk180 clk270 fdiv vdd vss vco_load
cphy0 clk0 vss 100f
cphy90 clk90 vss 100f
cphy180 clk180 vss 100f
cphy270 clk270 vss 100f
xdiv fdiv div_out vss div_modout vss vdd vss tspc23

.ic {levels}
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic
wrdata wave.dat {" ".join(f"v({p})" for p in probes)} i(vsupply)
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


def run_points(corner, points, reference_hz):
    """Frequency at each (name, code, fraction), settled, over about ten cycles."""
    jobs, settles = [], []
    for name, code, fraction in points:
        period = 1 / estimate_hz(reference_hz, code, fraction)
        settle = SETTLE_S + SETTLE_CYCLES * period
        stop = settle + MEASURED_CYCLES * period

        def make_text(step, name=name, code=code, fraction=fraction, stop=stop):
            body = bench_body(corner, code, fraction * corner.vdd, stop, step)
            return sim.deck(corner, f"osc {name}", body, blocks=["vco", "vco_load"])

        jobs.append((name, make_text, min(period / STEPS_PER_CYCLE, MAX_STEP_S)))
        settles.append(settle)
    hz = []
    for result, settle in zip(run_retrying(corner, jobs), settles):
        table = result.table("wave.dat")
        try:
            hz.append(ring_frequency(table["time"], table["v(ph0)"], corner.vdd, settle))
        except OscError as error:
            raise OscError(f"{result.name}: {error}") from error
    return np.array(hz)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def check_cells(corner):
    missing = {"ring_stage", "band_cell", "clk_buf", "ring_start", "tspc23"} - corner.leaf_cells()
    if missing:
        raise OscError("leaf cells missing from the corner's netlist: " + ", ".join(sorted(missing)))


def time_ring(corner):
    """20 ns of the loaded ring at band 16 and mid control, at 2 ps steps, run alone."""
    before = sim.children_cpu_s()
    body = bench_body(corner, 16, 0.5 * corner.vdd, 20e-9, 2e-12)
    text = sim.deck(corner, "osc ring20ns", body, blocks=["vco", "vco_load"])
    result = sim.run(corner, "ring20ns", text)
    cpu = sim.children_cpu_s() - before
    table = result.table("wave.dat")
    hz = ring_frequency(table["time"], table["v(ph0)"], corner.vdd, 2e-9)
    return cpu, hz


def band_table(corner, reference_hz):
    points = [(f"band{code:02d}_{fraction:.1f}", code, fraction) for code in CODES for fraction in WINDOW]
    hz = run_points(corner, points, reference_hz).reshape(len(CODES), len(WINDOW))
    return hz[:, 0], hz[:, 1]


def sweep(corner, codes, reference_hz):
    fractions = np.linspace(0.0, 1.0, SWEEP_POINTS)
    points = [(f"sweep{code:02d}_{i}", code, fraction) for code in codes for i, fraction in enumerate(fractions)]
    return fractions, run_points(corner, points, reference_hz).reshape(len(codes), SWEEP_POINTS)


def start_up(corner, reference_hz):
    """Both static states and every seed, at the slowest band and the top of the window.

    The top of the window gives the stage's pull-down the most current to
    fight the start override with.
    """
    code, fraction = START_CASE
    stop = START_FALL_S + START_LOOK_S + START_WINDOW_S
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

            period = 1 / estimate_hz(reference_hz, code, fraction)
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


def write_outputs(corner, low, high, codes, fractions, swept):
    with open(corner.workdir / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", f"f_ghz_at_{WINDOW[0]:.1f}vdd", f"f_ghz_at_{WINDOW[1]:.1f}vdd"])
        for code in CODES:
            writer.writerow([code, f"{low[code] / 1e9:.5f}", f"{high[code] / 1e9:.5f}"])
    with open(corner.workdir / "osc_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "vctrl_fraction", "f_ghz"])
        for row, code in enumerate(codes):
            for fraction, hz in zip(fractions, swept[row]):
                writer.writerow([code, f"{fraction * corner.vdd:.4f}", f"{fraction:.3f}", f"{hz / 1e9:.5f}"])
    plot(corner, low, high, codes, fractions, swept)


def plot(corner, low, high, codes, fractions, swept):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for code in CODES:
        axes.plot(np.array(WINDOW) * corner.vdd, [low[code] / 1e9, high[code] / 1e9], color="0.7", lw=0.8)
    for row, code in enumerate(codes):
        axes.plot(fractions * corner.vdd, swept[row] / 1e9, marker="o", ms=3, label=f"band {code}")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="k", ls=":", lw=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, corner {corner.name}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(corner.workdir / "tuning.png")
    plt.close(figure)


def bench(corner):
    check_cells(corner)
    cpu, reference_hz = time_ring(corner)

    low, high = band_table(corner, reference_hz)
    overlaps = band_overlaps(low, high)
    codes = sorted({nearest_band(low, high, target * 1e9) for target in TARGETS_GHZ})
    fractions, swept = sweep(corner, codes, reference_hz)
    write_outputs(corner, low, high, codes, fractions, swept)

    failures = start_up(corner, reference_hz)

    sim.report({
        "ring20ns_cpu_s": cpu,
        "fmin_ghz": low.min() / 1e9,
        "fmax_ghz": high.max() / 1e9,
        "overlap_min_pct": overlaps.min(),
        "start_failures": failures,
    })


if __name__ == "__main__":
    sim.main(bench)
