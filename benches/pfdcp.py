# ---------------------------------------------------------------------------
# pfdcp.py: PFD and pump phase error, pump current, preset hold
# ---------------------------------------------------------------------------
import concurrent.futures
import csv
import re
import sys

import numpy as np

from benches import fb_load, measure, sim, waves
from benches.sim import static_level
from model import calibration

F_REF        = 250e6
T_REF        = 1 / F_REF
EDGE         = 18e-12
SEEDS        = (1, 2, 3, 4, 5)
WINDOW       = (0.3, 0.7)
INFO_CODES   = (7, 63)
TRIM_N       = (12, 19)
OSCILLATOR   = ("ring_stage", "ring_start", "band_cell", "clk_buf", "tspc23")
LEVELS       = (0.3, 0.5, 0.7)
SKEWS        = (-10e-12, 10e-12)
FIRST_EDGE   = 0.35e-9
LEAD         = 0.05e-9
ENABLE       = 0.2e-9
SWEEP        = (0.3, 0.7, 0.05)    # vctrl from, to, step, fractions of vdd
RELEASE_SEL  = (1, 0)              # sel0, sel1 of the 0.5 vdd tap, where the loop is released
R_BIAS       = 35e3                # times rfac
UNIT_DIVISOR = 12                  # unit current: 0.5 vdd over R_BIAS, divided by 12
TAPS         = {0: 0.35, 1: 0.5, 2: 0.6, 3: 0.65}
TAP_ORDER    = (2, 0, 3, 1)        # search, check, trim's second window, release
PRESET_TAIL  = 4                   # cycles held after each step's given cycles
PRESET_TOL   = 2e-3
FB_RATIO     = 2.4
PATH_RAMP    = 60                  # path points: supply ramp from 0 V at the first level
PATH_STEP    = 12                  # path points from one level to the next
PATH_MOVE    = 100                 # path points from the up sweeps to the down sweeps


# Reference cycles from the select flops' edge to the step that needs each
# tap: the search's first run, the check's run, the opening of the trim's
# second window (its bound moves to ref's falling edge) and the release on a
# falling edge, at the end of CLOSE when the code override skips the
# alignment. The search's tap is held from reset.
GIVEN_CYCLES = (calibration.logic("PRESET_CYCLES") + 1,
                calibration.logic("CHECK_SETTLE"),
                calibration.logic("TRIM_SETTLE") + 0.5,
                calibration.logic("CLOSE_CYCLES") - 1.5)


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


