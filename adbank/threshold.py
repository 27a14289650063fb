"""Input threshold study of adbank_in"""

import argparse
import hashlib
import io
import math
import multiprocessing
import os
import re
import sys
import tomllib
from pathlib import Path

from adbank import bench, spice
from adbank.datasheet import GDS, DatasheetError, base, commit, corner_table, csv_table, gds_hashes, relative, write_atomic
from adbank.spice import SpiceError

ROOT = spice.ROOT
CELL = "adbank_in"
DECK = ROOT / "benches" / "input_threshold.sp"
RUNS = ROOT / "build" / "threshold"
FIGURES = ("vil_v", "vih_v", "switch_v")

# sweeps
RATIOS = tuple(round(0.4 + 0.1 * step, 1) for step in range(9))
CHOSEN = 0.8
SUPPLIES = tuple(round(3.0 + 0.1 * step, 1) for step in range(7))

# first inverter as the extracted netlist names it
GATE = "pad_in"
DRAIN = "first"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
JUNCTIONS = ("ad", "as", "pd", "ps")

# The rewritten netlist at the chosen ratio must give the figures of the unchanged one.
SAME_WITHIN = 1e-4

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class ThresholdError(RuntimeError):
    pass


def label(value):
    return f"{value:g}".replace(".", "p")


def input_window(limits=spice.LIMITS):
    """The lowest VIL and highest VIH that the input rows allow"""
    table = tomllib.loads(Path(limits).read_text())
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        return float(rows["input_vil"]["min"]), float(rows["input_vih"]["max"])
    except KeyError as missing:
        raise ThresholdError(f"{limits}: no input row limit {missing}") from None


# netlist rewrite

def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise ThresholdError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    """Physical lines with continuations folded into the line above"""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def first_pair(lines, cell=CELL):
    """Line indices of the first inverter's NMOS and PMOS inside the cell"""
    inside = False
    found = {NMOS: [], PMOS: []}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif (inside and keyword.startswith("x") and len(fields) >= 6 and fields[5] in found
              and base(fields[1]) == DRAIN and base(fields[2]) == GATE):
            found[fields[5]].append(index)
    for model, indices in found.items():
        if len(indices) != 1:
            raise ThresholdError(f"{len(indices)} instances of {model} with gate {GATE} and drain {DRAIN} in {cell}, "
                                 "expected exactly one")
    return found[NMOS][0], found[PMOS][0]


def parameters(line):
    fields = line.split()
    found = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if equals:
            found[name.lower()] = value
    return found


def width_of(line):
    found = parameters(line)
    if "w" not in found:
        raise ThresholdError(f"no width on {line.split()[0]}")
    return value_of(found["w"])


def netlist_ratio(text):
    lines = joined_lines(text)
    nmos, pmos = first_pair(lines)
    return width_of(lines[nmos]) / width_of(lines[pmos])


def resize(text, ratio):
    """The netlist with the first NMOS set to ratio times the PMOS width"""
    lines = joined_lines(text)
    nmos, pmos = first_pair(lines)
    old = width_of(lines[nmos])
    new = ratio * width_of(lines[pmos])
    found = parameters(lines[nmos])
    missing = [name for name in JUNCTIONS if name not in found]
    if missing:
        raise ThresholdError(f"no {', '.join(missing)} on {lines[nmos].split()[0]}")

    # scale areas with the width and grow perimeters by twice its change
    changed = {
        "w": f"{new * 1e6:.6g}u",
        "ad": f"{value_of(found['ad']) * new / old * 1e12:.6g}p",
        "as": f"{value_of(found['as']) * new / old * 1e12:.6g}p",
        "pd": f"{(value_of(found['pd']) + 2 * (new - old)) * 1e6:.6g}u",
        "ps": f"{(value_of(found['ps']) + 2 * (new - old)) * 1e6:.6g}u",
    }

    # rewrite the instance line
    fields = lines[nmos].split()
    for position, field in enumerate(fields[6:], start=6):
        name = field.partition("=")[0].lower()
        if name in changed and "=" in field:
            fields[position] = f"{field.partition('=')[0]}={changed[name]}"
    lines[nmos] = " ".join(fields)
    return "\n".join(lines) + "\n"


