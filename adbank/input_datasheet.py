"""Input buffer datasheet"""

import ast
import io
import operator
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

EPSILON_ZERO = 8.8541878128e-12
EPSILON_OXIDE = 3.9 * EPSILON_ZERO

# clamps and their rails
RAILS = {"nmos": "IOVSS", "pmos": "IOVDD"}
PARAMETERS = "sg13g2_moshv_parm.lib"
SUBCIRCUITS = "sg13g2_moshv_mod.lib"
PROCESS_FACTORS = "cornerMOShv.lib"
JUNCTION_PARTS = ("bot", "sti", "gat")
NARROWEST = 0.34e-6

# The kit's PSP instances run with swjuncap=3, where pd is the whole junction perimeter and the
# model itself takes w of it as the gate edge. The hand calculation follows that rule only.
PERIMETER_RULE = 3

NETS = dict(PAD="pad", Y="y", IOVDD="iovdd", IOVSS="0", VDD="vdd", VSS="0")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def number(text):
    """A SPICE number with an optional scale suffix and nothing after it"""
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
    try:
        return spice.subckt_fields(path.read_text(), cell)
    except spice.SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None


def split_instance(fields):
    """Name, nodes, model and parameters of an instance line"""
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise DatasheetError(f"unreadable instance: {' '.join(fields)}")
    given = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return fields[0], positional[:-1], positional[-1], given


def front_end(schematic_path, cell):
    """PAD resistor, clamps and first inverter of the schematic"""
    resistors, devices = [], []
    for fields in subckt_lines(schematic_path, cell):
        if not fields[0].lower().startswith("x"):
            continue
        name, nodes, model, given = split_instance(fields)
        entry = dict(name=name, nodes=nodes, model=model, given=given,
                     params=" ".join(field for field in fields[1:] if "=" in field))
        if model == "rppd" and "PAD" in nodes[:2]:
            resistors.append(entry)
        elif model.endswith(("_nmos", "_pmos")):
            devices.append(entry)
    if len(resistors) != 1:
        raise DatasheetError(f"{schematic_path}: {len(resistors)} rppd resistors on PAD in {cell}, not one")
    resistor = resistors[0]
    inner = [node for node in resistor["nodes"][:2] if node != "PAD"][0]

    # clamps on the inner node
    clamps = find_clamps(devices, inner, f"{schematic_path}: {cell}")

    # first inverter, the devices gated by the inner node
    gated = [device for device in devices if device["nodes"][1] == inner]
    first = {kind: [device for device in gated if device["model"].endswith(f"_{kind}")] for kind in ("nmos", "pmos")}
    for kind, listed in first.items():
        if len(listed) != 1:
            raise DatasheetError(f"{schematic_path}: {len(listed)} {kind} devices gated by {inner}, not one")
    output = first["nmos"][0]["nodes"][0]
    if first["pmos"][0]["nodes"][0] != output:
        raise DatasheetError(f"{schematic_path}: the first inverter's drains are on two nets")
    return dict(inner=inner, output=output, resistor=resistor, clamps=clamps, nmos=first["nmos"][0],
                pmos=first["pmos"][0])


def find_clamps(devices, inner, where):
    """Gate-off MOS clamps on the inner node by kind, each read for its junction on that node

    A device with a source or drain on the inner node and its gate elsewhere counts as a clamp, and
    must have its gate, other terminal and body on the rail of its kind."""
    found = {kind: [] for kind in RAILS}
    for device in devices:
        if len(device["nodes"]) != 4:
            raise DatasheetError(f"{where}: {device['name']} has {len(device['nodes'])} terminals, not four")
        drain, gate, source, body = device["nodes"]
        if gate == inner or inner not in (drain, source):
            continue
        kind = device["model"][-4:]
        rail = RAILS[kind]
        outer = source if drain == inner else drain
        if not gate == outer == body == rail:
            raise DatasheetError(f"{where}: {device['name']} on {inner} is no gate-off clamp, with its gate on {gate}, "
                                 f"its other terminal on {outer} and its body on {body}, where a {kind} clamp has "
                                 f"all three on {rail}")
        found[kind].append(dict(device, kind=kind, rail=rail, side="drain" if drain == inner else "source",
                                **clamp_geometry(device, "drain" if drain == inner else "source")))
    for kind, listed in found.items():
        if not listed:
            raise DatasheetError(f"{where}: no {kind} clamp on {inner} with its gate, source and body on "
                                 f"{RAILS[kind]}")

        # A square holds the most area for its perimeter. The test is made on the sums because
        # extraction can split a shared drain between the lines of its fingers.
        area = sum(clamp["area"] * clamp["count"] for clamp in listed)
        perimeter = sum(clamp["perimeter"] * clamp["count"] for clamp in listed)
        names = ", ".join(clamp["name"] for clamp in listed)
        if area > (perimeter / 4) ** 2 * (1 + 1e-9):
            raise DatasheetError(f"{where}: {names} on {inner} give {area * 1e12:.6g} um2 of junction, more than "
                                 f"{perimeter * 1e6:.6g} um of perimeter can enclose")

        # A strip no narrower than the kit's shortest source or drain bounds the perimeter from
        # above, which catches a pd written without its unit.
        pieces = sum(clamp["count"] for clamp in listed)
        longest = 2 * (area / NARROWEST + pieces * NARROWEST)
        if perimeter > longest * (1 + 1e-9):
            raise DatasheetError(f"{where}: {names} on {inner} give {perimeter * 1e6:.6g} um of perimeter, more than "
                                 f"{area * 1e12:.6g} um2 of junction can have at {NARROWEST * 1e6:g} um wide")
    return found


