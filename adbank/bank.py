"""Abutted array of slices"""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .frame import HEIGHT, RAILS, WIDTH
from .layers import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE
from .pcells import write_gds

RAIL_METALS = ("TopMetal1", "TopMetal2")

# depth probed on each side of a slice edge, and how far from it a tap ring is looked for, nm
EDGE_DEPTH = 1000
RING_REACH = 10000

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# the library's bank, left to right: PAD0 is the leftmost output, five pitches from adbank_dvss
BANK = "adbank_bank"
BANK_CELLS = [
    "adbank_out_std", "adbank_out_std", "adbank_out_std", "adbank_out_std", "adbank_dvdd", "adbank_dvss",
    "adbank_out_std", "adbank_out_std", "adbank_out_std", "adbank_out_std", "adbank_vss", "adbank_vdd", "adbank_in",
]
# ports named apart from the numbering of the others: the input's pad is PADIN, not a ninth PAD
BANK_RENAMES = {("adbank_in", "PAD"): "PADIN"}


class BankError(ValueError):
    pass


@dataclass
class Pin:
    net: str
    metal: str
    box: db.Box


@dataclass
class Slice:
    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list
    pins: list


@dataclass
class Bank:
    name: str
    slices: list
    layout: db.Layout
    top: db.Cell
    ports: list
    names: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rings: list = field(default_factory=list)


# slice views

def subckt_ports(path, name):
    """Ports of the .subckt line of name, continuation lines included"""
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BankError(f"{path} holds no .subckt {name}")


def slice_pins(layout, cell):
    """Labelled pin boxes of a slice, from the pin shapes and texts of its top cell"""
    pins = []
    for metal in METALS:
        number, _ = LAYERS[metal]
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        texts = [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]
        for polygon in db.Region(cell.shapes(index)).each():
            names = {text for text, point in texts if polygon.inside(db.Point(point.x, point.y))}
            if len(names) != 1:
                raise BankError(f"{cell.name}: pin shape on {metal} at {polygon.bbox()} carries {sorted(names) or 'no'} label")
            pins.append(Pin(names.pop(), metal, polygon.bbox()))
    return pins


def read_slice(name, gds_folder, schematic_folder):
    schematic = Path(schematic_folder) / f"{name}.spice"
    if not schematic.is_file():
        raise BankError(f"unknown cell {name}: no schematic {schematic}")
    path = Path(gds_folder) / f"{name}.gds"
    if not path.is_file():
        raise BankError(f"{name}: no layout {path}; build it with python -m adbank.cells {gds_folder} {name}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BankError(f"{name}: can't read {path} ({error})") from error
    cell = layout.cell(name)
    if cell is None or cell.is_empty():
        raise BankError(f"{path} holds no cell {name} with shapes")

    # check the unit and the frame
    if round(layout.dbu * 1000, 9) != 1:
        raise BankError(f"{path} has a database unit of {layout.dbu} um, not 0.001 um")
    boundary = layout.find_layer(*LAYERS["prBoundary"])
    outline = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    expected = db.Box(0, 0, WIDTH, HEIGHT)
    if outline != expected:
        raise BankError(f"{name}: prBoundary is {outline}, not the {WIDTH / 1000:g} by {HEIGHT / 1000:g} um frame")
    if not expected.contains(cell.bbox().p1) or not expected.contains(cell.bbox().p2):
        raise BankError(f"{name}: shapes spill out of the frame to {cell.bbox()}")

    # match the labels with the schematic's ports
    ports, pins = subckt_ports(schematic, name), slice_pins(layout, cell)
    labelled = {pin.net for pin in pins}
    if missing := [port for port in ports if port not in labelled]:
        raise BankError(f"{name}: no labelled pin for {' '.join(missing)}")
    if strangers := sorted(labelled - set(ports)):
        raise BankError(f"{name}: labels {' '.join(strangers)} are no ports of {schematic}")
    return Slice(name, layout, cell, ports, pins)


# port names

def port_names(slices, renames=None):
    """Each slice's {port: array net}, and the array's ports in order

    renames maps (cell, port) to an array name that stands apart from the numbering of the other slices' ports.
    """
    renames = renames or {}
    cell_names = {one.name for one in slices}
    if strangers := sorted(f"{cell}.{port}" for cell, port in renames if cell not in cell_names):
        raise BankError(f"renames of {' '.join(strangers)} name no slice of the array")
    for (cell, port), name in renames.items():
        one = next(one for one in slices if one.name == cell)
        if port not in one.ports or port in RAILS:
            raise BankError(f"{cell} has no signal port {port} to rename to {name}")
        if sum(1 for other in slices if other.name == cell) > 1:
            raise BankError(f"{cell} stands more than once in the array, so {cell}.{port} can't be renamed to one net")
    counts = Counter(port for one in slices for port in dict.fromkeys(one.ports)
                     if port not in RAILS and (one.name, port) not in renames)
    seen, maps, signals, supplies = Counter(), [], [], []
    for one in slices:
        names = {}
        for port in one.ports:
            if port in RAILS:
                names[port] = port
                if port not in supplies:
                    supplies.append(port)
                continue
            if (one.name, port) in renames:
                names[port] = renames[one.name, port]
            elif counts[port] > 1:
                names[port] = f"{port}{seen[port]}"
                seen[port] += 1
            else:
                names[port] = port
            signals.append(names[port])
        maps.append(names)
    order = signals + supplies
    if clashes := sorted(name for name, count in Counter(order).items() if count > 1):
        raise BankError(f"array ports {' '.join(clashes)} would name two nets")
    return maps, order


# placement and labels

def label(layout, cell, metal, text, box):
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
    for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(box.center())))


