"""Drivers per supply pair"""

import argparse
import hashlib
import json
import math
import multiprocessing
import os
import resource
import sys
import tomllib
from pathlib import Path

from adbank import bench, spice
from adbank.datasheet import CELLS as DRIVERS, GDS, LIGHT_LOAD, PAIR_FIGURES as TITLES, SL_PF, SUPPLY_SLICES, \
    DatasheetError, circuit_sha256, commit, corner_table, csv_table, gds_hashes, ports, relative, sha256, write_atomic
from adbank.liberty import interpolate
from adbank.spice import SpiceError
from adbank.supply_resistance import pitch_mohm

ROOT = spice.ROOT
DECK = ROOT / "benches" / "pair.sp"
RUNS = ROOT / "build" / "pairs"

# search
LARGEST = 24
SMALLEST = 2
REFERENCE_COUNT = 8

# The step was set by the convergence check: halving it must move analog_ground_mv by less than this share.
# With the slower tapers the ground peaks on the ring of the leads in the falling window, where 20 ps read
# 3 % above 10 ps with PAD0 held low, and 10 ps lies within 0.6 % of 5 ps.
STEP_PS = 10
CONVERGED = 0.02

# A second driver takes the count when its A to PAD delays at the rated load lie this close
SAME_DELAY = 0.02

# The residual ring at the next edge moves the figures of that window: with 25 ns windows and tails of 11 %
# the held-low spike read 2 % low, with 45 ns and tails under 2 % it moved by less than 0.1 %.
TAIL_SHARE = 0.025

# second look, bench figure over its estimate; the delays of PAD1 over the characterised ones, which bounce slows
GROUND_RATIO = (0.8, 1.25)
SPIKE_RATIO = (0.6, 1.05)
DELAY_RATIO = (0.95, 1.15)

# input edge of the bench, 20 % to 80 % of its 100 ps ramp, in ns
EDGE_SLEW_NS = 0.06

WINDOWS = ("rise", "fall")
STATES = ("low", "high")
QUANTITIES = ("spike", "ground", "iovss", "iovdd", "slope")

# budgets from the bank's rows of the specification
BUDGET_ROWS = {
    "quiet_spike_v": "quiet_spike",
    "quiet_spike_high_v": "quiet_spike_high",
    "analog_ground_mv": "analog_ground",
}
UNITS = {"quiet_spike_v": "V", "quiet_spike_high_v": "V", "analog_ground_mv": "mV"}


class PairError(RuntimeError):
    pass


