# ---------------------------------------------------------------------------
# test_divider.py: ring-cycle counts between feedback edges
# ---------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np
import pytest

from benches import divider, sim

CASES = pathlib.Path(__file__).parent / "cases" / "divider"

VDD = 0.7
PERIOD = 200e-12
EDGE = 10e-12
STEP = 2e-12


def square(t, rises, high):
    """Rail-to-rail pulses starting at each time in rises, each high for its entry in high."""
    v = np.zeros_like(t)
    for start, width in zip(rises, np.broadcast_to(high, np.shape(rises))):
        up = np.clip((t - start) / EDGE, 0, 1)
        down = np.clip((t - start - width) / EDGE, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def ring_wave(stop):
    t = np.arange(0.0, stop, STEP)
    return t, square(t, np.arange(0.0, stop, PERIOD), PERIOD / 2)


def fb_wave(t, ring_index, delay=40e-12, high=3 * PERIOD):
    """fb rising delay after each ring rising edge listed in ring_index."""
    rises = np.asarray(ring_index) * PERIOD + np.broadcast_to(delay, np.shape(ring_index))
    return square(t, rises, high)


def divided(n, periods=10, delay=40e-12, high=3 * PERIOD):
    t, fin = ring_wave((periods + 1) * n * PERIOD)
    return t, fin, fb_wave(t, np.arange(1, periods + 1) * n, delay, high)


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("n", [8, 12, 19])
def test_exact_division_has_no_error(n):
    t, fin, fb = divided(n)
    errors, counts = divider.count_errors(t, fin, fb, VDD, n)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


@pytest.mark.parametrize("actual, asked", [(12, 13), (13, 12), (16, 8), (8, 16)])
def test_wrong_ratio_fails_every_period(actual, asked):
    t, fin, fb = divided(actual)
    errors, _ = divider.count_errors(t, fin, fb, VDD, asked)
    assert errors == divider.COUNT_PERIODS


def test_one_slipped_cycle_is_one_error():
    n = 12
    index = np.arange(1, 11) * n
    index[5:] += 1
    t, fin = ring_wave(12 * n * PERIOD)
    errors, counts = divider.count_errors(t, fin, fb_wave(t, index), VDD, n, start=0.0, settle=2)
    assert errors == 1
    assert list(counts) == [12, 12, 13, 12]


def test_start_up_periods_are_not_counted():
    n = 12
    index = np.arange(1, 11) * n
    index[1] += 5
    t, fin = ring_wave(12 * n * PERIOD)
    fb = fb_wave(t, index)
    assert divider.count_errors(t, fin, fb, VDD, n, start=0.0, settle=2)[0] == 0
    assert divider.count_errors(t, fin, fb, VDD, n, start=0.0, settle=0)[0] == 2


# ---------------------------------------------------------------- edges

def test_fb_falling_edges_are_not_counted():
    # Alternate high times move every falling edge but no rising edge.
    n = 12
    index = np.arange(1, 11) * n
    t, fin = ring_wave(12 * n * PERIOD)
    high = np.where(np.arange(10) % 2 == 0, 2 * PERIOD, 5 * PERIOD)
    errors, counts = divider.count_errors(t, fin, fb_wave(t, index, high=high), VDD, n, start=0.0)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


def test_ring_falling_edges_are_not_counted():
    # fb lands before the ring's fall in even periods and after it in odd ones,
    # so falling edges would count n + 1 and n - 1 in turn.
    n = 12
    index = np.arange(1, 11) * n
    delay = np.where(np.arange(10) % 2 == 0, 40e-12, 140e-12)
    t, fin = ring_wave(12 * n * PERIOD)
    errors, counts = divider.count_errors(t, fin, fb_wave(t, index, delay=delay), VDD, n, start=0.0)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


def test_inverted_fb_is_caught():
    n = 12
    index = np.arange(1, 11) * n
    t, fin = ring_wave(12 * n * PERIOD)
    high = np.where(np.arange(10) % 2 == 0, 2 * PERIOD, 5 * PERIOD)
    inverted = VDD - fb_wave(t, index, high=high)
    assert divider.count_errors(t, fin, inverted, VDD, n, start=0.0)[0] > 0


# ---------------------------------------------------------------- missing edges

def test_stuck_fb_counts_every_period_as_an_error():
    t, fin = ring_wave(100 * PERIOD)
    for level in (0.0, VDD):
        errors, counts = divider.count_errors(t, fin, np.full_like(t, level), VDD, 12)
        assert errors == divider.COUNT_PERIODS
        assert counts.size == 0


def test_too_few_fb_edges_count_as_errors():
    n = 12
    t, fin = ring_wave(6 * n * PERIOD)
    fb = fb_wave(t, np.arange(1, 4) * n)
    errors, counts = divider.count_errors(t, fin, fb, VDD, n, start=0.0, settle=0)
    assert list(counts) == [n, n]
    assert errors == divider.COUNT_PERIODS - 2


def test_half_swing_fb_has_no_edges():
    t, fin, fb = divided(12)
    errors, _ = divider.count_errors(t, fin, 0.4 * fb, VDD, 12)
    assert errors == divider.COUNT_PERIODS


# ---------------------------------------------------------------- garbled input

def test_stopped_ring_fails():
    t, fin, fb = divided(12)
    with pytest.raises(divider.DividerError):
        divider.count_errors(t, np.full_like(t, VDD), fb, VDD, 12)


def test_ring_that_stops_early_fails():
    t, fin, fb = divided(12)
    fin[t > 5 * 12 * PERIOD] = 0.0
    with pytest.raises(divider.DividerError):
        divider.count_errors(t, fin, fb, VDD, 12)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed"])
def test_garbled_waveform_fails(damage):
    t, fin, fb = divided(12)
    if damage == "nan":
        fin[len(fin) // 2] = np.nan
    elif damage == "short":
        fb = fb[:-10]
    else:
        t = t[::-1]
    with pytest.raises(divider.DividerError):
        divider.count_errors(t, fin, fb, VDD, 12)


def test_garbled_data_file_fails():
    result = sim.Result("n12", "", {}, CASES)
    with pytest.raises(sim.SimError):
        result.table("garbled_wave.dat")
    with pytest.raises(sim.SimError):
        result.table("absent_wave.dat")


def test_data_file_round_trip(tmp_path):
    t, fin, fb = divided(12)
    current = np.full_like(t, -20e-6)
    with open(tmp_path / "wave.dat", "w") as handle:
        handle.write(" time v(fin) v(fb) i(vdivider)\n")
        np.savetxt(handle, np.column_stack([t, fin, fb, current]))
    table = sim.Result("n12", "", {}, tmp_path).table("wave.dat")
    assert divider.count_errors(table["time"], table["v(fin)"], table["v(fb)"], VDD, 12)[0] == 0
    power = divider.supply_power(table["time"], table["i(vdivider)"], VDD, 0.0)
    assert power == pytest.approx(14e-6, rel=1e-9)


# ---------------------------------------------------------------- summary

@pytest.mark.parametrize("rows", [
    [(0, 5.0e9, 20e-6), (2, 4.9e9, 18e-6), (1, 5.1e9, 17e-6)],
    [(1, 5.1e9, 17e-6), (2, 4.9e9, 18e-6), (0, 5.0e9, 20e-6)],
])
def test_summary_takes_the_worst_in_either_order(rows):
    errors, fin, power = divider.summary(rows)
    assert errors == 3
    assert fin == pytest.approx(4.9e9)
    assert power == pytest.approx(20e-6)


def test_summary_of_nothing_fails():
    with pytest.raises(divider.DividerError):
        divider.summary([])
    with pytest.raises(divider.DividerError):
        divider.summary([(0, np.nan, 1e-6)])


# ---------------------------------------------------------------- run length and deck

@pytest.mark.parametrize("n", [8, 19])
def test_run_holds_the_counted_periods_with_a_late_first_edge(n):
    # the first fb edge comes a whole fb period after the start, the latest it can
    stop = divider.run_length(n, PERIOD) - divider.START_S
    t, fin = ring_wave(stop)
    fb = fb_wave(t, np.arange(1, 12) * n)
    errors, counts = divider.count_errors(t, fin, fb, VDD, n, start=0.0)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


def test_run_too_short_by_a_period_counts_an_error():
    n = 12
    stop = divider.run_length(n, PERIOD) - divider.START_S - n * PERIOD
    t, fin = ring_wave(stop)
    fb = fb_wave(t, np.arange(1, 12) * n)
    assert divider.count_errors(t, fin, fb, VDD, n, start=0.0)[0] == 1


@pytest.mark.parametrize("n", [8, 13, 19])
def test_controls_are_held_through_a_resistor(n):
    corner = sim.Corner("tt", "tt", VDD, 25, 1, 1, 1, CASES, CASES, CASES)
    lines = divider.bench_body(corner, n, 5e-9, 5e-12).splitlines()
    for node in [f"b{i}" for i in range(5)] + [f"n{i}" for i in range(5)] + ["start", "vctrl"]:
        touching = [line.split() for line in lines if node in line.split()[1:3]]
        kinds = sorted(fields[0][0].lower() for fields in touching)
        assert "v" not in kinds, f"{node} is driven by an ideal source"
        assert "r" in kinds, f"{node} has no source resistor"
    held = {f"n{i}": (n >> i) & 1 for i in range(5)}
    for node, bit in held.items():
        source = next(line.split() for line in lines if line.split()[:2] == [f"V{node}", f"{node}_src"])
        assert source[3] == ("{vdd}" if bit else "0")


# ---------------------------------------------------------------- fb next to a ring edge

def test_fb_a_picosecond_either_side_of_a_ring_edge_counts_right():
    # rising-edge intervals would read n + 1 and n - 1 in turn
    n = 12
    index = np.arange(1, 11) * n
    delay = np.where(np.arange(10) % 2 == 0, -1e-12, 1.5e-12)
    t, fin = ring_wave(12 * n * PERIOD)
    errors, counts = divider.count_errors(t, fin, fb_wave(t, index, delay=delay), VDD, n, start=0.0)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


def test_fb_next_to_a_falling_edge_counts_rising_edges():
    n = 13
    index = np.arange(1, 11) * n
    delay = np.where(np.arange(10) % 2 == 0, PERIOD / 2 - 1e-12, PERIOD / 2 + 1.5e-12)
    t, fin = ring_wave(12 * n * PERIOD)
    errors, counts = divider.count_errors(t, fin, fb_wave(t, index, delay=delay), VDD, n, start=0.0)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


def test_clearance_known_answer():
    ring = np.array([0.0, 1.0, 2.0, 3.0])
    assert divider.clearance(ring, [0.3, 1.9, 2.6]) == pytest.approx(0.1)
    assert divider.clearance(ring, [-0.5, 3.2]) == pytest.approx(0.2)
    assert divider.clearance([], [1.0]) == 0.0


def test_fb_edge_ahead_of_the_first_ring_edge_is_skipped():
    # start falls just before an fb edge that no ring edge after start precedes
    n = 8
    t, fin, fb = divided(n)
    start = n * PERIOD + 20e-12
    errors, counts = divider.count_errors(t, fin, fb, VDD, n, start=start)
    assert errors == 0
    assert list(counts) == [n] * divider.COUNT_PERIODS


# ---------------------------------------------------------------- run ended after the counted edges

def pulse_run(tmp_path, tstop, count_from=100e-12, tail=300e-12, step=1e-12):
    """fb pulsed every 200 ps, first rising through mid-rail at 55 ps: the time of the last sample and the log."""
    control = divider.counted_stop(VDD, step, tstop, count_from, tail)
    deck = f"""* counted stop
vfb fb 0 pulse(0 {VDD} 50p 10p 10p 90p 200p)
rload fb 0 1k
.control
set wr_vecnames
stop when time > {count_from:.6g}
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
{control}
wrdata wave.dat v(fb)
.endc
.end
"""
    (tmp_path / "stop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0
    t = np.loadtxt(tmp_path / "wave.dat", skiprows=1, ndmin=2)[:, 0]
    return t, run.stdout + run.stderr


def test_run_ends_a_tail_after_the_fifth_counted_edge(tmp_path):
    # counted from 100 ps: rising edges at 255, 455, 655, 855 and 1055 ps
    assert divider.SETTLE_PERIODS + divider.COUNT_PERIODS + 1 == 5
    t, _ = pulse_run(tmp_path, 4e-9)
    assert t[-1] == pytest.approx(1055e-12 + 300e-12, abs=3e-12)
    assert np.all(np.diff(t) > 0)


def test_run_that_reaches_its_stop_is_not_started_again(tmp_path):
    t, log = pulse_run(tmp_path, 0.6e-9)
    assert t[-1] == pytest.approx(0.6e-9)
    assert np.all(np.diff(t) > 0)
    assert "run starting" not in log.lower()


def test_counted_stop_waits_for_low_then_high_at_mid_rail():
    lines = divider.counted_stop(VDD, 5e-12, 10e-9, 0.4e-9, 0.2e-9).splitlines()
    conditions = [line.split("when ")[1] for line in lines if "stop when v(fb)" in line]
    assert conditions == ["v(fb) < 0.35", "v(fb) > 0.35"]
    guards = {line.split("< ")[1] for line in lines if line.strip().startswith("if time")}
    assert guards == {"9.9975e-09"}


def test_timing_run_has_no_counted_stop():
    corner = sim.Corner("tt", "tt", VDD, 25, 1, 1, 1, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("w"))
    assert "stop when" not in divider.bench_body(corner, 8, 1.2e-9, 4e-12)
    assert "stop when v(fb)" in divider.bench_body(corner, 8, 5e-9, 5e-12, count_from=0.4e-9, tail=0.2e-9)


# ---------------------------------------------------------------- fb's load

def body_lines(n=12):
    corner = sim.Corner("tt", "tt", VDD, 25, 1, 1, 1, CASES, CASES, CASES)
    return divider.bench_body(corner, n, 10e-9, 5e-12).splitlines()


def test_fb_drives_its_next_stages_and_no_bare_capacitor():
    lines = [line.split() for line in body_lines() if line and not line.startswith(("*", "+", "."))]
    loads = [fields for fields in lines if fields[-1] == "fb_load"]
    assert len(loads) == 1 and loads[0][1:3] == ["fb", "ref"]

    # only the wire inside the load's own definition
    on_fb = [fields for fields in lines if fields[0][0].lower() == "c" and "fb" in fields[1:3]]
    assert [fields[0] for fields in on_fb] == ["cw_fb"]


def test_pfd_of_the_load_sees_ref_through_a_driver_and_cp_en_high():
    lines = body_lines()
    driver = next(line.split() for line in lines if line.split()[:1] == ["xdref"])
    assert driver[1:3] == ["ref_src", "ref"] and driver[-1] == "bench_driver"
    assert "Vcp_en cp_en_src 0 {vdd}" in lines
    assert "Rcp_en cp_en_src cp_en 1k" in lines


def test_reference_clock_known_edges():
    points = divider.ref_pwl(9e-9)[4:-1].split()
    times = np.array([float(value) for value in points[0::2]])
    levels = points[1::2]
    rises = times[:-1][[a == "0" and b == "{vdd}" for a, b in zip(levels[:-1], levels[1:])]]
    assert rises == pytest.approx([0.5e-9, 4.5e-9, 8.5e-9], abs=1e-15)


def test_bench_without_the_load_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in sorted(divider.CELLS - {"phase_sel"})))
    corner = sim.Corner("tt", "tt", VDD, 25, 1, 1, 1, netlist, netlist, tmp_path)
    with pytest.raises(divider.DividerError, match="phase_sel"):
        divider.check_cells(corner)
