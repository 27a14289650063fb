"""Bounce benches on the extracted bank: bounce_low, bounce_high and bounce_stretch

Each bench is a signoff command bench (cell = "adbank_bank"). signoff runs it once for each corner with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set; it runs its cases as parallel ngspice processes, one thread
each, on benches/bounce.sp, and prints the bench's figures as "name = number". Any failed run, unreadable output
or missing figure ends it with a non-zero exit.
"""

import argparse
import multiprocessing
import os
import sys
from pathlib import Path

from adbank import spice
from adbank.pair import PairError, run_figures

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bounce.sp"

# the bank's outputs and their rated load: adbank_out_std at 2 SL of 5 pF
OUTPUTS = 8
SL_PF = 5.0
LOAD_SL = 2

# fixed step of each corner, ps, chosen by the convergence check on analog_ground_mv: halving it moved the figure
# by under 2 % (5 to 2.5 ps at tt: 0.45 % with PAD0 held high; 10 to 5 ps at ss: 0.44 % and 0.42 %), where
# halving 10 ps at tt moved it by 2.8 % with PAD0 held high
STEPS_PS = {"tt": 5, "ss": 10}
STEP_PS = STEPS_PS["tt"]

# analog ground coupling, ohm, and the two input levels, V
COUPLE = 1000
COUPLE_STRETCH = 100
VIL = 0.8
VIH = 2.0
SINK_MA = 2.0

# windows of the deck, s: rising edges at 5 ns, falling at 65 ns
WINDOWS = {"rise": (5e-9, 65e-9), "fall": (65e-9, 125e-9)}

BENCHES = {
    "bounce_low": [
        dict(name="vil", quiet_high=0, padin_v=VIL, couple=COUPLE, sink_ma=0.0),
        dict(name="vih", quiet_high=0, padin_v=VIH, couple=COUPLE, sink_ma=0.0),
    ],
    "bounce_high": [
        dict(name="vil", quiet_high=1, padin_v=VIL, couple=COUPLE, sink_ma=0.0),
        dict(name="vih", quiet_high=1, padin_v=VIH, couple=COUPLE, sink_ma=0.0),
    ],
    "bounce_stretch": [
        dict(name="ground_100ohm", quiet_high=1, padin_v=VIL, couple=COUPLE_STRETCH, sink_ma=0.0),
        dict(name="dc_load", quiet_high=0, padin_v=VIL, couple=COUPLE, sink_ma=SINK_MA),
    ],
}


class BounceError(RuntimeError):
    pass


# decks

def case_lines(case, step_ps=STEP_PS):
    """The include of one run: its parameters, the rated load on every output and any DC sink"""
    for key in ("quiet_high", "padin_v", "couple", "sink_ma"):
        if key not in case:
            raise BounceError(f"case {case.get('name', '?')} has no {key}")
    if step_ps <= 0:
        raise BounceError(f"a step of {step_ps} ps")
    lines = [f"* case {case['name']}: PAD0 held {'high' if case['quiet_high'] else 'low'}, PADIN at {case['padin_v']:g} V, "
             f"{case['couple']:g} ohm to the analog ground, {case['sink_ma']:g} mA DC sink on each standard load",
             f".param quiet_high={case['quiet_high']} padin_v={case['padin_v']:g} couple={case['couple']:g} "
             f"step={step_ps:g}p"]
    for index in range(OUTPUTS):
        lines.append(f"cload{index} pad{index} 0 {LOAD_SL * SL_PF:g}p")
        if case["sink_ma"]:
            lines.append(f"isink{index} board_io pad{index} dc {LOAD_SL * case['sink_ma']:g}m")
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, case, step_ps=STEP_PS, deck=DECK):
    """The deck's title, the corner's header, the bank, the case and the deck's body"""
    deck = Path(deck)
    if not deck.is_file():
        raise BounceError(f"no deck {deck}")
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BounceError(f"no {what} {path}")
    title, _, body = deck.read_text().partition("\n")
    if not title.startswith("*"):
        raise BounceError(f"{deck}: the first line must be a title comment")
    return "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                      case_lines(case, step_ps), body])


# false edges on Y

