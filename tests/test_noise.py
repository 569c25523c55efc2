import math

import numpy as np
import pytest

from sectick import noise, waves

FREQUENCY = np.geomspace(1e6, 1e11, 101)


def test_flat_density_integrates_to_its_band():
    density = np.full_like(FREQUENCY, 1e-8)
    assert noise.integrated(FREQUENCY, density, 1e6, 1e8) == pytest.approx(
        1e-8 * math.sqrt(1e8 - 1e6), rel=1e-3)


def test_twice_the_density_is_twice_the_noise():
    density = 1e-8 * np.sqrt(1e7 / FREQUENCY) + 1e-9
    once = noise.integrated(FREQUENCY, density, 1e6, 1e9)
    assert noise.integrated(FREQUENCY, 2 * density, 1e6, 1e9) == pytest.approx(2 * once)


def test_flicker_density_integrates_to_its_log_band():
    # 1/f power: each decade holds the same noise
    density = 1e-5 / np.sqrt(FREQUENCY)
    expected = 1e-5 * math.sqrt(math.log(1e9 / 1e6))
    assert noise.integrated(FREQUENCY, density, 1e6, 1e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e5, 1e8), (1e6, 1e12), (1e8, 1e7)])
def test_band_outside_the_spectrum_fails(low, high):
    with pytest.raises(ValueError):
        noise.integrated(FREQUENCY, np.ones_like(FREQUENCY), low, high)


def test_spectrum_read_back(tmp_path):
    path = tmp_path / "copy_noise.txt"
    path.write_text("".join(f" {f:.8e}  {1e-8:.8e} \n" for f in FREQUENCY))
    frequency, density = noise.read_spectrum(path)
    assert frequency[0] == pytest.approx(1e6)
    assert density[-1] == pytest.approx(1e-8)


@pytest.mark.parametrize("text", ["", "1e6 1e-8\n", "1e6 1e-8\nfoo bar\n", "1e7 1e-8\n1e6 1e-8\n",
                                  "1e6 1e-8 3\n1e7 1e-8 3\n"])
def test_garbled_or_short_spectrum_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "none.txt")


def test_edge_jitter_is_noise_over_slope():
    # 1 mV on an edge of 1.44 V in 800 ps is 0.56 ps
    assert noise.edge_jitter(1e-3, 1.44 / 800e-12) == pytest.approx(0.5556e-12, rel=1e-3)
    assert noise.edge_jitter(2e-3, 1.44 / 800e-12) == pytest.approx(1.1111e-12, rel=1e-3)


def test_edge_jitter_refuses_a_falling_or_flat_edge():
    with pytest.raises(ValueError):
        noise.edge_jitter(1e-3, -1e9)
    with pytest.raises(ValueError):
        noise.edge_jitter(1e-3, 0.0)


def test_band_of_an_edge():
    assert noise.edge_band(500e-12) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        noise.edge_band(0.0)


def test_decision_jitter_adds_the_paths_in_quadrature():
    assert noise.decision_jitter(3e-12, 4e-12, 0.0) == pytest.approx(5e-12)
    # one cell counts sqrt(4.5) times, the rms over taps 1 to 8 of sqrt(k)
    assert noise.decision_jitter(0.0, 0.0, 1e-12) == pytest.approx(math.sqrt(4.5) * 1e-12)


def test_rise_time_and_slope_of_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    value = np.clip((time - 1e-9) / 1e-9, 0, 1) * 1.8
    rise, slope = waves.rise_time(time, value, 0.18, 1.62)
    assert rise == pytest.approx(0.8e-9, rel=1e-3)
    assert slope == pytest.approx(1.8e9, rel=1e-3)


def test_rise_time_skips_edges_before_a_time():
    time = np.linspace(0, 10e-9, 10001)
    fast = np.clip((time - 1e-9) / 0.1e-9, 0, 1)
    slow = np.clip((time - 5e-9) / 1e-9, 0, 1)
    value = 1.8 * np.where(time < 3e-9, fast * (time < 2e-9), slow)
    rise, _ = waves.rise_time(time, value, 0.18, 1.62, after=3e-9)
    assert rise == pytest.approx(0.8e-9, rel=1e-2)


def test_rise_time_fails_without_a_rise():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        waves.rise_time(time, np.zeros_like(time), 0.18, 1.62)
