# ---------------------------------------------------------------------------
# test_bandsel.py: band detector flip point search and decision reading
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import bandsel, sim

CASES = pathlib.Path(__file__).parent / "cases" / "bandsel"


def table(name):
    return sim.Result("run", "", {}, CASES).table(name)


SLOPE = -4.1e-3     # V per percent, as the pump gives at tt
START = 8.5e-9

# the middle of the last bracket lies at most a resolution from the flip point
WITHIN = bandsel.RESOLUTION * (1 + 1e-6)


def detector(zero_pct, flip_v=0.0, slope=SLOPE, calls=None):
    """A detector whose input difference is slope * (p - zero_pct), reading fast above flip_v."""
    def decide(difference_pct):
        if calls is not None:
            calls.append(difference_pct)
        input_v = slope * (difference_pct - zero_pct)
        return bandsel.Sample(difference_pct, input_v, input_v > flip_v)
    return decide


# ---------------------------------------------------------------- flip point

def test_detector_flipping_near_the_start_takes_two_runs():
    calls = []
    point, flip_v, _ = bandsel.flip_point(detector(0.04, calls=calls))
    assert point == pytest.approx(0.04, abs=WITHIN)
    assert flip_v == pytest.approx(0.0, abs=0.25e-3)
    assert calls == [0.0, 0.1]


@pytest.mark.parametrize("zero, flip_v, expected", [
    (0.2, 2.05e-3, -0.3),      # fb longer order met early by the offset
    (-0.1, -3.28e-3, 0.7),     # offset the other way
    (1.9, 0.0, 1.9),
    (-2.6, 0.0, -2.6),
    (0.43, 0.0, 0.43),
])
def test_flip_point_known_answers(zero, flip_v, expected):
    point, found_v, _ = bandsel.flip_point(detector(zero, flip_v))
    assert point == pytest.approx(expected, abs=WITHIN)
    assert found_v == pytest.approx(flip_v, abs=0.25e-3)


def test_flip_point_tells_half_and_double_apart():
    half, _, _ = bandsel.flip_point(detector(0.4))
    double, _, _ = bandsel.flip_point(detector(0.8))
    assert half == pytest.approx(0.4, abs=WITHIN)
    assert double == pytest.approx(0.8, abs=WITHIN)


def test_walk_steps_and_doubles_towards_the_flip_point():
    calls = []
    bandsel.flip_point(detector(0.55, calls=calls))
    assert calls == pytest.approx([0.0, 0.1, 0.2, 0.4, 0.8, 0.6, 0.5])
    calls.clear()
    bandsel.flip_point(detector(-0.55, calls=calls))
    assert calls == pytest.approx([0.0, -0.1, -0.2, -0.4, -0.8, -0.6, -0.5])


def test_start_next_to_the_flip_point_is_confirmed_in_two_runs():
    calls = []
    point, flip_v, _ = bandsel.flip_point(detector(0.2, 2.05e-3, calls=calls), start=-0.31)
    assert point == pytest.approx(-0.3, abs=WITHIN)
    assert flip_v == pytest.approx(2.05e-3, abs=0.25e-3)
    assert len(calls) == 2


@pytest.mark.parametrize("start, most", [(-0.1, 3), (-0.5, 5), (0.6, 9), (-2.9, 11), (2.9, 11)])
def test_start_off_the_flip_point_still_finds_it(start, most):
    calls = []
    point, _, _ = bandsel.flip_point(detector(0.2, 2.0e-3, calls=calls), start=start)
    assert point == pytest.approx(0.2 - 2.0e-3 / -SLOPE, abs=WITHIN)
    assert len(calls) <= most


def test_start_beyond_the_span_is_held_inside_it():
    calls = []
    point, _, _ = bandsel.flip_point(detector(2.95, calls=calls), start=7.0)
    assert point == pytest.approx(2.95, abs=WITHIN)
    assert calls[0] == pytest.approx(bandsel.SPAN_PCT)


def test_flip_point_outside_span_fails():
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(detector(3.5))
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(detector(-3.5))


def test_swapped_inputs_are_caught():
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(detector(0.4, slope=-SLOPE))
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(detector(0.4, slope=-SLOPE), start=0.4)


def test_decision_of_the_wrong_sense_is_caught():
    def decide(difference_pct):
        input_v = SLOPE * (difference_pct - 0.4)
        return bandsel.Sample(difference_pct, input_v, input_v < 0)
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(decide)


