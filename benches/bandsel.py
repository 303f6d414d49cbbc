# ---------------------------------------------------------------------------
# bandsel.py: band detector flip point, pump mismatch and slow bands
# ---------------------------------------------------------------------------
import dataclasses
import math
import re

import numpy as np

from benches import sim, waves

# ---------------------------------------------------------------- stimulus

REF_PERIOD   = 4e-9
REF_DELAY    = 0.5e-9      # first ref rising edge
RUN_DELAY    = 0.1e-9      # run and trim follow a ref edge, as from the logic's flops
FB_DELAY     = 1.3e-9
EDGE         = 15e-12
SEEDS        = (1, 2, 3, 4, 5)

# The default charge tolerance (10 fC) lies far above this kit's node
# charges, so the step was left to the maximum step alone, and a step grown
# past 10 ps across a comparator edge stalled ngspice. At 0.01 fC the
# truncation error sets the step.
CHARGE_TOL   = "1e-17"
STEP_MAX     = "100p"

# Some runs still stall (1 in 67 at tt, 8 in 76 at ss, schematic), mostly
# where the decision latch switches slowly in a trim. They are run again at a
# tenth of the charge tolerance, then at a 20 ps maximum step, and last as the
# step was set before, which has never stalled and costs three times as much.
RETRIES      = (("1e-18", STEP_MAX), (CHARGE_TOL, "20p"), (None, "5p"))

# ---------------------------------------------------------------- search

RESOLUTION   = 0.05        # half width of the final bracket, percent
SPAN_PCT     = 3.0         # flip point searched in -SPAN_PCT..+SPAN_PCT
TRIM_CYCLES  = 32
TRIM_FB_RATIO = 1.3        # fb period during the trim; the detector trims on ref alone
TRIM_KEPT    = 0.1e-9      # end of the trim run kept in its output
SLOW_RATIOS  = (1.8, 0.6)

# ---------------------------------------------------------------- planted mismatch

# Pumps A and B are steered into both capacitors alike, so a mismatch between
# them changes nothing. The 5% goes on va's steering switch, the one pump
# device that carries one capacitor's charge alone. Planted at 20% (tt, seed
# 1, each copy trimmed on its own netlist), the switch moved the flip point by
# +0.20%, the clear devices by 0 and -0.05%, and the comparator's input pair
# by -0.05% once the offset trim had taken it out. A capacitor moves it one
# for one (-15.8% at 20%), a ratio error of the capacitors, not of the pump.
PLANT_CELL   = "bs_pump"
PLANT_DEVICE = "N5"
PLANT_SCALE  = 1.05

# ---------------------------------------------------------------- run ends

FB_GUARD     = 0.5e-9      # fb edge this close after the ref window may be missed
STOP_MARGIN  = 1.0e-9      # comparator and latch after the fb window

PROBES = ["v(dec)", "v(x1.fdone)", "v(x1.xcomp.clk)", "v(x1.va)", "v(x1.vb)",
          "v(x1.xcomp.vtp)", "v(x1.xcomp.vtn)", "v(x1.xcomp.ts)"]
SOURCES = {"rsrc", "fsrc", "nsrc", "tsrc", "vdd"}


class DecisionError(sim.SimError):
    pass


@dataclasses.dataclass
class Sample:
    """One decision run: period difference (percent), input difference (V), decision."""
    difference_pct: float
    input_v: float
    fast: bool


# ---------------------------------------------------------------- measurement

def final_level(table, name):
    if name not in table or len(table[name]) == 0:
        raise DecisionError(f"no {name} in the run's table")
    value = float(table[name][-1])
    if not np.isfinite(value):
        raise DecisionError(f"{name} at the end of the run is not a number")
    return value


def comparator_fired(table, vdd):
    return final_level(table, "v(x1.fdone)") >= 0.8 * vdd


