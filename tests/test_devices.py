"""Resistor and clamp diode PCells"""

import klayout.db as db
import pytest

from adbank.devices import Clamp, Rppd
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


@pytest.mark.parametrize("kind", ["dantenna", "dpantenna"])
def test_clamp_ports_and_layers(kind):
    print(f"{kind} ports and layers")
    clamp = Clamp(kind, 2000, 8000)
    shapes = clamp.shapes()
    diffusion = shapes.ports["diffusion"]
    assert (diffusion.width(), diffusion.height()) == (2000, 8000)
    assert shapes.ports["inner"] in shapes.boxes("Metal1")
    assert diffusion.contains(shapes.ports["inner"].p1) and diffusion.contains(shapes.ports["inner"].p2)
    assert covered(shapes, "Metal1", shapes.ports["ring"])
    assert covered(shapes, "Recog.diode", diffusion.enlarged(20, 20))
    assert shapes.ports["outline"] == db.Box(0, 0, clamp.width, clamp.height)
    if kind == "dpantenna":
        assert covered(shapes, "pSD", diffusion.enlarged(RULES["pSD.c"], RULES["pSD.c"]))
        assert covered(shapes, "NWell", shapes.ports["outline"])
    else:
        assert not shapes.boxes("NWell")
        assert (shapes.region("pSD") & db.Region(diffusion)).is_empty()
        ring = shapes.region("Activ") - db.Region(diffusion)
        assert (ring - shapes.region("pSD")).is_empty()


@pytest.mark.parametrize("kind", ["dantenna", "dpantenna"])
def test_clamp_ring_closes(kind):
    print(f"{kind} ring closure")
    shapes = Clamp(kind, 480, 480).shapes()
    ring = shapes.region("Activ") - db.Region(shapes.ports["diffusion"])
    assert ring.count() == 1
    assert next(ring.each()).holes() == 1
    metal = shapes.region("Metal1") - db.Region(shapes.ports["inner"])
    assert metal.count() == 1
    assert next(metal.each()).holes() == 1


def test_marker_layer_number():
    print("diode marker in the written layout")
    canvas = Canvas("clamp")
    canvas.place(Clamp("dantenna", 1000, 1000).shapes(), db.Trans(db.Vector(5000, 5000)))
    layout, cell = canvas.layout()
    index = layout.find_layer(99, 31)
    assert LAYERS["Recog.diode"] == (99, 31)
    assert index is not None and not cell.shapes(index).is_empty()


@pytest.mark.parametrize("name", ["w", "l"])
def test_rppd_limits(name):
    print(f"rppd {name} limits")
    sizes = dict(w=2000, l=2000)
    for inside in (500, 1_000_000):
        Rppd(**{**sizes, name: inside})
    for outside in (495, 1_000_005):
        with pytest.raises(LayoutError):
            Rppd(**{**sizes, name: outside})


@pytest.mark.parametrize("kind", ["dantenna", "dpantenna"])
@pytest.mark.parametrize("name", ["w", "l"])
def test_clamp_limits(kind, name):
    print(f"{kind} {name} limits")
    sizes = dict(w=2000, l=2000)
    for inside in (480, 1_000_000):
        Clamp(kind, **{**sizes, name: inside})
    for outside in (475, 1_000_005):
        with pytest.raises(LayoutError):
            Clamp(kind, **{**sizes, name: outside})


@pytest.mark.parametrize("value", [0, -2000, 2002, 2000.0, "2u", None, True])
def test_bad_sizes_fail(value):
    print(f"bad size {value!r}")
    with pytest.raises(LayoutError):
        Rppd(value, 2000)
    with pytest.raises(LayoutError):
        Rppd(2000, value)
    for kind in ("dantenna", "dpantenna"):
        with pytest.raises(LayoutError):
            Clamp(kind, value, 2000)
        with pytest.raises(LayoutError):
            Clamp(kind, 2000, value)


@pytest.mark.parametrize("kind", ["ndiode", "", "DANTENNA", "rppd"])
def test_unknown_clamp_fails(kind):
    print(f"unknown clamp {kind!r}")
    with pytest.raises(LayoutError, match="unknown clamp"):
        Clamp(kind, 2000, 2000)
