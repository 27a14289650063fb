"""Bounce benches on the bank: decks, false edges on Y and the figures of each bench"""

import pytest

from adbank import bounce
from adbank.bounce import BounceError


def run(case, held, spike, ground, edges=(0, 0), iovss=0.2, iovdd=-0.1, tplh=4.0, tphl=4.5, slope=None, rail=None):
    """One run's figures as adbank.pair.run_figures gives them, with the edges on Y"""
    return {
        "case": case, "held": held, "tplh_ns": tplh, "tphl_ns": tphl,
        "spike": dict(value=spike, window="fall"), "ground": dict(value=ground, window="fall"),
        "iovss": dict(value=iovss, window="fall"), "iovdd": dict(value=iovdd, window="rise"),
        "ground_check": dict(value=ground, estimate=slope if slope is not None else ground, window="fall"),
        "spike_check": dict(value=spike, estimate=rail if rail is not None else spike, window="fall", rail="IOVSS"),
        "edges": dict(rise=edges[0], fall=edges[1]),
    }


# false edges

def test_a_crossing_counts_once():
    print("Y passes VDD/2 once up and once down in the rising window, and lingers on the threshold")
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    values = [0.0, 0.5, 0.6, 0.6, 0.7, 0.4, 0.6, 0.6]
    assert bounce.crossings(times, values, 0.6, 0, 8) == 2
    assert bounce.crossings(times, values, 0.6, 0, 5) == 1
    assert bounce.crossings(times, values, 0.6, 0, 4) == 0


def test_crossings_in_each_window_alone():
    print("a crossing at 30 ns lies in the rising window, one at 70 ns in the falling window")
    times = [0, 10e-9, 30e-9, 31e-9, 70e-9, 71e-9, 120e-9]
    values = [0, 0, 0, 1.2, 1.2, 0, 0]
    assert bounce.false_edges(times, values, 0.6) == {"rise": 1, "fall": 1}


def test_crossing_just_outside_a_window_is_not_counted():
    print("a crossing whose later point lies at 125 ns, the end of the falling window")
    times = [0, 100e-9, 124.999e-9, 125e-9]
    values = [0, 0, 0, 1.2]
    assert bounce.false_edges(times, values, 0.6) == {"rise": 0, "fall": 0}
    values = [0, 0, 1.2, 1.2]
    assert bounce.false_edges(times, values, 0.6) == {"rise": 0, "fall": 1}


