"""Threshold study of adbank_in"""

import hashlib
import math
from pathlib import Path

import pytest

from adbank import spice, threshold
from adbank.datasheet import DatasheetError
from adbank.spice import SpiceError
from adbank.threshold import ThresholdError

CASES = Path(__file__).resolve().parent / "cases"
FIRST_STAGE = CASES / "first_stage_in.spice"
TYPICAL = spice.corners()["tt"]
WINDOW = (0.8, 2.0)
NMOS_LINE = "X5 first pad_in IOVSS IOVSS sg13_hv_nmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.45u pre_layout=0"


def nmos_values(text):
    lines = threshold.joined_lines(text)
    line = lines[threshold.first_pair(lines)[0]]
    return {name: threshold.value_of(value) for name, value in threshold.parameters(line).items()
            if name in ("w", "ad", "as", "pd", "ps")}


def figures(vil, vih, switch):
    return dict(vil_v=vil, vih_v=vih, switch_v=switch)


def made_up_results(corners=("tt", "ss")):
    """Results of both sweeps in which every figure sits 1.4 V minus 0.3 V per unit of ratio"""
    results = {}
    for name in corners:
        vddio = spice.corners()[name]["vddio"]
        results[name] = dict(
            ratio={ratio: figures(1.64 - 0.3 * ratio, 1.65 - 0.3 * ratio, 1.645 - 0.3 * ratio)
                   for ratio in threshold.RATIOS},
            supply={supply: figures(1.39 + (supply - 3.3) * 0.4 - 0.005, 1.39 + (supply - 3.3) * 0.4 + 0.005,
                                    1.39 + (supply - 3.3) * 0.4)
                    for supply in threshold.supplies_for(dict(vddio=vddio))},
        )
        results[name]["supply"][vddio] = dict(results[name]["ratio"][threshold.CHOSEN])
    return results


# netlist rewrite

def test_chosen_ratio_leaves_the_device_as_drawn():
    print("rewrite of the first NMOS at the drawn ratio")
    text = FIRST_STAGE.read_text()
    assert nmos_values(threshold.resize(text, threshold.CHOSEN)) == pytest.approx(nmos_values(text), rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio, width, area, perimeter", [(0.4, 0.8e-6, 0.272e-12, 2.28e-6),
                                                            (1.2, 2.4e-6, 0.816e-12, 5.48e-6)])
def test_rewrite_scales_width_area_and_perimeter(ratio, width, area, perimeter):
    print(f"rewrite of the first NMOS at ratio {ratio}")
    text = FIRST_STAGE.read_text()
    rewritten = threshold.resize(text, ratio)
    values = nmos_values(rewritten)
    assert values["w"] == pytest.approx(width)
    assert values["ad"] == pytest.approx(area) and values["as"] == pytest.approx(area)
    assert values["pd"] == pytest.approx(perimeter) and values["ps"] == pytest.approx(perimeter)
    assert threshold.netlist_ratio(rewritten) == pytest.approx(ratio)
    changed = [pair for pair in zip(text.splitlines(), rewritten.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 1 and changed[0][0] == NMOS_LINE


def test_continued_device_line_is_rewritten():
    print("first NMOS split over a continuation line")
    text = FIRST_STAGE.read_text().replace(" w=1.6u", "\n+ w=1.6u")
    assert threshold.netlist_ratio(threshold.resize(text, 1.0)) == pytest.approx(1.0)


def test_first_stage_found_on_the_pieces_of_its_nets():
    print("first stage of a netlist with resistance, its nets in pieces")
    text = FIRST_STAGE.read_text().replace(NMOS_LINE, NMOS_LINE.replace("X5 first pad_in", "X5 first__a_1t0 pad_in__b_2t5"))
    assert threshold.netlist_ratio(text) == pytest.approx(0.8)
    piece = text.replace("X5 first__a_1t0 pad_in__b_2t5", "X5 first__a_1t0 pad_inner__b_2t5")
    with pytest.raises(ThresholdError, match="0 instances of sg13_hv_nmos"):
        threshold.netlist_ratio(piece)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("first pad_in IOVSS IOVSS sg13_hv_nmos", "first other IOVSS IOVSS sg13_hv_nmos"),
     "0 instances of sg13_hv_nmos"),
    (lambda text: text.replace(NMOS_LINE, NMOS_LINE + "\n" + NMOS_LINE.replace("X5", "X6")),
     "2 instances of sg13_hv_nmos"),
    (lambda text: text.replace("sg13_hv_pmos", "sg13_lv_pmos"), "0 instances of sg13_hv_pmos"),
    (lambda text: text.replace(" ad=0.544p", ""), "no ad"),
    (lambda text: text.replace("w=1.6u", "w=1,6u"), "unreadable value"),
    (lambda text: text.replace(" w=1.6u", ""), "no width"),
    (lambda text: text.replace(".subckt adbank_in", ".subckt adbank_other"), "0 instances"),
], ids=["no_nmos", "two_nmos", "no_hv_pmos", "no_area", "garbled_width", "no_width", "other_cell"])
def test_netlist_without_one_clear_first_stage_fails(change, message):
    print(f"netlist with a first stage that cannot be rewritten: {message}")
    with pytest.raises(ThresholdError, match=message):
        threshold.resize(change(FIRST_STAGE.read_text()), 0.5)


