"""Pad to rail resistance of the supply slices"""

import argparse
import functools
import re
import sys
from pathlib import Path

from adbank import cells, spice, supply

from .frame import PAD_METAL, PAD_OPENING, RAILS, WIDTH, box
from .layers import METALS, VIAS
from .supply import CROSSING_X, LANES, exit_fingers

ROOT = spice.ROOT
PADS = {"adbank_dvss": "IOVSS", "adbank_dvdd": "IOVDD", "adbank_vss": "VSS", "adbank_vdd": "VDD"}
LIMIT_MOHM = 100.0

# node pick, um
EDGE_UM = 6.0
LANE_UM = (LANES["IOVSS"][1] / 1000, LANES["IOVDD"][0] / 1000)

# Magic's ext2spice writes every extresist resistor 0.5 mohm higher than the .res.ext holds, and signoff's
# netlist carries that, so the network is rebuilt with it to stand for signoff's netlist.
EXT2SPICE_OFFSET_OHM = 0.5e-3

# checks
MIN_NODES = 20
SAME_NETWORK = 0.01
HAND_RATIO = 1.5

# sheet resistance, mohm per square, and cut resistance, mohm per cut (typical section of the Magic extraction tech)
SHEET = {"Metal1": 110.0, "Metal2": 88.0, "Metal3": 88.0, "Metal4": 88.0, "Metal5": 88.0, "TopMetal1": 18.0, "TopMetal2": 11.0}
CUT = {"Via1": 9000.0, "Via2": 9000.0, "Via3": 9000.0, "Via4": 9000.0, "TopVia1": 2200.0, "TopVia2": 1100.0}

RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')
RESIST = re.compile(r'^resist\s+"([^"]+)"\s+"([^"]+)"\s+([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$')
SCALE = re.compile(r"^scale\s+\S+\s+\S+\s+(\S+)\s*$")


class SupplyError(RuntimeError):
    pass


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def res_ext_path(cell, build=ROOT / "build"):
    return Path(build) / "signoff" / f"adbank.extract.{cell}" / "cells" / cell / "rc" / "flat.res.ext"


# extraction files

def read_res_ext(path):
    """Magic's rnodes, in um, and its resistors, in ohm"""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no .res.ext {path}; run signoff extract for the cell first")
    unit_um = None
    nodes, resistors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("scale"):
            match = SCALE.match(line)
            if not match:
                raise SupplyError(f"{path}:{number}: unreadable scale line")
            unit_um = float(match.group(1)) / 100
        elif line.startswith("rnode"):
            match = RNODE.match(line)
            if not match or unit_um is None:
                raise SupplyError(f"{path}:{number}: unreadable rnode line")
            nodes[match.group(1)] = (int(match.group(2)) * unit_um, int(match.group(3)) * unit_um)
        elif line.startswith("resist"):
            match = RESIST.match(line)
            if not match:
                raise SupplyError(f"{path}:{number}: unreadable resist line")
            resistors.append((match.group(1), match.group(2), float(match.group(3))))
    if not nodes or not resistors:
        raise SupplyError(f"{path}: no rnode or resist lines")
    unknown = {name for a, b, _ in resistors for name in (a, b)} - set(nodes)
    if unknown:
        raise SupplyError(f"{path}: resistors on {len(unknown)} nodes that no rnode line places, such as {min(unknown)}")
    return nodes, resistors


def read_netlist(path, cell):
    """Ports and resistors of the cell's subcircuit"""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no extracted netlist {path}; run make build/extracted/{cell}.spice first")
    ports, resistors, inside = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise SupplyError(f"{path} holds subcircuit {words[1] if len(words) > 1 else '?'}, not {cell}")
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Rr":
            if len(words) < 4:
                raise SupplyError(f"{path}: unreadable resistor line: {line.strip()}")
            try:
                ohms = spice.number(words[3])
            except spice.SpiceError:
                raise SupplyError(f"{path}: unreadable resistor value: {line.strip()}") from None
            resistors.append((words[1], words[2], ohms))
    if ports is None:
        raise SupplyError(f"{path}: no .subckt {cell}")
    if not resistors:
        raise SupplyError(f"{path}: no resistors, so it was not extracted with resistance")
    return ports, resistors


