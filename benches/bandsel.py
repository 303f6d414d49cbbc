# ---------------------------------------------------------------------------
# bandsel.py: band detector flip point, pump mismatch and slow bands
# ---------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import re

import numpy as np

from benches import sim

# ---------------------------------------------------------------- stimulus

REF_PERIOD   = 4e-9
REF_DELAY    = 0.5e-9      # first ref rising edge
RUN_DELAY    = 0.1e-9      # run and trim follow a ref edge, as from the logic's flops
FB_DELAY     = 1.3e-9
EDGE         = 15e-12
STEP_MAX     = "5p"        # 10p and up stall the step control on this kit
SEEDS        = (1, 2, 3, 4, 5)
WORKERS      = 2

# ---------------------------------------------------------------- search

SPAN_PCT     = 3.0         # flip point searched in -SPAN_PCT..+SPAN_PCT
STEPS        = 6
TRIM_CYCLES  = 32
SLOW_RATIOS  = (1.8, 0.6)
PUMP_SCALE   = 1.05        # pump A against pump B in the mismatch copy
PUMP_DEVICE  = "N3"        # pump A in bs_pump

PROBES = ["v(dec)", "v(x1.fdone)", "v(x1.va)", "v(x1.vb)", "v(x1.xcomp.vtp)", "v(x1.xcomp.vtn)", "v(x1.xcomp.ts)"]


class DecisionError(sim.SimError):
    pass


# ---------------------------------------------------------------- measurement

def read_decision(table, vdd, fired=True):
    """Decision at the end of a run: True for fast (fb period shorter).

    The level must be clean, and the comparator must have fired when fired is set.
    """
    for name in ("v(dec)", "v(x1.fdone)"):
        if name not in table or len(table[name]) == 0:
            raise DecisionError(f"no {name} in the run's table")
    dec = float(table["v(dec)"][-1])
    done = float(table["v(x1.fdone)"][-1])
    if not (np.isfinite(dec) and np.isfinite(done)):
        raise DecisionError("decision is not a number")
    if fired and done < 0.8 * vdd:
        raise DecisionError(f"comparator never fired (fdone {done:.3f} V)")
    if 0.2 * vdd < dec < 0.8 * vdd:
        raise DecisionError(f"decision is not a logic level ({dec:.3f} V)")
    return dec > 0.5 * vdd


def flip_points(decide, keys, low, high, steps):
    """Bisection for the period difference (percent) at which each key's decision turns slow.

    Every key is searched side by side: decide maps {key: difference} to
    {key: True for fast}. A detector that reads fast below its flip point and
    slow above it gives that point to within (high - low) / 2**(steps + 1).
    """
    if not low < high or steps < 1:
        raise ValueError("need low < high and one step or more")
    bounds = {key: [low, high] for key in keys}
    for _ in range(steps):
        middles = {key: 0.5 * sum(bound) for key, bound in bounds.items()}
        fast = decide(middles)
        for key, middle in middles.items():
            if key not in fast:
                raise DecisionError(f"no decision for {key}")
            bounds[key][0 if fast[key] else 1] = middle
    return {key: 0.5 * sum(bound) for key, bound in bounds.items()}


def at_span_end(point, low, high, steps):
    """True when a flip point sits in the last step at either end of the span."""
    step = (high - low) / 2 ** steps
    return point < low + step or point > high - step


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


def body(fb_period, run_window, trim_window, stop, trim_state):
    run_start = REF_DELAY + RUN_DELAY
    ic = ""
    if trim_state is not None:
        vtp, vtn, ts = trim_state
        # uic starts every node at 0 V; the trim store and the nodes that could
        # bleed it at power-up start where an idle block leaves them.
        ic = (f".ic v(x1.xcomp.vtp)={vtp:.6f} v(x1.xcomp.vtn)={vtn:.6f} v(x1.xcomp.trimb)={{vdd}} "
              f"v(x1.rstb)={{vdd}} v(x1.xcomp.outp)={{vdd}} v(x1.xcomp.outn)={{vdd}} v(x1.xcomp.ts)={ts:.6f}")
    trim_source = "0" if trim_window is None else level(run_start, run_start + trim_window)
    return f"""
* a path to ground for the dynamic nodes, which float between clock edges
.option rshunt=1e12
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
tran 2p {stop:.6g} 0 {STEP_MAX} uic
set wr_vecnames
set wr_singlescale
wrdata bandsel.dat {" ".join(PROBES)}
.endc
"""


def decision_stop(fb_period):
    """End of a decision run: ref window, a wait of up to 1.5 fb periods, the fb window, margin."""
    return REF_DELAY + 2 * REF_PERIOD + 2.5 * fb_period + 1.5e-9


def trim_stop():
    return REF_DELAY + RUN_DELAY + (TRIM_CYCLES + 1) * REF_PERIOD + 1e-9


