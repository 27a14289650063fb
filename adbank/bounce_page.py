"""Bounce page: the bank's bounce runs of the last signoff run, their waveforms, the step's convergence check
and the faults' figures, written as doc/bounce.rst with its plot

It simulates nothing. It reads signoff's command logs and waveforms of bounce_low, bounce_high and bounce_stretch,
the faults' items of signoff's report, and the logs of the convergence runs that ``python -m adbank.bounce BENCH
--step PS`` wrote into one folder as BENCH_CORNER_PS.log.
"""

import argparse
import io
import json
import re
import sys
import tomllib
from pathlib import Path

from adbank import spice
from adbank import bounce
from adbank.bounce import STEPS_PS
from adbank.datasheet import commit, corner_table, csv_table, gds_hashes

ROOT = spice.ROOT
SIGNOFF = ROOT / "build" / "signoff" / "adbank"
CONVERGED = 0.02
CELLS = ["adbank_out_std", "adbank_dvdd", "adbank_dvss", "adbank_vss", "adbank_vdd", "adbank_in", "adbank_bank"]
JUDGED = {"bounce_low": "low", "bounce_high": "high"}
FIGURES = ["quiet_spike_v", "analog_ground_mv", "input_false_edges", "iovss_bounce_v", "iovdd_bounce_v", "tplh_ns",
           "tphl_ns", "ground_second_look", "spike_second_look"]
STRETCH = ["analog_ground_100ohm_mv", "dc_quiet_spike_v", "dc_iovss_bounce_v"]
CASE = re.compile(r"^\* (\w+): spike ([-+\d.]+) V \((\w+)\), ground ([-+\d.]+) mV \((\w+)\), Y edges (\{.*\})$")
FAULTS = ("quiet_spike_past_budget", "analog_ground_past_budget")


class PageError(RuntimeError):
    pass


# inputs

def bench_log(spec, bench, corner, expected):
    """The bench's figures and each case's line, from signoff's command log"""
    log = Path(spec) / bench / corner / "command.log"
    if not log.is_file():
        raise PageError(f"no command log {log}; run make signoff first")
    text = log.read_text()
    try:
        figures = spice.parse(text, expected)
    except spice.SpiceError as error:
        raise PageError(f"{log}: {error}") from None
    cases = []
    for line in text.splitlines():
        match = CASE.match(line.strip())
        if match:
            cases.append(dict(case=match.group(1), spike=float(match.group(2)), spike_window=match.group(3),
                              ground=float(match.group(4)), ground_window=match.group(5),
                              edges=sum(int(value) for value in re.findall(r"\d+", match.group(6)))))
    if len(cases) != 2:
        raise PageError(f"{log}: {len(cases)} case lines, not 2")
    return figures, cases


def limits(path=spice.LIMITS):
    rows = {row["figure"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for bench in (*JUDGED, "bounce_stretch"):
        for figure in FIGURES + STRETCH:
            row = rows.get(f"{bench}.{figure}")
            if row is not None:
                found[(bench, figure)] = row["max"]
    if not found:
        raise PageError(f"{path}: no bounce rows")
    return found


def convergence(folder, corners):
    """analog_ground_mv of each judged bench at the corner's step and at half of it"""
    rows = []
    for corner in corners:
        step = STEPS_PS[corner]
        for bench in JUDGED:
            values = []
            for taken in (step, step / 2):
                log = Path(folder) / f"{bench}_{corner}_{taken:g}.log"
                if not log.is_file():
                    raise PageError(f"no convergence run {log}")
                try:
                    values.append(spice.parse(log.read_text(), ("analog_ground_mv",))["analog_ground_mv"])
                except spice.SpiceError as error:
                    raise PageError(f"{log}: {error}") from None
            if values[1] == 0:
                raise PageError(f"{bench} at {corner}: an analog ground of 0 mV can't judge the step")
            moved = abs(values[0] - values[1]) / abs(values[1])
            rows.append(dict(bench=bench, corner=corner, step=step, coarse=values[0], fine=values[1], moved=moved))
    return rows


def faults(report):
    report = Path(report)
    if not report.is_file():
        raise PageError(f"no signoff report {report}")
    items = {item["name"]: item for item in json.loads(report.read_text())["checks"]["faults"]["items"]}
    missing = [name for name in FAULTS if name not in items]
    if missing:
        raise PageError(f"{report}: no fault {', '.join(missing)}")
    return [(name, items[name]["status"], items[name]["text"]) for name in FAULTS]


# convergence runs

def converge(folder, netlist, jobs=None, corners=None):
    """Run both judged benches at each corner's step and at half of it, and write BENCH_CORNER_PS.log of each"""
    import multiprocessing
    import os

    folder, netlist = Path(folder), Path(netlist)
    if not netlist.is_file():
        raise PageError(f"no netlist {netlist}; run make build/extracted/adbank_bank.spice first")
    corners = corners or spice.corners()
    tasks = []
    for name, corner in corners.items():
        header = folder / f"header_{name}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* {name}\n{spice.header(corner)}\n")
        for bench in JUDGED:
            for step in (STEPS_PS[name], STEPS_PS[name] / 2):
                runs = folder / f"{bench}_{name}_{step:g}"
                for case in bounce.BENCHES[bench]:
                    tasks.append(dict(case=case, folder=runs / case["name"], vdd=corner["vdd"], key=(bench, name, step),
                                      deck=bounce.deck_text(header, netlist, case, step)))
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(tasks)))
    print(f"bounce_page: {len(tasks)} runs on {jobs} processes", flush=True)
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        results = pool.map(bounce.run_case, tasks)
    grouped = {}
    for task, result in zip(tasks, results):
        grouped.setdefault(task["key"], []).append(result)
    for (bench, name, step), runs in grouped.items():
        figures = bounce.figures_of(bench, runs)
        log = folder / f"{bench}_{name}_{step:g}.log"
        log.write_text(f"* {bench} at {name}, {step:g} ps, on {netlist}\n"
                       + "".join(f"{figure} = {value:.6g}\n" for figure, value in figures.items()))
        print(f"bounce_page: {log}: analog_ground_mv = {figures['analog_ground_mv']:.4g}", flush=True)


