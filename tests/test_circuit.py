import numpy as np
import pytest

from sectick import circuit, spice
from sectick.circuit import DLL_RESET_RELEASE, PERIOD, REF_DELAY

VDD = 1.8
TIME = np.arange(0, 200e-9, 5e-12)


def square(time, delay, high=0.5, edge=50e-12):
    """A clock of the reference period, rising delay after zero and high for high of it."""
    phase = (time - delay) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * PERIOD) / edge, 0, 1)
    return VDD * (rise - fall)


def dll(shift=lambda cycle: 0.0, prefix=""):
    """Reference, logic clock and taps 500 ps apart, each cycle's taps shifted by shift(cycle)."""
    wave = {"v(ref_in)": square(TIME, REF_DELAY - 25e-12),
            "v(ref_out)": square(TIME, REF_DELAY + 100e-12)}
    cycle = np.floor((TIME - REF_DELAY) / PERIOD)
    moved = TIME - np.vectorize(shift)(cycle)
    for k in range(8):
        wave[f"v({prefix}tap{k + 1})"] = square(moved, REF_DELAY + 1.3e-9 + 0.5e-9 * k,
                                               high=0.45)
    return wave


# lock time

def test_lock_cycles_count_from_the_release():
    locked = np.where(TIME > DLL_RESET_RELEASE + 20.5 * PERIOD, VDD, 0.0)
    cycles, at = circuit.lock_flag_cycles(TIME, locked, VDD)
    assert cycles == 21
    assert at == pytest.approx(DLL_RESET_RELEASE + 20.5 * PERIOD, abs=10e-12)


def test_lock_cycles_ignore_a_flag_high_before_release():
    locked = np.where((TIME < 5e-9) | (TIME > DLL_RESET_RELEASE + 7.2 * PERIOD), VDD, 0.0)
    cycles, _ = circuit.lock_flag_cycles(TIME, locked, VDD)
    assert cycles == 8


def test_no_lock_flag_fails():
    with pytest.raises(spice.SimulationError):
        circuit.lock_flag_cycles(TIME, np.zeros_like(TIME), VDD)


# tap phases, rises and falls

def test_tap_rises_and_falls_known_answer():
    wave = dll(prefix="xcore.")
    rises, clock = circuit.tap_phases(TIME, wave, VDD, 12e-9)
    falls, _ = circuit.tap_phases(TIME, wave, VDD, 12e-9, rising=False)
    assert clock == pytest.approx(125e-12, abs=2e-12)
    assert rises[0] == pytest.approx(1.325e-9, abs=2e-12)
    assert rises[7] == pytest.approx((1.325e-9 + 3.5e-9) % PERIOD, abs=2e-12)
    # high for 0.45 of the period, so each fall comes 1.8 ns after its rise
    assert falls[0] == pytest.approx(1.325e-9 + 1.8e-9, abs=2e-12)


def test_tap_phases_until_keeps_the_early_cycles():
    wave = dll(shift=lambda cycle: 20e-12 if cycle >= 20 else 0.0, prefix="xcore.")
    early, _ = circuit.tap_phases(TIME, wave, VDD, 12e-9, until=REF_DELAY + 18 * PERIOD)
    late, _ = circuit.tap_phases(TIME, wave, VDD, REF_DELAY + 25 * PERIOD)
    assert late[0] - early[0] == pytest.approx(20e-12, abs=2e-12)


# wander

def test_wander_trace_follows_each_cycle_of_a_known_shift():
    # a triangle of 8 ps peak to peak, one step a cycle
    shape = [0, 2, 4, 6, 8, 6, 4, 2]
    wave = dll(shift=lambda cycle: shape[int(cycle) % 8] * 1e-12)
    trace = circuit.wander_trace(TIME, wave, VDD, REF_DELAY + 10 * PERIOD - 0.5e-9)
    assert max(trace) - min(trace) == pytest.approx(8.0, abs=0.1)
    # the first cycle counted is cycle 10, at 4 ps, the mean; cycle 11 is 2 ps later, 12 earlier
    assert trace[0] == pytest.approx(4 - np.mean(shape), abs=0.3)
    assert trace[1] == pytest.approx(6 - np.mean(shape), abs=0.3)
    assert trace[3] == pytest.approx(6 - np.mean(shape), abs=0.3)
    assert trace[4] - trace[2] == pytest.approx(-4.0, abs=0.1)


def test_wander_trace_of_a_still_dll_is_flat():
    trace = circuit.wander_trace(TIME, dll(), VDD, 20e-9)
    assert np.max(np.abs(trace)) < 0.1


def test_wander_trace_fails_without_cycles():
    with pytest.raises(spice.SimulationError):
        circuit.wander_trace(TIME, dll(), VDD, 190e-9)


def test_wander_trace_fails_on_a_tap_that_stops():
    wave = dll()
    wave["v(tap5)"] = np.where(TIME > 100e-9, 0.0, wave["v(tap5)"])
    with pytest.raises(spice.SimulationError):
        circuit.wander_trace(TIME, wave, VDD, 20e-9)
