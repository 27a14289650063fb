"""Timing characterisation of the slices"""

import argparse
import hashlib
import itertools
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
CORE_LOADS_PF = (0.002, 0.01, 0.03, 0.1, 0.25)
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

# A disable delay ends when the output has moved this share of its swing from its driven level,
# pulled through this resistor towards the opposite rail in parallel with the load. Its transition
# runs from 20 % to 80 % of the way from the driven level to that rail, because the driven level
# is off the rail by the pull current.
DISABLE_MOVE = 0.1
PULL_OHMS = 500.0

# an output with its driver off is ramped between its rails for its capacitance
OFF_RAMP_NS = 1.0
OFF_WINDOW_NS = 6.0


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    side: tuple = ()
    kind: str = "combinational"
    data: str = ""

    @property
    def three_state(self):
        return self.kind.startswith("three_state")

    @property
    def disable(self):
        return self.kind == "three_state_disable"

    def cases(self):
        """(input rising, output rising, side levels) for each output edge of the arc's tables"""
        if not self.three_state:
            positive = self.sense == "positive_unate"
            return tuple((rising, rising == positive, self.side) for rising in (True, False))

        # the data pin sets the level that the output is enabled to, or is released from
        rising = self.sense == "positive_unate"
        enable = self.kind == "three_state_enable"
        return tuple((rising, output, self.side + ((self.data, int(output == enable)),)) for output in (True, False))