# plot

def plot(waves):
    """PAD0, IOVSS, IOVDD and the analog ground through both windows, one column for each quiet state"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "adbank"
    matplotlib.rcParams["svg.fonttype"] = "path"
    figure, panels = pyplot.subplots(4, len(waves), figsize=(9.0, 8.0), sharex=True, squeeze=False)
    labels = ["PAD0 (V)", "IOVSS (V)", "IOVDD (V)", "analog ground (mV)"]
    for column, (title, columns) in enumerate(waves.items()):
        for row, (label, (times, values)) in enumerate(zip(labels, columns)):
            axes = panels[row][column]
            scale = 1000 if row == 3 else 1
            step = max(1, len(times) // 4000)
            axes.plot([time * 1e9 for time in times[::step]], [value * scale for value in values[::step]], linewidth=0.6)
            axes.grid(True, linewidth=0.3)
            if column == 0:
                axes.set_ylabel(label, fontsize=8)
        panels[0][column].set_title(title, fontsize=9)
        panels[-1][column].set_xlabel("time (ns)")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)
    return buffer.getvalue()


def waves_of(spec, bench, corner, case="vil"):
    """The four waveforms of one run, from the wrdata file of benches/bounce.sp"""
    path = Path(spec) / bench / corner / case / "waves.dat"
    if not path.is_file():
        raise PageError(f"no waveforms {path}")
    columns = [[] for _ in range(8)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise PageError(f"{path}:{number}: {len(words)} columns, not 8")
        for index, word in enumerate(words):
            columns[index].append(float(word))
    if len(columns[0]) < 2:
        raise PageError(f"{path}: fewer than two points")
    return [(columns[2 * index], columns[2 * index + 1]) for index in range(4)]


# page

def render(run, corners, found, stretch, steps, fault_rows, bounds):
    lines = [
        ".. Generated by adbank/bounce_page.py from the last signoff run's bounce benches and the convergence runs.",
        ".. Do not edit this file; run make signoff and make bounce, and copy it into doc/.",
        "",
        "Bounce on the bank",
        "==================",
        "",
        "Seven outputs of adbank_bank switch together while PAD0 stays quiet, with 5 nH and 0.1 ohm in every supply "
        "lead, 10 pF on every output and the analog ground node 1 kohm from the bank's IOVSS with its own 5 nH lead. "
        "benches/bounce.sp holds the bench and ``python -m adbank.bounce BENCH`` runs its two cases, PADIN held "
        "through 50 ohm at 0.8 V and at 2.0 V, as parallel ngspice processes on the netlist that signoff extracts "
        "with capacitance only. A1 to A7 rise at 5 ns and fall at 65 ns, on 1.2 V edges of 100 ps.",
        "",
        f"Command: ``{run['command']}``. Commit: {run['commit']}. Signoff run: {run['report']}.",
        "",
        *csv_table(("Cell", "GDS sha256"), [(name, digest[:12]) for name, digest in run["gds"].items()]),
        "",
        *corner_table(corners),
        "",
        "Figures",
        "-------",
        "",
    ]
    rows = []
    for (bench, corner), (figures, cases) in found.items():
        for figure in FIGURES:
            bound = bounds.get((bench, figure))
            value = figures[figure]
            verdict = "" if bound is None else ("within" if value <= bound else "past")
            rows.append((bench, corner, figure, f"{value:.4g}", "" if bound is None else f"{bound:g}", verdict))
    lines += csv_table(("Bench", "Corner", "Figure", "Value", "Limit", "Verdict"), rows)
    lines += ["", "Each case of those runs:", ""]
    lines += csv_table(("Bench", "Corner", "Case", "PAD0 spike (V, window)", "Analog ground (mV, window)", "Edges on Y"),
                       [(bench, corner, case["case"], f"{case['spike']:+.4f} ({case['spike_window']})",
                         f"{case['ground']:+.3f} ({case['ground_window']})", case["edges"])
                        for (bench, corner), (_, cases) in found.items() for case in cases])
    lines += ["", "bounce_stretch at tt, which gates nothing:", ""]
    lines += csv_table(("Figure", "Value", "Stretch limit"),
                       [(figure, f"{stretch[figure]:.4g}", f"{bounds[('bounce_stretch', figure)]:g}"
                         if ("bounce_stretch", figure) in bounds else "") for figure in STRETCH])
    lines += ["", ".. image:: bounce_waves.svg", "",
              "PAD0, the bank's IOVSS and IOVDD and the analog ground through both windows at tt, PADIN at 0.8 V.", "",
              "Time step", "---------", "",
              f"Each corner runs at a fixed step. Halving it must move analog_ground_mv by less than "
              f"{CONVERGED * 100:g} %. The runs at both steps were made with ``python -m adbank.bounce BENCH --step PS`` "
              f"outside signoff, with the corner's models, and their logs were read from {run['convergence']}.", ""]
    lines += csv_table(("Bench", "Corner", "Step (ps)", "At the step (mV)", "At half the step (mV)", "Moved (%)", "Verdict"),
                       [(row["bench"], row["corner"], f"{row['step']:g}", f"{row['coarse']:.4g}", f"{row['fine']:.4g}",
                         f"{row['moved'] * 100:.2f}", "converged" if row["moved"] < CONVERGED else "not converged")
                        for row in steps])
    lines += ["", "Faults", "------", "",
              "Each fault is a patch in tests/faults/ that signoff applies to a copy, rebuilds and judges on the row "
              "that its entry names. Its text is signoff's.", ""]
    lines += csv_table(("Fault", "Status", "signoff's item"), fault_rows)
    lines.append("")
    return "\n".join(lines)


def shown(path):
    """A path relative to the project where it lies inside it"""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def generate(output, convergence_folder, signoff=SIGNOFF, arguments=None):
    output = Path(output)
    page, svg = output / "bounce.rst", output / "bounce_waves.svg"
    for stale in (page, svg):
        stale.unlink(missing_ok=True)
    corners = spice.corners()
    spec = Path(signoff) / "spec"
    found = {(bench, corner): bench_log(spec, bench, corner, FIGURES) for corner in corners for bench in JUDGED}
    stretch, _ = bench_log(spec, "bounce_stretch", "tt", STRETCH)
    steps = convergence(convergence_folder, corners)
    not_converged = [row for row in steps if row["moved"] >= CONVERGED]
    if not_converged:
        raise PageError("not converged: " + ", ".join(f"{row['bench']} at {row['corner']}, {row['moved'] * 100:.2f} %"
                                                      for row in not_converged))
    waves = {f"PAD0 held {state}, tt": waves_of(spec, bench, "tt") for bench, state in JUDGED.items()}
    run = dict(command="python -m adbank.bounce_page " + " ".join(arguments or [str(output)]), commit=commit(),
               gds=gds_hashes(CELLS), report=shown(Path(signoff) / "report.json"), convergence=shown(convergence_folder))
    rows = faults(Path(signoff) / "report.json")
    output.mkdir(parents=True, exist_ok=True)
    svg.write_bytes(plot(waves))
    page.write_text(render(run, corners, found, stretch, steps, rows, limits()))
    print(f"bounce_page: wrote {page} and {svg}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adbank.bounce_page")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("converge", help="run the judged benches at each corner's step and at half of it")
    runs.add_argument("folder")
    runs.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "adbank_bank.spice"))
    runs.add_argument("--jobs", type=int)
    written = commands.add_parser("page", help="write the page from the last signoff run and the convergence runs")
    written.add_argument("output")
    written.add_argument("--convergence", default=str(ROOT / "build" / "bounce"),
                         help="folder of the convergence runs' logs, BENCH_CORNER_PS.log")
    written.add_argument("--signoff", default=str(SIGNOFF), help="signoff's folder of the last run")
    arguments = parser.parse_args(argv)
    if arguments.command == "converge":
        converge(arguments.folder, arguments.netlist, arguments.jobs)
        return 0
    generate(arguments.output, Path(arguments.convergence), Path(arguments.signoff),
             ["page", arguments.output, "--convergence", arguments.convergence])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PageError, bounce.BounceError, spice.SpiceError) as error:
        print(f"bounce_page: {error}", file=sys.stderr)
        sys.exit(1)