def read_decision(table, vdd, fired=True):
    """Decision at the end of a run: True for fast (fb period shorter).

    The level must be clean, and the comparator must have fired when fired is set.
    """
    dec = final_level(table, "v(dec)")
    done = final_level(table, "v(x1.fdone)")
    if fired and not comparator_fired(table, vdd):
        raise DecisionError(f"comparator never fired (fdone {done:.3f} V)")
    if 0.2 * vdd < dec < 0.8 * vdd:
        raise DecisionError(f"decision is not a logic level ({dec:.3f} V)")
    return dec > 0.5 * vdd


def input_difference(table, vdd, start):
    """va minus vb as the comparator's clock rises after start, before its kickback reaches the inputs."""
    for name in ("time", "v(x1.xcomp.clk)", "v(x1.va)", "v(x1.vb)"):
        if name not in table or len(table[name]) == 0:
            raise DecisionError(f"no {name} in the run's table")
    t = table["time"]
    difference = table["v(x1.va)"] - table["v(x1.vb)"]
    if not np.all(np.isfinite(difference)):
        raise DecisionError("input difference holds a non-finite sample")
    try:
        edges = waves.crossings(t, table["v(x1.xcomp.clk)"], vdd / 2, "rise")
    except waves.WaveError as error:
        raise DecisionError(str(error)) from None
    edges = edges[edges > start]
    if edges.size != 1:
        raise DecisionError(f"comparator clock rose {edges.size} times after {start:g} s, not once")
    return float(np.interp(edges[0], t, difference))


def difference_line(samples):
    """Slope and intercept of the input difference over the period difference.

    A longer fb period leaves more charge on vb, so the slope must be negative.
    """
    points = [(s.difference_pct, s.input_v) for s in samples]
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise DecisionError("need two finite input differences to interpolate")
    x, y = np.array(points).T
    if np.ptp(x) <= 0:
        raise DecisionError("input differences taken at one period difference only")
    slope, intercept = np.polyfit(x, y, 1)
    if not slope < 0:
        raise DecisionError(f"input difference rises with the fb period ({slope * 1e3:+.3f} mV/%): inputs swapped")
    return slope, intercept


def bracket(samples):
    """Highest period difference read fast and lowest read slow (None where there is none)."""
    fast = [s.difference_pct for s in samples if s.fast]
    slow = [s.difference_pct for s in samples if not s.fast]
    low = max(fast) if fast else None
    high = min(slow) if slow else None
    if low is not None and high is not None and low >= high:
        raise DecisionError(f"decision reads fast at {low:+.3f}% but slow at {high:+.3f}%")
    return low, high


def flip_point(decide, start=0.0, resolution=RESOLUTION, span=SPAN_PCT):
    """Period difference (percent) at which the decision turns slow, and the input difference there.

    decide maps a period difference to a Sample. The first decision is taken at
    start, and the search walks from it towards the flip point, two
    resolutions a step and doubling the stride from the third step on. Once it
    has a decision on each side, it halves the bracket until that is no wider
    than twice the resolution. The point returned is the bracket's middle, set
    by decisions alone.
    """
    if not 0 < resolution < span:
        raise ValueError("need 0 < resolution < span")
    if not np.isfinite(start):
        raise ValueError("start of the search is not a number")
    width = 2 * resolution
    samples = []

    def add(difference_pct):
        if all(abs(s.difference_pct - difference_pct) > 1e-9 for s in samples):
            samples.append(decide(difference_pct))

    add(float(np.clip(start, -span, span)))
    steps = 0
    while True:
        low, high = bracket(samples)
        if low is not None and high is not None:
            if high - low <= width * (1 + 1e-9):
                break
            add(0.5 * (low + high))
            continue
        if low is None and min(s.difference_pct for s in samples) <= -span:
            raise DecisionError(f"reads slow down to -{span}%: flip point outside the span")
        if high is None and max(s.difference_pct for s in samples) >= span:
            raise DecisionError(f"reads fast up to +{span}%: flip point outside the span")
        stride = width * 2 ** max(steps - 1, 0)
        steps += 1
        add(float(np.clip(high - stride if low is None else low + stride, -span, span)))

    return bracket_point(samples) + (samples,)


