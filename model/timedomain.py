# ---------------------------------------------------------------------------
# timedomain.py: cycle-by-cycle PFD, pump, filter and oscillator
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from model import calibration

RESET_DELAY         = 50e-12
STEP_ON             = 20e-12   # longest segment with the pump on
STEP_OFF            = 200e-12  # longest segment with the pump off
TABLE_POINTS        = 4001     # curves sampled from 0 to vdd for the cycle loop
CROSSING_ITERATIONS = 3


class TimeDomainError(ValueError):
    pass


@dataclass
class Trace:
    ref_edges: np.ndarray      # s
    fb_edges: np.ndarray       # s
    vctrl: np.ndarray          # V, at each ref edge
    skew: np.ndarray           # s, each fb edge minus its nearest ref edge


class Filter:
    """R in series with C1, C2 in shunt, solved exactly for a constant current.

    The charge on both capacitors grows with the current, and the difference
    v2 - v1 relaxes with tau = R C1 C2 / (C1 + C2).
    """

    def __init__(self, r, c1, c2):
        for name, value in (("R", r), ("C1", c1), ("C2", c2)):
            if not (np.isfinite(value) and value > 0):
                raise TimeDomainError(f"filter {name} must be positive, got {value!r}")
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def advance(self, v2, v1, current, h):
        mean = (self.c1 * v1 + self.c2 * v2) / self.total + current * h / self.total
        final = current * self.tau / self.c2
        difference = final + (v2 - v1 - final) * math.exp(-h / self.tau)
        return mean + difference * self.c1 / self.total, mean - difference * self.c2 / self.total


class Table:
    """A curve sampled on an even grid, read by linear interpolation, flat past its ends."""

    def __init__(self, function, low, high, points=TABLE_POINTS):
        grid = np.linspace(low, high, points)
        self.values = [float(value) for value in function(grid)]
        self.low, self.step, self.last = low, (high - low) / (points - 1), points - 1

    def __call__(self, v):
        position = (v - self.low) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[-1]
        i = int(position)
        fraction = position - i
        return self.values[i] + fraction * (self.values[i + 1] - self.values[i])


def start_vctrl(curve, n, frequency_error=0.0, f_ref=calibration.F_REF):
    """vctrl at which the band runs frequency_error (relative) off N times the reference."""
    return curve.control_at(n * f_ref * (1 + frequency_error))


