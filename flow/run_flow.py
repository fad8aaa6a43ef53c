#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "f2f_decoder"
THREADS = 2
TARGET = "finish"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_FIGURES = ("constraint_problems", "setup_slack_ns", "hold_slack_ns", "antenna_violations")

# A worst slack this large means that no path was timed at all.
NO_PATH_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSING

def read_figures(text, names):
    """The value of each name in lines 'name = number'. Every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} is given twice")
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise FlowError(f"{match[1]} is not a number: {match[2]!r}")
        found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise FlowError(f"no value for {', '.join(missing)}")
    return found


def route_violations(report, log):
    """Markers in the detailed router's DRC report, which must agree with the router's last count in its log.

    The router leaves the report empty when it is clean, so the log's count is what shows that it finished.
    """
    markers = len(re.findall(r"(?m)^violation type:", report))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != markers:
        raise FlowError(f"the DRC report holds {markers} violations, and the router's log {counts[-1]}")
    return markers


def whole(value, name):
    if value < 0 or value != int(value):
        raise FlowError(f"{name} is not a count: {value}")
    return int(value)


def combine(corners):
    """The design's figures from the figures of each corner: worst slacks, and every violation."""
    if not corners:
        raise FlowError("no corner was timed")
    for corner, figures in corners.items():
        if whole(figures["constraint_problems"], "constraint_problems"):
            raise FlowError(f"check_setup found unclocked or unconstrained logic at the {corner} corner")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if abs(figures[name]) >= NO_PATH_NS:
                raise FlowError(f"{name} of {figures[name]:g} at the {corner} corner: no path was timed")
    return {
        "antenna_violations": max(whole(figures["antenna_violations"], "antenna_violations") for figures in corners.values()),
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
    }


# TOOLS

def run(argv, log, cwd, environment=None):
    with open(log, "w") as stream:
        done = subprocess.run([str(word) for word in argv], cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}")


def existing(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    return Path(home)


def synthesised_cells(report):
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells$", report.read_text(), re.M)
    if not match:
        raise FlowError(f"no cell count in {report}")
    return int(match[1])


def main():
    parser = argparse.ArgumentParser(description="Run the decoder through the stock ORFS flow and time the result.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    out = (arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()

    home = flow_home()
    work = out / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # FLOW
    # Every run starts from an empty folder, because ORFS does not rebuild a stage when only
    # the configuration has changed. make runs in the run folder, so that no tool writes into
    # the installed flow.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()
    run(["make", f"--file={home / 'Makefile'}", f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", TARGET], out / "flow.log", cwd=work)
    seconds = time.monotonic() - start

    odb = existing(results / "6_final.odb")
    sdc = existing(results / "6_final.sdc")
    spef = existing(results / "6_final.spef")
    existing(results / "6_final.gds")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    violations = route_violations(drc_report.read_text(), existing(logs / "5_2_route.log").read_text())

    # TIMING, ONE CORNER A SESSION
    corners = {}
    for corner, liberty in CORNERS.items():
        result = out / f"timing_{corner}.txt"
        result.unlink(missing_ok=True)
        environment = os.environ | {"CORNER_LIBERTY": str(existing(home / "platforms" / PLATFORM / "lib" / liberty)),
                                    "FINAL_ODB": str(odb), "FINAL_SDC": str(sdc), "FINAL_SPEF": str(spef),
                                    "RESULT_FILE": str(result)}
        run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", HERE / "corner_timing.tcl"],
            out / f"timing_{corner}.log", cwd=out, environment=environment)
        corners[corner] = read_figures(existing(result).read_text(), CORNER_FIGURES)
    figures = combine(corners)

    cells = synthesised_cells(existing(reports / "synth_stat.txt"))
    print(f"flow: {cells} cells after synthesis, {seconds:.0f} s on {THREADS} threads, results in {results}",
          file=sys.stderr)
    print(f"violations = {violations + figures['antenna_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
