"""Decoupling of the supply slices"""

import argparse
import math
import re
import sys
from pathlib import Path

from adbank import bench, spice
from adbank.input_datasheet import EPSILON_OXIDE, number, oxide

CELLS = ("adbank_dvss", "adbank_dvdd")
SCHEMATICS = spice.ROOT / "cells"
RUNS = spice.ROOT / "build" / "decoupling"

# cmim per area and per edge, as the kit's typical model gives them
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# small-signal run on the extracted slice
FREQUENCY = 1e6
TOLERANCE = 0.10

LINE = re.compile(r"^(X\S+)\s+(.*?)\s+(sg13_hv_nmos|cap_cmim)\s+(.*)$", re.IGNORECASE)


class DecouplingError(RuntimeError):
    pass


def devices(schematic):
    """MOS capacitors and cmim of a supply slice's schematic, with their nets and sizes"""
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
        raise DecouplingError(f"{schematic}: no sg13_hv_nmos or cap_cmim")
    return found


def by_hand(parts, process="tt"):
    """IOVDD to IOVSS capacitance in F: Cox W L of each MOS capacitor, area and edge of each cmim"""
    total = 0.0
    for part in parts:
        if part["model"] == "cap_cmim":
            if sorted(part["nets"]) != ["IOVDD", "IOVSS"]:
                raise DecouplingError(f"{part['name']} is not across IOVDD and IOVSS")
            area_um2 = part["w"] * part["l"] * 1e12
            edge_um = 2 * (part["w"] + part["l"]) * 1e6
            total += CMIM_AREA * area_um2 + CMIM_EDGE * edge_um
            continue
        drain, gate, source, bulk = part["nets"]
        if gate != "IOVDD" or {drain, source, bulk} != {"IOVSS"}:
            raise DecouplingError(f"{part['name']} is not a capacitor with its gate on IOVDD over IOVSS")
        total += EPSILON_OXIDE / oxide(part["model"], process) * part["w"] * part["l"]
    return total


def deck(cell):
    lines = [
        f"* decoupling of {cell}, IOVDD to IOVSS",
        "",
        "vio iovdd 0 dc {vddio} ac 1",
        "vcore vdd 0 dc {vdd}",
        f"xdut iovdd 0 vdd 0 {cell}",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let farad = -imag(i(vio)) / (2 * {math.pi!r} * {FREQUENCY:g})",
        "let decap_pf = farad * 1e12",
        'echo "decap_pf = $&decap_pf"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated(cell, netlist, corner, folder):
    """IOVDD to IOVSS capacitance of the extracted slice at its operating point, in F"""
    path = Path(folder) / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(cell))
    figures = spice.run(bench.deck_text(path, netlist, corner), Path(folder) / cell, ("decap_pf",))
    value = figures["decap_pf"] * 1e-12
    if not (math.isfinite(value) and value > 0):
        raise DecouplingError(f"{cell}: simulated capacitance {value!r} is not positive")
    return value


def compare(cell, hand, simulation, tolerance=TOLERANCE):
    deviation = simulation / hand - 1
    return dict(cell=cell, hand_pf=hand * 1e12, simulated_pf=simulation * 1e12, deviation=deviation,
                passed=abs(deviation) <= tolerance)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.decoupling")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    corner = spice.corners()["tt"]
    failed = False
    for cell in arguments.cells:
        if cell not in CELLS:
            raise DecouplingError(f"no decoupling set up for {cell}")
        hand = by_hand(devices(SCHEMATICS / f"{cell}.spice"), corner["process"])
        simulation = simulated(cell, spice.netlist(cell), corner, RUNS)
        result = compare(cell, hand, simulation)
        print(f"{cell}: decap_pf = {result['simulated_pf']:.2f} on the extracted netlist at tt, "
              f"{result['hand_pf']:.2f} as a hand calculation, {result['deviation'] * 100:+.1f} % "
              f"({'within' if result['passed'] else 'past'} {TOLERANCE * 100:g} %)")
        failed |= not result["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DecouplingError, spice.SpiceError) as error:
        print(f"decoupling: {error}", file=sys.stderr)
        sys.exit(2)
