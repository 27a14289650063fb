"""Bounce page: reading signoff's bounce logs, the convergence runs and the faults, and writing the page"""

import json

import pytest

from adbank import bounce_page as page
from adbank.bounce_page import PageError

CASES = ("* vil: spike -0.2693 V (fall), ground +3.399 mV (fall), Y edges {'rise': 0, 'fall': 0}\n"
         "* vih: spike -0.2694 V (fall), ground +3.398 mV (fall), Y edges {'rise': 1, 'fall': 0}\n")


def figures_text(scale=1.0):
    return "".join(f"{name} = {value * scale:g}\n" for name, value in zip(
        page.FIGURES, (0.27, 3.4, 0, 0.29, 0.33, 4.0, 4.5, 1.0, 0.92)))


def signoff_folder(root, corners=("tt", "ss"), stretch=True):
    spec = root / "spec"
    for corner in corners:
        for bench in page.JUDGED:
            folder = spec / bench / corner
            (folder / "vil").mkdir(parents=True)
            (folder / "command.log").write_text(f"* {bench} at {corner}\n" + CASES + figures_text())
            (folder / "vil" / "waves.dat").write_text("".join(
                f" {t:g} 0.0 {t:g} 0.1 {t:g} 3.3 {t:g} 0.001\n" for t in (0, 1e-9, 2e-9)))
    if stretch:
        folder = spec / "bounce_stretch" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(CASES + "analog_ground_100ohm_mv = 18.8\ndc_quiet_spike_v = 0.416\n"
                                            "dc_iovss_bounce_v = 0.304\n")
    items = [dict(name=name, status="pass", text=f"caught by spec:x: {name}") for name in page.FAULTS]
    (root / "report.json").write_text(json.dumps({"checks": {"faults": {"items": items}}}))
    return root


def convergence_folder(root, moved=0.01):
    root.mkdir(parents=True, exist_ok=True)
    for corner, step in page.STEPS_PS.items():
        for bench in page.JUDGED:
            (root / f"{bench}_{corner}_{step:g}.log").write_text(f"analog_ground_mv = {3.0 * (1 + moved):g}\n")
            (root / f"{bench}_{corner}_{step / 2:g}.log").write_text("analog_ground_mv = 3.0\n")
    return root


def test_bench_log_read(tmp_path):
    print("a bounce_low log: its figures and its two case lines")
    signoff_folder(tmp_path)
    figures, cases = page.bench_log(tmp_path / "spec", "bounce_low", "tt", page.FIGURES)
    assert figures["quiet_spike_v"] == 0.27
    assert [(case["case"], case["spike"], case["edges"]) for case in cases] == [("vil", -0.2693, 0), ("vih", -0.2694, 1)]


@pytest.mark.parametrize("text, message", [
    (CASES + "quiet_spike_v = 0.27\n", "no value printed for analog_ground_mv"),
    (CASES + figures_text().replace("3.4", "3.4x"), "unreadable value"),
    (CASES.splitlines()[0] + "\n" + figures_text(), "1 case lines, not 2"),
])
def test_garbled_bench_log_fails(tmp_path, text, message):
    print(f"log {text[-40:]!r}")
    folder = tmp_path / "spec" / "bounce_low" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(PageError, match=message):
        page.bench_log(tmp_path / "spec", "bounce_low", "tt", page.FIGURES)


def test_missing_bench_log_fails(tmp_path):
    print("no command log")
    with pytest.raises(PageError, match="no command log"):
        page.bench_log(tmp_path, "bounce_low", "tt", page.FIGURES)


@pytest.mark.parametrize("moved, converged", [(0.0199, True), (0.0201, False), (-0.0201, False)])
def test_convergence_just_either_side_of_2_percent(tmp_path, moved, converged):
    print(f"halving the step moves the ground by {moved * 100:+.2f} %")
    rows = page.convergence(convergence_folder(tmp_path, moved), ["tt", "ss"])
    assert len(rows) == 4
    assert all((row["moved"] < page.CONVERGED) == converged for row in rows)
    assert rows[0]["step"] == page.STEPS_PS["tt"]


