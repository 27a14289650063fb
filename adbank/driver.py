"""Driver parts: final pair, keeper, shifters and tapers"""

import klayout.db as db

from .frame import (
    GATE_STUB_X, HEIGHT, PAD_EXIT, PAD_STRAP_X, PIN_DEPTH, PIN_WIDTH, PINS, RAILS, RING_X, STUB, box, centred,
    gate_stack, riser, ring_side, side_stack, spine,
)
from .layers import RULES
from .pcells import LayoutError, Mosfet, cut_array, nm, tap_ring
from .placement import Channel, Row, Stub, fit, hv, pack, source_to_ring, thick_oxide

HTRAPEZOIDS = db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()

FINAL_NMOS = dict(w=30, l=0.45, nf=6)
FINAL_PMOS = dict(w=70, l=0.4, nf=14)


def final_drivers(canvas):
    """Final NMOS and PMOS, each in a double guard ring, with the pad strap over both"""
    rings = []
    nmos = Mosfet("sg13_hv_nmos", nm(FINAL_NMOS["w"]), nm(FINAL_NMOS["l"]), FINAL_NMOS["nf"], strap=2000)
    pmos = Mosfet("sg13_hv_pmos", nm(FINAL_PMOS["w"]), nm(FINAL_PMOS["l"]), FINAL_PMOS["nf"], strap=2000)

    # NMOS: ptap on IOVSS inside ntap on IOVDD
    outer = box(RING_X[0], 76500, RING_X[1], 89500)
    ntap = tap_ring(outer, "ntap", 1000, 240, well_ring=True)
    ptap = tap_ring(outer.enlarged(-1800, -1800), "ptap", 1000)
    canvas.place(ntap)
    canvas.place(ptap)
    rings += [("IOVDD", ntap), ("IOVSS", ptap)]
    x = 35000 - nmos.length // 2
    x -= x % 10
    y = ptap.ports["inner"].bottom + 1000
    placed = canvas.place(nmos.shapes(), db.Trans(db.Vector(x, y)))
    source_to_ring(canvas, placed, ring_side(ptap, "bottom"), False)
    gate = placed["g"]
    gn = gate_stack(canvas, 30000, gate.center().y)
    canvas.add("Metal1", box(gn.left, gate.bottom, gate.left, gate.top))
    strap = placed["d"]
    cut_array(canvas, "Via2", box(max(strap.left, PAD_STRAP_X[0]), strap.bottom, min(strap.right, PAD_STRAP_X[1]), strap.top), 50)
    if ptap.ports["inner"].top < gn.top + 600:
        raise LayoutError("final NMOS ring too low")

    # PMOS: ntap on IOVDD inside ptap on IOVSS
    outer = box(RING_X[0], 90200, RING_X[1], 103300)
    ptap_out = tap_ring(outer, "ptap", 1000)
    ntap_in = tap_ring(outer.enlarged(-1600, -1600), "ntap", 1000, 300)
    canvas.place(ptap_out)
    canvas.place(ntap_in)
    rings += [("IOVSS", ptap_out), ("IOVDD", ntap_in)]
    x = 28000
    y = ntap_in.ports["inner"].bottom + 1200
    placed = canvas.place(pmos.shapes(), db.Trans(db.Vector(x, y)))
    source_to_ring(canvas, placed, ring_side(ntap_in, "bottom"), False)
    gate = placed["g"]
    gp = gate_stack(canvas, 43000, gate.center().y)
    canvas.add("Metal1", box(gate.right, gate.bottom, gp.right, gate.top))
    strap = placed["d"]
    cut_array(canvas, "Via2", box(max(strap.left, PAD_STRAP_X[0]), strap.bottom, min(strap.right, PAD_STRAP_X[1]), strap.top), 50)
    if ntap_in.ports["inner"].top < gp.top + 600:
        raise LayoutError("final PMOS ring too low")

    # pad strap on Metal3
    canvas.add("Metal3", box(PAD_STRAP_X[0], PAD_EXIT.bottom + 1500, PAD_STRAP_X[1], strap.top))
    return rings, {"gn": gn.center(), "gp": gp.center()}


# Tracks and risers are ordered so that neighbours switch the same way: ul, dl, gn and gp fall when A rises,
# uh, dh, pu1 and pd1 rise. Coupling between nets of opposite sense counts twice and is charged by the
# shifter latches, the weakest devices of the driver, so the two groups are split by quiet nets.
IO_NETS = ["gn", "gp", "dl", "ul", "keep", "IOVSS", "uh", "dh", "pd1", "pu1", "VDD"]
RISER_X = {"ul": 43000, "dl": 44000, "VDD": 46000, "uh": 48000, "dh": 49000}


