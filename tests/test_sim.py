# ---------------------------------------------------------------------------
# test_sim.py: ngspice log checks and corner set-up
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import sim

CASES = pathlib.Path(__file__).parent / "cases" / "sim"


def test_failed_run_is_caught():
    with pytest.raises(sim.SimError):
        sim.check_log("run", (CASES / "failed_run.log").read_text())


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xvco vctrl b0 vco",
    "Error on line 12 : undefined parameter mismatch",
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: singular matrix:  check node n1",
    "meas tran t1 when v(a)=0.35 rise=3 failed!",
])
def test_each_fatal_line_is_caught(line):
    with pytest.raises(sim.SimError):
        sim.check_log("run", f"Circuit: x\n{line}\n")


def test_clean_run_passes_and_prints():
    log = (CASES / "clean_run.log").read_text()
    sim.check_log("run", log)
    assert sim.printed_values(log)["fmax_ghz"] == pytest.approx(4.912)


def test_missing_environment_fails(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(sim.SimError):
        sim.Corner.from_env()


def test_garbled_table_fails(tmp_path):
    (tmp_path / "garbled.dat").write_text((CASES / "garbled.dat").read_text())
    result = sim.Result("run", "", {}, tmp_path)
    with pytest.raises((sim.SimError, ValueError)):
        result.table("garbled.dat")
    with pytest.raises(sim.SimError):
        result.table("absent.dat")


def test_deck_holds_seed_only_with_mismatch(tmp_path):
    corner = sim.Corner("tt", "tt", 0.7, 25, 1, 1, 1, tmp_path / "h", tmp_path / "n", tmp_path)
    nominal = sim.deck(corner, "title", "R1 a 0 1k")
    seeded = sim.deck(corner, "title", "R1 a 0 1k", seed=3)
    assert ".param mismatch=0" in nominal and ".option seed" not in nominal
    assert ".param mismatch=1" in seeded and ".option seed=3" in seeded
    assert nominal.splitlines()[0] == "* title"
    lines = seeded.splitlines()
    assert lines.index(".option seed=3") < min(i for i, line in enumerate(lines) if line.startswith(".include"))


def test_unmeasured_figure_fails(capsys):
    with pytest.raises(sim.SimError):
        sim.report({"fmax_ghz": float("nan")})
    assert "fmax_ghz" not in capsys.readouterr().out


# ---------------------------------------------------------------- operating point from a DC path

def test_nodeset_takes_each_node_at_the_end_of_the_path():
    table = {"v-sweep": np.array([0.0, 1.0]), "vdd": np.array([0.0, 0.7]), "xcp.tail": np.array([0.0, 0.21]),
             "vctrl": np.array([0.0, 0.35]), "bdd#branch": np.array([0.0, -1e-6]), "i(vmeter)": np.array([0.0, 3e-5])}
    line = sim.path_nodeset(table)
    assert line == ".nodeset v(xcp.tail)=0.21 v(vctrl)=0.35"


@pytest.mark.parametrize("table", [{}, {"v-sweep": np.array([0.0, 1.0])},
                                   {"v-sweep": np.array([0.0, 1.0]), "xcp.tail": np.array([0.0, float("nan")])},
                                   {"v-sweep": np.array([0.0, 0.5]), "xcp.tail": np.array([0.0, 0.1])},
                                   {"xcp.tail": np.array([0.0, 0.21])}])
def test_nodeset_from_a_garbled_path_fails(table):
    with pytest.raises(sim.SimError):
        sim.path_nodeset(table)


# ---------------------------------------------------------------- ngspice counts

def test_counts_close_the_control_block():
    text = "* deck\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert sim.counted(text).splitlines()[-3:] == ["rusage all", ".endc", ".end"]


@pytest.mark.parametrize("text", ["* deck\n.tran 1p 1n\n.end\n",
                                  "* deck\n.control\nop\n.endc\n.control\ntran 1p 1n\n.endc\n.end\n"])
def test_deck_without_one_control_block_fails(text):
    with pytest.raises(sim.SimError):
        sim.counted(text)


def test_counts_are_the_last_totals_of_the_log():
    counts = sim.read_counts((CASES / "rusage.log").read_text())
    assert counts == {"iterations": 17774, "points": 5024, "equations": 28}


@pytest.mark.parametrize("old, new", [("Accepted timepoints = 5024", "Accepted timepoints = 5e3"),
                                      ("Total iterations = 17774", "Total iterations = -")])
def test_garbled_count_fails(old, new):
    log = (CASES / "rusage.log").read_text()
    assert old in log
    with pytest.raises(sim.SimError):
        sim.read_counts(log.replace(old, new))


def test_log_without_counts_fails():
    with pytest.raises(sim.SimError):
        sim.read_counts((CASES / "clean_run.log").read_text())


@pytest.mark.parametrize("order", [(12, 313), (313, 12)])
def test_counts_add_up_and_keep_the_largest_deck(order):
    counts = sim.Counts()
    assert counts.figures() == {}
    for equations in order:
        counts.add({"iterations": 100, "points": 40, "equations": equations})
    assert counts.figures() == {"ngspice_runs": 2, "newton_iterations": 200, "accepted_points": 80,
                                "equations_max": 313}