def budgets(limits=spice.LIMITS):
    """Largest quiet spike, held low and high, and analog ground that the bank's rows allow"""
    limits = Path(limits)
    if not limits.is_file():
        raise PairError(f"no limits file {limits}")
    rows = {row.get("name"): row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    found = {}
    for figure, name in BUDGET_ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise PairError(f"{limits}: no row {name} with a max")
        found[figure] = float(rows[name]["max"])
    return found


# deck

def subcircuit_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PairError(f"no netlist {netlist}")
    try:
        return ports(netlist, cell)
    except DatasheetError:
        raise PairError(f"{netlist}: no subcircuit {cell}") from None


def order(count):
    """Slices from left to right: half the drivers, then adbank_dvdd and adbank_dvss, then the rest"""
    if count < SMALLEST:
        raise PairError(f"{count} drivers on the pair; at least {SMALLEST} are needed for one to switch")
    left = math.ceil(count / 2)
    return [str(index) for index in range(left)] + ["dvdd", "dvss"] + [str(index) for index in range(left, count)]


def connection(port, slot, net_input):
    nets = {
        "A": net_input,
        "EN": "vdd",
        "PAD": f"pad{slot}",
        "IOVDD": f"iovdd_{slot}",
        "IOVSS": f"iovss_{slot}",
        "VDD": "vdd",
        "VSS": "0",
    }
    if port not in nets:
        raise PairError(f"no connection for port {port}")
    return nets[port]


def slices(cell, count, held_high, step_ps, netlists, load_pf, pitch):
    """The include of one run: netlists, slices in their order, rail pieces between neighbours and the loads"""
    lines = [f"* {count} x {cell} with adbank_dvdd and adbank_dvss, PAD0 held {'high' if held_high else 'low'}"]
    for path in dict.fromkeys(Path(netlists[name]).resolve() for name in (cell, *SUPPLY_SLICES)):
        lines.append(f".include {path}")
    lines.append(f".param quiet_high={1 if held_high else 0} step={step_ps:g}p")
    lines.append("")

    # slices left to right
    slots = order(count)
    ports = {name: subcircuit_ports(netlists[name], name) for name in (cell, *SUPPLY_SLICES)}
    for slot in slots:
        name = f"adbank_{slot}" if slot in ("dvdd", "dvss") else cell
        net_input = "a_quiet" if slot == "0" else "a_switch"
        nets = [connection(port, slot, net_input) for port in ports[name]]
        lines.append(f"x{slot} {' '.join(nets)} {name}")
        if name == cell:
            lines.append(f"cload{slot} pad{slot} 0 {load_pf:g}p")

    # one pitch of both wide rails between neighbours
    lines.append("")
    for left, right in zip(slots, slots[1:]):
        for net in ("iovdd", "iovss"):
            lines.append(f"r{net}_{left}_{right} {net}_{left} {net}_{right} {pitch[net]:.6g}m")
    return "\n".join(lines) + "\n"


# figures of one run

RAW = [f"{quantity}_{window}_{side}" for quantity in QUANTITIES for window in WINDOWS for side in ("max", "min")]
RAW += [f"{quantity}_{window}_tail" for quantity in ("spike", "ground") for window in WINDOWS]
RAW += ["tplh_ns", "tphl_ns"]


def signed_peak(largest, least):
    """The extreme of either sign; a tie goes to the positive side"""
    return largest if abs(largest) >= abs(least) else least


def peaks(raw):
    """Each quantity's signed extreme in each window"""
    missing = [name for name in RAW if name not in raw]
    if missing:
        raise PairError(f"no value for {', '.join(missing)}")
    return {quantity: {window: signed_peak(raw[f"{quantity}_{window}_max"], raw[f"{quantity}_{window}_min"])
                       for window in WINDOWS} for quantity in QUANTITIES}


def worst_window(by_window):
    """The window with the larger excursion, and the signed excursion there; a tie goes to the rising window"""
    window = max(WINDOWS, key=lambda name: (abs(by_window[name]), name == "rise"))
    return window, by_window[window]


def settled(raw, found):
    """Each window must end quiet, or a later peak could lie past it"""
    for quantity in ("spike", "ground"):
        largest = max(abs(value) for value in found[quantity].values())
        for window in WINDOWS:
            tail = raw[f"{quantity}_{window}_tail"]
            if tail > TAIL_SHARE * largest:
                raise PairError(f"{quantity} is still {tail:.4g} in the last 5 ns of the {window} window, "
                                f"more than {TAIL_SHARE * 100:g} % of its peak {largest:.4g}")


def run_figures(raw, held_high):
    """One run's figures: every quantity's worst window, the delays, and the second look"""
    found = peaks(raw)
    settled(raw, found)
    figures = {"held": "high" if held_high else "low", "tplh_ns": raw["tplh_ns"], "tphl_ns": raw["tphl_ns"]}
    for quantity in ("spike", "ground", "iovss", "iovdd"):
        window, value = worst_window(found[quantity])
        figures[quantity] = dict(value=value, window=window)

    # the ground against 5 ps times the IOVSS slope, in the window where the ground peaks
    window = figures["ground"]["window"]
    figures["ground_check"] = dict(value=figures["ground"]["value"], estimate=found["slope"][window], window=window)

    # PAD0 against the rail that it follows, in the window where it peaks
    rail = "iovdd" if held_high else "iovss"
    window = figures["spike"]["window"]
    figures["spike_check"] = dict(value=figures["spike"]["value"], estimate=found[rail][window], window=window,
                                  rail=rail.upper())
    return figures


def agrees(check, bounds):
    """Same sign and a ratio within bounds"""
    value, estimate = check["value"], check["estimate"]
    if estimate == 0:
        return False
    return bounds[0] <= value / estimate <= bounds[1]


def combine(low, high):
    """Figures of one count from its two runs: each quiet spike from its own state, the rest the worse state"""
    if low.get("held") != "low" or high.get("held") != "high":
        raise PairError("the runs must be PAD0 held low and PAD0 held high, in that order")
    result = {
        "quiet_spike_v": abs(low["spike"]["value"]),
        "quiet_spike_high_v": abs(high["spike"]["value"]),
        "tplh_ns": low["tplh_ns"],
        "tphl_ns": low["tphl_ns"],
        "runs": {"low": low, "high": high},
    }
    worse = max(STATES, key=lambda state: (abs({"low": low, "high": high}[state]["ground"]["value"]), state == "low"))
    ground = {"low": low, "high": high}[worse]["ground"]
    result["analog_ground_mv"] = abs(ground["value"])
    result["analog_ground"] = dict(ground, held=worse)
    for rail in ("iovss", "iovdd"):
        result[f"{rail}_bounce_v"] = max(abs(low[rail]["value"]), abs(high[rail]["value"]))
    return result


def past_budget(result, limits):
    """The figures past their budgets, each with its share of the budget, largest first"""
    past = [(figure, result[figure] / limit) for figure, limit in limits.items() if result[figure] > limit]
    return sorted(past, key=lambda item: -item[1])


def limiting(result, limits):
    """The figure that stops the count: the one furthest past its budget, or the nearest to it when none is past"""
    if set(limits) - set(result):
        raise PairError(f"no figure {', '.join(sorted(set(limits) - set(result)))}")
    return max(limits, key=lambda figure: result[figure] / limits[figure])


def estimate(result, limits, switching):
    """The count at which the first figure reaches its budget, taking each figure as proportional to the switching drivers"""
    counts = []
    for figure, limit in limits.items():
        value = result[figure]
        if value <= 0:
            raise PairError(f"{figure} of {value} can't be scaled")
        counts.append(1 + math.floor(switching * limit / value))
    return max(SMALLEST, min(LARGEST, min(counts)))


def search(evaluate, start, limits, largest=LARGEST):
    """The largest count up to largest that meets every budget, confirmed at n and n + 1

    evaluate takes a list of counts and returns their results; the probes walk from start by one count at a time.
    """
    results = {}

    def probe(*counts):
        wanted = [count for count in counts if SMALLEST <= count <= largest and count not in results]
        if wanted:
            results.update(evaluate(wanted))

    def meets(count):
        return not past_budget(results[count], limits)

    count = max(SMALLEST, min(largest, start))
    probe(count, count + 1)
    if meets(count):
        while count < largest and meets(count + 1):
            count += 1
            probe(count + 1)
    else:
        while count > SMALLEST and not meets(count):
            count -= 1
            probe(count)
        if not meets(count):
            count = SMALLEST - 1
    found = dict(count=count, results=results)
    above = count + 1
    if above in results:
        found["limit"] = limiting(results[above], limits)
    return found


# runs

def netlists_for(cell, driver=None, extracted=spice.EXTRACTED):
    """The extracted driver, or another netlist of it, and the two extracted supply slices"""
    found = {cell: Path(driver) if driver else Path(extracted) / f"{cell}.spice"}
    for name in SUPPLY_SLICES:
        found[name] = Path(extracted) / f"{name}.spice"
    for name, path in found.items():
        if not path.is_file():
            raise PairError(f"no netlist {path} for {name}; run make extract first")
    return found


def rated_load_pf(cell):
    if cell not in DRIVERS:
        raise PairError(f"{cell} is not a driver cell")
    return DRIVERS[cell]["rated_sl"] * SL_PF


def case(cell, count, held_high, corner, step_ps, netlists, runs, deck=DECK):
    state = "high" if held_high else "low"
    folder = Path(runs) / cell / f"{corner['name']}_n{count}_{state}_{step_ps:g}ps"
    pitch = {net: pitch_mohm(net) for net in ("iovdd", "iovss")}
    include = slices(cell, count, held_high, step_ps, netlists, rated_load_pf(cell), pitch)
    return dict(cell=cell, count=count, held_high=held_high, corner=corner["name"], step_ps=step_ps,
                folder=folder, include=include, deck=bench.deck_text(deck, folder / "slices.sp", corner))


def simulate(task):
    folder = Path(task["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slices.sp").write_text(task["include"])
    raw = spice.run(task["deck"], folder, RAW)
    return task, run_figures(raw, task["held_high"])


def progress(task, figures):
    return (f"pairs: {task['corner']} n = {task['count']} PAD0 {figures['held']} at {task['step_ps']:g} ps: "
            f"spike {abs(figures['spike']['value']):.3f} V, ground {figures['ground']['value']:+.2f} mV "
            f"({figures['ground']['window']})")


def run_all(tasks, jobs, work=simulate, describe=progress):
    """One ngspice process per run folder, one thread each, at most jobs at a time"""
    finished = []
    pool = multiprocessing.get_context("fork").Pool(max(1, min(jobs, len(tasks))))
    try:
        for number, (task, figures) in enumerate(pool.imap_unordered(work, tasks), start=1):
            print(f"{number}/{len(tasks)} {describe(task, figures)}", flush=True)
            finished.append((task, figures))
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    return finished


def counts_runner(cell, corner, step_ps, netlists, runs, jobs):
    """A function that runs both quiet states of each count given and returns their results by count"""
    def evaluate(counts):
        tasks = [case(cell, count, held, corner, step_ps, netlists, runs) for count in counts for held in (False, True)]
        by_count = {}
        for task, figures in run_all(tasks, jobs):
            by_count.setdefault(task["count"], {})[figures["held"]] = figures
        results = {count: combine(states["low"], states["high"]) for count, states in by_count.items()}
        for count in sorted(results):
            report(corner["name"], count, results[count])
        return results
    return evaluate


def report(corner_name, count, result):
    ground = result["analog_ground"]
    print(f"pairs: {corner_name} n = {count}: quiet_spike_v = {result['quiet_spike_v']:.4f}, "
          f"quiet_spike_high_v = {result['quiet_spike_high_v']:.4f}, "
          f"analog_ground_mv = {result['analog_ground_mv']:.3f} ({ground['value']:+.3f}, PAD0 {ground['held']}, "
          f"{ground['window']}), iovss_bounce_v = {result['iovss_bounce_v']:.4f}, "
          f"iovdd_bounce_v = {result['iovdd_bounce_v']:.4f}, tplh_ns = {result['tplh_ns']:.3f}, "
          f"tphl_ns = {result['tphl_ns']:.3f}", flush=True)


# step

def convergence(coarse, fine):
    """Share by which halving the step moves the analog ground of each quiet state"""
    moved = {}
    for state in STATES:
        value, finer = coarse["runs"][state]["ground"]["value"], fine["runs"][state]["ground"]["value"]
        if finer == 0:
            raise PairError(f"an analog ground of 0 mV with PAD0 held {state} can't judge the step")
        moved[state] = abs(value - finer) / abs(finer)
    return moved


# A to PAD delays of a second driver against the first

def delays_at(char_folder, cell, corner, load_pf, slew_ns):
    path = Path(char_folder) / f"{cell}.{corner}.json"
    if not path.is_file():
        raise PairError(f"no characterisation {path}; run make char first")
    data = json.loads(path.read_text())
    for arc in data.get("arcs", []):
        if arc.get("related") == "A" and arc.get("pin") == "PAD" and arc.get("kind") == "combinational":
            return {edge: interpolate(data["slews_ns"], data["loads_pf"], arc[table], slew_ns, load_pf)
                    for edge, table in (("tplh", "cell_rise"), ("tphl", "cell_fall"))}
    raise PairError(f"{path}: no combinational arc from A to PAD")


def delays_apart(first, second):
    """Largest share by which the second cell's delays differ from the first's, over corners and edges"""
    shares = [abs(second[corner][edge] - first[corner][edge]) / first[corner][edge]
              for corner in first for edge in first[corner]]
    if not shares:
        raise PairError("no delays to compare")
    return max(shares)


# page

def volts(value):
    return f"{value:.3f}"


def millivolts(value):
    return f"{value:+.2f}"


def figure_row(count, result, limits):
    ground = result["analog_ground"]
    past = [figure for figure, _ in past_budget(result, limits)]
    verdict = "meets every budget" if not past else "past " + ", ".join(past)
    return (str(count), volts(result["quiet_spike_v"]), volts(result["quiet_spike_high_v"]),
            f"{millivolts(ground['value'])} ({ground['held']}, {ground['window']})",
            volts(result["iovss_bounce_v"]), volts(result["iovdd_bounce_v"]),
            f"{result['tplh_ns']:.2f}", f"{result['tphl_ns']:.2f}", verdict)


FIGURE_HEADER = ("Drivers", "quiet_spike_v (V)", "quiet_spike_high_v (V)", "analog_ground_mv (held, window)",
                 "iovss_bounce_v (V)", "iovdd_bounce_v (V)", "tplh_ns", "tphl_ns", "Verdict")

def verdict_sentence(part):
    found = part["search"]
    count, limit = found["count"], found.get("limit")
    if limit:
        return f"With {count + 1} drivers {TITLES[limit]} is the first figure past its budget, so that figure limits the count."
    return f"The search stops at {LARGEST} drivers, where every figure still meets its budget."


def search_lines(part, limits, tt):
    """The counts that one driver's search tried, and its count at the slow corner"""
    found = part["search"]
    tried = {**found["results"], **part.get("known", {})}
    lines = [
        f"The search starts from {part['estimate']} drivers, the count at which the first figure of the "
        f"{REFERENCE_COUNT}-driver run would reach its budget if each figure grew in proportion to the switching "
        "drivers. It then walks one count at a time until a count meets every budget and the next one does not. "
        f"Every count below ran at {tt}, the {REFERENCE_COUNT}-driver run among them.",
        "",
        *csv_table(FIGURE_HEADER, [figure_row(number, tried[number], limits) for number in sorted(tried)]),
        "",
    ]
    if part.get("slow"):
        lines += [f"The found count once more at {part['slow_corner']}:", "",
                  *csv_table(FIGURE_HEADER, [figure_row(found["count"], part["slow"], limits)]), ""]
    return lines


def check_table(part):
    reference = part["reference"]
    rows = [row for state in STATES for row in check_rows(reference["runs"][state])]
    for check in part["delay_checks"]:
        rows.append((f"{check['edge']}_ns of PAD1", "low", "", f"{check['value']:.3f}",
                     f"{check['estimate']:.3f} (characterisation at {rated_load_pf(part['cell']):g} pF)",
                     f"{check['value'] / check['estimate']:.3f}", f"{DELAY_RATIO[0]:g} to {DELAY_RATIO[1]:g}"))
    return csv_table(("Figure", "PAD0", "Window", "Bench", "Estimate", "Ratio", "Allowed"), rows)


def render(study, corners, limits):
    cell = study["cell"]
    count = study["search"]["count"]
    tt = study["corner"]
    lines = [
        ".. Generated by adbank/pair.py from the extracted netlists of the driver and the supply slices. "
        "Do not edit this file.",
        ".. Change the cells or the generator, then run make pairs and copy the page into doc/.",
        "",
        "Drivers per supply pair", "=======================", ""]
    lines += [
        f"One pair of supply slices, adbank_dvdd and adbank_dvss, can serve {count} {cell} at their rated load "
        f"at {tt}. " + verdict_sentence(study) + " " + LIGHT_LOAD,
        "",
        "Testbench",
        "---------",
        "",
        f"``{relative(DECK)}`` holds the supplies, inputs and measures, and ``python -m adbank.pair`` writes the slices "
        "of each run into an include beside it. The drivers and both supply slices are the netlists that "
        "``signoff extract`` writes, so the decoupling of the supply slices is in the loop. Half the drivers "
        "(rounded up) sit left of adbank_dvdd and adbank_dvss and the rest to their right. PAD0 is the leftmost "
        "driver, the farthest from adbank_dvss, and is held quiet while every other driver switches on 1.2 V "
        "input edges of 100 ps, rising at 5 ns and falling at 50 ns. Each run holds PAD0 low or high.",
        "",
        *csv_table(("Element", "Value"), [
            ("IOVDD lead and IOVSS lead", "5 nH and 0.1 ohm each, on the pads of adbank_dvdd and adbank_dvss"),
            ("VDD and VSS", "ideal"),
            ("rail between neighbouring slices", f"{study['pitch']['iovdd']:.1f} mohm on IOVDD and "
             f"{study['pitch']['iovss']:.1f} mohm on IOVSS, one pitch of a 30 um rail on both top metals "
             "from the count of squares of adbank.supply_resistance"),
            ("load on every PAD", f"{rated_load_pf(cell):g} pF to board ground, the rated load"),
            ("analog ground", "1 kohm to IOVSS at PAD0, 5 nH and 0.1 ohm to board ground"),
            ("time step", f"{study['step_ps']:g} ps, fixed"),
        ]),
        "",
        "quiet_spike_v is the largest excursion of PAD0 held low from 0 V, and quiet_spike_high_v that of PAD0 held "
        "high from its level at 4 ns, each over both windows. analog_ground_mv is the largest excursion of the "
        "analog ground node, of either sign, over both windows and both quiet states, and the table gives the state "
        "and window where it peaks. iovss_bounce_v and iovdd_bounce_v are the largest excursions of the on-chip rails "
        "at PAD0 from their settled levels in either run, and the delays are those of PAD1 with PAD0 held low. "
        "Each window is 45 ns long. Every peak comes within 12 ns of its edge, but the leads ring on, and a ring "
        "left at the next edge moves the figures of that window, so a run fails unless the last 5 ns of each "
        f"window show at most {TAIL_SHARE * 100:g} % of the peak of the quiet spike and of the analog ground.",
        "",
        "Budgets",
        "-------",
        "",
        *csv_table(("Figure", "Budget", "Row of the specification"),
                   [(figure, f"at most {limits[figure]:g} {UNITS[figure]}", BUDGET_ROWS[figure]) for figure in limits]),
        "",
        "Search",
        "------",
        "",
        *search_lines(study, limits, tt),
    ]
    reference = study["reference"]
    lines += [
        "Time step",
        "---------",
        "",
        f"The {REFERENCE_COUNT}-driver runs at {tt} were repeated at half the step. Halving the step must move "
        f"analog_ground_mv by less than {CONVERGED * 100:g} %.",
        "",
        *csv_table(("PAD0", f"analog ground at {study['step_ps']:g} ps (mV)",
                    f"at {study['step_ps'] / 2:g} ps (mV)", "Moved (%)"),
                   [(state, millivolts(reference["runs"][state]["ground"]["value"]),
                     millivolts(study["fine"]["runs"][state]["ground"]["value"]),
                     f"{study['moved'][state] * 100:.2f}") for state in STATES]),
        "",
        "Second look",
        "-----------",
        "",
        f"In each {REFERENCE_COUNT}-driver run the analog ground is set beside 5 ps (L/R of its lead and its "
        "coupling) times the IOVSS slope at PAD0, and the quiet spike beside the excursion of the on-chip rail that "
        "PAD0 follows, IOVSS when it is held low and IOVDD when it is held high. Both are taken in the window where "
        "the figure peaks, with their signs. The delays of PAD1 are set beside the cell's characterisation at the "
        "rated load and the input slew of the bench.",
        "",
        *check_table(study),
        "",
        "PAD0 follows its rail through a final device into 10 pF, which filters the fastest part of the rail's "
        "excursion, so the spike reads below the rail. The delays of PAD1 read a little longer than a lone driver's, "
        "because the on-chip IOVDD droops while seven drivers switch. A factor of 2, a sign taken from the wrong "
        "window or an exchange of the two edges falls outside these ranges.",
        "",
    ]
    second = study.get("second_cell")
    if second:
        lines += ["Other drivers", "-------------", ""]
        if second.get("same"):
            lines += [
                f"{second['cell']} takes the count of {cell}, because its A to PAD delays at the rated load lie within "
                f"{second['apart'] * 100:.2f} % of those of {cell} at {' and '.join(corners)} (the limit is "
                f"{second['allowed'] * 100:g} %), read from both cells' characterisation at the input slew of the "
                "bench.", ""]
        else:
            part = second["part"]
            lines += [
                f"{second['cell']} has its own search, because its A to PAD delays lie {second['apart'] * 100:.2f} % "
                f"from those of {cell} (the limit is {second['allowed'] * 100:g} %). One pair of supply slices can "
                f"serve {part['search']['count']} of them at {tt}. " + verdict_sentence(part), "",
                *search_lines(part, limits, tt),
                f"Its {REFERENCE_COUNT}-driver runs use the step judged on {cell}.", "",
                *check_table(part), ""]
    run = study["run"]
    lines += [
        "Run",
        "---",
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.pair {' '.join(run['arguments'])}"),
            ("Commit", run["commit"]),
            ("Corners", ", ".join(corners)),
            *[(f"GDS of {name}", f"sha256 {digest[:12]}") for name, digest in {**run["gds"], **(second or {}).get("gds", {})}.items()],
            *[(f"Netlist of {name}", f"{path}, this run's file sha256 {digest[:12]}")
              for name, (path, digest) in run["netlists"].items()],
            *[(f"Netlist of {name}", f"{path}, this run's file sha256 {digest[:12]}")
              for name, (path, digest) in (second or {}).get("part", {}).get("netlists", {}).items()
              if name not in run["netlists"]],
            ("Schematic", f"{run['schematic']} (circuit sha256 {run['circuit_sha256'][:12]})"),
            ("ngspice runs", f"{run['runs']}, one thread each, on {run['jobs']} processes"),
            ("Core-minutes", f"{run['core_minutes']:.1f}"),
        ]),
        "",
        *corner_table(corners),
        "",
    ]
    return "\n".join(lines)


