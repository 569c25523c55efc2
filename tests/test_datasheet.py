import pytest

from sectick import datasheet


def test_margins_against_max_and_min():
    assert datasheet.margin({"max": 100, "min": None}, 88) == 12
    assert datasheet.margin({"max": None, "min": 569}, 941.8) == pytest.approx(372.8)
    assert datasheet.margin({"max": 0.75, "min": 0.25}, 0.3) == pytest.approx(0.05)
    assert datasheet.margin({"max": 100, "min": None}, 120) == -20


def test_table_puts_each_corner_in_its_column():
    values = datasheet.read_values("tests/cases/datasheet_values.csv")
    lines = datasheet.table(values, "a test").splitlines()
    lock = next(line for line in lines if line.startswith("| dll_lock |"))
    assert "| 88 | 77 | 59 |" in lock and "| 12 |" in lock and "dll bench, a test" in lock
    cold = next(line for line in lines if line.startswith("| dll_lock_cold |"))
    assert "52 (ss temp=-40)" in cold
    model = next(line for line in lines if line.startswith("| tap_inl |"))
    assert "not measured" in model


def test_scoped_rows_carry_their_conditions():
    values = datasheet.read_values("tests/cases/datasheet_values.csv")
    lines = datasheet.table(values, "a test").splitlines()
    power = next(line for line in lines if line.startswith("| power ("))
    assert "analog core alone" in power and "logic's supply is not included" in power
    cell = next(line for line in lines if line.startswith("| cell_mismatch ("))
    assert "cell 4 alone" in cell
    assert not any(line.startswith("| dll_lock (") for line in lines)


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        datasheet.read_values(empty)
