# ---------------------------------------------------------------------------
# test_model_loop.py: loop bandwidth, phase margin and the trim constant
# ---------------------------------------------------------------------------
import math
import pathlib
import re

import numpy as np
import pytest

from model import calibration, corner, loop, tuning

ICP  = 40e-6
KVCO = 3e9
N    = 16
R    = 12e3
C1   = 8.8e-12
TINY = 1e-20          # C2 small enough to leave a second-order loop
FAST = 1e15           # reference fast enough to leave no sampling delay


def second_order():
    """Natural frequency (rad/s) and damping of the loop with C2 and the delay left out."""
    wn = math.sqrt(ICP * KVCO / (N * C1))
    zeta = ICP * KVCO * R / (2 * N * wn)
    return wn, zeta


# ---------------------------------------------------------------- known loop

def test_bandwidth_of_second_order_loop():
    wn, zeta = second_order()
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    result = loop.figures(ICP, KVCO, N, R, C1, TINY, f_ref=FAST)
    assert result["bandwidth_hz"] == pytest.approx(expected, rel=2e-3)


def test_margin_of_second_order_loop():
    result = loop.figures(ICP, KVCO, N, R, C1, TINY, f_ref=FAST)
    expected = math.degrees(math.atan(2 * math.pi * result["crossover_hz"] * R * C1))
    assert result["margin_deg"] == pytest.approx(expected, abs=0.05)


def test_continuous_form_pays_the_sampling_delay():
    ideal = loop.continuous_figures(ICP, KVCO, N, R, C1, TINY, f_ref=FAST)
    sampled = loop.continuous_figures(ICP, KVCO, N, R, C1, TINY, f_ref=250e6)
    lost = 360 * sampled["crossover_hz"] / (2 * 250e6)
    assert sampled["crossover_hz"] == pytest.approx(ideal["crossover_hz"], rel=1e-3)
    assert ideal["margin_deg"] - sampled["margin_deg"] == pytest.approx(lost, abs=0.05)


def test_slow_loop_meets_the_continuous_form():
    # the aliases of the per-cycle gain vanish as the reference outruns the loop
    exact = loop.figures(ICP, KVCO, N, R, C1, 220e-15, f_ref=1e11)
    continuous = loop.continuous_figures(ICP, KVCO, N, R, C1, 220e-15, f_ref=1e11)
    assert exact["bandwidth_hz"] == pytest.approx(continuous["bandwidth_hz"], rel=2e-3)
    assert exact["margin_deg"] == pytest.approx(continuous["margin_deg"], abs=0.1)


# ---------------------------------------------------------------- independent implementation

@pytest.mark.parametrize("icp, kvco, n, c2", [(40e-6, 3e9, 16, 220e-15), (25e-6, 4.2e9, 12, 330e-15),
                                              (60e-6, 2.1e9, 19, 150e-15)])
def test_per_cycle_gain_matches_fracpll(icp, kvco, n, c2):
    import fracpll
    f = np.logspace(4, np.log10(125e6), 41)
    ours = loop.open_loop(f, icp, kvco, n, R, C1, c2)
    theirs = fracpll.sampled_open_loop(f, icp, kvco, n, 250e6, c2, [(R, C1)])
    assert np.max(np.abs(ours / theirs - 1)) < 1e-9


def test_per_cycle_margin_matches_fracpll():
    import fracpll
    ours = loop.figures(ICP, KVCO, N, R, C1, 220e-15)
    theirs = fracpll.sampled_margins(ICP, KVCO, N, 250e6, 220e-15, [(R, C1)])
    assert ours["crossover_hz"] == pytest.approx(theirs["f_crossover_hz"], rel=1e-4)
    assert ours["margin_deg"] == pytest.approx(theirs["phase_margin_deg"], abs=0.01)


def test_per_cycle_gain_is_real_at_half_the_reference():
    gain = loop.open_loop(125e6, ICP, KVCO, N, R, C1, 220e-15)
    assert abs(gain.imag) < 1e-9 * abs(gain.real)
    assert gain.real < 0


# ---------------------------------------------------------------- step

def test_step_settles_and_is_first_answered_one_edge_late():
    skews = loop.step_skews(ICP, KVCO, N, R, C1, 220e-15, 0.0, 400, 5, 100e-12)
    assert np.all(skews[:5] == 0.0)
    assert skews[5] == pytest.approx(-100e-12)
    # the charge of edge 5 has moved fb by edge 6, towards ref
    assert skews[5] < skews[6] < 0.0
    assert abs(skews[-1]) < 1e-15


