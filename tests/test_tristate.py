"""tristate_std bench on a stand-in tri-state driver"""

import math
from pathlib import Path

import pytest

from adbank import bench, spice
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_tri_std.spice"
DECK = ROOT / "benches" / "tristate_std.sp"
TYPICAL = spice.corners()["tt"]
VDDIO = TYPICAL["vddio"]

# deck values
LOAD = 10e-12
PULL = 1e3
EDGE = 0.1e-9
SINK = 4e-3


def stub(folder, rup=200, rdn=600, leak_up=0, leak_down=0, ignore_enable=False):
    """Write the stand-in with its resistances; leak_up and leak_down are off-state currents at full swing, A"""
    defaults = "rup=50 rdn=60 tau=1n cpad=1f rleakup=1e15 rleakdn=1e15"
    text = STUB.read_text()
    assert defaults in text
    rleakup = VDDIO / leak_up if leak_up else 1e15
    rleakdn = VDDIO / leak_down if leak_down else 1e15
    text = text.replace(defaults, f"rup={rup} rdn={rdn} tau=1p cpad=1f rleakup={rleakup:.6g} rleakdn={rleakdn:.6g}")
    if ignore_enable:
        for line in ("bup IOVDD PAD i = v(enable, VSS) * ", "bdown PAD IOVSS i = v(enable, VSS) * "):
            assert line in text
            text = text.replace(line, line.replace("v(enable, VSS) * ", ""))
    path = Path(folder) / "stub.spice"
    path.write_text(text)
    return path


def run(netlist, folder):
    return spice.run(bench.deck_text(DECK, netlist, TYPICAL), Path(folder) / "run")


def ramp_delay(tau, ramp):
    """50 % delay of an RC driven by a linear ramp, from the ramp's midpoint"""
    crossing = tau * math.log(2 * (tau / ramp) * (math.exp(ramp / tau) - 1))
    return crossing - ramp / 2


def parallel(first, second):
    return first * second / (first + second)


def enable_times(rup, rdn):
    """tpzh, tpzl, tphz, tplz in s, with the switch taken as closing or opening at the midpoint of EN"""
    high = VDDIO * PULL / (PULL + rup)
    low = VDDIO * rdn / (PULL + rdn)
    tpzh = parallel(rup, PULL) * LOAD * math.log(high / (high - VDDIO / 2))
    tpzl = parallel(rdn, PULL) * LOAD * math.log((VDDIO - low) / (VDDIO / 2 - low))
    tphz = PULL * LOAD * math.log(high / (high - VDDIO / 10))
    tplz = PULL * LOAD * math.log((VDDIO - low) / (VDDIO - low - VDDIO / 10))
    return tpzh, tpzl, tphz, tplz


@pytest.mark.parametrize("rup, rdn", [(200, 600), (600, 200)])
def test_figures_against_hand_values(tmp_path, rup, rdn):
    print(f"tristate_std on a stub with {rup} ohm up and {rdn} ohm down")
    figures = run(stub(tmp_path, rup, rdn), tmp_path)

    # levels and delays with EN high
    assert figures["vol_v"] == pytest.approx(SINK * rdn, rel=1e-3)
    assert figures["voh_v"] == pytest.approx(VDDIO - SINK * rup, rel=1e-3)
    assert figures["tplh_ns"] == pytest.approx(ramp_delay(rup * LOAD, EDGE) * 1e9, rel=0.02)
    assert figures["tphl_ns"] == pytest.approx(ramp_delay(rdn * LOAD, EDGE) * 1e9, rel=0.02)

    # enable and disable times
    tpzh, tpzl, tphz, tplz = enable_times(rup, rdn)
    assert figures["tpzh_ns"] == pytest.approx(tpzh * 1e9, rel=0.01)
    assert figures["tpzl_ns"] == pytest.approx(tpzl * 1e9, rel=0.01)
    assert figures["tphz_ns"] == pytest.approx(tphz * 1e9, rel=0.01)
    assert figures["tplz_ns"] == pytest.approx(tplz * 1e9, rel=0.01)


# leakage just past the 1.0 uA row on one side and half of it on the other
LEAKS = [(1.01e-6, 0.5e-6), (0.5e-6, 1.01e-6)]


@pytest.mark.parametrize("leak_up, leak_down", LEAKS)
def test_leakage_takes_the_larger_magnitude(tmp_path, leak_up, leak_down):
    print(f"leakage of {leak_up * 1e6:.2f} uA from IOVDD and {leak_down * 1e6:.2f} uA to IOVSS")
    figures = run(stub(tmp_path, leak_up=leak_up, leak_down=leak_down), tmp_path)

    # current into PAD: out of it with PAD at 0 V, into it with PAD at IOVDD
    assert figures["leak_low_a_high_ua"] == pytest.approx(-leak_up * 1e6, rel=1e-3)
    assert figures["leak_high_a_low_ua"] == pytest.approx(leak_down * 1e6, rel=1e-3)
    assert abs(figures["leak_low_a_low_ua"]) < 1e-6
    assert abs(figures["leak_high_a_high_ua"]) < 1e-6

    # the figure is the larger magnitude, whichever side it is on
    assert figures["leak_ua"] == pytest.approx(1.01, rel=1e-3)


def test_driver_that_ignores_enable_fails(tmp_path):
    print("a stub whose EN does nothing fails the enable measures")
    with pytest.raises(SpiceError, match="tpzh.*failed"):
        run(stub(tmp_path, ignore_enable=True), tmp_path)


def test_pad_that_never_rises_fails(tmp_path):
    print("a stub with no pull-up fails the delay measures")
    with pytest.raises(SpiceError, match="tplh.*failed"):
        run(stub(tmp_path, rup="1e12"), tmp_path)
