import numpy as np
import pytest

from sectick.waves import crossings, read_raw, read_vcd, value_at

CASES = "tests/cases"


def write_raw(path, columns, names, points=None):
    points = len(columns[0]) if points is None else points
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


# raw files

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", [time, 2 * time], ["time", "v(out)"])
    waves = read_raw(tmp_path / "a.raw")
    assert np.allclose(waves["v(out)"], 2 * time)
    assert waves["time"][-1] == pytest.approx(1e-9)


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", [time, time], ["time", "v(out)"], points=20)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_raw_without_binary_section_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


# crossings

def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert np.allclose(crossings(time, value, 0.9), [0.5, 3.5])
    assert np.allclose(crossings(time, value, 0.9, rising=False), [2.5])
    assert np.allclose(crossings(time, value, 0.45), [0.25, 3.25])


def test_crossings_refuse_unequal_arrays():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0], 0.5)


# VCD traces

def test_vcd_from_ngspice():
    trace = read_vcd(f"{CASES}/adc_bridge_trace.vcd")["ad"]
    assert trace[0] == (0.0, "0")
    assert trace[2] == (pytest.approx(1.076e-9), "1")
    assert value_at(trace, 2e-9) == "1"
    assert value_at(trace, 4e-9) == "0"


def test_vcd_vectors():
    traces = read_vcd(f"{CASES}/code_bus.vcd")
    assert traces["code"][-1] == (pytest.approx(16e-9), "101101")
    assert value_at(traces["valid"], 17e-9) == "1"
    assert value_at(traces["valid"], 16.4e-9) == "0"


def test_garbled_vcd_fails(tmp_path):
    text = open(f"{CASES}/code_bus.vcd").read().replace("1!", "?!")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(ValueError):
        read_vcd(tmp_path / "bad.vcd")


def test_vcd_without_timescale_fails(tmp_path):
    text = open(f"{CASES}/code_bus.vcd").read().replace("$timescale 1 ps $end\n", "")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(ValueError):
        read_vcd(tmp_path / "bad.vcd")
