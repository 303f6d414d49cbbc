# ---------------------------------------------------------------------------
# loop_decks.py: decks of the loop bench's settling and core runs
# ---------------------------------------------------------------------------
import numpy as np

from benches import measure, sim
from benches.sim import static_level

F_REF      = 250e6
T_REF      = 1 / F_REF
EDGE_S     = 20e-12
START_S    = 1e-9        # ring start released
PHY_LOAD   = "100f"
CURVE_STEP = 0.025       # fraction of vdd between points of the fitted curve
TAP_SELECT = {0.35: (0, 0), 0.50: (1, 0), 0.60: (0, 1), 0.65: (1, 1)}    # vc_sel0, vc_sel1
PACE_RAMP_S = 20e-12
CLOCKS     = ("clk0", "clk90", "clk180", "clk270")


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def tap_levels(tap):
    """vc_sel0 and vc_sel1 of a preset tap."""
    if tap not in TAP_SELECT:
        raise sim.SimError(f"the preset has no {tap} vdd tap")
    return dict(zip(("vc_sel0", "vc_sel1"), TAP_SELECT[tap]))


def stepped_level(name, node, start, at):
    """A register output through 1 kohm that switches once, at time at."""
    low, high = ("{vdd}", "0") if start else ("0", "{vdd}")
    return f"V{name} {node}_src 0 pwl(0 {low} {at:.6g} {low} {at + EDGE_S:.6g} {high})\nR{name} {node}_src {node} 1k"


