"""Taper trials: netlist copies, the count from the probes, gate timing and the page"""

from pathlib import Path

import pytest

from adbank import bench, pair, sizing, spice
from adbank.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TAPER = CASES / "taper_out_std.spice"
GATES = CASES / "stub_gates_out_std.spice"
SCHEMATIC = ROOT / "cells" / "adbank_out_std.spice"
LIMITS = {"quiet_spike_v": 0.4, "quiet_spike_high_v": 0.4, "analog_ground_mv": 10.0}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def device(name, w, l, drain, gate, source, model):
    return dict(name=name, drain=drain, gate=gate, source=source, model=model, w=w, l=l)


PD2 = device("XMP_pd2", 1.0, 1.0, "gn", "pd1", "IOVDD", "sg13_hv_pmos")
PU2 = device("XMN_pu2", 0.5, 0.45, "gp", "pu1", "IOVSS", "sg13_hv_nmos")


# the netlist of one trial

def test_schematic_device_reads_model_nets_and_size():
    found = sizing.schematic_device(SCHEMATIC, "adbank_out_std", "XMN_pd2")
    assert found == dict(name="XMN_pd2", drain="gn", gate="pd1", source="IOVSS", model="sg13_hv_nmos",
                         w=pytest.approx(1.0), l=pytest.approx(0.45))


def test_schematic_without_the_device_fails(tmp_path):
    with pytest.raises(SizingError, match="no device XMP_none"):
        sizing.schematic_device(SCHEMATIC, "adbank_out_std", "XMP_none")
    with pytest.raises(SizingError, match="no schematic"):
        sizing.schematic_device(tmp_path / "none.spice", "adbank_out_std", "XMP_pd2")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt adbank_out_std A\nXMP_pd2 gn pd1 IOVDD IOVDD sg13_hv_pmos w=1x l=1u\n.ends\n")
    with pytest.raises(SizingError, match="XMP_pd2"):
        sizing.schematic_device(garbled, "adbank_out_std", "XMP_pd2")


def test_narrower_device_takes_its_junctions_along():
    print("XMP_pd2 from 1 um to 0.6 um: ad and as scale with W, pd and ps lose 2 x 0.4 um")
    text = TAPER.read_text()
    new = sizing.resized(text, "adbank_out_std", PD2, 0.6, 1)
    assert line_of(new, "X8") == ("X8 gn__a_6294_21200t1 pd1 IOVDD__label6xt6 IOVDD__label6xt0 sg13_hv_pmos "
                                  "ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0")
    changed = [old for old, line in zip(text.splitlines(), new.splitlines()) if old != line]
    assert [line.split()[0] for line in changed] == ["X8"]


def test_longer_device_keeps_its_junctions_and_may_have_its_source_first():
    print("XMN_pu2 drawn with gp on its second channel terminal, 0.45 um to 0.9 um")
    new = sizing.resized(TAPER.read_text(), "adbank_out_std", PU2, 0.5, 0.9)
    assert line_of(new, "X32") == ("X32 IOVSS__label3xt9 pu1__a_4426_21200t2 gp__a_5012_21200t1 IOVSS__label3xt8 "
                                   "sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.9u pre_layout=0")


def test_device_found_twice_or_never_fails():
    text = TAPER.read_text()
    twice = text.replace(".ends", line_of(text, "X8").replace("X8", "X99") + "\n.ends")
    with pytest.raises(SizingError, match="found 2 times"):
        sizing.resized(twice, "adbank_out_std", PD2, 0.6, 1)
    with pytest.raises(SizingError, match="found 0 times"):
        sizing.resized(text, "adbank_out_std", dict(PD2, w=2.0), 0.6, 1)
    with pytest.raises(SizingError, match="no complete .subckt of adbank_tri_std"):
        sizing.resized(text, "adbank_tri_std", PD2, 0.6, 1)


def test_garbled_size_in_the_netlist_fails():
    text = TAPER.read_text().replace("ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u", "ad=0.34p pd=2.68u w=1q l=1u")
    with pytest.raises(SizingError, match="XMP_pd2"):
        sizing.resized(text, "adbank_out_std", PD2, 0.6, 1)


