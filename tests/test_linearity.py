import math
from pathlib import Path

import numpy as np
import pytest

from sectick.linearity import (
    hit_density,
    CODES, LSB_PS, PERIOD_PS, TAPS, code_density, fine_widths, fold, hits_needed, peak,
    read_sweep, rms_error, sweep_caption, sweep_density, tap_inl, width_tolerance,
)

CASES = Path(__file__).parent / "cases"
TEST_SWEEP = CASES / "model_sweep_test_inl.txt"


def ideal_sweep(offset_ps=0.0, step_ps=1.0, first_ps=0.25):
    phases = first_ps + step_ps * np.arange(int(PERIOD_PS / step_ps))
    codes = np.floor(((phases - offset_ps) % PERIOD_PS) / LSB_PS).astype(int)
    return phases, codes


def edge_error(code):
    """Edge errors of the test sweep in tests/cases, as its header gives them."""
    code %= CODES
    return 0.25 * math.sin(2 * math.pi * code / CODES) + (0.15 if code % 8 == 4 else 0.0)


# peak

def test_peak_keeps_the_sign_in_either_order():
    assert peak([0.3, -0.5]) == -0.5
    assert peak([-0.5, 0.3]) == -0.5
    assert peak([0.5, -0.3]) == 0.5
    assert peak([-0.3, 0.5]) == 0.5


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_peak_refuses_bad_input(values):
    with pytest.raises(ValueError):
        peak(values)


# folded histogram

def test_fine_widths_of_an_even_histogram():
    assert fine_widths([1024] * 8) == pytest.approx([1.0] * 8)


def test_fine_widths_of_a_wide_and_an_empty_bin():
    widths = fine_widths([2048, 1024, 1024, 1024, 1024, 1024, 1024, 0])
    assert widths == pytest.approx([2.0, 1, 1, 1, 1, 1, 1, 0.0])
    widths = fine_widths([0, 1024, 1024, 1024, 1024, 1024, 1024, 2048])
    assert widths == pytest.approx([0.0, 1, 1, 1, 1, 1, 1, 2.0])


def test_fold_sums_each_fine_bin_over_the_cells():
    counts = np.zeros(CODES)
    counts[8 * 3 + 2] = 5  # cell 3, fine bin 2
    counts[8 * 7 + 2] = 1
    counts[8 * 0 + 6] = 7
    assert fold(counts) == pytest.approx([0, 0, 6, 0, 0, 0, 7, 0])


def test_fold_then_widths_of_a_short_line():
    # every copy spacing 0.75 LSB leaves fine bin 0 at 8 - 7 * 0.75 = 2.75 LSB in each cell
    widths = [2.75] + [0.75] * 7
    counts = np.tile(np.array(widths) * 100, TAPS)
    assert fine_widths(fold(counts)) == pytest.approx(widths)


@pytest.mark.parametrize("counts", [[1] * 63, [1] * 65, [1] * 63 + [float("nan")], [0] * 64])
def test_fold_refuses_bad_histograms(counts):
    with pytest.raises(ValueError):
        fold(counts)


@pytest.mark.parametrize("counts", [
    [1024] * 7, [1024] * 9, [], [1024] * 7 + [float("nan")], [1024] * 7 + [-1], [0] * 8,
])
def test_fine_widths_refuse_bad_histograms(counts):
    with pytest.raises(ValueError):
        fine_widths(counts)


# code density

def test_even_density_is_linear():
    result = code_density([128] * CODES)
    assert result.widths == pytest.approx(np.ones(CODES))
    assert np.abs(result.dnl).max() < 1e-12
    assert np.abs(result.inl).max() < 1e-12


def test_one_wide_code_raises_the_inl_of_its_edge():
    counts = [128] * CODES
    counts[10] = 256
    counts[11] = 0
    result = code_density(counts)
    assert result.dnl[10] == pytest.approx(1.0)
    assert result.dnl[11] == pytest.approx(-1.0)
    assert result.inl[10] == pytest.approx(1.0)
    assert np.abs(np.delete(result.inl, 10)).max() < 1e-12


def test_the_other_order_lowers_it():
    counts = [128] * CODES
    counts[10] = 0
    counts[11] = 256
    result = code_density(counts)
    assert result.inl[10] == pytest.approx(-1.0)
    assert peak(result.dnl) == pytest.approx(-1.0)


def test_density_ignores_the_scale_of_the_counts():
    counts = np.arange(1, CODES + 1)
    assert code_density(counts).inl == pytest.approx(code_density(3 * counts).inl)


