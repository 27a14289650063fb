"""Resistor, clamp and MIM capacitor PCells"""

import klayout.db as db
import pytest

from adbank.devices import Clamp, Cmim, Rppd
from adbank.layers import LAYERS, RULES
from adbank.pcells import Canvas, LayoutError


def covered(shapes, layer, box):
    return (db.Region(box) - shapes.region(layer)).is_empty()


def test_rppd_ports_and_layers():
    print("rppd ports and layers")
    shapes = Rppd(2000, 3600).shapes()
    assert set(shapes.ports) >= {"plus", "minus"}
    for name in ("plus", "minus"):
        assert shapes.ports[name] in shapes.boxes("Metal1")
    body = shapes.ports["body"]
    assert (body.width(), body.height()) == (2000, 3600)
    salblock = shapes.region("SalBlock").bbox()
    assert (salblock.bottom, salblock.top) == (body.bottom, body.top)

    # check that pSD and EXTBlock reach past all of the poly
    poly = shapes.bbox(["GatPoly", "PolyRes"])
    for layer in ("pSD", "EXTBlock"):
        assert covered(shapes, layer, poly.enlarged(RULES["Rppd.b"], RULES["Rppd.b"]))

    # check that each head has the same contact row, exactly Rppd.c from the SalBlock
    cuts = shapes.boxes("Cont")
    below = [box for box in cuts if box.top <= body.bottom]
    above = [box for box in cuts if box.bottom >= body.top]
    assert len(below) == len(above) == len(cuts) // 2 > 0
    assert {body.bottom - box.top for box in below} == {RULES["Rppd.c"]}
    assert {box.bottom - body.top for box in above} == {RULES["Rppd.c"]}


CLAMP = dict(w=16000, l=450, nf=2, drain_length=2000)


def drain_junction(shapes):
    """The diffusion piece under the drain strap, between the gates"""
    diffusion = shapes.region("Activ") - shapes.region("GatPoly")
    centre = shapes.ports["drain"].center()
    pieces = [piece for piece in diffusion.each() if piece.inside(centre)]
    assert len(pieces) == 1
    return pieces[0]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clamp_drain_matches_the_antenna_diode(polarity):
    print(f"{polarity} clamp: drain junction of 16 um2 with a 20 um perimeter")
    shapes = Clamp(polarity, **{**CLAMP, "l": 450 if polarity == "n" else 400}).shapes()
    junction = drain_junction(shapes)
    assert junction.area() == 16_000_000
    assert junction.perimeter() == 20_000
    assert shapes.ports["drain"] in shapes.boxes("Metal2")
    assert covered(shapes, "Metal1", shapes.ports["ring"])
    assert covered(shapes, "ThickGateOx", shapes.ports["activ"])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clamp_implants_and_well(polarity):
    print(f"{polarity} clamp implants and well")
    shapes = Clamp(polarity, **CLAMP).shapes()
    device = db.Region(shapes.ports["activ"])
    ring = shapes.region("Activ") - device
    if polarity == "p":
        assert covered(shapes, "NWell", shapes.ports["outline"])
        assert (device - shapes.region("pSD")).is_empty()
        assert (ring & shapes.region("pSD")).is_empty()
    else:
        assert not shapes.boxes("NWell")
        assert (device & shapes.region("pSD")).is_empty()
        assert (ring - shapes.region("pSD")).is_empty()


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clamp_gate_and_source_on_the_ring(polarity):
    print(f"{polarity} clamp: gate comb, source bar and ring in one Metal1 piece, drain apart")
    shapes = Clamp(polarity, **CLAMP).shapes()
    ring = shapes.region("Activ") - db.Region(shapes.ports["activ"])
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    metal = shapes.region("Metal1")
    tied = [piece for piece in metal.each() if piece.bbox().contains(shapes.ports["ring"].center())]
    assert len(tied) == 1
    tied = db.Region(tied[0])
    gate = shapes.region("GatPoly") & shapes.region("Cont")
    assert not gate.is_empty() and (gate - tied).is_empty()
    drain = db.Region(drain_junction(shapes))
    assert not (metal.interacting(drain) - tied).is_empty()
    assert (tied & drain).is_empty()


@pytest.mark.parametrize("name", ["w", "l"])
def test_rppd_limits(name):
    print(f"rppd {name} limits")
    sizes = dict(w=2000, l=2000)
    for inside in (500, 1_000_000):
        Rppd(**{**sizes, name: inside})
    for outside in (495, 1_000_005):
        with pytest.raises(LayoutError):
            Rppd(**{**sizes, name: outside})


