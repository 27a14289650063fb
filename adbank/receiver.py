"""Input parts: pad protection, the wide-pair inverters and the level-down stage"""

from .core import Core
from .driver import iso_region, wide_rows
from .frame import RAILS, box, riser, side_stack, spine
from .placement import Device, hv, lv

# stage sizes, W and L in um
RATIOED_NMOS = dict(w=2, l=0.45)
RATIOED_PMOS = dict(w=2.5, l=0.4)
RISER_X = {"in2": 47000, "pad_in": 35000}


def input_rows(canvas, bottom):
    """Ratioed and second inverter on the wide pair"""
    nmos = [
        hv("in1n", "n", RATIOED_NMOS["w"], RATIOED_NMOS["l"], 1, "pad_in", "in1"),
        hv("in2n", "n", 2, 0.45, 1, "in1", "in2"),
    ]
    pmos = [
        hv("in1p", "p", RATIOED_PMOS["w"], RATIOED_PMOS["l"], 1, "pad_in", "in1"),
        hv("in2p", "p", 4, 0.4, 1, "in1", "in2"),
    ]
    return wide_rows(canvas, bottom, nmos, pmos, ["pad_in", "in1", "in2"], 12000)


def level_down():
    """hv inverter on VDD and VSS, then the lv inverter that drives Y"""
    return Core(
        nmos=[hv("downn", "n", 2, 0.45, 1, "in2", "yb"), lv("yn", "n", 2, 0.13, "yb", "Y")],
        pmos=[hv("downp", "p", 2, 0.4, 1, "in2", "yb"), lv("yp", "p", 4, 0.13, "yb", "Y")],
        nets=["in2", "yb", "Y"],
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
    x = RISER_X["in2"]
    io_channel.riser("in2", x)
    iso_channel.riser("in2", x)
    riser(canvas, x, io_channel.tracks["in2"], iso_channel.tracks["in2"])
    iso_channel.draw(canvas)
    return pins, io_channel, rings
