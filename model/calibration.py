# ---------------------------------------------------------------------------
# calibration.py: band search, gain trim and lock detection rules
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "qpll_pkg.sv"


def package_constants(path=PACKAGE):
    """Integer localparams of the logic's package, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"logic package {path} does not read: {error}") from None
    constants = {name: int(value) for name, value in
                 re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text, re.MULTILINE)}
    if not constants:
        raise ValueError(f"no integer localparam in {path}")
    return constants


LOGIC = package_constants()


def logic(name):
    if name not in LOGIC:
        raise ValueError(f"the logic package has no {name}")
    return LOGIC[name]


F_REF          = 250e6
SEARCH_TAP     = 0.60     # vctrl during the search, fraction of vdd
CHECK_TAP      = 0.35     # second decision on the chosen band
RELEASE_TAPS   = (0.50, 0.60)
RELEASE_TAP    = RELEASE_TAPS[0]
TRIM_TAPS      = (0.35, 0.65)
TRIM_N         = logic("TRIM_N")
TRIM_WINDOW    = logic("TRIM_WINDOW")
MIN_DIFFERENCE = logic("MIN_DIFFERENCE")
CODE_RANGE     = (logic("CODE_MIN"), logic("CODE_MAX"))
BAND_BITS      = 5
LOCK_WINDOW    = logic("LOCK_WINDOW")
LOCK_WINDOWS   = logic("LOCK_WINDOWS")
UNLOCK_COUNT   = logic("UNLOCK_COUNT")
LOCK_WATCHDOG  = logic("LOCK_TIMEOUT")    # reference cycles from the release
LOCK_WAIT      = logic("LOCK_WAIT")       # reference cycles from the release to the detector's start
LOCK_GUARD     = logic("LOCK_GUARD")
LOCK_HOLD      = logic("LOCK_HOLD")
ALIGN_LIMIT    = logic("ALIGN_LIMIT")

# fb against ref at the first armed reference edge, in slip steps
ALIGN_STEPS    = (1, 2)
# The logic's sample of fb is taken on its own ref clock, which the clock
# tree and the pin wires place up to this far from the PFD's ref edge.
SAMPLE_OFFSET_S = 0.1e-9

# ---------------------------------------------------------------- sequencer steps, reference cycles
# Each step runs from the edge that enters it to the edge that leaves it.
# The search spends one cycle starting and one on its done flag, the trim
# one starting, twelve on the division and its done flag, and after each
# window the count's return through the fb counter's handshake: six or
# seven cycles with the fb phase, taken as 6.5.
COUNT_RETURN   = 6.5
DIVIDE_CYCLES  = 12
PRESET_STEP    = logic("PRESET_CYCLES")
SEARCH_STEP    = 2 + BAND_BITS * logic("SLOT_CYCLES") + logic("CHECK_SETTLE") + logic("SLOT_CYCLES")
ZERO_SLOT      = logic("SLOT_CYCLES")     # a search that ends at band 0 decides it again
TRIM_STEP      = 1 + 2 * (logic("TRIM_SETTLE") + TRIM_WINDOW + COUNT_RETURN) + DIVIDE_CYCLES
CLOSE_STEP     = logic("CLOSE_CYCLES")

# ---------------------------------------------------------------- lock detector timing
# From the release, the first edge the PFD sees: the detector starts after
# LOCK_WAIT, and its first bound leaves its own flop and the counter's
# request flop, so the first counted window opens half a period after edge
# LOCK_WAIT + 2. A window's count comes back after three fb edges (two
# synchroniser flops and the counter's) and five ref edges (two synchroniser
# flops, the done flag, the detector and the sequencer) before locked
# leaves its flop on the sixth.
WINDOW_ORIGIN  = LOCK_WAIT + 2
COUNT_FB_EDGES = 3
LOCK_REPORT    = 5


def sequence(search=True, trim=True, zero_slot=False):
    """Steps from the first cycle of the preset to the phase wait, as (name, reference cycles).

    Without the search the band override is in use, without the trim the
    code override, which also skips the phase wait.
    """
    steps = [("preset and offset trim", PRESET_STEP)]
    if search:
        steps.append(("band search and check", SEARCH_STEP + (ZERO_SLOT if zero_slot else 0)))
    if trim:
        steps.append(("trim at both taps", TRIM_STEP))
    steps.append(("close", CLOSE_STEP))
    return tuple(steps)


SEQUENCE = sequence()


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


# ---------------------------------------------------------------- release

def lock_count(n):
    """Trim count of a 256-cycle window at N = 8 with the ring at N times the reference."""
    return TRIM_WINDOW * n // TRIM_N


def release_tap(count_low, count_high, n):
    """Tap the preset holds until the phase coincidence, and True when fb runs fast there.

    The counts interpolated to 0.5 vdd put that tap's error against lock at
    count_low + count_high - 64 N half counts. Within 5 N / 8 of zero (about
    1%) the phase would slip too slowly to bound the wait, so the 0.6 tap,
    several percent fast, is held instead.
    """
    error = count_low + count_high - 2 * lock_count(n)
    if 8 * abs(error) >= 5 * n:
        return RELEASE_TAPS[0], error > 0
    return RELEASE_TAPS[1], True


def release_skews(frequency_error, f_ref=F_REF):
    """fb minus ref at the first armed reference edge: least and worst, for a relative error at the tap.

    fb slips frequency_error of a period each reference cycle. The release
    follows the cycle whose sample flipped, so fb has slipped one to two
    steps past ref, fb early when it runs fast.
    """
    if not np.isfinite(frequency_error) or frequency_error == 0:
        raise CalibrationError("a release needs a tap off the lock frequency")
    step = abs(frequency_error) / f_ref
    sign = -1.0 if frequency_error > 0 else 1.0
    least = max(ALIGN_STEPS[0] * step - SAMPLE_OFFSET_S, 0.0)
    return sign * least, sign * (ALIGN_STEPS[1] * step + SAMPLE_OFFSET_S)


def align_cycles(frequency_error):
    """Longest wait for the coincidence, in reference cycles: one whole slip, the sample and the release."""
    if not np.isfinite(frequency_error) or frequency_error == 0:
        raise CalibrationError("a release needs a tap off the lock frequency")
    return int(np.ceil(1 / abs(frequency_error))) + ALIGN_STEPS[1]


# ---------------------------------------------------------------- timing

def calibration_time(lock_cycles, align_cycles, f_ref=F_REF, steps=SEQUENCE):
    """Seconds from the first cycle of the preset to locked on the pin.

    align_cycles are the reference cycles spent waiting for the phase
    coincidence (0 under the code override), lock_cycles those from the
    release to locked.
    """
    if lock_cycles is None or not np.isfinite(lock_cycles) or lock_cycles < 0:
        raise CalibrationError("lock was not declared")
    if lock_cycles > LOCK_WATCHDOG + 1:
        raise CalibrationError(f"lock declared after {lock_cycles:g} cycles, past the watchdog of {LOCK_WATCHDOG}")
    if align_cycles is None or not np.isfinite(align_cycles) or not 0 <= align_cycles <= ALIGN_LIMIT:
        raise CalibrationError(f"phase wait of {align_cycles!r} cycles, outside 0 to {ALIGN_LIMIT}")
    if not steps:
        raise CalibrationError("no sequencer steps")
    return (sum(cycles for _, cycles in steps) + align_cycles + lock_cycles) / f_ref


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


def lock_report(ref_edges, fb_edges, origin=WINDOW_ORIGIN, window=LOCK_WINDOW, windows=LOCK_WINDOWS):
    """Reference cycles from the release (ref_edges[0]) to locked on the pin, or None.

    None when lock is not declared, or not before the lock timeout, on the
    edges given. An fb edge that falls on the ref edge sampling it is taken
    on the next one.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    usable = (ref_edges.size - 1 - origin) // window if origin >= 0 else 0
    if usable < windows:
        raise CalibrationError(f"{ref_edges.size} reference edges hold fewer than {windows} windows from {origin}")
    differences = window_counts(ref_edges[origin:origin + usable * window + 1], fb_edges, window)
    declared = lock_declared(differences, windows)
    if declared is None:
        return None

    period = np.median(np.diff(ref_edges))
    bound = ref_edges[origin + (declared + 1) * window] + period / 2
    handed = np.searchsorted(fb_edges, bound, side="right") + COUNT_FB_EDGES - 1
    if handed >= fb_edges.size:
        return None
    seen = int(np.searchsorted(ref_edges, fb_edges[handed], side="right"))
    if seen >= ref_edges.size or seen + LOCK_REPORT - 1 > LOCK_WATCHDOG:
        return None
    return seen + LOCK_REPORT