def wide_rows(canvas, bottom, nmos, pmos, nets, start):
    """An NMOS row in a ptap ring on IOVSS and a PMOS row in an ntap ring on IOVDD, with a channel between"""
    rings = []

    # NMOS row in a ptap ring on IOVSS
    n_tall = max(device.finger for device in nmos)
    n_outer = box(RING_X[0], bottom, RING_X[1], bottom + 1000 + 1000 + n_tall + 1500 + 1000)
    ptap = tap_ring(n_outer, "ptap", 1000)
    canvas.place(ptap)
    rings.append(("IOVSS", ptap))
    channel = Channel(nets, n_outer.top + 800)

    # PMOS row in an NWell with an ntap ring on IOVDD
    p_tall = max(device.finger for device in pmos)
    p_bottom = channel.top + 800
    p_outer = box(RING_X[0], p_bottom, RING_X[1], p_bottom + 1000 + 1500 + p_tall + 1000 + 1000)
    ntap = tap_ring(p_outer, "ntap", 1000, 300)
    canvas.place(ntap)
    rings.append(("IOVDD", ntap))

    n_y = ptap.ports["inner"].bottom + 1000
    n_row = Row(nmos, False)
    n_xs = pack(nmos, start)
    bodies = n_row.place(canvas, channel, n_xs, n_y, ring_side(ptap, "bottom"))
    thick_oxide(canvas, bodies)

    p_y = ntap.ports["inner"].top - 1200
    gate_root = p_y + 1500
    p_xs = fit(pmos, channel, start, gate_root, "above")
    p_row = Row(pmos, True)
    bodies = p_row.place(canvas, channel, p_xs, p_y, ring_side(ntap, "top"))
    thick_oxide(canvas, bodies)
    return rings, channel, ptap


def predriver(canvas, bottom):
    """Keeper, shifter latches and tapers on the wide pair"""
    nmos = [
        hv("ksense", "n", 2, 0.45, 1, "VDD", "keep"),
        hv("kup", "n", 2, 0.45, 1, "keep", "uh"),
        hv("kdn", "n", 2, 0.45, 1, "keep", "dl"),
        hv("pu1n", "n", 0.5, 1, 1, "ul", "pu1"),
        hv("pu2n", "n", 0.5, 0.9, 1, "pu1", "gp"),
        hv("pd1n", "n", 0.5, 1, 1, "dl", "pd1"),
        hv("pd2n", "n", 1, 0.45, 1, "pd1", "gn"),
    ]
    pmos = [
        hv("us1p", "p", 1, 0.4, 1, "uh", "ul"),
        hv("us2p", "p", 1, 0.4, 1, "ul", "uh"),
        hv("ds1p", "p", 1, 0.4, 1, "dh", "dl"),
        hv("ds2p", "p", 1, 0.4, 1, "dl", "dh"),
        hv("pu1p", "p", 0.5, 1, 1, "ul", "pu1"),
        hv("pu2p", "p", 4, 0.4, 1, "pu1", "gp"),
        hv("pd1p", "p", 1, 1, 1, "dl", "pd1"),
        hv("pd2p", "p", 0.6, 1, 1, "pd1", "gn"),
        hv("kload", "p", 0.5, 10, 1, "IOVSS", "keep"),
    ]
    rings, channel, ptap = wide_rows(canvas, bottom, nmos, pmos, IO_NETS, 12000)

    # IOVSS tap for the keeper load gate
    top_side = ring_side(ptap, "top")
    for x in range(56000, 12000, -100):
        stub = Stub("IOVSS", x, top_side.bottom, "below")
        if not channel.conflicts(stub):
            break
    else:
        raise LayoutError("no room for the IOVSS tap")
    canvas.add("Metal1", centred(x, top_side.center().y, STUB))
    canvas.add("Via1", centred(x, top_side.center().y, RULES["V1.a"]))
    stub.y = top_side.center().y - STUB // 2
    channel.add(stub)
    return rings, channel



def shifter_nmos(core):
    """Shifter pull-downs, gated by the two complementary nets of each path"""
    return [
        hv("us1n", "n", 6, 0.45, 2, core.up[0], "ul"),
        hv("us2n", "n", 6, 0.45, 2, core.up[1], "uh"),
        hv("ds1n", "n", 6, 0.45, 2, core.down[0], "dl"),
        hv("ds2n", "n", 6, 0.45, 2, core.down[1], "dh"),
    ]


