"""Pad to rail resistance of the supply slices"""

import pytest

from adbank import supply_resistance as resistance
from adbank.supply_resistance import SupplyError

OFFSET = resistance.EXT2SPICE_OFFSET_OHM
FILLER = 20


def rnode(name, x_um, y_um):
    return f'rnode "{name}" 0 0 {round(x_um * 200)} {round(y_um * 200)} 0'


def write_case(folder, left_ohm, right_ohm, left_x=5.0, right_x=65.0, cell="adbank_dvss", netlist_offset=OFFSET,
               band_ohm=None):
    """A made-up extraction: the port at the pad centre, one node at each rail end, optionally one in the middle
    of the rail, and a dangling chain of filler nodes"""
    lines = ["scale 1000 1 0.5", rnode("label0x", 35, 35)]
    ends = []
    if left_ohm is not None:
        lines.append(rnode("label0x.n1", left_x, 88))
        ends.append(("label0x", "label0x.n1", left_ohm))
    if right_ohm is not None:
        lines.append(rnode("label0x.n2", right_x, 88))
        ends.append(("label0x", "label0x.n2", right_ohm))
    resists = list(ends)
    if band_ohm is not None:
        lines.append(rnode("label0x.n3", 35, 88))
        resists.append(("label0x", "label0x.n3", band_ohm))
    previous = "label0x"
    for index in range(FILLER):
        name = f"label0x.n{index + 10}"
        lines.append(rnode(name, 35, 36 + index))
        resists.append((previous, name, 0.01))
        previous = name
    lines += [f'resist "{a}" "{b}" {ohms}' for a, b, ohms in resists]
    res_ext = folder / "flat.res.ext"
    res_ext.write_text("\n".join(lines) + "\n")

    netlist = folder / "cell.spice"
    body = [f"Rw{index} IOVSS IOVSS__{b.replace('.', '')} {ohms + netlist_offset:.9g}" for index, (_, b, ohms) in enumerate(ends)]
    netlist.write_text("\n".join([f"* {cell}, made up", f".subckt {cell} IOVDD IOVSS VDD VSS", *body,
                                  "Cw0 IOVSS VSS 1e-15", f".ends {cell}", ""]))
    return netlist, res_ext


def run(folder, netlist, res_ext):
    return resistance.measure("adbank_dvss", netlist, res_ext, folder / "run")


# node pick

def test_pick_keeps_nodes_just_inside_the_edge_distance_and_the_rail_band():
    print("pick at 6 um from the edges on the IOVSS band")
    nodes = {
        "label0x.a": (6.0, 88), "label0x.b": (6.005, 88),
        "label0x.c": (64.0, 88), "label0x.d": (63.995, 88),
        "label0x.e": (2.0, 73.0), "label0x.f": (2.0, 72.995),
        "label0x.g": (68.0, 103.0), "label0x.h": (68.0, 103.005),
        "label1x.a": (1.0, 88),
    }
    sides = resistance.pick(nodes, "label0x", (73, 103), 6.0, 70.0)
    assert [name for name, _ in sides["left"]] == ["label0x.a", "label0x.e"]
    assert [name for name, _ in sides["right"]] == ["label0x.c", "label0x.g"]


def test_pick_clear_of_the_lanes_drops_lane_nodes():
    print("pick clear of the lanes at 4 and 66 um")
    nodes = {"label0x.a": (3.995, 88), "label0x.b": (4.0, 88), "label0x.c": (66.0, 88), "label0x.d": (66.005, 88)}
    sides = resistance.pick(nodes, "label0x", (73, 103), 6.0, 70.0, lanes=(4.0, 66.0))
    assert [name for name, _ in sides["left"]] == ["label0x.b"]
    assert [name for name, _ in sides["right"]] == ["label0x.c"]


def test_res_ext_coordinates_are_read_in_5_nm_units(tmp_path):
    print("rnode at 7000 7000 is 35 um")
    _, res_ext = write_case(tmp_path, 1.0, 2.0)
    nodes, resistors = resistance.read_res_ext(res_ext)
    assert nodes["label0x"] == pytest.approx((35.0, 35.0))
    assert nodes["label0x.n1"] == pytest.approx((5.0, 88.0))
    assert ("label0x", "label0x.n1", 1.0) in resistors