def test_step_follows_the_error_transfer():
    """Skews after a step are the step response of 1 / (1 + G), taken here by inverse FFT of G."""
    c2, cycles, points = 220e-15, 256, 1 << 14
    skews = loop.step_skews(ICP, KVCO, N, R, C1, c2, 0.0, cycles, 0, 100e-12)
    f = np.fft.rfftfreq(points, 1 / 250e6)[1:]
    error = np.concatenate([[0.0], 1 / (1 + loop.open_loop(f, ICP, KVCO, N, R, C1, c2))])
    impulse = np.fft.irfft(error, points)
    impulse[0] = 1.0          # the error transfer passes an edge's own step at once
    expected = -100e-12 * np.cumsum(impulse)[:cycles]
    assert np.max(np.abs(skews - expected)) < 1e-3 * 100e-12


def test_step_from_a_frequency_offset_drifts_the_right_way():
    # vctrl above lock runs the ring fast, so fb comes earlier at the next edge
    skews = loop.step_skews(ICP, KVCO, N, R, C1, 220e-15, 0.0, 3, 99, 0.0, vctrl_offset=1e-3)
    advance = KVCO * 1e-3 / N / 250e6 * (1 / 250e6)
    assert skews[1] == pytest.approx(-advance, rel=0.02)


def test_double_current_moves_the_bandwidth():
    single = loop.figures(ICP, KVCO, N, R, C1, 220e-15)["bandwidth_hz"]
    double = loop.figures(2 * ICP, KVCO, N, R, C1, 220e-15)["bandwidth_hz"]
    assert double / single > 1.5


# ---------------------------------------------------------------- trim constant

def test_trim_constant_is_a_whole_register_value():
    assert isinstance(loop.TRIM_CONSTANT, int)
    assert 0 < loop.TRIM_CONSTANT < 256


def test_trim_constant_gives_the_nominal_bandwidth():
    bandwidth = loop.nominal_bandwidth(loop.TRIM_CONSTANT)
    assert bandwidth == pytest.approx(loop.NOMINAL_BANDWIDTH, rel=0.01)


def test_trimmed_gain_does_not_depend_on_supply():
    # icp kvco / N after the trim
    values = [loop.trimmed_gain(loop.TRIM_CONSTANT, vdd, 1.0) for vdd in (0.665, 0.7, 0.735)]
    assert values == pytest.approx([values[0]] * 3, rel=1e-12)


# ---------------------------------------------------------------- knee

def knee_curve():
    """Flat 4.0 GHz up to 0.25 V, then 4 GHz/V."""
    vctrl = np.arange(0.0, 0.7001, 0.025)
    hz = 4.0e9 + 4e9 * np.clip(vctrl - 0.25, 0, None)
    return tuning.TuningCurve(vctrl, hz)


def flat_pump(amps):
    vctrl = np.linspace(0, 0.7, 15)
    return tuning.PumpCurve(vctrl, np.full(15, amps), np.full(15, amps))


def test_local_slope_not_chord_sets_the_bandwidth():
    curve = knee_curve()
    n = 18                      # 4.5 GHz, at 0.375 V on the straight part
    result = loop.at_lock(n, curve, flat_pump(ICP), R, C1, 220e-15)
    assert result["lock_vctrl"] == pytest.approx(0.375, abs=1e-6)
    assert result["kvco_hz_per_v"] == pytest.approx(4e9, rel=1e-6)

    # the trim's chord over 0.245 to 0.455 V reads lower
    taps = np.array(calibration.TRIM_TAPS) * 0.7
    chord = (curve.frequency(taps[1]) - curve.frequency(taps[0])) / (taps[1] - taps[0])
    assert chord < 0.99 * 4e9
    local = loop.figures(ICP, 4e9, n, R, C1, 220e-15)["bandwidth_hz"]
    assert result["bandwidth_hz"] == pytest.approx(local, rel=1e-9)


def test_lock_on_the_flat_part_has_no_gain():
    curve = knee_curve()
    with pytest.raises(tuning.CurveError):
        curve.control_at(3.9e9)


# ---------------------------------------------------------------- worst picks

