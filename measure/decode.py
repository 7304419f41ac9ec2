"""Figures of the decode bench from its waveform file: bit errors, eye, output delay and supply power."""

import argparse
import os
import re
import sys

import numpy as np

SLOT = 10e-9
COLUMNS = ("time", "v(dout)", "v(clks)", "v(sym)", "v(xdut.xcmp.inp)", "v(xdut.xcmp.inn)", "power")


class MeasureError(Exception):
    pass


def run_failed(log):
    """ngspice's log shows an error or an aborted run, or an operating point that fell back to a transient one,
    which leaves the comparator's latch metastable and the bias where the fallback happened to stop."""
    failed = r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|transient op"
    return re.search(failed, log, re.IGNORECASE | re.MULTILINE) is not None


def check_log(path):
    """A run whose log shows an error, an aborted run or a transient operating point gives no figure."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if run_failed(text):
        raise MeasureError(f"{path} shows an error, an aborted run or a transient operating point")


def report(tool, compute):
    """Prints the figures that compute returns as 'name = value' lines, or why there are none."""
    try:
        values = compute()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_waves(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    waves = {name: rows[:, names.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return waves


def rising_edges(time, wave, level):
    above = wave >= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[starts]) / (wave[starts + 1] - wave[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample(time, wave, instants):
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(instants, time, wave)


def expected_bits(time, symbol, first_slot, count):
    centres = (first_slot + np.arange(count) + 0.5) * SLOT
    return np.abs(sample(time, symbol, centres)) > 0.5


def decide(waves, first_slot, count, supply):
    time = waves["time"]
    edges = rising_edges(time, waves["v(clks)"], supply / 2)
    slots = np.floor(edges / SLOT).astype(int)
    chosen = [index for index, slot in enumerate(slots) if first_slot <= slot < first_slot + count]
    if len(chosen) != count or not np.array_equal(slots[chosen], np.arange(first_slot, first_slot + count)):
        raise MeasureError(f"expected one clock edge in each of slots {first_slot} to {first_slot + count - 1}, found {len(chosen)}")
    if chosen[-1] + 1 >= len(edges):
        raise MeasureError("no clock edge after the last bit, so its output can't be read")
    sampled = edges[chosen]
    reads = edges[np.array(chosen) + 1] - 1e-9
    bits = expected_bits(time, waves["v(sym)"], first_slot, count)
    decided = sample(time, waves["v(dout)"], reads) > supply / 2
    difference = sample(time, waves["v(xdut.xcmp.inp)"] - waves["v(xdut.xcmp.inn)"], sampled)
    margins = np.where(bits, difference, -difference)
    return bits, decided, margins, sampled, reads


def output_delay(time, dout, sampled, reads, supply):
    """The latest crossing of half the supply by DOUT after a sampling edge, before its read; None where DOUT never moves."""
    crossings = np.concatenate((rising_edges(time, dout, supply / 2), rising_edges(time, -dout, -supply / 2)))
    delays = []
    for edge, read in zip(sampled, reads):
        inside = crossings[(crossings > edge) & (crossings < read)]
        if len(inside):
            delays.append(inside.max() - edge)
    return max(delays) if delays else None


def mean_power(time, power, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the power window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, power)
    return np.trapezoid(values, times) / (stop - start)


def figures(waves, first_slot, count, supply):
    bits, decided, margins, sampled, reads = decide(waves, first_slot, count, supply)
    delay = output_delay(waves["time"], waves["v(dout)"], sampled, reads, supply)
    power = mean_power(waves["time"], waves["power"], first_slot * SLOT, (first_slot + count) * SLOT)
    values = {"bit_errors": int(np.count_nonzero(bits != decided)), "eye_mv": 1e3 * margins.min(), "power_mw": 1e3 * power}
    if delay is not None:
        values["dout_delay_ns"] = 1e9 * delay
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--file", default=os.path.join(folder, "decode.dat"))
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--first-slot", type=int, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    def compute():
        if not args.vdd > 0:
            raise MeasureError("no supply voltage given")
        check_log(args.log)
        return figures(read_waves(args.file), args.first_slot, args.bits, args.vdd)

    return report("decode", compute)

if __name__ == "__main__":
    sys.exit(main())