def test_convergence_run_missing_or_zero_fails(tmp_path):
    print("no run at half the step, and a ground of 0 mV")
    folder = convergence_folder(tmp_path)
    (folder / "bounce_high_ss_5.log").unlink()
    with pytest.raises(PageError, match="no convergence run"):
        page.convergence(folder, ["tt", "ss"])
    (folder / "bounce_high_ss_5.log").write_text("analog_ground_mv = 0\n")
    with pytest.raises(PageError, match="can't judge the step"):
        page.convergence(folder, ["tt", "ss"])


def test_faults_read_and_missing(tmp_path):
    print("both faults from the report, then a report without one")
    signoff_folder(tmp_path)
    assert [name for name, _, _ in page.faults(tmp_path / "report.json")] == list(page.FAULTS)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"faults": {"items": []}}}))
    with pytest.raises(PageError, match="no fault quiet_spike_past_budget"):
        page.faults(tmp_path / "report.json")
    with pytest.raises(PageError, match="no signoff report"):
        page.faults(tmp_path / "none.json")


def test_garbled_waves_fail(tmp_path):
    print("a waveform line with seven columns")
    folder = tmp_path / "bounce_low" / "tt" / "vil"
    folder.mkdir(parents=True)
    (folder / "waves.dat").write_text("0 0 0 0 0 0 0 0\n1 0 1 0 1 0 1\n")
    with pytest.raises(PageError, match="7 columns, not 8"):
        page.waves_of(tmp_path, "bounce_low", "tt")


def test_page_written_and_refused_when_not_converged(tmp_path):
    print("the page from made-up logs, then with a step that moved the ground by 3 %")
    signoff = signoff_folder(tmp_path / "signoff")
    page.generate(tmp_path / "out", convergence_folder(tmp_path / "steps"), signoff)
    text = (tmp_path / "out" / "bounce.rst").read_text()
    assert text.startswith(".. Generated by adbank/bounce_page.py")
    assert '"bounce_low", "tt", "quiet_spike_v", "0.27", "0.4", "within"' in text
    assert '"bounce_high", "ss", "analog_ground_mv", "3.4", "10", "within"' in text
    assert (tmp_path / "out" / "bounce_waves.svg").is_file()
    with pytest.raises(PageError, match="not converged"):
        page.generate(tmp_path / "again", convergence_folder(tmp_path / "moved", 0.03), signoff)
    assert not (tmp_path / "again" / "bounce.rst").exists()


def test_figure_just_past_its_limit_reads_past(tmp_path):
    print("quiet_spike_v of 0.401 V and analog_ground_mv of 10.01 mV against 0.40 V and 10 mV")
    signoff = signoff_folder(tmp_path / "signoff")
    log = signoff / "spec" / "bounce_low" / "tt" / "command.log"
    log.write_text(log.read_text().replace("quiet_spike_v = 0.27", "quiet_spike_v = 0.401")
                   .replace("analog_ground_mv = 3.4", "analog_ground_mv = 10.01"))
    page.generate(tmp_path / "out", convergence_folder(tmp_path / "steps"), signoff)
    text = (tmp_path / "out" / "bounce.rst").read_text()
    assert '"bounce_low", "tt", "quiet_spike_v", "0.401", "0.4", "past"' in text
    assert '"bounce_low", "tt", "analog_ground_mv", "10.01", "10", "past"' in text
    assert '"bounce_low", "ss", "quiet_spike_v", "0.27", "0.4", "within"' in text


def test_converge_without_the_bank_netlist_fails(tmp_path):
    print("convergence runs asked for with no extracted bank")
    with pytest.raises(PageError, match="no netlist"):
        page.converge(tmp_path / "runs", tmp_path / "adbank_bank.spice")
