#!/usr/bin/env python3
"""Time that each bench of a signoff run folder took, summed over its runs, costliest first."""

import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOOL_LOGS = ("run.log", "command.log")   # a deck's ngspice or a command bench
POST_LOG = "post.log"


class TimesError(Exception):
    pass


@dataclass
class Bench:
    name: str
    runs: list = field(default_factory=list)   # (run, seconds)

    @property
    def total(self):
        return sum(seconds for _, seconds in self.runs)

    @property
    def longest(self):
        return max(self.runs, key=lambda run: run[1])


# LOG TIMES

def log_spans(paths):
    """Seconds from each log's creation to its last write, which bound the run that wrote it.

    The .cmd file beside a log is written before the run waits for a core, so it gives no start
    time. Python 3.11 has no birth time on Linux, so GNU stat reads both times.
    """
    result = subprocess.run(["stat", "--format=%.9W %.9Y", "--", *map(str, paths)],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or len(lines) != len(paths):
        raise TimesError(f"stat could not read the logs: {result.stderr.strip() or 'no output'}")
    spans = []
    for path, line in zip(paths, lines):
        try:
            born, written = (float(word) for word in line.split())
        except ValueError:
            raise TimesError(f"{path}: unreadable times '{line}'") from None
        if born <= 0:
            raise TimesError(f"{path} has no creation time on this file system")
        if written < born:
            raise TimesError(f"{path} was last written before it was created")
        spans.append(written - born)
    return spans


# RUN FOLDERS

def run_label(folder, run):
    """WHERE, with the fault's name for a fault's rerun."""
    parts = run.relative_to(folder).parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"{run.name}, fault {parts[1]}"
    return run.name


def benches(folder):
    """Benches of a signoff run folder with the seconds of each run, the faults' reruns included."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder} is not a folder")
    specs = [path for path in [folder / "spec", *sorted(folder.glob("faults/*/run/spec"))] if path.is_dir()]
    if not specs:
        raise TimesError(f"{folder} has no spec folder, so signoff ran no bench there")
    found = {}
    for spec in specs:
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            tools = [run / name for name in TOOL_LOGS if (run / name).is_file()]
            if len(tools) != 1:
                raise TimesError(f"{run} should hold one of {', '.join(TOOL_LOGS)}")
            logs = tools + ([run / POST_LOG] if (run / POST_LOG).is_file() else [])
            bench = found.setdefault(run.parent.name, Bench(run.parent.name))
            bench.runs.append((run_label(folder, run), sum(log_spans(logs))))
    if not found:
        raise TimesError(f"{folder} holds no bench runs")
    return sorted(found.values(), key=lambda bench: (-bench.total, bench.name))


# TABLE

def table(found, title):
    rows = [("Bench", "Runs", "Total (s)", "Longest (s)", "Longest run")]
    for bench in found:
        run, seconds = bench.longest
        rows.append((bench.name, str(len(bench.runs)), f"{bench.total:.1f}", f"{seconds:.1f}", run))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    lines = [f"bench times in {title}"]
    for row in rows:
        cells = [cell.rjust(width) if 0 < k < 4 else cell.ljust(width)
                 for k, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    runs = sum(len(bench.runs) for bench in found)
    lines.append(f"{runs} runs, {sum(bench.total for bench in found):.1f} s in all")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's run folder, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        found = benches(args.folder)
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(table(found, args.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