def describe(text):
    lines = joined_lines(text)
    nmos, pmos = first_pair(lines)
    return ", ".join(f"{lines[index].split()[0]} {model} w={width_of(lines[index]) * 1e6:g}u"
                     for index, model in ((nmos, NMOS), (pmos, PMOS)))


# runs

def supplies_for(corner):
    """The IOVDD sweep with the corner's own IOVDD in it"""
    return tuple(sorted(set(SUPPLIES) | {corner["vddio"]}))


def tasks(netlist_path, corners, folder):
    folder = Path(folder)
    text = Path(netlist_path).read_text()
    work = []

    # one netlist for each ratio
    resized = {}
    for ratio in RATIOS:
        path = folder / "netlists" / f"{CELL}_ratio_{label(ratio)}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(resize(text, ratio))
        resized[ratio] = path

    # ratio sweep and IOVDD sweep at each corner
    for name, corner in corners.items():
        for ratio in RATIOS:
            deck = bench.deck_text(DECK, resized[ratio], corner)
            work.append(("ratio", name, ratio, corner["vddio"], deck, folder / f"{name}_ratio_{label(ratio)}"))
        for vddio in supplies_for(corner):
            deck = bench.deck_text(DECK, netlist_path, dict(corner, vddio=vddio))
            work.append(("supply", name, vddio, vddio, deck, folder / f"{name}_iovdd_{label(vddio)}"))
    return work


def simulate(task):
    kind, name, value, vddio, deck, folder = task
    figures = spice.run(deck, folder, FIGURES)
    checked(figures, vddio, folder)
    return kind, name, value, figures


def checked(figures, vddio, where):
    """Every figure present, finite and between the rails"""
    for figure in FIGURES:
        if figure not in figures:
            raise ThresholdError(f"{where}: no {figure}")
        value = figures[figure]
        if not math.isfinite(value):
            raise ThresholdError(f"{where}: {figure} is not finite ({value})")
        if not 0 < value < vddio:
            raise ThresholdError(f"{where}: {figure} = {value:g} V lies outside 0 V to IOVDD ({vddio:g} V)")
    return figures


def run_all(work, jobs):
    """One ngspice process per run folder, at most jobs at a time"""
    results = {}
    pool = multiprocessing.get_context("fork").Pool(max(1, min(jobs, len(work))))
    try:
        for count, (kind, name, value, figures) in enumerate(pool.imap_unordered(simulate, work), start=1):
            results.setdefault(name, {}).setdefault(kind, {})[value] = figures
            unit = "" if kind == "ratio" else " V"
            print(f"threshold: {count}/{len(work)} {name} {kind} {value:g}{unit}: "
                  f"switch {figures['switch_v']:.4f} V", flush=True)
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    return results


# figures

def complete(results, corners):
    """Every run of both sweeps at every corner"""
    for name, corner in corners.items():
        wanted = {"ratio": RATIOS, "supply": supplies_for(corner)}
        for kind, values in wanted.items():
            have = results.get(name, {}).get(kind, {})
            missing = [value for value in values if value not in have]
            if missing:
                raise ThresholdError(f"{name}: no {kind} run at {', '.join(f'{value:g}' for value in missing)}")


def agreement(results, corners):
    """Largest difference between the rewritten netlist at the chosen ratio and the unchanged one"""
    differences = {}
    for name, corner in corners.items():
        rewritten = results[name]["ratio"][CHOSEN]
        unchanged = results[name]["supply"][corner["vddio"]]
        differences[name] = max(abs(rewritten[figure] - unchanged[figure]) for figure in FIGURES)
        if differences[name] > SAME_WITHIN:
            raise ThresholdError(f"{name}: the netlist rewritten at ratio {CHOSEN:g} differs from the unchanged one "
                                 f"by {differences[name] * 1e3:.2f} mV, more than {SAME_WITHIN * 1e3:g} mV")
    return differences


