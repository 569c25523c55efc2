import pytest

from sectick import core_bench
from sectick.core_bench import LSB, PAIR_GAP, PERIOD, REF_DELAY, bank_nodes, hit_schedule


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
    nodes = bank_nodes(0b00101).split()
    assert len(nodes) == 7 * core_bench.BANK_BITS
    assert nodes[:5] == ["vpwr", "0", "vpwr", "0", "0"]
    assert nodes[30:] == nodes[:5]
    assert set(bank_nodes(0).split()) == {"0"}


def test_parts_hold_the_whole_sweep_and_one_pair():
    flat = [code for part in core_bench.PARTS for code in part]
    assert [code for code in flat if code in core_bench.SWEEP][:16] == core_bench.SWEEP
    assert flat.count(None) == 1
    fine = {code % 8 for code in core_bench.SWEEP}
    coarse = {code // 8 for code in core_bench.SWEEP}
    assert fine == coarse == set(range(8))
