"""Bounce equation study: equation (3) of section 3.4 of the report Input/Output Buffers for ASP, with the report's
values and with SG13G2 values, beside the simulated quiet spikes of the pair bench and the bank

The equation decides nothing. It reads what earlier runs left: the driver's characterisation for its edge times,
the committed pairs page for the pair bench's figures, and the command logs of the last signoff run for the bank's.
"""

import argparse
import csv
import io
import json
import re
import sys
from pathlib import Path

from adbank import spice
from adbank.datasheet import commit, corner_table, csv_table, gds_hashes
from adbank.liberty import interpolate

ROOT = spice.ROOT
CHAR = ROOT / "build" / "char"
PAIRS_PAGE = ROOT / "doc" / "pairs.rst"
SIGNOFF_SPEC = ROOT / "build" / "signoff" / "adbank" / "spec"
CELLS = ["adbank_out_std", "adbank_dvdd", "adbank_dvss", "adbank_vss", "adbank_vdd", "adbank_in", "adbank_bank"]

# the report's values: 5 nH, 5 pF a standard load, a 5 V swing, 5 ns edges
REPORT = dict(inductance_h=5e-9, load_f=5e-12, swing_v=5.0, edge_s=5e-9)
REPORT_PRINTED = {2: 0.04, 4: 0.08}

# SG13G2: 5 nH leads, adbank_out_std's rated load of 2 SL, 100 ps input edges
LEAD_H = 5e-9
LOAD_F = 10e-12
INPUT_SLEW_NS = 0.1
SHARE_20_80 = 0.6


class EquationError(ValueError):
    pass


def bounce_v(inductance_h, load_f, swing_v, edge_s, drivers=1):
    """Equation (3): L times 4 C dV over the square of the edge time, for each switching driver"""
    values = dict(inductance_h=inductance_h, load_f=load_f, swing_v=swing_v, edge_s=edge_s, drivers=drivers)
    for name, value in values.items():
        if value is None:
            raise EquationError(f"no value for {name}")
        if not isinstance(value, (int, float)) or not value > 0:
            raise EquationError(f"{name} = {value!r} must be a positive number")
    return inductance_h * 4 * load_f * drivers * swing_v / edge_s ** 2


def report_values():
    """The report's two printed values: two and four standard loads on one driver at 5 ns"""
    return {loads: bounce_v(REPORT["inductance_h"], loads * REPORT["load_f"], REPORT["swing_v"], REPORT["edge_s"])
            for loads in REPORT_PRINTED}


# inputs

def edge_times(path, load_pf=LOAD_F * 1e12, slew_ns=INPUT_SLEW_NS):
    """Full-swing rise and fall times at PAD from the characterisation's 20 to 80 % transitions, in s"""
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no characterisation {path}; run make char first")
    try:
        data = json.loads(path.read_text())
        arc, = [arc for arc in data["arcs"] if arc["related"] == "A" and arc["pin"] == "PAD"]
        return {edge: interpolate(data["slews_ns"], data["loads_pf"], arc[table], slew_ns, load_pf) / SHARE_20_80 * 1e-9
                for edge, table in (("rise", "rise_transition"), ("fall", "fall_transition"))}
    except (ValueError, KeyError, TypeError) as error:
        raise EquationError(f"{path}: no A to PAD transitions ({error})") from None


def pair_rows(page=PAIRS_PAGE):
    """Each run of the pairs page's search and slow-corner tables: corner, drivers, quiet spikes and rails"""
    page = Path(page)
    if not page.is_file():
        raise EquationError(f"no pairs page {page}")
    text = page.read_text()
    rows, corner = [], "tt"
    for block in re.split(r"\n(?=\.\. csv-table::)", text):
        if re.search(r':header: "Drivers", "quiet_spike_v \(V\)"', block):
            for line in block.splitlines():
                if not line.startswith('   "'):
                    continue
                cells = next(csv.reader(io.StringIO(line.strip()), skipinitialspace=True))
                try:
                    rows.append(dict(corner=corner, drivers=int(cells[0]), quiet_spike_v=float(cells[1]),
                                     quiet_spike_high_v=float(cells[2]), iovss_bounce_v=float(cells[4]),
                                     iovdd_bounce_v=float(cells[5])))
                except (ValueError, IndexError):
                    raise EquationError(f"{page}: unreadable row {line.strip()}") from None

        # the sentence after a table names the corner of the next one
        if "once more at ss" in block:
            corner = "ss"
    if not rows:
        raise EquationError(f"{page}: no table of runs")
    return rows


