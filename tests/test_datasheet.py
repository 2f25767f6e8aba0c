from pathlib import Path

import pytest

from albsizer import FlowError
from albsizer.datasheet import corner_table, read_values

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def test_table_has_every_row_and_corner():
    table = corner_table(read_values(CASES / "values.csv"), CORNERS, "signoff run 1")
    assert table.startswith("Figures of signoff run 1.")
    assert "| dc_gain | dB | 73.59 | 71.57 | not run | schematic |" in table
    assert "| gbw | MHz | 18.79 | not run | not run | schematic |" in table


@pytest.mark.parametrize("order", [(1.5, 2.5), (2.5, 1.5)])
def test_several_runs_at_a_corner_show_their_range_in_either_order(order):
    values = [("trimmed_offset", "tt", value, "mV", "schematic") for value in order]
    assert "| trimmed_offset | mV | 1.5 to 2.5 (2 runs) |" in corner_table(values, ["tt"], "a run")


def test_mismatch_samples_count_at_their_corner():
    values = [("trimmed_offset", f"tt sample {number}", value, "mV", "schematic")
              for number, value in ((1, 0.2), (2, 0.05), (3, 0.31))]
    table = corner_table(values, ["tt", "ss_hot"], "a run")
    assert "| trimmed_offset | mV | 0.05 to 0.31 (3 runs) | not run |" in table


@pytest.mark.parametrize("case, message", [
    ("none.csv", "no such file"),
    ("wrong_header.csv", "the header must be"),
    ("short_line.csv", "4 fields, not 5"),
    ("not_a_number.csv", "'seventy' is not a number"),
    ("empty.csv", "no figures"),
])
def test_bad_values_file_fails(case, message):
    with pytest.raises(FlowError, match=message):
        read_values(CASES / case)
