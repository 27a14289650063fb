"""Drivers per supply pair: deck writer, figures and search"""

import json
from pathlib import Path

import pytest

from adbank import pair, spice
from adbank.pair import PairError
from adbank.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUB = CASES / "stub_out_std.spice"
SUPPLY = CASES / "stub_pair_supply.spice"
LIMITS = {"quiet_spike_v": 0.4, "quiet_spike_high_v": 0.4, "analog_ground_mv": 10.0}
PITCH = {"iovdd": 15.9, "iovss": 15.9}


def stub_netlists():
    return {"adbank_out_std": STUB, "adbank_dvdd": SUPPLY, "adbank_dvss": SUPPLY}


def run_of(held, spike, ground, ground_window="rise", iovss=0.3, iovdd=0.3, slope=None, rail=None, delays=(3.5, 4.5)):
    """One run's figures as run_figures gives them"""
    figures = {"held": held, "tplh_ns": delays[0], "tphl_ns": delays[1],
               "spike": dict(value=spike, window="fall"), "ground": dict(value=ground, window=ground_window),
               "iovss": dict(value=iovss, window="fall"), "iovdd": dict(value=iovdd, window="rise")}
    figures["ground_check"] = dict(value=ground, estimate=ground if slope is None else slope, window=ground_window)
    figures["spike_check"] = dict(value=spike, estimate=spike * 1.1 if rail is None else rail, window="fall",
                                  rail="IOVDD" if held == "high" else "IOVSS")
    return figures


def result(spike_low, spike_high, ground_low, ground_high):
    return pair.combine(run_of("low", spike_low, ground_low), run_of("high", spike_high, ground_high))


# the specification's budgets

def test_budgets_come_from_the_bank_rows():
    print("budgets from the locked rows")
    assert pair.budgets() == LIMITS


