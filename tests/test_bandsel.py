# ---------------------------------------------------------------------------
# test_bandsel.py: band detector flip point search and decision reading
# ---------------------------------------------------------------------------
import pathlib

import pytest

from benches import bandsel, sim

CASES = pathlib.Path(__file__).parent / "cases" / "bandsel"


def table(name):
    return sim.Result("run", "", {}, CASES).table(name)


def detector(flips):
    """A detector per key that reads fast below its flip point."""
    def decide(differences):
        return {key: d < flips[key] for key, d in differences.items()}
    return decide


# ---------------------------------------------------------------- flip point search

def test_search_finds_known_flip_points_in_both_orders():
    flips = {"longer": 0.43, "shorter": -0.71}
    found = bandsel.flip_points(detector(flips), list(flips), -3.0, 3.0, 8)
    for key, flip in flips.items():
        assert found[key] == pytest.approx(flip, abs=6.0 / 2 ** 9)


def test_search_tells_half_and_double_apart():
    found = bandsel.flip_points(detector({"a": 0.4, "b": 0.8}), ["a", "b"], -3.0, 3.0, 6)
    assert found["a"] == pytest.approx(0.4, abs=0.05)
    assert found["b"] == pytest.approx(0.8, abs=0.05)


def test_search_missing_decision_fails():
    with pytest.raises(sim.SimError):
        bandsel.flip_points(lambda differences: {}, ["a"], -3.0, 3.0, 4)


def test_search_rejects_empty_span():
    with pytest.raises(ValueError):
        bandsel.flip_points(detector({"a": 0.0}), ["a"], 1.0, 1.0, 4)


def test_detector_stuck_slow_lands_at_the_low_end():
    found = bandsel.flip_points(lambda ds: {k: False for k in ds}, ["a"], -3.0, 3.0, 6)
    assert bandsel.at_span_end(found["a"], -3.0, 3.0, 6)
    assert not bandsel.at_span_end(0.2, -3.0, 3.0, 6)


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


def test_mismatch_scales_pump_a_only(tmp_path):
    copy = bandsel.mismatched(corner_for(CASES / "cells.spice", tmp_path))
    lines = copy.netlist.read_text().splitlines()
    scaled = [line for line in lines if f"*{bandsel.PUMP_SCALE}" in line]
    assert len(scaled) == 1 and scaled[0].startswith("N3 pout pbias")
    assert "N3 n3 out n2 vdd pmos_lvt nfin={ 1 } l=20n" in lines
    assert "N4 pout pbias vdd vdd pmos_lvt nfin={ 1 } l=100n" in lines


def test_mismatch_without_pump_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2 in out\nN3 a b c d pmos_lvt nfin={ 1 }\n.ends\n")
    with pytest.raises(sim.SimError):
        bandsel.mismatched(corner_for(netlist, tmp_path))
