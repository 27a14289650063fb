"""Own parametric cells"""

import klayout.db as db

from .layers import GRID, LAYERS, METALS, PIN_DATATYPE, RULES, TEXT_DATATYPE, VIAS


HTRAPEZOIDS = db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()


class LayoutError(ValueError):
    pass


def on_grid(value):
    if value % GRID:
        raise LayoutError(f"{value} nm is off the {GRID} nm grid")
    return value


def down(value):
    return (value // GRID) * GRID


def up(value):
    return -((-value) // GRID) * GRID


def nm(value_um):
    value = round(value_um * 1000)
    return on_grid(value)


class Shapes:
    """Boxes by layer name, placed later with a transformation"""

    def __init__(self):
        self.items = []
        self.ports = {}

    def add(self, layer, box):
        if layer not in LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty box on {layer}")
        for value in (box.left, box.bottom, box.right, box.top):
            on_grid(value)
        self.items.append((layer, box))
        return box

    def merge(self, other, trans=db.Trans()):
        for layer, box in other.items:
            self.items.append((layer, box.transformed(trans)))

    def boxes(self, layer):
        return [box for name, box in self.items if name == layer]

    def bbox(self, layers=None):
        result = db.Box()
        for name, box in self.items:
            if layers is None or name in layers:
                result += box
        return result

    def region(self, layer):
        region = db.Region()
        for box in self.boxes(layer):
            region.insert(box)
        return region.merged()


class Canvas(Shapes):
    """The top cell being drawn, in nm"""

    def __init__(self, name):
        super().__init__()
        self.name = name
        self.labels = []

    def place(self, shapes, trans=db.Trans()):
        self.merge(shapes, trans)
        return {key: box.transformed(trans) for key, box in shapes.ports.items()}

    def label(self, metal, text, box):
        self.add(metal, box)
        self.labels.append((metal, text, box))

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        indexes = {}
        for name, box in self.items:
            if name not in indexes:
                indexes[name] = layout.layer(*LAYERS[name])
            cell.shapes(indexes[name]).insert(box)
        for name in list(indexes):
            merged = db.Region(cell.shapes(indexes[name])).merged()
            cell.shapes(indexes[name]).clear()
            cell.shapes(indexes[name]).insert(merged)
        for metal, text, box in self.labels:
            number, _ = LAYERS[metal]
            pin = layout.layer(number, PIN_DATATYPE)
            cell.shapes(pin).insert(box)
            centre = box.center()
            for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
                target = layout.layer(number, datatype)
                cell.shapes(target).insert(db.Text(text, db.Trans(centre)))
        return layout, cell


def write_gds(layout, path):
    """Write GDS without the time stamps, so one layout always gives the same bytes"""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


# cut arrays

CUTS = {
    "Cont": dict(size=RULES["Cnt.a"], space=RULES["Cnt.b1"], big=RULES["Cnt.b1"]),
    "Via1": dict(size=RULES["V1.a"], space=RULES["V1.b"], big=RULES["V1.b1"]),
    "Via2": dict(size=RULES["V1.a"], space=RULES["V1.b"], big=RULES["V1.b1"]),
    "Via3": dict(size=RULES["V1.a"], space=RULES["V1.b"], big=RULES["V1.b1"]),
    "Via4": dict(size=RULES["V1.a"], space=RULES["V1.b"], big=RULES["V1.b1"]),
    "TopVia1": dict(size=RULES["TV1.a"], space=RULES["TV1.b"], big=RULES["TV1.b"]),
    "TopVia2": dict(size=RULES["TV2.a"], space=RULES["TV2.b"], big=RULES["TV2.b"]),
}

# enclosure of a via by the metal below and the metal above, taken as an endcap on every side
VIA_MARGIN = {
    "Via1": 50,
    "Via2": 50,
    "Via3": 50,
    "Via4": 50,
    "TopVia1": RULES["TV1.d"],
    "TopVia2": RULES["TV2.c"],
}


def cut_positions(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    total = count * size + (count - 1) * space
    start = low + down((high - low - total) // 2)
    return [start + index * (size + space) for index in range(count)]


def cut_array(shapes, layer, box, margin=0):
    """Fill box, less margin, with as many cuts as fit"""
    rule = CUTS[layer]
    size = rule["size"]
    low_x, high_x = box.left + margin, box.right - margin
    low_y, high_y = box.bottom + margin, box.top - margin
    xs = cut_positions(low_x, high_x, size, rule["space"])
    ys = cut_positions(low_y, high_y, size, rule["space"])
    if len(xs) > 3 and len(ys) > 3 and rule["big"] > rule["space"]:
        xs = cut_positions(low_x, high_x, size, rule["big"])
        ys = cut_positions(low_y, high_y, size, rule["big"])
    if not xs or not ys:
        raise LayoutError(f"no {layer} fits in {box} with margin {margin}")
    for x in xs:
        for y in ys:
            shapes.add(layer, db.Box(x, y, x + size, y + size))
    return len(xs) * len(ys)


def via_stack(shapes, box, bottom, top, metals=True):
    """Metal from bottom to top over box, with full via arrays between"""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise LayoutError(f"via stack from {bottom} to {top}")
    count = 0
    for level in range(low, high + 1):
        if metals:
            shapes.add(METALS[level], box)
    for level in range(low, high):
        via = VIAS[level]
        count += cut_array(shapes, via, box, VIA_MARGIN[via])
    return count


# MOSFET with fingers

DEVICES = {
    "sg13_hv_nmos": dict(polarity="n", thick=True, lmin=RULES["Gat.a3"]),
    "sg13_hv_pmos": dict(polarity="p", thick=True, lmin=RULES["Gat.a4"]),
    "sg13_lv_nmos": dict(polarity="n", thick=False, lmin=RULES["Gat.a"]),
    "sg13_lv_pmos": dict(polarity="p", thick=False, lmin=RULES["Gat.a"]),
}

CUT = RULES["Cnt.a"]
CUT_ENCLOSURE = RULES["Cnt.c"]
CUT_TO_GATE = RULES["Cnt.f"]
END_DIFFUSION = CUT_ENCLOSURE + CUT + CUT_TO_GATE
INNER_DIFFUSION = 2 * CUT_TO_GATE + CUT
COLUMN = CUT + 2 * RULES["M1.c1"]
GATE_HEAD = CUT + 2 * RULES["Cnt.d"]
STRAP = RULES["V1.a"] + 2 * RULES["V1.c1"]
MIN_FINGER = 400


class Mosfet:
    """Gate comb on top on Metal1, source bar below on Metal1, drains strapped on Metal2"""

    def __init__(self, model, w, l, nf=1, thick_oxide=True, strap=STRAP, drain_length=None):
        if model not in DEVICES:
            raise LayoutError(f"unknown device {model}")
        device = DEVICES[model]
        self.model, self.nf, self.l = model, nf, on_grid(l)
        self.w = on_grid(w)
        self.finger = on_grid(w // nf) if w % nf == 0 else None
        if self.finger is None:
            raise LayoutError(f"w = {w} nm does not split into {nf} fingers on grid")
        if self.finger < MIN_FINGER:
            raise LayoutError(f"finger width {self.finger} nm is below {MIN_FINGER} nm")
        if self.l < device["lmin"]:
            raise LayoutError(f"l = {l} nm is below {device['lmin']} nm for {model}")
        if nf < 1:
            raise LayoutError("a device needs at least one finger")
        self.polarity = device["polarity"]
        self.thick = device["thick"]
        self.thick_oxide = thick_oxide and self.thick
        self.strap = strap
        self.pitch = self.l + INNER_DIFFUSION

        # A long drain lies between two gates, so only an even comb can have one.
        if drain_length is not None:
            if nf % 2:
                raise LayoutError(f"a long drain needs an even number of fingers, not {nf}")
            if on_grid(drain_length) < INNER_DIFFUSION:
                raise LayoutError(f"drain length {drain_length} nm is below {INNER_DIFFUSION} nm")
        self.drain_length = drain_length
        self.diffusions = [END_DIFFUSION] + [self.inner(index) for index in range(1, nf)] + [END_DIFFUSION]
        self.length = sum(self.diffusions) + nf * self.l

    def inner(self, index):
        if index % 2 and self.drain_length is not None:
            return self.drain_length
        return INNER_DIFFUSION

    def gate_x(self, index):
        return sum(self.diffusions[:index + 1]) + index * self.l

    def column_x(self, index):
        if index == 0:
            return CUT_ENCLOSURE + CUT // 2
        return self.gate_x(index - 1) + self.l + CUT_TO_GATE + CUT // 2

    def columns(self, index):
        """Contact columns of one diffusion, as centres"""
        if index == 0 or index == self.nf or self.diffusions[index] == INNER_DIFFUSION:
            return [self.column_x(index)]
        low = self.gate_x(index - 1) + self.l + CUT_TO_GATE
        high = self.gate_x(index) - CUT_TO_GATE
        return [x + CUT // 2 for x in cut_positions(low, high, CUT, RULES["Cnt.b1"])]

    def shapes(self):
        shapes = Shapes()
        width = self.finger
        shapes.add("Activ", db.Box(0, 0, self.length, width))

        # gate fingers and comb
        endcap = RULES["Gat.c"]
        head_bottom = width + endcap
        head_top = head_bottom + GATE_HEAD
        for index in range(self.nf):
            x = self.gate_x(index)
            shapes.add("GatPoly", db.Box(x, -endcap, x + self.l, head_bottom))
        left, right = self.gate_x(0), self.gate_x(self.nf - 1) + self.l
        if right - left < GATE_HEAD:
            grow = up((GATE_HEAD - (right - left)) // 2 + 1)
            left, right = left - grow, right + grow
        head = shapes.add("GatPoly", db.Box(left, head_bottom, right, head_top))
        inner = db.Box(head.left, head.bottom, head.right, head.top)
        cut_array(shapes, "Cont", inner, RULES["Cnt.d"])
        cuts = [box for box in shapes.boxes("Cont") if box.bottom >= head_bottom]
        gate_box = db.Box()
        for box in cuts:
            gate_box += box
        gate_box = gate_box.enlarged(RULES["M1.c1"], RULES["M1.c1"])
        gate = shapes.add("Metal1", gate_box)

        # diffusion columns
        ys = cut_positions(CUT_ENCLOSURE, width - CUT_ENCLOSURE, CUT, RULES["Cnt.b1"])
        if not ys:
            raise LayoutError("finger too narrow for a contact")
        column_low = ys[0] - RULES["M1.c1"]
        column_high = ys[-1] + CUT + RULES["M1.c1"]
        middle = down(width // 2)
        source_top = -(RULES["M1.b"] + 40)
        source_bottom = source_top - COLUMN
        drains, sources = [], []
        for index in range(self.nf + 1):
            xs = self.columns(index)
            for x in xs:
                for y in ys:
                    shapes.add("Cont", db.Box(x - CUT // 2, y, x + CUT // 2, y + CUT))
            x = xs[0]
            low, high = column_low, column_high
            if index % 2 == 0:
                low = source_bottom
                sources.append(x)
            else:
                half = max(STRAP // 2, 175)
                low = min(low, middle - half)
                high = max(high, middle + half)
                drains.append(xs)
            shapes.add("Metal1", db.Box(xs[0] - COLUMN // 2, low, xs[-1] + COLUMN // 2, high))
        source = shapes.add(
            "Metal1",
            db.Box(sources[0] - COLUMN // 2, source_bottom, sources[-1] + COLUMN // 2, source_top),
        )

        # drain strap on Metal2
        strap_low = middle - self.strap // 2
        strap_high = strap_low + self.strap
        if strap_low < column_low or strap_high > column_high:
            strap_low, strap_high = middle - STRAP // 2, middle - STRAP // 2 + STRAP
        drain_left = drains[0][0] - STRAP // 2
        drain_right = max(drains[-1][-1] + STRAP // 2, drain_left + 500)
        drain = shapes.add("Metal2", db.Box(drain_left, strap_low, drain_right, strap_high))
        for xs in drains:
            via_box = db.Box(xs[0] - COLUMN // 2, strap_low, xs[-1] + COLUMN // 2, strap_high)
            cut_array(shapes, "Via1", via_box, 35)

        # implants and oxide
        body = shapes.bbox(["Activ", "GatPoly"])
        if self.polarity == "p":
            shapes.add("pSD", body.enlarged(RULES["pSD.c"], RULES["pSD.i1"] - RULES["Gat.c"]))
        if self.thick_oxide:
            shapes.add("ThickGateOx", body.enlarged(RULES["TGO.c"], RULES["TGO.c"]))

        shapes.ports = {
            "g": gate,
            "s": source,
            "d": drain,
            "activ": db.Box(0, 0, self.length, width),
            "body": body,
        }
        return shapes


# guard and tap rings

RING = 500


def tap_ring(outer, kind, width=RING, well_margin=None, well_ring=False):
    """Closed ring of ptap1 or ntap1 with Metal1 over it"""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown ring kind {kind}")
    if width < CUT + 2 * CUT_ENCLOSURE:
        raise LayoutError(f"ring width {width} nm holds no contact")
    for value in (outer.left, outer.bottom, outer.right, outer.top):
        on_grid(value)
    inner = outer.enlarged(-width, -width)
    if inner.width() < RULES["Act.b"] or inner.height() < RULES["Act.b"]:
        raise LayoutError("ring too small")
    shapes = Shapes()
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        shapes.add("Activ", side)
    metal_inset = CUT_ENCLOSURE - RULES["M1.c1"]
    for index, side in enumerate(sides):
        if index < 2:
            box = side.enlarged(-CUT_ENCLOSURE, -CUT_ENCLOSURE)
        else:
            box = db.Box(side.left + CUT_ENCLOSURE, side.bottom + 130, side.right - CUT_ENCLOSURE, side.top - 130)
        cut_array(shapes, "Cont", box)
        metal = side.enlarged(-metal_inset, -metal_inset) if index < 2 else db.Box(
            side.left + metal_inset, side.bottom - metal_inset, side.right - metal_inset, side.top + metal_inset)
        shapes.add("Metal1", metal)
    if kind == "ptap":
        grow = RULES["pSD.c1"]
        outer_implant = outer.enlarged(grow, grow)
        inner_implant = inner.enlarged(-grow, -grow)
        for box in (
            db.Box(outer_implant.left, outer_implant.bottom, outer_implant.right, inner_implant.bottom),
            db.Box(outer_implant.left, inner_implant.top, outer_implant.right, outer_implant.top),
            db.Box(outer_implant.left, inner_implant.bottom, inner_implant.left, inner_implant.top),
            db.Box(inner_implant.right, inner_implant.bottom, outer_implant.right, inner_implant.top),
        ):
            shapes.add("pSD", box)
    if well_margin is not None:
        well = outer.enlarged(well_margin, well_margin)
        if well_ring:
            hole = inner.enlarged(-well_margin, -well_margin)
            for box in (
                db.Box(well.left, well.bottom, well.right, hole.bottom),
                db.Box(well.left, hole.top, well.right, well.top),
                db.Box(well.left, hole.bottom, hole.left, hole.top),
                db.Box(hole.right, hole.bottom, well.right, hole.top),
            ):
                shapes.add("NWell", box)
        else:
            shapes.add("NWell", well)
    shapes.ports = {"outer": outer, "inner": inner, "metal": outer.enlarged(-metal_inset, -metal_inset)}
    return shapes


def ring_box(shapes_box, clearance, width=RING):
    """Outer box of a ring that clears shapes_box by clearance"""
    grow = clearance + width
    box = shapes_box.enlarged(grow, grow)
    return db.Box(down(box.left), down(box.bottom), up(box.right), up(box.top))


# pad and rails

def bond_pad(metal_box, opening_box, stack_bottom="Metal2", ring=True, keep_out=None):
    """TopMetal2 pad with its opening, stacked down to stack_bottom through a via ring

    keep_out is a region that the ring's vias stay out of.
    """
    if not metal_box.contains(opening_box.p1) or not metal_box.contains(opening_box.p2):
        raise LayoutError("pad opening outside the pad metal")
    border = min(
        opening_box.left - metal_box.left,
        opening_box.bottom - metal_box.bottom,
        metal_box.right - opening_box.right,
        metal_box.top - opening_box.top,
    )
    if border < RULES["Pas.c"]:
        raise LayoutError(f"pad metal encloses its opening by {border} nm")
    shapes = Shapes()
    shapes.add("TopMetal2", metal_box)
    shapes.add("dfpad", metal_box)
    shapes.add("Passiv", opening_box)
    low = METALS.index(stack_bottom)
    for level in range(low, len(METALS) - 1):
        shapes.add(METALS[level], metal_box)
    for level in range(low, len(METALS) - 1):
        via = VIAS[level]
        margin = VIA_MARGIN[via]
        frame = border
        if ring:
            pieces = [
                db.Box(metal_box.left, metal_box.bottom, metal_box.right, metal_box.bottom + frame),
                db.Box(metal_box.left, metal_box.top - frame, metal_box.right, metal_box.top),
                db.Box(metal_box.left, metal_box.bottom + frame, metal_box.left + frame, metal_box.top - frame),
                db.Box(metal_box.right - frame, metal_box.bottom + frame, metal_box.right, metal_box.top - frame),
            ]
        else:
            pieces = [metal_box]
        for index, piece in enumerate(pieces):
            box = piece.enlarged(-margin, -margin)
            if index >= 2:
                gap = CUTS[via]["space"]
                box = db.Box(box.left, box.bottom + gap, box.right, box.top - gap)
            if keep_out is None:
                cut_array(shapes, via, box)
                continue
            free = db.Region(box) - keep_out
            size = CUTS[via]["size"]
            for part in free.decompose_trapezoids_to_region(HTRAPEZOIDS).each():
                part = part.bbox()
                if part.width() >= size and part.height() >= size:
                    cut_array(shapes, via, part)
    shapes.ports = {"pad": metal_box, "opening": opening_box}
    return shapes


def rail(x_left, x_right, y_bottom, y_top):
    """Supply rail on TopMetal1 and TopMetal2, strapped by TopVia2 along its length"""
    box = db.Box(x_left, y_bottom, x_right, y_top)
    if box.height() < RULES["TM2.a"]:
        raise LayoutError("rail narrower than TopMetal2 allows")
    shapes = Shapes()
    shapes.add("TopMetal1", box)
    shapes.add("TopMetal2", box)
    margin = RULES["TV2.c"]
    inner = db.Box(box.left + margin + RULES["TV2.b"] // 2, box.bottom + margin,
                   box.right - margin - RULES["TV2.b"] // 2, box.top - margin)
    cut_array(shapes, "TopVia2", db.Box(down(inner.left), inner.bottom, down(inner.right), inner.top))
    shapes.ports = {"rail": box}
    return shapes