# network with a known answer

@pytest.mark.parametrize("left, right", [(1.0, 2.0), (2.0, 1.0)])
def test_known_network_gives_both_sides_and_each_side(tmp_path, left, right):
    print(f"left {left} ohm, right {right} ohm")
    netlist, res_ext = write_case(tmp_path, left, right)
    result, _ = run(tmp_path, netlist, res_ext)
    left_mohm, right_mohm = (left + OFFSET) * 1000, (right + OFFSET) * 1000
    assert result["left_mohm"] == pytest.approx(left_mohm, rel=1e-6)
    assert result["right_mohm"] == pytest.approx(right_mohm, rel=1e-6)
    assert result["pad_rail_mohm"] == pytest.approx(left_mohm * right_mohm / (left_mohm + right_mohm), rel=1e-6)
    assert result["magic_mohm"] == pytest.approx(left * right / (left + right) * 1000, rel=1e-6)


@pytest.mark.parametrize("ohms, over", [(0.2, True), (0.199, False)])
def test_limit_of_100_mohm(tmp_path, ohms, over):
    print(f"{ohms} ohm to each end")
    netlist, res_ext = write_case(tmp_path, ohms, ohms)
    result, misses = run(tmp_path, netlist, res_ext)
    print(f"pad_rail_mohm {result['pad_rail_mohm']:.3f}")
    assert any("over 100 mohm" in miss for miss in misses) == over


@pytest.mark.parametrize("missing", ["left", "right"])
def test_no_node_on_one_side_is_a_miss(tmp_path, missing):
    print(f"no node on the {missing}")
    netlist, res_ext = write_case(tmp_path, None if missing == "left" else 1.0, None if missing == "right" else 1.0)
    result, misses = run(tmp_path, netlist, res_ext)
    assert "pad_rail_mohm" not in result
    assert f"pick all finds no node of IOVSS on the {missing} side" in misses
    assert "no pad_rail_mohm" in misses


def test_node_just_past_the_edge_distance_is_not_picked(tmp_path):
    print("left node at 6.005 um")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0, left_x=6.005)
    result, misses = run(tmp_path, netlist, res_ext)
    assert "pick all finds no node of IOVSS on the left side" in misses
    assert "left_mohm" not in result and "right_mohm" in result


# hand count

def test_hand_count_of_dvss():
    print("dvss: pad, three fingers, rail")
    both = 18 * 11 / 29
    expected = 32.1 / 64.2 * 11 + 5.9 / 20 * both / 3 + 35 / 30 * both / 2
    assert sum(value for _, value in resistance.hand_count("adbank_dvss")) == pytest.approx(expected, rel=1e-9)
    one_side = expected - 35 / 30 * both / 2 + 35 / 30 * both
    assert sum(value for _, value in resistance.hand_count("adbank_dvss", sides=1)) == pytest.approx(one_side, rel=1e-9)


