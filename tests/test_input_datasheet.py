"""Input buffer datasheet"""

import math
import os
from pathlib import Path

import pytest

from adbank import datasheet, input_datasheet as sheet, liberty, spice
from adbank.datasheet import DatasheetError
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "adbank_in"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
STUB = CASES / "stub_in.spice"
CHARGED = CASES / "charged_in.spice"

CORNERS = {
    "tt": dict(name="tt", process="tt", vdd=1.2, vddio=3.3, temp=25.0, res="typical", cap="typical"),
    "ss": dict(name="ss", process="ss", vdd=1.08, vddio=3.0, temp=125.0, res="wcs", cap="wcs"),
}
RATED = sheet.RATED_PF



def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, under which any two capacitances in F would agree"""
    return pytest.approx(expected, rel=rel, abs=abs)


def delays(name, load):
    """Made-up delays in ns that grow with load, tPHL 40 % above tPLH"""
    slow = 1.5 if name == "ss" else 1.0
    tplh = slow * (0.3 + 0.7 * load)
    return tplh, 1.4 * tplh


def made_up_results(corners=CORNERS):
    """Raw run results as the pool returns them, every second look in agreement"""
    results = {}
    for name, corner in corners.items():
        vdd, vddio = corner["vdd"], corner["vddio"]
        switch = 1.39 if name == "tt" else 1.32
        delay = {}
        for load in sheet.LOADS_PF:
            tag = sheet.label(load)
            tplh, tphl = delays(name, load)
            delay.update({f"tplh_{tag}": tplh * 1e-9, f"tphl_{tag}": tphl * 1e-9,
                          f"high_{tag}": vdd - 1e-5, f"low_{tag}": 1e-5})
        tplh, tphl = delays(name, RATED)
        results[name] = dict(
            thresholds=dict(vil_up=switch - 0.002, vil_down=switch - 0.001, vih_up=switch + 0.001,
                            vih_down=switch + 0.002, switch_up=switch, switch_down=switch),
            delay=delay,
            charge=dict(charge_rise=-70e-15 * vddio, charge_fall=69e-15 * vddio),
            inverter=dict(switch_alone=switch),
            second_rise=dict(input_at=2.08e-9, output_at=2.08e-9 + tplh * 1e-9),
            second_fall=dict(input_at=2.08e-9, output_at=2.08e-9 + tphl * 1e-9),
        )
    return results


def made_up_parts(corners=CORNERS):
    return {name: dict(nmos_junction=10.5e-15, nmos_overlap=4.5e-15, pmos_junction=9.5e-15, pmos_overlap=2.5e-15,
                       rppd=1e-15, gates=7e-15, wiring=35e-15) for name in corners}


def made_up_figures():
    results = made_up_results()
    return sheet.tables(results, CORNERS), results, made_up_parts()


def by_figure(checks, start, corner):
    found = [check for check in checks if check["figure"].startswith(start) and check["corner"] == corner]
    assert len(found) == 1
    return found[0]


def fake_ngspice(folder, text):
    """An ngspice on PATH that prints the given text and exits cleanly"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit 0\n")
    script.chmod(0o755)
    return folder


def extracted(folder, text=None):
    """A folder with the cell's netlist, unless text is given the schematic with 34 fF of wiring on PAD, so that
    the made-up charge of 70 fF meets the hand value"""
    if text is None:
        text = SCHEMATIC.read_text().replace(".ends adbank_in", "Cw0 IOVSS PAD 34f\n.ends adbank_in")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.spice").write_text(text)
    return folder


def made_up_libraries(folder, scale=1.0, swap=False):
    """Liberty files of adbank_in whose delays follow delays() exactly, times scale"""
    slews, loads = [0.05, 0.2, 0.5], [0.002, 0.01, 0.1, 0.25]
    folder.mkdir(parents=True, exist_ok=True)
    for name, corner in CORNERS.items():
        rise = [[scale * delays(name, load)[0] for load in loads] for _ in slews]
        fall = [[scale * delays(name, load)[1] for load in loads] for _ in slews]
        if swap:
            rise, fall = fall, rise
        slew = [[0.05 + load for load in loads] for _ in slews]
        result = dict(
            cell=CELL, corner=dict(corner), thresholds=dict(delay=0.5, slew_lower=0.2, slew_upper=0.8),
            slews_ns=slews, loads_pf=loads,
            pins=dict(PAD=dict(direction="input", power="IOVDD", ground="IOVSS", pad=True, capacitance_pf=0.07),
                      Y=dict(direction="output", power="VDD", ground="VSS", function="PAD", max_capacitance_pf=0.25)),
            arcs=[dict(related="PAD", pin="Y", sense="positive_unate", side={}, cell_rise=rise,
                       rise_transition=slew, cell_fall=fall, fall_transition=slew)],
        )
        liberty.write(folder / f"{liberty.library_name(corner)}.lib", liberty.library([result]))
    return folder


def liberty_checks(folder):
    figures, _, _ = made_up_figures()
    return sheet.liberty_checks(CELL, figures, CORNERS, folder)


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_liberty_tolerance_edges(tmp_path, scale, passes):
    print(f"Liberty delays {scale:g} times the sheet's")
    checks = liberty_checks(made_up_libraries(tmp_path, scale))
    assert len(checks) == 8
    assert all(check["passed"] == passes for check in checks)


def test_liberty_with_rise_and_fall_swapped_fails(tmp_path):
    print("Liberty with cell_rise and cell_fall exchanged")
    checks = liberty_checks(made_up_libraries(tmp_path, swap=True))
    assert not any(check["passed"] for check in checks)


def test_missing_liberty_fails(tmp_path):
    print("no Liberty file at ss")
    folder = made_up_libraries(tmp_path)
    (folder / f"{liberty.library_name(CORNERS['ss'])}.lib").unlink()
    with pytest.raises(DatasheetError, match="Liberty check at ss: no Liberty file"):
        liberty_checks(folder)


def test_garbled_liberty_fails(tmp_path):
    print("a Liberty file cut off in the middle")
    folder = made_up_libraries(tmp_path)
    path = folder / f"{liberty.library_name(CORNERS['tt'])}.lib"
    path.write_text(path.read_text()[:2000])
    with pytest.raises(DatasheetError, match="Liberty check at tt"):
        liberty_checks(folder)


def test_liberty_without_the_cell_fails(tmp_path):
    print("a Liberty file of another cell")
    folder = made_up_libraries(tmp_path)
    path = folder / f"{liberty.library_name(CORNERS['tt'])}.lib"
    path.write_text(path.read_text().replace("cell (adbank_in)", "cell (adbank_other)"))
    with pytest.raises(DatasheetError, match="no cell adbank_in"):
        liberty_checks(folder)


def test_made_up_runs_pass_every_check():
    print("made-up figures that agree with every second look")
    figures, results, parts = made_up_figures()
    checks = sheet.second_look(figures, results, parts)
    assert len(checks) == 8 and all(check["passed"] for check in checks)


