"""Device rows and Metal3 routing channels"""

import klayout.db as db

from .frame import DEVICE_GAP, DRAIN_STUB_X, GATE_STUB_X, SPACE, STUB, TRACK_PITCH, box, centred, ring_side
from .layers import RULES
from .pcells import LayoutError, Mosfet, Shapes, nm


class Stub:
    """A Metal2 riser from a device terminal into a routing channel"""

    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side
        self.width = STUB

    def x_range(self):
        return self.x - self.width // 2, self.x - self.width // 2 + self.width


class Channel:
    """Metal3 tracks between a row below and a row above, one track for each net

    A net of None keeps its track free, to space the nets on either side.
    """

    def __init__(self, nets, bottom):
        self.nets = list(nets)
        self.bottom = bottom
        self.tracks = {net: bottom + TRACK_PITCH // 2 + index * TRACK_PITCH
                       for index, net in enumerate(self.nets) if net is not None}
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
            other_low, other_high = other.x_range()
            other_y_low, other_y_high = self.span(other)

            # stubs of one net share a via only when they are centred on each other
            if other.net == stub.net and (other.x == stub.x or low > other_high + SPACE or other_low > high + SPACE):
                continue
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


# source landing of a device in a series stack, left of its gate landing, nm
SOURCE_STUB_X = GATE_STUB_X - 800
SOURCE_GAP = 1000


class Device:
    """A MOSFET placed in a row, with landings for its gate and drain stubs

    A device whose source is a signal net (the upper device of a series stack) gets a third
    landing left of its gate, and its source bar stays off the supply ring.
    """

    def __init__(self, name, model, w, l, nf, gate, drain, thick_oxide=False, strap=None, source=None):
        self.name, self.gate, self.drain, self.source = name, gate, drain, source
        options = {} if strap is None else {"strap": strap}
        self.mos = Mosfet(model, nm(w), nm(l), nf, thick_oxide=thick_oxide, **options)
        self.length = self.mos.length
        self.finger = self.mos.finger

    @property
    def lead(self):
        """Room left of the Activ that the device's own landings need"""
        return SOURCE_GAP if self.source else 0

    def stubs(self, x, y, side):
        """Trial stubs of a device at x, for fitting it into a channel"""
        stubs = [Stub(self.gate, x + GATE_STUB_X, y, side), Stub(self.drain, x + self.length + DRAIN_STUB_X, y, side)]
        if self.source:
            stubs.append(Stub(self.source, x + SOURCE_STUB_X, y, side))
        return stubs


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

    # source landing left of the gate landing, for a stacked device
    if device.source:
        source = ports["s"]
        source_pad = centred(SOURCE_STUB_X, source.center().y, STUB)
        local.add("Metal1", box(source_pad.left, source.bottom, source.left, source.top))
        local.add("Metal1", source_pad)
        local.add("Via1", centred(SOURCE_STUB_X, source.center().y, RULES["V1.a"]))
        local.add("Metal2", source_pad)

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
    if device.source:
        source_box = source_pad.transformed(trans)
        roots.append((device.source, x + SOURCE_STUB_X, source_box.bottom if mirror else source_box.top))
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
            if not device.source:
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
        x += device.lead
        xs.append(x)
        x += device.length + DEVICE_GAP
    return xs


def fit(devices, channel, start, y, side, fixed=None, limit=60000):
    """Leftmost positions whose stubs meet no other net in the channel"""
    xs, x = [], start
    fixed = fixed or {}
    for device in devices:
        x += device.lead
        if device.name in fixed:
            if fixed[device.name] < x:
                raise LayoutError(f"{device.name} is fixed at {fixed[device.name]} nm, left of the row's end at {x} nm")
            x = fixed[device.name]
        while True:
            trial = device.stubs(x, y, side)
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


def hv(name, kind, w, l, nf, gate, drain):
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    return Device(name, model, w, l, nf, gate, drain)


def lv(name, kind, w, l, gate, drain, source=None):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return Device(name, model, w, l, 1, gate, drain, source=source)
