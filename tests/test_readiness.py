import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import decode  # noqa: E402
import readiness  # noqa: E402

SUPPLY = 1.8
RAMP = 1e-6
EDGE_IN_SLOT = 6e-9


def waves(difference, stop=5e-6, kick=0.0):
    """A run with one clock edge a slot; difference(t) is INP - INN, and kick adds a spike of that height in the
    0.2 to 0.5 ns after each edge, which the edge reading must not see."""
    time = np.arange(0, stop, 50e-12)
    phase = (time - EDGE_IN_SLOT) % decode.SLOT
    clock = np.where(phase < 0.49 * decode.SLOT, SUPPLY, 0.0)
    value = difference(time) + np.where((phase > 0.2e-9) & (phase < 0.5e-9), kick, 0.0)
    return {"time": time, "v(clks)": clock, "v(xdut.xcmp.inp)": value / 2, "v(xdut.xcmp.inn)": -value / 2}


def decaying(tau, start=0.02, settled=-0.018):
    return lambda t: settled + start * np.exp(-np.clip(t - RAMP, 0, None) / tau)


def test_known_decay_gives_its_time():
    # 20 mV decaying with 0.4 us reaches 1 mV after 0.4 us * ln(20) = 1.198 us; edges are 10 ns apart
    result = readiness.readiness(waves(decaying(0.4e-6)), RAMP, SUPPLY)
    assert result["ready_us"] == pytest.approx(0.4 * np.log(20), abs=0.011)
    assert result["settled_mv"] == pytest.approx(-18, abs=0.01)


def test_spikes_between_edges_are_not_read():
    result = readiness.readiness(waves(decaying(0.4e-6), kick=0.05), RAMP, SUPPLY)
    assert result["ready_us"] == pytest.approx(0.4 * np.log(20), abs=0.011)


def test_settled_from_the_start_reads_zero():
    result = readiness.readiness(waves(lambda t: np.full_like(t, -0.018)), RAMP, SUPPLY)
    assert result["ready_us"] == 0.0


def test_a_run_still_moving_at_its_end_gives_no_figure():
    with pytest.raises(decode.MeasureError, match="has not settled"):
        readiness.readiness(waves(decaying(3e-6)), RAMP, SUPPLY)


def test_a_run_too_short_after_the_ramp_gives_no_figure():
    with pytest.raises(decode.MeasureError, match="too soon"):
        readiness.readiness(waves(decaying(0.1e-6), stop=1.5e-6), RAMP, SUPPLY)


def test_a_log_with_an_error_fails(tmp_path):
    data = waves(decaying(0.2e-6))
    names = list(readiness.COLUMNS)
    np.savetxt(tmp_path / "readiness.dat", np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    code = readiness.main(["--file", str(tmp_path / "readiness.dat"), "--log", str(tmp_path / "run.log"),
                           "--ramp-us", "1", "--vdd", "1.8"])
    assert code == 1
    (tmp_path / "run.log").write_text("Simulation done\n")
    code = readiness.main(["--file", str(tmp_path / "readiness.dat"), "--log", str(tmp_path / "run.log"),
                           "--ramp-us", "1", "--vdd", "1.8"])
    assert code == 0
