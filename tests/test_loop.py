# ---------------------------------------------------------------------------
# test_loop.py: measurements of the loop bench
# ---------------------------------------------------------------------------
import math
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop, measure, waves

F_OUT = 4.75e9
CASES = pathlib.Path(__file__).parent / "cases" / "loop"


def modulated_edges(amplitude_s, f_mod=250e6, cycles=16 * 19, phase=0.3):
    ideal = np.arange(cycles) / F_OUT
    return ideal + amplitude_s * np.sin(2 * np.pi * f_mod * ideal + phase)


def test_spur_of_known_modulation():
    amplitude = 0.5e-12
    expected = 20 * math.log10(2 * math.pi * F_OUT * amplitude / 2)
    assert loop.spur_dbc(modulated_edges(amplitude), 250e6) == pytest.approx(expected, abs=0.05)


def test_spur_doubles_with_amplitude():
    small = loop.spur_dbc(modulated_edges(0.2e-12), 250e6)
    large = loop.spur_dbc(modulated_edges(0.4e-12), 250e6)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_ignores_other_frequencies():
    edges = modulated_edges(0.5e-12, f_mod=500e6)
    assert loop.spur_dbc(edges, 250e6) < -100


def test_spur_rejects_garbled_edges():
    edges = modulated_edges(0.1e-12)
    with pytest.raises(waves.WaveError):
        loop.spur_dbc(edges[:8], 250e6)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(waves.WaveError):
        loop.spur_dbc(garbled, 250e6)
    with pytest.raises(waves.WaveError):
        loop.spur_dbc(edges[::-1], 250e6)


@pytest.mark.parametrize("offsets, worst", [
    ([3e-12, -12e-12, 5e-12], 12e-12),
    ([-3e-12, 12e-12, -5e-12], 12e-12),
])
def test_lock_error_takes_worst_of_either_sign(offsets, worst):
    reference = np.arange(40) * 4e-9
    feedback = reference.copy()
    feedback[-3:] += offsets
    error, _ = loop.lock_error(reference, feedback, 16)
    assert error == pytest.approx(worst, rel=1e-9)


def test_lock_error_only_judges_last_cycles():
    reference = np.arange(40) * 4e-9
    feedback = reference.copy()
    feedback[:20] += 300e-12
    error, _ = loop.lock_error(reference, feedback, 16)
    assert error < 1e-15


def test_lock_error_needs_enough_edges():
    with pytest.raises(waves.WaveError):
        loop.lock_error(np.arange(40) * 4e-9, np.arange(10) * 4e-9, 16)


def test_power_of_known_current():
    time = np.linspace(0, 64e-9, 6401)
    current = -10e-3 * np.ones_like(time)
    current[::2] = -12e-3
    assert loop.supply_power_mw(time, current, 0.7, 0, 64e-9) == pytest.approx(0.7 * 11, rel=1e-3)


def test_power_sign_follows_source_convention():
    time = np.linspace(0, 64e-9, 6401)
    assert loop.supply_power_mw(time, -1e-3 * np.ones_like(time), 0.7, 0, 64e-9) > 0


def test_power_window_must_hold_samples():
    time = np.linspace(0, 64e-9, 6401)
    with pytest.raises(waves.WaveError):
        loop.supply_power_mw(time, np.ones_like(time), 0.7, 70e-9, 80e-9)


def test_spectrum_peaks_at_the_modulation():
    amplitude = 0.5e-12
    frequency, level = loop.phase_spectrum(modulated_edges(amplitude))
    peak = frequency[np.argmax(level[1:]) + 1]
    assert peak == pytest.approx(250e6, rel=0.1)


@pytest.mark.parametrize("start, stop", [(-14e-12, -20e-12), (-20e-12, -14e-12)])
def test_drift_is_a_magnitude_in_either_direction(start, stop):
    skew = np.linspace(start, stop, 16)
    assert loop.settling_drift(skew) == pytest.approx(abs(np.mean(skew[-4:]) - np.mean(skew[:4])), rel=1e-9)
    assert loop.settling_drift(skew) == pytest.approx(0.8 * 6e-12, rel=1e-6)


def test_drift_of_a_settled_loop_is_zero():
    assert loop.settling_drift(np.full(16, 3e-12)) == 0


def test_drift_rejects_garbled_skews():
    with pytest.raises(waves.WaveError):
        loop.settling_drift(np.ones(4))
    with pytest.raises(waves.WaveError):
        loop.settling_drift(np.array([1.0] * 15 + [np.nan]))


