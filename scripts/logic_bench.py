#!/usr/bin/env python3
"""Run the decoder testbench in Icarus and in Verilator and print the figures of both."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "f2f_decoder.sv"
MODEL = ROOT / "model" / "channel_model.sv"
TESTBENCH = ROOT / "tb" / "f2f_decoder_tb.sv"
SOURCES = [TESTBENCH, MODEL, RTL]
TOP = "f2f_decoder_tb"

BUILD_SECONDS = 600
RUN_SECONDS = 600

MISS = re.compile(r"miss (\S+): (?:(\d+) of (\d+) bits|passed)")
CASE = re.compile(r"^case (\S+): bits (\d+), failures (\d+)$", re.MULTILINE)
TAIL = re.compile(r"^misses = (\d+)\nfailures = (\d+)\nbits_checked = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


# SUMMARY

def summary(output):
    """Failures, bits checked and the miss lines of a testbench run."""
    lines = output.splitlines()
    for key in ("misses", "failures", "bits_checked"):
        if sum(line.startswith(f"{key} = ") for line in lines) != 1:
            raise ValueError(f"testbench output has no single {key} line")
    tail = TAIL.findall(output)
    if len(tail) != 1:
        raise ValueError("testbench summary is garbled")
    misses, failures, bits = (int(figure) for figure in tail[0])

    # miss lines stand together just above the summary
    end = lines.index(f"misses = {misses}")
    start = end
    while start > 0 and lines[start - 1].startswith("miss "):
        start -= 1
    miss_lines = lines[start:end]
    if any(line.startswith("miss ") for line in lines[:start]):
        raise ValueError("miss line outside the summary")
    for line in miss_lines:
        match = MISS.fullmatch(line)
        if match is None or (match[2] is not None and int(match[2]) > int(match[3])):
            raise ValueError(f"garbled miss line: {line!r}")
    if sum(not line.endswith(": passed") for line in miss_lines) != misses:
        raise ValueError("misses does not match the miss lines")

    cases = CASE.findall(output)
    if not cases:
        raise ValueError("testbench reported no case")
    if sum(int(case[1]) for case in cases) != bits:
        raise ValueError("bits_checked is not the sum of the cases' bits")
    return failures, bits, miss_lines


def combine(results):
    """Figures of the bench from the (failures, bits, miss lines) of each simulator."""
    if not results:
        raise ValueError("no simulator result to combine")
    miss_lines = []
    for _, _, lines in results.values():
        miss_lines += [line for line in lines if line not in miss_lines]
    return {
        "failures": sum(result[0] for result in results.values()),
        "bits_checked": min(result[1] for result in results.values()),
        "misses": max(sum(not line.endswith(": passed") for line in result[2]) for result in results.values()),
        "miss_lines": [f"{line} ({', '.join(name for name in results if line in results[name][2])})"
                       for line in miss_lines],
    }


# SIMULATORS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name, timeout):
    """Run a command in folder, keep its output in log_name and return it with the seconds taken."""
    started = time.monotonic()
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        (folder / log_name).write_text(output)
        raise BenchError(f"{Path(command[0]).name} ran past {timeout} s, see {log_name}") from None
    except OSError as error:
        raise BenchError(f"{Path(command[0]).name} could not start: {error}") from None
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log_name}")
    return output, time.monotonic() - started


def icarus_commands(folder):
    image = folder / f"{TOP}.vvp"
    build = [tool("iverilog"), "-g2012", "-o", image] + SOURCES
    return build, [tool("vvp"), "-n", image]


# The C++ is compiled at -O1 in place of -Os, which halves the build and runs as fast.
def verilator_commands(folder, jobs=2):
    build_folder = folder / "verilator"
    build = [tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-j", str(jobs),
             "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_GLOBAL=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0",
             "--top-module", TOP, "-Mdir", build_folder] + SOURCES
    return build, [build_folder / f"V{TOP}"]


def simulate(name, commands, folder):
    build, execute = commands
    _, build_seconds = run(build, folder, f"{name}_build.log", BUILD_SECONDS)
    output, run_seconds = run(execute, folder, f"{name}.log", RUN_SECONDS)
    try:
        result = summary(output)
    except ValueError as error:
        raise BenchError(f"{name}: {error}, see {name}.log") from None
    print(f"{name}: build {build_seconds:.1f} s, run {run_seconds:.1f} s", file=sys.stderr)
    return result


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in SOURCES:
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    results = {
        "icarus": simulate("icarus", icarus_commands(folder), folder),
        "verilator": simulate("verilator", verilator_commands(folder), folder),
    }
    if results["icarus"] != results["verilator"]:
        print("note: Icarus and Verilator disagree, see icarus.log and verilator.log", file=sys.stderr)
    return combine(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for the builds and logs, in place of $SIGNOFF_DIR")
    arguments = parser.parse_args()
    folder = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = bench(folder.resolve())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "bits_checked", "misses"):
        print(f"{name} = {figures[name]}")
    for line in figures["miss_lines"]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