def charge_zero(skews, charges):
    """Skew of zero net charge: interpolated when bracketed, else on the line through the two nearest points."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.shape != charges.shape:
        raise MeasureError("need two or more skew and charge pairs")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("non-finite skew or charge")
    if np.all(charges < 0) or np.all(charges > 0):
        order = np.argsort(np.abs(charges))[:2]
        (s0, s1), (q0, q1) = skews[order], charges[order]
        if s0 == s1:
            raise MeasureError("repeated skew")
        slope = (q1 - q0) / (s1 - s0)
        if not slope > 0:
            raise MeasureError("net charge does not rise with skew")
        return float(s0 - q0 / slope)
    return zero_crossing(skews, charges)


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
    if not 0 <= code < 64:
        raise MeasureError(f"pump code {code} outside 0 to 63")
    return [(code >> i) & 1 for i in range(6)]


def held(name, node, level, ramped=False):
    """A register-held level through 1 kohm; on a supply ramp a high level follows vdd."""
    if ramped and level:
        return f"B{name} {node}_src 0 V = v(vdd)\nR{name} {node}_src {node} 1k\n"
    return static_level(name, node, level)


def static_inputs(code, ramped=False):
    return "".join(held(f"c{i}", f"c{i}", bit, ramped) for i, bit in enumerate(code_bits(code)))


def idle_preset(ramped=False):
    """The preset with hold low and the release tap selected."""
    return (held("hold", "hold", 0) + held("sel0", "sel0", RELEASE_SEL[0], ramped)
            + held("sel1", "sel1", RELEASE_SEL[1], ramped))


def ring_load(node, ramped=False):
    # Ring stages held in one static state: their control devices load vctrl
    # as they would at one point of the cycle.
    high = "Bhigh high 0 V = v(vdd)\n" if ramped else "Vhigh high 0 {vdd}\n"
    return high + "".join(f"xstage{k} high 0 out{k}p out{k}n {node} vdd 0 ring_stage\n" for k in range(4))


def clock_pwl(edges, high=None):
    """Square wave with rising edges at the times given, high for half a reference period."""
    high = T_REF / 2 if high is None else high
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}",
                   f"{edge + high:.6e} {{vdd}}", f"{edge + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def wires(nets):
    return "".join(f"Cw_{net} {net} 0 {{1f*wire_scale}}\n" for net in nets)


# ---------------------------------------------------------------- DC paths of the sweeps

def sweep_points():
    start, stop, step = SWEEP
    return int(round((stop - start) / step)) + 1


def switches(vdd, up=False, down=False):
    """Levels of up, upb, dn and dnb with each switch on or off."""
    return {"up": vdd if up else 0.0, "upb": 0.0 if up else vdd, "dn": vdd if down else 0.0, "dnb": 0.0 if down else vdd}


def code_levels(code, vdd):
    return {f"c{i}": vdd * bit for i, bit in enumerate(code_bits(code))}


def sweep_path(vdd, codes, states):
    """Breakpoints (point, {line: volts}) of one DC path, and the first point of each sweep by (code, state index).

    The supply ramps from 0 V to the first sweep's start, with the control
    lines and vctrl following it. Each state's sweeps then run code after
    code, vctrl moving back to the start as the code changes, and the
    switches change over once between states.
    """
    start, stop, _ = SWEEP
    points, firsts = [], {}
    for k, state in enumerate(states):
        for code in codes:
            levels = dict(switches(vdd, **state), supply=vdd, **code_levels(code, vdd))
            if not points:
                points.append((0, {line: 0.0 for line in dict(levels, vctrl=0.0)}))
                move = PATH_RAMP
            else:
                move = PATH_STEP if code != codes[0] else PATH_MOVE
            points.append((points[-1][0] + move, dict(levels, vctrl=start * vdd)))
            firsts[(code, k)] = points[-1][0]
            points.append((points[-1][0] + sweep_points() - 1, dict(levels, vctrl=stop * vdd)))
    return points, firsts


def path_lines(points, lines):
    """B sources of the path: each line follows its breakpoints, a control line through 1 kohm."""
    index = [point for point, _ in points]
    text = "Vpath path 0 0\n"
    for line, node in lines.items():
        pwl = measure.path_pwl(index, [levels[line] for _, levels in points])
        if node == line:
            text += f"B{line} {node} 0 V = {pwl}\n"
        else:
            text += f"B{line} {node} 0 V = {pwl}\nR{line} {node} {line} 1k\n"
    return text


# The switches change over in 100 points: with one switch held on, the
# other source's current runs into the dump node, which the follower cannot
# hold, and it swings from rail to rail within a few points.
PATH_OPTIONS = measure.PATH_OPTIONS


def path_control(last, data, saved):
    return f""".control
dc vpath 0 {last} 1
set wr_vecnames
set wr_singlescale
wrdata {data} {saved}
.endc
"""


def path_sweeps(table, points, firsts, columns):
    """{key: (vctrl, column values...)} on each sweep's points of the path."""
    scale = [name for name in table if name not in columns and name != "v(vctrl)"]
    rows = points[-1][0] + 1
    if len(scale) != 1 or any(name not in table for name in ("v(vctrl)",) + columns):
        raise MeasureError("sweep path: columns " + ", ".join(table) + " instead of the path, v(vctrl) and "
                           + ", ".join(columns))
    path = table[scale[0]]
    if path.size != rows or not np.allclose(path, np.arange(rows), atol=1e-6):
        raise MeasureError(f"sweep path: {path.size} points, 0 to {rows - 1} expected")
    start, stop, _ = SWEEP
    vdd = points[-1][1]["supply"]
    expected = np.linspace(start * vdd, stop * vdd, sweep_points())
    sweeps = {}
    for key, first in firsts.items():
        rows = slice(first, first + sweep_points())
        if not np.allclose(table["v(vctrl)"][rows], expected, atol=1e-6):
            raise MeasureError(f"sweep path: vctrl off the sweep's points from point {first}")
        values = [table[column][rows] for column in columns]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"sweep path: non-finite current from point {first}")
        sweeps[key] = (expected,) + tuple(values)
    return sweeps


def run_name(kind, seed):
    return f"{kind}_" + ("nominal" if seed is None else f"s{seed}")


# ---------------------------------------------------------------- leakage

LEAK_LINES = {"supply": "vdd", "vctrl": "vctrl", **{f"c{i}": f"c{i}_src" for i in range(6)}}


def leakage_deck(corner, codes):
    """Pump (cp_en low), preset (hold low) and ring load on vctrl, swept on one DC path through every code."""
    points, _ = sweep_path(corner.vdd, codes, [{}])
    body = f"""
{path_lines(points, LEAK_LINES)}{static_level("ref", "ref", 0)}{static_level("fb", "fb", 0)}{static_level("en", "en", 0)}{idle_preset(True)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vout vdd 0 cp
xbias ibias vdd 0 cp_bias
xpre vout cpre sel0 sel1 hold vdd 0 preset
{ring_load("vout", True)}
Vmeter vout vctrl 0
Vmc1 cpre vctrl 0
{wires(("up", "upb", "dn", "dnb", "ibias", "vout", "cpre"))}
{PATH_OPTIONS}{path_control(points[-1][0], "leak.dat", "v(vctrl) i(vmeter) i(vmc1)")}"""
    return sim.deck(corner, "pfdcp bench: current into the filter with pump and preset idle", body)


