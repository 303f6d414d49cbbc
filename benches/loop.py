# ---------------------------------------------------------------------------
# loop.py: closed loop from calibration, settling and transistor cycles
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from benches import loop_decks as decks
from benches import measure, sim, waves
from model import calibration, loop as loop_model, timedomain

F_REF           = calibration.F_REF
T_REF           = 1 / F_REF
SETTINGS        = (19, 12)
WORKERS         = 2
RETRIES         = 2

# ---------------------------------------------------------------- settling run
HOLD_S          = 24e-9     # preset holding the release tap, cp_en low
CP_EN_DELAY_S   = 50e-12    # cp_en and vc_hold after ref's falling edge, from the logic's flops
PROGRESS_S      = 20e-9     # acquisition runs report their simulated time this often
CYCLES_JUDGED   = 16
MODEL_CYCLES    = 250       # model run that sets the settling run's length
SETTLE_DRIFT_S  = 1e-12     # model drift over the judged cycles taken as settled
SETTLE_MARGIN   = 8

# The run takes short steps only in windows around the edges, which a
# step pacer sets, and long ones between them. A window opens
# before each reference edge and each fb edge that the model expects, and
# stays open after a rising edge through the PFD's reset and the pump
# pulse, after a falling one while the drivers switch.
WINDOW_BEFORE_S = 50e-12
WINDOW_AFTER_S  = {"rise": 200e-12, "fall": 80e-12}
FB_MARGIN_S     = 60e-12    # model's fb edge against the run's
FB_MARGIN_PART  = 0.45      # and this part of the model's largest skew
FB_MEMORY       = 10        # over this many edges up to the present one
EDGE_GUARD_S    = {"rise": (25e-12, 120e-12), "fall": (25e-12, 40e-12)}    # an edge this far inside its window
# Newton stalled on long steps across the fb driver's edge and the PFD's
# reset, so the steps there are shorter still, in windows from each
# reference edge and from the model's fb edge (moved by the driver's
# delay) through the reset.
FB_DRIVER_S     = 20e-12
FB_FINE_S       = 30e-12
RESET_S         = {"rise": 150e-12, "fall": 0.0}
FINE_GUARD_S    = {"rise": (10e-12, 120e-12), "fall": (10e-12, 10e-12)}
# At ff (N = 19) the 70 ps fb pacer stalled at the same instant of every
# run whatever the Newton limits, and 60 ps ran through at every corner, so
# 60 ps leads and 70 ps, at the same cost, is the first fallback.
SETTLE_STEPS    = (         # (pacer periods near the edges and at fb, longest step); None: one fixed step
    ((200e-12, 60e-12), 200e-12), ((200e-12, 70e-12), 200e-12), ((100e-12, 50e-12), 100e-12), (None, 6e-12),
)

# ---------------------------------------------------------------- transistor cycles
# The run holds LOCK_CYCLES of lock before the phase step, judged for the
# spur, and the model is compared from STEP_EDGE edges before the step on.
LOCK_CYCLES     = 8
CYCLES          = 10        # compared with the model
STEP_EDGE       = 2         # of the compared edges
COMPARED_FROM   = LOCK_CYCLES - STEP_EDGE
RUN_CYCLES      = COMPARED_FROM + CYCLES
STEP_CYCLES     = RUN_CYCLES - LOCK_CYCLES + 1    # reference edges from the step on
STEPS_PER_CYCLE = 50
STEP_S          = 0.1e-9    # reference delayed from run edge LOCK_CYCLES on
PUMP_OFF_S      = 6e-9
RESIDUAL_FROM   = 3e-9      # ring and divider running, vctrl settled on C1
LEAD_S          = 2e-9      # pump off at the start of the core cycles
SETTLE_FROM_S   = 0.3e-9    # the ring's step from the held state dies out
ENABLE_LEAD_S   = 0.3e-9    # cp_en ahead of the first compared edge
SIGN_FLOOR      = 0.25      # skews under this part of the step are not judged
DRIVER_EDGE_S   = 3.5e-9    # reference edge of the pump-off run in the cycles mode
IDLE_NODES      = re.compile(r"(?:xbias|xcp)\.\w+|ibias")    # handed on from the idle pump


class LoopError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def lock_error(ref_edges, fb_edges, cycles):
    """Largest ref-to-fb skew magnitude over the last cycles fb edges."""
    if fb_edges.size < cycles:
        raise waves.WaveError(f"only {fb_edges.size} feedback edges, {cycles} needed")
    skew = waves.skews(ref_edges, fb_edges[-cycles:])
    return float(np.max(np.abs(skew))), skew


def settling_drift(skew):
    """Change of the skew across the judged window: last four edges against the first four."""
    skew = np.asarray(skew, dtype=float)
    if skew.size < 8 or not np.all(np.isfinite(skew)):
        raise waves.WaveError("too few or garbled skews to judge settling")
    return float(abs(np.mean(skew[-4:]) - np.mean(skew[:4])))


