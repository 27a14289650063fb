"""Driver supply slices"""

import klayout.db as db

from .devices import Cmim
from .frame import PAD_METAL, PAD_OPENING, RAILS, box, ring_side, spine
from .layers import METALS, RULES
from .pcells import (
    COLUMN, CUT_ENCLOSURE, CUTS, VIA_MARGIN, LayoutError, Mosfet, Shapes, bond_pad, cut_array, cut_positions, down,
    tap_ring, via_stack,
)
from .placement import source_to_ring

HTRAPEZOIDS = db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()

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


# core supply slices, nm
#
# The pad reaches its narrow rail across both wide rails. Under them only Metal1 to Metal5 are free, so the
# lane takes those across nearly the whole width, in strips no wider than 30 um so that no metal needs slits
# (Slt.c); between the IOVDD rail and the narrow rails both top metals join in. adbank_vdd carries Metal2 to Metal5 on under the VSS rail, in parallel with the top metals where they
# run, so that Metal1 stays free for the decoupling beneath, and rises into a plate of both top metals over its
# VDD rail. supply_resistance counts this path in squares and cuts (hand_core).
CORE_PAD_NETS = {"adbank_vss": "VSS", "adbank_vdd": "VDD"}
CORE_LANE = [(1500, 22500), (24500, 45500), (47500, 68500)]
CORE_LANE_Y = (63000, 170000)
CORE_LANE_JOIN = (68000, 72000)
CORE_STACK_Y = (144500, 169500)
CORE_TOP = [(1500, 31000), (36000, 65500)]
CORE_TOP_Y = {"VSS": (144000, 200000), "VDD": (144000, 195000)}
CORE_CROSS = [(3500, 22500), (24500, 45500), (47500, 64000)]
CORE_CROSS_Y = (144000, 236000)
CORE_DOWN_Y = (172000, 194500)
CORE_PLATE_Y = (216000, 236000)

# IOVDD to IOVSS cmim under the wide rails of adbank_vss, each Metal5 plate tied up into the other rail, nm
CORE_MIM_X = {"IOVSS": (5000, 34000), "IOVDD": (36000, 65000)}

# VDD to VSS decoupling in the isolated p-well, nm
CORE_CAP_MODEL = "sg13_lv_nmos"
CORE_CAP_FINGER = 8400
CORE_CAP_LENGTH = 3800
CORE_CAP_FINGERS = 14
CORE_CAP_ROWS = 5
CORE_ISO_Y = (171000, 238000)
CORE_BAR = 1000
CORE_SPINE = 1500
CORE_CAP_X = 4600


def core_lane_metals(net):
    """adbank_vss keeps Metal5 under the wide rails for its cmim"""
    return ("Metal1", "Metal4") if net == "VSS" else ("Metal1", "Metal5")


def overlaps(uppers, lowers, low, high, least=2000):
    """Boxes from low to high where a strip of one set lies over a strip of the other, each least wide at least"""
    found = []
    for left, right in uppers:
        for lower_left, lower_right in lowers:
            x0, x1 = max(left, lower_left), min(right, lower_right)
            if x1 - x0 >= least:
                found.append(box(x0, low, x1, high))
    return found