def outcome(n, bandwidth, margin, fraction, seconds):
    case = corner.Case(n, 0.0, 5, 30, None, None, (452, 533))
    start = corner.Release(0.5, -0.0375, 29, (0.05e-9, 0.225e-9, 0.4e-9))
    return corner.Outcome(case, start, fraction, bandwidth, margin, 3e9, 30e-6, (130, 130, 130), 130, seconds)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_both_orders(order):
    outcomes = [outcome(12, 13e6, 62.0, 0.41, 3.1e-6), outcome(19, 18e6, 58.0, 0.59, 3.4e-6)][::order]
    rows = corner.rows(outcomes)
    assert rows["bw_min_mhz"] == pytest.approx(13.0)
    assert rows["bw_max_mhz"] == pytest.approx(18.0)
    assert rows["pm_min_deg"] == pytest.approx(58.0)
    assert rows["lock_point_min_vdd"] == pytest.approx(0.41)
    assert rows["lock_point_max_vdd"] == pytest.approx(0.59)
    assert rows["cal_time_us"] == pytest.approx(3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_continuous_figures_in_both_orders(order):
    outcomes = [outcome(12, 13e6, 62.0, 0.41, 3.1e-6), outcome(19, 18e6, 58.0, 0.59, 3.4e-6)][::order]
    outcomes[0].continuous = {"bandwidth_hz": 15e6, "margin_deg": 60.0}
    outcomes[1].continuous = {"bandwidth_hz": 19e6, "margin_deg": 57.0}
    rows = corner.continuous_rows(outcomes)
    assert rows["bw_continuous_min_mhz"] == pytest.approx(15.0)
    assert rows["bw_continuous_max_mhz"] == pytest.approx(19.0)
    assert rows["pm_continuous_min_deg"] == pytest.approx(57.0)


def test_no_outcome_fails():
    with pytest.raises(calibration.CalibrationError):
        corner.rows([])


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("icp, kvco", [(0.0, 3e9), (ICP, float("nan")), (ICP, -3e9), (None, 3e9)])
def test_garbled_loop_values_fail(icp, kvco):
    with pytest.raises(loop.LoopError):
        loop.figures(icp, kvco, N, R, C1, 220e-15)


@pytest.mark.parametrize("vctrl, hz", [
    ([0.0, 0.35, 0.7], [4e9, float("nan"), 5e9]),
    ([0.0, 0.35, 0.7], [4e9, 5e9, 4.5e9]),
    ([0.0, 0.35, 0.35], [4e9, 4.5e9, 5e9]),
    ([0.0], [4e9]),
])
def test_garbled_tuning_curve_fails(vctrl, hz):
    with pytest.raises(tuning.CurveError):
        tuning.TuningCurve(vctrl, hz)


def test_lock_outside_the_band_fails():
    with pytest.raises(tuning.CurveError):
        loop.at_lock(25, knee_curve(), flat_pump(ICP), R, C1, 220e-15)


# ---------------------------------------------------------------- transistor step

CASES = pathlib.Path(__file__).parent / "cases"
STEP  = 100e-12


def transistor_step(path):
    """Filter, and per N the transistor skews, residual, Kvco and Icp, from a loop bench log."""
    text = path.read_text()
    match = re.search(r"^filter R ([\d.]+) kohm, C1 ([\d.]+) pF, C2 ([\d.]+) fF", text, re.M)
    assert match, f"{path.name}: no filter line"
    r, c1, c2 = float(match[1]) * 1e3, float(match[2]) * 1e-12, float(match[3]) * 1e-15
    settings = {}
    for n, residual, skews in re.findall(r"^N (\d+): core from .*?residual (-?\d+) ppm, .*?skews \(ps\) ([-\d. ]+),",
                                         text, re.M):
        settings[int(n)] = {"residual": float(residual) * 1e-6,
                            "skews": np.array(skews.split(), dtype=float) * 1e-12}
    for n, kvco, icp in re.findall(r"^N (\d+): per-cycle loop at Kvco ([\d.]+) GHz/V, Icp ([\d.]+) uA", text, re.M):
        settings[int(n)].update(kvco=float(kvco) * 1e9, icp=float(icp) * 1e-6)
    assert settings and all(len(setting) == 4 for setting in settings.values()), f"{path.name}: garbled"
    return (r, c1, c2), settings


def step_error_pct(filter_values, n, setting, icp_scale=1.0):
    kvco = setting["kvco"]
    offset = setting["residual"] * n * calibration.F_REF / kvco
    skews = loop.step_skews(icp_scale * setting["icp"], kvco, n, *filter_values, setting["skews"][0],
                            setting["skews"].size, 2, STEP, vctrl_offset=offset)
    return 100 * np.max(np.abs(skews - setting["skews"])) / STEP


@pytest.mark.parametrize("case", sorted(CASES.glob("loop_step_*.txt")), ids=lambda path: path.stem)
def test_per_cycle_step_follows_the_transistor_core(case):
    filter_values, settings = transistor_step(case)
    for n, setting in settings.items():
        assert step_error_pct(filter_values, n, setting) < 3.0, f"N = {n}"
        # a loop with the pump current off by 1.5 would not
        assert step_error_pct(filter_values, n, setting, icp_scale=1.5) > 5, f"N = {n}"
        assert step_error_pct(filter_values, n, setting, icp_scale=1 / 1.5) > 5, f"N = {n}"


def test_garbled_transistor_step_fails(tmp_path):
    case = tmp_path / "loop_step_garbled.txt"
    case.write_text("filter R 12.000 kohm, C1 8.8 pF, C2 225 fF with 25 fF of vctrl load\n"
                    "N 19: core from vctrl 0.37 V, residual -60 ppm, counts [19], skews (ps) 2.0 2.2 -97.3, model\n")
    with pytest.raises(AssertionError):
        transistor_step(case)