def test_trial_netlist_changes_only_what_differs_from_the_drawing(tmp_path):
    print("a trial at the drawn sizes copies the netlist unchanged")
    drawn = {name: (sizing.schematic_device(SCHEMATIC, "adbank_out_std", name)["w"],
                    sizing.schematic_device(SCHEMATIC, "adbank_out_std", name)["l"]) for name in sizing.DEVICES}
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* not a netlist that holds the tapers\n")
    copy = sizing.trial_netlist(dict(name="drawn", sizes=drawn), netlist, SCHEMATIC, tmp_path / "trial")
    assert copy.read_text() == netlist.read_text()


# the count from the probes

def probe(low, high, ground):
    return dict(quiet_spike_v=low, quiet_spike_high_v=high, analog_ground_mv=ground)


@pytest.mark.parametrize("results, expected", [
    ({12: probe(0.39, 0.38, 5), 13: probe(0.4004, 0.38, 5)}, dict(count=12, bound="exact", limit="quiet_spike_v")),
    ({12: probe(0.39, 0.38, 5), 13: probe(0.38, 0.4004, 5)}, dict(count=12, bound="exact", limit="quiet_spike_high_v")),
    ({12: probe(0.39, 0.38, 5), 13: probe(0.38, 0.39, 10.01)}, dict(count=12, bound="exact", limit="analog_ground_mv")),
    ({12: probe(0.4004, 0.38, 5), 13: probe(0.42, 0.41, 5)}, dict(count=12, bound="below", limit="quiet_spike_v")),
    ({12: probe(0.38, 0.37, 5), 13: probe(0.39, 0.3996, 5)}, dict(count=13, bound="at least", limit="quiet_spike_high_v")),
    ({12: probe(0.38, 0.37, 5), 13: probe(0.3996, 0.39, 5)}, dict(count=13, bound="at least", limit="quiet_spike_v")),
])
def test_count_from_probes_just_past_each_budget(results, expected):
    assert sizing.count_of(results, LIMITS, [13, 12]) == expected


@pytest.mark.parametrize("low, high, limit", [(0.42, 0.41, "quiet_spike_v"), (0.41, 0.42, "quiet_spike_high_v")])
def test_furthest_past_limits_in_either_order(low, high, limit):
    found = sizing.count_of({12: probe(0.39, 0.38, 5), 13: probe(low, high, 5)}, LIMITS, [12, 13])
    assert found["limit"] == limit


def test_gap_between_probes_gives_a_lower_bound():
    found = sizing.count_of({12: probe(0.39, 0.38, 5), 14: probe(0.41, 0.38, 5)}, LIMITS, [12, 14])
    assert found == dict(count=12, bound="at least", limit="quiet_spike_v")


def test_missing_probe_fails():
    with pytest.raises(SizingError, match="no result for 13"):
        sizing.count_of({12: probe(0.39, 0.38, 5)}, LIMITS, [12, 13])


# gate timing

@pytest.mark.parametrize("times, expected", [
    (dict(n_off_ps=500, p_off_ps=400, n_on_ps=2000, p_on_ps=1800), (500, 1800)),
    (dict(n_off_ps=400, p_off_ps=500, n_on_ps=1800, p_on_ps=2000), (500, 1800)),
])
def test_slower_turn_off_and_faster_turn_on_in_either_order(times, expected):
    assert sizing.edges(times) == expected