def test_missing_budget_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "quiet_spike"\nmax = 0.4\n')
    with pytest.raises(PairError, match="no row quiet_spike_high"):
        pair.budgets(limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(PairError, match="no limits file"):
        pair.budgets(tmp_path / "none.toml")


# deck writer

def test_order_puts_pad0_farthest_from_the_ground_slice():
    print("slice order for 8, 9 and 2 drivers")
    assert pair.order(8) == ["0", "1", "2", "3", "dvdd", "dvss", "4", "5", "6", "7"]
    assert pair.order(9) == ["0", "1", "2", "3", "4", "dvdd", "dvss", "5", "6", "7", "8"]
    assert pair.order(2) == ["0", "dvdd", "dvss", "1"]
    eight = pair.order(8)
    assert eight.index("dvss") - eight.index("0") == 5


def test_order_needs_a_switching_driver():
    with pytest.raises(PairError, match="at least 2"):
        pair.order(1)


def test_slices_of_eight_drivers():
    print("include for 8 stand-in drivers")
    text = pair.slices("adbank_out_std", 8, True, 20, stub_netlists(), 10, PITCH)
    lines = text.splitlines()
    drivers = [line for line in lines if line.endswith(" adbank_out_std")]
    assert len(drivers) == 8
    assert drivers[0] == "x0 a_quiet pad0 iovdd_0 iovss_0 vdd 0 adbank_out_std"
    assert all(" a_switch " in line for line in drivers[1:])
    assert "xdvdd iovdd_dvdd iovss_dvdd vdd 0 adbank_dvdd" in lines
    assert "xdvss iovdd_dvss iovss_dvss vdd 0 adbank_dvss" in lines
    assert sum(line.startswith("cload") and line.endswith(" 10p") for line in lines) == 8
    rails = [line for line in lines if line.startswith(("riovdd_", "riovss_"))]
    assert len(rails) == 2 * 9
    assert "riovss_3_dvdd iovss_3 iovss_dvdd 15.9m" in lines
    assert "riovdd_dvss_4 iovdd_dvss iovdd_4 15.9m" in lines
    assert ".param quiet_high=1 step=20p" in lines
    assert sum(line.startswith(".include") for line in lines) == 2


def test_enable_is_tied_to_vdd(tmp_path):
    netlist = tmp_path / "tri.spice"
    netlist.write_text(".subckt adbank_tri_std A EN PAD IOVDD IOVSS\n+ VDD VSS\n.ends\n")
    netlists = dict(stub_netlists(), adbank_tri_std=netlist)
    text = pair.slices("adbank_tri_std", 2, False, 20, netlists, 10, PITCH)
    assert "x1 a_switch vdd pad1 iovdd_1 iovss_1 vdd 0 adbank_tri_std" in text.splitlines()


def test_unknown_port_fails(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(".subckt adbank_out_std A PAD IOVDD IOVSS VDD VSS SUB\n.ends\n")
    with pytest.raises(PairError, match="no connection for port SUB"):
        pair.slices("adbank_out_std", 2, False, 20, dict(stub_netlists(), adbank_out_std=netlist), 10, PITCH)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(PairError, match="no subcircuit adbank_out_std"):
        pair.subcircuit_ports(netlist, "adbank_out_std")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PairError, match="no netlist"):
        pair.netlists_for("adbank_out_std", extracted=tmp_path)


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "pair.sp"
    deck.write_text("vvdd vdd 0 dc 1.2\n")
    with pytest.raises(SpiceError, match="title"):
        pair.case("adbank_out_std", 2, False, spice.corners()["tt"], 20, stub_netlists(), tmp_path, deck)


def test_deck_includes_the_slices_of_its_run(tmp_path):
    task = pair.case("adbank_out_std", 2, False, spice.corners()["tt"], 20, stub_netlists(), tmp_path)
    lines = task["deck"].splitlines()
    assert lines[0].startswith("* pair,")
    assert f".include {(Path(task['folder']) / 'slices.sp').resolve()}" in lines


# one run on stand-ins

def stub_task(tmp_path, count=3, held_high=False, deck=pair.DECK):
    return pair.case("adbank_out_std", count, held_high, spice.corners()["tt"], 20, stub_netlists(), tmp_path, deck)


@pytest.mark.parametrize("held_high", [False, True])
def test_stub_run_gives_every_figure(tmp_path, held_high):
    print(f"pair deck on 3 stand-in drivers, PAD0 {'high' if held_high else 'low'}")
    task, figures = pair.simulate(stub_task(tmp_path, held_high=held_high))
    assert figures["held"] == ("high" if held_high else "low")
    assert 0 < figures["tplh_ns"] < 5 and 0 < figures["tphl_ns"] < 5
    assert figures["ground"]["window"] in pair.WINDOWS
    assert figures["spike_check"]["rail"] == ("IOVDD" if held_high else "IOVSS")
    assert abs(figures["spike"]["value"]) > 0
    assert (Path(task["folder"]) / "slices.sp").is_file()


def test_stub_ground_follows_the_iovss_slope(tmp_path):
    _, figures = pair.simulate(stub_task(tmp_path))
    assert pair.agrees(figures["ground_check"], pair.GROUND_RATIO)


def test_missing_measure_fails(tmp_path):
    deck = tmp_path / "pair.sp"
    deck.write_text(pair.DECK.read_text().replace("meas tran ground_fall_min", "* gone"))
    with pytest.raises(SpiceError, match="ground_fall_min"):
        pair.simulate(stub_task(tmp_path / "runs", deck=deck))


def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "pair.sp"
    deck.write_text(pair.DECK.read_text().replace("targ v(pad1) val=half_io rise=1", "targ v(pad1) val=9 rise=1"))
    with pytest.raises(SpiceError):
        pair.simulate(stub_task(tmp_path / "runs", deck=deck))


@pytest.mark.parametrize("quantity", ["spike", "ground"])
@pytest.mark.parametrize("window", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(0.025, True), (0.0251, False)])
def test_window_must_end_quiet(quantity, window, share, passes):
    raw = {name: 0.0 for name in pair.RAW}
    raw.update({f"{quantity}_rise_min": -10.0, f"{quantity}_fall_max": 4.0, "tplh_ns": 3.0, "tphl_ns": 4.0})
    raw[f"{quantity}_{window}_tail"] = share * 10.0
    if passes:
        pair.run_figures(raw, False)
    else:
        with pytest.raises(PairError, match=f"last 5 ns of the {window} window"):
            pair.run_figures(raw, False)


