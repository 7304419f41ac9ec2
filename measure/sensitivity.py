"""Estimated sensitivity for a BER of 1e-3 from the comparator's own decision levels and the noise at its input."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

import decode
from decode import MeasureError, check_log, rising_edges, sample

SLOT = 10e-9
TARGET_BER = 1e-3
BOLTZMANN = 1.380649e-23
# devices are silent in transient, so the comparator's own noise is estimated from its input pair as
# sigma^2 = 4 k T gamma / (integral of the pair's mean gm), gamma = 1, from the rising clock edge until an output
# of the StrongARM leaves reset (10% of the supply), the time over which the pair's drains integrate its noise
GAMMA = 1.0
LATCH_START = 0.1
SEARCH_LIMIT_MV = 29.0
# a decision level within this fraction of its bracket from either bound is where a failed search ends
BOUND_FRACTION = 0.01
# the long run's decisions follow other histories than the searches, so they are checked with room
DECISION_ROOM_MV = 2.0
DECISION_ROOM = 0.1
SEARCH_FIELDS = 5
COLUMNS = ("time", "v(clks)", "v(sym)", "v(vth)", "v(dout)", "v(xdut.xcmp.inp)", "v(xdut.xcmp.inn)",
           "v(xdut.xcmp.outp)", "v(xdut.xcmp.outn)", "gmp", "gmn")
SCALARS = ("noise_mv", "offset_mv")


def read_waves(path):
    return decode.read_waves(path, COLUMNS)


def read_scalars(path, names=SCALARS, rows=None):
    """Named figures, one "name = value" a line; with rows, also the lines of that name, each "name = v1 v2 ..."."""
    values, table = {}, []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for line in lines:
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            numbers = [float(word) for word in text.split()]
        except ValueError:
            numbers = []
        finite = bool(numbers) and all(math.isfinite(number) for number in numbers)
        if equals and rows is not None and name == rows[0] and finite and len(numbers) == rows[1]:
            table.append(numbers)
            continue
        if not equals or name not in names or name in values or not finite or len(numbers) != 1:
            raise MeasureError(f"{path}: can't read the line '{line}'")
        values[name] = numbers[0]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value of {', '.join(missing)}")
    if rows is None:
        return values
    return values, np.array(table, dtype=float).reshape(-1, rows[1])


def check_search(amplitude, low, high, level):
    """A threshold bisection that ended on one of its bounds found no level: the comparator never flipped within it."""
    room = BOUND_FRACTION * (high - low)
    if not high > low or not low + room < level < high - room:
        raise MeasureError(f"the threshold search with a {amplitude:g} mV pulse ended at {level:.3f} mV, "
                           f"on a bound of {low:.3f} to {high:.3f} mV")
    return level


def decided_swings(searches, trip):
    """Each search row is the pulse amplitude, the bounds of its threshold bisection, the threshold found and the level
    read at the clock edge of the long run, all in mV. The signal as the comparator decides it is the threshold found
    with the pulse present less the trip point with no input."""
    if len(searches) < 2:
        raise MeasureError(f"expected a threshold search for each pulse amplitude, found {len(searches)}")
    amplitudes, first, last, decided, edge = searches.T
    for amplitude, low, high, level in zip(amplitudes, first, last, decided):
        check_search(amplitude, low, high, level)
    return amplitudes, decided - trip, edge


def read_slots(waves, first_slot, supply):
    """INP-INN at each rising clock edge from first_slot on, with the slot's peak port amplitude and its decision."""
    time = waves["time"]
    edges = rising_edges(time, waves["v(clks)"], supply / 2)
    slots = np.floor(edges / SLOT).astype(int)
    keep = slots >= first_slot
    edges, slots = edges[keep], slots[keep]
    if len(slots) < 2 or not np.array_equal(slots, np.arange(first_slot, first_slot + len(slots))):
        raise MeasureError(f"expected one clock edge in each slot from slot {first_slot} on")
    amplitudes = 1e3 * np.abs(sample(time, waves["v(sym)"], (slots + 0.5) * SLOT))
    levels = 1e3 * sample(time, waves["v(xdut.xcmp.inp)"] - waves["v(xdut.xcmp.inn)"], edges)
    decisions = sample(time, waves["v(dout)"], edges[1:] - 1e-9) > supply / 2
    return edges[:-1], slots[:-1], amplitudes[:-1], levels[:-1], decisions


def threshold_mv(waves):
    threshold = waves["v(vth)"]
    if np.ptp(threshold) > 1e-6:
        raise MeasureError("the threshold moves during the run")
    return 1e3 * float(np.median(threshold))


def comparator_noise_mv(waves, edge, supply, temperature):
    time = waves["time"]
    outputs = np.maximum(waves["v(xdut.xcmp.outp)"], waves["v(xdut.xcmp.outn)"])
    after = np.flatnonzero((time > edge) & (time < edge + SLOT / 2) & (outputs >= LATCH_START * supply))
    if not len(after):
        raise MeasureError(f"the latch never starts after the clock edge at {1e9 * edge:.3f} ns")
    start = after[0]
    stop = np.interp(LATCH_START * supply, outputs[start - 1:start + 1], time[start - 1:start + 1])
    inside = (time > edge) & (time < stop)
    times = np.concatenate(([edge], time[inside], [stop]))
    gm = np.interp(times, time, (waves["gmp"] + waves["gmn"]) / 2)
    integral = np.trapezoid(gm, times)
    if not integral > 0:
        raise MeasureError("the comparator's input pair has no gm after the clock edge")
    return 1e3 * math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * GAMMA / integral)