def three_state_arcs(data, enable, pin):
    """Arcs of a driver whose output follows data while enable is high"""
    return (
        Arc(related=data, pin=pin, sense="positive_unate", side=((enable, 1),)),
        Arc(related=enable, pin=pin, sense="positive_unate", kind="three_state_enable", data=data),
        Arc(related=enable, pin=pin, sense="negative_unate", kind="three_state_disable", data=data),
    )


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: dict
    outputs: dict
    arcs: tuple
    loads_pf: tuple = LOADS_PF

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
    "adbank_tri_std": Cell(
        name="adbank_tri_std",
        ports=("A", "EN", "PAD", "IOVDD", "IOVSS", "VDD", "VSS"),
        inputs={"A": dict(power="VDD", ground="VSS"), "EN": dict(power="VDD", ground="VSS")},
        outputs={"PAD": dict(power="IOVDD", ground="IOVSS", function="A", three_state="!EN", pad=True)},
        arcs=three_state_arcs("A", "EN", "PAD"),
    ),

    "adbank_in": Cell(
        name="adbank_in",
        ports=("PAD", "Y", "IOVDD", "IOVSS", "VDD", "VSS"),
        inputs={"PAD": dict(power="IOVDD", ground="IOVSS", pad=True)},
        outputs={"Y": dict(power="VDD", ground="VSS", function="PAD")},
        arcs=(Arc(related="PAD", pin="Y", sense="positive_unate"),),
        loads_pf=CORE_LOADS_PF,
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
    output_rising: bool = None
    side: tuple = None

    def __post_init__(self):
        if self.side is None or self.output_rising is None:
            if self.arc.three_state:
                raise CharacteriseError(f"{self.arc.kind} run from {self.arc.related} needs its output edge and side")
            object.__setattr__(self, "output_rising", self.rising == (self.arc.sense == "positive_unate"))
            object.__setattr__(self, "side", self.arc.side)


@dataclass(frozen=True)
class OffRun:
    """One ngspice process: a three-state output ramped between its rails with its driver off"""
    cell: Cell
    netlist: str
    corner: dict
    pin: str
    sides: tuple
    folder: str
    header: object = spice.header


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
    title = f"{cell.name} {arc.related} to {arc.pin}, {arc.related} {edge}"
    if arc.three_state:
        title = (f"{cell.name} {arc.related} to {arc.pin} {arc.kind}, {arc.related} {edge}, "
                 f"{arc.pin} {'rising' if run.output_rising else 'falling'}")
    lines = [
        f"{title}, input slew {run.slew_ns:g} ns, {corner['name']}",
        run.header(corner),
        f".include {run.netlist}",
        f".param cload={run.loads_pf[0]:g}p",
        f".options {OPTIONS}",
    ]

    # supplies, side inputs and the input ramp
    for port in cell.ports:
        if port in SUPPLY_LEVELS:
            lines.append(f"v{port.lower()} {port.lower()} 0 {level(corner, port):g}")
    for pin, value in run.side:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {value * swing(cell, corner, pin):g}")
    ramp_end = START_NS + ramp_ns(run.slew_ns)
    lines.append(f"vin {arc.related.lower()} 0 pwl(0 {start:g} {seconds(START_NS)} {start:g} "
                 f"{seconds(ramp_end)} {end:g})")

    # cell and load
    lines.append(f"xcell {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    lines.append(f"cload {arc.pin.lower()} 0 {{cload}}")

    # The enabled output starts at the other rail: the operating point holds it there and the
    # transient lets it go. A disabled output is pulled towards the rail that it is not driven to.
    spec = cell.outputs[arc.pin]
    if arc.kind == "three_state_enable":
        lines.append(f".ic v({arc.pin.lower()})={0.0 if run.output_rising else vout:g}")
    elif arc.disable:
        rail = spec["power"] if run.output_rising else spec["ground"]
        lines.append(f"rpull {arc.pin.lower()} {rail.lower()} {PULL_OHMS:g}")

    # one transient for each load, with the input charge over the whole run
    trig_edge = "rise" if run.rising else "fall"
    targ_edge = "rise" if run.output_rising else "fall"
    first, second = (LOWER, UPPER) if run.output_rising else (UPPER, LOWER)
    node_in, node_out = f"v({arc.related.lower()})", f"v({arc.pin.lower()})"
    sign = "+" if run.output_rising else "-"
    lines.append(".control")
    for index, (load, stop, step) in enumerate(zip(run.loads_pf, run.stops_ns, run.steps_ns)):
        lines += [
            f"alterparam cload={load:g}p",
            "reset",
            f"tran {seconds(step)} {seconds(stop)} 0 {seconds(step)}",
        ]
        if arc.disable:
            rail = vout if run.output_rising else 0.0
            lines += [
                f"meas tran level_{index} find {node_out} at={seconds(START_NS)}",
                f"let moved_{index} = level_{index} {sign} {DISABLE_MOVE * vout:.6g}",
                f"let lower_{index} = level_{index} + {LOWER:g} * ({rail:g} - level_{index})",
                f"let upper_{index} = level_{index} + {UPPER:g} * ({rail:g} - level_{index})",
                f"meas tran delay_{index} trig {node_in} val={MIDDLE * vin:.6g} {trig_edge}=1 "
                f"targ {node_out} val=$&moved_{index} {targ_edge}=1",
                f"meas tran slew_{index} trig {node_out} val=$&lower_{index} {targ_edge}=1 "
                f"targ {node_out} val=$&upper_{index} {targ_edge}=1",
            ]
        else:
            lines += [
                f"meas tran delay_{index} trig {node_in} val={MIDDLE * vin:.6g} {trig_edge}=1 "
                f"targ {node_out} val={MIDDLE * vout:.6g} {targ_edge}=1",
                f"meas tran slew_{index} trig {node_out} val={first * vout:.6g} {targ_edge}=1 "
                f"targ {node_out} val={second * vout:.6g} {targ_edge}=1",
            ]
        lines.append(f"meas tran charge_{index} integ i(vin) from=0 to={seconds(stop)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def off_deck(run):
    """The output ramped up and down by a source, once for each side state, driver off"""
    cell, corner, pin = run.cell, run.corner, run.pin
    vout = swing(cell, corner, pin)
    fall = START_NS + OFF_WINDOW_NS
    stop = START_NS + 2 * OFF_WINDOW_NS
    step = seconds(OFF_RAMP_NS / POINTS_PER_SLEW)
    lines = [
        f"{cell.name} {pin} with its driver off, {corner['name']}",
        run.header(corner),
        f".include {run.netlist}",
        f".options {OPTIONS}",
    ]

    # supplies, side inputs at their first levels and the output ramp
    for port in cell.ports:
        if port in SUPPLY_LEVELS:
            lines.append(f"v{port.lower()} {port.lower()} 0 {level(corner, port):g}")
    for name, value in run.sides[0]:
        lines.append(f"v{name.lower()} {name.lower()} 0 {value * swing(cell, corner, name):g}")
    lines.append(f"vout {pin.lower()} 0 pwl(0 0 {seconds(START_NS)} 0 {seconds(START_NS + OFF_RAMP_NS)} {vout:g} "
                 f"{seconds(fall)} {vout:g} {seconds(fall + OFF_RAMP_NS)} 0)")
    lines.append(f"xcell {' '.join(port.lower() for port in cell.ports)} {cell.name}")

    # one transient for each side state, with the charge of each edge
    lines.append(".control")
    for index, side in enumerate(run.sides):
        lines += [f"alter v{name.lower()} dc={value * swing(cell, corner, name):g}" for name, value in side]
        lines += [
            f"tran {step} {seconds(stop)} 0 {step}",
            f"meas tran rise_{index} integ i(vout) from=0 to={seconds(fall)}",
            f"meas tran fall_{index} integ i(vout) from={seconds(fall)} to={seconds(stop)}",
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


def simulate_off(run):
    """Run one output deck and return the charges of each edge and side state in pC"""
    names = [f"{edge}_{index}" for index in range(len(run.sides)) for edge in ("rise", "fall")]
    figures = spice.run(off_deck(run), run.folder, names)
    charges = []
    for name in names:
        value = figures[name] * 1e12
        if not math.isfinite(value):
            raise CharacteriseError(f"{run.folder}: {name} is not finite")
        charges.append(abs(value))
    return dict(charge=charges)


def perform(job):
    return simulate_off(job) if isinstance(job, OffRun) else simulate(job)


def pilot_plan(slew_ns, loads_pf):
    stops = [START_NS + ramp_ns(slew_ns) + PILOT_DELAY_NS + PILOT_OHMS * load * 1e-3 for load in loads_pf]
    return stops, [stop / PILOT_POINTS for stop in stops]


def fine_plan(slew_ns, pilot, points=POINTS_PER_SLEW, early=False):
    """Stop and step for every load from the pilot at the largest input slew"""
    stops, steps = [], []
    for delay, slew in zip(pilot["delay"], pilot["slew"]):
        if delay <= 0 or slew <= 0:
            raise CharacteriseError(f"pilot gave delay {delay:g} ns and slew {slew:g} ns; both must be positive")
        stops.append(START_NS + ramp_ns(slew_ns) + DELAY_MARGIN * delay + SLEW_MARGIN * slew)

        # A disable delay ends early in a slow transition, so its step follows the shorter of the two.
        steps.append((min(delay, slew) if early else slew) / points)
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
        return list(pool.map(perform, runs))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pins_of(cell, loads_pf):
    pins = {}
    for pin, spec in cell.inputs.items():
        pins[pin] = dict(direction="input", power=spec["power"], ground=spec["ground"], pad=spec.get("pad", False))
    for pin, spec in cell.outputs.items():
        pins[pin] = dict(direction="output", power=spec["power"], ground=spec["ground"], function=spec["function"],
                         pad=spec.get("pad", False), max_capacitance_pf=max(loads_pf))
        if spec.get("three_state"):
            pins[pin]["three_state"] = spec["three_state"]
    return pins


def off_sides(cell, pin):
    """Every level of the data inputs with the enable of a three-state output low"""
    enables = {arc.related for arc in cell.arcs if arc.pin == pin and arc.three_state}
    data = sorted({arc.data for arc in cell.arcs if arc.pin == pin and arc.three_state})
    return tuple(tuple((name, 0) for name in sorted(enables)) + tuple(zip(data, levels))
                 for levels in itertools.product((0, 1), repeat=len(data)))


def characterise(cell, netlist, corners, jobs, folder, slews_ns=None, loads_pf=None,
                 points=POINTS_PER_SLEW, header=spice.header):
    """Tables of every arc of a cell at every corner, keyed by corner name"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no extracted netlist {netlist}; run make extract first")
    slews_ns = tuple(SLEWS_NS if slews_ns is None else slews_ns)
    loads_pf = tuple(cell.loads_pf if loads_pf is None else loads_pf)
    check_axis("input slews", slews_ns)
    check_axis("loads", loads_pf)
    folder = Path(folder)
    by_name = {corner["name"]: corner for corner in corners}

    def make_run(corner, arc, case, slew, plan, label):
        rising, output_rising, side = case
        stops, steps = plan
        if arc.three_state:
            name = f"{arc.related}_{arc.pin}_{arc.kind.split('_')[-1]}_{label}_{'rise' if output_rising else 'fall'}"
        else:
            name = f"{arc.related}_{arc.pin}_{label}_{'rise' if rising else 'fall'}"
        return Run(cell, str(netlist.resolve()), corner, arc, slew, rising, loads_pf, tuple(stops), tuple(steps),
                   str(folder / cell.name / corner["name"] / name), header, output_rising, side)

    # pilot at the largest input slew, and the three-state outputs with their drivers off
    keys = [(corner["name"], arc, case) for corner in corners for arc in cell.arcs for case in arc.cases()]
    pilot_runs = [make_run(by_name[name], arc, case, slews_ns[-1], pilot_plan(slews_ns[-1], loads_pf), "pilot")
                  for name, arc, case in keys]
    off_keys = [(corner["name"], pin) for corner in corners for pin, spec in cell.outputs.items()
                if spec.get("three_state")]
    off_runs = [OffRun(cell, str(netlist.resolve()), by_name[name], pin, off_sides(cell, pin),
                       str(folder / cell.name / name / f"{pin}_off"), header) for name, pin in off_keys]
    print(f"characterise: {cell.name}, {len(pilot_runs)} pilot runs and {len(off_runs)} runs with a driver off",
          flush=True)
    found = run_all(pilot_runs + off_runs, jobs)
    pilots = dict(zip(keys, found))
    off = dict(zip(off_keys, found[len(pilot_runs):]))

    # fine runs over every input slew
    runs = []
    for name, arc, case in keys:
        for number, slew in enumerate(slews_ns):
            plan = fine_plan(slew, pilots[(name, arc, case)], points, early=arc.disable)
            runs.append(make_run(by_name[name], arc, case, slew, plan, f"slew{number}"))
    print(f"characterise: {cell.name}, {len(runs)} runs of {len(loads_pf)} loads", flush=True)
    results = run_all(runs, jobs)

    # gather tables by corner
    tables = {}
    for corner in corners:
        pins = pins_of(cell, loads_pf)
        charges = {pin: [] for pin in cell.inputs}
        arcs = []
        for arc in cell.arcs:
            entry = dict(related=arc.related, pin=arc.pin, sense=arc.sense, kind=arc.kind, side=dict(arc.side))
            if arc.three_state:
                entry["data"] = arc.data
            for run, result in zip(runs, results):
                if run.corner["name"] != corner["name"] or run.arc != arc:
                    continue
                direction = "rise" if run.output_rising else "fall"
                entry.setdefault(f"cell_{direction}", []).append(result["delay"])
                entry.setdefault(f"{direction}_transition", []).append(result["slew"])
                entry.setdefault(f"plan_{direction}", []).append(
                    dict(stop_ns=list(run.stops_ns), step_ns=list(run.steps_ns)))
                # Take the enable's charge at the lightest load only. The heavy loads of the three-state
                # runs allow steps of several hundred ps, which misread the charge of the edge by up to 7 %.
                charges[arc.related] += result["charge"][:1] if arc.three_state else result["charge"]
            for kind in TABLES:
                check_table(f"{cell.name} {corner['name']} {arc.related} to {arc.pin} {arc.kind} {kind}",
                            entry.get(kind, []), len(slews_ns), len(loads_pf))
            arcs.append(entry)
        for pin, found in charges.items():
            pins[pin]["capacitance_pf"] = greatest_capacitance(found, swing(cell, corner, pin))
        for (name, pin), result in off.items():
            if name == corner["name"]:
                pins[pin]["capacitance_pf"] = greatest_capacitance(result["charge"], swing(cell, corner, pin))
        table = dict(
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
        if any(arc.three_state for arc in cell.arcs):
            table["three_state"] = dict(disable_move=DISABLE_MOVE, pull_ohms=PULL_OHMS, enable_start="other rail")
        tables[corner["name"]] = table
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
