# ---------------------------------------------------------------------------
# measure.py: block measurements that feed the phase-domain model
# ---------------------------------------------------------------------------
import concurrent.futures
import re
import sys
import threading
from dataclasses import dataclass, field

import numpy as np

from benches import sim, waves
from benches.sim import static_level
from model import calibration, loop, timedomain, tuning

WORKERS         = 2
PHASES          = ("ph0", "ph45", "ph90", "ph135", "ph180", "ph225", "ph270", "ph315")
RUNNING         = {"ph0": 0, "ph180": 1, "ph45": 0, "ph225": 1, "ph90": 1, "ph270": 0, "ph135": 1, "ph315": 0}
PHY_LOAD        = "100f"

# Stepped control voltage: each level held for whole ring cycles, the
# first cycle after a step left out
SETTLE_CYCLES   = 1
MEASURED_CYCLES = 2
STEPS_PER_CYCLE = 50
RAMP            = 0.1e-9
RETRIES         = 2

# Ring frequency law fitted on the first ring at tt, used only to size each
# run's levels and time step: f = F_BAND0 g(fraction) / (1 + BANK_SLOPE band)
F_BAND0         = 7.0e9
BANK_SLOPE      = 0.097
SHAPE           = ((0.0, 0.5, 1.0), (0.94, 1.0, 1.24))
MARGIN_COLD     = 0.5   # before the corner's first run
MARGIN          = 0.12  # scaled from the nearest band measured
MARGIN_OWN      = 0.08  # scaled from the band's own nearest point

# Each N's band from 0 to vdd, and its lock point unless a point lies within LOCK_SPAN
CURVE           = (0.0, 0.35, 0.5, 0.65, 1.0)
LOCK_SPAN       = 0.01
PUMP_SWEEP      = (0.2, 0.8)   # vctrl swept, fractions of vdd
PUMP_POINTS     = 25
PUMP_PATH       = (60, 12, 20)  # path points: supply ramp, move to the first vctrl, change to down
LOAD_HZ         = 100e6


class MeasureError(sim.SimError):
    pass


# ---------------------------------------------------------------- filter

def spice_number(text):
    """A SPICE value with its scale suffix (12k, 8.8p, 200f, 1meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\s*", text, re.IGNORECASE)
    if not match:
        raise MeasureError(f"not a SPICE value: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}
    return float(match.group(1)) * scale[(match.group(2) or "").lower() or None]


def element_value(expression, corner):
    """An element value such as '{ 12k*rfac }' at the corner."""
    text = expression.strip().strip("{}").strip()
    factors = {"rfac": corner.rfac, "cfac": corner.cfac, "wire_scale": corner.wire_scale}
    value = 1.0
    for term in text.split("*"):
        term = term.strip()
        value *= factors[term] if term in factors else spice_number(term)
    return value


def filter_values(corner):
    """R, C1 and C2 of the lpf cell in the corner's netlist, wires included."""
    text = corner.netlist.read_text()
    body = re.search(r"^\.subckt\s+lpf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError("no lpf cell in the corner's netlist")
    vctrl, middle, ground = body.group(1), body.group(2), body.group(3)
    resistance, c1, c2 = [], [], []
    for line in body.group(4).splitlines():
        parts = line.split(None, 3)
        if len(parts) < 4 or parts[0][0].lower() not in "rc":
            continue
        nodes = {parts[1], parts[2]}
        value = element_value(parts[3], corner)
        if parts[0][0].lower() == "r" and nodes == {vctrl, middle}:
            resistance.append(value)
        elif parts[0][0].lower() == "c" and nodes == {middle, ground}:
            c1.append(value)
        elif parts[0][0].lower() == "c" and nodes == {vctrl, ground}:
            c2.append(value)
    if len(resistance) != 1 or not c1 or not c2:
        raise MeasureError("lpf cell is not one R in series with C1 and C2 in shunt")
    return resistance[0], sum(c1), sum(c2)


def load_deck(corner, code, analysis, ramped=False, nodeset=""):
    """Every block on vctrl but the filter, idle, at mid-rail, for one analysis.

    Ramped, the supply follows v(path) from 0 V and every fixed level follows
    the supply, for a DC path to the operating point.
    """
    def level(name, node, fraction):
        if ramped:
            return f"B{name} {node} 0 V = {fraction:g}*v(vdd)"
        return f"V{name} {node} 0 {{{fraction:g}*vdd}}"

    body = [sim.DRIVER, "Vpath path 0 1\nBdd vdd 0 V = {vdd}*v(path)" if ramped else "Vdd vdd 0 {vdd}"]
    idle = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0, "sel0": 0, "sel1": 0}
    for node, high in idle.items():
        body.append(f"{level(node, node + '_src', high)}\nxd{node} {node}_src {node} vdd 0 bench_driver")
    for i in range(6):
        body.append(f"{level(f'c{i}', f'c{i}_src', (code >> i) & 1)}\nxdc{i} c{i}_src c{i} vdd 0 bench_driver")
    body.append("xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd 0 cp")
    body.append("xbias ibias vdd 0 cp_bias")
    body.append("xpre vctrl cfilt sel0 sel1 hold vdd 0 preset")
    body.append(level("cfilt", "cfilt", 0.5))

    # Ring stages held in one static state: their control devices load
    # vctrl as they would at a point of the cycle, which is an estimate.
    body.append(level("high", "high", 1))
    for k in range(4):
        body.append(f"xstage{k} high 0 out{k}p out{k}n vctrl vdd 0 ring_stage")
    body.append("Cw_vctrl vctrl 0 {1f*wire_scale}")
    body.append("Bctrl vctrl 0 V = 0.5*v(vdd)" if ramped else "Vctrl vctrl 0 dc {0.5*vdd} ac 1")
    options = PATH_OPTIONS if ramped else ".options rshunt=1e9\n"
    body.append(f"""
{options}{nodeset}
.control
set wr_vecnames
set wr_singlescale
{analysis}
.endc
""")
    return sim.deck(corner, "measure: blocks on vctrl, filter excluded", "\n".join(body))


