import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import corner_crossings as crossings  # noqa: E402

DRAWN = ["comparator", "preamp"]
CROSSING = crossings.Crossing("ff_cold_3v0", crossings.CHANNEL, "ff_hot", ("vdd=3.0", "temp=-40"),
                              "ff", 3.0, -40, 1.32, "bcs", ("gain",))
ROWS = [
    {"name": "gain", "figure": "gain.gain", "min": 28.5, "max": 31.5, "about": "Gain from the head"},
    {"name": "bandwidth", "figure": "gain.f3db_khz", "min": 150, "about": "Bandwidth"},
    {"name": "gain_300", "figure": "gain.gain_300", "min": 285, "max": 315, "about": "Gain at 300"},
    {"name": "offset", "figure": "offset.offset_mv", "max": 1.5, "about": "Offset"},
    {"name": "gain_mismatch", "figure": "gain.gain", "min": 28.5, "samples": 10, "about": "Gain, mismatch"},
]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
WHERE = "ff_hot temp=-40.0 vdd=3.0"
MET = {
    "Gain from the head": f"| Gain from the head | at least 28.5, at most 31.5 | 29.8 | V/V | {WHERE} | 29.8 | 29.8 | met on the schematic |",
    "Bandwidth": f"| Bandwidth | at least 150 | 346.8 | kHz | {WHERE} | 346.8 | 346.8 | met on the schematic |",
    "Gain at 300": f"| Gain at 300 | at least 285, at most 315 | 301.2 | V/V | {WHERE} | 301.2 | 301.2 | met on the schematic |",
}


def make_run(base, table_rows, valued, header="* run at ff, 3 V, -40 C, res bcs, cap bcs, hbt bcs",
             vdd_logic=1.32, extracted=DRAWN, held=DRAWN, log=""):
    out = base / CROSSING.name / "gain"
    folder = out / "spec" / "gain" / "ff_hot_temp_-40.0_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{header}\n.param vdd=3.0\n.param vdd_logic={vdd_logic}\n")
    cells = [f"* {cell}, extracted by the project\n.subckt {cell} A B\n.ends" for cell in extracted]
    cells += [f"* {cell}\n.subckt {cell} A B\n.ends" for cell in held if cell not in extracted]
    (folder / "cells.spice").write_text("* The cells of bench gain\n" + "\n".join(cells) + "\n")
    (out / "spec" / "table.md").write_text(HEADER + "\n".join(table_rows) + "\n")
    lines = ["row,where,value,unit,netlist"] + [f"{name},{WHERE},1,V/V,schematic" for name in valued]
    (out / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    out.with_suffix(".log").write_text(log)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "corner_crossings.md")
    return tmp_path


def by_row(results):
    return {v.row: v for v in results}


def test_every_row_of_the_bench_is_judged_and_met(runs):
    make_run(runs, MET.values(), ["gain", "bandwidth", "gain_300"])
    results = by_row(crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN))
    assert sorted(results) == ["bandwidth", "gain", "gain_300"]
    assert all(v.met for v in results.values())
    assert results["gain_300"].worst == "301.2 V/V"
    assert results["bandwidth"].worst == "346.8 kHz"


def test_a_figure_not_printed_has_no_value_and_fails(runs):
    missing = "| Gain at 300 | at least 285, at most 315 |  | V/V |  |  |  | not measured |"
    log = "row gain_300, not measured: 1 of 1 runs gave no value: at ff_hot, no gain_300 printed\n"
    make_run(runs, [MET["Gain from the head"], MET["Bandwidth"], missing], ["gain", "bandwidth"], log=log)
    results = by_row(crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN))
    assert results["gain"].met and results["bandwidth"].met
    assert not results["gain_300"].met
    assert results["gain_300"].worst == crossings.NO_VALUE
    assert "no gain_300 printed" in results["gain_300"].detail
    failures = crossings.write_doc([(CROSSING, "gain", v) for v in results.values()], DRAWN)
    assert failures == 1
    doc = crossings.DOC.read_text()
    assert "2 of 3 rows are met, and 1 have no value." in doc
    assert "| ff_cold_3v0 | gain | gain_300 | gain.gain_300 | no value |" in doc


def test_met_without_a_value_fails(runs):
    make_run(runs, MET.values(), ["gain", "bandwidth"])
    results = by_row(crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN))
    assert not results["gain_300"].met
    assert results["gain_300"].worst == crossings.NO_VALUE


