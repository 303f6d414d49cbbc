# ---------------------------------------------------------------------------
# quad.py: output phase spacing and duty cycle at the PHY load
# ---------------------------------------------------------------------------
import csv
import re
import sys

import numpy as np

from benches import measure, osc, sim, waves
from model import calibration

OUTPUTS  = ("clk0", "clk90", "clk180", "clk270")
PAIRS    = tuple(zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1]))
EVEN_DEG = 360 / len(OUTPUTS)
SETTINGS = (12, 19)
SEEDS    = range(1, 6)
WORKERS  = 2

# The secant stops within TOLERANCE of the target, and the nominal run at
# the PHY load must land within LIMIT.
TOLERANCE     = 0.003
LIMIT         = 0.01
SECANT_RUNS   = 4
SECANT_LEVELS = (calibration.CHECK_TAP, calibration.SEARCH_TAP)

# Run length and time step. Trap at 50 steps a cycle moved the mean
# spacings at 3.0 GHz by up to 0.14 deg against 200 steps (tt, nominal and
# seeds 1 and 2), as the edges slide along a coarse step grid; 100 steps
# came within 0.01 deg.
STEPS_PER_CYCLE = 100
SETTLE_CYCLES   = 3
JUDGED_CYCLES   = 12
CYCLES_MIN      = 10
RUN_MARGIN      = 1.5       # cycles past the judged ones, for a slow seed
DRIFT_MAX_DEG   = 0.3       # mean phase, first half of the judged cycles against the second

# device lines and their threshold offsets
DEVICE    = re.compile(r"^(N\S*)\s.*\b[np]mos_lvt\b.*$", re.IGNORECASE | re.MULTILINE)
NFIN      = re.compile(r"\bnfin=(\{[^}]*\}|\S+)", re.IGNORECASE)
DELVTRAND = re.compile(r"\bdelvtrand=\{\s*mismatch\s*\*\s*agauss\(\s*0\s*,\s*([0-9.eE+-]+)\s*,\s*1\s*\)"
                       r"\s*/\s*sqrt\(([^)]*)\)\s*\}", re.IGNORECASE)


class QuadError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def output_edges(t, v, vdd, start):
    """Rising and falling mid-rail crossings after start of an output that swings rail to rail."""
    try:
        rise = waves.swinging_edges(t, v, vdd, start)
        fall = waves.crossings(t, v, vdd / 2, "fall")
    except waves.WaveError as error:
        raise QuadError(str(error)) from None
    return rise, fall[fall >= start]


def phases_deg(rising, cycles_min=CYCLES_MIN):
    """Phase of every output after the first one, cycle by cycle, in degrees from 0 to 360.

    rising holds each output's rising edges in the order of OUTPUTS. A cycle
    runs from one edge of the first output to its next, and every other
    output must rise exactly once inside it. Returns (phases, periods), one
    row a cycle, the first column zero.
    """
    anchors = np.asarray(rising[0], dtype=float)
    if anchors.size < cycles_min + 1:
        raise QuadError(f"{OUTPUTS[0]}: {max(anchors.size - 1, 0)} whole cycles, {cycles_min} needed")
    periods = np.diff(anchors)
    if np.any(periods <= 0):
        raise QuadError(f"{OUTPUTS[0]}: edges out of order")
    phases = np.zeros((periods.size, len(rising)))
    for column, edges in enumerate(rising[1:], start=1):
        edges = np.asarray(edges, dtype=float)
        index = np.searchsorted(edges, anchors[:-1], side="left")
        count = np.searchsorted(edges, anchors[1:], side="left") - index
        if np.any(count != 1):
            cycle = int(np.flatnonzero(count != 1)[0])
            raise QuadError(f"{OUTPUTS[column]} rises {count[cycle]} times in cycle {cycle} of {OUTPUTS[0]}")
        phases[:, column] = 360 * (edges[index] - anchors[:-1]) / periods
    return phases, periods


