import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import sensitivity  # noqa: E402

SUPPLY = 1.8
SLOT = sensitivity.SLOT
EDGE_IN_SLOT = 6.1e-9
FIRST = 2
AMPLITUDES = [1, 2, 3, 4, 6, 8]
GAIN = 3.0
ZERO = -15.2
VTH = 15.0


def swings(amplitudes, gain=GAIN):
    return [gain * amplitude ** 2 for amplitude in amplitudes]


def waves(levels, amplitudes, vth=VTH, trip=None, decisions=None, gm=8e-3, ramp=1e-9):
    """A run from slot 0 with INP-INN held at levels[i] over slot FIRST + i, one clock edge a slot and one edge more."""
    trip = ZERO + vth + 0.5 if trip is None else trip
    decisions = [level > trip for level in levels] if decisions is None else decisions
    slots = FIRST + len(levels) + 1
    time = np.arange(0, slots * SLOT, 5e-12)
    slot = np.floor(time / SLOT).astype(int)
    since = time - slot * SLOT - EDGE_IN_SLOT
    clock = SUPPLY * np.clip((since + 50e-12) / 100e-12, 0, 1) * (since < 4.9e-9)
    high = (since > -50e-12) & (since < 4.9e-9)
    difference = np.full_like(time, 1e-3 * levels[0])
    symbol = np.zeros_like(time)
    dout = np.zeros_like(time)
    for index, (level, amplitude) in enumerate(zip(levels, amplitudes)):
        inside = slot == FIRST + index
        difference[inside] = 1e-3 * level
        symbol[inside] = 1e-3 * amplitude * (-1) ** index
        # the decision about this slot, held from just after its edge until the next one
        held = (time >= (FIRST + index) * SLOT + EDGE_IN_SLOT + 1e-9) & (time < (FIRST + index + 1) * SLOT + EDGE_IN_SLOT)
        dout[held] = SUPPLY * decisions[index]
    output = SUPPLY * np.clip(since / ramp, 0, 1) * high
    half = difference / 2
    return {"time": time, "v(clks)": clock, "v(sym)": symbol, "v(vth)": np.full_like(time, 1e-3 * vth), "v(dout)": dout,
            "v(xdut.xcmp.inp)": half, "v(xdut.xcmp.inn)": -half, "v(xdut.xcmp.outp)": output,
            "v(xdut.xcmp.outn)": np.zeros_like(time), "gmp": gm * high, "gmn": gm * high}


def searches(amplitudes=AMPLITUDES[:5], gain=GAIN, trip=-0.5, decided=None):
    """Search rows as the deck writes them: amplitude, bracket, threshold found and the edge level, in mV."""
    decided = swings(amplitudes, gain) if decided is None else decided
    rows = []
    for amplitude, swing in zip(amplitudes, decided):
        edge = 1.05 * swing
        rows.append([amplitude, trip + 0.5 * edge - 2.0, trip + 1.5 * edge + 2.0, trip + swing, edge])
    return np.array(rows)


def search_lines(rows):
    return "".join("search = " + " ".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def pattern(amplitudes=AMPLITUDES, gain=GAIN):
    """A zero slot, then each pulse after an empty slot, as the deck runs them."""
    levels, slots = [ZERO], [0]
    for amplitude, swing in zip(amplitudes, swings(amplitudes, gain)):
        levels += [ZERO, ZERO + swing]
        slots += [0, amplitude]
    return levels[:1] + levels[2:], slots[:1] + slots[2:]


def write(folder, data, scalars="noise_mv = 2.0\noffset_mv = -0.5\n" + search_lines(searches())):
    names = list(sensitivity.COLUMNS)
    np.savetxt(folder / "sensitivity.dat", np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    (folder / "sensitivity.txt").write_text(scalars)
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                                    "edge_zero           =  -1.831575e-02\n")


def run_main(folder, pulses=len(AMPLITUDES)):
    return sensitivity.main(["--waves", str(folder / "sensitivity.dat"), "--scalars", str(folder / "sensitivity.txt"),
                             "--log", str(folder / "run.log"),
                             "--first-slot", str(FIRST), "--pulses", str(pulses), "--vdd", "1.8", "--temp", "27"])


def test_known_answer_for_a_square_law():
    # BER = [Q(6) + Q((3 A^2 - 12)/2)]/2 = 1e-3 needs Q^-1(2e-3 - Q(6)) = 2.8782, so A^2 = (12 + 2 x 2.8782)/3
    answer = sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), 12.0, 2.0)
    assert answer == pytest.approx(2.4328, abs=2e-4)