def smallest_margin(results, window):
    """The least distance of VIL above the low limit or VIH below the high limit over the IOVDD sweep"""
    low, high = window
    candidates = []
    for name, sweeps in results.items():
        for vddio, figures in sweeps["supply"].items():
            candidates.append((figures["vil_v"] - low, "VIL", name, vddio))
            candidates.append((high - figures["vih_v"], "VIH", name, vddio))
    if not candidates:
        raise ThresholdError("no IOVDD runs to take a margin from")
    return min(candidates, key=lambda candidate: candidate[0])


def ratios_inside(results, window):
    """Ratios at which every corner keeps VIL and VIH inside the window"""
    low, high = window
    return [ratio for ratio in RATIOS
            if all(low < sweeps["ratio"][ratio]["vil_v"] and sweeps["ratio"][ratio]["vih_v"] < high
                   for sweeps in results.values())]


def spread(results):
    """Largest distance of VIL or VIH from the switching point at the chosen ratio"""
    return max(abs(sweeps["ratio"][CHOSEN][figure] - sweeps["ratio"][CHOSEN]["switch_v"])
               for sweeps in results.values() for figure in ("vil_v", "vih_v"))


def ratio_slope(sweeps):
    """Move of the switching point for each 0.1 of ratio around the chosen one, in V"""
    below, above = round(CHOSEN - 0.1, 1), round(CHOSEN + 0.1, 1)
    return (sweeps["ratio"][above]["switch_v"] - sweeps["ratio"][below]["switch_v"]) / 2


def supply_slope(sweeps):
    """Move of the switching point for each 0.1 V of IOVDD over the sweep, in V"""
    supply = sweeps["supply"]
    lowest, highest = min(supply), max(supply)
    return (supply[highest]["switch_v"] - supply[lowest]["switch_v"]) / (highest - lowest) * 0.1


# document

def volts(value):
    return f"{value:.3f}"


def moves(slope):
    return f"{'falls' if slope < 0 else 'rises'} by {abs(slope) * 1e3:.0f} mV"


def span(ratios):
    if not ratios:
        return "no ratio of the sweep"
    return f"ratios from {ratios[0]:g} to {ratios[-1]:g}" if len(ratios) > 1 else f"only the ratio {ratios[0]:g}"


