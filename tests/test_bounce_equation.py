"""Bounce equation study: the report's values, SG13G2 inputs and bad inputs"""

from pathlib import Path

import pytest

from adbank import bounce_equation as equation
from adbank.bounce_equation import EquationError

ROOT = Path(__file__).resolve().parents[1]


def test_report_values_reproduced():
    print("equation (3) with 5 nH, 5 pF a load, 5 V and 5 ns: 0.04 V for two loads and 0.08 V for four")
    found = equation.report_values()
    assert found[2] == pytest.approx(0.04, rel=1e-12)
    assert found[4] == pytest.approx(0.08, rel=1e-12)


def test_sg13g2_value_by_its_parts():
    print("7 drivers of 10 pF, 3.3 V and a 3.37 ns edge through 5 nH")
    assert equation.bounce_v(5e-9, 10e-12, 3.3, 3.37e-9, 7) == pytest.approx(5e-9 * 4 * 10e-12 * 7 * 3.3 / 3.37e-9 ** 2)
    assert equation.bounce_v(5e-9, 10e-12, 3.3, 3.37e-9, 7) == pytest.approx(0.407, abs=1e-3)


@pytest.mark.parametrize("name", ["inductance_h", "load_f", "swing_v", "edge_s", "drivers"])
@pytest.mark.parametrize("value", [None, 0, -1.0, "5n"])
def test_missing_or_bad_input_refused(name, value):
    print(f"{name} = {value!r}")
    inputs = dict(inductance_h=5e-9, load_f=5e-12, swing_v=5.0, edge_s=5e-9, drivers=1)
    inputs[name] = value
    with pytest.raises(EquationError, match=name):
        equation.bounce_v(**inputs)


def test_pairs_page_rows_with_their_corners():
    print("the committed pairs page: four counts at tt, one at ss")
    rows = equation.pair_rows(ROOT / "doc" / "pairs.rst")
    assert [(row["corner"], row["drivers"]) for row in rows] == [("tt", 8), ("tt", 11), ("tt", 12), ("tt", 13), ("ss", 12)]
    assert rows[0]["quiet_spike_v"] == 0.252 and rows[-1]["iovss_bounce_v"] == 0.146


@pytest.mark.parametrize("text, message", [
    ('.. csv-table::\n   :header: "Drivers", "quiet_spike_v (V)", "x"\n\n   "8", "0.25x", "0.27", "", "0.27", "0.33"\n',
     "unreadable row"),
    ('.. csv-table::\n   :header: "Drivers", "quiet_spike_v (V)", "x"\n\n   "8", "0.25"\n', "unreadable row"),
    ("no tables here\n", "no table of runs"),
])
def test_garbled_pairs_page_fails(tmp_path, text, message):
    print(f"pairs page {text[:40]!r}")
    page = tmp_path / "pairs.rst"
    page.write_text(text)
    with pytest.raises(EquationError, match=message):
        equation.pair_rows(page)


def test_missing_inputs_fail(tmp_path):
    print("no pairs page, no characterisation, no command logs")
    with pytest.raises(EquationError, match="no pairs page"):
        equation.pair_rows(tmp_path / "pairs.rst")
    with pytest.raises(EquationError, match="no characterisation"):
        equation.edge_times(tmp_path / "adbank_out_std.tt.json")
    with pytest.raises(EquationError, match="no command log"):
        equation.bank_figures(tmp_path)


def test_command_log_without_a_figure_fails(tmp_path):
    print("a bounce_low log that lacks iovss_bounce_v")
    for bench in ("bounce_low", "bounce_high"):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("quiet_spike_v = 0.27\niovdd_bounce_v = 0.33\n")
    with pytest.raises(EquationError, match="iovss_bounce_v"):
        equation.bank_figures(tmp_path, ("tt",))


def test_edge_times_from_a_characterisation(tmp_path):
    print("a made-up characterisation: 20 to 80 % transitions of 1.2 and 1.8 ns become 2 and 3 ns edges")
    path = tmp_path / "adbank_out_std.tt.json"
    grid = [[1.2, 1.2], [1.2, 1.2]]
    path.write_text('{"slews_ns": [0.05, 0.2], "loads_pf": [5, 20], "arcs": [{"related": "A", "pin": "PAD", '
                    f'"rise_transition": {grid}, "fall_transition": [[1.8, 1.8], [1.8, 1.8]]}}]}}')
    found = equation.edge_times(path)
    assert found["rise"] == pytest.approx(2e-9) and found["fall"] == pytest.approx(3e-9)
    path.write_text('{"slews_ns": [0.05], "arcs": []}')
    with pytest.raises(EquationError, match="no A to PAD transitions"):
        equation.edge_times(path)


def row(corner, drivers, spike, equation_v):
    return dict(bench="pair" if corner else "bank", corner=corner, drivers=drivers, edge_s=3e-9, equation_v=equation_v,
                spike_v=spike, iovss_v=spike)


def test_parting_in_numbers():
    print("ratios at each corner and the growth from the first to the last count")
    text = equation.parting([row("tt", 7, 0.25, 0.40), row("tt", 12, 0.40, 0.72), row("ss", 11, 0.13, 0.26)])[0]
    assert "At tt the equation reads 1.6 to 1.8 times the simulated quiet spike, and at ss 2.0 to 2.0 times." in text
    assert "equation grows 1.80 times, in proportion to the count, and the simulated spike 1.60 times" in text
    with pytest.raises(EquationError, match="too few runs"):
        equation.parting([row("tt", 7, 0.25, 0.40)])
