"""Timing characterisation of the slices"""

import argparse
import hashlib
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .spice import SpiceError

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "char"

SLEWS_NS = (0.05, 0.2, 0.5, 1.0)
LOADS_PF = (0.5, 5.0, 10.0, 20.0, 50.0, 100.0)
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# input edge timing, ns
START_NS = 0.1

# The pilot window allows 20 ns of internal delay and 2 kohm of output resistance, several times
# what adbank_out_std shows at ss. Its steps are left to ngspice, since it only sizes the fine runs.
PILOT_DELAY_NS = 20.0
PILOT_OHMS = 2000.0
PILOT_POINTS = 200

# Fine runs take 40 steps in one output slew at reltol 1e-4. With the default reltol the pre-driver
# edges of the large loads took coarse steps and moved those delays by up to 0.8 %.
OPTIONS = "reltol=1e-4"
POINTS_PER_SLEW = 40

# fine runs stop past the pilot's 80 % point
DELAY_MARGIN = 1.25
SLEW_MARGIN = 1.5

SUPPLY_LEVELS = {"VDD": "vdd", "IOVDD": "vddio", "VSS": None, "IOVSS": None}


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    side: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: dict
    outputs: dict
    arcs: tuple

    def power_of(self, pin):
        return (self.inputs.get(pin) or self.outputs[pin])["power"]


CELLS = {
    "adbank_out_std": Cell(
        name="adbank_out_std",
        ports=("A", "PAD", "IOVDD", "IOVSS", "VDD", "VSS"),
        inputs={"A": dict(power="VDD", ground="VSS")},
        outputs={"PAD": dict(power="IOVDD", ground="IOVSS", function="A", pad=True)},
        arcs=(Arc(related="A", pin="PAD", sense="positive_unate"),),
    ),
}


@dataclass(frozen=True)
class Run:
    """One ngspice process: one arc, corner, input slew and input edge over every load"""
    cell: Cell
    netlist: str
    corner: dict
    arc: Arc
    slew_ns: float
    rising: bool
    loads_pf: tuple
    stops_ns: tuple
    steps_ns: tuple
    folder: str
    header: object = spice.header

    @property
    def output_rising(self):
        return self.rising == (self.arc.sense == "positive_unate")


def level(corner, supply):
    name = SUPPLY_LEVELS[supply]
    return 0.0 if name is None else float(corner[name])


def swing(cell, corner, pin):
    return level(corner, cell.power_of(pin))


def ramp_ns(slew_ns):
    return slew_ns / (UPPER - LOWER)


def seconds(value_ns):
    return f"{value_ns * 1e-9:.6e}"


