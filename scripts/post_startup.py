#!/usr/bin/env python3
"""Settling of the bias after the analog rail reaches 95%, the order in which START falls, and the
time until the channel is ready."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, count_edges, first_crossing, last_crossing,  # noqa: E402
                     mean_after, read_wrdata, settle_time)

LADDER_TOLERANCE = 0.02      # share of the final ladder current
# START may fall once the window is within 3 mV of its final 60 mV.
RELEASE_TOLERANCE = 0.05     # share of the final ladder current, when START falls
VREF_TOLERANCE = 2e-3        # V from its final value
# The divider's share of the rail moves by up to 14 mV over the ramp (rppd voltage coefficient,
# ff_hot), so a lagging or displaced VREF is told apart from that by 20 mV.
TRACK_TOLERANCE = 20e-3      # V from its final share of the present rail, when START falls
ALIVE = 1.0                  # V of rail below which START and ACQ mean nothing
READY_BAND = 5e-3            # V of OUT - VREF from the settled loop's value
RX_LOW = 0.2                 # share of the logic rail
RX_HIGH = 0.8

COLUMNS = ["vdda", "iladder", "vref", "start", "acq", "offset", "rx", "vddl"]
OP_COLUMNS = ["op_offset", "op_vdda", "op_start", "op_acq"]


def read_operating_point(path):
    """The settled channel's OUT - VREF and rail, from the operating point of the same deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no operating point file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path} should hold a header and one row")
    header = [name.lower() for name in lines[0]]
    point = {}
    for name in OP_COLUMNS:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        try:
            point[name] = float(lines[1][header.index(name)])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable value of {name}") from None
        if not math.isfinite(point[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    # ngspice falls back from a failed operating point to a short transient one, which starts
    # from the ramp's first value and leaves no rail, or leaves the bias still starting.
    rail = point["op_vdda"]
    if rail < ALIVE:
        raise MeasureError(f"the operating point has no rail ({rail:.3g} V)")
    for name in ("op_start", "op_acq"):
        if point[name] > 0.1 * rail:
            raise MeasureError(f"{name[3:].upper()} is high in the operating point, so it is not the settled channel")
    return point["op_offset"], rail


def last_fall(times, signal, rail, name):
    """Time at which a signal following the rail falls below half of it for good."""
    alive = [k for k, v in enumerate(rail) if v > ALIVE]
    if not alive:
        raise MeasureError("the rail never comes up")
    if signal[-1] >= 0.1 * rail[-1]:
        raise MeasureError(f"{name} never falls")
    high = [k for k in alive if signal[k] >= 0.5 * rail[k]]
    if not high:
        raise MeasureError(f"{name} is low from the first sample")
    k = high[-1]
    if k + 1 >= len(times):
        raise MeasureError(f"{name} never falls")
    before = signal[k] - 0.5 * rail[k]
    after = signal[k + 1] - 0.5 * rail[k + 1]
    return times[k] + (times[k + 1] - times[k]) * before / (before - after)


def band_entry(times, values, centre, band):
    """Time after which the waveform stays within centre +- band, interpolated at the band's edge."""
    if abs(values[-1] - centre) > band:
        raise MeasureError(f"{values[-1] - centre:+.4g} V from the settled value at the end of the run")
    outside = [k for k, v in enumerate(values) if abs(v - centre) > band]
    if not outside:
        return times[0]
    k = outside[-1]
    edge = centre + band if values[k] > centre else centre - band
    return times[k] + (times[k + 1] - times[k]) * (values[k] - edge) / (values[k] - values[k + 1])


def edges_after(times, rx, vddl, start, low_at_start=True):
    """Full RX swings from start to the end of the run."""
    if vddl <= 0:
        raise MeasureError("no logic rail")
    kept = [k for k, time in enumerate(times) if time >= start]
    edges, state = count_edges([times[k] for k in kept], [rx[k] for k in kept],
                               RX_LOW * vddl, RX_HIGH * vddl)
    if low_at_start and state != 0:
        raise MeasureError("RX is high when the comparator is released")
    return edges


def main(argv):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settled, full_rail = read_operating_point(run / "startup_op.txt")
        w = read_wrdata(run / "startup.txt", COLUMNS)
        t = w["time"]
        tail = t[-1] - 0.05 * (t[-1] - t[0])
        vdd = mean_after(t, w["vdda"], tail)
        if vdd < 0.99 * full_rail:
            raise MeasureError(f"the rail ends at {vdd:.4g} V, short of its operating point's {full_rail:.4g} V")
        ladder = mean_after(t, w["iladder"], tail)
        vref = mean_after(t, w["vref"], tail)
        t95 = first_crossing(t, w["vdda"], 0.95 * vdd)
        if t95 is None:
            raise MeasureError("the rail never reaches 95%")
        if ladder <= 0:
            raise MeasureError("no ladder current")

        # BIAS
        t_ladder = settle_time(t, w["iladder"], ladder, LADDER_TOLERANCE * ladder)
        t_vref = settle_time(t, w["vref"], vref, VREF_TOLERANCE)
        if w["start"][-1] > 0.1 * vdd:
            raise MeasureError("START never falls")
        t_start = last_crossing(t, w["start"], 0.5 * vdd, rising=False)
        if t_start is None:
            raise MeasureError("START is low from the first sample")
        t_release = next(time for time, rail, start in zip(t, w["vdda"], w["start"])
                         if rail > ALIVE and start < 0.5 * rail)
        t_usable = settle_time(t, w["iladder"], ladder, RELEASE_TOLERANCE * ladder)
        share = vref / vdd
        t_track = settle_time(t, w["vref"], [share * v for v in w["vdda"]], TRACK_TOLERANCE)

        # READINESS
        t_acq = last_fall(t, w["acq"], w["vdda"], "ACQ")
        t_band = band_entry(t, w["offset"], settled, READY_BAND)
        edges = edges_after(t, w["rx"], min(w["vddl"]), t_acq)
    except MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    errors = int(t_release < t_usable) + int(t_release < t_track)
    ready = max(t_acq, t_band) - t95
    print(f"ladder_ua = {ladder * 1e6:.4f}")
    print(f"ladder_settle_us = {(t_ladder - t95) * 1e6:.3f}")
    print(f"vref_settle_us = {(t_vref - t95) * 1e6:.3f}")
    print(f"start_fall_us = {(t_start - t95) * 1e6:.3f}")
    print(f"settle_us = {(max(t_ladder, t_vref, t_start) - t95) * 1e6:.3f}")
    print(f"release_errors = {errors}")
    print(f"settled_offset_mv = {settled * 1e3:.4f}")
    print(f"acq_fall_us = {(t_acq - t95) * 1e6:.3f}")
    print(f"band_entry_us = {(t_band - t95) * 1e6:.3f}")
    print(f"ready_signed_us = {ready * 1e6:.3f}")
    print(f"ready_us = {max(0.0, ready) * 1e6:.3f}")
    print(f"release_edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
