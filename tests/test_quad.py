# ---------------------------------------------------------------------------
# test_quad.py: phase spacing, duty cycle, worst case and set-up checks
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import quad, sim

CASES  = pathlib.Path(__file__).parent / "cases" / "quad"
VDD    = 0.7
HZ     = 4.75e9
STOP   = 4e-9
SETTLE = 0.5e-9


def clock(delay_deg=0.0, duty=0.5, hz=HZ, stop=STOP, step=0.25e-12, rise=12e-12):
    """A trapezoid clock delayed by a part of its period."""
    t = np.arange(0.0, stop, step)
    period = 1 / hz
    phase = np.mod(t / period - delay_deg / 360, 1.0)
    edge = rise / period
    v = np.interp(phase, [0, edge, duty, duty + edge, 1.0], [0, VDD, VDD, 0, 0])
    return t, v


def outputs(delays=(0, 90, 180, 270), duties=(0.5, 0.5, 0.5, 0.5)):
    table = {}
    for out, delay, duty in zip(quad.OUTPUTS, delays, duties):
        table["time"], table[f"v({out})"] = clock(delay, duty)
    return table


# ---------------------------------------------------------------- spacing

def test_even_phases_give_no_error():
    run = quad.judge(outputs(), VDD, SETTLE)
    assert run["hz"] == pytest.approx(HZ, rel=1e-4)
    assert quad.spacing_error_deg(run["spacings"]) < 0.02


def test_known_spacings_in_order():
    run = quad.judge(outputs((0, 92, 180, 268)), VDD, SETTLE)
    assert run["spacings"] == pytest.approx([92, 88, 88, 92], abs=0.02)
    assert quad.spacing_error_deg(run["spacings"]) == pytest.approx(2.0, abs=0.02)


def test_spacing_sign_follows_the_late_phase():
    run = quad.judge(outputs((0, 88, 183, 270)), VDD, SETTLE)
    assert run["spacings"] == pytest.approx([88, 95, 87, 90], abs=0.02)
    assert quad.spacing_error_deg(run["spacings"]) == pytest.approx(5.0, abs=0.02)


def test_phases_in_the_wrong_order_give_half_a_cycle():
    run = quad.judge(outputs((0, 270, 180, 90)), VDD, SETTLE)
    assert quad.spacing_error_deg(run["spacings"]) == pytest.approx(180, abs=0.05)


def test_drift_across_the_judged_cycles_is_seen():
    anchors = np.arange(20) * 100e-12
    late = np.linspace(10e-12, 30e-12, 20)
    phases, _ = quad.phases_deg([anchors, anchors + late, anchors + 50e-12, anchors + 75e-12])
    assert quad.drift_deg(phases) == pytest.approx(360 * 10 * (20e-12 / 19) / 100e-12)


def test_steady_phases_do_not_drift():
    anchors = np.arange(20) * 100e-12
    phases, _ = quad.phases_deg([anchors, anchors + 25e-12, anchors + 50e-12, anchors + 75e-12])
    assert quad.drift_deg(phases) == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------- duty cycle

def test_duty_cycle_of_each_output():
    run = quad.judge(outputs(duties=(0.40, 0.45, 0.55, 0.60)), VDD, SETTLE)
    assert run["duties"] == pytest.approx([40, 45, 55, 60], abs=0.1)


def test_duty_from_edges_is_high_time_over_period():
    rise = np.arange(12) * 200e-12
    assert quad.duty_pct(rise, rise + 80e-12) == pytest.approx(40)
    assert quad.duty_pct(rise, rise + 120e-12) == pytest.approx(60)


def test_duty_with_a_missing_fall_fails():
    rise = np.arange(12) * 200e-12
    fall = np.delete(rise + 80e-12, 5)
    with pytest.raises(quad.QuadError, match="falling edges"):
        quad.duty_pct(rise, fall)


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.5}, {"b": 2.5, "a": 1.0}])
def test_worst_in_both_orders(values):
    assert quad.worst(values) == ("b", 2.5)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": float("nan")}])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(quad.QuadError):
        quad.worst(values)


# ---------------------------------------------------------------- bad input

def test_missing_edge_fails():
    table = outputs()
    t = table["time"]
    # held low from after one fall to after the next, so one rise is lost
    hole = (t > 9.8 / HZ) & (t < 10.8 / HZ)
    table["v(clk90)"] = np.where(hole, 0.0, table["v(clk90)"])
    with pytest.raises(quad.QuadError, match="clk90 rises 0 times"):
        quad.judge(table, VDD, SETTLE)


def test_glitch_fails():
    table = outputs()
    t = table["time"]
    glitch = (t > 2.0e-9) & (t < 2.0e-9 + 20e-12)
    table["v(clk180)"] = np.where(glitch, VDD - table["v(clk180)"], table["v(clk180)"])
    with pytest.raises(quad.QuadError):
        quad.judge(table, VDD, SETTLE)


def test_too_few_cycles_fail():
    with pytest.raises(quad.QuadError, match="whole cycles"):
        quad.judge(outputs(), VDD, STOP - (quad.CYCLES_MIN - 1) / HZ)


def test_half_swing_fails():
    table = outputs()
    table["v(clk270)"] = 0.2 + 0.3 * table["v(clk270)"] / VDD
    with pytest.raises(quad.QuadError, match="rail to rail"):
        quad.judge(table, VDD, SETTLE)


def test_nan_sample_fails():
    table = outputs()
    table["v(clk0)"][100] = np.nan
    with pytest.raises(quad.QuadError):
        quad.judge(table, VDD, SETTLE)


def test_missing_column_fails():
    table = sim.Result("case", "", {}, CASES).table("no_clk90.dat")
    with pytest.raises(quad.QuadError, match="v\\(clk90\\)"):
        quad.judge(table, VDD, 0.0)


def test_garbled_table_fails():
    with pytest.raises(sim.SimError, match="garbled"):
        sim.Result("case", "", {}, CASES).table("garbled.dat")


# ---------------------------------------------------------------- control level

def tuning(level):
    return 2.5e9 + 3.0e9 * level ** 1.3


def test_secant_meets_the_target():
    level, hz = quad.secant_level(tuning, 4.0e9)
    assert hz == pytest.approx(4.0e9, rel=quad.TOLERANCE)
    assert tuning(level) == hz


def test_secant_out_of_reach_fails():
    with pytest.raises(quad.QuadError, match="out of reach"):
        quad.secant_level(tuning, 6.0e9)


def test_secant_on_a_flat_band_fails():
    with pytest.raises(quad.QuadError, match="does not move"):
        quad.secant_level(lambda level: 3.0e9, 4.0e9)


# ---------------------------------------------------------------- mismatch

def test_mismatch_on_every_device():
    assert quad.mismatch_sigma((CASES / "cells.spice").read_text()) == (0.01, 3)


@pytest.mark.parametrize("case, message", [
    ("no_mismatch.spice", "no threshold mismatch"),
    ("two_sigmas.spice", "different sigmas"),
    ("wrong_fins.spice", "own fin count"),
    ("no_devices.spice", "no device"),
])
def test_mismatch_faults_fail(case, message):
    with pytest.raises(quad.QuadError, match=message):
        quad.mismatch_sigma((CASES / case).read_text())