def clamp_geometry(device, side):
    """Width, fingers, multiplier and the junction area and perimeter on the inner node, in SI units"""
    area_key, perimeter_key = ("ad", "pd") if side == "drain" else ("as", "ps")
    values = {}
    for key, default in (("w", None), ("ng", "1"), ("m", "1"), ("as", None), (area_key, None),
                         (perimeter_key, None)):
        text = device["given"].get(key, default)
        if text is None and key == "as":
            raise DatasheetError(f"{device['name']} has no as, and without it the kit puts its own ad and pd in "
                                 "place of the given ones")
        if text is None:
            raise DatasheetError(f"{device['name']} has no {key}")
        try:
            values[key] = number(text)
        except DatasheetError:
            raise DatasheetError(f"{device['name']}: {key}={text} is not a number") from None
        if not values[key] > 0:
            raise DatasheetError(f"{device['name']}: {key}={text} is not positive")
    if values["ng"] != round(values["ng"]):
        raise DatasheetError(f"{device['name']}: ng={device['given']['ng']} is not a whole number of fingers")
    return dict(width=values["w"], fingers=round(values["ng"]), count=values["m"], area=values[area_key],
                perimeter=values[perimeter_key])


def netlist_clamps(netlist_path, cell, inner):
    """The clamps of an extracted netlist, found as in the schematic"""
    devices = []
    for fields in subckt_lines(netlist_path, cell):
        if not fields[0].lower().startswith("x"):
            continue
        name, nodes, model, given = split_instance(fields)
        if model.endswith(("_nmos", "_pmos")):
            devices.append(dict(name=name, nodes=[datasheet.base(node) for node in nodes], model=model, given=given,
                                params=" ".join(field for field in fields[1:] if "=" in field)))
    return find_clamps(devices, inner, f"{netlist_path}: {cell}")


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
    parts = [front["resistor"], *front["clamps"]["nmos"], *front["clamps"]["pmos"], front["nmos"], front["pmos"]]
    return ", ".join(f"{part['name']} {part['model']} {part['params']}" for part in parts)


# kit parameters

def kit_text(name):
    path = spice.models_dir() / "models" / name
    if not path.is_file():
        raise DatasheetError(f"no kit model file {path}")
    return path.read_text()


def assignments(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s)]+)", text)}


