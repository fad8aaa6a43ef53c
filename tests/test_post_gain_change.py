import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "post_gain_change.py"

UP = 800e-6
DOWN = 1300e-6
END = 1800e-6
SETTLED_300 = -0.3e-3
SETTLED_30 = -0.5e-3


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, {name: values if len(values) > 1 else values[0]
                               for name, values in figures.items()}


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def pulse(t, start, stop, high):
    return np.where((t >= start) & (t < stop), high, 0.0)


def waves(hold_up=60e-6, hold_down=50e-6, tau_up=30e-6, tau_down=20e-6, kick_up=20e-3,
          kick_down=-40e-3, samples=36001):
    """Rails up at 11 us, GAIN 0 to 2 at UP and back at DOWN, READY low through each hold, and
    OUT - VREF decaying from a kick to the new step's settled value."""
    t = np.linspace(0, END, samples)
    ramp = np.clip((t - 1e-6) / 10e-6, 0, 1)
    vddl = 1.2 * ramp
    gain1 = pulse(t, UP, DOWN, 1.2)
    ready = 1.2 * ramp * (1 - pulse(t, 0, 460e-6, 1) - pulse(t, UP, UP + hold_up, 1)
                          - pulse(t, DOWN, DOWN + hold_down, 1))
    offset = np.full_like(t, SETTLED_30 + 1e-3)
    up = (t >= UP) & (t < DOWN)
    offset[up] = SETTLED_300 + kick_up * np.exp(-(t[up] - UP) / tau_up)
    down = t >= DOWN
    offset[down] = SETTLED_30 + kick_down * np.exp(-(t[down] - DOWN) / tau_down)
    return dict(time=t, vdda=3.3 * ramp, vddl=vddl, offset=offset, ready=ready, rx=0.0 * t,
                gain1=gain1)


def write_run(folder, columns, op_300=None, op_30=None):
    write(folder / "gain_change.txt", columns)
    for code, settled, change in ((2, SETTLED_300, op_300), (0, SETTLED_30, op_30)):
        point = dict(op_offset=settled, op_vdda=3.3, op_start=1e-9, op_acq=1e-9, op_fast=1e-9)
        point.update(change or {})
        write(folder / f"gain_change_op_{code}.txt", {name: [value] for name, value in point.items()})


def test_known_answer(tmp_path):
    write_run(tmp_path, waves())
    code, figures = run(tmp_path)
    assert code == 0
    # 20 mV decays to 5 mV in 30 us * ln(4), inside the 60 us hold; 40 mV in 20 us * ln(8)
    assert figures["gain_band_entry_up_us"] == pytest.approx(30 * math.log(4), abs=0.2)
    assert figures["gain_band_entry_down_us"] == pytest.approx(20 * math.log(8), abs=0.2)
    assert figures["gain_release_up_us"] == pytest.approx(60, abs=0.1)
    assert figures["gain_release_down_us"] == pytest.approx(50, abs=0.1)
    assert figures["gain_change_up_us"] == pytest.approx(60, abs=0.1)
    assert figures["gain_change_down_us"] == pytest.approx(50, abs=0.1)
    assert figures["gain_change_us"] == [figures["gain_change_up_us"], figures["gain_change_down_us"]]
    assert figures["gain_hold_peak_up_mv"] == pytest.approx(19.7, abs=0.05)
    assert figures["gain_hold_peak_down_mv"] == pytest.approx(-40.5, abs=0.05)
    assert figures["gain_settled_up_mv"] == pytest.approx(-0.3)
    assert figures["gain_settled_down_mv"] == pytest.approx(-0.5)
    assert figures["gain_change_edges"] == 0


def test_settling_after_the_release_sets_the_time(tmp_path):
    write_run(tmp_path, waves(tau_up=60e-6, tau_down=40e-6))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gain_change_up_us"] == pytest.approx(60 * math.log(4), abs=0.2)
    assert figures["gain_change_down_us"] == pytest.approx(40 * math.log(8), abs=0.2)


def test_each_step_is_judged_against_its_own_operating_point(tmp_path):
    # A settled value 4 mV lower at 300 leaves the end of the up step 4 mV high, so the 20 mV kick
    # has to fall to 1 mV before OUT is in the band.
    write_run(tmp_path, waves(tau_up=60e-6), op_300=dict(op_offset=SETTLED_300 - 4e-3))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gain_band_entry_up_us"] == pytest.approx(60 * math.log(20), abs=0.3)
    assert figures["gain_settled_up_mv"] == pytest.approx(-4.3)


@pytest.mark.parametrize("first, second", [(8e-3, -12e-3), (-8e-3, 12e-3), (12e-3, -8e-3)])
def test_hold_peak_keeps_the_larger_excursion_with_its_sign(tmp_path, first, second):
    columns = waves(kick_up=0.0)
    t = columns["time"]
    columns["offset"] = (columns["offset"] + pulse(t, UP + 10e-6, UP + 12e-6, first)
                         + pulse(t, UP + 30e-6, UP + 32e-6, second))
    write_run(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    larger = first if abs(first) > abs(second) else second
    assert figures["gain_hold_peak_up_mv"] == pytest.approx((SETTLED_300 + larger) * 1e3, abs=0.01)


def test_edges_count_from_each_release_to_the_end_of_its_step(tmp_path):
    columns = waves()
    t = columns["time"]
    # before the first change, one inside the up hold, one after its release, two after the
    # release at 30
    for start in (600e-6, UP + 20e-6, 1000e-6, 1500e-6, 1600e-6):
        columns["rx"] = columns["rx"] + pulse(t, start, start + 5e-6, 1.2)
    write_run(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gain_change_edges"] == 6


@pytest.mark.parametrize("damage", ["no_op", "no_wave", "no_column", "garbled", "fast_high",
                                    "start_high", "never_ready", "ready_at_change", "no_change",
                                    "unsettled"])
def test_fails_on_missing_garbled_or_unfinished_runs(tmp_path, damage):
    columns = waves()
    t = columns["time"]
    op_300 = None
    if damage == "no_column":
        del columns["ready"]
    elif damage == "fast_high":
        op_300 = dict(op_fast=3.3)
    elif damage == "start_high":
        op_300 = dict(op_start=3.3)
    elif damage == "never_ready":
        columns["ready"] = np.where(t > DOWN, 0.0, columns["ready"])
    elif damage == "ready_at_change":
        columns["ready"] = np.where(t < UP, 0.0, columns["ready"])
    elif damage == "no_change":
        columns["gain1"] = 0.0 * t
    elif damage == "unsettled":
        columns["offset"] = np.where(t > UP, SETTLED_300 - 8e-3, columns["offset"])
    write_run(tmp_path, columns, op_300=op_300)
    if damage == "no_op":
        (tmp_path / "gain_change_op_0.txt").unlink()
    elif damage == "no_wave":
        (tmp_path / "gain_change.txt").unlink()
    elif damage == "garbled":
        path = tmp_path / "gain_change.txt"
        lines = path.read_text().splitlines()
        fields = lines[500].split()
        fields[3] = "nan"
        lines[500] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