def spur_dbc(edges, f_spur):
    """Sideband level of a phase modulation at f_spur, from one clock's rising edges.

    A straight line over the edge index is fitted together with the
    sinusoid. Narrowband PM gives each sideband 20 log10(phase deviation / 2).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise waves.WaveError("too few or garbled edges for a spur")
    span = edges[-1] - edges[0]
    if span * f_spur < 1:
        raise waves.WaveError("edges span less than one period of the spur")
    index = np.arange(edges.size)
    period = span / (edges.size - 1)
    angle = 2 * np.pi * f_spur * edges
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle), index])
    coefficients, *_ = np.linalg.lstsq(basis, edges - edges[0], rcond=None)
    deviation_s = math.hypot(coefficients[0], coefficients[1])
    deviation_rad = 2 * np.pi * deviation_s / period
    if deviation_rad <= 0:
        return -math.inf
    return 20 * math.log10(deviation_rad / 2)


def lock_spur(out_edges, fb_edges, cycles=LOCK_CYCLES):
    """Spur from the output edges between the first and last fb edge, and the reference cycles judged.

    The fb edges must span at least cycles reference periods, and the output
    edges must cover that span with no missing edge.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, edges in (("output", out_edges), ("feedback", fb_edges)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise waves.WaveError(f"too few or garbled {name} edges for the spur")
    judged = fb_edges.size - 1
    if judged < cycles or np.any(np.abs(np.diff(fb_edges) - T_REF) > T_REF / 4):
        raise waves.WaveError(f"{judged} feedback cycles of about a reference period, {cycles} needed")
    inside = out_edges[(out_edges >= fb_edges[0]) & (out_edges <= fb_edges[-1])]
    if inside.size < 4:
        raise waves.WaveError("too few output edges in the spur window")
    period = float(np.median(np.diff(inside)))
    if (inside[0] - fb_edges[0] > period or fb_edges[-1] - inside[-1] > period
            or np.any(np.diff(inside) > 1.5 * period)):
        raise waves.WaveError("output edges missing in the spur window")
    return spur_dbc(inside, F_REF), judged


def phase_spectrum(edges):
    """Sideband levels (dBc) of the phase error sampled at each rising edge."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    phase = 2 * np.pi * (edges - (offset + slope * index)) / slope
    window = np.hanning(edges.size)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    frequency = np.fft.rfftfreq(edges.size, slope)
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(amplitude / 2)


def supply_power_mw(time, current, vdd, start, stop):
    """Mean power drawn from the source over [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise waves.WaveError("too few samples in the power window")
    energy = np.trapezoid(-current[window] * vdd, time[window])
    return 1e3 * energy / (time[window][-1] - time[window][0])


def cycle_counts(out_edges, fb_edges):
    """Output cycles in each feedback cycle.

    The bounds sit half an output period away from the output edge that
    each fb edge follows, so an fb edge close to an output edge cannot
    flip a count.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, edges, least in (("output", out_edges, 4), ("feedback", fb_edges, 2)):
        if edges.size < least or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise waves.WaveError(f"too few or garbled {name} edges to count")
    if fb_edges[0] < out_edges[0] or fb_edges[-1] > out_edges[-1]:
        raise waves.WaveError("feedback edges outside the output edges")
    period = float(np.median(np.diff(out_edges)))
    before = out_edges[np.searchsorted(out_edges, fb_edges, side="right") - 1]
    angle = 2 * np.pi * (fb_edges - before) / period
    delay = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)
    bounds = fb_edges - delay + period / 2
    return np.diff(np.searchsorted(out_edges, bounds))


def count_errors(counts, n):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise waves.WaveError("no cycles counted")
    return int(np.count_nonzero(counts != n))


def corrections(skews, first):
    """Movement of fb towards ref in each cycle from edge first on: skew(k+1) - skew(k)."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or not np.all(np.isfinite(skews)):
        raise waves.WaveError("garbled skews")
    if skews.size < first + 2:
        raise waves.WaveError(f"{skews.size} skews leave no cycle after edge {first}")
    return np.diff(skews[first:])


def sign_errors(skews, first, step, floor=SIGN_FLOOR):
    """Cycles from edge first on whose correction does not move fb towards ref.

    Only cycles that start with a skew of at least floor times the step are
    judged: near zero the loop's integral path may carry fb past ref, which
    is the overshoot and not a wrong correction.
    """
    change = corrections(skews, first)
    start = np.asarray(skews, dtype=float)[first:-1]
    if not step > 0:
        raise waves.WaveError("the step must be positive")
    judged = np.abs(start) >= floor * step
    if not np.any(judged):
        raise waves.WaveError("no cycle after the step starts with a skew to correct")
    return int(np.count_nonzero(judged & (change * start >= 0)))


def step_error_pct(model, transistor, step):
    """Largest difference of the model's skews from the transistors', in percent of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise waves.WaveError("model and transistor skews must be equal 1-D arrays")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise waves.WaveError("garbled skews")
    if not step > 0:
        raise waves.WaveError("the step must be positive")
    return float(100 * np.max(np.abs(model - transistor)) / step)


def correction_error_pct(model, transistor, first, cycles=2, least=0.02):
    """Worst difference of the model's first corrections from the transistors', in percent of each.

    A transistor correction under least times the largest skew is refused,
    since a percentage of it means nothing.
    """
    model_change = corrections(model, first)[:cycles]
    transistor_change = corrections(transistor, first)[:cycles]
    if model_change.size != cycles or transistor_change.size != cycles:
        raise waves.WaveError(f"fewer than {cycles} corrections after edge {first}")
    if np.any(np.abs(transistor_change) <= least * np.max(np.abs(transistor))):
        raise waves.WaveError("a transistor correction is too small to compare")
    return float(100 * np.max(np.abs(model_change - transistor_change) / np.abs(transistor_change)))


def settled_cycles(skews, window=CYCLES_JUDGED, tolerance=SETTLE_DRIFT_S):
    """Fewest edges after which the drift over the last window edges stays under tolerance, or None."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or not np.all(np.isfinite(skews)):
        raise waves.WaveError("garbled skews")
    if skews.size < window:
        raise waves.WaveError(f"{skews.size} skews, fewer than the window of {window}")
    drifts = np.array([settling_drift(skews[end - window:end]) for end in range(window, skews.size + 1)])
    unsettled = np.flatnonzero(drifts >= tolerance)
    if unsettled.size == 0:
        return window
    if unsettled[-1] == drifts.size - 1:
        return None
    return int(unsettled[-1] + 1 + window)


def compared_skews(ref_edges, fb_edges, first_ref, count):
    """Skew of the fb edge nearest each of count ref edges from first_ref on."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref = ref_edges[ref_edges >= first_ref][:count]
    if ref.size < count:
        raise waves.WaveError(f"only {ref.size} reference edges, {count} needed")
    if fb_edges.size == 0:
        raise waves.WaveError("no feedback edges")
    index = np.clip(np.searchsorted(fb_edges, ref), 1, fb_edges.size - 1)
    left, right = fb_edges[index - 1], fb_edges[index]
    fb = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    if np.any(np.abs(fb - ref) > T_REF / 4):
        raise waves.WaveError("a reference edge has no feedback edge within a quarter period")
    return ref, fb, fb - ref


def cycle_residual(fb_edges, edge):
    """Frequency error, relative to N times the reference, over the fb cycle that ends at fb edge edge."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not 1 <= edge < fb_edges.size:
        raise waves.WaveError(f"no feedback cycle ends at edge {edge} of {fb_edges.size}")
    period = fb_edges[edge] - fb_edges[edge - 1]
    if not (np.isfinite(period) and abs(period - T_REF) <= T_REF / 4):
        raise waves.WaveError(f"feedback cycle of {period * 1e9:g} ns is not near a reference period")
    return float(T_REF / period - 1)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def stalled_at(corner, name):
    """Time at which the deck's run stopped on too small a time step, or None."""
    log = corner.workdir / name / f"{name}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    stalled = re.search(r"timestep too small; time = ([-+0-9.eE]+)", text, re.IGNORECASE)
    return float(stalled.group(1)) if stalled else None


def run_retrying(corner, name, make_text, steps):
    """Run a deck at each of the step settings in turn while it stalls.

    The gate-current model can stall Newton after a long step across an
    edge, and the failure moves or vanishes with the steps.
    """
    for attempt, step in enumerate(steps):
        try:
            return sim.run(corner, name, make_text(step)), step
        except sim.SimError:
            at = stalled_at(corner, name)
            if at is None or attempt == len(steps) - 1:
                raise
            log = corner.workdir / name / f"{name}.log"
            log.replace(log.with_suffix(f".stalled{attempt}.log"))
            print(f"{name}: stalled at {at * 1e9:.1f} ns with steps {step}, run again", file=sys.stderr)


def rising(data, node, level):
    return waves.crossings(data["time"], data[f"v({node})"], level, "rise")


def idle_state(table, vdd, vctrl):
    """Node voltages of the bias and the pump at the idle path's end, named as in the core."""
    rows = measure.idle_path(vdd, vctrl)[-1][0] + 1
    path = table.get("v-sweep")
    if path is None or path.size != rows or not np.allclose(path, np.arange(rows), atol=1e-6):
        raise LoopError(f"{0 if path is None else path.size} points on the idle path, 0 to {rows - 1} expected")
    for node, level in (("vdd", vdd), ("vctrl", vctrl)):
        if node not in table or not abs(table[node][-1] - level) <= 1e-6:
            raise LoopError(f"the idle path does not end with {node} at {level:.6f} V")
    state = {"xcore." + name: float(values[-1]) for name, values in table.items() if IDLE_NODES.fullmatch(name)}
    if "xcore.ibias" not in state or not any(name.startswith("xcore.xbias.") for name in state):
        raise LoopError("no node of the bias at the end of the idle path")
    if not all(np.isfinite(list(state.values()))):
        raise LoopError("garbled node voltages at the end of the idle path")
    return state


def idle_pump_state(corner, code, vctrl):
    """Node voltages of the bias and the pump, idle at vctrl, named as in the core."""
    name = f"idle_pump_c{code:02d}_{round(1000 * vctrl / corner.vdd):04d}"
    result = sim.run(corner, name, decks.idle_pump_deck(corner, code, vctrl))
    try:
        return idle_state(result.table("idle.dat"), corner.vdd, vctrl)
    except LoopError as error:
        raise LoopError(f"{name}: {error}") from None


def final_state(data):
    """Every circuit node's level at the end of a run; sources and inner device nodes left out."""
    return {name: float(values[-1]) for name, values in data.items()
            if name != "time" and "#" not in name and name not in ("vdd", "vbench")
            and not name.endswith("_src")}


def calibrate(blocks, n):
    """Band and code from the search and trim rules on this corner's ring runs."""
    result = blocks.calibrate(n)
    band = blocks.band_curve(result.band, n)
    return result, band


def release(found, curve, n, vdd):
    """The logic's release at this corner: its tap, the tap's frequency and the worst first skew.

    The skew is fb minus ref at the first reference edge the PFD sees, the
    largest the coincidence rule allows.
    """
    tap, fast = calibration.release_tap(*found.counts, n)
    hz = float(curve.frequency(tap * vdd))
    error = hz / (n * F_REF) - 1
    if (error > 0) != fast:
        raise LoopError(f"N {n}: the counts read the {tap:.2f} tap {'fast' if fast else 'slow'}, "
                        f"where the band runs {100 * error:+.2f}% from lock, so the release waits for "
                        f"the wrong flip")
    _, worst = calibration.release_skews(error)
    return {"tap": tap, "hz": hz, "error": error, "skew_s": worst, "wait": calibration.align_cycles(error)}


def settling_model(corner, n, curve, pump, loop_filter, start):
    """The model's run from release, and the reference cycles it needs to settle with a margin."""
    vctrl = start["tap"] * corner.vdd
    trace = timedomain.simulate(n, curve, pump, loop_filter, vctrl, vctrl, MODEL_CYCLES,
                                phase_error=start["skew_s"])
    needed = settled_cycles(trace.skew)
    if needed is None:
        print(f"N {n}: the model does not settle within {MODEL_CYCLES} cycles; the run takes them all",
              file=sys.stderr)
        return trace, MODEL_CYCLES
    return trace, min(needed + SETTLE_MARGIN, MODEL_CYCLES)


def settling_length(corner, n, curve, pump, loop_filter, start):
    return settling_model(corner, n, curve, pump, loop_filter, start)[1]


def merged(windows, gap=0.0):
    """(start, stop) windows joined where they overlap or lie within gap, in time order."""
    joined = []
    for start, stop in sorted(windows):
        if stop <= start:
            raise waves.WaveError("a window must end after it starts")
        if joined and start <= joined[-1][1] + gap:
            joined[-1] = (joined[-1][0], max(joined[-1][1], stop))
        else:
            joined.append((start, stop))
    return joined


def edge_windows(edges, margins, after):
    """Windows of short steps from the margin before each edge to the margin and after past it."""
    edges = np.asarray(edges, dtype=float)
    margins = np.broadcast_to(np.asarray(margins, dtype=float), edges.shape)
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(margins)) and np.all(margins >= 0)):
        raise waves.WaveError("garbled edges or margins")
    return [(edge - margin, edge + margin + after) for edge, margin in zip(edges, margins)]