def vctrl_load(corner, code=32):
    """Capacitance that the pump, the preset, the ring and the wire add to C2.

    An op in ngspice always starts cold, which met a singular matrix in the
    pump at ff, 110 C and 0.665 V. The AC run starts from the node voltages
    at the end of a DC path from a 0 V supply instead.
    """
    path = load_deck(corner, code, "dc vpath 0 1 0.02\nwrdata path.dat all", ramped=True)
    nodeset = sim.path_nodeset(sim.run(corner, "vctrl_path", path).table("path.dat"))
    analysis = (f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}\n"
                f"let load = -imag(i(vctrl)) / (2 * pi * {LOAD_HZ:g})\nprint load")
    result = sim.run(corner, "vctrl_load", load_deck(corner, code, analysis, nodeset=nodeset), expect=("load",))
    load = result.values["load"]
    if not 0 < load < 1e-12:
        raise MeasureError(f"vctrl load of {load:g} F is not a few fF")
    return load


def loop_filter(corner):
    """The filter of every model run: the lpf cell's R, C1 and C2, with the vctrl load on C2."""
    r, c1, c2 = filter_values(corner)
    load = vctrl_load(corner)
    print(f"filter R {r / 1e3:.3f} kohm, C1 {c1 * 1e12:.4f} pF, C2 {(c2 + load) * 1e15:.2f} fF "
          f"with {load * 1e15:.2f} fF of vctrl load", file=sys.stderr)
    return timedomain.Filter(r, c1, c2 + load)


# ---------------------------------------------------------------- oscillator

def estimate_hz(band, fraction, scale=1.0):
    shape = np.interp(fraction, *SHAPE)
    return scale * F_BAND0 * shape / (1 + BANK_SLOPE * band)


def corner_shape(done):
    """Frequency against the fraction of vdd over the frequency at mid-rail.

    Taken from the corner's bands measured from 0 to vdd once there is one,
    else the first ring's law, and whether it was learned.
    """
    ratios = {}
    for (band, fraction), hz in done.items():
        middle = done.get((band, 0.5))
        if middle:
            ratios.setdefault(fraction, []).append(hz / middle)
    if 0.0 in ratios and 1.0 in ratios and len(ratios) >= 3:
        fractions = sorted(ratios)
        return (fractions, [float(np.median(ratios[f])) for f in fractions]), True
    return SHAPE, False


