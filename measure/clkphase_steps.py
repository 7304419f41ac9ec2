"""Figures of the clock phase line stepped as the logic steps it: extra or missing edges, and the narrowest pulses of CLKS."""

import argparse
import os
import sys

import numpy as np

from decode import MeasureError, check_log, read_waves, report, rising_edges

COLUMNS = ("time", "clks", "ph5", "ph4", "ph3", "ph2", "ph1", "ph0")
START = 60e-9
RUNT = 2e-9


def figures(waves, supply):
    time = waves["time"]
    half = supply / 2
    window = time >= START
    if time[-1] < START + 500e-9:
        raise MeasureError(f"the run stops at {time[-1]:g} s, too short to step the code over its range")
    rises = rising_edges(time[window], waves["clks"][window], half)
    falls = rising_edges(time[window], -waves["clks"][window], -half)
    if len(rises) < 10 or len(falls) < 10:
        raise MeasureError("clks hardly moves")
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    bits = np.stack([waves[f"ph{index}"] > half for index in range(5, -1, -1)])
    codes = (bits * (2 ** np.arange(5, -1, -1))[:, None]).sum(axis=0)[window]
    # a stepper that never moved the code would leave every edge clean, so the run must visit every code
    codes_visited = len(set(codes.tolist()))
    if codes_visited < 64:
        raise MeasureError(f"the code took only {codes_visited} of 64 values, so the stepper did not run over the range")
    # a step moves an edge by at most four codes, so consecutive rising edges lie 7 to 13 ns apart; a runt or an
    # extra edge makes a shorter gap, a lost edge a longer one
    gaps = np.diff(rises)
    extra = int(np.count_nonzero((gaps < 7e-9) | (gaps > 13e-9)))
    short = sum(width < RUNT for width in highs) + sum(width < RUNT for width in lows)
    return {"extra_edges": extra, "runts": short, "high_min_ns": 1e9 * min(highs),
            "low_min_ns": 1e9 * min(lows), "codes_visited": codes_visited}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--file", default=os.path.join(folder, "clkphase_steps.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    def compute():
        check_log(os.path.join(folder, "run.log"))
        return figures(read_waves(args.file, COLUMNS), args.vdd)

    return report("clkphase_steps", compute)


if __name__ == "__main__":
    sys.exit(main())
