"""Taper trials of adbank_out_std"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from adbank import bench, pair, spice
from adbank.datasheet import GDS, DatasheetError, base, commit, corner_table, csv_table, gds_hashes, relative, write_atomic
from adbank.pair import PairError
from adbank.spice import SpiceError

ROOT = spice.ROOT
CELL = "adbank_out_std"
RUNS = ROOT / "build" / "sizing"
DRIVE_DECK = ROOT / "benches" / "drive_std.sp"
CROSSING_DECK = ROOT / "benches" / "crossing.sp"

# Each trial sets the two taper devices that slow the final turn-ons to the sizes given, W and L in um,
# in a copy of the extracted netlist. The first row holds the sizes of the first release.
DEVICES = ("XMP_pd2", "XMN_pu2")
TRIALS = [
    dict(name="first release", sizes={"XMP_pd2": (1, 1), "XMN_pu2": (0.5, 0.45)}),
    dict(name="pull-down narrowed", sizes={"XMP_pd2": (0.6, 1), "XMN_pu2": (0.5, 0.45)}),
    dict(name="pull-down lengthened", sizes={"XMP_pd2": (1, 1.5), "XMN_pu2": (0.5, 0.45)}),
    dict(name="both, XMN_pu2 0.8 um", sizes={"XMP_pd2": (0.6, 1), "XMN_pu2": (0.5, 0.8)}),
    dict(name="both, XMN_pu2 0.9 um", sizes={"XMP_pd2": (0.6, 1), "XMN_pu2": (0.5, 0.9)}),
]

# counts probed on the pair bench at tt; the first gives the analog ground of the bank's eight drivers
COUNTS = (8, 12, 13)
BANK_COUNT = 8

# The fast corner of the plan is run for the crossing of the final gates only.
FAST = dict(name="ff", process="ff", vdd=1.32, vddio=3.6, temp=-40.0, res="bcs", cap="bcs")

DRIVE_FIGURES = ("vol_v", "voh_v", "tplh_ns", "tphl_ns")
CROSSING_FIGURES = ("crossing_rise_ps", "crossing_fall_ps", "n_off_ps", "p_on_ps", "p_off_ps", "n_on_ps")

SIZE = re.compile(r"^(w|l|ad|as|pd|ps)=(\S+)$", re.IGNORECASE)


class SizingError(RuntimeError):
    pass


# the netlist of one trial

def schematic_device(schematic, cell, name):
    """Model, nets and drawn W and L in um of one MOS line of the schematic"""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SizingError(f"no schematic {schematic}")
    try:
        lines = spice.subckt_fields(schematic.read_text(), cell)
    except SpiceError as error:
        raise SizingError(f"{schematic}: {error}") from None
    for fields in lines:
        if fields[0] != name:
            continue
        if len(fields) < 6:
            raise SizingError(f"{schematic}: {name} has too few fields")
        sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            w, l = spice.number(sizes["w"]) * 1e6, spice.number(sizes["l"]) * 1e6
        except KeyError as missing:
            raise SizingError(f"{schematic}: {name} has no {missing.args[0]}") from None
        except SpiceError as error:
            raise SizingError(f"{schematic}: {name}: {error}") from None
        return dict(name=name, drain=fields[1], gate=fields[2], source=fields[3], model=fields[5], w=w, l=l)
    raise SizingError(f"{schematic}: no device {name} in {cell}")


def same(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second))


def sizes_of(fields, name):
    """W, L and junction figures of an instance line, in SI units"""
    sizes = {}
    for field in fields[6:]:
        match = SIZE.match(field)
        if match:
            try:
                sizes[match.group(1).lower()] = spice.number(match.group(2))
            except SpiceError as error:
                raise SizingError(f"{name}: {error}") from None
    if "w" not in sizes or "l" not in sizes:
        raise SizingError(f"{name}: no w or l in: {' '.join(fields)}")
    return sizes


def resized(text, cell, device, w_um, l_um):
    """The netlist with one device set to a new W and L, its junctions following the width

    The device is found by model, gate and channel nets and its drawn size, and must be found exactly once.
    Its drain and source keep their extent along the channel, so area scales with W and perimeter gains 2 dW.
    """
    try:
        lines = spice.subckt_fields(text, cell)
    except SpiceError as error:
        raise SizingError(f"{device['name']}: {error}") from None
    found = []
    for fields in lines:
        if not fields[0].lower().startswith("x") or len(fields) < 6 or fields[5] != device["model"]:
            continue
        if base(fields[2]) != device["gate"] or {base(fields[1]), base(fields[3])} != {device["drain"], device["source"]}:
            continue
        sizes = sizes_of(fields, device["name"])
        if same(sizes["w"] * 1e6, device["w"]) and same(sizes["l"] * 1e6, device["l"]):
            found.append((fields, sizes))
    if len(found) != 1:
        raise SizingError(f"{device['name']} ({device['model']}, gate {device['gate']}, {device['w']:g} / "
                          f"{device['l']:g} um) found {len(found)} times in the netlist of {cell}, not once")
    fields, sizes = found[0]
    w = w_um * 1e-6
    ratio = w / sizes["w"]
    new = dict(w=f"{w_um:g}u", l=f"{l_um:g}u")
    for area, perimeter in (("ad", "pd"), ("as", "ps")):
        if area in sizes:
            new[area] = f"{sizes[area] * ratio * 1e12:.6g}p"
        if perimeter in sizes:
            new[perimeter] = f"{(sizes[perimeter] + 2 * (w - sizes['w'])) * 1e6:.6g}u"
    out = []
    for field in fields:
        match = SIZE.match(field)
        key = match.group(1).lower() if match else None
        out.append(f"{match.group(1)}={new[key]}" if key in new else field)

    # the instance is one line in an extracted netlist, found by its name
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.split() == fields]
    if len(places) != 1:
        raise SizingError(f"{device['name']}: its line {fields[0]} is not one line of the netlist")
    lines[places[0]] = " ".join(out)
    return "\n".join(lines) + "\n"


def trial_netlist(trial, extracted, schematic, folder):
    """A copy of the extracted netlist with the trial's sizes, written into the trial's folder"""
    text = Path(extracted).read_text()
    for name in DEVICES:
        device = schematic_device(schematic, CELL, name)
        w_um, l_um = trial["sizes"][name]
        if not (same(w_um, device["w"]) and same(l_um, device["l"])):
            text = resized(text, CELL, device, w_um, l_um)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return path


def folder_name(trial):
    return re.sub(r"[^a-z0-9]+", "_", trial["name"].lower()).strip("_")


# runs

def tasks_of(trial, netlists, corners, runs):
    folder = Path(runs) / folder_name(trial)
    tt, ss = corners["tt"], corners["ss"]
    work = []
    for count in COUNTS:
        for held in (False, True):
            task = pair.case(CELL, count, held, tt, pair.STEP_PS, netlists, folder / "pairs")
            work.append(dict(task, kind="pair", trial=trial["name"]))
    for kind, deck, figures, corner in (("drive", DRIVE_DECK, DRIVE_FIGURES, tt), ("drive", DRIVE_DECK, DRIVE_FIGURES, ss),
                                        ("crossing", CROSSING_DECK, CROSSING_FIGURES, tt),
                                        ("crossing", CROSSING_DECK, CROSSING_FIGURES, FAST)):
        work.append(dict(kind=kind, trial=trial["name"], corner=corner["name"], expected=figures,
                         folder=folder / f"{kind}_{corner['name']}", deck=bench.deck_text(deck, netlists[CELL], corner)))
    return work


def simulate(task):
    if task["kind"] == "pair":
        return pair.simulate(task)
    return task, spice.run(task["deck"], task["folder"], task["expected"])


def progress(task, figures):
    what = f"n = {task['count']}" if task["kind"] == "pair" else task["kind"]
    return f"sizing: {task['trial']}: {what} at {task['corner']}"


def collect(finished):
    """Each trial's pair results by count, its drive figures and its crossings by corner"""
    found = {}
    for task, figures in finished:
        entry = found.setdefault(task["trial"], dict(pairs={}, drive={}, crossing={}))
        if task["kind"] == "pair":
            entry["pairs"].setdefault(task["count"], {})[figures["held"]] = figures
        else:
            entry[task["kind"]][task["corner"]] = figures
    for name, entry in found.items():
        for count, states in list(entry["pairs"].items()):
            if set(states) != {"low", "high"}:
                raise SizingError(f"{name}: n = {count} lacks a quiet state")
            entry["pairs"][count] = pair.combine(states["low"], states["high"])
    return found


