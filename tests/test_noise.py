# ---------------------------------------------------------------------------
# test_noise.py: sensitivity fit, device noise, shaping and jitter
# ---------------------------------------------------------------------------
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import noise, pfdcp, sim
from model import noise as phase_noise, tuning

CASES = pathlib.Path(__file__).parent / "cases" / "noise"
PERIOD = 206e-12
Q_MAX = 10e-15


def case_table(name):
    return sim.Result(name, "", {}, CASES).table(name)


def loop(**changes):
    values = dict(icp=29e-6, r=12e3, c1=8.8e-12, c2=220e-15, n=19, kvco=3e9)
    values.update(changes)
    return phase_noise.Loop(**values)


def sources(**changes):
    values = dict(ring=phase_noise.RingNoise(white=1e4, flicker=1e9), pump_white=3e-23,
                  pump_flicker=3e-19, pump_duty=0.015, resistor=2e-16)
    values.update(changes)
    return phase_noise.Sources(**values)


# ---------------------------------------------------------------- integration

def test_flat_profile_integrates_to_its_closed_form():
    # -120 dBc/Hz from 10 kHz to 100 MHz: 2e-12 (1e8 - 1e4) rad^2, 0.47387 ps at 4.75 GHz
    f = np.logspace(3, 9, 61)
    s_phi = np.full_like(f, phase_noise.dbc_to_s_phi(-120.0))
    variance = phase_noise.integrate(f, s_phi)
    assert variance == pytest.approx(2e-12 * (1e8 - 1e4), rel=1e-6)
    assert phase_noise.jitter_s(variance) * 1e12 == pytest.approx(0.47387, rel=1e-4)


def test_power_law_integrates_to_its_closed_form():
    f = np.logspace(4, 8, 9)
    s_phi = 1e3 / f**2
    assert phase_noise.integrate(f, s_phi) == pytest.approx(1e3 * (1e-4 - 1e-8), rel=1e-4)


def test_dbc_round_trip():
    assert phase_noise.s_phi_to_dbc(phase_noise.dbc_to_s_phi(-97.5)) == pytest.approx(-97.5)
    assert phase_noise.dbc_to_s_phi(-100.0) == pytest.approx(2e-10)


def test_density_short_of_the_band_fails():
    f = np.logspace(5, 9, 41)
    with pytest.raises(phase_noise.NoiseError, match="spans"):
        phase_noise.integrate(f, np.full_like(f, 1e-12))


@pytest.mark.parametrize("bad", [np.nan, -1e-12, 0.0])
def test_garbled_density_fails(bad):
    f = np.logspace(4, 8, 41)
    s_phi = np.full_like(f, 1e-12)
    s_phi[7] = bad
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.integrate(f, s_phi)


# ---------------------------------------------------------------- shaping

def test_reference_is_multiplied_by_n_squared_in_band():
    densities = phase_noise.output_noise([1e4], loop(), sources())
    assert densities["reference"][0] == pytest.approx(19**2 * phase_noise.dbc_to_s_phi(-150), rel=0.01)


def test_ring_is_free_running_far_out():
    ring = phase_noise.RingNoise(white=1e4, flicker=1e9)
    densities = phase_noise.output_noise([5e9], loop(), sources(ring=ring))
    assert densities["ring"][0] == pytest.approx(ring.s_phi(5e9)[()], rel=0.01)


def test_pump_in_band_is_its_input_phase_noise_times_n_squared():
    # white only: duty * S / (Icp / 2 pi)^2 at the PFD, N^2 at the output
    densities = phase_noise.output_noise([1e4], loop(), sources(pump_flicker=0.0))
    expected = 0.015 * 3e-23 * (2 * np.pi / 29e-6) ** 2 * 19**2
    assert densities["pump"][0] == pytest.approx(expected, rel=0.01)


def test_crossover_follows_icp_r_kvco_over_two_pi_n():
    expected = 29e-6 * 12e3 * 3e9 / (2 * np.pi * 19)
    assert phase_noise.crossover_hz(loop()) == pytest.approx(expected, rel=0.08)


