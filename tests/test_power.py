"""Power-up figures"""

import shutil
import subprocess
from pathlib import Path

import pytest

from adbank import power
from adbank.power import PowerError, Trace

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parents[1] / "benches"
BENCH = power.BENCHES["power_out_std"]
TRI = power.BENCHES["power_tri_std"]


def read_columns(bench):
    return set(bench["forced"]) | set(bench["iovdd"]) | set(bench["pad"]) | set(bench["ramp"]) | set(bench.get("ramp_pad", []))


def steady_record(value=1e-9, end=BENCH["end"], step=1e-7, bench=BENCH):
    """A record of a power bench's columns, every current at value and the forced ones drawing 16 mA at t = 0"""
    count = int(round(end / step)) + 1
    times = [index * step for index in range(count)]
    record = {"time": times}
    for name in read_columns(bench):
        record[name] = [value] * count
    for name in bench["forced"]:
        record[name] = [16e-3] + [value] * (count - 1)
    return record


def write(path, record):
    names = list(record)
    lines = [" ".join(names)]
    for index in range(len(record["time"])):
        lines.append(" ".join(f"{record[name][index]:.7e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse(times, start, stop, level):
    return [level if start <= time < stop else 0.0 for time in times]


BOTH = pytest.mark.parametrize("bench", [BENCH, TRI], ids=["out_std", "tri_std"])


@BOTH
def test_crowbar_fails_the_ramp_budget(bench):
    print("crowbar of 90 mA for 17 us")
    record = steady_record(bench=bench)
    record["i(vio_ramp_low)"] = pulse(record["time"], 80e-6, 97e-6, -90e-3)
    result = power.figures(record, bench)
    assert result["ramp_iovdd_ua"] == pytest.approx(90000, rel=0.01)
    assert result["ramp_iovdd_peak_ua"] == pytest.approx(90000)


@BOTH
def test_window_average_just_past_a_level(bench):
    print("plateau of 1001 uA for 1 us")
    record = steady_record(step=1e-8, bench=bench)
    record["i(vio_ramp_high)"] = pulse(record["time"], 50e-6, 51e-6 + 5e-9, 1001e-6)
    result = power.figures(record, bench)
    assert 1000 < result["ramp_iovdd_ua"] <= 1001.01


def test_short_pulse_averages_to_its_charge():
    print("1 ns pulse of 1 mA")
    times = [0.0, 10e-6, 10e-6 + 1e-12, 10.001e-6, 10.001e-6 + 1e-12, 20e-6]
    values = [0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0]
    trace = Trace(times, values)
    assert trace.window_peak(1e-6) == pytest.approx(1.0e-6, rel=1e-3)
    assert trace.peak() == pytest.approx(1e-3)


@BOTH
@pytest.mark.parametrize("first, second", [(500e-6, 1500e-6), (1500e-6, 500e-6)])
def test_worst_ramp_is_taken_in_either_order(bench, first, second):
    print(f"ramp copies at {first * 1e6:.0f} and {second * 1e6:.0f} uA")
    record = steady_record(bench=bench)
    record["i(vio_ramp_low)"] = pulse(record["time"], 30e-6, 40e-6, first)
    record["i(vio_ramp_high)"] = pulse(record["time"], 30e-6, 40e-6, second)
    assert power.figures(record, bench)["ramp_iovdd_ua"] == pytest.approx(1500, rel=1e-3)


@BOTH
@pytest.mark.parametrize("spiked", ["i(vio_ramp_low)", "i(vio_ramp_high)"])
def test_ramp_peak_is_taken_from_either_copy(bench, spiked):
    print(f"5 mA for one step on {spiked}, 2 mA for 10 us on the other copy")
    record = steady_record(bench=bench)
    other, = [name for name in bench["ramp"] if name != spiked]
    record[spiked] = pulse(record["time"], 29.95e-6, 30.05e-6, 5e-3)
    record[other] = pulse(record["time"], 30e-6, 40e-6, 2e-3)
    result = power.figures(record, bench)
    assert result["ramp_iovdd_peak_ua"] == pytest.approx(5000, rel=1e-6)
    assert result["ramp_iovdd_ua"] == pytest.approx(2000, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2e-7, -7e-7), (-7e-7, 2e-7)])
def test_worst_pad_current_is_taken_in_either_order(first, second):
    print(f"pad currents {first} and {second} A")
    record = steady_record()
    count = len(record["time"])
    record["i(vpad_up_on_low)"] = [record["i(vpad_up_on_low)"][0]] + [first] * (count - 1)
    record["i(vpad_both_off_high)"] = [second] * count
    assert power.figures(record, BENCH)["pad_ua"] == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_worst_iovdd_current_is_taken_in_either_order(first, second):
    print(f"iovdd currents {first} and {second} A")
    record = steady_record()
    count = len(record["time"])
    record["i(vio_io_slow)"] = [first] * count
    record["i(vio_both_off_low)"] = [second] * count
    assert power.figures(record, BENCH)["iovdd_ua"] == pytest.approx(12, rel=1e-6)


