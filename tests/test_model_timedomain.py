# ---------------------------------------------------------------------------
# test_model_timedomain.py: filter, PFD, pump and oscillator cycle by cycle
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import timedomain, tuning

F_REF = 250e6
T_REF = 1 / F_REF
N     = 16
R     = 12e3
C1    = 8.8e-12
C2    = 220e-15
KVCO  = 3e9
V_LOCK = 0.35
ICP   = 30e-6


def linear_curve(offset=0.0):
    vctrl = np.linspace(0.0, 0.7, 29)
    return tuning.TuningCurve(vctrl, N * F_REF * (1 + offset) + KVCO * (vctrl - V_LOCK))


def flat_pump(up=ICP, down=ICP):
    vctrl = np.linspace(0.0, 0.7, 15)
    return tuning.PumpCurve(vctrl, np.full(15, up), np.full(15, down))


def loop_filter():
    return timedomain.Filter(R, C1, C2)


# ---------------------------------------------------------------- filter

def test_filter_keeps_the_charge():
    v2, v1 = loop_filter().advance(0.3, 0.35, 20e-6, 1e-9)
    assert C1 * v1 + C2 * v2 == pytest.approx(C1 * 0.35 + C2 * 0.3 + 20e-6 * 1e-9, rel=1e-12)


def test_filter_difference_relaxes_with_its_time_constant():
    tau = R * C1 * C2 / (C1 + C2)
    v2, v1 = loop_filter().advance(0.40, 0.35, 0.0, tau)
    assert v2 - v1 == pytest.approx(0.05 * math.exp(-1), rel=1e-12)


@pytest.mark.parametrize("r, c1, c2", [(0.0, C1, C2), (R, -C1, C2), (R, C1, float("nan"))])
def test_garbled_filter_fails(r, c1, c2):
    with pytest.raises(timedomain.TimeDomainError):
        timedomain.Filter(r, c1, c2)


# ---------------------------------------------------------------- oscillator alone

def test_free_running_divider_edges():
    # no pump current, the ring 1% fast, the first fb edge 0.2 ns late
    idle = flat_pump(0.0, 0.0)
    trace = timedomain.simulate(N, linear_curve(0.01), idle, loop_filter(), V_LOCK, V_LOCK, 12,
                                phase_error=0.2e-9)
    period = N / (N * F_REF * 1.01)
    assert trace.fb_edges[0] == pytest.approx(T_REF + 0.2e-9, abs=1e-14)
    assert np.diff(trace.fb_edges) == pytest.approx(np.full(trace.fb_edges.size - 1, period), abs=1e-14)


# ---------------------------------------------------------------- loop

def first_correction(step):
    """Change of the next fb edge after a reference step, from the charge of one down pulse."""
    charge = -ICP * step
    tau = R * C1 * C2 / (C1 + C2)
    span = T_REF - step / 2
    volt_seconds = charge * span / (C1 + C2) + charge * C1 * tau / (C2 * (C1 + C2)) * (1 - math.exp(-span / tau))
    return -KVCO * volt_seconds / (N * F_REF)


def test_first_correction_after_a_reference_step():
    step = 0.1e-9
    trace = timedomain.simulate(N, linear_curve(), flat_pump(), loop_filter(), V_LOCK, V_LOCK, 8,
                                step_cycle=2, step_s=step)
    assert trace.skew[:2] == pytest.approx([0.0, 0.0], abs=0.05e-12)
    assert trace.skew[2] == pytest.approx(-step, abs=0.05e-12)
    correction = trace.skew[3] - trace.skew[2]
    assert correction == pytest.approx(first_correction(step), rel=0.03)
    assert correction > 0


def test_reference_step_settles():
    trace = timedomain.simulate(N, linear_curve(), flat_pump(), loop_filter(), V_LOCK, V_LOCK, 120,
                                step_cycle=2, step_s=0.1e-9)
    assert abs(trace.skew[-1]) < 2e-12
    assert trace.vctrl[-1] == pytest.approx(V_LOCK, abs=1e-3)


def test_up_current_surplus_leaves_fb_early():
    # with 10% more up current the reset overlap pumps up, so lock sits with fb early
    trace = timedomain.simulate(N, linear_curve(), flat_pump(1.1 * ICP, ICP), loop_filter(), V_LOCK, V_LOCK, 200)
    assert trace.skew[-1] < -1e-12


# ---------------------------------------------------------------- acquisition

def test_locked_loop_is_declared_at_the_fourth_counted_window():
    # idle pump, fb 20 ps after every ref edge: the windows open after edge 102, as the logic's
    idle = flat_pump(0.0, 0.0)
    trace = timedomain.simulate(N, linear_curve(), idle, loop_filter(), V_LOCK, V_LOCK, 300, phase_error=20e-12)
    assert timedomain.lock_cycles(trace) == 239
    assert timedomain.lock_cycles(trace, first=134) == 271


def test_acquisition_windows_start_where_the_logic_counts():
    cycles, _ = timedomain.acquire(N, linear_curve(), flat_pump(0.0, 0.0), loop_filter(), 0.7, 20e-12)
    assert cycles == 239


def test_acquisition_from_release_tap():
    cycles, trace = timedomain.acquire(N, linear_curve(0.02), flat_pump(), loop_filter(), 0.7, 0.4 * T_REF)
    assert cycles is not None and cycles < 300
    assert trace.vctrl[-1] == pytest.approx(V_LOCK - 0.02 * N * F_REF / KVCO, abs=2e-3)


def test_ring_that_cannot_reach_the_target_never_locks():
    # the whole band runs above N f_ref, so vctrl sits at the floor with fb fast
    fast = tuning.TuningCurve([0.0, 0.7], [1.05 * N * F_REF, 1.3 * N * F_REF])
    cycles, _ = timedomain.acquire(N, fast, flat_pump(), loop_filter(), 0.7, 0.0)
    assert cycles is None


def test_too_short_a_trace_fails():
    trace = timedomain.simulate(N, linear_curve(), flat_pump(), loop_filter(), V_LOCK, V_LOCK, 100)
    with pytest.raises(timedomain.TimeDomainError):
        timedomain.lock_cycles(trace)


def test_no_cycles_fails():
    with pytest.raises(timedomain.TimeDomainError):
        timedomain.simulate(N, linear_curve(), flat_pump(), loop_filter(), V_LOCK, V_LOCK, 0)
