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


# ---------------------------------------------------------------- spur over the cycles in lock

T_REF = 4e-9


def lock_edges(amplitude_s, n=19, cycles=8, outside_s=0.0, offset=0.4e-12, delay=30e-12, margin=2):
    """clk0 edges and fb edges every n of them, fb period T_REF + offset, clk0 modulated at 250 MHz.

    The modulation is amplitude_s between the first and the last fb edge and
    outside_s beyond them, over margin reference cycles either side.
    """
    period = (T_REF + offset) / n
    base = 10e-9 + period * np.arange(-margin * n, (cycles + margin) * n + 1)
    fb = base[np.arange(cycles + 1) * n + margin * n] + delay
    amplitude = np.where((base + delay >= fb[0]) & (base + delay <= fb[-1]), amplitude_s, outside_s)
    return base + amplitude * np.sin(2 * np.pi * 250e6 * base + 0.7), fb, period


def sideband_dbc(amplitude_s, period):
    return 20 * math.log10(2 * math.pi * amplitude_s / period / 2)


def test_lock_spur_of_a_known_modulation_over_eight_cycles():
    out, fb, period = lock_edges(0.3e-12)
    spur, cycles = loop.lock_spur(out, fb)
    assert cycles == 8
    assert spur == pytest.approx(sideband_dbc(0.3e-12, period), abs=0.05)


def test_lock_spur_doubles_with_amplitude():
    small, _ = loop.lock_spur(*lock_edges(0.2e-12)[:2])
    large, _ = loop.lock_spur(*lock_edges(0.4e-12)[:2])
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("inside, outside", [(0.1e-12, 0.8e-12), (0.8e-12, 0.1e-12)])
def test_lock_spur_judges_only_the_window(inside, outside):
    out, fb, period = lock_edges(inside, outside_s=outside)
    spur, _ = loop.lock_spur(out, fb)
    assert spur == pytest.approx(sideband_dbc(inside, period), abs=0.1)


def test_lock_spur_counts_every_cycle_given():
    out, fb, _ = lock_edges(0.2e-12, cycles=12)
    assert loop.lock_spur(out, fb)[1] == 12


def test_lock_spur_needs_eight_cycles():
    out, fb, _ = lock_edges(0.2e-12, cycles=7)
    with pytest.raises(waves.WaveError, match="7 feedback cycles"):
        loop.lock_spur(out, fb)
    out, fb, _ = lock_edges(0.2e-12)
    with pytest.raises(waves.WaveError):
        loop.lock_spur(out, fb[:-1])
    with pytest.raises(waves.WaveError):
        loop.lock_spur(out, fb, cycles=9)


@pytest.mark.parametrize("garble", ["fb nan", "fb reversed", "fb doubled", "fb half period", "out nan",
                                    "out reversed", "out gap", "out short", "out late"])
def test_lock_spur_rejects_garbled_edges(garble):
    out, fb, period = lock_edges(0.2e-12)
    if garble == "fb nan":
        fb[3] = np.nan
    elif garble == "fb reversed":
        fb = fb[::-1]
    elif garble == "fb doubled":
        fb = np.insert(fb, 4, fb[4])
    elif garble == "fb half period":
        fb = np.sort(np.append(fb, fb[4] + T_REF / 2))
    elif garble == "out nan":
        out[100] = np.nan
    elif garble == "out reversed":
        out = out[::-1]
    elif garble == "out gap":
        out = np.delete(out, np.arange(100, 105))
    elif garble == "out short":
        out = out[out < fb[5]]
    else:
        out = out[out > fb[0] + 3 * period]
    with pytest.raises(waves.WaveError):
        loop.lock_spur(out, fb)


@pytest.mark.parametrize("offset", [0.4e-12, -0.4e-12])
def test_cycle_residual_of_a_known_period(offset):
    fb = 1e-9 + np.cumsum([0, T_REF, T_REF + offset, T_REF])
    assert loop.cycle_residual(fb, 2) == pytest.approx(-offset / (T_REF + offset), rel=1e-6)
    assert loop.cycle_residual(fb, 1) == pytest.approx(0, abs=1e-9)


