# ---------------------------------------------------------------------------
# test_pfdcp.py: charge, skew and hold measurements of the pfdcp bench
# ---------------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from benches import pfdcp, sim
from model import calibration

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
    assert pfdcp.code_levels(40, 0.7) == {"c0": 0, "c1": 0, "c2": 0, "c3": 0.7, "c4": 0, "c5": 0.7}


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.code_bits(code)


# ---------------------------------------------------------------- charge windows of one level

def test_pair_windows_are_whole_periods_after_an_unmeasured_one():
    ref, fb, windows, stop = pfdcp.pair_plan()
    assert len(ref) == len(fb) == len(pfdcp.SKEWS) + 1 and len(windows) == len(pfdcp.SKEWS)
    assert fb[0] - ref[0] == pytest.approx(pfdcp.SKEWS[0])
    for r, f, (start, end), skew in zip(ref[1:], fb[1:], windows, pfdcp.SKEWS):
        assert end - start == pytest.approx(pfdcp.T_REF)
        assert start < min(r, f) and max(r, f) + 0.2e-9 < end
        assert f - r == pytest.approx(skew)
    assert windows[0][0] > ref[0] + 0.2e-9
    assert windows[0][1] == pytest.approx(windows[1][0]) and windows[-1][1] < stop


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


# ---------------------------------------------------------------- preset steps

PRESET_VDD = 0.7


def preset_wave(taus, kicks=(), step=0.05e-9):
    """vctrl from 0 V through each step's tap, settling with the step's time constant.

    kicks are (step index, time after its start, size in V) of a decaying
    disturbance that pushes vctrl out of the tolerance again.
    """
    starts, stop = pfdcp.preset_plan()
    t = np.arange(0.0, stop + step / 2, step)
    v = np.zeros_like(t)
    level = 0.0
    for k, (tap, start, end) in enumerate(zip(pfdcp.TAP_ORDER, starts, starts[1:] + [stop])):
        inside = (t >= start) & (t <= end)
        target = pfdcp.TAPS[tap] * PRESET_VDD
        v[inside] = target + (level - target) * np.exp(-(t[inside] - start) / taus[k])
        for index, after, size in kicks:
            if index == k:
                late = inside & (t >= start + after)
                v[late] += size * np.exp(-(t[late] - start - after) / 0.5e-9)
        level = v[inside][-1]
    return t, v


def expected_margin(k, tau, start_level):
    target = pfdcp.TAPS[pfdcp.TAP_ORDER[k]] * PRESET_VDD
    return pfdcp.GIVEN_CYCLES[k] - tau * np.log(abs(start_level - target) / pfdcp.PRESET_TOL) / pfdcp.T_REF


def test_taps_follow_the_sequencer():
    fractions = [pfdcp.TAPS[tap] for tap in pfdcp.TAP_ORDER]
    assert fractions == [calibration.SEARCH_TAP, calibration.CHECK_TAP, calibration.TRIM_TAPS[1],
                         calibration.RELEASE_TAP]
    package = (sim.ROOT / "rtl" / "qpll_pkg.sv").read_text()
    codes = {int(value, 2): int(name) / 100 for name, value in
             re.findall(r"TAP_0(\d\d)\s*=\s*2'b([01]{2})", package)}
    assert codes == pfdcp.TAPS
    assert pfdcp.GIVEN_CYCLES == (35, 10, 16.5, 14.5)


def test_steps_start_on_reference_edges_and_outlast_their_cycles():
    starts, stop = pfdcp.preset_plan()
    assert starts[0] == 0.0
    edges = (np.array(starts[1:]) - pfdcp.FIRST_EDGE) / pfdcp.T_REF
    assert edges == pytest.approx(np.round(edges), abs=1e-9)
    lengths = np.diff(starts + [stop]) / pfdcp.T_REF
    assert np.all(lengths >= np.array(pfdcp.GIVEN_CYCLES) + pfdcp.PRESET_TAIL - 1e-9)


def test_selects_carry_each_step_tap():
    starts, _ = pfdcp.preset_plan()
    for bit in (0, 1):
        fields = pfdcp.select_pwl(starts, bit)[4:-1].split()
        times = np.array([float(value) for value in fields[0::2]])
        levels = [fields[k] for k in range(1, len(fields), 2)]
        for start, tap in zip(starts, pfdcp.TAP_ORDER):
            level = levels[int(np.searchsorted(times, start + 2 * pfdcp.EDGE, side="right")) - 1]
            assert level == f"{{{(tap >> bit) & 1}*vdd}}"


def test_margin_of_known_steps():
    taus = (6e-9, 3e-9, 4e-9, 5e-9)
    t, v = preset_wave(taus)
    steps = pfdcp.preset_steps(t, v, PRESET_VDD)
    levels = [0.0] + [pfdcp.TAPS[tap] * PRESET_VDD for tap in pfdcp.TAP_ORDER[:-1]]
    for k, (fraction, error, margin) in enumerate(steps):
        assert fraction == pfdcp.TAPS[pfdcp.TAP_ORDER[k]]
        assert error < 1e-6
        assert margin == pytest.approx(expected_margin(k, taus[k], levels[k]), abs=0.02)


