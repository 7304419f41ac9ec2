"""Model bench: block runs at one corner, the model fitted to them and run in Icarus, and its figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import ber  # noqa: E402
import fit  # noqa: E402
from decode import MeasureError, read_waves, rising_edges, run_failed  # noqa: E402
from sensitivity import SEARCH_LIMIT_MV, check_search, comparator_noise_mv, read_scalars  # noqa: E402

DT = 100e-12
CHAIN_CENTRES = (35e-9, 65e-9, 95e-9, 125e-9)
CHAIN_AMPLITUDES = (2.0, 4.0, 6.0, 10.0)
MATCH_AMPLITUDES = (4.0, 10.0)
SEARCH_LOW_MV = 1.2
SEARCH_HIGH_MV = 9.6
SEARCH_STEPS = 5
SEED = 1
NOISE_CHECK_BITS = 4000
NOISE_AGREEMENT_DB = 1.0
SLOT = 10e-9
PULSE_CENTRE = 5e-9
# the benches lead CLK by the line's delay at code 0 at tt, so that CLKS rises 1.1 ns after the pulse centre there;
# where the line is slower, the aperture fitted from the decided level takes in the rest of the delay
EDGE_AFTER_CENTRE = 1.1e-9
APERTURE_AMPLITUDE = 4.0
BASEBAND = ("level", "tail", "supply", "digital", "threshold")
SCALARS = ("trip_mv", "cmp_noise_mv", "search_first_mv", "search_last_mv", "search_decided_mv")
WRAPPERS = ("coil.spice", "lna.spice", "tsumi_rx.spice")
DATA = ("lna_ac.dat", "bb_ac.dat", "det_noise.dat", "bb_noise.dat", "lna_noise.dat", "bb_dc.dat", "chain.dat",
        "comparator.dat", "scalars.txt")


class BenchError(Exception):
    pass


def wrappers():
    """coil, lna and tsumi_rx, whose leaf cells come from the sign-off netlist instead of their includes."""
    text = []
    for name in WRAPPERS:
        text.extend(line for line in (ROOT / "spice" / name).read_text().splitlines()
                    if not line.lower().startswith(".include"))
    return "\n".join(text) + "\n"


def run_deck(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or run_failed((folder / f"{name}.log").read_text(errors="replace")):
        raise BenchError(f"the block runs failed, see {folder / f'{name}.log'}")


def run_blocks(folder, header, netlist):
    (folder / "wrappers.spice").write_text(wrappers())
    for name in (*DATA, "baseband.txt"):
        (folder / name).unlink(missing_ok=True)
    run_deck(folder, "blocks", (ROOT / "model" / "blocks.spice").read_text().format(
        header=header, netlist=netlist, wrappers=folder / "wrappers.spice"))
    bias = read_scalars(folder / "baseband.txt", BASEBAND)
    run_deck(folder, "baseband", (ROOT / "model" / "baseband.spice").read_text().format(
        header=header, netlist=netlist, **{name: f"{value:.9e}" for name, value in bias.items()}))
    missing = [name for name in DATA if not (folder / name).exists()]
    if missing:
        raise BenchError(f"the block runs wrote no {', '.join(missing)}")


def table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def fit_blocks(folder, supply, temperature):
    """The model's parameters at this corner, with a few figures of how well each block was fitted."""
    params = {}
    quality = {}

    lna = table(folder / "lna_ac.dat", 3)
    port = (lna[:, 1] + 1j * lna[:, 2]) / 0.5
    found, quality["lna_fit_error_db"] = fit.fit_lna(lna[:, 0], port)
    params.update(found)

    chain = read_waves(folder / "chain.dat", ("time", "sq", "det", "inp_inn"))
    found, quality["squarer_fit_rms"] = fit.fit_squarer(chain["time"], chain["sq"], chain["det"], CHAIN_CENTRES)
    params.update(found)

    baseband = table(folder / "bb_ac.dat", 3)
    bb_response = baseband[:, 1] + 1j * baseband[:, 2]
    found, quality["baseband_fit_error_db"] = fit.fit_baseband(baseband[:, 0], bb_response)
    params.update(found)
    transfer = table(folder / "bb_dc.dat", 2)
    params.update(fit.fit_limit(transfer[:, 0], transfer[:, 1]))

    det_noise = table(folder / "det_noise.dat", 2)
    found, quality["det_noise_fit_error_db"] = fit.fit_noise("DET", det_noise[:, 0], det_noise[:, 1])
    params.update(found)

    # the baseband's own noise at inp - inn, referred to det - ref through its measured gain
    bb_noise = table(folder / "bb_noise.dat", 2)
    gain = np.exp(np.interp(np.log(bb_noise[:, 0]), np.log(baseband[:, 0]), np.log(np.abs(bb_response))))
    found, quality["bb_noise_fit_error_db"] = fit.fit_noise("BB", bb_noise[:, 0], bb_noise[:, 1] / gain)
    params.update(found)

    # the lna's noise at 4 GHz, referred to the port; each quadrature carries twice the one-sided density
    lna_noise = table(folder / "lna_noise.dat", 2)
    at_carrier = np.interp(fit.CARRIER, lna_noise[:, 0], lna_noise[:, 1]) / np.interp(fit.CARRIER, lna[:, 0], np.abs(port))
    params["LNA_NOISE_SIGMA"] = at_carrier / math.sqrt(DT)

    values = read_scalars(folder / "scalars.txt", SCALARS)
    waves = read_waves(folder / "comparator.dat", ("time", "v(clks)", "v(xdut.xcmp.outp)", "v(xdut.xcmp.outn)", "gmp", "gmn"))
    edges = rising_edges(waves["time"], waves["v(clks)"], supply / 2)
    if not len(edges):
        raise BenchError("the clocked comparator run has no rising edge of CLKS")
    params["CMP_NOISE_SIGMA"] = 1e-3 * comparator_noise_mv(waves, edges[0], supply, temperature)
    params["CMP_TRIP"] = 1e-3 * trip_point(values["trip_mv"])
    quality["noise_mv"] = values["cmp_noise_mv"]

    decided = 1e-3 * (searched_level(values) - values["trip_mv"])
    centre = CHAIN_CENTRES[CHAIN_AMPLITUDES.index(APERTURE_AMPLITUDE)]
    params["CMP_APERTURE"] = fit.fit_aperture(chain["time"], chain["inp_inn"], centre - 1e-9,
                                              centre + EDGE_AFTER_CENTRE, decided)
    edge_level = fit.aperture_level(chain["time"], chain["inp_inn"], centre - 1e-9, centre + EDGE_AFTER_CENTRE, 0.0)
    quality["decided_4mv_mv"] = 1e3 * decided
    quality["decided_to_edge_4mv"] = decided / edge_level
    return params, quality, chain


