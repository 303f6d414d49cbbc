# ---------------------------------------------------------------------------
# test_loop.py: lock error, spur and power measurements
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import loop, waves

F_OUT = 4.75e9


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