def check_rows(figures):
    rows = []
    for key, title, bounds, unit in (("ground_check", "analog_ground_mv", GROUND_RATIO, "mV"),
                                     ("spike_check", "quiet spike", SPIKE_RATIO, "V")):
        check = figures[key]
        show = millivolts if unit == "mV" else (lambda value: f"{value:+.3f}")
        ratio = check["value"] / check["estimate"] if check["estimate"] else float("nan")
        basis = "5 ps times the IOVSS slope" if key == "ground_check" else f"{check['rail']} excursion"
        rows.append((title, figures["held"], check["window"], show(check["value"]), f"{show(check['estimate'])} ({basis})",
                     f"{ratio:.3f}", f"{bounds[0]:g} to {bounds[1]:g}"))
    return rows


def summary(study):
    """The committed record that the datasheets read"""
    run = study["run"]
    command = f"python -m adbank.pair {' '.join(run['arguments'])}"

    def entry(cell, part, circuit, layouts, *extra):
        found = part["search"]
        hashes = ", ".join(f'{name} = "{digest}"' for name, digest in layouts.items())
        return [
            "",
            f"[{cell}]",
            f"count = {found['count']}",
            f'limit = "{found.get("limit", "")}"',
            f'corner = "{study["corner"]}"',
            f'command = "{command}"',
            f'circuit_sha256 = "{circuit}"',
            f'netlist_sha256 = "{part["netlists"][part["cell"]][1]}"',
            f"gds_sha256 = {{ {hashes} }}",
            *extra,
        ]

    lines = [f"# Drivers per supply pair, written by {command}", "# Copy it into studies/ and pairs.rst into doc/."]
    lines += entry(study["cell"], study, run["circuit_sha256"], run["gds"])
    second = study.get("second_cell")
    if second and second.get("same"):
        lines += entry(second["cell"], study, second["circuit_sha256"], {**run["gds"], **second["gds"]},
                       f'same_as = "{study["cell"]}"', f"delays_apart = {second['apart']:.6f}")
    elif second:
        lines += entry(second["cell"], second["part"], second["circuit_sha256"], {**second["gds"], **{
            name: run["gds"][name] for name in SUPPLY_SLICES}})
    return "\n".join(lines) + "\n"


