"""Input buffer datasheet"""

import io
import re
from pathlib import Path

from adbank import datasheet, liberty, spice
from adbank.datasheet import DatasheetError, csv_table, compare, relative, sha256, write_atomic

CELLS = ("adbank_in",)

# PAD edges, 20 % to 80 % of IOVDD, on a straight ramp
EDGE = 0.1e-9
RAMP = EDGE / 0.6
START = 1e-9
WINDOW = 4e-9
STEP = 2e-12
SETTLED = 0.01

LOADS_PF = (0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3)
RATED_PF = 0.2

# Y levels as shares of VDD, and the DC sweep of PAD
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
SWEEP_STEP = 1e-3

# PAD ramped between the rails for its capacitance
CHARGE_RAMP = 1e-9
CHARGE_HOLD = 4e-9
CHARGE_STEP = 1e-12

# second look
SWITCH_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.15
DELAY_TOLERANCE = 0.01
SECOND_STEP_SHARE = 0.25

# Liberty tables read back at this sheet's PAD edge, with the tolerance of signoff's arcs check,
# which cannot simulate this cell
LIBERTY_TOLERANCE = 0.05
LIBERTY_LOADS_PF = (0.01, 0.2)
LIBRARIES = liberty.FOLDER

# The kit's darea model carries a 700 ns transit time. ngspice's diode current steps where it changes
# equation, and the charge steps with it, which stops the transient at ss as the clamp's junction
# recovers after PAD falls. Every transient deck sets the transit time to zero for that reason.
TRANSIT = "altermod darea tt=0"

# A clamp with both terminals grounded keeps the darea model in the deck, so that the line above
# always finds it, also on a stand-in without clamps.
SPARE_CLAMP = "xspare 0 0 dantenna w=2u l=8u"

EPSILON_OXIDE = 3.9 * 8.8541878128e-12

NETS = dict(PAD="pad", Y="y", IOVDD="iovdd", IOVSS="0", VDD="vdd", VSS="0")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale suffix"""
    match = NUMBER.match(text.strip().strip("'"))
    if not match:
        raise DatasheetError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def label(load_pf):
    return f"{load_pf:g}".replace(".", "p")


# netlists

def subckt_lines(path, cell):
    """Fields of every line inside the cell's .subckt, which must end with .ends"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no netlist {path}")
    found = None
    for line in datasheet.logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            found = []
        elif keyword == ".ends" and found is not None:
            return found
        elif found is not None:
            found.append(fields)
    raise DatasheetError(f"{path}: no complete .subckt of {cell}")


def split_instance(fields):
    """Name, nodes, model and parameters of an instance line"""
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise DatasheetError(f"unreadable instance: {' '.join(fields)}")
    given = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return fields[0], positional[:-1], positional[-1], given


def front_end(schematic_path, cell):
    """PAD resistor, clamps and first inverter of the schematic"""
    resistors, clamps, devices = [], [], []
    for fields in subckt_lines(schematic_path, cell):
        if not fields[0].lower().startswith("x"):
            continue
        name, nodes, model, given = split_instance(fields)
        entry = dict(name=name, nodes=nodes, model=model, given=given,
                     params=" ".join(field for field in fields[1:] if "=" in field))
        if model == "rppd" and "PAD" in nodes[:2]:
            resistors.append(entry)
        elif model in ("dantenna", "dpantenna"):
            clamps.append(entry)
        elif model.endswith(("_nmos", "_pmos")):
            devices.append(entry)
    if len(resistors) != 1:
        raise DatasheetError(f"{schematic_path}: {len(resistors)} rppd resistors on PAD in {cell}, not one")
    resistor = resistors[0]
    inner = [node for node in resistor["nodes"][:2] if node != "PAD"][0]

    # clamps on the inner node, one of each kind
    found = {}
    for clamp in clamps:
        if clamp["nodes"][1 if clamp["model"] == "dantenna" else 0] == inner:
            found.setdefault(clamp["model"], []).append(clamp)
    for kind in ("dantenna", "dpantenna"):
        if len(found.get(kind, [])) != 1:
            raise DatasheetError(f"{schematic_path}: {len(found.get(kind, []))} {kind} clamps on {inner}, not one")

    # first inverter, the devices gated by the inner node
    gated = [device for device in devices if device["nodes"][1] == inner]
    first = {kind: [device for device in gated if device["model"].endswith(f"_{kind}")] for kind in ("nmos", "pmos")}
    for kind, listed in first.items():
        if len(listed) != 1:
            raise DatasheetError(f"{schematic_path}: {len(listed)} {kind} devices gated by {inner}, not one")
    output = first["nmos"][0]["nodes"][0]
    if first["pmos"][0]["nodes"][0] != output:
        raise DatasheetError(f"{schematic_path}: the first inverter's drains are on two nets")
    return dict(inner=inner, output=output, resistor=resistor, clamps=[found["dantenna"][0], found["dpantenna"][0]],
                nmos=first["nmos"][0], pmos=first["pmos"][0])


