#!/usr/bin/env python3
"""Runs the blocks' shortest benches on the extracted core at the crossings of the supply and
temperature ranges and writes doc/corner_crossings.md from signoff's own verdicts."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = "signoff/channel.toml"
SWEEPS = "sweeps/sweeps.toml"
OUT = Path("build/crossings")
DOC = Path("doc/corner_crossings.md")
COMMAND = "make crossings"

# Longest first, so that the pool ends with the short runs.
# gain_change and level_up are the gain steps' short benches.
BLOCK_BENCHES = ("startup", "gain_change", "hysteresis", "stability", "gain", "level_shifter", "level_up")
LOGIC_BENCHES = ("hysteresis", "level_shifter", "level_up")
NO_VALUE = "no value"


@dataclass(frozen=True)
class Crossing:
    name: str
    config: str
    corner: str
    at: tuple
    process: str
    vdd: float
    temp: float
    vdd_logic: float
    passives: str
    benches: tuple

    def names(self, token):
        """Whether a token of signoff's Where column is this crossing's corner or an --at key."""
        return token == self.corner or token.split("=")[0] in {item.split("=")[0] for item in self.at}


CROSSINGS = [
    # SUPPLY AND TEMPERATURE
    # With the limits file's ss_hot and ff_hot these cover every rail and temperature at ss and ff.
    Crossing("ss_cold", CHANNEL, "ss_cold", (), "ss", 3.0, -40, 1.08, "wcs", BLOCK_BENCHES),
    Crossing("ss_cold_3v6", CHANNEL, "ss_cold", ("vdd=3.6",), "ss", 3.6, -40, 1.08, "wcs", BLOCK_BENCHES),
    Crossing("ss_hot_3v6", CHANNEL, "ss_hot", ("vdd=3.6",), "ss", 3.6, 85, 1.08, "wcs", BLOCK_BENCHES),
    Crossing("ff_cold_3v0", CHANNEL, "ff_hot", ("vdd=3.0", "temp=-40"), "ff", 3.0, -40, 1.32, "bcs", BLOCK_BENCHES),
    Crossing("ff_cold_3v6", CHANNEL, "ff_hot", ("temp=-40",), "ff", 3.6, -40, 1.32, "bcs", BLOCK_BENCHES),
    Crossing("ff_hot_3v0", CHANNEL, "ff_hot", ("vdd=3.0",), "ff", 3.0, 85, 1.32, "bcs", BLOCK_BENCHES),

    # PASSIVES AGAINST TRANSISTORS
    Crossing("ss_bcs_cold", SWEEPS, "ss_bcs_cold", (), "ss", 3.0, -40, 1.08, "bcs", BLOCK_BENCHES),
    Crossing("ss_bcs_hot", SWEEPS, "ss_bcs_hot", (), "ss", 3.0, 85, 1.08, "bcs", BLOCK_BENCHES),
    Crossing("ff_wcs_cold", SWEEPS, "ff_wcs_cold", (), "ff", 3.0, -40, 1.08, "wcs", BLOCK_BENCHES),
    Crossing("ff_wcs_hot", SWEEPS, "ff_wcs_hot", (), "ff", 3.0, 85, 1.08, "wcs", BLOCK_BENCHES),

    # LOGIC RAIL AGAINST ANALOG RAIL
    Crossing("ss_cold_vddl_1v32", CHANNEL, "ss_cold", ("vdd_logic=1.32",), "ss", 3.0, -40, 1.32, "wcs", LOGIC_BENCHES),
    Crossing("ss_hot_vddl_1v32", CHANNEL, "ss_hot", ("vdd_logic=1.32",), "ss", 3.0, 85, 1.32, "wcs", LOGIC_BENCHES),
    Crossing("ff_hot_vddl_1v08", CHANNEL, "ff_hot", ("vdd_logic=1.08",), "ff", 3.6, 85, 1.08, "bcs", LOGIC_BENCHES),
]


@dataclass
class Verdict:
    row: str
    figure: str
    limit: str
    worst: str
    status: str
    met: bool
    detail: str = ""


# CONFIGURATION

def load_rows(config):
    """Spec rows of a configuration and of everything it includes."""
    rows = []
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        rows.extend(data.get("spec", []))
        include = data.get("include", [])
        pending.extend(ROOT / path for path in ([include] if isinstance(include, str) else include))
    return rows


def drawn_cells(config):
    """Cells that the configuration simulates from an extraction, and so must every crossing."""
    cells = []
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        cells.extend(cell["name"] for cell in data.get("cell", []) if cell.get("extracted"))
        include = data.get("include", [])
        pending.extend(ROOT / path for path in ([include] if isinstance(include, str) else include))
    return sorted(set(cells))


def bench_rows(rows, bench):
    """Rows that a run of the bench without mismatch samples must judge."""
    return [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return ", ".join(bounds)


# RUNS

def out_folder(crossing, bench):
    return OUT / crossing.name / bench


def run(crossing, bench):
    out = out_folder(crossing, bench)
    log = out.with_suffix(".log")
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", crossing.config, bench, "--corner", crossing.corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    for item in crossing.at:
        command += ["--at", item]
    start = time.monotonic()
    with log.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        try:
            code = subprocess.call(command, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            stream.write(f"{error}\n")
            code = 127
    minutes = (time.monotonic() - start) / 60
    print(f"{crossing.name} {bench}: exit {code}, {minutes:.1f} min", flush=True)
    return code


# VERDICTS

def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2:
        return []
    header, body = cells[0], cells[2:]
    return [dict(zip(header, row)) for row in body if len(row) == len(header)]


def read_details(log):
    """signoff's own line for each row, 'row NAME, STATUS: DETAIL', by row name."""
    details = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            match = re.match(r"row (\S+), ([^:]+): (.*)$", line)
            if match:
                details[match.group(1)] = match.group(3)
    return details


