"""Whole-circuit bench: trims every tap, locks the DLL, then converts runs of hits.

signoff runs this once for each corner. The decks are the plain files benches/core_*.sp; each
run gets a copy of its deck and a generated include with that run's numbers. It prints
code_error_lsb, power_mw and the checks of the hit path, and writes hits.txt beside its runs.
"""

import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sectick import circuit, codes, latch, line, model_bench, spice, waves
from sectick.circuit import LOGIC_RELEASE, REF_DELAY, bank_sources, tap_phases

ROOT = Path(__file__).resolve().parent.parent
LOGIC = circuit.LOGIC
LOGIC_SOURCE = ROOT / "rtl" / "sectick_logic.sv"

PERIOD = circuit.PERIOD
LSB = circuit.LSB
BANK_BITS = 5
TAPS = circuit.TAPS
COPIES = circuit.COPIES
LATCHES = [f"q{j}{k}" for j in range(8) for k in range(8)]

# From the lock run's state the whole circuit's taps take about five cycles to settle (tap 8
# moved 60 ps at tt), so the hits start at cycle 9.
FIRST_HIT_CYCLE = 9
HIT_SPACING = 5          # cycles; the readout's dead time is 4
PAIR_CODE = 20           # first hit of the full sweep's pair
PAIR_GAP = 5e-9          # the pair's second hit, inside the dead time
LAST_CODE = 43           # one more hit after the pair, to show the gate re-armed

# Power is taken over the settled idle cycles before the first hit, and the taps while the hits
# come.
SETTLE_FROM = REF_DELAY + FIRST_HIT_CYCLE * PERIOD
POWER_WINDOW = (REF_DELAY + 6.5 * PERIOD, REF_DELAY + 8.5 * PERIOD)

# A whole-circuit run on the extracted line costs about 9 CPU seconds a nanosecond at tt and 16
# at ff, so CI converts a short set at each corner: the latest codes of both halves of the
# cycle, where the flag comes last and a wrong chain choice shows, with the second of them
# opening the pair, and one hit after the pair. The full sweep puts every copy-0 state (K0) and
# every fine count (f) in at least once, with codes 29 to 31 and 61 to 63; `make sweep` runs it
# (SECTICK_CORE_HITS=full) and its results are kept in the docs.
SHORT_PARTS = [[31, 63, None, LAST_CODE]]
SWEEP = [0, 9, 18, 29, 30, 31, 35, 44, 53, 61, 62, 63]
FULL_PARTS = [SWEEP[:6] + [PAIR_CODE, None, LAST_CODE], SWEEP[6:]]
HIT_SETS = {"short": SHORT_PARTS, "full": FULL_PARTS}

# Each whole-circuit run holds about 2 GB, so two run at once at most.
RUNS_AT_ONCE = 2

# A report comes about eight and a half to ten and a half cycles after its hit, later than the
# next hit, so each hit takes the first report after it that no earlier hit took, within twelve
# and a half cycles (the next hit's report comes after that). A run ends eleven and a half cycles
# after its last hit.
REPORT_WITHIN = 12.5 * PERIOD
RUN_TAIL = 11.5 * PERIOD

# a copy this close to a tap's decision point may go either way
APERTURE = 20e-12

def hit_parts(environ=os.environ):
    """The runs of hits for this call: the short CI set unless SECTICK_CORE_HITS says full."""
    name = environ.get("SECTICK_CORE_HITS", "short")
    if name not in HIT_SETS:
        raise ValueError(f"SECTICK_CORE_HITS={name!r}: not one of {', '.join(HIT_SETS)}")
    return HIT_SETS[name]


def flag_delay_setting(source=LOGIC_SOURCE):
    """The FLAG_DELAY that the compiled logic was built with, in LSB."""
    match = re.search(r"parameter\s+int\s+FLAG_DELAY\s*=\s*(\d+)", Path(source).read_text())
    if not match:
        raise ValueError(f"{source}: no FLAG_DELAY parameter")
    return int(match.group(1))


def pick_rise(code, flag_delay):
    """The readout's chain choice: True where it takes the chain started on the rising edge."""
    guess = ((code >> 3) * 8 + 4 + flag_delay) % codes.CODES
    return 16 <= guess < 48


def run_deck(env, deck, folder, lines, minutes=90, core=False):
    return circuit.run_deck(env, deck, folder, lines, minutes, core, owner="sectick/core_bench.py")


# every tap trimmed on the line alone, by the calibration on the model

def trim(env, after_lock=None):
    """Bank codes that the calibration finds on this corner's line, the copy delays (s), and the
    DLL's locked state from the model fit's lock run."""
    found = model_bench.calibrate(env, 1, after_lock)
    delays = line.copy_arrivals(env, env["dir"] / "trim", [found["codes"]],
                                stop=found["stop"] + model_bench.LATE_MARGIN)[0]
    return found["codes"], list(delays), found