@pytest.mark.parametrize("counts", [[128] * 63, [128] * 65, [], [128] * 63 + [float("nan")], [0] * 64])
def test_code_density_refuses_bad_histograms(counts):
    with pytest.raises(ValueError):
        code_density(counts)


# sweep density

def test_ideal_sweep_has_unit_widths():
    phases, codes = ideal_sweep(offset_ps=1012.3)
    result = sweep_density(phases, codes)
    assert result.widths == pytest.approx(np.ones(CODES), abs=0.02)
    assert np.abs(result.inl).max() < 0.02


def test_sweep_and_histogram_agree():
    phases, codes = ideal_sweep(step_ps=0.5)
    codes = np.where(codes == 5, 6, codes)  # code 5 never appears, code 6 is twice as wide
    result = sweep_density(phases, codes)
    counts = np.bincount(codes, minlength=CODES)
    assert result.widths == pytest.approx(code_density(counts).widths, abs=0.02)
    assert result.widths[6] == pytest.approx(2.0, abs=0.02)
    assert result.inl[5] == pytest.approx(-1.0, abs=0.02)


def test_uneven_sweep_is_weighted_by_its_steps():
    # the same ideal converter swept at 1 ps in one half and 0.25 ps in the other
    coarse = 0.5 + np.arange(2000.0)
    fine = 2000.125 + 0.25 * np.arange(8000)
    phases = np.concatenate([coarse, fine])
    codes = np.floor(phases / LSB_PS).astype(int)
    result = sweep_density(phases, codes)
    assert result.widths == pytest.approx(np.ones(CODES), abs=0.02)


def test_test_sweep_gives_its_known_inl():
    phases, codes = read_sweep(TEST_SWEEP)
    result = sweep_density(phases, codes)

    # code 0 starts at the sweep's origin and edge 0 has no error, so inl[k] is edge k+1's error
    expected_inl = np.array([edge_error(k + 1) for k in range(CODES)])
    expected_dnl = np.array([edge_error(k + 1) - edge_error(k) for k in range(CODES)])
    assert result.inl == pytest.approx(expected_inl, abs=0.03)
    assert result.dnl == pytest.approx(expected_dnl, abs=0.04)
    assert peak(result.inl) == pytest.approx(0.381, abs=0.03)
    assert peak(result.dnl) == pytest.approx(-0.172, abs=0.04)


@pytest.mark.parametrize("change", ["short", "nan", "code", "fraction", "gap", "empty"])
def test_sweep_density_refuses_bad_sweeps(change):
    phases, codes = ideal_sweep()
    phases = phases.copy()
    codes = codes.copy()
    if change == "short":
        codes = codes[:-1]
    elif change == "nan":
        phases[100] = float("nan")
    elif change == "code":
        codes[100] = CODES
    elif change == "fraction":
        codes = codes + 0.5
    elif change == "gap":
        keep = (phases < 1000) | (phases > 1040)
        phases, codes = phases[keep], codes[keep]
    else:
        phases, codes = [], []
    with pytest.raises(ValueError):
        sweep_density(phases, codes)


# rms conversion error

def test_ideal_converter_is_quantisation_alone():
    phases, codes = ideal_sweep(step_ps=0.25)
    assert rms_error(phases, codes) == pytest.approx(1 / math.sqrt(12), abs=0.002)


def test_offset_and_wrap_do_not_count():
    for offset in (437.0, 3990.0, -31.25):
        phases, codes = ideal_sweep(offset_ps=offset, step_ps=0.25)
        assert rms_error(phases, codes) == pytest.approx(1 / math.sqrt(12), abs=0.002)


def test_doubled_bins_double_the_error():
    phases, codes = ideal_sweep(step_ps=0.25)
    codes = codes - codes % 2
    assert rms_error(phases, codes) == pytest.approx(2 / math.sqrt(12), abs=0.002)


def test_a_late_code_half_raises_the_error():
    # the upper half of the period reads 8 codes late: errors of 0 and 8 LSB about a fitted
    # offset of 4 LSB give sqrt(16 + 1/12)
    phases, codes = ideal_sweep(step_ps=0.25)
    codes = np.where(codes >= 32, (codes + 8) % CODES, codes)
    assert rms_error(phases, codes) == pytest.approx(math.sqrt(16 + 1 / 12), abs=0.01)


def test_test_sweep_error_is_above_quantisation():
    phases, codes = read_sweep(TEST_SWEEP)
    value = rms_error(phases, codes)
    assert 1 / math.sqrt(12) + 0.02 < value < 0.40