def test_threshold_halfway_gives_the_target_at_six_sigma():
    # with the trip level halfway up a swing of 2 x 3.0902 sigma, each side errs at 1e-3
    halfway = 3.090232 * 2.0
    answer = sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), halfway, 2.0)
    assert GAIN * answer ** 2 == pytest.approx(2 * halfway, rel=1e-4)


def test_answer_moves_with_the_noise_and_the_gain():
    base = sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), 12.0, 2.0)
    assert sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES, 4 * GAIN), 12.0, 2.0) == pytest.approx(base / 2, rel=1e-6)
    louder = sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), 24.0, 4.0)
    assert louder == pytest.approx(math.sqrt((24 + 4 * 2.8782) / GAIN), abs=2e-4)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [3, 0, 5, 1, 4, 2]])
def test_the_bracket_does_not_depend_on_the_order_of_the_slots(order):
    amplitudes = [AMPLITUDES[index] for index in order]
    assert sensitivity.sensitivity_mv(amplitudes, swings(amplitudes), 12.0, 2.0) == pytest.approx(2.4328, abs=2e-4)


def test_signal_below_the_zero_level_gives_no_figure():
    with pytest.raises(sensitivity.MeasureError):
        sensitivity.sensitivity_mv(AMPLITUDES, [-swing for swing in swings(AMPLITUDES)], 12.0, 2.0)


@pytest.mark.parametrize("zero_margin, sigma", [(-12.0, 2.0), (0.0, 2.0), (6.0, 2.1)])
def test_trip_level_at_or_near_the_zeros_gives_no_figure(zero_margin, sigma):
    with pytest.raises(sensitivity.MeasureError, match="zeros alone"):
        sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), zero_margin, sigma)


def test_zeros_just_clear_of_the_target_still_give_a_figure():
    # Q(3)/2 = 6.7e-4 from the zeros, so the ones may add only 3.3e-4 and need 3.216 sigma
    answer = sensitivity.sensitivity_mv(AMPLITUDES, swings(AMPLITUDES), 6.0, 2.0)
    assert answer == pytest.approx(math.sqrt((6.0 + 2.0 * 3.2159) / GAIN), abs=1e-3)


@pytest.mark.parametrize("amplitudes", [[3, 4, 6, 8], [1, 2]])
def test_an_answer_outside_the_amplitudes_gives_no_figure(amplitudes):
    with pytest.raises(sensitivity.MeasureError, match="amplitude"):
        sensitivity.sensitivity_mv(amplitudes, swings(amplitudes), 12.0, 2.0)


def test_a_signal_that_does_not_grow_gives_no_figure():
    values = swings(AMPLITUDES)
    values[3], values[4] = values[4], values[3]
    with pytest.raises(sensitivity.MeasureError, match="grow"):
        sensitivity.sensitivity_mv(AMPLITUDES, values, 12.0, 2.0)


def test_comparator_noise_from_the_pair_gm_over_the_integration_window():
    # gm of 8 mS over the 100 ps until the output reaches 10% of a 1 ns ramp
    levels, amplitudes = pattern()
    expected = 1e3 * math.sqrt(4 * 1.380649e-23 * 300.15 / (8e-3 * 100e-12))
    values, _, _ = sensitivity.figures(waves(levels, amplitudes), {"noise_mv": 2.0, "offset_mv": -0.5}, searches(), FIRST, 6, SUPPLY, 27)
    assert values["comparator_noise_mv"] == pytest.approx(expected, rel=1e-3)
    assert values["sigma_mv"] == pytest.approx(math.hypot(2.0, expected), rel=1e-6)


@pytest.mark.parametrize("offset, margin", [(5.0, 10.0), (-5.0, 20.0)])
def test_trip_level_sits_the_threshold_less_the_offset_above_the_zeros(offset, margin):
    levels, amplitudes = pattern()
    data = waves(levels, amplitudes, trip=ZERO + margin)
    values, pulses, above = sensitivity.figures(data, {"noise_mv": 2.0, "offset_mv": offset}, searches(trip=offset),
                                                FIRST, 6, SUPPLY, 27)
    assert values["zero_mv"] == pytest.approx(ZERO, abs=1e-9)
    assert values["zero_margin_mv"] == pytest.approx(VTH - offset, abs=1e-9)
    assert list(pulses) == pytest.approx(AMPLITUDES[:5])
    assert list(above) == pytest.approx(swings(AMPLITUDES[:5]))


def test_the_signal_is_the_decided_threshold_less_the_trip_point():
    rows = searches(trip=-2.0, decided=[4.0, 11.0, 30.0, 45.0, 100.0])
    amplitudes, decided, edge = sensitivity.decided_swings(rows, -2.0)
    assert list(decided) == pytest.approx([4.0, 11.0, 30.0, 45.0, 100.0])
    assert list(amplitudes) == pytest.approx(AMPLITUDES[:5])
    # a trip point taken with the wrong sign would shift every level by twice it
    assert list(sensitivity.decided_swings(rows, 2.0)[1]) != pytest.approx([4.0, 11.0, 30.0, 45.0, 100.0])