@pytest.mark.parametrize("input_v", [float("nan"), 1e-3])
def test_garbled_input_difference_fails(input_v):
    def decide(difference_pct):
        return bandsel.Sample(difference_pct, input_v, difference_pct < 0)
    with pytest.raises(bandsel.DecisionError):
        bandsel.flip_point(decide)


def test_bracket_of_decisions():
    samples = [bandsel.Sample(p, 0.0, fast) for p, fast in [(-1, True), (0.3, True), (0.5, False), (1, False)]]
    assert bandsel.bracket(samples) == (0.3, 0.5)
    assert bandsel.bracket(samples[:2]) == (0.3, None)
    with pytest.raises(bandsel.DecisionError):
        bandsel.bracket(samples + [bandsel.Sample(0.8, 0.0, True)])


def test_flip_point_rejects_bad_settings():
    with pytest.raises(ValueError):
        bandsel.flip_point(detector(0.0), resolution=0.0)
    with pytest.raises(ValueError):
        bandsel.flip_point(detector(0.0), resolution=4.0, span=3.0)
    with pytest.raises(ValueError):
        bandsel.flip_point(detector(0.0), start=float("nan"))


# ---------------------------------------------------------------- input difference

def test_input_difference_taken_as_the_clock_rises():
    # 2.0 mV before the clock; the kickback after it leaves 0.1 mV in the last row
    assert bandsel.input_difference(table("kickback.dat"), 0.7, START) == pytest.approx(2.0e-3, abs=1e-9)


def test_input_difference_ignores_the_power_up_glitch_only():
    with pytest.raises(sim.SimError):
        bandsel.input_difference(table("kickback.dat"), 0.7, 0.0)


def test_input_difference_needs_one_clock_edge():
    with pytest.raises(sim.SimError):
        bandsel.input_difference(table("clock_twice.dat"), 0.7, START)
    with pytest.raises(sim.SimError):
        bandsel.input_difference(table("kickback.dat"), 0.7, 17.5e-9)


def test_input_difference_needs_its_columns():
    with pytest.raises(sim.SimError):
        bandsel.input_difference(table("fast.dat"), 0.7, START)
    broken = dict(table("kickback.dat"))
    broken["v(x1.vb)"] = broken["v(x1.vb)"].copy()
    broken["v(x1.vb)"][4] = float("nan")
    with pytest.raises(sim.SimError):
        bandsel.input_difference(broken, 0.7, START)


# ---------------------------------------------------------------- worst threshold

def test_orders_split_by_sign():
    assert bandsel.order_thresholds(0.4) == (0.4, 0.0)
    assert bandsel.order_thresholds(-0.4) == (0.0, 0.4)


@pytest.mark.parametrize("points", [[0.3, -0.7, 0.1], [-0.7, 0.3, 0.1], [0.1, 0.3, -0.7]])
def test_worst_threshold_takes_either_order(points):
    assert bandsel.worst_threshold(points) == pytest.approx(0.7)


def test_worst_threshold_of_longer_order():
    assert bandsel.worst_threshold([-0.2, 0.9]) == pytest.approx(0.9)
    assert bandsel.worst_threshold([0.9, -0.2]) == pytest.approx(0.9)


def test_worst_threshold_needs_points():
    with pytest.raises(ValueError):
        bandsel.worst_threshold([])
    with pytest.raises(ValueError):
        bandsel.worst_threshold([0.2, float("nan")])


# ---------------------------------------------------------------- decisions

def test_fast_and_slow_runs_read_right():
    assert bandsel.read_decision(table("fast.dat"), 0.7) is True
    assert bandsel.read_decision(table("slow.dat"), 0.7) is False


def test_midlevel_decision_fails():
    with pytest.raises(sim.SimError):
        bandsel.read_decision(table("midlevel.dat"), 0.7)


def test_unfired_comparator_fails_unless_allowed():
    with pytest.raises(sim.SimError):
        bandsel.read_decision(table("unfired.dat"), 0.7)
    assert bandsel.read_decision(table("unfired.dat"), 0.7, fired=False) is False


def test_missing_or_garbled_table_fails():
    with pytest.raises(sim.SimError):
        bandsel.read_decision(table("no_decision.dat"), 0.7)
    with pytest.raises((sim.SimError, ValueError)):
        table("garbled.dat")
    with pytest.raises(sim.SimError):
        table("absent.dat")