# whole circuit, locked and idle

def idle(env, folder):
    """Tap phases of a core run while its hits come, and its supply power before them."""
    wave = waves.read_raw(folder / "core.raw")
    time_axis = wave["time"]
    phases, _ = tap_phases(time_axis, wave, env["vdd"], SETTLE_FROM)
    start, stop = POWER_WINDOW
    inside = (time_axis >= start) & (time_axis <= stop)
    supply = wave.get("i(vpwr)", wave.get("vpwr#branch"))
    if supply is None:
        raise ValueError(f"{folder}: no supply current saved")
    current = -np.trapezoid(supply[inside], time_axis[inside]) / (stop - start)
    return phases, current * env["vdd"] * 1e3


# whole circuit

def idle_run(env, bank_codes, state):
    """Tap phases of the whole circuit in the cycles before the first hit, and its tap 4 trace.

    It starts as soon as the model fit's lock run ends, while the calibration still runs, so its
    banks sit at the line fit's common code: with no hit the line is idle, and the banks load
    only the line. At tt its tap 1 came 0.6 ps from that of an idle run at the codes found.
    """
    folder = env["dir"] / "idle"
    stop = REF_DELAY + (FIRST_HIT_CYCLE + 0.5) * PERIOD
    run_deck(env, "core_run", folder, run_lines(env, bank_codes, state, [], stop), 60, True)
    wave = waves.read_raw(folder / "core.raw")
    phases, _ = tap_phases(wave["time"], wave, env["vdd"],
                           REF_DELAY + (FIRST_HIT_CYCLE - 3.5) * PERIOD)
    return phases, (wave["time"], wave["v(xcore.tap4)"])


def idle_taps(env, idle):
    """The idle run's tap phases, and where a latch decides.

    The decision point replays the idle run's tap 4 edge and the trim run's copy 3 edge into one
    hit latch.
    """
    phases, tap4 = idle.result()
    copy = waves.read_raw(env["dir"] / "trim" / "line00.raw")
    decision, _, _ = latch.decision(env, tap4, (copy["time"], copy["v(copy3)"]),
                                    env["dir"] / "idle_latch")
    return phases, decision


def hit_schedule(sequence, tap1_phase, copy0_delay):
    """(cycle, code, hit_in crossing time) for each hit, at ideal bin centres.

    tap1_phase is where tap 1 counts as risen for a latch, after the reference edge. A code of
    None is the second hit of a pair, PAIR_GAP after the hit before it.
    """
    plan = []
    cycle = FIRST_HIT_CYCLE
    for code in sequence:
        if code is None:
            previous = plan[-1]
            plan.append((previous[0], None, previous[2] + PAIR_GAP))
            continue
        crossing = REF_DELAY + cycle * PERIOD + tap1_phase + (code + 0.5) * LSB - copy0_delay
        plan.append((cycle, code, crossing))
        cycle += HIT_SPACING
    return plan


def run_lines(env, bank_codes, state, schedule, stop=None):
    if stop is None:
        stop = schedule[-1][2] + RUN_TAIL
    return circuit.run_lines(env, bank_codes, state, [crossing for _, _, crossing in schedule],
                             stop)


def bits_at(trace, seconds, names):
    values = [waves.value_at(trace[name], seconds) for name in names]
    return [int(value) if value in ("0", "1") else None for value in values]


def ideal_states(code):
    """Leading tap of each copy for a hit at the centre of code's bin."""
    first, fine = divmod(code, 8)
    return [(first + (1 if j >= 8 - fine else 0)) % 8 for j in range(8)]


def true_cycle(reference_rises, cycle):
    """The logic's count at the reference edge that opens the bench's cycle."""
    opening = REF_DELAY + cycle * PERIOD
    return int(np.count_nonzero((reference_rises > LOGIC_RELEASE) &
                                (reference_rises < opening + PERIOD / 2)))


def flag_margin(flag_rise, reference_rises, reference_falls, rising_chain):
    """Distance from the flag's arrival to the nearest sampling edge of the chain used."""
    edges = reference_rises if rising_chain else reference_falls
    if edges.size == 0:
        raise ValueError("no logic clock edges")
    return float(np.min(np.abs(edges - flag_rise)))