def test_shares_add_up_and_each_source_counts_once():
    result = phase_noise.random_jitter(loop(), sources())
    assert sum(result.share_pct.values()) == pytest.approx(100.0)
    assert result.rj_ps == pytest.approx(np.sqrt(sum(v**2 for v in result.by_source.values())))


def test_bad_loop_fails():
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.random_jitter(loop(kvco=np.nan), sources())
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.random_jitter(loop(), sources(pump_duty=1.5))


# ---------------------------------------------------------------- ring sensitivity

def gamma(x):
    """Normalised sensitivity used to build the synthetic record."""
    return 0.5 * np.cos(2 * np.pi * x) - 0.1


def synthetic_record(kicks, charges, classes=16, cycles=120, missing=None):
    """Crossings of a ring with a slow period drift and the phase steps that gamma gives.

    Each kick's phase is taken after the shift left by the kicks before it,
    as the ring would see it. Returns the crossings, the steps and the phases.
    """
    def drift(t):
        return 2e-17 * (t / PERIOD) ** 2

    first = 0.2e-9 + np.arange(cycles) * PERIOD
    steps, phases = [], []
    for when, charge in zip(kicks["time"], charges):
        edges = first + drift(first) + sum(steps)
        phase = (when - edges[edges <= when][-1]) / PERIOD
        phases.append(phase)
        steps.append(-gamma(phase) * charge / Q_MAX * PERIOD / (2 * np.pi))
    records = []
    for index in range(classes):
        nominal = 0.2e-9 + (index / classes + np.arange(cycles)) * PERIOD
        t = nominal + drift(nominal)
        for when, step in zip(kicks["time"], steps):
            t = np.where(t > when, t + step, t)
        if index == missing:
            t = np.delete(t, 40)
        records.append(t)
    return records, np.array(steps), np.array(phases)


def kick_times(count=20, spacing=4):
    generator = np.random.default_rng(3)
    phase = generator.uniform(0, 1, count)
    time = 0.2e-9 + (3 + spacing * np.arange(count) + phase) * PERIOD
    return {"phase": phase, "time": time}


def test_phase_steps_recover_known_steps_and_period():
    kicks = kick_times()
    charges = 0.25e-15 * np.where(np.arange(20) % 2 == 0, 1.0, -1.0)
    records, steps, _ = synthetic_record(kicks, charges)
    found, period, residual = noise.phase_steps(records, kicks["time"], 1.2 * PERIOD)
    assert np.max(np.abs(found - steps)) < 1e-17
    assert period == pytest.approx(PERIOD + 2e-17, rel=1e-3)
    assert residual < 1e-17


def test_sensitivity_of_a_synthetic_record():
    kicks = kick_times()
    charges = 0.25e-15 * np.where(np.arange(20) % 2 == 0, 1.0, -1.0)
    records, _, expected = synthetic_record(kicks, charges)
    steps, period, _ = noise.phase_steps(records, kicks["time"], 1.2 * PERIOD)
    phases = noise.kick_phases(records[0], kicks["time"], period)
    isf = noise.sensitivity(steps, charges, period)
    assert np.allclose(phases, expected, atol=1e-4)
    assert np.allclose(isf * Q_MAX, gamma(expected), atol=1e-3)


def test_charge_that_advances_the_edge_is_positive():
    isf = noise.sensitivity([-1e-13], [1e-15], PERIOD)
    assert isf[0] > 0


def test_missing_crossing_fails():
    kicks = kick_times()
    records, _, _ = synthetic_record(kicks, np.full(20, 0.25e-15), missing=5)
    with pytest.raises(noise.NoiseError, match="misses or repeats"):
        noise.phase_steps(records, kicks["time"], 1.2 * PERIOD)


def test_kicks_too_close_fail():
    kicks = kick_times(spacing=1)
    records, _, _ = synthetic_record(kicks, np.full(20, 0.25e-15), cycles=40)
    with pytest.raises(noise.NoiseError, match="holds only"):
        noise.phase_steps(records, kicks["time"], 1.2 * PERIOD)


