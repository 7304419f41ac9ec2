import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import ber  # noqa: E402
import bench  # noqa: E402
import fit  # noqa: E402


def threshold_run(crossing, reversed_rate=False):
    def run(amplitude):
        above = amplitude < crossing
        if reversed_rate:
            above = not above
        return (800, ber.DECIDING_ERRORS) if above else (ber.bits_for(), 4)
    return run


def test_search_finds_a_known_crossing():
    answer, runs = ber.search(threshold_run(3.0), 1.2, 12.0, 6)
    assert answer == pytest.approx(3.0, rel=0.04)
    assert len(runs) == 6


def test_search_with_the_rate_reversed_fails():
    with pytest.raises(ber.SearchError):
        ber.search(threshold_run(3.0, reversed_rate=True), 1.2, 12.0, 6)


def test_search_outside_its_bracket_fails():
    with pytest.raises(ber.SearchError):
        ber.search(threshold_run(20.0), 1.2, 12.0, 6)
    with pytest.raises(ber.SearchError):
        ber.search(threshold_run(0.5), 1.2, 12.0, 6)


def test_a_run_stopped_short_or_garbled_fails():
    assert ber.bits_for() == 20000
    assert ber.above_target(900, 20)
    assert not ber.above_target(20000, 19)
    with pytest.raises(ber.SearchError):
        ber.above_target(5000, 3)
    with pytest.raises(ber.SearchError):
        ber.above_target(10, 30)


def test_lna_fit_recovers_known_poles():
    truth = [-7.4e9, 1.9e9, -7.7e9, -4.2e9, 1.9e11, -4.9e11, -2.7e11, 4.8e11]
    frequency = np.linspace(1e9, 7e9, 241)
    response = fit.lna_envelope(np.array(truth), frequency - fit.CARRIER)
    params, error_db = fit.fit_lna(frequency, response)
    assert error_db < 0.01
    found = sorted([(params["LNA_P1_RE"], params["LNA_P1_IM"]), (params["LNA_P2_RE"], params["LNA_P2_IM"])])
    assert found[0] == pytest.approx((-7.7e9, -4.2e9), rel=1e-3)
    assert found[1] == pytest.approx((-7.4e9, 1.9e9), rel=1e-3)


def test_lna_fit_of_a_garbled_response_fails():
    frequency = np.linspace(1e9, 7e9, 241)
    response = np.full(241, np.nan, complex)
    with pytest.raises(fit.FitError):
        fit.fit_lna(frequency, response)
    with pytest.raises(fit.FitError):
        fit.fit_lna(frequency[:5], np.ones(5, complex))


def test_squarer_fit_recovers_a_known_squarer():
    dt = 5e-12
    time = np.arange(0, 40e-9, dt)
    centres = [10e-9, 30e-9]
    sq = np.zeros_like(time)
    for centre, amplitude in zip(centres, [0.06, 0.2]):
        t = time - centre
        sq += amplitude * np.exp(-1.2636e19 * t ** 2) * np.cos(2 * np.pi * 4e9 * t)
    power = np.zeros_like(time)
    for centre, amplitude in zip(centres, [0.06, 0.2]):
        power += 0.5 * (amplitude * np.exp(-1.2636e19 * (time - centre) ** 2)) ** 2
    det = fit.squarer_response((1.8, 2.5, 0.4e-9, 0.0), power, dt)
    params, rms = fit.fit_squarer(time, sq, det, centres, dt=dt)
    assert params["SQ_GAIN"] == pytest.approx(1.8, rel=0.03)
    assert params["SQ_TAU"] == pytest.approx(0.4e-9, rel=0.05)
    # a swapped sign at det is no squarer
    with pytest.raises(fit.FitError):
        fit.fit_squarer(time, sq, -det, centres, dt=dt)


def test_baseband_fit_recovers_a_known_response():
    frequency = np.logspace(4, np.log10(2e10), 253)
    truth = [18.0, 60.0, 0.34, 0.7, 5.8]
    params, error_db = fit.fit_baseband(frequency, fit.baseband_response(truth, frequency))
    assert error_db < 0.01
    assert params["BB_GAIN"] == pytest.approx(18.0, rel=1e-3)
    assert params["COUPLING_TAU"] == pytest.approx(60e-9, rel=1e-3)
    assert params["BB_F0"] == pytest.approx(0.34e9, rel=1e-3)


