"""Datasheet generator"""

import math
import os
from pathlib import Path

import pytest

from adbank import datasheet, spice
from adbank.datasheet import DatasheetError
from adbank.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CELL = "adbank_out_std"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"

CORNERS = {
    "tt": dict(name="tt", process="tt", vdd=1.2, vddio=3.3, temp=25.0, res="typical", cap="typical"),
    "ss": dict(name="ss", process="ss", vdd=1.08, vddio=3.0, temp=125.0, res="wcs", cap="wcs"),
}
CURRENT = datasheet.CHECKED_SL * datasheet.SINK_PER_SL
FAR = datasheet.SECOND_LOAD_PF


def delays(name, load):
    """Made-up delays in ns that grow with load, tPHL 5 % above tPLH"""
    slow = 1.6 if name == "ss" else 1.0
    tplh = slow * (1.0 + 0.11 * load)
    return tplh, 1.05 * tplh


def made_up_results(corners=CORNERS):
    """Raw run results as the pool returns them, every second look in agreement"""
    results = {}
    for name, corner in corners.items():
        vddio = corner["vddio"]
        sweep, levels = {}, {}
        for load in datasheet.loads_pf():
            tag = datasheet.label(load)
            tplh, tphl = delays(name, load)
            sweep.update({f"tplh_{tag}": tplh * 1e-9, f"tphl_{tag}": tphl * 1e-9,
                          f"low_{tag}": 1e-5, f"high_{tag}": vddio - 1e-5})
        for count in datasheet.LOADS_SL:
            levels[f"vol_{count}"] = 0.05 * count
            levels[f"voh_{count}"] = vddio - 0.07 * count
        devices = dict(ron_n=levels[f"vol_{datasheet.CHECKED_SL}"] / CURRENT,
                       ron_p=(vddio - levels[f"voh_{datasheet.CHECKED_SL}"]) / CURRENT)
        tplh, tphl = delays(name, FAR)
        results[name] = dict(
            sweep=sweep, levels=levels, devices=devices,
            second_rise=dict(input_at=1.08e-9, output_at=1.08e-9 + tplh * 1e-9),
            second_fall=dict(input_at=1.08e-9, output_at=1.08e-9 + tphl * 1e-9),
        )
    return results


def made_up_figures(corners=CORNERS):
    results = made_up_results(corners)
    return datasheet.tables(results, corners), results


def by_figure(checks, start, corner):
    found = [check for check in checks if check["figure"].startswith(start) and check["corner"] == corner]
    assert len(found) == 1
    return found[0]


def fake_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} A PAD IOVDD IOVSS VDD VSS\n.ends {CELL}\n")
    return folder


