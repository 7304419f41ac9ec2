"""Draws the datasheet's plots from the runs that `make plots` leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import decode  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low")
RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots") / "spec"
OUT = Path(__file__).resolve().parent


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


def pattern():
    run = RUNS / "decode" / "tt_amp_mv_5" / "decode.dat"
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


if __name__ == "__main__":
    lna()
    pattern()
