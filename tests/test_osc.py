# ---------------------------------------------------------------------------
# test_osc.py: ring frequency, band overlap, slopes, search, start-up
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import osc

VDD = 0.7


def square(frequency, stop, delay=0.0, rise=15e-12, step=0.5e-12, low=0.0, high=VDD):
    t = np.arange(0.0, stop, step)
    period = 1 / frequency
    phase = np.mod(t - delay, period) / period
    edge = rise / period
    v = np.interp(phase, [0, edge, 0.5, 0.5 + edge, 1.0], [low, high, high, low, low])
    return t, v


# ---------------------------------------------------------------- ring frequency

def test_frequency_of_known_square():
    t, v = square(4.75e9, 4e-9)
    assert osc.ring_frequency(t, v, VDD, settle=0.5e-9) == pytest.approx(4.75e9, rel=1e-3)


def test_frequency_ignores_the_settling_part():
    t_fast, v_fast = square(8e9, 1e-9)
    t_slow, v_slow = square(3e9, 4e-9, delay=1e-9)
    t = np.concatenate([t_fast, t_slow[t_slow >= 1e-9]])
    v = np.concatenate([v_fast, v_slow[t_slow >= 1e-9]])
    assert osc.ring_frequency(t, v, VDD, settle=1.05e-9) == pytest.approx(3e9, rel=2e-3)


def test_half_swing_is_not_a_ring():
    t, v = square(4e9, 4e-9, low=0.2, high=0.5)
    with pytest.raises(osc.OscError, match="rail to rail"):
        osc.ring_frequency(t, v, VDD, settle=0.5e-9)


def test_too_few_cycles_fail():
    t, v = square(2e9, 0.2e-9 + (osc.CYCLES_MIN - 0.5) / 2e9)
    with pytest.raises(osc.OscError, match="rising edges"):
        osc.ring_frequency(t, v, VDD, settle=0.2e-9)


def test_frequency_between_settle_and_stop():
    t_first, v_first = square(3e9, 2e-9)
    t_second, v_second = square(4e9, 4e-9, delay=2e-9)
    late = t_second >= 2e-9
    t = np.concatenate([t_first, t_second[late]])
    v = np.concatenate([v_first, v_second[late]])
    assert osc.ring_frequency(t, v, VDD, settle=0.1e-9, stop=1.95e-9) == pytest.approx(3e9, rel=2e-3)
    assert osc.ring_frequency(t, v, VDD, settle=2.05e-9, stop=4e-9) == pytest.approx(4e9, rel=2e-3)


@pytest.mark.parametrize("t, v", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 50), np.full(50, np.nan)),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(osc.OscError):
        osc.ring_frequency(t, v, VDD, settle=0.0)


# ---------------------------------------------------------------- all ring nodes

def ring_nodes(frequency, stop, skews=None, count=8):
    """count nodes of one ring, each a square wave delayed by its share of the period."""
    period = 1 / frequency
    skews = np.zeros(count) if skews is None else np.asarray(skews)
    nodes = []
    for k in range(count):
        t, v = square(frequency, stop, delay=k * period / count + skews[k])
        nodes.append(v)
    return t, nodes


def test_phase_frequency_of_known_ring():
    t, nodes = ring_nodes(4.75e9, 1.2e-9)
    assert osc.phase_frequency(t, nodes, VDD, 0.1e-9, 1.2e-9) == pytest.approx(4.75e9, rel=1e-3)


def test_phase_frequency_ignores_skew_between_nodes():
    t, nodes = ring_nodes(3e9, 2e-9, skews=[0, 9e-12, -7e-12, 15e-12, 0, -3e-12, 11e-12, 4e-12])
    assert osc.phase_frequency(t, nodes, VDD, 0.1e-9, 2e-9) == pytest.approx(3e9, rel=1e-3)


def test_phase_frequency_under_two_cycles():
    t, nodes = ring_nodes(5e9, 1e-9)
    assert osc.phase_frequency(t, nodes, VDD, 0.5e-9, 0.5e-9 + 1.3 / 5e9) == pytest.approx(5e9, rel=1e-3)


