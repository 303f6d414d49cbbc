# ---------------------------------------------------------------------------
# test_waves.py: edge times, frequency and skew
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import waves


def square(period, delay, stop, rise=10e-12, step=1e-12):
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - delay, period) / period
    v = np.interp(phase, [0, rise / period, 0.5, 0.5 + rise / period, 1.0], [0, 0.7, 0.7, 0, 0])
    return t, v


def test_rising_edges_of_known_square():
    t, v = square(200e-12, 13e-12, 1e-9)
    edges = waves.crossings(t, v, 0.35, "rise")
    assert np.allclose(np.diff(edges), 200e-12, atol=1e-14)
    assert edges[0] == pytest.approx(13e-12 + 5e-12, abs=1e-14)


def test_falling_edges_are_not_rising_edges():
    t, v = square(200e-12, 13e-12, 1e-9)
    rise = waves.crossings(t, v, 0.35, "rise")
    fall = waves.crossings(t, v, 0.35, "fall")
    assert fall[0] - rise[0] == pytest.approx(100e-12, abs=1e-14)
    assert waves.crossings(t, v, 0.35, "both").size == rise.size + fall.size


def test_frequency_of_known_square():
    t, v = square(1 / 4.75e9, 0.0, 5e-9)
    assert waves.frequency(t, v, 0.35) == pytest.approx(4.75e9, rel=1e-4)


def test_skew_sign_and_size():
    reference = np.arange(10) * 4e-9
    late = reference + 15e-12
    early = reference - 7e-12
    assert np.allclose(waves.skews(reference, late), 15e-12)
    assert np.allclose(waves.skews(reference, early), -7e-12)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([], []),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(waves.WaveError):
        waves.crossings(t, v, 0.5)


def test_too_few_edges_fails():
    t, v = square(1e-9, 0.0, 1.5e-9)
    with pytest.raises(waves.WaveError):
        waves.frequency(t, v, 0.35)


def test_unknown_edge_fails():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