@pytest.mark.parametrize("change, message", [
    (dict(w=15000, nf=3), "even number of fingers"),
    (dict(drain_length=375), "drain length"),
    (dict(drain_length=2002), "grid"),
    (dict(l=445), "below 450 nm"),
    (dict(w=16005), "fingers on grid"),
])
def test_clamp_limits(change, message):
    print(f"n clamp with {change}")
    Clamp("n", **{**CLAMP, "drain_length": 380})
    with pytest.raises(LayoutError, match=message):
        Clamp("n", **{**CLAMP, **change})


@pytest.mark.parametrize("value", [0, -2000, 2002, 2000.0, "2u", None, True])
def test_bad_sizes_fail(value):
    print(f"bad size {value!r}")
    with pytest.raises(LayoutError):
        Rppd(value, 2000)
    with pytest.raises(LayoutError):
        Rppd(2000, value)
    for name in CLAMP:
        with pytest.raises(LayoutError):
            Clamp("n", **{**CLAMP, name: value})


@pytest.mark.parametrize("polarity", ["N", "", "dantenna", "nmos"])
def test_unknown_clamp_fails(polarity):
    print(f"unknown clamp {polarity!r}")
    with pytest.raises(LayoutError, match="unknown clamp"):
        Clamp(polarity, **CLAMP)


def test_cmim_plates_and_vias():
    print("cmim plates and vias")
    cap = Cmim(10000, 6000)
    shapes = cap.shapes()
    plate = shapes.ports["plate"]
    assert (plate.width(), plate.height()) == (10000, 6000)
    assert shapes.boxes("MIM") == [plate]
    assert shapes.ports["minus"] == plate.enlarged(RULES["MIM.c"], RULES["MIM.c"])
    assert shapes.ports["outline"] == db.Box(0, 0, cap.width, cap.height)

    # check every via for size, MIM enclosure and cover by the top plate
    vias = shapes.boxes("Vmim")
    assert len(vias) == 8 * 4
    inside = plate.enlarged(-RULES["MIM.d"], -RULES["MIM.d"])
    for via in vias:
        assert (via.width(), via.height()) == (420, 420)
        assert inside.contains(via.p1) and inside.contains(via.p2)
    assert covered(shapes, "TopMetal1", db.Box(min(v.left for v in vias), min(v.bottom for v in vias),
                                               max(v.right for v in vias), max(v.top for v in vias)).enlarged(420, 420))
    lefts = sorted({via.left for via in vias})
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {420 + 840}


def test_cmim_capacitance():
    print("cmim capacitance at typical")
    cap = Cmim(58800, 28800)
    assert cap.capacitance() == pytest.approx(58.8 * 28.8 * 1.5e-15 + 2 * (58.8 + 28.8) * 40e-18, abs=0)


def test_cmim_layer_numbers():
    print("MIM and Vmim in the written layout")
    canvas = Canvas("cap")
    canvas.place(Cmim(2000, 2000).shapes())
    layout, cell = canvas.layout()
    assert LAYERS["MIM"] == (36, 0) and LAYERS["Vmim"] == (129, 0)
    for number in ((36, 0), (129, 0)):
        index = layout.find_layer(*number)
        assert index is not None and not cell.shapes(index).is_empty()


@pytest.mark.parametrize("name", ["w", "l"])
def test_cmim_side_limits(name):
    print(f"cmim {name} limits")
    other = "l" if name == "w" else "w"
    Cmim(**{name: 1140, other: 1145})
    with pytest.raises(LayoutError):
        Cmim(**{name: 1135, other: 2000})
    Cmim(**{name: 1_000_000, other: 1140})
    with pytest.raises(LayoutError):
        Cmim(**{name: 1_000_005, other: 1140})


def test_cmim_area_limits():
    print("cmim area limits")
    Cmim(1140, 1145)
    with pytest.raises(LayoutError, match="below"):
        Cmim(1140, 1140)
    Cmim(75000, 75000)
    with pytest.raises(LayoutError, match="above"):
        Cmim(75000, 75005)
    with pytest.raises(LayoutError, match="above"):
        Cmim(75005, 75000)


@pytest.mark.parametrize("value", [0, -2000, 2002, 2000.0, "2u", None, True])
def test_cmim_bad_sizes_fail(value):
    print(f"cmim bad size {value!r}")
    with pytest.raises(LayoutError):
        Cmim(value, 2000)
    with pytest.raises(LayoutError):
        Cmim(2000, value)
