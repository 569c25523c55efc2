"""Logic bench: the calibration bench's cases around the model, seeded calibrations, reset test.

Prints failures (each failing functional case counts one, and is named), the calibration figures
over the seeded runs, and unknown_outputs. A build or a simulation that can't run stops the bench
with a non-zero status.
"""

import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
SEEDS = range(1, 21)
FUNCTIONAL_SEED = 1
WORKERS = 4
INL_LIMIT_LSB = 0.5

DIGITAL = ["rtl/encoder.sv", "rtl/readout.sv", "rtl/histogram.sv", "rtl/calibration.sv",
           "rtl/sectick_digital.sv"]
MODEL = ["model/sectick_model.sv"]
BENCH = ["rtl/tb/tb_calibration.sv"]

# the Verilator build that rtl/rtl.mk makes, and the digest of the sources it was made from
VERILATED = Path("build/rtl/verilator/Vtb_calibration")
VERILATED_SOURCES = Path("build/rtl/verilator/sources.sha256")

CORNER_TABLES = ["model_params_tt.txt", "model_params_ss.txt", "model_params_ff.txt"]
SAMPLE_TABLE = re.compile(r"model_params_([a-z]+)_sample(\d+)\.txt")

# name, bench case, parameter file; the converge cases at the three corners are the seeded runs'
# first seed
CASES = [
    ("not_locked", "not_locked", "model_params_tt.txt"),
    ("lock_lost", "lock_lost", "model_params_tt.txt"),
    ("beat_one_setting", "beat_one", "model_params_tt.txt"),
    ("beat_every_setting", "beat_all", "model_params_tt.txt"),
    ("close_hits", "close_hits", "model_params_tt.txt"),
    ("dead_time_overrun", "dead_time", "model_params_tt.txt"),
]


class BenchError(Exception):
    pass


@dataclass
class Calibration:
    table: str
    seed: int
    done: bool
    saturated: bool
    passes: int
    tap_inl_lsb: float
    failures: int


def lines_named(text, name):
    found = [line.strip() for line in text.splitlines()
             if line.startswith(f"{name} ") or line.startswith(f"{name}=")]
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(found)}")
    return found[0]


def count_line(text, name):
    """The value of the one line `name = N` in a run's output."""
    line = lines_named(text, name)
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
    if not match:
        raise BenchError(f"garbled count line: {line!r}")
    return int(match.group(1))


def value_line(text, name):
    """The value of the one line `name = X` in a run's output, X a plain decimal number."""
    line = lines_named(text, name)
    match = re.fullmatch(rf"{re.escape(name)} = (\d+\.\d+|\d+)", line)
    if not match:
        raise BenchError(f"garbled value line: {line!r}")
    return float(match.group(1))


def word_line(text, name, words):
    line = lines_named(text, name)
    match = re.fullmatch(rf"{re.escape(name)} = (\w+)", line)
    if not match or match.group(1) not in words:
        raise BenchError(f"garbled line: {line!r}")
    return match.group(1)


def parse_calibration(text, table, seed):
    """The outcome of one converge run from its output."""
    saturated = count_line(text, "saturated")
    if saturated > 1:
        raise BenchError(f"garbled saturated line in {table} seed {seed}")
    return Calibration(table=table, seed=seed,
                       done=word_line(text, "calibration", {"done", "error"}) == "done",
                       saturated=saturated == 1,
                       passes=count_line(text, "passes"),
                       tap_inl_lsb=value_line(text, "tap_inl_lsb"),
                       failures=count_line(text, "failures"))


def summary(runs):
    """The figures over the seeded runs, and the runs behind each, by figure."""
    if not runs:
        raise BenchError("no seeded calibration ran")
    errors = [run for run in runs if not run.done]
    saturated = [run for run in runs if run.done and run.saturated]
    over = [run for run in runs if run.done and run.tap_inl_lsb > INL_LIMIT_LSB]
    judged = [run for run in runs if run.done] or runs
    figures = {
        "calibrations": len(runs),
        "calibration_errors": len(errors),
        "calibration_saturated": len(saturated),
        "calibration_over_inl": len(over),
        "worst_tap_inl_lsb": max(run.tap_inl_lsb for run in judged),
    }
    return figures, {"error": errors, "saturated": saturated, "over_inl": over}