def test_phase_frequency_window_too_short_fails():
    t, nodes = ring_nodes(5e9, 1e-9)
    with pytest.raises(osc.OscError, match="rising edges"):
        osc.phase_frequency(t, nodes, VDD, 0.5e-9, 0.5e-9 + 0.9 / 5e9)


def test_phase_frequency_with_a_node_stuck_fails():
    t, nodes = ring_nodes(4e9, 2e-9)
    nodes[3] = np.full_like(t, VDD)
    with pytest.raises(osc.OscError, match="node 3"):
        osc.phase_frequency(t, nodes, VDD, 0.1e-9, 2e-9)


def test_phase_frequency_with_a_node_at_twice_the_rate_fails():
    t, nodes = ring_nodes(3e9, 2e-9)
    _, nodes[5] = square(6e9, 2e-9)
    with pytest.raises(osc.OscError, match="once each"):
        osc.phase_frequency(t, nodes, VDD, 0.1e-9, 2e-9)


def test_phase_frequency_without_samples_fails():
    t, nodes = ring_nodes(3e9, 1e-9)
    with pytest.raises(osc.OscError):
        osc.phase_frequency(t, nodes, VDD, 2e-9, 3e-9)


# ---------------------------------------------------------------- band overlap

def test_overlap_of_known_pair():
    # shared span 4.0 to 4.2 GHz over the narrower band's 0.4 GHz
    assert osc.band_overlaps([4.0, 3.8], [4.5, 4.2]) == pytest.approx([50.0])


def test_disjoint_bands_overlap_zero():
    assert osc.band_overlaps([4.0, 3.0], [4.5, 3.5]) == pytest.approx([0.0])


def test_overlap_of_each_pair():
    low = np.array([5.0, 4.7, 4.5, 4.3])
    high = np.array([5.6, 5.2, 4.75, 4.8])
    assert osc.band_overlaps(low, high) == pytest.approx([40.0, 20.0, 100.0])


def test_worst_pair_found_in_either_order():
    low = np.array([5.0, 4.9, 4.5])
    high = np.array([5.6, 5.05, 5.0])
    forward = osc.band_overlaps(low, high)
    backward = osc.band_overlaps(low[::-1], high[::-1])
    assert forward == pytest.approx([100 / 3, 200 / 3])
    assert backward == pytest.approx([200 / 3, 100 / 3])
    assert forward.min() == pytest.approx(backward.min())


def test_band_falling_with_control_fails():
    with pytest.raises(osc.OscError, match="band 1"):
        osc.band_overlaps([4.0, 3.9], [4.5, 3.8])


@pytest.mark.parametrize("low, high", [
    ([4.0], [4.5]),
    ([4.0, 3.8], [4.5]),
    ([4.0, np.nan], [4.5, 4.2]),
])
def test_garbled_band_table_fails(low, high):
    with pytest.raises(osc.OscError):
        osc.band_overlaps(low, high)


# ---------------------------------------------------------------- tuning slope

REGION = np.linspace(0.245, 0.455, 7)


