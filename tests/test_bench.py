"""Own bench runs on a stand-in driver"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adbank import bench, spice
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_out_std.spice"
DRIVE = ROOT / "benches" / "drive_std.sp"
SIZING = ROOT / "benches" / "bounce_sizing.sp"
TYPICAL = spice.corners()["tt"]


def stub(folder, rup=50, rdn=60, tau="1n", cpad="1f"):
    defaults = "rup=50 rdn=60 tau=1n cpad=1f"
    assert defaults in STUB.read_text()
    text = STUB.read_text().replace(defaults, f"rup={rup} rdn={rdn} tau={tau} cpad={cpad}")
    path = Path(folder) / "stub.spice"
    path.write_text(text)
    return path


def run(deck, netlist, folder):
    return spice.run(bench.deck_text(deck, netlist, TYPICAL), Path(folder) / "run")


def ramp_delay(tau, ramp):
    """50 % delay of an RC driven by a linear ramp, from the ramp's midpoint"""
    crossing = tau * math.log(2 * (tau / ramp) * (math.exp(ramp / tau) - 1))
    return crossing - ramp / 2


def measured(folder, name):
    """Every value that a meas line printed under name, in run order"""
    log = (Path(folder) / "run" / "run.log").read_text()
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)]


@pytest.mark.parametrize("rup, rdn", [(50, 60), (60, 50)])
def test_drive_std_against_hand_values(tmp_path, rup, rdn):
    print(f"drive_std on a stub with {rup} ohm up and {rdn} ohm down")
    figures = run(DRIVE, stub(tmp_path, rup, rdn, tau="1p"), tmp_path)
    vddio = TYPICAL["vddio"]
    assert figures["vol_v"] == pytest.approx(4e-3 * rdn, rel=1e-3)
    assert figures["voh_v"] == pytest.approx(vddio - 4e-3 * rup, rel=1e-3)
    assert figures["tplh_ns"] == pytest.approx(ramp_delay(rup * 10e-12, 0.1e-9) * 1e9, rel=0.02)
    assert figures["tphl_ns"] == pytest.approx(ramp_delay(rdn * 10e-12, 0.1e-9) * 1e9, rel=0.02)


# stubs whose windows and quiet states order the other way round
ORDERS = {
    "rise_and_low_worse": dict(rup=20, rdn=200, cpad="5p"),
    "fall_and_high_worse": dict(rup=200, rdn=20, cpad="20p"),
}


@pytest.fixture(scope="module", params=sorted(ORDERS))
def sizing(request, tmp_path_factory):
    """One sizing run for each order, shared by the tests that read it"""
    case = request.param
    folder = tmp_path_factory.mktemp(case)
    print(f"bounce sizing bench, {case}")
    return case, folder, run(SIZING, stub(folder, **ORDERS[case]), folder)


def test_sizing_bench_takes_the_worse_window_and_state(sizing):
    case, folder, figures = sizing
    print(f"worse window and state, {case}")
    spike_rise, spike_fall = measured(folder, "spike_rise"), measured(folder, "spike_fall")
    ground_rise, ground_fall = measured(folder, "ground_rise"), measured(folder, "ground_fall")
    assert len(spike_rise) == len(ground_fall) == 2

    # each state keeps its larger window
    assert figures["quiet_spike_v"] == pytest.approx(max(spike_rise[0], spike_fall[0]), rel=1e-5)
    assert figures["quiet_spike_high_v"] == pytest.approx(max(spike_rise[1], spike_fall[1]), rel=1e-5)
    low = figures["analog_ground_low_mv"]
    high = figures["analog_ground_high_mv"]
    assert low == pytest.approx(1000 * max(ground_rise[0], ground_fall[0]), rel=1e-5)
    assert high == pytest.approx(1000 * max(ground_rise[1], ground_fall[1]), rel=1e-5)

    # the figure is the worse state
    assert figures["analog_ground_mv"] == pytest.approx(max(low, high), rel=1e-5)
    if case == "rise_and_low_worse":
        assert ground_rise[0] > ground_fall[0] and low > high
    else:
        assert ground_fall[0] > ground_rise[0] and high > low


def test_sizing_bench_ground_against_its_slope(sizing):
    case, _, figures = sizing
    print(f"analog ground against 5 ps times the IOVSS slope, {case}")
    for state in ("low", "high"):
        assert figures[f"analog_ground_from_slope_{state}_mv"] == pytest.approx(
            figures[f"analog_ground_{state}_mv"], rel=0.05)