# second look, switching point

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_switch_tolerance_edges(sign, margin, passes):
    print(f"switching point off the inverter alone by {sign * (sheet.SWITCH_TOLERANCE + margin):+.6f}")
    figures, results, parts = made_up_figures()
    reference = results["ss"]["inverter"]["switch_alone"]
    figures["ss"]["switch"] = reference * (1 + sign * (sheet.SWITCH_TOLERANCE + margin))
    assert by_figure(sheet.second_look(figures, results, parts), "Switching", "ss")["passed"] is passes


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_switch_off_by_two_fails(factor):
    print(f"switching point of the inverter alone scaled by {factor}")
    figures, results, parts = made_up_figures()
    results["tt"]["inverter"]["switch_alone"] *= factor
    assert not by_figure(sheet.second_look(figures, results, parts), "Switching", "tt")["passed"]


@pytest.mark.parametrize("up, down", [(1.30, 1.40), (1.40, 1.30)])
def test_switching_point_is_the_mean_of_both_sweeps(up, down):
    print(f"switching point from sweeps at {up} and {down} V")
    results = made_up_results()
    results["tt"]["thresholds"].update(switch_up=up, switch_down=down)
    assert sheet.tables(results, CORNERS)["tt"]["switch"] == approx(1.35)


# second look, PAD capacitance

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_capacitance_tolerance_edges(sign, margin, passes):
    print(f"PAD capacitance off its hand value by {sign * (sheet.CAPACITANCE_TOLERANCE + margin):+.6f}")
    figures, results, parts = made_up_figures()
    reference = sum(parts["tt"].values())
    figures["tt"]["capacitance"] = reference * (1 + sign * (sheet.CAPACITANCE_TOLERANCE + margin))
    assert by_figure(sheet.second_look(figures, results, parts), "PAD capacitance", "tt")["passed"] is passes


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_capacitance_off_by_two_fails(factor):
    print(f"charge of both PAD edges scaled by {factor}")
    results = made_up_results()
    for key in ("charge_rise", "charge_fall"):
        results["ss"]["charge"][key] *= factor
    checks = sheet.second_look(sheet.tables(results, CORNERS), results, made_up_parts())
    assert not by_figure(checks, "PAD capacitance", "ss")["passed"]


@pytest.mark.parametrize("rise, fall", [(-70e-15, 60e-15), (-60e-15, 70e-15)])
def test_capacitance_takes_the_larger_edge(rise, fall):
    print(f"charges of {rise:g} C rising and {fall:g} C falling over 1 V")
    found = dict(charge_rise=rise, charge_fall=fall)
    assert sheet.capacitance(found, 1.0) == approx(70e-15)
    assert sheet.capacitance(found, 2.0) == approx(35e-15)


def test_capacitance_without_swing_fails():
    print("PAD capacitance over a swing of 0 V")
    with pytest.raises(DatasheetError, match="swing"):
        sheet.capacitance(dict(charge_rise=1e-15, charge_fall=1e-15), 0.0)


def test_capacitance_with_an_unusable_hand_value_fails():
    print("hand value of zero")
    figures, results, parts = made_up_figures()
    parts["tt"] = {key: 0.0 for key in parts["tt"]}
    with pytest.raises(DatasheetError, match="not usable"):
        sheet.second_look(figures, results, parts)


# second look, delays