# the pad's net

def net_nodes(resistors, net):
    return {node for a, b, _ in resistors for node in (a, b) if node == net or node.startswith(net + "__")}


def pad_label(nodes_of_net, net):
    """The Magic label whose pieces carry the net's name"""
    labels = {re.match(r"(label\d+x)", node.split("__", 1)[1]).group(1)
              for node in nodes_of_net if "__" in node and re.match(r"label\d+x", node.split("__", 1)[1])}
    if len(labels) != 1:
        raise SupplyError(f"net {net} carries {len(labels)} Magic labels in the netlist, not one")
    return labels.pop()


def netlist_name(net, label, rnode):
    return net if rnode == label else f"{net}__{rnode.replace('.', '')}"


def check_together(rnodes, netlist_resistors, net, label):
    """The netlist's pieces of the net are rnodes of this .res.ext, and the .res.ext holds no fewer"""
    ours = {netlist_name(net, label, name) for name in rnodes if name.split(".")[0] == label}
    theirs = net_nodes(netlist_resistors, net)
    if net not in theirs:
        raise SupplyError(f"the netlist has no resistor on the port node {net}")
    if label not in rnodes:
        raise SupplyError(f"the .res.ext has no rnode {label}, the port's drive point")
    missing = sorted(theirs - ours)
    if missing:
        raise SupplyError(f"{len(missing)} nodes of {net} in the netlist are not in the .res.ext, such as {missing[0]}: "
                          "the two files come from different extractions")
    if len(ours) < max(MIN_NODES, len(theirs)):
        raise SupplyError(f"the .res.ext holds {len(ours)} nodes of {net}, fewer than {max(MIN_NODES, len(theirs))}")
    return ours


def pick(rnodes, label, band, edge=EDGE_UM, width=WIDTH / 1000, lanes=None):
    """rnodes of the label within edge of each slice edge and inside the rail band, optionally clear of the lanes"""
    low, high = band
    sides = {"left": [], "right": []}
    for name, (x, y) in sorted(rnodes.items()):
        if name.split(".")[0] != label or not low <= y <= high:
            continue
        if lanes is not None and not lanes[0] <= x <= lanes[1]:
            continue
        if x <= edge:
            sides["left"].append((name, x))
        elif x >= width - edge:
            sides["right"].append((name, x))
    return sides


def network(resistors, label, net, offset=0.0):
    """The label's resistors with the netlist's node names"""
    return [(netlist_name(net, label, a), netlist_name(net, label, b), ohms + offset)
            for a, b, ohms in resistors if a.split(".")[0] == label and b.split(".")[0] == label and a != b]


# ngspice deck

def subcircuit(name, port, resistors):
    lines = [f".subckt {name} {port}"]
    lines += [f"R{index} {a} {b} {ohms:.9g}" for index, (a, b, ohms) in enumerate(resistors)]
    return lines + [f".ends {name}"]


