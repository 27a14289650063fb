"""Delay tables of Liberty files"""

import math
import re
from functools import lru_cache
from pathlib import Path

from . import liberty
from .liberty import LibertyError

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# ns and pF per named unit
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}

# result keys and the tables behind them
EDGES = {"tplh": "cell_rise", "tphl": "cell_fall"}

# A value at a table edge is let through with this relative slack, because the unit conversion
# can move an edge point by a rounding error.
SLACK = 1e-9


class LibertyReadError(RuntimeError):
    pass


@lru_cache(maxsize=8)
def parsed(name, modified, size):
    try:
        return liberty.parse(Path(name).read_text())
    except LibertyError as error:
        raise LibertyReadError(f"{name}: unreadable Liberty ({error})") from None


def library(path):
    """The parsed file, parsed again only after it changes"""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"no Liberty file {path}")
    status = path.stat()
    return parsed(str(path.resolve()), status.st_mtime_ns, status.st_size)


def units(top, path):
    """ns per time unit and pF per capacitance unit of the file"""
    attributes = top[2]
    text = str(attributes.get("time_unit", "")).strip().lower()
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", text)
    if not match:
        raise LibertyReadError(f"{path}: time_unit '{text}' is not read (1ps, 1ns or the like expected)")
    time = float(match.group(1)) * TIME_UNITS[match.group(2)]

    given = attributes.get("capacitive_load_unit")
    arguments = given[-1] if isinstance(given, list) and given else []
    if len(arguments) != 2 or arguments[1].lower() not in CAPACITANCE_UNITS:
        raise LibertyReadError(f"{path}: capacitive_load_unit {arguments} is not read (1, pf or 1, ff expected)")
    try:
        load = float(arguments[0]) * CAPACITANCE_UNITS[arguments[1].lower()]
    except ValueError:
        raise LibertyReadError(f"{path}: capacitive_load_unit {arguments} is not read") from None
    return time, load


def numbers(strings, where):
    found = []
    for text in strings:
        for field in text.split(","):
            try:
                value = float(field)
            except ValueError:
                raise LibertyReadError(f"{where}: '{field.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise LibertyReadError(f"{where}: '{field.strip()}' is not a finite number")
            found.append(value)
    return found


def arc(top, path, cell, pin, related):
    """The combinational timing group from related to pin"""
    cells = liberty.children(top, "cell", cell)
    if not cells:
        raise LibertyReadError(f"{path}: no cell {cell}")
    pins = liberty.children(cells[0], "pin", pin)
    if not pins:
        raise LibertyReadError(f"{path}: cell {cell} has no pin {pin}")

    # keep the arcs from related, by timing type
    kinds = {}
    for timing in liberty.children(pins[0], "timing"):
        if related in str(timing[2].get("related_pin", "")).split():
            kinds.setdefault(timing[2].get("timing_type", "combinational"), []).append(timing)

    found = kinds.get("combinational", [])
    if not found:
        others = f" (only {', '.join(sorted(kinds))})" if kinds else ""
        raise LibertyReadError(f"{path}: {cell} has no combinational arc from {related} to {pin}{others}")
    if len(found) > 1:
        raise LibertyReadError(f"{path}: {cell} has {len(found)} combinational arcs from {related} to {pin}, "
                               "so the one to read is not known")
    return found[0]


def table(group, template, time, load, where):
    """A delay table as (slews in ns, loads in pF, rows by slew of delays in ns)"""
    # name the axes by the template's variables
    axes = []
    for number in (1, 2):
        variable = template.get(f"variable_{number}")
        if variable in SLEW_VARIABLES:
            axes.append("slew")
        elif variable in LOAD_VARIABLES:
            axes.append("load")
        else:
            raise LibertyReadError(f"{where}: template variable_{number} '{variable}' is neither an input "
                                   "transition nor an output load")
    if sorted(axes) != ["load", "slew"]:
        raise LibertyReadError(f"{where}: the template needs one input transition and one load axis, not {axes}")

    # take each index from the table, else from its template
    points = []
    for number in (1, 2):
        given = group[2].get(f"index_{number}") or template.get(f"index_{number}")
        if not given:
            raise LibertyReadError(f"{where}: no index_{number} in the table or its template")
        values = numbers(given[-1], f"{where} index_{number}")
        if len(values) < 2 or any(low >= high for low, high in zip(values, values[1:])):
            raise LibertyReadError(f"{where}: index_{number} {values} does not rise through two points or more")
        points.append(values)

    # read the values row by row
    if "values" not in group[2]:
        raise LibertyReadError(f"{where}: no values")
    rows = [numbers([row], f"{where} values") for row in group[2]["values"][-1]]
    count = sum(len(row) for row in rows)
    if len(rows) != len(points[0]) or any(len(row) != len(points[1]) for row in rows):
        raise LibertyReadError(f"{where}: {count} values in {len(rows)} rows, but index_1 and index_2 ask for "
                               f"{len(points[0])} rows of {len(points[1])}")

    # turn a load-first table to rows by slew
    if axes[0] == "load":
        rows = [list(column) for column in zip(*rows)]
        points.reverse()
    slews = [value * time for value in points[0]]
    loads = [value * load for value in points[1]]
    return slews, loads, [[value * time for value in row] for row in rows]


def tables(path, cell, pin, related):
    """cell_rise and cell_fall of the combinational arc, in ns and pF"""
    top = library(path)
    time, load = units(top, path)
    templates = {group[1]: group[2] for group in liberty.children(top, "lu_table_template")}
    timing = arc(top, path, cell, pin, related)

    found = {}
    for kind in EDGES.values():
        where = f"{path}: {kind} of {cell} {related} to {pin}"
        groups = liberty.children(timing, kind)
        if not groups:
            raise LibertyReadError(f"{path}: {cell} has no {kind} table from {related} to {pin}")
        if groups[0][1] not in templates:
            raise LibertyReadError(f"{where}: template '{groups[0][1]}' is not defined")
        found[kind] = table(groups[0], templates[groups[0][1]], time, load, where)
    return found


def table_range(path, cell, pin, related):
    """Load range in pF and slew range in ns that both delay tables of the arc cover"""
    found = tables(path, cell, pin, related).values()
    slews = (max(slews[0] for slews, _, _ in found), min(slews[-1] for slews, _, _ in found))
    loads = (max(loads[0] for _, loads, _ in found), min(loads[-1] for _, loads, _ in found))
    if slews[0] > slews[1] or loads[0] > loads[1]:
        raise LibertyReadError(f"{path}: the cell_rise and cell_fall tables of {cell} {related} to {pin} "
                               "share no slew and load")
    return {"load_pf": loads, "slew_ns": slews}


def inside(value, points, name, unit, where):
    low, high = points[0], points[-1]
    slack = SLACK * max(abs(low), abs(high))
    if not low - slack <= value <= high + slack:
        raise LibertyReadError(f"{where}: {name} {value:g} {unit} lies outside the table's {low:g} to {high:g} "
                               f"{unit}, and tables are not extrapolated")
    return min(max(value, low), high)


def delays(path, cell, pin, related, slew_ns, load_pf):
    """tPLH from cell_rise and tPHL from cell_fall in ns, interpolated at the slew and load"""
    found = tables(path, cell, pin, related)
    result = {}
    for edge, kind in EDGES.items():
        slews, loads, rows = found[kind]
        where = f"{path}: {kind} of {cell} {related} to {pin}"
        slew = inside(slew_ns, slews, "slew", "ns", where)
        load = inside(load_pf, loads, "load", "pF", where)
        result[edge] = liberty.interpolate(slews, loads, rows, slew, load)
    return result