@pytest.mark.parametrize("key, edge, title", [("tplh", "rise", "tPLH"), ("tphl", "fall", "tPHL")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_delay_tolerance_edges(key, edge, title, sign, margin, passes):
    print(f"{title} at {RATED} pF off its single-edge run by {sign * (sheet.DELAY_TOLERANCE + margin):+.6f}")
    figures, results, parts = made_up_figures()
    run = results["tt"][f"second_{edge}"]
    reference = (run["output_at"] - run["input_at"]) * 1e9
    figures["tt"]["delay"][RATED][key] = reference * (1 + sign * (sheet.DELAY_TOLERANCE + margin))
    assert by_figure(sheet.second_look(figures, results, parts), title, "tt")["passed"] is passes


@pytest.mark.parametrize("key, title", [("tplh", "tPLH"), ("tphl", "tPHL")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_delay_off_by_two_fails(key, title, factor):
    print(f"{title} at {RATED} pF scaled by {factor}")
    figures, results, parts = made_up_figures()
    figures["ss"]["delay"][RATED][key] *= factor
    assert not by_figure(sheet.second_look(figures, results, parts), title, "ss")["passed"]


def test_swapped_edges_fail():
    print("tPLH and tPHL exchanged in the delay run")
    results = made_up_results()
    for name in CORNERS:
        delay = results[name]["delay"]
        for load in sheet.LOADS_PF:
            tag = sheet.label(load)
            delay[f"tplh_{tag}"], delay[f"tphl_{tag}"] = delay[f"tphl_{tag}"], delay[f"tplh_{tag}"]
    checks = sheet.second_look(sheet.tables(results, CORNERS), results, made_up_parts())
    for name in CORNERS:
        assert not by_figure(checks, "tPLH", name)["passed"]
        assert not by_figure(checks, "tPHL", name)["passed"]
    assert sheet.swap_seen(sheet.second_look(*made_up_figures())) == ["tt", "ss"]


def test_swap_unseen_when_edges_are_close():
    print("tPLH and tPHL 0.5 % apart")
    figures, results, parts = made_up_figures()
    for name in CORNERS:
        rise = results[name]["second_rise"]
        tplh = (rise["output_at"] - rise["input_at"]) * 1e9
        results[name]["second_fall"]["output_at"] = rise["input_at"] + 1.005 * tplh * 1e-9
        figures[name]["delay"][RATED].update(tplh=tplh, tphl=1.005 * tplh)
    checks = sheet.second_look(figures, results, parts)
    assert all(check["passed"] for check in checks)
    assert sheet.swap_seen(checks) == []


# worst values

@pytest.mark.parametrize("up, down", [(1.30, 1.35), (1.35, 1.30)])
def test_vil_is_the_lower_sweep(up, down):
    print(f"VIL of {up} V up and {down} V down")
    found = dict(vil_up=up, vil_down=down, vih_up=2.0, vih_down=2.0, switch_up=1.5, switch_down=1.5)
    assert sheet.levels(found)["vil"] == 1.30


@pytest.mark.parametrize("up, down", [(1.40, 1.45), (1.45, 1.40)])
def test_vih_is_the_higher_sweep(up, down):
    print(f"VIH of {up} V up and {down} V down")
    found = dict(vil_up=1.0, vil_down=1.0, vih_up=up, vih_down=down, switch_up=1.2, switch_down=1.2)
    assert sheet.levels(found)["vih"] == 1.45


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_over_the_corners(first, second):
    print(f"figures of {first} at tt and {second} at ss")
    figures, _, _ = made_up_figures()
    for name, value in (("tt", first), ("ss", second)):
        figures[name].update(vil=value, vih=value, capacitance=value * 1e-15)
        figures[name]["delay"][RATED].update(tplh=value, tphl=value, tp=value)
    worst = {title: extreme for title, _, extreme, _ in sheet.rated(figures)}
    assert worst["VIL (V)"] == 1.0
    assert worst["VIH (V)"] == 2.0
    assert worst["PAD capacitance (fF)"] == approx(2.0)
    assert worst[f"tPLH at {RATED:g} pF (ns)"] == 2.0
    assert worst[f"tPHL at {RATED:g} pF (ns)"] == 2.0
    assert worst[f"tp at {RATED:g} pF (ns)"] == 2.0


def test_tp_is_the_mean_of_both_edges():
    print("tp from tPLH and tPHL")
    figures, _, _ = made_up_figures()
    tplh, tphl = delays("ss", 0.05)
    assert figures["ss"]["delay"][0.05]["tp"] == approx((tplh + tphl) / 2)


# figures from the runs

@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_settling_limit(rail, margin, passes):
    print(f"Y {rail} short of its rail by {sheet.SETTLED + margin:.6f} of VDD")
    results = made_up_results()
    vdd = CORNERS["tt"]["vdd"]
    residual = (sheet.SETTLED + margin) * vdd
    results["tt"]["delay"][f"{rail}_0p3"] = residual if rail == "low" else vdd - residual
    if passes:
        sheet.tables(results, CORNERS)
    else:
        with pytest.raises(DatasheetError, match="settles only"):
            sheet.tables(results, CORNERS)


@pytest.mark.parametrize("delay, passes", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_delay_must_be_positive(delay, passes):
    print(f"tPHL of {delay} s")
    results = made_up_results()
    results["ss"]["delay"]["tphl_0p05"] = delay
    if passes:
        sheet.tables(results, CORNERS)
    else:
        with pytest.raises(DatasheetError, match="not a delay"):
            sheet.tables(results, CORNERS)


@pytest.mark.parametrize("kind, key", [("thresholds", "switch_down"), ("thresholds", "vil_up"),
                                       ("charge", "charge_fall"), ("delay", "tplh_0p2")])
def test_missing_figure_fails(kind, key):
    print(f"runs without {key}")
    results = made_up_results()
    del results["ss"][kind][key]
    with pytest.raises(DatasheetError, match=f"no {key}"):
        sheet.tables(results, CORNERS)


@pytest.mark.parametrize("kind, key", [("inverter", "switch_alone"), ("second_fall", "output_at")])
def test_missing_check_figure_fails(kind, key):
    print(f"second-look runs without {key}")
    figures, results, parts = made_up_figures()
    del results["tt"][kind][key]
    with pytest.raises(DatasheetError, match=f"no {key}"):
        sheet.second_look(figures, results, parts)


def test_missing_run_fails():
    print("runs without the charge run at tt, without the inverter run at ss, and without ss")
    results = made_up_results()
    del results["tt"]["charge"]
    with pytest.raises(DatasheetError, match="no charge run at tt"):
        sheet.tables(results, CORNERS)
    figures, results, parts = made_up_figures()
    del results["ss"]["inverter"]
    with pytest.raises(DatasheetError, match="no inverter run at ss"):
        sheet.second_look(figures, results, parts)
    results = made_up_results()
    del results["ss"]
    with pytest.raises(DatasheetError, match="no runs at ss"):
        sheet.tables(results, CORNERS)


# netlists

def test_front_end_of_the_schematic():
    print("rppd, clamps and first inverter read from the schematic")
    front = sheet.front_end(SCHEMATIC, CELL)
    assert (front["inner"], front["output"]) == ("pad_in", "first")
    assert [clamp["name"] for clamp in front["clamps"]["nmos"]] == ["XMN_clamp"]
    assert [clamp["name"] for clamp in front["clamps"]["pmos"]] == ["XMP_clamp"]
    for clamp in (front["clamps"]["nmos"][0], front["clamps"]["pmos"][0]):
        assert clamp["side"] == "drain"
        assert (clamp["width"], clamp["fingers"], clamp["count"]) == approx((16e-6, 2, 1))
        assert (clamp["area"], clamp["perimeter"]) == approx((16e-12, 20e-6))
    assert (front["nmos"]["name"], front["pmos"]["name"]) == ("XMN_in", "XMP_in")
    assert front["nmos"]["params"] == "w=1.6u l=0.45u ng=1"
    deck, _ = sheet.inverter_deck(front, CORNERS["tt"])
    assert "xnmos out in 0 0 sg13_hv_nmos w=1.6u l=0.45u ng=1" in deck
    assert "xpmos out in iovdd iovdd sg13_hv_pmos w=2u l=0.4u ng=1" in deck


def schematic(folder, drop=None, add=()):
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not (drop and line.startswith(drop))]
    at = lines.index(".ends adbank_in")
    lines[at:at] = list(add)
    path = folder / "cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("drop, add, message", [
    ("XR_pad", (), "0 rppd resistors on PAD"),
    (None, ("XR_two PAD pad_in IOVSS rppd w=2u l=3.6u",), "2 rppd resistors on PAD"),
    ("XMP_clamp", (), "no pmos clamp on pad_in"),
    ("XMN_clamp", (), "no nmos clamp on pad_in"),
    ("XMN_clamp", ("XMN_clamp pad_in IOVDD IOVSS IOVSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=16p pd=20u as=5.44p ps=33.36u",),
     "XMN_clamp on pad_in is no gate-off clamp, with its gate on IOVDD"),
    ("XMP_clamp", ("XMP_clamp pad_in IOVDD IOVDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ad=16p pd=20u as=5.44p ps=33.36u",),
     "XMP_clamp on pad_in is no gate-off clamp, .* its body on VDD"),
    ("XMN_clamp", ("XMN_clamp pad_in IOVDD IOVDD IOVDD sg13_hv_nmos w=16u l=0.45u ng=2 ad=16p pd=20u as=5.44p ps=33.36u",),
     "where a nmos clamp has all three on IOVSS"),
    ("XMP_in", (), "0 pmos devices gated by pad_in"),
    (None, ("XMN_two first pad_in IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u",), "2 nmos devices gated by pad_in"),
    ("XMP_in", ("XMP_in other pad_in IOVDD IOVDD sg13_hv_pmos w=2u l=0.4u",), "drains are on two nets"),
])
def test_unusable_front_end_fails(tmp_path, drop, add, message):
    print(f"schematic with {drop or 'nothing'} removed and {len(add)} lines added")
    with pytest.raises(DatasheetError, match=message):
        sheet.front_end(schematic(tmp_path, drop, add), CELL)


def test_missing_and_garbled_schematic_fail(tmp_path):
    print("no schematic, and one cut off before .ends")
    with pytest.raises(DatasheetError, match="no netlist"):
        sheet.front_end(tmp_path / "none.spice", CELL)
    cut = tmp_path / "cut.spice"
    cut.write_text(SCHEMATIC.read_text().split("* second inverter")[0])
    with pytest.raises(DatasheetError, match="no complete .subckt"):
        sheet.front_end(cut, CELL)


# opening paragraph and the sum's wording

def test_intro_reads_the_resistor_and_ratio_of_the_schematic():
    print("opening paragraph of the schematic at tt")
    text = sheet.intro(CELL, sheet.front_end(SCHEMATIC, CELL), CORNERS["tt"])
    print(text)
    assert "an rppd resistor of 2 um by 3.6 um, 1.8 squares at 260 ohm per square at tt (468 ohm" in text
    assert "n/p width ratio of 0.8 and" in text


def test_intro_follows_a_changed_schematic(tmp_path):
    print("opening paragraph with a longer rppd and a wider first NMOS, at ss")
    changed = schematic(tmp_path, "XR_pad", ("XR_pad PAD pad_in IOVSS rppd w=2u l=5.4u",))
    text = changed.read_text()
    assert "XMN_in first pad_in IOVSS IOVSS sg13_hv_nmos w=1.6u" in text
    changed.write_text(text.replace("XMN_in first pad_in IOVSS IOVSS sg13_hv_nmos w=1.6u",
                                    "XMN_in first pad_in IOVSS IOVSS sg13_hv_nmos w=2.4u"))
    text = sheet.intro(CELL, sheet.front_end(changed, CELL), CORNERS["ss"])
    print(text)
    assert "an rppd resistor of 2 um by 5.4 um, 2.7 squares at 286 ohm per square at ss (772 ohm" in text
    assert "n/p width ratio of 1.2 and" in text


def test_sheet_resistance_of_an_unknown_section_fails():
    print("corner whose res is nokit")
    with pytest.raises(DatasheetError, match="no section for res nokit"):
        sheet.sheet_resistance(dict(CORNERS["tt"], res="nokit"))


@pytest.mark.parametrize("tt_gates, ss_gates, expected", [(10.0, 20.0, 0.1), (20.0, 10.0, 0.1)])
def test_gate_share_takes_the_larger_corner(tt_gates, ss_gates, expected):
    print(f"gates of {tt_gates:g} at tt and {ss_gates:g} at ss in sums of 100")
    parts = {"tt": dict(gates=tt_gates, rest=100.0 - tt_gates), "ss": dict(gates=ss_gates, rest=100.0 - ss_gates)}
    assert sheet.gate_share(parts) == approx(expected)


def test_wiring_on_pad_and_the_inner_node(tmp_path):
    print("extracted capacitors: PAD and pad_in to other nets, between the two, and elsewhere")
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([
        ".subckt adbank_in PAD Y IOVDD IOVSS VDD VSS",
        "C0 IOVSS PAD__label2 2.5e-14",
        "C1 pad_in IOVDD 3f",
        "C2 PAD pad_in 1e-15",
        "C3 first second 7e-15",
        "C4 first pad_in\n+ 0.5f",
        ".ends adbank_in",
    ]) + "\n")
    total, count = sheet.wiring(path, CELL, dict(inner="pad_in"))
    assert total == approx(28.5e-15) and count == 3


def test_garbled_capacitor_fails(tmp_path):
    print("an extracted capacitor whose value does not parse")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt adbank_in PAD Y IOVDD IOVSS VDD VSS\nC0 IOVSS PAD 2.5.1e-14\n.ends adbank_in\n")
    with pytest.raises(DatasheetError, match="not a number"):
        sheet.wiring(path, CELL, dict(inner="pad_in"))


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("3.6U", 3.6e-6), ("1e-15", 1e-15), ("5meg", 5e6),
                                         ("25f", 25e-15), ("'7.5p'", 7.5e-12), ("4n", 4e-9), ("1m", 1e-3),
                                         ("2k", 2e3), ("3g", 3e9), ("1t", 1e12)])
