# ---------------------------------------------------------------------------
# loop.py: open and closed loop of the charge-pump PLL
# ---------------------------------------------------------------------------
import numpy as np
from scipy import optimize

from model import calibration

# ---------------------------------------------------------------- design values
R_FILTER          = 12e3     # times rfac
C1_FILTER         = 8.8e-12  # times cfac
C2_FILTER         = 220e-15  # times cfac, with the vctrl loads
R_BIAS            = 35e3     # times rfac
BIAS_FRACTION     = 0.5      # of vdd across the bias resistor
UNIT_DIVISOR      = 12       # unit current = bias current / 12
NOMINAL_BANDWIDTH = 15e6


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- transfer functions

def impedance(s, r, c1, c2):
    """Filter impedance seen by the pump: R in series with C1, C2 in shunt."""
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def open_loop(frequency, icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """Loop gain at frequency (Hz) with the half-period sampling delay.

    icp is the pump current (A), kvco the local tuning slope (Hz/V).
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    delay = np.exp(-s / (2 * f_ref))
    return icp * kvco * impedance(s, r, c1, c2) * delay / (n * s)


def check_values(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be a positive number, got {value!r}")


def crossover(gain):
    """Frequency at which |gain(f)| falls through one, searched from 10 kHz to 1 GHz."""
    grid = np.logspace(4, 9, 501)
    magnitude = np.abs(gain(grid))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] < 1 or below.size == 0:
        raise LoopError("loop gain does not cross unity between 10 kHz and 1 GHz")
    i = below[0]
    return optimize.brentq(lambda f: np.log(np.abs(gain(f))), grid[i - 1], grid[i], xtol=1.0)


def figures(icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """Closed-loop -3 dB bandwidth (Hz), crossover (Hz) and phase margin (degrees)."""
    check_values(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)

    def gain(f):
        return open_loop(f, icp, kvco, n, r, c1, c2, f_ref)

    def closed(f):
        loop_gain = gain(f)
        return np.abs(loop_gain / (1 + loop_gain))

    unity = crossover(gain)
    margin = 180 + np.degrees(np.angle(gain(unity)))

    # The -3 dB point is where the response, past any peaking, falls through 0.707
    grid = np.logspace(np.log10(unity) - 2, np.log10(f_ref / 2), 2001)
    response = closed(grid)
    above = np.flatnonzero(response >= 1 / np.sqrt(2))
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("closed-loop response does not fall below -3 dB under half the reference")
    i = above[-1]
    bandwidth = optimize.brentq(lambda f: closed(f) - 1 / np.sqrt(2), grid[i], grid[i + 1], xtol=1.0)
    return {"bandwidth_hz": bandwidth, "crossover_hz": unity, "margin_deg": margin}


# ---------------------------------------------------------------- trim constant

def unit_current(vdd, rfac):
    return BIAS_FRACTION * vdd / (R_BIAS * rfac) / UNIT_DIVISOR


def trimmed_gain(k, vdd, rfac):
    """icp times kvco (A Hz/V) at any N for a straight curve and no rounding.

    The count difference is (window / (8 f_ref)) kvco (tap span) vdd and the
    code is k N over it, so icp kvco / N does not depend on the ring.
    """
    taps = calibration.TRIM_TAPS
    span = (taps[1] - taps[0]) * vdd
    hz_per_count = calibration.TRIM_N * calibration.F_REF / calibration.TRIM_WINDOW
    return k * unit_current(vdd, rfac) * hz_per_count / span


def nominal_bandwidth(k, n=16, vdd=0.7, rfac=1.0, cfac=1.0):
    icp_kvco = trimmed_gain(k, vdd, rfac)
    return figures(icp_kvco, n, n, R_FILTER * rfac, C1_FILTER * cfac, C2_FILTER * cfac)["bandwidth_hz"]


def trim_constant(target=NOMINAL_BANDWIDTH):
    """Whole K of code = round(K N / difference) for the target bandwidth at nominal values."""
    exact = optimize.brentq(lambda k: nominal_bandwidth(k) - target, 20, 2000, xtol=1e-3)
    return int(round(exact))


TRIM_CONSTANT = trim_constant()


# ---------------------------------------------------------------- at the lock point

def at_lock(n, curve, pump, r, c1, c2, f_ref=calibration.F_REF):
    """Loop figures where the band runs at N f_ref, with its local slope there.

    pump is measured at the trimmed code, so count quantisation and code
    rounding are in its current.
    """
    vctrl = curve.control_at(n * f_ref)
    kvco = curve.slope(vctrl)
    icp = float(pump.mean(vctrl))
    result = figures(icp, kvco, n, r, c1, c2, f_ref)
    result.update(lock_vctrl=vctrl, kvco_hz_per_v=kvco, icp_a=icp)
    return result
