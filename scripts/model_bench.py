#!/usr/bin/env python3
"""Fit the channel model at one corner and compare its comparator edges with the transistors'."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import head_record  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HEAD_OHM = 250.0
HEAD_HENRY = 5.0e-3
HEAD_MV = 20.0
RATE = 20.0e3
MODEL_STEP_NS = 10.0
RECORD_STEP = 0.5e-6  # PWL points of the head record, half as many as the decode benches'
SIM_SECONDS = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


# FIGURES AND TABLES

def figures(text):
    """Every 'name = number' line of a simulator log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is not a number: {line.strip()}")
            found[match[1]] = value
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def table(path, names, scale="time"):
    """Scale and named columns of a wrdata file, as arrays."""
    try:
        columns = read_wrdata(path, names, scale)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return np.array(columns[scale]), {name: np.array(columns[name]) for name in names}


# PREAMP RESPONSE

def head_pole_hz(input_ohm):
    return (HEAD_OHM + input_ohm) / HEAD_HENRY / (2.0 * math.pi)


def response(frequency, gain, highpass_hz, pole1_hz, pole2_hz, head_hz):
    s = 1j * frequency
    return (gain * (s / highpass_hz) / (1.0 + s / highpass_hz) / (1.0 + s / head_hz)
            / (1.0 + s / pole1_hz) / (1.0 + s / pole2_hz))


def fit_response(frequency, measured, input_ohm):
    """Gain, null-loop corner and two poles of the response from the head EMF to OUT - VREF.

    The gain is read at 5 kHz, the corner is fitted below 100 Hz and the poles from 10 to 500 kHz,
    where a Lorentzian pulse of 7.5 us holds its energy. A joint fit let the many low points pull
    the gain 1.5% low.
    """
    head_hz = head_pole_hz(input_ohm)
    gain = float(abs(measured[np.argmin(abs(frequency - 5.0e3))]))

    low = frequency <= 100.0
    if np.count_nonzero(low) < 3:
        raise BenchError("the response has fewer than three points below 100 Hz")

    def low_residual(log_corner):
        corner = np.exp(log_corner[0])
        s = 1j * frequency[low] / corner
        ratio = np.log(gain * s / (1.0 + s) / measured[low])
        return np.concatenate([ratio.real, ratio.imag])

    highpass = float(np.exp(least_squares(low_residual, [np.log(8.0)]).x[0]))

    band = (frequency >= 1.0e4) & (frequency <= 5.0e5)
    if np.count_nonzero(band) < 4:
        raise BenchError("the response has fewer than four points from 10 to 500 kHz")

    def band_residual(log_poles):
        pole1, pole2 = np.exp(log_poles)
        model = response(frequency[band], gain, highpass, pole1, pole2, head_hz)
        ratio = np.log(model / measured[band])
        return np.concatenate([ratio.real, ratio.imag])

    # Poles past 100 MHz would add nothing that a 10 ns model step can show.
    bounds = (np.log([1.0e4, 1.0e4]), np.log([1.0e8, 1.0e8]))
    pole1, pole2 = sorted(np.exp(least_squares(band_residual, np.log([3.0e5, 1.5e6]), bounds=bounds).x))
    return {"gain": gain, "highpass_hz": highpass, "pole1_hz": float(pole1), "pole2_hz": float(pole2)}


def input_resistance(frequency, inputs, current):
    mid = np.argmin(abs(frequency - 10.0e3))
    return float((inputs[mid] / current[mid]).real)


# EDGES

def crossings(time, signal, level):
    """Times and directions (1 rising, 0 falling) where signal crosses level, interpolated."""
    above = signal > level
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = signal[k] - level[k], signal[k + 1] - level[k + 1]
        edges.append((t0 + (t1 - t0) * v0 / (v0 - v1), int(above[k + 1])))
    return edges


def read_model_edges(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise BenchError(f"{path.name} line {number} is garbled: {line!r}")
        edges.append((float(fields[0]) * 1e-9, int(fields[1])))
    return edges


def edge_error_pct(model, transistors, cell_s):
    """Largest difference of paired edge times in percent of the bit cell."""
    if not transistors:
        raise BenchError("the transistors made no comparator edge")
    if len(model) != len(transistors):
        raise BenchError(f"the model made {len(model)} edges and the transistors {len(transistors)}")
    worst = 0.0
    for (model_time, model_level), (time, level) in zip(model, transistors):
        if model_level != level:
            raise BenchError(f"edge at {time * 1e6:.2f} us goes the other way in the model")
        worst = max(worst, abs(model_time - time))
    return 100.0 * worst / cell_s


# SIMULATION

def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, includes, params=None):
    """Run a deck body behind the corner's header and netlist; return its log."""
    body = deck.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    lines = [f"{name} for the channel model", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=SIM_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SIM_SECONDS} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name} failed (exit {result.returncode}), see {name}.log")
    for line in log.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def write_nodesets(values, path):
    """A guess for every channel node at the voltage of the operating-point deck's 'print all'.

    Device-internal nodes and branch currents (names with '#') and the bench's own nodes, which its
    sources set, get none."""
    if not values.exists():
        raise BenchError(f"{values.name} was not written")
    lines = []
    for line in values.read_text().splitlines():
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        name = name.strip()
        if not separator or not name:
            raise BenchError(f"{values.name}: unparsed line: {line.strip()}")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{values.name}: unparsed line: {line.strip()}") from None
        if not math.isfinite(number):
            raise BenchError(f"{values.name}: {name} is not a number")
        if name.startswith("xchan.") and "#" not in name:
            lines.append(f".nodeset v({name})={number:.10e}")
    if not lines:
        raise BenchError(f"{values.name} holds no channel node")
    path.write_text(f"* Generated by scripts/model_bench.py from {values.name}\n" + "\n".join(lines) + "\n")


