"""Slice frame and the standard output driver"""

import sys
from pathlib import Path

import klayout.db as db

from .layers import RULES
from .pcells import (
    COLUMN, Canvas, LayoutError, Mosfet, Shapes, bond_pad, cut_array, nm, on_grid, tap_ring, via_stack,
)

UM = 1000
HTRAPEZOIDS = db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()

# slice frame, nm
WIDTH = 70 * UM
HEIGHT = 240 * UM
PAD_METAL = db.Box(2900, 2900, 67100, 67100)
PAD_OPENING = db.Box(5000, 5000, 65000, 65000)
RAILS = {
    "IOVSS": (73000, 103000),
    "IOVDD": (109000, 139000),
    "VSS": (200000, 210000),
    "VDD": (216000, 226000),
}
PINS = {"A": 17200, "EN": 34700, "Y": 52200}
PIN_WIDTH = 600
PIN_DEPTH = 2000

# pad exit through a notch in the IOVSS rail, nm
PAD_EXIT = db.Box(31000, 67100, 39000, 76000)
RAIL_NOTCH = db.Box(28500, 73000, 41500, 78500)
PAD_STRAP_X = (31000, 39000)

# supply spines in the side lanes, nm
LANES = {"IOVSS": (1500, 8500), "IOVDD": (61500, 68500)}
RING_X = (2000, 68000)
ACTIV_FLOOR = 76200

# routing, nm
STUB = RULES["V1.a"] + 2 * RULES["V1.c1"]
TRACK_PITCH = 600
SPACE = RULES["Mn.b"]
DEVICE_GAP = 1800
GATE_STUB_X = -550
DRAIN_STUB_X = 605


def box(x0, y0, x1, y1):
    return db.Box(x0, y0, x1, y1)


def centred(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x - half + size, y - half + size)


class Stub:
    """A Metal2 riser from a device terminal into a routing channel"""

    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side
        self.width = STUB

    def x_range(self):
        return self.x - self.width // 2, self.x - self.width // 2 + self.width