def deck(run):
    cell, corner, arc = run.cell, run.corner, run.arc
    vin, vout = swing(cell, corner, arc.related), swing(cell, corner, arc.pin)
    start, end = (0.0, vin) if run.rising else (vin, 0.0)
    edge = "rising" if run.rising else "falling"
    lines = [
        f"{cell.name} {arc.related} to {arc.pin}, {arc.related} {edge}, input slew {run.slew_ns:g} ns, {corner['name']}",
        run.header(corner),
        f".include {run.netlist}",
        f".param cload={run.loads_pf[0]:g}p",
        f".options {OPTIONS}",
    ]

    # supplies, side inputs and the input ramp
    for port in cell.ports:
        if port in SUPPLY_LEVELS:
            lines.append(f"v{port.lower()} {port.lower()} 0 {level(corner, port):g}")
    for pin, value in arc.side:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {value * swing(cell, corner, pin):g}")
    ramp_end = START_NS + ramp_ns(run.slew_ns)
    lines.append(f"vin {arc.related.lower()} 0 pwl(0 {start:g} {seconds(START_NS)} {start:g} "
                 f"{seconds(ramp_end)} {end:g})")

    # cell and load
    lines.append(f"xcell {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    lines.append(f"cload {arc.pin.lower()} 0 {{cload}}")

    # one transient for each load, with the input charge over the whole run
    trig_edge = "rise" if run.rising else "fall"
    targ_edge = "rise" if run.output_rising else "fall"
    first, second = (LOWER, UPPER) if run.output_rising else (UPPER, LOWER)
    node_in, node_out = f"v({arc.related.lower()})", f"v({arc.pin.lower()})"
    lines.append(".control")
    for index, (load, stop, step) in enumerate(zip(run.loads_pf, run.stops_ns, run.steps_ns)):
        lines += [
            f"alterparam cload={load:g}p",
            "reset",
            f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}",
            f"meas tran delay_{index} trig {node_in} val={MIDDLE * vin:.6g} {trig_edge}=1 "
            f"targ {node_out} val={MIDDLE * vout:.6g} {targ_edge}=1",
            f"meas tran slew_{index} trig {node_out} val={first * vout:.6g} {targ_edge}=1 "
            f"targ {node_out} val={second * vout:.6g} {targ_edge}=1",
            f"meas tran charge_{index} integ i(vin) from=0 to={seconds(stop)}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected(count):
    return [f"{kind}_{index}" for index in range(count) for kind in ("delay", "slew", "charge")]


def simulate(run):
    """Run one deck and return delays and slews in ns and input charges in pC"""
    figures = spice.run(deck(run), run.folder, expected(len(run.loads_pf)))
    result = dict(delay=[], slew=[], charge=[])
    for index in range(len(run.loads_pf)):
        for kind, scale in (("delay", 1e9), ("slew", 1e9), ("charge", 1e12)):
            value = figures[f"{kind}_{index}"] * scale
            if not math.isfinite(value):
                raise CharacteriseError(f"{run.folder}: {kind}_{index} is not finite")
            result[kind].append(abs(value) if kind == "charge" else value)
    return result


def pilot_plan(slew_ns, loads_pf):
    stops = [START_NS + ramp_ns(slew_ns) + PILOT_DELAY_NS + PILOT_OHMS * load * 1e-3 for load in loads_pf]
    return stops, [stop / PILOT_POINTS for stop in stops]


def fine_plan(slew_ns, pilot, points=POINTS_PER_SLEW):
    """Stop and step for every load from the pilot at the largest input slew"""
    stops, steps = [], []
    for delay, slew in zip(pilot["delay"], pilot["slew"]):
        if delay <= 0 or slew <= 0:
            raise CharacteriseError(f"pilot gave delay {delay:g} ns and slew {slew:g} ns; both must be positive")
        stops.append(START_NS + ramp_ns(slew_ns) + DELAY_MARGIN * delay + SLEW_MARGIN * slew)
        steps.append(slew / points)
    return stops, steps


def check_axis(name, values):
    if not values or any(not (math.isfinite(value) and value > 0) for value in values):
        raise CharacteriseError(f"{name} {list(values)} must be positive numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharacteriseError(f"{name} {list(values)} must rise from point to point")


def check_table(name, table, rows, columns):
    if len(table) != rows or any(len(row) != columns for row in table):
        shape = [len(row) for row in table]
        raise CharacteriseError(f"{name}: table of rows {shape} where {rows} by {columns} is needed")
    for row in table:
        for value in row:
            if not (math.isfinite(value) and value > 0):
                raise CharacteriseError(f"{name}: value {value!r} is not a positive number")


def greatest_capacitance(charges, swing_v):
    """Input capacitance in pF from the largest charge of any edge and load"""
    if swing_v <= 0:
        raise CharacteriseError(f"input swing {swing_v:g} V is not positive")
    if not charges:
        raise CharacteriseError("no input charge was measured")
    return max(charges) / swing_v


def run_all(runs, jobs):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(simulate, runs))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pins_of(cell, loads_pf):
    pins = {}
    for pin, spec in cell.inputs.items():
        pins[pin] = dict(direction="input", power=spec["power"], ground=spec["ground"])
    for pin, spec in cell.outputs.items():
        pins[pin] = dict(direction="output", power=spec["power"], ground=spec["ground"], function=spec["function"],
                         pad=spec.get("pad", False), max_capacitance_pf=max(loads_pf))
    return pins


def characterise(cell, netlist, corners, jobs, folder, slews_ns=None, loads_pf=None,
                 points=POINTS_PER_SLEW, header=spice.header):
    """Tables of every arc of a cell at every corner, keyed by corner name"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no extracted netlist {netlist}; run make extract first")
    slews_ns = tuple(SLEWS_NS if slews_ns is None else slews_ns)
    loads_pf = tuple(LOADS_PF if loads_pf is None else loads_pf)
    check_axis("input slews", slews_ns)
    check_axis("loads", loads_pf)
    folder = Path(folder)
    edges = (True, False)

    def make_run(corner, arc, slew, rising, plan, label):
        stops, steps = plan
        edge = "rise" if rising else "fall"
        path = folder / cell.name / corner["name"] / f"{arc.related}_{arc.pin}_{label}_{edge}"
        return Run(cell, str(netlist.resolve()), corner, arc, slew, rising, loads_pf,
                   tuple(stops), tuple(steps), str(path), header)

    # pilot at the largest input slew
    keys = [(corner["name"], arc, rising) for corner in corners for arc in cell.arcs for rising in edges]
    by_name = {corner["name"]: corner for corner in corners}
    pilot_runs = [make_run(by_name[name], arc, slews_ns[-1], rising, pilot_plan(slews_ns[-1], loads_pf), "pilot")
                  for name, arc, rising in keys]
    print(f"characterise: {cell.name}, {len(pilot_runs)} pilot runs", flush=True)
    pilots = dict(zip(keys, run_all(pilot_runs, jobs)))

    # fine runs over every input slew
    runs = []
    for name, arc, rising in keys:
        for number, slew in enumerate(slews_ns):
            plan = fine_plan(slew, pilots[(name, arc, rising)], points)
            runs.append(make_run(by_name[name], arc, slew, rising, plan, f"slew{number}"))
    print(f"characterise: {cell.name}, {len(runs)} runs of {len(loads_pf)} loads", flush=True)
    results = run_all(runs, jobs)

    # gather tables by corner
    tables = {}
    for corner in corners:
        pins = pins_of(cell, loads_pf)
        charges = {pin: [] for pin in cell.inputs}
        arcs = []
        for arc in cell.arcs:
            entry = dict(related=arc.related, pin=arc.pin, sense=arc.sense, side=dict(arc.side))
            for run, result in zip(runs, results):
                if run.corner["name"] != corner["name"] or run.arc != arc:
                    continue
                direction = "rise" if run.output_rising else "fall"
                entry.setdefault(f"cell_{direction}", []).append(result["delay"])
                entry.setdefault(f"{direction}_transition", []).append(result["slew"])
                entry.setdefault(f"plan_{direction}", []).append(
                    dict(stop_ns=list(run.stops_ns), step_ns=list(run.steps_ns)))
                charges[arc.related] += result["charge"]
            for kind in TABLES:
                check_table(f"{cell.name} {corner['name']} {arc.related} to {arc.pin} {kind}",
                            entry.get(kind, []), len(slews_ns), len(loads_pf))
            arcs.append(entry)
        for pin, found in charges.items():
            pins[pin]["capacitance_pf"] = greatest_capacitance(found, swing(cell, corner, pin))
        tables[corner["name"]] = dict(
            cell=cell.name,
            corner=corner,
            netlist=str(netlist),
            netlist_sha256=digest(netlist),
            thresholds=dict(delay=MIDDLE, slew_lower=LOWER, slew_upper=UPPER),
            slews_ns=list(slews_ns),
            loads_pf=list(loads_pf),
            pins=pins,
            arcs=arcs,
        )
    return tables


def result_path(folder, cell_name, corner_name):
    return Path(folder) / f"{cell_name}.{corner_name}.json"


def write_json(path, data):
    """Write under a temporary name and rename, so a reader never sees half a file"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no characterisation {path}; run make char first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: unreadable characterisation ({error})")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m adbank.characterise")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--netlists", default=str(spice.EXTRACTED))
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--points", type=int, default=POINTS_PER_SLEW, help="steps in one output slew")
    options = parser.parse_args(argv[1:])
    if options.jobs < 1 or options.points < 1:
        parser.error("--jobs and --points must be at least 1")

    started = time.monotonic()
    try:
        corners = list(spice.corners().values())
        finished = {}
        for name in options.cells:
            if name not in CELLS:
                raise CharacteriseError(f"no characterisation set up for {name}")
            netlist = Path(options.netlists) / f"{name}.spice"
            finished[name] = characterise(CELLS[name], netlist, corners, options.jobs, options.out,
                                          points=options.points)
    except (SpiceError, CharacteriseError) as error:
        raise SystemExit(f"characterise: {error}")

    # write only once every cell and corner is complete
    for name, tables in finished.items():
        for corner_name, table in tables.items():
            path = result_path(options.out, name, corner_name)
            write_json(path, table)
            print(f"characterise: {path}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"characterise: {cpu / 60:.2f} core-minutes in {time.monotonic() - started:.1f} s with {options.jobs} jobs")


if __name__ == "__main__":
    main(sys.argv)