# judgement of one trial

def count_of(results, limits, counts):
    """The count that the probes show: the last one that meets every budget before the first that does not

    Returns the count, how it is bounded ("exact", "at least" or "below") and the limiting figure, which is the
    one furthest past its budget at the first failing probe or the one nearest its budget at the last probe.
    """
    probes = sorted(counts)
    missing = [count for count in probes if count not in results]
    if missing:
        raise SizingError(f"no result for {', '.join(map(str, missing))} drivers")
    passed = None
    for count in probes:
        if pair.past_budget(results[count], limits):
            limit = pair.limiting(results[count], limits)
            if passed is None:
                return dict(count=count, bound="below", limit=limit)
            return dict(count=passed, bound="exact" if count == passed + 1 else "at least", limit=limit)
        passed = count
    return dict(count=passed, bound="at least", limit=pair.limiting(results[passed], limits))


def edges(crossing):
    """The slower turn-off and the faster turn-on of the final pair, in ps"""
    return max(crossing["n_off_ps"], crossing["p_off_ps"]), min(crossing["n_on_ps"], crossing["p_on_ps"])


# page

def count_text(found):
    if found["bound"] == "below":
        return f"below {found['count']}"
    if found["bound"] == "at least":
        return f"at least {found['count']}"
    return str(found["count"])


