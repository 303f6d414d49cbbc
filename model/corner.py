# ---------------------------------------------------------------------------
# corner.py: calibration, release, loop and lock over N at one corner
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model import calibration, loop, timedomain

N_RANGE         = range(12, 20)
DETECTOR_ERRORS = (-0.01, 0.0, 0.01)


class CornerError(ValueError):
    """Input that the model cannot judge, such as garbled trim counts."""


@dataclass
class Case:
    n: int
    error: float
    band: int
    code: int
    curve: object          # TuningCurve of the band
    pump: object           # PumpCurve at the code
    counts: tuple          # trim counts at the low and high tap


@dataclass
class Release:
    tap: float             # fraction of vdd held until the coincidence
    error: float           # relative frequency error of the band at the tap
    wait: int              # longest wait for the coincidence, reference cycles
    skews: tuple           # fb minus ref at the first armed edge: least, middle, worst (s)


@dataclass
class Outcome:
    case: Case
    release: Release
    lock_fraction: float
    bandwidth_hz: float
    margin_deg: float
    kvco_hz_per_v: float
    icp_a: float
    phase_cycles: tuple    # cycles from release to locked at each start skew
    lock_cycles: float     # the longest of them
    cal_time_s: float
    continuous: dict = None  # bandwidth and margin of the continuous form, for comparison


def label(case):
    return f"N {case.n}, detector error {case.error:+.1%}"


def checked_counts(counts):
    try:
        low, high = counts
    except (TypeError, ValueError):
        raise CornerError(f"trim counts {counts!r} are not a pair") from None
    for count in (low, high):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise CornerError(f"trim counts {counts!r} are not two whole counts")
    return int(low), int(high)


# ---------------------------------------------------------------- release

def release(case, vdd, f_ref=calibration.F_REF):
    """The tap, frequency error, wait and start skews that the release rule leaves for a case.

    The rule reads the side of lock from the counts, while the band runs as
    its measured curve says, so the two can disagree where the curve bends
    between the trim taps. The logic would then wait for a flip that never
    comes.
    """
    counts = checked_counts(case.counts)
    tap, fast = calibration.release_tap(*counts, case.n)
    error = float(case.curve.frequency(tap * vdd)) / (case.n * f_ref) - 1
    if not np.isfinite(error):
        raise CornerError(f"{label(case)}: no frequency at the {tap:.2f} vdd tap")
    if error != 0 and (error > 0) != fast:
        raise calibration.CalibrationError(
            f"{label(case)}: counts {counts} read the {tap:.2f} vdd tap {'fast' if fast else 'slow'}, "
            f"where the band runs {error:+.2%} from lock, so the release waits for the wrong flip")
    # Adding 0.0 turns a least skew floored to -0.0 on the fast side into 0.0.
    try:
        least, worst = (skew + 0.0 for skew in calibration.release_skews(error, f_ref))
        wait = calibration.align_cycles(error)
    except calibration.CalibrationError as failure:
        raise calibration.CalibrationError(f"{label(case)}, {tap:.2f} vdd tap: {failure}") from None
    if wait > calibration.ALIGN_LIMIT:
        raise calibration.CalibrationError(
            f"{label(case)}: the {tap:.2f} vdd tap runs {error:+.2%} from lock, so the coincidence "
            f"can take {wait} cycles, past the wait of {calibration.ALIGN_LIMIT}")
    return Release(tap, error, wait, (least, 0.5 * (least + worst), worst))


# ---------------------------------------------------------------- lock

def evaluate(case, loop_filter, vdd, f_ref=calibration.F_REF):
    """Loop figures at the lock point, and the time from preset codes to locked over the start skews."""
    figures = loop.at_lock(case.n, case.curve, case.pump, loop_filter.r, loop_filter.c1, loop_filter.c2, f_ref)
    start = release(case, vdd, f_ref)

    cycles = []
    for skew in start.skews:
        count, _ = timedomain.acquire(case.n, case.curve, case.pump, loop_filter, vdd, skew,
                                      tap=start.tap, f_ref=f_ref)
        if count is None:
            raise calibration.CalibrationError(
                f"{label(case)}: lock not declared within {calibration.LOCK_WATCHDOG} cycles of a release "
                f"from the {start.tap:.2f} vdd tap with fb {skew * 1e12:+.0f} ps from ref")
        cycles.append(count)
    slowest = max(cycles)

    seconds = calibration.calibration_time(slowest, start.wait, f_ref=f_ref)
    return Outcome(case, start, figures["lock_vctrl"] / vdd, figures["bandwidth_hz"], figures["margin_deg"],
                   figures["kvco_hz_per_v"], figures["icp_a"], tuple(cycles), slowest, seconds,
                   {name: figures[f"continuous_{name}"] for name in ("bandwidth_hz", "margin_deg")})


def continuous_rows(outcomes):
    """Worst bandwidth and margin of the continuous form, printed beside the rows."""
    if not outcomes:
        raise calibration.CalibrationError("no calibration outcome to judge")
    bandwidths = [outcome.continuous["bandwidth_hz"] for outcome in outcomes]
    return {
        "bw_continuous_min_mhz": min(bandwidths) / 1e6,
        "bw_continuous_max_mhz": max(bandwidths) / 1e6,
        "pm_continuous_min_deg": min(outcome.continuous["margin_deg"] for outcome in outcomes),
    }


def rows(outcomes):
    """Worst figures over every N, detector error and start skew."""
    if not outcomes:
        raise calibration.CalibrationError("no calibration outcome to judge")
    pick = lambda name: np.array([getattr(outcome, name) for outcome in outcomes], dtype=float)
    return {
        "cal_time_us":        pick("cal_time_s").max() * 1e6,
        "align_cycles_max":   max(outcome.release.wait for outcome in outcomes),
        "lock_cycles_max":    pick("lock_cycles").max(),
        "bw_min_mhz":         pick("bandwidth_hz").min() / 1e6,
        "bw_max_mhz":         pick("bandwidth_hz").max() / 1e6,
        "pm_min_deg":         pick("margin_deg").min(),
        "lock_point_min_vdd": pick("lock_fraction").min(),
        "lock_point_max_vdd": pick("lock_fraction").max(),
    }