def spacings_deg(phases):
    """Mean spacing of each output to the next, the last one back to the first, in degrees."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[0] == 0 or phases.shape[1] < 2:
        raise QuadError("no phases to space")
    mean = phases.mean(axis=0)
    return np.diff(np.append(mean, 360.0))


def spacing_error_deg(spacings):
    """Largest distance of a spacing from an even split of the cycle."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.size == 0 or not np.all(np.isfinite(spacings)):
        raise QuadError("no finite spacing to judge")
    return float(np.max(np.abs(spacings - EVEN_DEG)))


def drift_deg(phases):
    """Largest change of a mean phase from the first half of the cycles to the second."""
    phases = np.asarray(phases, dtype=float)
    half = phases.shape[0] // 2
    if half == 0:
        raise QuadError("too few cycles to judge the drift")
    return float(np.max(np.abs(phases[-half:].mean(axis=0) - phases[:half].mean(axis=0))))


def duty_pct(rise, fall, cycles_min=CYCLES_MIN):
    """Mean high time over the period, in percent, from each rising edge to the next."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size < cycles_min + 1:
        raise QuadError(f"{max(rise.size - 1, 0)} whole cycles, {cycles_min} needed")
    index = np.searchsorted(fall, rise[:-1], side="left")
    count = np.searchsorted(fall, rise[1:], side="left") - index
    if np.any(count != 1):
        cycle = int(np.flatnonzero(count != 1)[0])
        raise QuadError(f"{count[cycle]} falling edges in cycle {cycle}")
    return float(100 * np.mean((fall[index] - rise[:-1]) / np.diff(rise)))


def worst(values):
    """Key and value of the largest of a {key: value} table."""
    if not values:
        raise QuadError("nothing to pick the worst of")
    if not all(np.isfinite(value) for value in values.values()):
        raise QuadError("a value to judge is not finite")
    key = max(values, key=values.get)
    return key, values[key]


def judge(table, vdd, settle):
    """Frequency, spacings, duty cycles and drift of one run's output table."""
    missing = [name for name in ("time",) + tuple(f"v({out})" for out in OUTPUTS) if name not in table]
    if missing:
        raise QuadError("no column " + ", ".join(missing))
    edges = [output_edges(table["time"], table[f"v({out})"], vdd, settle) for out in OUTPUTS]
    rising = [rise for rise, _ in edges]

    phases, periods = phases_deg(rising)
    duties = []
    for out, (rise, fall) in zip(OUTPUTS, edges):
        try:
            duties.append(duty_pct(rise, fall))
        except QuadError as error:
            raise QuadError(f"{out}: {error}") from None
    return {
        "hz": 1 / float(np.mean(periods)),
        "spacings": spacings_deg(phases),
        "duties": np.array(duties),
        "drift": drift_deg(phases),
        "cycles": periods.size,
    }


def mismatch_sigma(netlist):
    """Threshold sigma (V) for one fin that every device of the netlist carries, and the device count.

    Each device must take delvtrand = mismatch * agauss(0, sigma, 1) /
    sqrt(nfin) with its own fin count, and every device the same sigma.
    """
    text = re.sub(r"\n\+", " ", netlist)
    sigmas = set()
    devices = DEVICE.findall(text)
    if not devices:
        raise QuadError("no device in the netlist")
    for line in DEVICE.finditer(text):
        name, body = line.group(1), line.group(0)
        fins, offset = NFIN.search(body), DELVTRAND.search(body)
        if not offset:
            raise QuadError(f"device {name} carries no threshold mismatch")
        if not fins or re.sub(r"[\s{}]", "", fins.group(1)) != re.sub(r"\s", "", offset.group(2)):
            raise QuadError(f"device {name}: mismatch not scaled by its own fin count")
        sigmas.add(float(offset.group(1)))
    if len(sigmas) != 1:
        raise QuadError("devices carry different sigmas: " + ", ".join(f"{s:g}" for s in sorted(sigmas)))
    return sigmas.pop(), len(devices)