def evaluate(env, schedule, folder, decision, flag_delay):
    vdd = env["vdd"]
    wave = waves.read_raw(folder / "core.raw")
    trace = waves.read_vcd(folder / "core.vcd")
    time_axis = wave["time"]

    def rises(name, rising=True):
        return waves.crossings(time_axis, wave[name], vdd / 2, rising)

    # reports: each valid rise with the code and cycle on the bus just after it
    valid_rises = [when for (when, value), (_, before) in
                   zip(trace["l_valid"][1:], trace["l_valid"][:-1]) if value == "1" and before != "1"]
    over_rises = [when for (when, value), (_, before) in
                  zip(trace["l_over"][1:], trace["l_over"][:-1]) if value == "1" and before != "1"]

    def bus(prefix, width, seconds):
        bits = [waves.value_at(trace[f"{prefix}{b}"], seconds) for b in range(width)]
        if any(bit not in ("0", "1") for bit in bits):
            return None
        return sum(int(bit) << b for b, bit in enumerate(bits))

    decided = {tap: rises(f"v(xcore.{tap})") + decision for tap in TAPS}
    arrivals_of = {copy: rises(f"v(xcore.{copy})") for copy in COPIES}
    reference_rises = rises("v(ref_out)")
    reference_falls = rises("v(ref_out)", rising=False)
    flag_rises = rises("v(flag)")

    lines = []
    expected, measured = [], []
    missed = copy_state_errors = pair_errors = cycle_errors = 0
    margins, flag_lags = [], []
    claimed = set()
    previous_report = None

    for index, (cycle, code, crossing) in enumerate(schedule):
        reports = [when for when in valid_rises
                   if crossing < when < crossing + REPORT_WITHIN and when not in claimed]
        if code is None:
            # the pair: one report in all, for the first hit, and an overrun shown
            start = schedule[index - 1][2]
            # reports of hits before the pair can still be coming
            earlier = claimed - {previous_report}
            together = [when for when in valid_rises
                        if start < when < start + REPORT_WITHIN and when not in earlier]
            flagged = any(start < when < start + REPORT_WITHIN for when in over_rises)
            pair_errors += abs(len(together) - 1) + (0 if flagged else 1)
            lines.append(f"{index:2d} pair second hit  reports for the pair {len(together)}  "
                         f"overrun {int(flagged)}")
            continue
        if index + 1 < len(schedule) and schedule[index + 1][1] is None:
            reports = reports[:1]
        if len(reports) != 1:
            missed += 1
            lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  reports {len(reports)}")
            continue
        claimed.add(reports[0])
        previous_report = reports[0]
        got = bus("l_code", 6, reports[0] + 1e-12)
        cycle_out = bus("l_cycle", 16, reports[0] + 1e-12)
        if got is None or cycle_out is None:
            missed += 1
            lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  unknown code or cycle bits")
            continue
        expected.append(code)
        measured.append(got)

        # the reported cycle against the logic's own count at the hit's cycle
        # A code that wraps to the next cycle moves the cycle with it, so the two are compared
        # together: only a whole period off counts.
        want_cycle = true_cycle(reference_rises, cycle)
        if abs((cycle_out - want_cycle) * codes.CODES + got - code) >= codes.CODES // 2:
            cycle_errors += 1

        # the flag's arrival against the sampling edges of the chain the readout picks
        arrivals = [arrivals_of[copy][arrivals_of[copy] > crossing][0] for copy in COPIES]
        flag_at = flag_rises[flag_rises > arrivals[7]]
        if flag_at.size == 0:
            raise ValueError(f"{folder}: hit {index} set no flag")
        margins.append(flag_margin(flag_at[0], reference_rises, reference_falls,
                                   pick_rise(got, flag_delay)))
        flag_lags.append(flag_at[0] - arrivals[7])

        # each copy's latched state against the tap it should have caught
        settled = arrivals[7] + 1.5e-9
        mismatched, off_ideal = [], []
        ideal = ideal_states(code)
        for j, arrival in enumerate(arrivals):
            lasts = [decided[tap][decided[tap] <= arrival] for tap in TAPS]
            ages = [arrival - last[-1] if last.size else np.inf for last in lasts]
            want = int(np.argmin(ages))
            nearest = min(min(abs(age), abs(PERIOD - age)) for age in ages if np.isfinite(age))
            bits = bits_at(trace, settled, [f"d_q{j}{k}" for k in range(8)])
            state = None if None in bits else codes.state_from_bits(bits)
            if nearest > APERTURE and state != want:
                mismatched.append(j)
            if state != ideal[j]:
                off_ideal.append(f"copy{j} caught tap{'?' if state is None else state + 1} "
                                 f"for tap{ideal[j] + 1} ({(nearest * 1e12):.0f} ps from an edge)")
        copy_state_errors += len(mismatched)
        note = f"  off: {'; '.join(off_ideal)}" if got != code else ""
        lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  read {got:2d}  "
                     f"cycle out {cycle_out} (true {want_cycle})  flag margin "
                     f"{margins[-1] / LSB:.1f} LSB  copies off {mismatched}{note}")

    return {
        "lines": lines, "expected": expected, "measured": measured, "missed": missed,
        "copy_state_errors": copy_state_errors, "pair_errors": pair_errors,
        "cycle_errors": cycle_errors, "margins": margins, "flag_lags": flag_lags,
    }