@pytest.mark.parametrize("change", ["short", "nan", "code", "one", "empty"])
def test_rms_error_refuses_bad_sweeps(change):
    phases, codes = ideal_sweep()
    if change == "short":
        phases = phases[:-1]
    elif change == "nan":
        phases = phases.copy()
        phases[7] = float("inf")
    elif change == "code":
        codes = codes - 1
    elif change == "one":
        phases, codes = phases[:1], codes[:1]
    else:
        phases, codes = [], []
    with pytest.raises(ValueError):
        rms_error(phases, codes)


# tap INL

def test_ideal_taps_have_no_inl():
    arrivals = 380.0 + 62.5 * np.arange(8)
    assert np.abs(tap_inl(arrivals)).max() < 1e-12


def test_long_spacing_tilts_the_taps_upward():
    # 70 ps spacing: 7.5 ps a tap too long, about a fitted offset of 26.25 ps
    inl = tap_inl(380.0 + 70.0 * np.arange(8))
    assert inl[0] == pytest.approx(-26.25 / 62.5)
    assert inl[7] == pytest.approx(26.25 / 62.5)
    assert peak(inl) == pytest.approx(-0.42)


def test_one_late_copy():
    arrivals = 380.0 + 62.5 * np.arange(8)
    arrivals[3] += 40.0
    inl = tap_inl(arrivals)
    assert inl[3] == pytest.approx((40.0 - 5.0) / 62.5)
    assert inl[0] == pytest.approx(-5.0 / 62.5)


@pytest.mark.parametrize("arrivals", [[0.0] * 7, [0.0] * 9, [], [0.0] * 7 + [float("nan")]])
def test_tap_inl_refuses_bad_arrivals(arrivals):
    with pytest.raises(ValueError):
        tap_inl(arrivals)


# hit-count sizing

def test_hits_needed_for_a_pass():
    assert hits_needed() == 4645
    assert hits_needed(z=2.576, beta=0.1, bins=8) <= 8192


def test_hits_needed_scales_right():
    assert hits_needed(beta=0.05) == 18580
    assert hits_needed(bins=2) == 664
    assert hits_needed(z=1.0, beta=0.1, bins=8) == 700


def test_a_pass_of_8192_hits_is_within_the_tolerance():
    assert width_tolerance(8192) == pytest.approx(0.0753, abs=0.0005)
    assert width_tolerance(4645) == pytest.approx(0.1, abs=0.0005)


@pytest.mark.parametrize("arguments", [
    {"z": 0}, {"beta": 0}, {"beta": -0.1}, {"bins": 1}, {"bins": 7.5}, {"z": float("nan")},
])
def test_hits_needed_refuses_bad_arguments(arguments):
    with pytest.raises(ValueError):
        hits_needed(**arguments)


@pytest.mark.parametrize("hits", [0, -5, 10.5, True])
def test_width_tolerance_refuses_bad_counts(hits):
    with pytest.raises(ValueError):
        width_tolerance(hits)


# sweep files

def test_read_sweep_of_the_test_case():
    phases, codes = read_sweep(TEST_SWEEP)
    assert len(phases) == len(codes) == 4000
    assert phases[0] == 0.25 and codes[0] == 48
    assert sweep_caption(TEST_SWEEP).startswith("ideal converter")


@pytest.mark.parametrize("text", [
    "", "# nothing but a comment\n", "10.0 3\n11.0\n", "10.0 3\n11.0 three\n", "10.0 64\n",
    "nan 3\n", "10.0 3 4\n",
])
def test_read_sweep_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_hit_density_of_even_random_hits_is_flat():
    codes = np.repeat(np.arange(CODES), 20)
    density = hit_density(codes)
    assert np.allclose(density.widths, 1.0)
    assert np.allclose(density.dnl, 0.0)


def test_hit_density_sees_a_wide_and_a_narrow_code():
    # code 10 gets half as many hits again, code 11 half as few, the rest even
    counts = np.full(CODES, 100)
    counts[10], counts[11] = 150, 50
    codes = np.repeat(np.arange(CODES), counts)
    density = hit_density(codes)
    assert density.dnl[10] == pytest.approx(0.5)
    assert density.dnl[11] == pytest.approx(-0.5)
    assert density.inl[10] == pytest.approx(0.5)
    assert density.inl[11] == pytest.approx(0.0)


@pytest.mark.parametrize("codes", [[], [3] * 100, list(range(CODES)) * 20 + [64], ["a"] * 2000])
def test_hit_density_refuses_too_few_or_garbled_hits(codes):
    with pytest.raises(ValueError):
        hit_density(codes)
