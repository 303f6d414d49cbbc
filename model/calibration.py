# ---------------------------------------------------------------------------
# calibration.py: band search, gain trim and lock detection rules
# ---------------------------------------------------------------------------
import numpy as np

F_REF          = 250e6
SEARCH_TAP     = 0.60     # vctrl during the search, fraction of vdd
CHECK_TAP      = 0.35     # second decision on the chosen band
RELEASE_TAP    = 0.50
TRIM_TAPS      = (0.35, 0.65)
TRIM_N         = 8
TRIM_WINDOW    = 256      # reference cycles a count
MIN_DIFFERENCE = 16
CODE_RANGE     = (7, 63)
BAND_BITS      = 5
LOCK_WINDOW    = 32
LOCK_WINDOWS   = 4
UNLOCK_COUNT   = 4
LOCK_WATCHDOG  = 500      # reference cycles from closing, 2 us
LOCK_WAIT      = 100      # reference cycles from closing to the opening window

# Sequencer steps before the loop closes, in reference cycles
SEQUENCE = (
    ("preset and offset trim",  34),
    ("band search and check",   82),
    ("trim at both taps",      570),
    ("release and close",       16),
)


class CalibrationError(ValueError):
    """A calibration that the logic ends in cal_fail."""


# ---------------------------------------------------------------- band search

def search_band(faster, check=True, bits=BAND_BITS):
    """Band picked by the successive-approximation search and its check.

    faster(code, tap) is the detector's decision: True when band code at
    vctrl = tap * vdd runs faster than N times the reference. Code 0 is the
    fastest band, so the search keeps the slowest band still faster at the
    search tap. With check set, a band still faster at the check tap would
    lock below it, and the next slower band is taken.
    """
    top = (1 << bits) - 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if faster(trial, SEARCH_TAP):
            code = trial
    if code == 0 and not faster(0, SEARCH_TAP):
        raise CalibrationError("search ended at band 0 still slow")
    if code == top:
        raise CalibrationError(f"search ended at band {top} still fast")
    if check and faster(code, CHECK_TAP):
        code += 1
    return code


def table_decision(freq_hz, target_hz, error=0.0):
    """Decision of a detector with a relative error, from a band table.

    freq_hz(code, tap) gives the band's frequency. A positive error makes
    the detector read the ring faster than it runs.
    """
    def faster(code, tap):
        return freq_hz(code, tap) * (1 + error) > target_hz
    return faster


# ---------------------------------------------------------------- gain trim

def trim_count(f_vco_hz, window=TRIM_WINDOW, n=TRIM_N, f_ref=F_REF):
    """Divider edges in a window started on a divider edge: whole counts."""
    return int(np.floor(window * f_vco_hz / (n * f_ref)))


def trim_code(count_low, count_high, n, k):
    """Pump code from the two counts: round(K N / difference), never clipped."""
    difference = count_high - count_low
    if difference < MIN_DIFFERENCE:
        raise CalibrationError(f"count difference {difference} under {MIN_DIFFERENCE}")
    code = int(np.floor(k * n / difference + 0.5))
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        raise CalibrationError(f"code {code} outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    return code


# ---------------------------------------------------------------- timing

def calibration_time(lock_cycles, f_ref=F_REF):
    """Seconds from preset codes to locked: the sequencer's steps, then lock."""
    if lock_cycles is None or not np.isfinite(lock_cycles) or lock_cycles < 0:
        raise CalibrationError("lock was not declared")
    if lock_cycles > LOCK_WATCHDOG:
        raise CalibrationError(f"lock declared after {lock_cycles:g} cycles, past the watchdog of {LOCK_WATCHDOG}")
    return (sum(cycles for _, cycles in SEQUENCE) + lock_cycles) / f_ref


# ---------------------------------------------------------------- lock detector

def window_counts(ref_edges, fb_edges, window=LOCK_WINDOW):
    """fb minus ref edges in consecutive windows of ref cycles.

    Windows are bounded half a reference period after a ref edge, on ref's
    falling edge, so no bound sits on an edge being counted.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < window + 2 or np.any(np.diff(ref_edges) <= 0):
        raise CalibrationError("too few or unordered reference edges")
    period = np.median(np.diff(ref_edges))
    bounds = ref_edges[::window] + period / 2
    fb = np.histogram(fb_edges, bounds)[0]
    return fb - window


def lock_declared(differences, windows=LOCK_WINDOWS):
    """Index of the window at which lock is declared, or None.

    Lock needs the difference accumulated over the last four windows to be
    exactly zero.
    """
    differences = np.asarray(differences, dtype=int)
    for end in range(windows, differences.size + 1):
        if differences[end - windows:end].sum() == 0:
            return end - 1
    return None
