"""Driver and core supply slices"""

import klayout.db as db
import pytest

from adbank import cells, frame, lef, supply
from adbank.frame import PAD_METAL, PAD_OPENING, RAILS
from adbank.layers import LAYERS
from adbank.pcells import Canvas, LayoutError, bond_pad

SUPPLY_PORTS = "IOVDD IOVSS VDD VSS".split()


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def count(layout, cell, name, area=None):
    shapes = region(layout, cell, name)
    if area is not None:
        shapes = shapes & db.Region(area)
    return shapes.count()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = {}
    for name in ("adbank_dvss", "adbank_dvdd", "adbank_vss", "adbank_vdd"):
        print(f"building {name}")
        path = cells.write(name, folder)
        layout = db.Layout()
        layout.read(str(path))
        result[name] = (path, layout, layout.cell(name))
    return result


@pytest.mark.parametrize("name", ["adbank_dvss", "adbank_dvdd", "adbank_vss", "adbank_vdd"])
def test_rails_pad_and_boundary_at_frame_positions(built, name):
    print(f"{name} rails, pad and boundary")
    _, layout, cell = built[name]
    for net, (low, high) in RAILS.items():
        band = db.Region(db.Box(0, low, frame.WIDTH, high))
        for metal in ("TopMetal1", "TopMetal2"):
            assert (band - region(layout, cell, metal)).is_empty(), f"{net} rail on {metal}"
        assert count(layout, cell, "TopVia2", db.Box(0, low, frame.WIDTH, high)) > 100
    assert (db.Region(PAD_METAL) - region(layout, cell, "TopMetal2")).is_empty()
    assert (region(layout, cell, "Passiv") ^ db.Region(PAD_OPENING)).is_empty()
    assert (region(layout, cell, "dfpad") ^ db.Region(PAD_METAL)).is_empty()
    assert (region(layout, cell, "prBoundary") ^ db.Region(db.Box(0, 0, 70000, 240000))).is_empty()


@pytest.mark.parametrize("name", ["adbank_dvss", "adbank_dvdd", "adbank_vss", "adbank_vdd"])
def test_nothing_outside_the_frame(built, name):
    print(f"{name} inside its frame")
    _, _, cell = built[name]
    assert db.Box(0, 0, frame.WIDTH, frame.HEIGHT).contains(cell.bbox().p1)
    assert db.Box(0, 0, frame.WIDTH, frame.HEIGHT).contains(cell.bbox().p2)


def test_shape_just_outside_the_frame_fails(monkeypatch, tmp_path):
    print("a shape 5 nm past the top edge")

    def spilled():
        canvas = cells.driver_ground()
        canvas.add("Metal1", db.Box(10000, 239000, 11000, 240005))
        return canvas

    monkeypatch.setitem(cells.CELLS, "adbank_dvss", spilled)
    with pytest.raises(LayoutError, match="spills"):
        cells.write("adbank_dvss", tmp_path)


def test_dvss_pad_runs_into_the_iovss_rail(built):
    print("adbank_dvss pad exit on TopMetal2 and TopMetal1")
    _, layout, cell = built["adbank_dvss"]
    exit_band = db.Box(PAD_METAL.left, PAD_METAL.top, PAD_METAL.right, RAILS["IOVSS"][0])
    for metal in ("TopMetal2", "TopMetal1"):
        pieces = region(layout, cell, metal)
        joined = [polygon for polygon in pieces.each() if polygon.bbox().contains(PAD_METAL.center())]
        assert len(joined) == 1 and joined[0].bbox().top >= RAILS["IOVSS"][1]
        assert (db.Region(exit_band) & pieces).count() == supply.EXIT_FINGERS
    assert count(layout, cell, "TopVia2", exit_band) == supply.EXIT_FINGERS * 3 * 10
    ring = db.Region(PAD_METAL) - db.Region(PAD_OPENING)
    assert count(layout, cell, "TopVia2", PAD_METAL) == (ring & region(layout, cell, "TopVia2")).count() > 100