# ---------------------------------------------------------------- cycle count

def divided(n, cycles, delay, extra_at=None):
    """Output edges at 4.75 GHz and fb edges every n of them, delayed; one cycle longer at extra_at."""
    out = np.arange(n * (cycles + 2)) / F_OUT
    picks = np.arange(cycles + 1) * n + 2
    if extra_at is not None:
        picks[extra_at:] += 1
    return out, out[picks] + delay


@pytest.mark.parametrize("delay", [0.0, 1e-15, 0.5 / F_OUT, 1 / F_OUT - 1e-15])
def test_count_is_n_wherever_fb_sits(delay):
    out, fb = divided(19, 10, delay)
    counts = loop.cycle_counts(out, fb)
    assert list(counts) == [19] * 10
    assert loop.count_errors(counts, 19) == 0


def test_count_flags_a_long_cycle_and_the_wrong_n():
    out, fb = divided(12, 10, 30e-12, extra_at=4)
    counts = loop.cycle_counts(out, fb)
    assert list(counts) == [12] * 3 + [13] + [12] * 6
    assert loop.count_errors(counts, 12) == 1
    assert loop.count_errors(counts, 13) == 9


def test_count_rejects_garbled_edges():
    out, fb = divided(19, 10, 30e-12)
    with pytest.raises(waves.WaveError):
        loop.cycle_counts(out[::-1], fb)
    with pytest.raises(waves.WaveError):
        loop.cycle_counts(out, fb[:1])
    with pytest.raises(waves.WaveError):
        loop.cycle_counts(out[:30], fb)
    garbled = out.copy()
    garbled[7] = np.nan
    with pytest.raises(waves.WaveError):
        loop.cycle_counts(garbled, fb)
    with pytest.raises(waves.WaveError):
        loop.count_errors([], 19)


# ---------------------------------------------------------------- corrections

STEP = 100e-12


def step_response(sign=-1, gain=0.24, edge=2, cycles=10):
    """Skews of a loop that removes gain of the error each cycle after a step at edge."""
    skews = np.zeros(cycles + 1)
    skews[edge] = sign * STEP
    for k in range(edge + 1, cycles + 1):
        skews[k] = skews[k - 1] * (1 - gain)
    return skews


def test_corrections_of_a_known_response():
    change = loop.corrections(step_response(), 2)
    assert change[0] == pytest.approx(0.24 * STEP, rel=1e-9)
    assert change[1] == pytest.approx(0.24 * 0.76 * STEP, rel=1e-9)
    assert change.size == 8


@pytest.mark.parametrize("sign", [-1, 1])
def test_right_corrections_give_no_sign_error(sign):
    assert loop.sign_errors(step_response(sign), 2, STEP) == 0


@pytest.mark.parametrize("sign", [-1, 1])
def test_swapped_correction_is_counted(sign):
    skews = step_response(sign, gain=-0.1, cycles=6)
    assert loop.sign_errors(skews, 2, STEP) == 4


def test_stalled_correction_is_a_sign_error():
    skews = step_response()
    skews[4] = skews[3]
    assert loop.sign_errors(skews, 2, STEP) == 1


def test_overshoot_near_zero_is_not_judged():
    skews = np.array([0, 0, -100, -60, -30, -10, 4, 10, 12, 11, 9]) * 1e-12
    assert loop.sign_errors(skews, 2, STEP) == 0
    assert loop.sign_errors(skews, 2, STEP, floor=0.05) == 1


def test_corrections_reject_garbled_skews():
    with pytest.raises(waves.WaveError):
        loop.corrections(np.zeros(3), 2)
    garbled = step_response()
    garbled[5] = np.nan
    with pytest.raises(waves.WaveError):
        loop.sign_errors(garbled, 2, STEP)
    with pytest.raises(waves.WaveError):
        loop.sign_errors(np.zeros(11), 2, STEP)
    with pytest.raises(waves.WaveError):
        loop.sign_errors(step_response(), 2, -STEP)


# ---------------------------------------------------------------- model against transistors

def test_step_error_of_a_known_offset():
    transistor = step_response()
    model = transistor.copy()
    model[6] += 7e-12
    assert loop.step_error_pct(model, transistor, STEP) == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("gain", [0.12, 0.48])
def test_step_error_catches_half_and_double_gain_either_way(gain):
    transistor = step_response()
    model = step_response(gain=gain)
    forward = loop.step_error_pct(model, transistor, STEP)
    backward = loop.step_error_pct(transistor, model, STEP)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward > 20


