# ---------------------------------------------------------------------------
# pfdcp.py: PFD and pump phase error, pump current, preset hold
# ---------------------------------------------------------------------------
import csv

import numpy as np

from benches import sim, waves

F_REF      = 250e6
T_REF      = 1 / F_REF
EDGE       = 18e-12
ICP_CODE   = 38
SEEDS      = (1, 2, 3, 4, 5)
LEVELS     = (0.3, 0.5, 0.7)
WINDOW     = (0.3, 0.7)
FIRST_SKEW = (-24e-12, -8e-12, 8e-12, 24e-12)
REFINE     = 2e-12
PASSES     = 3
SETTLE     = 2
CURVE      = tuple(round(0.1 * k, 1) for k in range(11))
TAPS       = {0: 0.35, 1: 0.5, 2: 0.6, 3: 0.65}
TAP_ORDER  = (0, 3, 0, 2, 0, 1)    # each tap entered from its farthest tap
PRESET_SEG = 60e-9
PRESET_TOL = 2e-3
FB_RATIO   = 2.4


class MeasureError(sim.SimError):
    pass


# ---------------------------------------------------------------- measurement

def window_charges(t, current, windows):
    """Charge of current over each (start, stop) window, by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    charges = []
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside],
                                 [np.interp(stop, t, current)]))
        charges.append(float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    return charges


def window_skews(t, ref, fb, level, windows):
    """fb rising edge minus ref rising edge inside each window; exactly one of each."""
    ref_edges = waves.crossings(t, ref, level, "rise")
    fb_edges = waves.crossings(t, fb, level, "rise")
    skews = []
    for start, stop in windows:
        r = ref_edges[(ref_edges > start) & (ref_edges < stop)]
        f = fb_edges[(fb_edges > start) & (fb_edges < stop)]
        if r.size != 1 or f.size != 1:
            raise MeasureError(f"window {start:g} s holds {r.size} ref and {f.size} fb edges")
        skews.append(float(f[0] - r[0]))
    return skews


def zero_crossing(skews, charges):
    """Skew at which net charge crosses zero, by linear interpolation.

    The charge must rise with skew. The crossing nearest zero charge is used,
    and data without a sign change or with two crossings is refused.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.shape != charges.shape:
        raise MeasureError("need two or more skew and charge pairs")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite skew or charge")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("repeated skew")
    signs = np.sign(charges)
    exact = np.flatnonzero(signs == 0)
    if exact.size == 1:
        return float(skews[exact[0]])
    rising = np.flatnonzero((signs[:-1] < 0) & (signs[1:] > 0))
    falling = np.flatnonzero((signs[:-1] > 0) & (signs[1:] < 0))
    if falling.size or exact.size > 1:
        raise MeasureError("net charge does not rise with skew")
    if rising.size != 1:
        raise MeasureError("net charge does not change sign once over the skews")
    i = rising[0]
    return float(skews[i] - charges[i] * (skews[i + 1] - skews[i]) / (charges[i + 1] - charges[i]))


def next_skews(skews, charges):
    """Skews for the next pass: a bracket around the interpolated zero, or None when bracketed closely."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    below = skews[charges < 0]
    above = skews[charges > 0]
    if below.size and above.size and below.max() < above.min():
        if above.min() - below.max() <= 2.5 * REFINE:
            return None
        estimate = zero_crossing(skews, charges)
        return (estimate - REFINE, estimate + REFINE)
    slope = np.polyfit(skews, charges, 1)[0]
    if not slope > 0:
        raise MeasureError("net charge does not rise with skew")
    estimate = float(skews[np.argmin(np.abs(charges))] - charges[np.argmin(np.abs(charges))] / slope)
    return (estimate - 3 * REFINE, estimate + 3 * REFINE)


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to judge")
    return float(np.max(np.abs(values)))


def mismatch_pct(vctrl, up, down, low, high):
    """Worst |up - down| over their mean, in percent, for vctrl from low to high."""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if not (vctrl.shape == up.shape == down.shape) or vctrl.ndim != 1:
        raise MeasureError("vctrl, up and down must be equal 1-D arrays")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if inside.sum() < 2:
        raise MeasureError("fewer than two points inside the window")
    mean = (up[inside] + down[inside]) / 2
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise MeasureError("pump current is not positive inside the window")
    return float(np.max(np.abs(up[inside] - down[inside]) / mean) * 100)


def settle_time(t, v, target, tolerance, start, stop):
    """Time from start until v stays within tolerance of target up to stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the settling window")
    times, values = t[inside], v[inside]
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size and outside[-1] == values.size - 1:
        raise MeasureError(f"not within {tolerance * 1e3:g} mV of {target:.4f} V by {stop:g} s")
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1] + 1] - start)