def deck_conditions(deck):
    """Process, rails, temperature and passives that signoff wrote into a run's deck."""
    text = deck.read_text()
    header = re.match(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(.*)", text)
    logic = re.search(r"^\.param vdd_logic=([\d.eE+-]+)", text, re.M)
    if not header or not logic:
        return None
    passives = dict(re.findall(r"(res|cap) (\w+)", header.group(4)))
    return {"process": header.group(1), "vdd": float(header.group(2)), "temp": float(header.group(3)),
            "vdd_logic": float(logic.group(1)), "res": passives.get("res", "typ"),
            "cap": passives.get("cap", "typ")}


def schematic_cells(cells_file, drawn):
    """Drawn cells that a run's cells.spice holds but does not take from their extraction."""
    text = cells_file.read_text() if cells_file.is_file() else ""
    held = [cell for cell in drawn if re.search(rf"^\.subckt {re.escape(cell)}\s", text, re.M | re.I)]
    return [cell for cell in held if not re.search(rf"^\* {re.escape(cell)}, extracted by the project$", text, re.M)]


def check_decks(crossing, bench, drawn):
    """Reason why the run did not simulate the crossing on the extracted core, or None."""
    decks = sorted((out_folder(crossing, bench) / "spec" / bench).glob("*/run.sp"))
    if not decks:
        return "signoff wrote no deck"
    want = {"process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
            "vdd_logic": crossing.vdd_logic, "res": crossing.passives, "cap": crossing.passives}
    for deck in decks:
        got = deck_conditions(deck)
        if got is None:
            return f"{deck} has no readable conditions"
        wrong = [f"{key} {got[key]} for {value}" for key, value in want.items() if got[key] != value]
        if wrong:
            return f"{deck.parent.name} ran at {', '.join(wrong)}"
        if not (deck.parent / "cells.spice").is_file():
            return f"{deck.parent.name} has no cells.spice"
        schematic = schematic_cells(deck.parent / "cells.spice", drawn)
        if schematic:
            return f"{deck.parent.name} simulated {', '.join(schematic)} from the schematic"
    return None


def exited(code):
    return "signoff was not run" if code is None else f"signoff exited {code}"


def verdicts(crossing, bench, code, rows, drawn):
    """One verdict for each row of the bench, from the run's spec/table.md and spec/values.csv."""
    expected = bench_rows(rows, bench)
    out = out_folder(crossing, bench)
    details = read_details(out.with_suffix(".log"))
    table = out / "spec" / "table.md"
    values = out / "spec" / "values.csv"

    if not table.is_file() or not values.is_file():
        reason = f"{exited(code)} and left no spec/table.md or spec/values.csv"
        return [Verdict(row["name"], row["figure"], limit_text(row), NO_VALUE, "not run", False, reason)
                for row in expected]

    wrong_deck = check_decks(crossing, bench, drawn)
    valued = {line.split(",")[0] for line in values.read_text().splitlines()[1:] if line.strip()}
    by_about = {}
    for row in expected:
        by_about.setdefault(row.get("about", row["name"]), []).append(row)
    results = []
    for entry in read_table(table):
        if not by_about.get(entry["Row"]):
            continue
        row = by_about[entry["Row"]].pop(0)
        has_value = row["name"] in valued and entry["Worst"] != ""
        worst = f"{entry['Worst']} {entry['Unit']}" if has_value else NO_VALUE
        extra = " ".join(token for token in entry["Where"].split() if not crossing.names(token))
        if has_value and extra:
            worst += f" ({extra})"
        met = entry["Status"].startswith("met") and wrong_deck is None and has_value
        if wrong_deck:
            detail = wrong_deck
        elif entry["Status"].startswith("met") and not has_value:
            detail = "the row has no value in spec/values.csv"
        else:
            detail = "" if met else details.get(row["name"], exited(code))
        results.append(Verdict(row["name"], row["figure"], entry["Limit"], worst, entry["Status"], met, detail))
    for row in (row for left in by_about.values() for row in left):
        results.append(Verdict(row["name"], row["figure"], limit_text(row), NO_VALUE, "absent", False,
                               f"the row is missing from spec/table.md ({exited(code)})"))
    return results


# REPORT

def conditions(crossing):
    run_as = "`" + " ".join([f"--corner {crossing.corner}"] + [f"--at {item}" for item in crossing.at]) + "`"
    config = "" if crossing.config == CHANNEL else f" in {crossing.config}"
    return (f"| {crossing.name} | {crossing.process} | {crossing.vdd:.1f} V | {crossing.vdd_logic:.2f} V "
            f"| {crossing.temp:g} C | {crossing.passives} | {run_as}{config} |")


def write_doc(results, drawn):
    met = sum(v.met for _, _, v in results)
    unvalued = sum(v.worst == NO_VALUE for _, _, v in results)
    lines = [
        "# Corner crossings",
        "",
        f"This file is generated by scripts/corner_crossings.py through `{COMMAND}`. "
        "Edit the script, not this file, and commit both together.",
        "",
        "The corners of the limits file pair slow transistors with a low rail and fast ones with a high rail. "
        "Before the corners count as closed, we run the shortest benches of each block once at the crossings "
        "that the ranges allow, outside CI. With the limits file's ss_hot and ff_hot, the crossings below cover "
        "ss and ff transistors at both analog rails (3.0 and 3.6 V) and both temperatures (-40 and 85 C). "
        "Every run is one bench at one crossing without mismatch samples "
        "(`signoff sim CONFIG BENCH --corner CORNER [--at KEY=VALUE ...] --samples 0`).",
        "",
        f"The drawn cells ({', '.join(drawn)}) are simulated from their merged extraction, as in the sign-off, "
        "and the other cells and the wiring from their schematics. "
        "The rows of each bench are those of its configuration, and the verdicts are signoff's own, "
        "read from each run's spec/table.md. A row whose figure a run did not print has no value and is not met. "
        "The conditions are checked against the header of every deck that signoff wrote, "
        "and the extraction against the cells that it simulated.",
        "",
        "## Crossings",
        "",
        "A crossing made with `--at` moves only the keys that it names, so the logic rail stays the corner's.",
        "",
        "| Crossing | MOS | VDDA | VDDL | Temperature | Resistors and capacitors | Run as |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [conditions(crossing) for crossing in CROSSINGS]
    lines += [
        "",
        "## Results",
        "",
        f"{met} of {len(results)} rows are met, and {unvalued} have no value.",
        "",
        "| Crossing | Bench | Row | Figure | Worst | Limit | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing, bench, v in results:
        verdict = "met" if v.met else f"**not met** ({v.status})"
        lines.append(f"| {crossing.name} | {bench} | {v.row} | {v.figure} | {v.worst} | {v.limit} | {verdict} |")
    failures = [(crossing, bench, v) for crossing, bench, v in results if not v.met]
    if failures:
        lines += ["", "## Rows not met", "",
                  "Each reason is signoff's own line for the row, or the reason why the run gave no table.", ""]
        reasons = {}
        for crossing, bench, v in failures:
            reasons.setdefault((crossing.name, bench, v.detail), []).append(v.row)
        for (name, bench, detail), names in reasons.items():
            lines.append(f"- {name}, {bench} ({', '.join(names)}): {detail}")
    DOC.write_text("\n".join(lines) + "\n")
    return len(failures)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="parallel runs, one core each")
    parser.add_argument("--report-only", action="store_true", help="write the table from the last runs")
    parser.add_argument("--bench", action="append", choices=BLOCK_BENCHES,
                        help="run only this bench again, and take the others from their last runs")
    args = parser.parse_args(argv[1:])
    os.chdir(ROOT)

    jobs = [(crossing, bench) for bench in BLOCK_BENCHES for crossing in CROSSINGS if bench in crossing.benches]
    start = time.monotonic()
    codes = dict.fromkeys(jobs)
    if not args.report_only:
        todo = [job for job in jobs if not args.bench or job[1] in args.bench]
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 8))) as pool:
            codes.update(zip(todo, pool.map(lambda job: run(*job), todo)))

    rows = {config: load_rows(config) for config in (CHANNEL, SWEEPS)}
    drawn = drawn_cells(CHANNEL)
    if not drawn:
        print(f"{CHANNEL} simulates no cell from an extraction", file=sys.stderr)
        return 1
    results = []
    for crossing in CROSSINGS:
        for bench in crossing.benches:
            results += [(crossing, bench, v)
                        for v in verdicts(crossing, bench, codes[(crossing, bench)], rows[crossing.config], drawn)]
    failures = write_doc(results, drawn)

    print(f"{DOC}: {len(results) - failures} of {len(results)} rows met, "
          f"{(time.monotonic() - start) / 60:.1f} min")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