def test_a_row_missing_from_the_table_fails(runs):
    make_run(runs, [MET["Gain from the head"], MET["Bandwidth"]], ["gain", "bandwidth"])
    results = by_row(crossings.verdicts(CROSSING, "gain", 1, ROWS, DRAWN))
    assert results["gain_300"].status == "absent"
    assert not results["gain_300"].met
    assert "signoff exited 1" in results["gain_300"].detail


def test_no_table_fails_every_row(runs):
    results = crossings.verdicts(CROSSING, "gain", 2, ROWS, DRAWN)
    assert len(results) == 3
    assert all(not v.met and v.worst == crossings.NO_VALUE and v.status == "not run" for v in results)


def test_a_garbled_table_fails_every_row(runs):
    make_run(runs, [], ["gain", "bandwidth", "gain_300"])
    (runs / CROSSING.name / "gain" / "spec" / "table.md").write_text("gain met\n")
    results = crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN)
    assert len(results) == 3
    assert not any(v.met for v in results)


@pytest.mark.parametrize("header, vdd_logic, reason", [
    ("* run at ff, 3.6 V, -40 C, res bcs, cap bcs, hbt bcs", 1.32, "vdd 3.6 for 3.0"),
    ("* run at ff, 3 V, 85 C, res bcs, cap bcs, hbt bcs", 1.32, "temp 85.0 for -40"),
    ("* run at ss, 3 V, -40 C, res bcs, cap bcs, hbt bcs", 1.32, "process ss for ff"),
    ("* run at ff, 3 V, -40 C, res wcs, cap bcs, hbt bcs", 1.32, "res wcs for bcs"),
    ("* run at ff, 3 V, -40 C, res bcs, cap bcs, hbt bcs", 1.08, "vdd_logic 1.08 for 1.32"),
])
def test_a_run_at_other_conditions_fails(runs, header, vdd_logic, reason):
    make_run(runs, MET.values(), ["gain", "bandwidth", "gain_300"], header=header, vdd_logic=vdd_logic)
    results = crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN)
    assert not any(v.met for v in results)
    assert all(reason in v.detail for v in results)


@pytest.mark.parametrize("extracted, schematic", [(["comparator"], "preamp"), (["preamp"], "comparator")])
def test_a_drawn_cell_from_its_schematic_fails(runs, extracted, schematic):
    make_run(runs, MET.values(), ["gain", "bandwidth", "gain_300"], extracted=extracted)
    results = crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN)
    assert not any(v.met for v in results)
    assert all(f"simulated {schematic} from the schematic" in v.detail for v in results)


def test_a_bench_without_a_drawn_cell_is_judged(runs):
    make_run(runs, MET.values(), ["gain", "bandwidth", "gain_300"], extracted=["comparator"], held=["comparator"])
    assert all(v.met for v in crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN))


def test_a_run_without_its_cells_fails(runs):
    make_run(runs, MET.values(), ["gain", "bandwidth", "gain_300"])
    next(runs.rglob("cells.spice")).unlink()
    results = crossings.verdicts(CROSSING, "gain", 0, ROWS, DRAWN)
    assert not any(v.met for v in results)
    assert all("has no cells.spice" in v.detail for v in results)


def test_the_channel_simulates_the_preamp_and_comparator_extracted():
    assert crossings.drawn_cells(crossings.CHANNEL) == DRAWN


def test_every_key_of_a_crossing_goes_to_signoff(runs, monkeypatch):
    commands = []
    monkeypatch.setattr(crossings.subprocess, "call", lambda command, **_: commands.append(command) or 0)
    assert crossings.run(CROSSING, "gain") == 0
    command = commands[0]
    assert command[command.index("--corner") + 1] == "ff_hot"
    assert [command[k + 1] for k, word in enumerate(command) if word == "--at"] == ["vdd=3.0", "temp=-40"]
    assert CROSSING.names("temp=-40.0") and CROSSING.names("vdd=3.0") and CROSSING.names("ff_hot")
    assert not CROSSING.names("ramp_us=10")


def test_the_crossings_cover_both_rails_and_temperatures_at_ss_and_ff():
    limits = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    corners = {(c["process"], c["vdd"], c["temp"]) for c in limits["corner"]}
    covered = {(c.process, c.vdd, c.temp) for c in crossings.CROSSINGS} | corners
    assert covered >= {(p, v, t) for p in ("ss", "ff") for v in (3.0, 3.6) for t in (-40, 85)}