def searched_level(values):
    """The threshold at which the comparator decides the 4 mV pulse a one."""
    return check_search(APERTURE_AMPLITUDE, values["search_first_mv"], values["search_last_mv"],
                        values["search_decided_mv"])


def trip_point(trip_mv):
    """The comparator's trip point from the deck's bisection over +-30 mV; a comparator that never flips or
    always does ends the search at one of its bounds, which is no trip point."""
    if abs(trip_mv) > SEARCH_LIMIT_MV:
        raise BenchError(f"the trip point {trip_mv:.3f} mV lies at the end of the threshold search")
    return trip_mv


def write_params(path, params, corner):
    lines = [f"// written by model/bench.py from the block runs at {corner}"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")


def run_model(folder, amplitude, bits, errors=0, noise=True, seed=SEED, pattern=None, warmup=None, trace=False):
    """One Icarus run; gives the bits counted, the errors and the rms of INP-INN at the decision edges in mV."""
    command = ["vvp", "-n", str(folder / "model.vvp"), f"+amp_mv={amplitude:.6f}", f"+bits={bits}",
               f"+errors={errors}", f"+seed={seed}", f"+noise={int(noise)}"]
    if pattern:
        command += [f"+pattern={pattern}", f"+pattern_bits={len(pattern)}"]
    if warmup is not None:
        command.append(f"+warmup={warmup}")
    if trace:
        command.append("+trace")
        (folder / "trace.dat").unlink(missing_ok=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(bits|errors|level_rms_mv) = ([0-9.]+)$", done.stdout, re.MULTILINE))
    if done.returncode != 0 or len(found) != 3:
        raise BenchError(f"the model run at {amplitude:g} mV failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return int(found["bits"]), int(found["errors"]), float(found["level_rms_mv"])


def noise_agreement(folder, noise_mv):
    """The model's noise at INP-INN with no pulses against the .noise total there, in dB."""
    _, _, level_rms = run_model(folder, 0.0, NOISE_CHECK_BITS)
    error_db = 20 * math.log10(level_rms / noise_mv)
    if abs(error_db) > NOISE_AGREEMENT_DB:
        raise BenchError(f"the model's noise at INP-INN is {level_rms:.3f} mV rms against {noise_mv:.3f} mV from "
                         f".noise, so its error rates would not stand")
    return level_rms, error_db


def pulse_height(time, signal, centre):
    """Filtered peak above the level 1 ns before the pulse centre, as the pulse_peak bench reads it."""
    base = np.interp(centre - 1e-9, time, signal)
    window = (time >= centre - 1e-9) & (time <= centre + 5e-9)
    if not np.any(window):
        raise BenchError(f"no samples after the pulse at {1e9 * centre:.1f} ns")
    return float(np.max(signal[window]) - base)


def detector_error(folder, chain):
    """The model against the transistors on the filtered peak at INP - INN, the worse of 4 and 10 mV."""
    errors = {}
    for amplitude in MATCH_AMPLITUDES:
        centre = CHAIN_CENTRES[CHAIN_AMPLITUDES.index(amplitude)]
        transistors = pulse_height(chain["time"], chain["inp_inn"], centre)
        run_model(folder, amplitude, bits=16, noise=False, pattern="10000000", warmup=0, trace=True)
        trace = read_waves(folder / "trace.dat", ("time", "inp_inn"))
        model = pulse_height(trace["time"], trace["inp_inn"], 8 * SLOT + PULSE_CENTRE)
        if not transistors > 0 or not model > 0:
            raise BenchError(f"no pulse at {amplitude:g} mV (transistors {transistors}, model {model})")
        errors[amplitude] = (20 * math.log10(model / transistors), transistors, model)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: no corner given ({error})", file=sys.stderr)
        return 1
    try:
        run_blocks(folder, header, netlist)
        params, quality, chain = fit_blocks(folder, supply, temperature)
        write_params(folder / "tsumi_params.svh", params, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
        compile_model(folder)
        errors = detector_error(folder, chain)
        quality["model_noise_mv"], quality["noise_error_db"] = noise_agreement(folder, quality["noise_mv"])
        answer, runs = ber.search(
            lambda amplitude: run_model(folder, amplitude, ber.bits_for(), ber.DECIDING_ERRORS)[:2],
            SEARCH_LOW_MV, SEARCH_HIGH_MV, SEARCH_STEPS)
    except (BenchError, MeasureError, fit.FitError, ber.SearchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(params.items()):
        print(f"{name.lower()} = {value:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.6g}")
    for amplitude, (error_db, transistors, model) in errors.items():
        print(f"peak_{amplitude:g}mv_transistors_mv = {1e3 * transistors:.6g}")
        print(f"peak_{amplitude:g}mv_model_mv = {1e3 * model:.6g}")
    for index, (amplitude, bits, count) in enumerate(runs):
        print(f"search_{index}: {amplitude:.4f} mV, {count} errors in {bits} bits")
    worst = max(errors.values(), key=lambda item: abs(item[0]))[0]
    print(f"detector_error_db = {worst:.6g}")
    print(f"sensitivity_mv = {answer:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
