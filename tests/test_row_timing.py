# ============================================================================
# test_row_timing.py    row timing read from the logic's include
# ============================================================================
from pathlib import Path

import pytest

from benches import row_timing

CASES = Path(__file__).resolve().parent / "cases"


def test_source_values():
    values = row_timing.read()
    assert values["ROW_NS"] == 1600
    assert values["CLOCK_NS"] == 100
    assert values["RELEASE2_FIRST"] == values["OFFSET_FIRST"] == 5
    assert values["OFFSET_LAST"] == 9
    assert values["INPUT_FIRST"] == 10
    assert values["SEARCH_FIRST"] == 11
    assert values["SEARCH_LAST"] == values["RELEASE_LAST"] == 14
    assert values["READ_NS"] > values["INJECT_NS"] > values["HOLD_NS"] > values["RETURN_NS"]


def test_spice_lines():
    text = row_timing.spice({"ROW_NS": 1600, "SEL_LAST": 5})
    assert ".param row_ns = 1600" in text
    assert ".param sel_last = 5" in text


def test_garbled_value_fails():
    with pytest.raises(row_timing.TimingError, match="unread"):
        row_timing.read(CASES / "row_timing_garbled.svh")


def test_row_length_mismatch_fails():
    with pytest.raises(row_timing.TimingError, match="ROW_NS"):
        row_timing.read(CASES / "row_timing_mismatch.svh")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        row_timing.read(CASES / "no_such_timing.svh")
