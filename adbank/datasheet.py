"""Output driver datasheet"""

import hashlib
import io
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from adbank import spice
from adbank.characterise import DISABLE_MOVE, PULL_OHMS
from adbank.spice import SpiceError, logical_lines

ROOT = spice.ROOT
RUNS = ROOT / "build" / "datasheet"
SCHEMATICS = ROOT / "cells"
GDS = ROOT / "build" / "gds"

# tables of the report's Appendix B
LOADS_PF = (0, 5, 10, 20, 40, 60, 80, 100)
LOADS_SL = (0, 1, 2, 4, 6, 8, 10, 12)
SL_PF = 5.0
SINK_PER_SL = 2e-3

CELLS = {
    "adbank_out_std": dict(rated_sl=2, drive="standard"),
    "adbank_tri_std": dict(rated_sl=2, drive="standard", enable="EN"),
}

# input edge, 20 % to 80 % of VDD, on a straight ramp
EDGE = 0.1e-9
RAMP = EDGE / 0.6
START = 1e-9

# fixed time step and settling window for each load
STEP_BASE = 20e-12
STEP_PER_PF = 1e-12
WINDOW_BASE = 8e-9
WINDOW_PER_PF = 0.8e-9
SETTLED = 0.01

# second look
VOL_TOLERANCE = 0.15
DELAY_TOLERANCE = 0.01
SECOND_LOAD_PF = 100
SECOND_STEP_SHARE = 0.25
CHECKED_SL = 2

# second look of a three-state cell
ENABLE_TOLERANCE = 0.01
DISABLE_TOLERANCE = 0.01
LEAK_TOLERANCE = 0.10

# Leakage at tt is a few pA, the size of ngspice's gmin current, so it is looked at where it binds.
LEAK_CORNER = "ss"

# Leakage is a few pA at tt, so currents are solved to 1 fA rather than the default 1 pA.
LEAK_ABSTOL = 1e-15

SUPPLIES = {"IOVDD", "IOVSS", "VDD", "VSS"}

# drivers per supply pair, from the committed record of make pairs
PAIRS_RECORD = ROOT / "studies" / "pairs.toml"
SUPPLY_SLICES = ("adbank_dvdd", "adbank_dvss")
PAIR_KEYS = ("count", "limit", "corner", "command", "circuit_sha256", "netlist_sha256", "gds_sha256")
PAIR_FIGURES = {
    "quiet_spike_v": "the quiet spike with PAD0 held low",
    "quiet_spike_high_v": "the quiet spike with PAD0 held high",
    "analog_ground_mv": "the analog ground",
}

# the pair study runs at the rated load alone
LIGHT_LOAD = ("The count holds at the rated load only. "
              "With 2 pF on every output, 12 drivers put the quiet spike past its budget at tt.")


class DatasheetError(RuntimeError):
    pass


def loads_pf():
    """Every load of both delay tables once, in pF"""
    return sorted(set(LOADS_PF) | {count * SL_PF for count in LOADS_SL})


def step_for(load_pf):
    return STEP_BASE + STEP_PER_PF * load_pf


def window_for(load_pf):
    return WINDOW_BASE + WINDOW_PER_PF * load_pf


def label(load_pf):
    return f"{load_pf:g}".replace(".", "p")


def nets_of(cell, **given):
    """Bench nets by port, with the enable of a three-state cell high unless given"""
    nets = dict(IOVDD="iovdd", IOVSS="0", VDD="vdd", VSS="0")
    if CELLS.get(cell, {}).get("enable"):
        nets[CELLS[cell]["enable"]] = "vdd"
    nets.update(given)
    return nets


def three_state(cell):
    return bool(CELLS.get(cell, {}).get("enable"))


# netlists