def test_spice_numbers(text, value):
    print(f"{text} read as {value:g}")
    assert sheet.number(text) == approx(value)


@pytest.mark.parametrize("text", ["1x", "2ux", "5megx", "1.2.3"])
def test_garbled_numbers_fail(text):
    print(f"{text} refused")
    with pytest.raises(DatasheetError, match="not a number"):
        sheet.number(text)


# hand values from the kit

def test_missing_kit_fails(tmp_path, monkeypatch):
    print("kit files looked for under a kit that is not installed, nokit")
    monkeypatch.setattr(spice, "models_dir", lambda: tmp_path / "nokit" / "libs.tech" / "ngspice")
    front = sheet.front_end(SCHEMATIC, CELL)
    with pytest.raises(DatasheetError, match="no kit model file"):
        sheet.capacitance_parts(front, CORNERS["tt"], 0.0)


def test_unknown_kit_models_fail():
    print("an hv device and a process corner that the kit lacks")
    with pytest.raises(DatasheetError, match="no gate oxide known for sg13_xv_nmos"):
        sheet.oxide("sg13_xv_nmos", "tt")
    with pytest.raises(DatasheetError, match="no sg13g2_hv_nmos_toxo"):
        sheet.oxide("sg13_hv_nmos", "nocorner")
    with pytest.raises(DatasheetError, match="no sg13g2_lv_nmos_toxo"):
        sheet.oxide("sg13_lv_nmos", "nocorner")
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"]["nmos"][0]
    with pytest.raises(DatasheetError, match="no model sg13g2_xv_nmos_psp"):
        sheet.device_parameters(dict(clamp, model="sg13_xv_nmos"), "tt")
    with pytest.raises(DatasheetError, match="no section mos_nocorner"):
        sheet.device_parameters(clamp, "nocorner")
    with pytest.raises(DatasheetError, match="has no cjornothing"):
        sheet.device_parameters(clamp, "tt")("cjornothing")


@pytest.mark.parametrize("text, value", [("7.4256e-09*factor", 7.4256e-09 * 1.04), ("'6.3866e-08 -((1-pre_layout)*1e-08 )'",
                                         6.3866e-08), ("-(2+4)/3", -2.0), ("3.0", 3.0)])
def test_kit_expressions(text, value):
    print(f"kit expression {text}")
    assert sheet.expression(text, dict(factor=1.04, pre_layout=1.0)) == approx(value)


@pytest.mark.parametrize("text, message", [("1e-8*nothing", "names nothing"), ("pow(2, 3)", "beyond this reader"),
                                           ("2 ** 3", "beyond this reader"), ("1e-8*(2", "does not parse")])
def test_unreadable_kit_expressions_fail(text, message):
    print(f"kit expression {text}")
    with pytest.raises(DatasheetError, match=message):
        sheet.expression(text, dict(factor=1.0))