def test_limit_fit_recovers_a_tanh():
    differential = np.arange(-0.3, 0.3001, 0.002)
    output = 21 * 0.05 * np.tanh(differential / 0.05) + 0.7
    assert fit.fit_limit(differential, output)["BB_LIMIT"] == pytest.approx(0.05, rel=0.03)
    with pytest.raises(fit.FitError):
        fit.fit_limit(differential, -output)


def test_noise_fit_keeps_the_integral():
    frequency = np.logspace(5, np.log10(2e10), 107)
    density = 1e-8 * np.sqrt((1 + (frequency / 2e6) ** 2) / (1 + (frequency / 2e5) ** 2) / (1 + (frequency / 4e8) ** 2))
    params, error_db = fit.fit_noise("DET", frequency, density)
    assert error_db < 0.5
    band = (frequency >= 1e5) & (frequency <= 3e9)
    fitted = fit.noise_density(params, "DET", frequency[band])
    assert np.trapezoid(fitted ** 2, frequency[band]) == pytest.approx(np.trapezoid(density[band] ** 2, frequency[band]), rel=0.05)
    with pytest.raises(fit.FitError):
        fit.fit_noise("DET", frequency, np.full_like(frequency, np.nan))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "icarus is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    shutil.copy(ROOT / "tests/cases/tsumi_params.svh", folder / "tsumi_params.svh")
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"), *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


def run(folder, *arguments):
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), *arguments], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    run.level_rms_mv = float(counts["level_rms_mv"])
    return int(counts["bits"]), int(counts["errors"])


def test_model_without_noise_decides_ones_and_zeros(model):
    # a pulse well above the threshold gives a one and no pulse a zero
    assert run(model, "+amp_mv=10", "+bits=40", "+noise=0", "+pattern=1100", "+pattern_bits=4", "+warmup=20") == (40, 0)
    # with no input every slot decides zero, so each of the 20 ones is an error
    assert run(model, "+amp_mv=0", "+bits=40", "+noise=0", "+pattern=1100", "+pattern_bits=4", "+warmup=20") == (40, 20)


def test_model_with_noise_misses_small_pulses(model):
    bits, errors = run(model, "+amp_mv=1", "+bits=2000", "+errors=20", "+noise=1", "+warmup=50")
    assert errors == 20 and bits < 2000
    bits, errors = run(model, "+amp_mv=8", "+bits=1000", "+noise=1", "+warmup=50")
    assert (bits, errors) == (1000, 0)


def test_model_noise_matches_its_spectra(model):
    # the fixture was fitted at tt, where .noise gave 3.214 mV rms at INP-INN
    run(model, "+amp_mv=0", "+bits=2000", "+noise=1", "+warmup=300")
    assert abs(20 * math.log10(run.level_rms_mv / 3.214)) < 1.0
    run(model, "+amp_mv=0", "+bits=100", "+noise=0", "+warmup=300")
    assert run.level_rms_mv == 0.0


def test_block_runs_with_an_error_or_a_transient_operating_point_fail():
    assert not bench.run_failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert bench.run_failed("Error: no such vector v(xdut.det)\n")
    assert bench.run_failed("Note: Transient op started\nNote: Transient op finished successfully\n")


@pytest.mark.parametrize("trip_mv", [29.94, -29.94])
def test_a_trip_point_at_the_end_of_its_search_is_refused(trip_mv):
    with pytest.raises(bench.BenchError, match="end of the threshold search"):
        bench.trip_point(trip_mv)
    assert bench.trip_point(-0.41) == -0.41


def test_a_fit_stopped_on_its_evaluation_limit_gives_no_parameters():
    from scipy.optimize import least_squares
    result = least_squares(lambda x: [x[0] ** 2 - 2.0, x[0] - 1.5], [10.0], max_nfev=1)
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.converged(result, "test")


def pulse_at_the_comparator(time):
    # a filtered pulse that peaks 1.3 ns after its centre at 5 ns, 80 mV above a -18 mV baseline
    return -18e-3 + 80e-3 * np.exp(-((time - 6.3e-9) / 0.6e-9) ** 2)