# dvdd's segments from the drawn layout: pad metal 2.9 to 67.1 um, opening 5 to 65 um, crossing strips
# 5 to 34 and 36 to 65 um, IOVDD rail 109 to 139 um. TopVia2 is 0.9 um on a 1.96 um pitch inside 0.5 um,
# Via3 and Via4 0.19 um on a 0.48 um pitch inside 0.05 um, TopVia1 0.42 um on a 0.84 um pitch inside 0.42 um.
LOWER = 88 / 3
BOTH_TOP = 18 * 11 / 29
DVDD = {
    # 32.1 um from the pad centre to each edge over 64.2 um, in four parallel
    "pad, TopMetal2, centre to four edges": 32.1 / 64.2 / 4 * 11,
    # ring: 32 along the bottom (63.2 um), 29 up each side (56.88 um between the corner gaps), and on top one in
    # each of the three 1 to 1.1 um gaps that the crossings' keep-outs leave
    "pad via ring, 93 TopVia2": 1100 / 93,
    # 125 by 125 cuts in 59.9 um, and 70 by 70 TopVia1 in 59.16 um
    "under the opening, 4900 TopVia1": 2200 / 4900,
    "under the opening, 15625 Via4": 9000 / 15625,
    "under the opening, 15625 Via3": 9000 / 15625,
    "pad plates, centre to top edge": 30 / 60 * LOWER * 18 / (LOWER + 18),
    "2 strips, Metal3 to Metal5": (109 - 65 + 30 / 3) / 58 * LOWER,
    # each 29 um stack holds 60 by 60 cuts and 34 by 34 TopVia1
    "into the rail, 7200 Via3": 9000 / 7200,
    "into the rail, 7200 Via4": 9000 / 7200,
    "into the rail, 2312 TopVia1": 2200 / 2312,
    "IOVDD rail to the edges": 35 / 30 * BOTH_TOP / 2,
}


def test_hand_count_of_dvdd_from_the_drawn_layout():
    print("dvdd: every segment and the total against the drawn dimensions")
    segments = resistance.hand_count("adbank_dvdd")
    for text, value in segments:
        print(f"{text}: {value:.4f} mohm")
    assert [text for text, _ in segments] == list(DVDD)
    for text, value in segments:
        assert value == pytest.approx(DVDD[text], rel=1e-9), text
    assert sum(value for _, value in segments) == pytest.approx(sum(DVDD.values()), rel=1e-9)
    assert sum(DVDD.values()) == pytest.approx(55.126, abs=5e-4)


@pytest.mark.parametrize("extracted, hand, expected", [
    (150.0, 100.0, True), (150.1, 100.0, False), (100.0, 150.0, True), (100.0, 150.1, False),
    (200.0, 100.0, False), (100.0, 200.0, False),
])
def test_agreement_within_a_factor_of_1_5(extracted, hand, expected):
    print(f"extracted {extracted}, hand {hand}")
    assert resistance.agrees(extracted, hand) == expected


def dvss_hand():
    """The hand count of adbank_dvss in all, and up to the rail"""
    segments = resistance.hand_count("adbank_dvss")
    return (sum(value for _, value in segments),
            sum(value for text, value in segments if "rail to the edges" not in text))


def ohm(mohm):
    """The .res.ext value that gives mohm in signoff's netlist"""
    return mohm / 1000 - OFFSET


