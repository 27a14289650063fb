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
    with pytest.raises(DecouplingError, match="no sg13_hv_nmos, sg13_lv_nmos or cap_cmim"):
        decoupling.devices(schematic(tmp_path, "r1 IOVDD IOVSS 1k"))


def test_unknown_cell_fails():
    print("a cell without decoupling")
    with pytest.raises(DecouplingError, match="no decoupling set up for nokit_slice"):
        decoupling.main(["nokit_slice"])


def test_missing_netlist_fails(tmp_path):
    print("simulation of a netlist that is not there")
    with pytest.raises(spice.SpiceError):
        decoupling.simulated("adbank_dvss", tmp_path / "none.spice", TYPICAL, tmp_path)


# core supply slices

STUB_CORE = ROOT / "tests" / "cases" / "stub_decap_core.spice"


def core_schematic(folder, *lines):
    path = Path(folder) / "core.spice"
    path.write_text("* core\n.subckt adbank_vss IOVDD IOVSS VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_core_slice_schematics_by_hand():
    print("adbank_vss and adbank_vdd: VDD to VSS from five lv rows, IOVDD to IOVSS from two cmim in adbank_vss")
    lv_row = EPSILON_OXIDE / oxide("sg13_lv_nmos", "tt") * 117.6e-6 * 3.8e-6
    cmim = 1.5e-15 * 27.8 * 28.8 + 40e-18 * 2 * (27.8 + 28.8)
    for cell in ("adbank_vss", "adbank_vdd"):
        parts = decoupling.devices(ROOT / "cells" / f"{cell}.spice")
        pairs = decoupling.PAIRS[cell]
        core = decoupling.by_hand(parts, "tt", decoupling.CORE, [pair for pair in pairs if pair != decoupling.CORE])
        print(f"  {cell}: {core * 1e12:.2f} pF VDD to VSS")
        assert core == pytest.approx(5 * lv_row, rel=1e-9)
        assert 34.0e-12 < core < 35.0e-12
    parts = decoupling.devices(ROOT / "cells" / "adbank_vss.spice")
    io = decoupling.by_hand(parts, "tt", decoupling.IO, [decoupling.CORE])
    assert io == pytest.approx(2 * cmim, rel=1e-9)


@pytest.mark.parametrize("line, pair, others, message", [
    ("XM VSS VDD VSS VSS sg13_lv_nmos w=10u l=4u", decoupling.IO, [], "gate on IOVDD over IOVSS"),
    ("XC VDD VSS cap_cmim w=10u l=10u", decoupling.IO, [], "not across IOVDD and IOVSS"),
    ("XM VSS IOVDD VSS VSS sg13_lv_nmos w=10u l=4u", decoupling.CORE, [decoupling.IO], "gate on VDD over VSS"),
    ("XM VSS VDD VSS IOVSS sg13_lv_nmos w=10u l=4u", decoupling.CORE, [decoupling.IO], "gate on VDD over VSS"),
])
def test_core_part_across_no_pair_fails(tmp_path, line, pair, others, message):
    print(f"{line} judged for {pair}")
    with pytest.raises(DecouplingError, match=message):
        decoupling.by_hand(decoupling.devices(core_schematic(tmp_path, line)), "tt", pair, others)


def test_part_of_the_other_pair_is_left_to_it(tmp_path):
    print("a VDD to VSS capacitor beside a cmim: each pair takes its own")
    path = core_schematic(tmp_path, "XM VSS VDD VSS VSS sg13_lv_nmos w=10u l=4u", "XC IOVSS IOVDD cap_cmim w=10u l=10u")
    parts = decoupling.devices(path)
    core = decoupling.by_hand(parts, "tt", decoupling.CORE, [decoupling.IO])
    io = decoupling.by_hand(parts, "tt", decoupling.IO, [decoupling.CORE])
    assert core == pytest.approx(EPSILON_OXIDE / oxide("sg13_lv_nmos", "tt") * 10e-6 * 4e-6, rel=1e-9)
    assert io == pytest.approx(1.5e-15 * 100 + 40e-18 * 40, rel=1e-9)


@pytest.mark.parametrize("pair, picofarad", [(decoupling.CORE, 10.0), (decoupling.IO, 2.0)])
def test_core_stand_in_simulated_for_each_pair(tmp_path, pair, picofarad):
    print(f"stand-in core slice: {pair[0]} to {pair[1]} through the small-signal deck")
    found = decoupling.simulated("adbank_vss", STUB_CORE, TYPICAL, tmp_path, pair)
    assert found == pytest.approx(picofarad * 1e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("share, passes", [(0.7501, True), (0.7499, False), (1.0499, True), (1.0501, False),
                                           (0.5, False), (2.0, False)])
def test_lv_band_edges(share, passes):
    print(f"lv pair simulated at {share:g} of the hand value")
    parts = [dict(name="XM", nets=["VSS", "VDD", "VSS", "VSS"], model="sg13_lv_nmos", w=1e-5, l=4e-6)]
    limits = decoupling.band(parts, decoupling.CORE)
    assert limits == decoupling.LV_BAND
    assert decoupling.band(parts, decoupling.IO) == (0.9, 1.1)
    assert decoupling.compare("adbank_vss", 10e-12, share * 10e-12, limits=limits)["passed"] == passes


@pytest.mark.parametrize("hand, simulation", [(0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12)])
def test_compare_of_a_zero_fails(hand, simulation):
    print(f"hand {hand!r}, simulated {simulation!r}")
    with pytest.raises(DecouplingError, match="can't be compared"):
        decoupling.compare("adbank_vss", hand, simulation)


def test_deck_of_an_unknown_pair_fails():
    print("deck for IOVDD to VSS")
    with pytest.raises(DecouplingError, match="no deck"):
        decoupling.deck("adbank_vss", ("IOVDD", "VSS"))