# figure checks

@pytest.mark.parametrize("value, passes", [(1e-6, True), (-1e-6, False), (3.3 - 1e-6, True), (3.3 + 1e-6, False),
                                           (math.inf, False), (math.nan, False)],
                         ids=["above_zero", "below_zero", "below_iovdd", "above_iovdd", "infinite", "nan"])
def test_figures_must_lie_between_the_rails(value, passes):
    print(f"switch_v = {value} with IOVDD at 3.3 V")
    found = figures(1.3, 1.4, value)
    if passes:
        assert threshold.checked(found, 3.3, "run") == found
    else:
        with pytest.raises(ThresholdError, match="switch_v"):
            threshold.checked(found, 3.3, "run")


def test_missing_figure_fails():
    print("a run without vih_v")
    with pytest.raises(ThresholdError, match="no vih_v"):
        threshold.checked(dict(vil_v=1.3, switch_v=1.35), 3.3, "run")


def test_missing_run_fails():
    print("results without the ss run at ratio 1.2")
    results = made_up_results()
    threshold.complete(results, spice.corners())
    del results["ss"]["ratio"][1.2]
    with pytest.raises(ThresholdError, match="ss: no ratio run at 1.2"):
        threshold.complete(results, spice.corners())


@pytest.mark.parametrize("offset, passes", [(0.9, True), (1.1, False)])
def test_rewritten_netlist_must_match_the_unchanged_one(offset, passes):
    difference = offset * threshold.SAME_WITHIN
    print(f"rewritten and unchanged netlists {difference * 1e3:.3f} mV apart")
    results = made_up_results()
    results["ss"]["supply"][3.0]["vih_v"] += difference
    if passes:
        assert threshold.agreement(results, spice.corners())["ss"] == pytest.approx(difference)
    else:
        with pytest.raises(ThresholdError, match="ss: the netlist rewritten"):
            threshold.agreement(results, spice.corners())


# picks

@pytest.mark.parametrize("vil, vih, bound", [(0.95, 1.9, "VIH"), (0.85, 1.9, "VIL")])
def test_smallest_margin_takes_the_nearer_limit(vil, vih, bound):
    print(f"VIL {vil} V and VIH {vih} V against the window {WINDOW}")
    results = made_up_results(("tt",))
    results["tt"]["supply"][3.3] = figures(vil, vih, 1.4)
    margin, found, corner, supply = threshold.smallest_margin(results, WINDOW)
    assert (found, corner, supply) == (bound, "tt", 3.3)
    assert margin == pytest.approx(min(vil - WINDOW[0], WINDOW[1] - vih))


