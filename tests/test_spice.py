import pytest

from sectick import spice


def test_measures_reads_both_exponent_cases():
    log = "delay0 = 1.5e-10\nend_low_v = 1.62386E-07\n  span = -3.25\nnot a value = x\n"
    values = spice.measures(log)
    assert values == {"delay0": pytest.approx(1.5e-10), "end_low_v": pytest.approx(1.62386e-07),
                      "span": pytest.approx(-3.25)}


def test_run_fails_without_its_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "missing")


def test_environment_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()
