# ---------------------------------------------------------------------------
# test_pfdcp.py: charge, skew and hold measurements of the pfdcp bench
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import pfdcp, sim

CASES = pathlib.Path(__file__).parent / "cases" / "pfdcp"
ICP = 48e-6


def pump_cycles(skews, offset, step=0.1e-12):
    """One cycle a skew: up for 60 ps plus the skew less the offset, down for 60 ps."""
    period = 4e-9
    t = np.arange(0.0, period * len(skews) + 1e-9, step)
    current = np.zeros_like(t)
    windows = []
    for k, skew in enumerate(skews):
        edge = k * period + 1e-9
        current += np.where((t >= edge) & (t < edge + 60e-12 + skew - offset), ICP, 0.0)
        current -= np.where((t >= edge) & (t < edge + 60e-12), ICP, 0.0)
        windows.append((edge - 0.5e-9, edge + 3e-9))
    return t, current, windows


# ---------------------------------------------------------------- charge

def test_charge_of_a_known_pulse():
    t = np.arange(0.0, 1e-9, 1e-12)
    current = np.where((t >= 200e-12) & (t < 260e-12), ICP, 0.0)
    charge = pfdcp.window_charges(t, current, [(0.0, 0.5e-9)])[0]
    assert charge == pytest.approx(ICP * 60e-12, rel=0.02)


def test_charge_windows_split_the_data():
    t = np.arange(0.0, 2e-9, 1e-12)
    current = np.where(t < 1e-9, 1e-6, -2e-6)
    first, second = pfdcp.window_charges(t, current, [(0.1e-9, 0.6e-9), (1.2e-9, 1.7e-9)])
    assert first == pytest.approx(0.5e-15, rel=1e-6)
    assert second == pytest.approx(-1.0e-15, rel=1e-6)


def test_charge_window_outside_data_fails():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.window_charges(t, np.zeros_like(t), [(0.5e-9, 1.5e-9)])


def test_charge_of_unordered_time_fails():
    t = np.array([0.0, 2e-12, 1e-12, 3e-12])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.window_charges(t, np.zeros(4), [(0.0, 3e-12)])


# ---------------------------------------------------------------- skew

def square(delay, stop=8e-9, period=4e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - delay, period) / period
    v = np.interp(phase, [0, 18e-12 / period, 0.5, 0.5 + 18e-12 / period, 1.0], [0, 0.7, 0.7, 0, 0])
    return t, v


def test_skew_sign_and_size():
    t, ref = square(1e-9)
    _, fb = square(1e-9 + 7e-12)
    skews = pfdcp.window_skews(t, ref, fb, 0.35, [(0.5e-9, 4.5e-9), (4.5e-9, 7.9e-9)])
    assert skews == pytest.approx([7e-12, 7e-12], abs=0.05e-12)
    early = pfdcp.window_skews(t, fb, ref, 0.35, [(0.5e-9, 4.5e-9)])
    assert early[0] == pytest.approx(-7e-12, abs=0.05e-12)


def test_skew_window_without_an_edge_fails():
    t, ref = square(1e-9)
    _, fb = square(1e-9 + 7e-12)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.window_skews(t, ref, fb, 0.35, [(1.5e-9, 2.5e-9)])


# ---------------------------------------------------------------- zero of net charge

def test_zero_crossing_of_known_pump():
    skews = [-24e-12, -8e-12, 8e-12, 24e-12]
    t, current, windows = pump_cycles(skews, offset=3.7e-12)
    charges = pfdcp.window_charges(t, current, windows)
    assert pfdcp.zero_crossing(skews, charges) == pytest.approx(3.7e-12, abs=0.1e-12)


def test_zero_crossing_ignores_input_order():
    skews = [8e-12, -24e-12, 24e-12, -8e-12]
    charges = [ICP * (s + 5.2e-12) for s in skews]
    assert pfdcp.zero_crossing(skews, charges) == pytest.approx(-5.2e-12, abs=1e-15)


def test_zero_crossing_refuses_falling_charge():
    skews = [-10e-12, 0.0, 10e-12]
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_crossing(skews, [1e-16, -1e-17, -2e-16])


def test_zero_crossing_without_sign_change_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_crossing([-10e-12, 10e-12], [1e-16, 2e-16])


def test_zero_crossing_of_garbled_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_crossing([-10e-12, np.nan], [-1e-16, 1e-16])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.zero_crossing([-10e-12, 10e-12, 20e-12], [-1e-16, 1e-16])


def test_next_skews_brackets_the_estimate():
    skews = [-24e-12, -8e-12, 8e-12, 24e-12]
    charges = [ICP * (s - 3e-12) for s in skews]
    low, high = pfdcp.next_skews(skews, charges)
    assert (low + high) / 2 == pytest.approx(3e-12, abs=1e-15)
    assert high - low == pytest.approx(2 * pfdcp.REFINE)
    assert pfdcp.next_skews([1e-12, 5e-12], [-1e-17, 1e-17]) is None


def test_next_skews_extrapolates_an_unbracketed_zero():
    skews = [-24e-12, -8e-12, 8e-12, 24e-12]
    charges = [ICP * (s + 30e-12) for s in skews]
    low, high = pfdcp.next_skews(skews, charges)
    assert (low + high) / 2 == pytest.approx(-30e-12, abs=1e-15)


# ---------------------------------------------------------------- worst picks

@pytest.mark.parametrize("values", [[-12.0, 5.0], [5.0, -12.0], [12.0, -5.0], [-5.0, 12.0]])
def test_worst_magnitude_either_order(values):
    assert pfdcp.worst_magnitude(values) == 12.0


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.worst_magnitude([])


def test_mismatch_worst_at_either_end():
    vctrl = np.array([0.0, 0.21, 0.35, 0.49, 0.7])
    up = np.array([10e-6, 50e-6, 48e-6, 47e-6, 1e-6])
    down = np.array([1e-6, 45e-6, 48e-6, 48e-6, 10e-6])
    low_end = pfdcp.mismatch_pct(vctrl, up, down, 0.21, 0.49)
    assert low_end == pytest.approx(5 / 47.5 * 100, rel=1e-6)
    high_end = pfdcp.mismatch_pct(vctrl, up[::-1], down[::-1], 0.21, 0.49)
    assert high_end == pytest.approx(5 / 47.5 * 100, rel=1e-6)
    assert pfdcp.mismatch_pct(vctrl, down, up, 0.21, 0.49) == pytest.approx(low_end)


def test_mismatch_without_current_fails():
    vctrl = np.array([0.21, 0.35, 0.49])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.mismatch_pct(vctrl, np.zeros(3), np.zeros(3), 0.21, 0.49)


# ---------------------------------------------------------------- settling

def test_settle_time_of_known_exponential():
    t = np.arange(0.0, 100e-9, 0.05e-9)
    v = 0.455 - 0.21 * np.exp(-t / 5e-9)
    settle = pfdcp.settle_time(t, v, 0.455, 2e-3, 0.0, 100e-9)
    assert settle == pytest.approx(5e-9 * np.log(0.21 / 2e-3), abs=0.1e-9)


def test_settle_time_of_unsettled_wave_fails():
    t = np.arange(0.0, 20e-9, 0.05e-9)
    v = 0.455 - 0.21 * np.exp(-t / 5e-9)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.settle_time(t, v, 0.455, 2e-3, 0.0, 20e-9)


# ---------------------------------------------------------------- simulator output

def test_garbled_wrdata_file_fails():
    result = sim.Result("phase", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("garbled_phase.dat")


def test_missing_wrdata_file_fails():
    result = sim.Result("phase", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("absent.dat")