def tables(folder=CASES_DIR):
    """The three corner tables, then every mismatch sample's table in corner and sample order."""
    names = list(CORNER_TABLES)
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"no parameter file {', '.join(missing)} in {folder}")
    samples = []
    for path in folder.glob("model_params_*_sample*.txt"):
        match = SAMPLE_TABLE.fullmatch(path.name)
        if not match:
            raise BenchError(f"parameter file name not understood: {path.name}")
        samples.append((match.group(1), int(match.group(2)), path.name))
    return names + [name for _, _, name in sorted(samples)]


def pass_counts(runs):
    """Min, median and max passes of the converged runs of each table."""
    by_table = {}
    for run in runs:
        if run.done:
            by_table.setdefault(run.table, []).append(run.passes)
    result = {}
    for table, passes in by_table.items():
        passes.sort()
        result[table] = (passes[0], passes[len(passes) // 2], passes[-1])
    return result


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}")
    return result.stdout


def sources_digest():
    """sha256 of the sources one after another, as rtl/rtl.mk writes it beside its build."""
    digest = hashlib.sha256()
    for source in DIGITAL + MODEL + BENCH:
        digest.update((ROOT / source).read_bytes())
    return digest.hexdigest()


def build(work):
    """The reset test in Icarus, and the Verilator build of the calibration bench.

    The Verilator build is remade whenever its sources differ from those it was made from, so
    that a copy of the project with a patched source never runs a stale build.
    """
    run(["iverilog", "-g2012", "-s", "tb_digital_reset", "-o", str(work / "tb_digital_reset.vvp"),
         *DIGITAL, "rtl/tb/tb_digital_reset.sv"], work / "tb_digital_reset.build.log")
    digest = sources_digest()
    stamp = ROOT / VERILATED_SOURCES
    if not (ROOT / VERILATED).is_file() or not stamp.is_file() or stamp.read_text().strip() != digest:
        run(["make", "-B", str(VERILATED)], work / "verilator.build.log")
        if not stamp.is_file() or stamp.read_text().strip() != digest:
            raise BenchError(f"the Verilator build's sources don't match {VERILATED_SOURCES}")


def simulate(work, name, case, table, seed):
    parameters = CASES_DIR / table
    if not parameters.is_file():
        raise BenchError(f"no parameter file {parameters}")
    return run([str(ROOT / VERILATED), f"+params={parameters}", f"+seed={seed}", f"+case={case}"],
               work / f"{name}.log")


def run_case(work, name, case, table):
    return name, count_line(simulate(work, name, case, table, FUNCTIONAL_SEED), "failures")


def run_calibration(work, table, seed):
    name = f"converge_{Path(table).stem.removeprefix('model_params_')}_seed{seed}"
    return parse_calibration(simulate(work, name, "converge", table, seed), table, seed)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build(work)

    reset = run(["vvp", "-n", str(work / "tb_digital_reset.vvp")], work / "reset.log")
    unknown = count_line(reset, "unknown_outputs")

    seeded = [(table, seed) for table in tables() for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cases = list(pool.map(lambda entry: run_case(work, *entry), CASES))
        runs = list(pool.map(lambda entry: run_calibration(work, *entry), seeded))

    # the first seed at each corner table is also a functional case
    for table in CORNER_TABLES:
        first = next(run for run in runs if run.table == table and run.seed == FUNCTIONAL_SEED)
        cases.append((f"converge_{Path(table).stem.removeprefix('model_params_')}", first.failures))

    figures, behind = summary(runs)
    for what, failed in behind.items():
        for entry in failed:
            print(f"calibration {what}: {entry.table} seed {entry.seed}, {entry.passes} passes, "
                  f"tap INL {entry.tap_inl_lsb:.3f} LSB")
    for table, (least, median, most) in pass_counts(runs).items():
        print(f"passes to converge on {table}: min {least}, median {median}, max {most}")

    failed = [name for name, count in cases if count > 0]
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {len(failed)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as problem:
        print(f"rtl bench: {problem}", file=sys.stderr)
        sys.exit(1)
