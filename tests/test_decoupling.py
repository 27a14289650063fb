"""Decoupling capacitance of the supply slices, by hand and simulated"""

from pathlib import Path

import pytest

from adbank import decoupling, spice
from adbank.decoupling import DecouplingError
from adbank.input_datasheet import EPSILON_OXIDE, oxide

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_decap.spice"
TYPICAL = spice.corners()["tt"]


def schematic(folder, *lines):
    path = Path(folder) / "slice.spice"
    path.write_text("* slice\n.subckt adbank_dvss IOVDD IOVSS VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_hand_value_of_one_cmim_and_one_mos(tmp_path):
    print("10 um square cmim and a 10 um by 5 um MOS capacitor by hand")
    path = schematic(tmp_path, "XC IOVSS IOVDD cap_cmim w=10u l=10u",
                     "XM IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=10u l=5u ng=1")
    cmim = 1.5e-15 * 100 + 40e-18 * 40
    mos = EPSILON_OXIDE / oxide("sg13_hv_nmos", "tt") * 10e-6 * 5e-6
    assert 4.5e-15 < mos / 50 < 4.8e-15
    assert decoupling.by_hand(decoupling.devices(path)) == pytest.approx(cmim + mos, rel=1e-9, abs=0)


def test_slice_schematics_by_hand():
    print("both slices' schematics by hand against their drawn totals")
    for cell, picofarad in (("adbank_dvss", 32.10), ("adbank_dvdd", 29.42)):
        found = decoupling.by_hand(decoupling.devices(ROOT / "cells" / f"{cell}.spice")) * 1e12
        print(f"  {cell}: {found:.2f} pF")
        assert found == pytest.approx(picofarad, abs=0.01)


def test_stand_in_simulated_against_its_capacitor(tmp_path):
    print("10 pF stand-in through the small-signal deck")
    found = decoupling.simulated("adbank_dvss", STUB, TYPICAL, tmp_path)
    assert found == pytest.approx(10e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("simulation, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False),
                                                 (2.0, False), (0.5, False)])
def test_tolerance_edges(simulation, passes):
    print(f"simulated {simulation:g} times the hand value")
    assert decoupling.compare("adbank_dvss", 10e-12, simulation * 10e-12)["passed"] == passes


@pytest.mark.parametrize("line, message", [
    ("XC IOVSS IOVDD cap_cmim l=10u", "XC has no w"),
    ("XC IOVSS VDD cap_cmim w=10u l=10u", "not across IOVDD and IOVSS"),
    ("XM IOVSS IOVSS IOVSS IOVSS sg13_hv_nmos w=10u l=5u", "gate on IOVDD"),
    ("XM IOVDD IOVDD IOVSS IOVSS sg13_hv_nmos w=10u l=5u", "gate on IOVDD"),
])
def test_bad_parts_fail(tmp_path, line, message):
    print(f"schematic line {line}")
    with pytest.raises(DecouplingError, match=message):
        decoupling.by_hand(decoupling.devices(schematic(tmp_path, line)))


def test_garbled_size_fails(tmp_path):
    print("a cmim of width 10q")
    with pytest.raises(Exception, match="not a number"):
        decoupling.devices(schematic(tmp_path, "XC IOVSS IOVDD cap_cmim w=1x0u l=10u"))


def test_missing_or_empty_schematic_fails(tmp_path):
    print("no schematic, and one without capacitors")
    with pytest.raises(DecouplingError, match="no schematic"):
        decoupling.devices(tmp_path / "none.spice")
    with pytest.raises(DecouplingError, match="no sg13_hv_nmos or cap_cmim"):
        decoupling.devices(schematic(tmp_path, "r1 IOVDD IOVSS 1k"))


def test_unknown_cell_fails():
    print("a cell without decoupling")
    with pytest.raises(DecouplingError, match="no decoupling set up for nokit_slice"):
        decoupling.main(["nokit_slice"])


def test_missing_netlist_fails(tmp_path):
    print("simulation of a netlist that is not there")
    with pytest.raises(spice.SpiceError):
        decoupling.simulated("adbank_dvss", tmp_path / "none.spice", TYPICAL, tmp_path)