def flat_region(bank, name):
    index = bank.layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(bank.top.begin_shapes_rec(index)).merged()


def place(name, slices):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    masters = {}
    for position, one in enumerate(slices):
        if one.name not in masters:
            master = layout.create_cell(one.name)
            master.copy_tree(one.cell)
            masters[one.name] = master
        top.insert(db.CellInstArray(masters[one.name].cell_index(), db.Trans(position * WIDTH, 0)))
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, len(slices) * WIDTH, HEIGHT))
    return layout, top


def place_labels(bank, maps):
    """Signal pins of every slice under their array names, each supply from the first slice that has it"""
    done = set()
    for position, (one, names) in enumerate(zip(bank.slices, maps)):
        shift = db.Trans(position * WIDTH, 0)
        for pin in one.pins:
            net = names[pin.net]
            if pin.net in RAILS and pin.net in done:
                continue
            bank.labels.append(Pin(net, pin.metal, pin.box.transformed(shift)))
        done |= {pin.net for pin in one.pins if pin.net in RAILS}
    for pin in bank.labels:
        label(bank.layout, bank.top, pin.metal, pin.net, pin.box)

    # check that every label lies on its metal
    metals = {metal: flat_region(bank, metal) for metal in {pin.metal for pin in bank.labels}}
    bare = [pin for pin in bank.labels if not (db.Region(pin.box) - metals[pin.metal]).is_empty()]
    if bare:
        raise BankError("labels off their metal: " + ", ".join(f"{pin.net} on {pin.metal} at {pin.box}" for pin in bare))


# junctions

def um(value):
    return f"{value / 1000:g}"


def spans(region):
    return ", ".join(f"y = {um(box.bottom)} to {um(box.top)} um" for box in sorted(piece.bbox() for piece in region.each()))


def rail_misses(region, count, net, metal, names):
    """Where one rail on one metal fails to cross a slice edge or to run through the array"""
    low, high = RAILS[net]
    misses = []

    # probe both sides of every edge
    for edge in range(count + 1):
        x = edge * WIDTH
        for side, strip in (("left", db.Box(x - EDGE_DEPTH, low, x, high)), ("right", db.Box(x, low, x + EDGE_DEPTH, high))):
            owner = edge - 1 if side == "left" else edge
            if not 0 <= owner < count:
                continue
            gap = (db.Region(strip) - region).merged()
            if not gap.is_empty():
                misses.append(f"edge x = {um(x)} um, {side} side ({names[owner]}): {net} on {metal} missing over {spans(gap)}")

    # follow the rail from the left end to the right end
    band = region & db.Region(db.Box(0, low, count * WIDTH, high))
    start = [piece for piece in band.each() if piece.bbox().left <= 0]
    if not any(piece.bbox().right >= count * WIDTH for piece in start):
        misses.append(f"{net} on {metal} does not run in one piece from x = 0 to {um(count * WIDTH)} um")
    return misses


def junction_misses(bank):
    names = [one.name for one in bank.slices]
    misses = []
    for metal in RAIL_METALS:
        region = flat_region(bank, metal)
        for net in RAILS:
            misses += rail_misses(region, len(names), net, metal, names)
    return misses


# guard rings at the edges

def tap_regions(bank):
    activ, nwell = flat_region(bank, "Activ"), flat_region(bank, "NWell")
    psd = flat_region(bank, "pSD")
    return {"P+": (activ & psd) - nwell, "N+": (activ & nwell) - psd}


def nearest(region, window, side):
    """The tap edge nearest the slice edge within window, and the y spans of the shapes that reach it"""
    pieces = [piece.bbox() for piece in (region & db.Region(window)).merged().each()]
    if not pieces:
        return None, []
    x = max(box.right for box in pieces) if side == "left" else min(box.left for box in pieces)
    at = [box for box in pieces if (box.right if side == "left" else box.left) == x]
    return x, sorted((box.bottom, box.top) for box in at)


