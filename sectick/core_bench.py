"""Whole-circuit bench: trims the line, locks the DLL, then converts a sweep of hits.

signoff runs this once for each corner with the cells' netlist and the corner's header. It
prints code_error_lsb, power_mw and the checks of the hit path, and writes hits.txt beside its
decks with one line a hit.
"""

import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sectick import codes, spice, waves

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
LSB = PERIOD / codes.CODES
BANK_BITS = 5
TAPS = [f"tap{k}" for k in range(1, 9)]
COPIES = [f"copy{j}" for j in range(8)]
LATCHES = [f"q{j}{k}" for j in range(8) for k in range(8)]

# the reference edge of cycle m lies at REF_DELAY + m * PERIOD in every deck
REF_DELAY = 1e-9
DLL_CYCLES = 100
DLL_RESET_RELEASE = 18e-9

# sweep: codes that put every copy-0 state (K0) and every fine count (f) twice
SWEEP = [0, 9, 18, 27, 36, 45, 54, 63, 4, 13, 22, 31, 32, 41, 50, 59]
FIRST_HIT_CYCLE = 8
HIT_SPACING = 5          # cycles; the readout's dead time is 4
PAIR_CODE = 20
PAIR_GAP = 5e-9          # the pair's second hit, inside the dead time
LAST_CODE = 43           # one more hit after the pair, to show the gate re-armed
POWER_WINDOW = (21e-9, 32e-9)

# The sweep runs as three copies of the whole circuit from the same locked state, side by side,
# because one run of all 19 hits took over 40 minutes.
PARTS = [SWEEP[:6], SWEEP[6:12], SWEEP[12:] + [PAIR_CODE, None, LAST_CODE]]

# The supply node is vpwr in these decks: in the long sectick_core instance line ngspice took
# a node named vdd for the corner's vdd parameter and left the core unpowered.

# kit flip-flop storage nodes: Q, its inverse and the slave node that Q follows
FLOP_NODES = {"a_1283_21#": 0, "a_1108_47#": 1}
DLL_FLAGS = ["steer", "middle", "track", "lock1", "locked"]
FLAG_INSTANCE = {"steer": "xsteer", "middle": "xmiddle", "track": "xtrack", "lock1": "xlock1",
                 "locked": "xlock2"}
FLAG_NET = {"steer": "xdetector.steer", "middle": "xdetector.middle", "track": "xdetector.track",
            "lock1": "xdetector.lock1", "locked": "locked"}


def preamble(title, env, core=False):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT}/spice/latch_array.spice"]
    if core:
        lines.append(f".include {ROOT}/spice/sectick_core.spice")
    lines.append(".options klu")
    return "\n".join(lines) + "\n"


def bank_nodes(code):
    return " ".join("vpwr" if code >> bit & 1 else "0"
                    for tap in range(1, 8) for bit in range(BANK_BITS))


