"""Shifter coupling in extracted drivers"""

import argparse
import sys
from pathlib import Path

from adbank import spice

SHIFTER_NETS = ("ul", "uh", "dl", "dh")
LIMIT_FF = 4.0

# Nets that move at each input event, by the way they move. The reverse event moves every net the other way,
# which pairs the same nets, so one of each is listed. A net that an event leaves still is in neither list.
EVENTS = {
    "adbank_out_std": {
        "A rises": dict(rise=["A", "ab", "uh", "dh", "pu1", "pd1", "PAD"], fall=["an", "ul", "dl", "gp", "gn"]),
    },
    "adbank_tri_std": {
        "A rises, EN high": dict(rise=["A", "ub", "db", "uh", "dh", "pu1", "pd1", "PAD"],
                                 fall=["un", "dn", "ul", "dl", "gp", "gn"]),
        "EN rises, A high": dict(rise=["EN", "ub", "uh", "pu1", "PAD"], fall=["enb", "un", "nand_mid", "ul", "gp"]),
        "EN rises, A low": dict(rise=["EN", "dn", "nor_mid", "dl", "gn"], fall=["enb", "db", "dh", "pd1", "PAD"]),
    },
}


class CouplingError(RuntimeError):
    pass


def value(text, line):
    try:
        return spice.number(text)
    except spice.SpiceError:
        raise CouplingError(f"unreadable capacitance {text!r} in: {line}") from None


def net(node):
    """The schematic net of an extracted node: Magic names the pieces of an RC net NET__piece"""
    return node.split("__", 1)[0]


def capacitors(path, cell):
    """Capacitance between each pair of nets inside the cell's subcircuit, in F"""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist {path}; run make extract first")
    try:
        lines = spice.subckt_fields(path.read_text(), cell)
    except spice.SpiceError as error:
        raise CouplingError(f"{path}: {error}") from None

    nets, pairs = set(), {}
    for fields in lines:
        keyword = fields[0].lower()
        if keyword.startswith("c"):
            if len(fields) < 4:
                raise CouplingError(f"capacitor without a value in: {' '.join(fields)}")
            first, second = net(fields[1]), net(fields[2])
            farads = value(fields[3], " ".join(fields))
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                pairs[key] = pairs.get(key, 0.0) + farads
        elif keyword.startswith(("x", "m", "r")):
            nets.update(net(node) for node in fields[1:] if "=" not in node)
    return nets, pairs


def between(pairs, one, others):
    return sum(pairs.get(tuple(sorted((one, other))), 0.0) for other in others if other != one)


def opposite(cell, nets, pairs, events=EVENTS):
    """For each shifter net, the largest capacitance to nets moving the other way, over the cell's events"""
    if cell not in events:
        raise CouplingError(f"no event table for {cell}")
    named = {name for event in events[cell].values() for names in event.values() for name in names}
    missing = sorted(named - nets)
    if missing:
        raise CouplingError(f"{cell}: nets {', '.join(missing)} of the event table are not in the netlist")
    worst = {}
    for name, event in events[cell].items():
        for sense, other in (("rise", "fall"), ("fall", "rise")):
            for shifter in SHIFTER_NETS:
                if shifter not in event[sense]:
                    continue
                farads = between(pairs, shifter, event[other])
                if shifter not in worst or farads > worst[shifter][0]:
                    worst[shifter] = (farads, name)
    unmoved = [shifter for shifter in SHIFTER_NETS if shifter not in worst]
    if unmoved:
        raise CouplingError(f"{cell}: no event moves {', '.join(unmoved)}")
    return worst


def largest(worst):
    """The shifter net with the most coupling of opposite sense; a tie goes to the first in SHIFTER_NETS"""
    return max(SHIFTER_NETS, key=lambda shifter: (worst[shifter][0], -SHIFTER_NETS.index(shifter)))


def check(cell, folder=spice.EXTRACTED, limit_ff=LIMIT_FF):
    """Print each shifter net's coupling to nets of opposite sense; return the nets past the limit"""
    nets, pairs = capacitors(Path(folder) / f"{cell}.spice", cell)
    worst = opposite(cell, nets, pairs)
    past = []
    for shifter in SHIFTER_NETS:
        farads, event = worst[shifter]
        femto = farads * 1e15
        verdict = "past the limit" if femto > limit_ff else "within"
        print(f"coupling: {cell} {shifter} {femto:.2f} fF to nets of opposite sense ({event}), {verdict} {limit_ff:g} fF")
        if femto > limit_ff:
            past.append(shifter)
    top = largest(worst)
    print(f"coupling: {cell} largest {top}, {worst[top][0] * 1e15:.2f} fF")
    return past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.coupling")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default=str(spice.EXTRACTED), help="folder of extracted netlists")
    arguments = parser.parse_args(argv)
    failed = []
    for cell in arguments.cells:
        failed += [f"{cell} {shifter}" for shifter in check(cell, arguments.netlists)]
    if failed:
        print(f"coupling: past {LIMIT_FF:g} fF: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"coupling: every shifter net within {LIMIT_FF:g} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(2)