@pytest.mark.parametrize("slow, tau", [(1, 6e-9), (3, 8e-9)])
def test_slowest_step_sets_the_margin_in_either_place(slow, tau, tmp_path, monkeypatch):
    taus = [2e-9] * 4
    taus[slow] = tau
    t, v = preset_wave(taus)
    monkeypatch.setattr(sim, "run", lambda corner, name, text: sim.Result(name, "", {}, tmp_path))
    with open(tmp_path / "preset.dat", "w") as handle:
        handle.write(" time v(vctrl)\n")
        np.savetxt(handle, np.column_stack([t, v]))
    _, margin = pfdcp.preset_hold(corner_at(tmp_path), 30)
    levels = [0.0] + [pfdcp.TAPS[tap] * PRESET_VDD for tap in pfdcp.TAP_ORDER[:-1]]
    assert margin == pytest.approx(expected_margin(slow, taus[slow], levels[slow]), abs=0.02)


def test_kick_after_settling_counts_from_its_end():
    t, v = preset_wave([3e-9] * 4, kicks=[(1, 30e-9, 5e-3)])
    margin = pfdcp.preset_steps(t, v, PRESET_VDD)[1][2]
    start = pfdcp.preset_plan()[0][1]
    settled = start + 30e-9 + 0.5e-9 * np.log(5e-3 / pfdcp.PRESET_TOL)
    assert margin == pytest.approx(pfdcp.GIVEN_CYCLES[1] - (settled - start) / pfdcp.T_REF, abs=0.02)
    assert margin < 3


def test_step_never_settled_gives_a_negative_margin():
    t, v = preset_wave([3e-9, 40e-9, 3e-9, 3e-9])
    starts, stop = pfdcp.preset_plan()
    margin = pfdcp.preset_steps(t, v, PRESET_VDD)[1][2]
    assert margin == pytest.approx(pfdcp.GIVEN_CYCLES[1] - (starts[2] - starts[1]) / pfdcp.T_REF, abs=1e-6)
    assert margin < 0


def test_hold_error_is_read_at_each_step_end():
    t, v = preset_wave([3e-9] * 4)
    starts, stop = pfdcp.preset_plan()
    v = v + np.where((t > starts[3] - 5e-9) & (t < starts[3]), 0.8e-3, 0.0)
    errors = [error for _, error, _ in pfdcp.preset_steps(t, v, PRESET_VDD)]
    assert errors[2] == pytest.approx(0.8e-3, rel=1e-3)
    assert max(errors[:2] + errors[3:]) < 1e-6