def test_missing_raw_figure_fails():
    raw = {name: 1.0 for name in pair.RAW if name != "slope_rise_min"}
    with pytest.raises(PairError, match="slope_rise_min"):
        pair.run_figures(raw, False)


def test_garbled_output_fails():
    with pytest.raises(SpiceError, match="unreadable value for ground_rise_max"):
        spice.parse("ground_rise_max = -1.2.3e-02 at= 1e-08\n")


# figures of a run

@pytest.mark.parametrize("largest, least, expected", [(3.0, -4.0, -4.0), (4.0, -3.0, 4.0), (-1.0, -2.0, -2.0)])
def test_signed_peak(largest, least, expected):
    assert pair.signed_peak(largest, least) == expected


def test_signed_peak_tie_goes_to_the_positive_side():
    assert pair.signed_peak(4.0, -4.0) == 4.0


@pytest.mark.parametrize("rise, fall, window", [(-9.0, 8.0, "rise"), (8.0, -9.0, "fall")])
def test_worse_window_in_both_orders(rise, fall, window):
    assert pair.worst_window({"rise": rise, "fall": fall}) == (window, rise if window == "rise" else fall)


def test_run_figures_take_each_window():
    raw = {name: 0.0 for name in pair.RAW}
    raw.update(ground_rise_min=-9.0, ground_fall_max=7.0, spike_fall_min=-0.3, spike_rise_max=0.1,
               slope_rise_min=-8.5, iovss_fall_min=-0.35, iovdd_rise_max=0.2, tplh_ns=3.0, tphl_ns=4.0)
    figures = pair.run_figures(raw, False)
    assert figures["ground"] == dict(value=-9.0, window="rise")
    assert figures["ground_check"]["estimate"] == -8.5
    assert figures["spike"] == dict(value=-0.3, window="fall")
    assert figures["spike_check"]["estimate"] == -0.35


@pytest.mark.parametrize("low, high, held", [(-8.0, 9.0, "high"), (9.0, -8.0, "low")])
def test_ground_takes_the_worse_quiet_state_in_both_orders(low, high, held):
    combined = result(0.3, 0.2, low, high)
    assert combined["analog_ground_mv"] == 9.0
    assert combined["analog_ground"]["held"] == held


def test_each_spike_keeps_its_own_state():
    combined = result(0.31, 0.22, -5.0, 6.0)
    assert combined["quiet_spike_v"] == 0.31
    assert combined["quiet_spike_high_v"] == 0.22


def test_negative_held_low_spike_is_past_its_budget():
    combined = result(-0.41, 0.2, -5.0, 6.0)
    assert combined["quiet_spike_v"] == 0.41
    assert [figure for figure, _ in pair.past_budget(combined, LIMITS)] == ["quiet_spike_v"]


@pytest.mark.parametrize("low, high", [((-0.35, 0.2), (0.25, -0.3)), ((0.25, -0.3), (-0.35, 0.2))])
def test_rail_bounce_takes_the_worse_state_in_both_orders(low, high):
    combined = pair.combine(run_of("low", 0.3, 5.0, iovss=low[0], iovdd=low[1]),
                            run_of("high", 0.3, 5.0, iovss=high[0], iovdd=high[1]))
    assert combined["iovss_bounce_v"] == 0.35
    assert combined["iovdd_bounce_v"] == 0.3


@pytest.mark.parametrize("low, high", [((3.6, 4.6), (3.4, 4.4)), ((3.4, 4.4), (3.6, 4.6))])
def test_delays_come_from_pad0_held_low_in_both_orders(low, high):
    combined = pair.combine(run_of("low", 0.3, 5.0, delays=low), run_of("high", 0.3, 5.0, delays=high))
    assert (combined["tplh_ns"], combined["tphl_ns"]) == low