def core_pad(canvas, net):
    """The pad down to Metal1 under its opening, the lane under the wide rails, and both top metals up to the
    narrow rails; for VDD also the crossing under the VSS rail and the plate over the VDD rail"""
    if net not in ("VSS", "VDD"):
        raise LayoutError(f"no core supply pad for {net!r}")
    canvas.place(bond_pad(PAD_METAL, PAD_OPENING, stack_bottom="TopMetal1", ring=True))
    via_stack(canvas, PAD_OPENING, "Metal1", "TopMetal1")

    # lane under the wide rails: necks inside the pad, so that every metal leaves it across its top edge with
    # the full exit (Pad.fR), and Metal5 only past the pad, so that none lies under the TopVia2 ring within dfpad
    # (Pad.gR); Metal5 joins the lane through a Via4 array just past the pad
    bottom, top = core_lane_metals(net)
    low, high = CORE_LANE_Y
    metals = METALS[METALS.index(bottom): METALS.index(top) + 1]
    for left, right in CORE_LANE:
        neck = box(max(left, PAD_OPENING.left), low, min(right, PAD_OPENING.right), PAD_METAL.top)
        for metal in metals:
            if metal != "Metal5":
                canvas.add(metal, neck)
            canvas.add(metal, box(left, PAD_METAL.top, right, high))
        if "Metal5" in metals:
            cut_array(canvas, "Via4", box(left, CORE_LANE_JOIN[0], right, CORE_LANE_JOIN[1]), VIA_MARGIN["Via4"])
    stack_low, stack_high = CORE_STACK_Y
    top_low, top_high = CORE_TOP_Y[net]
    for area in overlaps(CORE_TOP, CORE_LANE, stack_low, stack_high):
        via_stack(canvas, area, "Metal1", "TopMetal1")
    for left, right in CORE_TOP:
        strip = box(left, top_low, right, top_high)
        canvas.add("TopMetal1", strip)
        canvas.add("TopMetal2", strip)
        cut_array(canvas, "TopVia2", strip.enlarged(-VIA_MARGIN["TopVia2"], -VIA_MARGIN["TopVia2"]))
    if net == "VSS":
        return

    # VDD: Metal2 to Metal5 on under the VSS rail, joined to the top metals before it, up into the plate
    cross_low, cross_high = CORE_CROSS_Y
    plate_low, plate_high = CORE_PLATE_Y
    for left, right in CORE_CROSS:
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            canvas.add(metal, box(left, cross_low, right, cross_high))
        via_stack(canvas, box(left, plate_low + 500, right, plate_high - 500), "Metal2", "TopMetal1")
    for area in overlaps(CORE_TOP, CORE_CROSS, *CORE_DOWN_Y):
        via_stack(canvas, area, "Metal2", "TopMetal1", metals=False)
    plate = box(CORE_CROSS[0][0], plate_low, CORE_CROSS[-1][1], plate_high)
    canvas.add("TopMetal1", plate)
    canvas.add("TopMetal2", plate)
    # TopVia2 over the rail's own straps
    margin = VIA_MARGIN["TopVia2"]
    cut_array(canvas, "TopVia2", box(plate.left + margin, RAILS["VDD"][1] + 1000, plate.right - margin, plate.top - margin))


def core_mim(canvas):
    """adbank_vss: a cmim under each wide rail, its Metal5 plate carried under the other rail and stacked into it"""
    caps = []
    for rail_net, (left, right) in CORE_MIM_X.items():
        caps.append(mim_plate(canvas, rail_net, (left, right), link=False))
        other = "IOVDD" if rail_net == "IOVSS" else "IOVSS"
        low, high = RAILS[rail_net]
        other_low, other_high = RAILS[other]
        canvas.add("Metal5", box(left, min(low, other_low), right, max(high, other_high)))
        via_stack(canvas, box(left, other_low + 1000, right, other_high - 1000), "Metal5", "TopMetal1")
    return caps


# VDD to VSS decoupling

def tap_bar(canvas, outer, cuts=None):
    """ptap1 bar with Metal1 over it; cuts is the part of it that holds contacts"""
    canvas.add("Activ", outer)
    grow = RULES["pSD.c1"]
    canvas.add("pSD", outer.enlarged(grow, grow))
    enclosure = CUT_ENCLOSURE
    cut_array(canvas, "Cont", (cuts or outer).enlarged(-enclosure, -enclosure))
    inset = CUT_ENCLOSURE - RULES["M1.c1"]
    metal = outer.enlarged(-inset, -inset)
    canvas.add("Metal1", metal)
    return metal