def ring_junctions(bank):
    """For every inner edge and tap kind: the gaps from each side to the edge and whether the rings meet"""
    found = []
    for kind, region in tap_regions(bank).items():
        for edge in range(1, len(bank.slices)):
            x = edge * WIDTH
            left, left_y = nearest(region, db.Box(x - RING_REACH, 0, x, HEIGHT), "left")
            right, right_y = nearest(region, db.Box(x, 0, x + RING_REACH, HEIGHT), "right")
            overlap = [(max(a[0], b[0]), min(a[1], b[1])) for a in left_y for b in right_y if min(a[1], b[1]) > max(a[0], b[0])]
            found.append(dict(
                kind=kind, edge=x, left=None if left is None else x - left, right=None if right is None else right - x,
                left_y=left_y, right_y=right_y, meets=left == x and right == x and bool(overlap)))
    return found


def ring_lines(rings):
    lines = []
    for ring in rings:
        sides = []
        for side in ("left", "right"):
            if ring[side] is None:
                sides.append(f"none within {um(RING_REACH)} um on the {side}")
                continue
            places = ", ".join(f"{um(low)} to {um(high)}" for low, high in ring[f"{side}_y"])
            sides.append(f"{um(ring[side])} um on the {side} (y = {places} um)")
        verdict = "meet" if ring["meets"] else "do not meet"
        lines.append(f"edge x = {um(ring['edge'])} um, {ring['kind']} taps {verdict}: nearest {sides[0]}, {sides[1]}")
    return lines


# array

def build(name, cells, gds_folder, schematic_folder="cells", renames=None):
    if not cells:
        raise BankError("no slices given")
    if not NAME.fullmatch(name):
        raise BankError(f"{name!r} is no cell name")
    if name in cells:
        raise BankError(f"the array {name} can't hold itself")
    slices = [read_slice(cell, gds_folder, schematic_folder) for cell in cells]
    maps, order = port_names(slices, renames)
    layout, top = place(name, slices)
    bank = Bank(name, slices, layout, top, order, maps)
    place_labels(bank, maps)
    bank.rings = ring_junctions(bank)
    return bank


def schematic(bank, generator):
    lines = [
        f"* {bank.name} schematic",
        f"* generated by {generator}, do not edit",
        f"* slices from left to right: {' '.join(one.name for one in bank.slices)}",
        "",
        f".subckt {bank.name} {' '.join(bank.ports)}",
    ]
    for position, (one, names) in enumerate(zip(bank.slices, bank.names)):
        lines.append(f"Xslice{position} {' '.join(names[port] for port in one.ports)} {one.name}")
    lines += [f".ends {bank.name}", ""]
    return "\n".join(lines)


def model(bank, generator):
    """Verilog of the array from the models of its signal slices, with their pins renamed"""
    from . import verilog
    inputs, outputs, body = [], [], []
    for one, names in zip(bank.slices, bank.names):
        signals = [port for port in one.ports if port not in verilog.SUPPLIES]
        if one.name not in verilog.MODELS:
            if signals:
                raise BankError(f"{one.name} has signal pins {' '.join(signals)} but no Verilog model")
            continue
        spec = verilog.MODELS[one.name]
        rename = lambda match: names.get(match.group(0), match.group(0))
        inputs += [names[port] for port in spec["inputs"]]
        outputs += [names[port] for port in spec["outputs"]]
        body.append(re.sub(r"\b[A-Z][A-Z0-9]*\b", rename, spec["body"]))
    lines = [f"// Generated by {generator}; do not edit.\n", "`timescale 1ns / 1ps\n\n", f"module {bank.name} (\n",
             "`ifdef USE_POWER_PINS\n", *(f"  inout {supply},\n" for supply in verilog.SUPPLIES), "`endif\n"]
    declared = [f"  input {port}" for port in inputs] + [f"  output {port}" for port in outputs]
    if not declared:
        raise BankError(f"{bank.name} has no signal pins to model")
    lines.append(",\n".join(declared) + "\n);\n\n")
    lines += body
    lines.append("\nendmodule\n")
    return "".join(lines)


# picture

PICTURE_LAYERS = [("TopMetal2", "#9fb4cc"), ("Passiv", "#e8c65a")]
PICTURE_SCALE = 1.0  # px per um