# ---------------------------------------------------------------------------
# Band and control level
# ---------------------------------------------------------------------------

def secant_level(frequency, target, levels=SECANT_LEVELS, tolerance=TOLERANCE, runs=SECANT_RUNS):
    """Control level (fraction of vdd) and frequency at which frequency(level) meets target.

    Starts from two levels and follows the secant through the last two
    points, kept within 0 to 1 of vdd; fails when no run comes within
    tolerance after the given number of further runs.
    """
    points = [(level, frequency(level)) for level in levels]
    for _ in range(runs):
        best = min(points, key=lambda point: abs(point[1] / target - 1))
        if abs(best[1] / target - 1) <= tolerance:
            return best
        (x0, f0), (x1, f1) = points[-2:]
        if f1 == f0:
            raise QuadError(f"frequency {f1 / 1e9:.4f} GHz does not move between levels {x0} and {x1}")
        level = round(float(np.clip(x1 + (target - f1) * (x1 - x0) / (f1 - f0), 0.0, 1.0)), 4)
        if level == x1:
            raise QuadError(f"{target / 1e9:.4f} GHz out of reach: {f1 / 1e9:.4f} GHz at level {x1}")
        points.append((level, frequency(level)))
    best = min(points, key=lambda point: abs(point[1] / target - 1))
    if abs(best[1] / target - 1) > tolerance:
        raise QuadError(f"no level within {tolerance:.1%} of {target / 1e9:.4f} GHz after "
                        f"{len(points)} runs, nearest {best[1] / 1e9:.4f} GHz at {best[0]}")
    return best


def operating_point(blocks, n):
    """Band that the search rule picks for N on the bench's nominal ring runs, and the level on it."""
    target = n * calibration.F_REF
    try:
        band = calibration.search_band(calibration.table_decision(blocks.frequency, target))
        level, hz = secant_level(lambda level: blocks.frequency(band, level), target)
    except (calibration.CalibrationError, QuadError) as error:
        raise QuadError(f"N {n}: {error}") from None
    return {"n": n, "band": band, "level": level, "hz": hz}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def output_runs(corner, points):
    """Nominal and seeded runs of the ring at the PHY load at each operating point."""
    jobs, keys = [], []
    for point in points:
        n, target = point["n"], point["n"] * calibration.F_REF
        stop = (SETTLE_CYCLES + JUDGED_CYCLES + RUN_MARGIN) / target
        for seed in (None, *SEEDS):
            name = f"quad_n{n}_" + ("nominal" if seed is None else f"s{seed}")

            def make_text(step, name=name, band=point["band"], vctrl=point["level"] * corner.vdd,
                          seed=seed, stop=stop):
                body = osc.bench_body(corner, band, vctrl, stop, step, probes=OUTPUTS)
                return sim.deck(corner, f"quad {name}", body, blocks=["vco", "vco_load"], seed=seed)

            jobs.append((name, make_text, min(1 / (STEPS_PER_CYCLE * target), osc.MAX_STEP_S)))
            keys.append((n, seed, SETTLE_CYCLES / target))
    results = {}
    for (n, seed, settle), result in zip(keys, osc.run_retrying(corner, jobs)):
        try:
            results[(n, seed)] = judge(result.table("wave.dat"), corner.vdd, settle)
        except QuadError as error:
            raise QuadError(f"{result.name}: {error}") from None
        if results[(n, seed)]["drift"] > DRIFT_MAX_DEG:
            raise QuadError(f"{result.name}: phases still move by {results[(n, seed)]['drift']:.2f} deg "
                            f"across the judged cycles")
    return results