@pytest.mark.parametrize("factor, agrees", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_pad_rail_against_the_hand_count(tmp_path, factor, agrees):
    hand, to_rail = dvss_hand()
    print(f"pad_rail {factor:.4f} times the hand count of {hand:.3f} mohm, the band at {to_rail:.3f} mohm")
    # ends outside the lanes, so that only the middle node lies on the band
    each = ohm(2 * hand * factor)
    netlist, res_ext = write_case(tmp_path, each, each, left_x=3.0, right_x=67.0, band_ohm=ohm(to_rail))
    result, misses = run(tmp_path, netlist, res_ext)
    print("\n".join(misses))
    assert result["pad_rail_mohm"] == pytest.approx(hand * factor, rel=1e-5)
    assert result["rail_band_mohm"] == pytest.approx(to_rail, rel=1e-5)
    assert any(miss.startswith("pad_rail_mohm") and "differ" in miss for miss in misses) is not agrees
    assert not any(miss.startswith("rail_band_mohm") for miss in misses)


@pytest.mark.parametrize("factor, agrees", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_rail_band_against_the_hand_count(tmp_path, factor, agrees):
    hand, to_rail = dvss_hand()
    print(f"rail_band {factor:.4f} times the hand count to the rail of {to_rail:.3f} mohm, pad_rail at {hand:.3f} mohm")
    each = ohm(2 * hand)
    netlist, res_ext = write_case(tmp_path, each, each, left_x=3.0, right_x=67.0, band_ohm=ohm(to_rail * factor))
    result, misses = run(tmp_path, netlist, res_ext)
    print("\n".join(misses))
    assert result["rail_band_mohm"] == pytest.approx(to_rail * factor, rel=1e-5)
    assert any(miss.startswith("rail_band_mohm") and "differ" in miss for miss in misses) is not agrees
    assert not any(miss.startswith("pad_rail_mohm") for miss in misses)


def test_agreement_of_zero_fails():
    print("zero resistance")
    with pytest.raises(SupplyError):
        resistance.agrees(0.0, 10.0)


def test_unknown_cell_has_no_hand_count():
    print("nokit_cell")
    with pytest.raises(SupplyError):
        resistance.hand_count("nokit_cell")


# broken inputs

def test_missing_res_ext_fails(tmp_path):
    print("no .res.ext")
    netlist, _ = write_case(tmp_path, 1.0, 1.0)
    with pytest.raises(SupplyError, match="no .res.ext"):
        run(tmp_path, netlist, tmp_path / "absent.res.ext")


def test_garbled_res_ext_fails(tmp_path):
    print("rnode without coordinates")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    res_ext.write_text(res_ext.read_text().replace(rnode("label0x.n1", 5, 88), 'rnode "label0x.n1" 0 0'))
    with pytest.raises(SupplyError, match="unreadable rnode"):
        run(tmp_path, netlist, res_ext)


def test_resistor_on_an_unplaced_node_fails(tmp_path):
    print("resist line on a node with no rnode")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    res_ext.write_text(res_ext.read_text() + 'resist "label0x" "label0x.n99" 1\n')
    with pytest.raises(SupplyError, match="no rnode line places"):
        run(tmp_path, netlist, res_ext)


def test_missing_netlist_fails(tmp_path):
    print("no netlist")
    _, res_ext = write_case(tmp_path, 1.0, 1.0)
    with pytest.raises(SupplyError, match="no extracted netlist"):
        run(tmp_path, tmp_path / "absent.spice", res_ext)


def test_garbled_netlist_fails(tmp_path):
    print("resistor value that is no number")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    netlist.write_text(netlist.read_text().replace("Rw0 IOVSS IOVSS__label0xn1 1.0005", "Rw0 IOVSS IOVSS__label0xn1 one"))
    with pytest.raises(SupplyError, match="unreadable resistor value"):
        run(tmp_path, netlist, res_ext)


def test_netlist_of_another_cell_fails(tmp_path):
    print("adbank_dvdd netlist given for adbank_dvss")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0, cell="adbank_dvdd")
    with pytest.raises(SupplyError, match="not adbank_dvss"):
        run(tmp_path, netlist, res_ext)


def test_netlist_node_missing_from_res_ext_fails(tmp_path):
    print("netlist node that the .res.ext lacks")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    netlist.write_text(netlist.read_text().replace("IOVSS__label0xn2", "IOVSS__label0xn777"))
    with pytest.raises(SupplyError, match="different extractions"):
        run(tmp_path, netlist, res_ext)


@pytest.mark.parametrize("offset", [OFFSET + 0.0102, OFFSET - 0.0102])
def test_netlist_values_from_another_extraction_fail(tmp_path, offset):
    print(f"netlist resistors {offset * 1000:+.1f} mohm off the .res.ext")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0, netlist_offset=offset)
    with pytest.raises(SupplyError, match="different extractions"):
        run(tmp_path, netlist, res_ext)


def test_netlist_values_just_within_the_check_pass(tmp_path):
    print("netlist resistors 9.8 mohm off the .res.ext")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0, netlist_offset=OFFSET + 0.0098)
    result, _ = run(tmp_path, netlist, res_ext)
    assert "pad_rail_mohm" in result


def test_too_few_nodes_fail(tmp_path):
    print("a .res.ext with too few nodes of the net")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    lines = [line for line in res_ext.read_text().splitlines() if not any(f"n{index}\"" in line for index in range(20, 30))]
    res_ext.write_text("\n".join(lines) + "\n")
    with pytest.raises(SupplyError, match="fewer than"):
        run(tmp_path, netlist, res_ext)


