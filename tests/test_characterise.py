"""Characterisation runs and their checks"""

import json
import math
from pathlib import Path

import pytest

from adbank import characterise, spice
from adbank.characterise import Arc, Cell, CharacteriseError, Run
from adbank.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
RC_NETLIST = CASES / "rc_cell.spice"
RC_OHMS = 1000.0
RC = Cell(
    name="rc_cell",
    ports=("A", "Y", "VDD", "VSS"),
    inputs={"A": dict(power="VDD", ground="VSS")},
    outputs={"Y": dict(power="VDD", ground="VSS", function="A")},
    arcs=(Arc(related="A", pin="Y", sense="positive_unate"),),
)
CORNER = dict(name="tt", process="tt", vdd=1.0, vddio=3.3, temp=27.0, res="typical", cap="typical")
SLEW_NS = 0.12
LOADS_PF = (1.0, 2.0)


def plain_header(corner):
    return f".param vdd={corner['vdd']:g} vddio={corner['vddio']:g}"


def rc_output(time_ns, ramp, tau):
    """Share of the swing on an RC output, time_ns after a ramp of ramp ns starts"""
    if time_ns <= ramp:
        return time_ns / ramp - tau / ramp * (1 - math.exp(-time_ns / tau))
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time_ns / tau)


def rc_crossing(share, ramp, tau):
    """Time of a crossing after the ramp has ended, from the closed form"""
    time_ns = tau * math.log(tau / ramp * (math.exp(ramp / tau) - 1) / (1 - share))
    assert time_ns > ramp
    return time_ns


def test_rc_case_matches_hand_calculation(tmp_path):
    print("pilot and fine runs of a 1 kohm RC against the closed form")
    tables = characterise.characterise(RC, RC_NETLIST, [CORNER], 2, tmp_path, slews_ns=[SLEW_NS],
                                       loads_pf=LOADS_PF, header=plain_header)
    table = tables["tt"]
    arc = table["arcs"][0]
    ramp = SLEW_NS / 0.6
    charges = []
    for column, load in enumerate(LOADS_PF):
        tau = RC_OHMS * load * 1e-3
        delay = rc_crossing(0.5, ramp, tau) - ramp / 2
        slew = rc_crossing(0.8, ramp, tau) - rc_crossing(0.2, ramp, tau)
        print(f"  {load:g} pF: delay {delay:.4f} ns, slew {slew:.4f} ns by hand")
        for kind, hand in (("cell_rise", delay), ("cell_fall", delay),
                           ("rise_transition", slew), ("fall_transition", slew)):
            assert arc[kind][0][column] == pytest.approx(hand, rel=3e-3), kind

        # the source has charged the load to the level it reached at the stop time
        stop = arc["plan_rise"][0]["stop_ns"][column] - characterise.START_NS
        charges.append(load * rc_output(stop, ramp, tau))
    assert table["pins"]["A"]["capacitance_pf"] == pytest.approx(max(charges), rel=3e-3)


def test_failed_measure_fails(tmp_path):
    print("a stop time before the output crosses")
    run = Run(RC, str(RC_NETLIST), CORNER, RC.arcs[0], SLEW_NS, True, (1.0,), (0.5,), (0.01,),
              str(tmp_path / "short"), plain_header)
    with pytest.raises(SpiceError, match="failed|out of interval"):
        characterise.simulate(run)


def test_missing_netlist_fails(tmp_path):
    print("characterise a netlist that is not there")
    with pytest.raises(SpiceError, match="no extracted netlist"):
        characterise.characterise(RC, tmp_path / "missing.spice", [CORNER], 1, tmp_path)


