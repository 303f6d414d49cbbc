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
TAP_ORDER    = (0, 3, 2, 1)
PRESET_SEG   = 50e-9
PRESET_TOL   = 2e-3
FB_RATIO     = 2.4
PATH_RAMP    = 60                  # path points: supply ramp from 0 V at the first level
PATH_STEP    = 12                  # path points from one level to the next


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


def code_alters(code, vdd):
    """Control lines that set the code sources to a new code."""
    return "".join(f"alter vc{i} dc={vdd if bit else 0}\n" for i, bit in enumerate(code_bits(code)))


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


def level_pwl(steps, ramp=0.5e-9):
    """Piecewise-constant fractions of vdd: steps is [(time, fraction)], the first at 0."""
    points = [f"0 {{{steps[0][1]}*vdd}}"]
    for (time, fraction), (_, previous) in zip(steps[1:], steps[:-1]):
        points += [f"{time:.6e} {{{previous}*vdd}}", f"{time + ramp:.6e} {{{fraction}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def wires(nets):
    return "".join(f"Cw_{net} {net} 0 {{1f*wire_scale}}\n" for net in nets)


# ---------------------------------------------------------------- leakage

def sweep_points():
    start, stop, step = SWEEP
    return int(round((stop - start) / step)) + 1


def dc_sweep(source, vdd):
    # The sweeps stay in the control window: from 0 V an operating point of
    # the pump can need gmin stepping, whose passes warn of a singular matrix.
    start, stop, step = SWEEP
    return f"dc {source} {start * vdd:.5f} {(stop + step / 2) * vdd:.5f} {step * vdd:.5f}\n"


def leakage_deck(corner, codes):
    """Pump (cp_en low), preset (hold low) and ring load on a swept vctrl, one sweep per code."""
    sweeps = "".join(code_alters(code, corner.vdd) + dc_sweep("vlevel", corner.vdd)
                     + f"wrdata leak_c{code:02d}.dat i(vmeter) i(vmc1)\n" for code in codes)
    body = f"""
Vdd vdd 0 {{vdd}}
{static_level("ref", "ref", 0)}{static_level("fb", "fb", 0)}{static_level("en", "en", 0)}{static_inputs(codes[0])}{idle_preset()}
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vout vdd 0 cp
xbias ibias vdd 0 cp_bias
xpre vout cpre sel0 sel1 hold vdd 0 preset
{ring_load("vout")}
Vlevel vctrl 0 0
Vmeter vout vctrl 0
Vmc1 cpre vctrl 0
{wires(("up", "upb", "dn", "dnb", "ibias", "vout", "cpre"))}
.options rshunt=1e12
.control
set wr_vecnames
set wr_singlescale
{sweeps}.endc
"""
    return sim.deck(corner, "pfdcp bench: current into the filter with pump and preset idle", body)


def sweep(table, column, points):
    """The swept control voltage and one current column of a DC sweep."""
    swept = [name for name in table if name.startswith("v")]
    if len(swept) != 1 or column not in table or table[swept[0]].size != points:
        raise MeasureError(f"sweep of {column} is garbled: {len(swept)} sweep columns, {points} points expected")
    return table[swept[0]], table[column]


def leakage(corner, codes):
    """{code: (vctrl, current into vctrl and C1)}, positive into the filter."""
    result = sim.run(corner, "leakage", leakage_deck(corner, codes))
    currents = {}
    for code in codes:
        table = result.table(f"leak_c{code:02d}.dat")
        vctrl, into_vctrl = sweep(table, "i(vmeter)", sweep_points())
        _, into_c1 = sweep(table, "i(vmc1)", sweep_points())
        currents[code] = (vctrl, into_vctrl + into_c1)
    return currents


# ---------------------------------------------------------------- pump current

def current_deck(corner, codes):
    """Up and down held on in turn, vctrl swept over the window by a source, one pair of sweeps per code."""
    dc_line = dc_sweep("vctrl", corner.vdd)
    up = "alter vup dc={v}\nalter vupb dc=0\nalter vdn dc=0\nalter vdnb dc={v}\n".format(v=corner.vdd)
    down = "alter vup dc=0\nalter vupb dc={v}\nalter vdn dc={v}\nalter vdnb dc=0\n".format(v=corner.vdd)
    sweeps = "".join(code_alters(code, corner.vdd) + up + dc_line + f"wrdata up_c{code:02d}.dat i(vmeter)\n"
                     + down + dc_line + f"wrdata down_c{code:02d}.dat i(vmeter)\n" for code in codes)
    body = f"""
Vdd vdd 0 {{vdd}}
{static_level("up", "up", 0)}{static_level("upb", "upb", 1)}{static_level("dn", "dn", 0)}{static_level("dnb", "dnb", 1)}{static_inputs(codes[0])}
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp
xbias ibias vdd 0 cp_bias
Vmeter vpump vctrl 0
Vctrl vctrl 0 0
{wires(("up", "upb", "dn", "dnb", "ibias", "vctrl"))}
.options rshunt=1e12
.control
set wr_vecnames
set wr_singlescale
{sweeps}.endc
"""
    return sim.deck(corner, "pfdcp bench: pump current against vctrl", body)


def pump_current(corner, codes):
    """{code: (vctrl, up, down)}, both currents positive."""
    result = sim.run(corner, "current", current_deck(corner, codes))
    currents = {}
    for code in codes:
        vctrl, up = sweep(result.table(f"up_c{code:02d}.dat"), "i(vmeter)", sweep_points())
        _, down = sweep(result.table(f"down_c{code:02d}.dat"), "i(vmeter)", sweep_points())
        currents[code] = (vctrl, up, -down)
    return currents


def write_currents(corner, currents):
    with open(corner.workdir / "pfdcp_current.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "up_ua", "down_ua"])
        for code, (vctrl, up, down) in sorted(currents.items()):
            for v, u, d in zip(vctrl, up, down):
                writer.writerow([code, f"{v:.4f}", f"{u * 1e6:.3f}", f"{d * 1e6:.3f}"])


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
.options method=trap reltol=1e-4 trtol=1 vntol=1e-5 rshunt=1e10 noopiter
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
PHASE_OPTIONS = ".options method=trap reltol=1e-4 trtol=1 vntol=1e-5 rshunt={shunt:g} gminsteps=0 srcsteps=0\n"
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


def information(corner):
    """Worst zero-charge skew in ps at each of INFO_CODES with nominal devices, printed after the rows.

    An information run never decides the bench: whatever stops one is
    printed as its reason and the figure is left out.
    """
    figures = {}
    for key, future in static_phase_error(corner, [(code, None) for code in INFO_CODES]).items():
        name = f"spe_code{key[0]}_ps"
        try:
            zeros = future.result()
            figures[name] = worst_ps({key: zeros})
        except Exception as error:
            print(f"{name} not measured, its run failed: {error}", flush=True)
            continue
        print_zeros(key, zeros)
    return figures


# ---------------------------------------------------------------- preset hold

def preset_deck(corner, code):
    """Preset, PFD and pump with cp_en low and fb at 2.4 times ref; taps in turn."""
    stop = len(TAP_ORDER) * PRESET_SEG
    ref_edges = list(np.arange(0.5e-9, stop, T_REF))
    fb_period = T_REF / FB_RATIO
    fb_edges = list(np.arange(0.7e-9, stop, fb_period))
    selects = []
    for bit in (0, 1):
        steps = [(k * PRESET_SEG, (tap >> bit) & 1) for k, tap in enumerate(TAP_ORDER)]
        selects.append(level_pwl(steps, EDGE))
    body = sim.DRIVER + f"""
Vdd vdd 0 {{vdd}}
Vref ref_src 0 {clock_pwl(ref_edges)}
Vfb fb_src 0 {clock_pwl(fb_edges, fb_period / 2)}
xdref ref_src ref vdd 0 bench_driver
xdfb fb_src fb vdd 0 bench_driver
{static_level("en", "en", 0)}{static_level("hold", "hold", 1)}
Vsel0 sel0_src 0 {selects[0]}
Vsel1 sel1_src 0 {selects[1]}
Rsel0 sel0_src sel0 1k
Rsel1 sel1_src sel1 1k
{static_inputs(code)}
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


def preset_hold(corner, code):
    """Worst distance from the nominal tap (a fraction of vdd) and worst settling time."""
    data = sim.run(corner, "preset", preset_deck(corner, code)).table("preset.dat")
    t, v = data["time"], data["v(vctrl)"]
    errors, settles = [], []
    for k, tap in enumerate(TAP_ORDER):
        target = TAPS[tap] * corner.vdd
        start, stop = k * PRESET_SEG, (k + 1) * PRESET_SEG
        tail = (t >= stop - 10e-9) & (t <= stop)
        errors.append(worst_magnitude(v[tail] - target))
        if k > 0:
            settles.append(settle_time(t, v, target, PRESET_TOL, start, stop))
    return worst_magnitude(errors), max(settles)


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
    codes = sorted(set(trimmed) | set(INFO_CODES))
    low, high = WINDOW[0] * corner.vdd, WINDOW[1] * corner.vdd

    leaks = leakage(corner, codes)
    inside = [current[(vctrl >= low - 1e-6) & (vctrl <= high + 1e-6)] for vctrl, current in leaks.values()]

    currents = pump_current(corner, codes)
    write_currents(corner, currents)
    design_unit = 0.5 * corner.vdd / (R_BIAS * corner.rfac) / UNIT_DIVISOR
    units = {code: np.interp(0.5 * corner.vdd, v, (u + d) / 2) / code for code, (v, u, d) in currents.items()}
    for code, (v, u, d) in currents.items():
        print(f"code {code}: Icp {units[code] * code * 1e6:.2f} uA at 0.5 vdd, "
              f"{(units[code] / design_unit - 1) * 100:+.2f}% from {code} units of {design_unit * 1e6:.4f} uA, "
              f"up/down mismatch {mismatch_pct(v, u, d, low, high):.3f}%", file=sys.stderr)

    keys = [(code, seed) for code in sorted(set(trimmed)) for seed in SEEDS]
    errors = {key: future.result() for key, future in static_phase_error(corner, keys).items()}
    preset_error, preset_settle = preset_hold(corner, trimmed[0])
    for key, zeros in errors.items():
        print_zeros(key, zeros)

    sim.print_figures({
        "spe_ps": worst_ps(errors),
        "mismatch_pct": max(mismatch_pct(v, u, d, low, high) for v, u, d in currents.values()),
        "leakage_na": worst_magnitude(np.concatenate(inside)) * 1e9,
        "unit_ua": np.mean(list(units.values())) * 1e6,
        "unit_error_pct": worst_magnitude([unit / design_unit - 1 for unit in units.values()]) * 100,
        "preset_error_mv": preset_error * 1e3,
        "preset_settle_ns": preset_settle * 1e9,
        "code_n12": trimmed[0],
        "code_n19": trimmed[1],
    })

    # Codes 7 and 63, nominal devices, only after the rows are out
    sim.report(information(corner))


if __name__ == "__main__":
    sim.main(bench)