def test_dvdd_pad_crosses_under_the_iovss_rail(built):
    print("adbank_dvdd pad to the IOVDD rail on Metal3 to Metal5")
    _, layout, cell = built["adbank_dvdd"]

    # no TopMetal2 or TopMetal1 leaves the pad
    gap = db.Box(0, PAD_METAL.top, frame.WIDTH, RAILS["IOVSS"][0])
    for metal in ("TopMetal2", "TopMetal1"):
        assert (region(layout, cell, metal) & db.Region(gap)).is_empty()

    # check the vias down from the pad and up into IOVDD
    assert count(layout, cell, "TopVia2", PAD_METAL) > 80
    assert count(layout, cell, "TopVia2", PAD_OPENING) == 0
    for via in ("TopVia1", "Via4", "Via3"):
        assert count(layout, cell, via, PAD_OPENING) > 1000
        low, high = RAILS["IOVDD"]
        for left, right in supply.CROSSING_X:
            assert count(layout, cell, via, db.Box(left, low, right, high)) > 400
        assert count(layout, cell, via, db.Box(5000, RAILS["IOVSS"][0], 65000, RAILS["IOVSS"][1])) == 0

    # check that each strip runs unbroken from the pad to the IOVDD rail
    for metal in ("Metal3", "Metal4", "Metal5"):
        for left, right in supply.CROSSING_X:
            path = db.Region(db.Box(left, PAD_OPENING.top, right, RAILS["IOVDD"][1]))
            assert (path - region(layout, cell, metal)).is_empty()


def test_dvdd_pad_ring_stays_off_the_crossing(built):
    print("adbank_dvdd TopVia2 ring clear of the Metal5 exit")
    _, layout, cell = built["adbank_dvdd"]
    vias = region(layout, cell, "TopVia2") & db.Region(PAD_METAL)
    metal5 = region(layout, cell, "Metal5") & db.Region(PAD_METAL)
    assert (vias & metal5).is_empty()
    assert not vias.is_empty()


@pytest.mark.parametrize("name, plates", [("adbank_dvss", 2), ("adbank_dvdd", 2)])
def test_decoupling_drawn(built, name, plates):
    print(f"{name} decoupling rows and MIM plates")
    _, layout, cell = built[name]
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    assert gates.count() == supply.CAP_ROWS * supply.CAP_FINGERS
    assert gates.area() == supply.CAP_ROWS * supply.CAP_FINGERS * supply.CAP_FINGER * supply.CAP_LENGTH
    assert count(layout, cell, "MIM") == plates
    assert (region(layout, cell, "MIM") & db.Region(PAD_METAL)).is_empty()
    assert (gates & db.Region(PAD_METAL)).is_empty()


def test_rows_just_past_the_top_fail(monkeypatch):
    print("decoupling rows: eleven fit, twelve do not")
    supply.cap_rows(Canvas("rows"))
    monkeypatch.setattr(supply, "CAP_ROWS", supply.CAP_ROWS + 1)
    with pytest.raises(LayoutError, match="top of the slice"):
        supply.cap_rows(Canvas("rows"))


def test_drain_strap_just_into_the_lane_fails(monkeypatch):
    print("decoupling drain strap against the IOVDD lane")
    canvas = Canvas("row")
    supply.cap_row(canvas, 100000)
    strap_right = max(box.right for name, box in canvas.items if name == "Metal2" and box.height() == 290
                      and box.right < supply.LANES["IOVDD"][0])
    limit = supply.LANES["IOVDD"][0] - 2 * 240
    monkeypatch.setattr(supply, "DEVICE_X", supply.DEVICE_X + limit - strap_right)
    supply.cap_row(Canvas("row"), 100000)
    monkeypatch.setattr(supply, "DEVICE_X", supply.DEVICE_X + 5)
    with pytest.raises(LayoutError, match="IOVDD lane"):
        supply.cap_row(Canvas("row"), 100000)


@pytest.mark.parametrize("net", ["VSS", "", "iovss", None])
def test_plate_under_a_bad_rail_fails(net):
    print(f"MIM plate under rail {net!r}")
    with pytest.raises((KeyError, LayoutError)):
        supply.mim_plate(Canvas("plate"), net)


def test_unknown_cell_fails(tmp_path):
    print("no generator for adbank_nokit")
    with pytest.raises(LayoutError, match="no generator"):
        cells.write("adbank_nokit", tmp_path)


def test_pad_ring_keeps_out():
    print("pad via ring around a keep-out")
    keep_out = db.Region(db.Box(20000, 64000, 40000, 68000))
    pad = bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal1", keep_out=keep_out)
    vias = db.Region()
    for box in pad.boxes("TopVia2"):
        vias.insert(box)
    assert (vias & keep_out).is_empty()
    whole = bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal1")
    assert len(whole.boxes("TopVia2")) > len(pad.boxes("TopVia2")) > 100