@pytest.mark.parametrize("nearer", ["tt", "ss"])
def test_smallest_margin_takes_the_nearer_corner(nearer):
    print(f"VIL nearest the limit at {nearer}")
    results = made_up_results()
    results[nearer]["supply"][3.1]["vil_v"] = 0.81
    margin, found, corner, supply = threshold.smallest_margin(results, WINDOW)
    assert (found, corner, supply) == ("VIL", nearer, 3.1)
    assert margin == pytest.approx(0.01)


def test_smallest_margin_without_runs_fails():
    print("margin of no runs")
    with pytest.raises(ThresholdError, match="no IOVDD runs"):
        threshold.smallest_margin({}, WINDOW)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("figure, value, inside", [("vil_v", 0.8 + 1e-4, True), ("vil_v", 0.8 - 1e-4, False),
                                                   ("vih_v", 2.0 - 1e-4, True), ("vih_v", 2.0 + 1e-4, False)])
def test_ratio_inside_the_window_at_every_corner(corner, figure, value, inside):
    print(f"{figure} = {value} V at ratio 0.4 at {corner}")
    results = made_up_results()
    results[corner]["ratio"][0.4][figure] = value
    assert (0.4 in threshold.ratios_inside(results, WINDOW)) is inside
    assert threshold.ratios_inside(results, WINDOW)[-1] == 1.2


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("below, above, expected", [(0.012, 0.007, 0.012), (0.007, 0.012, 0.012)])
def test_spread_takes_the_farther_of_vil_and_vih(corner, below, above, expected):
    print(f"VIL {below * 1e3:g} mV below and VIH {above * 1e3:g} mV above the switching point at {corner}")
    results = made_up_results()
    chosen = results[corner]["ratio"][0.8]
    chosen["vil_v"] = chosen["switch_v"] - below
    chosen["vih_v"] = chosen["switch_v"] + above
    assert threshold.spread(results) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("near, far", [("tt", "ss"), ("ss", "tt")])
def test_spread_takes_the_farther_corner(near, far):
    print(f"VIH 3 mV from the switching point at {near} and 9 mV at {far}")
    results = made_up_results()
    for corner, distance in ((near, 0.003), (far, 0.009)):
        chosen = results[corner]["ratio"][0.8]
        chosen["vil_v"] = chosen["switch_v"] - 0.002
        chosen["vih_v"] = chosen["switch_v"] + distance
    assert threshold.spread(results) == pytest.approx(0.009, rel=1e-9)


def test_input_window_from_the_limits(tmp_path):
    print("input rows of the limits file, and a file without the VIH row")
    assert threshold.input_window() == WINDOW
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "input_vil"\nmin = 0.8\n')
    with pytest.raises(ThresholdError, match="input_vih"):
        threshold.input_window(limits)


# generator

def stale(output):
    output.mkdir(parents=True, exist_ok=True)
    for name in ("adbank_in_threshold.rst", "adbank_in_threshold.svg"):
        (output / name).write_text("stale")


@pytest.fixture
def layout(tmp_path):
    """A stand-in GDS of adbank_in"""
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "adbank_in.gds").write_text("stand-in layout of adbank_in\n")
    return folder


def assert_nothing_written(output):
    assert not list(Path(output).glob("adbank_in_threshold.*"))