@pytest.mark.parametrize("end", ["low", "high"])
def test_a_search_that_ended_on_its_bound_gives_no_figure(end):
    rows = searches()
    rows[3, 3] = rows[3, 1] if end == "low" else rows[3, 2] - 0.001 * (rows[3, 2] - rows[3, 1])
    with pytest.raises(sensitivity.MeasureError, match="bound"):
        sensitivity.decided_swings(rows, -0.5)


def test_an_empty_or_reversed_search_gives_no_figure():
    with pytest.raises(sensitivity.MeasureError, match="threshold search"):
        sensitivity.decided_swings(np.zeros((0, 5)), -0.5)
    rows = searches()
    rows[1, 1], rows[1, 2] = rows[1, 2], rows[1, 1]
    with pytest.raises(sensitivity.MeasureError, match="bound"):
        sensitivity.decided_swings(rows, -0.5)


def test_the_estimate_follows_the_decided_level_not_the_edge():
    # the edge reads 5% above what the comparator decides on, so an estimate from the edge would come out low
    levels, amplitudes = pattern()
    values, pulses, above = sensitivity.figures(waves(levels, amplitudes), {"noise_mv": 2.0, "offset_mv": -0.5},
                                                searches(), FIRST, 6, SUPPLY, 27)
    assert values["decided_to_edge_4mv"] == pytest.approx(1 / 1.05)
    assert values["decided_4mv_mv"] == pytest.approx(GAIN * 16)
    answer = sensitivity.sensitivity_mv(pulses, above, values["zero_margin_mv"], values["sigma_mv"])
    assert GAIN * answer ** 2 == pytest.approx(15.5 + 2.8782 * values["sigma_mv"], abs=2e-3)


def test_a_slot_decided_against_its_edge_level_still_gives_a_figure():
    # the 4 mV pulse reads above the trip level at the edge but its decided level lies below the threshold
    levels, amplitudes = pattern()
    decisions = [level > ZERO + VTH + 0.5 for level in levels]
    index = amplitudes.index(3)
    decisions[index] = False
    decided = swings(AMPLITUDES[:5])
    decided[2] = 12.0
    values, _, above = sensitivity.figures(waves(levels, amplitudes, decisions=decisions),
                                           {"noise_mv": 2.0, "offset_mv": -0.5}, searches(decided=decided),
                                           FIRST, 6, SUPPLY, 27)
    assert above[2] == pytest.approx(12.0)


def test_a_decision_on_the_wrong_side_of_the_decided_level_fails():
    levels, amplitudes = pattern()
    decisions = [level > ZERO + VTH + 0.5 for level in levels]
    decisions[amplitudes.index(6)] = False
    with pytest.raises(sensitivity.MeasureError, match="decided"):
        sensitivity.figures(waves(levels, amplitudes, decisions=decisions), {"noise_mv": 2.0, "offset_mv": -0.5},
                            searches(), FIRST, 6, SUPPLY, 27)


def test_a_searched_amplitude_missing_from_the_long_run_fails():
    levels, amplitudes = pattern()
    rows = searches()
    rows[4, 0] = 5.0
    with pytest.raises(sensitivity.MeasureError, match="no pulse of 5 mV"):
        sensitivity.figures(waves(levels, amplitudes), {"noise_mv": 2.0, "offset_mv": -0.5}, rows, FIRST, 6, SUPPLY, 27)


def test_main_prints_the_estimate(tmp_path, capsys):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes))
    assert run_main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # sigma is 2.0 mV and 0.144 mV of comparator noise, so the ones need 15.5 + 2.8782 x 2.0052 mV
    assert float(printed["sigma_mv"]) == pytest.approx(2.0052, abs=1e-4)
    assert float(printed["zero_margin_mv"]) == pytest.approx(15.5)
    assert float(printed["sensitivity_mv"]) == pytest.approx(math.sqrt((15.5 + 2.8782 * 2.0052) / GAIN), abs=2e-4)


def test_main_prints_no_estimate_when_the_zeros_fail(tmp_path, capsys):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes, trip=ZERO + 4.0),
          scalars="noise_mv = 2.0\noffset_mv = 11.0\n" + search_lines(searches(trip=11.0)))
    assert run_main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "sensitivity_mv" not in captured.out
    assert "zeros alone" in captured.err


