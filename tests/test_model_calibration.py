# ---------------------------------------------------------------------------
# test_model_calibration.py: band search, gain trim, timing and lock rules
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import calibration

F_REF = calibration.F_REF


def table(code, tap):
    """Synthetic bank: 2% a code, 5% over the whole control range."""
    return 5e9 * (1 - 0.02 * code) * (1 + 0.05 * (tap - 0.5))


# ---------------------------------------------------------------- band search

def test_search_keeps_the_slowest_band_still_fast():
    # at 0.6 vdd band 10 runs 4.020 GHz and band 11 3.920 GHz
    faster = calibration.table_decision(table, 3.99e9)
    assert calibration.search_band(faster, check=False) == 10


def test_check_takes_the_next_band():
    # band 10 still runs 3.970 GHz at 0.35 vdd, above the target
    faster = calibration.table_decision(table, 3.96e9)
    assert calibration.search_band(faster) == 11


def test_check_keeps_a_band_that_is_slow_at_the_low_tap():
    # band 11: 3.92 GHz at 0.6 vdd is above 3.91; 3.87 GHz at 0.35 vdd is not
    faster = calibration.table_decision(table, 3.91e9)
    assert calibration.search_band(faster) == 11


def test_target_above_the_fastest_band_fails():
    faster = calibration.table_decision(table, 5.1e9)
    with pytest.raises(calibration.CalibrationError, match="band 0 still slow"):
        calibration.search_band(faster)


def test_target_below_the_slowest_band_fails():
    faster = calibration.table_decision(table, 1.0e9)
    with pytest.raises(calibration.CalibrationError, match="band 31 still fast"):
        calibration.search_band(faster)


@pytest.mark.parametrize("error, expected", [(0.01, True), (-0.01, False)])
def test_detector_error_sign(error, expected):
    # the band runs 0.5% below the target
    faster = calibration.table_decision(lambda code, tap: 0.995 * 4e9, 4e9, error)
    assert faster(3, 0.6) is expected


# ---------------------------------------------------------------- gain trim

@pytest.mark.parametrize("hz, count", [(4.0e9, 512), (4.0039e9, 512), (4.0040e9, 512), (4.0079e9, 513)])
def test_trim_counts_are_whole(hz, count):
    assert calibration.trim_count(hz) == count


def test_code_from_counts():
    # 164 x 19 / 80 = 38.95
    assert calibration.trim_code(552, 632, 19, 164) == 39


def test_difference_under_sixteen_fails():
    with pytest.raises(calibration.CalibrationError, match="difference 15"):
        calibration.trim_code(500, 515, 12, 164)


@pytest.mark.parametrize("low, high, n", [(500, 540, 19), (500, 810, 12)])
def test_code_outside_range_fails_and_is_never_clipped(low, high, n):
    # 164 x 19 / 40 = 77.9 and 164 x 12 / 310 = 6.35
    with pytest.raises(calibration.CalibrationError, match="outside 7 to 63"):
        calibration.trim_code(low, high, n, 164)


@pytest.mark.parametrize("low, high, n, code", [(500, 800, 12, 7), (500, 550, 19, 62)])
def test_codes_at_the_range_ends_pass(low, high, n, code):
    assert calibration.trim_code(low, high, n, 164) == code


# ---------------------------------------------------------------- timing

def test_sequence_follows_the_logic_package():
    # preset 34; search 1 + 5 x 10 + 10 + 10 + 1; trim 1 + 2 x (16 + 256 + 6.5) + 12; close 16
    assert [cycles for _, cycles in calibration.SEQUENCE] == [34, 72, 570, 16]
    assert sum(cycles for _, cycles in calibration.sequence(search=False)) == 620
    assert sum(cycles for _, cycles in calibration.sequence(trim=False)) == 122
    assert sum(cycles for _, cycles in calibration.sequence(search=False, trim=False)) == 50
    assert sum(cycles for _, cycles in calibration.sequence(zero_slot=True)) == 702


def test_calibration_time_adds_steps_wait_and_lock():
    # 692 cycles of steps, 11 waiting for the coincidence and 239 from the release to locked
    assert calibration.calibration_time(239, 11) == pytest.approx(942 / F_REF)
    assert calibration.calibration_time(239, 0, steps=calibration.sequence(trim=False)) == pytest.approx(361 / F_REF)


@pytest.mark.parametrize("cycles", [None, float("nan"), -1, calibration.LOCK_WATCHDOG + 2])
def test_lock_never_declared_fails(cycles):
    with pytest.raises(calibration.CalibrationError):
        calibration.calibration_time(cycles, 11)