def figure_lines():
    """The sizing bench's control lines after its two runs, which turn the kept states into figures"""
    lines = SIZING.read_text().splitlines()
    return lines[lines.index("end") + 1:lines.index(".endc")]


@pytest.mark.parametrize("low, high", [(0.2, 0.5), (0.5, 0.2)])
def test_sizing_bench_rails_take_the_larger_state(tmp_path, low, high):
    print(f"sizing bench figures on kept rails of {low} V held low and {high} V held high")
    kept = figure_lines()
    values = dict.fromkeys(sorted(set(re.findall(r"\$(\w+_[01])\b", "\n".join(kept)))), 1.0)
    values.update(iovss_0=low, iovss_1=high, droop_0=low + 0.1, droop_1=high + 0.1)
    deck = ["* sizing figures on fixed states", "rload pad 0 1k", "vpad pad 0 1", ".control", "op",
            *(f'set {name} = "{value:g}"' for name, value in values.items()), *kept, ".endc", ".end", ""]
    figures = spice.run("\n".join(deck), tmp_path / "run")
    assert figures["iovss_bounce_v"] == pytest.approx(max(low, high), rel=1e-6)
    assert figures["iovdd_droop_v"] == pytest.approx(max(low, high) + 0.1, rel=1e-6)


def test_failed_measure_fails(tmp_path):
    print("a PAD that never rises fails the delay measure")
    with pytest.raises(SpiceError):
        run(DRIVE, stub(tmp_path, rup="1e12"), tmp_path)


def figure_deck(folder, line):
    deck = Path(folder) / "figures.sp"
    deck.write_text("\n".join(["* figures printed by echo", "rload pad 0 1k", "vpad pad 0 1", ".control", "op",
                               'echo "tplh_ns = 1.5"', f'echo "{line}"', ".endc", ".end", ""]))
    return deck


@pytest.mark.parametrize("line", ["tphl_ns = 1.2.3", "tphl_ns = nan", "tphl_ns = 1.2e-9x", "tphl_ns ="])
def test_unreadable_figure_fails_the_command(tmp_path, line, capsys):
    print(f"a bench that prints '{line}'")
    with pytest.raises(SpiceError, match="unreadable value for tphl_ns"):
        bench.main([str(figure_deck(tmp_path, line)), "adbank_out_std", "--schematic", "--corners", "tt",
                    "--out", str(tmp_path / "out")])


def test_unreadable_figure_exits_with_an_error(tmp_path):
    print("python -m adbank.bench on a bench that prints 'tphl_ns = 1.2.3'")
    result = subprocess.run([sys.executable, "-m", "adbank.bench", str(figure_deck(tmp_path, "tphl_ns = 1.2.3")),
                             "adbank_out_std", "--schematic", "--corners", "tt", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "unreadable value for tphl_ns: tphl_ns = 1.2.3" in result.stderr


def test_readable_figures_pass_the_command(tmp_path, capsys):
    print("a bench that prints two readable figures")
    assert bench.main([str(figure_deck(tmp_path, "tphl_ns = 1.25e0")), "adbank_out_std", "--schematic",
                       "--corners", "tt", "--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    assert "tt tplh_ns = 1.5" in printed and "tt tphl_ns = 1.25" in printed


def test_missing_deck_fails(tmp_path):
    print("missing deck")
    with pytest.raises(SpiceError, match="no deck"):
        bench.deck_text(tmp_path / "none.sp", STUB, TYPICAL)


def test_deck_without_title_fails(tmp_path):
    print("deck without a title line")
    deck = tmp_path / "untitled.sp"
    deck.write_text(".param x=1\n.end\n")
    with pytest.raises(SpiceError, match="title"):
        bench.deck_text(deck, STUB, TYPICAL)


def test_unknown_corner_fails():
    print("unknown corner")
    with pytest.raises(SpiceError, match="unknown corner"):
        bench.main([str(DRIVE), "adbank_out_std", "--schematic", "--corners", "nokit"])


def test_missing_schematic_fails():
    print("missing schematic")
    with pytest.raises(SpiceError, match="no schematic"):
        bench.main([str(DRIVE), "adbank_none", "--schematic"])