def bracket_point(samples):
    """Middle of the bracket, and the input difference there from the line through every sample."""
    low, high = bracket(samples)
    if low is None or high is None:
        raise DecisionError("no decision on one side of the flip point")
    point = 0.5 * (low + high)
    slope, intercept = difference_line(samples)
    return point, float(intercept + slope * point)


def halved(decide, samples):
    """The search carried one decision further, at the middle of its bracket."""
    low, high = bracket(samples)
    if low is None or high is None:
        raise DecisionError("no bracket to halve")
    samples = samples + [decide(0.5 * (low + high))]
    return bracket_point(samples) + (samples,)


def order_thresholds(point):
    """Flip point split into the two orders: fb longer needs point, fb shorter needs -point."""
    return max(point, 0.0), max(-point, 0.0)


def worst_threshold(points):
    """Worst threshold over seeds and both orders, in percent."""
    points = list(points)
    if not points or not all(np.isfinite(points)):
        raise ValueError("no flip points to judge")
    return max(max(order_thresholds(p)) for p in points)


# ---------------------------------------------------------------- decks

def bandsel_deck(corner, title, text, seed):
    return sim.deck(corner, title, text, blocks=["bandsel"], seed=seed)


DRIVER = """
.subckt bench_drive a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=2 l=20n
Nn1 m a vss vss nmos_lvt nfin=2 l=20n
Np2 y m vdd vdd pmos_lvt nfin=2 l=20n
Nn2 y m vss vss nmos_lvt nfin=2 l=20n
Cm  m vss {0.15f*wire_scale}
Cy  y vss {1f*wire_scale}
.ends bench_drive
"""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def level(start, stop, rise=EDGE):
    """0 to vdd at start, back to 0 at stop (stop None: stays high)."""
    points = [(0, "0"), (start, "0"), (start + rise, "{vdd}")]
    if stop is not None:
        points += [(stop, "{vdd}"), (stop + rise, "0")]
    return pwl(points)


def read_state(path):
    """Node voltages in the last row of a 'wrdata all' file, without source nodes and internal device nodes."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DecisionError(f"no saved state: {error}") from None
    if not rows or len(rows[-1]) != len(names):
        raise DecisionError(f"saved state in {path} is empty or garbled")
    try:
        values = [float(value) for value in rows[-1]]
    except ValueError:
        raise DecisionError(f"saved state in {path} is garbled") from None
    state = {name: value for name, value in zip(names, values)
             if name != "time" and "#" not in name and name not in SOURCES}
    if not state or not np.all(np.isfinite(list(state.values()))):
        raise DecisionError(f"saved state in {path} holds no finite node voltage")
    return state


def state_ic(state):
    names = sorted(state)
    return "\n".join(".ic " + " ".join(f"v({name})={state[name]:.9g}" for name in names[i:i + 8])
                     for i in range(0, len(names), 8))


def body(fb_period, run_window, trim_window, stop, state, stored_from=0.0):
    """Deck body; with a saved state every node starts there, else every node starts at 0 V (uic).

    Points before stored_from are simulated but not kept or written.
    """
    if not 0 <= stored_from < stop:
        raise ValueError("stored stretch must end at the stop")
    run_start = REF_DELAY + RUN_DELAY

    # Every node is pinned at its saved level while ngspice solves the
    # operating point, so the device charges match the state. Under uic they
    # start at zero, and the first step took 1 mV off the trim store (seed 1
    # at tt, schematic).
    ic = "" if state is None else state_ic(state)
    start = " uic" if state is None else ""
    save = "" if trim_window is None else "\nwrdata state.dat all"
    trim_source = "0" if trim_window is None else level(run_start, run_start + trim_window)
    return f"""
