"""Layout generator, frame and LEF writer"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from adbank import cells, core, driver, frame, lef, pcells
from adbank.frame import SPACE, STUB, TRACK_PITCH
from adbank.placement import Channel, Stub, draw_device, fit, lv, pack
from adbank.pcells import LayoutError, Mosfet, tap_ring


def test_finger_count_and_pitch():
    print("mosfet fingers")
    mos = Mosfet("sg13_hv_nmos", 30000, 450, 6)
    shapes = mos.shapes()
    gates = [box for box in shapes.boxes("GatPoly") if box.bottom < 0]
    assert len(gates) == 6
    lefts = sorted(box.left for box in gates)
    assert all(b - a == mos.pitch for a, b in zip(lefts, lefts[1:]))


def test_long_drains_widen_every_second_diffusion():
    print("mosfet with 2 um drains: gates, contact columns and one Via1 row on each drain")
    plain = Mosfet("sg13_hv_nmos", 16000, 450, 4)
    long = Mosfet("sg13_hv_nmos", 16000, 450, 4, drain_length=2000)
    assert long.length == plain.length + 2 * (2000 - pcells.INNER_DIFFUSION)
    gates = sorted(box.left for box in long.shapes().boxes("GatPoly") if box.bottom < 0)
    steps = [b - a for a, b in zip(gates, gates[1:])]
    assert steps == [2000 + 450, pcells.INNER_DIFFUSION + 450, 2000 + 450]
    for index in (1, 3):
        columns = long.columns(index)
        assert len(columns) == 5
        assert columns[0] - pcells.CUT // 2 - (gates[index - 1] + 450) >= pcells.CUT_TO_GATE
        assert gates[index] - (columns[-1] + pcells.CUT // 2) >= pcells.CUT_TO_GATE
    assert long.columns(2) == [long.column_x(2)]
    shapes = long.shapes()
    strap = shapes.ports["d"]
    vias = [box for box in shapes.boxes("Via1") if strap.contains(box.center())]
    assert len(vias) > 2 * len(plain.shapes().boxes("Via1"))


def test_long_drain_needs_an_even_comb():
    print("long drain on an odd comb, or shorter than a plain one")
    with pytest.raises(LayoutError, match="even number"):
        Mosfet("sg13_hv_nmos", 3000, 450, 3, drain_length=2000)
    Mosfet("sg13_hv_nmos", 2000, 450, 2, drain_length=pcells.INNER_DIFFUSION)
    with pytest.raises(LayoutError, match="below"):
        Mosfet("sg13_hv_nmos", 2000, 450, 2, drain_length=pcells.INNER_DIFFUSION - 5)


def test_finger_just_under_minimum_fails():
    print("finger width limit")
    Mosfet("sg13_hv_nmos", 400, 450, 1)
    with pytest.raises(LayoutError):
        Mosfet("sg13_hv_nmos", 395, 450, 1)


def test_length_just_under_minimum_fails():
    print("gate length limit")
    with pytest.raises(LayoutError):
        Mosfet("sg13_hv_pmos", 1000, 395, 1)


def test_ring_closes():
    print("tap ring closure")
    ring = tap_ring(db.Box(0, 0, 10000, 8000), "ptap", 1000)
    activ = ring.region("Activ")
    assert activ.count() == 1
    assert next(activ.each()).holes() == 1
    hull = db.Region(db.Box(0, 0, 10000, 8000)) - activ
    assert (hull - db.Region(db.Box(1000, 1000, 9000, 7000))).is_empty()


def test_frame_constants():
    print("frame constants")
    assert (frame.WIDTH, frame.HEIGHT) == (70000, 240000)
    assert frame.RAILS == {
        "IOVSS": (73000, 103000), "IOVDD": (109000, 139000), "VSS": (200000, 210000), "VDD": (216000, 226000)}
    assert frame.PAD_OPENING == db.Box(5000, 5000, 65000, 65000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return cells.write("adbank_out_std", folder)


def time_stamps(path):
    """The date fields of every BGNLIB and BGNSTR record of a GDS file"""
    data = Path(path).read_bytes()
    found, offset = [], 0
    while offset + 4 <= len(data):
        length, kind = int.from_bytes(data[offset:offset + 2], "big"), data[offset + 2]
        if length < 4:
            raise ValueError(f"{path}: record of {length} bytes at {offset}")
        if kind in (0x01, 0x05):
            found.append(data[offset + 4:offset + length])
        offset += length
    return found


def test_gds_has_no_time_stamps(built):
    print("gds of adbank_out_std: library and cell dates")
    stamps = time_stamps(built)
    assert len(stamps) >= 2
    assert all(stamp == bytes(24) for stamp in stamps)


def test_two_builds_give_equal_bytes(built, tmp_path):
    print("gds of adbank_out_std, built twice")
    assert cells.write("adbank_out_std", tmp_path).read_bytes() == built.read_bytes()


def test_time_stamp_reader_sees_a_date(tmp_path):
    print("gds written with KLayout's default options")
    layout = db.Layout()
    layout.create_cell("dated")
    layout.write(str(tmp_path / "dated.gds"))
    assert any(stamp != bytes(24) for stamp in time_stamps(tmp_path / "dated.gds"))


def test_lef_on_built_cell(built):
    print("lef of adbank_out_std")
    text = lef.write_lef(built, "adbank_out_std", "A PAD IOVDD IOVSS VDD VSS".split(), 70.0, 240.0)
    assert "SIZE 70.000 BY 240.000" in text
    assert "PIN IOVSS" in text and "PIN VSS" in text


@pytest.mark.parametrize("ports, direction", [
    ("A PAD IOVDD IOVSS VDD VSS", "OUTPUT"),
    ("A EN PAD IOVDD IOVSS VDD VSS", "OUTPUT"),
    ("PAD Y IOVDD IOVSS VDD VSS", "INPUT"),
    ("A EN PAD Y IOVDD IOVSS VDD VSS", "INOUT"),
])
def test_pad_direction_follows_the_core_side(ports, direction):
    print(f"PAD direction with ports {ports}")
    assert lef.pad_direction(ports.split()) == direction


def test_lef_of_the_input_slice_reads_pad(tmp_path):
    print("lef of adbank_in: PAD an input, Y an output")
    path = cells.write("adbank_in", tmp_path)
    text = lef.write_lef(path, "adbank_in", "PAD Y IOVDD IOVSS VDD VSS".split(), 70.0, 240.0)
    assert "CLASS PAD INPUT ;" in text
    assert "PIN PAD\n    DIRECTION INPUT ;" in text and "PIN Y\n    DIRECTION OUTPUT ;" in text


def test_lef_missing_layout_fails(tmp_path):
    print("lef of a missing layout")
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_lef(tmp_path / "none.gds", "adbank_out_std", ["A"], 70.0, 240.0)


def test_lef_garbled_layout_fails(tmp_path):
    print("lef of a garbled layout")
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(lef.LefError):
        lef.write_lef(path, "adbank_out_std", ["A"], 70.0, 240.0)


def test_lef_missing_port_fails(built):
    print("lef with a port that has no label")
    with pytest.raises(lef.LefError, match="no labelled pin"):
        lef.write_lef(built, "adbank_out_std", ["A", "EN"], 70.0, 240.0)


def test_lef_frame_just_too_small_fails(built):
    print("lef frame limit")
    with pytest.raises(lef.LefError, match="exceeds"):
        lef.write_lef(built, "adbank_out_std", "A PAD IOVDD IOVSS VDD VSS".split(), 69.99, 240.0)


def test_same_net_stubs_meet_only_when_centred():
    print("same-net stubs in a channel")
    channel = Channel(["x", "y"], 0)
    channel.add(Stub("x", 10000, -2000, "below"))
    apart = STUB + SPACE
    assert not channel.conflicts(Stub("x", 10000, -2000, "below"))
    assert not channel.conflicts(Stub("x", 10000 + apart, -2000, "below"))
    assert channel.conflicts(Stub("x", 10000 + apart - 10, -2000, "below"))
    assert channel.conflicts(Stub("x", 10000 - apart + 10, -2000, "below"))
    assert channel.conflicts(Stub("y", 10000 + apart - 10, -2000, "below"))


def test_free_track_spaces_the_nets_beside_it():
    print("a channel with two free tracks between uh and ul")
    channel = Channel(["uh", None, None, "ul"], 0)
    assert channel.tracks == {"uh": TRACK_PITCH // 2, "ul": TRACK_PITCH // 2 + 3 * TRACK_PITCH}
    assert channel.top == 4 * TRACK_PITCH
    with pytest.raises(LayoutError, match="no track"):
        channel.add(Stub(None, 10000, -2000, "below"))


def test_shifter_groups_apart_in_every_channel():
    print("rising and falling shifter nets split by quiet nets or at least 3 um of channel")
    rising, falling = {"uh", "dh", "pd1", "pu1", "ab", "ub", "db", "A"}, {"ul", "dl", "gn", "gp", "an", "un", "dn"}
    quiet = {"keep", "IOVSS", "VDD", "nand_mid", "nor_mid", "enb", "EN"}
    for nets in (driver.IO_NETS, core.buffer().nets, core.enable().nets):
        shifters = {net: index for index, net in enumerate(nets) if net in ("ul", "uh", "dl", "dh")}
        for low, high in (("uh", "ul"), ("dh", "dl")):
            between = nets[min(shifters[low], shifters[high]) + 1:max(shifters[low], shifters[high])]
            apart = abs(shifters[low] - shifters[high]) * TRACK_PITCH - STUB
            assert quiet & set(between) or apart >= 3000, nets
        for first, second in zip(nets, nets[1:]):
            assert not ({first, second} <= rising | falling and ({first, second} & rising) and ({first, second} & falling)), nets
    riser = driver.RISER_X
    assert min(riser["uh"], riser["dh"]) - max(riser["ul"], riser["dl"]) >= 3000


def test_fixed_place_left_of_the_row_fails():
    print("fixed place behind the row's end")
    devices = [lv("first", "p", 2, 0.13, "A", "y"), lv("second", "p", 2, 0.13, "EN", "z")]
    channel = Channel(["A", "EN", "y", "z"], 0)
    xs = fit(devices, channel, 10000, 5000, "above")
    second = xs[1]
    assert fit(devices, Channel(["A", "EN", "y", "z"], 0), 10000, 5000, "above", {"second": second})[1] == second
    with pytest.raises(LayoutError, match="left of the row"):
        fit(devices, Channel(["A", "EN", "y", "z"], 0), 10000, 5000, "above", {"second": second - 10})


def test_stacked_device_gets_a_source_landing():
    print("source landing of a stacked device")
    canvas = pcells.Canvas("stack")
    device = lv("upper", "n", 2, 0.13, "A", "out", source="mid")
    placed = draw_device(canvas, device, 5000, 0, False)
    nets = [net for net, _, _ in placed["roots"]]
    assert nets == ["A", "out", "mid"]
    source_x = [x for net, x, _ in placed["roots"] if net == "mid"][0]
    gate_x = [x for net, x, _ in placed["roots"] if net == "A"][0]
    assert gate_x - source_x >= STUB + SPACE
    assert pack([device, device], 0)[0] == device.lead > 0


def labels_of(path):
    """Every text label of a layout's top cell, by name"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = shape.bbox()
    return labels


@pytest.fixture(scope="module")
def tri_built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return cells.write("adbank_tri_std", folder)


def test_tri_std_pins_on_their_sites(tri_built):
    print("adbank_tri_std pin sites")
    labels = labels_of(tri_built)
    assert set(labels) >= {"A", "EN", "PAD", "IOVDD", "IOVSS", "VDD", "VSS"}
    assert 34700 <= labels["EN"].center().x <= 35300 and labels["EN"].center().y >= 238000
    assert 17200 <= labels["A"].center().x <= 17800 and labels["A"].center().y >= 238000


def test_in_pins_on_their_sites(tmp_path):
    print("adbank_in pin sites")
    labels = labels_of(cells.write("adbank_in", tmp_path))
    assert set(labels) >= {"Y", "PAD", "IOVDD", "IOVSS", "VDD", "VSS"}
    assert "A" not in labels and "EN" not in labels
    assert 52200 <= labels["Y"].center().x <= 52800 and labels["Y"].center().y >= 238000
