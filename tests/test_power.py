"""Power-up figures"""

import shutil
import subprocess
from pathlib import Path

import pytest

from adbank import power
from adbank.power import PowerError, Trace

CASES = Path(__file__).resolve().parent / "cases"
BENCH = power.BENCHES["power_out_std"]


def steady_record(value=1e-9, end=BENCH["end"], step=1e-7):
    """A record of the power_out_std columns, every current at value and the forced ones drawing 16 mA at t = 0"""
    count = int(round(end / step)) + 1
    times = [index * step for index in range(count)]
    names = set(BENCH["iovdd"]) | set(BENCH["pad"]) | set(BENCH["ramp"])
    record = {"time": times}
    for name in names:
        record[name] = [value] * count
    for name in BENCH["forced"]:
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


def test_crowbar_fails_the_ramp_budget():
    print("crowbar of 90 mA for 17 us")
    record = steady_record()
    record["i(vio_ramp_low)"] = pulse(record["time"], 80e-6, 97e-6, -90e-3)
    result = power.figures(record, BENCH)
    assert result["ramp_iovdd_ua"] == pytest.approx(90000, rel=0.01)
    assert result["ramp_iovdd_peak_ua"] == pytest.approx(90000)


def test_window_average_just_past_a_level():
    print("plateau of 1001 uA for 1 us")
    record = steady_record(step=1e-8)
    record["i(vio_ramp_high)"] = pulse(record["time"], 50e-6, 51e-6 + 5e-9, 1001e-6)
    result = power.figures(record, BENCH)
    assert 1000 < result["ramp_iovdd_ua"] <= 1001.01


def test_short_pulse_averages_to_its_charge():
    print("1 ns pulse of 1 mA")
    times = [0.0, 10e-6, 10e-6 + 1e-12, 10.001e-6, 10.001e-6 + 1e-12, 20e-6]
    values = [0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0]
    trace = Trace(times, values)
    assert trace.window_peak(1e-6) == pytest.approx(1.0e-6, rel=1e-3)
    assert trace.peak() == pytest.approx(1e-3)


@pytest.mark.parametrize("first, second", [(500e-6, 1500e-6), (1500e-6, 500e-6)])
def test_worst_ramp_is_taken_in_either_order(first, second):
    print(f"ramp copies at {first * 1e6:.0f} and {second * 1e6:.0f} uA")
    record = steady_record()
    record["i(vio_ramp_low)"] = pulse(record["time"], 30e-6, 40e-6, first)
    record["i(vio_ramp_high)"] = pulse(record["time"], 30e-6, 40e-6, second)
    assert power.figures(record, BENCH)["ramp_iovdd_ua"] == pytest.approx(1500, rel=1e-3)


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


def test_missing_column_fails():
    print("record without a ramp column")
    record = steady_record()
    del record["i(vio_ramp_high)"]
    with pytest.raises(PowerError, match="no column"):
        power.figures(record, BENCH)


def test_missing_file_fails(tmp_path):
    print("missing record")
    with pytest.raises(PowerError, match="no such record"):
        power.read_record(tmp_path / "none.dat")


def damaged(tmp_path, index, edit):
    """Write a clean record, then change one of its lines"""
    path = write(tmp_path / "damaged.dat", steady_record())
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
