import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import summary  # noqa: E402



def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_least_typical_and_greatest_of_a_row_over_corners(tmp_path):
    path = values(tmp_path, [f"gain,{corner},{value},dB,layout" for corner, value in
                             (("ss_cold", 28.09), ("tt", 30.34), ("ff_cold", 32.33), ("ss_hot", 29.2), ("ff_hot_low", 29.4))])
    [line] = summary.summary("signoff/lna_core.toml", path, "signoff run signoff/lna_core.toml", "core")
    assert line[:7] == ["gain", "at least 10", "28.09", "30.34", "32.33", "dB", "the five corners"]
    assert line[7:] == ["transistors, core extracted", "signoff run signoff/lna_core.toml"]


def test_mismatch_samples_give_their_median_as_typical():
    points = [("tt sample 1", 2.0, "mV"), ("tt sample 2", 3.0, "mV"), ("tt sample 3", 2.2, "mV")]
    assert summary.typical(points) == "2.2 (median)"


def test_a_row_without_figures_stops_the_table(tmp_path):
    path = values(tmp_path, ["other,tt,1,dB,layout"])
    with pytest.raises(summary.SummaryError, match="no figure of the row gain"):
        summary.summary("signoff/lna_core.toml", path, "run", "core")


def test_a_garbled_value_stops_the_table(tmp_path):
    path = values(tmp_path, ["gain,tt,thirty,dB,layout"])
    with pytest.raises(summary.SummaryError):
        summary.summary("signoff/lna_core.toml", path, "run", "core")