def deck(networks, cases):
    """cases: (figure, network, port, sink nodes); 1 A into the port, every sink at 0 V"""
    lines = ["* pad to rail resistance, 1 A into the port"]
    for name, (port, resistors) in networks.items():
        lines += subcircuit(name, port, resistors)
    for index, (figure, name, sinks) in enumerate(cases):
        if not sinks:
            raise SupplyError(f"{figure}: no sink node")
        lines.append(f"x{index} drive{index} {name}")
        lines.append(f"idrive{index} 0 drive{index} 1")
        lines += [f"vsink{index}_{number} x{index}.{node.lower()} 0 0" for number, node in enumerate(sinks)]
    lines += [".control", "set num_threads=1", "op"]
    for index, (figure, _, _) in enumerate(cases):
        lines += [f"let {figure} = v(drive{index}) * 1000", f'echo "{figure} = $&{figure}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistances(networks, cases, folder):
    figures = spice.run(deck(networks, cases), folder, [figure for figure, _, _ in cases])
    return {figure: figures[figure.lower()] for figure, _, _ in cases}


# hand count

def cuts(canvas, layer, area):
    return sum(1 for box in canvas.boxes(layer) if area.contains(box.p1) and area.contains(box.p2))


def rail_spread(net, sides=2):
    """A rail on TopMetal1 and TopMetal2 from the slice's middle to its edges"""
    low, high = RAILS[net]
    half = (WIDTH / 2) / (high - low) * parallel(SHEET["TopMetal1"], SHEET["TopMetal2"])
    return half / sides


def pitch_mohm(net):
    """One slice pitch of a rail on TopMetal1 and TopMetal2, in mohm"""
    if net.upper() not in RAILS:
        raise SupplyError(f"no rail {net}")
    return 2 * rail_spread(net.upper(), sides=1)


def hand_ground(canvas, sides=2):
    """Pad centre, TopMetal2 to the pad's top edge, three exit fingers on both top metals, IOVSS rail to the edges

    The exit's TopVia2 arrays join two metals that both run on into the rail, so they are left out of the series path.
    """
    centre = PAD_METAL.center().y
    rail_low = RAILS["IOVSS"][0]
    fingers = exit_fingers(PAD_METAL.left, PAD_METAL.right, PAD_METAL.top, rail_low)
    both = parallel(SHEET["TopMetal1"], SHEET["TopMetal2"])
    return [
        ("pad, TopMetal2, centre to top edge", (PAD_METAL.top - centre) / PAD_METAL.width() * SHEET["TopMetal2"]),
        (f"{len(fingers)} exit fingers, both top metals",
         parallel(*[finger.height() / finger.width() * both for finger in fingers])),
        ("IOVSS rail to the edges", rail_spread("IOVSS", sides)),
    ]


def hand_power(canvas, sides=2):
    """Pad centre, TopMetal2 to the via ring on four sides, TopVia2 ring, stack down under the opening,
    Metal3 to Metal5 (with TopMetal1 over the pad) up to the strips, two strips to the middle of their stacks,
    stacks up into the IOVDD rail, rail to the edges
    """
    low, high = RAILS["IOVDD"]
    opening = PAD_OPENING
    strips = CROSSING_X
    strip_width = sum(right - left for left, right in strips)
    lower = parallel(SHEET["Metal3"], SHEET["Metal4"], SHEET["Metal5"])
    plate = parallel(lower, SHEET["TopMetal1"])
    stacks = [box(left, low, right, high) for left, right in strips]
    ring = cuts(canvas, "TopVia2", PAD_METAL)
    segments = [
        ("pad, TopMetal2, centre to four edges", (PAD_METAL.top - PAD_METAL.center().y) / PAD_METAL.width() / 4 * SHEET["TopMetal2"]),
        (f"pad via ring, {ring} TopVia2", CUT["TopVia2"] / ring),
    ]
    for layer in ("TopVia1", "Via4", "Via3"):
        count = cuts(canvas, layer, opening)
        segments.append((f"under the opening, {count} {layer}", CUT[layer] / count))
    segments.append(("pad plates, centre to top edge", (opening.top - opening.center().y) / opening.width() * plate))

    # the stack takes the current in along its height, so a third of it counts
    stack_height = high - low
    run = (low - opening.top) + stack_height / 3
    segments.append((f"{len(strips)} strips, Metal3 to Metal5", run / strip_width * lower))
    for layer in ("Via3", "Via4", "TopVia1"):
        count = sum(cuts(canvas, layer, stack) for stack in stacks)
        segments.append((f"into the rail, {count} {layer}", CUT[layer] / count))
    segments.append(("IOVDD rail to the edges", rail_spread("IOVDD", sides)))
    return segments


def stack_cuts(canvas, boxes, bottom, top):
    """One segment for each via level between bottom and top, over the given boxes"""
    low, high = METALS.index(bottom), METALS.index(top)
    segments = []
    for via in VIAS[low:high]:
        count = sum(cuts(canvas, via, area) for area in boxes)
        if not count:
            raise SupplyError(f"no {via} in {' '.join(str(area) for area in boxes)}")
        segments.append((f"{count} {via}", CUT[via] / count))
    return segments


def hand_core(canvas, net, sides=2):
    """Pad centre, TopMetal2 to the via ring, TopVia2 ring, stack down to Metal1 under the opening, pad
    plates, the lane under the wide rails, both top metals up to the narrow rails, rail to the edges

    For VDD, Metal2 to Metal5 run on from the lane under the VSS rail, in parallel with the top metals between
    the stack up into them and the stack back down, and rise into the plate over the VDD rail. Every via level
    of a stack is counted as if it carried the whole current, a third of each stack's height adds to the run
    beside it, and the rail counts on its own band only.
    """
    opening = PAD_OPENING
    first, last = supply.core_lane_metals(net)
    lane_metals = METALS[METALS.index(first): METALS.index(last) + 1]
    lane_sheet = parallel(*(SHEET[metal] for metal in lane_metals))
    both = parallel(SHEET["TopMetal1"], SHEET["TopMetal2"])
    lower = parallel(*(SHEET[metal] for metal in ("Metal2", "Metal3", "Metal4", "Metal5")))
    pad_vias = cuts(canvas, "TopVia2", PAD_METAL)
    segments = [
        ("pad, TopMetal2, centre to four edges", (PAD_METAL.top - PAD_METAL.center().y) / PAD_METAL.width() / 4 * SHEET["TopMetal2"]),
        (f"pad via ring, {pad_vias} TopVia2", CUT["TopVia2"] / pad_vias),
    ]
    segments += [(f"under the opening, {text}", value) for text, value in stack_cuts(canvas, [opening], "Metal1", "TopMetal1")]
    plate = parallel(*(SHEET[metal] for metal in METALS[:6]))
    segments.append(("pad plates, Metal1 to TopMetal1, centre to top edge", (opening.top - opening.center().y) / opening.width() * plate))

    # lane up to the stack into the top metals
    stack_low, stack_high = supply.CORE_STACK_Y
    stack_third = (stack_high - stack_low) / 3
    lane_width = sum(right - left for left, right in supply.CORE_LANE)
    run = (stack_low - opening.top) + stack_third
    segments.append((f"lane, {first} to {last}, {run / 1000:.4g} um over {lane_width / 1000:g} um", run / lane_width * lane_sheet))
    ups = supply.overlaps(supply.CORE_TOP, supply.CORE_LANE, stack_low, stack_high)
    up = stack_cuts(canvas, ups, "Metal1", "TopMetal1")
    top_width = sum(right - left for left, right in supply.CORE_TOP)
    rail_low, rail_high = RAILS[net]
    if net == "VSS":
        segments += [(f"up into the top metals, {text}", value) for text, value in up]
        run = (rail_low - stack_high) + stack_third
        segments.append((f"both top metals to the VSS rail, {run / 1000:.4g} um over {top_width / 1000:g} um", run / top_width * both))
    else:
        # between the two stacks: the top metals with both stacks, beside Metal2 to Metal5
        down_low, down_high = supply.CORE_DOWN_Y
        down_third = (down_high - down_low) / 3
        cross_width = sum(right - left for left, right in supply.CORE_CROSS)
        downs = supply.overlaps(supply.CORE_TOP, supply.CORE_CROSS, down_low, down_high)
        down = stack_cuts(canvas, downs, "Metal2", "TopMetal1")
        run = (down_low - stack_high) + stack_third + down_third
        over_top = sum(value for _, value in up) + run / top_width * both + sum(value for _, value in down)
        under = run / cross_width * lower
        segments.append((f"between the stacks, {run / 1000:.4g} um: both top metals with {sum(1 for _ in up)} and "
                         f"{sum(1 for _ in down)} via levels ({over_top:.3g} mohm) beside Metal2 to Metal5 over "
                         f"{cross_width / 1000:g} um ({under:.3g} mohm)", parallel(over_top, under)))
        plate_low, plate_high = supply.CORE_PLATE_Y
        plates = [box(left, plate_low + 500, right, plate_high - 500) for left, right in supply.CORE_CROSS]
        run = (plates[0].bottom - down_high) + down_third + plates[0].height() / 3
        segments.append((f"under the VSS rail, Metal2 to Metal5, {run / 1000:.4g} um over {cross_width / 1000:g} um", run / cross_width * lower))
        segments += [(f"up into the VDD plate, {text}", value) for text, value in stack_cuts(canvas, plates, "Metal2", "TopMetal1")]
    # the strips feed the rail along nearly all its length: a line fed evenly and held at both ends gives a
    # twelfth of its end-to-end resistance, and held at one end a third
    whole = WIDTH / (rail_high - rail_low) * both
    segments.append((f"{net} rail, fed along its length, to {'both edges' if sides == 2 else 'one edge'}",
                     whole / 12 if sides == 2 else whole / 3))
    return segments


HAND = {
    "adbank_dvss": hand_ground,
    "adbank_dvdd": hand_power,
    "adbank_vss": lambda canvas, sides=2: hand_core(canvas, "VSS", sides),
    "adbank_vdd": lambda canvas, sides=2: hand_core(canvas, "VDD", sides),
}


@functools.lru_cache(maxsize=None)
def drawn(cell):
    """The cell's canvas, drawn once and only read"""
    return cells.CELLS[cell]()


def hand_count(cell, sides=2):
    if cell not in HAND:
        raise SupplyError(f"no hand count for {cell}")
    return HAND[cell](drawn(cell), sides)


def agrees(extracted, hand, ratio=HAND_RATIO):
    if hand <= 0 or extracted <= 0:
        raise SupplyError(f"a resistance of {extracted if extracted <= 0 else hand} mohm can't be compared")
    return 1 / ratio <= extracted / hand <= ratio


# one cell

def describe(side):
    if not side:
        return "none"
    xs = sorted({x for _, x in side})
    shown = ", ".join(f"{x:g}" for x in xs[:6]) + (", ..." if len(xs) > 6 else "")
    return f"{len(side)} at x = {shown} um"


def measure(cell, netlist=None, res_ext=None, folder=None, edge=EDGE_UM):
    if cell not in PADS:
        raise SupplyError(f"{cell} is not a supply slice")
    net = PADS[cell]
    netlist = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{cell}.spice"
    res_ext = Path(res_ext) if res_ext else res_ext_path(cell)
    folder = Path(folder) if folder else ROOT / "build" / "supply_resistance" / cell
    misses = []

    # read both and check that they belong together
    print(f"supply_resistance: {cell}, pad net {net}", flush=True)
    print(f"netlist {netlist}\nres.ext {res_ext}", flush=True)
    ports, netlist_resistors = read_netlist(netlist, cell)
    if net not in ports:
        raise SupplyError(f"{netlist}: {net} is not a port of {cell}")
    rnodes, magic_resistors = read_res_ext(res_ext)
    label = pad_label(net_nodes(netlist_resistors, net), net)
    ours = check_together(rnodes, netlist_resistors, net, label)
    kept = sorted(net_nodes(netlist_resistors, net) - {net})
    print(f"{net} is Magic's {label}: {len(ours)} rnodes, {len(kept) + 1} kept in the netlist", flush=True)

    # pick the edge nodes
    band = tuple(value / 1000 for value in RAILS[net])
    picks = {
        "all": pick(rnodes, label, band, edge),
        "rail": pick(rnodes, label, band, edge, lanes=LANE_UM),
    }
    print(f"rail band y = {band[0]:g} to {band[1]:g} um, edge distance {edge:g} um", flush=True)
    for name, sides in picks.items():
        clear = "" if name == "all" else f", clear of the lanes (x {LANE_UM[0]:g} to {LANE_UM[1]:g} um)"
        print(f"pick {name}{clear}: left {describe(sides['left'])}; right {describe(sides['right'])}", flush=True)

    # simulate both networks
    networks = {
        "signoff_net": (net, network(magic_resistors, label, net, EXT2SPICE_OFFSET_OHM)),
        "magic_net": (net, network(magic_resistors, label, net)),
        "kept_net": (net, [(a, b, ohms) for a, b, ohms in netlist_resistors
                           if a in ours and b in ours and a != b]),
    }
    cases = []
    probes = kept[:: max(1, len(kept) // 3)][:3]
    for index, node in enumerate(probes):
        cases += [(f"kept{index}_mohm", "kept_net", [node]), (f"full{index}_mohm", "signoff_net", [node])]
    prefixes = {"all": "", "rail": "rail_"}
    for name, sides in picks.items():
        prefix = prefixes[name]
        nodes = {side: [node for node, _ in found] for side, found in sides.items()}
        if nodes["left"] and nodes["right"]:
            cases.append((f"{prefix}pad_rail_mohm", "signoff_net", [netlist_name(net, label, n) for n in nodes["left"] + nodes["right"]]))
        for side in ("left", "right"):
            if nodes[side]:
                cases.append((f"{prefix}{side}_mohm", "signoff_net", [netlist_name(net, label, n) for n in nodes[side]]))
            else:
                misses.append(f"pick {name} finds no node of {net} on the {side} side")
    band_nodes = [name for name, (x, y) in sorted(rnodes.items()) if name.split(".")[0] == label
                  and band[0] <= y <= band[1] and LANE_UM[0] <= x <= LANE_UM[1]]
    if band_nodes:
        sinks = [netlist_name(net, label, n) for n in band_nodes]
        cases += [("rail_band_mohm", "signoff_net", sinks), ("magic_band_mohm", "magic_net", sinks)]
    else:
        misses.append(f"no node of {net} on the rail band")
    both = picks["all"]["left"] + picks["all"]["right"]
    if picks["all"]["left"] and picks["all"]["right"]:
        cases.append(("magic_mohm", "magic_net", [netlist_name(net, label, n) for n, _ in both]))
    print(f"ngspice in {folder}", flush=True)
    figures = resistances(networks, cases, folder)

    # the rebuilt network must give what signoff's reduced netlist gives
    for index, node in enumerate(probes):
        reduced, full = figures[f"kept{index}_mohm"], figures[f"full{index}_mohm"]
        print(f"check {net} to {node}: netlist {reduced:.3f} mohm, rebuilt {full:.3f} mohm", flush=True)
        if abs(reduced - full) > SAME_NETWORK * full:
            raise SupplyError(f"the netlist gives {reduced:.3f} mohm from {net} to {node} and the .res.ext "
                              f"{full:.3f} mohm: the two files come from different extractions")

    # hand count
    segments = hand_count(cell)
    hand = sum(value for _, value in segments)
    for text, value in segments:
        print(f"hand: {text}: {value:.3f} mohm", flush=True)
    one_side = sum(value for _, value in hand_count(cell, sides=1))
    to_rail = sum(value for text, value in segments if "rail to the edges" not in text)

    # figures
    result = {name: figures[name] for name in figures if not name.startswith(("kept", "full"))}
    result["hand_mohm"], result["hand_side_mohm"], result["hand_band_mohm"] = hand, one_side, to_rail
    for name, value in result.items():
        print(f"{name} = {value:.4g}", flush=True)
    if "pad_rail_mohm" in result:
        if not agrees(result["pad_rail_mohm"], hand):
            misses.append(f"pad_rail_mohm {result['pad_rail_mohm']:.4g} and the hand count {hand:.4g} mohm "
                          f"differ by more than a factor of {HAND_RATIO:g}")
        if result["pad_rail_mohm"] > LIMIT_MOHM:
            misses.append(f"pad_rail_mohm {result['pad_rail_mohm']:.4g} is over {LIMIT_MOHM:g} mohm")
    else:
        misses.append("no pad_rail_mohm")
    if "rail_band_mohm" in result and not agrees(result["rail_band_mohm"], to_rail):
        misses.append(f"rail_band_mohm {result['rail_band_mohm']:.4g} and the hand count to the rail {to_rail:.4g} mohm "
                      f"differ by more than a factor of {HAND_RATIO:g}")
    for miss in misses:
        print(f"miss: {miss}", flush=True)
    return result, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.supply_resistance")
    parser.add_argument("cell")
    parser.add_argument("--netlist")
    parser.add_argument("--res-ext")
    parser.add_argument("--out")
    parser.add_argument("--edge", type=float, default=EDGE_UM, help="um from each slice edge")
    arguments = parser.parse_args(argv)
    _, misses = measure(arguments.cell, arguments.netlist, arguments.res_ext, arguments.out, arguments.edge)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SupplyError, spice.SpiceError) as error:
        print(f"supply_resistance: {error}", file=sys.stderr)
        sys.exit(2)