def test_runs_in_the_wrong_order_fail():
    with pytest.raises(PairError, match="in that order"):
        pair.combine(run_of("high", 0.3, 5.0), run_of("low", 0.3, 5.0))


# second look

@pytest.mark.parametrize("value, estimate, passes", [
    (-12.0, -12.0, True),
    (-12.0, -12.0 / 0.79, False),
    (-12.0, -12.0 / 1.26, False),
    (-12.0, -24.0, False),
    (-12.0, -6.0, False),
    (-12.0, 12.0, False),
    (-12.0, 0.0, False),
])
def test_ground_check(value, estimate, passes):
    assert pair.agrees(dict(value=value, estimate=estimate), pair.GROUND_RATIO) is passes


@pytest.mark.parametrize("value, estimate, passes", [
    (0.30, 0.36, True),
    (0.30, 0.30 / 0.59, False),
    (0.30, 0.30 / 1.06, False),
    (0.30, -0.36, False),
])
def test_spike_check(value, estimate, passes):
    assert pair.agrees(dict(value=value, estimate=estimate), pair.SPIKE_RATIO) is passes


class Searched(Exception):
    pass


def second_look(monkeypatch, tmp_path, coarse, fine=None, characterised=None):
    """search_cell on stand-in eight-driver runs, stopped where the search would start"""
    # index each step's runs by held_high, so the held-low run comes first
    runs = {pair.STEP_PS: coarse, pair.STEP_PS / 2: fine or coarse}
    monkeypatch.setattr(pair, "run_all", lambda tasks, jobs: [(task, runs[task["step_ps"]][task["held_high"]])
                                                              for task in tasks])
    monkeypatch.setattr(pair, "delays_at",
                        lambda char, cell, corner, load, slew: characterised or {"tplh": 3.5, "tphl": 4.5})

    def stop(*arguments):
        raise Searched

    monkeypatch.setattr(pair, "counts_runner", stop)
    pair.search_cell("adbank_out_std", stub_netlists(), spice.corners(), LIMITS, tmp_path, 1, tmp_path)


@pytest.mark.parametrize("held, part, ratio, check", [
    ("low", "slope", 0.79, "ground_check"),
    ("high", "slope", 1.26, "ground_check"),
    ("low", "rail", 0.59, "spike_check"),
    ("high", "rail", 1.06, "spike_check"),
])
def test_second_look_just_outside_fails(monkeypatch, tmp_path, held, part, ratio, check):
    print(f"stand-in second look, {check} with PAD0 held {held} at a ratio of {ratio:g}")
    estimate = {"slope": -12.0, "rail": 0.3}[part] / ratio
    runs = [run_of(state, 0.3, -12.0, **({part: estimate} if state == held else {})) for state in pair.STATES]
    with pytest.raises(PairError, match=f"second look failed for {check} with PAD0 held {held}$"):
        second_look(monkeypatch, tmp_path, runs)


@pytest.mark.parametrize("edge", ["tplh", "tphl"])
@pytest.mark.parametrize("ratio, passes", [(0.94, False), (0.96, True), (1.16, False)])
def test_delays_against_the_characterisation(monkeypatch, tmp_path, edge, ratio, passes):
    print(f"stand-in second look, {edge} at {ratio:g} of the characterisation")
    runs = [run_of(state, 0.3, -12.0) for state in pair.STATES]
    bench = {"tplh": 3.5, "tphl": 4.5}
    characterised = dict(bench, **{edge: bench[edge] / ratio})
    if passes:
        with pytest.raises(Searched):
            second_look(monkeypatch, tmp_path, runs, characterised=characterised)
    else:
        with pytest.raises(PairError, match=f"{edge} against the characterisation$"):
            second_look(monkeypatch, tmp_path, runs, characterised=characterised)


# search

