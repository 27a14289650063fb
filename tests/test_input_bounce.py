"""input_bounce bench on a stand-in input buffer"""

import re
from pathlib import Path

import pytest

from adbank import bench, spice
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUB = CASES / "stub_in_bounce.spice"
DECK = ROOT / "benches" / "input_bounce.sp"
TYPICAL = spice.corners()["tt"]
VDDIO = TYPICAL["vddio"]
CASE_NAMES = ("low_fall", "high_fall", "low_rise", "high_rise")


def deck_parameter(name):
    """A .param value of the deck, in volts"""
    match = re.search(rf"^\.param {name} = (\S+)$", DECK.read_text(), re.M)
    assert match, f"no .param {name} in {DECK}"
    return float(match.group(1))


PAD_LOW = deck_parameter("pad_low")
PAD_HIGH = deck_parameter("pad_high")
BOUNCE = deck_parameter("bounce")
NEAR = deck_parameter("near")

# stand-in values
SHARE = 0.42
DOWN = 0.6
WIDTH = 0.01
STEP = 0.01
SWEEP_STEP = 1e-3


def stand_in(folder, **values):
    """Write the stand-in with its parameters replaced"""
    defaults = dict(share=SHARE, down=DOWN, width=WIDTH, rup="1k", rdn="1k")
    line = " ".join(f"{name}={value}" for name, value in defaults.items())
    text = STUB.read_text()
    assert line in text
    defaults.update(values)
    text = text.replace(line, " ".join(f"{name}={value}" for name, value in defaults.items()))
    path = Path(folder) / "stand_in.spice"
    path.write_text(text)
    return path


def run(netlist, folder):
    return spice.run(bench.deck_text(DECK, netlist, TYPICAL), Path(folder) / "run")


def switching_point(share=SHARE, down=DOWN):
    """PAD level at which the stand-in's Y crosses VDD/2 on quiet supplies"""
    return share * VDDIO + WIDTH * (down / VDDIO - 0.5)


# each case made to switch by moving one stand-in value just inside or just outside its window:
# a lifted IOVSS reaching the level-down threshold under a low PAD, a lifted IOVSS bringing a high
# PAD below the input threshold, a lower IOVDD bringing the input threshold below a low PAD, and a
# lower IOVDD bringing the high level of the second stage below the level-down threshold
LIMITS = {
    "low_fall": ("down", BOUNCE, -1),
    "high_fall": ("share", (PAD_HIGH - BOUNCE) / (VDDIO - BOUNCE), +1),
    "low_rise": ("share", PAD_LOW / (VDDIO - BOUNCE), -1),
    "high_rise": ("down", VDDIO - BOUNCE, +1),
}


@pytest.mark.parametrize("case", CASE_NAMES)
def test_stand_in_switching_inside_the_window_gives_edges(tmp_path, case):
    name, limit, inside = LIMITS[case]
    value = limit + inside * STEP / 2
    print(f"{case}: stand-in {name} = {value:.5f}, just inside the window at {limit:.5f}")
    figures = run(stand_in(tmp_path, **{name: f"{value:.5f}"}), tmp_path)
    for other in CASE_NAMES:
        assert figures[f"edges_{other}"] == (2 if other == case else 0), other
    assert figures["false_edges"] == 2


@pytest.mark.parametrize("case", CASE_NAMES)
def test_stand_in_switching_just_outside_the_window_gives_none(tmp_path, case):
    name, limit, inside = LIMITS[case]
    value = limit - inside * STEP / 2
    print(f"{case}: stand-in {name} = {value:.5f}, just outside the window at {limit:.5f}")
    figures = run(stand_in(tmp_path, **{name: f"{value:.5f}"}), tmp_path)
    assert all(figures[f"edges_{other}"] == 0 for other in CASE_NAMES)
    assert figures["false_edges"] == 0
    assert figures["near_edges"] >= 2


