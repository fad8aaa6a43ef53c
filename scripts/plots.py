#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_strobes, read_wrdata  # noqa: E402

SIZE_IN = (8.0, 5.0)
DPI = 100
REFERENCE_HZ = 10e3          # passband point of the gain bench
READY_BAND = 5e-3            # V of OUT - VREF from the settled value, as in the startup bench
RECORD_WINDOW_S = (990e-6, 1740e-6)
OUT_CLIP_MV = 120
POWERUP_FROM_US = 1.0
CAPTION_SIZE = 7.5
ALIVE_V = 1.0                # rail below which START and ACQ mean nothing


class PlotError(Exception):
    pass


# RUN FILES

def read_columns(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        columns = read_wrdata(path, names, scale)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return {name: np.array(values) for name, values in columns.items()}


def read_point(path, names):
    """One row of values written by wrdata after an operating point, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no operating point file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise PlotError(f"{path} should hold a header and one row of as many values")
    header = [name.lower() for name in rows[0]]
    point = {}
    for name in names:
        if name.lower() not in header:
            raise PlotError(f"{path} has no column {name}")
        try:
            point[name] = float(rows[1][header.index(name.lower())])
        except ValueError:
            raise PlotError(f"{path}: unreadable value of {name}") from None
        if not math.isfinite(point[name]):
            raise PlotError(f"{path}: {name} is not finite")
    return point


def read_figures(path):
    """The 'name = number' lines of a post script's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure {line!r}") from None
    return figures


def read_run(folder, bench):
    """The run folder of a bench and the record that the plots target wrote beside it."""
    folder = Path(folder)
    record = folder / "run.txt"
    if not record.is_file():
        raise PlotError(f"no run record {record}")
    info = {}
    for number, line in enumerate(record.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or not value.strip():
            raise PlotError(f"{record}:{number}: unreadable line {line!r}")
        info[key.strip()] = value.strip()
    for key in ("command", "corner", "commit", "changed_files"):
        if key not in info:
            raise PlotError(f"{record} has no {key}")
    if not info["changed_files"].isdigit():
        raise PlotError(f"{record}: changed_files is not a count")
    run = folder / "spec" / bench / info["corner"]
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    return run, info


def cell_sources(path):
    """The cells of a run, each as extracted, schematic or standard cell."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no cell netlist {path}")
    extracted = set()
    sources = {}
    for line in path.read_text().splitlines():
        note = re.fullmatch(r"\*\s*(\S+), extracted\b.*", line.strip())
        if note:
            extracted.add(note.group(1).lower())
        header = re.match(r"\.subckt\s+(\S+)", line.strip(), re.IGNORECASE)
        if header:
            name = header.group(1)
            if name.lower() in extracted:
                sources[name] = "extracted"
            elif name.lower().startswith("sg13g2_"):
                sources[name] = "standard cell"
            else:
                sources[name] = "schematic"
    if not sources:
        raise PlotError(f"{path} holds no cell")
    return sources


def words(names):
    names = [name.replace("_", " ") for name in names]
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def source_line(run):
    sources = cell_sources(run / "cells.spice")
    parts = []
    for kind, label in (("extracted", "extracted {}"), ("schematic", "schematic {}"),
                        ("standard cell", "{} from the standard-cell netlist")):
        names = [name for name, source in sources.items() if source == kind]
        if names:
            parts.append(label.format(words(names) if kind != "standard cell" else ", ".join(names)))
    return "Source: " + ", ".join(parts)


def run_line(info):
    changes = "" if info["changed_files"] == "0" else " + uncommitted changes"
    return f"Run: {info['command']}, commit {info['commit']}{changes}"


# MEASURES

def band_edges(freq, magnitude, reference=REFERENCE_HZ):
    """Gain at the reference frequency and the -3 dB points below and above it.

    The low corner is None when the response does not fall 3 dB inside the sweep."""
    if not freq[0] < reference < freq[-1]:
        raise PlotError("the sweep does not hold the reference frequency")
    log_freq = np.log10(freq)
    gain = 10 ** np.interp(math.log10(reference), log_freq, np.log10(magnitude))
    limit = gain / math.sqrt(2)
    above = int(np.searchsorted(freq, reference))
    high = low = None
    for k in range(above - 1, len(freq) - 1):
        if magnitude[k] > limit >= magnitude[k + 1]:
            share = (magnitude[k] - limit) / (magnitude[k] - magnitude[k + 1])
            high = 10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
            break
    if high is None:
        raise PlotError("the response does not fall 3 dB above the reference frequency")
    for k in range(above, 0, -1):
        if magnitude[k] > limit >= magnitude[k - 1]:
            share = (magnitude[k] - limit) / (magnitude[k] - magnitude[k - 1])
            low = 10 ** (log_freq[k] - share * (log_freq[k] - log_freq[k - 1]))
            break
    return gain, low, high


def trip_points(drive, out, rail):
    """Input at which OUT crosses half the rail going up, and then going down."""
    half = rail / 2
    if out[0] >= half[0]:
        raise PlotError("OUT does not start low")
    up = down = None
    for k in range(len(out) - 1):
        v0, v1 = out[k] - half[k], out[k + 1] - half[k + 1]
        if up is None and v0 < 0 <= v1:
            up = drive[k] + (drive[k + 1] - drive[k]) * v0 / (v0 - v1)
        elif up is not None and v0 > 0 >= v1:
            down = drive[k] + (drive[k + 1] - drive[k]) * v0 / (v0 - v1)
            break
    if up is None or down is None:
        raise PlotError("OUT does not trip both ways")
    return up, down


def falls(times, signal, rail):
    """Times at which a signal that follows the rail falls through half of it."""
    level = signal - rail / 2
    found = []
    for k in range(len(times) - 1):
        if level[k] > 0 >= level[k + 1] and rail[k] > ALIVE_V:
            found.append(times[k] + (times[k + 1] - times[k]) * level[k] / (level[k] - level[k + 1]))
    return found


def first_rise(times, values, level):
    for k in range(len(times) - 1):
        if values[k] < level <= values[k + 1]:
            return times[k] + (times[k + 1] - times[k]) * (level - values[k]) / (values[k + 1] - values[k])
    raise PlotError(f"the waveform never reaches {level:.4g}")


# FIGURES

def new_figure(rows, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, list(axes[:, 0])


def finish(figure, title, run, info, out):
    import matplotlib.pyplot as plt
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.035, source_line(run) + f", at {info['corner']}.", fontsize=CAPTION_SIZE)
    figure.text(0.01, 0.008, run_line(info), fontsize=CAPTION_SIZE)
    figure.tight_layout(rect=(0, 0.06, 1, 0.96))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def gain_phase(run, info, out):
    w = read_columns(run / "preamp_ac.txt", ["out_re", "out_im"], scale="frequency")
    freq = w["frequency"]
    response = w["out_re"] + 1j * w["out_im"]
    magnitude = np.abs(response)
    if np.any(magnitude <= 0) or np.any(freq <= 0):
        raise PlotError("the response holds a zero")
    gain, low, high = band_edges(freq, magnitude)
    phase = np.degrees(np.unwrap(np.angle(response)))
    # Draw the passband phase near 0 deg rather than a whole turn away.
    phase -= 360 * round(np.interp(math.log10(REFERENCE_HZ), np.log10(freq), phase) / 360)

    figure, (top, bottom) = new_figure(2)
    gain_db = 20 * math.log10(gain)
    top.semilogx(freq, 20 * np.log10(magnitude), color="tab:blue")
    top.axhline(gain_db - 3.01, color="grey", linestyle=":", linewidth=1)
    top.plot([high], [gain_db - 3.01], "o", color="tab:red")
    top.annotate(f"f3dB = {high / 1e3:.0f} kHz", (high, gain_db - 3.01), xytext=(-95, -25),
                 textcoords="offset points", color="tab:red", arrowprops={"arrowstyle": "->", "color": "tab:red"})
    if low is not None:
        top.plot([low], [gain_db - 3.01], "o", color="tab:green")
        top.annotate(f"high-pass corner {low:.1f} Hz\n(offset-null loop)", (low, gain_db - 3.01), xytext=(15, -25),
                     textcoords="offset points", color="tab:green",
                     arrowprops={"arrowstyle": "->", "color": "tab:green"})
    top.text(REFERENCE_HZ, gain_db + 2, f"{gain:.2f} V/V ({gain_db:.1f} dB) at 10 kHz", ha="center")
    top.set_ylabel("|OUT - VREF| / EMF (dB)")
    top.set_ylim(gain_db - 45, gain_db + 8)
    bottom.semilogx(freq, phase, color="tab:blue")
    bottom.axvline(high, color="tab:red", linestyle=":", linewidth=1)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_xlim(freq[0], freq[-1])
    bottom.set_yticks(np.arange(-360, 181, 90))
    finish(figure, "Preamplifier response, OUT - VREF from the head EMF through 250 Ohm and 5 mH", run, info, out)
    return {"gain": gain, "low_hz": low, "f3db_hz": high}


def comparator_transfer(run, info, out):
    w = read_columns(run / "comparator_transfer.txt", ["vd", "out_level", "rail"])
    drive, level, rail = w["vd"], w["out_level"], w["rail"]
    up, down = trip_points(drive, level, rail)
    peak = int(np.argmax(drive))

    figure, (axis,) = new_figure(1)
    axis.plot(drive[:peak + 1] * 1e3, level[:peak + 1], color="tab:blue", label="input rising")
    axis.plot(drive[peak:] * 1e3, level[peak:], color="tab:orange", linestyle="--", label="input falling")
    axis.axhline(rail[0] / 2, color="grey", linestyle=":", linewidth=1)
    for trip, name, colour, offset in ((up, "rising trip", "tab:blue", 8), (down, "falling trip", "tab:orange", -8)):
        axis.axvline(trip * 1e3, color=colour, linestyle=":", linewidth=1)
        axis.plot([trip * 1e3], [rail[0] / 2], "o", color=colour)
        axis.annotate(f"{name}\n{trip * 1e3:+.1f} mV", (trip * 1e3, rail[0] / 2), xytext=(offset, 0),
                      textcoords="offset points", ha="left" if offset > 0 else "right", va="center")
    axis.text(0.5, 0.6, "The loops at the trips are\nthe switching's kickback on IN\nthrough the 1 kOhm source.",
              transform=axis.transAxes, ha="center", fontsize=8)
    axis.set_xlabel("IN - VREF (mV)")
    axis.set_ylabel("Comparator OUT (V)")
    axis.set_xlim(-80, 80)
    axis.legend(loc="upper left")
    title = (f"Comparator transfer over a 1 mV/us triangle, window {(up - down) * 1e3:.1f} mV "
             "(bias and level shifter as load)")
    finish(figure, title, run, info, out)
    return {"trip_up": up, "trip_down": down}


def decoded_record(run, info, out):
    w = read_columns(run / "decoded_record.txt", ["head_emf", "out_ref", "threshold", "rx_level"])
    try:
        strobes = read_strobes(run / "strobes.txt")
    except MeasureError as error:
        raise PlotError(str(error)) from None
    figures = read_figures(run / "post.log")
    for name in ("strobes", "bit_errors"):
        if name not in figures:
            raise PlotError(f"{run / 'post.log'} has no {name}")
    if figures["strobes"] != len(strobes):
        raise PlotError(f"{run / 'strobes.txt'} and the post script disagree on the strobe count")
    start, stop = RECORD_WINDOW_S
    if w["time"][-1] < stop:
        raise PlotError("the run ends before the record")
    kept = (w["time"] >= start) & (w["time"] <= stop)
    t = w["time"][kept] * 1e6
    shown = [(time, bit) for time, bit in strobes if start <= time <= stop]
    if not shown:
        raise PlotError("no strobe in the record window")

    figure, (emf, preamp, logic) = new_figure(3, heights=[1, 1.4, 1])
    emf.plot(t, w["head_emf"][kept] * 1e3, color="tab:blue")
    emf.set_ylabel("Head EMF (mV)")

    # OUT swings far past the window, so the axis is cut at a few windows to show the crossings.
    out_mv = w["out_ref"][kept] * 1e3
    threshold_mv = w["threshold"][kept] * 1e3
    preamp.plot(t, out_mv, color="tab:blue", label="OUT - VREF")
    preamp.plot(t, threshold_mv, color="tab:red", linewidth=1.2, label="REFIN - VREF (switched threshold)")
    preamp.axhline(0, color="grey", linewidth=0.8)
    preamp.set_ylim(-OUT_CLIP_MV, OUT_CLIP_MV)
    preamp.set_title(f"OUT - VREF (blue, peaks of {out_mv.min():.0f} and {out_mv.max():+.0f} mV cut off) "
                     "against REFIN - VREF, the comparator's switched threshold (red)",
                     loc="left", fontsize=8, pad=3)
    preamp.set_ylabel("mV")

    logic.plot(t, w["rx_level"][kept], color="tab:blue", label="RX")
    for time, bit in shown:
        logic.axvline(time * 1e6, color="tab:green", linewidth=0.8)
        logic.text(time * 1e6, 1.35, str(bit), color="tab:green", ha="center", fontsize=9, fontweight="bold")
    logic.set_ylim(-0.15, 1.6)
    logic.set_ylabel("RX (V)")
    logic.set_xlabel("Time (us)")
    logic.set_xlim(start * 1e6, stop * 1e6)
    bits = "".join(str(bit) for _, bit in shown)
    peak_mv = np.max(np.abs(w["head_emf"][kept])) * 1e3
    title = (f"Decoded record, {peak_mv:.0f} mV peak: the strobes (green) give {bits}, "
             f"{figures['bit_errors']:.0f} bit errors")
    finish(figure, title, run, info, out)
    return {"bits": bits, "bit_errors": figures["bit_errors"]}


def powerup(run, info, out):
    w = read_columns(run / "powerup.txt", ["vdda", "start", "acq", "offset"])
    point = read_point(run / "powerup_op.txt", ["op_offset", "op_vdda", "op_start", "op_acq"])
    settled = point["op_offset"]
    rail = point["op_vdda"]
    # A failed operating point falls back to a short transient, which leaves no rail or the bias
    # still starting.
    if rail < ALIVE_V or point["op_start"] > 0.1 * rail or point["op_acq"] > 0.1 * rail:
        raise PlotError("the operating point is not the settled channel")
    t = w["time"]
    t95 = first_rise(t, w["vdda"], 0.95 * rail)
    start_falls = falls(t, w["start"], w["vdda"])
    acq_falls = falls(t, w["acq"], w["vdda"])
    if not start_falls or not acq_falls:
        raise PlotError("START or ACQ never falls")
    start_fall, acq_fall = start_falls[-1], acq_falls[-1]

    # Events from the ramp at 1 us to the release near 450 us, so time is drawn on a log scale.
    figure, (supplies, swing, preamp) = new_figure(3, heights=[1.2, 1, 1])
    us = t * 1e6
    shown = us >= POWERUP_FROM_US
    supplies.plot(us[shown], w["vdda"][shown], color="tab:blue", label="VDDA")
    supplies.plot(us[shown], w["start"][shown], color="tab:orange", label="START")
    supplies.plot(us[shown], w["acq"][shown], color="tab:green", linestyle="--", label="ACQ")
    supplies.set_ylabel("V")
    supplies.set_ylim(-0.2, rail * 1.25)
    supplies.legend(loc="upper left", ncol=3, fontsize=8)
    for time, name, side in ((start_fall, "START", 1), (acq_fall, "ACQ", -1)):
        supplies.annotate(f"{name} falls {(time - t95) * 1e6:.1f} us\nafter 95% of VDDA",
                          (time * 1e6, rail / 2), xytext=(8 * side, 0), textcoords="offset points",
                          va="center", ha="left" if side > 0 else "right", fontsize=8)
    for axis in (supplies, swing, preamp):
        axis.axvline(t95 * 1e6, color="grey", linestyle=":", linewidth=1)
    swing.text(t95 * 1e6, 0.8, " VDDA at 95%", transform=swing.get_xaxis_transform(), fontsize=8, color="grey")

    offset_mv = w["offset"][shown] * 1e3
    swing.plot(us[shown], offset_mv, color="tab:blue")
    swing.set_ylabel("OUT - VREF\n(mV)")

    preamp.plot(us[shown], offset_mv, color="tab:blue", label="OUT - VREF")
    preamp.axhspan((settled - READY_BAND) * 1e3, (settled + READY_BAND) * 1e3, color="tab:green", alpha=0.15,
                   label=f"settled {settled * 1e3:+.2f} mV ± 5 mV")
    preamp.set_ylim(settled * 1e3 - 10, settled * 1e3 + 10)
    preamp.set_yticks(np.arange(-10, 11, 5) + round(settled * 1e3))
    preamp.set_ylabel("OUT - VREF,\nzoomed (mV)")
    preamp.legend(loc="upper left", ncol=2, fontsize=8)
    preamp.set_xscale("log")
    preamp.set_xlim(POWERUP_FROM_US, us[-1])
    preamp.set_xlabel("Time (us, log scale)")
    title = "Power-up on a 10 us ramp of VDDA from 1 us, quiet head"
    finish(figure, title, run, info, out)
    return {"t95": t95, "start_fall": start_fall, "acq_fall": acq_fall, "settled": settled}


FIGURES = {
    "gain_phase": gain_phase,
    "comparator_transfer": comparator_transfer,
    "decoded_record": decoded_record,
    "powerup": powerup,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a datasheet figure from its run of sweeps/plots.toml.")
    parser.add_argument("figure", choices=sorted(FIGURES))
    parser.add_argument("folder", help="the --out folder of the figure's signoff sim run")
    parser.add_argument("png")
    arguments = parser.parse_args(argv[1:])
    try:
        run, info = read_run(arguments.folder, arguments.figure)
        figures = FIGURES[arguments.figure](run, info, arguments.png)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