def test_step_error_rejects_garbled_input():
    with pytest.raises(waves.WaveError):
        loop.step_error_pct(np.zeros(10), np.zeros(11), STEP)
    garbled = step_response()
    garbled[3] = np.inf
    with pytest.raises(waves.WaveError):
        loop.step_error_pct(garbled, step_response(), STEP)
    with pytest.raises(waves.WaveError):
        loop.step_error_pct(step_response(), step_response(), 0.0)


def test_correction_error_of_known_gains():
    transistor = step_response(gain=0.24)
    assert loop.correction_error_pct(step_response(gain=0.24), transistor, 2) == pytest.approx(0, abs=1e-9)
    assert loop.correction_error_pct(step_response(gain=0.12), transistor, 2) == pytest.approx(
        100 * max(0.5, 1 - 0.12 * 0.88 / (0.24 * 0.76)), rel=1e-9)
    assert loop.correction_error_pct(step_response(gain=0.48), transistor, 2) == pytest.approx(100, rel=1e-9)


def test_correction_error_is_in_percent_of_the_transistors():
    small = step_response(gain=0.2)
    large = step_response(gain=0.3)
    assert loop.correction_error_pct(large, small, 2) == pytest.approx(50, rel=1e-9)
    assert loop.correction_error_pct(small, large, 2) == pytest.approx(100 * 0.1 / 0.3, rel=1e-9)


def test_correction_error_catches_a_swapped_sign():
    transistor = step_response()
    assert loop.correction_error_pct(step_response(sign=1), transistor, 2) == pytest.approx(200, rel=1e-9)


def test_correction_error_rejects_garbled_input():
    with pytest.raises(waves.WaveError):
        loop.correction_error_pct(step_response(), np.zeros(11), 2)
    with pytest.raises(waves.WaveError):
        loop.correction_error_pct(step_response()[:3], step_response()[:3], 2)
    garbled = step_response()
    garbled[2] = np.nan
    with pytest.raises(waves.WaveError):
        loop.correction_error_pct(step_response(), garbled, 2)


# ---------------------------------------------------------------- compared edges

def test_compared_skews_pair_each_reference_edge():
    reference = 1e-9 + np.arange(12) * 4e-9
    feedback = reference[:11] + np.linspace(-30e-12, 20e-12, 11)
    ref, fb, skew = loop.compared_skews(reference, feedback, 0.5e-9, 11)
    assert np.allclose(skew, np.linspace(-30e-12, 20e-12, 11))
    assert ref[0] == reference[0]


def test_compared_skews_need_a_feedback_edge_near_each_reference():
    reference = np.arange(12) * 4e-9
    with pytest.raises(waves.WaveError):
        loop.compared_skews(reference, reference[:5] + 1.5e-9, 0, 5)
    with pytest.raises(waves.WaveError):
        loop.compared_skews(reference, reference, 0, 20)


# ---------------------------------------------------------------- settling length

def test_settled_cycles_of_a_known_decay():
    # The drift of a window starting at edge s is 100 ps exp(-s/25) times
    # 0.9427 (1 - exp(-12/25)), under 1 ps from s = 90 on and under 0.5 ps
    # from s = 107 on.
    skews = 100e-12 * np.exp(-np.arange(200) / 25)
    assert loop.settled_cycles(skews) == 90 + 16
    assert loop.settled_cycles(skews, tolerance=0.5e-12) == 107 + 16


def test_settled_cycles_for_either_sign_and_late_wobble():
    skews = -100e-12 * np.exp(-np.arange(200) / 25)
    assert loop.settled_cycles(skews) == loop.settled_cycles(-skews)
    wobble = skews.copy()
    wobble[170] += 5e-12
    assert loop.settled_cycles(wobble) > 170


def test_settled_cycles_of_a_loop_that_never_settles():
    skews = 100e-12 * np.sin(np.arange(200) / 5)
    assert loop.settled_cycles(skews) is None


def test_settled_cycles_rejects_garbled_skews():
    with pytest.raises(waves.WaveError):
        loop.settled_cycles(np.zeros(10))
    garbled = np.zeros(40)
    garbled[3] = np.nan
    with pytest.raises(waves.WaveError):
        loop.settled_cycles(garbled)


# ---------------------------------------------------------------- ref driver delay

def driver_wave(delay, source=3.5e-9):
    time = np.linspace(0, 6e-9, 6001)
    middle = source + loop.decks.EDGE_S / 2 + delay
    return {"time": time, "ref": 0.7 * np.clip((time - middle) / 20e-12 + 0.5, 0, 1)}


