"""Slice frame, rails and supply straps"""

import klayout.db as db

from .layers import RULES
from .pcells import LayoutError, bond_pad, cut_array, via_stack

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


# supply spines and stacks

def spine(canvas, net, y_bottom, y_top, rings, lane=None):
    """Metal2 to Metal5 strap in a side lane, tapping every ring of its net"""
    left, right = lane or LANES[net]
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