def write_runs(corner, points, results):
    with open(corner.workdir / "quad_runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "seed", "band", "vctrl_v", "f_ghz"]
                        + [f"spacing_{a}_{b}_deg" for a, b in PAIRS]
                        + [f"duty_{out}_pct" for out in OUTPUTS] + ["drift_deg", "cycles"])
        for (n, seed), run in sorted(results.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
            point = points[n]
            writer.writerow([n, "nominal" if seed is None else seed, point["band"],
                             f"{point['level'] * corner.vdd:.4f}", f"{run['hz'] / 1e9:.5f}"]
                            + [f"{value:.3f}" for value in run["spacings"]]
                            + [f"{value:.3f}" for value in run["duties"]]
                            + [f"{run['drift']:.3f}", run["cycles"]])


def bench(corner):
    osc.check_cells(corner)
    sigma, devices = mismatch_sigma(corner.netlist.read_text())

    blocks = measure.Blocks(corner, workers=WORKERS)
    points = {point["n"]: point for point in blocks.map(lambda n: operating_point(blocks, n), SETTINGS)}
    results = output_runs(corner, list(points.values()))
    write_runs(corner, points, results)

    seeded = {key: run for key, run in results.items() if key[1] is not None}
    spacing_errors = {(n, seed, f"{a}->{b}"): abs(value - EVEN_DEG)
                      for (n, seed), run in seeded.items() for (a, b), value in zip(PAIRS, run["spacings"])}
    duty_errors = {(n, seed, out): abs(value - 50)
                   for (n, seed), run in seeded.items() for out, value in zip(OUTPUTS, run["duties"])}
    (worst_n, worst_seed, worst_pair), spacing_error = worst(spacing_errors)

    print(f"mismatch: delvtrand {1e3 * sigma:g} mV over sqrt(nfin) on each of the {devices} device lines "
          f"of the leaf cells, "
          f"seeds {SEEDS.start} to {SEEDS.stop - 1}", file=sys.stderr)
    for n, point in sorted(points.items()):
        hz = ", ".join(f"seed {seed} {results[(n, seed)]['hz'] / 1e9:.4f}" for seed in SEEDS)
        print(f"N {n}: band {point['band']} from the search rule, vctrl {point['level'] * corner.vdd:.4f} V "
              f"({point['level']:.4f} vdd) from {point['hz'] / 1e9:.4f} GHz in the search runs; at the PHY load "
              f"nominal {results[(n, None)]['hz'] / 1e9:.4f} GHz, {hz} GHz", file=sys.stderr)
    print(f"worst spacing {spacing_error:.3f} deg from 90: N {worst_n}, seed {worst_seed}, {worst_pair}",
          file=sys.stderr)

    figures = {"spacing_error_deg": spacing_error}
    for column, out in enumerate(OUTPUTS):
        key, _ = worst({key: error for key, error in duty_errors.items() if key[2] == out})
        figures[f"duty_{out}_pct"] = seeded[key[:2]]["duties"][column]
    figures["duty_error_pct"] = worst(duty_errors)[1]
    figures["systematic_error_deg"] = max(spacing_error_deg(results[(n, None)]["spacings"]) for n in points)
    for n, point in sorted(points.items()):
        nominal_hz = results[(n, None)]["hz"]
        if abs(nominal_hz / (n * calibration.F_REF) - 1) > LIMIT:
            raise QuadError(f"N {n}: nominal ring at the PHY load runs at {nominal_hz / 1e9:.4f} GHz, "
                            f"over {LIMIT:.0%} from {n * calibration.F_REF / 1e9:.3f} GHz")
        seed_hz = [results[(n, seed)]["hz"] for seed in SEEDS]
        figures[f"band_n{n}"] = point["band"]
        figures[f"vctrl_n{n}_v"] = point["level"] * corner.vdd
        figures[f"freq_n{n}_ghz"] = nominal_hz / 1e9
        figures[f"freq_n{n}_seed_min_ghz"] = min(seed_hz) / 1e9
        figures[f"freq_n{n}_seed_max_ghz"] = max(seed_hz) / 1e9
        figures[f"spacing_error_n{n}_deg"] = max(error for key, error in spacing_errors.items() if key[0] == n)
    sim.report(figures)


if __name__ == "__main__":
    sim.main(bench)