def simulate(n, curve, pump, loop_filter, vctrl, vc1, cycles, phase_error=0.0,
             step_cycle=None, step_s=0.0, reset_delay=RESET_DELAY, f_ref=calibration.F_REF):
    """The loop from the given state for a number of reference cycles.

    curve gives the oscillator's frequency against vctrl and pump its up and
    down currents. Reference edges fall at k / f_ref from k = 1, each one
    from step_cycle on moved later by step_s. The first fb edge comes
    phase_error after the first reference edge if vctrl holds still.
    """
    if cycles < 1 or n < 1:
        raise TimeDomainError("need a positive N and at least one cycle")
    period = 1 / f_ref
    ref_edges = period * np.arange(1, cycles + 1)
    if step_cycle is not None:
        ref_edges[step_cycle:] += step_s
    stop = ref_edges[-1] + period / 2

    low, high = float(min(curve.vctrl[0], pump.vctrl[0])), float(max(curve.vctrl[-1], pump.vctrl[-1]))
    f = Table(curve.frequency, low, high)
    pump_up = Table(pump.up, low, high)
    pump_down = Table(pump.down, low, high)

    v2, v1 = float(vctrl), float(vc1)
    frequency = f(v2)
    theta = n - frequency * (ref_edges[0] + phase_error)
    threshold = float(n)
    t = 0.0
    up = down = False
    reset_at = math.inf
    next_ref = 0
    fb_edges, vctrl_at_ref = [], []

    def current(v):
        return (pump_up(v) if up else 0.0) - (pump_down(v) if down else 0.0)

    def segment(v2, v1, theta, h):
        """State after h, the current taken at the segment's middle."""
        if up or down:
            v_middle, _ = loop_filter.advance(v2, v1, current(v2), h / 2)
            i = current(v_middle)
        else:
            i = 0.0
        v2_middle, _ = loop_filter.advance(v2, v1, i, h / 2)
        v2_end, v1_end = loop_filter.advance(v2, v1, i, h)
        theta_end = theta + h / 6 * (f(v2) + 4 * f(v2_middle) + f(v2_end))
        return v2_end, v1_end, theta_end

    while t < stop:
        ref_time = ref_edges[next_ref] if next_ref < cycles else stop
        limit = min(ref_time, reset_at, stop)
        h = min(limit - t, STEP_ON if (up or down) else STEP_OFF)
        v2_end, v1_end, theta_end = segment(v2, v1, theta, h)

        # fb edge inside the segment: shorten it to the crossing
        if theta_end >= threshold:
            low, theta_low, high, theta_high = 0.0, theta, h, theta_end
            for _ in range(CROSSING_ITERATIONS):
                trial = low + (high - low) * (threshold - theta_low) / (theta_high - theta_low)
                v2_try, v1_try, theta_try = segment(v2, v1, theta, trial)
                if theta_try >= threshold:
                    high, theta_high = trial, theta_try
                else:
                    low, theta_low = trial, theta_try
            h = trial
            v2, v1, theta = v2_try, v1_try, threshold
            t += h
            fb_edges.append(t)
            threshold += n
            if math.isinf(reset_at):
                down = True
                if up:
                    reset_at = t + reset_delay
            continue

        v2, v1, theta = v2_end, v1_end, theta_end
        t += h
        if t >= reset_at - 1e-18:
            up = down = False
            reset_at = math.inf
        if next_ref < cycles and t >= ref_time - 1e-18:
            vctrl_at_ref.append(v2)
            next_ref += 1
            if math.isinf(reset_at):
                up = True
                if down:
                    reset_at = t + reset_delay

    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    return Trace(ref_edges, fb_edges, np.asarray(vctrl_at_ref), skews(ref_edges, fb_edges))


def skews(ref_edges, fb_edges):
    """Each fb edge minus the nearest reference edge; positive when fb is late."""
    if ref_edges.size == 0 or fb_edges.size == 0:
        return np.zeros(0)
    index = np.clip(np.searchsorted(ref_edges, fb_edges), 1, max(ref_edges.size - 1, 1))
    left = ref_edges[np.maximum(index - 1, 0)]
    right = ref_edges[np.minimum(index, ref_edges.size - 1)]
    nearest = np.where(np.abs(fb_edges - left) <= np.abs(fb_edges - right), left, right)
    return fb_edges - nearest


# ---------------------------------------------------------------- acquisition

def lock_cycles(trace, window=calibration.LOCK_WINDOW, windows=calibration.LOCK_WINDOWS,
                first=calibration.WINDOW_ORIGIN):
    """Reference cycles from the release to locked on the logic's pin, or None.

    The release is the first reference edge the PFD sees (the trace's
    first). The detector's first counted window opens half a period after
    reference edge first, as the logic's does.
    """
    try:
        return calibration.lock_report(trace.ref_edges, trace.fb_edges, first, window, windows)
    except calibration.CalibrationError as error:
        raise TimeDomainError(str(error)) from None


def acquire(n, curve, pump, loop_filter, vdd, phase_error, tap=calibration.RELEASE_TAP,
            cycles=calibration.LOCK_WATCHDOG, f_ref=calibration.F_REF):
    """Lock from a release tap: cycles to locked (None if never) and the trace."""
    start = tap * vdd
    trace = simulate(n, curve, pump, loop_filter, start, start, cycles, phase_error=phase_error, f_ref=f_ref)
    return lock_cycles(trace), trace