def test_slow_iovdd_ramp_is_judged_after_it_settles():
    print("current during the slow IOVDD ramp, settled after it")
    record = steady_record()
    record["i(vio_io_slow)"] = pulse(record["time"], 1e-6, 101e-6, -50e-6)
    assert power.figures(record, BENCH)["iovdd_ua"] == pytest.approx(0.001, rel=1e-3)
    record["i(vio_io_slow)"] = pulse(record["time"], 1e-6, 113e-6, -50e-6)
    assert power.figures(record, BENCH)["iovdd_ua"] > 10


@pytest.mark.parametrize("drawn, took", [(0.99e-3, False), (1.01e-3, True)])
def test_forced_state_must_show(drawn, took):
    print(f"forced copy drawing {drawn * 1e3:.2f} mA at t = 0")
    record = steady_record()
    record["i(vpad_down_on_high)"][0] = drawn
    if took:
        power.figures(record, BENCH)
    else:
        with pytest.raises(PowerError, match="did not take"):
            power.figures(record, BENCH)


def test_short_record_fails():
    print("record that stops early")
    with pytest.raises(PowerError, match="ends at"):
        power.figures(steady_record(end=200e-6), BENCH)


@BOTH
def test_missing_column_fails(bench):
    print("record without a ramp column")
    record = steady_record(bench=bench)
    del record["i(vio_ramp_high)"]
    with pytest.raises(PowerError, match="no column"):
        power.figures(record, bench)


def test_missing_file_fails(tmp_path):
    print("missing record")
    with pytest.raises(PowerError, match="no such record"):
        power.read_record(tmp_path / "none.dat")


def damaged(tmp_path, index, edit, bench=BENCH):
    """Write a clean record, then change one of its lines"""
    path = write(tmp_path / "damaged.dat", steady_record(bench=bench))
    lines = path.read_text().splitlines()
    lines[index] = edit(lines[index])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_number_fails(tmp_path):
    print("record with a garbled number")
    path = damaged(tmp_path, 5, lambda line: line.replace("e-09", "e-0x", 1))
    with pytest.raises(PowerError, match="unreadable"):
        power.read_record(path)


def test_short_line_fails(tmp_path):
    print("record with a cut line")
    path = damaged(tmp_path, 7, lambda line: line.rsplit(" ", 1)[0])
    with pytest.raises(PowerError, match="fields"):
        power.read_record(path)


def test_not_a_number_fails(tmp_path):
    print("record with nan")
    path = damaged(tmp_path, 3, lambda line: " ".join(line.split()[:2] + ["nan"] + line.split()[3:]))
    with pytest.raises(PowerError, match="not finite"):
        power.read_record(path)


def test_main_without_record_fails(monkeypatch):
    print("post-processor with no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        power.main(["power", "power_out_std"])


def test_round_trip_prints_figures(tmp_path, capsys):
    print("post-processor on a written record")
    path = write(tmp_path / "power_out_std.dat", steady_record())
    power.main(["power", "power_out_std", str(path)])
    printed = capsys.readouterr().out
    for name in ("iovdd_ua", "pad_ua", "ramp_iovdd_ua", "ramp_iovdd_peak_ua"):
        assert f"{name} = " in printed


def test_ngspice_record_against_hand_values(tmp_path):
    print("ngspice wrdata of a 100 uA plateau and a 1.1 pC pulse")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "ramp_average.sp", tmp_path)
    subprocess.run([ngspice, "-b", "ramp_average.sp"], cwd=tmp_path, check=True, capture_output=True)
    record = power.read_record(tmp_path / "ramp_average.dat")
    plateau = power.column(record, "i(vplateau)")
    pulse_trace = power.column(record, "i(vpulse)")

    # hand values: 100 uA held, and 1 mA for 1.1 ns of equivalent width spread over 1 us
    assert plateau.window_peak(1e-6) == pytest.approx(100e-6, rel=1e-3)
    assert pulse_trace.window_peak(1e-6) == pytest.approx(1.1e-6, rel=0.01)
    assert pulse_trace.peak() == pytest.approx(1e-3, rel=1e-3)


def test_out_std_figures_are_unchanged():
    print("power_out_std prints its four figures and no ramp_pad")
    assert list(power.figures(steady_record(), BENCH)) == [
        "iovdd_ua", "pad_ua", "ramp_iovdd_ua", "ramp_iovdd_peak_ua"]