def schedule(estimates, margin):
    """Start time of each level from its estimated frequency.

    Each level lasts one cycle more than the settling and measured cycles at
    the slowest frequency the margin allows, so that it holds their edges
    whatever the phase.
    """
    starts = [0.0]
    for hz in estimates:
        starts.append(starts[-1] + RAMP + (SETTLE_CYCLES + MEASURED_CYCLES + 1.2) / (hz * (1 - margin)))
    return starts


def vctrl_pwl(fractions, starts, vdd):
    points = [f"0 {fractions[0] * vdd:.5f}"]
    for k in range(1, len(fractions)):
        points += [f"{starts[k]:.5e} {fractions[k - 1] * vdd:.5f}",
                   f"{starts[k] + RAMP:.5e} {fractions[k] * vdd:.5f}"]
    return "pwl(" + " ".join(points) + ")"


def oscillator_deck(corner, band, fractions, starts, step):
    """The loaded ring at one band, its control stepped through the fractions of vdd."""
    body = [sim.DRIVER, "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    body += [static_level(f"b{i}", f"b{i}", (band >> i) & 1) for i in range(calibration.BAND_BITS)]
    body.append(f"Vctrl vctrl_src 0 {vctrl_pwl(fractions, starts, corner.vdd)}\nRctrl vctrl_src vctrl 1k")
    body.append("Vstart start_src 0 0\nxstart start_src start vbench 0 bench_driver")
    body.append(f"xvco vctrl b0 b1 b2 b3 b4 start {' '.join(PHASES)} vdd 0 vco")
    body.append(f"xload {' '.join(PHASES)} clk0 clk90 clk180 clk270 fdiv vdd 0 vco_load")
    body += [f"Cphy_{phase} {phase} 0 {PHY_LOAD}" for phase in ("clk0", "clk90", "clk180", "clk270")]
    body.append("xdiv fdiv div_out 0 div_modout 0 vdd 0 tspc23")
    levels = " ".join(f"v({name})={corner.vdd * RUNNING[name]:.4g}" for name in PHASES)
    body.append(f".ic {levels} v(vctrl)={fractions[0] * corner.vdd:.5f}")

    # The run skips the operating point, since a first Newton pass of the
    # latching ring with idle band switches can be singular.
    body.append(f"""
.options method=trap
.save v(ph0)
.control
tran {step:.4g} {starts[-1]:.5e} 0 {step:.4g} uic
set wr_vecnames
set wr_singlescale
wrdata ring.dat v(ph0)
.endc
""")
    return sim.deck(corner, f"measure: ring at band {band}", "\n".join(body), blocks=["vco", "vco_load"])


def level_frequencies(t, v, vdd, starts):
    """Mean frequency over each held level, the first cycle after each step left out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = waves.crossings(t, v, vdd / 2, "rise")
    if v.max() < 0.8 * vdd or v.min() > 0.2 * vdd:
        raise MeasureError("ring node does not swing rail to rail")
    hz = []
    for k in range(len(starts) - 1):
        inside = edges[(edges >= starts[k] + RAMP) & (edges <= starts[k + 1])][SETTLE_CYCLES:]
        if inside.size < MEASURED_CYCLES + 1:
            raise MeasureError(f"level {k}: {inside.size} rising edges after settling, "
                               f"{MEASURED_CYCLES + 1} needed")
        hz.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(hz)


# ---------------------------------------------------------------- pump

def switch_levels(vdd, up=False, down=False):
    """Levels of up, upb, dn and dnb with each switch on or off."""
    return (vdd if up else 0, 0 if up else vdd, vdd if down else 0, 0 if down else vdd)


def powered_path(vdd, moves):
    """Breakpoints (point, supply, vctrl, (up, upb, dn, dnb)) of a DC path of the pump, in volts.

    The supply ramps from 0 V with the switches off and vctrl at half the
    supply. Each of moves, (points, vctrl, switch levels), then runs on
    from the breakpoint before it.
    """
    points = [(0, 0, 0, (0, 0, 0, 0)), (PUMP_PATH[0], vdd, vdd / 2, switch_levels(vdd))]
    for count, vctrl, levels in moves:
        points.append((points[-1][0] + count, vdd, vctrl, levels))
    return points


def pump_path(vdd):
    """The pump sweep's path, with the first points of its up and down sweeps.

    vctrl moves to the sweep's start as up turns on, the up sweep runs,
    vctrl returns as the switches change over to down, and the down sweep
    runs.
    """
    _, entry, change = PUMP_PATH
    low, high = (fraction * vdd for fraction in PUMP_SWEEP)
    up_on, down_on = switch_levels(vdd, up=True), switch_levels(vdd, down=True)
    sweep = PUMP_POINTS - 1
    points = powered_path(vdd, [(entry, low, up_on), (sweep, high, up_on), (change, low, down_on), (sweep, high, down_on)])
    return points, points[2][0], points[4][0]


def idle_path(vdd, vctrl):
    """The path to the idle pump: both switches off, vctrl moved from half the supply to vctrl."""
    return powered_path(vdd, [(PUMP_PATH[1], vctrl, switch_levels(vdd))])


# Each point of a path starts from the last, from a 0 V supply, so stepping
# is off and a point that fails voids the run.
PATH_OPTIONS = ".options vntol=1e-5 rshunt=1e12 gminsteps=0 srcsteps=0\n"


def path_pwl(points, column):
    return "pwl(v(path), " + ", ".join(f"{point}, {volts:.6g}" for point, volts in zip(points, column)) + ")"


def path_deck(corner, title, points, code, data, saved):
    """The pump and its bias at a code, along one DC path through points, written to data.

    Every dc or op command starts from a cold operating point, and its gmin
    or source stepping met a singular matrix at some codes and corners,
    whichever control voltage it started at. The one sweep below starts
    with the supply at 0 V, where the operating point is trivial, and each
    point starts from the last, so no stepping is needed. The switch levels
    come through 1 kohm.
    """
    index = [point for point, _, _, _ in points]
    body = [sim.DRIVER, "Vpath path 0 0",
            f"Bdd vdd 0 V = {path_pwl(index, [supply for _, supply, _, _ in points])}",
            f"Bctrl vctrl 0 V = {path_pwl(index, [vctrl for _, _, vctrl, _ in points])}"]
    for k, node in enumerate(("up", "upb", "dn", "dnb")):
        body.append(f"B{node} {node}_src 0 V = {path_pwl(index, [levels[k] for _, _, _, levels in points])}\n"
                    f"R{node} {node}_src {node} 1k")
    for i in range(6):
        body.append(f"Bc{i} c{i}_src 0 V = {'v(vdd)' if (code >> i) & 1 else '0'}\n"
                    f"xdc{i} c{i}_src c{i} vdd 0 bench_driver")
    body.append("xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vpump vdd 0 cp")
    body.append("xbias ibias vdd 0 cp_bias")
    body.append("Vmeter vpump vctrl 0")
    body += [f"Cw_{net} {net} 0 {{1f*wire_scale}}" for net in ("up", "upb", "dn", "dnb", "ibias", "vctrl")]
    body.append(f"""
.options vntol=1e-5 rshunt=1e12
.control
set wr_vecnames
set wr_singlescale
dc vpath 0 {index[-1]} 1
wrdata {data} {saved}
.endc
""")
    return sim.deck(corner, title, "\n".join(body))


def pump_deck(corner, code):
    """The pump at a code, up and then down held on, vctrl swept, all on one DC path."""
    points, _, _ = pump_path(corner.vdd)
    return path_deck(corner, f"measure: pump currents at code {code}", points, code, "pump.dat", "v(vctrl) i(vmeter)")


def pump_curve(table, vdd):
    """Up and down currents on the sweep's points of the path, both positive."""
    _, up_first, down_first = pump_path(vdd)
    rows = down_first + PUMP_POINTS
    path = [name for name in table if name not in ("v(vctrl)", "i(vmeter)")]
    if len(path) != 1 or "v(vctrl)" not in table or "i(vmeter)" not in table:
        raise MeasureError("pump sweep: columns " + ", ".join(table) + " instead of the path, v(vctrl) and i(vmeter)")
    if table[path[0]].size != rows or not np.allclose(table[path[0]], np.arange(rows), atol=1e-6):
        raise MeasureError(f"pump sweep: {table[path[0]].size} path points, 0 to {rows - 1} expected")
    up_rows = slice(up_first, up_first + PUMP_POINTS)
    down_rows = slice(down_first, down_first + PUMP_POINTS)
    vctrl = table["v(vctrl)"][up_rows]
    expected = np.linspace(PUMP_SWEEP[0] * vdd, PUMP_SWEEP[1] * vdd, PUMP_POINTS)
    if not (np.allclose(vctrl, expected, atol=1e-6) and np.allclose(table["v(vctrl)"][down_rows], expected, atol=1e-6)):
        raise MeasureError("pump sweep: vctrl off the sweep's points")
    return tuning.PumpCurve(expected, table["i(vmeter)"][up_rows], -table["i(vmeter)"][down_rows])


# ---------------------------------------------------------------- results

@dataclass
class Calibration:
    n: int
    error: float
    band: int
    code: int
    counts: tuple
    decisions: list
    frequencies: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)


