"""Own runs of a bench deck at the library's corners"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

from adbank import spice

ROOT = spice.ROOT


def deck_text(deck, netlist, corner):
    """The deck with the corner's models and the cell's netlist after its title line"""
    deck = Path(deck)
    if not deck.is_file():
        raise spice.SpiceError(f"no deck {deck}")
    title, _, body = deck.read_text().partition("\n")
    if not title.startswith("*"):
        raise spice.SpiceError(f"{deck}: the first line must be a title comment")
    return "\n".join([title, spice.header(corner), f".include {Path(netlist).resolve()}", body])


def run_corner(deck, netlist, corner, folder):
    text = deck_text(deck, netlist, corner)
    return corner["name"], spice.run(text, Path(folder) / corner["name"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.bench")
    parser.add_argument("deck")
    parser.add_argument("cell")
    parser.add_argument("--schematic", action="store_true", help="simulate cells/CELL.spice")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default="build/bench")
    arguments = parser.parse_args(argv)

    # choose the netlist
    if arguments.schematic:
        netlist = ROOT / "cells" / f"{arguments.cell}.spice"
        if not netlist.is_file():
            raise spice.SpiceError(f"no schematic {netlist}")
    else:
        netlist = spice.netlist(arguments.cell)

    # run every corner in its own folder
    known = spice.corners()
    names = arguments.corners.split(",")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise spice.SpiceError(f"unknown corner {', '.join(unknown)}")
    view = "schematic" if arguments.schematic else "extracted"
    folder = Path(arguments.out) / f"{Path(arguments.deck).stem}.{view}"
    print(f"bench: {arguments.deck} on {netlist} at {', '.join(names)}", flush=True)
    with concurrent.futures.ProcessPoolExecutor(len(names)) as pool:
        jobs = [pool.submit(run_corner, arguments.deck, netlist, known[name], folder) for name in names]
        results = dict(job.result() for job in jobs)

    # print the figures, corner by corner
    for name in names:
        for figure, value in results[name].items():
            print(f"{name} {figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
