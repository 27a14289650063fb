"""input and input_threshold benches of adbank_in, on stand-ins and on its schematic"""

import math
from pathlib import Path

import pytest

from adbank import bench, spice
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_in.spice"
INPUT = ROOT / "benches" / "input.sp"
THRESHOLD = ROOT / "benches" / "input_threshold.sp"
SCHEMATIC = ROOT / "cells" / "adbank_in.spice"
TYPICAL = spice.corners()["tt"]
VDDIO = TYPICAL["vddio"]

# deck values
LOAD = 0.2e-12
LOW_SHARE = 0.1
HIGH_SHARE = 0.9


def stub(folder, **values):
    """Write the stand-in with its parameters replaced"""
    defaults = dict(threshold=1.4, width=0.2, low=0, high=1, rup="1k", rdn="1k")
    line = " ".join(f"{name}={value}" for name, value in defaults.items())
    text = STUB.read_text()
    assert line in text
    defaults.update(values)
    text = text.replace(line, " ".join(f"{name}={value}" for name, value in defaults.items()))
    path = Path(folder) / "stub.spice"
    path.write_text(text)
    return path


def run(deck, netlist, folder):
    return spice.run(bench.deck_text(deck, netlist, TYPICAL), Path(folder) / "run")


def crossing(threshold, width, low, high, share):
    """PAD level at which Y reaches share of VDD on the stand-in's linear transfer"""
    return threshold + width * ((share - low) / (high - low) - 0.5)


@pytest.mark.parametrize("threshold", [1.2, 1.4, 1.7])
def test_threshold_bench_against_hand_values(tmp_path, threshold):
    print(f"input_threshold on a stand-in switching at {threshold} V")
    figures = run(THRESHOLD, stub(tmp_path, threshold=threshold), tmp_path)
    assert figures["switch_v"] == pytest.approx(threshold, abs=1e-4)
    assert figures["vil_v"] == pytest.approx(crossing(threshold, 0.2, 0, 1, LOW_SHARE), abs=1e-4)
    assert figures["vih_v"] == pytest.approx(crossing(threshold, 0.2, 0, 1, HIGH_SHARE), abs=1e-4)


@pytest.mark.parametrize("deck", [INPUT, THRESHOLD], ids=["input", "input_threshold"])
def test_thresholds_just_inside_each_criterion(tmp_path, deck):
    print(f"{deck.stem}: Y swings from 9 % to 91 % of VDD")
    figures = run(deck, stub(tmp_path, low=0.09, high=0.91), tmp_path)
    assert figures["vil_v"] == pytest.approx(crossing(1.4, 0.2, 0.09, 0.91, LOW_SHARE), abs=1e-4)
    assert figures["vih_v"] == pytest.approx(crossing(1.4, 0.2, 0.09, 0.91, HIGH_SHARE), abs=1e-4)


@pytest.mark.parametrize("deck", [INPUT, THRESHOLD], ids=["input", "input_threshold"])
@pytest.mark.parametrize("levels, figure", [(dict(low=0.11), "vil_"), (dict(high=0.89), "vih_")],
                         ids=["low_above_10", "high_below_90"])
def test_thresholds_just_past_each_criterion_fail(tmp_path, deck, levels, figure):
    print(f"{deck.stem}: Y never passes one criterion, {levels}")
    with pytest.raises(SpiceError, match=figure):
        run(deck, stub(tmp_path, **levels), tmp_path)


def step_delay(resistance):
    """50 % delay of an RC driven by a step"""
    return resistance * LOAD * math.log(2)


@pytest.mark.parametrize("rup, rdn", [(1000, 3000), (3000, 1000)])
def test_input_delay_against_hand_values(tmp_path, rup, rdn):
    print(f"input delays on a stand-in with {rup} ohm up and {rdn} ohm down")
    netlist = stub(tmp_path, threshold=VDDIO / 2, width=0.001, rup=rup, rdn=rdn)
    figures = run(INPUT, netlist, tmp_path)
    assert figures["tplh_ns"] == pytest.approx(step_delay(rup) * 1e9, rel=0.02)
    assert figures["tphl_ns"] == pytest.approx(step_delay(rdn) * 1e9, rel=0.02)
    assert figures["tp_ns"] == pytest.approx(step_delay((rup + rdn) / 2) * 1e9, rel=0.02)
    assert figures["tp_ns"] == pytest.approx((figures["tplh_ns"] + figures["tphl_ns"]) / 2, rel=1e-6)


def test_missing_cell_fails(tmp_path):
    print("input bench without a cell netlist")
    with pytest.raises(SpiceError, match="exited"):
        run(INPUT, tmp_path / "none.spice", tmp_path)


def test_garbled_cell_fails(tmp_path):
    print("input bench on a stand-in cut off before its end")
    text = stub(tmp_path).read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text.split("bup ")[0])
    with pytest.raises(SpiceError):
        run(INPUT, cut, tmp_path)


def test_first_node_missing_fails(tmp_path):
    print("input_threshold on a stand-in without the first inverter's node")
    text = stub(tmp_path).read_text().replace("bfirst first ", "bfirst other ")
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match="switch_"):
        run(THRESHOLD, netlist, tmp_path)


def kit_front_end():
    """The schematic's pad resistor and both clamps, as they stand in cells/adbank_in.spice"""
    lines = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith(("XR_pad ", "XMN_clamp ", "XMP_clamp "))]
    assert len(lines) == 3
    return "\n".join(lines)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_input_delay_with_the_kit_clamps(tmp_path, name):
    print(f"input delays at {name} with the schematic's rppd and gate-off MOS clamps on PAD")
    corner = spice.corners()[name]
    text = stub(tmp_path, threshold=corner["vddio"] / 2, width=0.001).read_text()
    netlist = tmp_path / "clamped.spice"
    netlist.write_text(text.replace(".ends", f"{kit_front_end()}\n.ends"))
    figures = spice.run(bench.deck_text(INPUT, netlist, corner), tmp_path / "run")
    assert figures["tp_ns"] == pytest.approx(step_delay(1000) * 1e9, rel=0.02)


def test_input_bench_on_the_schematic_at_ss(tmp_path):
    print("benches/input.sp on the schematic of adbank_in at ss, no kit model altered")
    assert not [line for line in INPUT.read_text().splitlines() if line.lower().startswith(("alter", ".model"))]
    figures = spice.run(bench.deck_text(INPUT, SCHEMATIC, spice.corners()["ss"]), tmp_path / "run")
    print(f"  tp {figures['tp_ns']:.3f} ns, VIL {figures['vil_v']:.3f} V, VIH {figures['vih_v']:.3f} V")
    assert 0 < figures["tplh_ns"] < 5 and 0 < figures["tphl_ns"] < 5
    assert 1.0 < figures["vil_v"] <= figures["vih_v"] < 2.0