def test_main_without_netlist_writes_nothing(tmp_path):
    print("main with an empty netlist folder")
    with pytest.raises(SystemExit, match="no extracted netlist"):
        characterise.main(["characterise", "adbank_out_std", "--netlists", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")])
    assert not list((tmp_path / "out").glob("*.json"))


@pytest.mark.parametrize("option", ["--jobs", "--points"])
def test_main_rejects_zero_counts(tmp_path, option, capsys):
    print(f"main with {option} 0")
    with pytest.raises(SystemExit) as stopped:
        characterise.main(["characterise", option, "0", "--netlists", str(tmp_path), "--out", str(tmp_path)])
    assert stopped.value.code == 2
    assert "--jobs and --points must be at least 1" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path):
    print("a deck that includes a missing netlist")
    run = Run(RC, str(tmp_path / "gone.spice"), CORNER, RC.arcs[0], SLEW_NS, True, (1.0,), (5.0,), (0.01,),
              str(tmp_path / "gone"), plain_header)
    with pytest.raises(SpiceError):
        characterise.simulate(run)


def test_main_writes_both_corners_and_cpu(tmp_path, monkeypatch, capsys):
    print("main on the RC stand-in at the locked corners")
    monkeypatch.setattr(characterise, "CELLS", {"rc_cell": RC})
    monkeypatch.setattr(characterise, "SLEWS_NS", (SLEW_NS,))
    monkeypatch.setattr(characterise, "LOADS_PF", (1.0,))
    characterise.main(["characterise", "rc_cell", "--netlists", str(CASES), "--out", str(tmp_path), "--jobs", "4"])
    printed = capsys.readouterr().out
    assert "core-minutes" in printed
    for corner in spice.corners():
        data = json.loads((tmp_path / f"rc_cell.{corner}.json").read_text())
        assert data["corner"]["name"] == corner
        assert len(data["arcs"][0]["cell_rise"]) == 1
    assert not list(tmp_path.glob("*.tmp"))


def test_failing_corner_leaves_no_table(tmp_path, monkeypatch):
    print("one good corner and one without models")
    broken = dict(CORNER, name="bad", process="nokit")
    good = dict(CORNER, name="tt")
    monkeypatch.setattr(characterise, "CELLS", {"rc_cell": RC})
    monkeypatch.setattr(characterise, "SLEWS_NS", (SLEW_NS,))
    monkeypatch.setattr(characterise, "LOADS_PF", (1.0,))
    monkeypatch.setattr(spice, "corners", lambda: {"tt": good, "bad": broken})
    with pytest.raises(SystemExit, match="no model section"):
        characterise.main(["characterise", "rc_cell", "--netlists", str(CASES), "--out", str(tmp_path),
                           "--jobs", "2"])
    assert not list(tmp_path.glob("*.json"))


def test_unknown_cell_fails(tmp_path):
    print("main with a cell that has no set-up")
    with pytest.raises(SystemExit, match="no characterisation set up"):
        characterise.main(["characterise", "adbank_nothing", "--out", str(tmp_path)])


# deck

def test_deck_measures_at_the_corner_levels():
    print("thresholds and ramp of the adbank_out_std deck at tt")
    corner = spice.corners()["tt"]
    cell = characterise.CELLS["adbank_out_std"]
    run = Run(cell, "/netlist.spice", corner, cell.arcs[0], 0.3, False, (1.0, 2.0), (5.0, 6.0), (0.01, 0.02), "/tmp")
    deck = characterise.deck(run)
    assert deck.splitlines()[0].startswith("adbank_out_std A to PAD, A falling")
    assert "val=0.6 fall=1 targ v(pad) val=1.65 fall=1" in deck
    assert "trig v(pad) val=2.64 fall=1 targ v(pad) val=0.66 fall=1" in deck
    assert "vin a 0 pwl(0 1.2 1.000000e-10 1.2 6.000000e-10 0)" in deck
    assert "viovdd iovdd 0 3.3" in deck and "vvdd vdd 0 1.2" in deck
    assert deck.count("alterparam cload=") == 2 and "tran 2.000000e-11 6.000000e-09 0 2.000000e-11" in deck


# plans

def test_fine_plan_from_pilot():
    print("stop and step from the pilot figures")
    stops, steps = characterise.fine_plan(0.6, dict(delay=[2.0], slew=[4.0]))
    assert steps == [pytest.approx(4.0 / characterise.POINTS_PER_SLEW)]
    assert stops == [pytest.approx(characterise.START_NS + 1.0 + 1.25 * 2.0 + 1.5 * 4.0)]


@pytest.mark.parametrize("delay, slew, step", [(2.0, 2.0 + 1e-9, 2.0), (2.0 + 1e-9, 2.0, 2.0), (1.0, 8.0, 1.0)])
def test_disable_plan_steps_by_the_shorter_figure(delay, slew, step):
    print(f"disable plan from pilot delay {delay} ns and slew {slew} ns")
    stops, steps = characterise.fine_plan(0.2, dict(delay=[delay], slew=[slew]), early=True)
    assert steps == [pytest.approx(step / characterise.POINTS_PER_SLEW)]
    assert characterise.fine_plan(0.2, dict(delay=[delay], slew=[slew]))[1] == [slew / characterise.POINTS_PER_SLEW]


@pytest.mark.parametrize("delay, slew", [(0.0, 1.0), (1.0, 0.0), (-1e-6, 1.0)])
def test_fine_plan_needs_positive_pilot(delay, slew):
    print(f"pilot delay {delay} and slew {slew}")
    with pytest.raises(CharacteriseError):
        characterise.fine_plan(0.2, dict(delay=[delay], slew=[slew]))


def test_fine_plan_takes_the_smallest_positive_pilot():
    print("pilot figures just above zero")
    stops, steps = characterise.fine_plan(0.2, dict(delay=[1e-9], slew=[1e-9]))
    assert steps[0] > 0 and stops[0] > 0


# axes and tables

@pytest.mark.parametrize("values", [(0.5, 0.5, 1.0), (1.0, 0.5), (0.0, 1.0), (float("nan"), 1.0), ()])
def test_axis_must_rise_and_be_positive(values):
    print(f"axis {values}")
    with pytest.raises(CharacteriseError):
        characterise.check_axis("loads", values)


def test_axis_just_rising_passes():
    print("axis rising by a hair")
    characterise.check_axis("loads", (1e-9, 1.0, 1.0 + 1e-9))


def good_table():
    return [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5]]