def outside_windows(edges, windows, guard):
    """Edges not at least guard (before, after) inside one of the merged windows."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise waves.WaveError("garbled edges")
    starts = np.array([start for start, _ in windows])
    stops = np.array([stop for _, stop in windows])
    index = np.searchsorted(starts, edges - guard[0], side="right") - 1
    inside = (index >= 0) & (stops[np.maximum(index, 0)] >= edges + guard[1])
    return edges[~inside]


def expected_fb_edges(trace, release_hz, n, phase_start, first, stop):
    """fb rising and falling edges, each with its skew, that the settling run should show.

    The preset holds the tap until release, so fb runs at the release
    frequency from its start phase; from release on the model's edges are
    taken, its first reference edge put on the run's first edge after
    release. A falling edge lies halfway between two rising ones.
    """
    period = n / release_hz
    held = (np.arange(1, math.ceil(first / period) + 2) - phase_start) * period
    held = held[(held > 0) & (held < first - T_REF / 2)]
    model = trace.fb_edges - trace.ref_edges[0] + first
    count = np.count_nonzero(model < stop)
    rising_edges = np.concatenate([held, model[:count + 1]])
    skews = np.concatenate([np.zeros(held.size), trace.skew[:count + 1]])
    falling_edges = np.concatenate([[rising_edges[0] - period / 2], (rising_edges[1:] + rising_edges[:-1]) / 2])
    return {"rise": (rising_edges, skews), "fall": (falling_edges, skews)}


def pacer_windows(windows):
    """Windows merged across the pacer's ramps and clear of time zero."""
    windows = merged(windows, gap=4 * decks.PACE_RAMP_S)
    return [(max(start, 2 * decks.PACE_RAMP_S), stop) for start, stop in windows if stop > 2 * decks.PACE_RAMP_S]