def test_clamp_parameters_follow_the_corner_and_the_instance():
    print("cjorbot, toxovo and lov of the NMOS clamp at tt and ss, and lov with pre_layout=0")
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"]["nmos"][0]
    typical, slow = sheet.device_parameters(clamp, "tt"), sheet.device_parameters(clamp, "ss")
    assert typical("cjorbot") == approx(0.00085856) and slow("cjorbot") == approx(0.00085856 * 1.08)
    assert typical("toxovo") == approx(7.4256e-09) and slow("toxovo") == approx(7.4256e-09 * 1.04)
    assert typical("lov") == approx(6.3866e-08) and typical("swjuncap") == 3
    extracted_clamp = dict(clamp, given=dict(clamp["given"], pre_layout="0"))
    assert sheet.device_parameters(extracted_clamp, "tt")("lov") == approx(5.3866e-08)


def test_clamp_by_hand():
    print("NMOS clamp at tt: bottom, STI edge of pd minus w, gate edge of w, and overlap, from the kit's numbers")
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"]["nmos"][0]

    def charge(capacitance, built_in, grading):
        return capacitance * built_in / (1 - grading) * ((1 + 3.3 / built_in) ** (1 - grading) - 1)
    junction = (16e-12 * charge(0.00085856, 0.74373, 0.27424) + 4e-6 * charge(2.4557e-11, 1.597, 0.16571)
                + 16e-6 * charge(1.3846e-11, 0.6629, 0.1451)) / 3.3
    overlap = 3.9 * 8.8541878128e-12 / 7.4256e-09 * 6.3866e-08 * 16e-6
    found = sheet.clamp_capacitance(clamp, "tt", 3.3)
    print(f"  junction {found['junction'] * 1e15:.3f} fF, overlap {found['overlap'] * 1e15:.3f} fF")
    assert found["junction"] == approx(junction, rel=1e-9)
    assert found["overlap"] == approx(overlap, rel=1e-9)
    doubled = sheet.clamp_capacitance(dict(clamp, count=2.0), "tt", 3.3)
    assert doubled["junction"] == approx(2 * junction) and doubled["overlap"] == approx(2 * overlap)


def test_clamp_with_another_perimeter_rule_fails(monkeypatch):
    print("a kit whose hv NMOS sets swjuncap=2, where pd leaves out the gate edge")
    text = sheet.kit_text(sheet.PARAMETERS)
    assert text.count("swjuncap      =  3.0") >= 4
    original = sheet.kit_text
    monkeypatch.setattr(sheet, "kit_text", lambda name: text.replace("swjuncap      =  3.0", "swjuncap      =  2.0")
                        if name == sheet.PARAMETERS else original(name))
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"]["nmos"][0]
    with pytest.raises(DatasheetError, match="swjuncap=2, and the hand calculation follows swjuncap=3 only"):
        sheet.clamp_capacitance(clamp, "tt", 3.3)


def test_bent_resistor_is_refused():
    print("an rppd with a bend")
    resistor = dict(name="XR_pad", given=dict(w="2u", l="3.6u", b="1"))
    with pytest.raises(DatasheetError, match="without bends"):
        sheet.resistor_capacitance(resistor)


def test_gate_capacitance_from_the_oxide():
    print("Cox W L of the first inverter at tt and ss")
    front = sheet.front_end(SCHEMATIC, CELL)
    for process, factor in (("tt", 1.0), ("ss", 1.04)):
        nmos = sheet.gate_capacitance(front["nmos"], process)
        assert nmos == approx(3.9 * 8.8541878128e-12 / (7.4256e-9 * factor) * 1.6e-6 * 0.45e-6)


