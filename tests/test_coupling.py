"""Shifter coupling check on extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

from adbank import coupling
from adbank.coupling import CouplingError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "coupled_out_std.spice"
CELL = "adbank_out_std"


def variant(tmp_path, extra="", drop=()):
    """The stand-in with lines added before .ends and lines starting with the given names left out"""
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith(tuple(drop))]
    end = lines.index(f".ends {CELL}") if f".ends {CELL}" in lines else len(lines)
    lines[end:end] = extra.splitlines()
    path = tmp_path / f"{CELL}.spice"
    path.write_text("\n".join(lines) + "\n")
    return tmp_path


def femto(path):
    nets, pairs = coupling.capacitors(path, CELL)
    return {net: round(value * 1e15, 6) for net, (value, _) in coupling.opposite(CELL, nets, pairs).items()}


def run(folder):
    return subprocess.run([sys.executable, "-m", "adbank.coupling", CELL, "--netlists", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_pieces_of_a_net_add_and_only_opposite_nets_count():
    print("opposite-sense sums of the stand-in, worked by hand from its capacitors")
    # ul: 1.2 + 0.7 to uh, 1.0 to dh, 0.5 to pu1; the 11 fF to dl and 5 fF to IOVSS do not count
    assert femto(CASE) == {"ul": 3.4, "uh": 1.9, "dl": 2.0, "dh": 1.0}


@pytest.mark.parametrize("added, code", [("0.59f", 0), ("0.61f", 1)])
def test_a_net_just_past_the_limit_fails(tmp_path, added, code):
    print(f"ul at 3.4 fF plus {added} to ab, which rises as ul falls")
    folder = variant(tmp_path, f"Cx ul__a_1t1 ab {added}")
    result = run(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == code
    assert ("past 4 fF: adbank_out_std ul" in result.stderr) == (code == 1)


# ul reads 3.4 fF, and each capacitor added reaches one shifter net only, past ul
@pytest.mark.parametrize("extra, expected", [("", "ul"), ("Cx uh__a_2t0 gn 2.0f", "uh"),
                                             ("Cx dl__a_3t0 PAD 1.5f", "dl"), ("Cx dh__a_4t0 gp 3.0f", "dh")])
def test_largest_net_in_either_order(tmp_path, extra, expected):
    print(f"largest net with '{extra}' added")
    folder = variant(tmp_path, extra)
    nets, pairs = coupling.capacitors(folder / f"{CELL}.spice", CELL)
    assert coupling.largest(coupling.opposite(CELL, nets, pairs)) == expected


def test_largest_tie_goes_to_the_first_net():
    worst = {"ul": (2e-15, "A rises"), "uh": (3e-15, "A rises"), "dl": (3e-15, "A rises"), "dh": (1e-15, "A rises")}
    assert coupling.largest(worst) == "uh"


@pytest.mark.parametrize("order", [("quiet", "busy"), ("busy", "quiet")])
def test_worst_event_in_either_order(order):
    print(f"events in the order {order}")
    tables = {
        "quiet": dict(rise=["uh", "dh"], fall=["ul", "dl"]),
        "busy": dict(rise=["uh", "dh", "pu1"], fall=["ul", "dl", "gn"]),
    }
    events = {CELL: {name: tables[name] for name in order}}
    nets, pairs = coupling.capacitors(CASE, CELL)
    worst = coupling.opposite(CELL, nets, pairs, events)
    assert worst["ul"] == (pytest.approx(3.4e-15, abs=0), "busy")
    assert worst["uh"][0] == pytest.approx(1.9e-15, abs=0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="no netlist"):
        coupling.capacitors(tmp_path / "none.spice", CELL)
    result = run(tmp_path)
    assert result.returncode == 2
    assert "no netlist" in result.stderr


@pytest.mark.parametrize("line", ["Cx ul__a_1t0 uh__a_2t0 1.2e-15x", "Cx ul__a_1t0 uh__a_2t0 fF", "Cx ul__a_1t0 uh__a_2t0"])
def test_garbled_capacitor_fails(tmp_path, line):
    print(f"garbled line {line!r}")
    folder = variant(tmp_path, line)
    with pytest.raises(CouplingError):
        coupling.capacitors(folder / f"{CELL}.spice", CELL)
    assert run(folder).returncode == 2


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(CASE.read_text().replace(f".subckt {CELL}", ".subckt other").replace(f".ends {CELL}", ".ends other"))
    with pytest.raises(CouplingError, match="no complete .subckt"):
        coupling.capacitors(path, CELL)


def test_cut_off_netlist_fails(tmp_path):
    folder = variant(tmp_path, drop=(".ends",))
    with pytest.raises(CouplingError, match="no complete .subckt"):
        coupling.capacitors(folder / f"{CELL}.spice", CELL)


def test_net_of_the_event_table_missing_fails(tmp_path):
    print("gn renamed away: its coupling would read as zero")
    folder = variant(tmp_path, drop=("X9", "X10"))
    nets, pairs = coupling.capacitors(folder / f"{CELL}.spice", CELL)
    with pytest.raises(CouplingError, match="gn"):
        coupling.opposite(CELL, nets, pairs)


def test_cell_without_an_event_table_fails():
    nets, pairs = coupling.capacitors(CASE, CELL)
    with pytest.raises(CouplingError, match="no event table"):
        coupling.opposite("adbank_in", nets, pairs)


def test_every_driver_has_its_shifter_nets_in_each_event_table():
    for cell, events in coupling.EVENTS.items():
        moved = {net for event in events.values() for names in event.values() for net in names}
        assert set(coupling.SHIFTER_NETS) <= moved, cell
        for name, event in events.items():
            assert not set(event["rise"]) & set(event["fall"]), f"{cell}, {name}"
