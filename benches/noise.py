# ---------------------------------------------------------------------------
# noise.py: ring sensitivity, device and pump noise, jitter estimate
# ---------------------------------------------------------------------------
import concurrent.futures
import re
import sys
import time
from dataclasses import dataclass

import numpy as np

from benches import measure as blocks_measure, osc, pfdcp, sim, waves
from model import loop as loop_model, noise as phase_noise

TARGET_HZ          = 4.75e9
VCTRL              = 0.5        # control voltage, fraction of vdd
GAIN_STEP          = 0.05       # either side of the control voltage, for Kvco
STEPS_PER_CYCLE    = 100
SETTLE_S           = 1e-9       # before the kicks
FREQUENCY_SETTLE_S = 0.4e-9
FREQUENCY_CYCLES   = 10
FIRST_CODE         = 5
FIRST_GUESS        = 0.7        # first run sized for a ring this much slower than target
SEARCH_RUNS        = 6
WORKERS            = 2

# Charge kicks into ph0
KICKS              = 48
KICK_SEED          = 1
KICK_SPACING       = 3          # cycles from kick to kick
KICK_CHARGE        = 0.25e-15   # 1.7% of ph0's swing charge in this bench's tt run (schematic)
KICK_WIDTH         = 4e-12
KICK_SETTLE        = 1.2        # cycles after a kick left out of the fit
REFERENCE_CYCLES   = 3          # clean cycles before the first kick
DRIFT_ORDER        = 4          # polynomial terms for the slow settling of the period
SEGMENT_MIN        = 8          # crossings a stretch between kicks needs

# Frozen bias points
BIAS_POINTS        = 32
F_FLICKER          = 1e4
F_WHITE            = 1e9        # white noise that folds down from the ring's harmonics
F_PUMP_WHITE       = 1e7        # inside the loop bandwidth
STAGES             = 4
WHITE_MAX          = 1e-18      # A^2/Hz, thousands of times a ring node's
OWN_DEVICES        = ("n.xstage0.", "n.xstart0.", "n.xband_")

# Pump and loop when the bench runs on its own
PUMP_UNITS         = 35
N_DIVIDE           = 19
PFD_CYCLES         = 2
RESET_TAIL_S       = 0.4e-9     # after the last edge; this bench's pulses end within 0.13 ns of it at ss (schematic)

ESTIMATE = "estimate from simulated sensitivities and device noise (schematic)"
ASSUMED  = (f"reference {phase_noise.REF_DBC:g} dBc/Hz at 250 MHz and divider with PFD "
            f"{phase_noise.PFD_DBC:g} dBc/Hz at the PFD input, both flat and assumed, not simulated")


