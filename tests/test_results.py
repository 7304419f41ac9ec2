import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402


def run(root, bench, point, lines, log="run.log"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def every_bench(root):
    for bench, names in results.BENCHES.items():
        for corner in results.CORNERS:
            run(root, bench, corner, ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] + [f"{name} = 1.5" for name in names])


def test_only_figure_lines_are_read(tmp_path):
    run(tmp_path, "lna_gain", "tt", ["Doing analysis at TEMP = 27.000000", "gain_min_db = 25.54", "gain_4g_db = -2.5e+01", "note = text"])
    assert results.figures(tmp_path / "spec" / "lna_gain" / "tt") == {"gain_min_db": 25.54, "gain_4g_db": -25.0}


def test_post_script_figures_join_the_deck_figures(tmp_path):
    run(tmp_path, "decode", "tt_amp_mv_10", ["offset_mv = -0.5"])
    run(tmp_path, "decode", "tt_amp_mv_10", ["bit_errors = 0", "eye_mv = 19.7", "power_mw = 6.4"], log="post.log")
    points = results.collect([tmp_path], "decode")
    assert points[("tt", "10 mV", 0)]["offset_mv"] == -0.5
    assert points[("tt", "10 mV", 0)]["power_mw"] == 6.4


@pytest.mark.parametrize("first, second", [(3.0, -2.0), (-2.0, 3.0)])
def test_mismatch_samples_fold_into_their_range_in_either_order(tmp_path, first, second):
    for sample, value in ((1, first), (2, second)):
        run(tmp_path, "decode", f"tt_amp_mv_10_sample_{sample}", [f"offset_mv = {value}", "bit_errors = 0", "eye_mv = 20", "power_mw = 6"])
    run(tmp_path, "decode", "tt_amp_mv_10", ["offset_mv = 0.1", "bit_errors = 0", "eye_mv = 20", "power_mw = 6"])
    lines = results.rows(results.collect([tmp_path], "decode"), ["offset_mv"])
    assert lines == [["tt, 10 mV", "0.1"], ["tt, 10 mV, 2 mismatch samples", "-2 to 3"]]


def test_corners_come_in_their_usual_order(tmp_path):
    for corner, value in (("ff_cold", 4), ("tt", 1), ("ss_cold", 3), ("ss_hot", 2)):
        run(tmp_path, "lna_stability", corner, [f"mu_min = {value}"])
    lines = results.rows(results.collect([tmp_path], "lna_stability"), ["mu_min"])
    assert [line[0] for line in lines] == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_whole_set_writes_a_table_a_bench(tmp_path, capsys):
    every_bench(tmp_path)
    assert results.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count(".. list-table::") == len(results.BENCHES)


@pytest.mark.parametrize("damage", ["garbled", "missing", "empty"])
def test_a_broken_run_fails(tmp_path, damage, capsys):
    every_bench(tmp_path)
    log = tmp_path / "spec" / "startup" / "ss_hot" / "run.log"
    if damage == "garbled":
        log.write_text("settle_us = 1.2.3\n")
    elif damage == "missing":
        log.unlink()
    else:
        for folder in (tmp_path / "spec" / "startup").iterdir():
            (folder / "run.log").unlink()
            folder.rmdir()
    assert results.main([str(tmp_path)]) == 1
    assert "results:" in capsys.readouterr().err


def test_an_unknown_bench_fails(tmp_path):
    every_bench(tmp_path)
    assert results.main([str(tmp_path), "--benches", "lna_gain,lna_gian"]) == 1


def test_a_subset_of_benches(tmp_path, capsys):
    every_bench(tmp_path)
    assert results.main([str(tmp_path), "--benches", "lna_gain,startup"]) == 0
    assert capsys.readouterr().out.count(".. list-table::") == 2


def test_a_sample_whose_post_script_declined_shows_without_a_figure(tmp_path):
    for sample, value in ((1, 3.1), (2, 3.6)):
        run(tmp_path, "sensitivity_estimate", f"ss_hot_sample_{sample}",
            [f"sensitivity_mv = {value}", "sigma_mv = 3", "comparator_noise_mv = 0.1", "offset_mv = 1", "zero_margin_sigma = 5",
             "decided_4mv_mv = 30", "decided_to_edge_4mv = 0.9"])
    run(tmp_path, "sensitivity_estimate", "ss_hot_sample_3", ["sigma_mv = 3"])
    run(tmp_path, "sensitivity_estimate", "ss_hot_sample_3", ["sensitivity: no estimate, the zeros alone give a BER of 0.003"], log="post.log")
    lines = results.rows(results.collect([tmp_path], "sensitivity_estimate"), ["sensitivity_mv"])
    assert lines == [["ss_hot, 3 mismatch samples, 1 without a figure", "3.1 to 3.6"]]


def test_a_corner_whose_post_script_declined_still_fails(tmp_path):
    run(tmp_path, "sensitivity_estimate", "ff_hot_low", ["sigma_mv = 3"])
    run(tmp_path, "sensitivity_estimate", "ff_hot_low", ["sensitivity: no estimate, the zeros alone give a BER of 0.003"], log="post.log")
    with pytest.raises(results.ResultError, match="no sensitivity_mv"):
        results.collect([tmp_path], "sensitivity_estimate")


def test_a_sample_that_stopped_without_saying_why_still_fails(tmp_path):
    run(tmp_path, "sensitivity_estimate", "ss_hot_sample_1", ["sigma_mv = 3"])
    with pytest.raises(results.ResultError, match="no sensitivity_mv"):
        results.collect([tmp_path], "sensitivity_estimate")


def test_a_ripple_run_keeps_its_own_row(tmp_path):
    run(tmp_path, "decode", "tt_amp_mv_10", ["offset_mv = -0.5", "bit_errors = 0", "eye_mv = 19.7", "power_mw = 6.4"])
    run(tmp_path, "decode", "tt_amp_mv_10_ripple_mv_3.0",
        ["offset_mv = -0.5", "bit_errors = 0", "eye_mv = 17.1", "power_mw = 6.4"])
    points = results.collect([tmp_path], "decode")
    assert points[("tt", "10 mV with 3.0 mV of ripple", 0)]["eye_mv"] == 17.1
    labels = [line[0] for line in results.rows(points, ("eye_mv",))]
    assert labels == ["tt, 10 mV", "tt, 10 mV with 3.0 mV of ripple"]