@pytest.mark.parametrize("table", [
    [[1.0, 2.0, 3.0]],
    [[1.0, 2.0, 3.0], [1.5, 2.5]],
    [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5, 4.5]],
    [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5], [1.0, 1.0, 1.0]],
])
def test_table_of_wrong_shape_fails(table):
    print(f"table rows {[len(row) for row in table]}")
    with pytest.raises(CharacteriseError, match="table of rows"):
        characterise.check_table("cell_rise", table, 2, 3)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf")])
def test_table_value_must_be_positive(bad):
    print(f"table value {bad}")
    table = good_table()
    table[1][2] = bad
    with pytest.raises(CharacteriseError, match="not a positive number"):
        characterise.check_table("cell_rise", table, 2, 3)


def test_table_just_positive_passes():
    print("table value just above zero")
    table = good_table()
    table[0][0] = 1e-15
    characterise.check_table("cell_rise", table, 2, 3)


# input capacitance

@pytest.mark.parametrize("charges", [[0.012, 0.014], [0.014, 0.012]])
def test_greatest_charge_is_taken_in_either_order(charges):
    print(f"charges {charges} pC")
    assert characterise.greatest_capacitance(charges, 1.2) == pytest.approx(0.014 / 1.2)


def test_capacitance_needs_a_charge_and_a_swing():
    print("no charges, then no swing")
    with pytest.raises(CharacteriseError):
        characterise.greatest_capacitance([], 1.2)
    with pytest.raises(CharacteriseError):
        characterise.greatest_capacitance([0.01], 0.0)
    assert characterise.greatest_capacitance([0.01], 1e-9) > 0


# ngspice output

def figures_text(count, garble=None):
    lines = []
    for index in range(count):
        for kind in ("delay", "slew", "charge"):
            lines.append(f"{kind}_{index}            =  1.234000e-09 targ=  2.0e-09 trig=  1.0e-09")
    if garble:
        lines.append(garble)
    return "\n".join(lines) + "\n"


def test_parse_reads_every_expected_figure():
    print("parse two loads of figures")
    figures = spice.parse(figures_text(2), characterise.expected(2))
    assert figures["slew_1"] == pytest.approx(1.234e-9, abs=0)


def test_missing_figure_fails():
    print("parse with one load short")
    with pytest.raises(SpiceError, match="no value printed for .*_1"):
        spice.parse(figures_text(1), characterise.expected(2))


@pytest.mark.parametrize("line", ["delay_1 = nan", "delay_1 = 1.2.3e-9", "delay_1 = 1.2e-9x", "delay_1 = "])
def test_garbled_figure_fails(line):
    print(f"parse with '{line}'")
    text = figures_text(2).replace("delay_1            =  1.234000e-09 targ=  2.0e-09 trig=  1.0e-09\n", "")
    with pytest.raises(SpiceError, match="unreadable value for delay_1"):
        spice.parse(text + line + "\n", characterise.expected(2))