def test_cycle_residual_rejects_a_missing_or_garbled_cycle():
    fb = 1e-9 + T_REF * np.arange(4)
    for edge in (0, 4, -1):
        with pytest.raises(waves.WaveError):
            loop.cycle_residual(fb, edge)
    garbled = fb.copy()
    garbled[2] = np.nan
    with pytest.raises(waves.WaveError):
        loop.cycle_residual(garbled, 2)
    with pytest.raises(waves.WaveError):
        loop.cycle_residual(np.insert(fb, 2, fb[1] + T_REF / 2), 2)


# ---------------------------------------------------------------- core cycles on stand-in runs

CORE_N      = 19
CORE_VDD    = 0.7
DRIVER_S    = 12e-12
DIVIDER_S   = 30e-12
LOCK_SPUR_S = 0.25e-12
STEP_SPUR_S = 1e-12
CORE_OFFSET = 0.4e-12      # fb period beyond the reference's in lock


def clock_wave(rising, period, vdd=CORE_VDD, edge=2e-12):
    """Vertices of a clock rising through vdd / 2 exactly at each time given, high for half a period."""
    points = []
    for time in rising:
        points += [(time - edge, 0.0), (time + edge, vdd), (time + period / 2 - edge, vdd),
                   (time + period / 2 + edge, 0.0)]
    return np.array(points)


def core_table(ref_rising, stop, skews):
    """Waves of a core run whose fb edges sit at the planted skews from ref.

    clk0 runs n edges a fb cycle, evenly within each, and carries a
    250 MHz modulation of LOCK_SPUR_S from the first fb edge to fb edge
    LOCK_CYCLES and of STEP_SPUR_S after it.
    """
    ref = np.asarray(ref_rising) + loop.decks.EDGE_S / 2 + DRIVER_S
    fb = ref + skews
    lock_period = (T_REF + CORE_OFFSET) / CORE_N
    lead = fb[0] - DIVIDER_S - lock_period * np.arange(int((fb[0] - 0.2e-9) / lock_period), 0, -1)
    cycles = [fb[k] - DIVIDER_S + (fb[k + 1] - fb[k]) * np.arange(CORE_N) / CORE_N for k in range(fb.size - 1)]
    tail = fb[-1] - DIVIDER_S + lock_period * np.arange(int((stop - fb[-1]) / lock_period) + 1)
    base = np.concatenate([lead] + cycles + [tail])
    amplitude = np.select([base + DIVIDER_S < fb[0], base + DIVIDER_S <= fb[loop.LOCK_CYCLES]],
                          [0.0, LOCK_SPUR_S], STEP_SPUR_S)
    clk0 = base + amplitude * np.sin(2 * np.pi * 250e6 * base + 0.4)
    waves_at = {"ref": clock_wave(ref, T_REF), "fb": clock_wave(fb, T_REF), "clk0": clock_wave(clk0, lock_period)}
    time = np.unique(np.concatenate([[0.0, stop]] + [wave[:, 0] for wave in waves_at.values()]))
    time = time[(time >= 0) & (time <= stop)]
    table = {"time": time, "i(vdd)": np.full(time.size, -4e-3)}
    for node, wave in waves_at.items():
        table[f"v({node})"] = np.interp(time, wave[:, 0], wave[:, 1], left=0.0, right=0.0)
    return table, lock_period


def planted_skews(kink=False):
    """Skews of a run in lock and after the step; with kink the fb cycle ending at edge 6 is twice as far off."""
    lock = 3e-12 + CORE_OFFSET * np.arange(loop.LOCK_CYCLES)
    if kink:
        lock[6:] += CORE_OFFSET
    step = -loop.STEP_S * 0.76 ** np.arange(loop.RUN_CYCLES + 1 - loop.LOCK_CYCLES) + lock[-1] + CORE_OFFSET
    return np.concatenate([lock, step])