def linear(spike_low, spike_high, ground_low, ground_high):
    """Results growing in proportion to the switching drivers, with the per-driver figures given"""
    def evaluate(counts):
        print(f"probe {counts}")
        return {count: result(spike_low * (count - 1), spike_high * (count - 1),
                              ground_low * (count - 1), ground_high * (count - 1)) for count in counts}
    return evaluate


# per switching driver, so that one figure is 0.1 % past its budget at 10 drivers (9 switching)
PAST = 1.001
JUST_PAST = {
    "quiet_spike_v": (0.4 * PAST / 9, 0.03, 0.8, 0.8),
    "quiet_spike_high_v": (0.03, 0.4 * PAST / 9, 0.8, 0.8),
    "analog_ground_mv": (0.03, 0.03, 0.5, 10 * PAST / 9),
}


@pytest.mark.parametrize("figure", sorted(JUST_PAST))
@pytest.mark.parametrize("start", [4, 9, 14])
def test_count_just_past_each_budget(figure, start):
    evaluate = linear(*JUST_PAST[figure])
    found = pair.search(evaluate, start, LIMITS)
    assert found["count"] == 9
    assert found["limit"] == figure
    assert not pair.past_budget(found["results"][9], LIMITS)
    assert [name for name, _ in pair.past_budget(found["results"][10], LIMITS)] == [figure]


@pytest.mark.parametrize("ground_low, ground_high", [(10 * PAST / 9, -0.5), (-0.5, -10 * PAST / 9)])
def test_worse_state_limits_the_count_in_both_orders(ground_low, ground_high):
    found = pair.search(linear(0.03, 0.03, ground_low, ground_high), 6, LIMITS)
    assert found["count"] == 9
    assert found["limit"] == "analog_ground_mv"
    held = "low" if abs(ground_low) > abs(ground_high) else "high"
    assert found["results"][10]["analog_ground"]["held"] == held


@pytest.mark.parametrize("spike, ground, limit", [(0.046, 1.2, "analog_ground_mv"), (0.06, 1.15, "quiet_spike_v")])
def test_limit_is_the_figure_furthest_past(spike, ground, limit):
    combined = result(spike * 9, 0.1, ground * 9, 0.1)
    assert len(pair.past_budget(combined, LIMITS)) == 2
    assert pair.limiting(combined, LIMITS) == limit


def test_search_stops_at_the_largest_count():
    found = pair.search(linear(0.001, 0.001, 0.01, 0.01), 20, LIMITS)
    assert found["count"] == pair.LARGEST
    assert "limit" not in found
    assert max(found["results"]) == pair.LARGEST


def test_search_reports_none_when_two_fail():
    found = pair.search(linear(0.5, 0.5, 1.0, 1.0), 5, LIMITS)
    assert found["count"] == 1
    assert found["limit"] == "quiet_spike_v"


def test_estimate_from_the_eight_driver_run():
    eight = result(0.30, 0.28, -12.0, 7.0)
    assert pair.estimate(eight, LIMITS, 7) == 1 + int(7 * 10 / 12.0)
    assert pair.estimate(result(0.001, 0.001, 0.01, 0.01), LIMITS, 7) == pair.LARGEST


def test_estimate_of_a_zero_figure_fails():
    with pytest.raises(PairError, match="can't be scaled"):
        pair.estimate(result(0.3, 0.0, 5.0, 5.0), LIMITS, 7)


# step and delays

def test_convergence_per_state():
    coarse, fine = result(0.3, 0.3, -10.2, 9.0), result(0.3, 0.3, -10.0, 9.0)
    moved = pair.convergence(coarse, fine)
    assert moved["low"] == pytest.approx(0.02)
    assert moved["high"] == 0


def test_convergence_of_a_zero_ground_fails():
    with pytest.raises(PairError, match="can't judge the step"):
        pair.convergence(result(0.3, 0.3, 1.0, 1.0), result(0.3, 0.3, 0.0, 1.0))


