import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import decode  # noqa: E402

SUPPLY = 1.8
SLOT = decode.SLOT
EDGE_IN_SLOT = 6e-9
FIRST = 2


def waves(bits, differences, dout_bits=None, power=None, duty=0.3):
    """A run with one clock edge a slot and DOUT valid only in the last 2 ns before the next edge."""
    dout_bits = bits if dout_bits is None else dout_bits
    slots = FIRST + len(bits) + 2
    time = np.arange(0, slots * SLOT, 10e-12)
    phase = (time - EDGE_IN_SLOT) % SLOT
    clock = np.where(phase < duty * SLOT, SUPPLY, 0.0)
    slot = np.floor(time / SLOT).astype(int)
    symbol = np.zeros_like(time)
    difference = np.zeros_like(time)
    dout = np.zeros_like(time)
    for index, bit in enumerate(bits):
        inside = slot == FIRST + index
        symbol[inside] = bit * (-1) ** index
        difference[inside] = differences[index]
        # the decision about this slot, shown from 2 ns before the next edge until that edge, and inverted elsewhere
        after = (time >= (FIRST + index) * SLOT + EDGE_IN_SLOT) & (time < (FIRST + index + 1) * SLOT + EDGE_IN_SLOT)
        late = after & (time >= (FIRST + index + 1) * SLOT + EDGE_IN_SLOT - 2e-9)
        dout[after] = SUPPLY * (1 - dout_bits[index])
        dout[late] = SUPPLY * dout_bits[index]
    power = np.full_like(time, 5e-3) if power is None else power(time)
    half = difference / 2
    return {"time": time, "v(dout)": dout, "v(clks)": clock, "v(sym)": symbol,
            "v(xdut.xcmp.inp)": half, "v(xdut.xcmp.inn)": -half, "power": power}


def write(path, data):
    names = list(decode.COLUMNS)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def test_clean_pattern_has_no_errors():
    result = decode.figures(waves(BITS, [0.03 if bit else -0.02 for bit in BITS]), FIRST, len(BITS), SUPPLY)
    assert result["bit_errors"] == 0


def test_each_wrong_bit_counts_once():
    wrong = list(BITS)
    wrong[0] ^= 1
    wrong[5] ^= 1
    result = decode.figures(waves(BITS, [0.03] * len(BITS), dout_bits=wrong), FIRST, len(BITS), SUPPLY)
    assert result["bit_errors"] == 2


def test_output_is_read_just_before_the_next_rising_edge():
    # a read at the falling edge or right after the rising edge sees the inverted level
    for duty in (0.3, 0.6):
        result = decode.figures(waves(BITS, [0.03] * len(BITS), duty=duty), FIRST, len(BITS), SUPPLY)
        assert result["bit_errors"] == 0