# ---------------------------------------------------------------- mismatch copy

def corner_for(netlist, workdir):
    return sim.Corner("tt", "tt", 0.7, 25, 1, 1, 1, netlist, netlist, workdir)


def test_mismatch_scales_the_steering_switch_of_va_only(tmp_path):
    copy = bandsel.mismatched(corner_for(CASES / "cells.spice", tmp_path))
    lines = copy.netlist.read_text().splitlines()
    scaled = [line for line in lines if f"*{bandsel.PLANT_SCALE}" in line]
    assert scaled == [f"N5 va win_a pout vdd pmos_lvt nfin={{ (4)*{bandsel.PLANT_SCALE} }} l=20n"]
    for untouched in ["N5 n5 in n4 vdd pmos_lvt nfin={ 2 } l=20n", "N5 n5 ref vdd vdd pmos_lvt nfin={ 1 } l=20n",
                      "N6 vb win_b pout vdd pmos_lvt nfin={ 4 } l=20n", "N3 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n",
                      "C1 va vss { 50f*cfac }"]:
        assert untouched in lines


def test_mismatch_copy_takes_the_scale_given(tmp_path):
    copy = bandsel.mismatched(corner_for(CASES / "cells.spice", tmp_path), 1.2)
    assert "N5 va win_a pout vdd pmos_lvt nfin={ (4)*1.2 } l=20n" in copy.netlist.read_text().splitlines()
    assert copy.netlist != CASES / "cells.spice" and copy.netlist.parent == tmp_path


def test_mismatch_without_the_switch_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bs_pump va vb\nN3 pout pbias vdd vdd pmos_lvt nfin={ 1 }\n.ends\n"
                       ".subckt bs_comp a b\nN5 a b c d pmos_lvt nfin={ 1 }\n.ends\n")
    with pytest.raises(sim.SimError):
        bandsel.mismatched(corner_for(netlist, tmp_path))
    netlist.write_text(".subckt div2 in out\nN5 a b c d pmos_lvt nfin={ 1 }\n.ends\n")
    with pytest.raises(sim.SimError):
        bandsel.mismatched(corner_for(netlist, tmp_path))


# ---------------------------------------------------------------- own trims

def fake_trims(monkeypatch, tmp_path, stall=()):
    """sim.run stand-in whose trim state is the netlist the deck includes; names in stall stall once."""
    decks = []

    def run(corner, name, text, expect=()):
        decks.append((name, text))
        folder = tmp_path / "runs" / name
        folder.mkdir(parents=True, exist_ok=True)
        if name in stall and sum(deck_name == name for deck_name, _ in decks) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise sim.SimError(f"{name}: stalled")
        level = 0.4 if "cells_mismatch.spice" in text else 0.3
        (folder / "state.dat").write_text(f" time x1.va\n 1.36e-07 {level}\n")
        return sim.Result(name, "", {}, folder)

    monkeypatch.setattr(sim, "run", run)
    (tmp_path / "runs").mkdir()
    nominal = corner_for(CASES / "cells.spice", tmp_path / "runs")
    return {"nominal": nominal, "mismatch": bandsel.mismatched(nominal)}, decks


def test_each_variant_is_trimmed_on_its_own_netlist(monkeypatch, tmp_path):
    variants, decks = fake_trims(monkeypatch, tmp_path)
    states, first = bandsel.own_trims(variants, 3, [])
    assert states == {"nominal": {"x1.va": 0.3}, "mismatch": {"x1.va": 0.4}}
    assert [name for name, _ in decks] == ["trim_nominal_s3", "trim_mismatch_s3"]
    assert f".include {CASES / 'cells.spice'}" in decks[0][1] and "cells_mismatch.spice" not in decks[0][1]
    assert f".include {variants['mismatch'].netlist}" in decks[1][1]
    assert all(".option seed=3" in text and "uic" in text for _, text in decks)
    assert first == 0


def test_a_stalled_trim_moves_every_later_trim_to_the_tighter_setting(monkeypatch, tmp_path):
    variants, decks = fake_trims(monkeypatch, tmp_path, stall={"trim_nominal_s1"})
    retried = []
    states, first = bandsel.own_trims(variants, 1, retried)
    assert retried == ["trim_nominal_s1"] and first == 1
    assert ".option chgtol=1e-18" in decks[2][1] and decks[2][0] == "trim_mismatch_s1"
    assert states["mismatch"] == {"x1.va": 0.4}


