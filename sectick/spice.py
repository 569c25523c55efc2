"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

# the kit's models need HSPICE compatibility; one thread a run
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
set numdgt=10
"""

ERROR = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*doAnalyses: .*|.*timestep too small.*|"
                   r".*unable to open.*)$",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff hands to a command bench."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset") from None


def run(folder, name, minutes=90):
    """Run folder/name.sp in batch in its own folder and return the log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck}: over {minutes} minutes") from None
    text = log.read_text(errors="replace")
    problems = [line for line in ERROR.findall(text) if "warning" not in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return text


def measures(log_text):
    """The 'name = value' lines that ngspice printed, as floats."""
    values = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$",
                                  log_text, re.MULTILINE):
        values[name.lower()] = float(value)
    return values


def command_main(main, name):
    """Run a command bench's main, and exit non-zero with one line when a simulation fails."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