def run_core(monkeypatch, garble=None, kink=False):
    """transistor_cycles at N = 19 on stand-in pump-off and core runs; its result, the decks' arguments and period."""
    target = CORE_N * 250e6
    curve = SimpleNamespace(control_at=lambda hz: 0.35, slope=lambda v: 4e9)
    pump_time = np.linspace(0, 6e-9, 601)
    source = loop.DRIVER_EDGE_S + loop.decks.EDGE_S / 2 + DRIVER_S
    pump_data = {"time": pump_time, "vctrl": np.full(pump_time.size, 0.35),
                 "ref": CORE_VDD * np.clip((pump_time - source) / 10e-12 + 0.5, 0, 1)}
    monkeypatch.setattr(loop, "pump_off_run", lambda *args, **kwargs: (
        np.array([1.5e-9, 5.5e-9]), target, {}, 6e-9, pump_data))
    monkeypatch.setattr(loop, "idle_pump_state", lambda *args: {})
    decks, made = [], {}

    def core_deck(corner, n, band, code, vctrl, ref_rising, cp_en_at, stop, step, state=None):
        decks.append(dict(ref_rising=ref_rising, cp_en_at=cp_en_at, stop=stop, vctrl=vctrl))
        return "core deck"

    def run(corner, name, text):
        table, made["period"] = core_table(decks[-1]["ref_rising"], decks[-1]["stop"], planted_skews(kink))
        if garble == "clk0 gap":
            start = decks[-1]["ref_rising"][3]
            table["v(clk0)"][(table["time"] > start) & (table["time"] < start + 0.4e-9)] = 0.0
        return SimpleNamespace(table=lambda filename: table)

    monkeypatch.setattr(loop.decks, "core_deck", core_deck)
    monkeypatch.setattr(loop.sim, "run", run)
    corner = SimpleNamespace(vdd=CORE_VDD)
    return loop.transistor_cycles(corner, CORE_N, 7, 30, curve), decks[0], made.get("period")


def test_core_run_holds_eight_cycles_of_lock_before_the_step(monkeypatch):
    _, deck, _ = run_core(monkeypatch)
    spacing = np.diff(deck["ref_rising"])
    assert len(deck["ref_rising"]) == 17
    assert np.allclose(np.delete(spacing, 7), T_REF)
    assert spacing[7] == pytest.approx(T_REF + 0.1e-9)
    assert deck["cp_en_at"] == pytest.approx(deck["ref_rising"][0] - loop.ENABLE_LEAD_S)


def test_core_run_judges_the_spur_over_the_cycles_before_the_step(monkeypatch):
    result, _, period = run_core(monkeypatch)
    assert result["spur_cycles"] == 8
    assert result["spur_dbc"] == pytest.approx(sideband_dbc(LOCK_SPUR_S, period), abs=0.1)


def test_core_run_compares_from_two_edges_before_the_step(monkeypatch):
    result, _, _ = run_core(monkeypatch, kink=True)
    skews = planted_skews(kink=True)
    assert np.allclose(result["run_skews"], skews, atol=1e-15)
    assert np.allclose(result["skews"], skews[6:], atol=1e-15)
    assert result["skews"].size == 11 and result["skews"][2] < -0.09e-9 < result["skews"][1]
    assert result["residual"] == pytest.approx(-2 * CORE_OFFSET / (T_REF + 2 * CORE_OFFSET), rel=1e-3)
    assert result["start_residual"] == pytest.approx(-CORE_OFFSET / (T_REF + CORE_OFFSET), rel=1e-3)


def test_core_run_counts_every_cycle_and_judges_signs_after_the_step(monkeypatch):
    result, _, _ = run_core(monkeypatch)
    assert list(result["counts"]) == [19] * 16
    assert result["count_errors"] == 0
    assert result["sign_errors"] == 0
    assert result["power_mw"] == pytest.approx(2.8, rel=1e-6)


def test_core_run_with_output_edges_missing_fails(monkeypatch):
    with pytest.raises(waves.WaveError, match="output edges missing"):
        run_core(monkeypatch, garble="clk0 gap")


# ---------------------------------------------------------------- acquisition ending in the step

SETTLE_CYCLES = 30


def acquisition_case(first_offset=0):
    """An acquisition's waves: a pull-in to lock over SETTLE_CYCLES, then the step's response."""
    reference = 3e-9
    ref_rising = [reference + T_REF * k for k in range(SETTLE_CYCLES + 1)]
    ref_rising += [reference + T_REF * k + loop.STEP_S
                   for k in range(SETTLE_CYCLES + 1, SETTLE_CYCLES + 1 + loop.STEP_CYCLES)]
    pull_in = 150e-12 * 0.7 ** np.arange(SETTLE_CYCLES + 1) + 2e-12
    step = -loop.STEP_S * 0.76 ** np.arange(loop.STEP_CYCLES) + 2e-12
    skews = np.concatenate([pull_in, step])
    table, _ = core_table(ref_rising, ref_rising[-1] + T_REF / 8, skews)
    table["v(vctrl)"] = 0.45 - 0.1 * np.exp(-table["time"] / 20e-9)
    first_ref = reference + T_REF * (SETTLE_CYCLES + 1 - loop.LOCK_CYCLES + first_offset)
    return loop.acquired(table, CORE_VDD, CORE_N, reference - T_REF / 2, reference, first_ref), skews