# ---------------------------------------------------------------- gain and reset

def test_gain_is_the_secant_across_the_control_voltage():
    # 0.5 vdd at 0.7 V: nodes at 0.315 and 0.385 V, 210 MHz apart over 70 mV
    curve = tuning.TuningCurve([0.0, 0.315, 0.35, 0.385, 0.7], [3.0e9, 4.0e9, 4.2e9, 4.21e9, 5.0e9])
    assert noise.curve_gain(curve, 0.5, 0.7) == pytest.approx(3.0e9, rel=1e-12)


def test_gain_past_the_curve_fails():
    curve = tuning.TuningCurve([0.0, 0.35, 0.7], [3.0e9, 4.0e9, 5.0e9])
    with pytest.raises(noise.NoiseError, match="does not hold"):
        noise.curve_gain(curve, 0.97, 0.7)


RESET_CORNER = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
RESET_STATE  = {"vdd": 0.7, "vctrl": 0.378, "xpfd.rstk": 0.0214801, "xcp.anl": 0.376647}


def test_reset_run_ends_after_the_second_edge_pulse():
    text, edges = noise.reset_deck(RESET_CORNER, 30, 0.54, RESET_STATE)
    stop = float(text.split("\ntran 1p ")[1].split()[0])
    assert edges == pytest.approx([1e-9, 5e-9])
    assert stop == pytest.approx(edges[1] + noise.RESET_TAIL_S)
    assert 0.2e-9 < noise.RESET_TAIL_S < 1e-9


def analyses(text):
    return re.findall(r"^(?:dc|op|tran)\b.*$", text, re.MULTILINE)


def instances(text):
    return [line for line in text.splitlines() if line[:1] in "xNRC"]


def test_reset_path_ramps_the_supply_with_the_code_lines_and_vctrl():
    text = noise.reset_path_deck(RESET_CORNER, 37, 0.54)
    assert analyses(text) == [f"dc vpath 0 {pfdcp.PATH_RAMP} 1"]
    assert f"Bdd vdd 0 V = pwl(v(path), 0, 0, {pfdcp.PATH_RAMP}, 0.7)" in text
    assert "Bctrl vctrl 0 V = 0.5400*v(vdd)" in text and "Vdd " not in text and "Vctrl " not in text

    # code 37 is 100101, least significant bit first
    for bit, level in enumerate(pfdcp.code_bits(37)):
        assert (f"Bc{bit} c{bit}_src 0 V = v(vdd)" if level else f"Vc{bit} c{bit}_src 0 0") in text
    assert "gminsteps=0 srcsteps=0" in text and pfdcp.NEWTON_ONLY in text
    assert f"rshunt={pfdcp.PATH_SHUNT:g} " in text and "wrdata reset_path.dat all" in text


def test_reset_run_starts_from_the_path_state_by_newton_alone():
    text, _ = noise.reset_deck(RESET_CORNER, 37, 0.54, RESET_STATE)
    assert analyses(text) == ["tran 1p 5.400000e-09 0 2p"]
    assert ".nodeset v(xpfd.rstk)=0.0214801\n" in text and ".nodeset v(xcp.anl)=0.376647\n" in text
    assert text.count(".nodeset ") == len(RESET_STATE)
    assert pfdcp.NEWTON_ONLY + "tran " in text
    assert f".options method=trap reltol=1e-4 vntol=1e-5 rshunt={pfdcp.PHASE_SHUNT:g} gminsteps=0 srcsteps=0\n" in text
    assert "Vdd vdd 0 {vdd}" in text and "Vctrl vctrl 0 {0.5400*vdd}" in text
    assert "uic" not in text


def test_reset_path_and_run_hold_the_same_circuit():
    path = noise.reset_path_deck(RESET_CORNER, 33, 0.583149)
    run, _ = noise.reset_deck(RESET_CORNER, 33, 0.583149, RESET_STATE)
    assert instances(path) == instances(run) and len(instances(path)) > 15
    for line in ("Vref ref_src 0 pwl(0 0 1.000000e-09 0 ", "Ven en_src 0 pwl(0 0 3.0000e-10 0 "):
        assert line in path and line in run