def test_generator_on_the_first_stage(tmp_path, layout):
    print("both sweeps at tt on the kit's first inverter, 16 runs on 2 processes")
    output = tmp_path / "doc"
    stale(output)
    results = threshold.generate(output, FIRST_STAGE, jobs=2, runs=tmp_path / "runs",
                                 arguments=["--jobs", "2", "build/doc"], corners={"tt": TYPICAL}, gds=layout)
    switching = [results["tt"]["ratio"][ratio]["switch_v"] for ratio in threshold.RATIOS]
    print("switching points over the ratio: " + ", ".join(f"{value:.3f}" for value in switching))
    assert all(later < earlier for earlier, later in zip(switching, switching[1:]))
    supplies = sorted(results["tt"]["supply"])
    rising = [results["tt"]["supply"][supply]["switch_v"] for supply in supplies]
    assert all(later > earlier for earlier, later in zip(rising, rising[1:]))
    assert results["tt"]["ratio"][0.8]["switch_v"] == pytest.approx(1.388, abs=0.01)

    text = (output / "adbank_in_threshold.rst").read_text()
    assert text.startswith(".. Generated by adbank/threshold.py")
    assert "Do not edit" in text.splitlines()[0]
    assert "python -m adbank.threshold --jobs 2 build/doc" in text
    assert f"this run's file sha256 {hashlib.sha256(FIRST_STAGE.read_bytes()).hexdigest()[:12]}" in text
    assert f'"GDS of adbank_in", "sha256 {hashlib.sha256((layout / "adbank_in.gds").read_bytes()).hexdigest()[:12]}"' in text
    assert '"Commit", "' in text
    assert '"0.4", "0.8", ' in text and "falls by" in text and "rises by" in text
    assert (output / "adbank_in_threshold.svg").read_bytes().startswith(b"<?xml")


def test_netlist_at_another_ratio_writes_nothing(tmp_path):
    print("extracted netlist whose first NMOS is 2 um, a ratio of 1")
    netlist = tmp_path / "adbank_in.spice"
    netlist.write_text(FIRST_STAGE.read_text().replace("w=1.6u", "w=2u"))
    output = tmp_path / "doc"
    stale(output)
    with pytest.raises(ThresholdError, match="n/p ratio of 1, not 0.8"):
        threshold.generate(output, netlist, jobs=1, runs=tmp_path / "runs")
    assert_nothing_written(output)


def test_missing_netlist_writes_nothing(tmp_path):
    print("no extracted netlist")
    output = tmp_path / "doc"
    stale(output)
    with pytest.raises(ThresholdError, match="no netlist"):
        threshold.generate(output, tmp_path / "none.spice", jobs=1, runs=tmp_path / "runs")
    assert_nothing_written(output)


def test_missing_layout_writes_nothing(tmp_path):
    print("no GDS of adbank_in")
    output = tmp_path / "doc"
    stale(output)
    with pytest.raises(DatasheetError, match="no layout"):
        threshold.generate(output, FIRST_STAGE, jobs=1, runs=tmp_path / "runs", gds=tmp_path / "none")
    assert_nothing_written(output)


def test_garbled_netlist_writes_nothing(tmp_path, layout):
    print("netlist whose comparator line is cut off, so that ngspice fails")
    netlist = tmp_path / "adbank_in.spice"
    netlist.write_text(FIRST_STAGE.read_text().replace("max(min(0.5", "max(min(("))
    output = tmp_path / "doc"
    stale(output)
    with pytest.raises(SpiceError):
        threshold.generate(output, netlist, jobs=2, runs=tmp_path / "runs", corners={"tt": TYPICAL}, gds=layout)
    assert_nothing_written(output)


def test_failed_check_writes_nothing(tmp_path, monkeypatch, layout):
    print("runs in which the rewritten netlist moves the switching point by 1 mV")
    results = made_up_results()
    results["tt"]["ratio"][0.8]["switch_v"] += 1e-3
    monkeypatch.setattr(threshold, "run_all", lambda work, jobs: results)
    output = tmp_path / "doc"
    stale(output)
    with pytest.raises(ThresholdError, match="tt: the netlist rewritten"):
        threshold.generate(output, FIRST_STAGE, jobs=1, runs=tmp_path / "runs", gds=layout)
    assert_nothing_written(output)


def test_plot_is_reproducible():
    print("the threshold plot drawn twice")
    results = made_up_results()
    first = threshold.plot(results, spice.corners(), WINDOW)
    assert first == threshold.plot(results, spice.corners(), WINDOW)
    assert b"<dc:date>" not in first


def test_jobs_below_one_are_refused(tmp_path):
    print("--jobs 0")
    with pytest.raises(SystemExit):
        threshold.main(["--jobs", "0", str(tmp_path)])