@pytest.mark.parametrize("moved", pair.STATES)
def test_step_refused_when_one_state_moves(monkeypatch, tmp_path, moved):
    print(f"stand-in runs at half the step, PAD0 held {moved} moved by 2.01 %")
    coarse = [run_of(state, 0.3, -12.0) for state in pair.STATES]
    fine = [run_of(state, 0.3, -12.0 / 1.0201 if state == moved else -12.0) for state in pair.STATES]
    with pytest.raises(PairError, match=f"halving the step from {pair.STEP_PS:g} ps moves the analog ground by 2.01 %"):
        second_look(monkeypatch, tmp_path, coarse, fine)


def test_delays_read_from_the_characterisation(tmp_path):
    print("delays of a small characterisation record")
    arcs = [
        dict(related="EN", pin="PAD", kind="three_state_enable", cell_rise=[[9.0] * 3] * 2, cell_fall=[[9.0] * 3] * 2),
        dict(related="A", pin="PAD", kind="combinational",
             cell_rise=[[1.0, 2.0, 4.0], [1.5, 2.6, 4.8]], cell_fall=[[1.2, 2.4, 4.6], [1.9, 3.1, 5.5]]),
    ]
    record = dict(slews_ns=[0.02, 0.2], loads_pf=[5.0, 10.0, 20.0], arcs=arcs)
    (tmp_path / "adbank_out_std.tt.json").write_text(json.dumps(record))

    # read at a grid point, then between points
    assert pair.delays_at(tmp_path, "adbank_out_std", "tt", 10.0, 0.2) == {"tplh": 2.6, "tphl": 3.1}
    between = pair.delays_at(tmp_path, "adbank_out_std", "tt", 15.0, 0.065)
    assert between == {"tplh": pytest.approx(3.175), "tphl": pytest.approx(3.7)}


@pytest.mark.parametrize("first, second", [(3.0, 3.09), (3.09, 3.0)])
def test_delays_apart_in_both_orders(first, second):
    apart = pair.delays_apart({"tt": {"tplh": first, "tphl": 4.0}}, {"tt": {"tplh": second, "tphl": 4.0}})
    assert apart == pytest.approx(abs(second - first) / first)


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(PairError, match="no characterisation"):
        pair.delays_at(tmp_path, "adbank_out_std", "tt", 10, 0.06)


# page and record

LAYOUT_NAMES = ("adbank_out_std", "adbank_tri_std", *pair.SUPPLY_SLICES)
MADE_UP_HASHES = {name: str(digit) * 64 for digit, name in enumerate(LAYOUT_NAMES, start=4)}


def stand_in_layouts(folder):
    """Made-up GDS files of both drivers and the supply slices, with their sha256"""
    folder.mkdir(parents=True, exist_ok=True)
    for name in LAYOUT_NAMES:
        (folder / f"{name}.gds").write_text(f"stand-in layout of {name}\n")
    return folder, {name: pair.sha256(folder / f"{name}.gds") for name in LAYOUT_NAMES}


def made_up_study(layouts=MADE_UP_HASHES):
    eight = result(0.30, 0.29, -5.0, -5.5)
    results = {10: result(0.37, 0.36, -7.0, -7.5), 11: result(0.41, 0.39, -8.0, -8.5)}
    netlists = {"adbank_out_std": ("build/extracted/adbank_out_std.spice", "a" * 64)}
    return dict(
        cell="adbank_out_std", search=dict(count=10, results=results, limit="quiet_spike_v"), corner="tt",
        netlists=netlists, delay_checks=[dict(edge="tplh", value=3.8, estimate=3.63), dict(edge="tphl", value=4.53, estimate=4.39)],
        slow=result(0.15, 0.16, 1.8, 1.9), slow_corner="ss", known={8: eight}, reference=eight,
        fine=result(0.30, 0.29, -4.99, -5.49), moved={"low": 0.002, "high": 0.0018}, step_ps=20, estimate=10,
        pitch=PITCH,
        second_cell=dict(cell="adbank_tri_std", apart=0.0084, allowed=0.02, same=True,
                         circuit_sha256=pair.circuit_sha256(ROOT / "cells" / "adbank_tri_std.spice"),
                         gds={"adbank_tri_std": layouts["adbank_tri_std"]}),
        run=dict(arguments=["build/doc"], commit="0123456789ab", netlists=netlists,
                 gds={name: layouts[name] for name in ("adbank_out_std", *pair.SUPPLY_SLICES)},
                 schematic="cells/adbank_out_std.spice",
                 circuit_sha256=pair.circuit_sha256(ROOT / "cells" / "adbank_out_std.spice"),
                 runs=10, jobs=8, core_minutes=12.3),
    )