def clamp_alone(folder, clamp, corner):
    """Charge drawn by one clamp alone over a ramp of PAD from 0 V to IOVDD, split by terminal"""
    rail = "0" if clamp["kind"] == "nmos" else "iovdd"
    deck = "\n".join([
        "clamp alone",
        spice.header(corner),
        "vio iovdd 0 {vddio}",
        "vpad pad 0 pwl(0 0 1n 0 2n {vddio})",
        f"vgate gate {rail} 0",
        f"vbody body {rail} 0",
        f"xclamp pad gate {rail} body {clamp['model']} {clamp['params']}",
        ".control",
        "tran 1p 5n 0 1p",
        "meas tran charge integ i(vpad) from=0.5n to=5n",
        "meas tran gate integ i(vgate) from=0.5n to=5n",
        "meas tran body integ i(vbody) from=0.5n to=5n",
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run(deck, folder, ["charge", "gate", "body"])
    return {key: abs(value) / corner["vddio"] for key, value in figures.items()}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_clamp_hand_value_against_the_clamp_alone(tmp_path, kind):
    corner = spice.corners()["tt"]
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"][kind][0]
    hand = sheet.clamp_capacitance(clamp, corner["process"], corner["vddio"])
    simulated = clamp_alone(tmp_path, clamp, corner)
    print(f"{clamp['name']} at tt: {sum(hand.values()) * 1e15:.3f} fF by hand, {simulated['charge'] * 1e15:.3f} fF "
          f"simulated; junction {hand['junction'] * 1e15:.3f} fF by hand, {simulated['body'] * 1e15:.3f} fF through "
          f"the body; overlap {hand['overlap'] * 1e15:.3f} fF by hand, {simulated['gate'] * 1e15:.3f} fF through the gate")
    assert sum(hand.values()) == approx(simulated["charge"], rel=0.01)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_clamp_hand_value_falls_short_at_125c(tmp_path, kind):
    corner = spice.corners()["ss"]
    clamp = sheet.front_end(SCHEMATIC, CELL)["clamps"][kind][0]
    hand = sum(sheet.clamp_capacitance(clamp, corner["process"], corner["vddio"]).values())
    simulated = clamp_alone(tmp_path, clamp, corner)["charge"]
    print(f"{clamp['name']} at ss: {hand * 1e15:.3f} fF by hand, {simulated * 1e15:.3f} fF simulated")
    assert hand < simulated < 1.04 * hand


def test_rppd_hand_value_against_the_resistor_alone(tmp_path):
    front = sheet.front_end(SCHEMATIC, CELL)
    deck = "\n".join([
        "rppd alone",
        spice.header(CORNERS["tt"]),
        "vpad pad 0 pwl(0 0 1n 0 2n 3.3)",
        f"xr pad inner 0 rppd {front['resistor']['params']}",
        ".control",
        "tran 1p 5n 0 1p",
        "meas tran charge integ i(vpad) from=0.5n to=5n",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = abs(spice.run(deck, tmp_path, ["charge"])["charge"]) / 3.3
    hand = sheet.resistor_capacitance(front["resistor"])
    print(f"rppd: {hand * 1e15:.3f} fF by hand, {simulated * 1e15:.3f} fF simulated")
    assert hand == approx(simulated, rel=0.01)


# decks on stand-ins

def stub(folder, **values):
    defaults = dict(threshold=1.4, width=0.2, low=0, high=1, rup="1k", rdn="1k")
    line = " ".join(f"{name}={value}" for name, value in defaults.items())
    text = STUB.read_text()
    assert line in text
    defaults.update(values)
    path = Path(folder) / f"{CELL}.spice"
    path.write_text(text.replace(line, " ".join(f"{name}={value}" for name, value in defaults.items())))
    return path


def run_deck(deck_and_expected, folder):
    deck, expected = deck_and_expected
    spice.run(deck, folder)
    return datasheet.read_figures((Path(folder) / "run.log").read_text(), expected)


@pytest.mark.parametrize("threshold", [1.2, 1.6])
def test_threshold_deck_against_hand_values(tmp_path, threshold):
    print(f"thresholds of a stand-in that switches at {threshold} V over 0.2 V")
    corner = spice.corners()["tt"]
    front = sheet.front_end(SCHEMATIC, CELL)
    found = run_deck(sheet.threshold_deck(stub(tmp_path, threshold=threshold), CELL, corner, front), tmp_path / "run")
    figures = sheet.levels(found)
    assert figures["switch"] == approx(threshold, abs=1e-4)
    assert figures["vil"] == approx(threshold - 0.2 * 0.4, abs=1e-4)
    assert figures["vih"] == approx(threshold + 0.2 * 0.4, abs=1e-4)


def test_threshold_deck_without_the_first_node_fails(tmp_path):
    print("thresholds of a stand-in without the first inverter's node")
    corner = spice.corners()["tt"]
    front = dict(sheet.front_end(SCHEMATIC, CELL), output="missing")
    with pytest.raises(SpiceError):
        run_deck(sheet.threshold_deck(stub(tmp_path), CELL, corner, front), tmp_path / "run")


def test_delay_deck_against_hand_values(tmp_path):
    print("delays of a stand-in with 1 kohm up and 3 kohm down, switching at IOVDD/2")
    corner = spice.corners()["tt"]
    netlist = stub(tmp_path, threshold=corner["vddio"] / 2, width=0.001, rup="1k", rdn="3k")
    found = run_deck(sheet.delay_deck(netlist, CELL, corner), tmp_path / "run")
    for load in (0.1, 0.2, 0.3):
        tag = sheet.label(load)
        for key, ohms in (("tplh", 1e3), ("tphl", 3e3)):
            hand = ohms * load * 1e-12 * math.log(2)
            print(f"  {key} at {load} pF: {found[f'{key}_{tag}'] * 1e9:.4f} ns, {hand * 1e9:.4f} ns by hand")
            assert found[f"{key}_{tag}"] == approx(hand, rel=0.02)


@pytest.mark.parametrize("edge, ohms", [("rise", 1e3), ("fall", 3e3)])
def test_edge_deck_against_hand_values(tmp_path, edge, ohms):
    print(f"single {edge} of the stand-in at {RATED} pF")
    corner = spice.corners()["ss"]
    netlist = stub(tmp_path, threshold=corner["vddio"] / 2, width=0.001, rup="1k", rdn="3k")
    found = run_deck(sheet.edge_deck(netlist, CELL, corner, RATED, edge), tmp_path / "run")
    hand = ohms * RATED * 1e-12 * math.log(2)
    assert found["output_at"] - found["input_at"] == approx(hand, rel=0.01)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_charge_deck_against_hand_values(tmp_path, name):
    print(f"PAD capacitance of a stand-in with 70 fF on PAD and its inner node, {name}")
    corner = spice.corners()[name]
    found = run_deck(sheet.charge_deck(CHARGED, CELL, corner), tmp_path / "run")
    assert sheet.capacitance(found, corner["vddio"]) == approx(70e-15, rel=1e-3)
    assert abs(found["charge_rise"]) == approx(abs(found["charge_fall"]), rel=1e-3)


def test_no_deck_alters_a_kit_model():
    print("every deck of the sheet at tt and ss uses the kit's models as they stand")
    front = sheet.front_end(SCHEMATIC, CELL)
    work = sheet.tasks(CELL, SCHEMATIC, front, spice.corners(), Path("/tmp"))
    assert len(work) == 12
    for kind, name, deck, _, _ in work:
        changed = [line for line in deck.splitlines() if line.lower().startswith(("alter", ".model"))]
        assert not changed, (kind, name, changed)


def test_inverter_alone_matches_the_schematic(tmp_path):
    print("first inverter alone against the schematic of the whole cell at tt")
    corner = spice.corners()["tt"]
    front = sheet.front_end(SCHEMATIC, CELL)
    alone = run_deck(sheet.inverter_deck(front, corner), tmp_path / "alone")["switch_alone"]
    cell = sheet.levels(run_deck(sheet.threshold_deck(SCHEMATIC, CELL, corner, front), tmp_path / "cell"))["switch"]
    print(f"  {alone:.4f} V alone, {cell:.4f} V in the cell")
    assert cell == approx(alone, rel=1e-3)


# whole runs, no datasheet written on failure

def assert_nothing_written(folder):
    assert not (folder / f"{CELL}.rst").exists()
    assert not (folder / f"{CELL}_delay.svg").exists()
    assert not list(folder.glob("*.partial"))


def stale_outputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (f"{CELL}.rst", f"{CELL}_delay.svg"):
        (folder / name).write_text("from an earlier run\n")


def generate(tmp_path, netlists):
    return datasheet.generate(CELL, tmp_path / "doc", extracted=netlists, runs=tmp_path / "runs",
                              arguments=[CELL, "build/doc"])


def test_missing_netlist_writes_nothing(tmp_path):
    print("no extracted netlist of adbank_in")
    stale_outputs(tmp_path / "doc")
    with pytest.raises(SpiceError, match="no extracted netlist"):
        generate(tmp_path, tmp_path / "none")
    assert_nothing_written(tmp_path / "doc")


def test_garbled_netlist_writes_nothing(tmp_path):
    print("an extracted netlist cut off before .ends")
    stale_outputs(tmp_path / "doc")
    netlists = extracted(tmp_path / "extracted", SCHEMATIC.read_text().split("* second inverter")[0])
    with pytest.raises(DatasheetError, match="no complete .subckt"):
        generate(tmp_path, netlists)
    assert_nothing_written(tmp_path / "doc")


def test_liberty_past_its_tolerance_writes_nothing(tmp_path, monkeypatch):
    print("made-up runs with Liberty delays 6 % above them")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_results())
    monkeypatch.setattr(sheet, "LIBRARIES", made_up_libraries(tmp_path / "lib", 1.06))
    stale_outputs(tmp_path / "doc")
    with pytest.raises(DatasheetError, match="second look failed for Liberty tPLH"):
        generate(tmp_path, extracted(tmp_path / "extracted"))
    assert_nothing_written(tmp_path / "doc")


def test_failed_second_look_writes_nothing(tmp_path, monkeypatch):
    print("runs whose inverter alone switches at twice the cell's level")
    results = made_up_results()
    results["ss"]["inverter"]["switch_alone"] *= 2
    monkeypatch.setattr(datasheet, "run_all", lambda work: results)
    monkeypatch.setattr(sheet, "LIBRARIES", made_up_libraries(tmp_path / "lib"))
    stale_outputs(tmp_path / "doc")
    with pytest.raises(DatasheetError, match="second look failed for Switching point"):
        generate(tmp_path, extracted(tmp_path / "extracted"))
    assert_nothing_written(tmp_path / "doc")


def test_missing_figure_writes_nothing(tmp_path, monkeypatch):
    print("runs without the falling charge at ss")
    results = made_up_results()
    del results["ss"]["charge"]["charge_fall"]
    monkeypatch.setattr(datasheet, "run_all", lambda work: results)
    with pytest.raises(DatasheetError, match="no charge_fall"):
        generate(tmp_path, extracted(tmp_path / "extracted"))
    assert_nothing_written(tmp_path / "doc")


def test_garbled_ngspice_output_writes_nothing(tmp_path, monkeypatch):
    print("ngspice printing a garbled switching point")
    fake = fake_ngspice(tmp_path / "bin", "switch_up          =  1.3.9e+00\n")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="unreadable value for switch_up"):
        generate(tmp_path, extracted(tmp_path / "extracted"))
    assert_nothing_written(tmp_path / "doc")


def test_good_runs_write_the_datasheet(tmp_path, monkeypatch):
    print("made-up runs that pass every check, on the schematic with wiring as the netlist")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_results())
    monkeypatch.setattr(sheet, "LIBRARIES", made_up_libraries(tmp_path / "lib"))
    netlists = extracted(tmp_path / "extracted")
    generate(tmp_path, netlists)
    text = (tmp_path / "doc" / f"{CELL}.rst").read_text()
    assert text.startswith(".. Generated by adbank/input_datasheet.py")
    assert "Do not edit" in text.splitlines()[0]
    assert "python -m adbank.datasheet adbank_in build/doc" in text
    assert f"this run's file sha256 {datasheet.sha256(netlists / f'{CELL}.spice')[:12]}" in text
    assert "1 extracted capacitors on PAD and pad_in" in text
    assert "darea" not in text and "transit" not in text
    assert '"XMN_clamp", "schematic", "16", "20", "16", "4", "1", "4.75", "4.57"' in text
    assert '"XMP_clamp", "netlist", "16", "20", "16", "4", "1", "2.76", "2.66"' in text
    assert "swjuncap=3" in text and "reference temperature of 21 C (trj)" in text
    for part in ("Levels and capacitance\n---", "Delay over load\n---", "Second look\n---", "Run\n---",
                 '"VIL (V)", "1.388", "1.318", "1.318"',
                 "so an exchange of the two edges fails the check at tt and ss",
                 "1.8 squares at 260 ohm per square at tt (468 ohm", "n/p width ratio of 0.8 and",
                 # half of 7.33 fF of gates in a sum of 70.18 fF at tt
                 "up to 5.2 % of the sum", "the 1 mV steps of the sweeps"):
        assert part in text, part
    assert (tmp_path / "doc" / f"{CELL}_delay.svg").read_bytes().startswith(b"<?xml")


def test_plot_is_reproducible():
    print("the delay plot drawn twice")
    figures, _, _ = made_up_figures()
    picture = sheet.plot(CELL, figures)
    assert picture == sheet.plot(CELL, figures)
    assert picture.splitlines()[1].startswith(b"<!-- Generated by adbank/input_datasheet.py")


def test_unknown_cell_lists_the_input_cell(tmp_path):
    print("a cell without a datasheet set-up")
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["datasheet", "adbank_nothing", str(tmp_path)])
    assert "adbank_in" in str(stop.value.code)


