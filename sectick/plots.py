"""Datasheet curves: the curve benches run through signoff, and the PNGs drawn from them."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sectick.linearity import CODES, LSB_PS, PERIOD_PS, peak, read_sweep, rms_error, sweep_caption, sweep_density

CONFIG = "benches/curves.toml"
CORNERS = ("tt", "ss", "ff")

# bench, corner and the file its deck writes
RUNS = [("dll", "tt", "dll_lock.txt")]
RUNS += [("curve_delay", corner, "curve_delay.txt") for corner in CORNERS]
RUNS += [("curve_span", corner, "curve_span.txt") for corner in CORNERS]

# reset release and reference period of the dll bench
RELEASE_S = 6.1e-9
PERIOD_S = 4e-9

SPAN_MIN_PS = 306.0
SPAN_MAX_PS = 569.0
SPAN_IDEAL_PS = 7 * LSB_PS

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def data_file(runs, bench, corner, name):
    return Path(runs) / f"{bench}.{corner}" / "spec" / bench / corner / name


def run_one(out, bench, corner, name):
    log = Path(out) / f"{bench}.{corner}.txt"
    command = [
        "signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
        "--out", str(Path(out) / f"{bench}.{corner}"),
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return f"{bench} at {corner}: signoff sim exited {result.returncode}, see {log}"
    if not data_file(out, bench, corner, name).is_file():
        return f"{bench} at {corner}: the run wrote no {name}"
    return None


def run(out, jobs):
    Path(out).mkdir(parents=True, exist_ok=True)
    # at most two simulations at once, as on every shared machine
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        failures = [message for message in pool.map(lambda entry: run_one(out, *entry), RUNS) if message]
    for message in failures:
        print(message, file=sys.stderr)
    return 1 if failures else 0


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[0] == 0 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: not a complete table of {names}")
    return {name: table[:, i] for i, name in enumerate(names)}


def figure(plt, rows=1, height=3.0):
    fig, axes = plt.subplots(rows, 1, figsize=(6.0, height), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path, rect=(0, 0, 1, 1)):
    fig.tight_layout(rect=rect)
    fig.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    print(f"{path}: {Path(path).stat().st_size // 1024} kB")


def crossing(x, y, level):
    """First x at which y reaches level, by linear interpolation, or None."""
    for i in range(len(y) - 1):
        if (y[i] - level) * (y[i + 1] - level) <= 0 and y[i] != y[i + 1]:
            return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    return None


def draw_lock(plt, runs, doc):
    data = read_columns(data_file(runs, "dll", "tt", "dll_lock.txt"))
    cycles = (data["edge_s"] - RELEASE_S) / PERIOD_S
    error_ps = data["phase_error_s"] * 1e12

    fig, (top, bottom) = figure(plt, rows=2, height=4.2)
    top.plot(cycles, data["vctrl_v"], color="tab:blue")
    top.set_ylabel("vctrl (V)")
    top.set_title("DLL lock from reset, tt, schematic")
    bottom.plot(cycles, error_ps, color="tab:red", marker=".", markersize=3)
    bottom.set_yscale("symlog", linthresh=20)
    bottom.axhspan(-20, 20, color="0.9")
    bottom.set_ylabel("line delay - period (ps)")
    bottom.set_xlabel("reference cycles from reset release")
    for axis in (top, bottom):
        axis.grid(True, which="major", alpha=0.4)
    save(fig, Path(doc) / "dll_lock.png")
    plt.close(fig)

    last = error_ps[-16:]
    print(f"dll lock, tt: vctrl {data['vctrl_v'][-1]:.3f} V at the last edge, "
          f"phase error {np.mean(last):.1f} ps mean over the last 16 edges")


def draw_delay(plt, runs, doc):
    fig, (axis,) = figure(plt)
    for corner in CORNERS:
        data = read_columns(data_file(runs, "curve_delay", corner, "curve_delay.txt"))
        axis.plot(data["vctrl_v"], data["line_ns"], marker=".", color=COLOURS[corner], label=corner)
        lock = crossing(data["vctrl_v"], data["line_ns"], PERIOD_S * 1e9)
        where = f"{lock:.3f} V" if lock is not None else "not reached"
        print(f"line delay, {corner}: {data['line_ns'][0]:.2f} ns at {data['vctrl_v'][0]:.2f} V, "
              f"{data['line_ns'][-1]:.2f} ns at {data['vctrl_v'][-1]:.2f} V, 4 ns at {where}")
    axis.axhline(PERIOD_S * 1e9, color="0.5", linestyle="--", linewidth=1)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay, cells 1 to 8 (ns)")
    axis.set_title("Open-loop line delay against vctrl, schematic")
    axis.grid(True, alpha=0.4)
    axis.legend()
    save(fig, Path(doc) / "line_delay.png")
    plt.close(fig)


def draw_span(plt, runs, doc):
    fig, (axis,) = figure(plt)
    for corner in CORNERS:
        data = read_columns(data_file(runs, "curve_span", corner, "curve_span.txt"))
        axis.plot(data["common_code"], data["span_ps"], marker=".", color=COLOURS[corner], label=corner)
        trim = crossing(data["common_code"], data["span_ps"], SPAN_IDEAL_PS)
        where = f"code {trim:.1f}" if trim is not None else "not reached"
        print(f"tap span, {corner}: {data['span_ps'][0]:.1f} ps at code 0, "
              f"{data['span_ps'][-1]:.1f} ps at code 31, 437.5 ps at {where}")
    for level in (SPAN_MIN_PS, SPAN_MAX_PS):
        axis.axhline(level, color="0.5", linestyle="--", linewidth=1)
    axis.axhline(SPAN_IDEAL_PS, color="0.3", linewidth=1)
    axis.set_xlabel("common bank code")
    axis.set_ylabel("copy 0 to copy 7 (ps)")
    axis.set_title("RC line tap span, extracted")
    axis.set_xlim(0, 31)
    axis.grid(True, alpha=0.4)
    axis.legend()
    save(fig, Path(doc) / "tap_span.png")
    plt.close(fig)


def draw_linearity(plt, sweep, doc):
    phases, codes = read_sweep(sweep)
    caption = sweep_caption(sweep)
    result = sweep_density(phases, codes)
    error = rms_error(phases, codes)
    print(f"sweep: DNL peak {peak(result.dnl):+.3f} LSB, INL peak {peak(result.inl):+.3f} LSB, "
          f"rms error {error:.3f} LSB ({caption})")

    fig, (top, bottom) = figure(plt, rows=2, height=4.2)
    index = np.arange(CODES)
    top.bar(index, result.dnl, width=0.8, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    top.set_title("DNL and INL over one reference period", fontsize="medium")
    bottom.step(index, result.inl, where="mid", color="tab:red")
    bottom.set_ylabel("INL, end point (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.axhline(0, color="0.3", linewidth=0.8)
        axis.grid(True, alpha=0.4)
        axis.set_xlim(-1, CODES)
    fig.text(0.5, 0.005, caption, ha="center", va="bottom", fontsize="x-small", wrap=True)
    save(fig, Path(doc) / "linearity.png", rect=(0, 0.04, 1, 1))
    plt.close(fig)

    fig, (axis,) = figure(plt)
    order = np.argsort(phases % PERIOD_PS)
    axis.step((phases % PERIOD_PS)[order] / 1e3, codes[order], where="post", color="tab:blue", linewidth=0.8)
    axis.set_xlabel("hit time after the reference edge (ns)")
    axis.set_ylabel("code")
    axis.set_title(f"Code against hit time, rms error {error:.2f} LSB", fontsize="medium")
    axis.set_xlim(0, PERIOD_PS / 1e3)
    axis.set_ylim(-1, CODES)
    axis.grid(True, alpha=0.4)
    fig.text(0.5, 0.005, caption, ha="center", va="bottom", fontsize="x-small", wrap=True)
    save(fig, Path(doc) / "transfer.png", rect=(0, 0.05, 1, 1))
    plt.close(fig)


def draw(runs, sweep, doc):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(doc).mkdir(parents=True, exist_ok=True)
    draw_lock(plt, runs, doc)
    draw_delay(plt, runs, doc)
    draw_span(plt, runs, doc)
    draw_linearity(plt, sweep, doc)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sectick.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run the curve benches into a folder")
    runner.add_argument("--out", default="build/curves")
    runner.add_argument("--jobs", type=int, default=2)
    drawer = commands.add_parser("draw", help="draw the PNGs from the runs and a sweep file")
    drawer.add_argument("--runs", default="build/curves")
    drawer.add_argument("--sweep", default="tests/cases/model_sweep_test_inl.txt")
    drawer.add_argument("--doc", default="doc")
    options = parser.parse_args(argv)

    if options.command == "run":
        return run(options.out, options.jobs)
    return draw(options.runs, options.sweep, options.doc)


if __name__ == "__main__":
    sys.exit(main())
