import math
from pathlib import Path

import pytest

from sectick.crossings import read_run, table

CASES = Path(__file__).parent / "cases"


def test_reads_figures_and_rows_of_a_real_run():
    figures, rows = read_run((CASES / "crossing_ring.txt").read_text())
    assert figures["f_low_mhz"] == pytest.approx(10.658)
    assert figures["off_current"] == pytest.approx(2.733e-11)
    assert rows[0] == ("ring_low", "met", pytest.approx(10.65823), "MHz", "at most 20", "schematic")
    assert rows[1][4] == "at least 60"


def test_a_figure_printed_twice_reads_as_its_range():
    figures, _ = read_run("rcline slow_cold: span=2.1369e-10..1.2909e-09, trim_code=6, x=-5\n")
    assert figures["span"] == (pytest.approx(2.1369e-10), pytest.approx(1.2909e-09))
    assert figures["trim_code"] == 6
    assert figures["x"] == -5
    with pytest.raises(ValueError):
        read_run("rcline slow_cold: span=1..2..3\n")


def test_a_figure_signoff_could_not_take_is_a_note():
    text = ("dll fast_hot_high: lock_cycles=44, wander_pp_ps=20\n"
            "dll fast_hot_high: the measure tlo8 found nothing, and other figures rest on it\n"
            "row dll_lock, met on the schematic: 44 cycles (at most 100) at fast_hot_high\n")
    figures, rows = read_run(text)
    assert figures["lock_cycles"] == 44
    assert rows[0][0] == "dll_lock"
    assert rows[-1][0] == "(note)" and "tlo8 found nothing" in rows[-1][1]
    with pytest.raises(ValueError):
        read_run("dll fast_hot_high: the measure tlo8 found nothing\n")


def test_a_missed_row_keeps_its_worst_value():
    text = ("row ring_high, missed on the schematic: 55.7 MHz (at least 60) at slow_cold; "
            "2 values from 55.7 to 61, 1 outside\n")
    _, rows = read_run(text)
    assert rows == [("ring_high", "missed", 55.7, "MHz", "at least 60", "schematic")]


def test_a_row_on_a_drawn_block_reads_as_extracted():
    _, rows = read_run("row span_min, missed: 333.724 ps (at most 306) at ss\n")
    assert rows == [("span_min", "missed", pytest.approx(333.724), "ps", "at most 306", "extracted")]


def test_a_row_not_measured_is_no_value():
    _, rows = read_run("row dll_lock, not measured: the bench printed no lock_cycles\n")
    assert rows[0][1].startswith("not measured")
    assert math.isnan(rows[0][2])


@pytest.mark.parametrize("text", ["", "ngspice crashed\n", "dll slow_cold: nothing here\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(ValueError):
        read_run(text)


def test_table_marks_the_drawn_line_extracted(tmp_path):
    text = "row span_min, met on the schematic: 213.689 ps (at most 306) at slow_cold\n"
    (tmp_path / "rcline.slow_cold.txt").write_text(text)
    (tmp_path / "ring.slow_cold.txt").write_text((CASES / "crossing_ring.txt").read_text())
    lines = table(tmp_path).splitlines()
    span = lines.index("     - span_min")
    ring = lines.index("     - ring_low")
    assert lines[span + 4] == "     - extracted"
    assert lines[ring + 4] == "     - schematic"


def test_table_lists_a_failed_run(tmp_path):
    (tmp_path / "ring.slow_cold.txt").write_text((CASES / "crossing_ring.txt").read_text())
    (tmp_path / "dll.fast_hot_high.txt").write_text("Traceback: timeout\n")
    text = table(tmp_path)
    assert "ring_low" in text and "failed" in text
    with pytest.raises(ValueError):
        table(tmp_path / "empty")