def leakage(corner, codes):
    """{code: (vctrl, current into vctrl and C1)}, positive into the filter."""
    points, firsts = sweep_path(corner.vdd, codes, [{}])
    result = sim.run(corner, "leakage", leakage_deck(corner, codes))
    try:
        sweeps = path_sweeps(result.table("leak.dat"), points, firsts, ("i(vmeter)", "i(vmc1)"))
    except MeasureError as error:
        raise MeasureError(f"leakage: {error}") from None
    return {code: (vctrl, into_vctrl + into_c1) for (code, _), (vctrl, into_vctrl, into_c1) in sweeps.items()}


# ---------------------------------------------------------------- pump current

CURRENT_LINES = {"supply": "vdd", "vctrl": "vctrl", **{line: f"{line}_src" for line in ("up", "upb", "dn", "dnb")},
                 **{f"c{i}": f"c{i}_src" for i in range(6)}}
UP, DOWN = {"up": True}, {"down": True}


def current_deck(corner, codes, seed=None):
    """Up and then down held on at each code, vctrl swept over the window, all on one DC path."""
    points, _ = sweep_path(corner.vdd, codes, [UP, DOWN])
    body = f"""
{path_lines(points, CURRENT_LINES)}xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp
xbias ibias vdd 0 cp_bias
Vmeter vpump vctrl 0
{wires(("up", "upb", "dn", "dnb", "ibias", "vctrl"))}
{PATH_OPTIONS}{path_control(points[-1][0], "current.dat", "v(vctrl) i(vmeter)")}"""
    title = "pfdcp bench: pump current against vctrl" + ("" if seed is None else f", seed {seed}")
    return sim.deck(corner, title, body, seed=seed)


def pump_current(corner, codes, seed=None):
    """{code: (vctrl, up, down)}, both currents positive."""
    name = run_name("current", seed)
    points, firsts = sweep_path(corner.vdd, codes, [UP, DOWN])
    result = sim.run(corner, name, current_deck(corner, codes, seed))
    try:
        sweeps = path_sweeps(result.table("current.dat"), points, firsts, ("i(vmeter)",))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    return {code: (sweeps[(code, 0)][0], sweeps[(code, 0)][1], -sweeps[(code, 1)][1]) for code in codes}


def seeded_currents(corner, codes):
    """{seed: {code: (vctrl, up, down)}} at SEEDS, one run a seed, two runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=measure.WORKERS) as pool:
        futures = {seed: pool.submit(pump_current, corner, codes, seed) for seed in SEEDS}
        return {seed: future.result() for seed, future in futures.items()}


def worst_mismatch(corner, seeded):
    """Worst up/down mismatch in percent over seeds and codes, each printed."""
    low, high = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
    worst = []
    for seed, currents in seeded.items():
        for code, (v, u, d) in currents.items():
            worst.append(mismatch_pct(v, u, d, low, high))
            print(f"code {code}, seed {seed}: up/down mismatch {worst[-1]:.3f}%", file=sys.stderr)
    return max(worst)


def write_currents(corner, seeded, name="pfdcp_current.csv"):
    with open(corner.workdir / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "code", "vctrl_v", "up_ua", "down_ua"])
        for seed, currents in seeded.items():
            for code, (vctrl, up, down) in sorted(currents.items()):
                for v, u, d in zip(vctrl, up, down):
                    writer.writerow(["nominal" if seed is None else seed, code, f"{v:.4f}",
                                     f"{u * 1e6:.3f}", f"{d * 1e6:.3f}"])


# ---------------------------------------------------------------- static phase error

# fb is low while mod2 is high, one clk2 period (4 to 6 input cycles) before each rising edge
FB_LOW     = 1e-9

# Divider clocks and controls around the copied stages, as just after the
# clk2 edge that ends mod2
CELL_LEVELS = {"clk1": 0, "clk2": 1, "clk3": 0, "n2": 0, "mod3": 0, "n4": 0}
PROBE_EDGE = 0.3e-9
PROBE_STOP = 0.7e-9


def pair_plan():
    """Reference edges, fb edges and charge windows of the skews at one level, one reference period each.

    A first period at the first skew goes unmeasured: the period after the
    pump's first pulse carries its tail, as every period in lock does.
    """
    ref, fb, windows = [], [], []
    for k, skew in enumerate(SKEWS[:1] + SKEWS):
        edge = FIRST_EDGE + k * T_REF
        ref.append(edge)
        fb.append(edge + skew)
        if k:
            windows.append((edge - LEAD, edge - LEAD + T_REF))
    return ref, fb, windows, windows[-1][1] + LEAD


def phase_name(code, seed):
    return f"phase_c{code:02d}_" + ("nominal" if seed is None else f"s{seed}")


def phase_path(vdd):
    """Breakpoints (point, supply, level) of the phase decks' DC path, in volts, and each level's point.

    The supply ramps from 0 V with the level at its first fraction of the
    supply, and the level then moves from one fraction to the next.
    """
    points = [(0, 0.0, 0.0)] + [(PATH_RAMP + k * PATH_STEP, vdd, level * vdd) for k, level in enumerate(LEVELS)]
    return points, [point for point, _, _ in points[1:]]


def subckt_lines(netlist, cell):
    """Device and capacitor lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    lines = []
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line[:1] in ("N", "n", "C", "c"):
            lines.append(line.strip())
    return lines


