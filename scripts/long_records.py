#!/usr/bin/env python3
"""Play long records through the channel model and the decoder at the model figures of each corner."""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_bench import ROOT, BenchError, run, verilator_commands  # noqa: E402

FIGURES = ("gain", "highpass_hz", "pole1_hz", "pole2_hz", "offset_mv", "trip_up_mv", "trip_down_mv",
           "delay_up_5_us", "delay_up_25_us", "delay_down_5_us", "delay_down_25_us", "input_ohm",
           "head_ohm", "head_henry", "step_ns")
RATES = (10, 15, 20, 25, 30)
SPEEDS = (30, -30)
OFFSETS = (-10, 0, 10)
RUN_SECONDS = 1800

PARAMETER = re.compile(r"\+([a-z0-9_]+)=(\S+)")
RECORD = re.compile(r"record (\d+) kbit/s, speed ([+-]\d+)%, offset (-?\d+) mV: bits (\d+), "
                    r"bit errors (\d+), failures (\d+), unpaired ([01]), unknown (\d+)")
COUNT = re.compile(r"records = (\d+)")


# PARAMETER FILES

def read_parameters(text, source):
    """Figures of a parameter file, one "+name=value" line each, every figure exactly once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = PARAMETER.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"{source} line {number} is not +name=value: {line!r}")
        name, value = match[1], match[2]
        if name not in FIGURES:
            raise ValueError(f"{source} line {number} names no model figure: {name}")
        if name in figures:
            raise ValueError(f"{source} gives {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{source} line {number} has no number: {line!r}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{source} line {number} is not finite: {line!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{source} lacks {', '.join(missing)}")
    return figures


def corner_names(paths):
    """Name each parameter file by its folder, build/long/tt/model_parameters.txt being tt."""
    names = [path.parent.name or str(path) for path in paths]
    if len(set(names)) != len(names):
        raise ValueError("two parameter files lie in folders of the same name")
    return names


# RECORD LINES

def read_records(output):
    """Records of a +long_records run, every rate, speed and offset exactly once."""
    lines = output.splitlines()
    counts = [COUNT.fullmatch(line) for line in lines]
    counts = [int(match[1]) for match in counts if match]
    if len(counts) != 1:
        raise ValueError("the run has no single records line")
    records = []
    for line in lines:
        if line.startswith("record "):
            match = RECORD.fullmatch(line)
            if match is None:
                raise ValueError(f"garbled record line: {line!r}")
            rate, speed, offset, bits, errors, failures, unpaired, unknown = (int(field) for field in match.groups())
            if errors > bits or errors > failures:
                raise ValueError(f"record line counts do not agree: {line!r}")
            records.append({"rate": rate, "speed": speed, "offset": offset, "bits": bits, "errors": errors,
                            "failures": failures, "unpaired": unpaired, "unknown": unknown})
    if len(records) != counts[0]:
        raise ValueError(f"{len(records)} record lines for records = {counts[0]}")
    keys = sorted((record["rate"], record["speed"], record["offset"]) for record in records)
    expected = sorted((rate, speed, offset) for rate in RATES for speed in SPEEDS for offset in OFFSETS)
    if keys != expected:
        raise ValueError("the records are not every rate, speed and offset once")
    return records


def result(record):
    if record["unknown"]:
        return "fail, unknown output"
    if record["unpaired"]:
        return "miss, comparator edges unpaired"
    if record["failures"]:
        return "miss"
    return "pass"


# NOTE

def signed(value):
    return f"+{value}" if value > 0 else f"{value}"


INTRODUCTION = """\
# Long records

We play long records through the real-number channel model and the decoder RTL, with the model's
figures read from the parameter file of each corner. A record holds four leading zeros, 200 random
data bits of a fixed seed and two trailing zeros. The head EMF is a train of alternating Lorentzian
pulses with a 20 mV peak at the record's nominal speed, and its PW50 is 0.15 of the local cell.

