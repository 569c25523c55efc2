import numpy as np
import pytest

from sectick import core_bench, latch
from sectick.core_bench import (
    LOGIC_RELEASE, LSB, PAIR_GAP, PERIOD, REF_DELAY, bank_sources, flag_delay_setting, flag_margin,
    hit_schedule, ideal_states, pick_rise, true_cycle,
)
from sectick.latch import replay_source

ENV = {"vdd": 1.8}


# hit placement

def test_hits_sit_at_ideal_bin_centres():
    plan = hit_schedule([0, 37], tap1_phase=1.3e-9, copy0_delay=0.8e-9)
    first_cycle = core_bench.FIRST_HIT_CYCLE
    assert plan[0][:2] == (first_cycle, 0)
    assert plan[0][2] == pytest.approx(REF_DELAY + first_cycle * PERIOD + 1.3e-9 + 0.5 * LSB - 0.8e-9)
    second = first_cycle + core_bench.HIT_SPACING
    assert plan[1][:2] == (second, 37)
    assert plan[1][2] == pytest.approx(REF_DELAY + second * PERIOD + 1.3e-9 + 37.5 * LSB - 0.8e-9)


def test_a_later_copy_moves_the_hit_earlier():
    early = hit_schedule([5], tap1_phase=1.0e-9, copy0_delay=0.7e-9)[0][2]
    late = hit_schedule([5], tap1_phase=1.0e-9, copy0_delay=0.9e-9)[0][2]
    assert early - late == pytest.approx(0.2e-9)


def test_pair_second_hit_follows_inside_the_dead_time():
    plan = hit_schedule([12, None, 40], tap1_phase=1.0e-9, copy0_delay=0.8e-9)
    assert plan[1][1] is None
    assert plan[1][2] - plan[0][2] == pytest.approx(PAIR_GAP)
    assert PAIR_GAP < 4 * PERIOD
    assert plan[2][0] - plan[0][0] == core_bench.HIT_SPACING


def test_bank_code_bits_lsb_first_on_every_tap():
    sources = bank_sources(ENV, [0b00101, 0, 0, 0, 0, 0, 0b10000])
    assert len(sources) == 7 * core_bench.BANK_BITS
    assert [line.split()[-1] for line in sources[:5]] == ["1.8", "0.0", "1.8", "0.0", "0.0"]
    assert [line.split()[-1] for line in sources[-5:]] == ["0.0", "0.0", "0.0", "0.0", "1.8"]
    assert sources[0].split()[:2] == ["vbank1_0", "b1_0"]
    assert sources[-1].split()[:2] == ["vbank7_4", "b7_4"]
    assert {line.split()[-1] for line in bank_sources(ENV, [0] * 7)} == {"0.0"}