def test_driver_delay_of_a_known_edge():
    assert loop.driver_delay(driver_wave(11e-12), 3.5e-9, 0.7) == pytest.approx(11e-12, abs=0.1e-12)


def test_driver_delay_rejects_missing_or_garbled_edges():
    with pytest.raises(waves.WaveError):
        loop.driver_delay(driver_wave(11e-12), 5.9e-9, 0.7)
    with pytest.raises(waves.WaveError):
        loop.driver_delay(driver_wave(-30e-12), 3.5e-9, 0.7)
    with pytest.raises(waves.WaveError):
        loop.driver_delay(driver_wave(1e-9), 3.5e-9, 0.7)


# ---------------------------------------------------------------- idle pump

IDLE_VDD   = 0.665
IDLE_VCTRL = 0.372056
IDLE_END   = {"xcore.ibias": 0.341090282, "xcore.xbias.gate": 0.408670867, "xcore.xbias.half": 0.332499956,
              "xcore.xcp.dump": 0.369962199, "xcore.xcp.nsrc": 0.346040297, "xcore.xcp.psrc": 0.385940797}


def idle_table(name="idle.dat"):
    return loop.sim.Result("idle", "", {}, CASES).table(name)


def test_idle_path_ends_at_vctrl_with_both_switches_off():
    points = measure.idle_path(0.7, 0.42)
    off = (0, 0.7, 0, 0.7)
    assert points[0] == (0, 0, 0, (0, 0, 0, 0))
    assert points[1] == (measure.PUMP_PATH[0], 0.7, 0.35, off)
    assert points[-1] == (sum(measure.PUMP_PATH[:2]), 0.7, 0.42, off)
    assert len(points) == 3


def test_idle_pump_deck_is_one_sweep_along_the_path():
    text = loop.decks.idle_pump_deck(SimpleNamespace(vdd=0.7, header="header.spice", netlist="cells.spice"), 29, 0.42)
    last = sum(measure.PUMP_PATH[:2])
    assert re.findall(r"^(?:dc|op)\b.*$", text, re.MULTILINE) == [f"dc vpath 0 {last} 1"]
    assert f"Bctrl vctrl 0 V = pwl(v(path), 0, 0, {measure.PUMP_PATH[0]}, 0.35, {last}, 0.42)" in text
    assert "wrdata idle.dat all" in text
    for i, bit in enumerate((1, 0, 1, 1, 1, 0)):
        assert f"\nBc{i} c{i}_src 0 V = {'v(vdd)' if bit else '0'}\n" in text


def test_idle_state_takes_the_bias_and_pump_nodes_at_the_path_end():
    assert loop.idle_state(idle_table(), IDLE_VDD, IDLE_VCTRL) == pytest.approx(IDLE_END, abs=1e-12)


@pytest.mark.parametrize("garble", ["short", "no sweep", "no bias", "not finite", "other vctrl", "other vdd"])
def test_garbled_idle_path_fails(garble):
    table, vdd, vctrl = idle_table(), IDLE_VDD, IDLE_VCTRL
    if garble == "short":
        table = {name: column[:-1] for name, column in table.items()}
    elif garble == "no sweep":
        del table["v-sweep"]
    elif garble == "no bias":
        table = {name: column for name, column in table.items() if "xbias" not in name}
    elif garble == "not finite":
        table["xcp.nsrc"][-1] = np.nan
    elif garble == "other vctrl":
        vctrl += 0.01
    else:
        vdd = 0.7
    with pytest.raises(loop.LoopError):
        loop.idle_state(table, vdd, vctrl)


def test_garbled_or_missing_idle_file_fails():
    with pytest.raises(loop.sim.SimError):
        idle_table("idle_garbled.dat")
    with pytest.raises(loop.sim.SimError):
        idle_table("none.dat")


def test_idle_pump_state_names_its_run(monkeypatch):
    decks = []

    def run(corner, name, text):
        decks.append((name, text))
        return loop.sim.Result(name, "", {}, CASES)

    monkeypatch.setattr(loop.sim, "run", run)
    corner = SimpleNamespace(vdd=IDLE_VDD, header="header.spice", netlist="cells.spice")
    assert loop.idle_pump_state(corner, 29, IDLE_VCTRL) == pytest.approx(IDLE_END, abs=1e-12)
    assert decks[0][0] == "idle_pump_c29_0559" and "dc vpath" in decks[0][1]
    with pytest.raises(loop.LoopError, match="idle_pump_c29_0574"):
        loop.idle_pump_state(corner, 29, 0.382)


