# ---------------------------------------------------------------------------
# test_model_corner.py: release rule, start skews and calibration time
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import calibration, corner, timedomain, tuning

F_REF = calibration.F_REF
N     = 16
VDD   = 0.7
KVCO  = 3e9
ICP   = 30e-6


def linear_curve(lock_v):
    vctrl = np.linspace(0.0, VDD, 29)
    return tuning.TuningCurve(vctrl, N * F_REF + KVCO * (vctrl - lock_v))


def flat_pump():
    vctrl = np.linspace(0.0, VDD, 15)
    return tuning.PumpCurve(vctrl, np.full(15, ICP), np.full(15, ICP))


def loop_filter():
    return timedomain.Filter(12e3, 8.8e-12, 223e-15)


def trim_counts(curve):
    return tuple(calibration.trim_count(float(curve.frequency(tap * VDD))) for tap in calibration.TRIM_TAPS)


def case(curve, counts=None):
    return corner.Case(N, 0.0, 10, 30, curve, flat_pump(), trim_counts(curve) if counts is None else counts)


# ---------------------------------------------------------------- known cases

def test_lock_above_the_middle_releases_slow_at_half_vdd():
    # lock at 0.40 V: counts 452 and 533, 39 half counts slow; 0.35 V runs 3.85 GHz, -3.75%
    start = corner.release(case(linear_curve(0.40)), VDD)
    assert case(linear_curve(0.40)).counts == (452, 533)
    assert start.tap == 0.5
    assert start.error == pytest.approx(-0.0375, rel=1e-9)
    assert start.wait == 29
    # a step of 0.15 ns a cycle, fb late: 0.15 - 0.1 and 0.30 + 0.1
    assert start.skews == pytest.approx((0.05e-9, 0.225e-9, 0.40e-9), abs=1e-15)


def test_lock_below_the_middle_releases_fast_at_half_vdd():
    # lock at 0.32 V: counts 483 and 563, 22 half counts fast; +2.25% at 0.35 V
    start = corner.release(case(linear_curve(0.32)), VDD)
    assert start.tap == 0.5
    assert start.error == pytest.approx(0.0225, rel=1e-9)
    assert start.wait == 47
    # a step of 0.09 ns, fb early: the least skew is floored at zero
    assert start.skews == pytest.approx((0.0, -0.14e-9, -0.28e-9), abs=1e-15)


def test_lock_at_the_middle_releases_from_the_upper_tap():
    # counts 471 and 552 put 0.5 vdd one half count off; 0.42 V runs +5.25%
    start = corner.release(case(linear_curve(0.35)), VDD)
    assert start.tap == 0.6
    assert start.error == pytest.approx(0.0525, rel=1e-9)
    assert start.wait == 22
    assert start.skews == pytest.approx((-0.11e-9, -0.315e-9, -0.52e-9), abs=1e-15)


def test_calibration_time_adds_the_wait_and_the_slowest_start():
    outcome = corner.evaluate(case(linear_curve(0.35)), loop_filter(), VDD)
    assert len(outcome.phase_cycles) == 3
    assert all(cycles <= calibration.LOCK_WATCHDOG for cycles in outcome.phase_cycles)
    assert outcome.lock_cycles == max(outcome.phase_cycles)
    before = sum(cycles for _, cycles in calibration.SEQUENCE)
    assert outcome.cal_time_s == pytest.approx((before + 22 + outcome.lock_cycles) / F_REF, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_start_is_kept_in_both_orders(monkeypatch, order):
    answers = iter([130.5, 290.5, 162.5][::order])
    skews = []

    def acquire(n, curve, pump, loop_filter, vdd, phase_error, tap, f_ref):
        skews.append((phase_error, tap))
        return next(answers), None

    monkeypatch.setattr(timedomain, "acquire", acquire)
    outcome = corner.evaluate(case(linear_curve(0.40)), loop_filter(), VDD)
    assert outcome.lock_cycles == 290.5
    assert skews == [(pytest.approx(skew, abs=1e-15), 0.5) for skew in (0.05e-9, 0.225e-9, 0.40e-9)]
    before = sum(cycles for _, cycles in calibration.SEQUENCE)
    assert outcome.cal_time_s == pytest.approx((before + 29 + 290.5) / F_REF, rel=1e-12)


def test_start_that_never_locks_fails(monkeypatch):
    answers = iter([130.5, None, 162.5])
    monkeypatch.setattr(timedomain, "acquire", lambda *args, **kwargs: (next(answers), None))
    with pytest.raises(calibration.CalibrationError, match=r"not declared within 500 cycles.*fb \+225 ps"):
        corner.evaluate(case(linear_curve(0.40)), loop_filter(), VDD)


# ---------------------------------------------------------------- rule against the curve

def test_counts_on_the_wrong_side_fail():
    # convex between the taps: the chord reads 0.5 vdd 2.5% fast, the curve runs 1% slow there
    curve = tuning.TuningCurve([0.0, 0.245, 0.35, 0.455, 0.7], [3.5e9, 3.7e9, 3.96e9, 4.5e9, 5.5e9])
    assert trim_counts(curve) == (473, 576)
    with pytest.raises(calibration.CalibrationError, match="0.50 vdd tap fast.*-1.00%.*wrong flip"):
        corner.release(case(curve), VDD)


def test_wait_past_the_logic_limit_fails():
    # concave: the counts read 0.5 vdd slow past the rule's margin, the curve only 0.3% slow
    curve = tuning.TuningCurve([0.0, 0.245, 0.35, 0.455, 0.7], [3.3e9, 3.5e9, 3.988e9, 4.4e9, 4.6e9])
    with pytest.raises(calibration.CalibrationError, match="336 cycles, past the wait of 256"):
        corner.release(case(curve), VDD)


def test_tap_exactly_at_lock_fails():
    curve = linear_curve(0.35)
    with pytest.raises(calibration.CalibrationError, match="off the lock frequency"):
        corner.release(case(curve, counts=(452, 533)), VDD)


# ---------------------------------------------------------------- worst picks

def outcome(n, wait, lock_cycles, seconds):
    start = corner.Release(0.5, 0.03, wait, (0.0, 0.1e-9, 0.2e-9))
    return corner.Outcome(case(linear_curve(0.40)), start, 0.5, 15e6, 60.0, 3e9, 30e-6,
                          (lock_cycles,) * 3, lock_cycles, seconds)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wait_and_lock_in_both_orders(order):
    outcomes = [outcome(12, 104, 261.5, 4.1e-6), outcome(19, 29, 293.5, 4.2e-6)][::order]
    rows = corner.rows(outcomes)
    assert rows["align_cycles_max"] == 104
    assert rows["lock_cycles_max"] == pytest.approx(293.5)
    assert rows["cal_time_us"] == pytest.approx(4.2)


# ---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("counts", [None, (452,), (452, 533, 600), (452.5, 533), (-1, 533), ("452", "533"),
                                    (True, 533)])
def test_garbled_counts_fail(counts):
    garbled = corner.Case(N, 0.0, 10, 30, linear_curve(0.40), flat_pump(), counts)
    with pytest.raises(corner.CornerError, match="trim counts"):
        corner.release(garbled, VDD)
