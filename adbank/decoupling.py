"""Decoupling of the supply slices"""

import argparse
import math
import re
import sys
from pathlib import Path

from adbank import bench, spice
from adbank.input_datasheet import EPSILON_OXIDE, number, oxide

# the supply pairs that each slice decouples, each as (gate or top-plate side, other side)
IO = ("IOVDD", "IOVSS")
CORE = ("VDD", "VSS")
PAIRS = {
    "adbank_dvss": [IO],
    "adbank_dvdd": [IO],
    "adbank_vss": [CORE, IO],
    "adbank_vdd": [CORE],
}
CELLS = tuple(PAIRS)
SOURCES = {"IOVDD": ("vio", "vddio"), "VDD": ("vcore", "vdd")}
SCHEMATICS = spice.ROOT / "cells"
RUNS = spice.ROOT / "build" / "decoupling"

# cmim per area and per edge, as the kit's typical model gives them
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# small-signal run on the extracted slice
FREQUENCY = 1e6
TOLERANCE = 0.10

# An lv NMOS capacitor at 1.2 V holds less than Cox W L: the kit's PSP model carries the depletion of the poly
# gate and the depth of the inversion layer, which the hand value leaves out, and its gate stands only about
# 0.85 V above threshold. A pair with lv capacitors is therefore judged in a band below the hand value, still
# tight enough to catch a factor of 2 or a missing row.
LV_BAND = (0.75, 1.05)

LINE = re.compile(r"^(X\S+)\s+(.*?)\s+(sg13_hv_nmos|sg13_lv_nmos|cap_cmim)\s+(.*)$", re.IGNORECASE)


class DecouplingError(RuntimeError):
    pass


def devices(schematic):
    """MOS capacitors (hv and lv NMOS) and cmim of a supply slice's schematic, with their nets and sizes"""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise DecouplingError(f"no schematic {schematic}")
    found = []
    for line in schematic.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, nets, model, rest = match.groups()
        sizes = dict(pair.split("=", 1) for pair in rest.split() if "=" in pair)
        try:
            width, length = number(sizes["w"]), number(sizes["l"])
        except KeyError as missing:
            raise DecouplingError(f"{name} has no {missing.args[0]}") from None
        found.append(dict(name=name, nets=nets.split(), model=model.lower(), w=width, l=length))
    if not found:
        raise DecouplingError(f"{schematic}: no sg13_hv_nmos, sg13_lv_nmos or cap_cmim")
    return found


def across(part):
    """The pair a part decouples, as (gate or either plate, other side), or None for a MOS that is no capacitor"""
    if part["model"] == "cap_cmim":
        return tuple(part["nets"])
    drain, gate, source, bulk = part["nets"]
    others = {drain, source, bulk}
    return (gate, others.pop()) if len(others) == 1 and gate not in others else None


def by_hand(parts, process="tt", pair=IO, others=()):
    """Capacitance across pair in F: Cox W L of each MOS capacitor, area and edge of each cmim

    A part across one of the other pairs is left to that pair; a part across none of them is refused.
    """
    total = 0.0
    for part in parts:
        found = across(part)
        if part["model"] == "cap_cmim":
            if sorted(found) == sorted(pair):
                area_um2 = part["w"] * part["l"] * 1e12
                edge_um = 2 * (part["w"] + part["l"]) * 1e6
                total += CMIM_AREA * area_um2 + CMIM_EDGE * edge_um
            elif not any(sorted(found) == sorted(other) for other in others):
                raise DecouplingError(f"{part['name']} is not across {pair[0]} and {pair[1]}")
            continue
        if found == tuple(pair):
            total += EPSILON_OXIDE / oxide(part["model"], process) * part["w"] * part["l"]
        elif found not in [tuple(other) for other in others]:
            raise DecouplingError(f"{part['name']} is not a capacitor with its gate on {pair[0]} over {pair[1]}")
    return total


def deck(cell, pair=IO):
    """Small-signal run with the AC source on the first net of pair, the second at ground"""
    if pair not in (IO, CORE):
        raise DecouplingError(f"no deck for the pair {pair}")
    source = SOURCES[pair[0]][0]
    lines = [f"* decoupling of {cell}, {pair[0]} to {pair[1]}", ""]
    for net, (name, level) in SOURCES.items():
        lines.append(f"{name} {net.lower()} 0 dc {{{level}}}" + (" ac 1" if name == source else ""))
    lines += [
        f"xdut iovdd 0 vdd 0 {cell}",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let farad = -imag(i({source})) / (2 * {math.pi!r} * {FREQUENCY:g})",
        "let decap_pf = farad * 1e12",
        'echo "decap_pf = $&decap_pf"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated(cell, netlist, corner, folder, pair=IO):
    """Capacitance across pair of the extracted slice at its operating point, in F"""
    name = f"{cell}_{pair[0].lower()}"
    path = Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(cell, pair))
    figures = spice.run(bench.deck_text(path, netlist, corner), Path(folder) / name, ("decap_pf",))
    value = figures["decap_pf"] * 1e-12
    if not (math.isfinite(value) and value > 0):
        raise DecouplingError(f"{cell}: simulated capacitance {value!r} is not positive")
    return value


def band(parts, pair):
    """Least and greatest simulated share of the hand value for pair: LV_BAND with an lv capacitor on it"""
    if any(part["model"] == "sg13_lv_nmos" and across(part) == tuple(pair) for part in parts):
        return LV_BAND
    return 1 - TOLERANCE, 1 + TOLERANCE


def compare(cell, hand, simulation, tolerance=TOLERANCE, limits=None):
    """Simulated against hand within tolerance, or within limits as shares of the hand value when given"""
    if not (hand > 0 and simulation > 0):
        raise DecouplingError(f"{cell}: {hand!r} F by hand and {simulation!r} F simulated can't be compared")
    deviation = simulation / hand - 1
    low, high = limits or (1 - tolerance, 1 + tolerance)
    return dict(cell=cell, hand_pf=hand * 1e12, simulated_pf=simulation * 1e12, deviation=deviation,
                passed=low <= simulation / hand <= high, band=(low, high))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.decoupling")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    corner = spice.corners()["tt"]
    failed = False
    for cell in arguments.cells:
        if cell not in PAIRS:
            raise DecouplingError(f"no decoupling set up for {cell}")
        parts = devices(SCHEMATICS / f"{cell}.spice")
        for pair in PAIRS[cell]:
            others = [other for other in PAIRS[cell] if other != pair]
            hand = by_hand(parts, corner["process"], pair, others)
            simulation = simulated(cell, spice.netlist(cell), corner, RUNS, pair)
            result = compare(cell, hand, simulation, limits=band(parts, pair))
            low, high = result["band"]
            print(f"{cell}: {pair[0]} to {pair[1]} decap_pf = {result['simulated_pf']:.2f} on the extracted netlist "
                  f"at tt, {result['hand_pf']:.2f} as a hand calculation, {result['deviation'] * 100:+.1f} % "
                  f"({'within' if result['passed'] else 'outside'} {low:g} to {high:g} of it)")
            failed |= not result["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DecouplingError, spice.SpiceError) as error:
        print(f"decoupling: {error}", file=sys.stderr)
        sys.exit(2)
