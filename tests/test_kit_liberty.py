"""Liberty delay tables of the kit's and adbank's cells"""

import os
from pathlib import Path

import pytest

from adbank import kit_liberty
from adbank.kit_liberty import LibertyReadError

CASES = Path(__file__).resolve().parent / "cases"
GRID = CASES / "kit_grid.lib"
SWAPPED = CASES / "kit_swapped.lib"
GARBLED = CASES / "kit_garbled.lib"
KIT_TT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_io", "lib",
              "sg13g2_io_typ_1p2V_3p3V_25C.lib")


def refused(path, cell, pin="pad", related="c2p", slew=0.5, load=5.0):
    with pytest.raises(LibertyReadError) as caught:
        kit_liberty.delays(path, cell, pin, related, slew, load)
    print(f"  refused: {caught.value}")
    return str(caught.value)


def test_grid_point_reads_back_exactly():
    print("kit_grid case_out at 0.5 ns and 5 pF, a point of the per-table indices")
    found = kit_liberty.delays(GRID, "case_out", "pad", "c2p", 0.5, 5.0)
    assert found == {"tplh": 2.4, "tphl": 1.9}


def test_table_corner_is_inside():
    print("kit_grid case_out at the largest slew and load")
    assert kit_liberty.delays(GRID, "case_out", "pad", "c2p", 1.0, 10.0) == {"tplh": 5.2, "tphl": 4.7}


def test_midpoint_is_the_mean_of_four_points():
    print("kit_grid case_out halfway between 0.5 and 1 ns and between 5 and 10 pF")
    found = kit_liberty.delays(GRID, "case_out", "pad", "c2p", 0.75, 7.5)
    assert found["tplh"] == pytest.approx((2.4 + 4.4 + 3.0 + 5.2) / 4)
    assert found["tphl"] == pytest.approx((1.9 + 3.9 + 2.5 + 4.7) / 4)


def test_weights_follow_their_axes():
    print("kit_grid case_out at 0.3 ns (half a step) and 2 pF (a quarter step)")
    found = kit_liberty.delays(GRID, "case_out", "pad", "c2p", 0.3, 2.0)
    rise = ((1.0 + 0.25 * (2.0 - 1.0)) + (1.2 + 0.25 * (2.4 - 1.2))) / 2
    fall = ((0.5 + 0.25 * (1.5 - 0.5)) + (0.7 + 0.25 * (1.9 - 0.7))) / 2
    assert found["tplh"] == pytest.approx(rise)
    assert found["tphl"] == pytest.approx(fall)


def test_range_comes_from_the_table_indices():
    print("kit_grid case_out range from its own indices, not the template's")
    assert kit_liberty.table_range(GRID, "case_out", "pad", "c2p") == {"load_pf": (1.0, 10.0), "slew_ns": (0.1, 1.0)}


@pytest.mark.parametrize("load", [0.5, 12.0])
def test_load_outside_is_refused(load):
    print(f"kit_grid case_out at {load} pF, outside 1 to 10 pF")
    assert f"load {load:g} pF" in refused(GRID, "case_out", load=load)


@pytest.mark.parametrize("slew", [0.05, 1.5])
def test_slew_outside_is_refused(slew):
    print(f"kit_grid case_out at {slew} ns, outside 0.1 to 1 ns")
    assert f"slew {slew:g} ns" in refused(GRID, "case_out", slew=slew)


def test_load_first_template_in_ps_and_ff():
    print("kit_swapped: index_1 is the load in fF, values in ps")
    assert kit_liberty.table_range(SWAPPED, "case_out", "pad", "c2p") == {"load_pf": (1.0, 10.0),
                                                                          "slew_ns": (0.1, 0.5)}
    found = kit_liberty.delays(SWAPPED, "case_out", "pad", "c2p", 0.5, 5.0)
    assert found == pytest.approx({"tplh": 2.4, "tphl": 1.9})
    found = kit_liberty.delays(SWAPPED, "case_out", "pad", "c2p", 0.3, 7.5)
    assert found == pytest.approx({"tplh": (2.0 + 2.4 + 4.0 + 4.4) / 4, "tphl": (1.5 + 1.9 + 3.5 + 3.9) / 4})

    print("kit_swapped: 0.3 pF would be inside only with the axes swapped")
    assert "load 0.3 pF" in refused(SWAPPED, "case_out", slew=0.3, load=0.3)


def test_combinational_arc_beside_three_state_arcs():
    print("kit_grid case_tri: c2p arc without timing_type, c2p_en arcs three-state only")
    found = kit_liberty.delays(GRID, "case_tri", "pad", "c2p", 0.75, 7.5)
    assert found == pytest.approx({"tplh": 3.75, "tphl": 3.25})
    assert "only three_state_enable" in refused(GRID, "case_tri", related="c2p_en")


def test_missing_file_is_refused(tmp_path):
    print("a file that is not there")
    assert "no Liberty file" in refused(tmp_path / "nokit.lib", "case_out")


def test_missing_cell_pin_and_arc_are_refused():
    print("kit_grid: no cell nokit_out, no pin y, no arc from b")
    assert "no cell nokit_out" in refused(GRID, "nokit_out")
    assert "no pin y" in refused(GRID, "case_out", pin="y")
    assert "no combinational arc from b" in refused(GRID, "case_out", related="b")
    with pytest.raises(LibertyReadError):
        kit_liberty.table_range(GRID, "case_out", "pad", "b")


def test_garbled_tables_are_refused():
    print("kit_garbled: short row, bad number, missing cell_fall, unknown axis, falling index")
    assert "5 values in 2 rows" in refused(GARBLED, "short_row")
    assert "'2..5' is not a number" in refused(GARBLED, "bad_number")
    assert "no cell_fall table" in refused(GARBLED, "no_fall")
    assert "output_net_length" in refused(GARBLED, "unknown_axis")
    assert "index_2" in refused(GARBLED, "unsorted_index")


def test_unclosed_file_is_refused(tmp_path):
    print("kit_grid cut short before its last brace")
    path = tmp_path / "kit_cut.lib"
    path.write_text(GRID.read_text().rstrip()[:-1])
    assert "unreadable Liberty" in refused(path, "case_out")


def test_kit_out4ma_at_tt():
    print(f"sg13g2_IOPadOut4mA pad from c2p in {KIT_TT}")
    assert KIT_TT.is_file(), f"no kit Liberty {KIT_TT}; set PDK_ROOT to the IHP SG13G2 install"
    span = kit_liberty.table_range(KIT_TT, "sg13g2_IOPadOut4mA", "pad", "c2p")
    print(f"  range {span}")
    low, high = span["load_pf"]
    assert low < 10.0 <= high
    slew = span["slew_ns"][0]
    assert 0 < slew < span["slew_ns"][1]

    found = kit_liberty.delays(KIT_TT, "sg13g2_IOPadOut4mA", "pad", "c2p", slew, 10.0)
    light = kit_liberty.delays(KIT_TT, "sg13g2_IOPadOut4mA", "pad", "c2p", slew, low)
    print(f"  at 10 pF {found}, at {low:g} pF {light}")
    assert found["tplh"] != found["tphl"]
    for edge in ("tplh", "tphl"):
        assert light[edge] < found[edge] < 20.0