def recent_peak(values, memory=FB_MEMORY):
    """Largest magnitude over the last memory values up to each one."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.ndim != 1 or not np.all(np.isfinite(values)) or memory < 1:
        raise waves.WaveError("garbled values or memory")
    return np.array([values[max(0, i - memory + 1):i + 1].max() for i in range(values.size)])


def settling_windows(ref_first, stop, fb_edges):
    """Windows of short steps around every edge, and of shorter ones around the fb edges.

    The run's fb edges led the model's by up to 28% of the skew at release
    for several cycles after it, since the release of the preset and the
    pump kicked vctrl up by 34 mV (ss), which the model does not see. An
    fb window's margin therefore follows the largest recent skew.
    """
    ref = ref_first + T_REF * np.arange(int((stop - ref_first) / T_REF) + 1)
    edges, fine = [], []
    for edge, shift in (("rise", 0.0), ("fall", T_REF / 2)):
        edges += edge_windows(ref + shift, WINDOW_BEFORE_S, WINDOW_AFTER_S[edge])
        times, skews = fb_edges[edge]
        peak = recent_peak(skews)
        edges += edge_windows(times, FB_MARGIN_S + FB_MARGIN_PART * peak, WINDOW_AFTER_S[edge])
        fine += edge_windows(times + FB_DRIVER_S, FB_FINE_S + FB_MARGIN_PART * peak, RESET_S[edge])
    fine += edge_windows(ref, FB_DRIVER_S, RESET_S["rise"])
    return pacer_windows(edges), pacer_windows(fine)


def settling_run(corner, n, code, curve, cycles, trace, start):
    """From the release tap, released as the logic does at its worst phase, to lock, on the behavioural ring.

    cp_en and vc_hold leave the logic's falling-edge flops, so the first
    reference edge the PFD sees comes half a period after them.
    """
    vdd = corner.vdd
    release_hz = start["hz"]
    first = HOLD_S - CP_EN_DELAY_S + T_REF / 2
    ref_first = first % T_REF
    phase_start = (-release_hz / n * (first + start["skew_s"])) % 1.0
    stop = first + cycles * T_REF + 0.3e-9
    windows = settling_windows(ref_first, stop, expected_fb_edges(trace, release_hz, n, phase_start, first, stop))

    def make_text(steps):
        periods, longest = steps
        pacers = list(zip(windows, periods)) if periods else []
        return decks.settling_deck(corner, n, code, curve, start["tap"], ref_first, phase_start, HOLD_S, stop,
                                   longest, pacers)

    name = f"settle_n{n}"
    result, steps = run_retrying(corner, name, make_text, SETTLE_STEPS)
    data = result.table("settle.dat")
    if steps[0]:
        missed = []
        for edge in ("rise", "fall"):
            for node in ("ref", "fb"):
                edges = waves.crossings(data["time"], data[f"v({node})"], vdd / 2, edge)
                edges = edges[edges < stop - WINDOW_AFTER_S[edge]]
                missed.append(outside_windows(edges, windows[0], EDGE_GUARD_S[edge]))
                if node == "fb":
                    missed.append(outside_windows(edges, windows[1], FINE_GUARD_S[edge]))
        missed = np.sort(np.concatenate(missed))
        if missed.size:
            # The model's edges strayed from the run's, so the run is repeated
            # at the short fixed step throughout.
            print(f"{name}: {missed.size} edges outside the short-step windows, first at "
                  f"{missed[0] * 1e9:.2f} ns, run again", file=sys.stderr)
            result, steps = run_retrying(corner, name, make_text, [step for step in SETTLE_STEPS if not step[0]])
            data = result.table("settle.dat")
    ref_edges = rising(data, "ref", vdd / 2)
    fb_edges = rising(data, "fb", vdd / 2)
    fb_edges = fb_edges[fb_edges > HOLD_S]
    if fb_edges.size < CYCLES_JUDGED + 2:
        raise LoopError(f"N {n}: only {fb_edges.size} fb edges after release")
    _, _, initial = compared_skews(ref_edges, fb_edges, first - 0.1e-9, 1)
    error, tail = lock_error(ref_edges, fb_edges, CYCLES_JUDGED)
    skew = waves.skews(ref_edges, fb_edges)
    released = data["time"] > HOLD_S

    # delay of the ref driver, to align the core run's reference
    edges = ref_edges[ref_edges > ref_first]
    source = ref_first + decks.EDGE_S / 2 + np.round((edges - ref_first) / T_REF) * T_REF
    driver_delay = float(np.median(edges - source))
    return {
        "cycles": cycles, "release_hz": release_hz, "initial_error_ps": float(initial[0]) * 1e12,
        "vctrl_min_vdd": float(np.min(data["v(vctrl)"][released])) / vdd,
        "lock_error_ps": error * 1e12, "drift_ps": settling_drift(tail) * 1e12,
        "settled_skew_s": float(np.mean(tail)), "driver_delay_s": driver_delay,
        "fb_edges": fb_edges, "skew": skew, "time": data["time"], "vctrl": data["v(vctrl)"],
        "steps": steps,
    }


def pump_off_run(corner, n, band, code, vctrl, hold=False, ref_rising=(), tap=0.50):
    """Whole core powered up with the pump off: fb edges, ring frequency and the final state."""
    step = T_REF / n / STEPS_PER_CYCLE
    text = decks.core_deck(corner, n, band, code, vctrl, list(ref_rising), None, PUMP_OFF_S, step,
                           hold=hold, keep_from=RESIDUAL_FROM, tap=tap)
    data = sim.run(corner, f"pump_off_n{n}", text).table("core.dat")
    fb_edges = waves.crossings(data["time"], data["fb"], corner.vdd / 2, "rise")
    if fb_edges.size == 0:
        raise LoopError(f"N {n}: no divider edge in the pump-off run after {RESIDUAL_FROM * 1e9:g} ns")
    hz = waves.frequency(data["time"], data["clk0"], corner.vdd / 2, start=RESIDUAL_FROM)
    return fb_edges, float(hz), final_state(data), float(data["time"][-1]), data


def driver_delay(data, source_rising, vdd):
    """Delay of the ref driver from the middle of the source's edge to ref crossing half vdd."""
    edges = waves.crossings(data["time"], data["ref"], vdd / 2, "rise")
    edges = edges[edges > source_rising]
    if edges.size == 0:
        raise waves.WaveError("no ref edge after the source's edge")
    delay = float(edges[0] - source_rising - decks.EDGE_S / 2)
    if not 0 < delay < T_REF / 8:
        raise waves.WaveError(f"ref driver delay of {delay * 1e12:.1f} ps is not credible")
    return delay