def stage_copy(netlist, cell, name, ports, drives=(), gates=()):
    """A subcircuit of the devices of cell that drive a node in drives or are gated by a node in gates,
    with every device that shares a channel node with them, ports and rails aside.

    Every other gate of the copy must be a port, for the bench to hold. Each
    port and inner node keeps its wire.
    """
    devices, caps = [], []
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if words[0][0] in "Cc":
            caps.append(line)
        elif len(words) < 6 or not re.fullmatch(r"[np]mos_\w+", words[5]):
            raise MeasureError(f"{cell}: device line {words[0]} is garbled")
        else:
            devices.append((words[0], words[1:4], line))
    chosen = {device for device, (drain, gate, source), _ in devices
              if drain in drives or source in drives or gate in gates}
    if not chosen:
        raise MeasureError(f"{cell}: no device drives {', '.join(drives)} or is gated by {', '.join(gates)}")

    # grow the copy over shared channel nodes
    fixed = set(ports) | {"vdd", "vss"}
    while True:
        inner = {node for device, (drain, _, source), _ in devices if device in chosen for node in (drain, source)}
        inner -= fixed
        grown = chosen | {device for device, (drain, _, source), _ in devices if drain in inner or source in inner}
        if grown == chosen:
            break
        chosen = grown

    loose = {gate for device, (_, gate, _), _ in devices if device in chosen} - inner - fixed
    if loose:
        raise MeasureError(f"{cell}: gates {', '.join(sorted(loose))} of the copy are not ports")
    body = [line for device, _, line in devices if device in chosen]
    body += [line for line in caps if len(line.split()) >= 4 and line.split()[1] in inner | set(ports)]
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends " + name + "\n"


def fb_stages(netlist):
    """Copies of the divider's stages ahead of fb, and fb's load beside the PFD."""
    modout = stage_copy(netlist, "tspc23", "modout_stage", ("modout_b", "modout", "fin", "fout", "p", "vdd", "vss"),
                        drives=("modout",), gates=("modout",))
    modin = stage_copy(netlist, "tspc23", "modin_load", ("modin", "fin", "fout", "vdd", "vss"), gates=("modin",))
    return modout + modin + fb_load.definition()


def fb_chain(ref, fb, delay, ramped=False):
    """ref through a bench driver, and fb through the divider's stages with their source edges delay early."""
    return f"""
Vref ref_src 0 {clock_pwl(ref)}
xdref ref_src ref vdd 0 bench_driver
Vmod modb_src 0 {clock_pwl([edge - delay for edge in fb], T_REF - FB_LOW)}
xdmod modb_src modout_b vdd 0 bench_driver
xcell2 modout_b mod2 clk2 clk3 n2 vdd 0 modout_stage
xcell1 mod2 clk1 clk2 vdd 0 modin_load
xext mod3 n4 mod3_ext mod2 fb vdd 0 div_ext
xfb fb ref vdd 0 fb_side_load
{"".join(held(node, node, level, ramped) for node, level in CELL_LEVELS.items())}"""


def delay_deck(corner):
    """ref and the fb chain from edges at the same time into the PFD, cp_en low and devices nominal."""
    body = sim.DRIVER + fb_stages(corner.netlist.read_text()) + f"""
Vdd vdd 0 {{vdd}}
{fb_chain([PROBE_EDGE], [PROBE_EDGE], 0.0)}{static_level("en", "en", 0)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
{wires(["ref", "up", "upb", "dn", "dnb", "mod2", "mod3", "mod3_ext"])}
.options method=gear reltol=1e-4 trtol=1 vntol=1e-5 rshunt=1e10 noopiter
.control
tran 1p {PROBE_STOP:.4e} 0 2p
set wr_vecnames
set wr_singlescale
wrdata delay.dat v(ref) v(fb)
.endc
"""
    return sim.deck(corner, "pfdcp bench: fb behind ref from edges at the same time", body)