def test_acquisition_judges_lock_over_the_cycles_before_the_step():
    result, skews = acquisition_case()
    assert result["lock_error_ps"] == pytest.approx(1e12 * skews[SETTLE_CYCLES - 15], rel=1e-6)
    assert result["initial_error_ps"] == pytest.approx(152, rel=1e-6)
    assert result["fb_edges"].size == skews.size
    assert result["power_mw"] == pytest.approx(2.8, rel=1e-6)
    assert result["vctrl_min_vdd"] == pytest.approx((0.45 - 0.1 * np.exp(-1 / 20)) / CORE_VDD, rel=1e-3)


def test_acquisition_judges_the_step_from_lock():
    result, skews = acquisition_case()
    cycles = result["cycles"]
    judged = skews[SETTLE_CYCLES + 1 - loop.LOCK_CYCLES:]
    assert judged.size == loop.RUN_CYCLES + 1
    assert np.allclose(cycles["run_skews"], judged, atol=1e-15)
    assert np.allclose(cycles["skews"], judged[loop.COMPARED_FROM:], atol=1e-15)
    assert cycles["skews"][loop.STEP_EDGE] == pytest.approx(-loop.STEP_S + 2e-12, abs=1e-15)
    assert list(cycles["counts"]) == [CORE_N] * loop.RUN_CYCLES
    assert cycles["count_errors"] == 0 and cycles["sign_errors"] == 0


def test_acquisition_deck_steps_the_reference_after_its_cycles(monkeypatch):
    monkeypatch.setattr(loop, "pump_off_run", lambda *args, **kwargs: (np.array([1.5e-9, 5.5e-9]), 19 * 250e6,
                                                                        {}, 6e-9, None))
    monkeypatch.setattr(loop, "idle_pump_state", lambda *args: {})
    decks = []
    monkeypatch.setattr(loop.decks, "core_deck", lambda *args, **kwargs: decks.append(args) or "core deck")
    monkeypatch.setattr(loop.sim, "run", lambda *args: SimpleNamespace(table=lambda filename: {}))
    monkeypatch.setattr(loop, "acquired", lambda *args: args)
    start = {"tap": 0.5, "skew_s": 0.3e-9}
    _, _, _, cp_en_at, reference, first_ref = loop.acquisition(SimpleNamespace(vdd=CORE_VDD), 19, 7, 34,
                                                                SETTLE_CYCLES, start)
    ref_rising = np.array(decks[0][5])
    after = ref_rising[ref_rising >= reference]
    assert after.size == SETTLE_CYCLES + 1 + loop.STEP_CYCLES
    spacing = np.diff(after)
    assert np.allclose(np.delete(spacing, SETTLE_CYCLES), T_REF)
    assert spacing[SETTLE_CYCLES] == pytest.approx(T_REF + loop.STEP_S)
    assert first_ref == pytest.approx(after[SETTLE_CYCLES + 1 - loop.LOCK_CYCLES])
    assert cp_en_at == pytest.approx(reference - T_REF / 2 + loop.CP_EN_DELAY_S)


def test_acquisition_judged_a_cycle_late_runs_out_of_edges():
    with pytest.raises(waves.WaveError, match="16 reference edges, 17 needed"):
        acquisition_case(first_offset=1)


# ---------------------------------------------------------------- figures of both settings