@pytest.mark.parametrize("line", [
    " meas tran delay_0 trig v(a) val=0.6 rise=1 targ v(pad) val=1.65 rise=1 failed!",
    "Error: measure  delay_0  trig(TARG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-25: trouble with node \"pad\"",
])
def test_log_trouble_fails(line):
    print(f"log line '{line[:40]}'")
    with pytest.raises(SpiceError):
        spice.check(figures_text(1) + line + "\n", "run.log")


def test_clean_log_passes():
    print("log with figures only")
    spice.check(figures_text(1) + "Note: Simulation executed from .control section\n", "run.log")


def test_non_finite_figure_fails(monkeypatch, tmp_path):
    print("ngspice figures that overflow")
    monkeypatch.setattr(spice, "run", lambda deck, folder, expected: {name: float("inf") for name in expected})
    run = Run(RC, str(RC_NETLIST), CORNER, RC.arcs[0], SLEW_NS, True, (1.0,), (5.0,), (0.01,), str(tmp_path))
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.simulate(run)


# results on disk

def test_json_is_replaced_whole(tmp_path):
    print("a failed write leaves the old file")
    path = tmp_path / "cell.tt.json"
    characterise.write_json(path, dict(old=True))
    with pytest.raises(TypeError):
        characterise.write_json(path, dict(new=object()))
    assert json.loads(path.read_text()) == dict(old=True)


def test_missing_or_garbled_json_fails(tmp_path):
    print("read a missing and a cut-off characterisation")
    with pytest.raises(CharacteriseError, match="no characterisation"):
        characterise.read_json(tmp_path / "none.json")
    cut = tmp_path / "cut.json"
    cut.write_text('{"cell": "adbank_out_std", "arcs": [')
    with pytest.raises(CharacteriseError, match="unreadable"):
        characterise.read_json(cut)


# three-state arcs on an ideal stand-in

TRI = characterise.CELLS["adbank_tri_std"]
TRI_NETLIST = CASES / "switched_tri_std.spice"
TRI_SLEW_NS = 0.012
TRI_CPAD_PF = 1.0
RUP, RDN = 500.0, 400.0


def disable_hand(output_rising, load_pf, corner=CORNER):
    """Delay and transition of a disable once the driver lets go at the input's 50 % point"""
    vddio, pull = corner["vddio"], characterise.PULL_OHMS
    tau = pull * (load_pf + TRI_CPAD_PF) * 1e-3
    if output_rising:
        start = vddio * RDN / (RDN + pull)
        room = vddio - start
    else:
        start = vddio * pull / (RUP + pull)
        room = start
    delay = tau * math.log(room / (room - characterise.DISABLE_MOVE * vddio))
    return delay, tau * math.log(4)


def test_tri_stand_in_matches_hand_calculation(tmp_path):
    print("adbank_tri_std arcs on an ideal switched-resistor stand-in against closed forms")
    tables = characterise.characterise(TRI, TRI_NETLIST, [CORNER], 4, tmp_path, slews_ns=[TRI_SLEW_NS],
                                       loads_pf=LOADS_PF, header=plain_header)
    table = tables["tt"]
    arcs = {arc["kind"]: arc for arc in table["arcs"]}
    assert [arc["related"] for arc in table["arcs"]] == ["A", "EN", "EN"]
    assert arcs["three_state_enable"]["sense"] == "positive_unate"
    assert arcs["three_state_disable"]["sense"] == "negative_unate"
    for column, load in enumerate(LOADS_PF):
        total = load + TRI_CPAD_PF
        rise, fall = RUP * total * 1e-3, RDN * total * 1e-3
        hand = dict(cell_rise=rise * math.log(2), rise_transition=rise * math.log(4),
                    cell_fall=fall * math.log(2), fall_transition=fall * math.log(4))
        zero, zero_slew = disable_hand(True, load)
        one, one_slew = disable_hand(False, load)
        print(f"  {load:g} pF: tPLH {hand['cell_rise']:.4f} ns, tPLZ {zero:.4f} ns, tPHZ {one:.4f} ns by hand")
        for kind in ("combinational", "three_state_enable"):
            for name, value in hand.items():
                assert arcs[kind][name][0][column] == pytest.approx(value, rel=2e-3), (kind, name)
        disable = arcs["three_state_disable"]
        assert disable["cell_rise"][0][column] == pytest.approx(zero, rel=2e-3)
        assert disable["cell_fall"][0][column] == pytest.approx(one, rel=2e-3)
        assert disable["rise_transition"][0][column] == pytest.approx(zero_slew, rel=2e-3)
        assert disable["fall_transition"][0][column] == pytest.approx(one_slew, rel=2e-3)

    # input loads of 10 and 20 fF, and PAD with its driver off
    pins = table["pins"]
    assert pins["A"]["capacitance_pf"] == pytest.approx(0.010, rel=2e-3)
    assert pins["EN"]["capacitance_pf"] == pytest.approx(0.020, rel=2e-3)
    assert pins["PAD"]["capacitance_pf"] == pytest.approx(TRI_CPAD_PF, rel=2e-3)
    assert pins["PAD"]["three_state"] == "!EN" and pins["PAD"]["function"] == "A"
    assert table["three_state"] == dict(disable_move=0.1, pull_ohms=500.0, enable_start="other rail")