def fb_delay(corner):
    """Delay of fb at the PFD behind ref from source edges at the same time."""
    data = sim.run(corner, "fb_delay", delay_deck(corner)).table("delay.dat")
    if "time" not in data or "v(ref)" not in data or "v(fb)" not in data:
        raise MeasureError("fb delay run: no time, v(ref) or v(fb) column")
    delay = window_skews(data["time"], data["v(ref)"], data["v(fb)"], corner.vdd / 2, [(0.0, PROBE_STOP)])[0]
    print(f"fb {delay * 1e12:.2f} ps behind ref from source edges at the same time", file=sys.stderr)
    return delay


def phase_circuit(code, ramped, delay):
    """PFD, pump, bias, preset, ring load and filter of the phase decks, with clocks and controls.

    cp_en is low and ref and fb are low up to the first edges, the state the
    PFD holds in reset between edges in lock, so the replica bias and the
    filter start settled. After a step within one transient the replica took
    up to 27 ns to settle at code 7 (schematic, tt and ss). fb comes from
    div_ext and a copy of the third divider cell's modout driver, driven at
    that cell's modout_b node, and carries its load from the chip. Its
    source edges lead by the chain's delay, so the skews at the PFD stay
    near those planned.
    """
    ref, fb, _, _ = pair_plan()
    return fb_chain(ref, fb, delay, ramped) + f"""
Ven en_src 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})
Ren en_src en 1k
{static_inputs(code, ramped)}{idle_preset(ramped)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vout vdd 0 cp
xbias ibias vdd 0 cp_bias
xpre vout cpre sel0 sel1 hold vdd 0 preset
{ring_load("vout", ramped)}
Vmeter vout vctrl 0
Vmc1 cpre cfilt 0
xlpf vctrl cfilt 0 lpf
{wires([net for net in WIRES if net != "fb"] + ["vout", "cpre", "mod2", "mod3", "mod3_ext"])}"""


# Every operating point of the phase decks is solved from the path or the
# run fails: no gmin or source stepping and no transient operating point.
# The 10 Gohm shunts (100 pA at 1 V) of the earlier cold decks are kept, so
# the operating points are the ones those decks found where they converged.
# The path alone takes 1 Gohm: at -40 C the phase selector's keepers on fb
# left its 10 Gohm ramp without a solution at 50 to 90 mV of supply.
# With trtol at 1 the truncation error sets the step at the edges, and the
# step between them may grow to 40 ps. At the default trtol of 7 a 4 ps
# cap stopped ngspice at some clock edges with a time step too small.
# Gear, because trap stalled at ff on the ref driver's inner node (failures
# 3.17), as the settling run's steps did in 5.9.
PHASE_OPTIONS = ".options method=gear reltol=1e-4 trtol=1 vntol=1e-5 rshunt={shunt:g} gminsteps=0 srcsteps=0\n"
PHASE_SHUNT   = 1e10
PATH_SHUNT    = 1e9
NEWTON_ONLY   = "optran 1 0 0 0 1n 0\n"
PHASE_STEP    = 40e-12


def phase_path_deck(corner, code, seed, delay):
    """The phase circuit at a code on one DC path from a 0 V supply through every level.

    Every op, dc or tran command of ngspice starts from a cold operating
    point, and the phase deck's gmin and source stepping met singular
    matrices at ss and -40 C. The path starts with the supply at 0 V, where
    the operating point is trivial, and each point starts from the last.
    The code lines, the preset's selects and the ring stages' inputs follow
    the supply.
    """
    points, _ = phase_path(corner.vdd)
    index = [point for point, _, _ in points]
    body = sim.DRIVER + fb_stages(corner.netlist.read_text()) + f"""
Vpath path 0 0
Bdd vdd 0 V = {measure.path_pwl(index, [supply for _, supply, _ in points])}
{phase_circuit(code, True, delay)}
Blevel cfilt 0 V = {measure.path_pwl(index, [level for _, _, level in points])}
{PHASE_OPTIONS.format(shunt=PATH_SHUNT)}.control
{NEWTON_ONLY}dc vpath 0 {index[-1]} 1
set wr_vecnames
set wr_singlescale
wrdata phase_path.dat all
.endc
"""
    title = f"pfdcp bench: DC path of the phase decks, code {code}" + ("" if seed is None else f", seed {seed}")
    return sim.deck(corner, title, body, seed=seed)


