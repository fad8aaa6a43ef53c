import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(script, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *args],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


# START-UP

def startup_waves(start_fall, vdd=3.3, ramp=10e-6, tau=2.65e-6):
    t = np.linspace(0, ramp + 200e-6, 20001)
    rail = np.clip((t - 1e-6) / ramp, 0, 1) * vdd
    ladder = 10e-6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 3e-6))
    # first-order VREF behind its filter, from 0.36 of the rail
    vref = np.zeros_like(t)
    for k in range(1, len(t)):
        dt = t[k] - t[k - 1]
        vref[k] = vref[k - 1] + (0.36 * rail[k] - vref[k - 1]) * dt / tau
    start = np.where(t < start_fall, rail, 0.0)
    return dict(time=t, vdda=rail, iladder=ladder, vref=vref, start=start)


def test_startup_known_answer(tmp_path):
    waves = startup_waves(start_fall=40e-6)
    write(tmp_path / "startup.txt", waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    t95 = 1e-6 + 0.95 * 10e-6
    assert figures["ladder_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["start_fall_us"] == pytest.approx((40e-6 - t95) * 1e6, abs=0.05)
    # VREF lags the ramp by about 0.3 V and then settles to 2 mV within a few tau
    assert 5 < figures["vref_settle_us"] < 25
    assert figures["settle_us"] == pytest.approx(figures["start_fall_us"], abs=0.05)
    assert figures["release_errors"] == 0


def test_startup_counts_an_early_release(tmp_path):
    waves = startup_waves(start_fall=40e-6)
    early = (waves["time"] > 5e-6) & (waves["time"] < 6e-6)
    waves["start"] = np.where(early, 0.0, waves["start"])
    write(tmp_path / "startup.txt", waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["release_errors"] == 2
    assert figures["start_fall_us"] == pytest.approx((40e-6 - 10.5e-6) * 1e6, abs=0.05)


def test_startup_fails_when_start_never_falls(tmp_path):
    waves = startup_waves(start_fall=1.0)
    write(tmp_path / "startup.txt", waves)
    code, _ = run("post_startup.py", tmp_path)
    assert code != 0


def test_startup_fails_without_its_file(tmp_path):
    code, _ = run("post_startup.py", tmp_path)
    assert code != 0


# RIPPLE

def ripple_waves(low_edges, high_edges):
    t = np.linspace(0, 220e-6, 4401)
    def rx(start, edges):
        level = np.full_like(t, 1.2 * start)
        for k in range(edges):
            level[t > 50e-6 + 30e-6 * k] = 1.2 * ((start + k + 1) % 2)
        return level
    return dict(time=t, vdda_low=3.3 + 0 * t, rx_low=rx(0, low_edges), vdda_high=3.3 + 0 * t,
                rx_high=rx(1, high_edges), vddl=1.2 + 0 * t)


@pytest.mark.parametrize("low, high", [(0, 0), (0, 3), (2, 0), (1, 4)])
def test_ripple_sums_the_edges_of_both_copies(tmp_path, low, high):
    write(tmp_path / "ripple.txt", ripple_waves(low, high))
    code, figures = run("post_ripple.py", tmp_path)
    assert code == 0
    assert figures["edges_from_low"] == low
    assert figures["edges_from_high"] == high
    assert figures["edges"] == low + high


def test_ripple_fails_on_a_wrong_starting_state(tmp_path):
    waves = ripple_waves(0, 0)
    waves["rx_low"], waves["rx_high"] = waves["rx_high"], waves["rx_low"]
    write(tmp_path / "ripple.txt", waves)
    code, _ = run("post_ripple.py", tmp_path)
    assert code != 0


# DECODE

def test_decode_scores_a_log(tmp_path):
    record = tmp_path / "record.json"
    record.write_text('{"bits": "00001011001000", "data_first": 4, "data_bits": 8, '
                      '"cell_s": 5e-05, "start_s": 5e-05}')
    bits = "00001011001000"
    lines = ["190000 card 1"] + [f"{int((50 + (k + 1) * 50 - 8) * 1000)} {b}" for k, b in enumerate(bits) if k >= 3]
    (tmp_path / "strobes.txt").write_text("\n".join(lines) + "\n")
    code, figures = run("post_decode.py", tmp_path, str(record))
    assert code == 0
    assert figures == {"strobes": 11, "bit_errors": 0}
    (tmp_path / "strobes.txt").write_text("190000 card 1\n")
    code, figures = run("post_decode.py", tmp_path, str(record))
    assert figures["bit_errors"] == 8


def test_decode_fails_without_a_log(tmp_path):
    record = tmp_path / "record.json"
    record.write_text('{"bits": "0", "data_first": 0, "data_bits": 1, "cell_s": 5e-05, "start_s": 0}')
    code, _ = run("post_decode.py", tmp_path, str(record))
    assert code != 0