def test_tri_cases_set_the_data_level():
    print("input edge, output edge and A for each three-state table")
    data, enable, disable = TRI.arcs
    assert data.cases() == ((True, True, (("EN", 1),)), (False, False, (("EN", 1),)))
    assert enable.cases() == ((True, True, (("A", 1),)), (True, False, (("A", 0),)))
    assert disable.cases() == ((False, True, (("A", 0),)), (False, False, (("A", 1),)))


def tri_deck(arc, output_rising, corner=None):
    corner = corner or spice.corners()["tt"]
    case = next(case for case in arc.cases() if case[1] == output_rising)
    run = Run(TRI, "/netlist.spice", corner, arc, 0.2, case[0], (1.0,), (5.0,), (0.01,), "/tmp", plain_header,
              case[1], case[2])
    return characterise.deck(run)


@pytest.mark.parametrize("output_rising, start", [(True, "0"), (False, "3.3")])
def test_enable_deck_starts_at_the_other_rail(output_rising, start):
    print(f"enable deck, PAD {'rising' if output_rising else 'falling'}")
    deck = tri_deck(TRI.arcs[1], output_rising)
    assert f".ic v(pad)={start}\n" in deck
    assert f"va a 0 {'1.2' if output_rising else '0'}\n" in deck
    assert "vin en 0 pwl(0 0 " in deck and "rpull" not in deck
    assert deck.splitlines()[0].startswith("adbank_tri_std EN to PAD three_state_enable, EN rising")


@pytest.mark.parametrize("output_rising, rail, data", [(True, "iovdd", "0"), (False, "iovss", "1.2")])
def test_disable_deck_pulls_to_the_other_rail(output_rising, rail, data):
    print(f"disable deck, PAD {'0 to Z' if output_rising else '1 to Z'}")
    deck = tri_deck(TRI.arcs[2], output_rising)
    edge = "rise" if output_rising else "fall"
    assert f"rpull pad {rail} 500\n" in deck and ".ic" not in deck
    assert f"va a 0 {data}\n" in deck and "vin en 0 pwl(0 1.2 " in deck
    assert f"let moved_0 = level_0 {'+' if output_rising else '-'} 0.33" in deck
    assert f"trig v(en) val=0.6 fall=1 targ v(pad) val=$&moved_0 {edge}=1" in deck
    assert f"let upper_0 = level_0 + 0.8 * ({'3.3' if output_rising else '0'} - level_0)" in deck


def test_data_arc_holds_the_enable_high():
    print("A to PAD deck of adbank_tri_std")
    deck = tri_deck(TRI.arcs[0], True)
    assert "ven en 0 1.2\n" in deck and ".ic" not in deck and "rpull" not in deck
    assert deck.splitlines()[0].startswith("adbank_tri_std A to PAD, A rising")


def test_three_state_run_needs_its_edge_and_side():
    print("an enable run without its output edge")
    with pytest.raises(CharacteriseError, match="needs its output edge"):
        Run(TRI, "/netlist.spice", CORNER, TRI.arcs[1], 0.2, True, (1.0,), (5.0,), (0.01,), "/tmp")


def test_off_sides_cover_every_data_level():
    print("side states of PAD with its driver off")
    assert characterise.off_sides(TRI, "PAD") == ((("EN", 0), ("A", 0)), (("EN", 0), ("A", 1)))