def test_ramp_pad_window_just_past_its_limit():
    print("PAD plateau of 1.01 uA for 1 us while VDD ramps")
    record = steady_record(step=1e-8, bench=TRI)
    record["i(vpad_ramp_high_a_low)"] = pulse(record["time"], 50e-6, 51e-6 + 5e-9, 1.01e-6)
    result = power.figures(record, TRI)
    assert 1.0 < result["ramp_pad_ua"] <= 1.0101
    assert result["ramp_pad_peak_ua"] == pytest.approx(1.01)


@pytest.mark.parametrize("first, second", [(0.4e-6, -0.9e-6), (-0.9e-6, 0.4e-6)])
def test_worst_ramp_pad_level_is_taken_in_either_order(first, second):
    print(f"PAD at 0 V drawing {first * 1e6:.1f} uA and at IOVDD {second * 1e6:.1f} uA")
    record = steady_record(bench=TRI)
    record["i(vpad_ramp_low_a_high)"] = pulse(record["time"], 30e-6, 40e-6, first)
    record["i(vpad_ramp_high_a_low)"] = pulse(record["time"], 30e-6, 40e-6, second)
    result = power.figures(record, TRI)
    assert result["ramp_pad_ua"] == pytest.approx(0.9, rel=1e-3)
    assert result["ramp_pad_peak_ua"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("rising, falling", [(0.3e-6, 0.8e-6), (0.8e-6, 0.3e-6)])
def test_worst_ramp_pad_window_is_taken_in_either_order(rising, falling):
    print(f"PAD current of {rising * 1e6:.1f} uA on the up ramp and {falling * 1e6:.1f} uA on the down ramp")
    record = steady_record(bench=TRI)
    times = record["time"]
    up, down = pulse(times, 20e-6, 25e-6, rising), pulse(times, 150e-6, 155e-6, falling)
    record["i(vpad_ramp_low_a_low)"] = [first + second for first, second in zip(up, down)]
    assert power.figures(record, TRI)["ramp_pad_ua"] == pytest.approx(0.8, rel=1e-3)


def test_ramp_pad_peak_is_printed_beside_the_average():
    print("PAD spike of 5 uA on one 100 ns sample")
    record = steady_record(bench=TRI)
    record["i(vpad_ramp_high_a_high)"] = pulse(record["time"], 59.95e-6, 60.05e-6, 5e-6)
    result = power.figures(record, TRI)
    assert result["ramp_pad_ua"] == pytest.approx(0.5, rel=1e-2)
    assert result["ramp_pad_peak_ua"] == pytest.approx(5.0)


@pytest.mark.parametrize("drawn, took", [(0.99e-3, False), (1.01e-3, True)])
def test_tri_forced_state_must_show(drawn, took):
    print(f"forced tri-state copy drawing {drawn * 1e3:.2f} mA at t = 0")
    record = steady_record(bench=TRI)
    record["i(vio_up_on_low)"][0] = drawn
    if took:
        power.figures(record, TRI)
    else:
        with pytest.raises(PowerError, match="did not take"):
            power.figures(record, TRI)


def test_missing_ramp_pad_column_fails():
    print("tri-state record without a held-PAD column")
    record = steady_record(bench=TRI)
    del record["i(vpad_ramp_high_a_high)"]
    with pytest.raises(PowerError, match="no column"):
        power.figures(record, TRI)


def test_out_std_record_fails_the_tri_bench():
    print("power_out_std record given to power_tri_std")
    with pytest.raises(PowerError, match="no column i\\(vpad_ramp"):
        power.figures(steady_record(), TRI)


def test_garbled_tri_record_stops_the_post_processor(tmp_path):
    print("tri-state record with a garbled number")
    path = damaged(tmp_path, 9, lambda line: line.replace("e-09", "e-0x", 1), bench=TRI)
    with pytest.raises(SystemExit, match="unreadable"):
        power.main(["power", "power_tri_std", str(path)])


def test_tri_post_processor_reads_its_record_from_signoff_dir(tmp_path, monkeypatch, capsys):
    print("power_tri_std post-processor in a signoff run folder")
    write(tmp_path / "power_tri_std.dat", steady_record(bench=TRI))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    power.main(["power", "power_tri_std"])
    printed = capsys.readouterr().out
    for name in ("iovdd_ua", "pad_ua", "ramp_iovdd_ua", "ramp_iovdd_peak_ua", "ramp_pad_ua", "ramp_pad_peak_ua"):
        assert f"{name} = " in printed


def written_columns(deck):
    """The record name and the columns of a deck's wrdata line with its continuation lines"""
    lines = deck.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    record, *names = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        names += line[1:].split()
    return record, names


@pytest.mark.parametrize("name", sorted(power.BENCHES))
def test_deck_writes_every_column_that_is_read(name):
    print(f"columns of benches/{name}.sp")
    bench = power.BENCHES[name]
    record, names = written_columns(BENCHES / f"{name}.sp")
    assert record == bench["record"]
    assert len(names) == len(set(names))
    assert read_columns(bench) <= set(names)


def tri_deck_wiring(text):
    """Refuse a power_tri_std deck unless only the copies of the ramp columns take EN high, A at each level"""
    lines = text.splitlines()
    copies = [line.split() for line in lines if line.startswith("x")]
    if len(copies) != 16:
        raise AssertionError(f"{len(copies)} copies of adbank_tri_std, not 16")
    feeds = {line.split()[0]: line.split()[1] for line in lines if line.startswith("vio_")}

    # find the one copy that each ramp column reads
    ramp = []
    for name in TRI["ramp"]:
        fed = [fields for fields in copies if fields[4] == feeds[name[2:-1]]]
        if len(fed) != 1:
            raise AssertionError(f"{name} feeds {len(fed)} copies")
        ramp += fed
    for fields in copies:
        if fields[-1] != "adbank_tri_std":
            raise AssertionError(f"{fields[0]} is a {fields[-1]}")
        if fields in ramp:
            if fields[2] != "vdd_ramp" or fields[6] != "vdd_ramp":
                raise AssertionError(f"{fields[0]} has EN on {fields[2]} and VDD on {fields[6]}")
        elif fields[2] not in ("0", "en_off"):
            raise AssertionError(f"{fields[0]} has EN on {fields[2]}")
    levels = sorted(fields[1] for fields in ramp)
    if levels != ["0", "vdd_ramp"]:
        raise AssertionError(f"the ramp copies hold A at {levels}")

    # check the held PAD levels of the EN-low ramp
    sources = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("vpad_ramp_")}
    for name in TRI["ramp_pad"]:
        source = name[2:-1]
        level = "0" if "_low_a_" in source else "{vddio}"
        if sources[source][-1] != level:
            raise AssertionError(f"{source} holds PAD at {sources[source][-1]}")