def test_wave_file_read(tmp_path):
    print("wrdata columns")
    path = tmp_path / "y.dat"
    path.write_text(" 0.0  0.1\n 1e-9  0.2\n\n 2e-9 1.1\n")
    assert bounce.read_wave(path) == ([0.0, 1e-9, 2e-9], [0.1, 0.2, 1.1])


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n1e-9 one\n", "unreadable line"),
    ("0 0.1\n1e-9\n", "unreadable line"),
    ("0 0.1\n", "fewer than two points"),
    ("", "fewer than two points"),
    ("2e-9 0.1\n1e-9 0.2\n", "time runs backwards"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    print(f"wave file {text!r}")
    path = tmp_path / "y.dat"
    path.write_text(text)
    with pytest.raises(BounceError, match=message):
        bounce.read_wave(path)


def test_missing_wave_fails(tmp_path):
    print("no y.dat")
    with pytest.raises(BounceError, match="no waveform"):
        bounce.read_wave(tmp_path / "y.dat")


# figures of a judged bench

@pytest.mark.parametrize("first, second", [(0.30, 0.41), (0.41, 0.30)])
def test_worst_of_two_runs_in_both_orders(first, second):
    print(f"quiet spikes {first} and {second} V, analog grounds -9 and +10.2 mV in the same order")
    runs = [run("vil", "low", -first, -9.0 if first < second else 10.2),
            run("vih", "low", second, 10.2 if first < second else -9.0)]
    figures = bounce.combine(runs, quiet_high=False)
    assert figures["quiet_spike_v"] == pytest.approx(0.41)
    assert figures["analog_ground_mv"] == pytest.approx(10.2)


def test_figures_just_past_the_limits_stay_past():
    print("0.401 V and 10.01 mV come out as they went in, to be judged against 0.40 V and 10 mV")
    figures = bounce.combine([run("vil", "low", 0.401, 10.01), run("vih", "low", 0.2, 3.0)], quiet_high=False)
    assert figures["quiet_spike_v"] == pytest.approx(0.401) and figures["quiet_spike_v"] > 0.40
    assert figures["analog_ground_mv"] == pytest.approx(10.01) and figures["analog_ground_mv"] > 10


def test_false_edges_are_summed_over_runs_and_windows():
    print("one edge in the VIL run's falling window and two in the VIH run's rising window")
    figures = bounce.combine([run("vil", "high", 0.2, 3.0, edges=(0, 1)), run("vih", "high", 0.2, 3.0, edges=(2, 0))],
                             quiet_high=True)
    assert figures["input_false_edges"] == 3


def test_rails_and_delays_take_the_larger_of_both_runs():
    print("rails and delays, unequal in both runs")
    figures = bounce.combine([run("vil", "low", 0.2, 3.0, iovss=-0.31, iovdd=0.05, tplh=4.1, tphl=4.4),
                              run("vih", "low", 0.2, 3.0, iovss=0.30, iovdd=-0.07, tplh=4.0, tphl=4.6)], False)
    assert (figures["iovss_bounce_v"], figures["iovdd_bounce_v"]) == (pytest.approx(0.31), pytest.approx(0.07))
    assert (figures["tplh_ns"], figures["tphl_ns"]) == (4.1, 4.6)


def test_second_look_from_the_run_of_each_peak():
    print("the ground peaks in the VIH run, whose slope estimate is half its value; the spike in the VIL run")
    runs = [run("vil", "low", -0.3, 2.0, slope=2.0, rail=-0.33), run("vih", "low", 0.1, 4.0, slope=2.0, rail=0.2)]
    figures = bounce.combine(runs, False)
    assert figures["ground_second_look"] == pytest.approx(2.0)
    assert figures["spike_second_look"] == pytest.approx(0.3 / 0.33)


def test_second_look_of_a_zero_estimate_fails():
    print("an IOVSS slope of zero")
    with pytest.raises(BounceError, match="estimate is 0"):
        bounce.combine([run("vil", "low", 0.2, 3.0, slope=0.0), run("vih", "low", 0.1, 2.0)], False)


@pytest.mark.parametrize("runs, message", [
    ([run("vil", "low", 0.2, 3.0)], "1 runs"),
    ([run("vil", "low", 0.2, 3.0), run("vih", "high", 0.2, 3.0)], "held high, low"),
    ([run("vil", "high", 0.2, 3.0), run("vih", "high", 0.2, 3.0)], "held high, not low"),
])
def test_runs_that_do_not_make_the_bench_fail(runs, message):
    print(f"{len(runs)} runs")
    with pytest.raises(BounceError, match=message):
        bounce.combine(runs, quiet_high=False)


def test_stretch_figures():
    print("the 100 ohm run's ground and the DC-loaded run's spike")
    runs = [run("ground_100ohm", "high", 0.1, -12.5), run("dc_load", "low", 0.38, 4.0, iovss=0.33)]
    assert bounce.figures_of("bounce_stretch", runs) == {
        "analog_ground_100ohm_mv": 12.5, "dc_quiet_spike_v": 0.38, "dc_iovss_bounce_v": 0.33}
    with pytest.raises(BounceError, match="no run dc_load"):
        bounce.stretch(runs[:1])


def test_unknown_bench_fails():
    print("bench nokit_bounce")
    with pytest.raises(BounceError, match="no bench nokit_bounce"):
        bounce.figures_of("nokit_bounce", [])
    with pytest.raises(BounceError, match="no bench nokit_bounce"):
        bounce.main(["nokit_bounce"])


# decks

def test_case_lines_carry_the_loads_and_sinks():
    print("the DC-loaded case: 10 pF and a 4 mA sink on each of the eight outputs")
    case, = [case for case in bounce.BENCHES["bounce_stretch"] if case["name"] == "dc_load"]
    text = bounce.case_lines(case, 10)
    assert ".param quiet_high=0 padin_v=0.8 couple=1000 step=10p" in text
    assert all(f"cload{index} pad{index} 0 10p" in text for index in range(8))
    assert all(f"isink{index} board_io pad{index} dc 4m" in text for index in range(8))
    judged = bounce.case_lines(bounce.BENCHES["bounce_low"][0], 10)
    assert "isink" not in judged and "couple=1000" in judged


def test_every_judged_bench_meets_both_input_levels_in_its_quiet_state():
    print("bounce_low and bounce_high: PADIN at 0.8 V and 2.0 V, PAD0 in the bench's state, 1 kohm")
    for name, high in (("bounce_low", 0), ("bounce_high", 1)):
        cases = bounce.BENCHES[name]
        assert sorted(case["padin_v"] for case in cases) == [0.8, 2.0]
        assert {case["quiet_high"] for case in cases} == {high}
        assert {case["couple"] for case in cases} == {1000}


@pytest.mark.parametrize("missing", ["quiet_high", "padin_v", "couple", "sink_ma"])
def test_case_without_a_parameter_fails(missing):
    print(f"case without {missing}")
    case = dict(bounce.BENCHES["bounce_low"][0])
    del case[missing]
    with pytest.raises(BounceError, match=f"no {missing}"):
        bounce.case_lines(case)


def test_deck_with_missing_files_fails(tmp_path):
    print("deck text without a header, a netlist or the deck")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    case = bounce.BENCHES["bounce_low"][0]
    with pytest.raises(BounceError, match="no header"):
        bounce.deck_text(header, netlist, case)
    header.write_text("* tt\n")
    with pytest.raises(BounceError, match="no netlist"):
        bounce.deck_text(header, netlist, case)
    netlist.write_text("* bank\n")
    with pytest.raises(BounceError, match="no deck"):
        bounce.deck_text(header, netlist, case, deck=tmp_path / "none.sp")
    text = bounce.deck_text(header, netlist, case)
    assert text.startswith("* bounce, the extracted bank")
    assert text.index(f".include {header.resolve()}") < text.index(f".include {netlist.resolve()}") < text.index(".param quiet_high")


def test_command_outside_signoff_fails(monkeypatch):
    print("the command with no $SIGNOFF_NETLIST")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BounceError, match="SIGNOFF_HEADER is not set"):
        bounce.main(["bounce_low"])


def test_step_of_each_corner():
    print("5 ps at tt, 10 ps at ss, and no step for a corner that was never checked")
    assert (bounce.step_of("tt"), bounce.step_of("ss")) == (5, 10)
    with pytest.raises(BounceError, match="no step chosen for corner 'ff'"):
        bounce.step_of("ff")