@pytest.mark.parametrize("margin, passes", [(0.98, False), (1.02, True)])
def test_disable_window_must_reach_the_upper_threshold(tmp_path, margin, passes):
    print(f"disable run stopped at {margin:g} of the time PAD needs to reach 80 % of its way")
    arc, load = TRI.arcs[2], 1.0
    case = arc.cases()[0]
    _, transition = disable_hand(True, load)
    tau = transition / math.log(4)
    needed = characterise.START_NS + characterise.ramp_ns(TRI_SLEW_NS) / 2 + tau * math.log(5)
    run = Run(TRI, str(TRI_NETLIST), CORNER, arc, TRI_SLEW_NS, case[0], (load,), (margin * needed,), (0.002,),
              str(tmp_path / "window"), plain_header, case[1], case[2])
    if passes:
        assert characterise.simulate(run)["slew"][0] == pytest.approx(transition, rel=2e-3)
    else:
        with pytest.raises(SpiceError, match="failed|out of interval"):
            characterise.simulate(run)


def test_off_run_charge_must_be_finite(monkeypatch, tmp_path):
    print("output charges that overflow")
    monkeypatch.setattr(spice, "run", lambda deck, folder, expected: {name: float("inf") for name in expected})
    run = characterise.OffRun(TRI, str(TRI_NETLIST), CORNER, "PAD", characterise.off_sides(TRI, "PAD"),
                              str(tmp_path), plain_header)
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.simulate_off(run)


def test_off_deck_ramps_pad_for_each_side():
    print("PAD deck with the driver off")
    run = characterise.OffRun(TRI, "/netlist.spice", spice.corners()["ss"], "PAD",
                              characterise.off_sides(TRI, "PAD"), "/tmp", plain_header)
    deck = characterise.off_deck(run)
    assert "ven en 0 0\n" in deck and "va a 0 0\n" in deck
    assert "alter va dc=1.08" in deck and "vout pad 0 pwl(0 0 1.000000e-10 0 1.100000e-09 3 " in deck
    assert deck.count("meas tran rise_") == 2 and deck.count("meas tran fall_") == 2


def test_tri_main_without_netlist_writes_nothing(tmp_path):
    print("main for adbank_tri_std with an empty netlist folder")
    with pytest.raises(SystemExit, match="no extracted netlist"):
        characterise.main(["characterise", "adbank_tri_std", "--netlists", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")])
    assert not list((tmp_path / "out").glob("*.json"))


# adbank_in

def test_input_deck_swings_pad_and_alters_no_model():
    print("adbank_in deck at ss: PAD ramp to IOVDD, Y thresholds at VDD, each reset straight into its transient")
    corner = spice.corners()["ss"]
    cell = characterise.CELLS["adbank_in"]
    run = Run(cell, "/netlist.spice", corner, cell.arcs[0], 0.3, True, (0.01, 0.1), (5.0, 6.0), (0.01, 0.02), "/tmp")
    deck = characterise.deck(run)
    assert "vin pad 0 pwl(0 0 1.000000e-10 0 6.000000e-10 3)" in deck
    assert "trig v(pad) val=1.5 rise=1 targ v(y) val=0.54 rise=1" in deck
    assert "viovdd iovdd 0 3" in deck and "vvdd vdd 0 1.08" in deck
    lines = deck.splitlines()
    resets = [number for number, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    for number in resets:
        assert lines[number + 1].startswith("tran ")
    assert [line for line in lines if line.lower().startswith(("alter", ".model"))] == ["alterparam cload=0.01p",
                                                                                       "alterparam cload=0.1p"]


def test_input_loads_run_from_a_few_ff_past_the_core_load():
    print("adbank_in load axis")
    loads = characterise.CELLS["adbank_in"].loads_pf
    assert loads[0] <= 0.005 and loads[-1] > 0.2
    characterise.check_axis("adbank_in loads", loads)
    assert characterise.CELLS["adbank_out_std"].loads_pf == characterise.LOADS_PF


def test_input_pad_is_a_pad_pin():
    print("adbank_in pins: PAD an input pad on IOVDD, Y an output on VDD")
    pins = characterise.pins_of(characterise.CELLS["adbank_in"], (0.01, 0.25))
    assert pins["PAD"] == dict(direction="input", power="IOVDD", ground="IOVSS", pad=True)
    assert pins["Y"]["power"] == "VDD" and pins["Y"]["max_capacitance_pf"] == 0.25