def run_model(folder, parameters, record_text):
    image = folder / "model.vvp"
    sources = [str(ROOT / "model" / "channel_model.sv"), str(ROOT / "model" / "record_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True, cwd=folder)
    plusargs = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    plusargs += [f"+record={record_text}", f"+edges={folder / 'model_edges.txt'}", f"+scale={HEAD_MV * 1e-3}"]
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise BenchError("the model run failed, see model.log")
    return read_model_edges(folder / "model_edges.txt")


# BENCH

def bench(folder, fit_only=False):
    spiceinit(folder)

    # preamp
    log = simulate(folder, "preamp_ac", ROOT / "benches" / "model" / "preamp_ac.sp", [])
    (offset_mv,) = need(figures(log), ["offset_mv"], "preamp_ac")
    frequency, ac = table(folder / "preamp_ac.txt", ["out_re", "out_im", "in_re", "in_im", "head_re", "head_im"],
                           "frequency")
    input_ohm = input_resistance(frequency, ac["in_re"] + 1j * ac["in_im"], ac["head_re"] + 1j * ac["head_im"])
    fit = fit_response(frequency, ac["out_re"] + 1j * ac["out_im"], input_ohm)

    # comparator
    log = simulate(folder, "comparator", ROOT / "benches" / "hysteresis.sp", [])
    names = ["trip_up_mv", "trip_down_mv", "delay_up_5_us", "delay_up_25_us", "delay_down_5_us", "delay_down_25_us"]
    comparator = dict(zip(names, need(figures(log), names, "comparator")))

    parameters = {"step_ns": MODEL_STEP_NS, "head_ohm": HEAD_OHM, "head_henry": HEAD_HENRY,
                  "input_ohm": input_ohm, "gain": fit["gain"], "highpass_hz": fit["highpass_hz"],
                  "pole1_hz": fit["pole1_hz"], "pole2_hz": fit["pole2_hz"], "offset_mv": offset_mv}
    parameters.update(comparator)
    (folder / "model_parameters.txt").write_text("".join(f"+{k}={v:.9g}\n" for k, v in parameters.items()))
    report = {"gain": fit["gain"], "highpass_hz": fit["highpass_hz"], "pole1_khz": fit["pole1_hz"] / 1e3,
              "pole2_khz": fit["pole2_hz"] / 1e3, "input_kohm": input_ohm / 1e3, "offset_mv": offset_mv,
              "window_mv": comparator["trip_up_mv"] - comparator["trip_down_mv"]}
    report.update(comparator)
    if fit_only:
        return report

    # transistors
    samples, description = head_record.build(head_record.SYNC_ZEROS + head_record.DATA + head_record.TRAILING_ZEROS,
                                             1.0, RATE, 0.15, 50e-6, 50e-6, RECORD_STEP)
    head_record.write_spice(folder / "head_record.sp", samples, "head_record")
    record_text = folder / "head_record.txt"
    record_text.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in samples))
    channel = [ROOT / "circuits" / "channel.spice", folder / "head_record.sp",
               ROOT / "benches" / "model" / "record_channel.sp"]
    params = {"head_mv": HEAD_MV, "t_end": f"{description['stop_s']:.6e}"}
    simulate(folder, "record_op", ROOT / "benches" / "model" / "record_op.sp", channel, params)
    write_nodesets(folder / "record_op.txt", folder / "record_nodesets.sp")
    simulate(folder, "record", ROOT / "benches" / "model" / "record.sp",
             channel + [folder / "record_nodesets.sp"], params)
    time, tran = table(folder / "record_tran.txt", ["cmp", "half"])
    transistor_edges = crossings(time, tran["cmp"], tran["half"])

    # model
    model_edges = run_model(folder, parameters, record_text)
    error = edge_error_pct(model_edges, transistor_edges, description["cell_s"])
    return {"edge_error_pct": error, "edges": len(transistor_edges), **report}


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set", file=sys.stderr)
            return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 2
    try:
        report = bench(Path(os.environ["SIGNOFF_DIR"]), fit_only="--fit-only" in sys.argv[1:])
    except (BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
