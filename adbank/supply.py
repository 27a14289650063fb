"""Driver supply slices"""

import klayout.db as db

from .devices import Cmim
from .frame import PAD_METAL, PAD_OPENING, RAILS, box, ring_side, spine
from .layers import RULES
from .pcells import CUTS, VIA_MARGIN, LayoutError, Mosfet, bond_pad, cut_array, cut_positions, down, tap_ring, via_stack
from .placement import source_to_ring

# supply lanes of the decoupling, Metal2 to Metal5, nm
LANES = {"IOVSS": (1000, 4000), "IOVDD": (66000, 69000)}
LANE_BOTTOM = 76500

# decoupling MOS rows, nm
CAP_MODEL = "sg13_hv_nmos"
CAP_FINGERS = 11
CAP_FINGER = 9600
CAP_LENGTH = 5000
CAP_ROWS = 11
ROW_BOTTOM = 76200
ROW_GAP = 600
RING_WIDTH = 1000
RING_X = (2000, 68000)
DEVICE_X = 4000
BELOW_DEVICE = 1000
ABOVE_DEVICE = 1500
SLICE_TOP = 238000

# MIM plates under the rails, nm
PLATE_X = (5000, 65000)
PLATE_INSET = RULES["MIM.c"]

# pad exits, nm
EXIT_FINGERS = 3
EXIT_GAP = 2100
CROSSING_X = [(5000, 34000), (36000, 65000)]
CROSSING_OVERLAP = 2000


# decoupling MOS rows