def wrapped(items, per_line=8):
    rows = [" ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "\n".join("+ " + row for row in rows)


# line alone

def trim_deck(env, code):
    vdd = env["vdd"]
    return preamble("core trim: hit selector, line and latch clocks at one common code", env) + f"""
vpwr vpwr 0 {vdd}
vhit hit_src 0 pwl(0 0 2n 0 2.1n {vdd})
rhit hit_src hit_in 50
varm arm_src 0 pwl(0 0 1n 0 1.1n {vdd})
rarm arm_src arm 1k
xselect hit_in 0 0 arm hit overrun vpwr 0 hit_select
xrc hit
+ {bank_nodes(code)}
+ {" ".join(COPIES)} vpwr 0 rc_line
cw_hit hit 0 5f

* Nine latch clock inputs a copy, as gate loads: the array's 1,500 devices would set the pace.
.subckt clock_loads copy vdd vss
{chr(10).join(f"xn{i} vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58{chr(10)}xpa{i} vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58{chr(10)}xpb{i} vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" for i in range(9))}
.ends clock_loads
{chr(10).join(f"xload_{copy} {copy} vpwr 0 clock_loads" for copy in COPIES)}
.control
tran 5p 6n
""" + "\n".join(
        f"meas tran delay{j} trig v(hit_in) val={vdd / 2} rise=1 targ v({copy}) val={vdd / 2} rise=1"
        for j, copy in enumerate(COPIES)) + "\n" + "\n".join(
        f"print delay{j}" for j in range(8)) + """
.endc
.end
"""


def copy_delays(env, code):
    log = spice.run(trim_deck(env, code), env["dir"] / "trim", f"code{code:02d}")
    values = spice.measures(log)
    try:
        return [values[f"delay{j}"] for j in range(8)]
    except KeyError as missing:
        raise spice.SimulationError(f"trim at code {code}: no {missing}") from None


def trim(env):
    """Largest common code whose span stays at or just below the ideal 437.5 ps."""
    target = 7 * LSB
    low, high = 0, 2 ** BANK_BITS - 1
    found = {}
    while low < high:
        middle = (low + high + 1) // 2
        found[middle] = copy_delays(env, middle)
        if found[middle][7] - found[middle][0] <= target:
            low = middle
        else:
            high = middle - 1
    if low not in found:
        found[low] = copy_delays(env, low)
    return low, found[low]


# DLL alone

def dll_deck(env):
    vdd = env["vdd"]
    stop = REF_DELAY + DLL_CYCLES * PERIOD + 2 * PERIOD
    flags = " ".join([f"v(xdetector.{FLAG_INSTANCE[flag]}.{node})"
                      for flag in DLL_FLAGS for node in FLOP_NODES] +
                     [f"v({FLAG_NET[flag]})" for flag in DLL_FLAGS])
    return preamble("core lock: the DLL alone from reset, taps loaded by latch inputs", env) + f"""
* Each tap drives eight hit-latch data inputs, each one nfet gate of 1 um. Gate loads stand in
* for the array here because its 1,500 clocked devices would triple the run.
.subckt latch_inputs tap vss
{chr(10).join(f"xg{i} vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" for i in range(8))}
.ends latch_inputs

vpwr vpwr 0 {vdd}
ibias vpwr ibias 10u
ribias vpwr ibias 10meg
vref ref_src 0 pulse(0 {vdd} {REF_DELAY - 50e-12} 100p 100p 1.9n 4n)
rref ref_src ref_in 50
vrst rst_src 0 pwl(0 0 {DLL_RESET_RELEASE} 0 {DLL_RESET_RELEASE + 0.2e-9} {vdd})
rrst rst_src rst_n 1k
xclock ref_in ref_out vpwr 0 clock_buffer
xbias ibias ipump ifloor iosc vpwr 0 bias_mirror
xdelay_bias vctrl ifloor vbn vbp vpwr 0 delay_bias
xline ref_out vbn vbp {" ".join(TAPS)} pd_ref pd_fb vpwr 0 delay_line
xdetector pd_ref pd_fb rst_n up down gear locked vpwr 0 phase_detector
xpump up down gear rst_n ipump vctrl vpwr 0 charge_pump
{chr(10).join(f"xload_{tap} {tap} 0 latch_inputs" for tap in TAPS)}
cw_ref ref_out 0 45f
{chr(10).join(f"cw_{tap} {tap} 0 20f" for tap in TAPS)}
cw_vctrl vctrl 0 5f
cosc iosc 0 20f
.control
set filetype=binary
save v(ref_in) v(vctrl) {" ".join(f"v({tap})" for tap in TAPS)} {flags}
tran 20p {stop}
write dll.raw
.endc
.end
"""


def lock_dll(env):
    folder = env["dir"] / "dll"
    spice.run(dll_deck(env), folder, "dll")
    wave = waves.read_raw(folder / "dll.raw")
    time_axis = wave["time"]
    vdd = env["vdd"]

    # state at the same clock phase as the core run's start
    snapshot = REF_DELAY + (DLL_CYCLES - 2) * PERIOD - REF_DELAY
    state = {"vctrl": float(np.interp(snapshot, time_axis, wave["v(vctrl)"]))}
    for flag in DLL_FLAGS:
        names = [f"xdetector.{FLAG_INSTANCE[flag]}.{node}" for node in FLOP_NODES] + [FLAG_NET[flag]]
        for name in names:
            state[name] = float(np.interp(snapshot, time_axis, wave[f"v({name})"]))
    if state["locked"] < vdd / 2:
        raise spice.SimulationError("the DLL did not raise locked in its lock run")

    # tap phases against the reference edge over the last ten cycles
    reference = waves.crossings(time_axis, wave["v(ref_in)"], vdd / 2)
    reference = reference[reference > snapshot - 10 * PERIOD]
    phases = []
    for tap in TAPS:
        rises = waves.crossings(time_axis, wave[f"v({tap})"], LATCH_THRESHOLD * vdd)
        rises = rises[rises > reference[0]]
        ages = [(rise - reference[0]) % PERIOD for rise in rises]
        phases.append(float(np.angle(np.mean(np.exp(2j * np.pi * np.array(ages) / PERIOD)))
                            / (2 * np.pi) * PERIOD) % PERIOD)
    return state, phases


# whole circuit

def hit_schedule(sequence, tap1_phase, copy0_delay):
    """(cycle, code, hit_in crossing time) for each hit, at ideal bin centres.

    A code of None is the second hit of a pair, PAIR_GAP after the hit before it.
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


def core_deck(env, common_code, state, schedule):
    vdd = env["vdd"]
    stop = schedule[-1][2] + HIT_SPACING * PERIOD
    points = ["0 0"]
    for _, _, crossing in schedule:
        start = crossing - 50e-12
        points += [f"{start:.6e} 0", f"{start + 100e-12:.6e} {vdd}",
                   f"{start + 2e-9:.6e} {vdd}", f"{start + 2.1e-9:.6e} 0"]
    initial = [f".ic v(xcore.vctrl)={state['vctrl']:.6f}"]
    for name, value in state.items():
        if name != "vctrl":
            node = name if name == "locked" else f"xcore.{name}"
            initial.append(f".ic v({node})={value:.4f}")
    logic_in = ["ref_out", "logic_rst_n", "locked", "flag", "overrun"] + \
        [f"q{j}{k}" for j in reversed(range(8)) for k in reversed(range(8))]
    logic_out = ["l_clear", "l_arm", "l_valid", "l_over"] + [f"l_code{b}" for b in reversed(range(6))] + \
        [f"l_cycle{b}" for b in reversed(range(16))]
    saved = ["v(ref_in)", "v(hit_in)", "vpwr#branch"] + [f"v(xcore.{tap})" for tap in TAPS] + \
        [f"v(xcore.{copy})" for copy in COPIES]
    traced = ["l_valid", "l_over"] + [f"l_code{b}" for b in range(6)] + \
        [f"l_cycle{b}" for b in range(16)] + [f"d_{name}" for name in LATCHES]

    return preamble("core: the whole interpolator from the DLL's locked state, a sweep of hits",
                    env, core=True) + f"""
vpwr vpwr 0 {vdd}
vlogic vdl 0 {vdd}
ibias vpwr ibias 10u
ribias vpwr ibias 10meg
vref ref_src 0 pulse(0 {vdd} {REF_DELAY - 50e-12} 100p 100p 1.9n 4n)
rref ref_src ref_in 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vhit hit_src 0 pwl({" ".join(points)})
rhit hit_src hit_in 50

* The logic gets its own reset, because the analog side starts from a state taken after reset.
vlrst lrst_src 0 pwl(0 0 {REF_DELAY + 1.5 * PERIOD} 0 {REF_DELAY + 1.5 * PERIOD + 0.1e-9} {vdd})
rlrst lrst_src logic_rst_n 1k

xcore ref_in hit_in rst_n ibias 0 0 0 0
+ {bank_nodes(common_code)}
+ arm clear ref_out
{wrapped(LATCHES)}
+ flag overrun locked vpwr 0 sectick_core
{chr(10).join(initial)}

* logic through d_cosim, bridges at 1 ps, outputs through kit inverters on the logic supply
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
.model sectick d_cosim simulation="ivlng" sim_args=["sectick_logic.vvp"] delay=10p
abridge_in [{" ".join(logic_in)}]
+ [{" ".join("d_" + name for name in logic_in)}] to_logic
alogic [{" ".join("d_" + name for name in logic_in)}]
+ [{" ".join(logic_out)}] sectick
abridge_out [l_clear l_arm] [a_clear a_arm] from_logic
xclear1 a_clear 0 0 vdl vdl clear_b sky130_fd_sc_hd__inv_1
xclear2 clear_b 0 0 vdl vdl clear sky130_fd_sc_hd__inv_1
xarm1 a_arm 0 0 vdl vdl arm_b sky130_fd_sc_hd__inv_1
xarm2 arm_b 0 0 vdl vdl arm sky130_fd_sc_hd__inv_1
cw_arm arm 0 10f
cw_clear clear 0 10f

.control
set filetype=binary
save {" ".join(saved)}
tran 20p {stop:.6e}
write core.raw
eprvcd {" ".join(traced)} > core.vcd
.endc
.end
"""


def bits_at(trace, seconds, names):
    values = [waves.value_at(trace[name], seconds) for name in names]
    return [int(value) if value in ("0", "1") else None for value in values]


def evaluate(env, schedule, folder):
    vdd = env["vdd"]
    wave = waves.read_raw(folder / "core.raw")
    trace = waves.read_vcd(folder / "core.vcd")
    time_axis = wave["time"]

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

    tap_rises = {tap: waves.crossings(time_axis, wave[f"v(xcore.{tap})"], LATCH_THRESHOLD * vdd)
                 for tap in TAPS}
    copy_rises = {copy: waves.crossings(time_axis, wave[f"v(xcore.{copy})"], vdd / 2)
                  for copy in COPIES}

    lines = []
    expected, measured = [], []
    missed = 0
    copy_state_errors = 0
    pair_errors = 0
    cycle_offsets = []
    for index, (cycle, code, crossing) in enumerate(schedule):
        window_end = crossing + HIT_SPACING * PERIOD - 0.5e-9
        if code is None:
            window_end = schedule[index - 1][2] + HIT_SPACING * PERIOD - 0.5e-9
        reports = [when for when in valid_rises if crossing < when < window_end]
        if code is None:
            # the pair: one report in all, for the first hit, and an overrun shown
            start = schedule[index - 1][2]
            together = [when for when in valid_rises if start < when < window_end]
            flagged = any(start < when < window_end for when in over_rises)
            pair_errors += abs(len(together) - 1) + (0 if flagged else 1)
            lines.append(f"{index:2d} pair second hit  reports for the pair {len(together)}  "
                         f"overrun {int(flagged)}")
            continue
        if code == PAIR_CODE:
            reports = reports[:1]
        if len(reports) != 1:
            missed += 1
            lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  reports {len(reports)}")
            continue
        got = bus("l_code", 6, reports[0] + 1e-12)
        cycle_out = bus("l_cycle", 16, reports[0] + 1e-12)
        if got is None:
            missed += 1
            lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  unknown code bits")
            continue
        expected.append(code)
        measured.append(got)
        if cycle_out is not None:
            # cycle and code together are the hit's time; a code that wraps moves the cycle
            cycle_offsets.append((cycle_out - cycle) * codes.CODES + got - code)

        # each copy's latched state against the tap it should have caught
        arrivals = [copy_rises[copy][copy_rises[copy] > crossing][0] for copy in COPIES]
        settled = arrivals[7] + 1.5e-9
        mismatched = []
        for j, arrival in enumerate(arrivals):
            lasts = [tap_rises[tap][tap_rises[tap] <= arrival] for tap in TAPS]
            ages = [arrival - last[-1] if last.size else np.inf for last in lasts]
            want = int(np.argmin(ages))
            nearest = min(min(abs(age), abs(PERIOD - age)) for age in ages if np.isfinite(age))
            bits = bits_at(trace, settled, [f"d_q{j}{k}" for k in range(8)])
            state = None if None in bits else codes.state_from_bits(bits)
            if nearest > APERTURE and state != want:
                mismatched.append(j)
        copy_state_errors += len(mismatched)
        lines.append(f"{index:2d} cycle {cycle:3d} code {code:2d}  read {got:2d}  "
                     f"cycle out {cycle_out}  copies off {mismatched}")

    cycle_errors = 0
    if cycle_offsets:
        usual = max(set(cycle_offsets), key=cycle_offsets.count)
        cycle_errors = sum(1 for offset in cycle_offsets if abs(offset - usual) >= codes.CODES // 2)

    start, stop = POWER_WINDOW
    inside = (time_axis >= start) & (time_axis <= stop)
    supply = wave.get("i(vpwr)", wave.get("vpwr#branch"))
    if supply is None:
        raise ValueError(f"{folder}: no supply current saved")
    current = -np.trapezoid(supply[inside], time_axis[inside]) / (stop - start)
    return {
        "lines": lines, "expected": expected, "measured": measured, "missed": missed,
        "copy_state_errors": copy_state_errors, "pair_errors": pair_errors,
        "cycle_errors": cycle_errors, "power_mw": current * vdd * 1e3,
    }


# a copy this close to a tap edge may go either way
APERTURE = 20e-12

# A tap counts as risen, for hit placement and for the copy-state check, once it passes 0.7 vdd.
# The latch compares it with a 0.8 vdd reference and decides some 25 ps after its clock, and on
# the tap's slow edge the two put the decision 45 ps after the tap's mid-rail crossing, or at
# 0.7 vdd (whole-circuit run at tt, 112 copies within 60 ps of a tap edge).
LATCH_THRESHOLD = 0.7


def main():
    env = spice.environment()
    started = time.time()

    common_code, delays = trim(env)
    offsets = [delay - delays[0] for delay in delays]
    state, phases = lock_dll(env)

    schedules = [hit_schedule(part, phases[0], delays[0]) for part in PARTS]
    folders = [env["dir"] / f"core{index + 1}" for index in range(len(PARTS))]

    # ngspice lower-cases the model's file name, so each run gets its own copy of the logic
    logic = ROOT / "build" / "rtl" / "sectick_logic.vvp"
    if not logic.is_file():
        raise spice.SimulationError(f"{logic} is missing: run make rtl first")
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(logic, folder / "sectick_logic.vvp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        runs = [pool.submit(spice.run, core_deck(env, common_code, state, schedule), folder, "core", 60)
                for schedule, folder in zip(schedules, folders)]
        for run in runs:
            run.result()
    core_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    parts = [evaluate(env, schedule, folder) for schedule, folder in zip(schedules, folders)]

    expected = [code for part in parts for code in part["expected"]]
    measured = [code for part in parts for code in part["measured"]]
    missed = sum(part["missed"] for part in parts)
    error = codes.code_error(expected, measured) if expected else None
    worst = codes.CODES // 2 if missed or error is None else error.worst_lsb
    result = {
        "worst": worst, "offset": None if error is None else error.offset, "missed": missed,
        "power_mw": parts[0]["power_mw"],
        **{key: sum(part[key] for part in parts)
           for key in ("copy_state_errors", "pair_errors", "cycle_errors")},
    }

    predicted = [codes.predicted_code((phases[0] + (code + 0.5) * LSB) * 1e12, [p * 1e12 for p in phases],
                                      [o * 1e12 for o in offsets])
                 for schedule in schedules for _, code, _ in schedule if code is not None]
    report = [f"corner {env['corner']}  common code {common_code}  copy-0 delay "
              f"{delays[0] * 1e12:.1f} ps  span {(delays[7] - delays[0]) * 1e12:.1f} ps",
              "tap phases ps: " + " ".join(f"{p * 1e12:.1f}" for p in phases),
              "copy offsets ps: " + " ".join(f"{o * 1e12:.1f}" for o in offsets),
              "codes the measured bin edges predict: " + " ".join(map(str, predicted)),
              f"fitted offset {result['offset']}"]
    for index, part in enumerate(parts):
        report += [f"run {index + 1}"] + part["lines"]
    (env["dir"] / "hits.txt").write_text("\n".join(report) + "\n")

    print(f"code_error_lsb = {result['worst']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"missed_hits = {result['missed']}")
    print(f"copy_state_errors = {result['copy_state_errors']}")
    print(f"pair_errors = {result['pair_errors']}")
    print(f"cycle_errors = {result['cycle_errors']}")
    print(f"common_code = {common_code}")
    print(f"core_cpu_minutes = {core_cpu / 60:.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
