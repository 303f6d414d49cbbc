# ---------------------------------------------------------------------------
# corner.py: calibration, loop and lock over N at one corner
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model import calibration, loop, timedomain

N_RANGE        = range(12, 20)
DETECTOR_ERRORS = (-0.01, 0.0, 0.01)
START_PHASES   = (-0.4, 0.0, 0.4)     # first fb edge after ref at closing, reference periods


@dataclass
class Case:
    n: int
    error: float
    band: int
    code: int
    curve: object          # TuningCurve of the band
    pump: object           # PumpCurve at the code


@dataclass
class Outcome:
    case: Case
    lock_fraction: float
    bandwidth_hz: float
    margin_deg: float
    kvco_hz_per_v: float
    icp_a: float
    lock_cycles: float
    cal_time_s: float


def evaluate(case, r, c1, c2, vdd, f_ref=calibration.F_REF):
    """Loop figures at the lock point and the time to locked from preset codes."""
    figures = loop.at_lock(case.n, case.curve, case.pump, r, c1, c2, f_ref)
    loop_filter = timedomain.Filter(r, c1, c2)
    slowest = 0.0
    for phase in START_PHASES:
        cycles, _ = timedomain.acquire(case.n, case.curve, case.pump, loop_filter, vdd, phase / f_ref, f_ref=f_ref)
        if cycles is None:
            raise calibration.CalibrationError(
                f"N {case.n}, detector error {case.error:+.1%}: lock not declared within "
                f"{calibration.LOCK_WATCHDOG} cycles from a start phase of {phase:+.2f} periods")
        slowest = max(slowest, cycles)
    return Outcome(case, figures["lock_vctrl"] / vdd, figures["bandwidth_hz"], figures["margin_deg"],
                   figures["kvco_hz_per_v"], figures["icp_a"], slowest,
                   calibration.calibration_time(slowest, f_ref))


def rows(outcomes):
    """Worst figures over every N and detector error."""
    if not outcomes:
        raise calibration.CalibrationError("no calibration outcome to judge")
    pick = lambda name: np.array([getattr(outcome, name) for outcome in outcomes], dtype=float)
    return {
        "cal_time_us":        pick("cal_time_s").max() * 1e6,
        "bw_min_mhz":         pick("bandwidth_hz").min() / 1e6,
        "bw_max_mhz":         pick("bandwidth_hz").max() / 1e6,
        "pm_min_deg":         pick("margin_deg").min(),
        "lock_point_min_vdd": pick("lock_fraction").min(),
        "lock_point_max_vdd": pick("lock_fraction").max(),
    }