def next_fb_edge(fb_edges, hz, end, n, hz_next):
    """First fb edge after LEAD_S of a run that starts from the end of another, at hz_next."""
    remaining = (fb_edges[-1] + n / hz - end) * hz / hz_next
    return remaining + max(0, math.ceil((LEAD_S - remaining) * hz_next / n)) * n / hz_next


def transistor_cycles(corner, n, band, code, curve, settled=None):
    """Reference cycles of the whole core, started in lock, with a reference phase step after LOCK_CYCLES.

    Without a settling run the reference is placed at zero skew, with the
    driver's delay taken from a reference edge in the pump-off run.
    """
    vdd = corner.vdd
    target = n * F_REF

    # The filter comes from a pump-off run at the curve's lock point,
    # corrected once, and the run starts where that one ends, with the bias
    # and the pump at their idle operating point. The power-up kicks vctrl
    # off the guess, so the correction starts from the vctrl at which the
    # frequency was counted.
    guess = curve.control_at(target)
    if settled is None:
        fb_edges, hz, state, end, data = pump_off_run(corner, n, band, code, guess, ref_rising=[DRIVER_EDGE_S])
        settled = {"settled_skew_s": 0.0, "driver_delay_s": driver_delay(data, DRIVER_EDGE_S, vdd)}
    else:
        fb_edges, hz, state, end, data = pump_off_run(corner, n, band, code, guess)
    counted = float(np.trapezoid(data["vctrl"], data["time"]) / (data["time"][-1] - data["time"][0]))
    vctrl = counted + (target - hz) / curve.slope(counted)
    state.update(idle_pump_state(corner, code, vctrl))
    fb_first = next_fb_edge(fb_edges, hz, end, n, target)

    # ref placed at the skew the settling run locked at
    source_first = fb_first - settled["settled_skew_s"] - settled["driver_delay_s"] - decks.EDGE_S / 2
    ref_rising = [source_first + k * T_REF + (STEP_S if k >= LOCK_CYCLES else 0.0) for k in range(RUN_CYCLES + 1)]
    cp_en_at = source_first - ENABLE_LEAD_S
    stop = ref_rising[-1] + T_REF / 8
    step = T_REF / n / STEPS_PER_CYCLE
    text = decks.core_deck(corner, n, band, code, vctrl, ref_rising, cp_en_at, stop, step, state=state)
    began = sim.children_cpu_s()
    data = sim.run(corner, f"cycles_n{n}", text).table("core.dat")
    run_cpu = sim.children_cpu_s() - began

    time = data["time"]
    out_edges = rising(data, "clk0", vdd / 2)
    lead = out_edges[(out_edges >= SETTLE_FROM_S) & (out_edges <= cp_en_at)]
    if lead.size < 4:
        raise LoopError(f"N {n}: {lead.size} output edges before the pump starts")
    start_residual = ((lead.size - 1) / (lead[-1] - lead[0]) - target) / target
    result = dict(judged_cycles(data, vdd, n, source_first), vctrl=vctrl, pump_off_hz=hz,
                  start_residual=start_residual, run_cpu_s=run_cpu)
    print(f"N {n}: {result['spur_cycles']} cycles in lock before the step, spur {result['spur_dbc']:.1f} dBc, "
          f"residual {start_residual * 1e6:.0f} ppm at the start and {result['residual'] * 1e6:.0f} ppm over the "
          f"cycle to edge {COMPARED_FROM}, skews (ps) {' '.join(f'{value * 1e12:.1f}' for value in result['run_skews'])}, "
          f"run of {(stop - time[0]) * F_REF:.1f} cycles in {run_cpu:.0f} CPU-seconds", file=sys.stderr)
    return result


def judged_cycles(data, vdd, n, first_ref):
    """The reference cycles from first_ref on: LOCK_CYCLES of lock, then the phase step.

    The model starts at the first compared edge from the frequency of the
    fb cycle that ends there. The frequency before cp_en is counted over
    one to five nanoseconds just after the hand-over from the pump-off run,
    and at N = 19 with 40 steps a cycle it read +512 ppm while the skews of
    the cycles in lock moved by 0.2 ps in all.
    """
    time = data["time"]
    out_edges = rising(data, "clk0", vdd / 2)
    ref_edges = rising(data, "ref", vdd / 2)
    fb_edges = rising(data, "fb", vdd / 2)
    ref, fb, skews = compared_skews(ref_edges, fb_edges, first_ref, RUN_CYCLES + 1)
    counts = cycle_counts(out_edges, fb)
    spur, spur_cycles = lock_spur(out_edges, fb[:LOCK_CYCLES + 1])
    window = (time >= fb[0]) & (time <= fb[-1])
    return {
        "residual": cycle_residual(fb, COMPARED_FROM), "ref": ref, "fb": fb, "run_skews": skews,
        "skews": skews[COMPARED_FROM:], "counts": counts, "count_errors": count_errors(counts, n),
        "sign_errors": sign_errors(skews, LOCK_CYCLES, STEP_S), "spur_dbc": spur, "spur_cycles": spur_cycles,
        "power_mw": supply_power_mw(time[window], data["i(vdd)"][window], vdd, fb[0], fb[-1]),
    }