def test_one_pitch_of_a_wide_rail():
    print("one 70 um pitch of a 30 um rail on TopMetal1 (18 mohm/sq) and TopMetal2 (11 mohm/sq)")
    both = 18.0 * 11.0 / (18.0 + 11.0)
    for net in ("IOVDD", "iovss"):
        assert resistance.pitch_mohm(net) == pytest.approx(70 / 30 * both)
    assert resistance.pitch_mohm("VDD") == pytest.approx(70 / 10 * both)


def test_pitch_of_an_unknown_rail_fails():
    with pytest.raises(SupplyError, match="no rail"):
        resistance.pitch_mohm("SUB")


def test_netlist_values_with_a_scale_suffix(tmp_path):
    print("a resistor written 1m, as the extraction writes its substrate tie, and one written 1q")
    netlist, res_ext = write_case(tmp_path, 1.0, 1.0)
    text = netlist.read_text().replace("Cw0", "Rsubstrate untied_substrate 0 1m\nCw0")
    netlist.write_text(text)
    ports, resistors = resistance.read_netlist(netlist, "adbank_dvss")
    assert ("untied_substrate", "0", pytest.approx(1e-3)) in resistors
    netlist.write_text(text.replace(" 1m\n", " 1q\n"))
    with pytest.raises(SupplyError, match="unreadable resistor value"):
        resistance.read_netlist(netlist, "adbank_dvss")


# core supply slices: the lane and the rail from the drawn dimensions. Pad opening top 65 um, stack into the top
# metals 144.5 to 169.5 um, lane strips 21 + 21 + 21 um, crossing strips 19 + 21 + 16.5 um, down stack 172 to
# 194.5 um, VSS rail 200 to 210 um, VDD rail 216 to 226 um.
def lane(metals):
    return 1 / sum(1 / {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88}[m] for m in metals)


@pytest.mark.parametrize("cell, metals", [("adbank_vss", ["Metal1", "Metal2", "Metal3", "Metal4"]),
                                          ("adbank_vdd", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])])
def test_hand_count_of_the_core_lane_and_rail(cell, metals):
    print(f"{cell}: lane and rail segments against the drawn dimensions")
    segments = dict(resistance.hand_count(cell))
    for text, value in segments.items():
        print(f"{text}: {value:.4f} mohm")
    lane_text, = [text for text in segments if text.startswith("lane,")]
    assert segments[lane_text] == pytest.approx((144.5 - 65 + 25 / 3) / 63 * lane(metals), rel=1e-9)
    rail_text, = [text for text in segments if "rail, fed along its length" in text]
    assert segments[rail_text] == pytest.approx(70 / 10 * BOTH_TOP / 12, rel=1e-9)
    one_side = dict(resistance.hand_count(cell, sides=1))
    assert one_side[rail_text.replace("both edges", "one edge")] == pytest.approx(70 / 10 * BOTH_TOP / 3, rel=1e-9)


def test_hand_count_of_vdd_takes_the_two_paths_in_parallel():
    print("adbank_vdd: top metals with their stacks beside Metal2 to Metal5, between the stacks")
    segments = resistance.hand_count("adbank_vdd")
    text, value = [(text, value) for text, value in segments if text.startswith("between the stacks")][0]
    over, under = [float(found) for found in __import__("re").findall(r"\(([\d.]+) mohm\)", text)]
    assert 1 / value == pytest.approx(1 / over + 1 / under, rel=1e-2)
    assert under == pytest.approx((172 - 169.5 + 25 / 3 + 22.5 / 3) / 56.5 * lane(["Metal2", "Metal3", "Metal4", "Metal5"]), rel=1e-2)
    assert value < min(over, under)


@pytest.mark.parametrize("cell, total", [("adbank_vss", 65.77), ("adbank_vdd", 73.60)])
def test_core_counts_under_the_limit(cell, total):
    print(f"{cell}: the count that the layout was drawn to")
    found = sum(value for _, value in resistance.hand_count(cell))
    assert found == pytest.approx(total, abs=0.01)
    assert found < resistance.LIMIT_MOHM
