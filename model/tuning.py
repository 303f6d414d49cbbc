# ---------------------------------------------------------------------------
# tuning.py: measured oscillator and pump curves against vctrl
# ---------------------------------------------------------------------------
import numpy as np
from scipy import interpolate


class CurveError(ValueError):
    pass


def checked_points(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise CurveError(f"{what}: need two equal columns of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{what}: non-finite point")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise CurveError(f"{what}: repeated control voltage")
    return x, y


class TuningCurve:
    """Frequency of one band against vctrl, held flat past the measured ends.

    A monotone cubic through the measured points keeps a knee where the
    ring has one, so the slope it gives is the local one.
    """

    def __init__(self, vctrl, hz):
        self.vctrl, self.hz = checked_points(vctrl, hz, "tuning curve")
        if np.any(self.hz <= 0):
            raise CurveError("tuning curve: non-positive frequency")
        if np.any(np.diff(self.hz) < 0):
            raise CurveError("tuning curve: frequency falls as vctrl rises")
        self.spline = interpolate.PchipInterpolator(self.vctrl, self.hz, extrapolate=False)
        self.derivative = self.spline.derivative()

    def frequency(self, v):
        v = np.clip(v, self.vctrl[0], self.vctrl[-1])
        return self.spline(v)

    def slope(self, v):
        """Local tuning gain (Hz/V)."""
        if not self.vctrl[0] <= v <= self.vctrl[-1]:
            raise CurveError(f"vctrl {v:.4f} V lies outside the measured curve")
        return float(self.derivative(v))

    def control_at(self, hz):
        """vctrl at which the band runs at hz, or CurveError when it never does."""
        if not self.hz[0] < hz < self.hz[-1]:
            raise CurveError(f"band never runs at {hz / 1e9:.4f} GHz "
                             f"({self.hz[0] / 1e9:.4f} to {self.hz[-1] / 1e9:.4f} GHz)")
        i = int(np.searchsorted(self.hz, hz))
        low, high = self.vctrl[i - 1], self.vctrl[i]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.spline(middle) < hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class PumpCurve:
    """Up and down currents of the pump at one code against vctrl."""

    def __init__(self, vctrl, up, down):
        self.vctrl, self.up_amps = checked_points(vctrl, up, "pump up current")
        vctrl_down, self.down_amps = checked_points(vctrl, down, "pump down current")
        if not np.array_equal(self.vctrl, vctrl_down):
            raise CurveError("pump currents on different control voltages")

    def up(self, v):
        return np.interp(v, self.vctrl, self.up_amps)

    def down(self, v):
        return np.interp(v, self.vctrl, self.down_amps)

    def mean(self, v):
        return 0.5 * (self.up(v) + self.down(v))