def clamp_line(name, **values):
    """A clamp line of the schematic with parameters replaced, or dropped where the value is None"""
    line = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(f"{name} "))
    fields = [field for field in line.split() if field.split("=")[0] not in values]
    return " ".join(fields + [f"{key}={value}" for key, value in values.items() if value is not None])


@pytest.mark.parametrize("name, values, message", [
    ("XMN_clamp", dict(w=None), "XMN_clamp has no w"),
    ("XMN_clamp", dict(ad=None), "XMN_clamp has no ad"),
    ("XMP_clamp", dict(pd=None), "XMP_clamp has no pd"),
    ("XMP_clamp", dict(**{"as": None}), "XMP_clamp has no as, and without it the kit puts its own ad and pd"),
    ("XMN_clamp", dict(ad="1.6.0p"), "XMN_clamp: ad=1.6.0p is not a number"),
    ("XMN_clamp", dict(pd=""), "XMN_clamp: pd= is not a number"),
    ("XMP_clamp", dict(pd="u20"), "XMP_clamp: pd=u20 is not a number"),
    ("XMP_clamp", dict(ad="0"), "XMP_clamp: ad=0 is not positive"),
    ("XMN_clamp", dict(ng="1.5"), "ng=1.5 is not a whole number"),
    ("XMN_clamp", dict(ad="16"), "XMN_clamp on pad_in give 1.6e\\+13 um2 of junction, more than 20 um"),
    ("XMN_clamp", dict(ad="25.01p"), "XMN_clamp on pad_in give 25.01 um2 of junction, more than 20 um of perimeter"),
    ("XMP_clamp", dict(pd="20"), "XMP_clamp on pad_in give 2e\\+07 um of perimeter, more than 16 um2"),
    ("XMN_clamp", dict(pd="94.81u"), "XMN_clamp on pad_in give 94.81 um of perimeter, more than 16 um2 of junction"),
])
def test_unreadable_clamp_fails(tmp_path, name, values, message):
    print(f"{name} with {values}")
    with pytest.raises(DatasheetError, match=message):
        sheet.front_end(schematic(tmp_path, name, (clamp_line(name, **values),)), CELL)


def test_clamp_perimeter_at_the_strip_limit_passes(tmp_path):
    print("XMN_clamp with 16 um2 in a strip 0.34 um wide, 94.79 um of perimeter")
    front = sheet.front_end(schematic(tmp_path, "XMN_clamp", (clamp_line("XMN_clamp", pd="94.79u"),)), CELL)
    assert front["clamps"]["nmos"][0]["perimeter"] == approx(94.79e-6)


def test_clamp_area_at_the_square_limit_passes(tmp_path):
    print("XMN_clamp with 25 um2 inside a 20 um perimeter, a 5 um square")
    front = sheet.front_end(schematic(tmp_path, "XMN_clamp", (clamp_line("XMN_clamp", ad="25p"),)), CELL)
    assert front["clamps"]["nmos"][0]["area"] == approx(25e-12)


