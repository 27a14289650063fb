"""Layout generator, frame and LEF writer"""

import subprocess
import sys

import klayout.db as db
import pytest

from adbank import lef, pcells, slice as frame_slice
from adbank.pcells import LayoutError, Mosfet, tap_ring


def test_finger_count_and_pitch():
    print("mosfet fingers")
    mos = Mosfet("sg13_hv_nmos", 30000, 450, 6)
    shapes = mos.shapes()
    gates = [box for box in shapes.boxes("GatPoly") if box.bottom < 0]
    assert len(gates) == 6
    lefts = sorted(box.left for box in gates)
    assert all(b - a == mos.pitch for a, b in zip(lefts, lefts[1:]))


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
    assert (frame_slice.WIDTH, frame_slice.HEIGHT) == (70000, 240000)
    assert frame_slice.RAILS == {
        "IOVSS": (73000, 103000), "IOVDD": (109000, 139000), "VSS": (200000, 210000), "VDD": (216000, 226000)}
    assert frame_slice.PAD_OPENING == db.Box(5000, 5000, 65000, 65000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return frame_slice.write("adbank_out_std", folder)


def test_lef_on_built_cell(built):
    print("lef of adbank_out_std")
    text = lef.write_lef(built, "adbank_out_std", "A PAD IOVDD IOVSS VDD VSS".split(), 70.0, 240.0)
    assert "SIZE 70.000 BY 240.000" in text
    assert "PIN IOVSS" in text and "PIN VSS" in text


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