def acquisition(corner, n, band, code, cycles, start):
    """The whole transistor core from the release tap to lock, released as in the settling run.

    Once locked, the reference takes the core cycles' phase step, so the
    counts, the signs and the model's agreement are judged from real lock.
    """
    vdd = corner.vdd
    vctrl = start["tap"] * vdd
    # The pump-off run holds the tap too. Placed from a run on the filter
    # alone, fb trailed ref by 161 ps at release instead of 250 ps at tt
    # (N = 19, schematic).
    fb_edges, hz, state, end, _ = pump_off_run(corner, n, band, code, vctrl, hold=True, tap=start["tap"])
    state.update(idle_pump_state(corner, code, vctrl))
    fb_first = next_fb_edge(fb_edges, hz, end, n, hz)

    # ref placed at the worst skew of the release rule at the first edge
    # the PFD sees, the preset holding vctrl at the tap until then
    period = n / hz
    fb_near = fb_first + math.ceil((HOLD_S + T_REF / 2 + 0.5e-9 - fb_first) / period) * period
    reference = fb_near - start["skew_s"]
    cp_en_at = reference - T_REF / 2 + CP_EN_DELAY_S
    ref_rising = [reference - T_REF * k for k in range(int((reference - LEAD_S) / T_REF), 0, -1)]
    ref_rising += [reference + T_REF * k for k in range(cycles + 1)]
    ref_rising += [reference + T_REF * k + STEP_S for k in range(cycles + 1, cycles + 1 + STEP_CYCLES)]
    stop = ref_rising[-1] + T_REF / 8
    step = T_REF / n / STEPS_PER_CYCLE
    text = decks.core_deck(corner, n, band, code, vctrl, ref_rising, cp_en_at, stop, step, state=state, hold=True,
                           tap=start["tap"], progress=PROGRESS_S)
    data = sim.run(corner, f"acquisition_n{n}", text).table("core.dat")
    return acquired(data, vdd, n, cp_en_at, reference, reference + T_REF * (cycles + 1 - LOCK_CYCLES))


def acquired(data, vdd, n, cp_en_at, reference, first_ref):
    """Lock over the CYCLES_JUDGED fb cycles before the step, and the core cycles from first_ref on."""
    ref_edges = rising(data, "ref", vdd / 2)
    fb_edges = rising(data, "fb", vdd / 2)
    fb_edges = fb_edges[fb_edges > cp_en_at]
    _, _, initial = compared_skews(ref_edges, fb_edges, reference, 1)
    stepped = first_ref + LOCK_CYCLES * T_REF - T_REF / 2
    locked = fb_edges[fb_edges < stepped]
    error, tail = lock_error(ref_edges, locked, CYCLES_JUDGED)
    out_edges = rising(data, "clk0", vdd / 2)
    out_edges = out_edges[(out_edges >= locked[-CYCLES_JUDGED - 1]) & (out_edges <= locked[-1])]
    time = data["time"]
    return {
        "n": n, "initial_error_ps": float(initial[0]) * 1e12, "lock_error_ps": error * 1e12,
        "vctrl_min_vdd": float(np.min(data["v(vctrl)"][data["time"] > cp_en_at])) / vdd,
        "drift_ps": settling_drift(tail) * 1e12, "spur_dbc": spur_dbc(out_edges, F_REF),
        "power_mw": supply_power_mw(time, data["i(vdd)"], vdd, locked[-CYCLES_JUDGED - 1], locked[-1]),
        "time": time, "vctrl": data["v(vctrl)"], "fb_edges": fb_edges,
        "skew": waves.skews(ref_edges, fb_edges), "out_edges": out_edges,
        "cycles": judged_cycles(data, vdd, n, first_ref),
    }