class Channel:
    """Metal3 tracks between a row below and a row above, one track for each net"""

    def __init__(self, nets, bottom):
        self.nets = list(nets)
        self.bottom = bottom
        self.tracks = {net: bottom + TRACK_PITCH // 2 + index * TRACK_PITCH for index, net in enumerate(self.nets)}
        self.top = bottom + TRACK_PITCH * len(self.nets)
        self.stubs = []
        self.risers = {}

    def span(self, stub):
        """y range that a stub covers inside the channel"""
        track = self.tracks[stub.net]
        half = STUB // 2
        if stub.side == "below":
            return stub.y, track + half
        return track - half, stub.y

    def conflicts(self, stub):
        low, high = stub.x_range()
        y_low, y_high = self.span(stub)
        for other in self.stubs:
            if other.net == stub.net:
                continue
            other_low, other_high = other.x_range()
            other_y_low, other_y_high = self.span(other)
            if low < other_high + SPACE and other_low < high + SPACE:
                if y_low < other_y_high + SPACE and other_y_low < y_high + SPACE:
                    return True
        return False

    def add(self, stub):
        if stub.net not in self.tracks:
            raise LayoutError(f"net {stub.net} has no track")
        if self.conflicts(stub):
            raise LayoutError(f"stub of {stub.net} at x = {stub.x} nm meets another net")
        self.stubs.append(stub)

    def riser(self, net, x):
        """Metal4 vertical that lands on this channel's track"""
        if net not in self.tracks:
            raise LayoutError(f"net {net} has no track")
        self.risers.setdefault(net, []).append(x)

    def draw(self, canvas):
        extent = {}
        for stub in self.stubs:
            low, high = stub.x_range()
            y_low, y_high = self.span(stub)
            canvas.add("Metal2", box(low, y_low, high, y_high))
            track = self.tracks[stub.net]
            canvas.add("Via2", centred(stub.x, track, RULES["V1.a"]))
            extent.setdefault(stub.net, []).extend([low, high])
        for net, xs in self.risers.items():
            for x in xs:
                track = self.tracks[net]
                canvas.add("Via3", centred(x, track, RULES["V1.a"]))
                extent.setdefault(net, []).extend([x - STUB // 2, x + STUB // 2])
        for net, xs in extent.items():
            track = self.tracks[net]
            low, high = min(xs), max(xs)
            if high - low < 600:
                high = low + 600
            canvas.add("Metal3", box(low, track - STUB // 2, high, track + STUB // 2))


class Device:
    """A MOSFET placed in a row, with landings for its gate and drain stubs"""

    def __init__(self, name, model, w, l, nf, gate, drain, thick_oxide=False, strap=None):
        self.name, self.gate, self.drain = name, gate, drain
        options = {} if strap is None else {"strap": strap}
        self.mos = Mosfet(model, nm(w), nm(l), nf, thick_oxide=thick_oxide, **options)
        self.length = self.mos.length
        self.finger = self.mos.finger


def draw_device(canvas, device, x, y, mirror):
    """Place a device with its Activ at x, from y up (or down when mirrored); return stub roots"""
    shapes = device.mos.shapes()
    ports = shapes.ports
    local = Shapes()
    gate, drain = ports["g"], ports["d"]

    # gate landing left of the device
    pad = centred(GATE_STUB_X, gate.center().y, STUB)
    local.add("Metal1", box(pad.left, gate.bottom, gate.right, gate.top))
    local.add("Metal1", pad)
    local.add("Via1", centred(GATE_STUB_X, gate.center().y, RULES["V1.a"]))
    local.add("Metal2", pad)

    # drain landing right of the device
    drain_x = device.length + DRAIN_STUB_X
    local.add("Metal2", box(drain.left, drain.bottom, drain_x + STUB // 2, drain.top))

    if mirror:
        trans = db.Trans(db.Trans.M0, db.Vector(x, y))
    else:
        trans = db.Trans(db.Vector(x, y))
    placed = canvas.place(shapes, trans)
    canvas.merge(local, trans)
    gate_pad = pad.transformed(trans)
    drain_box = box(drain.left, drain.bottom, drain_x + STUB // 2, drain.top).transformed(trans)
    if mirror:
        roots = [(device.gate, x + GATE_STUB_X, gate_pad.bottom), (device.drain, x + drain_x, drain_box.bottom)]
    else:
        roots = [(device.gate, x + GATE_STUB_X, gate_pad.top), (device.drain, x + drain_x, drain_box.top)]
    placed["roots"] = roots
    return placed


def source_to_ring(canvas, placed, ring_metal, mirror):
    """Join a source bar to the ring side that faces it"""
    source = placed["s"]
    if mirror:
        canvas.add("Metal1", box(source.left, source.bottom, source.right, ring_metal.top))
    else:
        canvas.add("Metal1", box(source.left, ring_metal.bottom, source.right, source.top))


def thick_oxide(canvas, bodies):
    """One ThickGateOx box over a group of hv devices"""
    if not bodies:
        return
    cover = db.Box()
    for body in bodies:
        cover += body
    grow = RULES["TGO.c"]
    canvas.add("ThickGateOx", cover.enlarged(grow, grow))


def ring_side(ring, side):
    outer, inner = ring.ports["outer"], ring.ports["inner"]
    metal = ring.ports["metal"]
    inset = metal.left - outer.left
    sides = {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, outer.bottom, inner.left, outer.top),
        "right": box(inner.right, outer.bottom, outer.right, outer.top),
    }
    return sides[side].enlarged(-inset, -inset)


class Row:
    """Devices in one row, NMOS below a channel or mirrored PMOS above it"""

    def __init__(self, devices, mirror):
        self.devices = devices
        self.mirror = mirror
        self.placed = []

    def height(self):
        tallest = max(device.finger for device in self.devices)
        return tallest + 1000

    def place(self, canvas, channel, xs, y, ring_metal):
        bodies = []
        for device, x in zip(self.devices, xs):
            placed = draw_device(canvas, device, x, y, self.mirror)
            source_to_ring(canvas, placed, ring_metal, self.mirror)
            side = "above" if self.mirror else "below"
            for net, stub_x, stub_y in placed["roots"]:
                channel.add(Stub(net, stub_x, stub_y, side))
            if device.mos.thick:
                bodies.append(placed["body"])
            self.placed.append(placed)
        return bodies


def pack(devices, start):
    xs, x = [], start
    for device in devices:
        xs.append(x)
        x += device.length + DEVICE_GAP
    return xs


def fit(devices, channel, start, y, side, fixed=None, limit=60000):
    """Leftmost positions whose stubs meet no other net in the channel"""
    xs, x = [], start
    fixed = fixed or {}
    for device in devices:
        if device.name in fixed:
            x = fixed[device.name]
        while True:
            drain_x = x + device.length + DRAIN_STUB_X
            trial = [Stub(device.gate, x + GATE_STUB_X, y, side), Stub(device.drain, drain_x, y, side)]
            if not any(channel.conflicts(stub) for stub in trial):
                break
            if device.name in fixed:
                raise LayoutError(f"{device.name} can't sit at its fixed place")
            x += 100
        xs.append(x)
        x += device.length + DEVICE_GAP
    if x - DEVICE_GAP > limit:
        raise LayoutError(f"row runs to {x} nm, past {limit} nm")
    return xs


# supply spines and stacks

def spine(canvas, net, y_bottom, y_top, rings):
    """Metal2 to Metal5 strap in a side lane, tapping every ring of its net"""
    left, right = LANES[net]
    strap = box(left, y_bottom, right, y_top)
    via_stack(canvas, strap, "Metal2", "Metal5")
    for ring_net, ring in rings:
        if ring_net != net:
            continue
        for side in ("left", "right"):
            metal = ring_side(ring, side) & strap
            if metal.empty() or metal.width() < 400 or metal.height() < 400:
                continue
            cut_array(canvas, "Via1", metal, 50)
    rail_low, rail_high = RAILS[net]
    tie = box(left, max(rail_low, y_bottom) + 1000, right, min(rail_high, y_top) - 1000)
    if tie.height() < 2000:
        raise LayoutError(f"{net} spine does not reach its rail")
    via_stack(canvas, tie, "Metal5", "TopMetal1")


def side_stack(canvas, ring, net):
    """Stack a ring's left and right sides up to the rail of its net"""
    rail_low, rail_high = RAILS[net]
    for side in ("left", "right"):
        metal = ring_side(ring, side)
        stack = box(metal.left, rail_low + 2000, metal.right, rail_high - 2000)
        if not metal.contains(stack.p1) or not metal.contains(stack.p2):
            raise LayoutError(f"{net} ring does not pass under its rail")
        via_stack(canvas, stack, "Metal1", "TopMetal1")


def gate_stack(canvas, x, y, top="Metal4"):
    stack = centred(x, y, 800)
    via_stack(canvas, stack, "Metal1", top)
    return stack


def riser(canvas, x, y_low, y_high):
    canvas.add("Metal4", box(x - STUB // 2, y_low - STUB // 2, x + STUB // 2, y_high + STUB // 2))


# frame

def rail(canvas, net, notch=None):
    low, high = RAILS[net]
    whole = db.Region(box(0, low, WIDTH, high))
    if notch is not None:
        whole -= db.Region(notch)
    pieces = [piece.bbox() for piece in whole.decompose_trapezoids_to_region(HTRAPEZOIDS).each()]
    for layer in ("TopMetal1", "TopMetal2"):
        for piece in pieces:
            canvas.add(layer, piece)

    # strap the pair, clear of the notch
    keep_out = db.Region() if notch is None else db.Region(notch.enlarged(1500, 1500))
    spans = db.Region(box(1500, low + 500, WIDTH - 1500, high - 500)) - keep_out
    size, pitch = RULES["TV2.a"], RULES["TV2.a"] + RULES["TV2.b"]
    for x in range(1500, WIDTH - 1500 - size + 1, pitch):
        for y in range(low + 500, high - 500 - size + 1, pitch):
            via = box(x, y, x + size, y + size)
            if (db.Region(via) - spans).is_empty():
                canvas.add("TopVia2", via)
    return box(0, low, WIDTH, high)


def frame(canvas):
    """Pad, pad exit and the four rails"""
    pad = bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal2", ring=False)
    canvas.place(pad)
    canvas.add("TopMetal2", PAD_EXIT)
    exit_low = box(PAD_EXIT.left, PAD_EXIT.bottom + 1500, PAD_EXIT.right, PAD_EXIT.top)
    via_stack(canvas, exit_low, "TopMetal1", "TopMetal2")
    stack = box(PAD_EXIT.left, PAD_EXIT.bottom + 1500, PAD_EXIT.right, PAD_EXIT.top)
    via_stack(canvas, stack, "Metal3", "TopMetal1")
    rails = {net: rail(canvas, net, RAIL_NOTCH if net == "IOVSS" else None) for net in RAILS}
    canvas.add("prBoundary", box(0, 0, WIDTH, HEIGHT))
    return rails


# standard output driver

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


def hv(name, kind, w, l, nf, gate, drain):
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    return Device(name, model, w, l, nf, gate, drain)


def lv(name, kind, w, l, gate, drain):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return Device(name, model, w, l, 1, gate, drain)


IO_NETS = ["gn", "gp", "pd1", "pu1", "dh", "dl", "uh", "ul", "keep", "IOVSS", "VDD"]
ISO_NETS = ["dh", "dl", "uh", "ul", "ab", "an", "A"]
RISER_X = {"VDD": 46000, "ul": 47000, "uh": 48000, "dl": 49000, "dh": 50000}


def predriver(canvas, bottom):
    """Keeper, shifter latches and tapers on the wide pair"""
    nmos = [
        hv("ksense", "n", 2, 0.45, 1, "VDD", "keep"),
        hv("kup", "n", 2, 0.45, 1, "keep", "uh"),
        hv("kdn", "n", 2, 0.45, 1, "keep", "dl"),
        hv("pu1n", "n", 0.5, 1, 1, "ul", "pu1"),
        hv("pu2n", "n", 0.5, 0.45, 1, "pu1", "gp"),
        hv("pd1n", "n", 0.5, 1, 1, "dl", "pd1"),
        hv("pd2n", "n", 1, 0.45, 1, "pd1", "gn"),
    ]
    pmos = [
        hv("us1p", "p", 1, 0.4, 1, "uh", "ul"),
        hv("us2p", "p", 1, 0.4, 1, "ul", "uh"),
        hv("ds1p", "p", 1, 0.4, 1, "dh", "dl"),
        hv("ds2p", "p", 1, 0.4, 1, "dl", "dh"),
        hv("pu1p", "p", 1, 1, 1, "ul", "pu1"),
        hv("pu2p", "p", 4, 0.4, 1, "pu1", "gp"),
        hv("pd1p", "p", 1, 1, 1, "dl", "pd1"),
        hv("pd2p", "p", 1, 1, 1, "pd1", "gn"),
        hv("kload", "p", 0.5, 10, 1, "IOVSS", "keep"),
    ]
    rings = []

    # NMOS row in a ptap ring on IOVSS
    n_tall = max(device.finger for device in nmos)
    n_outer = box(RING_X[0], bottom, RING_X[1], bottom + 1000 + 1000 + n_tall + 1500 + 1000)
    ptap = tap_ring(n_outer, "ptap", 1000)
    canvas.place(ptap)
    rings.append(("IOVSS", ptap))
    channel = Channel(IO_NETS, n_outer.top + 800)

    # PMOS row in an NWell with an ntap ring on IOVDD
    p_tall = max(device.finger for device in pmos)
    p_bottom = channel.top + 800
    p_outer = box(RING_X[0], p_bottom, RING_X[1], p_bottom + 1000 + 1500 + p_tall + 1000 + 1000)
    ntap = tap_ring(p_outer, "ntap", 1000, 300)
    canvas.place(ntap)
    rings.append(("IOVDD", ntap))

    n_y = ptap.ports["inner"].bottom + 1000
    n_row = Row(nmos, False)
    n_xs = pack(nmos, 12000)
    bodies = n_row.place(canvas, channel, n_xs, n_y, ring_side(ptap, "bottom"))
    thick_oxide(canvas, bodies)

    p_y = ntap.ports["inner"].top - 1200
    gate_root = p_y + 1500
    p_xs = fit(pmos, channel, 12000, gate_root, "above")
    p_row = Row(pmos, True)
    bodies = p_row.place(canvas, channel, p_xs, p_y, ring_side(ntap, "top"))
    thick_oxide(canvas, bodies)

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


def iso_region(canvas, bottom):
    """Isolated p-well on VSS for the core-side devices and the shifter NMOS"""
    nmos = [
        lv("ain_n", "n", 1, 0.13, "A", "an"),
        lv("abuf_n", "n", 2, 0.13, "an", "ab"),
        hv("us1n", "n", 6, 0.45, 2, "ab", "ul"),
        hv("us2n", "n", 6, 0.45, 2, "an", "uh"),
        hv("ds1n", "n", 6, 0.45, 2, "ab", "dl"),
        hv("ds2n", "n", 6, 0.45, 2, "an", "dh"),
    ]
    pmos = [
        lv("ain_p", "p", 2, 0.13, "A", "an"),
        lv("abuf_p", "p", 4, 0.13, "an", "ab"),
    ]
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

    # NMOS row and channel inside the VSS ring
    n_y = ptap.ports["inner"].bottom + 1000
    n_tall = max(device.finger for device in nmos)
    channel = Channel(ISO_NETS, n_y + n_tall + 1300)
    pin_x = PINS["A"] + PIN_WIDTH // 2
    start = pin_x - GATE_STUB_X
    n_xs = pack(nmos, start)
    n_row = Row(nmos, False)
    bodies = n_row.place(canvas, channel, n_xs, n_y, ring_side(ptap, "bottom"))
    thick_oxide(canvas, bodies)

    # core-side PMOS hanging from the VDD ring top
    p_y = ntap.ports["inner"].top - 1000
    p_row = Row(pmos, True)
    p_row.place(canvas, channel, n_xs[: len(pmos)], p_y, ring_side(ntap, "top"))

    # A from its pin down to the channel
    pin = box(PINS["A"], HEIGHT - PIN_DEPTH, PINS["A"] + PIN_WIDTH, HEIGHT)
    canvas.add("Metal2", box(pin.left, p_y, pin.right, HEIGHT))
    a_stub = Stub("A", pin_x, p_y, "above")
    a_stub.width = PIN_WIDTH
    channel.add(a_stub)

    # VDD tap for the keeper sense gate
    bottom_side = ring_side(ntap, "bottom")
    vdd_stack = gate_stack(canvas, RISER_X["VDD"], bottom_side.center().y)
    return [("VDD", ntap), ("VSS", ptap)], channel, pin, vdd_stack


def out_std():
    canvas = Canvas("adbank_out_std")
    rails = frame(canvas)
    rings, gates = final_drivers(canvas)
    io_rings, io_channel = predriver(canvas, 104000)
    rings += io_rings
    iso_rings, iso_channel, pin, vdd_stack = iso_region(canvas, 176000)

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

    # labels
    canvas.label("Metal2", "A", pin)
    canvas.label("TopMetal2", "PAD", PAD_METAL)
    for net, (low, high) in RAILS.items():
        if net != "IOVSS":
            canvas.label("TopMetal2", net, box(0, low, WIDTH, high))
            continue
        canvas.label("TopMetal2", net, box(0, low, RAIL_NOTCH.left, high))
        canvas.label("TopMetal2", net, box(RAIL_NOTCH.left, RAIL_NOTCH.top, RAIL_NOTCH.right, high))
        canvas.label("TopMetal2", net, box(RAIL_NOTCH.right, low, WIDTH, high))
    return canvas


CELLS = {"adbank_out_std": out_std}


def write(name, folder):
    if name not in CELLS:
        raise LayoutError(f"no generator for {name}")
    canvas = CELLS[name]()
    layout, cell = canvas.layout()
    bounds = cell.bbox()
    if bounds.left < 0 or bounds.bottom < 0 or bounds.right > WIDTH or bounds.top > HEIGHT:
        raise LayoutError(f"{name} spills out of its frame: {bounds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    names = argv[2:] or list(CELLS)
    for name in names:
        print(f"layout: {write(name, folder)}")


if __name__ == "__main__":
    main(sys.argv)