def test_bank_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        bank_sources(ENV, [32, 0, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        bank_sources(ENV, [0] * 6)


def test_full_sweep_holds_every_state_and_the_late_codes():
    flat = [code for part in core_bench.FULL_PARTS for code in part]
    assert [code for code in flat if code in core_bench.SWEEP] == core_bench.SWEEP
    assert flat.count(None) == 1
    assert {code % 8 for code in core_bench.SWEEP} == set(range(8))
    assert {code // 8 for code in core_bench.SWEEP} == set(range(8))
    assert {29, 30, 31, 61, 62, 63} <= set(core_bench.SWEEP)


def test_every_set_follows_its_pair_with_one_more_hit():
    for parts in core_bench.HIT_SETS.values():
        for part in parts:
            if None in part:
                where = part.index(None)
                assert part[where - 1] is not None
                assert part[where + 1] == core_bench.LAST_CODE


def test_hit_set_from_the_environment():
    assert core_bench.hit_parts({}) is core_bench.SHORT_PARTS
    assert core_bench.hit_parts({"SECTICK_CORE_HITS": "full"}) is core_bench.FULL_PARTS
    with pytest.raises(ValueError):
        core_bench.hit_parts({"SECTICK_CORE_HITS": "fll"})


def test_logic_is_idle_before_the_first_hit():
    # two edges to see locked, two to blank, one to be idle
    first_edge_after_release = REF_DELAY + np.ceil((LOGIC_RELEASE - REF_DELAY) / PERIOD) * PERIOD
    idle_from = first_edge_after_release + 4 * PERIOD
    assert REF_DELAY + core_bench.FIRST_HIT_CYCLE * PERIOD >= idle_from
    first_hit = REF_DELAY + core_bench.FIRST_HIT_CYCLE * PERIOD
    assert core_bench.SETTLE_FROM <= first_hit
    assert core_bench.POWER_WINDOW[1] <= first_hit


# states, cycles and the flag

def test_ideal_states_known_answers():
    assert ideal_states(0) == [0] * 8
    assert ideal_states(11) == [1, 1, 1, 1, 1, 2, 2, 2]
    assert ideal_states(63) == [7] + [0] * 7


def test_chain_choice_follows_the_flag_delay():
    # copy 0 in tap 1's cell: flag expected 4 + FLAG_DELAY LSB after the rising edge
    assert pick_rise(0, 31) is True       # 35 LSB: far from the rising edge
    assert pick_rise(0, 8) is False       # 12 LSB: too near it
    assert pick_rise(40, 31) is False     # 5 * 8 + 4 + 31 = 75 = 11 LSB
    assert pick_rise(16, 12) is True      # 32 LSB


def test_true_cycle_counts_logic_edges_after_release():
    rises = REF_DELAY + np.arange(0, 30) * PERIOD + 120e-12
    assert rises[0] < LOGIC_RELEASE < rises[1]
    assert true_cycle(rises, 8) == 8
    assert true_cycle(rises, 13) == 13
    assert true_cycle(rises[:5], 13) == 4


def test_flag_margin_uses_the_chain_picked():
    rises = np.array([1e-9, 5e-9, 9e-9])
    falls = rises + 2e-9
    assert flag_margin(5.25e-9, rises, falls, rising_chain=True) == pytest.approx(0.25e-9)
    assert flag_margin(5.25e-9, rises, falls, rising_chain=False) == pytest.approx(1.75e-9)
    assert flag_margin(6.5e-9, rises, falls, rising_chain=False) == pytest.approx(0.5e-9)
    with pytest.raises(ValueError):
        flag_margin(5e-9, np.array([]), falls, rising_chain=True)


def test_flag_delay_read_from_the_logic_source(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("module m #(\n    parameter int FLAG_DELAY = 31\n) ();\nendmodule\n")
    assert flag_delay_setting(source) == 31
    source.write_text("module m #(parameter int DELAY = 31) ();\nendmodule\n")
    with pytest.raises(ValueError):
        flag_delay_setting(source)
    with pytest.raises(FileNotFoundError):
        flag_delay_setting(tmp_path / "missing.sv")


# the replayed edges

def test_replay_puts_the_edge_mid_rail_at_its_time():
    time = np.linspace(0, 10e-9, 2001)
    value = np.where((time % 4e-9) > 2e-9, 1.8, 0.0)
    value = np.convolve(value, np.ones(21) / 21, mode="same")
    lines = replay_source("vtap", "tap_src", time, value, 1.8)
    assert lines[0] == "vtap tap_src 0 pwl("
    points = np.array([[float(x) for x in line[2:].split()] for line in lines[1:-1]])
    assert np.all(np.diff(points[:, 0]) > 0)
    crossing = np.interp(0.9, points[:, 1][5:-5], points[:, 0][5:-5])
    assert crossing == pytest.approx(latch.REPLAY_AT, abs=10e-12)
    assert lines[-1].endswith(")")


def test_replay_fails_without_an_edge():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(latch.spice.SimulationError):
        replay_source("vtap", "tap_src", time, np.zeros_like(time), 1.8)


# tap timing in the idle run

def square(time, delay, vdd=1.8, edge=50e-12):
    phase = (time - delay) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_tap_phases_known_answer():
    time = np.arange(0, 40e-9, 5e-12)
    wave = {"v(ref_in)": square(time, REF_DELAY - 25e-12), "v(ref_out)": square(time, REF_DELAY + 100e-12)}
    delays = [1.3e-9 + 0.5e-9 * k for k in range(8)]
    for k, delay in enumerate(delays):
        wave[f"v(xcore.tap{k + 1})"] = square(time, REF_DELAY + delay - 25e-12)
    phases, clock = core_bench.tap_phases(time, wave, 1.8, 12e-9)
    assert phases[0] == pytest.approx(1.3e-9, abs=2e-12)
    assert phases[7] == pytest.approx((1.3e-9 + 3.5e-9) % PERIOD, abs=2e-12)
    assert clock == pytest.approx(125e-12, abs=2e-12)


def test_tap_phases_fail_on_a_dead_tap():
    time = np.arange(0, 40e-9, 5e-12)
    wave = {"v(ref_in)": square(time, REF_DELAY), "v(ref_out)": square(time, REF_DELAY)}
    for k in range(8):
        wave[f"v(xcore.tap{k + 1})"] = np.zeros_like(time)
    with pytest.raises(core_bench.spice.SimulationError):
        core_bench.tap_phases(time, wave, 1.8, 12e-9)