def main():
    env = spice.environment()
    started = time.time()

    if not LOGIC.is_file():
        raise spice.SimulationError(f"{LOGIC} is missing: run make rtl first")
    flag_delay = flag_delay_setting()
    parts = hit_parts()

    # The model fit's lock run gives the DLL's state for the core runs. The hits are placed from
    # the whole circuit's own taps, not the lock run's, which sit 25 to 55 ps away with other
    # loads: an idle run from the same state up to the first hit's cycle, started as soon as the
    # lock run ends.
    with ThreadPoolExecutor(max_workers=1) as idle_pool:
        def start_idle(locked, centre):
            return idle_pool.submit(idle_run, env, [centre] * line.BANKS, locked["state"])

        bank_codes, delays, found = trim(env, start_idle)
        placed, decision = idle_taps(env, found["after_lock"])
    state, planned, clock_lag = found["state"], found["lock_phases"], found["clock_lag"]
    offsets = [delay - delays[0] for delay in delays]

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    schedules = [hit_schedule(part, placed[0] + decision, delays[0]) for part in parts]
    folders = [env["dir"] / f"core{index + 1}" for index in range(len(parts))]
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        runs = [pool.submit(run_deck, env, "core_run", folder,
                            run_lines(env, bank_codes, state, schedule), 100, True)
                for schedule, folder in zip(schedules, folders)]
        for run in runs:
            run.result()
    core_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    results = [evaluate(env, schedule, folder, decision, flag_delay)
               for schedule, folder in zip(schedules, folders)]
    phases, power_mw = idle(env, folders[0])

    expected = [code for part in results for code in part["expected"]]
    measured = [code for part in results for code in part["measured"]]
    missed = sum(part["missed"] for part in results)
    margins = [margin for part in results for margin in part["margins"]]
    flag_lags = [lag for part in results for lag in part["flag_lags"]]
    error = codes.code_error(expected, measured) if expected else None
    worst = codes.CODES // 2 if missed or error is None else error.worst_lsb
    totals = {key: sum(part[key] for part in results)
              for key in ("copy_state_errors", "pair_errors", "cycle_errors")}

    edges_ps = [(phase + decision) * 1e12 for phase in phases]
    predicted = [codes.predicted_code(edges_ps[0] + (code + 0.5) * LSB * 1e12, edges_ps,
                                      [offset * 1e12 for offset in offsets])
                 for schedule in schedules for _, code, _ in schedule if code is not None]
    report = [f"corner {env['corner']}  bank codes {bank_codes}  copy-0 delay "
              f"{delays[0] * 1e12:.1f} ps  span {(delays[7] - delays[0]) * 1e12:.1f} ps",
              f"latch decision {decision * 1e12:.1f} ps after a tap's mid-rail crossing",
              f"FLAG_DELAY {flag_delay} LSB; tap 1 decides {(phases[0] + decision - clock_lag) * 1e12:.1f} ps "
              f"after the logic clock",
              "tap phases ps (mid-rail): " + " ".join(f"{p * 1e12:.1f}" for p in phases),
              "idle run's tap phases ps, as placed: " + " ".join(f"{p * 1e12:.1f}" for p in placed),
              "lock run's tap phases ps: " + " ".join(f"{p * 1e12:.1f}" for p in planned),
              "copy offsets ps: " + " ".join(f"{o * 1e12:.1f}" for o in offsets),
              "codes the measured bin edges predict: " + " ".join(map(str, predicted)),
              f"fitted offset {None if error is None else error.offset}"]
    for index, part in enumerate(results):
        report += [f"run {index + 1}"] + part["lines"]
    (env["dir"] / "hits.txt").write_text("\n".join(report) + "\n")

    print(f"code_error_lsb = {worst}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"missed_hits = {missed}")
    for key, value in totals.items():
        print(f"{key} = {value}")
    if margins:
        print(f"flag_margin_lsb = {min(margins) / LSB:.2f}")
    print(f"decision_offset_ps = {decision * 1e12:.2f}")
    print(f"tap1_after_clock_ps = {(phases[0] + decision - clock_lag) * 1e12:.1f}")
    if flag_lags:
        print(f"copy_to_flag_ps = {np.mean(flag_lags) * 1e12:.1f}")
    for bank, code in enumerate(bank_codes, 1):
        print(f"bank{bank}_code = {code}")
    print(f"vctrl_lock_v = {state['vctrl']:.4f}")
    placement = (phases[0] - placed[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    print(f"tap1_placement_ps = {placement * 1e12:.1f}")
    lock_gap = (phases[0] - planned[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    print(f"tap1_lock_run_gap_ps = {lock_gap * 1e12:.1f}")
    print(f"core_cpu_minutes = {core_cpu / 60:.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    spice.command_main(main, "core bench")