def test_page_names_the_count_the_limit_and_the_run():
    print("page of a made-up study")
    text = pair.render(made_up_study(), spice.corners(), LIMITS)
    assert text.startswith(".. Generated by adbank/pair.py")
    for part in ("can serve 10 adbank_out_std", "With 11 drivers the quiet spike with PAD0 held low is the first figure past its budget",
                 '"8", "0.300"', '"11", "0.410", "0.390"', "past quiet_spike_v", "The found count once more at ss",
                 "python -m adbank.pair build/doc", "this run's file sha256 aaaaaaaaaaaa",
                 '"Commit", "0123456789ab"', '"GDS of adbank_dvss", "sha256 777777777777"',
                 '"GDS of adbank_tri_std", "sha256 555555555555"', '"low", "-5.00", "-4.99", "0.20"',
                 "adbank_tri_std takes the count of adbank_out_std", "within 0.84 %", "at tt and ss",
                 '"tplh_ns of PAD1", "low", "", "3.800", "3.630 (characterisation at 10 pF)", "1.047"',
                 "held low is the first figure past its budget, so that figure limits the count. "
                 "The count holds at the rated load only. With 2 pF on every output, 12 drivers put the quiet spike "
                 "past its budget at tt.\n"):
        assert part in text, part
    assert text.count("The count holds at the rated load only.") == 1


def test_committed_pages_state_the_light_load_limit():
    from adbank import datasheet
    for page in ("pairs.rst", "adbank_out_std.rst", "adbank_tri_std.rst"):
        print(f"light load sentence in doc/{page}")
        text = (ROOT / "doc" / page).read_text()
        assert f"so that figure limits the count. {datasheet.LIGHT_LOAD}\n" in text, page


def test_record_is_read_back_by_the_datasheet(tmp_path):
    from adbank import datasheet
    import tomllib
    gds, layouts = stand_in_layouts(tmp_path / "gds")
    record = pair.summary(made_up_study(layouts))
    assert record.startswith("# Drivers per supply pair, written by python -m adbank.pair build/doc")
    table = tomllib.loads(record)
    assert table["adbank_out_std"]["count"] == 10 and table["adbank_tri_std"]["same_as"] == "adbank_out_std"
    assert table["adbank_out_std"]["gds_sha256"] == {name: layouts[name] for name in ("adbank_out_std", *pair.SUPPLY_SLICES)}
    assert table["adbank_tri_std"]["gds_sha256"] == layouts
    path = Path(tmp_path) / "pairs.toml"
    path.write_text(record)
    for cell in ("adbank_out_std", "adbank_tri_std"):
        assert datasheet.drivers_per_pair(cell, path, gds=gds)["limit"] == "quiet_spike_v"


# the whole study on stand-ins