def path_table(vdd=0.7, fraction=0.54, points=None):
    """Columns of the reset path as wrdata writes them, each node ramped with the supply."""
    count = pfdcp.PATH_RAMP + 1 if points is None else points
    path = np.arange(count, dtype=float)
    supply = vdd * np.minimum(path / pfdcp.PATH_RAMP, 1.0)
    return {"v-sweep": path, "bdd#branch": -1e-5 * path, "path": path, "vdd": supply,
            "vctrl": round(fraction, 4) * supply, "xpfd.rstk": 0.03 * supply, "n.xcp.npr#di": 0.1 * path}


def test_reset_state_takes_every_node_at_the_path_end():
    state = noise.reset_state(path_table(fraction=0.583149), 0.7, 0.583149)
    assert state == pytest.approx({"vdd": 0.7, "vctrl": 0.5831 * 0.7, "xpfd.rstk": 0.021}, abs=1e-12)


@pytest.mark.parametrize("garble", ["short", "long", "no sweep", "not finite", "other vctrl", "other vdd", "no vctrl"])
def test_garbled_reset_path_fails(garble):
    table, vdd, fraction = path_table(), 0.7, 0.54
    if garble == "short":
        table = path_table(points=pfdcp.PATH_RAMP)
    elif garble == "long":
        table = path_table(points=pfdcp.PATH_RAMP + 2)
    elif garble == "no sweep":
        del table["v-sweep"]
    elif garble == "not finite":
        table["xpfd.rstk"][-1] = np.nan
    elif garble == "other vctrl":
        fraction = 0.55
    elif garble == "other vdd":
        vdd = 0.665
    else:
        del table["vctrl"]
    with pytest.raises(noise.NoiseError, match="reset path"):
        noise.reset_state(table, vdd, fraction)


def fake_measure(monkeypatch):
    """measure() with every run replaced; the frequency runs are listed."""
    runs = []
    kicked = SimpleNamespace(phase=np.arange(8) / 8, isf=np.full(8, 2e13), residual=1e-15,
                             bias=[{}] * noise.BIAS_POINTS)
    white = (np.full(noise.BIAS_POINTS, 3e-23), {"n1": np.zeros(noise.BIAS_POINTS)})
    monkeypatch.setattr(noise, "ring_sensitivity", lambda *args: kicked)
    monkeypatch.setattr(noise, "pump_noise", lambda *args: (1e-23, 1e-19))
    monkeypatch.setattr(noise, "reset_width", lambda *args: 50e-12)
    monkeypatch.setattr(noise, "ring_device_noise", lambda *args: ({"out_p": white, "out_n": white}, 23e-15))
    monkeypatch.setattr(noise, "frequency", lambda corner, band, fraction, period: runs.append(fraction) or
                        4.75e9 * (1 + 0.4 * (fraction - 0.5)))
    return runs


def test_gain_on_the_curve_takes_no_frequency_run(monkeypatch):
    runs = fake_measure(monkeypatch)
    corner = SimpleNamespace(vdd=0.7, rfac=1.0, temp=25.0)
    curve = tuning.TuningCurve([0.0, 0.315, 0.385, 0.7], [3.0e9, 4.0e9, 4.21e9, 5.0e9])
    measured = noise.measure(corner, 7, 30, 4.75e9, 0.5, curve)
    assert runs == []
    assert measured.kvco == pytest.approx(3.0e9, rel=1e-12)


def test_gain_without_a_curve_runs_both_sides(monkeypatch):
    runs = fake_measure(monkeypatch)
    corner = SimpleNamespace(vdd=0.7, rfac=1.0, temp=25.0)
    measured = noise.measure(corner, 7, 30, 4.75e9, 0.5)
    assert sorted(runs) == pytest.approx([0.45, 0.55])
    assert measured.kvco == pytest.approx(4.75e9 * 0.4 * 0.1 / 0.07, rel=1e-9)