def render(results, corners, run, window):
    names = list(corners)
    low, high = window
    pmos_um = run["pmos_um"]
    margin, bound, margin_corner, margin_vddio = smallest_margin(results, window)
    inside = ratios_inside(results, window)
    title = f"{CELL} input threshold"

    def row(sweeps_key, value):
        return [volts(results[name][sweeps_key][value][figure]) for name in names
                for figure in FIGURES]

    supplied = sorted({value for sweeps in results.values() for value in sweeps["supply"]})
    header = [f"{figure} {name} (V)" for name in names for figure in ("VIL", "VIH", "Switch")]
    lines = [
        f".. Generated by adbank/threshold.py from the extracted netlist of {CELL}. Do not edit this file.",
        ".. Change the cell or the generator, then run make threshold and copy its two files into doc/.",
        "",
        title,
        "=" * len(title),
        "",
        f"The input threshold of {CELL} is set by its first stage, a ratioed hv inverter on IOVDD and IOVSS "
        f"(XMN_in and XMP_in in the schematic). Its NMOS is {CHOSEN * pmos_um:g} um wide and its PMOS {pmos_um:g} um, "
        f"an n/p width ratio of {CHOSEN:g}. A wider NMOS pulls the switching point down and a wider PMOS pushes it up. "
        f"The ratio places the threshold inside the {low:.1f} V to {high:.1f} V window of the input rows "
        "(input_vil and input_vih). This page shows how far the threshold moves when you change the ratio "
        "or IOVDD, so that you can judge the margin that the chosen ratio leaves.",
        "",
        "Conditions",
        "----------",
        "",
        "Every figure comes from ngspice on the extracted netlist with RC parasitics, at these corners:",
        "",
        *corner_table(corners),
        "",
        "The input threshold bench sweeps PAD in 1 mV steps from 0 V to IOVDD and back, with Y open. "
        "VIL is the PAD level at which Y reaches 10 % of VDD and VIH the level at which it reaches 90 %, "
        "each from the sweep direction that gives the lower VIL and the higher VIH. "
        "The switching point is the PAD level at which node first, the output of the first stage, "
        "crosses IOVDD/2, averaged over both directions.",
        "",
        f"For the ratio sweep only the first NMOS of the extracted netlist is changed. Its width is the ratio times "
        f"the {pmos_um:g} um of the PMOS, its drain and source areas scale with the width, and its perimeters grow "
        f"by twice the change of width. The wiring capacitances stay as extracted for the drawn "
        f"{CHOSEN * pmos_um:g} um device. The IOVDD sweep runs the extracted netlist unchanged, with VDD and "
        "the temperature at the corner's values.",
        "",
        "Threshold over the n/p ratio",
        "----------------------------",
        "",
        *csv_table(("Ratio", "NMOS width (um)", *header),
                   [(f"{ratio:g}", f"{ratio * pmos_um:g}", *row("ratio", ratio)) for ratio in RATIOS]),
        "",
        f".. figure:: {CELL}_threshold.svg",
        "",
        "   VIL, VIH and the switching point of the first stage over the n/p ratio (left) and over IOVDD at the "
        f"chosen ratio (right). The dotted line marks the chosen ratio of {CHOSEN:g}, and the grey band is the window "
        "of the input rows.",
        "",
        "Near the chosen ratio the switching point "
        + " and ".join(f"{moves(ratio_slope(results[name]))} at {name}" for name in names)
        + f" for each step of 0.1 in the ratio. At every corner, {span(inside)} keep VIL above {low:.1f} V "
        f"and VIH below {high:.1f} V.",
        "",
        "Threshold over IOVDD",
        "--------------------",
        "",
        *csv_table(("IOVDD (V)", *header),
                   [(f"{vddio:.2f}", *(volts(results[name]["supply"][vddio][figure])
                                       if vddio in results[name]["supply"] else "" for name in names
                                       for figure in FIGURES))
                    for vddio in supplied]),
        "",
        "At the chosen ratio the switching point "
        + " and ".join(f"{moves(supply_slope(results[name]))} at {name}" for name in names)
        + " for each 0.1 V of IOVDD. "
        f"Over this sweep the smallest margin to the window is {margin * 1e3:.0f} mV, "
        f"{'VIL above' if bound == 'VIL' else 'VIH below'} {low if bound == 'VIL' else high:.1f} V "
        f"at {margin_corner} with IOVDD at {margin_vddio:.1f} V.",
        "",
        "Reading the figures",
        "-------------------",
        "",
        f"At the chosen ratio VIL and VIH lie within {spread(results) * 1e3:.1f} mV of the switching point, because "
        "the four inverting stages between PAD and Y give so much gain. They tell you where Y changes, "
        "not the noise margin of the first stage alone.",
        "",
        f"At ratio {CHOSEN:g} the rewritten netlist must give the figures of the unchanged one within "
        f"{SAME_WITHIN * 1e3:g} mV, which shows that the rewrite changes nothing but the NMOS. "
        "The largest difference was "
        + " and ".join(f"{run['agreement'][name] * 1e3:.3f} mV at {name}" for name in names) + ".",
        "",
        "If you resize XMN_in, run the input bench again on the new extracted netlist, because this study keeps "
        "the wiring of the drawn device.",
        "",
        "Run",
        "---",
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.threshold {' '.join(run['arguments'])}"),
            ("Commit", run["commit"]),
            ("Corners", ", ".join(names)),
            (f"GDS of {CELL}", f"sha256 {run['gds'][:12]}"),
            ("Netlist", f"{run['netlist']}, this run's file sha256 {run['sha256'][:12]}"),
            ("First stage", run["devices"]),
            ("Bench", f"{run['deck']}, PAD in 1 mV steps"),
            ("Ratios", ", ".join(f"{ratio:g}" for ratio in RATIOS)),
            ("IOVDD (V)", ", ".join(f"{vddio:.2f}" for vddio in supplied)),
            ("ngspice runs", f"{run['runs']}, one thread each"),
        ]),
        "",
    ]
    return "\n".join(lines)