def path_states(table, vdd):
    """Node voltages at each level's point of the phase path: [{node: volts}], in the order of LEVELS."""
    points, marks = phase_path(vdd)
    if "v-sweep" not in table or "vdd" not in table or "cfilt" not in table:
        raise MeasureError("phase path: no sweep, vdd or cfilt column")
    path = table["v-sweep"]
    if path.size != marks[-1] + 1 or not np.allclose(path, np.arange(marks[-1] + 1), atol=1e-6):
        raise MeasureError(f"phase path: {path.size} points, 0 to {marks[-1]} expected")
    nodes = [name for name in table if "#" not in name and name not in ("v-sweep", "path")]
    states = []
    for mark, (_, supply, level) in zip(marks, points[1:]):
        state = {node: float(table[node][mark]) for node in nodes}
        if not all(np.isfinite(list(state.values()))):
            raise MeasureError(f"phase path: non-finite node voltage at point {mark}")
        if abs(state["vdd"] - supply) > 1e-6 or abs(state["cfilt"] - level) > 1e-6:
            raise MeasureError(f"phase path: vdd {state['vdd']:.6f} V and level {state['cfilt']:.6f} V at point "
                               f"{mark}, {supply:.6f} and {level:.6f} V expected")
        states.append(state)
    return states


def phase_deck(corner, code, seed, level, state, delay):
    """One level's transient, its operating point solved from that level's state on the path (nodesets)."""
    _, _, _, stop = pair_plan()
    nodesets = "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in state.items())
    body = sim.DRIVER + fb_stages(corner.netlist.read_text()) + f"""
Vdd vdd 0 {{vdd}}
{phase_circuit(code, False, delay)}
Vlevel cfilt 0 {level * corner.vdd:.5f}
{PHASE_OPTIONS.format(shunt=PHASE_SHUNT)}{nodesets}.control
{NEWTON_ONLY}tran 1p {stop:.4e} 0 {PHASE_STEP:.3g}
set wr_vecnames
set wr_singlescale
wrdata phase.dat i(vmeter) i(vmc1) v(ref) v(fb)
.endc
"""
    title = f"pfdcp bench: net charge against skew, code {code}" + ("" if seed is None else f", seed {seed}")
    return sim.deck(corner, title + f", {level} vdd", body, seed=seed)


def phase_point(data, windows, vdd):
    """Skews and net charges, each over a whole reference period, of one level's run."""
    missing = [column for column in ("time", "i(vmeter)", "i(vmc1)", "v(ref)", "v(fb)") if column not in data]
    if missing:
        raise MeasureError("phase run: no column " + ", ".join(missing))

    # positive charge is net into vctrl and C1
    charges = window_charges(data["time"], data["i(vmeter)"] + data["i(vmc1)"], windows)
    skews = window_skews(data["time"], data["v(ref)"], data["v(fb)"], vdd / 2, windows)
    return skews, charges


def run_phase(corner, code, seed, delay):
    """The DC path of one code and seed, then each level's transient from its point: {level: table}."""
    name = phase_name(code, seed)
    path = sim.run(corner, f"{name}_path", phase_path_deck(corner, code, seed, delay))
    try:
        states = path_states(path.table("phase_path.dat"), corner.vdd)
    except MeasureError as error:
        raise MeasureError(f"{name}_path: {error}") from None
    tables = {}
    for level, state in zip(LEVELS, states):
        run = f"{name}_v{round(level * 100)}"
        tables[level] = sim.run(corner, run, phase_deck(corner, code, seed, level, state, delay)).table("phase.dat")
    return tables


def static_phase_error(corner, keys):
    """{(code, seed): future of {level: skew of zero net charge over a reference period}}, two runs at a time."""
    _, _, windows, _ = pair_plan()
    delay = fb_delay(corner)

    def zeros(key):
        code, seed = key
        return {level: charge_zero(*phase_point(data, windows, corner.vdd))
                for level, data in run_phase(corner, code, seed, delay).items()}

    with concurrent.futures.ThreadPoolExecutor(max_workers=measure.WORKERS) as pool:
        return {key: pool.submit(zeros, key) for key in keys}


def worst_ps(zeros):
    """Worst zero-charge skew in ps over {key: {level: skew}}."""
    return worst_magnitude([zero for levels in zeros.values() for zero in levels.values()]) * 1e12


def print_zeros(key, zeros):
    code, seed = key
    levels = ", ".join(f"{zero * 1e12:+.2f} ps at {level} vdd" for level, zero in zeros.items())
    print(f"code {code}, {'nominal' if seed is None else f'seed {seed}'}: zero net charge at {levels}", file=sys.stderr)