def bank_figures(folder=SIGNOFF_SPEC, corners=("tt", "ss")):
    """bounce_low's and bounce_high's figures at each corner, from the command logs of the last signoff run"""
    found = {}
    for corner in corners:
        for bench in ("bounce_low", "bounce_high"):
            log = Path(folder) / bench / corner / "command.log"
            if not log.is_file():
                raise EquationError(f"no command log {log}; run make signoff first")
            try:
                figures = spice.parse(log.read_text(), ("quiet_spike_v", "iovss_bounce_v", "iovdd_bounce_v"))
            except spice.SpiceError as error:
                raise EquationError(f"{log}: {error}") from None
            found[(corner, bench)] = figures
    return found


# study

def rows_of(pairs, bank, edges, corners):
    """One row for each run: the equation for its switching drivers and the simulated figures beside it"""
    rows = []
    for run in pairs:
        corner = corners[run["corner"]]
        drivers = run["drivers"] - 1
        rows.append(dict(bench=f"pair, {run['drivers']} drivers", corner=run["corner"], drivers=drivers,
                         edge_s=edges[run["corner"]]["fall"],
                         equation_v=bounce_v(LEAD_H, LOAD_F, corner["vddio"], edges[run["corner"]]["fall"], drivers),
                         spike_v=run["quiet_spike_v"], iovss_v=run["iovss_bounce_v"]))
    for (corner_name, bench), figures in sorted(bank.items()):
        if bench != "bounce_low":
            continue
        corner = corners[corner_name]
        rows.append(dict(bench="bank, bounce_low", corner=corner_name, drivers=7, edge_s=edges[corner_name]["fall"],
                         equation_v=bounce_v(LEAD_H, LOAD_F, corner["vddio"], edges[corner_name]["fall"], 7),
                         spike_v=figures["quiet_spike_v"], iovss_v=figures["iovss_bounce_v"]))
    return rows


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "adbank"
    matplotlib.rcParams["svg.fonttype"] = "path"
    figure, axes = pyplot.subplots(figsize=(6.5, 4.0))
    for corner, colour in (("tt", "tab:blue"), ("ss", "tab:red")):
        chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["drivers"])
        if not chosen:
            continue
        drivers = [row["drivers"] for row in chosen]
        axes.plot(drivers, [row["equation_v"] for row in chosen], "--o", color=colour, label=f"equation (3), {corner}")
        axes.plot(drivers, [row["spike_v"] for row in chosen], "-s", color=colour, label=f"quiet spike, PAD0 low, {corner}")
        axes.plot(drivers, [row["iovss_v"] for row in chosen], ":^", color=colour, label=f"IOVSS bounce, {corner}")
    axes.set_xlabel("Switching drivers")
    axes.set_ylabel("V")
    axes.set_yscale("log")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)
    return buffer.getvalue()


def parting(rows):
    """Where the equation and the simulation part, in numbers, with the reasons read from the bench"""
    ratios = {corner: [row["equation_v"] / row["spike_v"] for row in rows if row["corner"] == corner] for corner in ("tt", "ss")}
    pairs = sorted((row for row in rows if row["corner"] == "tt" and row["bench"].startswith("pair")),
                   key=lambda row: row["drivers"])
    if not ratios["tt"] or len(pairs) < 2:
        raise EquationError("too few runs at tt to compare the equation with")
    first, last = pairs[0], pairs[-1]
    words = [
        f"At tt the equation reads {min(ratios['tt']):.1f} to {max(ratios['tt']):.1f} times the simulated quiet spike"
        + (f", and at ss {min(ratios['ss']):.1f} to {max(ratios['ss']):.1f} times." if ratios["ss"] else "."),
        f"From {first['drivers']} to {last['drivers']} switching drivers on the pair bench at tt the equation grows "
        f"{last['equation_v'] / first['equation_v']:.2f} times, in proportion to the count, and the simulated spike "
        f"{last['spike_v'] / first['spike_v']:.2f} times.",
        "The equation takes the whole load current through the lead inductance as a triangle of the output's own edge "
        "time. On the chip, the decoupling of the supply slices and the rails can supply part of each edge's current, "
        "so that the lead sees a slower current, and the drivers' tapers turn the final devices on over part of the "
        "edge only. The equation also counts the square of the edge time, which may be why the slower edges at ss lower "
        "it less than they lower the simulated spike. These reasons are read from the bench and were not separated "
        "by runs of their own.",
    ]
    return [" ".join(words)]