@pytest.mark.parametrize("damage", ["missing", "column", "garbled", "nan", "short"])
def test_a_broken_waveform_file_fails(tmp_path, damage, capsys):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes))
    path = tmp_path / "sensitivity.dat"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        if damage == "column":
            lines[0] = lines[0].replace("gmn", "gm")
        elif damage == "garbled":
            lines[40] = "1e-9 abc"
        elif damage == "nan":
            lines[40] = " ".join(["nan"] * len(sensitivity.COLUMNS))
        elif damage == "short":
            lines = lines[: len(lines) * 2 // 3]
        path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sensitivity:" in captured.err


GOOD_SEARCHES = search_lines(searches())


@pytest.mark.parametrize("scalars", ["", "noise_mv = 2.0\n" + GOOD_SEARCHES, "noise_mv = 2.0\noffset_mv = abc\n" + GOOD_SEARCHES,
                                     "noise_mv = nan\noffset_mv = -0.5\n" + GOOD_SEARCHES,
                                     "noise_mv = 2.0\noffset_mv = -0.5\nnoise_mv = 2.0\n" + GOOD_SEARCHES,
                                     "noise_mv = 2.0\noffset_mv = -0.5\nstray line\n" + GOOD_SEARCHES,
                                     "noise_mv = 2.0\noffset_mv = 29.9\n" + GOOD_SEARCHES,
                                     "noise_mv = 2.0\noffset_mv = -0.5\n",
                                     "noise_mv = 2.0\noffset_mv = -0.5\n" + GOOD_SEARCHES.replace("search = 3 ", "search = 3 abc ", 1),
                                     "noise_mv = 2.0\noffset_mv = -0.5\n" + GOOD_SEARCHES + "search = 8 1 2\n",
                                     "noise_mv = 2.0\noffset_mv = -0.5\n" + GOOD_SEARCHES + "search =\n"])
def test_a_broken_figure_file_fails(tmp_path, scalars, capsys):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes), scalars=scalars)
    assert run_main(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_figure_file_fails(tmp_path):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes))
    (tmp_path / "sensitivity.txt").unlink()
    assert run_main(tmp_path) == 1


def test_missing_supply_or_temperature_fails(tmp_path):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes))
    common = ["--waves", str(tmp_path / "sensitivity.dat"), "--scalars", str(tmp_path / "sensitivity.txt"),
              "--log", str(tmp_path / "run.log"), "--first-slot", "2", "--pulses", "6"]
    assert sensitivity.main(common + ["--vdd", "nan", "--temp", "27"]) == 1
    assert sensitivity.main(common + ["--vdd", "1.8", "--temp", "nan"]) == 1


def test_a_pulse_in_the_zero_slot_fails():
    levels, amplitudes = pattern()
    amplitudes[0] = 2
    with pytest.raises(sensitivity.MeasureError, match="zero level"):
        sensitivity.figures(waves(levels, amplitudes), {"noise_mv": 2.0, "offset_mv": -0.5}, searches(), FIRST, 6, SUPPLY, 27)


@pytest.mark.parametrize("log", ["Note: Transient op started\nNote: Transient op finished successfully\n",
                                 "Error: no such vector v(dout)\n", "doAnalyses: TRAN:  Timestep too small\n", None])
def test_a_run_whose_log_shows_a_fallback_an_error_or_nothing_fails(tmp_path, log, capsys):
    levels, amplitudes = pattern()
    write(tmp_path, waves(levels, amplitudes))
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    assert run_main(tmp_path) == 1
    assert "sensitivity_mv" not in capsys.readouterr().out


def test_the_searches_either_side_of_the_crossing_give_the_figure_of_all_five():
    # the deck searches 4 mV first and walks down to the first amplitude well below the crossing, here 3 then 2
    levels, amplitudes = pattern()
    data = waves(levels, amplitudes)
    scalars = {"noise_mv": 2.0, "offset_mv": -0.5}
    every = sensitivity.figures(data, scalars, searches(), FIRST, 6, SUPPLY, 27)
    walked = sensitivity.figures(data, scalars, searches(amplitudes=[4, 3, 2]), FIRST, 6, SUPPLY, 27)
    answers = [sensitivity.sensitivity_mv(searched, swung, values["zero_margin_mv"], values["sigma_mv"])
               for values, searched, swung in (every, walked)]
    assert 2 < answers[0] < 3
    assert answers[1] == pytest.approx(answers[0], rel=1e-9)
    assert walked[0]["decided_4mv_mv"] == pytest.approx(every[0]["decided_4mv_mv"])
    # a walk that stopped short of the crossing gives no figure
    short = sensitivity.figures(data, scalars, searches(amplitudes=[4, 6]), FIRST, 6, SUPPLY, 27)
    with pytest.raises(sensitivity.MeasureError, match="smallest amplitude"):
        sensitivity.sensitivity_mv(short[1], short[2], short[0]["zero_margin_mv"], short[0]["sigma_mv"])