def pulse_table(edges, widths, delay=40e-12):
    """up and dn pulses starting delay after each edge, with their widths in ps."""
    t = np.arange(0, edges[-1] + 1e-9, 1e-12)
    table = {"time": t}
    for name, column in (("v(up)", 0), ("v(dn)", 1)):
        v = np.zeros_like(t)
        for edge, width in zip(edges, widths):
            v[(t >= edge + delay) & (t < edge + delay + width[column] * 1e-12)] = 0.7
        table[name] = v
    return table


def fake_reset(monkeypatch, widths, path=None):
    """sim.run with the reset path's table and pulses of the given widths; the decks run are listed."""
    runs = []

    def run(corner, name, text, expect=()):
        runs.append((name, text))
        if name == "reset_path":
            return SimpleNamespace(table=lambda filename: path_table() if path is None else path)
        edges = [1e-9 + k * pfdcp.T_REF for k in range(len(widths))]
        return SimpleNamespace(table=lambda filename: pulse_table(edges, widths))
    monkeypatch.setattr(noise.sim, "run", run)
    monkeypatch.setattr(noise, "PFD_CYCLES", len(widths))
    return runs


def test_reset_width_leaves_out_the_first_cycle(monkeypatch):
    runs = fake_reset(monkeypatch, [(80, 90), (49, 52)])
    width = noise.reset_width(RESET_CORNER, 30, 0.54)
    assert width == pytest.approx(50.5e-12, abs=1e-16)
    assert [name for name, _ in runs] == ["reset_path", "reset"]
    assert ".nodeset v(xpfd.rstk)=0.021\n" in runs[1][1]


def test_reset_width_is_the_mean_of_up_and_down_either_way(monkeypatch):
    fake_reset(monkeypatch, [(80, 90), (60, 44)])
    assert noise.reset_width(RESET_CORNER, 30, 0.54) == pytest.approx(52e-12, abs=1e-16)


def test_reset_without_its_pulse_fails(monkeypatch):
    fake_reset(monkeypatch, [(49, 52), (0, 52)])
    with pytest.raises(noise.NoiseError, match="no single reset pulse"):
        noise.reset_width(RESET_CORNER, 30, 0.54)


def test_reset_after_a_garbled_path_is_not_run(monkeypatch):
    runs = fake_reset(monkeypatch, [(80, 90), (49, 52)], path=path_table(points=20))
    with pytest.raises(noise.NoiseError, match="reset path"):
        noise.reset_width(RESET_CORNER, 30, 0.54)
    assert [name for name, _ in runs] == ["reset_path"]


def test_reset_path_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.sim, "run", lambda corner, name, text, expect=(): sim.Result(name, "", {}, tmp_path))
    with pytest.raises(sim.SimError, match="no data file reset_path.dat"):
        noise.reset_width(RESET_CORNER, 30, 0.54)


# ---------------------------------------------------------------- ring phase noise

PHASES = np.arange(32) / 32


def test_white_noise_through_a_flat_sensitivity():
    isf_phase = np.arange(16) / 16
    isf = np.full(16, 2e13)
    node = (0.0, PHASES, np.full(32, 3e-23), {"n1": np.zeros(32)})
    ring = phase_noise.ring_noise(isf_phase, isf, [node, node], stages=4)
    assert ring.white == pytest.approx(8 * (2e13) ** 2 * 3e-23 / (2 * np.pi) ** 2, rel=1e-9)
    assert ring.flicker == 0


def test_flicker_meets_only_the_mean_sensitivity():
    isf_phase = np.arange(64) / 64
    flicker = {"n1": np.full(32, 1e-17)}
    cosine = (0.0, PHASES, np.zeros(32), flicker)
    odd = phase_noise.ring_noise(isf_phase, 2e13 * np.cos(2 * np.pi * isf_phase), [cosine])
    even = phase_noise.ring_noise(isf_phase, 2e13 * (1 + np.cos(2 * np.pi * isf_phase)), [cosine])
    assert odd.flicker < 1e-3 * even.flicker
    assert even.flicker == pytest.approx((2e13) ** 2 * 1e-17 / (2 * np.pi) ** 2, rel=1e-3)


