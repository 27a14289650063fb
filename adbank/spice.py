"""ngspice runs at the library's corners"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "adbank.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")
TROUBLE = re.compile(r"(?i)\b(error|failed|fatal|timestep too small|singular matrix|abort)")

# res and cap corners by name in the limits file, then in the kit's library files
RES = {"typical": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP = {"typical": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class SpiceError(RuntimeError):
    pass


# a number as extraction writes it, with at most a scale suffix
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_fields(text, cell):
    """Fields of every line inside the cell's .subckt, which must end with .ends"""
    found = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and found is None and len(fields) > 1 and fields[1] == cell:
            found = []
        elif keyword == ".ends" and found is not None:
            return found
        elif found is not None:
            found.append(fields)
    raise SpiceError(f"no complete .subckt of {cell}")


def number(text):
    """A SPICE number with an optional scale suffix and nothing after it"""
    match = VALUE.match(text.strip())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def corners(limits=LIMITS):
    """The corners of the locked specification, by name"""
    limits = Path(limits)
    if not limits.is_file():
        raise SpiceError(f"no limits file: {limits}")
    table = tomllib.loads(limits.read_text())
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = dict(
                name=corner["name"],
                process=corner["process"],
                vdd=float(corner["vdd"]),
                vddio=float(corner["params"]["vddio"]),
                temp=float(corner["temp"]),
                res=corner.get("res", "typical"),
                cap=corner.get("cap", "typical"),
            )
        except KeyError as missing:
            raise SpiceError(f"{limits}: corner {corner.get('name', '?')} lacks {missing}")
    if not found:
        raise SpiceError(f"{limits}: no corners")
    return found


def models_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner):
    """Model and corner lines for one corner"""
    models = models_dir() / "models"
    process = corner["process"]
    try:
        res, cap, diode = RES[corner["res"]], CAP[corner["cap"]], DIODE[process]
    except KeyError as unknown:
        raise SpiceError(f"corner {corner['name']}: no model section for {unknown}")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerDIO.lib {diode}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g} vddio={corner['vddio']:g}",
    ])


def spiceinit():
    osdi = models_dir() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"missing model library {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"no extracted netlist {path}; run make extract first")
    return path


def parse(text, expected=()):
    """Figures printed as 'name = number'; every such line must be readable, and every expected name there"""
    figures = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
            continue
        named = NAMED.match(line)
        if named:
            raise SpiceError(f"unreadable value for {named.group(1)}: {line.strip()}")
    missing = [name for name in expected if name.lower() not in figures]
    if missing:
        raise SpiceError(f"no value printed for {', '.join(missing)}")
    return figures


def run(deck, folder, expected=()):
    """Run one deck in its own folder, one thread, and return its figures"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    check(log, folder / "run.log")
    return parse(log, expected)


def check(log, where):
    """Raise on the first line of a log that reports an error or a failed measure"""
    for line in log.splitlines():
        if TROUBLE.search(line) and not line.lstrip().startswith("*"):
            raise SpiceError(f"{where}: {line.strip()}")