def render(rows, edges, corners, run):
    report = report_values()
    lines = [
        ".. Generated by adbank/bounce_equation.py from the driver's characterisation, doc/pairs.rst and the command",
        ".. logs of the last signoff run. Do not edit this file; run make equation and copy it into doc/.",
        "",
        "Bounce equation",
        "===============",
        "",
        "Equation (3) in section 3.4 of the report Input/Output Buffers for ASP gives the supply bounce of a driver as "
        "L times 4 C dV over the square of the edge time, from a triangle of current whose peak is twice its mean. "
        "Its printed constant, 100 pF V, is 4 times 5 pF times 5 V. The equation decides nothing here.",
        "",
        f"Command: ``{run['command']}``. Commit: {run['commit']}.",
        "",
        *csv_table(("Cell", "GDS sha256"), [(name, digest[:12]) for name, digest in run["gds"].items()]),
        "",
        *corner_table(corners),
        "",
        "The report's values",
        "-------------------",
        "",
        "With 5 nH, 5 pF a standard load, 5 V and 5 ns:",
        "",
        *csv_table(("Standard loads", "Equation (V)", "Printed in the report (V)"),
                   [(loads, f"{report[loads]:.3f}", f"{printed:.2f}") for loads, printed in REPORT_PRINTED.items()]),
        "",
        "SG13G2 values",
        "-------------",
        "",
        f"The swing is the corner's IOVDD, the load adbank_out_std's rated 10 pF, and the lead 5 nH. The edge time is "
        f"the full-swing fall time at PAD, taken as the characterisation's 20 to 80 % transition at 10 pF and "
        f"{INPUT_SLEW_NS:g} ns of input slew divided by 0.6: "
        + ", ".join(f"{edges[name]['fall'] * 1e9:.2f} ns at {name}" for name in edges)
        + ". Each switching driver adds its own current, so the equation is multiplied by the switching count. The "
        "simulated figures are the held-low quiet spike and the IOVSS bounce: those of the pairs page for the pair "
        "bench, and those of the last signoff run's bounce_low for the bank.",
        "",
        *csv_table(("Bench", "Corner", "Switching drivers", "Edge (ns)", "Equation (V)", "Quiet spike (V)",
                    "IOVSS bounce (V)", "Equation over spike"),
                   [(row["bench"], row["corner"], row["drivers"], f"{row['edge_s'] * 1e9:.2f}",
                     f"{row['equation_v']:.3f}", f"{row['spike_v']:.3f}", f"{row['iovss_v']:.3f}",
                     f"{row['equation_v'] / row['spike_v']:.1f}") for row in rows]),
        "",
        ".. image:: bounce_equation.svg",
        "",
        "Where they part",
        "---------------",
        "",
        *parting(rows),
        "",
    ]
    return "\n".join(lines)


def generate(output, arguments=None, char=CHAR, pairs_page=PAIRS_PAGE, spec=SIGNOFF_SPEC):
    output = Path(output)
    page, svg = output / "bounce_equation.rst", output / "bounce_equation.svg"
    for stale in (page, svg):
        stale.unlink(missing_ok=True)
    corners = spice.corners()
    edges = {name: edge_times(Path(char) / f"adbank_out_std.{name}.json") for name in corners}
    rows = rows_of(pair_rows(pairs_page), bank_figures(spec, tuple(corners)), edges, corners)
    run = dict(command="python -m adbank.bounce_equation " + " ".join(arguments or [str(output)]), commit=commit(),
               gds=gds_hashes(CELLS))
    output.mkdir(parents=True, exist_ok=True)
    svg.write_bytes(plot(rows))
    page.write_text(render(rows, edges, corners, run))
    print(f"bounce_equation: wrote {page} and {svg}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.bounce_equation")
    parser.add_argument("output", help="folder for the page and its plot")
    arguments = parser.parse_args(argv)
    generate(arguments.output, [arguments.output])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EquationError as error:
        print(f"bounce_equation: {error}", file=sys.stderr)
        sys.exit(1)
