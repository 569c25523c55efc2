"""Waveforms from ngspice: binary raw files, threshold crossings and VCD event traces."""

import re

import numpy as np


def read_raw(path):
    """The first plot of an ngspice binary raw file, as {vector name: array}."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plots are not read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks its sizes") from error
    if count != len(names):
        raise ValueError(f"{path}: {count} variables declared, {len(names)} named")

    body = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise ValueError(f"{path}: {body.size} values for {count} x {points}")
    table = body[: count * points].reshape(points, count)
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be equal 1-D arrays")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


_VCD_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Value changes of every scalar and vector in a VCD file, as {name: [(seconds, value)]}.

    Scalars give '0', '1', 'x' or 'z'; vectors give their bit string. Real values give floats.
    """
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", text)
    if not match or match.group(2) not in _VCD_SCALE:
        raise ValueError(f"{path}: no readable $timescale")
    scale = int(match.group(1)) * _VCD_SCALE[match.group(2)]

    names = {}
    for ident, name in re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        names.setdefault(ident, []).append(name)
    if not names:
        raise ValueError(f"{path}: no variables")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ValueError(f"{path}: no $enddefinitions")

    changes = {name: [] for idents in names.values() for name in idents}
    now = 0.0
    for line in body[1].splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            now = int(line[1:]) * scale
            continue
        if line[0] in "bBrR":
            value, _, ident = line[1:].partition(" ")
            parsed = float(value) if line[0] in "rR" else value.lower()
        elif line[0] in "01xzXZ":
            parsed, ident = line[0].lower(), line[1:]
        else:
            raise ValueError(f"{path}: unreadable line {line!r}")
        ident = ident.strip()
        if ident not in names:
            raise ValueError(f"{path}: unknown identifier {ident!r}")
        for name in names[ident]:
            changes[name].append((now, parsed))
    return changes


def value_at(changes, seconds):
    """The value a trace holds at a time, or None before its first change."""
    value = None
    for when, new in changes:
        if when > seconds:
            break
        value = new
    return value


def rise_time(time, value, low, high, after=0.0):
    """10-90 style time of the first rise after a time between two levels, and the slope at
    their middle (V/s)."""
    start = crossings(time, value, low)
    start = start[start > after]
    if start.size == 0:
        raise ValueError(f"no rise through {low:.3f} after {after:.3e} s")
    stop = crossings(time, value, high)
    stop = stop[stop > start[0]]
    middle = crossings(time, value, (low + high) / 2)
    middle = middle[middle > start[0]]
    if stop.size == 0 or middle.size == 0:
        raise ValueError(f"the rise after {start[0]:.3e} s never reaches {high:.3f}")
    i = int(np.searchsorted(time, middle[0]))
    slope = (value[i] - value[i - 1]) / (time[i] - time[i - 1])
    return float(stop[0] - start[0]), float(slope)