def clock_pwl(rising):
    """Reference source with 20 ps edges and half-period highs, rising at the given times."""
    points = ["0 0"]
    for time in rising:
        points += [f"{time:.6g} 0", f"{time + EDGE_S:.6g} {{vdd}}",
                   f"{time + T_REF / 2:.6g} {{vdd}}", f"{time + T_REF / 2 + EDGE_S:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def fitted_curve(curve, vdd):
    """pwl() arguments of f(vctrl) sampled from the measured curve, held flat past 0 and vdd."""
    fractions = np.arange(0, 1 + CURVE_STEP / 2, CURVE_STEP)
    volts = fractions * vdd
    hz = np.asarray(curve.frequency(volts), dtype=float)
    if not np.all(np.isfinite(hz)) or np.any(np.diff(hz) < 0):
        raise sim.SimError("fitted tuning curve is not finite and rising")
    points = [(-vdd, hz[0])] + list(zip(volts, hz)) + [(2 * vdd, hz[-1])]
    return ", ".join(f"{v:.5f},{f:.6e}" for v, f in points)


# ---------------------------------------------------------------- idle pump

def idle_pump_deck(corner, code, vctrl):
    """The bias and the pump at a code with up and down off, on a DC path that ends at vctrl."""
    points = measure.idle_path(corner.vdd, vctrl)
    return measure.path_deck(corner, f"loop bench: idle pump at code {code}", points, code, "idle.dat", "all")


# ---------------------------------------------------------------- settling run

def step_pacer(windows, period, name="pace", ramp=PACE_RAMP_S):
    """Elements that hold the time step near a tenth of period inside each (start, stop) window.

    They connect to nothing else. The truncation error of a capacitor
    whose voltage swings at period inside the windows, and stands still
    outside them, bounds the step. A quadrature pair keeps the bound
    where either one turns; the offset keeps the charge clear of zero.
    """
    if not windows:
        raise sim.SimError("no window for the step pacer")
    points = ["0 0"]
    for start, stop in windows:
        if start - ramp <= float(points[-1].split()[0]):
            raise sim.SimError("step pacer windows overlap or start before time zero")
        points += [f"{start - ramp:.7g} 0", f"{start:.7g} 1", f"{stop:.7g} 1", f"{stop + ramp:.7g} 0"]
    lines = [" ".join(points[i:i + 64]) for i in range(0, len(points), 64)]
    omega = 2 * np.pi / period
    body = [f"V{name} {name} 0 pwl(" + "\n+ ".join(lines) + ")"]
    for wave in ("sin", "cos"):
        body.append(f"B{name}_{wave} {name}_{wave} 0 v=2+v({name})*{wave}({omega:.7g}*time)")
        body.append(f"C{name}_{wave} {name}_{wave} 0 1p")
    return "\n".join(body)


def settling_deck(corner, n, code, curve, tap, ref_first, phase_start, hold_s, stop, step, pacers=()):
    """Transistor PFD, pump, bias, filter and preset around a behavioural ring and divider.

    step is the longest step. Each of pacers, (windows, period), keeps the
    steps short inside its windows.
    """
    body = [sim.DRIVER, "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    body.append(f"Vref ref_src 0 pulse(0 {{vdd}} {ref_first:.6g} {EDGE_S:g} {EDGE_S:g} "
                f"{T_REF / 2 - EDGE_S:.6g} {T_REF:.6g})")
    body.append("xref ref_src ref vbench 0 bench_driver")

    # sequencer outputs
    body.append(stepped_level("hold", "vc_hold", 1, hold_s))
    body.append(stepped_level("en", "cp_en", 0, hold_s))
    body += [static_level(name[3:], name, level) for name, level in tap_levels(tap).items()]
    body += [static_level(f"c{i}", f"c{i}", bit) for i, bit in enumerate(bits(code, 6))]

    # Ring and divider as a phase integrator. The phase is counted in fb
    # cycles on 1 pF, since a 1 F node next to femtofarad nodes leaves the
    # matrix too ill-conditioned for the solver.
    body.append(f"Bphase 0 phase i=1e-12*pwl(v(vctrl), {fitted_curve(curve, corner.vdd)})/{n}")
    body.append("Cphase phase 0 1p")
    body.append("Bfb fb_ideal 0 v={vdd}*(0.5+0.5*tanh(8*sin(6.283185307*v(phase))))")
    body.append("xfb fb_ideal fb vbench 0 bench_driver")

    body.append("xpfd ref fb cp_en up upb dn dnb vdd 0 pfd")
    body.append("xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd 0 cp")
    body.append("xbias ibias vdd 0 cp_bias")
    body.append("xlpf vctrl cfilt 0 lpf")
    body.append("xpre vctrl cfilt vc_sel0 vc_sel1 vc_hold vdd 0 preset")
    body += [f"cw_{net} {net} 0 {{1f*wire_scale}}"
             for net in ("fb", "ref", "up", "upb", "dn", "dnb", "ibias", "cfilt", "vctrl")]
    body += [step_pacer(windows, period, f"pace{i}") for i, (windows, period) in enumerate(pacers)]

    # The run starts from an operating point with the filter at the tap
    # that the preset holds, so the bias, which takes about 100 ns to start
    # from zero, is settled.
    # A truncation tolerance of 2 makes the step control follow the PFD's
    # reset. At the default of 7 the steps run through it at full length
    # and Newton stalls there. Gear, since trap leaves the devices' inner
    # nodes ringing from step to step, and under the pacers' changing steps
    # trap stalled within 61 ns where gear ran through (N = 19, tt).
    start = tap * corner.vdd
    body.append(f".ic v(vctrl)={start:.5f} v(cfilt)={start:.5f} v(phase)={phase_start:.6f}")
    body.append(f"""
.options method=gear trtol=2
.save v(ref) v(fb) v(vctrl) v(cfilt)
.control
tran 1p {stop:.6g} 0 {step:.3g}
set wr_vecnames
set wr_singlescale
wrdata settle.dat v(ref) v(fb) v(vctrl) v(cfilt)
.endc
""")
    return sim.deck(corner, f"loop bench: settling run at N = {n}", "\n".join(body))


# ---------------------------------------------------------------- whole core

def core_deck(corner, n, band, code, vctrl, ref_rising, cp_en_at, stop, step,
              state=None, hold=False, keep_from=None, tap=0.50, progress=None):
    """The whole transistor core at a band and code, the filter at vctrl.

    Without a state the core powers up from zero. With one, every node
    starts at its level there and the ring runs on from it. With cp_en_at
    None the pump stays off; with hold set the preset holds the tap until
    cp_en rises, or throughout. keep_from writes every node from that time on.
    With progress (seconds) the run appends its simulated time to
    progress.txt at each multiple of it.
    """
    body = [sim.DRIVER, "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    body.append(f"Vref ref_src 0 {clock_pwl(ref_rising)}")
    body.append("xref ref_src ref vbench 0 bench_driver")
    if cp_en_at is None:
        body.append(static_level("en", "cp_en", 0))
    else:
        body.append(stepped_level("en", "cp_en", 0, cp_en_at))
    if state is None:
        body.append(f"Vstart start_src 0 pwl(0 {{vdd}} {START_S:g} {{vdd}} {START_S + EDGE_S:g} 0)")
    else:
        body.append("Vstart start_src 0 0")
    body.append("xstart start_src start vbench 0 bench_driver")
    body += [static_level(f"b{i}", f"b{i}", bit) for i, bit in enumerate(bits(band, 5))]
    body += [static_level(f"c{i}", f"c{i}", bit) for i, bit in enumerate(bits(code, 6))]
    body += [static_level(f"n{i}", f"n{i}", bit) for i, bit in enumerate(bits(n, 5))]
    if hold and cp_en_at is not None:
        body.append(stepped_level("hold", "vc_hold", 1, cp_en_at))
    else:
        body.append(static_level("hold", "vc_hold", int(hold)))
    levels = dict(tap_levels(tap), bs_run=0, bs_trim=0)
    body += [static_level(name, name, level) for name, level in levels.items()]
    body.append(
        "xcore ref clk0 clk90 clk180 clk270 fb vctrl b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 n0 n1 n2 n3 n4\n"
        "+ cp_en vc_hold vc_sel0 vc_sel1 start bs_run bs_trim bs_dec vdd 0 qpll_core")
    body += [f"Cphy_{clock} {clock} 0 {PHY_LOAD}" for clock in CLOCKS]

    # Powering up skips the operating point, which does not converge for
    # the latching ring and dynamic divider. A run from a state solves it
    # with every node held, so the devices' inner nodes agree with it.
    levels = dict(state or {})
    levels.update({"vctrl": vctrl, "xcore.cfilt": vctrl})
    body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in chunk)
             for chunk in chunks(sorted(levels.items()), 8)]
    saved = "all" if keep_from is not None else "v(ref) v(fb) v(clk0) v(vctrl) v(xcore.cfilt) i(vdd)"
    begin = 0 if keep_from is None else keep_from
    tran = f"tran 1p {stop:.6g} {begin:.6g} {step:.3g}{' uic' if state is None else ''}"
    if progress:
        tran = progress_steps(tran, progress, stop)
    body.append(f"""
.options method=trap
.save {saved}
.control
{tran}
set wr_vecnames
set wr_singlescale
wrdata core.dat {saved}
.endc
""")
    return sim.deck(corner, f"loop bench: core at N = {n}", "\n".join(body),
                    blocks=["vco", "vco_load", "divider", "bandsel", "core"])


def progress_steps(tran, every, stop):
    """The tran command split at breakpoints, each appending the time reached to progress.txt."""
    lines = []
    marks = np.arange(every, stop, every)
    for i, mark in enumerate(marks):
        lines.append(f"stop when time > {mark:.6g}")
        lines.append(tran if i == 0 else "resume")
        lines.append(f"echo {mark:.6g} {stop:.6g} >> progress.txt")
        lines.append("delete all")
    lines.append(tran if marks.size == 0 else "resume")
    lines.append(f"echo {stop:.6g} {stop:.6g} >> progress.txt")
    return "\n".join(lines)


def chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]