def cap_device():
    """lv NMOS capacitor with source and drain joined on Metal1 below the fingers, so that it needs no Metal2"""
    device = Mosfet(CORE_CAP_MODEL, CORE_CAP_FINGERS * CORE_CAP_FINGER, CORE_CAP_LENGTH, CORE_CAP_FINGERS,
                    thick_oxide=False)
    drawn = device.shapes()
    shapes = Shapes()
    for layer, item in drawn.items:
        if layer not in ("Metal2", "Via1"):
            shapes.add(layer, item)
    source = drawn.ports["s"]
    for index in range(1, device.nf + 1, 2):
        for x in device.columns(index):
            shapes.add("Metal1", box(x - COLUMN // 2, source.bottom, x + COLUMN // 2, RULES["M1.c1"] + COLUMN))
    shapes.ports = {key: drawn.ports[key] for key in ("g", "s", "activ", "body")}
    return device, shapes


def core_caps(canvas):
    """Rows of lv NMOS capacitors, gate on VDD, in one isolated p-well on VSS

    nBuLay under the region and an NWell ring with its ntap ring on VDD keep VSS off the substrate. A ptap comb
    on VSS (bars under each row, joined by a spine on the right) ties sources, drains and the well; the gates
    leave on Metal1 to the left, where the comb is open, onto the ntap ring. The spine and the ring rise to their
    rails under the narrow pair.
    """
    low, high = CORE_ISO_Y
    well = box(600, low, 69400, high)
    canvas.add("nBuLay", well.enlarged(-400, -400))
    ntap = tap_ring(box(1200, low + 600, 68800, high - 600), "ntap", CORE_SPINE)
    canvas.place(ntap)
    hole = ntap.ports["inner"].enlarged(-600, -600)
    for piece in (db.Region(well) - db.Region(hole)).decompose_trapezoids_to_region(HTRAPEZOIDS).each():
        canvas.add("NWell", piece.bbox())

    # ptap comb
    left, right = hole.left + 500, hole.right - 500
    bars, devices = [], []
    device, shapes = cap_device()
    bottom = hole.bottom + 500
    for _ in range(CORE_CAP_ROWS):
        bars.append(box(left, bottom, right, bottom + CORE_BAR))
        y = bottom + CORE_BAR + BELOW_DEVICE
        bottom = y + device.finger + ABOVE_DEVICE
    bars.append(box(left, bottom, right, bottom + CORE_BAR))
    if bars[-1].top > hole.top - 500:
        raise LayoutError("decoupling rows run past the isolated region")
    spine_box = box(right - CORE_SPINE, bars[0].bottom, right, bars[-1].top)
    bar_metals = [tap_bar(canvas, bar, box(bar.left, bar.bottom, spine_box.left - 200, bar.top)) for bar in bars]
    tap_bar(canvas, spine_box)
    spine_metal = spine_box.enlarged(-(CUT_ENCLOSURE - RULES["M1.c1"]), -(CUT_ENCLOSURE - RULES["M1.c1"]))

    # rows
    ring_left = ring_side(ntap, "left")
    for bar in bar_metals[:-1]:
        y = bar.top - (CUT_ENCLOSURE - RULES["M1.c1"]) + BELOW_DEVICE
        placed = canvas.place(shapes, db.Trans(db.Vector(CORE_CAP_X, y)))
        if placed["activ"].right > spine_box.left - 1000:
            raise LayoutError("decoupling capacitor reaches the ptap spine")
        source_to_ring(canvas, placed, bar, False)
        gate = placed["g"]
        canvas.add("Metal1", box(ring_left.left, gate.bottom, gate.left + 100, gate.top))
        devices.append(device)

    # up to the rails
    for metal, net in ((spine_metal, "VSS"), (ring_left, "VDD"), (ring_side(ntap, "right"), "VDD")):
        rail_low, rail_high = RAILS[net]
        via_stack(canvas, box(metal.left, rail_low + 2000, metal.right, rail_high - 2000), "Metal1", "TopMetal1")
    return devices