def test_tri_power_deck_ramps_with_en_high():
    print("EN, A and the held PAD levels of benches/power_tri_std.sp")
    text = (BENCHES / "power_tri_std.sp").read_text()
    assert "ven_off en_off 0 dc 0" in text.splitlines()
    tri_deck_wiring(text)


@pytest.mark.parametrize("copy, fault, message", [
    ("xramp_low 0 vdd_ramp ", "xramp_low 0 0 ", "has EN on 0"),
    ("xramp_high vdd_ramp vdd_ramp ", "xramp_high vdd_ramp 0 ", "has EN on 0"),
    ("xramp_high vdd_ramp vdd_ramp ", "xramp_high 0 vdd_ramp ", "hold A at"),
    ("xramp_pad_low_a_low 0 0 ", "xramp_pad_low_a_low 0 vdd_ramp ", "has EN on vdd_ramp"),
    ("xramp_low 0 vdd_ramp pad_ramp_low iovdd_ramp_low ", "xramp_low 0 vdd_ramp pad_ramp_low iovdd_ramp_high ", "feeds 0 copies"),
])
def test_tri_power_deck_wiring_faults_are_refused(copy, fault, message):
    print(f"deck with '{fault.strip()}'")
    text = (BENCHES / "power_tri_std.sp").read_text()
    assert text.count(copy) == 1
    with pytest.raises(AssertionError, match=message):
        tri_deck_wiring(text.replace(copy, fault))


def test_tri_power_deck_reads_the_en_high_copies(tmp_path):
    print("benches/power_tri_std.sp on a stand-in that draws 60 uA (A low) and 100 uA (A high) with EN high")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, _, body = (BENCHES / "power_tri_std.sp").read_text().partition("\n")
    stand_in = CASES / "contending_tri_std.spice"
    (tmp_path / "run.sp").write_text("\n".join([title, ".param vdd=1.2 vddio=3.3", f".include {stand_in}", body]))
    subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    record = power.read_record(tmp_path / "power_tri_std.dat")

    # check each ramp copy alone, then the figures
    assert power.column(record, "i(vio_ramp_low)").window_peak(1e-6) == pytest.approx(60e-6, rel=1e-3)
    assert power.column(record, "i(vio_ramp_high)").window_peak(1e-6) == pytest.approx(100e-6, rel=1e-3)
    result = power.figures(record, TRI)
    assert result["ramp_iovdd_ua"] == pytest.approx(100, rel=1e-3)
    assert result["ramp_pad_ua"] < 1e-3
    assert result["iovdd_ua"] < 1e-3
