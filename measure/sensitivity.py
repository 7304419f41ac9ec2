"""Estimated sensitivity for a BER of 1e-3 from single pulses, the noise and the trip point at the comparator input."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

import decode
from decode import MeasureError, rising_edges, sample

SLOT = 10e-9
TARGET_BER = 1e-3
BOLTZMANN = 1.380649e-23
# devices are silent in transient, so the comparator's own noise is estimated from its input pair as
# sigma^2 = 4 k T gamma / (integral of the pair's mean gm), gamma = 1, from the rising clock edge until an output
# of the StrongARM leaves reset (10% of the supply), the time over which the pair's drains integrate its noise
GAMMA = 1.0
LATCH_START = 0.1
DECISION_TOLERANCE = 2e-3
SEARCH_LIMIT_MV = 29.0
COLUMNS = ("time", "v(clk)", "v(sym)", "v(vth)", "v(dout)", "v(xdut.xcmp.inp)", "v(xdut.xcmp.inn)",
           "v(xdut.xcmp.outp)", "v(xdut.xcmp.outn)", "gmp", "gmn")
SCALARS = ("noise_mv", "offset_mv")


def read_waves(path):
    return decode.read_waves(path, COLUMNS)


def read_scalars(path, names=SCALARS):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for line in lines:
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or name not in names or name in values or not math.isfinite(value):
            raise MeasureError(f"{path}: can't read the line '{line}'")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value of {', '.join(missing)}")
    return values


def read_slots(waves, first_slot, supply):
    """INP-INN at each rising clock edge from first_slot on, with the slot's peak port amplitude and its decision."""
    time = waves["time"]
    edges = rising_edges(time, waves["v(clk)"], supply / 2)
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


def check_decisions(slots, levels, decisions, trip):
    """A slot well clear of the trip level must be decided on its side of it, which catches a wrong sign of the offset."""
    for slot, level, decided in zip(slots, levels, decisions):
        if abs(level - trip) > 1e3 * DECISION_TOLERANCE and decided != (level > trip):
            raise MeasureError(f"slot {slot} was decided {int(decided)} with INP-INN at {level:.3f} mV "
                               f"against a trip level of {trip:.3f} mV")


def figures(waves, scalars, first_slot, count, supply, temperature):
    edges, slots, amplitudes, levels, decisions = read_slots(waves, first_slot, supply)
    if amplitudes[0] > 0:
        raise MeasureError(f"slot {first_slot} holds a pulse, so it gives no zero level")
    pulses = amplitudes > 0
    if np.count_nonzero(pulses) != count:
        raise MeasureError(f"expected {count} pulses, found {np.count_nonzero(pulses)}")
    zero = levels[0]
    zero_margin = threshold_mv(waves) - scalars["offset_mv"]
    if abs(scalars["offset_mv"]) > SEARCH_LIMIT_MV:
        raise MeasureError(f"the trip point {scalars['offset_mv']:.3f} mV lies at the end of the threshold search")
    check_decisions(slots, levels, decisions, zero + zero_margin)
    comparator = comparator_noise_mv(waves, edges[0], supply, temperature)
    sigma = math.hypot(scalars["noise_mv"], comparator)
    values = {"sigma_mv": sigma, "noise_mv": scalars["noise_mv"], "comparator_noise_mv": comparator,
              "zero_mv": zero, "offset_mv": scalars["offset_mv"], "zero_margin_mv": zero_margin,
              "zero_margin_sigma": zero_margin / sigma}
    return values, amplitudes[pulses], levels[pulses] - zero


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(folder, "sensitivity.dat"))
    parser.add_argument("--scalars", default=os.path.join(folder, "sensitivity.txt"))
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
        values, amplitudes, swings = figures(read_waves(args.waves), read_scalars(args.scalars),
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
