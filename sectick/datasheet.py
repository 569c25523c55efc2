"""The datasheet's results table, from a sign-off run's values.csv and the configured rows.

    python3 -m sectick.datasheet build/signoff/sectick/spec/values.csv "the CI run of ..." \
        > build/results.md

The table goes into doc/datasheet.md between its RESULTS markers.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sectick.toml"

# what each bench simulates
NETLIST = {
    "dll": "schematic", "dll_powerup": "schematic", "dll_range": "schematic",
    "dll_mismatch": "schematic",
    "pd_offset": "schematic", "ring": "schematic", "latch": "schematic",
    "rcline": "extracted line", "core": "extracted line, schematic blocks",
    "model": "model (schematic DLL, extracted line)", "drift": "extracted line",
    "rtl": "logic simulation", "flow": "routed logic",
}
# rows whose bench simulates more than one kind of netlist
ROW_NETLIST = {"tap_inl": "extracted line at the codes found on the model"}
# rows that hold under narrower conditions than their name says
ROW_SCOPE = {
    "power": "analog core alone, DLL locked, no hits, hit oscillator stopped; "
             "the logic's supply is not included",
    "cell_mismatch": "cell 4 alone, timed between its tap buffers",
}
CORNERS = ["tt", "ss", "ff"]


def rows(config=CONFIG):
    """Configured rows in order: name, bench, limit text, min, max, unit, stretch."""
    found = []
    for path in (config.parent / "sectick.limits.toml", config):
        table = tomllib.loads(path.read_text())
        for spec in table.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is not None and high is not None:
                limit = f"{low} to {high}"
            elif low is not None:
                limit = f"at least {low}"
            else:
                limit = f"at most {high}"
            found.append({"name": spec["name"], "bench": spec["figure"].split(".")[0],
                          "limit": limit, "min": low, "max": high, "unit": spec.get("unit", ""),
                          "stretch": spec.get("stretch", False)})
    return found


def read_values(path):
    """{row: {where: [values]}} from a values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for record in reader:
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(
                float(record["value"]))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def margin(row, value):
    """Distance of a value inside its limit, in the row's unit (negative when missed)."""
    candidates = []
    if row["max"] is not None:
        candidates.append(row["max"] - value)
    if row["min"] is not None:
        candidates.append(value - row["min"])
    return min(candidates)


def table(values, run):
    lines = ["| row | limit | tt | ss | ff | other | unit | least margin | simulated | run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        measured = values.get(row["name"], {})
        cells, others, margins = [], [], []
        for corner in CORNERS:
            found = measured.get(corner, [])
            cells.append(", ".join(f"{value:.4g}" for value in found))
            margins += [margin(row, value) for value in found]
        for where, found in measured.items():
            if where not in CORNERS:
                others.append(f"{', '.join(f'{value:.4g}' for value in found)} ({where})")
                margins += [margin(row, value) for value in found]
        least = f"{min(margins):.4g}" if margins else "not measured"
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        if row["name"] in ROW_SCOPE:
            name += f" ({ROW_SCOPE[row['name']]})"
        lines.append(f"| {name} | {row['limit']} | {' | '.join(cells)} | {'; '.join(others)} | "
                     f"{row['unit']} | {least} | "
                     f"{ROW_NETLIST.get(row['name'], NETLIST.get(row['bench'], row['bench']))} | "
                     f"{row['bench']} bench, {run} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    print(table(read_values(argv[1]), argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