# command line

def search_cell(cell, netlists, corners, limits, runs, jobs, char, converge=True, slow=True):
    """One driver's eight-driver runs, its search at the typical corner and its count at the slow corner"""
    names = list(corners)
    tt = names[0]
    count_runs = 0

    # the eight-driver runs, at half the step as well when the step is to be judged
    steps = (STEP_PS, STEP_PS / 2) if converge else (STEP_PS,)
    print(f"pairs: {REFERENCE_COUNT} x {cell} at {tt}, {' and '.join(f'{step:g}' for step in steps)} ps", flush=True)
    tasks = [case(cell, REFERENCE_COUNT, held, corners[tt], step, netlists, runs) for step in steps for held in (False, True)]
    by_step = {}
    for task, figures in run_all(tasks, jobs):
        by_step.setdefault(task["step_ps"], {})[figures["held"]] = figures
    count_runs += len(tasks)
    reference = combine(by_step[STEP_PS]["low"], by_step[STEP_PS]["high"])
    report(tt, REFERENCE_COUNT, reference)
    part = dict(cell=cell, reference=reference, fine=None, moved=None)
    if converge:
        part["fine"] = combine(by_step[STEP_PS / 2]["low"], by_step[STEP_PS / 2]["high"])
        part["moved"] = convergence(reference, part["fine"])
        if max(part["moved"].values()) >= CONVERGED:
            raise PairError(f"halving the step from {STEP_PS:g} ps moves the analog ground by "
                            f"{max(part['moved'].values()) * 100:.2f} %, not less than {CONVERGED * 100:g} %")

    # second look: the bounce figures against their estimates, the delays against the characterisation
    misses = [f"{key} with PAD0 held {state}" for state in STATES
              for key, bounds in (("ground_check", GROUND_RATIO), ("spike_check", SPIKE_RATIO))
              if not agrees(reference["runs"][state][key], bounds)]
    characterised = delays_at(char, cell, tt, rated_load_pf(cell), EDGE_SLEW_NS)
    part["delay_checks"] = [dict(edge=edge, value=reference[f"{edge}_ns"], estimate=characterised[edge])
                            for edge in ("tplh", "tphl")]
    misses += [f"{check['edge']} against the characterisation" for check in part["delay_checks"]
               if not agrees(check, DELAY_RATIO)]
    if misses:
        raise PairError(f"{cell}: second look failed for {', '.join(misses)}")

    # search at the typical corner, from the scaled estimate
    part["estimate"] = estimate(reference, limits, REFERENCE_COUNT - 1)
    print(f"pairs: search from {part['estimate']} drivers", flush=True)
    evaluate = counts_runner(cell, corners[tt], STEP_PS, netlists, runs, jobs)
    known = {REFERENCE_COUNT: reference}

    def cached(counts):
        nonlocal count_runs
        wanted = [count for count in counts if count not in known]
        if wanted:
            known.update(evaluate(wanted))
            count_runs += 2 * len(wanted)
        return {count: known[count] for count in counts}

    found = search(cached, part["estimate"], limits)
    print(f"pairs: {found['count']} x {cell}, limited by {found.get('limit', 'the largest count')}", flush=True)
    part.update(search=found, known=known, slow=None, slow_corner=None)

    # the found count at the slow corner
    if slow and len(names) > 1 and found["count"] >= SMALLEST:
        part["slow"] = counts_runner(cell, corners[names[1]], STEP_PS, netlists, runs, jobs)([found["count"]])[found["count"]]
        part["slow_corner"] = names[1]
        count_runs += 2
    part["runs"] = count_runs
    part["netlists"] = {name: (relative(path), sha256(path)) for name, path in netlists.items()}
    schematic = ROOT / "cells" / f"{cell}.spice"
    part["schematic"], part["circuit_sha256"] = relative(schematic), circuit_sha256(schematic)
    return part