Along the record the card speeds up or slows down by 30%, linearly in speed, and the EMF peak
follows the local speed. The cell length also takes a random walk of 2% a cell, turned back at 15%.
A residual offset of -10, 0 or +10 mV at OUT - VREF is added to the model's own offset.

A record passes when every bit after acquisition is strobed with its recorded value, no strobe is
extra, and card_present rises and falls in its windows. A record that fails stays in the table as a
miss. The records are run in Verilator by make long-records, outside CI.
"""


def note(sources, corners, figures, records):
    lines = [f"Generated by scripts/long_records.py from {', '.join(sources)}.", ""]
    lines += INTRODUCTION.splitlines()
    lines += ["", "## Model figures", "",
              "| Corner | Gain (V/V) | Trip points (mV) | Offset (mV) | Step (ns) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        figure = figures[corner]
        lines.append(f"| {corner} | {figure['gain']:.4g} | {figure['trip_down_mv']:.3g}, "
                     f"{figure['trip_up_mv']:.3g} | {figure['offset_mv']:.3g} | {figure['step_ns']:.3g} |")
    lines += ["", "## Results", "",
              "| Corner | Bit rate | Speed profile | Residual offset | Bits | Bit errors | Result |",
              "|---|---|---|---|---|---|---|"]
    misses = []
    for corner in corners:
        for record in records[corner]:
            speed = "speeding up 30%" if record["speed"] > 0 else "slowing down 30%"
            errors = "-" if record["unpaired"] else str(record["errors"])
            outcome = result(record)
            lines.append(f"| {corner} | {record['rate']} kbit/s | {speed} | {signed(record['offset'])} mV | "
                         f"{record['bits']} | {errors} | {outcome} |")
            if outcome != "pass":
                wrong = (f"{record['errors']} of {record['bits']} bits wrong" if not record["unpaired"]
                         else "no bit checked")
                misses.append(f"- {corner}, {record['rate']} kbit/s, {speed}, {signed(record['offset'])} mV: "
                              f"{outcome}, {wrong}, {record['failures']} failed checks.")
    lines += ["", "## Misses", ""]
    lines += misses or ["Every record passed."]
    lines += ["", "A bit error is a bit read with the wrong value or not strobed. Failed checks also count extra "
              "strobes and card_present events outside their windows. Where the comparator's edges do not pair "
              "one to one with the flux reversals, no bit can be checked and the bit errors read \"-\"."]
    return "\n".join(lines) + "\n"


# RUNS

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="*", type=Path, help="model_parameters.txt of each corner")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "long_records")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "long_records.md")
    arguments = parser.parse_args()
    try:
        if not arguments.parameters:
            raise ValueError("no parameter file given")
        corners = corner_names(arguments.parameters)
        figures = {}
        for corner, path in zip(corners, arguments.parameters):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
            figures[corner] = read_parameters(path.read_text(), path)

        folder = arguments.build.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        build, execute = verilator_commands(folder)
        _, seconds = run(build, folder, "verilator_build.log", 900)
        print(f"verilator build: {seconds:.1f} s", file=sys.stderr)

        records = {}
        for corner, path in zip(corners, arguments.parameters):
            plusargs = [line.strip() for line in path.read_text().splitlines() if line.strip()]
            started = time.monotonic()
            output, _ = run(execute + ["+long_records"] + plusargs, folder, f"{corner}.log", RUN_SECONDS)
            records[corner] = read_records(output)
            print(f"{corner}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    except (ValueError, BenchError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sources = []
    for path in arguments.parameters:
        try:
            sources.append(str(path.resolve().relative_to(ROOT)))
        except ValueError:
            sources.append(str(path))
    arguments.doc.write_text(note(sources, corners, figures, records))

    failed = 0
    for corner in corners:
        for record in records[corner]:
            outcome = result(record)
            if outcome != "pass":
                print(f"{corner} {record['rate']} kbit/s, speed {signed(record['speed'])}%, "
                      f"offset {signed(record['offset'])} mV: {outcome}")
            failed += outcome.startswith("fail")
    print(f"wrote {arguments.doc}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
