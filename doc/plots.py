"""Draws the datasheet's plots from the runs that `make plots` leaves in build/plots (the five corners) and
build/plots_tt (tt alone), and runs the fitted model of each corner for its bit error rate curve."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import bench as model_bench  # noqa: E402
import decode  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low")
RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots").resolve() / "spec"
TT_RUNS = Path(sys.argv[2] if len(sys.argv) > 2 else "build/plots_tt").resolve() / "spec"
OUT = Path(__file__).resolve().parent

# the BER curve: amplitudes 10% apart; each point stops at BER_ERRORS errors or after BER_BITS bits, with its
# own fixed seed, and a corner's curve stops after two points in a row without an error
BER_AMPLITUDES_MV = tuple(round(1.0 * 1.1 ** step, 3) for step in range(19))
BER_BITS = 20000
BER_ERRORS = 50


def curve(bench, corner):
    path = RUNS / bench / corner / f"{bench}.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10:
        raise SystemExit(f"plots: {path} holds {data.shape[0]} rows")
    return data[:, 0] / 1e9, data[:, 1]


def lna():
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), constrained_layout=True)
    panels = (("lna_gain", "gain (dB)", 10, "min"), ("lna_s11", "S11 (dB)", -6, "max"), ("lna_noise", "noise figure (dB)", 6, "max"))
    for axis, (bench, label, limit, side) in zip(axes, panels):
        for corner in CORNERS:
            frequency, value = curve(bench, corner)
            axis.plot(frequency, value, label=corner)
        axis.axvspan(3.5, 4.5, color="0.92")
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.savefig(OUT / "lna.png", dpi=90)


def supply():
    """|INP - INN| per volt on the VDD pin at the five corners (supply_rejection bench)."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), constrained_layout=True)
    for corner in CORNERS:
        frequency, value = curve("supply_rejection", corner)
        shown = frequency <= 1.0
        axis.loglog(1e3 * frequency[shown], value[shown], label=corner)
    axis.axhline(1.0, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(0.3, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("ripple frequency on the VDD pin (MHz)")
    axis.set_ylabel("|INP - INN| per volt (V/V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.savefig(OUT / "supply.png", dpi=90)


def pattern():
    run = TT_RUNS / "decode" / "tt_amp_mv_5" / "decode.dat"
    waves = decode.read_waves(run)
    time = waves["time"]
    shown = time < 160e-9
    _, _, _, sampled, _ = decode.decide(waves, 2, 31, 1.8)
    # the comparator's kick after each decision shows as the spikes
    difference = waves["v(xdut.xcmp.inp)"] - waves["v(xdut.xcmp.inn)"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(10, 4.2), sharex=True, constrained_layout=True)
    top.plot(1e9 * time[shown], 1e3 * difference[shown], linewidth=0.8)
    top.plot(1e9 * sampled[sampled < 160e-9], 1e3 * np.interp(sampled[sampled < 160e-9], time, difference), "o", markersize=3)
    top.axhline(0, color="k", linewidth=0.6)
    top.set_ylabel("INP - INN (mV)")
    top.set_ylim(-60, 150)
    top.grid(alpha=0.3)
    bottom.plot(1e9 * time[shown], waves["v(dout)"][shown], linewidth=0.8, label="DOUT")
    bits = decode.expected_bits(time, waves["v(sym)"], 0, 16)
    slots = np.arange(17) * decode.SLOT
    bottom.step(1e9 * slots, 0.9 * np.append(bits, bits[-1]), where="post", linewidth=0.8, label="sent bit")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(alpha=0.3)
    figure.savefig(OUT / "decode.png", dpi=90)


def ber_curve(corner):
    folder = RUNS / "model" / corner
    points, clean = [], 0
    for index, amplitude in enumerate(BER_AMPLITUDES_MV):
        bits, errors, _ = model_bench.run_model(folder, amplitude, BER_BITS, BER_ERRORS, seed=100 + index)
        points.append((corner, amplitude, bits, errors))
        clean = clean + 1 if errors == 0 else 0
        if clean == 2:
            break
    return points


def ber():
    """BER against the peak input at each corner, from the model that the model bench fitted there."""
    for corner in CORNERS:
        if not (RUNS / "model" / corner / "model.vvp").is_file():
            raise SystemExit(f"plots: no fitted model at {corner} in {RUNS / 'model'}")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        points = [point for curve in pool.map(ber_curve, CORNERS) for point in curve]
    lines = ["corner amp_mv bits errors"]
    figure, axis = plt.subplots(figsize=(6, 4), constrained_layout=True)
    for corner in CORNERS:
        mine = [point for point in points if point[0] == corner]
        counted = [(amplitude, errors / bits) for _, amplitude, bits, errors in mine if errors > 0]
        bounds = [(amplitude, 1 / bits) for _, amplitude, bits, errors in mine if errors == 0]
        if not counted:
            raise SystemExit(f"plots: the model gave no error at {corner} even at {BER_AMPLITUDES_MV[0]} mV")
        line, = axis.semilogy(*zip(*counted), "o-", markersize=3, label=corner)
        if bounds:
            axis.semilogy(*zip(*bounds), "v", color=line.get_color(), markersize=4)
        lines += [f"{corner} {amplitude:g} {bits} {errors}" for _, amplitude, bits, errors in mine]
    axis.axhline(1e-3, color="k", linestyle="--", linewidth=0.8)
    axis.axvline(4, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("peak input at the matched port (mV)")
    axis.set_ylabel("bit error rate")
    axis.set_ylim(1 / (2 * BER_BITS), 0.5)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.savefig(OUT / "ber.png", dpi=90)
    # the counts beside the plot, so that the datasheet can quote them
    (ROOT / "build" / "ber_points.txt").write_text("\n".join(lines) + "\n")


def stages():
    """One pulse after four empty slots through each stage of the receiver, tt, 10 mV (block_power bench)."""
    columns = ("time", "v(rfin)", "v(clks)", "v(sym)", "v(dout)", "v(xdut.sqp)-v(xdut.sqn)", "v(xdut.det)-v(xdut.ref)",
               "v(xdut.bbp)-v(xdut.bbn)", "v(xdut.xcmp.inp)-v(xdut.xcmp.inn)")
    waves = decode.read_waves(TT_RUNS / "block_power" / "tt" / "block_power.dat", columns)
    time = waves["time"]
    centres = (np.arange(int(time[-1] / decode.SLOT)) + 0.5) * decode.SLOT
    symbols = np.abs(np.interp(centres, time, waves["v(sym)"])) > 0.5
    after_gap = [slot for slot in range(4, len(symbols)) if symbols[slot] and not symbols[slot - 4:slot].any()]
    if not after_gap:
        raise SystemExit("plots: the block_power pattern has no pulse after four empty slots")
    start = (after_gap[-1] - 1) * decode.SLOT
    shown = (time >= start) & (time <= start + 2 * decode.SLOT)
    panels = (("v(rfin)", "RFIN (mV)", 1e3), ("v(xdut.sqp)-v(xdut.sqn)", "SQP-SQN (mV)", 1e3),
              ("v(xdut.det)-v(xdut.ref)", "DET-REF (mV)", 1e3), ("v(xdut.bbp)-v(xdut.bbn)", "BBP-BBN (mV)", 1e3),
              ("v(xdut.xcmp.inp)-v(xdut.xcmp.inn)", "INP-INN (mV)", 1e3), ("v(dout)", "CLK, DOUT (V)", 1))
    figure, axes = plt.subplots(len(panels), 1, figsize=(7, 8), sharex=True, constrained_layout=True)
    for axis, (name, label, scale) in zip(axes, panels):
        axis.plot(1e9 * (time[shown] - start), scale * waves[name][shown], linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].plot(1e9 * (time[shown] - start), waves["v(clks)"][shown], linewidth=0.6, color="0.6")
    axes[-1].set_xlabel("time from the start of the empty slot before the pulse (ns)")
    figure.savefig(OUT / "stages.png", dpi=80)


if __name__ == "__main__":
    lna()
    supply()
    pattern()
    stages()
    ber()
