# ---------------------------------------------------------------------------
# loop.py: open and closed loop of the charge-pump PLL
# ---------------------------------------------------------------------------
import numpy as np
from scipy import linalg, optimize

from model import calibration

# ---------------------------------------------------------------- design values
R_FILTER          = 12e3     # times rfac
C1_FILTER         = 8.8e-12  # times cfac
C2_FILTER         = 220e-15  # times cfac, with the vctrl loads
R_BIAS            = 35e3     # times rfac
BIAS_FRACTION     = 0.5      # of vdd across the bias resistor
UNIT_DIVISOR      = 12       # unit current = bias current / 12
NOMINAL_BANDWIDTH = 15.5e6   # exact loop, middle of 12 to 20 MHz on a log scale


class LoopError(ValueError):
    pass


def check_values(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be a positive number, got {value!r}")


# ---------------------------------------------------------------- per-cycle loop
#
# The loop is broken at the PFD. A skew e (s, fb late positive) at a
# reference edge puts the charge Icp e onto C2 at that edge. Over the period
# that follows, the filter shares it with C1 through R, and the ring's extra
# phase grows with the integral w of vctrl. The fb edge then moves early by
# Kvco w / (N f_ref) seconds. With the state x = (v1, v2, w),
#
#     x[k+1] = Phi (x[k] + b Icp e[k]),     Phi = exp(A / f_ref),
#     G(z)   = Icp c (z I - Phi)^-1 Phi b.

def state_space(r, c1, c2):
    """A, b (per coulomb onto vctrl) and the integral of vctrl as the third state."""
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0,           1.0,          0.0]])
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def transition(r, c1, c2, f_ref=calibration.F_REF):
    """Filter and ring state carried over one reference period."""
    a, b = state_space(r, c1, c2)
    return linalg.expm(a / f_ref), b


def fb_shift(kvco, n, f_ref=calibration.F_REF):
    """Row that turns the state into the fb edge's advance (s)."""
    return np.array([0.0, 0.0, kvco / (n * f_ref)])


def open_loop(frequency, icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """Exact per-cycle loop gain at z = exp(j 2 pi f / f_ref)."""
    phi, b = transition(r, c1, c2, f_ref)
    c = fb_shift(kvco, n, f_ref)
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    z = np.exp(2j * np.pi * f / f_ref)
    resolvent = z[:, None, None] * np.eye(3) - phi
    response = np.linalg.solve(resolvent, np.broadcast_to(phi @ b, (f.size, 3))[..., None])[..., 0]
    gain = icp * response @ c
    return gain if np.ndim(frequency) else gain[0]


def step_skews(icp, kvco, n, r, c1, c2, first_skew, cycles, step_edge, step_s,
               vctrl_offset=0.0, f_ref=calibration.F_REF):
    """Skews of the per-cycle loop over cycles reference edges.

    The first edge finds fb first_skew late with vctrl vctrl_offset above
    lock (both capacitors), and reference edges from step_edge on come step_s
    later.
    """
    check_values(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)
    phi, b = transition(r, c1, c2, f_ref)
    c = fb_shift(kvco, n, f_ref)
    state = np.array([vctrl_offset, vctrl_offset, 0.0])
    skews = []
    for edge in range(cycles):
        skew = first_skew - c @ state - (step_s if edge >= step_edge else 0.0)
        skews.append(skew)
        state = phi @ (state + b * icp * skew)
    return np.array(skews)


# ---------------------------------------------------------------- continuous form

def impedance(s, r, c1, c2):
    """Filter impedance seen by the pump: R in series with C1, C2 in shunt."""
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def continuous_open_loop(frequency, icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """Averaged loop gain with a half-period delay for the sampling, kept as a cross-check."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    delay = np.exp(-s / (2 * f_ref))
    return icp * kvco * impedance(s, r, c1, c2) * delay / (n * s)


# ---------------------------------------------------------------- figures

def crossover(gain, high=1e9):
    """Frequency at which |gain(f)| last falls through one, searched from 10 kHz to high."""
    grid = np.logspace(4, np.log10(high), 501)
    magnitude = np.abs(gain(grid))
    above = np.flatnonzero(magnitude >= 1)
    if magnitude[0] < 1 or above[-1] == grid.size - 1:
        raise LoopError(f"loop gain does not fall through unity between 10 kHz and {high:.3g} Hz")
    i = above[-1]
    return optimize.brentq(lambda f: np.log(np.abs(gain(f))), grid[i], grid[i + 1], xtol=1.0)


def loop_figures(gain, f_ref):
    """Closed-loop -3 dB bandwidth, crossover and phase margin of a loop gain below f_ref / 2."""
    def closed(f):
        loop_gain = gain(f)
        return np.abs(loop_gain / (1 + loop_gain))

    high = f_ref / 2
    unity = crossover(gain, high)
    margin = 180 + np.degrees(np.angle(gain(unity)))

    # The -3 dB point is where the response, past any peaking, falls through 0.707
    grid = np.logspace(np.log10(unity) - 2, np.log10(high), 2001)
    response = closed(grid)
    above = np.flatnonzero(response >= 1 / np.sqrt(2))
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("closed-loop response does not fall below -3 dB under half the reference")
    i = above[-1]
    bandwidth = optimize.brentq(lambda f: closed(f) - 1 / np.sqrt(2), grid[i], grid[i + 1], xtol=1.0)
    return {"bandwidth_hz": bandwidth, "crossover_hz": unity, "margin_deg": margin}


def figures(icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """Bandwidth (Hz), crossover (Hz) and phase margin (degrees) of the per-cycle loop."""
    check_values(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)
    return loop_figures(lambda f: open_loop(f, icp, kvco, n, r, c1, c2, f_ref), f_ref)


def continuous_figures(icp, kvco, n, r, c1, c2, f_ref=calibration.F_REF):
    """The same figures from the continuous form."""
    check_values(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, f_ref=f_ref)
    return loop_figures(lambda f: continuous_open_loop(f, icp, kvco, n, r, c1, c2, f_ref), f_ref)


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
    exact = optimize.brentq(lambda k: nominal_bandwidth(k) - target, 20, 500, xtol=1e-3)
    return int(round(exact))


TRIM_CONSTANT = trim_constant()


# ---------------------------------------------------------------- at the lock point

def lock_point(n, curve, pump, f_ref=calibration.F_REF):
    """vctrl where the band runs at N f_ref, with the local Kvco and the pump's mean current there."""
    vctrl = curve.control_at(n * f_ref)
    return vctrl, curve.slope(vctrl), float(pump.mean(vctrl))


def at_lock(n, curve, pump, r, c1, c2, f_ref=calibration.F_REF):
    """Loop figures where the band runs at N f_ref, with its local slope there.

    pump is measured at the trimmed code, so count quantisation and code
    rounding are in its current. The continuous form's figures come along
    under continuous_*.
    """
    vctrl, kvco, icp = lock_point(n, curve, pump, f_ref)
    result = figures(icp, kvco, n, r, c1, c2, f_ref)
    continuous = continuous_figures(icp, kvco, n, r, c1, c2, f_ref)
    result.update({f"continuous_{name}": value for name, value in continuous.items()})
    result.update(lock_vctrl=vctrl, kvco_hz_per_v=kvco, icp_a=icp)
    return result