def unit_figures(corner, codes):
    """Unit current and its worst error from the design's, nominal devices."""
    currents = pump_current(corner, codes)
    write_currents(corner, {None: currents}, "pfdcp_current_nominal.csv")
    low, high = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd
    design = 0.5 * corner.vdd / (R_BIAS * corner.rfac) / UNIT_DIVISOR
    units = {code: np.interp(0.5 * corner.vdd, v, (u + d) / 2) / code for code, (v, u, d) in currents.items()}
    for code, (v, u, d) in currents.items():
        print(f"code {code}, nominal: Icp {units[code] * code * 1e6:.2f} uA at 0.5 vdd, "
              f"{(units[code] / design - 1) * 100:+.2f}% from {code} units of {design * 1e6:.4f} uA, "
              f"up/down mismatch {mismatch_pct(v, u, d, low, high):.3f}%", file=sys.stderr)
    return {"unit_ua": np.mean(list(units.values())) * 1e6,
            "unit_error_pct": worst_magnitude([unit / design - 1 for unit in units.values()]) * 100}


def seeded_information(corner, names):
    """Worst up/down mismatch over the seeds at each of INFO_CODES, one run a seed for both."""
    seeded = seeded_currents(corner, list(INFO_CODES))
    return {name: worst_mismatch(corner, {seed: {code: currents[code]} for seed, currents in seeded.items()})
            for name, code in zip(names, INFO_CODES)}


def information(corner, codes):
    """Figures printed after the rows: the unit current, and codes 7 and 63.

    An information run never decides the bench: whatever stops one is
    printed as its reason and its figures are left out.
    """
    figures = {}

    def attempt(names, work):
        try:
            figures.update(work())
        except Exception as error:
            for name in names:
                print(f"{name} not measured, its run failed: {error}", flush=True)

    def phase_error(key, future):
        zeros = future.result()
        print_zeros(key, zeros)
        return {f"spe_code{key[0]}_ps": worst_ps({key: zeros})}

    attempt(("unit_ua", "unit_error_pct"), lambda: unit_figures(corner, codes))
    phases = static_phase_error(corner, [(code, None) for code in INFO_CODES])
    names = [f"mismatch_code{code}_pct" for code in INFO_CODES]
    attempt(names, lambda: seeded_information(corner, names))
    for key, future in phases.items():
        attempt((f"spe_code{key[0]}_ps",), lambda: phase_error(key, future))
    return figures


# ---------------------------------------------------------------- preset hold

def preset_plan():
    """Start of each tap's step and the end of the run.

    The run starts at power-up with vctrl and C1 at 0 V, hold high and the
    0.6 vdd tap selected, as the logic leaves reset. Each later tap is
    selected on a reference rising edge, as the select flops change, and each
    step lasts its given cycles and a tail, in whole cycles.
    """
    starts, edge = [0.0], 0
    for given in GIVEN_CYCLES[:-1]:
        edge += int(np.ceil(given + PRESET_TAIL))
        starts.append(FIRST_EDGE + edge * T_REF)
    return starts, starts[-1] + (GIVEN_CYCLES[-1] + PRESET_TAIL) * T_REF