def test_eye_is_the_smallest_margin_with_zeros_counted_below_threshold():
    differences = [0.030, -0.020, 0.040, 0.050, -0.060, -0.025, 0.035, -0.045]
    result = decode.figures(waves(BITS, differences), FIRST, len(BITS), SUPPLY)
    assert result["eye_mv"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("worst_one, worst_zero, expected", [(0.004, -0.010, 4.0), (0.010, -0.004, 4.0)])
def test_eye_picks_the_worst_in_either_order(worst_one, worst_zero, expected):
    differences = [0.05 if bit else -0.05 for bit in BITS]
    differences[0] = worst_one
    differences[1] = worst_zero
    result = decode.figures(waves(BITS, differences), FIRST, len(BITS), SUPPLY)
    assert result["eye_mv"] == pytest.approx(expected, abs=1e-6)


def test_a_one_below_threshold_gives_a_negative_eye():
    differences = [0.05 if bit else -0.05 for bit in BITS]
    differences[2] = -0.003
    assert decode.figures(waves(BITS, differences), FIRST, len(BITS), SUPPLY)["eye_mv"] == pytest.approx(-3.0, abs=1e-6)


def test_power_is_the_time_mean_over_the_pattern():
    start, stop = FIRST * SLOT, (FIRST + len(BITS)) * SLOT

    def ramp(time):
        return 2e-3 + 4e-3 * (time - start) / (stop - start)

    result = decode.figures(waves(BITS, [0.03] * len(BITS), power=ramp), FIRST, len(BITS), SUPPLY)
    assert result["power_mw"] == pytest.approx(4.0, rel=1e-4)


def test_power_mean_ignores_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    power = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    assert decode.mean_power(time, power, 0.0, 4.0) == pytest.approx((1.0 + 0.2 + 0.3 + 2.8 * 3.0) / 4.0)


def clean_log(folder):
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    return ["--log", str(folder / "run.log")]


def test_main_prints_the_figures(tmp_path, capsys):
    write(tmp_path / "decode.dat", waves(BITS, [0.03 if bit else -0.02 for bit in BITS]))
    assert decode.main([*clean_log(tmp_path), "--file", str(tmp_path / "decode.dat"), "--first-slot", str(FIRST), "--bits", str(len(BITS)), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "bit_errors = 0" in printed
    assert "eye_mv = 20" in printed
    assert "power_mw = 5" in printed


@pytest.mark.parametrize("damage", ["missing", "column", "garbled", "nan", "short"])
def test_a_broken_file_fails(tmp_path, damage, capsys):
    path = tmp_path / "decode.dat"
    if damage != "missing":
        write(path, waves(BITS, [0.03] * len(BITS)))
        lines = path.read_text().splitlines()
        if damage == "column":
            lines[0] = lines[0].replace("v(dout)", "v(out)")
        elif damage == "garbled":
            lines[40] = "1e-9 abc"
        elif damage == "nan":
            lines[40] = " ".join(["nan"] * len(decode.COLUMNS))
        elif damage == "short":
            lines = lines[: len(lines) // 2]
        path.write_text("\n".join(lines) + "\n")
    assert decode.main([*clean_log(tmp_path), "--file", str(path), "--first-slot", str(FIRST), "--bits", str(len(BITS)), "--vdd", "1.8"]) == 1
    assert "decode:" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["missing", "Transient op started", "doAnalyses: TRAN:  Timestep too small; time = 1e-7"])
def test_a_failed_run_gives_no_figure(tmp_path, log, capsys):
    write(tmp_path / "decode.dat", waves(BITS, [0.03 if bit else -0.02 for bit in BITS]))
    if log != "missing":
        (tmp_path / "run.log").write_text(log + "\n")
    assert decode.main(["--log", str(tmp_path / "run.log"), "--file", str(tmp_path / "decode.dat"), "--first-slot", str(FIRST),
                        "--bits", str(len(BITS)), "--vdd", "1.8"]) == 1
    assert "bit_errors" not in capsys.readouterr().out


def test_missing_supply_fails(tmp_path):
    write(tmp_path / "decode.dat", waves(BITS, [0.03] * len(BITS)))
    assert decode.main(["--file", str(tmp_path / "decode.dat"), "--first-slot", str(FIRST), "--bits", str(len(BITS)), "--vdd", "nan"]) == 1


def test_a_missing_clock_edge_fails():
    data = waves(BITS, [0.03] * len(BITS))
    data["v(clks)"][(data["time"] > 3.5 * SLOT) & (data["time"] < 4.5 * SLOT)] = 0.0
    with pytest.raises(decode.MeasureError):
        decode.figures(data, FIRST, len(BITS), SUPPLY)


def stepped_output(changes, stop=40e-9):
    """DOUT as straight 50 ps edges at the given (time, level) changes."""
    time = np.arange(0, stop, 10e-12)
    dout = np.zeros_like(time)
    level = 0.0
    for when, new in changes:
        ramp = np.clip((time - when) / 50e-12 + 0.5, 0, 1)
        dout = np.where(time >= when - 25e-12, level + (new - level) * ramp, dout)
        level = new
    return time, dout


@pytest.mark.parametrize("rise, fall", [(0.8e-9, 1.3e-9), (1.3e-9, 0.8e-9)])
def test_output_delay_is_the_latest_change_in_either_direction(rise, fall):
    edges = np.array([5e-9, 15e-9, 25e-9])
    time, dout = stepped_output([(edges[0] + rise, SUPPLY), (edges[1] + fall, 0.0)])
    delay = decode.output_delay(time, dout, edges, edges + 9e-9, SUPPLY)
    assert delay == pytest.approx(1.3e-9, abs=5e-12)


def test_output_delay_ignores_a_change_before_the_edge():
    edges = np.array([5e-9, 15e-9])
    time, dout = stepped_output([(4e-9, SUPPLY), (15.6e-9, 0.0)])
    assert decode.output_delay(time, dout, edges, edges + 9e-9, SUPPLY) == pytest.approx(0.6e-9, abs=5e-12)


def test_an_output_that_never_changes_has_no_delay_but_counts_its_errors():
    edges = np.array([5e-9, 15e-9])
    time, dout = stepped_output([])
    assert decode.output_delay(time, dout, edges, edges + 9e-9, SUPPLY) is None
    silent = waves(BITS, [0.03] * len(BITS))
    silent["v(dout)"] = np.zeros_like(silent["time"])
    result = decode.figures(silent, FIRST, len(BITS), SUPPLY)
    assert result["bit_errors"] == sum(BITS)
    assert "dout_delay_ns" not in result