def expression(text, names):
    """Value of a parameter expression of the kit: numbers, names, + - * / and parentheses"""
    binary = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
    unary = {ast.USub: operator.neg, ast.UAdd: operator.pos}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise DatasheetError(f"the kit's expression {text} names {node.id}, which has no value here")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in binary:
            return binary[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in unary:
            return unary[type(node.op)](value(node.operand))
        raise DatasheetError(f"the kit's expression {text} is beyond this reader")

    try:
        tree = ast.parse(text.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise DatasheetError(f"the kit's expression {text} does not parse") from None
    return value(tree.body)


def section_parameters(name, section_name):
    """The .param values of one .lib section of a kit corner file"""
    section = re.search(rf"^\.lib\s+{section_name}\s*$(.*?)^\.endl", kit_text(name),
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not section:
        raise DatasheetError(f"the kit's {name} has no section {section_name}")
    return {key.lower(): float(value)
            for key, value in re.findall(r"\.param\s+(\w+)\s*=\s*([-+\d.eE]+)", section.group(1))}


def process_factors(process):
    """The .param values of one process section of the kit's hv corner file"""
    return section_parameters(PROCESS_FACTORS, f"mos_{process}")


def instance_defaults(model):
    """Parameters of the kit's subcircuit of an hv device, with their default values"""
    match = re.search(rf"^\.subckt\s+{model}\s[^\n]*\n((?:\+[^\n]*\n)*)", kit_text(SUBCIRCUITS),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DatasheetError(f"the kit's {SUBCIRCUITS} has no subcircuit {model}")
    return assignments(match.group(1).replace("+", " "))


def device_parameters(device, process):
    """The kit's PSP parameters of an hv device instance at a process corner, as a function of their names"""
    kit_model = device["model"].replace("sg13_", "sg13g2_", 1) + "_psp"
    match = re.search(rf"^\.model\s+{kit_model}\s+\w+(.*?)(?=^\.model|^\.endl|\Z)", kit_text(PARAMETERS),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the kit's {PARAMETERS} has no model {kit_model}")
    raw = assignments(match.group(1))

    # the instance's own values where it gives them, then the subcircuit's defaults and the corner's factors
    names = process_factors(process)
    for key, text in instance_defaults(device["model"]).items():
        text = device["given"].get(key, text)
        try:
            names[key] = number(text)
        except DatasheetError:
            raise DatasheetError(f"{device['name']}: {key}={text} is not a number") from None

    def parameter(key):
        if key not in raw:
            raise DatasheetError(f"the kit's {kit_model} has no {key}")
        return expression(raw[key], names)
    return parameter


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


def sheet_resistance(corner):
    """rppd sheet resistance of the corner's resistor section of the kit, in ohm per square"""
    section_name = spice.RES.get(corner["res"])
    if section_name is None:
        raise DatasheetError(f"the kit's cornerRES.lib has no section for res {corner['res']}")
    parameters = section_parameters("cornerRES.lib", section_name)
    if "rsh_rppd" not in parameters:
        raise DatasheetError(f"the kit's section {section_name} has no rsh_rppd")
    return parameters["rsh_rppd"]


def oxide(model, process):
    """Gate oxide thickness of an hv or lv device at a process corner, in m"""
    kind = re.fullmatch(r"sg13_(hv|lv)_[np]mos", model)
    if not kind:
        raise DatasheetError(f"no gate oxide known for {model}")
    kit_model = model.replace("sg13_", "sg13g2_", 1) + "_psp"
    match = re.search(rf"^\.model\s+{kit_model}\s.*?\btoxo\s*=\s*'([-+\d.eE]+)\s*\*\s*(\w+)'",
                      kit_text(f"sg13g2_mos{kind.group(1)}_parm.lib"), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the kit has no toxo for {kit_model}")
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", kit_text(f"cornerMOS{kind.group(1)}.lib"),
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    factor = section and re.search(rf"\.param\s+{match.group(2)}\s*=\s*([-+\d.eE]+)", section.group(1))
    if not factor:
        raise DatasheetError(f"the kit's section mos_{process} has no {match.group(2)}")
    return float(match.group(1)) * float(factor.group(1))


# hand calculation of the PAD capacitance

def junction_charge(capacitance, built_in, grading, bias):
    """Depletion charge of a unit of junction from 0 V to a reverse bias, in C"""
    return capacitance * built_in / (1 - grading) * ((1 + bias / built_in) ** (1 - grading) - 1)


def edges(clamp):
    """Gate edge and STI edge of a clamp's junction on the inner node, in m

    With the kit's perimeter rule the model takes the gate edge as w, one edge of w/ng on each of
    its ng fingers, and the STI edge as the rest of the perimeter."""
    gate, sti = clamp["width"], clamp["perimeter"] - clamp["width"]
    if sti < 0:
        key = "pd" if clamp["side"] == "drain" else "ps"
        raise DatasheetError(f"{clamp['name']}: {key} of {clamp['perimeter'] * 1e6:g} um is shorter than its gate "
                             f"edge of {gate * 1e6:g} um")
    return gate, sti


def clamp_capacitance(clamp, process, swing):
    """Junction and gate overlap of one clamp on the inner node, each its mean capacitance over a full swing"""
    kit = device_parameters(clamp, process)
    if kit("swjuncap") != PERIMETER_RULE:
        raise DatasheetError(f"{clamp['model']}: the kit sets swjuncap={kit('swjuncap'):g}, and the hand calculation "
                             f"follows swjuncap={PERIMETER_RULE} only")
    gate, sti = edges(clamp)
    charge = sum(extent * junction_charge(kit(f"cjor{part}"), kit(f"vbir{part}"), kit(f"p{part}"), swing)
                 for part, extent in zip(JUNCTION_PARTS, (clamp["area"], sti, gate)))
    overlap = EPSILON_ZERO * kit("epsroxo") / kit("toxovo") * kit("lov") * clamp["width"]
    return dict(junction=clamp["count"] * charge / swing, overlap=clamp["count"] * overlap)


def reference_temperature(clamp):
    """Temperature in C at which the kit's junction parameters hold"""
    return device_parameters(clamp, "tt")("trj")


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


def pre_layout(clamp):
    """The instance's pre_layout, or the default of the kit's subcircuit"""
    text = clamp["given"].get("pre_layout", instance_defaults(clamp["model"]).get("pre_layout"))
    if text is None:
        raise DatasheetError(f"the kit's {clamp['model']} has no pre_layout")
    return number(text)


def clamp_rows(front, drawn, corners):
    """Each clamp line of the schematic and of the netlist with its junction on the inner node, its pre_layout and
    its overlap at each corner"""
    rows = []
    for origin, clamps in (("schematic", front["clamps"]), ("netlist", drawn)):
        for clamp in (*clamps["nmos"], *clamps["pmos"]):
            gate, sti = edges(clamp)
            overlaps = [clamp_capacitance(clamp, corner["process"], corner["vddio"])["overlap"]
                        for corner in corners.values()]
            rows.append((clamp["name"], origin, f"{clamp['area'] * 1e12:.4g}", f"{clamp['perimeter'] * 1e6:.4g}",
                         f"{gate * 1e6:.4g}", f"{sti * 1e6:.4g}", f"{pre_layout(clamp):g}",
                         *(f"{overlap * 1e15:.2f}" for overlap in overlaps)))
    return rows


def capacitance_parts(front, corner, wired):
    """The parts of the PAD capacitance as a hand calculation, in F"""
    swing = corner["vddio"]
    parts = {}
    for kind, clamps in front["clamps"].items():
        found = [clamp_capacitance(clamp, corner["process"], swing) for clamp in clamps]
        for key in ("junction", "overlap"):
            parts[f"{kind}_{key}"] = sum(entry[key] for entry in found)
    parts.update(
        rppd=resistor_capacitance(front["resistor"]),
        gates=sum(gate_capacitance(front[kind], corner["process"]) for kind in ("nmos", "pmos")),
        wiring=wired,
    )
    return parts


# decks

def bench_lines(netlist_path, corner):
    return [
        spice.header(corner),
        f".include {netlist_path}",
        "vvdd vdd 0 {vdd}",
        "vio iovdd 0 {vddio}",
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
    lines += [".control", f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}"]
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


def intro(cell, front, corner):
    """The opening paragraph, with the resistor and the first inverter's ratio read from the schematic"""
    resistor = front["resistor"]
    width, length = size(resistor, "w"), size(resistor, "l")
    squares = length / width
    sheet = sheet_resistance(corner)
    ratio = size(front["nmos"], "w") / size(front["pmos"], "w")
    return (
        f"{cell} is the input slice of adbank. Y follows PAD. PAD swings between IOVSS and IOVDD, and Y is a core-side "
        f"output that swings between VSS and VDD. PAD passes through an rppd resistor of {width * 1e6:g} um by "
        f"{length * 1e6:g} um, {squares:.3g} squares at {sheet:g} ohm per square at {corner['name']} "
        f"({squares * sheet:.0f} ohm in its body, before the contacts), to an inner node with two "
        "gate-off hv MOS clamps, an NMOS with its gate, source and body on IOVSS and a PMOS with its gate, source and "
        "body on IOVDD, whose drain junctions clamp the node to the rails. A ratioed hv inverter with an n/p width "
        f"ratio of {ratio:.3g} and a second hv inverter follow on IOVDD, then an hv inverter on VDD brings the signal "
        "down to the core supply, and an lv inverter drives Y."
    )


def gate_share(parts):
    """Half the gate estimate as a share of the sum, the largest over the corners"""
    return max(parts[name]["gates"] / 2 / sum(parts[name].values()) for name in parts)


def render(cell, front, figures, checks, parts, corners, run):
    names = list(corners)
    title = f"{cell} datasheet"
    seen = swap_seen(checks)
    apart = datasheet.separations(checks)
    part_titles = (
        ("nmos_junction", "NMOS clamp junction, mean over the swing"),
        ("nmos_overlap", "NMOS clamp gate-drain overlap"),
        ("pmos_junction", "PMOS clamp junction, mean over the swing"),
        ("pmos_overlap", "PMOS clamp gate-drain overlap"),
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
        intro(cell, front, corners[names[0]]),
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
        "Every figure comes from ngspice on the extracted netlist with RC parasitics, at these corners.",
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
        f"the {SWEEP_STEP * 1e3:g} mV steps of the sweeps and still fails a factor of 2.",
        "",
        "The PAD capacitance is compared with a sum of parts taken from the kit's model parameters. Each clamp "
        "contributes the depletion charge of its junction on the inner node over the swing, divided by the swing. "
        "The charge is the sum of the bottom, STI-edge and gate-edge terms of the kit's JUNCAP2 parameters (cjorbot, "
        "vbirbot and pbot, and the same for sti and gat), with the corner's factors on cjorbot, cjorsti and cjorgat, "
        f"at their reference temperature of {run['reference_c']:g} C (trj). The kit's hv devices set swjuncap=3, "
        "where pd is the whole junction perimeter and the model takes w of it as the gate edge, one edge of w/ng on "
        "each finger, so the STI edge is pd minus w. Each clamp of the schematic has one drain between two fingers, "
        "with a gate edge on each long side and an STI edge at each end. Extraction writes one line for each "
        "finger, with half of the shared drain each, and may put the inner node on the source (as and ps).",
        "",
        "Each clamp also contributes its gate-drain overlap, the oxide capacitance of lov by w with toxovo and its "
        "corner factor. The hand calculation takes the clamps of the schematic at their own pre_layout. Extraction "
        "writes pre_layout=0, with which the kit shortens lov and drops the outer fringe term (cfrw), so the "
        "extracted clamps have less overlap than the schematic's, as the table shows.",
        "",
        *csv_table(("Clamp", "From", "Area (um2)", "Perimeter (um)", "Gate edge (um)", "STI edge (um)", "pre_layout",
                    *(f"Overlap {name} (fF)" for name in names)), run["clamp_rows"]),
        "",
        "The rppd contributes the fixed capacitance of its model "
        "at both ends. The gates of the first inverter are taken as Cox W L of both devices with the kit's hv oxide "
        "thickness (toxo), which leaves out the overlap and Miller charge. The extracted wiring capacitance from PAD "
        "and the inner node to other nets is added as extracted.",
        "",
        *csv_table(("Part", *(f"{name} (fF)" for name in names)), [
            *((part_title, *(f"{parts[name][key] * 1e15:.2f}" for name in names)) for key, part_title in part_titles),
            ("Sum", *(f"{sum(parts[name].values()) * 1e15:.2f}" for name in names)),
        ]),
        "",
        f"The two must agree within {CAPACITANCE_TOLERANCE * 100:g} %. The gate estimate may be off by half its "
        f"value, up to {gate_share(parts) * 100:.1f} % of the sum. The junction terms rise with temperature above "
        "their reference values, so at 125 C a clamp alone draws up to 4 % more than its hand figure. The overlap is "
        "taken at its full oxide capacitance, although the NMOS overlap depletes as its drain rises, and the outer "
        "fringe term of the NMOS (cfrw) is left out. At 25 C these differences nearly cancel, and each clamp alone "
        "draws within 1 % of its hand figure. The extracted clamps' smaller overlap lowers the simulated capacitance "
        "against the sum. "
        "The wiring to the first inverter's output is charged twice because that node swings against PAD. A factor "
        "of 2 in either direction fails.",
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
        f"must agree within {LIBERTY_TOLERANCE * 100:g} %, the tolerance of signoff's arcs check.",
        "",
        *datasheet.check_table(checks),
        "",
        "Run",
        "---",
        "",
        *csv_table(("Item", "Value"), [
            ("Command", f"python -m adbank.datasheet {' '.join(run['arguments'])}"),
            ("Corners", ", ".join(names)),
            ("Netlist", f"{run['netlist']}, this run's file sha256 {run['sha256'][:12]}"),
            ("Front end", f"{run['front']}, from {run['schematic']}"),
            ("Wiring", f"{run['capacitors']} extracted capacitors on PAD and {run['inner']}"),
            ("Kit parameters", f"the JUNCAP2 parameters, swjuncap, trj, lov, toxovo, epsroxo and toxo from {PARAMETERS} "
                               f"with their factors from {PROCESS_FACTORS} and pre_layout from {SUBCIRCUITS}, cax, "
                               "cpx and lhead of rppd from resistors_mod.lib"),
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
    drawn = netlist_clamps(netlist_path, cell, front["inner"])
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
        clamp_rows=clamp_rows(front, drawn, corners),
        reference_c=reference_temperature(front["clamps"]["nmos"][0]),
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
    text = render(cell, front, figures, checks, parts, corners, run)
    picture = plot(cell, figures)
    output.mkdir(parents=True, exist_ok=True)
    write_atomic(svg, picture)
    write_atomic(rst, text)
    return figures, checks
