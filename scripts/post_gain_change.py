#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, first_crossing, read_wrdata  # noqa: E402
from post_startup import edges_after, read_operating_point  # noqa: E402

READY_BAND = 5e-3            # V of OUT - VREF from the settled loop's value at the new step
COLUMNS = ["vdda", "vddl", "offset", "ready", "rx", "gain1"]
STEPS = (("up", 2), ("down", 0))


def settled_point(path):
    """The slow loop's OUT - VREF in an operating point that has FAST low as well."""
    offset, rail = read_operating_point(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [name.lower() for name in lines[0]]
    if "op_fast" not in header:
        raise MeasureError(f"{path} has no column op_fast")
    try:
        fast = float(lines[1][header.index("op_fast")])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: unreadable value of op_fast") from None
    if not fast < 0.1 * rail:
        raise MeasureError(f"FAST is high in the operating point of {path.name}")
    return offset


def gain_edges(times, gain, vddl):
    """The rising and then the falling GAIN1 edge at the channel's pin, at half the logic rail."""
    rise = first_crossing(times, gain, 0.5 * vddl, rising=True)
    if rise is None:
        raise MeasureError("GAIN1 never rises")
    later = [k for k, time in enumerate(times) if time > rise]
    fall = first_crossing([times[k] for k in later], [gain[k] for k in later], 0.5 * vddl,
                          rising=False)
    if fall is None:
        raise MeasureError("GAIN1 never falls after its rising edge")
    return rise, fall


def window(columns, start, stop):
    """The samples from the last one at or before start to the last one at or before stop."""
    times = columns["time"]
    first = max(k for k, time in enumerate(times) if time <= start)
    last = max(k for k, time in enumerate(times) if time <= stop)
    if last - first < 2:
        raise MeasureError(f"fewer than three samples from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    return {name: values[first:last + 1] for name, values in columns.items()}


def release_time(times, ready, vddl, edge):
    """READY's last rise through half the logic rail, or the edge itself if READY never fell."""
    if ready[-1] < 0.5 * vddl:
        raise MeasureError(f"READY is still low at the end of the step from {edge * 1e6:.1f} us")
    low = [k for k, value in enumerate(ready) if value < 0.5 * vddl]
    if not low:
        return edge
    k = low[-1]
    before = ready[k] - 0.5 * vddl
    after = ready[k + 1] - 0.5 * vddl
    return times[k] + (times[k + 1] - times[k]) * before / (before - after)


def band_entry(times, values, centre, band, name):
    """Time after which the waveform stays within centre +- band to the end of the step."""
    if abs(values[-1] - centre) > band:
        raise MeasureError(f"OUT - VREF ends the step {name} {(values[-1] - centre) * 1e3:+.3f} mV "
                           f"from its settled value of {centre * 1e3:.3f} mV")
    outside = [k for k, v in enumerate(values) if abs(v - centre) > band]
    if not outside:
        return times[0]
    k = outside[-1]
    edge = centre + band if values[k] > centre else centre - band
    return times[k] + (times[k + 1] - times[k]) * (values[k] - edge) / (values[k] - values[k + 1])


def measure_step(columns, name, start, stop, settled, vddl):
    part = window(columns, start, stop)
    release = release_time(part["time"], part["ready"], vddl, start)
    band = max(start, band_entry(part["time"], part["offset"], settled, READY_BAND, name))
    held = [v for time, v in zip(part["time"], part["offset"]) if start <= time <= release] or [0.0]
    return {
        f"gain_change_{name}_us": (max(release, band) - start) * 1e6,
        f"gain_release_{name}_us": (release - start) * 1e6,
        f"gain_band_entry_{name}_us": (band - start) * 1e6,
        f"gain_hold_peak_{name}_mv": max(held, key=abs) * 1e3,
        f"gain_settled_{name}_mv": settled * 1e3,
    }, edges_after(part["time"], part["rx"], vddl, release)


def main(argv):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    edges = 0
    try:
        settled = {code: settled_point(run / f"gain_change_op_{code}.txt") for _, code in STEPS}
        w = read_wrdata(run / "gain_change.txt", COLUMNS)
        t = w["time"]
        vddl = min(w["vddl"][k] for k, time in enumerate(t) if time >= 0.5 * t[-1])
        if vddl <= 0:
            raise MeasureError("no logic rail")
        up, down = gain_edges(t, w["gain1"], vddl)
        if window(w, 0.5 * up, up)["ready"][-1] < 0.5 * vddl:
            raise MeasureError("READY is low at the first GAIN edge, so the power-up acquisition has not ended")
        for (name, code), (start, stop) in zip(STEPS, ((up, down), (down, t[-1]))):
            step, step_edges = measure_step(w, name, start, stop, settled[code], vddl)
            figures.update(step)
            edges += step_edges
    except MeasureError as error:
        print(f"post_gain_change: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # One row holds both directions, so each time is printed again under a shared name.
    for name, _ in STEPS:
        print(f"gain_change_us = {figures[f'gain_change_{name}_us']:.4f}")
    print(f"gain_change_edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