@pytest.mark.parametrize("wait", [None, float("nan"), -1, calibration.ALIGN_LIMIT + 1, F_REF])
def test_phase_wait_outside_the_limit_fails(wait):
    # F_REF in the wait's place is the old call calibration_time(cycles, f_ref)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibration_time(239, wait)


def test_no_steps_fail():
    with pytest.raises(calibration.CalibrationError):
        calibration.calibration_time(239, 11, steps=())


# ---------------------------------------------------------------- lock detector timing

def release_edges(cycles=520, offset=20e-12, extra=()):
    """Reference edges from the release and fb edges offset from them, with extra fb edges
    at the given times in reference periods."""
    ref = np.arange(cycles) / F_REF
    fb = np.sort(np.concatenate([ref + offset, np.asarray(extra, dtype=float) / F_REF]))
    return ref, fb


def test_locked_loop_reports_after_the_fourth_counted_window():
    # windows from 102.5 periods; lock at the bound at 230.5, the count back at the third
    # fb edge (233 + 20 ps), seen on edge 234, locked five edges later
    assert calibration.lock_report(*release_edges()) == 239


def test_early_fb_is_seen_an_edge_sooner():
    # the third fb edge comes 20 ps before edge 233, which takes it
    assert calibration.lock_report(*release_edges(offset=-20e-12)) == 238


@pytest.mark.parametrize("slip, cycles", [(102.2, 239), (102.8, 271)])
def test_windows_open_half_a_period_after_edge_102(slip, cycles):
    # an extra fb edge before the first bound is not counted; one after it delays lock a window
    assert calibration.lock_report(*release_edges(extra=[slip])) == cycles


@pytest.mark.parametrize("windows, cycles", [(8, 495), (9, None)])
def test_lock_after_the_timeout_is_not_reported(windows, cycles):
    # a slip in each of the first windows: lock at the bound at 486.5 still counts, at 518.5 not
    slips = [102.8 + 32 * index for index in range(windows)]
    assert calibration.lock_report(*release_edges(extra=slips)) == cycles


def test_too_few_edges_for_four_windows_fail():
    with pytest.raises(calibration.CalibrationError):
        calibration.lock_report(*release_edges(cycles=230))


def test_negative_window_origin_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.lock_report(*release_edges(), origin=-1)


# ---------------------------------------------------------------- lock detector

def edges(cycles, ratio):
    ref = np.arange(1, cycles + 1) / F_REF
    fb = np.arange(1, int(cycles * ratio) + 8) / (F_REF * ratio)
    return ref, fb


def test_locked_loop_is_declared_after_four_windows():
    ref, fb = edges(32 * 6 + 1, 1.0)
    fb = fb + 20e-12
    assert calibration.lock_declared(calibration.window_counts(ref, fb)) == 3


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_one_percent_off_is_never_declared(ratio):
    ref, fb = edges(32 * 12 + 1, ratio)
    differences = calibration.window_counts(ref, fb)
    assert calibration.lock_declared(differences) is None


def test_too_few_reference_edges_fail():
    ref, fb = edges(20, 1.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.window_counts(ref, fb)


# ---------------------------------------------------------------- lock point over band edges

def bank(step, gain):
    """Bands step apart, each tuning by gain over vdd, straight."""
    def hz(code, tap):
        return 6e9 * (1 + step) ** -code * (1 + gain * (tap - 0.5))
    return hz


def lock_points(step, gain):
    """Lock point of every target 0.2% either side of a band's edge at either tap, detector error 1% either sign."""
    hz = bank(step, gain)
    points = []
    for code in range(4, 28):
        for tap in (calibration.SEARCH_TAP, calibration.CHECK_TAP):
            for side in (0.998, 1.002):
                target = hz(code, tap) * side
                for error in (-0.01, 0.01):
                    band = calibration.search_band(calibration.table_decision(hz, target, error))
                    points.append(0.5 + (target / hz(band, 0.5) - 1) / gain)
    return np.array(points)


def test_lock_stays_inside_the_window_with_a_short_band_step():
    # 5% a band and 50% over vdd: a band step is 0.1 vdd of tuning
    points = lock_points(0.05, 0.5)
    assert points.min() >= 0.35 and points.max() <= 0.65


def test_lock_stays_inside_the_window_with_a_long_band_step():
    points = lock_points(0.10, 0.5)
    assert points.min() >= 0.35 and points.max() <= 0.65
