import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from head_record import transitions  # noqa: E402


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

T95_FAST = 1e-6 + 0.95 * 10e-6
SETTLED = -0.3e-3


def startup_waves(start_fall, acq_fall=460e-6, vdd=3.3, ramp=10e-6, tau=2.65e-6, length=1.3e-3,
                  samples=26001):
    t = np.linspace(0, ramp + length, samples)
    rail = np.clip((t - 1e-6) / ramp, 0, 1) * vdd
    ladder = 10e-6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 3e-6))
    # first-order VREF behind its filter, from 0.36 of the rail
    vref = np.zeros_like(t)
    for k in range(1, len(t)):
        dt = t[k] - t[k - 1]
        vref[k] = vref[k - 1] + (0.36 * rail[k] - vref[k - 1]) * dt / tau
    start = np.where(t < start_fall, rail, 0.0)
    acq = np.where(t < acq_fall, rail, 0.0)
    # the null loop pulls OUT - VREF in from -80 mV with a 30 us time constant after the ramp
    offset = SETTLED - 80e-3 * np.exp(-np.clip(t - 1e-6 - ramp, 0, None) / 30e-6)
    return dict(time=t, vdda=rail, iladder=ladder, vref=vref, start=start, acq=acq, offset=offset,
                rx=0.0 * t, vddl=1.2 + 0.0 * t)


def write_startup(folder, waves, op=None):
    write(folder / "startup.txt", waves)
    point = dict(op_vdda=3.3, op_offset=SETTLED, op_start=1e-9, op_acq=1e-9)
    point.update(op or {})
    write(folder / "startup_op.txt", {name: [value] for name, value in point.items()})