def test_one_device_on_both_nodes_adds_before_squaring():
    isf_phase = np.arange(16) / 16
    isf = np.full(16, 2e13)
    tail = {"tail": np.full(32, 1e-17)}
    both = phase_noise.ring_noise(isf_phase, isf, [(0.0, PHASES, np.zeros(32), tail),
                                                   (0.5, PHASES, np.zeros(32), tail)])
    apart = phase_noise.ring_noise(isf_phase, isf, [(0.0, PHASES, np.zeros(32), {"a": tail["tail"]}),
                                                    (0.5, PHASES, np.zeros(32), {"b": tail["tail"]})])
    assert both.flicker == pytest.approx(4 * (2e13) ** 2 * 1e-17 / (2 * np.pi) ** 2, rel=1e-9)
    assert apart.flicker == pytest.approx(both.flicker / 2, rel=1e-9)


def test_node_offset_moves_the_sensitivity():
    isf_phase = np.arange(64) / 64
    isf = 2e13 * np.where(isf_phase < 0.5, 1.0, 0.0)
    noisy_first_half = np.where(PHASES < 0.5, 1e-22, 0.0)
    same = phase_noise.ring_noise(isf_phase, isf, [(0.0, PHASES, noisy_first_half, {})])
    moved = phase_noise.ring_noise(isf_phase, isf, [(0.5, PHASES, noisy_first_half, {})])
    assert moved.white < 0.1 * same.white


def test_uneven_bias_points_fail():
    isf_phase = np.arange(16) / 16
    phases = np.sort(np.random.default_rng(1).uniform(0, 1, 32))
    with pytest.raises(phase_noise.NoiseError, match="evenly"):
        phase_noise.ring_noise(isf_phase, np.ones(16), [(0.0, phases, np.ones(32), {})])


def test_repeated_kick_phase_fails():
    with pytest.raises(phase_noise.NoiseError, match="share a phase"):
        phase_noise.periodic_interp([0.3], [0.1, 0.2, 0.2, 0.7], [1.0, 2.0, 3.0, 4.0])


# ---------------------------------------------------------------- device noise tables

def test_device_noise_of_a_known_table():
    white, flicker = noise.device_noise(case_table("pump_noise.dat"), 1e4, 1e8)
    assert white == pytest.approx(2.5e-23, rel=1e-4)
    assert flicker["n.xcp.npu"] == pytest.approx(9e-20, rel=1e-6)
    assert flicker["n.xcp.nnd"] == pytest.approx(1.6e-19, rel=1e-6)


def test_device_noise_of_chosen_devices():
    white, flicker = noise.device_noise(case_table("pump_noise.dat"), 1e4, 1e8, devices=("n.xcp.npu",))
    assert white == pytest.approx(1.6e-23, rel=1e-4)
    assert list(flicker) == ["n.xcp.npu"]


def test_implausible_white_noise_fails():
    table = dict(case_table("pump_noise.dat"))
    table["onoise_spectrum"] = table["onoise_spectrum"] * 1e6
    with pytest.raises(noise.NoiseError, match="plausible"):
        noise.device_noise(table, 1e4, 1e8)


def test_table_without_flicker_parts_fails():
    with pytest.raises(noise.NoiseError, match="1/f"):
        noise.device_noise(case_table("no_flicker.dat"), 1e4, 1e8)


def test_table_without_the_white_frequency_fails():
    with pytest.raises(noise.NoiseError, match="lacks"):
        noise.device_noise(case_table("one_frequency.dat"), 1e4, 1e8)


def test_garbled_table_fails():
    with pytest.raises(sim.SimError):
        noise.device_noise(case_table("garbled.dat"), 1e4, 1e8)