def select_pwl(starts, bit):
    """One select bit of each step's tap, switching on the step's reference edge."""
    points = [f"0 {{{(TAP_ORDER[0] >> bit) & 1}*vdd}}"]
    for start, previous, tap in zip(starts[1:], TAP_ORDER[:-1], TAP_ORDER[1:]):
        points += [f"{start:.6e} {{{(previous >> bit) & 1}*vdd}}",
                   f"{start + EDGE:.6e} {{{(tap >> bit) & 1}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def preset_deck(corner, code):
    """Preset, PFD and pump with cp_en low and fb at 2.4 times ref; taps in the sequencer's order."""
    starts, stop = preset_plan()
    ref_edges = list(np.arange(FIRST_EDGE, stop, T_REF))
    fb_period = T_REF / FB_RATIO
    fb_edges = list(np.arange(FIRST_EDGE + 0.2e-9, stop, fb_period))
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {clock_pwl(ref_edges)}
Vfb fb_src 0 {clock_pwl(fb_edges, fb_period / 2)}
xdref ref_src ref vdd 0 bench_driver
xdfb fb_src fb vdd 0 bench_driver
{static_level("en", "en", 0)}
* selects change on ref's rising edge and hold stays high, from the logic's flops
Vsel0 sel0_src 0 {select_pwl(starts, 0)}
Vsel1 sel1_src 0 {select_pwl(starts, 1)}
Vhold hold_src 0 {{vdd}}
xdsel0 sel0_src sel0 vdd 0 bench_driver
xdsel1 sel1_src sel1 vdd 0 bench_driver
xdhold hold_src hold vdd 0 bench_driver
{static_inputs(code)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd 0 cp
xbias ibias vdd 0 cp_bias
xlpf vctrl cfilt 0 lpf
xpre vctrl cfilt sel0 sel1 hold vdd 0 preset
{wires(WIRES + ("sel0", "sel1", "hold", "en"))}
* filter discharged at power-up
.ic v(vctrl)=0 v(cfilt)=0
.options method=trap vntol=1e-5
.control
* The taps settle over nanoseconds and the clock edges set their own steps,
* so a 100 ps largest step leaves every figure as 20 ps did on under half the points.
tran 2p {stop:.6e} 0 100p
set wr_vecnames
set wr_singlescale
wrdata preset.dat v(vctrl)
.endc
"""
    return sim.deck(corner, "pfdcp bench: preset steps in the sequencer's order against a running PFD", body)


def step_margin(t, v, target, start, given, stop):
    """Reference cycles given less those taken to settle within PRESET_TOL of target.

    A step still outside the tolerance at stop gives at most given less the
    cycles from start to stop, which is returned.
    """
    try:
        taken = settle_time(t, v, target, PRESET_TOL, start, stop)
    except MeasureError:
        inside = (np.asarray(t) >= start) & (np.asarray(t) <= stop)
        if inside.sum() < 2:
            raise
        taken = stop - start
        print(f"preset step to {target:.4f} V: not settled by {stop * 1e9:.2f} ns", file=sys.stderr)
    return given - taken / T_REF


def preset_steps(t, v, vdd):
    """Each step's tap, its hold error over the last 10 ns in V, and its margin in cycles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("preset record is not a finite wave on increasing time")
    starts, stop = preset_plan()
    steps = []
    for tap, start, end, given in zip(TAP_ORDER, starts, starts[1:] + [stop], GIVEN_CYCLES):
        target = TAPS[tap] * vdd
        tail = (t >= end - 10e-9) & (t <= end)
        if tail.sum() < 2:
            raise MeasureError(f"no samples in the last 10 ns of the step to {TAPS[tap]} vdd")
        steps.append((TAPS[tap], worst_magnitude(v[tail] - target), step_margin(t, v, target, start, given, end)))
    return steps


def preset_hold(corner, code):
    """Worst distance from the nominal taps, in V, and the smallest settling margin in cycles."""
    data = sim.run(corner, "preset", preset_deck(corner, code)).table("preset.dat")
    steps = preset_steps(data["time"], data["v(vctrl)"], corner.vdd)
    for (tap, error, margin), given in zip(steps, GIVEN_CYCLES):
        print(f"preset {tap} vdd: {error * 1e3:.3f} mV off when held, settled {margin:.2f} of its "
              f"{given:g} cycles early", file=sys.stderr)
    return worst_magnitude([error for _, error, _ in steps]), min(margin for _, _, margin in steps)


# ---------------------------------------------------------------- bench

def trimmed_codes(corner):
    """Pump codes that the search and trim rules give at N = 12 and 19 on this corner's ring runs."""
    missing = [cell for cell in OSCILLATOR if cell not in corner.leaf_cells()]
    if missing:
        raise MeasureError("the trimmed codes need the oscillator cells in this bench's netlist; missing "
                           + ", ".join(missing))
    blocks = measure.Blocks(corner)
    results = blocks.map(blocks.calibrate, TRIM_N)
    for result in results:
        print(f"N {result.n}: band {result.band}, counts {result.counts}, code {result.code}", file=sys.stderr)
    return tuple(result.code for result in results)


def bench(corner):
    try:
        measure_all(corner)
    except waves.WaveError as error:
        raise MeasureError(str(error)) from error


def measure_all(corner):
    trimmed = trimmed_codes(corner)
    codes = sorted(set(trimmed))
    low, high = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd

    leaks = leakage(corner, sorted(set(trimmed) | set(INFO_CODES)))
    inside = [current[(vctrl >= low - 1e-6) & (vctrl <= high + 1e-6)] for vctrl, current in leaks.values()]

    seeded = seeded_currents(corner, codes)
    write_currents(corner, seeded)
    mismatch = worst_mismatch(corner, seeded)

    keys = [(code, seed) for code in codes for seed in SEEDS]
    errors = {key: future.result() for key, future in static_phase_error(corner, keys).items()}
    preset_error, preset_margin = preset_hold(corner, trimmed[0])
    for key, zeros in errors.items():
        print_zeros(key, zeros)

    sim.print_figures({
        "spe_ps": worst_ps(errors),
        "mismatch_pct": mismatch,
        "leakage_na": worst_magnitude(np.concatenate(inside)) * 1e9,
        "preset_error_mv": preset_error * 1e3,
        "preset_margin_cycles": preset_margin,
        "code_n12": trimmed[0],
        "code_n19": trimmed[1],
    })

    # unit current and codes 7 and 63, only after the rows are out
    sim.report(information(corner, sorted(set(trimmed) | set(INFO_CODES))))


if __name__ == "__main__":
    sim.main(bench)
