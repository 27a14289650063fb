"""Power-up figures from the power benches"""

import bisect
import math
import os
import sys
from pathlib import Path

WINDOW = 1e-6
FORCED_MIN = 1e-3
UA = 1e6

# settled windows after the latches are let go, s
STATIC = (10e-6, 15e-6)
IOVDD_FAST = (10e-6, 15e-6)
IOVDD_SLOW = (110e-6, 115e-6)

LATCH_STATES = ("both_on", "up_on", "down_on", "both_off")
PAD_LEVELS = ("low", "high")


def driver_bench(record, **extra):
    """Columns of a driver's power bench: forced latches, IOVDD ramps and the slow VDD ramp"""
    return dict(
        record=record,
        end=215e-6,
        forced=["i(vio_both_on_low)", "i(vpad_both_on_high)", "i(vio_up_on_low)", "i(vpad_down_on_high)"],
        iovdd={
            **{f"i(vio_{state}_{level})": STATIC for state in LATCH_STATES for level in PAD_LEVELS},
            "i(vio_io_fast)": IOVDD_FAST,
            "i(vio_io_slow)": IOVDD_SLOW,
        },
        pad={f"i(vpad_{state}_{level})": STATIC for state in LATCH_STATES for level in PAD_LEVELS},
        ramp=["i(vio_ramp_low)", "i(vio_ramp_high)"],
        **extra,
    )


BENCHES = {
    "power_out_std": driver_bench("power_out_std.dat"),
    "power_tri_std": driver_bench(
        "power_tri_std.dat",
        ramp_pad=[f"i(vpad_ramp_{pad}_a_{level})" for pad in PAD_LEVELS for level in ("low", "high")],
    ),
}


class PowerError(ValueError):
    pass


def read_record(path):
    """Read a wrdata file with one time column and named current columns"""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no such record: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise PowerError(f"{path}: no header line starting with 'time'")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PowerError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PowerError(f"{path}:{number}: unreadable number in {' '.join(fields)[:80]}")
        if not all(math.isfinite(value) for value in values):
            raise PowerError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise PowerError(f"{path}: fewer than two samples")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PowerError(f"{path}: time runs backwards")
    return columns


class Trace:
    """A sampled current with its running charge"""

    def __init__(self, times, values):
        self.times, self.values = times, values
        self.charge = [0.0]
        for index in range(1, len(times)):
            step = times[index] - times[index - 1]
            self.charge.append(self.charge[-1] + 0.5 * (values[index] + values[index - 1]) * step)

    def charge_at(self, time):
        if time < self.times[0] or time > self.times[-1]:
            raise PowerError(f"{time:.3e} s lies outside the record")
        index = max(bisect.bisect_right(self.times, time) - 1, 0)
        if index >= len(self.times) - 1:
            return self.charge[-1]
        start, stop = self.times[index], self.times[index + 1]
        share = (time - start) / (stop - start) if stop > start else 0.0
        value = self.values[index] + share * (self.values[index + 1] - self.values[index])
        return self.charge[index] + 0.5 * (self.values[index] + value) * (time - start)

    def mean(self, start, stop):
        return (self.charge_at(stop) - self.charge_at(start)) / (stop - start)

    def window_peak(self, width):
        """Largest magnitude of the mean over any window of this width that ends on a sample"""
        first = self.times[0] + width
        if self.times[-1] < first:
            raise PowerError(f"record of {self.times[-1] - self.times[0]:.3e} s is shorter than one window")
        peak = 0.0
        for index, time in enumerate(self.times):
            if time < first:
                continue
            average = (self.charge[index] - self.charge_at(time - width)) / width
            peak = max(peak, abs(average))
        return peak

    def peak(self):
        return max(abs(value) for value in self.values)


def column(record, name):
    if name not in record:
        raise PowerError(f"the record has no column {name}")
    return Trace(record["time"], record[name])


def figures(record, bench):
    """iovdd_ua, pad_ua, ramp_iovdd_ua and its peak, and ramp_pad_ua and its peak where the bench
    holds PAD during the ramp, each the worst over the bench's copies"""
    end = record["time"][-1]
    if end < bench["end"] * (1 - 1e-6):
        raise PowerError(f"the record ends at {end:.3e} s, before {bench['end']:.3e} s")

    # check that every forced chance state took
    for name in bench["forced"]:
        drawn = abs(record[name][0]) if name in record else None
        if drawn is None:
            raise PowerError(f"the record has no column {name}")
        if drawn < FORCED_MIN:
            raise PowerError(f"{name} draws {drawn * 1e3:.3f} mA at t = 0, so its forced state did not take")

    result = {}
    for figure in ("iovdd", "pad"):
        groups = bench[figure]
        result[f"{figure}_ua"] = max(abs(column(record, name).mean(*window)) for name, window in groups.items()) * UA

    ramps = [column(record, name) for name in bench["ramp"]]
    result["ramp_iovdd_ua"] = max(trace.window_peak(WINDOW) for trace in ramps) * UA
    result["ramp_iovdd_peak_ua"] = max(trace.peak() for trace in ramps) * UA

    # PAD current of the held copies over the same ramp
    if "ramp_pad" in bench:
        pads = [column(record, name) for name in bench["ramp_pad"]]
        result["ramp_pad_ua"] = max(trace.window_peak(WINDOW) for trace in pads) * UA
        result["ramp_pad_peak_ua"] = max(trace.peak() for trace in pads) * UA
    return result


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python -m adbank.power {{{','.join(BENCHES)}}} [RECORD]")
    bench = BENCHES[argv[1]]
    if len(argv) == 3:
        path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("power: SIGNOFF_DIR is not set and no record was given")
        path = Path(folder) / bench["record"]
    try:
        result = figures(read_record(path), bench)
    except PowerError as error:
        raise SystemExit(f"power: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