def mismatched(corner):
    """A copy of the corner whose pump A carries PUMP_SCALE times its fins."""
    text = corner.netlist.read_text()
    match = re.search(r"^\.subckt\s+bs_pump\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise sim.SimError("no bs_pump in the netlist")
    block = match.group(0)
    pattern = re.compile(rf"^({PUMP_DEVICE}\s.*?nfin=)\{{\s*([^}}]+?)\s*\}}", re.MULTILINE)
    if len(pattern.findall(block)) != 1:
        raise sim.SimError(f"bs_pump has no single {PUMP_DEVICE} with nfin")
    changed = pattern.sub(lambda m: f"{m.group(1)}{{ ({m.group(2)})*{PUMP_SCALE} }}", block, count=1)
    path = corner.workdir / "cells_pump_mismatch.spice"
    path.write_text(text.replace(block, changed))
    return dataclasses.replace(corner, netlist=path)


# ---------------------------------------------------------------- runs

def run_jobs(jobs):
    """jobs: (corner, name, text), run side by side. Returns the tables in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(sim.run, job_corner, name, text) for job_corner, name, text in jobs]
        return [future.result().table("bandsel.dat") for future in futures]


def check_cells(corner):
    missing = {"div2", "phase_sel", "bs_pump", "bs_comp"} - corner.leaf_cells()
    if missing:
        raise sim.SimError("leaf cells missing from the corner's netlist: " + ", ".join(sorted(missing)))


def bench(corner):
    check_cells(corner)
    variants = {"nominal": corner, "pump5": mismatched(corner)}

    # trim at equal periods
    jobs = []
    for variant, deck_corner in variants.items():
        for seed in SEEDS:
            text = bandsel_deck(deck_corner, f"bandsel trim {variant} seed {seed}",
                               body(REF_PERIOD, TRIM_CYCLES * REF_PERIOD + REF_PERIOD, TRIM_CYCLES * REF_PERIOD,
                                    trim_stop(), None), seed)
            jobs.append((deck_corner, f"trim_{variant}_s{seed}", text))
    trims = {}
    for (_, name, _), table in zip(jobs, run_jobs(jobs)):
        _, variant, seed = name.split("_")
        trims[(variant, int(seed[1:]))] = tuple(float(table[f"v(x1.xcomp.{node})"][-1])
                                                for node in ("vtp", "vtn", "ts"))

    def decision_job(variant, seed, difference_pct, tag):
        fb_period = REF_PERIOD * (1 + difference_pct / 100)
        text = bandsel_deck(variants[variant], f"bandsel decision {variant} seed {seed} at {difference_pct:+.4f}%",
                           body(fb_period, None, None, decision_stop(fb_period), trims[(variant, seed)]), seed)
        return variants[variant], f"dec_{variant}_s{seed}_{tag}", text

    # flip point by bisection, every seed and variant side by side
    swings = []

    def decide(differences):
        keys = list(differences)
        jobs = [decision_job(v, s, differences[(v, s)], f"{differences[(v, s)]:+.4f}") for v, s in keys]
        fast = {}
        for key, table in zip(keys, run_jobs(jobs)):
            swings.append(float(table["v(x1.va)"][-1]))
            fast[key] = read_decision(table, corner.vdd)
        return fast

    points = flip_points(decide, list(trims), -SPAN_PCT, SPAN_PCT, STEPS)

    # a flip point at either end of the span is confirmed at that end
    ends = [key for key, p in points.items() if at_span_end(p, -SPAN_PCT, SPAN_PCT, STEPS)]
    if ends:
        fast = decide({key: np.sign(points[key]) * SPAN_PCT for key in ends})
        for key in ends:
            if fast[key] == (points[key] < 0):
                raise DecisionError(f"{key}: flip point lies outside +-{SPAN_PCT}%")

    # slow and fast bands, and a run cut before the fb window ends
    jobs, expected = [], []
    for seed in SEEDS:
        for ratio in SLOW_RATIOS:
            fb_period = REF_PERIOD * ratio
            text = bandsel_deck(corner, f"bandsel ratio {ratio} seed {seed}",
                               body(fb_period, None, None, decision_stop(fb_period), trims[("nominal", seed)]), seed)
            jobs.append((corner, f"band_s{seed}_r{ratio}", text))
            expected.append((ratio < 1, True))
        # run ends one ref period after the ref window, while the long fb window is still open
        fb_period = REF_PERIOD * SLOW_RATIOS[0]
        window = 3 * REF_PERIOD
        text = bandsel_deck(corner, f"bandsel cut run seed {seed}",
                           body(fb_period, window, None, REF_DELAY + RUN_DELAY + window + 2e-9,
                                trims[("nominal", seed)]), seed)
        jobs.append((corner, f"band_s{seed}_cut", text))
        expected.append((False, False))
    errors = 0
    for (fast_expected, fired), table in zip(expected, run_jobs(jobs)):
        if read_decision(table, corner.vdd, fired=fired) != fast_expected:
            errors += 1

    nominal = [p for (v, _), p in points.items() if v == "nominal"]
    pump5 = [p for (v, _), p in points.items() if v == "pump5"]
    sim.report({
        "threshold_pct": worst_threshold(nominal),
        "threshold_mismatch_pct": worst_threshold(pump5),
        "slow_band_errors": errors,
        "swing_v": float(np.mean(swings)),
    })


if __name__ == "__main__":
    sim.main(bench)
