"""Resistor, clamp and MIM capacitor PCells"""

import klayout.db as db

from .layers import RULES
from .pcells import CUT, LayoutError, Mosfet, Shapes, cut_positions, on_grid, tap_ring

# kit limits of the models, nm
MILLIMETRE = 1_000_000
LIMITS = {
    "rppd": dict(w=(500, MILLIMETRE), l=(500, MILLIMETRE)),
    "cap_cmim": dict(w=(RULES["MIM.a"], MILLIMETRE), l=(RULES["MIM.a"], MILLIMETRE)),
}

# Metal1 past the contacts, so a single contact still meets M1.d
METAL_OVER_CUT = 70


def checked(model, name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{model} {name} = {value!r} is not a whole number of nm")
    low, high = LIMITS[model][name]
    if not low <= value <= high:
        raise LayoutError(f"{model} {name} = {value} nm is outside {low} to {high} nm")
    return on_grid(value)


# p+ poly resistor

HEAD = RULES["Rppd.c"] + CUT + RULES["Cnt.d"]
IMPLANT_X = RULES["Sal.c"]
IMPLANT_Y = RULES["Rppd.b"]


class Rppd:
    """Straight rppd along y with one contact row in each head"""

    def __init__(self, w, l):
        self.w = checked("rppd", "w", w)
        self.l = checked("rppd", "l", l)
        self.width = self.w + 2 * IMPLANT_X
        self.height = self.l + 2 * (HEAD + IMPLANT_Y)

    def shapes(self):
        shapes = Shapes()
        left, bottom = IMPLANT_X, HEAD + IMPLANT_Y
        right, top = left + self.w, bottom + self.l

        # draw the body under SalBlock
        body = shapes.add("PolyRes", db.Box(left, bottom, right, top))
        shapes.add("SalBlock", db.Box(left - RULES["Sal.c"], bottom, right + RULES["Sal.c"], top))

        # draw both heads with a contact row each
        xs = cut_positions(left + RULES["Cnt.d"], right - RULES["Cnt.d"], CUT, RULES["Cnt.b"])
        heads = []
        for low, high, cut_y in (
            (bottom - HEAD, bottom, bottom - RULES["Rppd.c"] - CUT),
            (top, top + HEAD, top + RULES["Rppd.c"]),
        ):
            shapes.add("GatPoly", db.Box(left, low, right, high))
            for x in xs:
                shapes.add("Cont", db.Box(x, cut_y, x + CUT, cut_y + CUT))
            metal = db.Box(xs[0], cut_y, xs[-1] + CUT, cut_y + CUT).enlarged(METAL_OVER_CUT, METAL_OVER_CUT)
            heads.append(shapes.add("Metal1", metal))

        # cover all of the poly with pSD and EXTBlock
        implant = db.Box(0, 0, self.width, self.height)
        shapes.add("pSD", implant)
        shapes.add("EXTBlock", implant)

        shapes.ports = {"minus": heads[0], "plus": heads[1], "body": body, "outline": implant}
        return shapes


# gate-off MOS clamps in their own tap rings

CLAMP_RING = 1000
CLAMP_CLEARANCE = 800
WELL_MARGIN = 300
CLAMPS = {"n": ("sg13_hv_nmos", "ptap"), "p": ("sg13_hv_pmos", "ntap")}


class Clamp:
    """hv MOS with its gate and source tied to a tap ring of its body, and long drains on Metal2

    An n clamp sits in a ptap ring and a p clamp in an ntap ring over its NWell, so the drain
    junction clamps the drain net to the ring's rail.
    """

    def __init__(self, polarity, w, l, nf, drain_length):
        if polarity not in CLAMPS:
            raise LayoutError(f"unknown clamp polarity {polarity!r}")
        for name, value in (("w", w), ("l", l), ("nf", nf), ("drain_length", drain_length)):
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise LayoutError(f"clamp {name} = {value!r} is not a positive whole number")
        self.polarity = polarity
        self.model, self.ring_kind = CLAMPS[polarity]
        self.mos = Mosfet(self.model, w, l, nf, drain_length=drain_length)

    def shapes(self):
        shapes = Shapes()
        device = self.mos.shapes()
        extent = device.bbox()
        offset = CLAMP_RING + CLAMP_CLEARANCE
        trans = db.Trans(db.Vector(offset - extent.left, offset - extent.bottom))
        shapes.merge(device, trans)
        ports = {key: box.transformed(trans) for key, box in device.ports.items()}

        # close the tap ring around it, over an NWell for a p clamp
        outer = db.Box(0, 0, extent.width() + 2 * offset, extent.height() + 2 * offset)
        margin = WELL_MARGIN if self.polarity == "p" else None
        ring = tap_ring(outer, self.ring_kind, CLAMP_RING, margin)
        shapes.merge(ring)
        metal = ring.ports["metal"]
        inset = metal.bottom - outer.bottom
        inner = ring.ports["inner"]
        bottom = db.Box(metal.left, metal.bottom, metal.right, inner.bottom - inset)
        top = db.Box(metal.left, inner.top + inset, metal.right, metal.top)

        # tie the source bar down and the gate comb up to the ring
        source, gate = ports["s"], ports["g"]
        shapes.add("Metal1", db.Box(source.left, bottom.bottom, source.right, source.top))
        shapes.add("Metal1", db.Box(gate.left, gate.bottom, gate.right, top.top))

        shapes.ports = {"drain": ports["d"], "ring": bottom, "activ": ports["activ"], "outline": outer}
        if margin is not None:
            shapes.ports["well"] = outer.enlarged(margin, margin)
        return shapes


# MIM capacitor between Metal5 and TopMetal1

VMIM = RULES["TV1.a"]
VMIM_SPACE = 840
AREA_CAP = 1.5e-15       # F/um2, cap_carea of the kit's cmim model at typical
PERIMETER_CAP = 40e-18   # F/um, CJSW of the same model


class Cmim:
    """cap_cmim with the MIM plate w along x and l along y, its vias on Vmim under a TopMetal1 plate"""

    def __init__(self, w, l):
        self.w = checked("cap_cmim", "w", w)
        self.l = checked("cap_cmim", "l", l)
        area = self.w * self.l
        if area < RULES["MIM.f"]:
            raise LayoutError(f"cap_cmim area {area / 1e6:.4f} um2 is below {RULES['MIM.f'] / 1e6} um2")
        if area > RULES["MIM.g"]:
            raise LayoutError(f"cap_cmim area {area / 1e6:.1f} um2 is above {RULES['MIM.g'] / 1e6:.0f} um2")
        self.margin = RULES["MIM.c"]
        self.width = self.w + 2 * self.margin
        self.height = self.l + 2 * self.margin

    def capacitance(self):
        """Plate and edge capacitance at typical, in F"""
        w, l = self.w / 1000, self.l / 1000
        return w * l * AREA_CAP + 2 * (w + l) * PERIMETER_CAP

    def shapes(self):
        shapes = Shapes()
        plate = db.Box(self.margin, self.margin, self.margin + self.w, self.margin + self.l)
        shapes.add("MIM", plate)
        bottom = shapes.add("Metal5", db.Box(0, 0, self.width, self.height))

        # fill the plate with vias at the kit's pitch
        inside = plate.enlarged(-RULES["MIM.d"], -RULES["MIM.d"])
        xs = cut_positions(inside.left, inside.right, VMIM, VMIM_SPACE)
        ys = cut_positions(inside.bottom, inside.top, VMIM, VMIM_SPACE)
        if not xs or not ys:
            raise LayoutError(f"no via fits on a {self.w} by {self.l} nm MIM plate")
        for x in xs:
            for y in ys:
                shapes.add("Vmim", db.Box(x, y, x + VMIM, y + VMIM))
        vias = db.Box(xs[0], ys[0], xs[-1] + VMIM, ys[-1] + VMIM)
        top = shapes.add("TopMetal1", vias.enlarged(RULES["TV1.d"], RULES["TV1.d"]))

        shapes.ports = {"plus": top, "minus": bottom, "plate": plate, "outline": bottom}
        return shapes