def test_missing_table_fails():
    with pytest.raises(sim.SimError):
        noise.device_noise(case_table("absent.dat"), 1e4, 1e8)


# ---------------------------------------------------------------- band choice

@pytest.mark.parametrize("measured, expected", [
    ({5: 4.90e9, 6: 4.70e9}, 6),
    ({5: 4.78e9, 6: 4.50e9}, 5),
    ({6: 4.70e9, 5: 4.90e9}, 6),
    ({6: 4.50e9, 5: 4.78e9}, 5),
])
def test_nearest_band_in_both_orders(measured, expected):
    assert noise.nearest_band(measured, 4.75e9) == expected


def test_unbracketed_bands_fail():
    with pytest.raises(noise.NoiseError):
        noise.nearest_band({4: 5.2e9, 6: 4.6e9}, 4.75e9)


def test_next_band_follows_the_bank_model_and_steps_toward_target():
    assert noise.next_code({8: 4.2e9}, 4.75e9) == 6
    assert noise.next_code({8: 4.2e9, 6: 4.6e9}, 4.75e9) == 5
    assert noise.next_code({2: 5.6e9, 4: 5.0e9}, 4.75e9) == 5


def test_bank_estimate_scales_from_the_nearest_band():
    assert noise.bank_estimate({4: 5.0e9, 8: 4.0e9}, 5, slope=0.1) == pytest.approx(5.0e9 * 1.4 / 1.5)
    assert noise.bank_estimate({8: 4.0e9, 4: 5.0e9}, 7, slope=0.1) == pytest.approx(4.0e9 * 1.8 / 1.7)


def test_bank_that_cannot_reach_fails():
    with pytest.raises(noise.NoiseError, match="does not reach"):
        noise.next_code({0: 4.0e9}, 4.75e9)


# ---------------------------------------------------------------- model outcome

def outcome(n, error):
    return SimpleNamespace(case=SimpleNamespace(n=n, error=error), label=(n, error))


@pytest.mark.parametrize("order", [1, -1])
def test_nominal_outcome_in_both_orders(order):
    outcomes = [outcome(19, -0.01), outcome(19, 0.0), outcome(19, 0.01), outcome(12, 0.0)][::order]
    assert noise.nominal_outcome(outcomes).label == (19, 0.0)


def test_missing_nominal_outcome_fails():
    with pytest.raises(noise.NoiseError, match="0 outcomes"):
        noise.nominal_outcome([outcome(19, 0.01), outcome(18, 0.0)])


# ---------------------------------------------------------------- node capacitance

def test_node_capacitance_is_the_median_and_passes_one_glitched_point():
    values = [22e-15, 24e-15, 26e-15, 25e-15, 22.9, 23e-15, 24e-15, 26e-15]
    assert noise.node_capacitance(values) == pytest.approx(24.5e-15)
    assert noise.node_capacitance(values[::-1]) == pytest.approx(24.5e-15)


def test_node_capacitance_with_many_stray_points_fails():
    with pytest.raises(noise.NoiseError, match="over 2 times"):
        noise.node_capacitance([24e-15, 24e-15, 24e-15, 1.0, 2.0, 1e-18, 24e-15, 24e-15])


@pytest.mark.parametrize("bad", [[], [24e-15, float("nan")], [0.0, 0.0, 0.0], [[24e-15]]])
def test_garbled_node_capacitance_fails(bad):
    with pytest.raises(noise.NoiseError):
        noise.node_capacitance(bad)


# ---------------------------------------------------------------- operating point from a DC path

def test_ramped_pump_deck_follows_the_supply():
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    text = noise.pump_deck(corner, 34, True, True, "op", 0.541, ramped=True)
    assert "Bdd vdd 0 V = {vdd}*v(path)" in text and "Vdd vdd" not in text
    assert "Bctrl vctrl 0 V = 0.5410*v(vdd)" in text
    assert "gminsteps=0" in text
    assert "Bup up_src 0 V = v(vdd)" in text and "Vupb upb_src 0 0" in text
