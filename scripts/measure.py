"""Measurements on ngspice results and decoder logs, shared by the benches' post scripts."""

import json
import math
from pathlib import Path


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    header = [name.lower() for name in lines[0]]
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields under {len(header)} names")
    columns = {}
    for name in [scale] + list(names):
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}")
        index = header.index(name.lower())
        try:
            columns[name] = [float(row[index]) for row in lines[1:]]
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    for name, values in columns.items():
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: column {name} is not finite")
    steps = columns[scale]
    if any(b < a for a, b in zip(steps, steps[1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return columns


def mean_after(times, values, start, stop=None):
    """Time-weighted mean of a waveform from start to stop, or to its end."""
    stop = times[-1] if stop is None else stop
    if stop > times[-1] or stop <= start:
        raise MeasureError("the averaging window lies outside the run")
    total = 0.0
    span = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        total += 0.5 * (va + vb) * (b - a)
        span += b - a
    if span <= 0:
        raise MeasureError("no samples after the requested start")
    return total / span


def first_crossing(times, values, level, rising=True):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def last_crossing(times, values, level, rising=True):
    found = None
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            found = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return found


def settle_time(times, values, target, tolerance):
    """Time after which the waveform stays within tolerance of target (target may be a list)."""
    targets = target if isinstance(target, list) else [target] * len(values)
    if abs(values[-1] - targets[-1]) > tolerance:
        raise MeasureError("the waveform has not settled by the end of the run")
    settled = times[0]
    for t, v, goal in zip(times, values, targets):
        if abs(v - goal) > tolerance:
            settled = t
    return settled


def count_edges(times, values, low, high):
    """Edges of a logic waveform, each a full swing from below low to above high or back.

    Returns the edge count and the starting state (0 or 1); a start between the thresholds fails.
    """
    if not low < high:
        raise MeasureError("the low threshold must lie below the high one")
    first = values[0]
    if first <= low:
        state = 0
    elif first >= high:
        state = 1
    else:
        raise MeasureError(f"the waveform starts between the thresholds ({first:.3g})")
    start = state
    edges = 0
    for v in values[1:]:
        if state == 0 and v >= high:
            state, edges = 1, edges + 1
        elif state == 1 and v <= low:
            state, edges = 0, edges + 1
    return edges, start


# DECODER LOG

def read_strobes(path):
    """Strobes written by the decode testbench: lines '<ns> <bit>' and '<ns> card <0|1>'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no decoder log {path}")
    strobes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) == 2 and fields[1] in ("0", "1"):
                strobes.append((float(fields[0]) * 1e-9, int(fields[1])))
            elif len(fields) == 3 and fields[1] == "card" and fields[2] in ("0", "1"):
                float(fields[0])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
    return strobes


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record description {path}")
    record = json.loads(path.read_text())
    for key in ("bits", "data_first", "data_bits", "cell_s", "start_s"):
        if key not in record:
            raise MeasureError(f"{path} has no {key}")
    return record


def bit_errors(strobes, record):
    """Data bits not strobed out with their value, plus strobes that match no bit of the record.

    A strobe belongs to the cell whose closing boundary lies within half a cell of it.
    """
    bits = record["bits"]
    cell = record["cell_s"]
    start = record["start_s"]
    data = range(record["data_first"], record["data_first"] + record["data_bits"])
    taken = {}
    errors = 0
    for time, value in strobes:
        index = round((time - start) / cell) - 1
        if not 0 <= index < len(bits) or index in taken:
            errors += 1
            continue
        taken[index] = value
        if index not in data and value != int(bits[index]):
            errors += 1
    for index in data:
        if taken.get(index) != int(bits[index]):
            errors += 1
    return errors