def generate(output, cell="adbank_out_std", second="adbank_tri_std", jobs=None, runs=RUNS, arguments=None,
             extracted=spice.EXTRACTED, char=ROOT / "build" / "char", slow=True, gds=GDS):
    """Converge the step, search the count, run it at the slow corner, and write the page and its record"""
    output = Path(output)
    page, record = output / "pairs.rst", output / "pairs.toml"
    for stale in (page, record):
        stale.unlink(missing_ok=True)
    corners = spice.corners()
    names = list(corners)
    limits = budgets()
    jobs = jobs or os.cpu_count() or 1
    runs = Path(runs)
    layouts = gds_hashes([cell, *SUPPLY_SLICES], gds)
    source = commit()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the first driver, with the step judged on its eight-driver runs
    first = search_cell(cell, netlists_for(cell, extracted=extracted), corners, limits, runs, jobs, char, True, slow)

    # the second driver takes the count when its delays match, and has its own search otherwise
    second_cell = None
    if second:
        mine = {name: delays_at(char, cell, name, rated_load_pf(cell), EDGE_SLEW_NS) for name in names}
        other = {name: delays_at(char, second, name, rated_load_pf(second), EDGE_SLEW_NS) for name in names}
        apart = delays_apart(mine, other)
        second_cell = dict(cell=second, apart=apart, allowed=SAME_DELAY, same=apart <= SAME_DELAY,
                           circuit_sha256=circuit_sha256(ROOT / "cells" / f"{second}.spice"),
                           gds=gds_hashes([second], gds))
        print(f"pairs: {second}'s delays lie {apart * 100:.2f} % from {cell}'s", flush=True)
        if not second_cell["same"]:
            second_cell["part"] = search_cell(second, netlists_for(second, extracted=extracted), corners, limits,
                                              runs / second, jobs, char, False, slow)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    count_runs = first["runs"] + (second_cell["part"]["runs"] if second_cell and "part" in second_cell else 0)
    study = dict(
        first, corner=names[0], step_ps=STEP_PS, pitch={net: pitch_mohm(net) for net in ("iovdd", "iovss")},
        second_cell=second_cell,
        run=dict(arguments=arguments or [str(output)], commit=source, gds=layouts, netlists=first["netlists"],
                 schematic=first["schematic"], circuit_sha256=first["circuit_sha256"], runs=count_runs, jobs=jobs,
                 core_minutes=core_minutes),
    )
    output.mkdir(parents=True, exist_ok=True)
    write_atomic(page, render(study, corners, limits))
    write_atomic(record, summary(study))
    print(f"pairs: wrote {page} and {record}, {count_runs} ngspice runs, {core_minutes:.1f} core-minutes")
    return study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.pair")
    parser.add_argument("output", help="folder for the page and its record")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time, every core unless given")
    parser.add_argument("--cell", default="adbank_out_std")
    parser.add_argument("--second", default="adbank_tri_std", help="a driver that takes the count if its delays match")
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    given = sys.argv[1:] if argv is None else list(argv)
    generate(arguments.output, arguments.cell, arguments.second or None, arguments.jobs, arguments=given)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, PairError, DatasheetError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        sys.exit(1)
