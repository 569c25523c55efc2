import math
from pathlib import Path

import pytest

from sectick.crossings import read_run, table

CASES = Path(__file__).parent / "cases"


def test_reads_figures_and_rows_of_a_real_run():
    figures, rows = read_run((CASES / "crossing_ring.txt").read_text())
    assert figures["f_low_mhz"] == pytest.approx(10.658)
    assert figures["off_current"] == pytest.approx(2.733e-11)
    assert rows[0] == ("ring_low", "met", pytest.approx(10.65823), "MHz", "at most 20")
    assert rows[1][4] == "at least 60"


def test_a_missed_row_keeps_its_worst_value():
    text = ("row ring_high, missed on the schematic: 55.7 MHz (at least 60) at slow_cold; "
            "2 values from 55.7 to 61, 1 outside\n")
    _, rows = read_run(text)
    assert rows == [("ring_high", "missed", 55.7, "MHz", "at least 60")]


def test_a_row_not_measured_is_no_value():
    _, rows = read_run("row dll_lock, not measured: the bench printed no lock_cycles\n")
    assert rows[0][1].startswith("not measured")
    assert math.isnan(rows[0][2])


@pytest.mark.parametrize("text", ["", "ngspice crashed\n", "dll slow_cold: nothing here\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(ValueError):
        read_run(text)


def test_table_lists_a_failed_run(tmp_path):
    (tmp_path / "ring.slow_cold.txt").write_text((CASES / "crossing_ring.txt").read_text())
    (tmp_path / "dll.fast_hot_high.txt").write_text("Traceback: timeout\n")
    text = table(tmp_path)
    assert "ring_low" in text and "failed" in text
    with pytest.raises(ValueError):
        table(tmp_path / "empty")
