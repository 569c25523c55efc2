"""Code arithmetic of the interpolator: codes expected from measured timing, and code errors."""

from dataclasses import dataclass

PERIOD_PS = 4000.0
TAPS = 8
COPIES = 8
CODES = TAPS * COPIES
LSB_PS = PERIOD_PS / CODES


def _check_code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise ValueError(f"not a code: {value!r}")
    return value


def wrap(delta, modulo=CODES):
    """Signed distance between two codes on the circle, in [-modulo/2, modulo/2)."""
    return (delta + modulo // 2) % modulo - modulo // 2


def leading_tap(time_ps, tap_rise_ps, period_ps=PERIOD_PS):
    """Index of the tap whose rising edge came last at or before time_ps."""
    if len(tap_rise_ps) != TAPS:
        raise ValueError(f"need {TAPS} tap edges, got {len(tap_rise_ps)}")
    ages = [(time_ps - rise) % period_ps for rise in tap_rise_ps]
    return min(range(TAPS), key=ages.__getitem__)


def code_from_states(states):
    """8 * K0 + f, where f counts the copies 1..7 whose state differs from copy 0's."""
    if len(states) != COPIES:
        raise ValueError(f"need {COPIES} copy states, got {len(states)}")
    first = states[0]
    return TAPS * first + sum(1 for state in states[1:] if state != first)


def copy_states(copy0_ps, tap_rise_ps, copy_offset_ps, period_ps=PERIOD_PS):
    """Coarse state of each copy, for copy 0 arriving at copy0_ps."""
    if len(copy_offset_ps) != COPIES:
        raise ValueError(f"need {COPIES} copy offsets, got {len(copy_offset_ps)}")
    return [leading_tap(copy0_ps + offset, tap_rise_ps, period_ps) for offset in copy_offset_ps]


def predicted_code(copy0_ps, tap_rise_ps, copy_offset_ps, period_ps=PERIOD_PS):
    return code_from_states(copy_states(copy0_ps, tap_rise_ps, copy_offset_ps, period_ps))


def bin_centres(tap_rise_ps, copy_offset_ps, period_ps=PERIOD_PS, step_ps=0.25):
    """Copy-0 arrival time at the middle of each code's widest interval, over one period.

    Returns {code: (centre_ps, width_ps)} with centre_ps in [0, period_ps).
    """
    count = int(round(period_ps / step_ps))
    codes = [predicted_code(i * step_ps, tap_rise_ps, copy_offset_ps, period_ps) for i in range(count)]

    # rotate so the scan starts on a code boundary
    start = next((i for i in range(count) if codes[i] != codes[i - 1]), None)
    if start is None:
        raise ValueError("the taps and copies give a single code")
    order = [(start + n) % count for n in range(count)]

    best = {}
    first = 0
    for n in range(1, count + 1):
        if n == count or codes[order[n]] != codes[order[first]]:
            code = codes[order[first]]
            width = (n - first) * step_ps
            centre = ((start + (first + n - 1) / 2.0) * step_ps) % period_ps
            if code not in best or width > best[code][1]:
                best[code] = (centre, width)
            first = n
    return best


def state_from_bits(bits):
    """Leading tap of one copy's eight latch bits, or None where they are no clean cyclic run."""
    if len(bits) != TAPS or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"not {TAPS} latch bits: {bits!r}")
    ends = [k for k in range(TAPS) if bits[k] == 1 and bits[(k + 1) % TAPS] == 0]
    return ends[0] if len(ends) == 1 else None


@dataclass
class CodeError:
    worst_lsb: int
    offset: int
    errors: list


def code_error(expected, measured):
    """Largest code error after fitting the one constant offset.

    errors[i] is measured[i] - expected[i] - offset on the code circle. Among offsets with the
    same worst error the smallest in magnitude is taken, so a clean run reports offset 0.
    """
    if not expected or len(expected) != len(measured):
        raise ValueError(f"{len(expected)} expected codes against {len(measured)} measured")
    raw = [wrap(_check_code(m) - _check_code(e)) for e, m in zip(expected, measured)]
    best = None
    for offset in sorted(range(-CODES // 2, CODES // 2), key=abs):
        worst = max(abs(wrap(error - offset)) for error in raw)
        if best is None or worst < best[0]:
            best = (worst, offset)
    worst, offset = best
    return CodeError(worst, offset, [wrap(error - offset) for error in raw])
