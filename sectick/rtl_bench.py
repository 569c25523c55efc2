"""Logic bench: the cases of the calibration bench around the model, and the reset test.

Prints failures (each failing case counts one, and is named) and unknown_outputs. A build or a
simulation that can't run stops the bench with a non-zero status.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
SEED = 1
WORKERS = 2

DIGITAL = ["rtl/encoder.sv", "rtl/readout.sv", "rtl/histogram.sv", "rtl/calibration.sv",
           "rtl/sectick_digital.sv"]
MODEL = ["model/sectick_model.sv"]

# name, bench case, parameter file
CASES = [
    ("converge_tt", "converge", "model_params_tt.txt"),
    ("converge_ss", "converge", "model_params_ss.txt"),
    ("converge_ff", "converge", "model_params_ff.txt"),
    ("not_locked", "not_locked", "model_params_tt.txt"),
    ("lock_lost", "lock_lost", "model_params_tt.txt"),
    ("beat_one_setting", "beat_one", "model_params_tt.txt"),
    ("beat_every_setting", "beat_all", "model_params_tt.txt"),
    ("close_hits", "close_hits", "model_params_tt.txt"),
    ("dead_time_overrun", "dead_time", "model_params_tt.txt"),
]


class BenchError(Exception):
    pass


def count_line(text, name):
    """The value of the one line `name = N` in a run's output."""
    found = [line for line in text.splitlines() if line.startswith(f"{name} ")
             or line.startswith(f"{name}=")]
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0].strip())
    if not match:
        raise BenchError(f"garbled count line: {found[0]!r}")
    return int(match.group(1))


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}")
    return result.stdout


def build(work):
    benches = {
        "tb_calibration": DIGITAL + MODEL + ["rtl/tb/tb_calibration.sv"],
        "tb_digital_reset": DIGITAL + ["rtl/tb/tb_digital_reset.sv"],
    }
    for top, sources in benches.items():
        run(["iverilog", "-g2012", "-s", top, "-o", str(work / f"{top}.vvp"), *sources],
            work / f"{top}.build.log")


def run_case(work, name, case, params):
    parameters = CASES_DIR / params
    if not parameters.is_file():
        raise BenchError(f"no parameter file {parameters}")
    output = run(["vvp", "-n", str(work / "tb_calibration.vvp"), f"+params={parameters}",
                  f"+seed={SEED}", f"+case={case}"], work / f"{name}.log")
    return name, count_line(output, "failures")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build(work)

    reset = run(["vvp", "-n", str(work / "tb_digital_reset.vvp")], work / "reset.log")
    unknown = count_line(reset, "unknown_outputs")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda entry: run_case(work, *entry), CASES))

    failed = [name for name, count in results if count > 0]
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as problem:
        print(f"rtl bench: {problem}", file=sys.stderr)
        sys.exit(1)