def clamp_shape(shape, **values):
    """XMN_clamp as two lines of one 8 um finger with half of the drain each, or as one line with m=2"""
    if shape == "halves":
        line = clamp_line("XMN_clamp", **{**dict(w="8u", ng=1, ad="8p", pd="10u"), **values})
        return tuple(line.replace("XMN_clamp ", f"XMN_clamp_{part} ", 1) for part in "ab")
    return (clamp_line("XMN_clamp", m=2, **values),)


@pytest.mark.parametrize("shape, factor", [("halves", 1), ("m=2", 2)])
def test_clamp_lines_add_up(tmp_path, shape, factor):
    print(f"XMN_clamp as {shape}, {factor} times the junction and overlap of one line at tt")
    single = sheet.capacitance_parts(sheet.front_end(SCHEMATIC, CELL), CORNERS["tt"], 0.0)
    front = sheet.front_end(schematic(tmp_path, "XMN_clamp", clamp_shape(shape)), CELL)
    parts = sheet.capacitance_parts(front, CORNERS["tt"], 0.0)

    for key, scale in dict(nmos_junction=factor, nmos_overlap=factor, pmos_junction=1).items():
        assert parts[key] == approx(scale * single[key], rel=1e-9)


@pytest.mark.parametrize("shape, perimeter, message", [
    ("halves", "47.73u", None),
    ("halves", "47.75u", "XMN_clamp_a, XMN_clamp_b on pad_in give 95.5 um of perimeter, more than 16 um2"),
    ("m=2", "94.79u", None),
    ("m=2", "94.81u", "XMN_clamp on pad_in give 189.62 um of perimeter, more than 32 um2"),
])
def test_clamp_strip_limit_counts_every_piece(tmp_path, shape, perimeter, message):
    print(f"XMN_clamp as {shape} with pd={perimeter} on each piece, against a strip 0.34 um wide")
    path = schematic(tmp_path, "XMN_clamp", clamp_shape(shape, pd=perimeter))
    if message is None:
        clamps = sheet.front_end(path, CELL)["clamps"]["nmos"]
        total = sum(clamp["perimeter"] * clamp["count"] for clamp in clamps)
        assert total == approx(2 * sheet.number(perimeter))
    else:
        with pytest.raises(DatasheetError, match=message):
            sheet.front_end(path, CELL)


@pytest.mark.parametrize("perimeter, passes", [("16u", True), ("15.99u", False)])
def test_clamp_perimeter_against_its_gate_edge(tmp_path, perimeter, passes):
    print(f"XMN_clamp with pd={perimeter} against its 16 um gate edge")
    path = schematic(tmp_path, "XMN_clamp", (clamp_line("XMN_clamp", pd=perimeter, ad="4p"),))
    front = sheet.front_end(path, CELL)
    if passes:
        parts = sheet.capacitance_parts(front, CORNERS["tt"], 0.0)
        assert parts["nmos_junction"] > 0
    else:
        with pytest.raises(DatasheetError, match="XMN_clamp: pd of 15.99 um is shorter than its gate edge of 16 um"):
            sheet.capacitance_parts(front, CORNERS["tt"], 0.0)


def test_clamps_of_an_extracted_netlist(tmp_path):
    print("clamps drawn as one line per finger, the NMOS with its source on pad_in, pieces of nets suffixed")
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([
        ".subckt adbank_in PAD Y IOVDD IOVSS VDD VSS",
        "X0 IOVSS IOVSS pad_in__2 IOVSS sg13_hv_nmos w=8u l=0.45u ad=2.72p pd=16.68u as=8p ps=10u pre_layout=0",
        "X1 pad_in IOVSS IOVSS IOVSS sg13_hv_nmos w=8u l=0.45u ad=8p pd=10u as=2.72p ps=16.68u pre_layout=0",
        "X2 pad_in IOVDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ng=2 ad=16p pd=20u as=5.44p ps=33.36u",
        "X3 first pad_in IOVSS IOVSS sg13_hv_nmos w=1.6u l=0.45u ad=0.544p pd=3.88u as=0.544p ps=3.88u",
        ".ends adbank_in",
    ]) + "\n")
    clamps = sheet.netlist_clamps(path, CELL, "pad_in")
    assert [clamp["side"] for clamp in clamps["nmos"]] == ["source", "drain"]
    assert [clamp["name"] for clamp in clamps["nmos"]] == ["X0", "X1"]
    assert [clamp["name"] for clamp in clamps["pmos"]] == ["X2"]

    # the extracted NMOS fingers keep the schematic's junction but lose overlap with pre_layout=0
    rows = sheet.clamp_rows(sheet.front_end(SCHEMATIC, CELL), clamps, CORNERS)
    assert [row[:7] for row in rows[2:]] == [("X0", "netlist", "8", "10", "8", "2", "0"),
                                             ("X1", "netlist", "8", "10", "8", "2", "0"),
                                             ("X2", "netlist", "16", "20", "16", "4", "1")]
    overlap = 3.9 * 8.8541878128e-12 / 7.4256e-09 * 5.3866e-08 * 8e-6 * 1e15
    assert float(rows[2][7]) == approx(overlap, abs=0.005) and float(rows[0][7]) > 2 * overlap


@pytest.mark.parametrize("line, message", [
    ("X2 pad_in VDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ad=16p pd=20u as=5.44p ps=33.36u", "X2 on pad_in is no gate-off"),
    ("X2 pad_in IOVDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ad=16p pd=2.0.0u as=5.44p ps=33.36u", "X2: pd=2.0.0u"),
    ("X2 pad IOVDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ad=16p pd=20u as=5.44p ps=33.36u", "no pmos clamp on pad_in"),
])
def test_unusable_netlist_clamps_fail(tmp_path, line, message):
    print(f"netlist with {line}")
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([
        ".subckt adbank_in PAD Y IOVDD IOVSS VDD VSS",
        "X1 pad_in IOVSS IOVSS IOVSS sg13_hv_nmos w=16u l=0.45u ad=16p pd=20u as=5.44p ps=33.36u",
        line,
        ".ends adbank_in",
    ]) + "\n")
    with pytest.raises(DatasheetError, match=message):
        sheet.netlist_clamps(path, CELL, "pad_in")


def test_netlist_without_a_clamp_writes_nothing(tmp_path, monkeypatch):
    print("made-up runs on a netlist that lacks the PMOS clamp")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_results())
    monkeypatch.setattr(sheet, "LIBRARIES", made_up_libraries(tmp_path / "lib"))
    text = "\n".join(line for line in extracted(tmp_path / "full").joinpath(f"{CELL}.spice").read_text().splitlines()
                     if not line.startswith("XMP_clamp ")) + "\n"
    stale_outputs(tmp_path / "doc")
    with pytest.raises(DatasheetError, match="no pmos clamp on pad_in"):
        generate(tmp_path, extracted(tmp_path / "extracted", text))
    assert_nothing_written(tmp_path / "doc")
