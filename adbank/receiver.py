"""Input parts: pad protection, the wide-pair inverters and the level-down stage"""

import klayout.db as db

from .core import Core
from .devices import Clamp, Rppd
from .driver import iso_region, wide_rows
from .frame import LANES, PAD_EXIT, box, riser, side_stack, spine
from .pcells import cut_array, nm, via_stack
from .placement import hv, lv

# stage sizes, W and L in um
RATIOED_NMOS = dict(w=1.6, l=0.45)
RATIOED_PMOS = dict(w=2, l=0.4)
RISER_X = {"second": 47000, "pad_in": 35000}

# protection, um and nm
RESISTOR = dict(w=2, l=3.6)
CLAMP = {"n": dict(w=16, l=0.45, nf=2, drain=2), "p": dict(w=16, l=0.4, nf=2, drain=2)}
PROTECTION_Y = 78000
RESISTOR_X = 33800
CLAMP_X = {"n": 21000, "p": 41000}
CLAMP_NET = {"n": "IOVSS", "p": "IOVDD"}
LANDING = 600


def input_rows(canvas, bottom):
    """Ratioed and second inverter on the wide pair"""
    nmos = [
        hv("in_n", "n", RATIOED_NMOS["w"], RATIOED_NMOS["l"], 1, "pad_in", "first"),
        hv("buf_n", "n", 1, 0.45, 1, "first", "second"),
    ]
    pmos = [
        hv("in_p", "p", RATIOED_PMOS["w"], RATIOED_PMOS["l"], 1, "pad_in", "first"),
        hv("buf_p", "p", 2, 0.4, 1, "first", "second"),
    ]
    return wide_rows(canvas, bottom, nmos, pmos, ["pad_in", "first", "second"], 12000)


def level_down():
    """hv inverter on VDD and VSS, then the lv inverter that drives Y"""
    return Core(
        nmos=[hv("down_n", "n", 1, 0.45, 1, "second", "core"), lv("out_n", "n", 2, 0.13, "core", "Y")],
        pmos=[hv("down_p", "p", 4, 0.4, 1, "second", "core"), lv("out_p", "p", 4, 0.13, "core", "Y")],
        nets=["second", "core", "Y"],
        pins=("Y",),
        up=None,
        down=None,
        start=7000,
    )


def receiver(canvas):
    """Input rows and level-down stage, wired to each other and to the rails"""
    rings, io_channel, _ = input_rows(canvas, 104000)
    iso_rings, iso_channel, pins, _ = iso_region(canvas, 176000, level_down())

    # supplies
    io_top = max(ring.ports["outer"].top for _, ring in rings)
    spine(canvas, "IOVSS", 76500, io_top, rings)
    spine(canvas, "IOVDD", 76500, io_top, rings)
    for net, ring in iso_rings:
        side_stack(canvas, ring, net)

    # the wide-pair output up to the level-down stage
    x = RISER_X["second"]
    io_channel.riser("second", x)
    iso_channel.riser("second", x)
    riser(canvas, x, io_channel.tracks["second"], iso_channel.tracks["second"])
    iso_channel.draw(canvas)

    # pad_in from the protection up to the first inverter
    landing = protection(canvas)
    x = RISER_X["pad_in"]
    io_channel.riser("pad_in", x)
    riser(canvas, x, landing.center().y, io_channel.tracks["pad_in"])
    io_channel.draw(canvas)
    return pins


def landing_on(canvas, head, top):
    """Metal1 pad grown below a resistor head, stacked up to top"""
    pad = box(head.left, head.top - LANDING, head.right, head.top)
    if pad.bottom > head.bottom:
        pad = head
    via_stack(canvas, pad, "Metal1", top)
    return pad


def to_lane(canvas, ring, net):
    """Metal1 bar from a clamp ring's bottom side out to its supply lane, tapped there"""
    left, right = LANES[net]
    if right < ring.left:
        bar = box(left, ring.bottom, ring.right, ring.top)
    else:
        bar = box(ring.left, ring.bottom, right, ring.top)
    canvas.add("Metal1", bar)
    cut_array(canvas, "Via1", bar & box(left, ring.bottom, right, ring.top), 50)


def protection(canvas):
    """rppd in series with PAD and the two clamps on its inner end; returns the pad_in landing"""
    resistor = Rppd(nm(RESISTOR["w"]), nm(RESISTOR["l"]))
    placed = canvas.place(resistor.shapes(), db.Trans(db.Vector(RESISTOR_X, PROTECTION_Y)))

    # PAD from the exit stack to the lower head on Metal3
    pad_end = landing_on(canvas, placed["minus"], "Metal3")
    canvas.add("Metal3", box(pad_end.left, PAD_EXIT.top - 2000, pad_end.right, pad_end.top))

    # pad_in from the upper head across both clamp drains on Metal2
    inner_end = landing_on(canvas, placed["plus"], "Metal4")
    drains = []
    for polarity in ("n", "p"):
        size = CLAMP[polarity]
        clamp = Clamp(polarity, nm(size["w"]), nm(size["l"]), size["nf"], nm(size["drain"]))
        shapes = canvas.place(clamp.shapes(), db.Trans(db.Vector(CLAMP_X[polarity], PROTECTION_Y)))
        drain = shapes["drain"]
        canvas.add("Metal2", box(drain.left, min(drain.bottom, inner_end.bottom), drain.right,
                                 max(drain.top, inner_end.top)))
        drains.append(drain)
        to_lane(canvas, shapes["ring"], CLAMP_NET[polarity])
    canvas.add("Metal2", box(drains[0].left, inner_end.bottom, drains[1].right, inner_end.top))
    return inner_end
