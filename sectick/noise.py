"""Jitter of one latch decision, estimated from .noise of the stages that make a bin edge.

ngspice has no periodic noise, so this is an estimate: each stage's input-referred noise at its
switching point, integrated over the band of the edge it receives, over that edge's slope.
"""

import math

import numpy as np

# Slower noise than this moves every edge of a hit alike and is left to the DLL and the wander.
LOW_HZ = 1e6

# A tap's jitter gathers over the cells before it, so the cells count sqrt(k) at tap k; the
# model takes one figure for every tap, the rms over the eight.
CELLS_RMS = math.sqrt(np.mean(np.arange(1, 9)))


def read_spectrum(path):
    """Frequencies (Hz) and noise densities (V/sqrt(Hz)) of a two-column wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: not a noise spectrum ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: need two columns and two rows, got {table.shape}")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: frequencies must rise and densities be finite and positive")
    return frequency, density


def integrated(frequency, density, low, high):
    """Rms noise (V) of a density between two frequencies, trapezoids on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:.3g} to {high:.3g} Hz is outside the spectrum "
                         f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    grid = np.geomspace(low, high, 400)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


def edge_band(rise_seconds):
    """Upper edge of the noise band that a rise of this 10-90 time passes, Hz."""
    if not rise_seconds > 0:
        raise ValueError(f"rise time {rise_seconds!r} s")
    return 1.0 / (2.0 * rise_seconds)


def edge_jitter(noise_volts, slope_volts_per_second):
    """Timing error (s) that a voltage noise makes on an edge of this slope."""
    if not slope_volts_per_second > 0:
        raise ValueError(f"slope {slope_volts_per_second!r} V/s: need a rising edge")
    if noise_volts < 0:
        raise ValueError(f"noise {noise_volts!r} V")
    return noise_volts / slope_volts_per_second


def decision_jitter(copy, tap, cell):
    """One decision's jitter (s) from the copy path, the DLL tap buffer and one DLL cell."""
    return math.sqrt(copy ** 2 + tap ** 2 + (CELLS_RMS * cell) ** 2)