@dataclass
class BandCurve:
    band: int
    n: int
    curve: tuning.TuningCurve
    lock_vctrl: float
    sources: tuple


@dataclass
class Pump:
    code: int
    curve: tuning.PumpCurve
    sources: tuple


class Blocks:
    """Measurements of one corner, each run once in this process."""

    def __init__(self, corner, workers=WORKERS):
        self.corner = corner
        self.workers = workers
        self.lock = threading.Lock()
        self.ring = {}
        self.pumps = {}
        self.steps = {}

    def shared(self, table, key, work):
        """work() once for key, other threads waiting for its result."""
        with self.lock:
            owner = key not in table
            if owner:
                table[key] = concurrent.futures.Future()
        if owner:
            try:
                table[key].set_result(work())
            except Exception as error:
                table[key].set_exception(error)
                raise
        return table[key].result()

    # ------------------------------------------------------------ ring

    def estimates(self, band, fractions):
        """Expected frequency at each level and the margin it needs.

        A band already measured is scaled from its own nearest point, another
        one from the nearest band measured by the bank law.
        """
        with self.lock:
            done = {key: future.result()[0] for key, future in self.ring.items()
                    if future.done() and future.exception() is None}
        own = {fraction: hz for (other, fraction), hz in done.items() if other == band}
        if own:
            table, learned = corner_shape(done)
            shape = lambda fraction: np.interp(fraction, *table)
            nearest = [min(own, key=lambda known: abs(known - f)) for f in fractions]
            return [own[k] * shape(f) / shape(k) for k, f in zip(nearest, fractions)], \
                MARGIN_OWN if learned else MARGIN
        if done:
            nearest = min({other for other, _ in done}, key=lambda other: abs(other - band))
            scale = float(np.median([hz / estimate_hz(other, f) for (other, f), hz in done.items()
                                     if other == nearest]))
            return [estimate_hz(band, f, scale) for f in fractions], MARGIN
        return [estimate_hz(band, f) for f in fractions], MARGIN_COLD

    def band_step(self, band):
        """One time step for every run of a band, 50 steps to a cycle at the upper trim tap.

        Trap at 50 steps a cycle read band 10 about 0.2% slower than at 200
        steps in a tt run of this deck (schematic), so points of one band
        taken at different steps would bend its local slope.
        """
        estimate, _ = self.estimates(band, [calibration.TRIM_TAPS[1]])
        with self.lock:
            return self.steps.setdefault(band, 1 / (STEPS_PER_CYCLE * estimate[0]))

    def run_ring(self, band, fractions):
        name = f"ring_b{band:02d}_" + "_".join(f"{round(1000 * f):04d}" for f in fractions)
        estimates, margin = self.estimates(band, fractions)
        step = self.band_step(band)
        for attempt in range(2):
            starts = schedule(estimates, margin)
            result = self.run_stepped(name, band, fractions, starts, step)
            table = result.table("ring.dat")
            try:
                return level_frequencies(table["time"], table["v(ph0)"], self.corner.vdd, starts), name
            except waves.WaveError as error:
                raise MeasureError(f"{name}: {error}") from None
            except MeasureError as error:
                # A level too short for its cycles is run again with the wide margin
                if attempt or margin == MARGIN_COLD:
                    raise MeasureError(f"{name}: {error}") from None
                margin = MARGIN_COLD

    def run_stepped(self, name, band, fractions, starts, step):
        for retry in range(RETRIES + 1):
            try:
                return sim.run(self.corner, name, oscillator_deck(self.corner, band, fractions, starts, step))
            except sim.SimError:
                log = self.corner.workdir / name / f"{name}.log"
                stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
                if not stalled or retry == RETRIES:
                    raise

                # The gate-current model can stall Newton at a large step,
                # and the failure moves or vanishes with the step.
                step /= 2

    def frequencies(self, band, fractions):
        """Frequency (Hz) and source run of the band at each fraction of vdd."""
        keys = [(band, round(float(f), 4)) for f in fractions]
        owned = []
        with self.lock:
            for key in keys:
                if key not in self.ring:
                    self.ring[key] = concurrent.futures.Future()
                    owned.append(key)
        if owned:
            try:
                hz, name = self.run_ring(band, [key[1] for key in owned])
                for key, value in zip(owned, hz):
                    self.ring[key].set_result((float(value), name))
            except Exception as error:
                for key in owned:
                    self.ring[key].set_exception(error)
                raise
        return [self.ring[key].result() for key in keys]

    def frequency(self, band, fraction):
        return self.frequencies(band, [fraction])[0][0]

    def measured_curve(self, band):
        """Every point measured so far on the band, as a tuning curve."""
        with self.lock:
            keys = sorted(key for key in self.ring if key[0] == band and self.ring[key].done())
        points = [(fraction, *self.ring[(band, fraction)].result()) for _, fraction in keys]
        vctrl = [fraction * self.corner.vdd for fraction, _, _ in points]
        curve = tuning.TuningCurve(vctrl, [hz for _, hz, _ in points])
        return curve, tuple(sorted({name for _, _, name in points}))

    def band_curve(self, band, n):
        """The band from 0 to vdd, with a point at N's lock point."""
        self.frequencies(band, CURVE)
        curve, _ = self.measured_curve(band)
        target = n * calibration.F_REF
        try:
            lock = curve.control_at(target) / self.corner.vdd
        except tuning.CurveError as error:
            raise MeasureError(f"N {n}, band {band}: {error}") from None
        # The lock point's own run is left out when a point lies close enough
        if np.min(np.abs(curve.vctrl / self.corner.vdd - lock)) > LOCK_SPAN:
            self.frequencies(band, [round(lock, 4)])
        curve, sources = self.measured_curve(band)
        return BandCurve(band, n, curve, curve.control_at(target), sources)

    # ------------------------------------------------------------ pump

    def pump(self, code):
        def work():
            name = f"pump_c{code:02d}"
            result = sim.run(self.corner, name, pump_deck(self.corner, code))
            try:
                curve = pump_curve(result.table("pump.dat"), self.corner.vdd)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
            return Pump(code, curve, (name,))
        return self.shared(self.pumps, code, work)

    # ------------------------------------------------------------ calibration

    def calibrate(self, n, error=0.0, k=None):
        """Band search, its check and the gain trim on this corner's ring runs."""
        k = loop.TRIM_CONSTANT if k is None else k
        target = n * calibration.F_REF
        decisions = []

        def faster(band, tap):
            decision = calibration.table_decision(self.frequency, target, error)(band, tap)
            decisions.append((band, tap, decision))
            return decision

        try:
            band = calibration.search_band(faster)
            measured = self.frequencies(band, calibration.TRIM_TAPS)
            counts = tuple(calibration.trim_count(hz) for hz, _ in measured)
            code = calibration.trim_code(counts[0], counts[1], n, k)
        except calibration.CalibrationError as failure:
            visited = ", ".join(f"band {b} {'fast' if d else 'slow'} at {t:.2f} vdd" for b, t, d in decisions)
            raise calibration.CalibrationError(f"N {n}, detector error {error:+.1%}: {failure} ({visited})") from None
        result = Calibration(n, error, band, code, counts, decisions)
        points = [(visited, tap) for visited, tap, _ in decisions]
        points += [(band, tap) for tap in calibration.TRIM_TAPS]
        for visited, tap in points:
            result.frequencies[(visited, tap)], result.sources[(visited, tap)] = \
                self.frequencies(visited, [tap])[0]
        return result

    def map(self, function, items):
        """function over items, with at most the pool's ngspice runs at once."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(function, items))


def calibrate(corner, n, error=0.0, blocks=None):
    """Band, code and counts that the calibration rules pick at this corner."""
    return (blocks or Blocks(corner)).calibrate(n, error)