def trial_row(trial, entry, limits, counts):
    found = count_of(entry["pairs"], limits, [count for count in counts if count != BANK_COUNT])
    bank = entry["pairs"][BANK_COUNT]
    ground = bank["analog_ground"]
    sizes = " and ".join(f"{name} {w:g} / {l:g}" for name, (w, l) in trial["sizes"].items())
    spikes = [f"{entry['pairs'][count]['quiet_spike_v']:.3f} / {entry['pairs'][count]['quiet_spike_high_v']:.3f}"
              for count in counts if count != BANK_COUNT]
    delays = [f"{entry['drive'][corner]['tplh_ns']:.2f} / {entry['drive'][corner]['tphl_ns']:.2f}" for corner in ("tt", "ss")]
    crossings = [f"{entry['crossing'][corner]['crossing_rise_ps']:+.0f} / {entry['crossing'][corner]['crossing_fall_ps']:+.0f}"
                 for corner in ("tt", "ff")]
    slow_off, fast_on = edges(entry["crossing"]["tt"])
    return (trial["name"], sizes, count_text(found), found["limit"], *spikes,
            f"{ground['value']:+.2f} ({ground['held']}, {ground['window']})", *delays, *crossings,
            f"{slow_off:.0f} / {fast_on:.0f}")


def render(study, limits):
    counts = [count for count in study["counts"] if count != BANK_COUNT]
    header = ("Trial", "Sizes (W / L, um)", "Drivers a pair at tt", "Limited by",
              *[f"Quiet spike at {count}, low / high (V)" for count in counts],
              f"Analog ground at {BANK_COUNT} (mV, held, window)", "tPLH / tPHL at tt (ns)", "tPLH / tPHL at ss (ns)",
              "Crossing at A rise / fall, tt (ps)", "Crossing at A rise / fall, ff (ps)",
              "Slower turn-off / faster turn-on, tt (ps)")
    rows = [trial_row(trial, study["results"][trial["name"]], limits, study["counts"]) for trial in study["trials"]]
    run = study["run"]
    lines = [
        ".. Generated by adbank/sizing.py from copies of the extracted netlist of adbank_out_std. Do not edit this file.",
        ".. Change the trials or the cells, then run make sizing and copy the page into doc/.",
        "",
        *csv_table(header, rows),
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.sizing {' '.join(run['arguments'])}"),
            ("Commit", run["commit"]),
            *[(f"GDS of {name}", f"sha256 {digest[:12]}") for name, digest in run["gds"].items()],
            ("Netlists", "copies of build/extracted/adbank_out_std.spice, and build/extracted/adbank_dvdd.spice and "
                         "adbank_dvss.spice as extracted"),
            ("ngspice runs", f"{run['runs']}, one thread each, on {run['jobs']} processes"),
            ("Core-minutes", f"{run['core_minutes']:.1f}"),
        ]),
        "",
        *corner_table(study["corners"]),
        "",
    ]
    return "\n".join(lines)


# command line

def generate(output, trials=None, jobs=None, runs=RUNS, extracted=spice.EXTRACTED, gds=GDS, arguments=None):
    output = Path(output)
    page = output / "sizing_trials.rst"
    page.unlink(missing_ok=True)
    trials = trials or TRIALS
    corners = spice.corners()
    limits = pair.budgets()
    jobs = jobs or os.cpu_count() or 1
    schematic = ROOT / "cells" / f"{CELL}.spice"
    hashes = gds_hashes([CELL, *pair.SUPPLY_SLICES], gds)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # one netlist and one set of runs for each trial, all in one pool
    work = []
    for trial in trials:
        if set(trial["sizes"]) != set(DEVICES):
            raise SizingError(f"trial {trial['name']} must size {', '.join(DEVICES)}")
        folder = Path(runs) / folder_name(trial)
        netlist = trial_netlist(trial, Path(extracted) / f"{CELL}.spice", schematic, folder)
        netlists = pair.netlists_for(CELL, driver=netlist, extracted=extracted)
        work += tasks_of(trial, netlists, corners, runs)
    print(f"sizing: {len(trials)} trials, {len(work)} ngspice runs", flush=True)
    results = collect(pair.run_all(work, jobs, simulate, progress))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    study = dict(trials=trials, results=results, counts=COUNTS, corners={**corners, "ff": FAST},
                 run=dict(arguments=arguments or [str(output)], commit=commit(), gds=hashes, runs=len(work), jobs=jobs,
                          core_minutes=core_minutes))
    text = render(study, limits)
    output.mkdir(parents=True, exist_ok=True)
    write_atomic(page, text)
    print(f"sizing: wrote {page}, {len(work)} ngspice runs, {core_minutes:.1f} core-minutes")
    return study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.sizing")
    parser.add_argument("output", help="folder for the page")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time, every core unless given")
    parser.add_argument("--trial", action="append", help="run only the trial of this name (repeatable)")
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    trials = TRIALS
    if arguments.trial:
        unknown = sorted(set(arguments.trial) - {trial["name"] for trial in TRIALS})
        if unknown:
            parser.error(f"no trial {', '.join(unknown)}")
        trials = [trial for trial in TRIALS if trial["name"] in arguments.trial]
    given = sys.argv[1:] if argv is None else list(argv)
    generate(arguments.output, trials, arguments.jobs, arguments=given)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, PairError, SizingError, DatasheetError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