def wiring(netlist_path, cell, front):
    """Extracted capacitors from PAD or the inner node to any other net, in F, and their count"""
    ends = {"PAD", front["inner"]}
    total, count = 0.0, 0
    for fields in subckt_lines(netlist_path, cell):
        if not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        nodes = {datasheet.base(fields[1]), datasheet.base(fields[2])}
        if len(nodes & ends) == 1:
            total += number(fields[3])
            count += 1
    return total, count


def size(entry, key, default=None):
    """A size parameter of an instance, in SI units"""
    text = entry["given"].get(key, default)
    if text is None:
        raise DatasheetError(f"{entry['name']} has no {key}")
    return number(text)


def describe_front(front):
    parts = [front["resistor"], *front["clamps"], front["nmos"], front["pmos"]]
    return ", ".join(f"{part['name']} {part['model']} {part['params']}" for part in parts)


# kit parameters

def kit_text(name):
    path = spice.models_dir() / "models" / name
    if not path.is_file():
        raise DatasheetError(f"no kit model file {path}")
    return path.read_text()


def assignments(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s)]+)", text)}


def diode_model(name):
    """Junction capacitance parameters of one of the kit's diode models"""
    match = re.search(rf"^\.model\s+{name}\s+d\s*\((.*?)\)", kit_text("diodes.lib"),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the kit's diodes.lib has no model {name}")
    found = assignments(match.group(1))
    zero_bias = found.get("cj0", found.get("cjo", found.get("cj")))
    if zero_bias is None or "m" not in found or "vj" not in found:
        raise DatasheetError(f"the kit's diode model {name} lacks cj0, m or vj")
    return dict(cj0=number(zero_bias), m=number(found["m"]), vj=number(found["vj"]))


def rppd_model():
    """Fixed capacitance parameters of the kit's rppd"""
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", kit_text("resistors_mod.lib"),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("the kit's resistors_mod.lib has no rppd")
    found = assignments(match.group(1))
    try:
        return {key: number(found[key]) for key in ("cax", "cpx", "lhead")}
    except KeyError as missing:
        raise DatasheetError(f"the kit's rppd lacks {missing}") from None


def oxide(model, process):
    """Gate oxide thickness of an hv device at a process corner, in m"""
    kit_model = model.replace("sg13_", "sg13g2_", 1) + "_psp"
    match = re.search(rf"^\.model\s+{kit_model}\s.*?\btoxo\s*=\s*'([-+\d.eE]+)\s*\*\s*(\w+)'",
                      kit_text("sg13g2_moshv_parm.lib"), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the kit has no toxo for {kit_model}")
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", kit_text("cornerMOShv.lib"),
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    factor = section and re.search(rf"\.param\s+{match.group(2)}\s*=\s*([-+\d.eE]+)", section.group(1))
    if not factor:
        raise DatasheetError(f"the kit's section mos_{process} has no {match.group(2)}")
    return float(match.group(1)) * float(factor.group(1))


# hand calculation of the PAD capacitance

def junction_charge(model, bias):
    """Depletion charge of one unit of a diode model from 0 V to a reverse bias, in C"""
    cj0, m, vj = model["cj0"], model["m"], model["vj"]
    return cj0 * vj / (1 - m) * ((1 + bias / vj) ** (1 - m) - 1)


def clamp_capacitance(clamp, swing):
    """Mean capacitance of a clamp over a full swing, area and perimeter, with the kit's units of um"""
    width, length = size(clamp, "w") * 1e6, size(clamp, "l") * 1e6
    prefix = "d" if clamp["model"] == "dantenna" else "dp"
    area, perimeter = diode_model(f"{prefix}area"), diode_model(f"{prefix}perim")
    charge = width * length * junction_charge(area, swing) + 2 * (width + length) * junction_charge(perimeter, swing)
    return charge / swing


def resistor_capacitance(resistor):
    """Fixed capacitance of both ends of the rppd to its body terminal, as the kit's model gives it"""
    if size(resistor, "b", "0") != 0:
        raise DatasheetError(f"{resistor['name']}: the hand value covers an rppd without bends only")
    model = rppd_model()
    width, length = size(resistor, "w"), size(resistor, "l")
    area_um2 = 0.5 * (length + model["lhead"]) * width * 1e12
    perimeter_um = (length + model["lhead"] + width) * 1e6
    return 2 * (model["cax"] * area_um2 + model["cpx"] * perimeter_um)


def gate_capacitance(device, process):
    area = size(device, "w") * size(device, "l") * size(device, "m", "1")
    return EPSILON_OXIDE / oxide(device["model"], process) * area


def capacitance_parts(front, corner, wired):
    """The parts of the PAD capacitance as a hand calculation, in F"""
    swing = corner["vddio"]
    return {
        "dantenna": clamp_capacitance(front["clamps"][0], swing),
        "dpantenna": clamp_capacitance(front["clamps"][1], swing),
        "rppd": resistor_capacitance(front["resistor"]),
        "gates": sum(gate_capacitance(front[kind], corner["process"]) for kind in ("nmos", "pmos")),
        "wiring": wired,
    }


# decks

def bench_lines(netlist_path, corner):
    return [
        spice.header(corner),
        f".include {netlist_path}",
        "vvdd vdd 0 {vdd}",
        "vio iovdd 0 {vddio}",
        SPARE_CLAMP,
        # keep the listing of every node's initial value out of the log
        ".option noinit",
    ]


def threshold_deck(netlist_path, cell, corner, front):
    """PAD swept up and down with Y open, Y levels and the first inverter's crossing"""
    vdd, vddio = corner["vdd"], corner["vddio"]
    probe = f"v(xdut.{front['output']})"
    lines = [
        f"{cell} thresholds at {corner['name']}",
        *bench_lines(netlist_path, corner),
        datasheet.instance(netlist_path, cell, "xdut", NETS),
        "vpad pad 0 dc 0",
        ".control",
    ]
    expected = []
    for direction, sweep, edge, first_edge in (("up", f"0 {vddio:g} {SWEEP_STEP:g}", "rise", "fall"),
                                              ("down", f"{vddio:g} 0 {-SWEEP_STEP:g}", "fall", "rise")):
        lines += [
            f"dc vpad {sweep}",
            f"meas dc vil_{direction} find v(pad) when v(y)={LOW_SHARE * vdd:.6g} {edge}=1",
            f"meas dc vih_{direction} find v(pad) when v(y)={HIGH_SHARE * vdd:.6g} {edge}=1",
            f"meas dc switch_{direction} find v(pad) when {probe}={vddio / 2:.6g} {first_edge}=1",
        ]
        expected += [f"vil_{direction}", f"vih_{direction}", f"switch_{direction}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def delay_deck(netlist_path, cell, corner):
    """One copy of the cell for each load on Y, all driven by the same PAD source, PAD rising first"""
    vdd, vddio = corner["vdd"], corner["vddio"]
    stop = START + 2 * WINDOW
    lines = [
        f"{cell} delay over load at {corner['name']}",
        *bench_lines(netlist_path, corner),
        f"vpad pad 0 pwl(0 0 {START:g} 0 {START + RAMP:.6g} {{vddio}} {START + WINDOW:.6g} {{vddio}} "
        f"{START + WINDOW + RAMP:.6g} 0)",
    ]
    for load in LOADS_PF:
        tag = label(load)
        lines += [datasheet.instance(netlist_path, cell, f"x{tag}", dict(NETS, Y=f"y_{tag}")),
                  f"cload_{tag} y_{tag} 0 {load:g}p"]
    lines += [".control", TRANSIT, f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}"]
    expected = []
    for load in LOADS_PF:
        tag = label(load)
        lines += [
            f"meas tran tplh_{tag} trig v(pad) val={vddio / 2:.6g} rise=1 targ v(y_{tag}) val={vdd / 2:.6g} rise=1",
            f"meas tran tphl_{tag} trig v(pad) val={vddio / 2:.6g} fall=1 targ v(y_{tag}) val={vdd / 2:.6g} fall=1",
            f"meas tran high_{tag} find v(y_{tag}) at={START + WINDOW:.6g}",
            f"meas tran low_{tag} find v(y_{tag}) at={stop:.6g}",
        ]
        expected += [f"tplh_{tag}", f"tphl_{tag}", f"high_{tag}", f"low_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def charge_deck(netlist_path, cell, corner):
    """Charge drawn from a PAD source that ramps from 0 V to IOVDD and back, Y open"""
    rise_at = START
    fall_at = rise_at + CHARGE_RAMP + CHARGE_HOLD
    stop = fall_at + CHARGE_RAMP + CHARGE_HOLD
    middle = (rise_at + CHARGE_RAMP + fall_at) / 2
    lines = [
        f"{cell} PAD capacitance at {corner['name']}",
        *bench_lines(netlist_path, corner),
        datasheet.instance(netlist_path, cell, "xdut", NETS),
        f"vpad pad 0 pwl(0 0 {rise_at:g} 0 {rise_at + CHARGE_RAMP:.6g} {{vddio}} {fall_at:.6g} {{vddio}} "
        f"{fall_at + CHARGE_RAMP:.6g} 0)",
        ".control",
        TRANSIT,
        f"tran {CHARGE_STEP:.6g} {stop:.6g} 0 {CHARGE_STEP:.6g}",
        f"meas tran charge_rise integ i(vpad) from={rise_at / 2:.6g} to={middle:.6g}",
        f"meas tran charge_fall integ i(vpad) from={middle:.6g} to={stop:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["charge_rise", "charge_fall"]


def inverter_deck(front, corner):
    """The first inverter's two devices alone, input swept, output open"""
    nets = {front["inner"]: "in", front["output"]: "out", "IOVSS": "0", "IOVDD": "iovdd"}
    lines = [f"first inverter alone at {corner['name']}", spice.header(corner), "vio iovdd 0 {vddio}", "vin in 0 dc 0"]
    for kind in ("nmos", "pmos"):
        device = front[kind]
        try:
            nodes = [nets[node] for node in device["nodes"]]
        except KeyError as other:
            raise DatasheetError(f"{device['name']}: the inverter alone has no net for {other}") from None
        lines.append(f"x{kind} {' '.join(nodes)} {device['model']} {device['params']}")
    lines += [
        ".control",
        f"dc vin 0 {corner['vddio']:g} {SWEEP_STEP:g}",
        f"meas dc switch_alone find v(in) when v(out)={corner['vddio'] / 2:.6g} fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["switch_alone"]


def edge_deck(netlist_path, cell, corner, load_pf, edge):
    """One PAD edge alone from the operating point, thresholds from reference nodes, a finer step"""
    rising = edge == "rise"
    begin, end = ("0", "{vddio}") if rising else ("{vddio}", "0")
    first = 2 * START
    step = STEP * SECOND_STEP_SHARE
    stop = first + WINDOW
    lines = [
        f"{cell} second look, {edge} at {load_pf:g} pF, {corner['name']}",
        *bench_lines(netlist_path, corner),
        datasheet.instance(netlist_path, cell, "xcheck", NETS),
        "vhalf_core half_core 0 {vdd/2}",
        "vhalf_io half_io 0 {vddio/2}",
        f"vpad pad 0 pwl(0 {begin} {first:g} {begin} {first + RAMP:.6g} {end})",
        f"cload y 0 {load_pf:g}p",
        ".control",
        TRANSIT,
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"meas tran input_at when v(pad)=v(half_io) {edge}=1",
        f"meas tran output_at when v(y)=v(half_core) {edge}=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["input_at", "output_at"]


def tasks(cell, netlist_path, front, corners, folder):
    found = []
    for name, corner in corners.items():
        found.append(("thresholds", name, *threshold_deck(netlist_path, cell, corner, front),
                      folder / f"{name}_thresholds"))
        found.append(("delay", name, *delay_deck(netlist_path, cell, corner), folder / f"{name}_delay"))
        found.append(("charge", name, *charge_deck(netlist_path, cell, corner), folder / f"{name}_charge"))
        found.append(("inverter", name, *inverter_deck(front, corner), folder / f"{name}_inverter"))
        for edge in ("rise", "fall"):
            deck, expected = edge_deck(netlist_path, cell, corner, RATED_PF, edge)
            found.append((f"second_{edge}", name, deck, expected, folder / f"{name}_second_{edge}"))
    return found


# figures

def least(values):
    return datasheet.worst(values, largest=False)


def greatest(values):
    return datasheet.worst(values, largest=True)


def levels(found):
    """VIL and VIH, the worse of the two sweeps, and the switching point, their mean, in V"""
    vil = least([datasheet.figure(found, "vil_up"), datasheet.figure(found, "vil_down")])
    vih = greatest([datasheet.figure(found, "vih_up"), datasheet.figure(found, "vih_down")])
    switch = (datasheet.figure(found, "switch_up") + datasheet.figure(found, "switch_down")) / 2
    return dict(vil=vil, vih=vih, switch=switch)


def capacitance(found, swing):
    """PAD capacitance in F, the larger charge of the two edges over the swing"""
    if not swing > 0:
        raise DatasheetError(f"swing of {swing:g} V")
    return greatest([abs(datasheet.figure(found, "charge_rise")), abs(datasheet.figure(found, "charge_fall"))]) / swing


def delays(found, corner_name, vdd):
    """tPLH, tPHL and their mean in ns for each load, with Y settled at both rails"""
    table = {}
    for load in LOADS_PF:
        tag = label(load)
        high, low = datasheet.figure(found, f"high_{tag}"), datasheet.figure(found, f"low_{tag}")
        if high < (1 - SETTLED) * vdd or low > SETTLED * vdd:
            raise DatasheetError(f"{corner_name}, {load:g} pF: Y settles only to {low:.3g} V low and {high:.3g} V high "
                                 f"within the {WINDOW * 1e9:g} ns window")
        edges = {key: datasheet.figure(found, f"{key}_{tag}") * 1e9 for key in ("tplh", "tphl")}
        for edge, value in edges.items():
            if value <= 0:
                raise DatasheetError(f"{corner_name}, {load:g} pF: {edge} of {value:.3g} ns is not a delay")
        table[load] = dict(edges, tp=(edges["tplh"] + edges["tphl"]) / 2)
    return table


def run_of(results, corner_name, kind):
    if corner_name not in results:
        raise DatasheetError(f"no runs at {corner_name}")
    if kind not in results[corner_name]:
        raise DatasheetError(f"no {kind} run at {corner_name}")
    return results[corner_name][kind]


def tables(results, corners):
    figures = {}
    for name, corner in corners.items():
        figures[name] = dict(
            **levels(run_of(results, name, "thresholds")),
            capacitance=capacitance(run_of(results, name, "charge"), corner["vddio"]),
            delay=delays(run_of(results, name, "delay"), name, corner["vdd"]),
        )
    return figures


def rated(figures):
    """Rows of the summary table, each with its worst over the corners"""
    rows = []
    for key, title, pick, scale, digits in (
            ("vil", "VIL (V)", least, 1, 3), ("vih", "VIH (V)", greatest, 1, 3),
            ("capacitance", "PAD capacitance (fF)", greatest, 1e15, 1)):
        values = {name: data[key] * scale for name, data in figures.items()}
        rows.append((title, values, pick(values.values()), digits))
    for key, title in (("tplh", "tPLH"), ("tphl", "tPHL"), ("tp", "tp")):
        values = {name: data["delay"][RATED_PF][key] for name, data in figures.items()}
        rows.append((f"{title} at {RATED_PF:g} pF (ns)", values, greatest(values.values()), 3))
    return rows


# second look

def switch_checks(figures, results):
    checks = []
    for name, data in figures.items():
        checks.append(compare("Switching point (V)", name, data["switch"],
                              datasheet.figure(run_of(results, name, "inverter"), "switch_alone"), SWITCH_TOLERANCE,
                              "first inverter alone, DC sweep"))
    return checks


def capacitance_checks(figures, parts):
    checks = []
    for name, data in figures.items():
        checks.append(compare("PAD capacitance (fF)", name, data["capacitance"] * 1e15,
                              sum(parts[name].values()) * 1e15, CAPACITANCE_TOLERANCE,
                              "hand calculation of clamps, rppd, gates and wiring"))
    return checks


def delay_checks(figures, results):
    checks = []
    for name, data in figures.items():
        for key, edge, title in (("tplh", "rise", "tPLH"), ("tphl", "fall", "tPHL")):
            run = run_of(results, name, f"second_{edge}")
            reference = (datasheet.figure(run, "output_at") - datasheet.figure(run, "input_at")) * 1e9
            checks.append(compare(f"{title} at {RATED_PF:g} pF (ns)", name, data["delay"][RATED_PF][key], reference,
                                  DELAY_TOLERANCE, "single-edge deck, step / 4"))
    return checks


def liberty_checks(cell, figures, corners, folder):
    """Delays of each corner's Liberty file at this sheet's PAD edge against this sheet's own runs"""
    checks = []
    for name, data in figures.items():
        path = Path(folder) / f"{liberty.library_name(corners[name])}.lib"
        try:
            tables = liberty.arc_tables(path, cell, "PAD", "Y")
            for load in LIBERTY_LOADS_PF:
                for key, kind, title in (("tplh", "cell_rise", "tPLH"), ("tphl", "cell_fall", "tPHL")):
                    value = liberty.interpolate(*tables[kind], EDGE * 1e9, load)
                    checks.append(compare(f"Liberty {title} at {load:g} pF (ns)", name, value,
                                          data["delay"][load][key], LIBERTY_TOLERANCE, "this sheet's delay run"))
        except liberty.LibertyError as error:
            raise DatasheetError(f"Liberty check at {name}: {error}")
    return checks


def second_look(figures, results, parts, libraries=()):
    return (switch_checks(figures, results) + capacitance_checks(figures, parts) + delay_checks(figures, results)
            + list(libraries))


def swap_seen(checks):
    """Corners at which an exchange of tPLH and tPHL would fail the delay checks"""
    return datasheet.exchange_seen([check for check in checks if check["figure"].startswith(("tPLH", "tPHL"))],
                                   "tPLH", "tPHL")


# documents

def fixed(value, digits):
    return f"{value:.{digits}f}"


def render(cell, figures, checks, parts, corners, run):
    names = list(corners)
    title = f"{cell} datasheet"
    seen = swap_seen(checks)
    apart = datasheet.separations(checks)
    part_titles = (
        ("dantenna", "dantenna clamp, mean over the swing"),
        ("dpantenna", "dpantenna clamp, mean over the swing"),
        ("rppd", "rppd, fixed capacitance of both ends"),
        ("gates", "first inverter gates, Cox W L"),
        ("wiring", "extracted wiring on PAD and the inner node"),
    )
    lines = [
        f".. Generated by adbank/input_datasheet.py from the extracted netlist of {cell}. Do not edit this file.",
        ".. Change the cell or the generator, then run make datasheet and make views.",
        "",
        title,
        "=" * len(title),
        "",
        f"{cell} is the input slice of adbank. Y follows PAD. PAD swings between IOVSS and IOVDD, and Y is a core-side "
        "output that swings between VSS and VDD. PAD passes through a 500 ohm rppd resistor to an inner node with a "
        "dantenna clamp to IOVSS and a dpantenna clamp to IOVDD. A ratioed hv inverter with an n/p width ratio of 0.8 "
        "and a second hv inverter follow on IOVDD, then an hv inverter on VDD brings the signal down to the core "
        "supply, and an lv inverter drives Y.",
        "",
        *csv_table(("Pin", "Direction", "Swing or voltage", "Function"), [
            ("PAD", "input", "IOVSS to IOVDD", "bond pad"),
            ("Y", "output", "VSS to VDD", "data to the core"),
            ("IOVDD, IOVSS", "supply", "3.3 V", "pad protection and input inverters"),
            ("VDD, VSS", "supply", "1.2 V", "level-down and output inverters"),
        ]),
        "",
        "Conditions",
        "----------",
        "",
        "Every figure comes from ngspice on the extracted netlist at these corners. The cell is extracted with its "
        "wiring capacitance and without wiring resistance.",
        "",
        *datasheet.corner_table(corners),
        "",
        f"VIL and VIH come from DC sweeps of PAD from 0 V to IOVDD and back in {SWEEP_STEP * 1e3:g} mV steps with Y "
        f"open. VIL is the PAD level at which Y leaves {LOW_SHARE * 100:g} % of VDD and VIH the level at which it "
        f"reaches {HIGH_SHARE * 100:g} %, each the worse of the two sweeps. The switching point is the PAD level at "
        "which the output of the first inverter crosses IOVDD/2, the mean of the two sweeps.",
        "",
        "The PAD capacitance is the larger of the charges drawn from a source that ramps PAD from 0 V to IOVDD and "
        f"back in {CHARGE_RAMP * 1e9:g} ns each way, divided by IOVDD, with both supplies on and Y open.",
        "",
        f"Delays run from 50 % of IOVDD on PAD to 50 % of VDD on Y. PAD is driven by a straight ramp that takes "
        f"{EDGE * 1e9:g} ns from 20 % to 80 % of IOVDD, between 0 V and IOVDD, and tp is the mean of tPLH and tPHL.",
        "",
        "Every transient run sets the transit time of the kit's dantenna area diode (darea) to zero. Its 700 ns "
        "transit time stops the transient at ss as the clamp recovers after PAD falls, and a run of benches/input.sp "
        "at tt with it kept moved tp by 0.008 ps. A reverse-biased clamp carries no diffusion charge, so the clamps "
        "add only their junction charge to the PAD capacitance.",
        "",
        "Levels and capacitance",
        "----------------------",
        "",
        "The worst column is the lowest VIL and the highest VIH, capacitance and delay over the corners. The switching "
        "point has no worst value, because a shift either way narrows one of the two noise margins.",
        "",
        *csv_table(("Figure", *names, "Worst"), [
            *((row_title, *(fixed(values[name], digits) for name in names), fixed(extreme, digits))
              for row_title, values, extreme, digits in rated(figures)[:3]),
            ("Switching point (V)", *(fixed(figures[name]["switch"], 3) for name in names), ""),
            *((row_title, *(fixed(values[name], digits) for name in names), fixed(extreme, digits))
              for row_title, values, extreme, digits in rated(figures)[3:]),
        ]),
        "",
        "Delay over load",
        "---------------",
        "",
        *csv_table(("Load (pF)", *(f"tPLH {name} (ns)" for name in names), *(f"tPHL {name} (ns)" for name in names),
                    *(f"tp {name} (ns)" for name in names)),
                   [(f"{load:g}", *(fixed(figures[name]["delay"][load][key], 3)
                                    for key in ("tplh", "tphl", "tp") for name in names))
                    for load in LOADS_PF]),
        "",
        f".. figure:: {cell}_delay.svg",
        "",
        f"   Delay from PAD to Y over load. The dotted line marks {RATED_PF:g} pF.",
        "",
        "Second look",
        "-----------",
        "",
        "The switching point, the PAD capacitance, the delays at "
        f"{RATED_PF:g} pF and the Liberty tables are each compared with a separate calculation, and the datasheet "
        "is written only when every comparison holds.",
        "",
        "The switching point is compared with a DC sweep of the first inverter alone, its two devices taken from "
        f"the schematic with the kit's models and its output open. The two must agree within "
        f"{SWITCH_TOLERANCE * 100:g} %. In DC the cell differs from the inverter alone only by the clamp leakage "
        "through the rppd and by the junction areas of the extracted devices, so the tolerance is wide against "
        "the 1 mV steps of the sweeps and still fails a factor of 2.",
        "",
        "The PAD capacitance is compared with a sum of parts taken from the kit's model parameters. Each clamp "
        "contributes its depletion charge over the swing divided by the swing, with the area and perimeter terms of "
        "darea and dperim or dparea and dpperim at the w and l of the schematic and their values at 27 C. The rppd "
        "contributes the fixed capacitance of its model at both ends. The gates of the first inverter are taken as "
        "Cox W L of both devices with the kit's hv oxide thickness (toxo), which leaves out the overlap and Miller "
        "charge. The extracted wiring capacitance from PAD and the inner node to other nets is added as extracted. "
        f"The two must agree within {CAPACITANCE_TOLERANCE * 100:g} %. The gate estimate may be off by half its value, "
        "about 5 % of the sum, the junction capacitance rises with temperature above its 27 C value, and the wiring "
        "to the first inverter's output is charged twice because that node swings against PAD. A factor of 2 in "
        "either direction fails.",
        "",
        *csv_table(("Part", *(f"{name} (fF)" for name in names)), [
            *((part_title, *(f"{parts[name][key] * 1e15:.2f}" for name in names)) for key, part_title in part_titles),
            ("Sum", *(f"{sum(parts[name].values()) * 1e15:.2f}" for name in names)),
        ]),
        "",
        f"Both delays at {RATED_PF:g} pF are simulated again at each corner in a deck of their own. It runs one edge "
        "at a time from the operating point, with a quarter of the time step and with the thresholds taken from "
        f"reference nodes. The two must agree within {DELAY_TOLERANCE * 100:g} %. At this load tPLH and tPHL differ "
        f"by {' and '.join(f'{value * 100:.1f} % at {name}' for name, value in apart.items())}, "
        + (f"so an exchange of the two edges fails the check at {' and '.join(seen)}." if seen else
           "which is too little for the check to see an exchange of the two edges."),
        "",
        f"The Liberty tables of PAD to Y at each corner are read at this sheet's PAD edge of {EDGE * 1e9:g} ns and at "
        f"{' and '.join(f'{load:g}' for load in LIBERTY_LOADS_PF)} pF, and compared with the delays above. The two "
        f"must agree within {LIBERTY_TOLERANCE * 100:g} %, the tolerance of signoff's arcs check, whose own decks "
        "stop in the clamp model before they reach this cell's delays.",
        "",
        *datasheet.check_table(checks),
        "",
        "Run",
        "---",
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.datasheet {' '.join(run['arguments'])}"),
            ("Corners", ", ".join(names)),
            ("Netlist", f"{run['netlist']} (sha256 {run['sha256'][:12]})"),
            ("Front end", f"{run['front']}, from {run['schematic']}"),
            ("Wiring", f"{run['capacitors']} extracted capacitors on PAD and {run['inner']}"),
            ("Kit parameters", "darea, dperim, dparea and dpperim from diodes.lib, cax, cpx and lhead of rppd from "
                               "resistors_mod.lib, toxo from sg13g2_moshv_parm.lib with its factor from "
                               "cornerMOShv.lib"),
            ("PAD edge", f"{EDGE * 1e9:g} ns from 20 % to 80 % of IOVDD, straight ramp"),
            ("Liberty", ", ".join(run["libraries"])),
            ("Time step", f"{STEP * 1e12:g} ps fixed, {CHARGE_STEP * 1e12:g} ps for the capacitance"),
        ]),
        "",
        *csv_table(("Figures", "Run at each corner"), [
            ("VIL, VIH, switching point", f"{run['runs']}/CORNER_thresholds, DC sweeps of PAD up and down"),
            ("PAD capacitance", f"{run['runs']}/CORNER_charge, PAD ramped up and down"),
            ("Delays", f"{run['runs']}/CORNER_delay, one copy of the cell for each load"),
            ("Switching point check", f"{run['runs']}/CORNER_inverter, first inverter alone"),
            ("Delay check", f"{run['runs']}/CORNER_second_rise and CORNER_second_fall, one edge each"),
        ]),
        "",
    ]
    return "\n".join(lines)


def plot(cell, figures):
    """SVG of both delays against load, the same bytes on every run"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "adbank"
    matplotlib.rcParams["svg.fonttype"] = "path"
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    styles = {"tt": "-", "ss": "--"}
    colours = {"tplh": "tab:red", "tphl": "tab:blue"}
    for name, data in figures.items():
        for key, title in (("tplh", "tPLH"), ("tphl", "tPHL")):
            axes.plot(LOADS_PF, [data["delay"][load][key] for load in LOADS_PF], styles.get(name, ":"),
                      color=colours[key], marker="o", markersize=3, label=f"{title} {name}")
    axes.axvline(RATED_PF, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("load on Y (pF)")
    axes.set_ylabel("delay PAD to Y (ns)")
    axes.set_title(f"{cell}, 50 % points")
    axes.set_xlim(0, max(LOADS_PF))
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)

    # name the generator right after the XML declaration, which must stay first
    declaration, _, body = buffer.getvalue().partition(b"\n")
    note = f"<!-- Generated by adbank/input_datasheet.py from the extracted netlist of {cell}. Do not edit. -->"
    return b"\n".join([declaration, note.encode(), body])


# command line

def generate(cell, output, extracted=None, schematics=None, runs=None, arguments=None):
    """Simulate, check and write the datasheet and its plot, writing nothing unless every step succeeds"""
    extracted = extracted or spice.EXTRACTED
    schematics = schematics or datasheet.SCHEMATICS
    runs = Path(runs or datasheet.RUNS) / cell
    if cell not in CELLS:
        raise DatasheetError(f"no input datasheet set up for {cell}")
    output = Path(output)
    rst, svg = output / f"{cell}.rst", output / f"{cell}_delay.svg"

    # remove the previous datasheet so that a failed run leaves none
    for stale in (rst, svg):
        stale.unlink(missing_ok=True)

    # read the netlists and the kit
    netlist_path = spice.netlist(cell, extracted)
    schematic_path = Path(schematics) / f"{cell}.spice"
    corners = spice.corners()
    front = front_end(schematic_path, cell)
    wired, capacitors = wiring(netlist_path, cell, front)
    parts = {name: capacitance_parts(front, corner, wired) for name, corner in corners.items()}
    run = dict(
        arguments=arguments or [cell, str(output)],
        netlist=relative(netlist_path),
        sha256=sha256(netlist_path),
        schematic=relative(schematic_path),
        front=describe_front(front),
        inner=front["inner"],
        capacitors=capacitors,
        runs=relative(runs),
        libraries=[relative(Path(LIBRARIES) / f"{liberty.library_name(corner)}.lib") for corner in corners.values()],
    )

    # simulate
    work = tasks(cell, netlist_path, front, corners, runs)
    print(f"datasheet: {len(work)} ngspice runs for {cell} at {', '.join(corners)}", flush=True)
    results = datasheet.run_all(work)

    # check
    figures = tables(results, corners)
    checks = second_look(figures, results, parts, liberty_checks(cell, figures, corners, LIBRARIES))
    print("second look:")
    for line in datasheet.second_look_lines(checks):
        print("  " + line)
    for name in corners:
        print(f"  PAD capacitance parts at {name}: "
              + ", ".join(f"{key} {value * 1e15:.2f} fF" for key, value in parts[name].items()))
    seen = swap_seen(checks)
    print(f"  an exchange of tPLH and tPHL would {'fail at ' + ', '.join(seen) if seen else 'pass unseen'}")
    failed = [check for check in checks if not check["passed"]]
    if failed:
        names = ", ".join(f"{check['figure']} at {check['corner']}" for check in failed)
        raise DatasheetError(f"second look failed for {names}")

    # write
    text = render(cell, figures, checks, parts, corners, run)
    picture = plot(cell, figures)
    output.mkdir(parents=True, exist_ok=True)
    write_atomic(svg, picture)
    write_atomic(rst, text)
    return figures, checks