def test_near_cases_sit_beside_the_switching_point(tmp_path):
    print("near cases on the default stand-in")
    figures = run(stand_in(tmp_path), tmp_path)
    switch = switching_point()
    # The stand-in turns over in less than the 1 mV sweep step, so the deck can read it half a step off.
    assert figures["switch_v"] == pytest.approx(switch, abs=SWEEP_STEP / 2)
    assert figures["near_fall_pad_v"] == pytest.approx(figures["switch_v"] + NEAR, abs=1e-6)
    assert figures["near_rise_pad_v"] == pytest.approx(figures["switch_v"] - NEAR, abs=1e-6)
    assert figures["edges_near_fall"] == 2
    assert figures["edges_near_rise"] == 2
    assert figures["near_edges"] == 4
    assert figures["false_edges"] == 0


@pytest.mark.parametrize("down", [0.5, 0.7])
def test_lift_limit_is_the_level_down_threshold(tmp_path, down):
    print(f"static IOVSS lift on a stand-in whose level-down stage switches at {down} V")
    figures = run(stand_in(tmp_path, down=down), tmp_path)
    assert figures["lift_limit_v"] == pytest.approx(down, abs=1e-4)


def test_lift_that_never_reaches_y_fails(tmp_path):
    print("stand-in whose second stage is held to VSS, so no lift reaches Y")
    text = stand_in(tmp_path).read_text().replace("bsecond second IOVSS", "bsecond second VSS")
    netlist = tmp_path / "held.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match="lift_limit"):
        run(netlist, tmp_path)


@pytest.mark.parametrize("replace, window", [
    ("v(PAD, IOVSS)", "falling"),
    ("share * v(IOVDD, IOVSS)", "rising"),
], ids=["input_on_board_ground", "threshold_fixed"])
def test_window_that_cannot_move_the_cell_fails(tmp_path, replace, window):
    print(f"stand-in that no {window} window can move")
    fixed = {"v(PAD, IOVSS)": "v(PAD, VSS)", "share * v(IOVDD, IOVSS)": f"share * {VDDIO}"}[replace]
    text = stand_in(tmp_path).read_text()
    assert replace in text
    netlist = tmp_path / "unmoved.spice"
    netlist.write_text(text.replace(replace, fixed))
    with pytest.raises(SpiceError, match=f"{window} window"):
        run(netlist, tmp_path)


@pytest.mark.parametrize("pad, sign, wrong, failure", [
    (PAD_HIGH, -1, [], None),
    (PAD_HIGH, +1, [("high_fall", "low"), ("high_rise", "low")], "Y of case high_fall starts low"),
    (PAD_LOW, +1, [], "no edge with PAD near the switching point in the rising window, the drop is too weak"),
    (PAD_LOW, -1, [("low_fall", "high"), ("low_rise", "high")], "Y of case low_fall starts high"),
], ids=["high_read_high", "high_read_low", "low_read_low", "low_read_high"])
def test_y_must_start_at_the_level_of_its_pad(tmp_path, pad, sign, wrong, failure):
    share = (pad + sign * STEP) / VDDIO
    print(f"stand-in switching at {share * VDDIO:.3f} V with PAD held at {pad} V")
    netlist = stand_in(tmp_path, share=f"{share:.6f}")

    # run, expecting exactly the named failure; a threshold just above a low PAD leaves the rising window too weak
    if failure is None:
        run(netlist, tmp_path)
    else:
        with pytest.raises(SpiceError) as raised:
            run(netlist, tmp_path)
        print(raised.value)
        assert str(raised.value).endswith(f"error: {failure}")
    log = (tmp_path / "run" / "run.log").read_text()
    assert re.findall(r"Y of case (\w+) starts (\w+)", log) == wrong


def test_missing_cell_fails(tmp_path):
    print("input_bounce without a cell netlist")
    with pytest.raises(SpiceError, match="exited"):
        run(tmp_path / "none.spice", tmp_path)


def test_garbled_cell_fails(tmp_path):
    print("input_bounce on a stand-in cut off before its end")
    cut = tmp_path / "cut.spice"
    cut.write_text(stand_in(tmp_path).read_text().split("bup ")[0])
    with pytest.raises(SpiceError):
        run(cut, tmp_path)


def test_missing_deck_fails(tmp_path):
    print("input_bounce read from a path that does not exist")
    with pytest.raises(SpiceError, match="no deck"):
        bench.deck_text(tmp_path / "input_bounce.sp", stand_in(tmp_path), TYPICAL)
