"""Driver supply slices"""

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
    for name in ("adbank_dvss", "adbank_dvdd"):
        print(f"building {name}")
        path = cells.write(name, folder)
        layout = db.Layout()
        layout.read(str(path))
        result[name] = (path, layout, layout.cell(name))
    return result


@pytest.mark.parametrize("name", ["adbank_dvss", "adbank_dvdd"])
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


@pytest.mark.parametrize("name", ["adbank_dvss", "adbank_dvdd"])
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


@pytest.mark.parametrize("name, net", [("adbank_dvss", "IOVSS"), ("adbank_dvdd", "IOVDD")])
def test_supply_lef_pins(built, name, net):
    print(f"{name} LEF: pad on {net}, rails as supply pins")
    path, _, _ = built[name]
    text = lef.write_lef(path, name, SUPPLY_PORTS, 70.0, 240.0)
    assert "CLASS PAD POWER ;" in text
    assert "PIN PAD" not in text
    pin = text.split(f"  PIN {net}\n")[1].split(f"  END {net}\n")[0]
    assert "RECT 2.900 2.900 67.100 67.100 ;" in pin
    assert "USE GROUND" in pin if net == "IOVSS" else "USE POWER" in pin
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