def plot(results, corners, window):
    """SVG of both sweeps, the same bytes on every run"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "adbank"
    matplotlib.rcParams["svg.fonttype"] = "path"
    figure, (by_ratio, by_supply) = pyplot.subplots(1, 2, figsize=(9.0, 4.0), sharey=True)
    colours = {"tt": "tab:blue", "ss": "tab:red"}
    markers = {"vil_v": ("v", "VIL"), "vih_v": ("^", "VIH")}
    for axes, kind in ((by_ratio, "ratio"), (by_supply, "supply")):
        axes.axhspan(*window, color="0.92", zorder=0)
        for name in corners:
            sweep = results[name][kind]
            values = sorted(sweep)
            colour = colours.get(name, "tab:green")
            axes.plot(values, [sweep[value]["switch_v"] for value in values], "-", color=colour,
                      label=f"switching point {name}")
            for key, (marker, title) in markers.items():
                axes.plot(values, [sweep[value][key] for value in values], marker, color=colour,
                          markersize=4, fillstyle="none", linestyle="none", label=f"{title} {name}")
        axes.grid(True, linewidth=0.4)
    by_ratio.axvline(CHOSEN, color="grey", linewidth=0.8, linestyle=":")
    by_ratio.annotate(f"chosen {CHOSEN:g}", (CHOSEN, window[0]), xytext=(3, 3), textcoords="offset points",
                      fontsize=7, color="grey")
    by_ratio.set_xlabel("n/p width ratio of the first stage")
    by_ratio.set_ylabel("PAD level (V)")
    by_ratio.set_title(f"{CELL}, nominal IOVDD")
    by_supply.set_xlabel("IOVDD (V)")
    by_supply.set_title(f"{CELL}, ratio {CHOSEN:g}")
    by_ratio.legend(fontsize=7)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)
    return buffer.getvalue()


# command line

def generate(output, netlist_path=None, jobs=None, runs=RUNS, arguments=None, corners=None, gds=GDS):
    """Simulate both sweeps and write the page and its plot, nothing unless every run and check holds"""
    output = Path(output)
    rst, svg = output / f"{CELL}_threshold.rst", output / f"{CELL}_threshold.svg"

    # remove the previous page so that a failed run leaves none
    for stale in (rst, svg):
        stale.unlink(missing_ok=True)

    # check the netlist and the chosen ratio
    netlist_path = Path(netlist_path) if netlist_path else spice.netlist(CELL)
    if not netlist_path.is_file():
        raise ThresholdError(f"no netlist {netlist_path}")
    text = netlist_path.read_text()
    drawn = netlist_ratio(text)
    if abs(drawn - CHOSEN) > 1e-6:
        raise ThresholdError(f"{netlist_path}: the first stage has an n/p ratio of {drawn:.4g}, not {CHOSEN:g}")
    corners = corners or spice.corners()
    window = input_window()
    layout = gds_hashes([CELL], gds)[CELL]
    source = commit()

    # simulate
    work = tasks(netlist_path, corners, runs)
    jobs = jobs or os.cpu_count() or 1
    print(f"threshold: {len(work)} ngspice runs of {CELL} at {', '.join(corners)} on {min(jobs, len(work))} processes",
          flush=True)
    results = run_all(work, jobs)

    # check
    complete(results, corners)
    differences = agreement(results, corners)

    # write
    lines = joined_lines(text)
    pmos_um = width_of(lines[first_pair(lines)[1]]) * 1e6
    run = dict(
        arguments=arguments or [str(output)],
        commit=source,
        gds=layout,
        netlist=relative(netlist_path),
        sha256=hashlib.sha256(netlist_path.read_bytes()).hexdigest(),
        deck=relative(DECK),
        devices=describe(text),
        pmos_um=pmos_um,
        runs=len(work),
        agreement=differences,
    )
    output.mkdir(parents=True, exist_ok=True)
    page = render(results, corners, run, window)
    picture = plot(results, corners, window)
    write_atomic(svg, picture)
    write_atomic(rst, page)
    print(f"threshold: wrote {rst} and {svg}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.threshold")
    parser.add_argument("output", help="folder for the page and its plot")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time, every core unless given")
    parser.add_argument("--netlist", help=f"extracted netlist of {CELL}, build/extracted unless given")
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    given = sys.argv[1:] if argv is None else list(argv)
    generate(arguments.output, arguments.netlist, arguments.jobs, arguments=given)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ThresholdError, DatasheetError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