def test_straight_line_has_no_spread():
    mean, spread = osc.slope_spread(REGION, 4.5e9 + 3e9 * (REGION - 0.245))
    assert mean == pytest.approx(3e9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_quadratic_spread_is_known():
    # local slopes of v squared run from 2 v0 + h to 2 v1 - h, the chord is v0 + v1
    v = np.linspace(0.35, 0.65, 7)
    mean, spread = osc.slope_spread(v, v ** 2)
    assert mean == pytest.approx(1.0)
    assert spread == pytest.approx(25.0)


def test_knee_spread_is_known():
    # flat for two steps, then 2 GHz/V: chord 4/6 of the slope, so the flat part is 100% off
    hz = 4e9 + 2e9 * np.clip(REGION - REGION[2], 0, None)
    mean, spread = osc.slope_spread(REGION, hz)
    assert mean == pytest.approx(2e9 * 4 / 6)
    assert spread == pytest.approx(100.0)


def test_spread_is_scale_free():
    v = np.linspace(0.35, 0.65, 7)
    assert osc.slope_spread(v, 5e9 * v ** 2)[1] == pytest.approx(osc.slope_spread(v, v ** 2)[1])


def test_worst_spread_in_either_order():
    v = np.linspace(0.35, 0.65, 7)
    straight = (v, 1e9 * v)
    curved = (v, 1e9 * v ** 2)
    assert osc.worst_spread([straight, curved]) == pytest.approx(25.0)
    assert osc.worst_spread([curved, straight]) == pytest.approx(25.0)


def test_falling_curve_fails():
    with pytest.raises(osc.OscError, match="does not rise"):
        osc.slope_spread(REGION, 5e9 - 1e9 * REGION)


@pytest.mark.parametrize("vctrl, hz", [
    (REGION[:2], np.array([4.5e9, 4.6e9])),
    (REGION, np.full(6, 4.5e9)),
    (REGION, np.where(REGION > 0.3, np.nan, 4.5e9)),
    (REGION[::-1], 4.5e9 + 3e9 * REGION),
    (np.array([]), np.array([])),
])
def test_garbled_sweep_fails(vctrl, hz):
    with pytest.raises(osc.OscError):
        osc.slope_spread(vctrl, hz)


def test_no_sweep_to_judge_fails():
    with pytest.raises(osc.OscError):
        osc.worst_spread([])


# ---------------------------------------------------------------- control steps

def test_staircase_windows_follow_the_levels():
    points, windows, stop = osc.staircase(0.7, (0.3, 0.5), (200e-12, 250e-12))
    first = osc.FIRST_SETTLE_S + osc.SETTLE_CYCLES * 200e-12
    assert windows[0] == pytest.approx((first, first + osc.PLANNED_CYCLES * 200e-12))
    second = windows[0][1] + osc.LEVEL_EDGE_S + osc.SETTLE_CYCLES * 250e-12
    assert windows[1] == pytest.approx((second, second + osc.PLANNED_CYCLES * 250e-12))
    assert stop == pytest.approx(windows[1][1])
    values = [float(x) for x in points.split()]
    assert values[1] == pytest.approx(0.21) and values[-1] == pytest.approx(0.35)


# ---------------------------------------------------------------- start-up

def test_antiphase_ring_oscillates():
    t, positive = square(3e9, 4e-9)
    _, negative = square(3e9, 4e-9, delay=0.5 / 3e9)
    assert osc.oscillates(t, positive, negative, VDD, start=1e-9)


def test_latched_ring_does_not_oscillate():
    t = np.linspace(0, 4e-9, 2000)
    assert not osc.oscillates(t, np.zeros_like(t), np.full_like(t, VDD), VDD, start=1e-9)


def test_common_mode_swing_is_not_a_start():
    t, v = square(3e9, 4e-9)
    assert not osc.oscillates(t, v, v, VDD, start=1e-9)


def test_ring_that_dies_before_the_window_fails():
    t, positive = square(3e9, 4e-9)
    _, negative = square(3e9, 4e-9, delay=0.5 / 3e9)
    late = t >= 1.5e-9
    positive[late], negative[late] = 0.0, VDD
    assert not osc.oscillates(t, positive, negative, VDD, start=2e-9)


def test_start_check_without_samples_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(osc.OscError):
        osc.oscillates(t, np.zeros_like(t), np.zeros_like(t), VDD, start=2e-9)


def test_common_side_before_start():
    t = np.linspace(0, 1e-9, 101)
    low = np.zeros_like(t)
    high = np.full_like(t, VDD)
    assert osc.common_side(t, low, low, VDD, before=0.5e-9) == -1
    assert osc.common_side(t, high, high, VDD, before=0.5e-9) == 1
    assert osc.common_side(t, low, high, VDD, before=0.5e-9) == 0
    assert osc.common_side(t, high, low, VDD, before=0.5e-9) == 0


def test_weak_common_mode_low_counts_as_low():
    t = np.linspace(0, 1e-9, 101)
    assert osc.common_side(t, np.full_like(t, 0.21), np.full_like(t, 0.22), VDD, before=0.5e-9) == -1
    assert osc.common_side(t, np.full_like(t, 0.21), np.full_like(t, 0.5), VDD, before=0.5e-9) == 0


def test_side_is_read_before_the_given_time():
    t = np.linspace(0, 1e-9, 101)
    positive = np.where(t < 0.5e-9, 0.0, VDD)
    negative = np.zeros_like(t)
    assert osc.common_side(t, positive, negative, VDD, before=0.4e-9) == -1
    assert osc.common_side(t, positive, negative, VDD, before=0.8e-9) == 0


def test_common_side_without_samples_fails():
    t = np.linspace(1e-9, 2e-9, 10)
    with pytest.raises(osc.OscError):
        osc.common_side(t, np.zeros_like(t), np.zeros_like(t), VDD, before=0.5e-9)


# ---------------------------------------------------------------- run sizing

def test_estimate_between_the_pilots():
    pilots = {0: 8e9, 31: 2e9}
    assert osc.estimate_hz(pilots, 0, osc.PILOT_LEVEL) == pytest.approx(8e9)
    assert osc.estimate_hz(pilots, 31, osc.PILOT_LEVEL) == pytest.approx(2e9)
    # period halfway between 125 and 500 ps
    assert osc.estimate_hz(pilots, 15.5, osc.PILOT_LEVEL) == pytest.approx(1 / 312.5e-12)
    assert osc.estimate_hz(pilots, 0, 1.0) > osc.estimate_hz(pilots, 0, 0.0)


def test_step_from_the_fastest_level_in_either_order():
    def estimate(code, level):
        return 5e9 * (1 + level)
    fastest = 1 / (50 * 8.5e9)
    assert osc.time_step(estimate, 0, (0.3, 0.6, 0.7)) == pytest.approx(fastest)
    assert osc.time_step(estimate, 0, (0.7, 0.6, 0.3)) == pytest.approx(fastest)
    assert osc.time_step(estimate, 0, (0.35,)) == pytest.approx(1 / (50 * 6.75e9))


def test_step_of_a_slow_band_is_capped():
    assert osc.time_step(lambda code, level: 1e9, 31, (0.3,)) == osc.MAX_STEP_S


def test_estimate_from_table_inside_and_beyond():
    table = {0.3: np.array([4e9]), 0.7: np.array([5e9])}
    assert osc.estimate_from_table(table, 0, 0.5) == pytest.approx(4.5e9)
    assert osc.estimate_from_table(table, 0, 0.0) < 4e9
    assert osc.estimate_from_table(table, 0, 1.0) > 5e9


def test_estimate_skips_a_tap_not_run_on_the_band():
    table = {0.3: np.array([4e9]), 0.35: np.array([np.nan]), 0.7: np.array([5e9])}
    assert osc.estimate_from_table(table, 0, 0.35) == pytest.approx(4.125e9)
    assert osc.estimate_from_table(table, 0, 0.5) == pytest.approx(4.5e9)


def test_estimate_without_a_measured_level_fails():
    with pytest.raises(osc.OscError, match="band 0"):
        osc.estimate_from_table({0.3: np.array([np.nan])}, 0, 0.5)


# ---------------------------------------------------------------- search on the table

def test_search_without_its_tap_fails():
    table = {0.3: np.linspace(7e9, 2e9, 32), 0.7: np.linspace(8e9, 2.4e9, 32)}
    with pytest.raises(osc.OscError, match="tap"):
        osc.search(table, 19)


def test_search_beyond_the_bank_fails():
    table = {level: np.full(32, 1e9) for level in osc.BAND_LEVELS + (osc.calibration.CHECK_TAP,)}
    with pytest.raises(osc.OscError, match="N = 12"):
        osc.search(table, 12)


# ---------------------------------------------------------------- check tap

def linear_table():
    # 8 GHz at band 0 down to 2 GHz at band 31 at the search tap
    return {0.3: np.linspace(7e9, 1.7e9, 32), 0.6: np.linspace(8e9, 2e9, 32), 0.7: np.linspace(8.5e9, 2.1e9, 32)}


def test_checked_bands_are_where_the_search_alone_ends():
    # slowest band above 3 GHz is 25, above 4.75 GHz is 16
    assert osc.checked_bands(linear_table(), (12, 19)) == [16, 25]
    assert osc.checked_bands(linear_table(), (19, 12)) == [16, 25]


def test_check_takes_the_next_band_when_still_fast():
    table = linear_table()
    table[0.35] = np.full(32, np.nan)
    table[0.35][25] = 3.1e9
    assert osc.search(table, 12) == 26
    table[0.35][25] = 2.9e9
    assert osc.search(table, 12) == 25


def test_check_on_a_band_not_run_fails():
    table = linear_table()
    table[0.35] = np.full(32, np.nan)
    table[0.35][24] = 3.1e9
    with pytest.raises(osc.OscError, match="band 25"):
        osc.search(table, 12)


def test_search_alone_needs_no_check_tap():
    assert osc.search(linear_table(), 12, check=False) == 25


def test_check_column_from_the_sweeps():
    # each sweep rises by 1 GHz a level, so the check tap reads its index plus the band's offset
    index = osc.SWEEP_LEVELS.index(osc.calibration.CHECK_TAP)
    swept = {25: 3e9 + 1e9 * np.arange(len(osc.SWEEP_LEVELS)), 16: 4e9 + 1e9 * np.arange(len(osc.SWEEP_LEVELS))}
    column = osc.check_column(swept)
    assert column[25] == pytest.approx(3e9 + 1e9 * index)
    assert column[16] == pytest.approx(4e9 + 1e9 * index)
    assert np.count_nonzero(np.isfinite(column)) == 2


def test_search_checks_on_the_swept_band():
    table = linear_table()
    swept = {25: np.full(len(osc.SWEEP_LEVELS), 3.1e9), 16: np.full(len(osc.SWEEP_LEVELS), 4.7e9)}
    table[osc.calibration.CHECK_TAP] = osc.check_column(swept)
    assert osc.search(table, 12) == 26
    assert osc.search(table, 19) == 16


def test_check_column_without_sweeps_fails_the_search():
    table = linear_table()
    table[osc.calibration.CHECK_TAP] = osc.check_column({})
    with pytest.raises(osc.OscError, match="not run"):
        osc.search(table, 12)


def test_band_the_check_moves_to_gets_its_own_sweep(monkeypatch, tmp_path):
    # band 25 is still fast at the check tap for N = 12, so N = 12 takes band 26
    calls, printed = [], {}

    def fake_sweep(corner, codes, table):
        calls.append(list(codes))
        levels = np.array(osc.SWEEP_LEVELS)
        hz = {code: table[0.6][code] * (1 + 0.5 * (levels - 0.6)) for code in codes}
        if 25 in hz:
            hz[25] = np.full(levels.size, 3.1e9)
        return hz, {code: np.full(levels.size, 1e-4) for code in codes}

    corner = osc.sim.Corner("tt", "tt", VDD, 25, 1, 1, 1, tmp_path, tmp_path, tmp_path)
    monkeypatch.setattr(osc, "check_cells", lambda corner: None)
    monkeypatch.setattr(osc, "pilot", lambda corner: {0: 8e9, 31: 2e9})
    monkeypatch.setattr(osc, "band_table", lambda corner, pilots: linear_table())
    monkeypatch.setattr(osc, "sweep", fake_sweep)
    monkeypatch.setattr(osc, "start_up", lambda corner, pilots: 0)
    monkeypatch.setattr(osc, "write_outputs", lambda *args: None)
    monkeypatch.setattr(osc.sim, "report", printed.update)
    osc.bench(corner)
    finals = osc.checked_bands(linear_table())
    assert calls == [finals, [26]]
    assert printed["band_n12"] == 26
    assert printed["band_n19"] == osc.search(linear_table(), 19, check=False)