def picture(bank, generator):
    """SVG of the array: top metal and pad openings, each slice's outline and name, and the rails' nets"""
    if not bank.slices:
        raise BankError("no slices to draw")
    width, height = len(bank.slices) * WIDTH / 1000, HEIGHT / 1000
    margin = 60
    scale = PICTURE_SCALE

    def y(value_nm):
        return (HEIGHT - value_nm) / 1000 * scale

    lines = [
        f"<!-- {bank.name} layout, generated by {generator}; do not edit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * scale + margin:g}" height="{height * scale + 40:g}" '
        f'viewBox="0 0 {width * scale + margin:g} {height * scale + 40:g}" font-family="sans-serif" font-size="9">',
        f'<rect width="100%" height="100%" fill="white"/>',
    ]
    for name, colour in PICTURE_LAYERS:
        region = flat_region(bank, name)
        if region.is_empty():
            raise BankError(f"{bank.name} has nothing on {name} to draw")
        for piece in region.decompose_trapezoids_to_region(db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()).each():
            box = piece.bbox()
            lines.append(f'<rect x="{box.left / 1000 * scale:g}" y="{y(box.top):g}" width="{box.width() / 1000 * scale:g}" '
                         f'height="{box.height() / 1000 * scale:g}" fill="{colour}"/>')
    for position, one in enumerate(bank.slices):
        left = position * WIDTH / 1000 * scale
        lines.append(f'<rect x="{left:g}" y="0" width="{WIDTH / 1000 * scale:g}" height="{height * scale:g}" '
                     f'fill="none" stroke="black" stroke-width="0.6"/>')
        label = one.name.removeprefix("adbank_")
        lines.append(f'<text x="{left + WIDTH / 2000 * scale:g}" y="{y(160000):g}" text-anchor="middle" '
                     f'transform="rotate(-90 {left + WIDTH / 2000 * scale:g} {y(160000):g})">{label}</text>')
    pads = [pin for pin in bank.labels if pin.metal == "TopMetal2" and pin.net not in RAILS]
    for pin in pads:
        lines.append(f'<text x="{pin.box.center().x / 1000 * scale:g}" y="{height * scale + 14:g}" text-anchor="middle">{pin.net}</text>')
    for net, (low, high) in RAILS.items():
        lines.append(f'<text x="{width * scale + 4:g}" y="{y((low + high) // 2) + 3:g}">{net}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def write(bank, gds_folder, schematic_path, generator):
    gds_folder = Path(gds_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    path = gds_folder / f"{bank.name}.gds"
    write_gds(bank.layout, path)
    schematic_path = Path(schematic_path)
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    schematic_path.write_text(schematic(bank, generator))
    model_path = schematic_path.with_suffix(".v")
    model_path.write_text(model(bank, generator))
    return path, schematic_path, model_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.bank")
    parser.add_argument("gds", help="folder of the slice layouts, where the array is written too")
    parser.add_argument("name", help="cell name of the array")
    parser.add_argument("cells", nargs="*", help=f"slices from left to right (for {BANK}: its own order when left out)")
    parser.add_argument("--schematics", default="cells", help="folder of the slice schematics")
    parser.add_argument("--schematic", help="schematic to write (default: cells/NAME.spice beside the gds folder)")
    parser.add_argument("--picture", help="SVG of the array's layout to write as well")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = "python -m adbank.bank " + " ".join(argv)
    renames = {}
    if args.name == BANK:
        if args.cells and args.cells != BANK_CELLS:
            raise SystemExit(f"bank: {BANK} is {' '.join(BANK_CELLS)}, not {' '.join(args.cells)}")
        args.cells, renames = list(BANK_CELLS), BANK_RENAMES
    schematic_path = Path(args.schematic or Path(args.gds).parent / "cells" / f"{args.name}.spice")
    gds_path = Path(args.gds) / f"{args.name}.gds"

    # remove the last outputs, so that a failed run leaves none behind
    for path in (gds_path, schematic_path, schematic_path.with_suffix(".v")):
        path.unlink(missing_ok=True)

    try:
        # read and place the slices
        print(f"bank: {args.name} from {' '.join(args.cells) or 'no slices'}")
        bank = build(args.name, args.cells, args.gds, args.schematics, renames)
        print(f"bank: ports {' '.join(bank.ports)}")

        # report the guard rings, then judge the rails
        for line in ring_lines(bank.rings):
            print(f"bank: {line}")
        misses = junction_misses(bank)
        for line in misses:
            print(f"bank: miss: {line}")
        if misses:
            raise BankError(f"{len(misses)} rail junction misses")
        print(f"bank: every rail crosses all {len(bank.slices) + 1} slice edges on {' and '.join(RAIL_METALS)}")
        for path in write(bank, args.gds, schematic_path, command):
            print(f"bank: wrote {path}")
        if args.picture:
            path = Path(args.picture)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(picture(bank, command))
            print(f"bank: wrote {path}")
    except BankError as error:
        raise SystemExit(f"bank: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