# ---------------------------------------------------------------- trim run

def test_trim_fb_period_fits_the_trim_run():
    period = bandsel.trim_fb_period(1.3)
    assert period == pytest.approx(bandsel.trim_stop() / 26)
    assert period / bandsel.REF_PERIOD == pytest.approx(1.3077, abs=1e-4)


def test_trim_fb_period_at_equal_periods_is_the_reference():
    assert bandsel.trim_fb_period(1.0) == pytest.approx(bandsel.REF_PERIOD)


@pytest.mark.parametrize("ratio", [0.0, -1.3, float("nan")])
def test_trim_fb_period_needs_a_positive_ratio(ratio):
    with pytest.raises(ValueError):
        bandsel.trim_fb_period(ratio)


# ---------------------------------------------------------------- saved state

def test_saved_state_keeps_node_voltages_of_the_last_row():
    state = bandsel.read_state(CASES / "state.dat")
    assert state == {"dec": 0.0, "x1.xcomp.vtp": 0.4915, "x1.va": 0.412}


def test_saved_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(sim.SimError):
        bandsel.read_state(CASES / "absent.dat")
    with pytest.raises(sim.SimError):
        bandsel.read_state(CASES / "state_garbled.dat")
    (tmp_path / "nan.dat").write_text(" time x1.va\n 1e-9 nan\n")
    with pytest.raises(sim.SimError):
        bandsel.read_state(tmp_path / "nan.dat")


def test_state_sets_every_node_once():
    state = {f"x1.n{i}": 0.01 * i for i in range(19)}
    lines = bandsel.state_ic(state).splitlines()
    assert all(line.startswith(".ic ") for line in lines)
    settings = [item for line in lines for item in line.split()[1:]]
    assert sorted(settings) == sorted(f"v(x1.n{i})={0.01 * i:.9g}" for i in range(19))


# ---------------------------------------------------------------- stalled runs

DECK = f".option chgtol={bandsel.CHARGE_TOL}\n.control\ntran 2p 1.8e-08 0 {bandsel.STEP_MAX}\n.endc\n"


def fake_runs(monkeypatch, tmp_path, log_line, failures):
    texts = []

    def run(corner, name, text, expect=()):
        texts.append(text)
        if len(texts) <= failures:
            (tmp_path / name).mkdir(exist_ok=True)
            (tmp_path / name / f"{name}.log").write_text(log_line + "\n")
            raise sim.SimError(f"{name}: ngspice exited 1")
        return sim.Result(name, "", {}, tmp_path / name)

    monkeypatch.setattr(sim, "run", run)
    return texts


STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.7e-08"


def test_stalled_run_is_retried_at_the_tighter_tolerance(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, tmp_path, STALL, 1)
    retried = []
    bandsel.run_deck(corner_for(CASES / "cells.spice", tmp_path), "dec", DECK, retried)
    assert retried == ["dec"]
    assert texts[0] == DECK
    assert ".option chgtol=1e-18" in texts[1] and f" 0 {bandsel.STEP_MAX}\n" in texts[1]


def test_run_stalled_again_takes_smaller_steps(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, tmp_path, STALL, 3)
    retried = []
    bandsel.run_deck(corner_for(CASES / "cells.spice", tmp_path), "dec", DECK, retried)
    assert retried == ["dec"] * 3
    assert f".option chgtol={bandsel.CHARGE_TOL}" in texts[2] and " 0 20p\n" in texts[2]
    assert "chgtol" not in texts[3] and " 0 5p\n" in texts[3]


def test_run_of_a_stalled_kind_starts_at_the_tighter_tolerance(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, tmp_path, STALL, 1)
    retried = []
    bandsel.run_deck(corner_for(CASES / "cells.spice", tmp_path), "trim", DECK, retried, first=1)
    assert retried == ["trim"]
    assert ".option chgtol=1e-18" in texts[0]
    assert f".option chgtol={bandsel.CHARGE_TOL}" in texts[1] and " 0 20p\n" in texts[1]


@pytest.mark.parametrize("first", [-1, 4])
def test_run_from_no_such_setting_fails(first):
    with pytest.raises(ValueError):
        bandsel.run_deck(None, "trim", DECK, [], first=first)