@pytest.mark.parametrize("name, net", [("adbank_dvss", "IOVSS"), ("adbank_dvdd", "IOVDD"), ("adbank_vss", "VSS"),
                                       ("adbank_vdd", "VDD")])
def test_supply_lef_pins(built, name, net):
    print(f"{name} LEF: pad on {net}, rails as supply pins")
    path, _, _ = built[name]
    text = lef.write_lef(path, name, SUPPLY_PORTS, 70.0, 240.0)
    assert "CLASS PAD POWER ;" in text
    assert "PIN PAD" not in text
    pin = text.split(f"  PIN {net}\n")[1].split(f"  END {net}\n")[0]
    assert "RECT 2.900 2.900 67.100 67.100 ;" in pin
    assert "USE GROUND" in pin if net in ("IOVSS", "VSS") else "USE POWER" in pin
    for rail_net in SUPPLY_PORTS:
        low, high = RAILS[rail_net]
        assert f"RECT 0.000 {low / 1000:.3f} 70.000 {high / 1000:.3f} ;" in text


@pytest.mark.parametrize("ports, subtype", [
    ("IOVDD IOVSS VDD VSS", "POWER"),
    ("PAD Y IOVDD IOVSS VDD VSS", "INPUT"),
    ("A PAD IOVDD IOVSS VDD VSS", "OUTPUT"),
])
def test_pad_class(ports, subtype):
    print(f"CLASS PAD of ports {ports}")
    assert lef.pad_class(ports.split()) == subtype


# core supply slices

def pad_net_region(layout, cell, metal, start):
    """The piece of metal on the layer that holds the point start"""
    for piece in region(layout, cell, metal).each():
        if piece.inside(start):
            return db.Region(piece)
    return db.Region()


@pytest.mark.parametrize("name, lane_top", [("adbank_vss", "Metal4"), ("adbank_vdd", "Metal5")])
def test_core_lane_crosses_under_both_wide_rails(built, name, lane_top):
    print(f"{name}: lane on Metal1 to {lane_top} from the pad past the IOVDD rail, no top metal of the pad there")
    _, layout, cell = built[name]
    lane = db.Region(db.Box(supply.CORE_LANE[0][0], supply.CORE_LANE_Y[0], supply.CORE_LANE[-1][1], supply.CORE_LANE_Y[1]))
    metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    for metal in metals[: metals.index(lane_top) + 1]:
        drawn = region(layout, cell, metal) & db.Region(db.Box(0, RAILS["IOVSS"][0], frame.WIDTH, RAILS["IOVDD"][1]))
        strips = sum(right - left for left, right in supply.CORE_LANE)
        assert (drawn & lane).area() >= strips * (RAILS["IOVDD"][1] - RAILS["IOVSS"][0]), metal
    start = db.Point(35000, 35000)
    pad_top = pad_net_region(layout, cell, "TopMetal1", start)
    assert (pad_top & db.Region(db.Box(0, RAILS["IOVSS"][0], frame.WIDTH, RAILS["IOVDD"][1]))).is_empty()


@pytest.mark.parametrize("name", ["adbank_vss", "adbank_vdd"])
def test_core_strips_stay_under_30_um(built, name):
    print(f"{name}: every lane and top-metal strip at most 30 um wide")
    for left, right in supply.CORE_LANE + supply.CORE_TOP + supply.CORE_CROSS:
        assert right - left <= 30000
    for (_, right), (left, _) in zip(supply.CORE_TOP, supply.CORE_TOP[1:]):
        assert left - right >= 5000


def test_core_top_metals_reach_their_rails(built):
    print("adbank_vss: both top metals from 5 um over the IOVDD rail into the VSS rail; adbank_vdd: into a plate over VDD")
    _, layout, cell = built["adbank_vss"]
    for metal in ("TopMetal1", "TopMetal2"):
        for left, right in supply.CORE_TOP:
            strip = db.Region(db.Box(left, RAILS["IOVDD"][1] + 5000, right, RAILS["VSS"][0]))
            assert (strip - region(layout, cell, metal)).is_empty(), metal
    _, layout, cell = built["adbank_vdd"]
    plate = db.Region(db.Box(supply.CORE_CROSS[0][0], RAILS["VDD"][0], supply.CORE_CROSS[-1][1], supply.CORE_PLATE_Y[1]))
    for metal in ("TopMetal1", "TopMetal2"):
        assert (plate - region(layout, cell, metal)).is_empty(), metal
        gap = region(layout, cell, metal) & db.Region(db.Box(0, supply.CORE_TOP_Y["VDD"][1], frame.WIDTH, RAILS["VSS"][0]))
        assert gap.is_empty(), f"{metal} within 5 um under the VSS rail"


