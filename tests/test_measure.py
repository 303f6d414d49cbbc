# ---------------------------------------------------------------------------
# test_measure.py: filter values, ring levels, schedules and pump sweep
# ---------------------------------------------------------------------------
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import measure

CASES = pathlib.Path(__file__).parent / "cases" / "model"
VDD = 0.7


def corner(netlist, rfac=1.15, cfac=0.9):
    return SimpleNamespace(rfac=rfac, cfac=cfac, wire_scale=1.0, netlist=CASES / netlist, vdd=VDD)


# ---------------------------------------------------------------- values

@pytest.mark.parametrize("text, value", [("12k", 12e3), ("8.8p", 8.8e-12), ("200f", 200e-15),
                                         ("1meg", 1e6), ("1e-3", 1e-3), ("35K", 35e3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["twelve", "12 k", "", "1.2.3p"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


def test_filter_values_at_the_corner():
    r, c1, c2 = measure.filter_values(corner("lpf.spice"))
    assert r == pytest.approx(12e3 * 1.15)
    assert c1 == pytest.approx(8.8e-12 * 0.9 + 0.15e-15)
    assert c2 == pytest.approx(200e-15 * 0.9 + 0.15e-15)


@pytest.mark.parametrize("netlist", ["lpf_missing.spice", "lpf_two_resistors.spice", "lpf_garbled.spice"])
def test_bad_filter_netlist_fails(netlist):
    with pytest.raises(measure.MeasureError):
        measure.filter_values(corner(netlist))


# ---------------------------------------------------------------- stepped levels

def stepped_wave(frequencies, starts, step=1e-12):
    """Full-swing square wave whose frequency changes at each level start."""
    t = np.arange(0.0, starts[-1], step)
    phase = np.zeros_like(t)
    for k, hz in enumerate(frequencies):
        inside = t >= starts[k]
        phase[inside] = (phase[np.flatnonzero(inside)[0] - 1] if k else 0.0) + hz * (t[inside] - starts[k])
    v = np.where(np.mod(phase + 0.25, 1.0) < 0.5, VDD, 0.0)
    return t, v


@pytest.mark.parametrize("frequencies", [(3.0e9, 4.5e9), (4.5e9, 3.0e9)])
def test_level_frequencies_in_both_orders(frequencies):
    starts = [0.0, 2.5e-9, 5.0e-9]
    t, v = stepped_wave(frequencies, starts)
    hz = measure.level_frequencies(t, v, VDD, starts)
    assert hz == pytest.approx(frequencies, rel=2e-3)


def test_too_few_cycles_in_a_level_fail():
    starts = [0.0, 0.8e-9, 3.0e-9]
    t, v = stepped_wave((3.0e9, 3.0e9), starts)
    with pytest.raises(measure.MeasureError, match="level 0"):
        measure.level_frequencies(t, v, VDD, starts)


def test_half_swing_ring_fails():
    starts = [0.0, 3e-9]
    t, v = stepped_wave((4e9,), starts)
    with pytest.raises(measure.MeasureError, match="rail to rail"):
        measure.level_frequencies(t, 0.3 + 0.2 * v / VDD, VDD, starts)


def test_garbled_wave_fails():
    starts = [0.0, 3e-9]
    t, v = stepped_wave((4e9,), starts)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.level_frequencies(t, v, VDD, starts)


# ---------------------------------------------------------------- schedule

@pytest.mark.parametrize("band", [0, 16, 31])
def test_schedule_holds_enough_cycles_at_the_slow_edge_of_the_margin(band):
    estimates = [measure.estimate_hz(band, f) for f in (0.0, 0.5, 1.0)]
    starts = measure.schedule(estimates, measure.MARGIN)
    for k, hz in enumerate(estimates):
        cycles = (starts[k + 1] - starts[k] - measure.RAMP) * hz * (1 - measure.MARGIN)
        assert cycles >= measure.SETTLE_CYCLES + measure.MEASURED_CYCLES


# ---------------------------------------------------------------- pump sweep

def path_levels(point):
    """Supply, vctrl and switch levels of the pump path at one point."""
    points, _, _ = measure.pump_path(VDD)
    index = [p for p, _, _, _ in points]
    columns = [[supply for _, supply, _, _ in points], [vctrl for _, _, vctrl, _ in points]]
    columns += [[levels[k] for _, _, _, levels in points] for k in range(4)]
    return [float(np.interp(point, index, column)) for column in columns]


def test_pump_path_starts_at_zero_and_sweeps_the_window_with_one_switch_on():
    _, up_first, down_first = measure.pump_path(VDD)
    assert path_levels(0) == [0] * 6
    grid = np.linspace(0.2 * VDD, 0.8 * VDD, measure.PUMP_POINTS)
    for first, on in ((up_first, [VDD, 0, 0, VDD]), (down_first, [0, VDD, VDD, 0])):
        for k, vctrl in enumerate(grid):
            supply, level, *switches = path_levels(first + k)
            assert supply == pytest.approx(VDD)
            assert level == pytest.approx(vctrl, abs=1e-6)
            assert switches == pytest.approx(on)
    assert down_first > up_first + measure.PUMP_POINTS - 1


def test_pump_deck_is_one_sweep_over_the_whole_path():
    text = measure.pump_deck(SimpleNamespace(vdd=VDD, header="header.spice", netlist="cells.spice"), 35)
    _, _, down_first = measure.pump_path(VDD)
    assert re.findall(r"^(?:dc|op)\b.*$", text, re.MULTILINE) == [f"dc vpath 0 {down_first + measure.PUMP_POINTS - 1} 1"]
    for i, bit in enumerate((1, 1, 0, 0, 0, 1)):
        level = "v(vdd)" if bit else "0"
        assert f"\nBc{i} c{i}_src 0 V = {level}\n" in text


def path_table(up_amps, down_amps):
    """A pump.dat as ngspice writes it along the path, with the given currents on the sweeps."""
    points, up_first, down_first = measure.pump_path(VDD)
    rows = np.arange(down_first + measure.PUMP_POINTS, dtype=float)
    index = [p for p, _, _, _ in points]
    vctrl = np.interp(rows, index, [v for _, _, v, _ in points])
    current = np.full(rows.size, 1e-9)
    current[up_first:up_first + measure.PUMP_POINTS] = up_amps
    current[down_first:down_first + measure.PUMP_POINTS] = -np.asarray(down_amps)
    return {"v-sweep": rows, "v(vctrl)": vctrl, "i(vmeter)": current}


def test_pump_curve_takes_each_sweep_from_its_own_rows():
    up = np.linspace(30e-6, 20e-6, measure.PUMP_POINTS)
    down = np.linspace(18e-6, 32e-6, measure.PUMP_POINTS)
    curve = measure.pump_curve(path_table(up, down), VDD)
    assert curve.vctrl == pytest.approx(np.linspace(0.2 * VDD, 0.8 * VDD, measure.PUMP_POINTS))
    assert curve.up_amps == pytest.approx(up)
    assert curve.down_amps == pytest.approx(down)
    swapped = measure.pump_curve(path_table(down, up), VDD)
    assert swapped.up_amps == pytest.approx(down) and swapped.down_amps == pytest.approx(up)


@pytest.mark.parametrize("garble", ["short", "no current", "vctrl off", "extra column"])
def test_garbled_pump_sweep_fails(garble):
    table = path_table(np.full(measure.PUMP_POINTS, 25e-6), np.full(measure.PUMP_POINTS, 25e-6))
    if garble == "short":
        table = {name: column[:-3] for name, column in table.items()}
    elif garble == "no current":
        del table["i(vmeter)"]
    elif garble == "vctrl off":
        table["v(vctrl)"] = table["v(vctrl)"] + 0.01
    else:
        table["v(vpump)"] = table["v(vctrl)"]
    with pytest.raises(measure.MeasureError):
        measure.pump_curve(table, VDD)


# ---------------------------------------------------------------- vctrl load from a DC path

def test_load_path_deck_follows_the_supply():
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    text = measure.load_deck(corner, 34, "dc vpath 0 1 0.02", ramped=True)
    assert "Bdd vdd 0 V = {vdd}*v(path)" in text and "Vdd vdd" not in text
    assert "Bctrl vctrl 0 V = 0.5*v(vdd)" in text and "Bcfilt cfilt 0 V = 0.5*v(vdd)" in text
    # code 34 sets c1 and c5; upb and dnb idle high
    assert "Bc1 c1_src 0 V = 1*v(vdd)" in text and "Bc5 c5_src 0 V = 1*v(vdd)" in text
    assert "Bc0 c0_src 0 V = 0*v(vdd)" in text and "Bupb upb_src 0 V = 1*v(vdd)" in text
    assert "gminsteps=0" in text


def test_load_deck_starts_from_the_nodeset():
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    text = measure.load_deck(corner, 32, "ac lin 1 1e8 1e8", nodeset=".nodeset v(vctrl)=0.35")
    assert "Vctrl vctrl 0 dc {0.5*vdd} ac 1" in text and "Vc5 c5_src 0 {1*vdd}" in text
    assert ".nodeset v(vctrl)=0.35" in text and "gminsteps" not in text