def test_run_stalled_at_every_setting_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, STALL, 4)
    with pytest.raises(sim.SimError):
        bandsel.run_deck(corner_for(CASES / "cells.spice", tmp_path), "dec", DECK, [])


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, tmp_path, "Error: unknown subckt bs_comp", 1)
    with pytest.raises(sim.SimError):
        bandsel.run_deck(corner_for(CASES / "cells.spice", tmp_path), "dec", DECK, [])
    assert len(texts) == 1


def test_deck_without_step_settings_fails():
    with pytest.raises(sim.SimError):
        bandsel.step_settings(".control\ntran 2p 1e-8\n.endc\n", None, "5p")


# ---------------------------------------------------------------- run ends

def test_decision_near_equal_periods_has_one_end():
    # fb edge 0.8 ns after the ref window, outside the guard
    assert bandsel.decision_stops(4e-9) == pytest.approx([18.3e-9])
    assert bandsel.decision_stops(4e-9 * 1.03) == pytest.approx([9.54e-9 + 8.24e-9 + 1e-9])


@pytest.mark.parametrize("ratio, early, late", [(1.8, 23.9e-9, 31.1e-9), (0.6, 14.3e-9, 16.7e-9)])
def test_fb_edge_at_the_window_end_gives_an_early_and_a_late_end(ratio, early, late):
    assert bandsel.decision_stops(ratio * bandsel.REF_PERIOD) == pytest.approx([early, late])


@pytest.mark.parametrize("fb_period", [0.0, -4e-9, float("nan")])
def test_run_ends_need_a_positive_period(fb_period):
    with pytest.raises(ValueError):
        bandsel.decision_stops(fb_period)


def test_comparator_fired_reads_the_done_flag():
    assert bandsel.comparator_fired(table("fast.dat"), 0.7) is True
    assert bandsel.comparator_fired(table("unfired.dat"), 0.7) is False
    broken = {name: column for name, column in table("fast.dat").items() if name != "v(x1.fdone)"}
    with pytest.raises(sim.SimError):
        bandsel.comparator_fired(broken, 0.7)
    broken = dict(table("fast.dat"), **{"v(x1.fdone)": np.array([0.0, float("nan")])})
    with pytest.raises(sim.SimError):
        bandsel.comparator_fired(broken, 0.7)


def test_unfired_run_still_needs_its_done_flag():
    broken = {name: column for name, column in table("unfired.dat").items() if name != "v(x1.fdone)"}
    with pytest.raises(sim.SimError):
        bandsel.read_decision(broken, 0.7, fired=False)


def test_trim_keeps_only_its_end():
    text = bandsel.body(bandsel.trim_fb_period(), 33e-9, 32e-9, 136e-9, None, stored_from=135.9e-9)
    assert "tran 2p 1.36e-07 1.359e-07 100p uic" in text
    changed = bandsel.step_settings(text, "1e-18", "20p")
    assert "tran 2p 1.36e-07 1.359e-07 20p uic" in changed and ".option chgtol=1e-18" in changed
    with pytest.raises(ValueError):
        bandsel.body(4e-9, None, None, 18e-9, None, stored_from=18e-9)


# ---------------------------------------------------------------- first guesses

def test_first_seed_starts_at_equal_periods():
    assert bandsel.first_guesses({"nominal": [], "mismatch": []}) == (0.0, 0.0)


def test_later_seeds_start_from_the_earlier_ones():
    guess, shift = bandsel.first_guesses({"nominal": [0.1, 0.3], "mismatch": [0.0, 0.1]})
    assert guess == pytest.approx(0.2)
    assert shift == pytest.approx(-0.15)
    guess, shift = bandsel.first_guesses({"nominal": [0.0, 0.1], "mismatch": [0.1, 0.3]})
    assert guess == pytest.approx(0.05)
    assert shift == pytest.approx(0.15)


def test_first_guesses_need_numbers():
    with pytest.raises(ValueError):
        bandsel.first_guesses({"nominal": [0.1, float("nan")], "mismatch": [0.0, 0.1]})


@pytest.mark.parametrize("nominal, mismatch, shift", [
    ([0.1, -0.2, 0.0], [0.3, 0.0, 0.1], 0.1667),
    ([0.3, 0.0, 0.1], [0.1, -0.2, 0.0], -0.1667),
])
def test_mismatch_shift_keeps_its_sign(nominal, mismatch, shift):
    assert bandsel.mean_shift(nominal, mismatch) == pytest.approx(shift, abs=1e-4)