# ---------------------------------------------------------------- bench parts


WIRES = ("ref", "fb", "up", "upb", "dn", "dnb", "ibias", "vctrl", "cfilt")


def code_bits(code):
    return [(code >> i) & 1 for i in range(6)]


def static_inputs(code):
    lines = []
    for i, bit in enumerate(code_bits(code)):
        level = "{vdd}" if bit else "0"
        lines.append(f"Vc{i} c{i}_src 0 {level}\nxdc{i} c{i}_src c{i} vdd 0 bench_driver\n")
    return "".join(lines)


def clock_pwl(edges, high=None):
    """Square wave with rising edges at the times given, high for half a reference period."""
    high = T_REF / 2 if high is None else high
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}",
                   f"{edge + high:.6e} {{vdd}}", f"{edge + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def level_pwl(steps, ramp=0.5e-9):
    """Piecewise-constant fractions of vdd: steps is [(time, fraction)], the first at 0."""
    points = [f"0 {{{steps[0][1]}*vdd}}"]
    for (time, fraction), (_, previous) in zip(steps[1:], steps[:-1]):
        points += [f"{time:.6e} {{{previous}*vdd}}", f"{time + ramp:.6e} {{{fraction}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def wires(nets):
    return "".join(f"Cw_{net} {net} 0 {{1f*wire_scale}}\n" for net in nets)


def enable_after(delay):
    return (f"Ven en_src 0 pwl(0 0 {delay:.4e} 0 {delay + EDGE:.4e} {{vdd}})\n"
            "xden en_src en vdd 0 bench_driver\n")


# ---------------------------------------------------------------- static phase error

def phase_plan(skews_by_level):
    """Reference edges, fb edges, hold steps and measurement windows for one run."""
    start = 1e-9
    ref, fb, hold, windows = [], [], [], []
    cycle = 0
    for level, skews in skews_by_level:
        hold.append((max(0.0, start + cycle * T_REF - 0.9e-9), level))
        for _ in range(SETTLE):
            ref.append(start + cycle * T_REF)
            fb.append(start + cycle * T_REF)
            cycle += 1
        for skew in skews:
            edge = start + cycle * T_REF
            ref.append(edge)
            fb.append(edge + skew)
            windows.append((level, edge - 1e-9, edge + T_REF - 1e-9))
            cycle += 1
    return ref, fb, hold, windows, start + cycle * T_REF


def phase_deck(corner, seed, skews_by_level):
    ref, fb, hold, windows, stop = phase_plan(skews_by_level)
    # cp_en rises after 0.3 ns. Held high from t = 0, the reset loop has no DC
    # solution (the set nodes float) and the operating point fails.
    # The step is capped at 2 ps: at 4 ps ngspice stops at some clock edges
    # with a time step too small. vntol is 10 uV because at ff the operating
    # point of the PFD driving the pump fails to converge at the default.
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {clock_pwl(ref)}
Vfb fb_src 0 {clock_pwl(fb)}
xdref ref_src ref vdd 0 bench_driver
xdfb fb_src fb vdd 0 bench_driver
{enable_after(0.3e-9)}{static_inputs(ICP_CODE)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp
xbias ibias vdd 0 cp_bias
Vmeter vpump vctrl 0
xlpf vctrl cfilt 0 lpf
Vhold cfilt 0 {level_pwl(hold)}
{wires(WIRES)}
.options method=trap reltol=1e-4 vntol=1e-5
.control
tran 1p {stop:.6e} 0 2p
set wr_vecnames
set wr_singlescale
wrdata phase.dat i(vmeter) v(ref) v(fb)
.endc
"""
    return sim.deck(corner, f"pfdcp bench: net charge against skew, seed {seed}", body, seed=seed), windows


def phase_pass(corner, tag, plans):
    """One run per seed; plans maps seed to [(level, skews)]. Returns {(seed, level): (skews, charges)}."""
    jobs, window_sets = [], {}
    for seed, skews_by_level in plans.items():
        text, windows = phase_deck(corner, seed, skews_by_level)
        jobs.append((f"phase_{tag}_s{seed}", text, ()))
        window_sets[seed] = windows
    results = sim.run_many(corner, jobs, workers=2)
    points = {}
    for seed, result in zip(plans, results):
        data = result.table("phase.dat")
        windows = window_sets[seed]
        spans = [(start, stop) for _, start, stop in windows]
        # positive charge is net up, into vctrl
        charges = window_charges(data["time"], data["i(vmeter)"], spans)
        skews = window_skews(data["time"], data["v(ref)"], data["v(fb)"], corner.vdd / 2, spans)
        for (level, _, _), skew, charge in zip(windows, skews, charges):
            measured = points.setdefault((seed, level), ([], []))
            measured[0].append(skew)
            measured[1].append(charge)
    return points


def static_phase_error(corner):
    points = {(seed, level): ([], []) for seed in SEEDS for level in LEVELS}
    plans = {seed: [(level, FIRST_SKEW) for level in LEVELS] for seed in SEEDS}
    for attempt in range(PASSES):
        for key, (skews, charges) in phase_pass(corner, f"p{attempt + 1}", plans).items():
            points[key][0].extend(skews)
            points[key][1].extend(charges)
        plans = {}
        for (seed, level), (skews, charges) in points.items():
            following = next_skews(skews, charges)
            if following is not None:
                plans.setdefault(seed, []).append((level, following))
        if not plans:
            break
    if plans:
        raise sim.SimError(f"zero of net charge not bracketed within {REFINE * 1e12:g} ps after {PASSES} passes")
    errors = {key: zero_crossing(*value) for key, value in points.items()}
    return errors


# ---------------------------------------------------------------- pump current

def pulse_pwl(edges, width, invert=False):
    """Pulses of the width given, rising at each edge; inverted pulses rest high."""
    rest, active = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {rest}"]
    for edge in edges:
        points += [f"{edge:.6e} {rest}", f"{edge + EDGE:.6e} {active}",
                   f"{edge + width:.6e} {active}", f"{edge + width + EDGE:.6e} {rest}"]
    return "pwl(" + " ".join(points) + ")"


def current_deck(corner):
    """vctrl stepped from 0 to vdd by a source; at each step an up pulse, then a down pulse."""
    period = 12e-9
    width = 0.5e-9
    steps = [(k * period, fraction) for k, fraction in enumerate(CURVE)]
    up_edges = [time + 8e-9 for time, _ in steps]
    down_edges = [time + 10e-9 for time, _ in steps]
    stop = len(CURVE) * period
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
Vup up_src 0 {pulse_pwl(up_edges, width)}
Vupb upb_src 0 {pulse_pwl(up_edges, width, invert=True)}
Vdn dn_src 0 {pulse_pwl(down_edges, width)}
Vdnb dnb_src 0 {pulse_pwl(down_edges, width, invert=True)}
xdup up_src up vdd 0 bench_driver
xdupb upb_src upb vdd 0 bench_driver
xddn dn_src dn vdd 0 bench_driver
xddnb dnb_src dnb vdd 0 bench_driver
{static_inputs(ICP_CODE)}
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp
xbias ibias vdd 0 cp_bias
Vmeter vpump vctrl 0
Vctrl vctrl 0 {level_pwl(steps)}
{wires(("up", "upb", "dn", "dnb", "ibias", "vctrl"))}
.options method=trap vntol=1e-5
.control
tran 2p {stop:.6e} 0 10p
set wr_vecnames
set wr_singlescale
wrdata current.dat i(vmeter)
.endc
"""
    deck = sim.deck(corner, "pfdcp bench: pump current against vctrl", body)
    return deck, steps, up_edges, down_edges, width


def pulse_current(t, current, edges, width):
    """Mean current over the middle of each pulse, after the switching settles."""
    spans = [(edge + 0.3 * width, edge + 0.9 * width) for edge in edges]
    charges = window_charges(t, current, spans)
    return [q / (stop - start) for q, (start, stop) in zip(charges, spans)]


def pump_current(corner):
    deck, steps, up_edges, down_edges, width = current_deck(corner)
    data = sim.run(corner, "current", deck).table("current.dat")
    # the meter reads current from the pump into vctrl as positive
    up = pulse_current(data["time"], data["i(vmeter)"], up_edges, width)
    down = [-i for i in pulse_current(data["time"], data["i(vmeter)"], down_edges, width)]
    vctrl = [fraction * corner.vdd for _, fraction in steps]
    with open(corner.workdir / "pfdcp_current.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v", "up_ua", "down_ua"])
        for v, u, d in zip(vctrl, up, down):
            writer.writerow([f"{v:.4f}", f"{u * 1e6:.3f}", f"{d * 1e6:.3f}"])
    return np.array(vctrl), np.array(up), np.array(down)


# ---------------------------------------------------------------- preset hold

def preset_deck(corner):
    """Preset, PFD and pump with cp_en low and fb at 2.4 times ref; taps in turn."""
    stop = len(TAP_ORDER) * PRESET_SEG
    ref_edges = list(np.arange(0.5e-9, stop, T_REF))
    fb_period = T_REF / FB_RATIO
    fb_edges = list(np.arange(0.7e-9, stop, fb_period))
    selects = []
    for bit in (0, 1):
        steps = [(k * PRESET_SEG, (code >> bit) & 1) for k, code in enumerate(TAP_ORDER)]
        selects.append(level_pwl(steps, EDGE))
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {clock_pwl(ref_edges)}
Vfb fb_src 0 {clock_pwl(fb_edges, fb_period / 2)}
xdref ref_src ref vdd 0 bench_driver
xdfb fb_src fb vdd 0 bench_driver
Ven en_src 0 0
xden en_src en vdd 0 bench_driver
Vhold hold_src 0 {{vdd}}
xdhold hold_src hold vdd 0 bench_driver
Vsel0 sel0_src 0 {selects[0]}
Vsel1 sel1_src 0 {selects[1]}
xdsel0 sel0_src sel0 vdd 0 bench_driver
xdsel1 sel1_src sel1 vdd 0 bench_driver
{static_inputs(ICP_CODE)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd 0 cp
xbias ibias vdd 0 cp_bias
xlpf vctrl cfilt 0 lpf
xpre vctrl cfilt sel0 sel1 hold vdd 0 preset
{wires(WIRES + ("sel0", "sel1", "hold", "en"))}
.options method=trap vntol=1e-5
.control
tran 2p {stop:.6e} 0 20p
set wr_vecnames
set wr_singlescale
wrdata preset.dat v(vctrl)
.endc
"""
    return sim.deck(corner, "pfdcp bench: preset hold against a running PFD", body)


def preset_hold(corner):
    """Worst distance from the nominal tap (a fraction of vdd) and worst settling time."""
    data = sim.run(corner, "preset", preset_deck(corner)).table("preset.dat")
    t, v = data["time"], data["v(vctrl)"]
    errors, settles = [], []
    for k, code in enumerate(TAP_ORDER):
        target = TAPS[code] * corner.vdd
        start, stop = k * PRESET_SEG, (k + 1) * PRESET_SEG
        tail = (t >= stop - 10e-9) & (t <= stop)
        errors.append(worst_magnitude(v[tail] - target))
        if k > 0:
            settles.append(settle_time(t, v, target, PRESET_TOL, start, stop))
    return worst_magnitude(errors), max(settles)


# ---------------------------------------------------------------- bench

def bench(corner):
    try:
        measure(corner)
    except waves.WaveError as error:
        raise MeasureError(str(error)) from error


def measure(corner):
    errors = static_phase_error(corner)
    vctrl, up, down = pump_current(corner)
    middle = int(np.argmin(np.abs(vctrl - 0.5 * corner.vdd)))
    preset_error, preset_settle = preset_hold(corner)
    sim.report({
        "spe_ps": worst_magnitude(list(errors.values())) * 1e12,
        "icp_ua": (up[middle] + down[middle]) / 2 * 1e6,
        "updn_mismatch_pct": mismatch_pct(vctrl, up, down, WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd),
        "preset_error_mv": preset_error * 1e3,
        "preset_settle_ns": preset_settle * 1e9,
    })


if __name__ == "__main__":
    sim.main(bench)
