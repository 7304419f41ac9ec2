"""Readiness after power-up from the readiness bench's waveform file: the time from the end of the supply ramp
until INP - INN, read at each rising clock edge as the comparator reads it, stays within 1 mV of its settled value."""

import argparse
import os
import sys

import numpy as np

from decode import MeasureError, check_log, read_waves, report, rising_edges, sample

COLUMNS = ("time", "v(clks)", "v(xdut.xcmp.inp)", "v(xdut.xcmp.inn)")
BAND = 1e-3      # INP - INN within 1 mV of its settled value
SETTLED = 0.5e-6  # the settled value is the median over the last 0.5 us of the run,
FLAT = 0.25e-3    # over which the readings may spread by no more than a quarter of the band


def readiness(waves, ramp, supply, band=BAND, settled_span=SETTLED, flat=FLAT):
    """Time after the ramp's end of the last edge whose reading lies outside the band, the settled value, and the
    reading's distance from it at 2 us; readings still moving over the settling window give no figure."""
    time = waves["time"]
    edges = rising_edges(time, waves["v(clks)"], supply / 2)
    edges = edges[edges > ramp]
    if len(edges) < 2:
        raise MeasureError("no clock edges after the supply ramp")
    if time[-1] - ramp < 2 * settled_span:
        raise MeasureError("the run ends too soon after the ramp to find a settled value")
    readings = sample(time, waves["v(xdut.xcmp.inp)"] - waves["v(xdut.xcmp.inn)"], edges)
    window = edges > time[-1] - settled_span
    if np.count_nonzero(window) < 10:
        raise MeasureError("fewer than ten clock edges in the settling window")
    settled = np.median(readings[window])
    spread = np.ptp(readings[window])
    if spread > flat:
        raise MeasureError(f"INP - INN spreads by {1e3 * spread:.3g} mV over the last {1e6 * settled_span:g} us, "
                           f"more than {1e3 * flat:g} mV, so it has not settled")
    outside = np.abs(readings - settled) > band
    ready = edges[outside].max() - ramp if np.any(outside) else 0.0
    at_2us = np.interp(ramp + 2e-6, edges, readings) - settled
    return {"ready_us": 1e6 * ready, "settled_mv": 1e3 * settled, "error_2us_mv": 1e3 * at_2us}


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(folder, "readiness.dat"))
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--ramp-us", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    def compute():
        if not args.vdd > 0:
            raise MeasureError("no supply voltage given")
        check_log(args.log)
        return readiness(read_waves(args.file, COLUMNS), 1e-6 * args.ramp_us, args.vdd)

    return report("readiness", compute)

if __name__ == "__main__":
    sys.exit(main())