@pytest.mark.parametrize("nominal, mismatch", [([], []), ([0.1, 0.2], [0.1]), ([0.1], [float("nan")])])
def test_mismatch_shift_needs_pairs_of_numbers(nominal, mismatch):
    with pytest.raises(ValueError):
        bandsel.mean_shift(nominal, mismatch)


# ---------------------------------------------------------------- halved brackets

def search_of(zero, flip_v=0.0, start=0.0, calls=None):
    decide = detector(zero, flip_v, calls=calls)
    return bandsel.Search(decide, *bandsel.flip_point(decide, start))


def test_halved_bracket_is_half_as_wide():
    search = search_of(0.07)
    assert bandsel.bracket(search.samples) == pytest.approx((0.0, 0.1))
    point, flip_v, samples = bandsel.halved(search.decide, search.samples)
    assert point == pytest.approx(0.075)
    assert bandsel.bracket(samples) == pytest.approx((0.05, 0.1))
    assert flip_v == pytest.approx(SLOPE * (0.075 - 0.07), abs=1e-9)


def test_halving_needs_a_bracket():
    with pytest.raises(sim.SimError):
        bandsel.halved(detector(0.07), [bandsel.Sample(0.0, 0.3e-3, True)])


@pytest.mark.parametrize("zeros", [(0.33, -0.57, 0.12), (-0.57, 0.12, 0.33), (0.12, 0.33, -0.57)])
def test_worst_search_is_halved_in_either_order(zeros):
    searches = [search_of(zero) for zero in zeros]
    bandsel.halve_worst(searches, lambda search: search.point)
    worst = next(search for search in searches if search.point < 0)
    assert worst.halved and [search.halved for search in searches].count(True) == 1
    assert worst.point == pytest.approx(-0.57, abs=WITHIN / 2)


def test_halving_goes_on_while_the_worst_changes():
    # -0.45 at first, -0.425 once halved, below the 0.435 of the other seed
    searches = [search_of(-0.42), search_of(0.44, start=-0.015)]
    assert [search.point for search in searches] == pytest.approx([-0.45, 0.435])
    bandsel.halve_worst(searches, lambda search: search.point)
    assert [search.halved for search in searches] == [True, True]
    assert [search.point for search in searches] == pytest.approx([-0.425, 0.46])


def test_halving_nothing_fails():
    with pytest.raises(ValueError):
        bandsel.halve_worst([], lambda search: search.point)


# ---------------------------------------------------------------- early and late ends

def ends_run(tables):
    stops = []

    def run_to(stop):
        stops.append(stop)
        return table(tables[len(stops) - 1])
    return run_to, stops


def test_band_run_that_fired_early_runs_once():
    run_to, stops = ends_run(["fast.dat"])
    late = set()
    assert bandsel.read_decision(bandsel.decision_run(run_to, 7.2e-9, 0.7, late), 0.7) is True
    assert stops == pytest.approx([23.9e-9]) and late == set()


def test_band_run_unfired_at_the_early_end_runs_to_the_late_one():
    run_to, stops = ends_run(["unfired.dat", "slow.dat"])
    late = set()
    assert bandsel.read_decision(bandsel.decision_run(run_to, 7.2e-9, 0.7, late), 0.7) is False
    assert stops == pytest.approx([23.9e-9, 31.1e-9]) and late == {7.2e-9}

    # the next seed starts at the late end
    run_to, stops = ends_run(["slow.dat"])
    bandsel.decision_run(run_to, 7.2e-9, 0.7, late)
    assert stops == pytest.approx([31.1e-9])


def test_run_unfired_at_its_last_end_still_fails():
    run_to, stops = ends_run(["unfired.dat", "unfired.dat"])
    with pytest.raises(sim.SimError):
        bandsel.read_decision(bandsel.decision_run(run_to, 7.2e-9, 0.7, set()), 0.7)
    assert len(stops) == 2


def test_decision_near_equal_periods_runs_once_even_unfired():
    run_to, stops = ends_run(["unfired.dat"])
    with pytest.raises(sim.SimError):
        bandsel.read_decision(bandsel.decision_run(run_to, 4e-9, 0.7, set()), 0.7)
    assert stops == pytest.approx([18.3e-9])