def cap_row(canvas, bottom):
    """One MOS capacitor in its own ptap ring on IOVSS, its gate on Metal2 out to the IOVDD lane"""
    device = Mosfet(CAP_MODEL, CAP_FINGERS * CAP_FINGER, CAP_LENGTH, CAP_FINGERS)
    top = bottom + RING_WIDTH + BELOW_DEVICE + CAP_FINGER + ABOVE_DEVICE + RING_WIDTH
    ring = tap_ring(box(RING_X[0], bottom, RING_X[1], top), "ptap", RING_WIDTH)
    canvas.place(ring)
    y = ring.ports["inner"].bottom + BELOW_DEVICE
    placed = canvas.place(device.shapes(), db.Trans(db.Vector(DEVICE_X, y)))
    if placed["d"].right > LANES["IOVDD"][0] - 2 * RULES["Mn.e"]:
        raise LayoutError("decoupling drain strap reaches the IOVDD lane")

    # tie the source bar to the ring and the drain strap to the IOVSS lane
    source_to_ring(canvas, placed, ring_side(ring, "bottom"), False)
    strap = placed["d"]
    canvas.add("Metal2", box(LANES["IOVSS"][0], strap.bottom, strap.left + 100, strap.top))

    # take the gate comb out to the IOVDD lane, clear of the IOVSS lane
    gate = placed["g"]
    start = LANES["IOVSS"][1] + 2 * RULES["Mn.e"]
    size, space = CUTS["Via1"]["size"], CUTS["Via1"]["space"]
    low = down((gate.top + gate.bottom - size) // 2)
    xs = cut_positions(max(gate.left, start) + RULES["V1.c1"], gate.right - RULES["V1.c1"], size, space)
    for x in xs:
        canvas.add("Via1", box(x, low, x + size, low + size))
    enclosure = RULES["V1.c1"]
    canvas.add("Metal2", box(max(gate.left, start), low - enclosure, LANES["IOVDD"][0] + 100, low + size + enclosure))
    return ring, device


def cap_rows(canvas):
    """Rows of MOS capacitors from the Activ floor up to the top of the slice"""
    rings, devices = [], []
    bottom = ROW_BOTTOM
    for _ in range(CAP_ROWS):
        ring, device = cap_row(canvas, bottom)
        rings.append(("IOVSS", ring))
        devices.append(device)
        bottom = ring.ports["outer"].top + ROW_GAP
    if rings[-1][1].ports["outer"].top > SLICE_TOP:
        raise LayoutError("decoupling rows run past the top of the slice")
    return rings, devices


def lanes(canvas, rings):
    """IOVSS and IOVDD lanes beside the rows, each tied to its rail and IOVSS to every ring"""
    top = max(ring.ports["outer"].top for _, ring in rings)
    for net, lane in LANES.items():
        spine(canvas, net, LANE_BOTTOM, top, rings, lane)
    return top


# MIM plates under the rails

def mim_plate(canvas, rail_net, x_range=PLATE_X, link=True):
    """cap_cmim under a rail with its top plate on that rail, and its Metal5 joined to the other lane"""
    if rail_net not in ("IOVSS", "IOVDD"):
        raise LayoutError(f"no MIM plate under rail {rail_net!r}")
    low, high = RAILS[rail_net]
    left, right = x_range
    cap = Cmim(right - left - 2 * PLATE_INSET, high - low - 2 * PLATE_INSET)
    canvas.place(cap.shapes(), db.Trans(db.Vector(left, low)))
    if link:
        other = "IOVDD" if rail_net == "IOVSS" else "IOVSS"
        lane_left, lane_right = LANES[other]
        if lane_left >= right:
            canvas.add("Metal5", box(right - PLATE_INSET, low, lane_left + 100, high))
        else:
            canvas.add("Metal5", box(lane_right - 100, low, left + PLATE_INSET, high))
    return cap


# pad connections

def exit_fingers(left, right, bottom, top):
    """Equal fingers across the pad's top edge, EXIT_GAP apart"""
    width = down((right - left - (EXIT_FINGERS - 1) * EXIT_GAP) // EXIT_FINGERS)
    pitch = width + EXIT_GAP
    return [box(left + index * pitch, bottom, left + index * pitch + width, top) for index in range(EXIT_FINGERS)]


def ground_pad(canvas):
    """dvss: the pad on TopMetal2 and TopMetal1 straight into the IOVSS rail; returns the TopVia2 count of the exit"""
    pad = bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal1", ring=True)
    canvas.place(pad)
    rail_low = RAILS["IOVSS"][0]
    space = RULES["TV2.b"]
    enclosure = VIA_MARGIN["TopVia2"]
    ring_top = max(via.top for via in pad.boxes("TopVia2"))
    count = 0
    for finger in exit_fingers(PAD_METAL.left, PAD_METAL.right, PAD_METAL.top, rail_low):
        canvas.add("TopMetal2", finger)
        canvas.add("TopMetal1", finger)

        # fill the exit between the pad's via ring and the rail's first via row
        vias = box(finger.left + enclosure, max(finger.bottom + enclosure, ring_top + space),
                   finger.right - enclosure, rail_low + enclosure - space)
        count += cut_array(canvas, "TopVia2", vias)
    return count


def power_pad(canvas):
    """dvdd: the pad down to Metal3 under its opening, across the IOVSS rail on Metal3 to Metal5 and up into IOVDD"""
    keep_out = db.Region()
    for left, right in CROSSING_X:
        keep_out.insert(box(left, PAD_OPENING.top, right, PAD_METAL.top).enlarged(RULES["TV2.c"], RULES["TV2.c"]))
    canvas.place(bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal1", ring=True, keep_out=keep_out))
    counts = {"under_pad": via_stack(canvas, PAD_OPENING, "Metal3", "TopMetal1"), "into_rail": 0}

    # cross in strips no wider than a plate without slits
    low, high = RAILS["IOVDD"]
    for left, right in CROSSING_X:
        strip = box(left, PAD_OPENING.top - CROSSING_OVERLAP, right, high)
        for metal in ("Metal3", "Metal4", "Metal5"):
            canvas.add(metal, strip)
        stack = box(left, low + 500, right, high - 500)
        counts["into_rail"] += via_stack(canvas, stack, "Metal3", "TopMetal1")
    return counts
