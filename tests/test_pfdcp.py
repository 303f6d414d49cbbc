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


def fake_bench(monkeypatch, failing):
    leak = (np.linspace(0.0, 0.7, 15), np.full(15, 1e-9))
    vctrl = np.linspace(0.0, 0.7, 15)
    monkeypatch.setattr(pfdcp, "trimmed_codes", lambda corner: (32, 33))
    monkeypatch.setattr(pfdcp, "leakage", lambda corner, codes: {code: leak for code in codes})
    monkeypatch.setattr(pfdcp, "pump_current", lambda corner, codes: {
        code: (vctrl, np.full(15, code * 0.8e-6), np.full(15, code * 0.8e-6)) for code in codes})
    monkeypatch.setattr(pfdcp, "write_currents", lambda corner, currents: None)
    monkeypatch.setattr(pfdcp, "preset_hold", lambda corner, code: (0.1e-3, 30e-9))
    monkeypatch.setattr(pfdcp, "run_phase", fake_phase(failing))
    monkeypatch.setattr(pfdcp, "fb_delay", lambda corner: 40e-12)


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
    figure = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert figure["spe_code7_ps"] == pytest.approx(3.0, abs=0.02)
    assert figure["spe_code63_ps"] == pytest.approx(2.0, abs=0.02)


def test_failed_row_run_stops_the_bench(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, failing={33})
    with pytest.raises(sim.SimError, match="singular matrix"):
        pfdcp.measure_all(corner_at(tmp_path))
    assert " = " not in capsys.readouterr().out


# ---------------------------------------------------------------- trimmed codes

def test_trimmed_codes_without_the_oscillator_cells_fail(tmp_path):
    netlist = CASES / "cells_without_oscillator.spice"
    corner = sim.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1, netlist, netlist, tmp_path)
    with pytest.raises(pfdcp.MeasureError, match="ring_start, band_cell, clk_buf, tspc23"):
        pfdcp.trimmed_codes(corner)