* a path to ground for the dynamic nodes, which float between clock edges
.option rshunt=1e12
.option chgtol={CHARGE_TOL}
{DRIVER}
Vdd  vdd 0 {{vdd}}
Vref rsrc 0 PULSE(0 {{vdd}} {REF_DELAY - EDGE / 2:.6g} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.6g} {REF_PERIOD:.6g})
Vfb  fsrc 0 PULSE(0 {{vdd}} {FB_DELAY - EDGE / 2:.6g} {EDGE} {EDGE} {fb_period / 2 - EDGE:.6g} {fb_period:.6g})
Vrun nsrc 0 {level(run_start, None if run_window is None else run_start + run_window)}
Vtrm tsrc 0 {trim_source}
Xdr  rsrc ref  vdd 0 bench_drive
Xdf  fsrc fb   vdd 0 bench_drive
Xdn  nsrc run  vdd 0 bench_drive
Xdt  tsrc trim vdd 0 bench_drive
X1   ref fb run trim dec vdd 0 bandsel
Xld  dec decl vdd 0 bench_drive
{ic}
.control
tran 2p {stop:.6g} {stored_from:.6g} {STEP_MAX}{start}
set wr_vecnames
set wr_singlescale
wrdata bandsel.dat {" ".join(PROBES)}{save}
.endc
"""


def decision_stops(fb_period):
    """Ends of a decision run, earliest first: the fb window spans two fb periods from an fb edge after the ref window.

    The first end takes the window from the first fb edge at or after the ref
    window's end. An edge within FB_GUARD of that end may be missed, and the
    second end then takes the window from the next edge.
    """
    if not fb_period > 0:
        raise ValueError("fb period must be positive")
    ref_window_end = REF_DELAY + 2 * REF_PERIOD
    caught = FB_DELAY + math.ceil((ref_window_end - FB_DELAY) / fb_period - 1e-6) * fb_period
    missed = FB_DELAY + math.ceil((ref_window_end + FB_GUARD - FB_DELAY) / fb_period) * fb_period
    stops = [caught + 2 * fb_period + STOP_MARGIN]
    if missed > caught + 1e-12:
        stops.append(missed + 2 * fb_period + STOP_MARGIN)
    return stops


def trim_stop():
    """End of the trim run, at the phase of ref and fb at which a decision run starts."""
    return (TRIM_CYCLES + 2) * REF_PERIOD


def mismatched(corner, scale=PLANT_SCALE):
    """A copy of the corner whose planted device carries scale times its fins."""
    text = corner.netlist.read_text()
    match = re.search(rf"^\.subckt\s+{PLANT_CELL}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise sim.SimError(f"no {PLANT_CELL} in the netlist")
    block = match.group(0)
    pattern = re.compile(rf"^({PLANT_DEVICE}\s.*?nfin=)\{{\s*([^}}]+?)\s*\}}", re.MULTILINE)
    if len(pattern.findall(block)) != 1:
        raise sim.SimError(f"{PLANT_CELL} has no single {PLANT_DEVICE} with nfin")
    changed = pattern.sub(lambda m: f"{m.group(1)}{{ ({m.group(2)})*{scale} }}", block, count=1)
    path = corner.workdir / "cells_mismatch.spice"
    path.write_text(text.replace(block, changed))
    return dataclasses.replace(corner, netlist=path)


# ---------------------------------------------------------------- runs

def check_cells(corner):
    missing = {"div2", "phase_sel", "bs_pump", "bs_comp"} - corner.leaf_cells()
    if missing:
        raise sim.SimError("leaf cells missing from the corner's netlist: " + ", ".join(sorted(missing)))


def stalled(corner, name):
    log = corner.workdir / name / f"{name}.log"
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def step_settings(text, charge_tol, step_max):
    """The deck with another charge tolerance (None: ngspice's default) and maximum step."""
    option = f".option chgtol={CHARGE_TOL}\n"
    tran = re.compile(rf"^(tran \S+ \S+ \S+ ){re.escape(STEP_MAX)}\b", re.MULTILINE)
    if text.count(option) != 1 or len(tran.findall(text)) != 1:
        raise sim.SimError("deck has no single charge tolerance and maximum step to change")
    text = text.replace(option, "" if charge_tol is None else f".option chgtol={charge_tol}\n")
    return tran.sub(lambda match: match.group(1) + step_max, text)


def run_deck(corner, name, text, retried, first=0):
    """Run a deck, again at the RETRIES settings in turn while its time step stalls.

    first skips that many settings, as for a run of a kind that has stalled before.
    """
    settings = ((CHARGE_TOL, STEP_MAX),) + RETRIES
    if not 0 <= first < len(settings):
        raise ValueError(f"no step setting {first}")
    for charge_tol, step_max in settings[first:]:
        try:
            return sim.run(corner, name, step_settings(text, charge_tol, step_max))
        except sim.SimError:
            if not stalled(corner, name):
                raise
        retried.append(name)
    raise sim.SimError(f"{name}: time step stalled at every setting")


def decision_run(run_to, fb_period, vdd, late):
    """Table of a decision run, ended early where the comparator has fired by then.

    run_to runs the deck to the end given. A run whose comparator has not fired
    by the early end runs again to the late one, and the period goes into late
    so that later seeds start there.
    """
    stops = decision_stops(fb_period)
    if fb_period in late:
        stops = stops[-1:]
    for stop in stops:
        table = run_to(stop)
        if comparator_fired(table, vdd):
            break
        late.add(fb_period)
    return table


def trim_fb_period(ratio=TRIM_FB_RATIO):
    """fb period near ratio times the reference period that fits the trim run a whole number of times.

    The fb source then stands where a decision run starts it, so the saved
    state holds no half-finished fb edge.
    """
    if not ratio > 0:
        raise ValueError("fb period ratio must be positive")
    periods = max(1, round(trim_stop() / (ratio * REF_PERIOD)))
    return trim_stop() / periods


def trim(corner, seed, retried, first=0, variant="nominal"):
    """Every node's voltage after a whole offset trim, fb away from ref, run low again."""
    window = TRIM_CYCLES * REF_PERIOD

    # only the last row of the state is read, so the points before it are not stored
    text = bandsel_deck(corner, f"bandsel trim {variant} seed {seed}",
                        body(trim_fb_period(), window + REF_PERIOD, window, trim_stop(), None,
                             stored_from=trim_stop() - TRIM_KEPT), seed)
    result = run_deck(corner, f"trim_{variant}_s{seed}", text, retried, first)
    return read_state(result.workdir / "state.dat")


def own_trims(variants, seed, retried, first=0):
    """Trimmed state of each variant at one seed, each on its own netlist, and the step setting for later trims.

    At ss every trim stalled at the first setting near a ref edge and ran
    again at the tighter tolerance (commit b7542de), so once a trim has
    stalled the later ones start there, whichever variant it was.
    """
    states = {}
    for variant, deck_corner in variants.items():
        states[variant] = trim(deck_corner, seed, retried, first, variant)
        if f"trim_{variant}_s{seed}" in retried:
            first = max(first, 1)
    return states, first


@dataclasses.dataclass
class Search:
    """One variant's flip point search at one seed, kept so that it can go on."""
    decide: object
    point: float
    flip_v: float
    samples: list
    halved: bool = False


def halve_worst(searches, measure):
    """Halve brackets until the search with the largest measure (absolute) is one that has been halved.

    The worst search sets a printed figure, so that figure is read to half the
    resolution at the cost of a decision or two.
    """
    searches = list(searches)
    if not searches:
        raise ValueError("no searches to judge")
    while True:
        worst = max(searches, key=lambda search: abs(measure(search)))
        if worst.halved:
            return
        worst.point, worst.flip_v, worst.samples = halved(worst.decide, worst.samples)
        worst.halved = True


def first_guesses(points):
    """Where the searches of the next seed start: the mean nominal flip point of the earlier seeds, and the mismatch offset."""
    nominal, mismatch = points["nominal"], points["mismatch"][:len(points["nominal"])]
    if not nominal:
        return 0.0, 0.0
    if not np.all(np.isfinite(nominal + mismatch)):
        raise ValueError("earlier flip points are not numbers")
    shift = float(np.mean(np.subtract(mismatch, nominal[:len(mismatch)]))) if mismatch else 0.0
    return float(np.mean(nominal)), shift


def mean_shift(nominal, mismatch):
    """Mean flip point of the mismatch copy less the nominal one, seed by seed, in percent."""
    nominal, mismatch = list(nominal), list(mismatch)
    if not nominal or len(nominal) != len(mismatch):
        raise ValueError("need one mismatch flip point for each nominal one")
    if not np.all(np.isfinite(nominal + mismatch)):
        raise ValueError("flip points are not numbers")
    return float(np.mean(np.subtract(mismatch, nominal)))


def bench(corner):
    check_cells(corner)
    variants = {"nominal": corner, "mismatch": mismatched(corner)}
    searches = {variant: [] for variant in variants}
    swings, retried = {}, []
    errors = 0
    late = set()

    def run_table(deck_corner, name, text):
        return run_deck(deck_corner, name, text, retried).table("bandsel.dat")

    def decision_table(deck_corner, name, title, fb_period, seed, state):
        def run_to(stop):
            return run_table(deck_corner, name, bandsel_deck(deck_corner, title,
                                                             body(fb_period, None, None, stop, state), seed))
        return decision_run(run_to, fb_period, corner.vdd, late)

    def decider(variant, deck_corner, seed, state):
        def decide(difference_pct):
            table = decision_table(deck_corner, f"dec_{variant}_s{seed}_{difference_pct:+.4f}",
                                   f"bandsel decision {variant} seed {seed} at {difference_pct:+.4f}%",
                                   REF_PERIOD * (1 + difference_pct / 100), seed, state)
            swings.setdefault((variant, seed), []).append(float(table["v(x1.va)"][-1]))
            return Sample(difference_pct, input_difference(table, corner.vdd, REF_DELAY + 2 * REF_PERIOD),
                          read_decision(table, corner.vdd))
        return decide

    trim_first = 0
    for seed in SEEDS:
        # the mismatch copy's offset trim runs on its own netlist
        states, trim_first = own_trims(variants, seed, retried, trim_first)
        state = states["nominal"]

        # flip point of each variant, from this corner's earlier seeds
        guess, shift = first_guesses({variant: [search.point for search in found]
                                      for variant, found in searches.items()})
        for variant, deck_corner in variants.items():
            decide = decider(variant, deck_corner, seed, states[variant])
            point, flip_v, samples = flip_point(decide, guess)
            searches[variant].append(Search(decide, point, flip_v, samples))
            guess = point + shift

        # slow and fast bands, and a run cut before the fb window ends
        for ratio in SLOW_RATIOS:
            table = decision_table(corner, f"band_s{seed}_r{ratio}", f"bandsel ratio {ratio} seed {seed}",
                                   REF_PERIOD * ratio, seed, state)
            errors += read_decision(table, corner.vdd) != (ratio < 1)

        # run ends one ref period after the ref window, while the long fb window is still open
        fb_period = REF_PERIOD * SLOW_RATIOS[0]
        window = 3 * REF_PERIOD
        text = bandsel_deck(corner, f"bandsel cut run seed {seed}",
                            body(fb_period, window, None, REF_DELAY + RUN_DELAY + window + 2e-9, state), seed)
        table = run_table(corner, f"band_s{seed}_cut", text)
        errors += read_decision(table, corner.vdd, fired=False)

    # the searches that set the printed figures are taken one decision further
    done = [search for found in searches.values() for search in found]
    for found in searches.values():
        halve_worst(found, lambda search: search.point)
    halve_worst(done, lambda search: search.flip_v)

    sim.report({
        "threshold_pct": worst_threshold(search.point for search in searches["nominal"]),
        "threshold_mismatch_pct": worst_threshold(search.point for search in searches["mismatch"]),
        "mismatch_shift_pct": mean_shift((search.point for search in searches["nominal"]),
                                         (search.point for search in searches["mismatch"])),
        "slow_band_errors": errors,
        # every search weighs the same, however many runs it took
        "swing_v": float(np.mean([np.mean(swing) for swing in swings.values()])),
        "flip_input_mv": 1e3 * max((search.flip_v for search in done), key=abs),
        "decisions": sum(len(search.samples) for search in done),
        "retried_runs": len(retried),
    })


if __name__ == "__main__":
    sim.main(bench)