def stub_extracted(folder):
    """Stand-in netlists under the names that the study looks for"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "adbank_out_std.spice").write_text(STUB.read_text())
    # the output stand-in with an EN port and weaker switches, so that its delays differ by more than 2 %
    tri = STUB.read_text()
    for drawn, used in ((".subckt adbank_out_std A PAD", ".subckt adbank_tri_std A EN PAD"),
                        (".ends adbank_out_std", ".ends adbank_tri_std"), ("rup=50 rdn=60", "rup=60 rdn=70")):
        assert drawn in tri
        tri = tri.replace(drawn, used)
    (folder / "adbank_tri_std.spice").write_text(tri)
    for name in pair.SUPPLY_SLICES:
        (folder / f"{name}.spice").write_text(SUPPLY.read_text())
    return folder


def stub_delays(extracted, runs):
    """The delays of PAD1 in each stand-in's eight-driver run, to stand for its characterisation"""
    delays = {}
    for cell in ("adbank_out_std", "adbank_tri_std"):
        netlists = pair.netlists_for(cell, extracted=extracted)
        task = pair.case(cell, pair.REFERENCE_COUNT, False, spice.corners()["tt"], pair.STEP_PS, netlists, runs / cell)
        _, figures = pair.simulate(task)
        delays[cell] = {"tplh": figures["tplh_ns"], "tphl": figures["tphl_ns"]}
    return delays


@pytest.mark.parametrize("same", [True, False])
def test_study_on_stand_ins(tmp_path, monkeypatch, same):
    print(f"the study on stand-in drivers, the second driver {'taking the count' if same else 'searched on its own'}")
    extracted = stub_extracted(tmp_path / "extracted")
    delays = stub_delays(extracted, tmp_path / "first")
    if same:
        delays["adbank_tri_std"] = {edge: value * 1.01 for edge, value in delays["adbank_out_std"].items()}
    monkeypatch.setattr(pair, "delays_at", lambda char, cell, corner, load, slew: delays[cell])
    output = tmp_path / "doc"
    gds, layouts = stand_in_layouts(tmp_path / "gds")
    study = pair.generate(output, jobs=2, runs=tmp_path / "runs", arguments=["build/doc"], extracted=extracted, gds=gds)

    # the count is the largest within budget, confirmed by the count above it
    found = study["search"]
    results = found["results"]
    limits = pair.budgets()
    count = found["count"]
    assert not pair.past_budget(results[count], limits)
    assert pair.past_budget(results[count + 1], limits)
    assert found["limit"] == pair.past_budget(results[count + 1], limits)[0][0]

    # the page and the record agree with the study
    import tomllib
    page = (output / "pairs.rst").read_text()
    record = tomllib.loads((output / "pairs.toml").read_text())
    assert f"can serve {count} adbank_out_std" in page
    assert page.count("The count holds at the rated load only.") == 1
    assert record["adbank_out_std"]["count"] == count
    second = study["second_cell"]
    assert second["same"] is same
    if same:
        assert record["adbank_tri_std"]["same_as"] == "adbank_out_std"
        assert record["adbank_tri_std"]["count"] == count
        assert record["adbank_tri_std"]["gds_sha256"] == layouts
    else:
        own = second["part"]["search"]
        assert "has its own search" in page
        assert record["adbank_tri_std"]["count"] == own["count"]
        assert "same_as" not in record["adbank_tri_std"]
        assert record["adbank_tri_std"]["gds_sha256"] == {name: layouts[name] for name in
                                                         ("adbank_tri_std", *pair.SUPPLY_SLICES)}
    assert f"sha256 {layouts['adbank_dvdd'][:12]}" in page


def test_study_writes_nothing_when_a_run_fails(tmp_path, monkeypatch):
    print("the study with a deck whose delay measure fails")
    extracted = stub_extracted(tmp_path / "extracted")
    deck = tmp_path / "pair.sp"
    deck.write_text(pair.DECK.read_text().replace("targ v(pad1) val=half_io rise=1", "targ v(pad1) val=9 rise=1"))
    monkeypatch.setattr(pair.case, "__defaults__", (deck,))
    output = tmp_path / "doc"
    output.mkdir()
    (output / "pairs.rst").write_text("from an earlier run\n")
    with pytest.raises(SpiceError):
        pair.generate(output, jobs=2, runs=tmp_path / "runs", extracted=extracted, gds=stand_in_layouts(tmp_path / "gds")[0])
    assert not (output / "pairs.rst").exists() and not (output / "pairs.toml").exists()