def error_rate(swing, zero_margin, sigma):
    return (norm.sf(zero_margin / sigma) + norm.sf((swing - zero_margin) / sigma)) / 2


def sensitivity_mv(amplitudes, swings, zero_margin, sigma):
    """Peak amplitude for the target BER, with the swing above the zero level interpolated linearly in amplitude squared."""
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes, dtype=float)[order]
    swings = np.asarray(swings, dtype=float)[order]
    if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise MeasureError(f"need two or more distinct pulse amplitudes, got {list(amplitudes)}")
    if np.any(np.diff(swings) <= 0):
        raise MeasureError(f"the signal above the zero level does not grow with amplitude: {list(np.round(swings, 3))} mV")
    if not sigma > 0:
        raise MeasureError(f"noise of {sigma} mV")
    if norm.sf(zero_margin / sigma) / 2 >= TARGET_BER:
        raise MeasureError(f"the zeros alone give a BER of {norm.sf(zero_margin / sigma) / 2:.3g}, "
                           f"with the trip level {zero_margin:.3f} mV ({zero_margin / sigma:.2f} sigma) above the zero level")

    def excess(amplitude):
        return error_rate(np.interp(amplitude ** 2, amplitudes ** 2, swings), zero_margin, sigma) - TARGET_BER

    if excess(amplitudes[0]) <= 0:
        raise MeasureError(f"the BER is already below {TARGET_BER:g} at the smallest amplitude, {amplitudes[0]:g} mV")
    if excess(amplitudes[-1]) > 0:
        raise MeasureError(f"the BER is still above {TARGET_BER:g} at the largest amplitude, {amplitudes[-1]:g} mV")
    return brentq(excess, amplitudes[0], amplitudes[-1], xtol=1e-9)


def check_decisions(slots, amplitudes, decisions, searched, swings, zero_margin):
    """A slot of the long run whose decided signal is well clear of the threshold must be decided on its side of it,
    which catches a wrong sign of the offset or a search of the wrong slot."""
    for slot, amplitude, decided in zip(slots, amplitudes, decisions):
        matches = np.flatnonzero(np.isclose(searched, amplitude, atol=1e-3))
        if amplitude > 0 and not len(matches):
            continue
        swing = swings[matches[0]] if amplitude > 0 else 0.0
        if abs(swing - zero_margin) > DECISION_ROOM_MV + DECISION_ROOM * abs(swing) and decided != (swing > zero_margin):
            raise MeasureError(f"slot {slot} was decided {int(decided)} with its decided signal {swing:.3f} mV "
                               f"against a threshold {zero_margin:.3f} mV above the zeros")


def figures(waves, scalars, searches, first_slot, count, supply, temperature):
    edges, slots, amplitudes, levels, decisions = read_slots(waves, first_slot, supply)
    if amplitudes[0] > 0:
        raise MeasureError(f"slot {first_slot} holds a pulse, so it gives no zero level")
    pulses = amplitudes > 0
    if np.count_nonzero(pulses) != count:
        raise MeasureError(f"expected {count} pulses, found {np.count_nonzero(pulses)}")
    if abs(scalars["offset_mv"]) > SEARCH_LIMIT_MV:
        raise MeasureError(f"the trip point {scalars['offset_mv']:.3f} mV lies at the end of the threshold search")
    searched, swings, edge_levels = decided_swings(searches, scalars["offset_mv"])
    missing = [amplitude for amplitude in searched if not np.any(np.isclose(amplitudes[pulses], amplitude, atol=1e-3))]
    if missing:
        raise MeasureError(f"the long run has no pulse of {missing[0]:g} mV, which was searched")
    zero_margin = threshold_mv(waves) - scalars["offset_mv"]
    check_decisions(slots, amplitudes, decisions, searched, swings, zero_margin)
    comparator = comparator_noise_mv(waves, edges[0], supply, temperature)
    sigma = math.hypot(scalars["noise_mv"], comparator)
    nearest = np.argmin(np.abs(searched - 4.0))
    values = {"sigma_mv": sigma, "noise_mv": scalars["noise_mv"], "comparator_noise_mv": comparator,
              "zero_mv": levels[0], "offset_mv": scalars["offset_mv"], "zero_margin_mv": zero_margin,
              "zero_margin_sigma": zero_margin / sigma, "decided_4mv_mv": swings[nearest],
              "decided_to_edge_4mv": swings[nearest] / edge_levels[nearest]}
    return values, searched, swings


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(folder, "sensitivity.dat"))
    parser.add_argument("--scalars", default=os.path.join(folder, "sensitivity.txt"))
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--first-slot", type=int, required=True)
    parser.add_argument("--pulses", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    args = parser.parse_args(argv)
    try:
        if not args.vdd > 0:
            raise MeasureError("no supply voltage given")
        if not math.isfinite(args.temp):
            raise MeasureError("no temperature given")
        check_log(args.log)
        scalars, searches = read_scalars(args.scalars, rows=("search", SEARCH_FIELDS))
        values, amplitudes, swings = figures(read_waves(args.waves), scalars, searches,
                                             args.first_slot, args.pulses, args.vdd, args.temp)
    except MeasureError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    try:
        answer = sensitivity_mv(amplitudes, swings, values["zero_margin_mv"], values["sigma_mv"])
    except MeasureError as error:
        print(f"sensitivity: no estimate, {error}", file=sys.stderr)
        return 1
    print(f"sensitivity_mv = {answer:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