def test_startup_known_answer(tmp_path):
    write_startup(tmp_path, startup_waves(start_fall=40e-6))
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["ladder_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["start_fall_us"] == pytest.approx((40e-6 - T95_FAST) * 1e6, abs=0.05)
    # VREF lags the ramp by about 0.3 V and then settles to 2 mV within a few tau
    assert 5 < figures["vref_settle_us"] < 25
    assert figures["settle_us"] == pytest.approx(figures["start_fall_us"], abs=0.05)
    assert figures["release_errors"] == 0
    assert figures["settled_offset_mv"] == pytest.approx(-0.3)
    assert figures["acq_fall_us"] == pytest.approx((460e-6 - T95_FAST) * 1e6, abs=0.06)
    # 80 mV decays to 5 mV after 30 us * ln(16)
    assert figures["band_entry_us"] == pytest.approx(0.5 + 30 * math.log(16), abs=0.1)
    assert figures["ready_us"] == pytest.approx(figures["acq_fall_us"])
    assert figures["ready_signed_us"] == figures["ready_us"]
    assert figures["release_edges"] == 0


def test_startup_counts_an_early_release(tmp_path):
    waves = startup_waves(start_fall=40e-6)
    early = (waves["time"] > 5e-6) & (waves["time"] < 6e-6)
    waves["start"] = np.where(early, 0.0, waves["start"])
    write_startup(tmp_path, waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["release_errors"] == 2
    assert figures["start_fall_us"] == pytest.approx((40e-6 - T95_FAST) * 1e6, abs=0.05)


def test_ready_is_clamped_when_the_release_precedes_the_slow_rail(tmp_path):
    # 1 ms ramp from 1 us, so the rail reaches 95% at 951 us
    waves = startup_waves(start_fall=800e-6, acq_fall=900e-6, ramp=1e-3, length=1.3e-3, samples=23001)
    waves["offset"] = SETTLED + 0.0 * waves["time"]
    write_startup(tmp_path, waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["ready_signed_us"] == pytest.approx(900 - 951, abs=0.1)
    assert figures["ready_us"] == 0


def test_ready_waits_for_a_late_excursion_of_out(tmp_path):
    waves = startup_waves(start_fall=40e-6)
    t = waves["time"]
    # a step of 8 mV at 600 us that falls back linearly over 50 us leaves the band at 618.75 us
    bump = (t >= 600e-6) & (t <= 650e-6)
    waves["offset"] = np.where(bump, waves["offset"] + 8e-3 * (650e-6 - t) / 50e-6, waves["offset"])
    write_startup(tmp_path, waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["band_entry_us"] == pytest.approx((618.75e-6 - T95_FAST) * 1e6, abs=0.01)
    assert figures["ready_us"] == pytest.approx(figures["band_entry_us"])
    assert figures["ready_us"] > figures["acq_fall_us"] + 150


def test_release_edges_counts_only_edges_after_the_release(tmp_path):
    waves = startup_waves(start_fall=40e-6)
    t = waves["time"]
    before = (t > 100e-6) & (t < 120e-6)
    after = t > 700e-6
    partial = (t > 500e-6) & (t < 520e-6)
    waves["rx"] = np.where(before | after, 1.2, np.where(partial, 0.6, 0.0))
    write_startup(tmp_path, waves)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["release_edges"] == 1


@pytest.mark.parametrize("change", ["start", "acq", "rail", "out", "op_acq"])
def test_startup_fails_on_a_channel_that_does_not_settle(tmp_path, change):
    waves = startup_waves(start_fall=40e-6)
    op = {}
    if change == "start":
        waves["start"] = waves["vdda"]
    elif change == "acq":
        waves["acq"] = waves["vdda"]
    elif change == "rail":
        waves["vdda"] = 0.8 * waves["vdda"]
    elif change == "out":
        waves["offset"] = waves["offset"] + 6e-3
    else:
        op = dict(op_acq=3.3)
    write_startup(tmp_path, waves, op)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert "ready_us" not in figures


@pytest.mark.parametrize("damage", ["no waves", "no op", "garbled waves", "no column", "no op value"])
def test_startup_fails_on_missing_or_garbled_files(tmp_path, damage):
    write_startup(tmp_path, startup_waves(start_fall=40e-6))
    waves = tmp_path / "startup.txt"
    op = tmp_path / "startup_op.txt"
    if damage == "no waves":
        waves.unlink()
    elif damage == "no op":
        op.unlink()
    elif damage == "garbled waves":
        lines = waves.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        waves.write_text("\n".join(lines) + "\n")
    elif damage == "no column":
        waves.write_text(waves.read_text().replace("acq", "acquire", 1))
    else:
        op.write_text(op.read_text().splitlines()[0] + "\n")
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert not figures


# RIPPLE

def ripple_waves(low_edges, high_edges):
    # the high copy is set by a head pulse at 520 us; the window starts at 570 us
    t = np.linspace(0, 770e-6, 15401)
    def rx(start, edges):
        level = np.zeros_like(t)
        level[t > 522e-6] = 1.2 * start
        for k in range(edges):
            level[t > 600e-6 + 30e-6 * k] = 1.2 * ((start + k + 1) % 2)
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


def test_ripple_ignores_edges_before_the_window(tmp_path):
    waves = ripple_waves(0, 0)
    waves["rx_low"][(waves["time"] > 530e-6) & (waves["time"] < 540e-6)] = 1.2
    write(tmp_path / "ripple.txt", waves)
    code, figures = run("post_ripple.py", tmp_path)
    assert code == 0
    assert figures["edges"] == 0


def test_ripple_fails_on_a_run_that_ends_before_the_window(tmp_path):
    waves = ripple_waves(0, 0)
    keep = waves["time"] < 560e-6
    write(tmp_path / "ripple.txt", {name: values[keep] for name, values in waves.items()})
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


# CARD AT POWER-UP

CARD_BITS = "0" * 30 + "1011001000"


def card_run(folder, acq_fall=500e-6, length=5e-3):
    pulses = transitions(CARD_BITS, 20e3, 5e-6)
    last = pulses[-1]
    record = folder / "record.json"
    record.write_text(json.dumps({"bits": CARD_BITS, "data_first": 30, "data_bits": 8, "cell_s": 50e-6,
                                  "start_s": 5e-6, "pulses_s": pulses}))
    t = np.unique(np.concatenate([np.arange(0, last + 200e-6, 0.1e-6), np.arange(last, length, 5e-6)]))
    rail = np.clip((t - 20e-6) / 10e-6, 0, 1) * 3.3
    # alternating triangles 10 us wide, on a baseline of -12 mV that steps to -6 mV 100 us after
    # the release and decays after the card
    signal = np.zeros_like(t)
    for index, centre in enumerate(pulses):
        signal += (-1) ** index * 0.6 * np.clip(1 - np.abs(t - centre) / 5e-6, 0, None)
    baseline = np.where(t < acq_fall + 100e-6, -12e-3, -6e-3 * np.exp(-np.clip(t - last, 0, None) / 2e-3))
    rx = np.zeros_like(t)
    for centre in pulses:
        if centre > acq_fall:
            rx = np.where(t >= centre, 1.2 - rx, rx)
    waves = dict(time=t, vdda=rail, offset=SETTLED + baseline + signal,
                 acq=np.where(t < acq_fall, rail, 0.0), rx=rx, vddl=1.2 + 0.0 * t)
    write(folder / "powerup_card.txt", waves)
    write(folder / "powerup_card_op.txt", dict(op_offset=[SETTLED], op_vdda=[3.3], op_start=[0.0], op_acq=[0.0]))
    return record, pulses


def test_powerup_card_known_answer(tmp_path):
    record, pulses = card_run(tmp_path)
    code, figures = run("post_powerup_card.py", tmp_path, str(record))
    assert code == 0
    assert figures["acq_fall_us"] == pytest.approx(500 - 29.5, abs=0.1)
    assert figures["release_residual_mv"] == pytest.approx(-12, abs=0.01)
    assert figures["faded_residual_mv"] == pytest.approx(-6, abs=0.01)
    assert figures["card_residual_mv"] == pytest.approx(-6 * math.exp(-0.05), abs=0.01)
    assert figures["quiet_head_us"] == pytest.approx(2000 * math.log(6 / 5), abs=1)
    reversals = sum(1 for time in pulses if time > 500e-6)
    assert figures["card_reversals"] == reversals
    assert figures["card_edges"] == reversals
    assert figures["quiet_edges"] == 0


def test_powerup_card_needs_the_release_among_the_zeros(tmp_path):
    record, _ = card_run(tmp_path, acq_fall=1450e-6)
    code, figures = run("post_powerup_card.py", tmp_path, str(record))
    assert code != 0
    assert not figures


def test_powerup_card_needs_out_back_in_the_band(tmp_path):
    record, _ = card_run(tmp_path, length=2.3e-3)
    code, figures = run("post_powerup_card.py", tmp_path, str(record))
    assert code != 0
    assert not figures


@pytest.mark.parametrize("missing", ["powerup_card.txt", "powerup_card_op.txt", "record.json"])
def test_powerup_card_fails_without_its_files(tmp_path, missing):
    record, _ = card_run(tmp_path)
    (tmp_path / missing).unlink()
    code, figures = run("post_powerup_card.py", tmp_path, str(record))
    assert code != 0
    assert not figures