def fake_ngspice(folder, text):
    """An ngspice on PATH that prints the given text and exits cleanly"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit 0\n")
    script.chmod(0o755)
    return folder


# second look, levels

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_vol_tolerance_edges(sign, margin, passes):
    print(f"VOL off its hand value by {sign * (datasheet.VOL_TOLERANCE + margin):+.6f}")
    figures, results = made_up_figures()
    reference = CURRENT * results["tt"]["devices"]["ron_n"]
    figures["tt"]["vol"][datasheet.CHECKED_SL] = reference * (1 + sign * (datasheet.VOL_TOLERANCE + margin))
    check = by_figure(datasheet.second_look(figures, results, CORNERS), "VOL", "tt")
    assert check["passed"] is passes


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_voh_drop_tolerance_edges(sign, margin, passes):
    print(f"VOH drop off its hand value by {sign * (datasheet.VOL_TOLERANCE + margin):+.6f}")
    figures, results = made_up_figures()
    reference = CURRENT * results["ss"]["devices"]["ron_p"]
    drop = reference * (1 + sign * (datasheet.VOL_TOLERANCE + margin))
    figures["ss"]["voh"][datasheet.CHECKED_SL] = CORNERS["ss"]["vddio"] - drop
    check = by_figure(datasheet.second_look(figures, results, CORNERS), "IOVDD - VOH", "ss")
    assert check["passed"] is passes


def test_vol_twice_its_hand_value_fails():
    print("VOL doubled and halved")
    for factor in (2.0, 0.5):
        figures, results = made_up_figures()
        figures["tt"]["vol"][datasheet.CHECKED_SL] *= factor
        assert not by_figure(datasheet.second_look(figures, results, CORNERS), "VOL", "tt")["passed"]


def test_vol_and_voh_exchanged_fail():
    print("VOL reported as the VOH drop and the other way round")
    figures, results = made_up_figures()
    vddio = CORNERS["tt"]["vddio"]
    vol, voh = figures["tt"]["vol"][datasheet.CHECKED_SL], figures["tt"]["voh"][datasheet.CHECKED_SL]
    figures["tt"]["vol"][datasheet.CHECKED_SL], figures["tt"]["voh"][datasheet.CHECKED_SL] = vddio - voh, vddio - vol
    checks = datasheet.second_look(figures, results, CORNERS)
    assert not by_figure(checks, "VOL", "tt")["passed"]
    assert not by_figure(checks, "IOVDD - VOH", "tt")["passed"]


def test_unusable_reference_fails():
    print("on-resistance of zero")
    figures, results = made_up_figures()
    results["tt"]["devices"]["ron_n"] = 0.0
    with pytest.raises(DatasheetError, match="not usable"):
        datasheet.second_look(figures, results, CORNERS)


# second look, delays

@pytest.mark.parametrize("key", ["tplh", "tphl"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_delay_tolerance_edges(key, sign, margin, passes):
    print(f"{key} at {FAR} pF off the second run by {sign * (datasheet.DELAY_TOLERANCE + margin):+.6f}")
    figures, results = made_up_figures()
    edge = "second_rise" if key == "tplh" else "second_fall"
    run = results["tt"][edge]
    reference = (run["output_at"] - run["input_at"]) * 1e9
    figures["tt"]["delay"][FAR][key] = reference * (1 + sign * (datasheet.DELAY_TOLERANCE + margin))
    title = "tPLH" if key == "tplh" else "tPHL"
    check = by_figure(datasheet.second_look(figures, results, CORNERS), title, "tt")
    assert check["passed"] is passes


@pytest.mark.parametrize("key", ["tplh", "tphl"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_delay_off_by_two_fails(key, factor):
    print(f"{key} at {FAR} pF scaled by {factor}")
    figures, results = made_up_figures()
    figures["ss"]["delay"][FAR][key] *= factor
    checks = datasheet.second_look(figures, results, CORNERS)
    assert not by_figure(checks, "tPLH" if key == "tplh" else "tPHL", "ss")["passed"]


def test_swapped_edges_fail():
    print("tPLH and tPHL exchanged in the sweep, edges 5 % apart")
    results = made_up_results()
    for name in CORNERS:
        sweep = results[name]["sweep"]
        for load in datasheet.loads_pf():
            tag = datasheet.label(load)
            sweep[f"tplh_{tag}"], sweep[f"tphl_{tag}"] = sweep[f"tphl_{tag}"], sweep[f"tplh_{tag}"]
    figures = datasheet.tables(results, CORNERS)
    checks = datasheet.second_look(figures, results, CORNERS)
    assert not all(check["passed"] for check in checks if check["figure"].startswith(("tPLH", "tPHL")))


def test_swap_seen_only_when_edges_differ():
    print("swap visibility with edges 5 % and 0.5 % apart")
    figures, results = made_up_figures()
    assert datasheet.swap_caught(figures, results)
    for name in CORNERS:
        rise = results[name]["second_rise"]
        tplh = (rise["output_at"] - rise["input_at"]) * 1e9
        results[name]["second_fall"]["output_at"] = rise["input_at"] + 1.005 * tplh * 1e-9
        figures[name]["delay"][FAR]["tplh"] = tplh
        figures[name]["delay"][FAR]["tphl"] = 1.005 * tplh
    assert all(check["passed"] for check in datasheet.second_look(figures, results, CORNERS))
    assert not datasheet.swap_caught(figures, results)


def test_separation_of_the_edges():
    print("separation of the reference edges at each corner")
    figures, results = made_up_figures()
    apart = datasheet.separations(datasheet.second_look(figures, results, CORNERS))
    assert apart["tt"] == pytest.approx(0.05, rel=1e-6)
    assert apart["ss"] == pytest.approx(0.05, rel=1e-6)


# worst over the corners

@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_delay_and_vol_are_the_largest(first, second):
    print(f"rated-load delays and VOL of {first} and {second}")
    figures, _ = made_up_figures()
    rated = datasheet.CELLS[CELL]["rated_sl"]
    load = rated * datasheet.SL_PF
    for name, value in (("tt", first), ("ss", second)):
        figures[name]["delay"][load]["tplh"] = value
        figures[name]["delay"][load]["tphl"] = value + 1
        figures[name]["vol"][rated] = value / 10
    rows = {title.split()[0]: extreme for title, _, extreme in datasheet.rated(figures, rated)}
    assert rows["tPLH"] == 3.0
    assert rows["tPHL"] == 4.0
    assert rows["VOL"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(2.5, 2.9), (2.9, 2.5)])
def test_worst_voh_is_the_smallest(first, second):
    print(f"rated-load VOH of {first} and {second}")
    figures, _ = made_up_figures()
    rated = datasheet.CELLS[CELL]["rated_sl"]
    figures["tt"]["voh"][rated], figures["ss"]["voh"][rated] = first, second
    rows = {title.split()[0]: extreme for title, _, extreme in datasheet.rated(figures, rated)}
    assert rows["VOH"] == 2.5


# figures from the runs

@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_settling_limit(rail, margin, passes):
    print(f"PAD {rail} short of its rail by {datasheet.SETTLED + margin:.6f} of IOVDD")
    results = made_up_results()
    vddio = CORNERS["tt"]["vddio"]
    residual = (datasheet.SETTLED + margin) * vddio
    tag = datasheet.label(60)
    results["tt"]["sweep"][f"{rail}_{tag}"] = residual if rail == "low" else vddio - residual
    if passes:
        datasheet.tables(results, CORNERS)
    else:
        with pytest.raises(DatasheetError, match="settles only"):
            datasheet.tables(results, CORNERS)


@pytest.mark.parametrize("delay, passes", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_delay_must_be_positive(delay, passes):
    print(f"tPLH of {delay} s")
    results = made_up_results()
    results["ss"]["sweep"]["tplh_5"] = delay
    if passes:
        datasheet.tables(results, CORNERS)
    else:
        with pytest.raises(DatasheetError, match="not a delay"):
            datasheet.tables(results, CORNERS)


@pytest.mark.parametrize("margin, shown", [(-1e-6, True), (1e-6, False)])
def test_levels_past_half_swing_are_left_out(margin, shown):
    print(f"levels {margin:+g} V past IOVDD/2")
    half = CORNERS["tt"]["vddio"] / 2
    assert (datasheet.level(half + margin, CORNERS["tt"], low=True) != "n/a") is shown
    assert (datasheet.level(half - margin, CORNERS["tt"], low=False) != "n/a") is shown


# netlists

def test_final_devices_from_the_schematic():
    print("final pair read from the schematic")
    devices = datasheet.final_devices(SCHEMATIC, CELL)
    assert [device["model"] for device in devices["nmos"]] == ["sg13_hv_nmos"]
    assert [device["model"] for device in devices["pmos"]] == ["sg13_hv_pmos"]
    for device in devices["nmos"] + devices["pmos"]:
        assert all(f"{name}=" in device["params"] for name in ("w", "l", "ng"))


def schematic(folder, *devices):
    path = folder / "cell.spice"
    lines = [f".subckt {CELL} A PAD IOVDD IOVSS VDD VSS", *devices, f".ends {CELL}"]
    path.write_text("\n".join(lines) + "\n")
    return path


PMOS = "XMP_out PAD gp IOVDD IOVDD sg13_hv_pmos w=70u l=0.4u ng=14"
NMOS = "XMN_out{index} PAD {gate} IOVSS IOVSS sg13_hv_nmos w=15u\n+ l=0.45u ng=3"


def test_repeated_final_instances_are_all_taken(tmp_path):
    print("final NMOS as two repeated instances beside a grounded-gate clamp")
    path = schematic(tmp_path, PMOS, NMOS.format(index=1, gate="gn"), NMOS.format(index=2, gate="gn"),
                     "XMN_clamp PAD IOVSS IOVSS IOVSS sg13_hv_nmos w=20u l=0.6u ng=2")
    devices = datasheet.final_devices(path, CELL)
    assert [device["name"] for device in devices["nmos"]] == ["XMN_out1", "XMN_out2"]
    assert devices["nmos"][0]["params"] == "w=15u l=0.45u ng=3"
    deck, _ = datasheet.devices_deck(devices, CORNERS["tt"], CURRENT)
    assert deck.count(" drain_n iovdd 0 0 sg13_hv_nmos w=15u l=0.45u ng=3") == 2
    assert datasheet.describe(devices).startswith("2 x sg13_hv_nmos w=15u l=0.45u ng=3, sg13_hv_pmos")


def test_missing_final_device_fails(tmp_path):
    print("schematic without a final NMOS")
    with pytest.raises(DatasheetError, match="no nmos"):
        datasheet.final_devices(schematic(tmp_path, PMOS), CELL)


def test_final_devices_with_two_gates_fail(tmp_path):
    print("final NMOS instances on two gate nets")
    path = schematic(tmp_path, PMOS, NMOS.format(index=1, gate="gn"), NMOS.format(index=2, gate="gn_slow"))
    with pytest.raises(DatasheetError, match="gates gn, gn_slow"):
        datasheet.final_devices(path, CELL)


def test_instance_follows_the_netlist_port_order(tmp_path):
    print("instance line in the netlist's port order, and a port the bench lacks")
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} PAD A VSS VDD IOVSS IOVDD\n.ends\n")
    nets = dict(A="a", PAD="pad", IOVDD="iovdd", IOVSS="0", VDD="vdd", VSS="0")
    assert datasheet.instance(path, CELL, "x1", nets) == f"x1 pad a 0 vdd 0 iovdd {CELL}"
    path.write_text(f".subckt {CELL} PAD A VSS VDD IOVSS IOVDD EN\n.ends\n")
    with pytest.raises(DatasheetError, match="EN"):
        datasheet.instance(path, CELL, "x1", nets)


# ngspice output

def test_garbled_figure_is_refused():
    print("a figure line whose number does not parse")
    text = "tplh_5              =  1.2.3e-09 targ= 1e-9\ntphl_5 = 2e-9\n"
    with pytest.raises(SpiceError, match="unreadable value for tplh_5"):
        datasheet.read_figures(text, ["tplh_5", "tphl_5"])


def test_missing_and_infinite_figures_are_refused():
    print("a figure that is missing and one that is not finite")
    with pytest.raises(SpiceError, match="tphl_5"):
        datasheet.read_figures("tplh_5 = 2e-9\n", ["tplh_5", "tphl_5"])
    with pytest.raises(SpiceError, match="unreadable value for tplh_5"):
        datasheet.read_figures("tplh_5 = nan\n", ["tplh_5"])
    with pytest.raises(SpiceError, match="not finite"):
        datasheet.read_figures("tplh_5 = 1e999\n", ["tplh_5"])


def test_rc_delay_matches_hand_value(tmp_path):
    print("ngspice on a 1 kohm, 1 pF network against RC ln 2")
    deck = (CASES / "rc_delay.sp").read_text()
    spice.run(deck, tmp_path)
    figures = datasheet.read_figures((tmp_path / "run.log").read_text(), ["rc_delay", "rc_final"])
    assert figures["rc_delay"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.01)
    assert figures["rc_final"] == pytest.approx(1.0, abs=1e-3)


def test_failed_measure_is_refused(tmp_path):
    print("ngspice with a measure that cannot trigger")
    deck = (CASES / "rc_unreached.sp").read_text()
    with pytest.raises(SpiceError, match="failed|out of interval"):
        spice.run(deck, tmp_path)


# whole runs, no datasheet written on failure

def stale_outputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (f"{CELL}.rst", f"{CELL}_delay.svg"):
        (folder / name).write_text("from an earlier run\n")


def assert_nothing_written(folder):
    assert not (folder / f"{CELL}.rst").exists()
    assert not (folder / f"{CELL}_delay.svg").exists()
    assert not list(folder.glob("*.partial"))


def test_missing_netlist_writes_nothing(tmp_path):
    print("no extracted netlist")
    output = tmp_path / "doc"
    stale_outputs(output)
    with pytest.raises(SpiceError, match="no extracted netlist"):
        datasheet.generate(CELL, output, extracted=tmp_path / "none", runs=tmp_path / "runs")
    assert_nothing_written(output)


def test_unknown_cell_exits_non_zero(tmp_path):
    print("a cell without a datasheet set-up")
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["datasheet", "adbank_nothing", str(tmp_path)])
    assert "no datasheet set up" in str(stop.value.code)


@pytest.mark.parametrize("output_text, message", [
    ("tplh_0              =  1.2.3e-09 targ= 1e-9\nron_n = 2,5e1\n", "unreadable value for tplh_0"),
    ("Error: measure  tplh_0  trig(TARG) : out of interval\n"
     " meas tran tplh_0 trig v(a) val=0.6 rise=1 targ v(pad) val=1.65 rise=1 failed!\n", "failed|out of interval"),
])
def test_bad_ngspice_output_writes_nothing(tmp_path, monkeypatch, output_text, message):
    print(f"ngspice printing {output_text.splitlines()[0][:40]!r}")
    fake = fake_ngspice(tmp_path / "bin", output_text)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    output = tmp_path / "doc"
    stale_outputs(output)
    with pytest.raises(SpiceError, match=message):
        datasheet.generate(CELL, output, extracted=fake_netlist(tmp_path / "extracted"), runs=tmp_path / "runs")
    assert_nothing_written(output)


def test_failed_second_look_writes_nothing(tmp_path, monkeypatch):
    print("runs whose VOL is twice the hand value")
    results = made_up_results()
    results["ss"]["devices"]["ron_n"] /= 2
    monkeypatch.setattr(datasheet, "run_all", lambda work: results)
    output = tmp_path / "doc"
    stale_outputs(output)
    with pytest.raises(DatasheetError, match="second look failed for VOL at 2 SL"):
        datasheet.generate(CELL, output, extracted=fake_netlist(tmp_path / "extracted"), runs=tmp_path / "runs")
    assert_nothing_written(output)


def test_good_runs_write_the_datasheet(tmp_path, monkeypatch):
    print("made-up runs that pass every check")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_results())
    output = tmp_path / "doc"
    extracted = fake_netlist(tmp_path / "extracted")
    datasheet.generate(CELL, output, extracted=extracted, runs=tmp_path / "runs",
                       arguments=[CELL, "build/doc"])
    text = (output / f"{CELL}.rst").read_text()
    assert text.startswith(".. Generated by adbank/datasheet.py")
    assert "Do not edit" in text.splitlines()[0]
    assert "python -m adbank.datasheet adbank_out_std build/doc" in text
    assert f"this run's file sha256 {datasheet.sha256(extracted / f'{CELL}.spice')[:12]}" in text
    assert "Second look" in text and "so an exchange of the two edges fails the check" in text
    assert (output / f"{CELL}_delay.svg").read_bytes().startswith(b"<?xml")


def test_plot_is_reproducible():
    print("the delay plot drawn twice")
    figures, _ = made_up_figures()
    first = datasheet.plot(CELL, figures)
    second = datasheet.plot(CELL, figures)
    assert first == second
    assert b"<dc:date>" not in first


# three-state cell

TRI = "adbank_tri_std"
TRI_STUB = CASES / "switched_tri_std.spice"
RATED = datasheet.CELLS[TRI]["rated_sl"] * datasheet.SL_PF


def made_up_tri_results(corners=CORNERS):
    """Raw results of adbank_tri_std, every second look in agreement"""
    results = made_up_results(corners)
    for name in corners:
        slow = 1.6 if name == "ss" else 1.0
        tplh, tphl = delays(name, RATED)
        tplz, tphz = 1.5 * slow, 1.6 * slow
        results[name].update(
            switching=dict(tpzh=1.01 * tplh * 1e-9, tpzl=1.01 * tphl * 1e-9, tplz=tplz * 1e-9, tphz=tphz * 1e-9),
            leakage=dict(leak_a0_low=16e-12 * slow, leak_a1_low=15e-12 * slow,
                         leak_a0_high=-2.5e-12 * slow, leak_a1_high=-2.6e-12 * slow),
            off_devices=dict(off_p=16e-12 * slow, off_n=-2.6e-12 * slow),
            second_enable_rise=dict(input_at=2.08e-9, output_at=2.08e-9 + 1.01 * tplh * 1e-9),
            second_enable_fall=dict(input_at=2.08e-9, output_at=2.08e-9 + 1.01 * tphl * 1e-9),
            second_disable_rise=dict(input_at=2.08e-9, output_at=2.08e-9 + tplz * 1e-9),
            second_disable_fall=dict(input_at=2.08e-9, output_at=2.08e-9 + tphz * 1e-9),
        )
    return results


def made_up_tri_figures(corners=CORNERS):
    results = made_up_tri_results(corners)
    return datasheet.tables(results, corners), results


def tri_checks(figures, results):
    return datasheet.second_look(figures, results, CORNERS, datasheet.CELLS[TRI]["rated_sl"])


def test_made_up_tri_runs_pass_every_check():
    print("three-state figures that agree with every second look")
    figures, results = made_up_tri_figures()
    checks = tri_checks(figures, results)
    assert len(checks) == 18 and all(check["passed"] for check in checks)


@pytest.mark.parametrize("key, title, edge", [("tpzh", "tPZH", "rise"), ("tpzl", "tPZL", "fall")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_enable_tolerance_edges(key, title, edge, sign, margin, passes):
    print(f"{title} off its second run by {sign * (datasheet.ENABLE_TOLERANCE + margin):+.6f}")
    figures, results = made_up_tri_figures()
    run = results["tt"][f"second_enable_{edge}"]
    reference = (run["output_at"] - run["input_at"]) * 1e9
    figures["tt"]["switching"][key] = reference * (1 + sign * (datasheet.ENABLE_TOLERANCE + margin))
    assert by_figure(tri_checks(figures, results), title, "tt")["passed"] is passes


@pytest.mark.parametrize("key, title, edge", [("tplz", "tPLZ", "rise"), ("tphz", "tPHZ", "fall")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_disable_tolerance_edges(key, title, edge, sign, margin, passes):
    print(f"{title} off its second run by {sign * (datasheet.DISABLE_TOLERANCE + margin):+.6f}")
    figures, results = made_up_tri_figures()
    run = results["ss"][f"second_disable_{edge}"]
    reference = (run["output_at"] - run["input_at"]) * 1e9
    figures["ss"]["switching"][key] = reference * (1 + sign * (datasheet.DISABLE_TOLERANCE + margin))
    assert by_figure(tri_checks(figures, results), title, "ss")["passed"] is passes


@pytest.mark.parametrize("pad, title, device", [("low", "Leakage at PAD 0 V", "off_p"),
                                                ("high", "Leakage at PAD IOVDD", "off_n")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, passes", [(-1e-6, True), (1e-6, False)])
def test_leakage_tolerance_edges(pad, title, device, sign, margin, passes):
    print(f"{title} off the device alone by {sign * (datasheet.LEAK_TOLERANCE + margin):+.6f}")
    figures, results = made_up_tri_figures()
    reference = abs(results["ss"]["off_devices"][device]) * 1e9
    figures["ss"]["leakage"][pad] = reference * (1 + sign * (datasheet.LEAK_TOLERANCE + margin))
    assert by_figure(tri_checks(figures, results), title, "ss")["passed"] is passes


@pytest.mark.parametrize("part, key, title", [
    ("switching", "tpzl", "tPZL"), ("switching", "tphz", "tPHZ"), ("leakage", "high", "Leakage at PAD IOVDD")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_three_state_figure_off_by_two_fails(part, key, title, factor):
    print(f"{title} scaled by {factor}")
    figures, results = made_up_tri_figures()
    figures["ss"][part][key] *= factor
    assert not by_figure(tri_checks(figures, results), title, "ss")["passed"]


@pytest.mark.parametrize("part, first, second, titles", [
    ("switching", "tpzh", "tpzl", ("tPZH", "tPZL")),
    ("switching", "tplz", "tphz", ("tPLZ", "tPHZ")),
    ("leakage", "low", "high", ("Leakage at PAD 0 V", "Leakage at PAD IOVDD")),
])
def test_exchanged_three_state_figures_fail(part, first, second, titles):
    print(f"{titles[0]} and {titles[1]} exchanged at both corners")
    figures, results = made_up_tri_figures()
    for name in CORNERS:
        data = figures[name][part]
        data[first], data[second] = data[second], data[first]
    checks = tri_checks(figures, results)
    assert not all(check["passed"] for check in checks if check["figure"].startswith(titles))
    corners = ["ss"] if part == "leakage" else ["tt", "ss"]
    assert datasheet.exchange_seen(tri_checks(*made_up_tri_figures()), *titles) == corners


def test_exchange_of_close_disable_times_is_not_seen():
    print("tPLZ and tPHZ 0.5 % apart")
    figures, results = made_up_tri_figures()
    for name in CORNERS:
        rise, fall = results[name]["second_disable_rise"], results[name]["second_disable_fall"]
        tplz = (rise["output_at"] - rise["input_at"]) * 1e9
        fall["output_at"] = fall["input_at"] + 1.005 * tplz * 1e-9
        figures[name]["switching"].update(tplz=tplz, tphz=1.005 * tplz)
    checks = tri_checks(figures, results)
    assert all(check["passed"] for check in checks)
    assert datasheet.exchange_seen(checks, "tPLZ", "tPHZ") == []
    assert "cannot see an exchange of tPLZ and tPHZ" in datasheet.exchange_text("tPLZ and tPHZ", [])


def test_exchange_needs_both_checks():
    print("an exchange asked of a pair with one side missing")
    figures, results = made_up_tri_figures()
    checks = [check for check in tri_checks(figures, results) if not check["figure"].startswith("tPZL")]
    with pytest.raises(DatasheetError, match="one tPZH and one tPZL check"):
        datasheet.exchange_seen(checks, "tPZH", "tPZL")


@pytest.mark.parametrize("first, second", [(16e-12, 15e-12), (15e-12, 16e-12)])
def test_leakage_takes_the_larger_level_of_a(first, second):
    print(f"leakage at PAD 0 V of {first:g} and {second:g} A with A low and high")
    found = dict(leak_a0_low=first, leak_a1_low=second, leak_a0_high=-second, leak_a1_high=-first)
    leakage = datasheet.leakage(found)
    assert leakage["low"] == pytest.approx(16e-3) and leakage["high"] == pytest.approx(16e-3)


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_switching_and_leakage_are_the_largest(first, second):
    print(f"tPHZ and leakage of {first} and {second} at tt and ss")
    figures, _ = made_up_tri_figures()
    figures["tt"]["switching"]["tphz"], figures["ss"]["switching"]["tphz"] = first, second
    figures["tt"]["leakage"]["low"], figures["ss"]["leakage"]["low"] = first, second
    text = "\n".join(datasheet.three_state_sections(TRI, figures, CORNERS))
    assert '"tPHZ at 2 SL (ns)", "{}", "{}", "2.50"'.format(*(f"{value:.2f}" for value in (first, second))) in text
    assert '"PAD at 0 V", "{:.3g}", "{:.3g}", "2.5"'.format(first, second) in text


@pytest.mark.parametrize("delay, passes", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_switching_time_must_be_positive(delay, passes):
    print(f"tPLZ of {delay} s")
    results = made_up_tri_results()
    results["tt"]["switching"]["tplz"] = delay
    if passes:
        datasheet.tables(results, CORNERS)
    else:
        with pytest.raises(DatasheetError, match="tplz of .* is not a delay"):
            datasheet.tables(results, CORNERS)


def test_tri_datasheet_has_its_own_sections():
    print("rendered text of adbank_tri_std and adbank_out_std")
    figures, results = made_up_tri_figures()
    checks = tri_checks(figures, results)
    run = dict(arguments=[TRI, "build/doc"], netlist="n.spice", sha256="0" * 64, schematic="s.spice",
               devices="d", drawn="2 instances (1 NMOS, 1 PMOS)", pairs=dict(PAIR_ENTRY, gds_sha256=MADE_UP_HASHES))
    text = datasheet.render(TRI, figures, checks, True, CORNERS, run)
    for part in ("Enable and disable\n---", "Leakage\n---", '"EN", "input"', "three-state output",
                 "EN is held high for these delays", "within 1 %", "within 10 %", "500 ohm",
                 "At 2 SL on the extracted cell, tPZH is 1.0 % longer at tt",
                 "Devices for the leakage"):
        assert part in text, part
    plain_figures, plain_results = made_up_figures()
    plain = datasheet.render(CELL, plain_figures, datasheet.second_look(plain_figures, plain_results, CORNERS),
                             True, CORNERS, dict(run, arguments=[CELL, "build/doc"]))
    assert "EN" not in plain and "Leakage" not in plain and "tPZH" not in plain


@pytest.mark.parametrize("share, expected", [
    (0.94, "tPZH is 1.0 % longer at tt and 6.0 % shorter at ss than tPLH"),
    (1.03, "tPZH is 1.0 % longer at tt and 3.0 % longer at ss than tPLH"),
])
def test_enable_times_against_the_data_delays_come_from_the_run(share, expected):
    print(f"tPZH at ss {share:g} times tPLH")
    figures, _ = made_up_tri_figures()
    ss = figures["ss"]
    ss["switching"]["tpzh"] = share * ss["delay"][RATED]["tplh"]
    sentence = datasheet.enable_against_data(figures, datasheet.CELLS[TRI]["rated_sl"])
    print(sentence)
    assert sentence.startswith("At 2 SL on the extracted cell, ")
    assert expected in sentence
    assert "tPZL is 1.0 % longer at tt and 1.0 % longer at ss than tPHL" in sentence


# decks of the three-state cell on an ideal stand-in

def plain_header(corner):
    return f".param vdd={corner['vdd']:g} vddio={corner['vddio']:g}"


STUB_CPAD_PF, STUB_RUP, STUB_RDN = 1.0, 500.0, 400.0


def test_switching_deck_against_hand_values(tmp_path, monkeypatch):
    print("enable and disable at 2 SL of the ideal stand-in against closed forms")
    monkeypatch.setattr(spice, "header", plain_header)
    corner, vddio, pull = CORNERS["tt"], CORNERS["tt"]["vddio"], datasheet.PULL_OHMS
    deck, expected = datasheet.switching_deck(TRI_STUB, TRI, corner, RATED)
    spice.run(deck, tmp_path)
    found = datasheet.read_figures((tmp_path / "run.log").read_text(), expected)
    total = (RATED + STUB_CPAD_PF) * 1e-12
    move = datasheet.DISABLE_MOVE * vddio
    low, high = vddio * STUB_RDN / (STUB_RDN + pull), vddio * pull / (STUB_RUP + pull)
    hand = dict(
        tpzh=STUB_RUP * total * math.log(2), tpzl=STUB_RDN * total * math.log(2),
        tplz=pull * total * math.log((vddio - low) / (vddio - low - move)),
        tphz=pull * total * math.log(high / (high - move)),
    )
    for key, value in hand.items():
        print(f"  {key}: {found[key] * 1e9:.4f} ns, {value * 1e9:.4f} ns by hand")
        assert found[key] == pytest.approx(value, rel=3e-3), key


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_deck_against_hand_values(tmp_path, monkeypatch, edge):
    print(f"second-look disable deck of the stand-in, {edge}")
    monkeypatch.setattr(spice, "header", plain_header)
    corner, vddio, pull = CORNERS["ss"], CORNERS["ss"]["vddio"], datasheet.PULL_OHMS
    deck, expected = datasheet.disable_deck(TRI_STUB, TRI, corner, RATED, edge)
    spice.run(deck, tmp_path)
    found = datasheet.read_figures((tmp_path / "run.log").read_text(), expected)
    total = (RATED + STUB_CPAD_PF) * 1e-12
    move = datasheet.DISABLE_MOVE * vddio
    if edge == "rise":
        start = vddio * STUB_RDN / (STUB_RDN + pull)
        hand = pull * total * math.log((vddio - start) / (vddio - start - move))
    else:
        start = vddio * pull / (STUB_RUP + pull)
        hand = pull * total * math.log(start / (start - move))
    assert found["output_at"] - found["input_at"] == pytest.approx(hand, rel=3e-3)


def test_leakage_deck_against_hand_values(tmp_path, monkeypatch):
    print("leakage of the stand-in, 100 Mohm to IOVDD and 400 Mohm to IOVSS")
    monkeypatch.setattr(spice, "header", plain_header)
    vddio = CORNERS["tt"]["vddio"]
    deck, expected = datasheet.leakage_deck(TRI_STUB, TRI, CORNERS["tt"])
    spice.run(deck, tmp_path)
    leakage = datasheet.leakage(datasheet.read_figures((tmp_path / "run.log").read_text(), expected))
    assert leakage["low"] == pytest.approx(vddio / 100e6 * 1e9, rel=1e-4)
    assert leakage["high"] == pytest.approx(vddio / 400e6 * 1e9, rel=1e-4)


# devices on PAD in the netlist under test

def test_pad_devices_of_an_extracted_netlist(tmp_path):
    print("final devices with extracted net names and either terminal on PAD")
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([
        f".subckt {TRI} A EN PAD IOVDD IOVSS VDD VSS",
        "X0 PAD__label2xt7 gp IOVDD__label6xt13 IOVDD__label6xt9 sg13_hv_pmos ad=0.95p w=5u l=0.4u",
        "X1 IOVSS__label3xt1 gn PAD__label2xt4 IOVSS__label3xt0 sg13_hv_nmos as=0.9p w=5u\n+ l=0.45u",
        "X2 PAD__label2xt3 IOVSS IOVSS IOVSS sg13_hv_nmos w=20u l=0.6u",
        "X3 gn pd1 IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u",
        f".ends {TRI}",
    ]) + "\n")
    devices = datasheet.pad_devices(path, TRI)
    assert [device["pad_first"] for device in devices["pmos"]] == [True]
    assert [device["pad_first"] for device in devices["nmos"]] == [False]
    assert devices["nmos"][0]["params"] == "as=0.9p w=5u l=0.45u"
    deck, _ = datasheet.off_devices_deck(devices, CORNERS["tt"])
    assert "xn0 0 0 drain_n 0 sg13_hv_nmos as=0.9p w=5u l=0.45u" in deck
    assert "xp0 drain_p iovdd iovdd iovdd sg13_hv_pmos ad=0.95p w=5u l=0.4u" in deck


def test_pad_devices_missing_fail(tmp_path):
    print("a netlist without a final PMOS on PAD")
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {TRI} A EN PAD IOVDD IOVSS VDD VSS\n"
                    "X1 IOVSS gn PAD IOVSS sg13_hv_nmos w=30u l=0.45u\n.ends\n")
    with pytest.raises(DatasheetError, match="no pmos with a driven gate on PAD"):
        datasheet.pad_devices(path, TRI)


# whole runs of the three-state cell, no datasheet written on failure

def tri_netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{TRI}.spice").write_text((ROOT / "cells" / f"{TRI}.spice").read_text())
    return folder


def assert_no_tri_datasheet(folder):
    assert not (folder / f"{TRI}.rst").exists()
    assert not (folder / f"{TRI}_delay.svg").exists()
    assert not list(folder.glob("*.partial"))


def test_tri_missing_netlist_writes_nothing(tmp_path):
    print("adbank_tri_std without an extracted netlist")
    with pytest.raises(SpiceError, match="no extracted netlist"):
        datasheet.generate(TRI, tmp_path / "doc", extracted=tmp_path / "none", runs=tmp_path / "runs")
    assert_no_tri_datasheet(tmp_path / "doc")


def test_tri_failed_leakage_look_writes_nothing(tmp_path, monkeypatch):
    print("adbank_tri_std runs whose PMOS alone leaks half of the cell")
    results = made_up_tri_results()
    results["ss"]["off_devices"]["off_p"] /= 2
    monkeypatch.setattr(datasheet, "run_all", lambda work: results)
    output = tmp_path / "doc"
    with pytest.raises(DatasheetError, match="second look failed for Leakage at PAD 0 V"):
        datasheet.generate(TRI, output, extracted=tri_netlist(tmp_path / "extracted"), runs=tmp_path / "runs")
    assert_no_tri_datasheet(output)


def test_tri_missing_run_writes_nothing(tmp_path, monkeypatch):
    print("adbank_tri_std runs without the leakage of ss")
    results = made_up_tri_results()
    del results["ss"]["leakage"]["leak_a1_high"]
    monkeypatch.setattr(datasheet, "run_all", lambda work: results)
    output = tmp_path / "doc"
    with pytest.raises(DatasheetError, match="no leak_a1_high"):
        datasheet.generate(TRI, output, extracted=tri_netlist(tmp_path / "extracted"), runs=tmp_path / "runs")
    assert_no_tri_datasheet(output)


def test_tri_garbled_ngspice_output_writes_nothing(tmp_path, monkeypatch):
    print("ngspice printing a garbled enable time for adbank_tri_std")
    fake = fake_ngspice(tmp_path / "bin", "tpzh               =  3.1.2e-09 targ= 1e-9\n")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    output = tmp_path / "doc"
    with pytest.raises(SpiceError, match="unreadable value for tpzh"):
        datasheet.generate(TRI, output, extracted=tri_netlist(tmp_path / "extracted"), runs=tmp_path / "runs")
    assert_no_tri_datasheet(output)


def test_tri_good_runs_write_the_datasheet(tmp_path, monkeypatch):
    print("made-up adbank_tri_std runs that pass every check")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_tri_results())
    output = tmp_path / "doc"
    datasheet.generate(TRI, output, extracted=tri_netlist(tmp_path / "extracted"), runs=tmp_path / "runs",
                       arguments=[TRI, "build/doc"])
    text = (output / f"{TRI}.rst").read_text()
    assert "python -m adbank.datasheet adbank_tri_std build/doc" in text
    assert "2 instances (1 NMOS, 1 PMOS) on PAD" in text
    assert (output / f"{TRI}_delay.svg").is_file()


# drivers per supply pair

PAIR_ENTRY = dict(count=11, limit="quiet_spike_v", corner="tt", command="python -m adbank.pair build/doc",
                  circuit_sha256="1" * 64, netlist_sha256="2" * 64)
LAYOUTS = (CELL, TRI, *datasheet.SUPPLY_SLICES)
MADE_UP_HASHES = {CELL: "4" * 64, "adbank_dvdd": "5" * 64, "adbank_dvss": "6" * 64, TRI: "7" * 64}


def stand_in_layouts(folder):
    """Made-up GDS files of the drivers and the supply slices, and their sha256"""
    folder.mkdir(parents=True, exist_ok=True)
    for name in LAYOUTS:
        (folder / f"{name}.gds").write_text(f"stand-in layout of {name}\n")
    return folder


def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, bool):
        return "true" if value else "false"
    return str(value) if isinstance(value, (int, float)) else f'"{value}"'


def pair_record(folder, cell=CELL, gds=None, **changes):
    """A record of the pair study for cell, with the sha256 of its schematic in cells/ and of the layouts in gds"""
    gds = Path(gds or datasheet.GDS)
    layouts = [cell, *datasheet.SUPPLY_SLICES]
    entry = dict(PAIR_ENTRY, circuit_sha256=datasheet.circuit_sha256(ROOT / "cells" / f"{cell}.spice"),
                 gds_sha256={name: datasheet.sha256(gds / f"{name}.gds") for name in layouts})
    entry.update(changes)
    lines = [f"[{cell}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items() if value is not None]
    path = Path(folder) / "pairs.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(autouse=True)
def layouts(tmp_path, monkeypatch):
    """Stand-in layouts and a pair record of both drivers, so that no test reads build/ or the committed record"""
    folder = stand_in_layouts(tmp_path / "gds")
    monkeypatch.setattr(datasheet, "GDS", folder)
    record = tmp_path / "record"
    record.mkdir()
    text = "".join(pair_record(record, cell, folder).read_text() for cell in (CELL, TRI))
    (record / "pairs.toml").write_text(text)
    monkeypatch.setattr(datasheet, "PAIRS_RECORD", record / "pairs.toml")
    return folder


def test_pair_entry_is_read(tmp_path, layouts):
    print("a record of the pair study")
    entry = datasheet.drivers_per_pair(CELL, pair_record(tmp_path), gds=layouts)
    assert entry["count"] == 11 and entry["limit"] == "quiet_spike_v"


def test_missing_pair_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no drivers-per-pair record"):
        datasheet.drivers_per_pair(CELL, tmp_path / "pairs.toml")


def test_garbled_pair_record_fails(tmp_path):
    record = tmp_path / "pairs.toml"
    record.write_text("[adbank_out_std]\ncount = = 11\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.drivers_per_pair(CELL, record)


def test_pair_record_without_the_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no entry for adbank_out_std"):
        datasheet.drivers_per_pair(CELL, pair_record(tmp_path, cell=TRI))


@pytest.mark.parametrize("key", datasheet.PAIR_KEYS)
def test_pair_entry_without_each_key_fails(tmp_path, layouts, key):
    print(f"a pair record without {key}")
    with pytest.raises(DatasheetError, match=f"lacks {key}$"):
        datasheet.drivers_per_pair(CELL, pair_record(tmp_path, **{key: None}), gds=layouts)


def test_pair_entry_of_one_driver_is_read(tmp_path, layouts):
    print("a record of a search in which two drivers already fail")
    assert datasheet.drivers_per_pair(CELL, pair_record(tmp_path, count=1), gds=layouts)["count"] == 1


@pytest.mark.parametrize("changes, message", [
    (dict(count=0), "not a whole number"),
    (dict(count="11"), "not a whole number"),
    (dict(count=True), "not a whole number"),
    (dict(count=11.0), "not a whole number"),
    (dict(limit="quiet_spike"), "unknown limiting figure"),
    (dict(circuit_sha256="3" * 64), "has changed since the pair study ran"),
    (dict(gds_sha256="3" * 64), "must be a table"),
    (dict(gds_sha256={CELL: "3" * 64, "adbank_dvdd": 7, "adbank_dvss": "3" * 64}), "must be a table"),
    (dict(gds_sha256={CELL: "3" * 64, "adbank_dvdd": "3" * 64}), "lacks adbank_dvss$"),
])
def test_bad_pair_entry_fails(tmp_path, layouts, changes, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.drivers_per_pair(CELL, pair_record(tmp_path, **changes), gds=layouts)


@pytest.mark.parametrize("name", [CELL, *datasheet.SUPPLY_SLICES])
def test_changed_layout_fails(tmp_path, layouts, name):
    print(f"a record made before the layout of {name} changed")
    record = pair_record(tmp_path, gds=layouts)
    (layouts / f"{name}.gds").write_text(f"stand-in layout of {name}, moved\n")
    with pytest.raises(DatasheetError, match=f"the layout of {name} has changed since the pair study ran"):
        datasheet.drivers_per_pair(CELL, record, gds=layouts)


def test_missing_layout_fails(tmp_path, layouts):
    record = pair_record(tmp_path, gds=layouts)
    (layouts / "adbank_dvss.gds").unlink()
    with pytest.raises(DatasheetError, match="no layout .*adbank_dvss.gds"):
        datasheet.drivers_per_pair(CELL, record, gds=layouts)


def test_entry_that_takes_another_count_needs_its_layout(tmp_path, layouts):
    print("adbank_tri_std taking the count of adbank_out_std, whose layout the record lacks")
    hashes = {name: datasheet.sha256(layouts / f"{name}.gds") for name in (TRI, *datasheet.SUPPLY_SLICES)}
    record = pair_record(tmp_path, cell=TRI, same_as=CELL, delays_apart=0.0031, gds_sha256=hashes)
    with pytest.raises(DatasheetError, match=f"lacks {CELL}$"):
        datasheet.drivers_per_pair(TRI, record, gds=layouts)
    hashes[CELL] = datasheet.sha256(layouts / f"{CELL}.gds")
    record = pair_record(tmp_path, cell=TRI, same_as=CELL, delays_apart=0.0031, gds_sha256=hashes)
    assert datasheet.drivers_per_pair(TRI, record, gds=layouts)["same_as"] == CELL


def test_moved_riser_makes_the_record_stale(tmp_path, monkeypatch):
    print("the built adbank_out_std and supply slices, built again, then with the ul riser 1 um to the left")
    from adbank import cells, driver
    gds = tmp_path / "built"
    for name in (CELL, *datasheet.SUPPLY_SLICES):
        cells.write(name, gds)
    record = pair_record(tmp_path, gds=gds)
    cells.write(CELL, gds)
    assert datasheet.drivers_per_pair(CELL, record, gds=gds)["count"] == 11
    monkeypatch.setitem(driver.RISER_X, "ul", driver.RISER_X["ul"] - 1000)
    cells.write(CELL, gds)
    with pytest.raises(DatasheetError, match=f"the layout of {CELL} has changed"):
        datasheet.drivers_per_pair(CELL, record, gds=gds)


@pytest.mark.parametrize("limit, words", [
    ("quiet_spike_v", "With 12 drivers the quiet spike with PAD0 held low is the first figure past its budget"),
    ("analog_ground_mv", "With 12 drivers the analog ground is the first figure past its budget"),
    ("", "The search stops at its largest count"),
])
def test_pair_section_names_the_limit(limit, words):
    text = "\n".join(datasheet.pair_section(CELL, dict(PAIR_ENTRY, limit=limit, gds_sha256=MADE_UP_HASHES)))
    assert "can serve 11 of these drivers" in text
    assert words in text
    assert (". The count holds at the rated load only. With 2 pF on every output, 12 drivers put the quiet spike past "
            "its budget at tt.\n") in text
    assert text.count("The count holds at the rated load only.") == 1
    assert "python -m adbank.pair build/doc" in text
    assert "adbank_out_std (GDS sha256 444444444444), adbank_dvdd (GDS sha256 555555555555)" in text


def test_pair_section_of_a_cell_that_takes_another_count():
    entry = dict(PAIR_ENTRY, same_as=CELL, delays_apart=0.0031, gds_sha256=MADE_UP_HASHES)
    text = "\n".join(datasheet.pair_section(TRI, entry))
    assert "The count is that of adbank_out_std" in text and "within 0.31 %" in text
    assert text.count("The count holds at the rated load only.") == 1
    assert "extracted from the layouts of adbank_out_std (GDS sha256 444444444444)" in text
    assert "777777777777" not in text


def test_stale_pair_record_writes_nothing(tmp_path, monkeypatch):
    print("a record made before the schematic changed")
    monkeypatch.setattr(datasheet, "run_all", lambda work: made_up_results())
    output = tmp_path / "doc"
    stale_outputs(output)
    with pytest.raises(DatasheetError, match="has changed since"):
        datasheet.generate(CELL, output, extracted=fake_netlist(tmp_path / "extracted"), runs=tmp_path / "runs",
                           pairs_record=pair_record(tmp_path, circuit_sha256="3" * 64))
    assert_nothing_written(output)


def test_circuit_digest_ignores_comments_and_spacing(tmp_path):
    print("a schematic with a new comment, a blank line and wider spacing, then with one width changed")
    drawn = (ROOT / "cells" / f"{CELL}.spice").read_text()
    commented = tmp_path / "commented.spice"
    commented.write_text("* a note on the taper\n\n" + drawn.replace(" w=", "   w="))
    assert datasheet.circuit_sha256(commented) == datasheet.circuit_sha256(ROOT / "cells" / f"{CELL}.spice")
    resized = tmp_path / "resized.spice"
    line = "XMP_pu1 pu1 ul IOVDD IOVDD sg13_hv_pmos w=0.5u l=1u ng=1"
    assert line in drawn
    resized.write_text(drawn.replace(line, line.replace("w=0.5u", "w=1u")))
    assert datasheet.circuit_sha256(resized) != datasheet.circuit_sha256(ROOT / "cells" / f"{CELL}.spice")
