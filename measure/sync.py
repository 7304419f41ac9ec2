"""Figures of the sync bench: slots from the first preamble pulse to LOCK, bit errors of RXD after LOCK, and the eye
at the comparator at the code that LOCK holds."""

import argparse
import os
import sys

import numpy as np

from decode import SLOT, MeasureError, check_log, mean_power, read_waves, report, rising_edges, sample

COLUMNS = ("time", "clk", "clks", "sym", "lock", "rxd", "ph5", "ph4", "ph3", "ph2", "ph1", "ph0",
           "v(xdut.xcmp.inp)-v(xdut.xcmp.inn)", "power")
LATENCIES = range(1, 6)


def figures(waves, first_slot, preamble, data, supply):
    time = waves["time"]
    half = supply / 2
    first_pulse = first_slot * SLOT
    edges = rising_edges(time, waves["clk"], half)
    locks = rising_edges(time, waves["lock"], half)
    if len(locks) > 1:
        raise MeasureError(f"LOCK rose {len(locks)} times")
    slots = len(edges[edges > first_pulse])
    if not len(locks):
        # not locked by the end of the run: the count of slots run stands as the figure, above any limit
        print(f"sync: no LOCK in the {slots} slots after the first preamble pulse", file=sys.stderr)
        return {"slots_to_lock": slots + 1, "bit_errors": preamble + data, "eye_mv": 0.0, "locked_code": -1}
    lock = locks[0]
    to_lock = int(np.count_nonzero((edges > first_pulse) & (edges <= lock)))

    # each bit's pulse centre lies in one clock cycle; RXD after the edge LATENCY cycles later carries it
    bits = np.abs(sample(time, waves["sym"], (first_slot + np.arange(preamble + data) + 0.5) * SLOT)) > 0.5
    centres = (first_slot + np.arange(preamble + data)) * SLOT + 0.5 * SLOT
    cycle = np.searchsorted(edges, centres) - 1
    errors = {}
    for latency in LATENCIES:
        index = cycle + latency
        usable = (index < len(edges)) & (index >= 0)
        reads = edges[index[usable]] + 2e-9
        after = reads > lock + SLOT
        decided = sample(time, waves["rxd"], reads[after]) > half
        errors[latency] = (int(np.count_nonzero(decided != bits[usable][after])), int(np.count_nonzero(after)))
    latency = min(errors, key=lambda key: errors[key][0])
    wrong, counted = errors[latency]
    if counted < data:
        raise MeasureError(f"only {counted} bits follow LOCK, fewer than the {data} data bits")
    # INP - INN at each rising CLKS edge after LOCK, signed by the bit of the pulse before it: a clock edge lies
    # 0.5 to 2.5 ns after its pulse's centre wherever the logic locks
    strobes = rising_edges(time, waves["clks"], half)
    strobes = strobes[(strobes > lock + SLOT) & (strobes < (first_slot + preamble + data) * SLOT)]
    slot_of = np.floor((strobes - 1e-9) / SLOT).astype(int) - first_slot
    inside = (slot_of >= 0) & (slot_of < preamble + data)
    difference = sample(time, waves["v(xdut.xcmp.inp)-v(xdut.xcmp.inn)"], strobes[inside])
    margins = np.where(bits[slot_of[inside]], difference, -difference)
    levels = np.stack([waves[f"ph{index}"][-1] > half for index in range(5, -1, -1)])
    code = int((levels * 2 ** np.arange(5, -1, -1)).sum())
    power = mean_power(time, waves["power"], lock, time[-1])
    return {"slots_to_lock": to_lock, "bit_errors": wrong, "bits_after_lock": counted, "latency_cycles": latency,
            "eye_mv": 1e3 * margins.min(), "locked_code": code, "power_mw": 1e3 * power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--file", default=os.path.join(folder, "sync.dat"))
    parser.add_argument("--first-slot", type=int, required=True)
    parser.add_argument("--preamble", type=int, required=True)
    parser.add_argument("--data", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    def compute():
        check_log(os.path.join(folder, "run.log"))
        return figures(read_waves(args.file, COLUMNS), args.first_slot, args.preamble, args.data, args.vdd)

    return report("sync", compute)


if __name__ == "__main__":
    sys.exit(main())