class NoiseError(sim.SimError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def band_bracket(measured, target):
    """Adjacent bands that bracket target, or None. measured maps code to Hz.

    Code 0 is the fastest band, so the bracket is (code, code + 1) with the
    first at or above target and the second below.
    """
    for code in sorted(measured):
        if code + 1 in measured and measured[code] >= target > measured[code + 1]:
            return code, code + 1
    return None


def nearest_band(measured, target):
    """Of the bracketing bands, the one nearer target on a log scale."""
    bracket = band_bracket(measured, target)
    if bracket is None:
        raise NoiseError(f"no two adjacent bands measured around {target / 1e9:.3f} GHz")
    distance = [abs(np.log(measured[code] / target)) for code in bracket]
    return bracket[int(np.argmin(distance))]


def bank_estimate(measured, code, slope=blocks_measure.BANK_SLOPE):
    """Frequency of a band scaled from the nearest measured band by the bank model."""
    nearest = min(measured, key=lambda c: abs(c - code))
    return measured[nearest] * (1 + slope * nearest) / (1 + slope * code)


def next_code(measured, target, slope=blocks_measure.BANK_SLOPE, top=31):
    """Band to measure next: the bank model's guess from the nearest measured band, or a neighbour."""
    code = min(measured, key=lambda c: abs(np.log(measured[c] / target)))
    guess = int(round(((1 + slope * code) * measured[code] / target - 1) / slope))
    guess = min(max(guess, 0), top)
    if guess in measured:
        guess = code + 1 if measured[code] >= target else code - 1
    if not 0 <= guess <= top or guess in measured:
        raise NoiseError(f"band bank does not reach {target / 1e9:.3f} GHz")
    return guess


def edge_classes(t, waves_by_node, level, start):
    """Rising and falling crossings of each node after start, one array each."""
    classes = []
    for v in waves_by_node:
        for kind in ("rise", "fall"):
            edges = waves.crossings(t, v, level, kind)
            classes.append(edges[edges > start])
    return classes


def phase_steps(classes, kicks, settle, guard=None, drift=DRIFT_ORDER):
    """Timing step that each kick leaves on the ring, and the period.

    Every crossing class (one node, one edge) must hold one crossing a cycle.
    All crossings are fitted at once: a start time for each class, one
    period, a slow polynomial drift, and a level for each stretch between
    kicks. The first stretch is the reference. Crossings less than settle
    after a kick or guard before one are left out. Returns the steps in
    seconds (positive: edges later), the period and the rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be a rising list")
    if not classes or any(np.asarray(c).ndim != 1 or np.asarray(c).size < 4 for c in classes):
        raise NoiseError("every crossing class needs four crossings or more")
    everything = np.concatenate([np.asarray(c, dtype=float) for c in classes])
    if not np.all(np.isfinite(everything)):
        raise NoiseError("non-finite crossing time")
    spacing = np.median(np.diff(np.asarray(classes[0], dtype=float)))
    guard = spacing / 20 if guard is None else guard
    for times in classes:
        gaps = np.diff(np.asarray(times, dtype=float))
        if np.any(gaps < 0.5 * spacing) or np.any(gaps > 1.5 * spacing):
            raise NoiseError("a crossing class misses or repeats a cycle")

    middle = 0.5 * (everything.min() + everything.max())
    half = 0.5 * (everything.max() - everything.min())
    count = len(classes)
    columns = count + 1 + drift + kicks.size
    rows, times_kept, segments = [], [], []
    for index, times in enumerate(classes):
        for cycle, t in enumerate(np.asarray(times, dtype=float)):
            segment = int(np.searchsorted(kicks, t))
            if segment > 0 and t < kicks[segment - 1] + settle:
                continue
            if segment < kicks.size and t > kicks[segment] - guard:
                continue
            row = np.zeros(columns)
            row[index] = 1
            row[count] = cycle
            u = (t - middle) / half
            for power in range(drift):
                row[count + 1 + power] = u ** (power + 2)
            if segment > 0:
                row[count + drift + segment] = 1
            rows.append(row)
            times_kept.append(t)
            segments.append(segment)
    held = np.bincount(segments, minlength=kicks.size + 1)
    if np.any(held < SEGMENT_MIN):
        raise NoiseError(f"a stretch between kicks holds only {held.min()} crossings")
    matrix = np.array(rows)
    times_kept = np.array(times_kept)
    solution, _, rank, _ = np.linalg.lstsq(matrix, times_kept, rcond=None)
    if rank < columns:
        raise NoiseError("phase fit is degenerate")
    residual = times_kept - matrix @ solution
    levels = np.concatenate(([0.0], solution[count + 1 + drift:]))
    return np.diff(levels), float(solution[count]), float(np.sqrt(np.mean(residual**2)))


def kick_phases(rising, kicks, period):
    """Phase of each kick in cycles after the last rising crossing of the measured node."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rising[rising <= kick]
        if before.size == 0 or kick - before[-1] > 1.5 * period:
            raise NoiseError(f"no rising crossing within a cycle before the kick at {kick:g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(steps, charges, period):
    """Phase shift per injected charge (rad/C); a later edge is a negative phase shift."""
    steps = np.asarray(steps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or np.any(charges == 0):
        raise NoiseError("one non-zero charge per step")
    return -2 * np.pi * steps / period / charges


def device_noise(table, f_flicker=F_FLICKER, f_white=F_WHITE, devices=None):
    """White density (A^2/Hz) and each device's flicker coefficient (A^2) from one noise run.

    table holds the summary of a noise run at two frequencies, with every
    device's total and its 1/f part in A/sqrt(Hz) (the sense gain is 1 V/A).
    devices, a tuple of name prefixes, keeps only those devices; without it
    the whole output counts.
    """
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError("noise table lacks frequency or onoise_spectrum")
    f = np.asarray(table["frequency"], dtype=float)
    low = np.flatnonzero(np.isclose(f, f_flicker, rtol=1e-6))
    high = np.flatnonzero(np.isclose(f, f_white, rtol=1e-6))
    if low.size != 1 or high.size != 1:
        raise NoiseError(f"noise table lacks {f_flicker:g} or {f_white:g} Hz")
    low, high = low[0], high[0]
    flicker = {}
    total = 0.0
    flicker_at_white = 0.0
    for name in table:
        match = re.fullmatch(r"onoise_(.+)_1overf", name)
        if match is None:
            continue
        device = match.group(1)
        if devices is not None and not device.startswith(devices):
            continue
        if f"onoise_{device}" not in table:
            raise NoiseError(f"noise table lacks the total of {device}")
        flicker[device] = float(table[name][low] ** 2 * f_flicker)
        flicker_at_white += float(table[name][high] ** 2)
        total += float(table[f"onoise_{device}"][high] ** 2)
    if not flicker:
        raise NoiseError("noise table names no device's 1/f part")
    if devices is None:
        total = float(table["onoise_spectrum"][high] ** 2)
    white = total - flicker_at_white
    if not 0 < white < WHITE_MAX:
        raise NoiseError(f"white noise density {white:.3g} A^2/Hz is not plausible")
    return white, flicker


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ring_body(corner, code, vctrl, stop, step, kicks=()):
    """Loaded ring, its buffers and the divider's first cell; kicks are (time, charge) into ph0.

    The run skips the operating point and starts from running levels, as the
    oscillator bench does.
    """
    vdd = corner.vdd
    bits = "\n".join(f"vb{i} b{i}_src 0 {vdd * ((code >> i) & 1):.4g}\nrb{i} b{i}_src b{i} 1k"
                     for i in range(5))
    levels = " ".join(f"v({name})={vdd * osc.RUNNING[name]:.4g}" for name in osc.PHASES)
    kick = ""
    if kicks:
        points = ["0 0"]
        for when, charge in kicks:
            peak = 2 * charge / KICK_WIDTH
            points += [f"{when - KICK_WIDTH / 2:.6e} 0", f"{when:.6e} {peak:.6e}",
                       f"{when + KICK_WIDTH / 2:.6e} 0"]
        kick = f"ikick 0 ph0 pwl({' '.join(points)})"
    return f"""
* supplies and register-held controls
vsupply vdd 0 {vdd}
vground vss 0 0
vvctrl vctrl_src 0 {vctrl:.5g}
rvctrl vctrl_src vctrl 1k
{bits}
vstart start_src 0 0
rstart start_src start 1k

* oscillator and its loads
xvco vctrl b0 b1 b2 b3 b4 start {" ".join(osc.PHASES)} vdd vss vco
xload {" ".join(osc.PHASES)} clk0 clk90 clk180 clk270 fdiv vdd vss vco_load
cphy0 clk0 vss 100f
cphy90 clk90 vss 100f
cphy180 clk180 vss 100f
cphy270 clk270 vss 100f
xdiv fdiv div_out vss div_modout vss vdd vss tspc23

* triangular charge kicks
{kick}

.ic {levels}
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran {step:.4g} {stop:.4g} 0 {step:.4g} uic
wrdata wave.dat {" ".join(f"v({name})" for name in osc.PHASES)}
.endc
"""


def ring_deck(corner, name, code, fraction, stop, step, kicks=()):
    body = ring_body(corner, code, fraction * corner.vdd, stop, step, kicks)
    return sim.deck(corner, f"noise {name}", body, blocks=["vco", "vco_load"])


# Ports of the stage under study and of the next stage, all frozen
FROZEN = {"in_p": "ph315", "in_n": "ph135", "out_p": "ph0", "out_n": "ph180",
          "next_p": "ph45", "next_n": "ph225"}


def frozen_deck(corner, code, points, fraction=VCTRL):
    """Stage 0 with its own loads, every port held at each bias point in turn.

    points is a list of {node: volts}. Each point gives a noise run into ph0
    and one into ph180, and an AC run for the capacitance of ph0. The next
    stage and the buffers load the nodes but their noise is not counted: it
    reaches the nodes only through gate capacitance, and at ss one buffer's
    came out at 26 uA/sqrt(Hz) at one bias point in this deck (schematic),
    a fault of the device model's noise at that bias. At the other points of
    that run they carried under 2e-4 of the white noise.
    """
    vdd = corner.vdd
    first = points[0]
    lines = [f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vvctrl vctrl 0 {fraction * vdd:.5g}",
             "vstart start 0 0"]
    lines += [f"vb{i} b{i} 0 {vdd * ((code >> i) & 1):.4g}" for i in range(5)]
    for port, node in FROZEN.items():
        if port.startswith("out"):
            ac = " ac 1" if port == "out_p" else ""
            lines += [f"v{port} {node}_src 0 {first[node]:.6f}{ac}",
                      f"vmeter_{port} {node}_src {node} 0",
                      f"hsense_{port} sense_{port} 0 vmeter_{port} 1"]
        else:
            lines.append(f"v{port} {node} 0 {first[node]:.6f}")
    lines += [
        "xstage0 ph315 ph135 ph0 ph180 vctrl vdd vss ring_stage",
        "xstage1 ph0 ph180 ph45 ph225 vctrl vdd vss ring_stage",
        "xstart0 start ph0 ph180 vdd vss ring_start",
        "xbuf0 ph0 clk0 vdd vss clk_buf",
        "xbuf180 ph180 clk180 vdd vss clk_buf",
        "cphy0 clk0 vss 100f",
        "cphy180 clk180 vss 100f",
        "cwire_ph0 ph0 vss {1f*wire_scale}",
        "cwire_ph180 ph180 vss {1f*wire_scale}",
    ]
    for node in ("ph0", "ph180"):
        lines += [f"xband_{node}_{i} {node} b{i} vss band_cell w={1 << i}" for i in range(5)]

    # Skip the plain first Newton pass and shunt every node with 100 Mohm.
    # Without them ngspice finds an inverter's inner node singular (the first
    # pass at tt, gmin stepping at ff) and warns, though the point converges.
    # The shunt moved the noise at ph0 and ph180 by 2e-5 of itself in this
    # deck at tt (schematic).
    control = [".options noopiter rshunt=1e8", ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, point in enumerate(points):
        for port, node in FROZEN.items():
            control.append(f"alter v{port} dc = {point[node]:.6f}")
        for port in ("out_p", "out_n"):
            control += [f"noise v(sense_{port}) vout_p lin 2 {F_FLICKER:g} {F_WHITE:g} 1",
                        "setplot noise1", f"wrdata {port}_{index:02d}.dat all", "destroy all"]
        control += [f"ac lin 1 {F_WHITE:g} {F_WHITE:g}",
                    f"let cap_{index:02d} = imag(i(vmeter_out_p))/(2*pi*{F_WHITE:g})",
                    f"print cap_{index:02d}", "destroy all"]
    control.append(".endc")
    body = "\n".join(lines + control)
    return sim.deck(corner, "noise: ring stage frozen at its bias points", body)


def pump_deck(corner, code, up, down, analysis, fraction=VCTRL, ramped=False, nodeset=""):
    """Pump and its bias at a code, switches held, vctrl held; one analysis.

    Ramped, the supply follows v(path) from 0 V and every held level follows
    the supply, for a DC path to the operating point.
    """
    def held(name, level):
        if ramped and level:
            source = f"B{name} {name}_src 0 V = v(vdd)\n"
        else:
            source = f"V{name} {name}_src 0 {'{vdd}' if level else '0'}\n"
        return source + f"xd{name} {name}_src {name} vdd 0 bench_driver\n"

    supply = "Vpath path 0 1\nBdd vdd 0 V = {vdd}*v(path)" if ramped else "Vdd vdd 0 {vdd}"
    control = f"Bctrl vctrl 0 V = {fraction:.4f}*v(vdd)" if ramped else f"Vctrl vctrl 0 {{{fraction:.4f}*vdd}} ac 1"
    options = pfdcp.PATH_OPTIONS if ramped else ""
    body = sim.DRIVER + f"""
{supply}
{held("up", up)}{held("upb", not up)}{held("dn", down)}{held("dnb", not down)}
{pfdcp.static_inputs(code, ramped)}
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp
xbias ibias vdd 0 cp_bias
Vmeter vpump vctrl 0
{control}
Hsense sense 0 Vmeter 1
{pfdcp.wires(("up", "upb", "dn", "dnb", "ibias", "vctrl"))}
{options}{nodeset}
.control
set wr_vecnames
set wr_singlescale
{analysis}
.endc
"""
    return sim.deck(corner, f"noise: pump at code {code}", body)


def enable_after(delay):
    """cp_en rising after a delay, through the bench driver."""
    return (f"Ven en_src 0 pwl(0 0 {delay:.4e} 0 {delay + pfdcp.EDGE:.4e} {{vdd}})\n"
            "xden en_src en vdd 0 bench_driver\n")


def reset_circuit(code, fraction, ramped):
    """Drivers, PFD, pump and bias of the reset runs, with ref and fb edges together.

    On the supply ramp of the path the code lines follow the supply and
    vctrl holds its fraction of it. The clock and enable sources sit at 0 V
    there, their level before the first edge.
    """
    edges = [1e-9 + k * pfdcp.T_REF for k in range(PFD_CYCLES)]
    vctrl = f"Bctrl vctrl 0 V = {fraction:.4f}*v(vdd)" if ramped else f"Vctrl vctrl 0 {{{fraction:.4f}*vdd}}"
    text = f"""
Vref ref_src 0 {pfdcp.clock_pwl(edges)}
Vfb fb_src 0 {pfdcp.clock_pwl(edges)}
xdref ref_src ref vdd 0 bench_driver
xdfb fb_src fb vdd 0 bench_driver
{enable_after(0.3e-9)}{pfdcp.static_inputs(code, ramped)}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd 0 cp
xbias ibias vdd 0 cp_bias
{vctrl}
{pfdcp.wires(("ref", "fb", "up", "upb", "dn", "dnb", "ibias", "vctrl"))}"""
    return text, edges


def reset_path(vdd):
    """Breakpoints (point, supply) of the reset runs' DC path: the supply ramped from 0 V."""
    return [(0, 0.0), (pfdcp.PATH_RAMP, vdd)]


def reset_path_deck(corner, code, fraction=VCTRL):
    """The reset circuit on one DC path from a 0 V supply, every node written at each point.

    At ss and -40 C the cold operating point of the reset run failed in gmin
    and source stepping and in the transient operating point. The path
    starts where the operating point is trivial and each point starts from
    the last, as in the pump sweep and the phase decks. It takes 1 Gohm
    shunts, as the phase path does: with 1 Tohm its first point at 0 V
    failed at -40 C.
    """
    points = reset_path(corner.vdd)
    index = [point for point, _ in points]
    circuit, _ = reset_circuit(code, fraction, True)
    body = sim.DRIVER + f"""
Vpath path 0 0
Bdd vdd 0 V = {blocks_measure.path_pwl(index, [supply for _, supply in points])}
{circuit}
.options vntol=1e-5 rshunt={pfdcp.PATH_SHUNT:g} gminsteps=0 srcsteps=0
.control
{pfdcp.NEWTON_ONLY}dc vpath 0 {index[-1]} 1
set wr_vecnames
set wr_singlescale
wrdata reset_path.dat all
.endc
"""
    return sim.deck(corner, f"noise: DC path of the PFD reset run, code {code}", body)


def reset_state(table, vdd, fraction):
    """Every node's voltage at the end of the reset path: {node: volts}."""
    rows = reset_path(vdd)[-1][0] + 1
    path = table.get("v-sweep")
    if path is None or path.size != rows or not np.allclose(path, np.arange(rows), atol=1e-6):
        raise NoiseError(f"reset path: {0 if path is None else path.size} points, 0 to {rows - 1} expected")
    state = {node: float(values[-1]) for node, values in table.items()
             if "#" not in node and node not in ("v-sweep", "path")}
    for node, level in (("vdd", vdd), ("vctrl", round(fraction, 4) * vdd)):
        if node not in state or not abs(state[node] - level) <= 1e-6:
            raise NoiseError(f"reset path: does not end with {node} at {level:.6f} V")
    if not all(np.isfinite(list(state.values()))):
        raise NoiseError("reset path: non-finite node voltage at its end")
    return state


def reset_deck(corner, code, fraction, state):
    """PFD on the pump with ref and fb edges together, for the reset pulse width.

    The operating point is solved from the path's state (nodesets) by
    Newton alone, so one that fails voids the run.
    """
    # 10 Gohm shunts, because at -40 C Newton stalled on the PFD's stacked
    # nodes (ustk, dstk, rstk, rsten) without them. They widen the pulse
    # by 1 to 3 fs, under 6e-5 of itself.
    circuit, edges = reset_circuit(code, fraction, False)
    stop = edges[-1] + RESET_TAIL_S
    nodesets = "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in state.items())
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
{circuit}
.options method=trap reltol=1e-4 vntol=1e-5 rshunt={pfdcp.PHASE_SHUNT:g} gminsteps=0 srcsteps=0
{nodesets}.control
{pfdcp.NEWTON_ONLY}tran 1p {stop:.6e} 0 2p
set wr_vecnames
set wr_singlescale
wrdata reset.dat v(up) v(dn)
.endc
"""
    return sim.deck(corner, "noise: PFD reset pulse on the pump", body), edges


# ---------------------------------------------------------------------------
# Bench parts
# ---------------------------------------------------------------------------

def run_ring(corner, name, code, fraction, stop, period, kicks=()):
    """One run of the loaded ring at a step of period / STEPS_PER_CYCLE; its wave table."""
    text = ring_deck(corner, name, code, fraction, stop, period / STEPS_PER_CYCLE, kicks)
    return sim.run(corner, name, text).table("wave.dat")


def frequency(corner, code, fraction, period):
    """Settled frequency of one band at one control voltage from a short run."""
    stop = FREQUENCY_SETTLE_S + FREQUENCY_CYCLES * period
    table = run_ring(corner, f"freq_b{code:02d}_{fraction:.2f}", code, fraction, stop, period)
    try:
        return osc.ring_frequency(table["time"], table["v(ph0)"], corner.vdd, FREQUENCY_SETTLE_S)
    except osc.OscError as error:
        raise NoiseError(str(error)) from error


def find_band(corner, target=TARGET_HZ):
    """Band whose frequency at VCTRL lies nearest target, from a short search."""
    measured = {}
    code = FIRST_CODE
    estimate = FIRST_GUESS * target
    for _ in range(SEARCH_RUNS):
        measured[code] = frequency(corner, code, VCTRL, 1 / estimate)
        if band_bracket(measured, target) is not None:
            band = nearest_band(measured, target)
            return band, measured[band], measured
        code = next_code(measured, target)
        estimate = bank_estimate(measured, code)
    raise NoiseError(f"no band found near {target / 1e9:.3f} GHz in {SEARCH_RUNS} runs")


def kick_plan(period):
    """Kick times and charges: seeded phases, alternating sign."""
    generator = np.random.default_rng(KICK_SEED)
    phases = (np.arange(KICKS) + generator.uniform(0, 1, KICKS)) / KICKS
    phases = phases[generator.permutation(KICKS)]
    start = SETTLE_S + REFERENCE_CYCLES * period
    times = start + (np.arange(KICKS) * KICK_SPACING + phases) * period
    charges = KICK_CHARGE * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    return list(zip(times, charges))


@dataclass
class RingSensitivity:
    phase:    np.ndarray     # kick phases, cycles after ph0 rises
    isf:      np.ndarray     # rad/C
    period:   float
    residual: float          # rms of the phase fit, s
    bias:     list           # node voltages at BIAS_POINTS phases


def ring_sensitivity(corner, code, period, fraction=VCTRL):
    kicks = kick_plan(period)
    stop = SETTLE_S + (REFERENCE_CYCLES + KICKS * KICK_SPACING + 2) * period
    table = run_ring(corner, "isf", code, fraction, stop, period, kicks)
    t = table["time"]
    nodes = [table[f"v({name})"] for name in osc.PHASES]
    start = SETTLE_S + 0.5 * period
    classes = edge_classes(t, nodes, corner.vdd / 2, start)
    times = [when for when, _ in kicks]
    steps, fitted, residual = phase_steps(classes, times, KICK_SETTLE * period)
    rising = classes[0]
    phases = kick_phases(rising, times, fitted)
    isf = sensitivity(steps, [charge for _, charge in kicks], fitted)

    # Bias points over the last clean cycle before the first kick
    clean = rising[rising + fitted < times[0] - KICK_WIDTH]
    if clean.size == 0:
        raise NoiseError("no clean cycle before the first kick")
    moments = clean[-1] + np.arange(BIAS_POINTS) / BIAS_POINTS * fitted
    bias = [{name: float(np.interp(moment, t, table[f"v({name})"])) for name in osc.PHASES}
            for moment in moments]
    return RingSensitivity(phases, isf, fitted, residual, bias)


def ring_device_noise(corner, code, bias, fraction=VCTRL):
    result = sim.run(corner, "frozen", frozen_deck(corner, code, bias, fraction),
                     expect=[f"cap_{i:02d}" for i in range(len(bias))])
    nodes = {}
    for port in ("out_p", "out_n"):
        white, flicker = [], {}
        for index in range(len(bias)):
            density, devices = device_noise(result.table(f"{port}_{index:02d}.dat"), devices=OWN_DEVICES)
            white.append(density)
            for device, coefficient in devices.items():
                flicker.setdefault(device, []).append(coefficient)
        nodes[port] = (np.array(white), {d: np.array(c) for d, c in flicker.items()})
    return nodes, node_capacitance([result.values[f"cap_{i:02d}"] for i in range(len(bias))])


def node_capacitance(values):
    """Ring node capacitance over the bias points: their median.

    One point's AC run can read farads where the rest read femtofarads
    (a buffer device's glitch, note 6.6), so the median is taken, and a
    run with more than a quarter of its points off by 2 times fails.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("garbled bias-point capacitances")
    median = float(np.median(values))
    if not median > 0:
        raise NoiseError(f"median bias-point capacitance of {median:g} F")
    strays = np.count_nonzero((values < median / 2) | (values > 2 * median))
    if strays > values.size // 4:
        raise NoiseError(f"{strays} of {values.size} bias-point capacitances are over 2 times off their median")
    return median


def pump_code(corner):
    """Circuit code nearest the loop current of PUMP_UNITS units of the loop model."""
    target = PUMP_UNITS * loop_model.unit_current(corner.vdd, corner.rfac)
    probe = 32
    text = pump_deck(corner, probe, True, False, "op\nprint i(vmeter)")
    current = sim.run(corner, "pump_unit", text, expect=["i(vmeter)"]).values["i(vmeter)"]
    unit = abs(current) / probe
    if not unit > 0:
        raise NoiseError("pump gives no current with up held")
    code = int(round(target / unit))
    if not 1 <= code <= 63:
        raise NoiseError(f"pump code {code} for {target * 1e6:.1f} uA outside 1 to 63")
    return code, target, unit


def pump_noise(corner, code, fraction=VCTRL):
    """The pump's output noise at a code with up and down both on.

    A noise analysis always solves its operating point cold, which met a
    singular matrix at some codes. A DC path from a 0 V supply gives every
    node's voltage first, and the noise run starts from them as nodesets.
    """
    path = pump_deck(corner, code, True, True, "dc vpath 0 1 0.02\nwrdata path.dat all", fraction, ramped=True)
    nodeset = sim.path_nodeset(sim.run(corner, "pump_path", path).table("path.dat"))
    analysis = (f"noise v(sense) vctrl lin 2 {F_FLICKER:g} {F_PUMP_WHITE:g} 1\n"
                "setplot noise1\nwrdata pump.dat all")
    result = sim.run(corner, "pump_noise", pump_deck(corner, code, True, True, analysis, fraction, nodeset=nodeset))
    white, flicker = device_noise(result.table("pump.dat"), F_FLICKER, F_PUMP_WHITE)
    return white, sum(flicker.values())


def reset_width(corner, code, fraction=VCTRL):
    """Mean width of the up and down pulses with ref and fb aligned, after the first cycle."""
    path = sim.run(corner, "reset_path", reset_path_deck(corner, code, fraction))
    state = reset_state(path.table("reset_path.dat"), corner.vdd, fraction)
    text, edges = reset_deck(corner, code, fraction, state)
    table = sim.run(corner, "reset", text).table("reset.dat")
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = waves.crossings(table["time"], table[name], corner.vdd / 2, "rise")
        fall = waves.crossings(table["time"], table[name], corner.vdd / 2, "fall")
        for edge in edges[1:]:
            start = rise[(rise > edge - 0.2e-9) & (rise < edge + 1e-9)]
            stop = fall[(fall > edge - 0.2e-9) & (fall < edge + 1e-9)]
            if start.size != 1 or stop.size != 1 or stop[0] <= start[0]:
                raise NoiseError(f"{name} shows no single reset pulse at {edge:g} s")
            widths.append(stop[0] - start[0])
    return float(np.mean(widths))


# ---------------------------------------------------------------------------
# Measure and estimate
# ---------------------------------------------------------------------------

@dataclass
class Measured:
    band:         int
    f_hz:         float
    kvco:         float      # Hz/V over GAIN_STEP either side of the control voltage
    ring:         phase_noise.RingNoise
    isf_rms:      float      # normalised to q_max = C vdd
    isf_dc:       float
    q_max:        float
    fit_residual: float
    pump_code:    int
    icp:          float      # loop current of the nominal loop
    pump_white:   float
    pump_flicker: float
    reset_s:      float
    resistor:     float
    search:       dict
    cpu_s:        float

    def sources(self):
        return phase_noise.Sources(
            ring=self.ring, pump_white=self.pump_white, pump_flicker=self.pump_flicker,
            pump_duty=self.reset_s * phase_noise.F_REF, resistor=self.resistor)


def curve_gain(curve, fraction, vdd, step=GAIN_STEP):
    """Kvco (Hz/V) over step either side of the control voltage, read on a measured tuning curve."""
    low, high = (fraction - step) * vdd, (fraction + step) * vdd
    if low < curve.vctrl[0] or high > curve.vctrl[-1]:
        raise NoiseError(f"tuning curve of {curve.vctrl[0]:.3f} to {curve.vctrl[-1]:.3f} V "
                         f"does not hold {low:.3f} to {high:.3f} V")
    return float(curve.frequency(high) - curve.frequency(low)) / (high - low)


def measure(corner, band=None, code=None, f_hz=None, fraction=VCTRL, curve=None):
    """Every simulation the estimate needs at this corner.

    With band None the band is searched for at VCTRL, and with code None the
    pump runs at the code nearest PUMP_UNITS units. fraction is the control
    voltage of every run, and f_hz, the band's frequency there, saves a run
    when known. curve, the band's tuning curve measured at this corner,
    gives Kvco in place of two runs.
    """
    before = sim.children_cpu_s()
    if band is None:
        band, f_hz, search = find_band(corner)
    elif f_hz is None:
        f_hz = frequency(corner, band, fraction, 1 / TARGET_HZ)
        search = {band: f_hz}
    else:
        search = {}
    period = 1 / f_hz
    if code is None:
        code, icp, _ = pump_code(corner)
    else:
        icp = code * loop_model.unit_current(corner.vdd, corner.rfac)

    kvco = None if curve is None else curve_gain(curve, fraction, corner.vdd)

    # Independent runs, each one ngspice at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        kicked = pool.submit(ring_sensitivity, corner, band, period, fraction)
        if kvco is None:
            low = pool.submit(frequency, corner, band, fraction - GAIN_STEP, period)
            high = pool.submit(frequency, corner, band, fraction + GAIN_STEP, period)
        pump = pool.submit(pump_noise, corner, code, fraction)
        reset = pool.submit(reset_width, corner, code, fraction)
        if kvco is None:
            kvco = (high.result() - low.result()) / (2 * GAIN_STEP * corner.vdd)
        kicked, reset = kicked.result(), reset.result()
        pump_white, pump_flicker = pump.result()
    if not kvco > 0:
        raise NoiseError("ring frequency does not rise with the control voltage")

    nodes, capacitance = ring_device_noise(corner, band, kicked.bias, fraction)
    phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    stage = [(0.0, phase, *nodes["out_p"]), (0.5, phase, *nodes["out_n"])]
    ring = phase_noise.ring_noise(kicked.phase, kicked.isf, stage, stages=STAGES)
    q_max = capacitance * corner.vdd
    isf_rms, isf_dc = phase_noise.isf_rms_dc(kicked.isf, q_max)

    return Measured(
        band=band, f_hz=f_hz, kvco=kvco, ring=ring, isf_rms=isf_rms, isf_dc=isf_dc,
        q_max=q_max, fit_residual=kicked.residual, pump_code=code, icp=icp,
        pump_white=pump_white, pump_flicker=pump_flicker, reset_s=reset,
        resistor=phase_noise.resistor_noise(loop_model.R_FILTER * corner.rfac, corner.temp),
        search=search, cpu_s=sim.children_cpu_s() - before)


def nominal_loop(corner, measured):
    """Loop at the corner: filter values scaled, the pump at its loop current, the measured Kvco."""
    return phase_noise.Loop(icp=measured.icp, r=loop_model.R_FILTER * corner.rfac,
                            c1=loop_model.C1_FILTER * corner.cfac, c2=loop_model.C2_FILTER * corner.cfac,
                            n=N_DIVIDE, kvco=measured.kvco)


def jitter(corner, loop=None, measured=None, gain=None):
    """Random-jitter estimate at 4.75 GHz with each source's part.

    loop is a model.noise.Loop (the nominal loop at this corner when None);
    gain, when given, is the open-loop gain as a function of frequency.
    """
    measured = measured or measure(corner)
    loop = loop or nominal_loop(corner, measured)
    return phase_noise.random_jitter(loop, measured.sources(), gain), measured, loop


def figures(result, measured, loop):
    """Figures under the names the bench prints, all of them estimates."""
    ring = measured.ring
    values = {
        "rj_ps":                   result.rj_ps,
        "ring_l1mhz_dbc":          float(phase_noise.s_phi_to_dbc(ring.s_phi(1e6))),
        "ring_white_l1mhz_dbc":    float(phase_noise.s_phi_to_dbc(ring.white / 1e6**2)),
        "ring_flicker_l1mhz_dbc":  float(phase_noise.s_phi_to_dbc(ring.flicker / 1e6**3)),
        "ring_flicker_corner_mhz": ring.corner_hz() / 1e6,
        "isf_rms":                 measured.isf_rms,
        "isf_dc":                  measured.isf_dc,
        "kvco_ghz_per_v":          measured.kvco / 1e9,
        "band":                    measured.band,
        "f_ghz":                   measured.f_hz / 1e9,
        "pump_code":               measured.pump_code,
        "icp_ua":                  loop.icp * 1e6,
        "reset_ps":                measured.reset_s * 1e12,
        "crossover_mhz":           phase_noise.crossover_hz(loop) / 1e6,
        "noise_runs_cpu_s":        measured.cpu_s,
    }
    for name in phase_noise.SOURCES:
        values[f"rj_{name}_ps"] = result.by_source[name]
        values[f"rj_{name}_pct"] = result.share_pct[name]
    return values


def plot(corner, result, measured):
    title = f"Phase noise by source, 4.75 GHz, corner {corner.name}\n{ESTIMATE}"
    phase_noise.plot(corner.workdir / "phase_noise.png", result, measured.ring, title)


def nominal_outcome(outcomes):
    """The model's outcome at N = 19 with no detector error."""
    chosen = [o for o in outcomes if o.case.n == N_DIVIDE and o.case.error == 0.0]
    if len(chosen) != 1:
        raise NoiseError(f"{len(chosen)} outcomes at N = {N_DIVIDE} with no detector error, one expected")
    return chosen[0]


def rj_ps(corner, blocks, outcomes, loop_filter):
    """Random-jitter estimate (ps rms) for the model bench: N = 19, no detector error.

    The loop is the model's at the lock point, and every run is made at the
    model's band, trimmed code and lock-point control voltage, where the band
    runs at 4.75 GHz.
    """
    outcome = nominal_outcome(outcomes)
    loop = phase_noise.Loop(icp=outcome.icp_a, r=loop_filter.r, c1=loop_filter.c1, c2=loop_filter.c2, n=N_DIVIDE, kvco=outcome.kvco_hz_per_v)
    measured = measure(corner, outcome.case.band, outcome.case.code, N_DIVIDE * phase_noise.F_REF,
                       outcome.lock_fraction, outcome.case.curve)
    result, measured, loop = jitter(corner, loop, measured)
    plot(corner, result, measured)
    print(f"noise: {ESTIMATE}; {ASSUMED}", file=sys.stderr)
    for name, value in figures(result, measured, loop).items():
        print(f"noise: {name} = {value:.6g}", file=sys.stderr)
    return result.rj_ps


def bench(corner):
    started = time.process_time()
    result, measured, loop = jitter(corner)
    plot(corner, result, measured)
    print(f"random jitter and phase noise below are an {ESTIMATE}")
    print(ASSUMED)
    sim.report(dict(figures(result, measured, loop), python_cpu_s=time.process_time() - started))


if __name__ == "__main__":
    sim.main(bench)