@pytest.mark.parametrize("damage", ["short", "nan", "reversed"])
def test_garbled_preset_record_fails(damage):
    t, v = preset_wave([3e-9] * 4)
    if damage == "short":
        keep = t < pfdcp.preset_plan()[0][3]
        t, v = t[keep], v[keep]
    elif damage == "nan":
        v[len(v) // 3] = np.nan
    else:
        t = t[::-1]
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.preset_steps(t, v, PRESET_VDD)


# ---------------------------------------------------------------- simulator output

def test_garbled_wrdata_file_fails():
    result = sim.Result("phase", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("garbled_phase.dat")


def test_missing_wrdata_file_fails():
    result = sim.Result("phase", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("absent.dat")


# ---------------------------------------------------------------- DC path of the current sweeps

UP_AND_DOWN = [pfdcp.UP, pfdcp.DOWN]


def path_currents(vdd, codes, states, current, points=None):
    """A sweep path's wrdata columns, with current(code, state, vctrl) on each sweep's points and 0 elsewhere."""
    breaks, firsts = pfdcp.sweep_path(vdd, codes, states)
    count = breaks[-1][0] + 1 if points is None else points
    path = np.arange(count, dtype=float)
    index = [point for point, _ in breaks]
    vctrl = np.interp(path, index, [levels["vctrl"] for _, levels in breaks])
    meter = np.zeros(count)
    for (code, state), first in firsts.items():
        rows = slice(first, first + pfdcp.sweep_points())
        meter[rows] = [current(code, state, v) for v in vctrl[rows]]
    return {"v-sweep": path, "v(vctrl)": vctrl, "i(vmeter)": meter}


def test_sweep_path_ramps_the_supply_then_runs_every_code_up_and_then_down():
    points, firsts = pfdcp.sweep_path(VDD, [30, 7], UP_AND_DOWN)
    assert points[0][0] == 0 and set(points[0][1].values()) == {0.0}
    assert list(firsts) == [(30, 0), (7, 0), (30, 1), (7, 1)]
    steps = pfdcp.sweep_points() - 1
    assert [firsts[key] for key in firsts] == [
        pfdcp.PATH_RAMP, pfdcp.PATH_RAMP + steps + pfdcp.PATH_STEP,
        pfdcp.PATH_RAMP + 2 * steps + pfdcp.PATH_STEP + pfdcp.PATH_MOVE,
        pfdcp.PATH_RAMP + 3 * steps + 2 * pfdcp.PATH_STEP + pfdcp.PATH_MOVE]
    for (code, state), first in firsts.items():
        start = next(levels for point, levels in points if point == first)
        end = next(levels for point, levels in points if point == first + steps)
        assert start["supply"] == VDD
        assert start["vctrl"] == pytest.approx(0.3 * VDD) and end["vctrl"] == pytest.approx(0.7 * VDD)
        # up on: up high and upb low; down on: dn high and dnb low
        on = {0: ("up", "upb"), 1: ("dn", "dnb")}[state]
        off = {0: ("dn", "dnb"), 1: ("up", "upb")}[state]
        assert (start[on[0]], start[on[1]], start[off[0]], start[off[1]]) == (VDD, 0, 0, VDD)
        assert start == dict(end, vctrl=start["vctrl"])
        assert [start[f"c{i}"] for i in range(6)] == [VDD * bit for bit in pfdcp.code_bits(code)]


def test_leakage_path_keeps_the_pump_idle():
    points, firsts = pfdcp.sweep_path(VDD, [30, 7, 63], [{}])
    assert list(firsts) == [(30, 0), (7, 0), (63, 0)]
    for _, levels in points[1:]:
        assert (levels["up"], levels["upb"], levels["dn"], levels["dnb"]) == (0, VDD, 0, VDD)


def test_path_sweeps_take_each_sweep_from_its_own_points():
    def current(code, state, vctrl):
        return (1.0 if state == 0 else -1.1) * code * 1e-6 * (1 + vctrl)
    points, firsts = pfdcp.sweep_path(VDD, [30, 7], UP_AND_DOWN)
    sweeps = pfdcp.path_sweeps(path_currents(VDD, [30, 7], UP_AND_DOWN, current), points, firsts, ("i(vmeter)",))
    vctrl, up = sweeps[(7, 0)]
    assert vctrl == pytest.approx(np.linspace(0.21, 0.49, pfdcp.sweep_points()))
    assert up == pytest.approx(7e-6 * (1 + vctrl))
    assert sweeps[(30, 1)][1] == pytest.approx(-33e-6 * (1 + vctrl))


def test_path_sweeps_of_a_short_or_garbled_path_fail():
    points, firsts = pfdcp.sweep_path(VDD, [30], UP_AND_DOWN)
    with pytest.raises(pfdcp.MeasureError, match="points"):
        pfdcp.path_sweeps(path_currents(VDD, [30], UP_AND_DOWN, lambda *_: 1e-6, points=100),
                          points, firsts, ("i(vmeter)",))
    table = path_currents(VDD, [30], UP_AND_DOWN, lambda *_: 1e-6)
    table["v(vctrl)"][firsts[(30, 1)] + 2] += 0.01
    with pytest.raises(pfdcp.MeasureError, match="vctrl"):
        pfdcp.path_sweeps(table, points, firsts, ("i(vmeter)",))
    table = path_currents(VDD, [30], UP_AND_DOWN, lambda *_: 1e-6)
    table["i(vmeter)"][firsts[(30, 0)]] = np.nan
    with pytest.raises(pfdcp.MeasureError, match="non-finite"):
        pfdcp.path_sweeps(table, points, firsts, ("i(vmeter)",))
    with pytest.raises(pfdcp.MeasureError, match="columns"):
        pfdcp.path_sweeps(table, points, firsts, ("i(vmc1)",))


def test_path_sweeps_refuse_a_cold_sweep_file():
    # the leakage file of the former cold DC sweep: no path and no vctrl column
    table = sim.Result("leakage", "", {}, CASES).table("leak_sweep.dat")
    points, firsts = pfdcp.sweep_path(VDD, [30], [{}])
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.path_sweeps(table, points, firsts, ("i(vmeter)",))


def test_current_deck_draws_its_seed_on_one_path_without_stepping(tmp_path):
    corner = corner_at(tmp_path)
    text = pfdcp.current_deck(corner, [30, 31], seed=3)
    points, _ = pfdcp.sweep_path(VDD, [30, 31], UP_AND_DOWN)
    assert ".option seed=3" in text and ".param mismatch=1" in text
    assert f"\ndc vpath 0 {points[-1][0]} 1\n" in text and text.count("\ndc ") == 1
    assert "gminsteps=0 srcsteps=0" in text and "alter" not in text and "Vdd " not in text
    assert "Bsupply vdd 0 V = pwl(v(path), 0, 0, 60, 0.7," in text and "Rup up_src up 1k" in text
    nominal = pfdcp.current_deck(corner, [30, 31])
    assert ".option seed" not in nominal and ".param mismatch=0" in nominal


def test_current_decks_of_one_seed_draw_alike_at_any_codes(tmp_path):
    # the row's and the information runs of a seed hold the same devices in the same order
    corner = corner_at(tmp_path)
    row = pfdcp.current_deck(corner, [30, 31], seed=2)
    info = pfdcp.current_deck(corner, list(pfdcp.INFO_CODES), seed=2)
    assert instances(row) == instances(info) and len(instances(row)) == 2


def test_pump_current_reads_up_and_down_of_each_code(tmp_path, monkeypatch):
    def current(code, state, vctrl):
        return code * 1e-6 if state == 0 else -code * 1.05e-6

    def run(corner, name, text, expect=()):
        write_table(tmp_path / "current.dat", path_currents(VDD, [30, 7], UP_AND_DOWN, current))
        assert name == "current_s4"
        return sim.Result(name, "", {}, tmp_path)
    monkeypatch.setattr(sim, "run", run)
    currents = pfdcp.pump_current(corner_at(tmp_path), [30, 7], seed=4)
    vctrl, up, down = currents[7]
    assert up == pytest.approx(np.full(9, 7e-6)) and down == pytest.approx(np.full(9, 7.35e-6))
    assert pfdcp.mismatch_pct(vctrl, up, down, 0.21, 0.49) == pytest.approx(0.35 / 7.175 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_over_seeds_and_codes_either_order(tmp_path, order, capsys):
    vctrl = np.linspace(0.21, 0.49, 9)
    flat = np.full(9, 20e-6)
    seeded = {1: {30: (vctrl, flat, flat * 1.01), 31: (vctrl, flat, flat)},
              2: {30: (vctrl, flat * 0.97, flat), 31: (vctrl, flat, flat * 1.005)}}
    seeded = dict(list(seeded.items())[::order])
    assert pfdcp.worst_mismatch(corner_at(tmp_path), seeded) == pytest.approx(0.03 / 0.985 * 100)
    assert "code 30, seed 2: up/down mismatch 3.046%" in capsys.readouterr().err


# ---------------------------------------------------------------- one phase run

def phase_table(offset, vdd=0.7, step=0.5e-12, tail=0.0):
    """Charge and clock columns of one level's run: a pump with the given offset and a steady tail current."""
    ref_edges, fb_edges, _, stop = pfdcp.pair_plan()
    t = np.arange(0.0, stop, step)
    current = np.full_like(t, tail)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for r, f in zip(ref_edges, fb_edges):
        current += ICP * (pulse(t, r, r + 60e-12 + (f - r) - offset) - pulse(t, r, r + 60e-12))
        ref += np.clip((t - r) / 18e-12, 0, 1) * (t < r + 0.1e-9) * vdd
        fb += np.clip((t - f) / 18e-12, 0, 1) * (t < f + 0.1e-9) * vdd
    return {"time": t, "i(vmeter)": current, "i(vmc1)": np.zeros_like(t), "v(ref)": ref, "v(fb)": fb}


def pulse(t, start, stop, edge=2e-12):
    """Unit pulse from start to stop with linear edges, so its charge is exact on any time grid."""
    return np.clip((t - start) / edge, 0, 1) - np.clip((t - stop) / edge, 0, 1)


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


@pytest.mark.parametrize("skews", [(-10e-12, 10e-12), (10e-12, -10e-12)])
def test_phase_point_counts_the_tail_of_a_whole_period(tmp_path, monkeypatch, skews):
    monkeypatch.setattr(pfdcp, "SKEWS", skews)
    write_table(tmp_path / "phase.dat", phase_table(offset=2.0e-12, tail=20e-9))
    data = sim.Result("phase", "", {}, tmp_path).table("phase.dat")
    _, _, windows, _ = pfdcp.pair_plan()
    measured, charges = pfdcp.phase_point(data, windows, 0.7)
    assert measured == pytest.approx(list(skews), abs=0.05e-12)

    # 20 nA into the filter over 4 ns calls for 1.67 ps less up time
    assert pfdcp.charge_zero(measured, charges) == pytest.approx(2.0e-12 - 20e-9 * 4e-9 / ICP, abs=0.1e-12)


def test_phase_point_splits_the_periods_at_the_lead():
    # the tail flows only in the second measured period, so only its charge carries it
    table = phase_table(offset=0.0)
    _, _, windows, _ = pfdcp.pair_plan()
    late = (table["time"] >= windows[1][0]) & (table["time"] < windows[1][1])
    table["i(vmeter)"] = table["i(vmeter)"] + np.where(late, 10e-9, 0.0)
    _, charges = pfdcp.phase_point(table, windows, 0.7)
    assert charges[0] == pytest.approx(ICP * pfdcp.SKEWS[0], abs=0.01e-15)
    assert charges[1] == pytest.approx(ICP * pfdcp.SKEWS[1] + 10e-9 * pfdcp.T_REF, abs=0.01e-15)


def test_phase_point_without_a_column_fails():
    table = phase_table(offset=0.0)
    del table["i(vmc1)"]
    _, _, windows, _ = pfdcp.pair_plan()
    with pytest.raises(pfdcp.MeasureError, match="i\\(vmc1\\)"):
        pfdcp.phase_point(table, windows, 0.7)


def test_phase_point_of_a_run_cut_short_fails():
    table = phase_table(offset=0.0)
    _, _, windows, _ = pfdcp.pair_plan()
    short = {name: column[table["time"] < windows[-1][1] - 1e-9] for name, column in table.items()}
    with pytest.raises(pfdcp.MeasureError, match="outside the data"):
        pfdcp.phase_point(short, windows, 0.7)


def test_phase_point_of_a_garbled_current_fails():
    table = phase_table(offset=0.0)
    table["i(vmeter)"][1000] = np.nan
    _, _, windows, _ = pfdcp.pair_plan()
    with pytest.raises(pfdcp.MeasureError, match="non-finite"):
        pfdcp.phase_point(table, windows, 0.7)


def test_phase_point_without_an_fb_edge_fails():
    table = phase_table(offset=0.0)
    _, fb_edges, windows, _ = pfdcp.pair_plan()
    table["v(fb)"] = np.where(table["time"] > fb_edges[-1] - 10e-12, 0.0, table["v(fb)"])
    with pytest.raises(pfdcp.MeasureError, match="0 fb edges"):
        pfdcp.phase_point(table, windows, 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_zero_over_keys_and_levels_either_order(order):
    zeros = {(32, 1): {0.3: -4e-12, 0.5: 2e-12, 0.7: 13.5e-12}, (33, 2): {0.3: -17.25e-12, 0.5: 1e-12, 0.7: 3e-12}}
    zeros = dict(list(zeros.items())[::order])
    assert pfdcp.worst_ps(zeros) == pytest.approx(17.25)


# ---------------------------------------------------------------- DC path of the phase decks

VDD = 0.7


def path_table(vdd=VDD, points=None, supply_end=None):
    """A phase path's wrdata columns: the path itself, the supply, the level and one node of known value."""
    marks = pfdcp.phase_path(vdd)[1]
    count = marks[-1] + 1 if points is None else points
    path = np.arange(count, dtype=float)
    index = [0] + marks
    supply = np.interp(path, index, [0] + [vdd] * len(marks))
    if supply_end is not None:
        supply[-1] = supply_end
    level = np.interp(path, index, [0] + [fraction * vdd for fraction in pfdcp.LEVELS])
    return {"v-sweep": path, "bdd#branch": -1e-6 * path, "path": path, "vdd": supply, "cfilt": level,
            "vctrl": level + 1e-3 * path, "n.xcp.npr#di": 0.1 * path}


def test_phase_path_ramps_the_supply_then_steps_the_levels():
    points, marks = pfdcp.phase_path(VDD)
    assert points[0] == (0, 0.0, 0.0)
    assert marks == [pfdcp.PATH_RAMP + k * pfdcp.PATH_STEP for k in range(len(pfdcp.LEVELS))]
    for (point, supply, level), fraction, mark in zip(points[1:], pfdcp.LEVELS, marks):
        assert point == mark and supply == VDD and level == pytest.approx(fraction * VDD)


def test_path_states_take_every_node_at_each_level_point():
    table = path_table()
    states = pfdcp.path_states(table, VDD)
    assert len(states) == len(pfdcp.LEVELS)
    for state, mark, fraction in zip(states, pfdcp.phase_path(VDD)[1], pfdcp.LEVELS):
        assert sorted(state) == ["cfilt", "vctrl", "vdd"]
        assert state["vctrl"] == pytest.approx(fraction * VDD + 1e-3 * mark)
        assert state["vdd"] == pytest.approx(VDD)


def test_path_states_of_a_short_or_garbled_path_fail():
    with pytest.raises(pfdcp.MeasureError, match="points"):
        pfdcp.path_states(path_table(points=70), VDD)
    table = path_table()
    table["vctrl"][pfdcp.PATH_RAMP] = np.nan
    with pytest.raises(pfdcp.MeasureError, match="non-finite"):
        pfdcp.path_states(table, VDD)
    table = path_table()
    del table["cfilt"]
    with pytest.raises(pfdcp.MeasureError):
        pfdcp.path_states(table, VDD)


def test_path_states_refuse_a_supply_off_its_value():
    # a PWL of the path extrapolates past its last point, as a supply without an end point did
    with pytest.raises(pfdcp.MeasureError, match="vdd"):
        pfdcp.path_states(path_table(supply_end=0.93), VDD)


def corner_at(tmp_path, vdd=VDD):
    return sim.Corner("tt", "tt", vdd, 25, 1.0, 1.0, 1, tmp_path / "h", CASES / "divider_cell.spice", tmp_path)


def instances(text):
    return [line for line in text.splitlines() if line[:1].lower() == "x" or line[:1] == "N"]


def test_path_deck_ramps_every_high_level_with_the_supply(tmp_path):
    text = pfdcp.phase_path_deck(corner_at(tmp_path), 37, 4, 40e-12)
    assert "Vdd " not in text and "Bdd vdd 0 V = pwl(v(path), 0, 0, 60, 0.7, 72, 0.7, 84, 0.7)" in text
    assert "Blevel cfilt 0 V = pwl(v(path), 0, 0, 60, 0.21, 72, 0.35, 84, 0.49)" in text

    # code 37 is 100101, least significant bit first
    for bit, level in enumerate(pfdcp.code_bits(37)):
        assert (f"Bc{bit} c{bit}_src 0 V = v(vdd)" if level else f"Vc{bit} c{bit}_src 0 0") in text
    assert "Bsel0 sel0_src 0 V = v(vdd)" in text and "Bhigh high 0 V = v(vdd)" in text
    assert "Bclk2 clk2_src 0 V = v(vdd)" in text and "Vclk3 clk3_src 0 0" in text
    assert " rshunt=1e+09 " in text
    assert "\ndc vpath 0 84 1\n" in text and ".nodeset" not in text and "\ntran " not in text
    assert ".option seed=4" in text and "noopiter" not in text


def test_level_deck_starts_from_its_state_without_stepping(tmp_path):
    state = {"vdd": 0.7, "vctrl": 0.350123, "xcp.apt": 0.177714}
    text = pfdcp.phase_deck(corner_at(tmp_path), 37, 4, 0.5, state, 40e-12)
    assert ".nodeset v(xcp.apt)=0.177714" in text and ".nodeset v(vctrl)=0.350123" in text
    assert text.count(".nodeset") == len(state)
    assert "Vlevel cfilt 0 0.35000" in text and "Vdd vdd 0 {vdd}" in text
    assert "gminsteps=0 srcsteps=0" in text and "optran 1 0 0 0 " in text and "noopiter" not in text
    assert " rshunt=1e+10 " in text and "Vclk2 clk2_src 0 {vdd}" in text
    assert text.count("\ntran 1p") == 1 and "dc vpath" not in text


def test_path_and_level_decks_hold_the_same_devices_in_order(tmp_path):
    # the seeded threshold offsets are drawn in the order of the devices, so both decks must draw alike
    corner = corner_at(tmp_path)
    path = pfdcp.phase_path_deck(corner, 33, 5, 40e-12)
    level = pfdcp.phase_deck(corner, 33, 5, 0.7, {"vdd": 0.7}, 40e-12)
    assert instances(path) == instances(level) and len(instances(path)) > 10


def test_phase_decks_take_fb_from_the_divider_stages(tmp_path):
    corner = corner_at(tmp_path)
    for text in (pfdcp.phase_path_deck(corner, 33, 5, 40e-12), pfdcp.phase_deck(corner, 33, 5, 0.5, {"vdd": 0.7}, 40e-12)):
        lines = text.splitlines()
        assert "xdmod modb_src modout_b vdd 0 bench_driver" in lines
        assert "xcell2 modout_b mod2 clk2 clk3 n2 vdd 0 modout_stage" in lines
        assert "xcell1 mod2 clk1 clk2 vdd 0 modin_load" in lines
        assert "xext mod3 n4 mod3_ext mod2 fb vdd 0 div_ext" in lines
        assert "xfb fb ref vdd 0 fb_side_load" in lines and "xpfd ref fb en up upb dn dnb vdd 0 pfd" in lines

        # fb's only driver is div_ext, and its long-net wire sits in the load
        assert not any(line.split()[2:3] == ["fb"] and "bench_driver" in line for line in lines)
        assert "Cw_fb fb 0 {1f*wire_scale}" not in lines and "Cw_ref ref 0 {1f*wire_scale}" in lines


def test_level_deck_runs_whole_periods_with_the_edge_step(tmp_path):
    text = pfdcp.phase_deck(corner_at(tmp_path), 37, 4, 0.5, {"vdd": 0.7}, 40e-12)
    _, _, _, stop = pfdcp.pair_plan()
    assert stop > 2 * pfdcp.T_REF + pfdcp.FIRST_EDGE
    assert f"\ntran 1p {stop:.4e} 0 4e-11\n" in text and "trtol=1 " in text


def test_phase_deck_leads_the_fb_source_by_the_delay(tmp_path):
    text = pfdcp.phase_deck(corner_at(tmp_path), 37, 4, 0.5, {"vdd": 0.7}, 50e-12)
    ref, fb, _, _ = pfdcp.pair_plan()
    source = next(line for line in text.splitlines() if line.startswith("Vmod "))
    assert f"{fb[0] - 50e-12:.6e} 0 {fb[0] - 50e-12 + pfdcp.EDGE:.6e} {{vdd}}" in source
    assert f"{ref[0]:.6e} 0 {ref[0] + pfdcp.EDGE:.6e} {{vdd}}" in text


def probe_result(tmp_path, delay, columns=("time", "v(ref)", "v(fb)")):
    t = np.arange(0.0, pfdcp.PROBE_STOP, 0.5e-12)
    ramp = {"v(ref)": pfdcp.PROBE_EDGE + 20e-12, "v(fb)": pfdcp.PROBE_EDGE + 20e-12 + delay}
    table = {"time": t, **{name: np.clip((t - start) / 18e-12, 0, 1) * VDD for name, start in ramp.items()}}
    write_table(tmp_path / "delay.dat", {name: table[name] for name in columns})
    return sim.Result("fb_delay", "", {}, tmp_path)


@pytest.mark.parametrize("delay", [37.5e-12, -6e-12])
def test_fb_delay_of_known_edges(tmp_path, monkeypatch, delay):
    monkeypatch.setattr(pfdcp.sim, "run", lambda corner, name, text: probe_result(tmp_path, delay))
    assert pfdcp.fb_delay(corner_at(tmp_path)) == pytest.approx(delay, abs=0.05e-12)


def test_fb_delay_without_fb_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pfdcp.sim, "run", lambda corner, name, text: probe_result(tmp_path, 0.0, ("time", "v(ref)")))
    with pytest.raises(pfdcp.MeasureError, match="v\\(fb\\)"):
        pfdcp.fb_delay(corner_at(tmp_path))


def test_delay_deck_holds_the_fb_chain_and_the_pfd_in_reset(tmp_path):
    lines = pfdcp.delay_deck(corner_at(tmp_path)).splitlines()
    assert "xcell2 modout_b mod2 clk2 clk3 n2 vdd 0 modout_stage" in lines and "xfb fb ref vdd 0 fb_side_load" in lines
    assert "xpfd ref fb en up upb dn dnb vdd 0 pfd" in lines and "Ven en_src 0 0" in lines
    assert not any(line.startswith(".option seed") for line in lines)


# ---------------------------------------------------------------- copies of the divider's stages

def divider_cell():
    return (CASES / "divider_cell.spice").read_text()


MODOUT_PORTS = ("modout_b", "modout", "fin", "fout", "p", "vdd", "vss")


def test_stage_copy_takes_the_driver_and_the_stacks_on_its_output():
    text = pfdcp.stage_copy(divider_cell(), "tspc23", "modout_stage", MODOUT_PORTS, drives=("modout",),
                            gates=("modout",))
    lines = text.splitlines()
    assert lines[0] == ".subckt modout_stage " + " ".join(MODOUT_PORTS) and lines[-1] == ".ends modout_stage"

    # the stack through a_top comes along whole, the stage that a_next drives does not
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("N")}
    assert devices == {"Ntop": ["a_top", "fout", "vdd", "vdd"], "Nkeep": ["a_next", "modout", "a_top", "vdd"],
                       "Nfoot": ["a_next", "modout", "vss", "vss"], "Nup": ["modout", "modout_b", "vdd", "vdd"],
                       "Ndown": ["modout", "modout_b", "vss", "vss"]}

    # continuation lines come along, so the copies draw their seeded offsets
    assert "delvtrand={mismatch*agauss(0,0.01,1)/sqrt( 2 )}" in next(line for line in lines if line.startswith("Nkeep"))
    assert sorted(line.split()[0] for line in lines if line.startswith("C")) == ["C1", "C18", "C4", "C8"]


def test_stage_copy_of_an_input_takes_its_stack():
    text = pfdcp.stage_copy(divider_cell(), "tspc23", "modin_load", ("modin", "fin", "fout", "vdd", "vss"),
                            gates=("modin",))
    devices = [line.split()[:5] for line in text.splitlines() if line.startswith("N")]
    assert devices == [["Nclock", "m_next", "fin", "vdd", "vdd"], ["Nin", "m_next", "modin", "m_down", "vss"],
                       ["Nout", "m_down", "fout", "vss", "vss"]]
    assert sorted(line.split()[0] for line in text.splitlines() if line.startswith("C")) == ["C1", "C14", "C3"]


def test_stage_copy_with_a_gate_left_loose_fails():
    with pytest.raises(pfdcp.MeasureError, match="gates fout, p"):
        pfdcp.stage_copy(divider_cell().replace("Nfoot a_next modout vss", "Nfoot a_next p vss"), "tspc23", "copy",
                         ("modout_b", "modout", "fin", "vdd", "vss"), drives=("modout",), gates=("modout",))


def test_stage_copy_of_a_missing_cell_or_node_fails():
    with pytest.raises(pfdcp.MeasureError, match="no subcircuit"):
        pfdcp.stage_copy(divider_cell(), "nokit_cell", "copy", ("a", "vdd", "vss"), drives=("a",))
    with pytest.raises(pfdcp.MeasureError, match="no device"):
        pfdcp.stage_copy(divider_cell(), "tspc23", "copy", ("absent", "vdd", "vss"), drives=("absent",))


def test_stage_copy_of_a_garbled_device_line_fails():
    garbled = divider_cell().replace("Nup modout modout_b vdd vdd pmos_lvt", "Nup modout modout_b")
    with pytest.raises(pfdcp.MeasureError, match="Nup"):
        pfdcp.stage_copy(garbled, "tspc23", "copy", MODOUT_PORTS, drives=("modout",))


# ---------------------------------------------------------------- information runs

# pump offsets of the synthetic phase runs, whole multiples of their 0.5 ps step
OFFSETS_PS = {32: 1.0, 33: 2.0, 7: -3.0, 63: 2.0}


def fake_phase(failing):
    """run_phase stand-in: synthetic levels, or a singular matrix at the failing codes."""
    def run(corner, code, seed, delay):
        if code in failing:
            raise sim.SimError(f"{pfdcp.phase_name(code, seed)}_v70: ngspice: Warning: singular matrix: check node x")
        return {level: phase_table(offset=(OFFSETS_PS[code] + (seed or 0)) * 1e-12) for level in pfdcp.LEVELS}
    return run


def fake_current(failing):
    """pump_current stand-in: up a tenth of a percent high for each seed, or a failed run at the failing codes."""
    vctrl = np.linspace(0.21, 0.49, 9)

    def run(corner, codes, seed=None):
        if failing & set(codes):
            raise sim.SimError(f"{pfdcp.run_name('current', seed)}: ngspice: doAnalyses: DC: trouble with node up")
        return {code: (vctrl, np.full(9, code * 0.8e-6 * (1 + 0.001 * (seed or 0))), np.full(9, code * 0.8e-6))
                for code in codes}
    return run


def fake_bench(monkeypatch, failing, failing_current=frozenset()):
    leak = (np.linspace(0.0, 0.7, 15), np.full(15, 1e-9))
    calls = []
    current = fake_current(set(failing_current))

    def pump_current(corner, codes, seed=None):
        calls.append((tuple(codes), seed))
        return current(corner, codes, seed)
    monkeypatch.setattr(pfdcp, "trimmed_codes", lambda corner: (32, 33))
    monkeypatch.setattr(pfdcp, "leakage", lambda corner, codes: {code: leak for code in codes})
    monkeypatch.setattr(pfdcp, "pump_current", pump_current)
    monkeypatch.setattr(pfdcp, "preset_hold", lambda corner, code: (0.1e-3, 4.0))
    monkeypatch.setattr(pfdcp, "run_phase", fake_phase(failing))
    monkeypatch.setattr(pfdcp, "fb_delay", lambda corner: 40e-12)
    return calls


def printed(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_failed_information_run_is_printed_as_failed_after_the_rows(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing={63})
    pfdcp.measure_all(corner_at(tmp_path))
    out = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in out if " = " in line]
    assert names[:2] == ["spe_ps", "mismatch_pct"] and names[-1] == "cpu_s"
    assert "spe_code7_ps" in names and not any(line.startswith("spe_code63_ps =") for line in out)
    failed = [line for line in out if line.startswith("spe_code63_ps not measured")]
    assert len(failed) == 1 and "singular matrix" in failed[0]
    assert out.index(failed[0]) > names.index("code_n19")

    # seed 5 of code 33 gives the worst offset, 2 + 5 ps
    spe = float(next(line for line in out if line.startswith("spe_ps = ")).split(" = ")[1])
    assert spe == pytest.approx(7.0, abs=0.02)


def test_information_figures_print_when_their_runs_pass(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set())
    pfdcp.measure_all(corner_at(tmp_path))
    out = capsys.readouterr().out
    assert "not measured" not in out
    figure = printed(out)
    assert figure["spe_code7_ps"] == pytest.approx(3.0, abs=0.02)
    assert figure["spe_code63_ps"] == pytest.approx(2.0, abs=0.02)
    assert figure["mismatch_code7_pct"] == pytest.approx(0.5 / 1.0025, rel=1e-4)
    assert figure["unit_ua"] == pytest.approx(0.8, rel=1e-6)


def test_pump_match_is_judged_at_the_trimmed_codes_and_every_seed(tmp_path, monkeypatch, capsys):
    calls = fake_bench(monkeypatch, failing=set())
    pfdcp.measure_all(corner_at(tmp_path))
    figure = printed(capsys.readouterr().out)

    # seed 5 puts up 0.5% above down, and the rows' runs come before every information run
    assert figure["mismatch_pct"] == pytest.approx(0.5 / 1.0025, rel=1e-4)
    assert calls[:len(pfdcp.SEEDS)] == [((32, 33), seed) for seed in pfdcp.SEEDS]
    assert ((32, 33), None) not in calls and ((7, 32, 33, 63), None) in calls
    assert sorted(seed for codes, seed in calls if codes == pfdcp.INFO_CODES) == list(pfdcp.SEEDS)


def test_failed_information_current_run_leaves_the_rows(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set(), failing_current={63})
    pfdcp.measure_all(corner_at(tmp_path))
    out = capsys.readouterr().out
    figure = printed(out)
    assert figure["mismatch_pct"] == pytest.approx(0.5 / 1.0025, rel=1e-4) and "spe_code63_ps" in figure
    for name in ("unit_ua", "unit_error_pct", "mismatch_code7_pct", "mismatch_code63_pct"):
        assert name not in figure and f"{name} not measured, its run failed: current_" in out


def test_failed_row_run_stops_the_bench(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing={33})
    with pytest.raises(sim.SimError, match="singular matrix"):
        pfdcp.measure_all(corner_at(tmp_path))
    assert " = " not in capsys.readouterr().out


def test_failed_row_current_run_stops_the_bench(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing=set(), failing_current={33})
    with pytest.raises(sim.SimError, match="trouble with node"):
        pfdcp.measure_all(corner_at(tmp_path))
    assert " = " not in capsys.readouterr().out


# ---------------------------------------------------------------- trimmed codes

def test_trimmed_codes_without_the_oscillator_cells_fail(tmp_path):
    netlist = CASES / "cells_without_oscillator.spice"
    corner = sim.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1, netlist, netlist, tmp_path)
    with pytest.raises(pfdcp.MeasureError, match="ring_start, band_cell, clk_buf, tspc23"):
        pfdcp.trimmed_codes(corner)