def ports(netlist_path, cell):
    for line in logical_lines(Path(netlist_path).read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise DatasheetError(f"{netlist_path}: no .subckt line for {cell}")


def instance(netlist_path, cell, name, nets):
    """An instance line with the nets given by port name, in the netlist's own port order"""
    order = ports(netlist_path, cell)
    missing = sorted(set(order) ^ set(nets))
    if missing:
        raise DatasheetError(f"{netlist_path}: ports of {cell} differ from the bench at {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def final_devices(schematic_path, cell):
    """Instances of the final NMOS and PMOS, the devices between PAD and a rail with a driven gate"""
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise DatasheetError(f"no schematic {schematic_path}")
    inside = False
    found = {"nmos": [], "pmos": []}
    for line in logical_lines(schematic_path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        drain, gate, source, bulk, model = fields[1:6]
        if "PAD" not in (drain, source) or gate in SUPPLIES:
            continue
        for kind in found:
            if model.endswith(f"_{kind}"):
                found[kind].append(dict(name=fields[0], gate=gate, model=model, params=" ".join(fields[6:])))
    for kind, devices in found.items():
        if not devices:
            raise DatasheetError(f"{schematic_path}: no {kind} with a driven gate on PAD in {cell}")
        gates = sorted({device["gate"] for device in devices})
        if len(gates) > 1:
            raise DatasheetError(f"{schematic_path}: {kind} devices on PAD in {cell} have gates {', '.join(gates)}")
    return found


def base(net):
    """A net's name without the suffix that extraction gives each of its pieces"""
    return net.split("__")[0]


def pad_devices(netlist_path, cell):
    """The final NMOS and PMOS instances of a netlist as drawn, each with the place of its PAD terminal"""
    inside = False
    found = {"nmos": [], "pmos": []}
    for line in logical_lines(Path(netlist_path).read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        terminals = [base(net) for net in fields[1:5]]
        if "PAD" not in (terminals[0], terminals[2]) or terminals[1] in SUPPLIES:
            continue
        for kind in found:
            if fields[5].endswith(f"_{kind}"):
                found[kind].append(dict(model=fields[5], params=" ".join(fields[6:]), pad_first=terminals[0] == "PAD"))
    for kind, devices in found.items():
        if not devices:
            raise DatasheetError(f"{netlist_path}: no {kind} with a driven gate on PAD in {cell}")
    return found


def describe(devices):
    """Final devices as text, repeated instances counted"""
    counts = {}
    for kind in ("nmos", "pmos"):
        for device in devices[kind]:
            text = f"{device['model']} {device['params']}"
            counts[text] = counts.get(text, 0) + 1
    return ", ".join(text if count == 1 else f"{count} x {text}" for text, count in counts.items())


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def gds_hashes(names, folder=GDS):
    """sha256 of each named cell's GDS"""
    hashes = {}
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise DatasheetError(f"no layout {path}; run make layout first")
        hashes[name] = sha256(path)
    return hashes


def commit():
    """The commit of the sources, marked when the work tree differs from it"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit to name: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def circuit_sha256(path):
    """sha256 of a netlist's circuit, so that a comment or a blank line leaves it alone"""
    lines = [" ".join(line.split()) for line in Path(path).read_text().splitlines()]
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


# decks

def bench_lines(netlist_path, cell, corner):
    return [
        spice.header(corner),
        f".include {netlist_path}",
        "vvdd vdd 0 {vdd}",
        "vio iovdd 0 {vddio}",
        # keep the listing of every node's initial value out of the log
        ".option noinit",
    ]


def sweep_deck(netlist_path, cell, corner, loads):
    """Both edges at every load in one process, A falling first"""
    vdd, vddio = corner["vdd"], corner["vddio"]
    nets = nets_of(cell, A="a", PAD="pad")
    lines = [
        f"{cell} delay over load at {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        instance(netlist_path, cell, "xdut", nets),
        f".param cload=0 window=10n start={START:g} ramp={RAMP:.6g}",
        "va a 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+window} 0 {start+window+ramp} {vdd})",
        "cload pad 0 {cload}",
        ".control",
    ]
    expected = []
    for load in loads:
        step, window, tag = step_for(load), window_for(load), label(load)
        stop = START + 2 * window
        lines += [
            f"alterparam cload={load * 1e-12:.6g}",
            f"alterparam window={window:.6g}",
            "reset",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"meas tran tphl_{tag} trig v(a) val={vdd / 2:.6g} fall=1 targ v(pad) val={vddio / 2:.6g} fall=1",
            f"meas tran tplh_{tag} trig v(a) val={vdd / 2:.6g} rise=1 targ v(pad) val={vddio / 2:.6g} rise=1",
            f"meas tran low_{tag} find v(pad) at={START + window:.6g}",
            f"meas tran high_{tag} find v(pad) at={stop:.6g}",
        ]
        expected += [f"tphl_{tag}", f"tplh_{tag}", f"low_{tag}", f"high_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def levels_deck(netlist_path, cell, corner):
    """VOL with the sink driven into PAD and VOH with it drawn out, one copy for each"""
    low = nets_of(cell, A="0", PAD="pad_low")
    high = nets_of(cell, A="vdd", PAD="pad_high")
    top = max(LOADS_SL) * SINK_PER_SL
    lines = [
        f"{cell} output levels at {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        instance(netlist_path, cell, "xlow", low),
        instance(netlist_path, cell, "xhigh", high),
        "isink 0 pad_low dc 0",
        "isource pad_high 0 dc 0",
        ".control",
        f"dc isink 0 {top:.6g} {SINK_PER_SL:.6g}",
    ]
    expected = []
    for count in LOADS_SL:
        lines.append(f"meas dc vol_{count} find v(pad_low) at={count * SINK_PER_SL:.6g}")
        expected.append(f"vol_{count}")
    lines.append(f"dc isource 0 {top:.6g} {SINK_PER_SL:.6g}")
    for count in LOADS_SL:
        lines.append(f"meas dc voh_{count} find v(pad_high) at={count * SINK_PER_SL:.6g}")
        expected.append(f"voh_{count}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def devices_deck(devices, corner, current):
    """On-resistance of the final NMOS and PMOS alone, gate fully on, at the given drain current"""
    lines = [
        f"final devices alone at {corner['name']}",
        spice.header(corner),
        "vio iovdd 0 {vddio}",
        *(f"xn{index} drain_n iovdd 0 0 {device['model']} {device['params']}"
          for index, device in enumerate(devices["nmos"])),
        *(f"xp{index} drain_p 0 iovdd iovdd {device['model']} {device['params']}"
          for index, device in enumerate(devices["pmos"])),
        f"in 0 drain_n dc {current:.6g}",
        f"ip drain_p 0 dc {current:.6g}",
        ".control",
        "op",
        f"let ron_n = v(drain_n) / {current:.6g}",
        f"let ron_p = (v(iovdd) - v(drain_p)) / {current:.6g}",
        "print ron_n",
        "print ron_p",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["ron_n", "ron_p"]


def edge_deck(netlist_path, cell, corner, load_pf, edge):
    """One edge alone in batch form, thresholds from reference nodes, a finer step"""
    rising = edge == "rise"
    nets = nets_of(cell, A="a", PAD="pad")
    begin, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    first = 2e-9
    step = step_for(load_pf) * SECOND_STEP_SHARE
    stop = first + window_for(load_pf)
    lines = [
        f"{cell} second look, {edge} at {load_pf:g} pF, {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        instance(netlist_path, cell, "xcheck", nets),
        "vhalf_core half_core 0 {vdd/2}",
        "vhalf_io half_io 0 {vddio/2}",
        f"va a 0 pwl(0 {begin} {first:g} {begin} {first + RAMP:.6g} {end})",
        f"cload pad 0 {load_pf:g}p",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f".meas tran input_at when v(a)=v(half_core) {edge}=1",
        f".meas tran output_at when v(pad)=v(half_io) {edge}=1",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["input_at", "output_at"]


def switching_deck(netlist_path, cell, corner, load_pf):
    """Enable and disable times, one copy of the cell for each"""
    vdd, vddio = corner["vdd"], corner["vddio"]
    enable = CELLS[cell]["enable"]
    stop = START + window_for(load_pf)
    step = step_for(load_pf)
    copies = (
        ("zh", "vdd", "en_on", f".ic v(pad_zh)=0"),
        ("zl", "0", "en_on", f".ic v(pad_zl)={vddio:g}"),
        ("lz", "0", "en_off", f"rpull_lz pad_lz iovdd {PULL_OHMS:g}"),
        ("hz", "vdd", "en_off", f"rpull_hz pad_hz 0 {PULL_OHMS:g}"),
    )
    lines = [
        f"{cell} enable and disable at {load_pf:g} pF, {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        f"ven_on en_on 0 pwl(0 0 {START:g} 0 {START + RAMP:.6g} {{vdd}})",
        f"ven_off en_off 0 pwl(0 {{vdd}} {START:g} {{vdd}} {START + RAMP:.6g} 0)",
    ]
    for tag, data, gate, extra in copies:
        lines += [
            instance(netlist_path, cell, f"x{tag}", nets_of(cell, A=data, PAD=f"pad_{tag}", **{enable: gate})),
            f"cload_{tag} pad_{tag} 0 {load_pf:g}p",
            extra,
        ]

    # PAD held at the other rail until EN rises, or pulled towards it once EN falls
    move = DISABLE_MOVE * vddio
    lines += [
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran tpzh trig v(en_on) val={vdd / 2:.6g} rise=1 targ v(pad_zh) val={vddio / 2:.6g} rise=1",
        f"meas tran tpzl trig v(en_on) val={vdd / 2:.6g} rise=1 targ v(pad_zl) val={vddio / 2:.6g} fall=1",
        f"meas tran level_lz find v(pad_lz) at={START:g}",
        f"meas tran level_hz find v(pad_hz) at={START:g}",
        f"let moved_lz = level_lz + {move:.6g}",
        f"let moved_hz = level_hz - {move:.6g}",
        f"meas tran tplz trig v(en_off) val={vdd / 2:.6g} fall=1 targ v(pad_lz) val=$&moved_lz rise=1",
        f"meas tran tphz trig v(en_off) val={vdd / 2:.6g} fall=1 targ v(pad_hz) val=$&moved_hz fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["tpzh", "tpzl", "tplz", "tphz"]


def enable_deck(netlist_path, cell, corner, load_pf, edge):
    """One enable alone, PAD held at the other rail until EN rises, EN's threshold from a node, a finer step"""
    rising = edge == "rise"
    enable = CELLS[cell]["enable"]
    data = "vdd" if rising else "0"
    first = 2e-9
    step = step_for(load_pf) * SECOND_STEP_SHARE
    stop = first + window_for(load_pf)
    lines = [
        f"{cell} second look, enable to {'1' if rising else '0'} at {load_pf:g} pF, {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        instance(netlist_path, cell, "xcheck", nets_of(cell, A=data, PAD="pad", **{enable: "en"})),
        "vhalf_core half_core 0 {vdd/2}",
        "vhalf_io half_io 0 {vddio/2}",
        f"ven en 0 pwl(0 0 {first:g} 0 {first + RAMP:.6g} {{vdd}})",
        f"cload pad 0 {load_pf:g}p",
        f".ic v(pad)={0 if rising else corner['vddio']:g}",
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "meas tran input_at when v(en)=v(half_core) rise=1",
        f"meas tran output_at when v(pad)=v(half_io) {'rise' if rising else 'fall'}=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["input_at", "output_at"]


def disable_deck(netlist_path, cell, corner, load_pf, edge):
    """One disable alone, its driven level from the operating point, EN's threshold from a node, a finer step"""
    rising = edge == "rise"
    enable = CELLS[cell]["enable"]
    data = "0" if rising else "vdd"
    first = 2e-9
    step = step_for(load_pf) * SECOND_STEP_SHARE
    stop = first + window_for(load_pf)
    rail = "iovdd" if rising else "0"
    lines = [
        f"{cell} second look, disable to {'0' if rising else '1'} to Z at {load_pf:g} pF, {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        instance(netlist_path, cell, "xcheck", nets_of(cell, A=data, PAD="pad", **{enable: "en"})),
        "vhalf_core half_core 0 {vdd/2}",
        f"ven en 0 pwl(0 {{vdd}} {first:g} {{vdd}} {first + RAMP:.6g} 0)",
        f"cload pad 0 {load_pf:g}p",
        f"rpull pad {rail} {PULL_OHMS:g}",
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "meas tran level find v(pad) at=0",
        f"let moved = level {'+' if rising else '-'} {DISABLE_MOVE:g} * v(iovdd)[0]",
        "meas tran input_at when v(en)=v(half_core) fall=1",
        f"meas tran output_at when v(pad)=$&moved {'rise' if rising else 'fall'}=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["input_at", "output_at"]


def leakage_deck(netlist_path, cell, corner):
    """PAD current with EN low, at PAD 0 V and at IOVDD, for both levels of A"""
    enable = CELLS[cell]["enable"]
    lines = [
        f"{cell} leakage with {enable} low at {corner['name']}",
        *bench_lines(netlist_path, cell, corner),
        f".options abstol={LEAK_ABSTOL:g}",
    ]
    expected = []
    for data in ("0", "vdd"):
        for pad, volts in (("low", "0"), ("high", "{vddio}")):
            tag = f"a{'1' if data == 'vdd' else '0'}_{pad}"
            lines += [
                instance(netlist_path, cell, f"x{tag}", nets_of(cell, A=data, PAD=f"pad_{tag}", **{enable: "0"})),
                f"vpad_{tag} pad_{tag} 0 {volts}",
            ]
            expected.append(f"leak_{tag}")
    lines += [".control", "op"]
    lines += [f"let {name} = i(vpad_{name[5:]})" for name in expected]
    lines += [f"print {name}" for name in expected]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def off_devices_deck(devices, corner):
    """Current at the PAD terminal of the final NMOS and PMOS alone, gate off, the whole supply across each"""
    lines = [
        f"final devices off at {corner['name']}",
        spice.header(corner),
        f".options abstol={LEAK_ABSTOL:g}",
        "vio iovdd 0 {vddio}",
        "vdrain_n drain_n 0 {vddio}",
        "vdrain_p drain_p 0 0",
    ]
    for kind, drain, rail in (("nmos", "drain_n", "0"), ("pmos", "drain_p", "iovdd")):
        for index, device in enumerate(devices[kind]):
            first, last = (drain, rail) if device["pad_first"] else (rail, drain)
            lines.append(f"x{kind[0]}{index} {first} {rail} {last} {rail} {device['model']} {device['params']}")
    lines += [
        ".control",
        "op",
        "let off_n = i(vdrain_n)",
        "let off_p = i(vdrain_p)",
        "print off_n",
        "print off_p",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["off_n", "off_p"]


# runs

def read_figures(text, expected):
    """Figures printed as 'name = number', each of them finite"""
    figures = spice.parse(text, expected)
    for name in expected:
        if not math.isfinite(figures[name.lower()]):
            raise SpiceError(f"{name} is not finite")
    return {name: figures[name.lower()] for name in expected}


def simulate(task):
    kind, corner_name, deck, expected, folder = task
    spice.run(deck, folder)
    log = (Path(folder) / "run.log").read_text()
    try:
        return kind, corner_name, read_figures(log, expected)
    except SpiceError as error:
        raise SpiceError(f"{Path(folder) / 'run.log'}: {error}") from None


def tasks(cell, netlist_path, devices, corners, folder, drawn=None):
    found = []
    for name, corner in corners.items():
        found.append(("sweep", name, *sweep_deck(netlist_path, cell, corner, loads_pf()), folder / f"{name}_sweep"))
        found.append(("levels", name, *levels_deck(netlist_path, cell, corner), folder / f"{name}_levels"))
        found.append(("devices", name, *devices_deck(devices, corner, CHECKED_SL * SINK_PER_SL),
                      folder / f"{name}_devices"))
        for edge in ("rise", "fall"):
            deck, expected = edge_deck(netlist_path, cell, corner, SECOND_LOAD_PF, edge)
            found.append((f"second_{edge}", name, deck, expected, folder / f"{name}_second_{edge}"))
        if three_state(cell):
            load = CELLS[cell]["rated_sl"] * SL_PF
            found.append(("switching", name, *switching_deck(netlist_path, cell, corner, load),
                          folder / f"{name}_switching"))
            found.append(("leakage", name, *leakage_deck(netlist_path, cell, corner), folder / f"{name}_leakage"))
            found.append(("off_devices", name, *off_devices_deck(drawn, corner), folder / f"{name}_off_devices"))
            for edge in ("rise", "fall"):
                deck, expected = enable_deck(netlist_path, cell, corner, load, edge)
                found.append((f"second_enable_{edge}", name, deck, expected,
                              folder / f"{name}_second_enable_{edge}"))
                deck, expected = disable_deck(netlist_path, cell, corner, load, edge)
                found.append((f"second_disable_{edge}", name, deck, expected,
                              folder / f"{name}_second_disable_{edge}"))
    return found


def run_all(work):
    """Run every task on a process pool, one ngspice process for each core that this process may use"""
    workers = max(1, min(len(work), len(os.sched_getaffinity(0))))
    pool = multiprocessing.get_context("fork").Pool(workers)
    try:
        done = pool.map(simulate, work, chunksize=1)
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    results = {}
    for kind, corner_name, figures in done:
        results.setdefault(corner_name, {})[kind] = figures
    return results


# figures

def settle(sweep, corner):
    """Check that PAD reached each rail before the next edge and at the end"""
    vddio = corner["vddio"]
    for load in loads_pf():
        tag = label(load)
        low, high = sweep[f"low_{tag}"], sweep[f"high_{tag}"]
        worst = max(abs(low), abs(vddio - high))
        if worst > SETTLED * vddio:
            raise DatasheetError(
                f"{corner['name']}, {load:g} pF: PAD settles only to {low:.3g} V low and {high:.3g} V high "
                f"within the {window_for(load) * 1e9:g} ns window")


def tables(results, corners):
    """Datasheet figures for each corner, delays in ns and levels in V"""
    figures = {}
    for name, corner in corners.items():
        sweep, levels = results[name]["sweep"], results[name]["levels"]
        settle(sweep, corner)
        delay = {load: dict(tplh=sweep[f"tplh_{label(load)}"] * 1e9, tphl=sweep[f"tphl_{label(load)}"] * 1e9)
                 for load in loads_pf()}
        for load, edges in delay.items():
            for edge, value in edges.items():
                if value <= 0:
                    raise DatasheetError(f"{name}, {load:g} pF: {edge} of {value:.3g} ns is not a delay")
        figures[name] = dict(
            delay=delay,
            vol={count: levels[f"vol_{count}"] for count in LOADS_SL},
            voh={count: levels[f"voh_{count}"] for count in LOADS_SL},
        )
        if "switching" in results[name]:
            figures[name]["switching"] = switching(results[name]["switching"], name)
            figures[name]["leakage"] = leakage(results[name]["leakage"])
    return figures


def figure(found, key):
    if key not in found:
        raise DatasheetError(f"no {key} among the figures of the run")
    return found[key]


def switching(found, corner_name):
    """Enable and disable times in ns"""
    times = {key: figure(found, key) * 1e9 for key in ("tpzh", "tpzl", "tphz", "tplz")}
    for key, value in times.items():
        if value <= 0:
            raise DatasheetError(f"{corner_name}: {key} of {value:.3g} ns is not a delay")
    return times


def leakage(found):
    """PAD leakage in nA at each PAD level, the larger over the levels of A"""
    return {pad: max(abs(figure(found, f"leak_a0_{pad}")), abs(figure(found, f"leak_a1_{pad}"))) * 1e9
            for pad in ("low", "high")}


def worst(values, largest=True):
    values = list(values)
    if not values:
        raise DatasheetError("no values to compare")
    return max(values) if largest else min(values)


def rated(figures, rated_sl):
    """Figures at the rated load, typical and worst over the corners"""
    load = rated_sl * SL_PF
    rows = []
    for key, title, unit, largest in (("tplh", "tPLH", "ns", True), ("tphl", "tPHL", "ns", True)):
        values = {name: data["delay"][load][key] for name, data in figures.items()}
        rows.append((f"{title} at {rated_sl} SL ({unit})", values, worst(values.values(), largest)))
    current = rated_sl * SINK_PER_SL * 1e3
    for key, title, largest in (("vol", f"VOL at {current:g} mA", True), ("voh", f"VOH at {-current:g} mA", False)):
        values = {name: data[key][rated_sl] for name, data in figures.items()}
        rows.append((f"{title} (V)", values, worst(values.values(), largest)))
    return rows


# second look

def compare(figure, corner_name, value, reference, tolerance, basis):
    if not math.isfinite(reference) or reference <= 0:
        raise DatasheetError(f"second look {figure} at {corner_name}: reference {reference:.4g} is not usable")
    deviation = value / reference - 1
    return dict(figure=figure, corner=corner_name, value=value, reference=reference, deviation=deviation,
                tolerance=tolerance, basis=basis, passed=abs(deviation) <= tolerance)


def level_checks(figures, results, corners):
    """VOL and VOH drop at the checked load against I x Ron of the final device alone"""
    current = CHECKED_SL * SINK_PER_SL
    checks = []
    for name, corner in corners.items():
        devices = results[name]["devices"]
        checks.append(compare(
            f"VOL at {CHECKED_SL} SL (V)", name, figures[name]["vol"][CHECKED_SL],
            current * devices["ron_n"], VOL_TOLERANCE, "I x Ron, final NMOS alone"))
        checks.append(compare(
            f"IOVDD - VOH at {CHECKED_SL} SL (V)", name, corner["vddio"] - figures[name]["voh"][CHECKED_SL],
            current * devices["ron_p"], VOL_TOLERANCE, "I x Ron, final PMOS alone"))
    return checks


def delay_checks(figures, results):
    """Far delays against single-edge runs with their own deck and a finer step"""
    checks = []
    for name in figures:
        for key, edge, title in (("tplh", "rise", "tPLH"), ("tphl", "fall", "tPHL")):
            run = results[name][f"second_{edge}"]
            reference = (run["output_at"] - run["input_at"]) * 1e9
            checks.append(compare(
                f"{title} at {SECOND_LOAD_PF:g} pF (ns)", name, figures[name]["delay"][SECOND_LOAD_PF][key],
                reference, DELAY_TOLERANCE, "single-edge deck, step / 4"))
    return checks


# enable and disable times, each against its own single-edge deck
SWITCHING = {
    "enable": ((("tpzh", "rise", "tPZH"), ("tpzl", "fall", "tPZL")), ENABLE_TOLERANCE),
    "disable": ((("tplz", "rise", "tPLZ"), ("tphz", "fall", "tPHZ")), DISABLE_TOLERANCE),
}


def switching_checks(figures, results, rated_sl, kind):
    """Enable or disable times against the single-edge decks of the same kind"""
    keys, tolerance = SWITCHING[kind]
    checks = []
    for name, data in figures.items():
        for key, edge, title in keys:
            run = results[name][f"second_{kind}_{edge}"]
            checks.append(compare(
                f"{title} at {rated_sl} SL (ns)", name, data["switching"][key],
                (run["output_at"] - run["input_at"]) * 1e9, tolerance, "single-edge deck, step / 4"))
    return checks


def leakage_checks(figures, results):
    """Leakage against the off-state drain current of the final devices alone, at the corner where it binds"""
    if LEAK_CORNER not in figures:
        raise DatasheetError(f"the leakage look needs the {LEAK_CORNER} corner")
    checks = []
    for name, data in figures.items():
        if name != LEAK_CORNER:
            continue
        devices = results[name]["off_devices"]
        checks.append(compare("Leakage at PAD 0 V (nA)", name, data["leakage"]["low"], abs(devices["off_p"]) * 1e9,
                              LEAK_TOLERANCE, "final PMOS alone, off"))
        checks.append(compare("Leakage at PAD IOVDD (nA)", name, data["leakage"]["high"],
                              abs(devices["off_n"]) * 1e9, LEAK_TOLERANCE, "final NMOS alone, off"))
    return checks


def second_look(figures, results, corners, rated_sl=CHECKED_SL):
    checks = level_checks(figures, results, corners) + delay_checks(figures, results)
    if all("switching" in data for data in figures.values()):
        checks += switching_checks(figures, results, rated_sl, "enable")
        checks += switching_checks(figures, results, rated_sl, "disable")
        checks += leakage_checks(figures, results)
    return checks


# pairs of figures whose exchange the second look should see
PAIRS = (("tPZH", "tPZL"), ("tPLZ", "tPHZ"), ("Leakage at PAD 0 V", "Leakage at PAD IOVDD"))


def exchange_seen(checks, first, second):
    """Corners at which the checks would fail with the two figures exchanged"""
    seen = []
    for corner in dict.fromkeys(check["corner"] for check in checks):
        pair = [[check for check in checks if check["corner"] == corner and check["figure"].startswith(start)]
                for start in (first, second)]
        if not pair[0] and not pair[1]:
            continue
        if any(len(found) != 1 for found in pair):
            raise DatasheetError(f"the second look needs one {first} and one {second} check at {corner}")
        one, other = pair[0][0], pair[1][0]
        if (abs(other["value"] / one["reference"] - 1) > one["tolerance"]
                or abs(one["value"] / other["reference"] - 1) > other["tolerance"]):
            seen.append(corner)
    return seen


def swap_caught(figures, results):
    """Whether the delay checks would fail with tPLH and tPHL exchanged"""
    swapped = {}
    for name, data in figures.items():
        delay = data["delay"][SECOND_LOAD_PF]
        swapped[name] = dict(delay={SECOND_LOAD_PF: dict(tplh=delay["tphl"], tphl=delay["tplh"])})
    return not all(check["passed"] for check in delay_checks(swapped, results))


def separations(checks):
    """How much the slower reference edge exceeds the faster one at each corner"""
    references = {}
    for check in checks:
        if check["figure"].startswith(("tPLH", "tPHL")):
            references.setdefault(check["corner"], []).append(check["reference"])
    if not references or any(len(pair) != 2 for pair in references.values()):
        raise DatasheetError("the second look needs one tPLH and one tPHL check at each corner")
    return {name: max(pair) / min(pair) - 1 for name, pair in references.items()}


def second_look_lines(checks):
    lines = [f"{'figure':28} {'corner':6} {'datasheet':>10} {'check':>10} {'deviation':>10} {'limit':>7}  result"]
    for check in checks:
        lines.append(
            f"{check['figure']:28} {check['corner']:6} {check['value']:10.4g} {check['reference']:10.4g} "
            f"{check['deviation'] * 100:+9.2f}% {check['tolerance'] * 100:6.1f}%  "
            f"{'pass' if check['passed'] else 'FAIL'}")
    return lines


# documents

def csv_table(header, rows, indent="   "):
    def quote(value):
        return '"' + str(value).replace('"', '""') + '"'
    lines = [".. csv-table::", f"{indent}:header: {', '.join(quote(item) for item in header)}", ""]
    for row in rows:
        lines.append(indent + ", ".join(quote(item) for item in row))
    return lines


def corner_table(corners):
    """The corners of a run as a table"""
    return csv_table(("Corner", "Process", "VDD (V)", "IOVDD (V)", "Temperature (C)", "Resistors, capacitors"), [
        (name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['vddio']:.2f}", f"{corner['temp']:g}",
         corner["res"]) for name, corner in corners.items()])


def check_table(checks):
    """The second look as a table, one row for each comparison"""
    return csv_table(("Figure", "Corner", "Datasheet", "Check", "Deviation (%)", "Tolerance (%)", "Basis"), [
        (check["figure"], check["corner"], f"{check['value']:.4g}", f"{check['reference']:.4g}",
         f"{check['deviation'] * 100:+.2f}", f"{check['tolerance'] * 100:g}", check["basis"])
        for check in checks])


def ns(value):
    return f"{value:.2f}"


def level(value, corner, low):
    """A level, or n/a where PAD is past IOVDD/2 and so no longer at that level"""
    valid = value < corner["vddio"] / 2 if low else value > corner["vddio"] / 2
    return f"{value:.3f}" if valid else "n/a"


def exchange_text(what, seen):
    if seen:
        return f"An exchange of {what} fails the check at {' and '.join(seen)}."
    return f"The check cannot see an exchange of {what}, which moves neither figure by more than its tolerance."


def three_state_sections(cell, figures, corners):
    """Enable, disable and leakage tables of a three-state cell"""
    names = list(corners)
    rated_sl = CELLS[cell]["rated_sl"]
    enable = CELLS[cell]["enable"]
    rows = []
    for key, title in (("tpzh", "tPZH"), ("tpzl", "tPZL"), ("tphz", "tPHZ"), ("tplz", "tPLZ")):
        values = [figures[name]["switching"][key] for name in names]
        rows.append((f"{title} at {rated_sl} SL (ns)", *(ns(value) for value in values), ns(worst(values))))
    leaks = []
    for pad, title in (("low", "PAD at 0 V"), ("high", "PAD at IOVDD")):
        values = [figures[name]["leakage"][pad] for name in names]
        leaks.append((title, *(f"{value:.3g}" for value in values), f"{worst(values):.3g}"))
    return [
        "Enable and disable",
        "------------------",
        "",
        f"The enable times tPZH and tPZL run from 50 % of VDD on {enable} to 50 % of IOVDD on PAD. "
        f"A is at its final level, and PAD is held at the opposite rail until {enable} rises. "
        f"The disable times tPHZ and tPLZ run from 50 % of VDD on {enable} to PAD moving {DISABLE_MOVE * 100:g} % "
        f"of IOVDD from its driven level, with {PULL_OHMS:g} ohm from PAD to the opposite rail beside the load. "
        f"{enable} is driven by the same ramp as A, and the Liberty tables use the same definitions. "
        "The worst column is the largest time over the corners.",
        "",
        *csv_table(("Figure", *names, "Worst"), rows),
        "",
        "Leakage",
        "-------",
        "",
        f"The leakage is the current into PAD with {enable} low and PAD held at each rail, "
        "the larger of the two levels of A. The worst column is the largest over the corners.",
        "",
        *csv_table(("PAD level", *(f"{name} (nA)" for name in names), "Worst (nA)"), leaks),
        "",
    ]


def enable_against_data(figures, rated_sl):
    """How far each enable time at the rated load lies from the data delay of the same edge"""
    load = rated_sl * SL_PF
    pieces = []
    for enable_key, data_key, enable_title, data_title in (("tpzh", "tplh", "tPZH", "tPLH"),
                                                           ("tpzl", "tphl", "tPZL", "tPHL")):
        moves = []
        for name, data in figures.items():
            change = data["switching"][enable_key] / data["delay"][load][data_key] - 1
            moves.append(f"{abs(change) * 100:.1f} % {'shorter' if change < 0 else 'longer'} at {name}")
        pieces.append(f"{enable_title} is {' and '.join(moves)} than {data_title}")
    return f"At {rated_sl} SL on the extracted cell, " + ", and ".join(pieces) + "."


def three_state_second_look(cell, figures, checks):
    """Paragraphs on the enable, disable and leakage checks"""
    rated_sl = CELLS[cell]["rated_sl"]
    enable = CELLS[cell]["enable"]
    seen = {pair: exchange_seen(checks, *pair) for pair in PAIRS}
    return [
        f"tPZH and tPZL at {rated_sl} SL are simulated again, each in a deck of its own that holds PAD at the "
        f"other rail until {enable} rises, takes the threshold on {enable} from a reference node and uses a "
        f"quarter of the time step. The two must agree within {ENABLE_TOLERANCE * 100:g} %. "
        f"They are not compared with tPLH and tPHL, because an edge of {enable} starts with both final devices off "
        f"while an edge of A must also turn one off. {enable_against_data(figures, rated_sl)} "
        + exchange_text("tPZH and tPZL", seen[PAIRS[0]]),
        "",
        f"tPLZ and tPHZ at {rated_sl} SL are simulated again, each in a deck of its own that takes the driven level "
        "from the operating point, the threshold on EN from a reference node and a quarter of the time step. "
        f"The two must agree within {DISABLE_TOLERANCE * 100:g} %. " + exchange_text("tPLZ and tPHZ", seen[PAIRS[1]]),
        "",
        "The leakage at PAD 0 V and at IOVDD is compared with the current of the final PMOS and NMOS alone, "
        "with the gate off and the whole supply across the device. Their instances are taken from the netlist "
        f"under test, so that they carry its junction areas, and run at {LEAK_CORNER}. The look is taken at "
        f"{LEAK_CORNER} only, where the leakage binds, because at tt it is a few pA, the size of the current "
        "that ngspice's gmin lets through. "
        f"The two must agree within {LEAK_TOLERANCE * 100:g} %, "
        "which allows for a gate that sits a few millivolts off its rail in the cell. "
        + exchange_text("the two leakage levels", seen[PAIRS[2]]),
        "",
    ]


def render(cell, figures, checks, caught, corners, run):
    """The datasheet as reStructuredText"""
    names = list(corners)
    rated_sl = CELLS[cell]["rated_sl"]
    tri = three_state(cell)
    enable = CELLS[cell].get("enable")
    rated_current = rated_sl * SINK_PER_SL * 1e3
    apart = " and ".join(f"{value * 100:.1f} % at {name}" for name, value in separations(checks).items())
    seen = [name for name, value in separations(checks).items() if value > DELAY_TOLERANCE]
    title = f"{cell} datasheet"

    def delay_row(load):
        return (*(ns(figures[name]["delay"][load]["tplh"]) for name in names),
                *(ns(figures[name]["delay"][load]["tphl"]) for name in names))

    def rated_cell(row_title, value):
        return f"{value:.3f}" if row_title.endswith("(V)") else ns(value)

    lines = [
        f".. Generated by adbank/datasheet.py from the extracted netlist of {cell}. Do not edit this file.",
        ".. Change the cell or the generator, then run make datasheet and make views.",
        "",
        title,
        "=" * len(title),
        "",
        *(intro_tri(cell, rated_sl, rated_current) if tri else [
            f"{cell} is the {CELLS[cell]['drive']}-drive output slice of adbank. PAD follows A. "
            "A is a core-side input that swings between VSS and VDD, and PAD swings between IOVSS and IOVDD. "
            f"The rated load is {rated_sl} SL ({rated_sl * SL_PF:g} pF), and the DC drive class is "
            f"{rated_current:g} mA."]),
        "",
        *csv_table(("Pin", "Direction", "Swing or voltage", "Function"), [
            ("A", "input", "VSS to VDD", "data from the core"),
            *([(enable, "input", "VSS to VDD", "output enable, high to drive PAD")] if tri else []),
            ("PAD", "three-state output" if tri else "output", "IOVSS to IOVDD", "bond pad"),
            ("IOVDD, IOVSS", "supply", "3.3 V", "final drivers and their taper"),
            ("VDD, VSS", "supply", "1.2 V", "core side and level shifters"),
        ]),
        "",
        "Conditions",
        "----------",
        "",
        "Every figure comes from ngspice on the extracted netlist with RC parasitics, at these corners:",
        "",
        *corner_table(corners),
        "",
        f"A standard load (SL) is {SL_PF:g} pF to ground. "
        "Delays are taken from 50 % of VDD on A to 50 % of IOVDD on PAD. "
        f"A is driven by a straight ramp that takes {EDGE * 1e9:g} ns from 20 % to 80 % of VDD. "
        f"VOL is taken with A low and a DC current of {SINK_PER_SL * 1e3:g} mA for each standard load driven into PAD, "
        "and VOH with A high and the same current drawn out of PAD."
        + (f" {enable} is held high for these delays and levels." if tri else ""),
        "",
        "Rated load",
        "----------",
        "",
        "The worst column is the largest delay and VOL and the smallest VOH over the corners.",
        "",
        *csv_table(("Figure", *names, "Worst"), [
            (row_title, *(rated_cell(row_title, values[name]) for name in names), rated_cell(row_title, extreme))
            for row_title, values, extreme in rated(figures, rated_sl)]),
        "",
        "Delay over load",
        "---------------",
        "",
        *csv_table(("Load (pF)", *(f"tPLH {name} (ns)" for name in names), *(f"tPHL {name} (ns)" for name in names)),
                   [(f"{load:g}", *delay_row(load)) for load in LOADS_PF]),
        "",
        f".. figure:: {cell}_delay.svg",
        "",
        "   Delay from A to PAD over load. The dotted line marks the rated load.",
        "",
        "Delay and low level over standard loads",
        "---------------------------------------",
        "",
        *csv_table(("Load (SL)", *(f"tPLH {name} (ns)" for name in names), *(f"tPHL {name} (ns)" for name in names),
                    *(f"VOL {name} (V)" for name in names)),
                   [(f"{count}", *delay_row(count * SL_PF),
                     *(level(figures[name]["vol"][count], corners[name], True) for name in names))
                    for count in LOADS_SL]),
        "",
        "High level over standard loads",
        "------------------------------",
        "",
        *csv_table(("Load (SL)", "IOH (mA)", *(f"VOH {name} (V)" for name in names)),
                   [(f"{count}", f"{-count * SINK_PER_SL * 1e3:g}",
                     *(level(figures[name]["voh"][count], corners[name], False) for name in names))
                    for count in LOADS_SL]),
        "",
        "An entry of n/a marks a current that pulls PAD past IOVDD/2, which is more than the final device can carry "
        "at a logic level.",
        "",
        *(three_state_sections(cell, figures, corners) if tri else []),
        *pair_section(cell, run["pairs"]),
        "Second look",
        "-----------",
        "",
        ("The levels, the delays beyond the Liberty grid, the enable and disable times and the leakage"
         if tri else "The levels and the delays beyond the Liberty grid")
        + " are each compared at one point with a separate calculation, "
        "and the datasheet is written only when every comparison holds.",
        "",
        f"VOL and the drop of VOH below IOVDD at {CHECKED_SL} SL are compared with the product of the current and "
        "the on-resistance of the final NMOS or PMOS alone. That device is taken from the schematic and run at the same "
        f"drain current with its gate at the rail. The two must agree within {VOL_TOLERANCE * 100:g} %, "
        "which leaves room for the wiring resistance of the extracted netlist.",
        "",
        f"Both delays at {SECOND_LOAD_PF:g} pF are simulated again at each corner in a deck of their own. "
        "It runs one edge at a time from the operating point, with a quarter of the time step and with the thresholds "
        f"taken from reference nodes. The two must agree within {DELAY_TOLERANCE * 100:g} %, "
        f"the accuracy that the time step is chosen for. At this load tPLH and tPHL differ by {apart}, "
        + (f"so an exchange of the two edges fails the check at {' and '.join(seen) or 'no corner alone'}."
           if caught else
           "which is too little for the check to see an exchange of the two edges. "
           "Such an exchange moves neither delay by more than that difference."),
        "",
        *(three_state_second_look(cell, figures, checks) if tri else []),
        *check_table(checks),
        "",
        "Run",
        "---",
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.datasheet {' '.join(run['arguments'])}"),
            ("Corners", ", ".join(names)),
            ("Netlist", f"{run['netlist']}, this run's file sha256 {run['sha256'][:12]}"),
            ("Final devices", f"{run['devices']}, from {run['schematic']}"),
            *([("Devices for the leakage", f"{run['drawn']} on PAD, from {run['netlist']}")] if tri else []),
            ("Input edge", f"{EDGE * 1e9:g} ns from 20 % to 80 % of VDD, straight ramp"),
            ("Time step", f"{STEP_BASE * 1e12:g} ps plus {STEP_PER_PF * 1e12:g} ps for each pF of load, fixed"),
        ]),
        "",
    ]
    return "\n".join(lines)


def drivers_per_pair(cell, record=PAIRS_RECORD, schematics=SCHEMATICS, gds=GDS):
    """The cell's entry in the record of the pair study, refused when its schematic or a layout that the study
    simulated has changed since that run"""
    record = Path(record)
    advice = "run make pairs, then copy build/doc/pairs.rst into doc/ and build/doc/pairs.toml into studies/"
    if not record.is_file():
        raise DatasheetError(f"no drivers-per-pair record {record}; {advice}")
    try:
        table = tomllib.loads(record.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{record}: unreadable, {error}") from None
    if cell not in table:
        raise DatasheetError(f"{record}: no entry for {cell}; {advice}")
    entry = table[cell]
    missing = [key for key in PAIR_KEYS if key not in entry]
    if missing:
        raise DatasheetError(f"{record}: the entry for {cell} lacks {', '.join(missing)}")

    # TOML reads true as a bool, which Python would count as 1
    if type(entry["count"]) is not int or entry["count"] < 1:
        raise DatasheetError(f"{record}: count {entry['count']!r} for {cell} is not a whole number of drivers")
    if entry["limit"] and entry["limit"] not in PAIR_FIGURES:
        raise DatasheetError(f"{record}: unknown limiting figure {entry['limit']!r} for {cell}")

    # schematic
    schematic = Path(schematics) / f"{cell}.spice"
    if not schematic.is_file():
        raise DatasheetError(f"no schematic {schematic}")
    if circuit_sha256(schematic) != entry["circuit_sha256"]:
        raise DatasheetError(f"{record}: the circuit of {schematic.name} has changed since the pair study ran; {advice}")

    # layouts of the driver and both supply slices
    hashes = entry["gds_sha256"]
    if not isinstance(hashes, dict) or not all(isinstance(digest, str) for digest in hashes.values()):
        raise DatasheetError(f"{record}: gds_sha256 for {cell} must be a table of cell names and sha256 strings")
    wanted = [cell, *([entry["same_as"]] if entry.get("same_as") else []), *SUPPLY_SLICES]
    lacking = [name for name in wanted if name not in hashes]
    if lacking:
        raise DatasheetError(f"{record}: gds_sha256 for {cell} lacks {', '.join(lacking)}")
    found = gds_hashes(hashes, gds)
    changed = [name for name in hashes if found[name] != hashes[name]]
    if changed:
        raise DatasheetError(f"{record}: the layout of {', '.join(changed)} has changed since the pair study ran; {advice}")
    return entry


def pair_section(cell, entry):
    count, limit = entry["count"], entry["limit"]
    text = (f"One pair of driver supply slices, adbank_dvdd and adbank_dvss with 5 nH and 0.1 ohm in each lead, "
            f"can serve {count} of these drivers at their rated load, one held quiet while the others switch together, "
            f"within the budgets of the quiet spike (held low and held high) and of the analog ground at {entry['corner']}. ")
    text += (f"With {count + 1} drivers {PAIR_FIGURES[limit]} is the first figure past its budget, so that figure limits the count."
             if limit else "The search stops at its largest count with every figure within budget.")
    text += " " + LIGHT_LOAD
    lines = ["Drivers per supply pair", "-----------------------", "", text, ""]
    if entry.get("same_as"):
        lines += [f"The count is that of {entry['same_as']}, because the A to PAD delays of {cell} at the rated load "
                  f"lie within {entry['delays_apart'] * 100:.2f} % of those of {entry['same_as']}.", ""]
    simulated = [entry.get("same_as") or cell, *SUPPLY_SLICES]
    layouts = ", ".join(f"{name} (GDS sha256 {entry['gds_sha256'][name][:12]})" for name in simulated)
    lines += [f"The figures come from the drivers-per-supply-pair study (``{entry['command']}``), run on the netlists "
              f"extracted from the layouts of {layouts}. Its page sets out the testbench, every count that it tried "
              "and the second look.", ""]
    return lines


def intro_tri(cell, rated_sl, rated_current):
    enable = CELLS[cell]["enable"]
    return [
        f"{cell} is the {CELLS[cell]['drive']}-drive tri-state output slice of adbank. "
        f"While {enable} is high, PAD follows A, and while {enable} is low, PAD is in high impedance. "
        f"A and {enable} are core-side inputs that swing between VSS and VDD, and PAD swings between IOVSS and IOVDD. "
        f"The rated load is {rated_sl} SL ({rated_sl * SL_PF:g} pF), and the DC drive class is {rated_current:g} mA."]


def plot(cell, figures):
    """SVG of both delay tables against load in pF, the same bytes on every run"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "adbank"
    matplotlib.rcParams["svg.fonttype"] = "path"
    loads = loads_pf()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    styles = {"tt": "-", "ss": "--"}
    colours = {"tplh": "tab:red", "tphl": "tab:blue"}
    for name, data in figures.items():
        for key, title in (("tplh", "tPLH"), ("tphl", "tPHL")):
            axes.plot(loads, [data["delay"][load][key] for load in loads], styles.get(name, ":"),
                      color=colours[key], marker="o", markersize=3, label=f"{title} {name}")
    axes.axvline(CELLS[cell]["rated_sl"] * SL_PF, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("load (pF)")
    axes.set_ylabel("delay A to PAD (ns)")
    axes.set_title(f"{cell}, 50 % points")
    axes.set_xlim(0, max(loads))
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)
    return buffer.getvalue()


def write_atomic(path, data):
    path = Path(path)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_bytes(data if isinstance(data, bytes) else data.encode())
    os.replace(temporary, path)


# command line

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(cell, output, extracted=None, schematics=None, runs=None, arguments=None, pairs_record=None, gds=None):
    """Simulate, check and write the datasheet and its plot, writing nothing unless every step succeeds"""
    extracted = extracted or spice.EXTRACTED
    schematics = schematics or SCHEMATICS
    runs = runs or RUNS

    # hand an input cell to its own generator
    from adbank import input_datasheet
    if cell in input_datasheet.CELLS:
        return input_datasheet.generate(cell, output, extracted, schematics, runs, arguments)
    if cell not in CELLS:
        known = [*CELLS, *input_datasheet.CELLS]
        raise DatasheetError(f"no datasheet set up for {cell}; known cells: {', '.join(known)}")
    output = Path(output)
    rst, svg = output / f"{cell}.rst", output / f"{cell}_delay.svg"

    # remove the previous datasheet so that a failed run leaves none
    for stale in (rst, svg):
        stale.unlink(missing_ok=True)

    netlist_path = spice.netlist(cell, extracted)
    schematic_path = Path(schematics) / f"{cell}.spice"
    corners = spice.corners()
    devices = final_devices(schematic_path, cell)
    run = dict(
        arguments=arguments or [cell, str(output)],
        netlist=relative(netlist_path),
        sha256=sha256(netlist_path),
        schematic=relative(schematic_path),
        devices=describe(devices),
        pairs=drivers_per_pair(cell, pairs_record or PAIRS_RECORD, schematics, gds or GDS),
    )
    drawn = None
    if three_state(cell):
        drawn = pad_devices(netlist_path, cell)
        run["drawn"] = f"{len(drawn['nmos']) + len(drawn['pmos'])} instances ({len(drawn['nmos'])} NMOS, {len(drawn['pmos'])} PMOS)"

    # simulate
    work = tasks(cell, netlist_path, devices, corners, Path(runs) / cell, drawn)
    print(f"datasheet: {len(work)} ngspice runs for {cell} at {', '.join(corners)}")
    results = run_all(work)

    # check
    figures = tables(results, corners)
    checks = second_look(figures, results, corners, CELLS[cell]["rated_sl"])
    caught = swap_caught(figures, results)
    print("second look:")
    for line in second_look_lines(checks):
        print("  " + line)
    print(f"  an exchange of tPLH and tPHL would {'fail' if caught else 'pass unseen'}")
    if three_state(cell):
        for first, second in PAIRS:
            seen = exchange_seen(checks, first, second)
            print(f"  an exchange of {first} and {second} would {'fail at ' + ', '.join(seen) if seen else 'pass unseen'}")
    failed = [check for check in checks if not check["passed"]]
    if failed:
        names = ", ".join(f"{check['figure']} at {check['corner']}" for check in failed)
        raise DatasheetError(f"second look failed for {names}")

    # write
    text = render(cell, figures, checks, caught, corners, run)
    picture = plot(cell, figures)
    output.mkdir(parents=True, exist_ok=True)
    write_atomic(svg, picture)
    write_atomic(rst, text)
    return figures, checks


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m adbank.datasheet CELL OUTPUT_FOLDER")
    started = time.monotonic()
    try:
        generate(argv[1], argv[2], arguments=argv[1:])
    except (DatasheetError, SpiceError) as error:
        raise SystemExit(f"datasheet: {error}")
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = used.ru_utime + used.ru_stime
        print(f"datasheet: wall {time.monotonic() - started:.1f} s, "
              f"child CPU {cpu:.1f} s ({cpu / 60:.2f} core-minutes)")
    print(f"datasheet: wrote {Path(argv[2]) / (argv[1] + '.rst')} and {argv[1]}_delay.svg")


if __name__ == "__main__":
    main(sys.argv)
