import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CELLS = """* The cells of bench decoded_record
* preamp, extracted by the project
* preamp
.subckt preamp VDDA VSS INP INN VREF OUT IBIAS FAST
* BIAS
.ends
* comparator, extracted by the project
* comparator
.subckt comparator VDDA VSS IN VREF LADP LADN IBIAS HOLD OUT
.ends
* bias
.subckt bias VDDA VSS IREF VREF IPRE ICMP LADP LADN ILS START ACQ FAST
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[n]) for n in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def draw(figure, folder, png):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), figure, str(folder), str(png)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# SYNTHETIC RUNS

def run_folder(tmp_path, bench):
    folder = tmp_path / bench
    run = folder / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (folder / "run.txt").write_text(f"command = signoff sim sweeps/plots.toml {bench} --corner tt --out {folder}\n"
                                    "corner = tt\ncommit = 0123abc\nchanged_files = 0\n")
    (run / "cells.spice").write_text(CELLS)
    return folder, run


def band_pass(freq, gain=30.0, low=8.0, high=300e3):
    s = 1j * freq
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def gain_phase_run(tmp_path):
    folder, run = run_folder(tmp_path, "gain_phase")
    freq = np.logspace(0, 7, 141)
    response = band_pass(freq)
    write(run / "preamp_ac.txt", {"frequency": freq, "out_re": response.real, "out_im": response.imag})
    return folder, run


def triangle(trip_up=30e-3, trip_down=-30e-3, rail=3.3):
    time = np.linspace(0, 325e-6, 3251)
    drive = np.interp(time, [0, 5e-6, 165e-6, 325e-6], [-80e-3, -80e-3, 80e-3, -80e-3])
    out = np.zeros_like(time)
    state = 0.0
    for k, value in enumerate(drive):
        if value >= trip_up:
            state = rail
        elif value <= trip_down:
            state = 0.0
        out[k] = state
    return time, drive, out


def transfer_run(tmp_path):
    folder, run = run_folder(tmp_path, "comparator_transfer")
    time, drive, out = triangle()
    write(run / "comparator_transfer.txt", {"time": time, "vd": drive, "out_level": out, "rail": 3.3 + 0 * time})
    return folder, run


def record_run(tmp_path):
    folder, run = run_folder(tmp_path, "decoded_record")
    time = np.linspace(0, 1740e-6, 17401)
    emf = 20e-3 * np.sin(2 * np.pi * time / 100e-6)
    rx = np.where(emf > 0, 1.2, 0.0)
    write(run / "decoded_record.txt", {"time": time, "head_emf": emf, "out_ref": 29 * emf,
                                       "threshold": np.where(rx > 0, -30e-3, 30e-3), "rx_level": rx})
    (run / "strobes.txt").write_text("1154006 card 1\n1204006 0\n1258006 1\n1304005 0\n")
    (run / "post.log").write_text("strobes = 3\nbit_errors = 0\n")
    return folder, run


def powerup_run(tmp_path):
    folder, run = run_folder(tmp_path, "powerup")
    time = np.linspace(0, 1311e-6, 13111)
    rail = np.clip((time - 1e-6) / 10e-6, 0, 1) * 3.3
    start = np.where(time < 24e-6, rail, 0.0)
    acq = np.where(time < 450e-6, rail, 0.0)
    offset = -0.3e-3 - 50e-3 * np.exp(-np.clip(time - 11e-6, 0, None) / 5e-6)
    write(run / "powerup.txt", {"time": time, "vdda": rail, "start": start, "acq": acq, "offset": offset})
    write(run / "powerup_op.txt", {"vdda": 3.3, "op_offset": -0.3e-3, "op_vdda": 3.3, "op_start": 1e-9,
                                   "op_acq": 1e-9})
    return folder, run


RUNS = {"gain_phase": gain_phase_run, "comparator_transfer": transfer_run, "decoded_record": record_run,
        "powerup": powerup_run}
FILES = {"gain_phase": ["preamp_ac.txt"], "comparator_transfer": ["comparator_transfer.txt"],
         "decoded_record": ["decoded_record.txt", "strobes.txt", "post.log"],
         "powerup": ["powerup.txt", "powerup_op.txt"]}


# READING

def test_read_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", {"time": [0, 1e-6, 2e-6], "a": [1, 3, 5], "b": [2, 4, 6]})
    columns = plots.read_columns(path, ["b", "a"])
    assert list(columns["a"]) == [1, 3, 5] and list(columns["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["time a\n0 1\n1 x\n2 3\n", "time a\n0 1\n1 2\n0.5 3\n", "time b\n0 1\n1 2\n2 3\n",
                                  "time a\n0 1\n", "time a\n0 1\n1\n2 3\n", "time a\n0 1\n1 nan\n2 3\n",
                                  "time a\n0 1 7\n1 2\n2 3\n", ""])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        plots.read_columns(path, ["a"])


def test_read_columns_refuses_missing_file(tmp_path):
    with pytest.raises(PlotError):
        plots.read_columns(tmp_path / "none.txt", ["a"])


def test_read_point(tmp_path):
    path = write(tmp_path / "op.txt", {"vdda": 3.3, "op_offset": -3e-4})
    assert plots.read_point(path, ["op_offset"]) == {"op_offset": -3e-4}
    path.write_text(path.read_text() + "3.3 1\n")
    with pytest.raises(PlotError):
        plots.read_point(path, ["op_offset"])


def test_read_run(tmp_path):
    folder, run = run_folder(tmp_path, "powerup")
    found, info = plots.read_run(folder, "powerup")
    assert found == run and info["commit"] == "0123abc" and info["corner"] == "tt"
    assert "commit 0123abc" in plots.run_line(info) and "uncommitted" not in plots.run_line(info)
    info["changed_files"] = "3"
    assert plots.run_line(info).endswith("+ uncommitted changes")


@pytest.mark.parametrize("text", ["", "command = x\ncorner = tt\ncommit = abc\n", "garbled\ncorner = tt\n",
                                  "command = x\ncorner = ff\ncommit = abc\nchanged_files = 0\n",
                                  "command = x\ncorner = tt\ncommit = abc\nchanged_files = some\n"])
def test_read_run_refuses_bad_records(tmp_path, text):
    folder, _ = run_folder(tmp_path, "powerup")
    (folder / "run.txt").write_text(text)
    with pytest.raises(PlotError):
        plots.read_run(folder, "powerup")


def test_cell_sources(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert plots.cell_sources(path) == {"preamp": "extracted", "comparator": "extracted", "bias": "schematic",
                                        "sg13g2_inv_1": "standard cell"}
    assert plots.source_line(tmp_path) == ("Source: extracted preamp and comparator, schematic bias, "
                                           "sg13g2_inv_1 from the standard-cell netlist")
    path.write_text("* nothing\n")
    with pytest.raises(PlotError):
        plots.cell_sources(path)


def test_read_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("strobes = 11\nbit_errors = 0\n")
    assert plots.read_figures(path) == {"strobes": 11, "bit_errors": 0}
    path.write_text("strobes = many\n")
    with pytest.raises(PlotError):
        plots.read_figures(path)


# MEASURES

def test_band_edges_known_answer():
    freq = np.logspace(0, 7, 351)
    gain, low, high = plots.band_edges(freq, np.abs(band_pass(freq)))
    assert gain == pytest.approx(30, rel=1e-3)
    # two poles more than four decades apart, so each -3 dB point sits on its pole
    assert low == pytest.approx(8, rel=0.01)
    assert high == pytest.approx(300e3, rel=0.01)


def test_band_edges_without_low_corner():
    freq = np.logspace(2, 7, 251)
    gain, low, high = plots.band_edges(freq, np.abs(band_pass(freq)))
    assert low is None and high == pytest.approx(300e3, rel=0.01)


def test_band_edges_refuses_flat_response():
    freq = np.logspace(0, 7, 141)
    with pytest.raises(PlotError):
        plots.band_edges(freq, 30 + 0 * freq)


def test_trip_points_known_answer():
    _, drive, out = triangle(trip_up=30.6e-3, trip_down=-30.5e-3)
    up, down = plots.trip_points(drive, out, 3.3 + 0 * drive)
    # the synthetic output steps on the first sample past each trip, 0.1 mV apart
    assert up == pytest.approx(30.6e-3, abs=0.1e-3)
    assert down == pytest.approx(-30.5e-3, abs=0.1e-3)


def test_trip_points_refuse_missing_trips():
    _, drive, out = triangle(trip_up=90e-3)
    with pytest.raises(PlotError):
        plots.trip_points(drive, out, 3.3 + 0 * drive)
    with pytest.raises(PlotError):
        plots.trip_points(drive, 3.3 - out, 3.3 + 0 * drive)


def test_falls_and_first_rise():
    time = np.linspace(0, 10, 11)
    rail = 3.0 + 0 * time
    signal = np.where(time < 4.5, 3.0, 0.0)
    assert plots.falls(time, signal, rail) == [pytest.approx(4.5)]
    assert plots.first_rise(time, time, 2.5) == pytest.approx(2.5)
    with pytest.raises(PlotError):
        plots.first_rise(time, time, 20)


# WHOLE FIGURES

@pytest.mark.parametrize("figure", sorted(RUNS))
def test_figure_is_drawn(tmp_path, figure):
    folder, _ = RUNS[figure](tmp_path)
    png = tmp_path / f"{figure}.png"
    code, output = draw(figure, folder, png)
    assert code == 0, output
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < 100e3


def each_file():
    for figure in sorted(RUNS):
        for name in FILES[figure] + ["cells.spice"]:
            yield figure, name


@pytest.mark.parametrize("figure,name", list(each_file()))
def test_missing_file_fails(tmp_path, figure, name):
    folder, _ = RUNS[figure](tmp_path)
    (folder / "spec" / figure / "tt" / name).unlink()
    png = tmp_path / f"{figure}.png"
    code, output = draw(figure, folder, png)
    assert code != 0 and name in output
    assert not png.exists()


@pytest.mark.parametrize("figure,name", [(f, n) for f, n in each_file() if n != "cells.spice"])
def test_garbled_file_fails(tmp_path, figure, name):
    folder, _ = RUNS[figure](tmp_path)
    path = folder / "spec" / figure / "tt" / name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.0e-6 garbled"
    path.write_text("\n".join(lines) + "\n")
    png = tmp_path / f"{figure}.png"
    code, output = draw(figure, folder, png)
    assert code != 0 and name in output
    assert not png.exists()


def test_missing_run_record_fails(tmp_path):
    folder, _ = transfer_run(tmp_path)
    (folder / "run.txt").unlink()
    code, output = draw("comparator_transfer", folder, tmp_path / "out.png")
    assert code != 0 and "run.txt" in output


def test_strobe_count_must_match_post_script(tmp_path):
    folder, run = record_run(tmp_path)
    (run / "post.log").write_text("strobes = 4\nbit_errors = 0\n")
    code, output = draw("decoded_record", folder, tmp_path / "out.png")
    assert code != 0 and "disagree" in output