@pytest.mark.parametrize("name, mim", [("adbank_vss", 2), ("adbank_vdd", 0)])
def test_core_decoupling_drawn(built, name, mim):
    print(f"{name}: five rows of fourteen lv fingers in nBuLay, {mim} cmim")
    _, layout, cell = built[name]
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    rows = supply.CORE_CAP_ROWS * supply.CORE_CAP_FINGERS
    assert gates.count() == rows
    assert gates.area() == rows * supply.CORE_CAP_FINGER * supply.CORE_CAP_LENGTH
    assert (gates - region(layout, cell, "nBuLay")).is_empty()
    assert (gates & region(layout, cell, "ThickGateOx")).is_empty()
    assert count(layout, cell, "MIM") == mim
    if name == "adbank_vss":
        assert (region(layout, cell, "Metal2") & gates).is_empty()


def test_core_capacitor_needs_no_metal2():
    print("lv capacitor: source and drain joined on Metal1, nothing on Metal2 or Via1")
    device, shapes = supply.cap_device()
    assert not shapes.boxes("Metal2") and not shapes.boxes("Via1")
    metal1 = shapes.region("Metal1")
    activ = db.Region(shapes.ports["activ"])
    bar = shapes.ports["s"]
    joined = [piece for piece in metal1.each() if piece.bbox().contains(bar.p1)]
    assert len(joined) == 1
    for index in range(device.nf + 1):
        for x in device.columns(index):
            assert joined[0].bbox().left <= x <= joined[0].bbox().right
    assert device.nf % 2 == 0


def test_core_rows_just_past_the_region_fail(monkeypatch):
    print("core decoupling rows: five fit, six do not")
    supply.core_caps(Canvas("rows"))
    monkeypatch.setattr(supply, "CORE_CAP_ROWS", supply.CORE_CAP_ROWS + 1)
    with pytest.raises(LayoutError, match="past the isolated region"):
        supply.core_caps(Canvas("rows"))


def test_core_capacitor_into_the_spine_fails(monkeypatch):
    print("core decoupling capacitor moved right until it reaches the ptap spine")
    canvas = Canvas("rows")
    supply.core_caps(canvas)
    ptap = db.Region([box for name, box in canvas.items if name == "pSD"]).merged()
    spine_left = max(box.left for name, box in canvas.items
                     if name == "Activ" and box.width() == supply.CORE_SPINE and ptap.interacting(db.Region(box)).count())
    device, _ = supply.cap_device()
    room = spine_left - 1000 - (supply.CORE_CAP_X + device.length)
    monkeypatch.setattr(supply, "CORE_CAP_X", supply.CORE_CAP_X + room)
    supply.core_caps(Canvas("rows"))
    monkeypatch.setattr(supply, "CORE_CAP_X", supply.CORE_CAP_X + 5)
    with pytest.raises(LayoutError, match="ptap spine"):
        supply.core_caps(Canvas("rows"))


@pytest.mark.parametrize("net", ["IOVSS", "IOVDD", "", "vss"])
def test_core_pad_of_another_net_fails(net):
    print(f"core pad for {net!r}")
    with pytest.raises(LayoutError, match="no core supply pad"):
        supply.core_pad(Canvas("pad"), net)


@pytest.mark.parametrize("uppers, lowers, least, expected", [
    ([(0, 10000)], [(5000, 20000)], 2000, [(5000, 10000)]),
    ([(0, 10000)], [(8000, 20000)], 2000, [(8000, 10000)]),
    ([(0, 10000)], [(8005, 20000)], 2000, []),
    ([(5000, 20000)], [(0, 10000)], 2000, [(5000, 10000)]),
    ([(0, 10000), (20000, 30000)], [(5000, 25000)], 2000, [(5000, 10000), (20000, 25000)]),
])
def test_overlaps_of_strips(uppers, lowers, least, expected):
    print(f"overlaps of {uppers} over {lowers}")
    found = supply.overlaps(uppers, lowers, 0, 1000, least)
    assert [(area.left, area.right) for area in found] == expected
