"""Linearity of the interpolator: bin widths, DNL, INL, conversion error and hit-count sizing."""

import math
from dataclasses import dataclass

import numpy as np

PERIOD_PS = 4000.0
TAPS = 8
COPIES = 8
CODES = TAPS * COPIES
LSB_PS = PERIOD_PS / CODES


def _counts(values, length, what):
    counts = np.asarray(values, dtype=float)
    if counts.shape != (length,):
        raise ValueError(f"need {length} {what}, got shape {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError(f"{what} must be finite and not negative")
    if counts.sum() <= 0:
        raise ValueError(f"{what} hold no hits")
    return counts


def _codes(values):
    codes = np.asarray(values)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("need a non-empty list of codes")
    as_float = codes.astype(float)
    if not np.all(np.isfinite(as_float)) or np.any(as_float != np.round(as_float)):
        raise ValueError("codes must be whole numbers")
    codes = as_float.astype(int)
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"codes must lie in 0..{CODES - 1}")
    return codes


def _phases(values, length):
    phases = np.asarray(values, dtype=float)
    if phases.shape != (length,):
        raise ValueError(f"need {length} phases, got shape {phases.shape}")
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases must be finite")
    return phases


def peak(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values.flat[np.argmax(np.abs(values))])


def fold(counts):
    """Eight fine-bin counts from a 64-code histogram: code 8 K + f adds to fine bin f."""
    counts = _counts(counts, CODES, "code counts")
    return counts.reshape(TAPS, COPIES).sum(axis=0)


def fine_widths(folded):
    """Mean width in LSB of each fine bin 0..7, from a histogram folded over the eight cells.

    With hits spread evenly over the period, fine bin f collects 8 * counts[f] / N of one
    LSB on average over the cells, so an ideal line reads 1.0 for every bin.
    """
    counts = _counts(folded, COPIES, "folded counts")
    return COPIES * counts / counts.sum()


@dataclass(frozen=True)
class Density:
    """Bin widths, DNL and INL of the 64 codes, all in LSB."""

    widths: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray


def _density(widths):
    dnl = widths - 1.0
    inl = np.cumsum(dnl)
    return Density(widths=widths, dnl=dnl, inl=inl)


def code_density(counts):
    """Widths, DNL and INL from a 64-bin code density histogram.

    inl[k] is the error of the upper edge of code k, in LSB, taken from the cumulated DNL
    with the lower edge of code 0 as the origin (end-point convention). The 64 codes fill
    one reference period, so the upper edge of code 63 is that same origin and inl[63] = 0.
    """
    counts = _counts(counts, CODES, "code counts")
    return _density(CODES * counts / counts.sum())


def hit_density(codes, least=16 * CODES):
    """Widths, DNL and INL (as code_density) from the codes of hits at random phases.

    This is the calibration's own view of the bins. A code's width is only as good as its count,
    so fewer than `least` hits are refused.
    """
    codes = _codes(codes)
    if codes.size < least:
        raise ValueError(f"{codes.size} hits are too few for a code density of {CODES} codes")
    return code_density(np.bincount(codes, minlength=CODES))


def sweep_density(phases_ps, codes, period_ps=PERIOD_PS):
    """Widths, DNL and INL (as code_density) from a sweep of hit phases and their codes.

    Phases are folded into one period and each sample stands for the phase span half-way
    to its neighbours, so an uneven sweep is weighted right. A gap wider than half an LSB
    leaves the widths unknown and is refused.
    """
    codes = _codes(codes)
    phases = _phases(phases_ps, codes.size) % period_ps
    if codes.size < CODES:
        raise ValueError(f"a sweep of {codes.size} points can't show {CODES} codes")

    order = np.argsort(phases, kind="stable")
    phases = phases[order]
    codes = codes[order]
    gaps = np.diff(np.append(phases, phases[0] + period_ps))
    if gaps.max() > LSB_PS / 2:
        raise ValueError(f"the sweep leaves a gap of {gaps.max():.1f} ps")

    share = 0.5 * (gaps + np.roll(gaps, 1))
    widths = np.bincount(codes, weights=share, minlength=CODES) / (period_ps / CODES)
    return _density(widths)


def rms_error(phases_ps, codes, period_ps=PERIOD_PS):
    """Rms conversion error in LSB of a linear sweep, quantisation included.

    Each hit's phase is compared with the centre of its code's ideal bin, (code + 0.5) LSB,
    after one common offset fitted over the sweep. Errors are wrapped onto the 64-code
    circle, so a sweep that crosses from code 63 to code 0 reads right. An ideal converter
    gives 1/sqrt(12) = 0.289 LSB.
    """
    codes = _codes(codes)
    phases = _phases(phases_ps, codes.size)
    if codes.size < 2:
        raise ValueError("need at least two points")
    lsb = period_ps / CODES

    def wrap(error):
        return (error + period_ps / 2) % period_ps - period_ps / 2

    error = wrap(phases - (codes + 0.5) * lsb)

    # offset: the circular mean first, so the fit never straddles the wrap, then the plain mean
    angle = np.angle(np.mean(np.exp(2j * np.pi * error / period_ps)))
    offset = angle * period_ps / (2 * np.pi)
    for _ in range(2):
        offset += np.mean(wrap(error - offset))
    residual = wrap(error - offset)
    return float(np.sqrt(np.mean(residual**2)) / lsb)


def tap_inl(arrivals_ps, spacing_ps=LSB_PS):
    """INL in LSB of each of the eight copy arrivals against an ideal 62.5 ps spacing.

    The copies' common delay is of no consequence to the bins, so one offset is fitted (the
    mean), and the slope is held at the ideal spacing because the DLL fixes the bin.
    """
    arrivals = _phases(arrivals_ps, COPIES)
    deviation = arrivals - spacing_ps * np.arange(COPIES)
    return (deviation - deviation.mean()) / spacing_ps


def hits_needed(z=2.576, beta=0.1, bins=TAPS):
    """Hits a pass must collect so that every bin width is within beta (relative) at z sigma.

    N = (z/beta)^2 (M - 1), rounded to the nearest hit: 4645.04 gives 4645 for the defaults,
    against the 8192 of a pass.
    """
    for name, value in (("z", z), ("beta", beta)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    if isinstance(bins, bool) or int(bins) != bins or bins < 2:
        raise ValueError(f"bins must be a whole number of at least 2, got {bins!r}")
    return round((z / beta) ** 2 * (bins - 1))


def width_tolerance(hits, z=2.576, bins=TAPS):
    """Relative bin width error at z sigma after a pass of this many hits (inverse of hits_needed)."""
    if isinstance(hits, bool) or int(hits) != hits or hits < 1:
        raise ValueError(f"hits must be a positive whole number, got {hits!r}")
    if not math.isfinite(z) or z <= 0:
        raise ValueError(f"z must be positive, got {z!r}")
    if isinstance(bins, bool) or int(bins) != bins or bins < 2:
        raise ValueError(f"bins must be a whole number of at least 2, got {bins!r}")
    return z * math.sqrt((bins - 1) / hits)


def read_sweep(path):
    """Phases (ps) and codes of a sweep file: `phase_ps code` a line, `#` lines skipped."""
    phases = []
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                phase = float(fields[0])
                code = int(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not `phase_ps code`: {text!r}") from None
            if not math.isfinite(phase) or not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: out of range: {text!r}")
            phases.append(phase)
            codes.append(code)
    if not codes:
        raise ValueError(f"{path}: no sweep points")
    return np.array(phases), np.array(codes)


def sweep_caption(path):
    """The first comment line of a sweep file, which says where the sweep came from."""
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                return line.lstrip("#").strip()
    return ""