def test_crossing_deck_against_hand_values(tmp_path):
    print("stand-in gates on fixed ramps: the times where each passes 0.6 V of drive, worked by hand")
    corner = spice.corners()["tt"]
    raw = spice.run(bench.deck_text(sizing.CROSSING_DECK, GATES, corner), tmp_path, sizing.CROSSING_FIGURES)

    # A rises: gn falls over 6 to 7 ns and passes 0.6 V at 6 + 2.7 / 3.3 ns; gp falls over 6.5 to 8.5 ns and
    # passes 2.7 V at 6.5 + 2 x 0.6 / 3.3 ns, so the turn-on follows the turn-off by 45.5 ps
    assert raw["crossing_rise_ps"] == pytest.approx(2000 * 0.6 / 3.3 + 500 - 1000 * 2.7 / 3.3, abs=1)

    # A falls: gp rises over 46 to 46.5 ns and passes 2.7 V at 46 + 0.5 x 2.7 / 3.3 ns; gn rises over 46.2 to
    # 48.2 ns and passes 0.6 V at 46.2 + 2 x 0.6 / 3.3 ns
    assert raw["crossing_fall_ps"] == pytest.approx(200 + 2000 * 0.6 / 3.3 - 500 * 2.7 / 3.3, abs=1)

    # 10 % to 90 % of each ramp
    assert raw["n_off_ps"] == pytest.approx(800, abs=2)
    assert raw["p_on_ps"] == pytest.approx(1600, abs=2)
    assert raw["p_off_ps"] == pytest.approx(400, abs=2)
    assert raw["n_on_ps"] == pytest.approx(1600, abs=2)


# collected runs and the page

def run_of(held, spike, ground):
    figures = {"held": held, "tplh_ns": 3.8, "tphl_ns": 4.4, "spike": dict(value=spike, window="fall"),
               "ground": dict(value=ground, window="rise"), "iovss": dict(value=0.3, window="fall"),
               "iovdd": dict(value=0.3, window="rise")}
    return figures


def finished_runs(trial, drop=None):
    done = []
    for count, (low, high) in {8: (0.25, 0.27), 12: (0.36, 0.39), 13: (0.387, 0.416)}.items():
        for held, spike in (("low", low), ("high", high)):
            if (count, held) != drop:
                done.append((dict(kind="pair", trial=trial, count=count), run_of(held, spike, -3.2 if held == "high" else 2.9)))
    for corner, delays in (("tt", (3.85, 4.38)), ("ss", (6.66, 7.29))):
        done.append((dict(kind="drive", trial=trial, corner=corner), dict(vol_v=0.2, voh_v=3.0, tplh_ns=delays[0],
                                                                          tphl_ns=delays[1])))
    for corner, crossing in (("tt", (159, 3)), ("ff", (27, -33))):
        done.append((dict(kind="crossing", trial=trial, corner=corner),
                     dict(crossing_rise_ps=crossing[0], crossing_fall_ps=crossing[1], n_off_ps=494, p_off_ps=480,
                          n_on_ps=4000, p_on_ps=2178)))
    return done


def test_collect_refuses_a_count_with_one_quiet_state():
    with pytest.raises(SizingError, match="n = 12 lacks a quiet state"):
        sizing.collect(finished_runs("a", drop=(12, "high")))


def test_page_rows_come_from_the_runs():
    trial = dict(name="both", sizes={"XMP_pd2": (0.6, 1), "XMN_pu2": (0.5, 0.9)})
    results = sizing.collect(finished_runs("both"))
    study = dict(trials=[trial], results=results, counts=sizing.COUNTS,
                 corners={**spice.corners(), "ff": sizing.FAST},
                 run=dict(arguments=["build/doc"], commit="0123456789ab", gds={"adbank_out_std": "f" * 64}, runs=10,
                          jobs=8, core_minutes=31.5))
    page = sizing.render(study, LIMITS)
    print(page)
    row = next(line for line in page.splitlines() if line.strip().startswith('"both"'))
    assert row.strip() == ('"both", "XMP_pd2 0.6 / 1 and XMN_pu2 0.5 / 0.9", "12", "quiet_spike_high_v", '
                           '"0.360 / 0.390", "0.387 / 0.416", "-3.20 (high, rise)", "3.85 / 4.38", "6.66 / 7.29", '
                           '"+159 / +3", "+27 / -33", "494 / 2178"')
    assert '"Commit", "0123456789ab"' in page
    assert '"GDS of adbank_out_std", "sha256 ffffffffffff"' in page
    assert '"ff", "ff", "1.32", "3.60", "-40", "bcs"' in page


def test_every_trial_sizes_both_taper_devices():
    for trial in sizing.TRIALS:
        assert set(trial["sizes"]) == set(sizing.DEVICES), trial["name"]
    assert len({sizing.folder_name(trial) for trial in sizing.TRIALS}) == len(sizing.TRIALS)
