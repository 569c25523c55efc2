"""Stock-flow bench: places and routes the logic on sky130hd and prints its violations and slack."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "sky130hd"
VARIANT = "base"
STAGE_FOLDERS = ["logs", "objects", "reports", "results"]


class FlowError(Exception):
    pass


def config_value(text, name):
    """The value of `export NAME = ...` in a flow configuration."""
    found = re.search(rf"^\s*export\s+{name}\s*\??=\s*(.*?)\s*$", text, re.MULTILINE)
    if not found or not found.group(1):
        raise FlowError(f"{name} is not set in the flow configuration")
    return found.group(1)


def read_metrics(path):
    """One stage's metrics, as the flow writes them beside its log."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"no metrics in {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics in {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics in {path}")
    return metrics


def metric(metrics, key, kind=float):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is missing or not a number ({value!r})")
    if kind is int and value != int(value):
        raise FlowError(f"metric {key} is not a count ({value!r})")
    return kind(value)


def drc_violations(route_metrics):
    """Violations left after detailed routing."""
    return metric(route_metrics, "detailedroute__route__drc_errors", int)


def worst_slacks(final_metrics):
    """Worst setup and hold slack of the final report in ns, over every corner the flow loaded."""
    slacks = []
    for kind in ("setup", "hold"):
        value = metric(final_metrics, f"finish__timing__{kind}__ws")
        # OpenSTA gives a huge slack where no path was constrained.
        if abs(value) > 1e3:
            raise FlowError(f"no constrained {kind} path in the final report ({value})")
        slacks.append(value)
    return tuple(slacks)


def logic_cells(final_metrics):
    """Placed standard cells without the tap cells."""
    total = metric(final_metrics, "finish__design__instance__count__stdcell", int)
    return total - metric(final_metrics, "finish__design__instance__count__class:tap_cell", int)


def stage_dirs(work, nickname):
    return {name: work / name / PLATFORM / nickname / VARIANT for name in STAGE_FOLDERS}


def run_flow(work, log):
    env = dict(os.environ)
    # Yosys's ABC hangs with a long TMPDIR, which signoff's run folders can give.
    env["TMPDIR"] = "/tmp"
    env.setdefault("FLOW_HOME", str(FLOW_HOME))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow stopped (exit %d); last lines of %s:\n%s"
                        % (done.returncode, log, "\n".join(tail)))


def main():
    text = CONFIG.read_text()
    top = config_value(text, "DESIGN_NAME")
    nickname = config_value(text, "DESIGN_NICKNAME")

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    dirs = stage_dirs(work, nickname)
    # A stale report from an earlier run must never be read as this run's.
    for folder in dirs.values():
        shutil.rmtree(folder, ignore_errors=True)

    started = time.time()
    run_flow(work, work / "flow.log")
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    violations = drc_violations(read_metrics(dirs["logs"] / "5_2_route.json"))
    final = read_metrics(dirs["logs"] / "6_report.json")
    setup, hold = worst_slacks(final)
    cells = logic_cells(final)

    print(f"flow top {top}")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"wall_minutes = {wall / 60:.2f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