def test_a_known_aperture_applied_to_a_known_waveform_gives_its_level():
    time = np.arange(0, 12e-9, 5e-12)
    signal = pulse_at_the_comparator(time)
    level = fit.aperture_level(time, signal, 4e-9, 6.1e-9, 0.5e-9)
    expected = 80e-3 * math.exp(-((6.6e-9 - 6.3e-9) / 0.6e-9) ** 2) - 80e-3 * math.exp(-((4e-9 - 6.3e-9) / 0.6e-9) ** 2)
    assert level == pytest.approx(expected, rel=1e-4)
    # decided below the edge level on the falling side, so the delay lies past the peak
    assert fit.fit_aperture(time, signal, 4e-9, 6.1e-9, level) == pytest.approx(0.5e-9, abs=2e-12)


def test_an_aperture_before_the_peak_is_the_earliest_delay():
    time = np.arange(0, 12e-9, 5e-12)
    signal = pulse_at_the_comparator(time)
    level = fit.aperture_level(time, signal, 4e-9, 6.1e-9, 0.1e-9)
    # the same level comes back 0.2 ns past the peak too, which the comparator has decided by then
    assert fit.fit_aperture(time, signal, 4e-9, 6.1e-9, level) == pytest.approx(0.1e-9, abs=2e-12)


@pytest.mark.parametrize("decided", [0.2, float("nan")])
def test_a_decided_level_the_waveform_never_reaches_gives_no_aperture(decided):
    time = np.arange(0, 12e-9, 5e-12)
    with pytest.raises(fit.FitError, match="aperture"):
        fit.fit_aperture(time, pulse_at_the_comparator(time), 4e-9, 6.1e-9, decided)


def test_a_waveform_short_of_the_aperture_gives_no_aperture():
    time = np.arange(0, 6.5e-9, 5e-12)
    with pytest.raises(fit.FitError, match="span"):
        fit.fit_aperture(time, pulse_at_the_comparator(time), 4e-9, 6.1e-9, 0.05)


SEARCH = {"trip_mv": -0.41, "cmp_noise_mv": 3.2, "search_first_mv": 37.7, "search_last_mv": 121.9,
          "search_decided_mv": 77.07}


@pytest.mark.parametrize("decided_mv", [37.7, 37.75, 121.88, 121.9, 150.0])
def test_a_search_with_a_pulse_that_ended_on_its_bound_gives_no_figure(decided_mv):
    with pytest.raises(bench.MeasureError, match="bound"):
        bench.searched_level({**SEARCH, "search_decided_mv": decided_mv})
    assert bench.searched_level(SEARCH) == 77.07


@pytest.mark.parametrize("text", ["trip_mv = -0.41\ncmp_noise_mv = 3.2\nsearch_first_mv = 37.7\nsearch_last_mv = 121.9\n",
                                  "trip_mv = -0.41\ncmp_noise_mv = 3.2\nsearch_first_mv = 37.7\nsearch_last_mv = 121.9\n"
                                  "search_decided_mv = \n",
                                  "trip_mv = -0.41\ncmp_noise_mv = 3.2\nsearch_first_mv = 37.7\nsearch_last_mv = 121.9\n"
                                  "search_decided_mv = 77.07 78.0\n"])
def test_a_garbled_search_output_gives_no_figure(tmp_path, text):
    (tmp_path / "scalars.txt").write_text(text)
    with pytest.raises(bench.MeasureError):
        bench.read_scalars(tmp_path / "scalars.txt", bench.SCALARS)


def test_the_model_decides_on_its_input_an_aperture_after_the_edge(tmp_path):
    # 3 ns after the edge the filtered pulse has gone, so every pulse is decided a zero
    text = (ROOT / "tests/cases/tsumi_params.svh").read_text()
    (tmp_path / "tsumi_params.svh").write_text(
        re.sub(r"CMP_APERTURE = [^;]+;", "CMP_APERTURE = 3.0e-09;", text))
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "model.vvp"), *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert run(tmp_path, "+amp_mv=10", "+bits=40", "+noise=0", "+pattern=1100", "+pattern_bits=4", "+warmup=20") == (40, 20)


def test_the_comparator_interpolates_its_input_an_aperture_after_the_edge(tmp_path):
    # instances from the first bit: no aperture above and below 61 mV, 250 ps above and below 63.5 mV
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "comparator.vvp"), str(ROOT / "model/comparator.sv"),
                           str(ROOT / "tests/cases/comparator_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "comparator.vvp")], capture_output=True, text=True, timeout=60)
    assert "decisions = 0101" in done.stdout, done.stdout + done.stderr
