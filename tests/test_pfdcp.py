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


def test_charge_zero_interpolates_a_bracketed_zero():
    skews = [-10e-12, 10e-12]
    charges = [ICP * (s - 4.0e-12) for s in skews]
    assert pfdcp.charge_zero(skews, charges) == pytest.approx(4.0e-12, abs=1e-15)


@pytest.mark.parametrize("offset", [-17e-12, 23e-12])
def test_charge_zero_extrapolates_either_side(offset):
    skews = [-10e-12, 10e-12]
    charges = [ICP * (s - offset) for s in skews]
    assert pfdcp.charge_zero(skews, charges) == pytest.approx(offset, abs=1e-15)
    assert pfdcp.charge_zero(skews[::-1], charges[::-1]) == pytest.approx(offset, abs=1e-15)


def test_charge_zero_of_known_pump():
    skews = [-10e-12, 10e-12]
    t, current, windows = pump_cycles(skews, offset=-6.3e-12)
    charges = pfdcp.window_charges(t, current, windows)
    assert pfdcp.charge_zero(skews, charges) == pytest.approx(-6.3e-12, abs=0.1e-12)


def test_charge_zero_refuses_falling_charge():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_zero([-10e-12, 10e-12], [2e-16, 1e-16])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_zero([-10e-12, 10e-12], [1e-16, -1e-16])


def test_charge_zero_of_garbled_input_fails():
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_zero([-10e-12], [1e-16])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_zero([-10e-12, np.inf], [1e-16, 2e-16])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.charge_zero([5e-12, 5e-12], [1e-16, 2e-16])


# ---------------------------------------------------------------- codes

def test_code_bits_lsb_first():
    assert pfdcp.code_bits(25) == [1, 0, 0, 1, 1, 0]
    assert pfdcp.code_bits(40) == [0, 0, 0, 1, 0, 1]
    assert "alter vc5 dc=0.7" in pfdcp.code_alters(40, 0.7)
    assert "alter vc0 dc=0\n" in pfdcp.code_alters(40, 0.7)


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.code_bits(code)


# ---------------------------------------------------------------- charge windows of one level

def test_pair_windows_hold_one_edge_pair_each():
    ref, fb, windows, stop = pfdcp.pair_plan()
    assert len(windows) == len(pfdcp.SKEWS)
    for r, f, (start, end), skew in zip(ref, fb, windows, pfdcp.SKEWS):
        assert start < min(r, f) and max(r, f) + 0.2e-9 < end
        assert f - r == pytest.approx(skew)
    assert windows[0][1] <= windows[1][0] and windows[-1][1] < stop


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


def test_sweep_reads_one_current_column():
    result = sim.Result("leakage", "", {}, CASES)
    vctrl, current = pfdcp.sweep(result.table("leak_sweep.dat"), "i(vmeter)", 3)
    assert vctrl == pytest.approx([0.21, 0.35, 0.49])
    assert current == pytest.approx([-2e-9, 1e-9, 4e-9])


def test_sweep_of_the_wrong_length_fails():
    result = sim.Result("leakage", "", {}, CASES)
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.sweep(result.table("leak_sweep.dat"), "i(vmeter)", pfdcp.sweep_points())
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.sweep(result.table("leak_sweep.dat"), "i(vmc1)", 3)


def test_missing_wrdata_file_fails():
    result = sim.Result("phase", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("absent.dat")


# ---------------------------------------------------------------- one phase run

def write_phase_run(folder, offset, vdd=0.7, step=0.5e-12):
    """Charge and clock tables of one phase run: a pump with the given offset at every level."""
    ref_edges, fb_edges, windows, stop = pfdcp.pair_plan()
    t = np.arange(0.0, stop, step)
    current = np.zeros_like(t)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for r, f in zip(ref_edges, fb_edges):
        current += np.where((t >= r) & (t < r + 60e-12 + (f - r) - offset), ICP, 0.0)
        current -= np.where((t >= r) & (t < r + 60e-12), ICP, 0.0)
        ref += np.clip((t - r) / 18e-12, 0, 1) * (t < r + 0.1e-9) * vdd
        fb += np.clip((t - f) / 18e-12, 0, 1) * (t < f + 0.1e-9) * vdd
    for k in range(len(pfdcp.LEVELS)):
        with open(folder / f"phase_{k}.dat", "w") as handle:
            handle.write("time i(vmeter) i(vmc1) v(ref) v(fb)\n")
            for row in zip(t, current, np.zeros_like(t), ref, fb):
                handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return windows


def test_phase_points_add_the_idle_current_of_the_period(tmp_path):
    windows = write_phase_run(tmp_path, offset=2.0e-12)
    result = sim.Result("phase", "", {}, tmp_path)
    idle = 20e-9
    leak = (np.array([0.0, 0.7]), np.array([idle, idle]))
    points = pfdcp.phase_points(result, windows, 0.7, leak)
    rest = pfdcp.T_REF - (windows[0][1] - windows[0][0])
    assert sorted(points) == sorted(pfdcp.LEVELS)
    for skews, charges in points.values():
        # idle current into the filter calls for less up time, so the zero moves early
        expected = 2.0e-12 - idle * rest / ICP
        assert pfdcp.charge_zero(skews, charges) == pytest.approx(expected, abs=0.1e-12)


# ---------------------------------------------------------------- trimmed codes

def test_trimmed_codes_without_the_oscillator_cells_fail(tmp_path):
    netlist = CASES / "cells_without_oscillator.spice"
    corner = sim.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1, netlist, netlist, tmp_path)
    with pytest.raises(pfdcp.MeasureError, match="ring_start, band_cell, clk_buf, tspc23"):
        pfdcp.trimmed_codes(corner)
