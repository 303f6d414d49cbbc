# ---------------------------------------------------------------------------
# test_kit_cells.py: kit cell conversion and the fb load
# ---------------------------------------------------------------------------
import os
import pathlib
import re
from types import SimpleNamespace

import pytest

from benches import fb_load, kit_cells, sim

CASES = pathlib.Path(__file__).parent / "cases" / "kit_cells"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
CELLS = sim.ROOT / "build" / "netlist"
VDD = 0.7


def case(cell):
    return kit_cells.convert((CASES / "cells.cdl").read_text(), cell)


def devices(cell):
    return [line.split() for line in cell.text.splitlines() if line.startswith("N")]


# ---------------------------------------------------------------- conversion

def test_devices_become_osdi_instances_without_width():
    cell = case("BUFx1_CASE")
    assert cell.ports == ["A", "VDD", "VSS", "Y"]
    lines = devices(cell)
    assert [line[0] for line in lines] == ["NMM0", "NMM1", "NMM2", "NMM3"]
    assert [line[5] for line in lines] == ["pmos_rvt", "pmos_rvt", "nmos_rvt", "nmos_rvt"]
    assert [line[6] for line in lines] == ["nfin=2", "nfin=4", "nfin=2", "nfin=4"]
    assert "w=" not in cell.text.lower()
    assert cell.text.splitlines()[0] == ".subckt BUFx1_CASE A VDD VSS Y"
    assert cell.text.splitlines()[-1] == ".ends BUFx1_CASE"


def test_junctions_and_mismatch_follow_the_fins():
    line = " ".join(devices(case("BUFx1_CASE"))[1])
    assert "asej={(4)*7.3e-16}" in line
    assert "pdej={(4)*5.4e-8+5.4e-8}" in line
    assert "delvtrand={mismatch*agauss(0,0.01,1)/sqrt(4)}" in line


def test_instance_follows_the_cell_port_order():
    nodes = {"a": "in", "vdd": "supply", "vss": "ground", "y": "out"}
    assert case("BUFx1_CASE").instance("x1", nodes) == "x1 in supply ground out BUFx1_CASE\n"
    assert case("BUFx2_CASE").instance("x2", nodes) == "x2 out ground supply in BUFx2_CASE\n"
    with pytest.raises(kit_cells.KitCellError):
        case("BUFx1_CASE").instance("x1", {"a": "in", "vdd": "supply", "vss": "ground"})
    with pytest.raises(kit_cells.KitCellError):
        case("BUFx1_CASE").instance("x1", dict(nodes, b="other"))


def test_kit_buffer_on_fb():
    cell = kit_cells.load(fb_load.LOGIC_PIN)
    assert cell.ports == ["A", "VDD", "VSS", "Y"]
    fins = sorted(int(line[6].split("=")[1]) for line in devices(cell))
    assert fins == [4, 4, 24, 24]
    assert {line[5] for line in devices(cell)} == {"nmos_rvt", "pmos_rvt"}


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("cell", ["NOFIN_CASE", "ZEROFIN_CASE", "MODEL_CASE", "SETTING_CASE",
                                  "SHORT_CASE", "HIER_CASE", "EMPTY_CASE", "TWICE_CASE",
                                  "OPEN_CASE", "ABSENT_CASE"])
def test_bad_cell_fails(cell):
    with pytest.raises(kit_cells.KitCellError):
        case(cell)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.load(fb_load.LOGIC_PIN, tmp_path)


def test_unknown_library_fails():
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.load("BUFx8_nokit")


# ---------------------------------------------------------------- simulated

def input_charge(tmp_path, name, cells, lines, wire_scale=1):
    """Input capacitance from the charge of a rise from 0 V to vdd, and v(out) at its end and the fall's."""
    deck = f"""* {name}
.include {MODELS}
.param vdd={VDD} rfac=1 cfac=1 wire_scale={wire_scale} mismatch=0
{cells}
vdd vdd 0 {VDD}
vin in 0 pwl(0 0 100p 0 200p {VDD} 1n {VDD} 1.1n 0 2n 0)
{lines}\nrout out 0 1meg
.options method=trap
.control
tran 1p 2n
meas tran qrise integ i(vin) from=50p to=900p
meas tran qfall integ i(vin) from=950p to=1.9n
meas tran high find v(out) at=900p
meas tran low find v(out) at=1.9n
print qrise qfall high low
.endc
.end
"""
    values = sim.run(SimpleNamespace(workdir=tmp_path), name, deck).values
    assert values["qrise"] == pytest.approx(-values["qfall"], rel=0.05)
    return -values["qrise"] / VDD, values["high"], values["low"]


def test_buffer_capacitance_doubles_with_its_input_fins(tmp_path):
    cells = case("BUFx1_CASE").text + case("BUFx2_CASE").text
    small, high, low = input_charge(tmp_path, "small", cells, "x1 in vdd 0 out BUFx1_CASE")
    large, _, _ = input_charge(tmp_path, "large", cells, "x2 out 0 vdd in BUFx2_CASE")
    assert high == pytest.approx(VDD, abs=0.01)
    assert low == pytest.approx(0, abs=0.01)
    assert large / small == pytest.approx(2.0, rel=0.1)


def fb_definition():
    netlists = [CELLS / f"{cell}.spice" for cell in fb_load.CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, "run make netlists first: missing " + ", ".join(missing)
    return "".join(f".include {path}\n" for path in netlists) + fb_load.definition()


def test_fb_load_holds_every_stage(tmp_path):
    # The PFD and phase selector come from the built cells; their fb gates and
    # the buffer's 8 fins add about 1 fF to the long net's 1 fF.
    cells = fb_definition()
    # cp_en low: with it high the PFD's reset loop has no operating point
    whole_load = "x1 in 0 en vdd 0 fb_load\nren en 0 1k"
    whole, _, _ = input_charge(tmp_path, "whole", cells, whole_load)
    side, _, _ = input_charge(tmp_path, "side", cells, "x1 in 0 vdd 0 fb_side_load")
    doubled, _, _ = input_charge(tmp_path, "doubled", cells, whole_load, wire_scale=2)
    assert 1.8e-15 < whole < 2.6e-15
    assert 0.2e-15 < whole - side < 0.7e-15

    # the long net's 1 fF and the two cells' own 0.15 fF on fb
    assert doubled - whole == pytest.approx(1.3e-15, abs=0.05e-15)


def test_fb_load_names_its_cells():
    text = fb_load.definition().replace("\n+", "")
    used = set(re.findall(r"^x\S+ .* (\S+)$", text, re.MULTILINE))
    assert used == set(fb_load.CELLS) | {fb_load.LOGIC_PIN, "fb_side_load"}