def setting(n, spur, cycles, step_error, residual=-100e-6):
    core = {"start_residual": residual, "residual": residual / 2, "count_errors": 0, "sign_errors": 0,
            "spur_dbc": spur, "spur_cycles": cycles, "power_mw": 2.5 + n / 100}
    return {"n": n, "cycles": core, "step_error_pct": step_error, "correction_error_pct": 2 * step_error,
            "exact_step_error_pct": step_error / 4, "cpu": np.array([30.0, 0.0, 100.0 + n])}


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_figures_take_the_worst_setting_in_either_order(order):
    results = [setting(19, -60.0, 8, 5.0, residual=-300e-6), setting(12, -52.0, 9, 7.0, residual=200e-6)][::order]
    figures = loop.cycle_figures(results)
    assert figures["spur_dbc"] == -52.0
    assert figures["spur_cycles"] == 8
    assert figures["step_error_pct"] == 7.0
    assert figures["correction_error_pct"] == 14.0
    assert figures["exact_step_error_n12_pct"] == 1.75
    assert figures["exact_step_error_n19_pct"] == 1.25
    assert figures["start_freq_residual_ppm"] == pytest.approx(-300)
    assert figures["compared_freq_residual_ppm"] == pytest.approx(-150)
    assert figures["power_mw"] == pytest.approx(2.69)
    assert figures["cpu_cycles_s"] == pytest.approx(100 + 19 + 100 + 12)


def test_cycles_plot_is_written(tmp_path):
    skews = planted_skews()
    results = [{"n": 19, "settled": {"fb_edges": np.arange(5) * T_REF, "skew": np.zeros(5)},
                "cycles": {"run_skews": skews}, "model": skews[6:] + 1e-12}]
    loop.plot_cycles(SimpleNamespace(name="tt", workdir=tmp_path), results)
    assert (tmp_path / "cycles.png").stat().st_size > 1000


# ---------------------------------------------------------------- release as the logic makes it

def release_case(n, hz_at_tap, counts):
    curve = SimpleNamespace(frequency=lambda v: hz_at_tap)
    return loop.release(SimpleNamespace(counts=counts), curve, n, 0.7)


def test_release_places_fb_late_by_two_slip_steps_and_the_sample_offset_when_slow():
    # counts 540 + 600 against 64 N = 1216 read the 0.5 tap slow by far more than 5 N / 8
    start = release_case(19, 19 * 250e6 * 0.98, (540, 600))
    assert start["tap"] == 0.50
    assert start["error"] == pytest.approx(-0.02)
    assert start["skew_s"] == pytest.approx(2 * 0.02 * 4e-9 + 0.1e-9)
    assert start["wait"] == 50 + 2


def test_release_places_fb_early_when_fast_and_holds_the_06_tap_near_lock():
    fast = release_case(19, 19 * 250e6 * 1.03, (660, 620))
    assert fast["tap"] == 0.50 and fast["skew_s"] == pytest.approx(-(2 * 0.03 * 4e-9 + 0.1e-9))
    near = release_case(19, 19 * 250e6 * 1.05, (600, 620))
    assert near["tap"] == 0.60 and near["skew_s"] < 0


def test_release_refuses_a_tap_on_the_other_side_of_lock():
    with pytest.raises(loop.LoopError, match="wrong flip"):
        release_case(19, 19 * 250e6 * 1.02, (540, 600))


def test_progress_steps_write_each_mark_then_the_stop():
    text = loop.decks.progress_steps("tran 1p 50n 0 4p", 20e-9, 50e-9)
    lines = text.splitlines()
    assert lines[0] == "stop when time > 2e-08" and lines[1] == "tran 1p 50n 0 4p"
    assert [line for line in lines if line.startswith("echo")] == [
        "echo 2e-08 5e-08 >> progress.txt", "echo 4e-08 5e-08 >> progress.txt", "echo 5e-08 5e-08 >> progress.txt"]
    assert lines.count("resume") == 2


def test_tap_levels_of_each_tap_and_none_else():
    assert loop.decks.tap_levels(0.50) == {"vc_sel0": 1, "vc_sel1": 0}
    assert loop.decks.tap_levels(0.60) == {"vc_sel0": 0, "vc_sel1": 1}
    with pytest.raises(loop.sim.SimError):
        loop.decks.tap_levels(0.55)


def test_progress_line_reads_the_last_mark_of_each_run(tmp_path):
    assert loop.progress_line(tmp_path) is None
    for name, text in (("acquisition_n19", "2e-08 5.88e-07\n4e-08 5.88e-07\n"), ("acquisition_n12", "2e-08 5.27e-07\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "progress.txt").write_text(text)
    assert loop.progress_line(tmp_path) == "N12 at 20 of 527 ns, N19 at 40 of 588 ns"
    (tmp_path / "acquisition_n12" / "progress.txt").write_text("2e-08 garbled\n")
    with pytest.raises(ValueError):
        loop.progress_line(tmp_path)