def read_wave(path):
    """Time and value columns of an ngspice wrdata file"""
    path = Path(path)
    if not path.is_file():
        raise BounceError(f"no waveform {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BounceError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise BounceError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BounceError(f"{path}: time runs backwards")
    return times, values


def crossings(times, values, threshold, start, end):
    """Crossings of threshold within [start, end), each counted once: a point on the threshold is no crossing
    until the wave leaves it on the other side"""
    count, side = 0, None
    for time, value in zip(times, values):
        if time < start or time >= end or value == threshold:
            continue
        now = value > threshold
        if side is not None and now != side:
            count += 1
        side = now
    return count


def false_edges(times, values, threshold, windows=WINDOWS):
    found = {name: crossings(times, values, threshold, start, end) for name, (start, end) in windows.items()}
    return found


# one run and the bench

def run_case(task):
    case, folder = task["case"], Path(task["folder"])
    raw = spice.run(task["deck"], folder)
    try:
        figures = run_figures(raw, bool(case["quiet_high"]))
    except PairError as error:
        raise BounceError(f"{folder}: {error}") from None
    times, values = read_wave(folder / "y.dat")
    figures["edges"] = false_edges(times, values, task["vdd"] / 2)
    figures["case"] = case["name"]
    return figures


def run_cases(cases, header, netlist, folder, vdd, step_ps=STEP_PS, jobs=None, work=run_case):
    tasks = [dict(case=case, folder=Path(folder) / case["name"], vdd=vdd,
                  deck=deck_text(header, netlist, case, step_ps)) for case in cases]
    jobs = max(1, min(jobs or len(tasks), len(tasks)))
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        return pool.map(work, tasks)


def worst(runs, quantity):
    """The run whose quantity has the largest magnitude, and that signed value; a tie goes to the first run"""
    if not runs:
        raise BounceError("no runs")
    best = max(range(len(runs)), key=lambda index: (abs(runs[index][quantity]["value"]), -index))
    return runs[best]["case"], runs[best][quantity]["value"]


def combine(runs, quiet_high):
    """A judged bench's figures from its two runs: the worst of each, and the false edges summed"""
    if len(runs) != 2:
        raise BounceError(f"{len(runs)} runs, not the two input levels")
    states = {run["held"] for run in runs}
    if states != {"high" if quiet_high else "low"}:
        raise BounceError(f"runs with PAD0 held {', '.join(sorted(states))}, not {'high' if quiet_high else 'low'}")
    figures = {}
    spike_case, spike = worst(runs, "spike")
    ground_case, ground = worst(runs, "ground")
    figures["quiet_spike_v"] = abs(spike)
    figures["analog_ground_mv"] = abs(ground)
    figures["input_false_edges"] = sum(sum(run["edges"].values()) for run in runs)
    figures["iovss_bounce_v"] = max(abs(run["iovss"]["value"]) for run in runs)
    figures["iovdd_bounce_v"] = max(abs(run["iovdd"]["value"]) for run in runs)
    figures["tplh_ns"] = max(run["tplh_ns"] for run in runs)
    figures["tphl_ns"] = max(run["tphl_ns"] for run in runs)

    # second look, in the run and window of each peak: the ground against 5 ps times the IOVSS slope, and PAD0
    # against the rail that it follows
    by_case = {run["case"]: run for run in runs}
    ground_check = by_case[ground_case]["ground_check"]
    spike_check = by_case[spike_case]["spike_check"]
    for name, check in (("ground_second_look", ground_check), ("spike_second_look", spike_check)):
        if check["estimate"] == 0:
            raise BounceError(f"{name}: the estimate is 0, so it can't be compared")
        figures[name] = check["value"] / check["estimate"]
    return figures


def stretch(runs):
    """The stretch bench's figures: the 100 ohm run's analog ground and the DC-loaded run's quiet spike"""
    by_case = {run["case"]: run for run in runs}
    missing = [name for name in ("ground_100ohm", "dc_load") if name not in by_case]
    if missing:
        raise BounceError(f"no run {', '.join(missing)}")
    return {
        "analog_ground_100ohm_mv": abs(by_case["ground_100ohm"]["ground"]["value"]),
        "dc_quiet_spike_v": abs(by_case["dc_load"]["spike"]["value"]),
        "dc_iovss_bounce_v": abs(by_case["dc_load"]["iovss"]["value"]),
    }


def figures_of(bench, runs):
    if bench == "bounce_stretch":
        return stretch(runs)
    if bench not in BENCHES:
        raise BounceError(f"no bench {bench}")
    return combine(runs, bench == "bounce_high")


def step_of(corner, steps=STEPS_PS):
    if corner not in steps:
        raise BounceError(f"no step chosen for corner {corner!r}; the steps are {steps}")
    return steps[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.bounce")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--step", type=float, help="time step in ps, for a convergence check (default: the corner's)")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    if arguments.bench not in BENCHES:
        raise BounceError(f"no bench {arguments.bench}; the benches are {', '.join(BENCHES)}")
    environment = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BounceError(f"${name} is not set; signoff runs this bench")
        environment[name] = os.environ[name]
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BounceError(f"$SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, no number") from None
    step = arguments.step or step_of(environment["SIGNOFF_CORNER"])
    print(f"* {arguments.bench} at {environment['SIGNOFF_CORNER']}, {step:g} ps", flush=True)
    runs = run_cases(BENCHES[arguments.bench], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                     environment["SIGNOFF_DIR"], vdd, step, arguments.jobs)
    for run in runs:
        print(f"* {run['case']}: spike {run['spike']['value']:+.4f} V ({run['spike']['window']}), ground "
              f"{run['ground']['value']:+.3f} mV ({run['ground']['window']}), Y edges {run['edges']}", flush=True)
    for name, value in figures_of(arguments.bench, runs).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BounceError, spice.SpiceError) as error:
        print(f"bounce: {error}", file=sys.stderr)
        sys.exit(1)