def iso_region(canvas, bottom, core):
    """Isolated p-well on VSS for the core-side logic and the shifter NMOS"""
    shifted = core.up is not None
    nmos = core.nmos + (shifter_nmos(core) if shifted else [])
    pmos = core.pmos
    top = 235000
    buried = box(1000, bottom + 400, 69000, top - 400)
    well = buried.enlarged(400, 400)
    canvas.add("nBuLay", buried)
    ntap_outer = box(1200, well.bottom + 600, 68800, well.top - 600)
    ntap = tap_ring(ntap_outer, "ntap", 1500)
    canvas.place(ntap)
    hole = ntap.ports["inner"].enlarged(-600, -600)
    vss_top = RAILS["VSS"][1] + 1000
    ptap_outer = box(hole.left + 500, hole.bottom + 500, hole.right - 500, vss_top)
    hole = box(hole.left, hole.bottom, hole.right, vss_top + 500)
    well_region = db.Region(well) - db.Region(hole)
    for piece in well_region.decompose_trapezoids_to_region(HTRAPEZOIDS).each():
        canvas.add("NWell", piece.bbox())
    ptap = tap_ring(ptap_outer, "ptap", 1500)
    canvas.place(ptap)

    # channel and input pins, so that both rows keep clear of the pin stubs
    n_y = ptap.ports["inner"].bottom + 1000
    n_tall = max(device.finger for device in nmos)
    channel = Channel(core.nets, n_y + n_tall + 1300)
    p_y = ntap.ports["inner"].top - 1000
    pins = {}
    for name in core.pins:
        pin = box(PINS[name], HEIGHT - PIN_DEPTH, PINS[name] + PIN_WIDTH, HEIGHT)
        canvas.add("Metal2", box(pin.left, p_y, pin.right, HEIGHT))
        stub = Stub(name, PINS[name] + PIN_WIDTH // 2, p_y, "above")
        stub.width = PIN_WIDTH
        channel.add(stub)
        pins[name] = pin

    # rows: a buffer sits under A, wider logic fits its PMOS to the pins first
    n_row, p_row = Row(nmos, False), Row(pmos, True)
    n_root, p_root = ring_side(ptap, "bottom"), ring_side(ntap, "top")
    if core.start is None:
        n_xs = pack(nmos, PINS["A"] + PIN_WIDTH // 2 - GATE_STUB_X)
        bodies = n_row.place(canvas, channel, n_xs, n_y, n_root)
        p_row.place(canvas, channel, n_xs[: len(pmos)], p_y, p_root)
    else:
        fixed = {name: PINS[pin] + PIN_WIDTH // 2 - GATE_STUB_X for name, pin in core.under_pins.items()}
        p_xs = fit(pmos, channel, min(fixed.values(), default=core.start), p_y, "above", fixed)
        thick_oxide(canvas, p_row.place(canvas, channel, p_xs, p_y, p_root))
        n_xs = fit(nmos, channel, core.start, n_y + n_tall, "below")
        bodies = n_row.place(canvas, channel, n_xs, n_y, n_root)
    thick_oxide(canvas, bodies)

    # VDD tap for the keeper sense gate
    vdd_stack = None
    if shifted:
        bottom_side = ring_side(ntap, "bottom")
        vdd_stack = gate_stack(canvas, RISER_X["VDD"], bottom_side.center().y)
    return [("VDD", ntap), ("VSS", ptap)], channel, pins, vdd_stack


def driver(canvas, core):
    """Final pair, pre-driver and core side, wired to each other and to the rails"""
    rings, gates = final_drivers(canvas)
    io_rings, io_channel = predriver(canvas, 104000)
    rings += io_rings
    iso_rings, iso_channel, pins, vdd_stack = iso_region(canvas, 176000, core)

    # supplies
    io_top = max(ring.ports["outer"].top for _, ring in rings)
    spine(canvas, "IOVSS", 76500, io_top, rings)
    spine(canvas, "IOVDD", 76500, io_top, rings)
    for net, ring in iso_rings:
        side_stack(canvas, ring, net)

    # risers between the channels and to the final gates
    for net in ("ul", "uh", "dl", "dh"):
        x = RISER_X[net]
        io_channel.riser(net, x)
        iso_channel.riser(net, x)
        riser(canvas, x, io_channel.tracks[net], iso_channel.tracks[net])
    io_channel.riser("VDD", RISER_X["VDD"])
    riser(canvas, RISER_X["VDD"], io_channel.tracks["VDD"], vdd_stack.center().y)
    for net in ("gn", "gp"):
        point = gates[net]
        io_channel.riser(net, point.x)
        riser(canvas, point.x, point.y, io_channel.tracks[net])
    io_channel.draw(canvas)
    iso_channel.draw(canvas)
    return pins