def plot(corner, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for result in results:
        axes[0].plot(result["time"] * 1e9, result["vctrl"], label=f"N = {result['n']}")
        axes[1].plot(result["fb_edges"] * 1e9, result["skew"] * 1e12, ".-", label=f"N = {result['n']}")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[1].axhline(20, color="grey", lw=0.5)
    axes[1].axhline(-20, color="grey", lw=0.5)
    axes[1].set_ylim(-1000, 1000)
    axes[0].legend()
    axes[0].set_title(f"Acquisition from the preset, transistor core, corner {corner.name}")
    figure.tight_layout()
    figure.savefig(corner.workdir / "lock.png", dpi=80)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for result in results:
        frequency, level = phase_spectrum(result["out_edges"])
        axis.plot(frequency / 1e6, level, ".-", label=f"N = {result['n']}, spur {result['spur_dbc']:.1f} dBc")
    axis.axvline(F_REF / 1e6, color="grey", lw=0.5)
    axis.axhline(-32, color="red", lw=0.5)
    axis.set_xlim(0, 1000)
    axis.set_ylim(-120, -20)
    axis.set_xlabel("offset from carrier (MHz)")
    axis.set_ylabel("sideband (dBc)")
    axis.set_title(f"clk0 phase-error spectrum in lock, last {CYCLES_JUDGED} reference cycles, {corner.name}",
                   fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(corner.workdir / "spectrum.png", dpi=80)
    plt.close(figure)


def plot_cycles(corner, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 5.5))
    for result in results:
        settled = result["settled"]
        line, = axes[0].plot(settled["fb_edges"] * 1e9, settled["skew"] * 1e12, ".-", ms=2,
                             label=f"N = {result['n']}")
        edges = np.arange(RUN_CYCLES + 1)
        axes[1].plot(edges, result["cycles"]["run_skews"] * 1e12, "o-", color=line.get_color(),
                     label=f"N = {result['n']}, transistors")
        axes[1].plot(edges[COMPARED_FROM:], result["model"] * 1e12, "x--", color=line.get_color(),
                     label=f"N = {result['n']}, model")
    axes[0].set_ylim(-500, 500)
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("fb - ref (ps)")
    axes[0].set_title(f"Settling run from the preset (behavioural ring and divider), {corner.name}", fontsize=9)
    axes[1].set_xlabel("reference edge")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].axvspan(0, LOCK_CYCLES, color="grey", alpha=0.15, lw=0)
    axes[1].set_title(f"Core cycles, spur judged over edges 0 to {LOCK_CYCLES}, {STEP_S * 1e9:g} ns step at edge "
                      f"{LOCK_CYCLES}, model from edge {COMPARED_FROM}, {corner.name}", fontsize=8)
    for axis in axes:
        axis.axhline(0, color="grey", lw=0.5)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(corner.workdir / "cycles.png", dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def model_skews(n, curve, pump, loop_filter, cycles):
    """The model's skews over the compared cycles, from the transistors' skew and frequency at their start."""
    start = timedomain.start_vctrl(curve, n, cycles["residual"])
    trace = timedomain.simulate(n, curve, pump, loop_filter, start, start, CYCLES + 1,
                                phase_error=float(cycles["skews"][0]), step_cycle=STEP_EDGE, step_s=STEP_S)
    _, _, skews = compared_skews(trace.ref_edges, trace.fb_edges, trace.ref_edges[0], CYCLES + 1)
    return skews


def exact_skews(n, curve, pump, loop_filter, cycles):
    """Skews of the per-cycle small-signal loop from the same start, with Kvco and Icp at lock."""
    lock, kvco, icp = loop_model.lock_point(n, curve, pump)
    start = timedomain.start_vctrl(curve, n, cycles["residual"])
    skews = loop_model.step_skews(icp, kvco, n, loop_filter.r, loop_filter.c1, loop_filter.c2,
                                  float(cycles["skews"][0]), CYCLES + 1, STEP_EDGE, STEP_S,
                                  vctrl_offset=start - lock)
    return skews, kvco, icp


def one_setting(corner, blocks, loop_filter, n, settling=True):
    """Calibration, the settling run (unless left out) and the core cycles at one N."""
    cpu = [sim.children_cpu_s()]
    found, band = calibrate(blocks, n)
    pump = blocks.pump(found.code).curve
    cpu.append(sim.children_cpu_s())
    settled = None
    if settling:
        start = release(found, band.curve, n, corner.vdd)
        trace, length = settling_model(corner, n, band.curve, pump, loop_filter, start)
        settled = settling_run(corner, n, found.code, band.curve, length, trace, start)
        settled["start"] = start
    cpu.append(sim.children_cpu_s())
    cycles = transistor_cycles(corner, n, found.band, found.code, band.curve, settled)
    cpu.append(sim.children_cpu_s())
    return dict(comparison(n, band.curve, pump, loop_filter, cycles), found=found, band=band, settled=settled,
                cpu=np.diff(cpu))


def comparison(n, curve, pump, loop_filter, cycles):
    """The model and the per-cycle loop on the core cycles after the step, and their errors."""
    model = model_skews(n, curve, pump, loop_filter, cycles)
    exact, kvco, icp = exact_skews(n, curve, pump, loop_filter, cycles)
    return {
        "n": n, "cycles": cycles, "model": model, "exact": exact, "kvco": kvco, "icp": icp,
        "exact_step_error_pct": step_error_pct(exact, cycles["skews"], STEP_S),
        "step_error_pct": step_error_pct(model, cycles["skews"], STEP_S),
        "correction_error_pct": correction_error_pct(model, cycles["skews"], STEP_EDGE),
    }


def describe(result):
    n, found, settled, cycles = result["n"], result["found"], result["settled"], result["cycles"]
    decisions = ", ".join(f"{band}@{tap:.2f}:{'fast' if fast else 'slow'}" for band, tap, fast in found.decisions)
    print(f"N {n}: band {found.band} from the search on ring runs ({decisions}); "
          f"code {found.code} from counts {found.counts[0]} and {found.counts[1]} at taps "
          f"{calibration.TRIM_TAPS[0]} and {calibration.TRIM_TAPS[1]} of vdd", file=sys.stderr)
    if settled is not None:
        start = settled["start"]
        print(f"N {n}: settling run from {settled['release_hz'] / 1e9:.4f} GHz at the {start['tap']:.2f} tap "
              f"({100 * start['error']:+.2f}%, wait up to {start['wait']} cycles), first skew "
              f"{settled['initial_error_ps']:.0f} ps after release ({start['skew_s'] * 1e12:.0f} ps placed), "
              f"lowest vctrl {settled['vctrl_min_vdd']:.3f} vdd, lock error {settled['lock_error_ps']:.1f} ps, "
              f"drift {settled['drift_ps']:.2f} ps", file=sys.stderr)
    describe_comparison(result, f"core from vctrl {cycles['vctrl']:.4f} V")
    settling = f"settling run of {settled['cycles']} cycles {result['cpu'][1]:.0f}, " if settled else ""
    print(f"N {n}: CPU (s) calibration {result['cpu'][0]:.0f}, {settling}core cycles {result['cpu'][2]:.0f}",
          file=sys.stderr)


def describe_comparison(result, start):
    n, cycles = result["n"], result["cycles"]
    skews = " ".join(f"{value * 1e12:.1f}" for value in cycles["skews"])
    model = " ".join(f"{value * 1e12:.1f}" for value in result["model"])
    print(f"N {n}: {start}, residual {cycles['residual'] * 1e6:.0f} ppm, counts "
          f"{[int(count) for count in cycles['counts']]}, skews (ps) {skews}, model (ps) {model}", file=sys.stderr)
    exact = " ".join(f"{value * 1e12:.1f}" for value in result["exact"])
    print(f"N {n}: per-cycle loop at Kvco {result['kvco'] / 1e9:.4f} GHz/V, Icp {result['icp'] * 1e6:.3f} uA "
          f"(ps) {exact}, {result['exact_step_error_pct']:.2f}% of the step from the transistors", file=sys.stderr)


def worst(values):
    return max(values, key=abs)


def bench(corner):
    # The settings run one after the other, so the CPU of each part can be
    # told apart.
    blocks = measure.Blocks(corner, workers=WORKERS)
    loop_filter = measure.loop_filter(corner)
    results = [one_setting(corner, blocks, loop_filter, n) for n in SETTINGS]
    for result in results:
        describe(result)
    by_n = {result["n"]: result for result in results}

    figures = {}
    for n, result in sorted(by_n.items(), reverse=True):
        figures[f"band_n{n}"] = result["found"].band
        figures[f"code_n{n}"] = result["found"].code
        figures[f"count_low_n{n}"] = result["found"].counts[0]
        figures[f"count_high_n{n}"] = result["found"].counts[1]
        figures[f"start_freq_error_n{n}_pct"] = 100 * (result["settled"]["release_hz"] - n * F_REF) / (n * F_REF)
        figures[f"lock_error_n{n}_ps"] = result["settled"]["lock_error_ps"]
        figures[f"release_skew_n{n}_ps"] = result["settled"]["initial_error_ps"]
        figures[f"release_vctrl_min_n{n}_vdd"] = result["settled"]["vctrl_min_vdd"]
    figures["release_vctrl_min_vdd"] = min(r["settled"]["vctrl_min_vdd"] for r in results)
    figures["start_freq_error_pct"] = worst(figures[f"start_freq_error_n{n}_pct"] for n in SETTINGS)
    figures["lock_error_ps"] = max(r["settled"]["lock_error_ps"] for r in results)
    figures["lock_drift_ps"] = max(r["settled"]["drift_ps"] for r in results)
    figures.update(cycle_figures(results))
    figures["cpu_settling_s"] = sum(r["cpu"][1] for r in results)
    plot_cycles(corner, results)
    sim.report(figures)


def cycle_figures(results):
    """Figures of the core cycles started in lock and their comparison with the model."""
    by_n = {result["n"]: result for result in results}
    figures = {
        "start_freq_residual_ppm": worst(1e6 * r["cycles"]["start_residual"] for r in results),
        "spur_dbc": max(r["cycles"]["spur_dbc"] for r in results),
        "spur_cycles": min(r["cycles"]["spur_cycles"] for r in results),
        "power_mw": by_n[19]["cycles"]["power_mw"],
    }
    figures.update(step_figures(results))
    figures["cpu_calibration_s"] = sum(r["cpu"][0] for r in results)
    figures["cpu_cycles_s"] = sum(r["cpu"][2] for r in results)
    return figures


def step_figures(results):
    """Counts, signs and the model's agreement over the cycles around the phase step, worst of each N."""
    figures = {
        "compared_freq_residual_ppm": worst(1e6 * r["cycles"]["residual"] for r in results),
        "count_errors": sum(r["cycles"]["count_errors"] for r in results),
        "sign_errors": sum(r["cycles"]["sign_errors"] for r in results),
        "step_error_pct": max(r["step_error_pct"] for r in results),
        "correction_error_pct": max(r["correction_error_pct"] for r in results),
    }
    for result in sorted(results, key=lambda result: -result["n"]):
        n = result["n"]
        figures[f"exact_step_error_n{n}_pct"] = result["exact_step_error_pct"]
        figures[f"step_error_n{n}_pct"] = result["step_error_pct"]
        figures[f"correction_error_n{n}_pct"] = result["correction_error_pct"]
    return figures


def cycles_bench(corner):
    """Calibration and the core cycles at both N, without the settling run, outside CI."""
    blocks = measure.Blocks(corner, workers=WORKERS)
    loop_filter = measure.loop_filter(corner)
    results = [one_setting(corner, blocks, loop_filter, n, settling=False) for n in SETTINGS]
    figures = {}
    for result in results:
        describe(result)
        figures[f"band_n{result['n']}"] = result["found"].band
        figures[f"code_n{result['n']}"] = result["found"].code
    figures.update(cycle_figures(results))
    sim.report(figures)


def acquisition_bench(corner):
    """The whole transistor acquisition at both N side by side, ending with the phase step, outside CI."""
    blocks = measure.Blocks(corner, workers=WORKERS)
    loop_filter = measure.loop_filter(corner)

    plans = []
    for n in SETTINGS:
        found, band = calibrate(blocks, n)
        pump = blocks.pump(found.code).curve
        start = release(found, band.curve, n, corner.vdd)
        length = settling_length(corner, n, band.curve, pump, loop_filter, start)
        plans.append((n, found, band, pump, start, length))
        print(f"N {n}: band {found.band}, code {found.code}, release at the {start['tap']:.2f} tap "
              f"({100 * start['error']:+.2f}%), worst first skew {start['skew_s'] * 1e12:.0f} ps, "
              f"{length} cycles, then {STEP_CYCLES} after a {STEP_S * 1e9:g} ns reference step",
              file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = [pool.submit(acquisition, corner, n, found.band, found.code, length, start)
                   for n, found, _, _, start, length in plans]
        results = [future.result() for future in futures]
    plot(corner, results)

    figures, steps = {}, []
    for (n, found, band, pump, start, _), result in zip(plans, results):
        print(f"N {n}: first skew {result['initial_error_ps']:.0f} ps after release, lowest vctrl "
              f"{result['vctrl_min_vdd']:.3f} vdd, lock error {result['lock_error_ps']:.2f} ps", file=sys.stderr)
        steps.append(comparison(n, band.curve, pump, loop_filter, result["cycles"]))
        describe_comparison(steps[-1], "phase step from lock")
        figures[f"band_n{n}"] = found.band
        figures[f"code_n{n}"] = found.code
        figures[f"release_skew_n{n}_ps"] = result["initial_error_ps"]
        figures[f"lock_error_n{n}_ps"] = result["lock_error_ps"]
    figures["release_vctrl_min_vdd"] = min(r["vctrl_min_vdd"] for r in results)
    figures["lock_error_ps"] = max(r["lock_error_ps"] for r in results)
    figures["lock_drift_ps"] = max(r["drift_ps"] for r in results)
    figures["spur_dbc"] = max(r["spur_dbc"] for r in results)
    figures["power_mw"] = next(r["power_mw"] for r in results if r["n"] == 19)
    figures.update(step_figures(steps))
    sim.report(figures)


def progress_line(folder):
    """Simulated time against the stop of each acquisition run under folder, or None before any."""
    parts = []
    for path in sorted(pathlib.Path(folder).glob("acquisition_n*/progress.txt")):
        lines = path.read_text().split()
        if len(lines) >= 2:
            reached, stop = float(lines[-2]), float(lines[-1])
            parts.append(f"{path.parent.name[len('acquisition_'):].upper()} at {reached * 1e9:.0f} of "
                         f"{stop * 1e9:.0f} ns")
    return ", ".join(parts) or None


def watch(folder, command, every=30):
    """Run command, printing the acquisition runs' progress under folder while it runs; its exit code."""
    for stale in pathlib.Path(folder).glob("acquisition_n*/progress.txt"):
        stale.unlink()
    process = subprocess.Popen(command)
    began = time.monotonic()
    while True:
        try:
            code = process.wait(timeout=every)
            break
        except subprocess.TimeoutExpired:
            line = progress_line(folder)
            print(f"loop {time.monotonic() - began:5.0f} s: {line or 'calibrating'}", flush=True)
    return code


MODES = {"acquisition": acquisition_bench, "cycles": cycles_bench}

if __name__ == "__main__":
    if sys.argv[1:2] == ["watch"]:
        if len(sys.argv) < 5 or sys.argv[3] != "--":
            print("usage: python3 -m benches.loop watch FOLDER -- COMMAND", file=sys.stderr)
            sys.exit(2)
        sys.exit(watch(sys.argv[2], sys.argv[4:]))
    mode = os.environ.get("LOOP_RUN")
    if mode and mode not in MODES:
        print(f"bench failed: LOOP_RUN={mode} is not one of {', '.join(MODES)}", file=sys.stderr)
        sys.exit(1)
    sim.main(MODES[mode] if mode else bench)