# ---------------------------------------------------------------- short-step windows

def test_merged_windows_in_either_order():
    windows = [(5.0, 6.0), (1.0, 3.0), (2.5, 4.0)]
    assert loop.merged(windows) == [(1.0, 4.0), (5.0, 6.0)]
    assert loop.merged(windows[::-1]) == [(1.0, 4.0), (5.0, 6.0)]
    assert loop.merged(windows, gap=1.5) == [(1.0, 6.0)]


def test_merged_windows_reject_a_reversed_window():
    with pytest.raises(waves.WaveError):
        loop.merged([(1.0, 3.0), (4.0, 4.0)])


def test_edge_windows_of_known_margins():
    windows = loop.edge_windows([10e-9, 20e-9], [50e-12, 100e-12], 200e-12)
    assert windows[0] == pytest.approx((9.95e-9, 10.25e-9))
    assert windows[1] == pytest.approx((19.9e-9, 20.3e-9))
    with pytest.raises(waves.WaveError):
        loop.edge_windows([10e-9, np.nan], 50e-12, 200e-12)
    with pytest.raises(waves.WaveError):
        loop.edge_windows([10e-9], -50e-12, 200e-12)


def test_edges_outside_their_windows():
    windows = [(1.0, 2.0), (3.0, 4.0)]
    edges = [1.05, 1.5, 1.95, 2.5, 3.5]
    assert list(loop.outside_windows(edges, windows, (0.1, 0.1))) == [1.05, 1.95, 2.5]
    assert list(loop.outside_windows(edges[::-1], windows, (0.1, 0.1))) == [2.5, 1.95, 1.05]
    assert loop.outside_windows([0.5], windows, (0.1, 0.1)).size == 1
    with pytest.raises(waves.WaveError):
        loop.outside_windows([1.5, np.inf], windows, (0.1, 0.1))


def test_expected_fb_edges_from_the_held_phase_and_the_model():
    n, hz = 19, 19 * 250e6 * 1.01
    period = n / hz
    first = 24.5e-9
    model = loop.timedomain.Trace(
        ref_edges=4e-9 * np.arange(1, 31), fb_edges=4e-9 * np.arange(1, 31) + 50e-12,
        vctrl=np.zeros(30), skew=np.full(30, 50e-12))
    edges = loop.expected_fb_edges(model, hz, n, 0.25, first, first + 20e-9)
    rising, skews = edges["rise"]
    held = rising[rising < first]
    assert held[0] == pytest.approx(0.75 * period)
    assert np.allclose(np.diff(held), period)
    assert rising[held.size] == pytest.approx(first + 50e-12)
    assert np.all(skews[:held.size] == 0) and np.all(skews[held.size:] == 50e-12)
    falling, _ = edges["fall"]
    assert falling[0] == pytest.approx(0.25 * period)
    assert falling[-1] == pytest.approx((rising[-1] + rising[-2]) / 2)


def test_step_pacer_needs_ordered_windows():
    text = loop.decks.step_pacer([(1e-9, 2e-9), (3e-9, 4e-9)], 100e-12, "pace0")
    assert "Vpace0 pace0 0 pwl(" in text and "Cpace0_cos" in text
    with pytest.raises(loop.sim.SimError):
        loop.decks.step_pacer([(3e-9, 4e-9), (1e-9, 2e-9)], 100e-12)
    with pytest.raises(loop.sim.SimError):
        loop.decks.step_pacer([], 100e-12)


def test_an_unknown_loop_run_fails():
    import os
    import subprocess
    import sys
    result = subprocess.run([sys.executable, "-m", "benches.loop"], cwd=loop.sim.ROOT,
                            env=dict(os.environ, LOOP_RUN="nokit"), capture_output=True, text=True)
    assert result.returncode == 1
    assert "LOOP_RUN=nokit" in result.stderr


@pytest.mark.parametrize("values, peaks", [
    ([1.0, -3.0, 2.0, 0.5, 0.2], [1.0, 3.0, 3.0, 3.0, 2.0]),
    ([0.2, 0.5, 2.0, -3.0, 1.0], [0.2, 0.5, 2.0, 3.0, 3.0]),
])
def test_recent_peak_in_either_order(values, peaks):
    assert list(loop.recent_peak(values, memory=3)) == peaks


def test_recent_peak_rejects_garbled_values():
    with pytest.raises(waves.WaveError):
        loop.recent_peak([1.0, np.nan])
    with pytest.raises(waves.WaveError):
        loop.recent_peak([1.0], memory=0)
